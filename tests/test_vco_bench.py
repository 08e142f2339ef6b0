import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("vco_bench", ROOT / "bench" / "vco.py")
vco = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco)

F_TANK = 4e9
PERIOD = 1 / F_TANK


def tank(stop, amplitude=0.35, frequency=F_TANK, vdd=1.8, steps_per_period=50, seed=1):
    rng = np.random.default_rng(seed)
    step = 1 / frequency / steps_per_period
    time = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.5, 1.5, int(stop / step * 1.1)))))
    time = np.append(time[time < stop], stop)
    phase = 2 * np.pi * frequency * time
    return time, vdd + amplitude * np.sin(phase), vdd - amplitude * np.sin(phase)


def two_tone_tank(split, f_first, f_second, stop):
    """A tank that runs at f_first up to `split` and at f_second after it, phase continuous."""
    time = np.linspace(0.0, stop, 200001)
    phase = np.where(time < split, f_first * time, f_first * split + f_second * (time - split))
    wave = 0.35 * np.sin(2 * np.pi * phase)
    return time, 1.8 + wave, 1.8 - wave, phase


# FREQUENCY FROM CROSSINGS

def test_tank_frequency_of_sine():
    time, vp, vn = tank(30 * PERIOD)
    assert vco.tank_frequency(time, vp, vn, 5 * PERIOD, 25 * PERIOD) == pytest.approx(F_TANK, rel=1e-6)


def test_tank_frequency_counts_rising_crossings_of_the_difference():
    # Rising crossings of vp - vn sit at whole cycles of the phase, falling ones half a cycle later,
    # so a window over a frequency step tells them apart.
    split, stop = 10.25 / F_TANK, 20 / F_TANK
    time, vp, vn, phase = two_tone_tank(split, F_TANK, 2 * F_TANK, stop)
    start, end = 2.1 * PERIOD, stop
    rising = []
    for cycle in range(1, 40):
        moment = cycle / F_TANK if cycle <= 10 else split + (cycle - F_TANK * split) / (2 * F_TANK)
        if start <= moment <= end:
            rising.append(moment)
    expected = (len(rising) - 1) / (rising[-1] - rising[0])
    measured = vco.tank_frequency(time, vp, vn, start, end)
    assert measured == pytest.approx(expected, rel=1e-5)
    falling = vco.tank_frequency(time, vn, vp, start, end)
    assert abs(falling / expected - 1) > 1e-3


def test_tank_frequency_rejects_bad_windows_and_input():
    time, vp, vn = tank(30 * PERIOD)
    with pytest.raises(ValueError):
        vco.tank_frequency(time, vp, vn, 25 * PERIOD, 31 * PERIOD)
    with pytest.raises(ValueError):
        vco.tank_frequency(time, vp, vn, 10 * PERIOD, 11 * PERIOD)
    with pytest.raises(ValueError):
        vco.tank_frequency(time, vp[:-1], vn, 5 * PERIOD, 25 * PERIOD)
    garbled = vp.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        vco.tank_frequency(time, garbled, vn, 5 * PERIOD, 25 * PERIOD)
    flat = np.full_like(vp, 1.8)
    with pytest.raises(ValueError):
        vco.tank_frequency(time, flat, flat, 5 * PERIOD, 25 * PERIOD)


def test_settling_windows_read_each_moment():
    # 4.000 GHz up to 100 ns, then 4.001 GHz, read 5 ns either side of 50 and 200 ns
    time = np.linspace(0.0, 210e-9, 2_000_001)
    phase = np.where(time < 100e-9, 4.000e9 * time, 400.0 + 4.001e9 * (time - 100e-9))
    vp, vn = 1.8 + 0.3 * np.sin(2 * np.pi * phase), 1.8 - 0.3 * np.sin(2 * np.pi * phase)
    early = vco.tank_frequency(time, vp, vn, 45e-9, 55e-9)
    late = vco.tank_frequency(time, vp, vn, 195e-9, 205e-9)
    assert early == pytest.approx(4.000e9, abs=2e3)
    assert late == pytest.approx(4.001e9, abs=2e3)
    assert vco.settle_mhz(early, late) == pytest.approx(1.0, abs=0.005)


# SWING

def test_swing_is_single_ended_peak():
    time, vp, vn = tank(30 * PERIOD, amplitude=0.35)
    assert vco.swing(time, vp, vn, 5 * PERIOD, 25 * PERIOD) == pytest.approx(0.35, abs=1e-3)


