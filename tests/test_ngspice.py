"""The ngspice runner and raw reader: a circuit with a known answer, and inputs that must fail."""

import numpy as np
import pytest

from haglo import ngspice

RC_DECK = """RC step, tau = 1 ns
V1 a 0 pwl(0 0 10p 1)
R1 a b 1k
C1 b 0 1p
.tran 10p 5n
.save v(b)
.end
"""


def test_rc_step_read_back(tmp_path):
    ngspice.run(RC_DECK, tmp_path, "rc", minutes=1, raw=True)
    data = ngspice.read_raw(tmp_path / "rc.raw")
    t, v = data["time"], data["v(b)"]
    at = np.interp(1.01e-9, t, v)
    assert at == pytest.approx(1 - np.exp(-1), abs=0.01)  # one time constant after the 10 ps ramp


def test_an_error_line_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(RC_DECK.replace("C1 b 0 1p", "X1 b 0 no_such_subckt"), tmp_path, "bad", minutes=1)


def test_a_failed_measure_fails():
    log = "tdelay               =  failed\n.meas tran tdelay trig v(a) val=0.5 rise=9 failed!\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(log)


def test_values_are_read():
    assert ngspice.values("f_ghz = 4.0012\nduty_pct = 5.0e+01 at= 1e-9\n") == {"f_ghz": 4.0012, "duty_pct": 50.0}


@pytest.mark.parametrize("cut", ["header", "data", "missing"])
def test_garbled_raw_fails(tmp_path, cut):
    ngspice.run(RC_DECK, tmp_path, "rc", minutes=1, raw=True)
    raw = (tmp_path / "rc.raw").read_bytes()
    bad = tmp_path / "bad.raw"
    if cut == "header":
        bad.write_bytes(raw.replace(b"No. Points:", b"No Points:"))
    elif cut == "data":
        bad.write_bytes(raw[:-100])
    else:
        bad = tmp_path / "none.raw"
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_raw(bad)


def test_cell_files_take_a_drawn_cells_extraction(tmp_path):
    from haglo import corners
    (tmp_path / "build/extracted").mkdir(parents=True)
    (tmp_path / "build/extracted/sspd.spice").write_text("* sspd\n")
    files = corners.cell_files(["bias", "sspd"], root=tmp_path)
    assert files == [tmp_path / "netlist/bias.sp", tmp_path / "build/extracted/sspd.spice"]
    assert corners.cell_files(["sspd"], schematic=True, root=tmp_path) == [tmp_path / "netlist/sspd.sp"]


def test_cell_files_fail_without_the_extraction(tmp_path):
    import pytest
    from haglo import corners
    with pytest.raises(FileNotFoundError, match="make extract"):
        corners.cell_files(["bias", "sspd"], root=tmp_path)
