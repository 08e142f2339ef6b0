import re

import pytest

from rastank.spice import SpiceError, figures, run_ngspice
from conftest import ROOT

BLOCK = re.compile(r"^\* PHASE AT THE REFCLK PIN$(.*?)^\* END PHASE$", re.MULTILINE | re.DOTALL)


def phase_block(text):
    found = BLOCK.findall(text)
    assert len(found) == 1
    return [line.strip() for line in found[0].splitlines() if line.strip()]


def run_case(cases, tmp_path, monkeypatch, **params):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    text = (cases / "phase_sign.sp").read_text()
    for name, value in params.items():
        text, count = re.subn(r"^\.param %s=\S+$" % name, ".param %s=%g" % (name, value), text, flags=re.MULTILINE)
        assert count == 1
    deck = tmp_path / "phase_sign.sp"
    deck.write_text(text)
    return figures(run_ngspice(deck, tmp_path, timeout_s=60))


def test_case_measures_the_phase_as_the_bench_does(cases):
    bench = (ROOT / "bench" / "sspd_hold.sp").read_text()
    assert phase_block((cases / "phase_sign.sp").read_text()) == phase_block(bench)


# A late tank gives a negative phase, the refclk 50% rise less the tank's falling crossing.
@pytest.mark.parametrize("late", [3.0, -4.0])
def test_phase_is_refclk_less_tank(cases, tmp_path, monkeypatch, late):
    assert run_case(cases, tmp_path, monkeypatch, tank_late=late)["phase_ps"] == pytest.approx(-late, abs=0.02)


def test_phase_follows_the_supply_midpoint(cases, tmp_path, monkeypatch):
    assert run_case(cases, tmp_path, monkeypatch, vdd=1.71, tank_late=2.0)["phase_ps"] == pytest.approx(-2.0, abs=0.02)


@pytest.mark.parametrize("params", [{"tank_swing": 0}, {"ref_high": 0.5}])
def test_missing_edge_fails_the_run(cases, tmp_path, monkeypatch, params):
    with pytest.raises(SpiceError, match="exited with 1"):
        run_case(cases, tmp_path, monkeypatch, **params)
