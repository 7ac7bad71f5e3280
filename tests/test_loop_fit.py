"""Bench loop's fits of the stand-ins, the settling run's cell list and the alignment run's
power, on waveforms and netlists with known answers; its runs side by side and its setting."""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import loop  # noqa: E402
from haglo import measure, ngspice  # noqa: E402

VDD = 1.2
T_VCO = 250e-12


def square(t, first_rise, period, delay_fall, ramp, vdd=VDD):
    """A CMOS clock of linear ramps (0 to 100 % in `ramp`): rising edges start at first_rise + k
    period, falling edges delay_fall after each rise."""
    v = np.zeros_like(t)
    k = np.floor((t - first_rise) / period)
    phase = t - first_rise - k * period
    up = np.clip(phase / ramp, 0, 1)
    down = np.clip((phase - delay_fall) / ramp, 0, 1)
    v = vdd * (up - down)
    v[t < first_rise] = 0.0
    return v


def alignment_data(amp=0.45, vcm=0.01, d_clk=180e-12, d_div=230e-12, ramp_clk=40e-12, ramp_div=60e-12):
    """A tank of 4 GHz from t = 0, clk2g rising d_clk after every second tank rising crossing,
    fdiv rising d_div after every fourth clk2g rising edge (all delays to the 50 % point)."""
    t = np.arange(0, 16e-9, 0.5e-12)
    s = amp * np.sin(2 * np.pi * t / T_VCO)
    clk = square(t, d_clk - ramp_clk / 2, 2 * T_VCO, T_VCO, ramp_clk)
    fdiv = square(t, d_clk + d_div - ramp_div / 2, 16 * T_VCO, 8 * T_VCO, ramp_div)
    return {"time": t, "v(xhaglo.tankp)": vcm + s, "v(xhaglo.tankn)": vcm - s,
            "v(xhaglo.clk2g)": clk, "v(xhaglo.fdiv)": fdiv,
            "v(xhaglo.vtune)": 0.55 - 0.006 * (t > 0.5e-9)}


def test_chain_figures_known_delays_edges_and_amplitude():
    chain = loop.chain_figures(alignment_data(), VDD)
    assert chain["amplitude_v"] == pytest.approx(0.45, abs=1e-4)
    assert chain["vcm_v"] == pytest.approx(0.01, abs=1e-4)
    assert chain["period_s"] == pytest.approx(T_VCO, rel=1e-6)
    assert chain["clk2g_rise_s"] == pytest.approx(180e-12, abs=0.5e-12)
    assert chain["clk2g_fall_s"] == pytest.approx(180e-12, abs=0.5e-12)   # a tank period later: 50 % duty
    assert chain["fdiv_rise_s"] == pytest.approx(230e-12, abs=0.5e-12)
    assert chain["clk2g_tr_s"] == pytest.approx(0.6 * 40e-12, abs=0.2e-12)
    assert chain["fdiv_tf_s"] == pytest.approx(0.6 * 60e-12, abs=0.2e-12)


def test_fit_chain_takes_off_the_fixed_delays_and_half_the_ramp():
    chain = {"amplitude_v": 0.45, "vcm_v": 0.0, "period_s": T_VCO,
             "clk2g_rise_s": 180e-12, "clk2g_fall_s": 20e-12, "fdiv_rise_s": 230e-12, "fdiv_fall_s": 240e-12,
             "clk2g_tr_s": 24e-12, "clk2g_tf_s": 24e-12, "fdiv_tr_s": 36e-12, "fdiv_tf_s": 36e-12}
    fit = loop.fit_chain(chain)
    assert fit["fit_c2c_tr"] == pytest.approx(40e-12)
    assert fit["fit_c2c_rise"] == pytest.approx(180e-12 - loop.CHAIN_D2_S - 20e-12)
    # 20 ps less 3 ps and 20 ps is negative: a tank period later, the same steady edges
    assert fit["fit_c2c_fall"] == pytest.approx(20e-12 - loop.CHAIN_D2_S - 20e-12 + T_VCO)
    assert fit["fit_d8_rise"] == pytest.approx(230e-12 - loop.CHAIN_D8_S - 30e-12)


