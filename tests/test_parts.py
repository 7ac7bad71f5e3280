"""Bench blocks' deck runner: the corner header at the asked temperature, the cell netlists in
place of the deck's own includes, and inputs that must fail."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import parts  # noqa: E402
from haglo import corners, ngspice  # noqa: E402

HEADER = ".lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n"


def deck_lines(tmp_path, cells):
    ctx = parts.Context("tt", "tt", "typ", 1.2, HEADER, cells, tmp_path)
    return ctx.deck("bench/cold_start.sp", 125.0, {"tstop": "1n"}).split("\n")


def test_signoff_cell_file_replaces_every_cell_include_once(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    lines = deck_lines(tmp_path, cells)
    includes = [line for line in lines if line.startswith(".include")]
    assert includes.count(f'.include "{cells.resolve()}"') == 1
    assert any(line.endswith('netlist/haglo.sp"') for line in includes)  # the top level stays
    assert not any("netlist/vco.sp" in line for line in includes)
    assert ".temp 125" in lines and ".temp 27" not in lines
    assert ".param tstop=1n" in lines
    assert lines[-1].strip() == "" or lines[-2].strip().lower() == ".end"


def test_hand_run_takes_the_project_netlists(tmp_path):
    names = ["bias", "coil", "vco", "vco_buf", "ref_buf", "sspd", "loop_filter", "cml_div2", "cml2cmos",
             "tspc_div8", "pfd", "fll_pump", "tspc_div4", "win_comp", "lane_driver"]
    lines = deck_lines(tmp_path, [ROOT / "netlist" / f"{name}.sp" for name in names])
    assert f'.include "{ROOT / "netlist" / "vco.sp"}"' in lines


def test_a_cell_missing_from_the_run_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        deck_lines(tmp_path, [ROOT / "netlist" / "bias.sp"])


def test_a_header_without_one_temperature_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        parts.Context("tt", "tt", "typ", 1.2, ".param vdd=1.2\n", [], tmp_path)


def test_run_at_a_temperature(tmp_path):
    deck = tmp_path / "rc.sp"
    # a resistor with a first-order coefficient: 1 kohm at 27 C, 1.098 kohm at 125 C
    deck.write_text("RC at a temperature\nV1 a 0 1\nR1 a 0 1k tc1=1e-3\n.op\n"
                    ".control\nrun\nlet i_ma = -i(v1)*1e3\necho i_ma = $&i_ma\n.endc\n.end\n")
    ctx = parts.Context("tt", "tt", "typ", 1.2, corners.corner_header("tt"), [], tmp_path)
    run = ctx.run(deck, "rc", 125.0)
    assert run.values["i_ma"] == pytest.approx(1 / 1.098, rel=1e-3)
    assert ctx.runs == 1


def test_side_by_side_keeps_the_items_order_and_at_most_its_jobs():
    import threading
    import time
    running, most, lock = [0], [0], threading.Lock()

    def slow(k):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.02 * (6 - k))          # the first items end last
        with lock:
            running[0] -= 1
        return k * k

    assert parts.side_by_side(slow, range(6), jobs=3) == [0, 1, 4, 9, 16, 25]
    assert most[0] == 3


def test_side_by_side_raises_the_first_error_once_all_have_ended():
    import time
    ended = []

    def task(k):
        time.sleep(0.01 * (4 - k))
        ended.append(k)
        if k in (1, 3):
            raise ValueError(f"item {k}")
        return k

    with pytest.raises(ValueError, match="item 1"):
        parts.side_by_side(task, range(4), jobs=3)
    assert sorted(ended) == [0, 1, 2, 3]


RC_DECK = ("RC at a temperature\nV1 a 0 1\nR1 a 0 1k tc1=1e-3\n.op\n"
           ".control\nrun\nlet i_ma = -i(v1)*1e3\necho i_ma = $&i_ma\n.endc\n.end\n")


def test_runs_side_by_side_land_in_the_run_folder_in_order(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    ctx = parts.Context("tt", "tt", "typ", 1.2, corners.corner_header("tt"), [], tmp_path / "run")
    temps = (-40.0, 27.0, 125.0, 27.0)
    found = ctx.map(lambda k: ctx.run(deck, f"rc_{k}", temps[k]).values["i_ma"], range(len(temps)))
    assert found == pytest.approx([1 / (1 + 1e-3 * (t - 27)) for t in temps], rel=1e-3)
    assert ctx.runs == 4 and ctx.cpu_s > 0
    for k in range(len(temps)):
        assert (tmp_path / "run" / f"rc_{k}.log").is_file() and (tmp_path / "run" / f"rc_{k}.sp").is_file()


def test_a_failed_run_side_by_side_raises_and_stops_the_context(tmp_path):
    good, bad = tmp_path / "rc.sp", tmp_path / "bad.sp"
    good.write_text(RC_DECK)
    bad.write_text(RC_DECK.replace("R1 a 0 1k tc1=1e-3", "X1 a 0 no_such_subckt"))
    ctx = parts.Context("tt", "tt", "typ", 1.2, corners.corner_header("tt"), [], tmp_path / "run")
    decks = [good, bad, good]
    with pytest.raises(ngspice.SimulationError) as error:
        ctx.map(lambda k: ctx.run(decks[k], f"run_{k}", 27.0), range(3))
    assert not isinstance(error.value, parts.Stopped)
    assert f"see {tmp_path / 'run' / 'run_1.log'}" in str(error.value)   # the log, moved from its slot
    assert (tmp_path / "run" / "run_1.log").is_file()
    with pytest.raises(parts.Stopped):
        ctx.run(good, "after", 27.0)


# the VCO part: counting cycles on a vtune sweep, the bands swept, the code model

def tank_f(v, c_bank=1.6e-12, inductance=1e-9):
    """f of an ideal tank whose varactor adds 0.02 .. 0.10 pF as vtune rises (steepest near 0.5
    and 0.85 V, as the two staggered sections; K_vco 30 to 130 MHz/V)."""
    import numpy as np
    v = np.asarray(v, dtype=float)
    c_var = 0.06e-12 + 0.02e-12 * (np.tanh((v - 0.5) / 0.2) + np.tanh((v - 0.85) / 0.2))
    return 1.0 / (2 * np.pi * np.sqrt(inductance * (np.add.outer(np.atleast_1d(c_bank), c_var))))


def gate_slope(v):
    """df/dgate of the synthetic VCO: hats on the part's SKNOTS_V (Hz/V)."""
    import numpy as np
    from parts import vco
    return np.interp(v, vco.SKNOTS_V, np.linspace(10e6, 80e6, len(vco.SKNOTS_V)))