def test_swing_averages_unequal_sides_and_keeps_to_its_window():
    time, vp, _ = tank(30 * PERIOD, amplitude=0.30)
    _, _, vn = tank(30 * PERIOD, amplitude=0.40)
    vp = np.where(time < 4 * PERIOD, vp + 1.0, vp)   # start-up kick outside the window
    assert vco.swing(time, vp, vn, 5 * PERIOD, 25 * PERIOD) == pytest.approx(0.35, abs=1e-3)
    assert vco.swing(time, vn, vp, 5 * PERIOD, 25 * PERIOD) == pytest.approx(0.35, abs=1e-3)


def test_swing_rejects_empty_window_and_garbled_input():
    time, vp, vn = tank(30 * PERIOD)
    with pytest.raises(ValueError):
        vco.swing(time, vp, vn, 40 * PERIOD, 50 * PERIOD)
    with pytest.raises(ValueError):
        vco.swing(time, vp[:10], vn, 5 * PERIOD, 25 * PERIOD)
    garbled = vn.copy()
    garbled[5] = np.inf
    with pytest.raises(ValueError):
        vco.swing(time, vp, garbled, 5 * PERIOD, 25 * PERIOD)


# DEVICE STRESS

DEVICES = [("x1", ["v(a)", "v(b)", "v(a)"]),     # drain, gate, source on one net
           ("x2", ["v(b)", None, None]),
           ("x3", ["v(b)", "v(a)"])]


def test_stress_pairs_each_once_with_ground_first():
    assert vco.stress_pairs(DEVICES) == [(None, "v(b)"), ("v(a)", "v(b)")]
    with pytest.raises(ValueError):
        vco.stress_pairs([("x1", ["v(a)", "v(a)"]), ("x2", [None, None])])


def test_stress_lines_print_every_pair():
    lines = vco.stress_lines("low", vco.stress_pairs(DEVICES))
    assert "let pair_low_0 = vecmax(abs(v(b)))" in lines
    assert "let pair_low_1 = vecmax(abs(v(a) - v(b)))" in lines
    printed = " ".join(line for line in lines if line.startswith("print")).split()
    assert sorted(printed) == ["pair_low_0", "pair_low_1", "print"]


def test_run_stress_takes_the_worst_device_in_either_order():
    maxima = {(None, "v(a)"): 1.5, ("v(b)", "v(c)"): 1.6, (None, "v(b)"): 1.2}
    first = ("x1", ["v(a)", None])
    second = ("x2", ["v(c)", "v(b)"])
    assert vco.run_stress(maxima, [first, second]) == pytest.approx(1.6)
    assert vco.run_stress(maxima, [second, first]) == pytest.approx(1.6)
    with pytest.raises(KeyError):
        vco.run_stress(maxima, [("x3", ["v(missing)", None])])


def test_pair_maxima_read_their_own_run():
    pairs = vco.stress_pairs(DEVICES)
    log = "pair_low_0 = 1.2\npair_low_1 = 1.75\npair_mid_0 = 9\nf = 1\n"
    assert vco.pair_maxima(log, "low", pairs) == {pairs[0]: 1.2, pairs[1]: 1.75}
    with pytest.raises(vco.BenchError):
        vco.pair_maxima(log, "mid", pairs)
    with pytest.raises(vco.SpiceError):
        vco.pair_maxima("pair_low_0 = nan\npair_low_1 = 1\n", "low", pairs)
    with pytest.raises(ValueError):
        vco.pair_maxima("pair_low_0 = -1\npair_low_1 = 1\n", "low", pairs)


def test_stress_reduced_in_ngspice(tmp_path):
    # a and b swing 0.9 V in antiphase about 0.5 V, so 1.8 V lies between them and 1.4 V on a
    devices = [("x1", ["v(a)", "v(b)"]), ("x2", ["v(a)", None])]
    pairs = vco.stress_pairs(devices)
    deck = tmp_path / "stress.sp"
    deck.write_text("\n".join(["stress reduction", "va a 0 sin(0.5 0.9 1e9)", "vb b 0 sin(0.5 -0.9 1e9)",
                                ".control", "set num_threads=1", "set numdgt=15", "tran 1p 2n 0 1p"]
                               + vco.stress_lines("low", pairs) + [".endc", ".end"]) + "\n")
    log = vco.run_ngspice(deck, tmp_path, timeout_s=60)
    maxima = vco.pair_maxima(log, "low", pairs)
    assert maxima[(None, "v(a)")] == pytest.approx(1.4, abs=1e-4)
    assert vco.run_stress(maxima, devices) == pytest.approx(1.8, abs=1e-4)


# BAND FIGURES