def test_delay_after_and_positive_delay():
    cause = np.arange(10) * 1e-9
    assert loop.delay_after(cause, cause[2:8] + 0.3e-9) == pytest.approx(0.3e-9)
    with pytest.raises(measure.MeasureError):
        loop.delay_after(cause, np.array([-1e-9, 0.5e-9]))
    assert loop.positive_delay(-30e-12, 250e-12) == pytest.approx(220e-12)
    assert loop.positive_delay(5e-12, 250e-12) == pytest.approx(5e-12)


def test_fit_line_recovers_a_line_through_the_band_runs_only():
    points = [(15, 0.50, 4.010e9), (15, 0.55, 4.000e9), (15, 0.60, 3.990e9), (8, 0.6, 4.5e9)]
    line = loop.fit_line(points, 15)
    assert line["fit_k1"] == pytest.approx(-200e6, rel=1e-9)
    assert line["fit_va"] == pytest.approx(0.55)
    assert line["fit_fa"] == pytest.approx(4.000e9, rel=1e-12)
    assert line["fit_fnom"] == pytest.approx(4.0e9)
    with pytest.raises(measure.MeasureError):
        loop.fit_line(points, 8)


def test_vtune_dip():
    data = alignment_data()
    assert loop.vtune_dip(data, 0.55) == pytest.approx(0.006, abs=1e-9)


def test_strip_subckts_cuts_named_blocks_with_continuations():
    text = "\n".join(["* cells", ".subckt vco vdd vss outp outn", "+ vtune en", "M1 a b c d n", ".ends vco",
                      ".SUBCKT sspd vdd vss", "X1 a b c", ".ends", ".subckt coil p n ct", "L1 p n 1n", ".ends coil"])
    out = loop.strip_subckts(text, {"vco", "coil"})
    assert ".subckt vco" not in out and "L1" not in out and "M1" not in out and "+ vtune" not in out
    assert ".SUBCKT sspd vdd vss" in out and "X1 a b c" in out
    with pytest.raises(measure.MeasureError):
        loop.strip_subckts(text, {"vco", "tspc_div8"})


def test_fitted_cells_swap_the_six_blocks_and_the_lane(tmp_path):
    netlist = [ROOT / "netlist" / f"{name}.sp" for name in ("bias", "vco", "sspd", "tspc_div8", "lane_driver")]
    cells = loop.fitted_cells(tmp_path, netlist)
    assert ROOT / "netlist/bias.sp" in cells and ROOT / "netlist/sspd.sp" in cells
    assert ROOT / "netlist/vco.sp" not in cells
    assert {p.stem for p in cells if p.parent == ROOT / "bench/fitted"} == set(loop.FITTED)
    one = tmp_path / "cells.spice"
    one.write_text("\n".join(f".subckt {name} a b\nR1 a b 1\n.ends {name}" for name in (*loop.FITTED, "sspd")))
    cut = loop.fitted_cells(tmp_path, [one])
    assert ".subckt sspd" in cut[0].read_text() and ".subckt vco " not in cut[0].read_text()


def test_osdi_lines_join_the_start_up_file(tmp_path):
    model = tmp_path / "m.osdi"
    model.write_bytes(b"\0")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    ngspice.add_osdi(tmp_path, [model])
    assert (tmp_path / ".spiceinit").read_text().splitlines() == ["set num_threads=1", f"osdi {model.resolve()}"]
    with pytest.raises(ngspice.SimulationError):
        ngspice.add_osdi(tmp_path, [tmp_path / "missing.osdi"])