def synthetic_leg(c_bank=1.6e-12, up=True, scale=1.0, jump_s=None):
    """A leg as bench/blocks_vco.sp writes it: vtune held, then ramped; the section-B gates
    dragged by the ramp (tau d' + d = k tau v'); the tank's phase the integral of
    f(v) + S(v) d, S scaled as f^3; jump_s: the phase jumps half a cycle there (garbled)."""
    import numpy as np
    from parts import vco
    t = np.arange(0.0, vco.LEG_HOLD_S + vco.LEG_RAMP_S + 0.1e-9, 5e-12)
    v0, v1 = vco.LEG_V if up else vco.LEG_V[::-1]
    v = v0 + (v1 - v0) * np.clip((t - vco.LEG_HOLD_S) / vco.LEG_RAMP_S, 0.0, 1.0)
    dv = np.gradient(v, t)
    d = np.zeros_like(t)
    for i in range(1, t.size):
        d[i] = d[i - 1] + (t[i] - t[i - 1]) * (0.13 * dv[i - 1] - d[i - 1] / 11e-9)
    f_static = tank_f(v, c_bank)[0]
    f = f_static + scale * gate_slope(v) * (f_static / tank_f(v, 1.6e-12)[0]) ** 3 * d
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    if jump_s is not None:
        phase += 0.5 * (t > jump_s)
    vd = 0.9 * np.sin(2 * np.pi * phase + 0.3)
    return t, vd, v, 0.35 + d, np.full_like(t, 0.35), 0.45 * np.sin(2 * np.pi * phase + 0.3)


