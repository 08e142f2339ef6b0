import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import sspd_mismatch as mismatch
from rastank.deck import BenchError

NETLIST = """.subckt sspd vcop vcon refclk refclkb clk2g ss_en t0 t1 t2 t3 vtune vdd vss
xmsp acp track holdp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15
xmpp dp holdp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 $ pair
xm1p_in dp dp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends sspd
"""


# KIT SIGMA
def test_sigma_vt_follows_the_kit_coefficient_over_root_area():
    assert mismatch.sigma_vt("sky130_fd_pr__pfet_01v8_lvt", 20, 1) == pytest.approx(10.89e-3 / math.sqrt(20))
    assert mismatch.sigma_vt("sky130_fd_pr__pfet_01v8", 4, 4) == pytest.approx(5.856e-3 / 4)
    # four times the area halves it
    small = mismatch.sigma_vt("sky130_fd_pr__nfet_01v8_lvt", 2, 1)
    large = mismatch.sigma_vt("sky130_fd_pr__nfet_01v8_lvt", 4, 2)
    assert small / large == pytest.approx(2.0)


def test_sigma_vt_of_nfet_carries_its_geometry_factor():
    bare = 3.356e-3 / math.sqrt(4)
    value = mismatch.sigma_vt("sky130_fd_pr__nfet_01v8", 4, 1)
    assert bare * 1.05 < value < bare * 1.2


def test_sigma_vt_rejects_unknown_cells_and_bad_geometry():
    with pytest.raises(BenchError):
        mismatch.sigma_vt("nokit_nfet", 1, 1)
    with pytest.raises(BenchError):
        mismatch.sigma_vt("sky130_fd_pr__nfet_01v8", 0, 1)


# REFERRAL
def test_referred_offset_cancels_the_current_step():
    # 2 uA per V of gate step on a pump of 100 uS needs -20 mV per V at the holds
    assert mismatch.referred(2e-6, 100e-6) == pytest.approx(-0.02)
    assert mismatch.referred(-2e-6, 100e-6) == pytest.approx(0.02)
    with pytest.raises(BenchError):
        mismatch.referred(1e-6, 0.0)
    with pytest.raises(BenchError):
        mismatch.referred(1e-6, float("nan"))


def test_total_sigma_is_root_sum_of_squares_in_any_order():
    rows = [{"sigma_v": 3e-3}, {"sigma_v": 4e-3}]
    assert mismatch.total_sigma(rows) == pytest.approx(5e-3)
    assert mismatch.total_sigma(rows[::-1]) == pytest.approx(5e-3)
    with pytest.raises(BenchError):
        mismatch.total_sigma([])


# TABLE
def test_table_needs_every_device_and_the_transconductance():
    found = {"xmpp": ("sky130_fd_pr__pfet_01v8_lvt", 20.0, 1.0),
             "xm1p_in": ("sky130_fd_pr__nfet_01v8", 4.0, 1.0)}
    rows = mismatch.table(found, {"gm_s": 1e-4, "delta_xmpp": -1e-4, "delta_xm1p_in": 5e-5})
    by_name = {row["name"]: row for row in rows}
    assert by_name["xmpp"]["referred"] == pytest.approx(1.0)
    assert by_name["xm1p_in"]["referred"] == pytest.approx(-0.5)
    assert by_name["xm1p_in"]["sigma_v"] == pytest.approx(0.5 * mismatch.sigma_vt("sky130_fd_pr__nfet_01v8", 4, 1))
    with pytest.raises(BenchError):
        mismatch.table(found, {"gm_s": 1e-4, "delta_xmpp": -1e-4})
    with pytest.raises(BenchError):
        mismatch.table(found, {"delta_xmpp": -1e-4, "delta_xm1p_in": 5e-5})


# PROBE NETLIST
def test_probe_puts_a_source_in_each_gate_and_cuts_the_switches(monkeypatch):
    monkeypatch.setattr(mismatch, "SIGNAL_PATH", ("xmpp", "xm1p_in"))
    text, found = mismatch.probe_netlist(NETLIST)
    assert text.startswith(".subckt sspd_probe holdp holdn out vcop")
    assert "xmpp dp g_xmpp tail tail" in text
    assert "v_xmpp g_xmpp holdp 0" in text
    assert "v_xm1p_in g_xm1p_in dp 0" in text
    assert "xmsp" not in text
    assert found["xmpp"] == ("sky130_fd_pr__pfet_01v8_lvt", 20.0, 1.0)


def test_probe_fails_when_a_listed_device_is_missing(monkeypatch):
    monkeypatch.setattr(mismatch, "SIGNAL_PATH", ("xmpp", "xm3_in"))
    with pytest.raises(BenchError):
        mismatch.probe_netlist(NETLIST)


# HOLD LEVEL
def test_hold_level_must_be_measured_and_inside_the_supply():
    assert mismatch.hold_level({"hold_level": 0.31}, 1.71) == pytest.approx(0.31)
    with pytest.raises(BenchError):
        mismatch.hold_level({}, 1.8)
    with pytest.raises(BenchError):
        mismatch.hold_level({"hold_level": 5e29}, 1.8)
    with pytest.raises(BenchError):
        mismatch.hold_level({"hold_level": -0.1}, 1.8)


def test_sensitivity_deck_takes_the_measured_hold_level():
    from rastank.deck import Corner
    corner = Corner(name="ss", vdd=1.71, temp=-40.0, header=Path("h.spice"), netlist=Path("n.spice"), run_dir=Path("."))
    text = mismatch.deck_text(corner, {"xmpp": ("sky130_fd_pr__pfet_01v8_lvt", 12.0, 1.7)}, 0.29)
    assert "vhp holdp 0 0.29" in text and "vhn holdn 0 0.29" in text
    assert "alter vhp dc = 0.2905" in text


def test_signal_path_holds_every_unit_of_the_first_mirror_at_code_8():
    units = mismatch.mirror_units("p")
    assert len(units) == 26 + 24
    assert len(set(units)) == len(units)
    assert "xm1p_d19" in units and "xm1p_d2_7" in units and "xm1p_t3_11" in units
    assert not any(name.startswith("xm1p_t0") or name.startswith("xm1p_t1") for name in units)