def test_alignment_power_takes_whole_reference_cycles_after_the_first_divided_edge():
    """refin every 4 ns from 1 ns, the /16's first edge at 9.3 ns after a release at 5 ns: the
    window runs from refin's edge at 13 ns to its last at 21 ns; the supply draws 20 mA with a
    spike of 1 pC once a reference cycle, inside the window and before it."""
    t = np.arange(0, 22e-9, 1e-12)
    refin = square(t, 1e-9 - 20e-12, 4e-9, 2e-9, 40e-12)
    fdiv = square(t, 9.3e-9 - 20e-12, 4e-9, 2e-9, 40e-12)
    current = np.full_like(t, 20e-3) + 1e-12 / 100e-12 * ((t % 4e-9 > 2.0e-9) & (t % 4e-9 < 2.1e-9))
    data = {"time": t, "v(refin)": refin, "v(xhaglo.fdiv)": fdiv, "i(vdd)": -current}
    power, window = loop.alignment_power(data, VDD, 5e-9)
    assert window == pytest.approx(8e-9, abs=1e-12)
    assert power == pytest.approx(VDD * (20e-3 + 1e-12 / 4e-9), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        loop.alignment_power(data, VDD, 19.5e-9)


def div_data(lead, d_sample=150e-12, cycles=20, ramp=40e-12):
    """refin rising every 4 ns from 1 ns; fdiv rising d_sample + lead after each."""
    t = np.arange(0, 1e-9 + cycles * 4e-9, 1e-12)
    refin = square(t, 1e-9 - ramp / 2, 4e-9, 2e-9, ramp)
    fdiv = square(t, 1e-9 + d_sample + lead - ramp / 2, 4e-9, 2e-9, ramp)
    return {"time": t, "v(refin)": refin, "v(xhaglo.fdiv)": fdiv}


@pytest.mark.parametrize("lead", [0.2e-9, 0.82e-9, 3.5e-9])
def test_div_lead_reads_the_divided_edge_after_the_sampling_instant(lead):
    got = loop.div_lead(div_data(lead), VDD, 150e-12)
    assert got == pytest.approx(lead, abs=1e-12)


def test_div_lead_wraps_an_edge_before_the_sampling_instant_into_the_period():
    """fdiv 100 ps before the sampling instant lies 3.9 ns after the one before."""
    got = loop.div_lead(div_data(-0.1e-9, cycles=24), VDD, 150e-12)
    assert got == pytest.approx(3.9e-9, abs=1e-12)


def test_div_lead_needs_sixteen_divided_edges():
    with pytest.raises(measure.MeasureError):
        loop.div_lead(div_data(0.5e-9, cycles=10), VDD, 150e-12)


@pytest.mark.parametrize("lead_div", [0.2e-9, 1.2e-9, 3.9e-9])
def test_model_trajectory_pairs_the_pfd_as_the_settling_run_and_settles(lead_div):
    """refd reaches the PFD's flip-flop 0.7 ns after each sampling edge. Wherever the settling
    run's /16 edges lie (0.5 ns before it, 0.5 ns after it, or 0.8 ns before the next one, whose
    first edge the model can only make a period later), the model's PFD pairs each with the
    refd edge nearest it, so the FLL stays silent and a 40 ps step settles; a pairing across
    the period would fire the FLL every cycle and pull the model off frequency."""
    sys.path.insert(0, str(ROOT / "tests"))
    from test_model_params import synthetic
    from model.params import Params
    p = Params(synthetic(pfd_ref_delay=3.75e-9))
    errors = loop.model_trajectory(p, 27.0, 16, (0.6, 0.6), 40e-12, 300, 60, lead_div)
    assert abs(errors[0]) == pytest.approx(40e-12, abs=1e-15)
    assert np.max(np.abs(errors[-20:])) < 0.5e-12


class FreeRuns:
    """A bench whose free runs tell the order in which they were started and read: f falls with
    the code as 1/sqrt(C0 + code), 4 GHz at code 15."""

    def __init__(self):
        self.order = []

    def free_start(self, name, band, vtune, *args, **params):
        self.order.append(("start", name))
        return name, band

    def free_result(self, pending):
        name, band = pending
        self.order.append(("read", name))
        return 4e9 * np.sqrt(40.0 / (25 + band)), None, 0.58

    def free_run(self, name, band, vtune, *args, **params):
        return self.free_result(self.free_start(name, band, vtune))


def test_band_choice_starts_both_end_codes_before_reading_either():
    bench = FreeRuns()
    band, log = loop.band_choice(bench, 4e9)
    assert band == 15
    assert [code for code, _, _ in log] == [8, 24, 15]
    assert bench.order == [("start", "band08"), ("start", "band24"), ("read", "band08"), ("read", "band24"),
                           ("start", "band15"), ("read", "band15")]


RC = "rc\nV1 a 0 PULSE(0 1 0 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n.tran 10p 20n\n.end\n"


def test_runs_side_by_side_in_workers_return_their_cpu_and_raise_their_failures(tmp_path):
    with loop.workers() as pool:
        runs = [pool.submit(loop.simulate, RC, tmp_path, name, []) for name in ("one", "two")]
        bad = pool.submit(loop.simulate, RC.replace("R1 a b 1k", "R1 a b 1k\nX1 a b nosuchcell"), tmp_path,
                          "bad", [])
        cpu = [run.result() for run in runs]
        with pytest.raises(ngspice.SimulationError):
            bad.result()
    assert all(0 <= c < 5 for c in cpu)
    for name in ("one", "two"):
        assert ngspice.read_raw(tmp_path / f"{name}.raw")["time"][-1] == pytest.approx(20e-9)
    # each run started in a folder of its own; its files moved into the run folder, the folders gone
    wanted = [f"{name}.{ext}" for name in ("one", "two", "bad") for ext in ("sp", "log", "raw")]
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(set(wanted) - {"bad.raw"})


def test_setting_by_hand_and_under_signoff(tmp_path, monkeypatch):
    import argparse
    parser = argparse.ArgumentParser()
    for name in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    args = argparse.Namespace(corner="slow", out=str(tmp_path / "hand"), schematic=True)
    folder, header, netlist, vdd, corner = loop.setting(parser, args)
    assert folder == (tmp_path / "hand").resolve() and header == folder / "header.spice"
    assert netlist == [ROOT / "netlist" / f"{name}.sp" for name in loop.blocks.BLOCKS]
    # without --schematic the drawn cells come from their extraction (haglo.corners.cell_files)
    asked = []
    monkeypatch.setattr(loop.corners, "cell_files", lambda names, schematic: asked.append(schematic) or ["x"])
    assert loop.setting(parser, argparse.Namespace(corner="slow", out=str(tmp_path / "hand")))[2] == ["x"]
    assert asked == [False]
    monkeypatch.undo()
    for name in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    assert vdd == 1.14 and corner["temp"] == 125.0 and corner["passives"] == "wcs"
    assert corner["header_text"] == header.read_text()
    assert loop.setting(parser, args, behavioural=True)[2][0].parent == ROOT / "bench/behavioural"
    with pytest.raises(SystemExit):
        loop.setting(parser, argparse.Namespace(corner="tt", out=None))

    (tmp_path / "h.spice").write_text(".temp 27\n")
    env = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.26", "SIGNOFF_CORNER": "fast",
           "SIGNOFF_PROCESS": "ff", "SIGNOFF_TEMP": "-40"}
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    folder, header, netlist, vdd, corner = loop.setting(parser, argparse.Namespace(corner=None, out=None))
    assert folder == tmp_path / "run" and header == env["SIGNOFF_HEADER"]
    assert netlist == [env["SIGNOFF_NETLIST"]] and vdd == 1.26
    assert corner == {"name": "fast", "process": "ff", "passives": "typ", "vdd": 1.26, "temp": -40.0,
                      "header_text": ".temp 27\n", "cells": env["SIGNOFF_NETLIST"]}