def test_a_leg_pair_gives_the_static_curve_and_the_gate_slope():
    import numpy as np
    from parts import vco
    legs = [vco.Leg(*synthetic_leg(up=True)), vco.Leg(*synthetic_leg(up=False))]
    coef, slope, residual = vco.fit_legs(legs)
    grid = np.array(vco.VTUNE)
    f, truth = vco.curve(coef, grid), tank_f(grid)[0]
    assert np.max(np.abs(f / truth - 1)) < 1e-4
    kvco, kvco_truth = -np.gradient(f, grid), -np.gradient(truth, grid)
    assert np.max(np.abs(kvco / kvco_truth - 1)) < 0.03
    assert slope == pytest.approx(gate_slope(np.array(vco.SKNOTS_V)), rel=0.05)
    assert residual < 1e-5


def test_one_leg_with_the_pairs_slope_scaled_as_f_cubed():
    import numpy as np
    from parts import vco
    pair = [vco.Leg(*synthetic_leg(up=True)), vco.Leg(*synthetic_leg(up=False))]
    coef_pair, slope, _ = vco.fit_legs(pair)
    leg = vco.Leg(*synthetic_leg(c_bank=1.4e-12))   # 7 % higher f: S 23 % larger
    coef, _ = vco.fit_band(leg, slope, coef_pair)
    grid = np.array(vco.VTUNE)
    f, truth = vco.curve(coef, grid), tank_f(grid, 1.4e-12)[0]
    assert np.max(np.abs(f / truth - 1)) < 1e-4
    assert np.max(np.abs(np.gradient(f, grid) / np.gradient(truth, grid) - 1)) < 0.03
    # without the gate's correction the same leg reads some 0.1 % high at the top
    plain, _, _ = vco.fit_legs([leg], [np.zeros_like(leg.t)])
    assert np.max(vco.curve(plain, grid) / truth - 1) > 5e-4


def test_the_leg_amplitude_is_its_cycles_peak():
    import numpy as np
    from parts import vco
    leg = vco.Leg(*synthetic_leg())
    # the largest of a cycle's 50 points reads up to 0.2 % under its peak
    assert vco.curve(leg.amplitude(), np.array(vco.VTUNE)) == pytest.approx(0.4495, rel=2e-3)


@pytest.mark.parametrize("garble", ["nan", "short", "jump", "length"])
def test_a_garbled_leg_fails(garble):
    import numpy as np
    from parts import vco
    from haglo.measure import MeasureError
    t, vd, v, gate, vb, tankp = synthetic_leg(jump_s=5e-9 if garble == "jump" else None)
    if garble == "nan":
        vd[700] = np.nan
    if garble == "short":
        v = np.minimum(v, 0.8)
    if garble == "length":
        gate = gate[:-1]
    with pytest.raises(MeasureError):
        leg = vco.Leg(t, vd, v, gate, vb, tankp)
        vco.fit_legs([leg], [np.zeros_like(leg.t)])


def test_a_pair_without_opposite_gate_offsets_cannot_give_the_slope():
    from parts import vco
    from haglo.measure import MeasureError
    with pytest.raises(MeasureError):
        vco.fit_legs([vco.Leg(*synthetic_leg()), vco.Leg(*synthetic_leg(c_bank=1.61e-12))])


def test_bands_in_use_with_their_neighbours():
    from parts import vco
    f_lo = [4.30e9, 4.20e9, 4.12e9, 4.05e9, 3.95e9, 3.85e9, 3.70e9, 3.60e9]
    f_hi = [4.20e9, 4.10e9, 4.02e9, 3.95e9, 3.85e9, 3.75e9, 3.60e9, 3.50e9]
    # bands 1..4 reach 3.9..4.1 GHz between the two points; 0 and 5 are their neighbours
    assert vco.reaching(f_lo, f_hi) == [0, 1, 2, 3, 4, 5]
    assert vco.reaching(f_lo[3:], f_hi[3:]) == [0, 1, 2]
    assert vco.reaching([5e9, 4.9e9, 4.8e9], [4.9e9, 4.8e9, 4.7e9]) == [0, 1, 2]


def binary_tank(bands=32):
    """f[band][VTUNE] of a tank whose bank adds 25 fF a code step."""
    import numpy as np
    from parts import vco
    return tank_f(np.array(vco.VTUNE), 1.3e-12 + 25e-15 * np.arange(bands))


