import pytest

from rastank import spice
from rastank.spice import SpiceError, figures, run_ngspice

SAMPLE = """
Circuit: vco bench

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 41237
f_osc               =  4.001230e+09 at=  2.000000e-07
f_osc = 4.00123E+09
i_vdd = 3.125e-03
  phase_error=-1.5e-12
Stack = 0 bytes.
Note: Simulation executed from .control section
"""


def test_figures_from_sample():
    assert figures(SAMPLE) == {"f_osc": 4.00123e9, "i_vdd": 3.125e-3, "phase_error": -1.5e-12}


@pytest.mark.parametrize("line", ["gain = 1.2.3", "gain = ", "gain = nan", "gain = 12p"])
def test_figures_malformed(line):
    with pytest.raises(SpiceError, match="gain"):
        figures(SAMPLE + line + "\n")


def test_run_fails_on_error_line(cases, tmp_path):
    with pytest.raises(SpiceError, match="invalid|no such variable"):
        run_ngspice(cases / "bad_node.sp", tmp_path, timeout_s=60)


def test_run_fails_on_time_out(cases, tmp_path):
    with pytest.raises(SpiceError, match="no result"):
        run_ngspice(cases / "rc_step.sp", tmp_path, timeout_s=0.001)


def test_run_fails_without_deck(tmp_path):
    with pytest.raises(SpiceError):
        run_ngspice(tmp_path / "missing.sp", tmp_path, timeout_s=60)


def test_run_fails_on_exit_code(tmp_path):
    deck = tmp_path / "undefined.sp"
    deck.write_text("source with an undefined parameter\nv1 in 0 dc {missing}\nr1 in 0 1k\n"
                    ".control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises(SpiceError, match="exited with 1"):
        run_ngspice(deck, tmp_path, timeout_s=60)


def test_newton_range_line_is_not_a_failure():
    text = "Error: 1.12155e+13 out of range for cosh\nx = 1\n"
    assert spice._failure(text) is None
    assert spice._failure(text + "Error: unknown subckt: xbad\n") is not None


def test_newton_range_product_line_is_not_a_failure():
    text = "Error: 1.15448e+308, 8 out of range for *\n    in line b.xvco.xvar_n3.bcg\nx = 1\n"
    assert spice._failure(text) is None
    assert spice._failure("Error: 1.15448e+308 out of range for *\n") is not None
    assert spice._failure("Error: 1.15448e+308, 8 out of range for /\n") is not None
    assert spice._failure(text + "Error: Transient op failed, timestep too small\n") is not None
