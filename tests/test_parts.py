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


# the VCO part's table: the bands in use and the fill of the inner points

def tank_table(c_bank, c_var, inductance=1e-9):
    """f of an ideal tank: f = 1/(2 pi sqrt(L (C_band + C_var(vtune)))), [band][vtune]."""
    import numpy as np
    c = np.add.outer(np.asarray(c_bank), np.asarray(c_var))
    return 1.0 / (2 * np.pi * np.sqrt(inductance * c))


# the varactor's C at the part's seven vtune points, 0.22 .. 1.00 V
VAR7 = [0.29e-12, 0.30e-12, 0.33e-12, 0.37e-12, 0.41e-12, 0.43e-12, 0.44e-12]


def test_bands_in_use_with_their_neighbours():
    from parts import vco
    f_before = [4.30e9, 4.20e9, 4.12e9, 4.05e9, 3.95e9, 3.85e9, 3.70e9, 3.60e9]
    f_after = [4.20e9, 4.10e9, 4.02e9, 3.95e9, 3.85e9, 3.75e9, 3.60e9, 3.50e9]
    # bands 1..4 reach 3.89..4.11 GHz between the two points; 0 and 5 are their neighbours
    assert vco.bands_in_use(f_before, f_after) == (0, 5)
    assert vco.bands_in_use(f_before[3:], f_after[3:]) == (0, 2)


def test_no_band_in_use_runs_every_band():
    from parts import vco
    assert vco.bands_in_use([5e9, 4.9e9, 4.8e9], [4.9e9, 4.8e9, 4.7e9]) == (0, 2)


def test_fill_inner_is_exact_on_a_tank_whose_varactor_adds_to_every_band():
    import numpy as np
    from parts import vco
    f = tank_table(np.linspace(1.4e-12, 1.9e-12, 32), [0.30e-12, 0.33e-12, 0.37e-12, 0.41e-12, 0.43e-12])
    measured = np.zeros(f.shape, dtype=bool)
    measured[:, [0, 2, 4]] = True
    measured[10:16, 1] = True
    column, deviation = vco.fill_inner(np.where(measured, f, 0.0), measured, 1)  # entries not run unread
    assert deviation < 1e-12
    assert np.allclose(column, f[:, 1], rtol=1e-12)


def test_fill_inner_reports_how_far_the_bands_run_miss_the_mean_share():
    import numpy as np
    from parts import vco
    f = tank_table(np.linspace(1.4e-12, 1.9e-12, 8), [0.30e-12, 0.33e-12, 0.37e-12, 0.41e-12, 0.43e-12])
    measured = np.zeros(f.shape, dtype=bool)
    measured[:, [0, 2, 4]] = True
    measured[2:4, 3] = True
    f[3, 3] *= 1.001  # one band run 0.1 % high
    _, deviation = vco.fill_inner(f, measured, 3)
    # the mean share lies half-way: each band run misses it by about 0.05 %
    assert deviation == pytest.approx(5e-4, rel=0.1)


def test_fill_inner_without_a_band_run_fails():
    import numpy as np
    from parts import vco
    from haglo.measure import MeasureError
    f = tank_table(np.linspace(1.4e-12, 1.9e-12, 4), [0.30e-12, 0.33e-12, 0.37e-12, 0.41e-12, 0.43e-12])
    with pytest.raises(MeasureError):
        vco.fill_inner(f, np.zeros(f.shape, dtype=bool), 1)


class FakeRun:
    def __init__(self, values):
        self.values, self.raw = values, None


class FakeContext:
    """Stands in for parts.Context: prints the figures of the points asked for, less any left out."""

    def __init__(self, f, missing=(), end_s=1.45e-9):
        self.f, self.missing, self.end_s, self.calls = f, set(missing), end_s, []

    def run(self, deck, name, temp, params=None, raw=False):
        from parts import vco
        self.calls.append((deck, name, dict(params)))
        values = {}
        for j, v in enumerate(vco.VTUNE):
            lo, hi = params[f"lo{vco.key(v)}"], params[f"hi{vco.key(v)}"]
            for b in range(lo, hi + 1):
                point = f"b{b}_v{vco.key(v)}"
                if point not in self.missing:
                    values[f"fhz_{point}"] = float(self.f[b, j])
                    values[f"vpk_{point}"] = 0.45
                    values[f"tend_{point}"] = self.end_s
        return FakeRun(values)