def test_the_code_model_is_exact_on_a_binary_bank_and_reports_its_miss():
    import numpy as np
    from parts import vco
    f = binary_tank()
    swept = [0, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 31]
    model, deviation = vco.code_model(np.where(np.isin(np.arange(32), swept)[:, None], f, 1.0), swept)
    assert deviation < 1e-12 and np.allclose(model, f, rtol=1e-12)
    f[12] *= 1.001
    _, deviation = vco.code_model(f, swept)
    assert 5e-4 < deviation < 1e-3


def write_raw(path, vectors):
    """An ngspice binary raw file of the given vectors (time first), as read_raw reads them."""
    import numpy as np
    names = list(vectors)
    head = ["Title: synthetic", "Date: -", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    head += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    data = np.stack([np.asarray(vectors[name], dtype="<f8") for name in names], axis=1)
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())


class SweepContext:
    """Stands in for parts.Context: writes the legs that bench/blocks_vco.sp's masks ask for, of
    a tank whose bank adds 25 fF a code step, and reports them (less any left out)."""

    def __init__(self, folder, missing=()):
        self.folder, self.missing, self.calls = folder, set(missing), []

    def run(self, deck, name, temp, params=None, raw=False):
        self.calls.append((deck, name, dict(params)))
        values = {}
        for d, mask in ((0, params["upmask"]), (1, params["dnmask"])):
            for b in range(32):
                if mask >> b & 1 and (b, d) not in self.missing:
                    t, vd, v, gate, vb, tankp = synthetic_leg(1.3e-12 + 25e-15 * b, up=d == 0)
                    write_raw(self.folder / f"vco_sweep_{params['tag']}_b{b}_d{d}.raw",
                              {"time": t, "vd": vd, "v(vtune)": v, "v(tankp)": tankp, "gate": gate,
                               "v(xvco.vb)": vb})
                    values[f"leg_b{b}_d{d}"] = 1.0
        return FakeRun(values)


class FakeRun:
    def __init__(self, values):
        self.values, self.raw = values, None


def test_table_sweeps_the_first_bands_then_the_bands_in_use(tmp_path):
    import numpy as np
    from parts import vco
    ctx = SweepContext(tmp_path)
    f, amp, measured, deviation, slope, pair = vco.table(ctx, 27.0, 1)
    truth = binary_tank()
    lo, hi = (vco.VTUNE.index(v) for v in vco.REACH_V)
    in_use = vco.reaching(truth[:, lo], truth[:, hi])
    first = ctx.calls[0][2]
    assert first["upmask"] == sum(1 << b for b in vco.FIRST) and first["dnmask"] == 0
    assert ctx.calls[1][2]["dnmask"] == 1 << pair
    assert sorted(np.nonzero(measured[:, 0])[0]) == sorted(set(in_use) | set(vco.FIRST))
    assert measured.all(axis=1).sum() == measured[:, 0].sum()
    assert np.max(np.abs(f / truth - 1)) < 1e-4 and deviation < 1e-4
    assert abs(tank_f([0.6], 1.3e-12 + 25e-15 * pair)[0, 0] - 4e9) < 60e6
    assert np.all(np.abs(amp - 0.4495) < 3e-3)


def test_table_lacking_a_leg_fails(tmp_path):
    from parts import vco
    from haglo.measure import MeasureError
    with pytest.raises(MeasureError):
        vco.table(SweepContext(tmp_path, missing={(16, 0)}), 27.0, 1)