LOW = {0: 4.00e9, 1: 3.90e9}
HIGH = {0: 4.30e9, 1: 4.15e9}


def test_overlap_is_share_of_the_narrower_band():
    # 0.15 GHz in common, band 1 spans 0.25 GHz
    assert vco.band_overlaps(LOW, HIGH) == pytest.approx([60.0])


def test_overlap_of_disjoint_bands_is_negative():
    assert vco.band_overlaps({0: 4.3e9, 1: 3.9e9}, {0: 4.5e9, 1: 4.1e9}) == pytest.approx([-100.0])


def test_swapped_band_ends_fail():
    with pytest.raises(ValueError):
        vco.band_overlaps(HIGH, LOW)
    with pytest.raises(ValueError):
        vco.band_spans(HIGH, LOW)


def test_span_is_share_of_the_low_end():
    assert vco.band_spans(LOW, HIGH) == pytest.approx([7.5, 100 * 0.25 / 3.9])


def test_band_figures_reject_missing_or_garbled_bands():
    with pytest.raises(ValueError):
        vco.band_overlaps({0: 4.0e9, 2: 3.8e9}, {0: 4.3e9, 2: 4.1e9})
    with pytest.raises(ValueError):
        vco.band_overlaps({0: 4.0e9, 1: 3.9e9}, {0: 4.3e9})
    with pytest.raises(ValueError):
        vco.band_spans({0: 4.0e9, 1: math.nan}, HIGH)
    with pytest.raises(ValueError):
        vco.band_overlaps({0: 4.0e9}, {0: 4.3e9})


def test_kvco_spread_about_the_band_mean():
    # Slopes 375 and 425 MHz/V about a mean of 400 MHz/V
    assert vco.kvco_spread((0.5, 0.9, 1.3), (3.90e9, 4.05e9, 4.22e9)) == pytest.approx(6.25)
    assert vco.kvco_spread((0.5, 0.9, 1.3), (3.90e9, 4.07e9, 4.22e9)) == pytest.approx(6.25)


def test_kvco_spread_rejects_bad_points():
    with pytest.raises(ValueError):
        vco.kvco_spread((0.5, 1.3), (3.9e9, 4.2e9))
    with pytest.raises(ValueError):
        vco.kvco_spread((1.3, 0.9, 0.5), (3.90e9, 4.05e9, 4.22e9))
    with pytest.raises(ValueError):
        vco.kvco_spread((0.5, 0.9, 1.3), (4.22e9, 4.05e9, 3.90e9))
    with pytest.raises(ValueError):
        vco.kvco_spread((0.5, 0.9, 1.3), (3.90e9, math.nan, 4.22e9))


def tuning(narrow_band):
    """Three bands; narrow_band spans 200 MHz, the others 300 MHz, and band 1 has the steeper upper half."""
    low, mid, high = {}, {}, {}
    for band, centre in enumerate((4.2e9, 4.0e9, 3.8e9)):
        half = 100e6 if band == narrow_band else 150e6
        low[band], high[band] = centre - half, centre + half
        mid[band] = centre - (20e6 if band == 1 else 0.0)
    return low, mid, high


@pytest.mark.parametrize("narrow_band", [0, 2])
def test_tuning_figures_pick_the_worst_band_in_either_order(narrow_band):
    low, mid, high = tuning(narrow_band)
    figures = vco.tuning_figures(low, mid, high)
    assert figures["f_low_ghz"] == pytest.approx((3.8e9 - (100e6 if narrow_band == 2 else 150e6)) / 1e9)
    assert figures["f_high_ghz"] == pytest.approx((4.2e9 + (100e6 if narrow_band == 0 else 150e6)) / 1e9)
    narrow_low = low[narrow_band]
    assert figures["span_min_pct"] == pytest.approx(100 * 200e6 / narrow_low)
    # the narrow band shares 50 MHz of its 200 with band 1; the other pair shares 100 of 300
    assert figures["overlap_min_pct"] == pytest.approx(25.0)
    # band 1: slopes 325 and 425 MHz/V about 375
    assert figures["kvco_spread_pct"] == pytest.approx(100 * 50 / 375)
    assert figures["kvco_b%d_mhz_per_v" % narrow_band] == pytest.approx(250.0)