def test_table_runs_the_outer_points_then_the_bands_in_use():
    import numpy as np
    from parts import vco
    # 4.38 GHz (band 0, 0.25 V) down to 3.57 GHz (band 31, 0.95 V)
    f = tank_table(np.linspace(1.35e-12, 2.05e-12, 32), VAR7, inductance=0.8e-9)
    ctx = FakeContext(f)
    table, pk, measured, deviation = vco.table(ctx, 27.0, 7)
    assert [call[1] for call in ctx.calls] == ["vco_table_27", "vco_inner_27"]
    first, second = ctx.calls[0][2], ctx.calls[1][2]
    assert (first["lo25"], first["hi25"], first["lo42"], first["hi42"]) == (0, 31, 1, 0)
    assert (first["lo22"], first["hi22"], first["lo100"], first["hi100"]) == (1, 0, 1, 0)
    assert (second["lo25"], second["hi25"]) == (1, 0) and second["lo42"] <= second["hi42"]
    # beyond the window: the bands in use of both inner points
    assert (second["lo22"], second["hi22"]) == (second["lo100"], second["hi100"])
    assert second["lo22"] == min(second["lo42"], second["lo78"]) and second["hi22"] == max(second["hi42"], second["hi78"])
    assert measured[:, [1, 3, 5]].all() and 0 < measured[:, 2].sum() < 32 and 0 < measured[:, 0].sum() < 32
    assert np.allclose(table, f, rtol=1e-9) and deviation < 1e-9
    assert np.all(pk == pytest.approx(0.45))


def test_table_lacking_a_point_fails():
    import numpy as np
    from parts import vco
    from haglo.measure import MeasureError
    f = tank_table(np.linspace(1.35e-12, 2.05e-12, 32), VAR7)
    with pytest.raises(MeasureError):
        vco.table(FakeContext(f, missing={"b31_v95"}), 27.0, 7)


def test_table_whose_amplitude_run_ended_early_fails():
    import numpy as np
    from parts import vco
    from haglo.measure import MeasureError
    f = tank_table(np.linspace(1.35e-12, 2.05e-12, 32), VAR7, inductance=0.8e-9)
    with pytest.raises(MeasureError):
        vco.table(FakeContext(f, end_s=1.3e-9), 27.0, 7)


def test_fill_beyond_is_exact_on_a_tank_whose_varactor_adds_to_every_band():
    import numpy as np
    from parts import vco
    f = tank_table(np.linspace(1.4e-12, 1.9e-12, 32), VAR7)
    measured = np.ones(f.shape, dtype=bool)
    measured[:, [0, 6]] = False
    measured[12:17, [0, 6]] = True
    for j, (edge, inside) in vco.BEYOND.items():
        column, deviation = vco.fill_beyond(np.where(measured, f, 0.0), measured, j, edge, inside)
        assert deviation < 1e-12
        assert np.allclose(column, f[:, j], rtol=1e-12)


def test_fill_beyond_reports_a_band_off_the_mean_share_and_fails_with_none_run():
    import numpy as np
    from parts import vco
    from haglo.measure import MeasureError
    f = tank_table(np.linspace(1.4e-12, 1.9e-12, 8), VAR7)
    measured = np.ones(f.shape, dtype=bool)
    measured[:, 6] = False
    measured[2:4, 6] = True
    f[3, 6] *= 1.001  # one band run 0.1 % high
    _, deviation = vco.fill_beyond(f, measured, 6, 5, 4)
    assert deviation == pytest.approx(5e-4, rel=0.1)
    measured[:, 0] = False
    with pytest.raises(MeasureError):
        vco.fill_beyond(f, measured, 0, 1, 2)


def test_range_rows_read_the_window_edges_not_the_points_beyond():
    from parts import vco
    assert vco.VTUNE[vco.LOW] == 0.25 and vco.VTUNE[vco.HIGH] == 0.95
    assert vco.VTUNE[vco.MID] == 0.60 and [vco.VTUNE[j] for j in vco.OUTER] == [0.25, 0.60, 0.95]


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