def test_range_rows_read_the_window_thresholds_at_fine_code_7():
    import numpy as np
    import blocks
    from haglo.measure import MeasureError
    from parts import vco
    f = binary_tank()
    window = {"v_lo_v": [0.42, 0.41, 0.40], "v_hi_v": [0.78, 0.77, 0.76]}
    vco_section = {"vtune_v": list(vco.VTUNE), "f_hz": [f.tolist()] * 3, "fine_code": [7, 7, 7],
                   "fine_unit_hz": [1e6] * 3, "fine_unit_f_hz": [4e9] * 3}
    params = {"vco": vco_section, "window": window}
    rows = blocks.range_figures(params)
    at = lambda band, v: tank_f([v], 1.3e-12 + 25e-15 * band)[0, 0]  # noqa: E731
    # f is linear between the table's 25 mV points: within 0.01 % of the tank there
    assert rows["f_low_ghz"] == pytest.approx(max(at(31, v) for v in (0.78, 0.77, 0.76)) / 1e9, rel=1e-4)
    assert rows["f_high_ghz"] == pytest.approx(min(at(0, v) for v in (0.42, 0.41, 0.40)) / 1e9, rel=1e-4)
    overlap = min((at(b + 1, lo) - at(b, hi)) / (at(b, (lo + hi) / 2) - at(b + 1, (lo + hi) / 2))
                  for b in range(31) for lo, hi in ((0.42, 0.78), (0.41, 0.77), (0.40, 0.76)))
    assert rows["overlap_min"] == pytest.approx(overlap, rel=1e-2)
    assert params["vco"]["f_low_hz"] == pytest.approx(rows["f_low_ghz"] * 1e9)
    # the table at code 8 reads one unit (f^3 scaled) lower: the rows move it back to code 7
    moved = dict(vco_section, fine_code=[8, 8, 8],
                 f_hz=[(f - 1e6 * (f / 4e9) ** 3).tolist()] * 3)
    assert blocks.range_figures({"vco": moved, "window": window})["f_low_ghz"] == pytest.approx(
        rows["f_low_ghz"], rel=1e-6)
    with pytest.raises(MeasureError):
        blocks.range_figures({"vco": dict(vco_section), "window": dict(window, v_hi_v=[1.1] * 3)})
    with pytest.raises(KeyError):
        blocks.range_figures({"vco": dict(vco_section)})


# the detector part's gear release

def test_release_share_of_a_clear_release_is_its_charge_against_time():
    import numpy as np
    from parts import detector
    extra = np.array([0.0, 10e-15, 30e-15, 40e-15])
    assert detector.release_share(extra) == pytest.approx([0.0, 0.25, 0.75, 1.0], rel=1e-12, abs=0)
    assert detector.release_share(-extra) == pytest.approx([0.0, 0.25, 0.75, 1.0], rel=1e-12, abs=0)


def test_release_share_of_a_release_below_resolution_arrives_at_once():
    """0.2 fC at the end, through +-0.9 fC of the run's own step error: no share of 4.5 x."""
    import numpy as np
    from parts import detector
    extra = np.array([0.0, 0.9e-15, -0.5e-15, 0.2e-15])
    assert detector.release_share(extra).tolist() == [1.0, 1.0, 1.0, 1.0]


class _HandContext:
    corner, temps = "tt", (-40.0, 27.0, 125.0)

    def log(self, text):
        pass


def _earlier_set(tmp_path, corner="tt"):
    import json
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"corner": corner, "temps_c": [-40.0, 27.0, 125.0],
                                "vco": {"amplitude_v": [0.48, 0.45, 0.42]}}))
    return path


def test_by_hand_drive_reads_the_tank_amplitude_of_an_earlier_set(tmp_path, monkeypatch):
    from parts import detector
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("HAGLO_VCO_PARAMS", str(_earlier_set(tmp_path)))
    assert detector.tank_amplitude(_HandContext(), 27.0) == 0.45


def test_by_hand_drive_of_another_corner_fails(tmp_path, monkeypatch):
    from parts import detector
    from haglo.measure import MeasureError
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("HAGLO_VCO_PARAMS", str(_earlier_set(tmp_path, corner="slow")))
    with pytest.raises(MeasureError):
        detector.tank_amplitude(_HandContext(), 27.0)


def test_by_hand_drive_is_never_read_under_signoff(tmp_path, monkeypatch):
    from parts import detector
    monkeypatch.setenv("SIGNOFF_HEADER", "header")
    monkeypatch.setenv("HAGLO_VCO_PARAMS", str(_earlier_set(tmp_path)))
    assert detector.tank_amplitude(_HandContext(), 27.0) == 0.5


# the helper part's pumps driven alone

def _pumps_alone(cycles, current=16e-6, dead_zone=1.9e-9):
    """The alone run's vectors of pump d: dn 3.4 ns high from 2 ns + k*4 ns, the timer firing
    dead_zone after each rise, the current flowing from fire to the pulse's end."""
    import numpy as np
    t = np.arange(0.0, 2e-9 + cycles * 4e-9 + 1e-9, 5e-12)
    phase = t - 2e-9 - np.floor((t - 2e-9) / 4e-9) * 4e-9
    on = (t >= 2e-9) & (t < 2e-9 + cycles * 4e-9)
    high = on & (phase < 3.4e-9)
    fired = high & (phase >= dead_zone)
    return t, {"v(dn_d)": 1.2 * high, "v(xfd.fire)": 1.2 * fired, "i(vout_d)": current * fired}