def test_tuning_figures_overlap_takes_the_least_pair():
    low = {0: 4.00e9, 1: 3.90e9, 2: 3.70e9}
    high = {0: 4.30e9, 1: 4.20e9, 2: 4.00e9}
    mid = {band: (low[band] + high[band]) / 2 for band in low}
    # pairs: 200 of 300 MHz, then 100 of 300 MHz
    assert vco.tuning_figures(low, mid, high)["overlap_min_pct"] == pytest.approx(100 / 3)
    low = {0: 4.00e9, 1: 3.80e9, 2: 3.70e9}
    high = {0: 4.30e9, 1: 4.10e9, 2: 4.00e9}
    mid = {band: (low[band] + high[band]) / 2 for band in low}
    assert vco.tuning_figures(low, mid, high)["overlap_min_pct"] == pytest.approx(100 / 3)


def test_tuning_figures_reject_missing_mid_point():
    low, mid, high = tuning(0)
    del mid[1]
    with pytest.raises(ValueError):
        vco.tuning_figures(low, mid, high)


# SETTLING, PUSHING AND SWING REACH

def test_settle_is_unsigned_megahertz():
    assert vco.settle_mhz(4.000e9, 4.00005e9) == pytest.approx(0.05)
    assert vco.settle_mhz(4.00005e9, 4.000e9) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        vco.settle_mhz(0.0, 4e9)
    with pytest.raises(ValueError):
        vco.settle_mhz(4e9, math.nan)


def test_pushing_per_volt_with_sign():
    assert vco.pushing_mhz_per_v((1.71, 1.89), (4.000e9, 4.018e9)) == pytest.approx(100.0)
    assert vco.pushing_mhz_per_v((1.71, 1.89), (4.018e9, 4.000e9)) == pytest.approx(-100.0)
    with pytest.raises(ValueError):
        vco.pushing_mhz_per_v((1.89, 1.71), (4.000e9, 4.018e9))
    with pytest.raises(ValueError):
        vco.pushing_mhz_per_v((1.71, 1.89), (4.000e9, math.nan))


def test_swing_window_reach():
    assert vco.window_reached({0: 0.25, 7: 0.45}, (0.32, 0.40))
    assert vco.window_reached({7: 0.45, 0: 0.25}, (0.32, 0.40))
    assert not vco.window_reached({0: 0.41, 7: 0.50}, (0.32, 0.40))
    assert not vco.window_reached({0: 0.20, 7: 0.31}, (0.32, 0.40))
    with pytest.raises(ValueError):
        vco.window_reached({0: 0.3}, (0.32, 0.40))
    with pytest.raises(ValueError):
        vco.window_reached({0: 0.3, 7: 0.4}, (0.40, 0.32))
    with pytest.raises(ValueError):
        vco.window_reached({0: 0.3, 7: math.nan}, (0.32, 0.40))


# SEGMENTS AND CODES

def test_segments_read_their_own_window():
    run = vco.Run("t", 0.9, 5e-12, [vco.Segment("first", 0, 5, 6e-9), vco.Segment("second", 1, 5, 2e-9)])
    time = np.linspace(0.0, 8e-9, 160001)
    split = 6e-9
    phase = np.where(time < split, 4.0e9 * time, 4.0e9 * split + 3.9e9 * (time - split))
    vp = 1.8 + np.where(time < split, 0.30, 0.40) * np.sin(2 * np.pi * phase)
    vn = 3.6 - vp
    figures = vco.segment_figures({"time": time, "v(vcop)": vp, "v(vcon)": vn}, run)
    assert figures["first"][0] == pytest.approx(4.0e9, rel=1e-5)
    assert figures["second"][0] == pytest.approx(3.9e9, rel=1e-5)
    assert figures["first"][1] == pytest.approx(0.30, abs=1e-3)
    assert figures["second"][1] == pytest.approx(0.40, abs=1e-3)


def test_code_waves_switch_each_bit_at_its_segment():
    run = vco.Run("t", 0.9, 5e-12, [vco.Segment("a", 6, 5, 6e-9), vco.Segment("b", 1, 7, 2e-9)])
    waves = vco.code_waves(run, 1.8)

    def level(net, moment):
        wave = waves[net]
        return np.interp(moment, wave[0::2], wave[1::2])

    # band 6 is b1 and b2, band 1 is b0; tail 5 is a0 and a2, tail 7 all three
    assert [level("b%d" % bit, 3e-9) for bit in range(3)] == [0.0, 1.8, 1.8]
    assert [level("b%d" % bit, 7e-9) for bit in range(3)] == [1.8, 0.0, 0.0]
    assert [level("a%d" % bit, 3e-9) for bit in range(3)] == [1.8, 0.0, 1.8]
    assert [level("a%d" % bit, 7e-9) for bit in range(3)] == [1.8, 1.8, 1.8]
    assert all(wave[-2] == pytest.approx(8e-9) for wave in waves.values())