def test_pump_current_is_the_mean_over_every_pulse_but_the_first():
    from parts import helper
    t, r = _pumps_alone(helper.PUMP_CYCLES)
    assert helper.running(t, r, "d", "dn_d", 0.6) == pytest.approx(16e-6, rel=1e-9)


def test_pump_current_from_one_pulse_past_the_first_fails():
    from parts import helper
    from haglo.measure import MeasureError
    t, r = _pumps_alone(2)
    with pytest.raises(MeasureError):
        helper.running(t, r, "d", "dn_d", 0.6)


# the window and filter parts: what they take from their decks

class _FakeRuns:
    """A part's context whose decks print the given values at every temperature."""

    def __init__(self, values, temps=(-40.0, 27.0, 125.0)):
        self.temps, self.values, self.decks = temps, values, []

    def log(self, text):
        pass

    def run(self, deck, name, temp):
        self.decks.append((deck, temp))
        return parts.Run(dict(self.values), None)

    def map(self, function, items):
        return parts.side_by_side(function, items)


WINDOW_RUN = {"lo_on_v": 0.415, "lo_off_v": 0.422, "hi_on_v": 0.741, "hi_off_v": 0.733,
              "cold_on_v": 0.532, "cold_off_v": 0.540, "hot_on_v": 0.697, "hot_off_v": 0.689,
              "vptat_v": 0.598, "vref_v": 0.732}


def test_window_part_takes_the_thresholds_and_the_reference_at_each_temperature():
    from parts import window
    found = window.measure(_FakeRuns(WINDOW_RUN))
    assert found["v_lo_v"] == [0.415] * 3 and found["v_hi_v"] == [0.741] * 3
    assert found["vref_v"] == [0.732] * 3
    assert found["hyst_lo_v"][0] == pytest.approx(0.007) and found["hyst_hi_v"][0] == pytest.approx(0.008)


def test_window_part_without_the_reference_or_with_no_hysteresis_fails():
    from haglo.measure import MeasureError
    from parts import window
    with pytest.raises(MeasureError):
        window.measure(_FakeRuns({k: v for k, v in WINDOW_RUN.items() if k != "vref_v"}))
    with pytest.raises(MeasureError):
        window.measure(_FakeRuns(dict(WINDOW_RUN, hi_off_v=0.741)))


def test_filter_part_recovers_its_elements_and_takes_the_taps():
    import math
    from parts import filter as filter_part
    r, c1, c2 = 8.5e3, 31e-12, 2e-12

    def z(f, resistance):
        w = 2 * math.pi * f
        return 1 / (1j * w * c2 + 1 / (resistance + 1 / (1j * w * c1)))
    lo, lo_g, hi = z(100e3, r), z(100e3, r / 3), z(100e6, r)
    values = {"tap_low_v": 0.439, "tap_mid_v": 0.577, "tap_high_v": 0.698, "leak_a": 6e-12,
              "leak_025_a": -2e-12, "leak_060_a": 6e-12, "leak_095_a": 9e-11, "zar_lo": lo.real, "zai_lo": lo.imag, "zgr_lo": lo_g.real, "zgi_lo": lo_g.imag,
              "zar_hi": hi.real, "zai_hi": hi.imag}
    found = filter_part.measure(_FakeRuns(values))
    assert found["r_ohm"][0] == pytest.approx(r, rel=1e-3)  # C2 from 100 MHz, where C1 is nearly a short
    assert found["r_gear_ohm"][0] == pytest.approx(r / 3, rel=1e-3)
    assert found["c1_f"][0] == pytest.approx(c1, rel=1e-3) and found["c2_f"][0] == pytest.approx(c2, rel=1e-3)
    assert found["taps_v"] == {"low": [0.439] * 3, "mid": [0.577] * 3, "high": [0.698] * 3}
    assert found["leak_vtune_v"] == [0.25, 0.6, 0.95]
    assert found["leak_table_a"] == [[-2e-12, 6e-12, 9e-11]] * 3
