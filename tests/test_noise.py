import math
import shutil

import numpy as np
import pytest

from model import noise
from model.noise import NoiseError
from rastank import measure
from rastank.raw import RawError
from rastank.spice import run_ngspice

KT = 1.380649e-23 * 300.15
F_REF = 125e6
F0 = 4e9


def first_order(freqs, corner):
    return 1 / (1 + 1j * np.asarray(freqs) / corner)


# INTEGRATION AND LOOP SHAPING

def test_white_edge_jitter_integrates_to_its_rms():
    sigma = 1e-12
    freqs = np.geomspace(1.0, F_REF / 2, 4000)
    psd = np.full_like(freqs, noise.white_edge_psd(sigma, F_REF))
    assert noise.rms_ps(freqs, psd, 1.0, F_REF / 2) == pytest.approx(1.0, rel=1e-3)


def test_white_noise_through_known_loop():
    level = 1e-30                            # s^2/Hz at the input
    corner = 4e6
    freqs = noise.offset_grid(points=4000)
    h_ref = first_order(freqs, corner)
    h_vco = 1 - h_ref
    low, high = noise.F_LOW, noise.F_HIGH
    expected_ref = level * corner * (math.atan(high / corner) - math.atan(low / corner))
    expected_vco = level * ((high - low) - corner * (math.atan(high / corner) - math.atan(low / corner)))
    jitter, total = noise.combine(freqs, {
        "ref": noise.shape(np.full_like(freqs, level), h_ref),
        "vco": noise.shape(np.full_like(freqs, level), h_vco)})
    assert jitter["ref"] == pytest.approx(math.sqrt(expected_ref) * 1e12, rel=1e-3)
    assert jitter["vco"] == pytest.approx(math.sqrt(expected_vco) * 1e12, rel=1e-3)
    assert total == pytest.approx(math.sqrt(expected_ref + expected_vco) * 1e12, rel=1e-3)


def test_integration_band_is_enforced():
    freqs = np.geomspace(1e5, 1e7, 50)
    with pytest.raises(NoiseError):
        noise.integrate(freqs, np.ones_like(freqs))


@pytest.mark.parametrize("bad", [np.nan, -1.0])
def test_garbled_spectrum_fails(bad):
    freqs = noise.offset_grid()
    psd = np.ones_like(freqs)
    psd[10] = bad
    with pytest.raises(NoiseError):
        noise.integrate(freqs, psd)


def test_sampled_edge_keeps_its_variance():
    # white voltage noise up to 100 GHz, read by an edge of known slope at 4 GHz
    level = 1e-17                            # V^2/Hz
    slope = 1e10                             # V/s
    noise_freqs = np.geomspace(1e3, 1e11, 2000)
    density = np.full_like(noise_freqs, level)
    freqs = np.geomspace(1e3, F0 / 2, 4000)
    psd = noise.sampled_timing_psd(freqs, noise_freqs, density, slope, F0)
    expected = level * (1e11 - 1e3) / slope ** 2
    assert noise.integrate(freqs, psd, 1e3, F0 / 2) == pytest.approx(expected, rel=0.01)


def test_sampled_edge_needs_the_folded_band():
    noise_freqs = np.geomspace(1e3, 1e9, 100)
    with pytest.raises(NoiseError):
        noise.sampled_timing_psd(noise.offset_grid(), noise_freqs, np.ones_like(noise_freqs), 1e10, F0)


def test_pump_window_at_known_frequency():
    # a 1 ns integrating window passes sinc^2, which is (2/pi)^2 at 0.5 GHz
    level = 1e-22
    noise_freqs = np.geomspace(1e3, 1e11, 4000)
    freqs = np.array([1e6, 0.5e9])
    window = lambda f: np.sinc(f * 1e-9)
    psd = noise.sampled_timing_psd(freqs, noise_freqs, np.full_like(noise_freqs, level), 1.0, 1e10, window=window)
    above = noise_freqs >= 5e9
    floor = 2 * np.trapezoid(level * window(noise_freqs[above]) ** 2, noise_freqs[above]) / 1e10
    assert psd[0] - floor == pytest.approx(level, rel=0.01)
    assert psd[1] - floor == pytest.approx(level * (2 / math.pi) ** 2, rel=0.02)


# OSCILLATOR

def test_oscillator_psd_from_sine_isf():
    peak = 8e11                              # rad/C
    current = 2e-22                          # A^2/Hz
    phases = 2 * math.pi * np.arange(16) / 16
    freqs = np.array([1e6, 2e6])
    psd = noise.oscillator_timing_psd(freqs, peak * np.sin(phases), np.full(16, current), F0)
    expected = peak ** 2 / 2 * current / (2 * math.pi * freqs) ** 2 / (2 * math.pi * F0) ** 2
    assert psd == pytest.approx(expected, rel=1e-9)
    assert psd[0] / psd[1] == pytest.approx(4.0)


def test_oscillator_noise_weighted_where_isf_is_large():
    phases = 2 * math.pi * np.arange(16) / 16
    sensitivity = np.sin(phases)
    peaky = 1 + np.cos(2 * phases)           # noise at the zero crossings, where sin is at its peak
    flat = np.ones(16)
    freqs = np.array([1e6])
    assert noise.oscillator_timing_psd(freqs, sensitivity, peaky, F0)[0] == pytest.approx(
        1.5 * noise.oscillator_timing_psd(freqs, sensitivity, flat, F0)[0])


def synthetic_tank(shift_of_phase, drift=2e13, step=1.25e-12):
    """Sine tank at 4 GHz with a slow frequency drift and a phase step at every kick."""
    period = 1 / F0
    kicks = noise.kick_schedule(2e-9, period)
    t = np.arange(0, kicks[-1] + 8 * period, step)
    theta = 2 * math.pi * (F0 * t + 0.5 * drift * t ** 2)
    true_phases = []
    for centre in kicks:
        phase = float(np.interp(centre, t, theta)) % (2 * math.pi)
        true_phases.append(phase)
        theta = theta + np.where(t > centre, shift_of_phase(phase), 0.0)
    tank = np.sin(theta)
    rising = measure.crossings(t, tank, 0.0, "rise")
    falling = measure.crossings(t, tank, 0.0, "fall")
    return rising, falling, kicks, np.array(true_phases)


def test_isf_from_synthetic_kicks():
    def response(phase):
        return 0.01 * math.cos(phase) + 0.002 * math.sin(2 * phase) + 0.001

    rising, falling, kicks, true_phases = synthetic_tank(response)
    phases, shifts = noise.kick_response(rising, falling, kicks, settle=1)
    assert np.max(np.abs(np.angle(np.exp(1j * (phases - true_phases))))) < 0.01
    expected = np.array([response(p) for p in true_phases])
    assert np.max(np.abs(shifts - expected)) < 0.02 * 0.01
    coefficients = noise.fit_isf(phases, shifts)
    assert coefficients[0] == pytest.approx(0.001, abs=1e-4)
    assert coefficients[1] == pytest.approx(0.01, rel=0.02)
    assert coefficients[4] == pytest.approx(0.002, rel=0.05)


def test_isf_sign_follows_the_kick():
    rising, falling, kicks, _ = synthetic_tank(lambda phase: 0.005)
    _, shifts = noise.kick_response(rising, falling, kicks, settle=1)
    assert np.all(shifts > 0.0045) and np.all(shifts < 0.0055)
    rising, falling, kicks, _ = synthetic_tank(lambda phase: -0.005)
    _, shifts = noise.kick_response(rising, falling, kicks, settle=1)
    assert np.all(shifts < -0.0045)


def test_isf_fails_on_truncated_run():
    rising, falling, kicks, _ = synthetic_tank(lambda phase: 0.0)
    cut = kicks[len(kicks) // 2]
    with pytest.raises(NoiseError):
        noise.kick_response(rising[rising < cut], falling[falling < cut], kicks, settle=1)


def test_isf_fails_on_missing_crossings():
    rising, falling, kicks, _ = synthetic_tank(lambda phase: 0.0)
    with pytest.raises(NoiseError):
        noise.kick_response(np.delete(rising, 30), falling, kicks, settle=1)


# FILTER RESISTOR

def test_filter_resistor_above_the_pole():
    # far above the pole vtune sees 4kTR1 divided by (w R1 C2)^2
    freqs = np.array([1e9])
    r1, c1, c2, kvco = 4e3, 120e-12, 5e-12, 320e6
    psd = noise.filter_resistor_psd(freqs, r1, c1, c2, kvco, F0, 27.0)
    w = 2 * math.pi * freqs[0]
    vtune = 4 * KT * r1 / (w * r1 * c2) ** 2
    assert psd[0] == pytest.approx((kvco / F0) ** 2 * vtune / w ** 2, rel=1e-3)


# SPECTRUM FILES

@pytest.fixture(scope="module")
def rc_spectrum(cases, tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_rc")
    run_ngspice(cases / "noise_rc.sp", folder, timeout_s=60)
    return folder


def test_spectrum_reader_gives_kt_over_c(rc_spectrum):
    (freqs, density), = noise.read_spectrum(rc_spectrum, 1)
    assert np.trapezoid(density, freqs) == pytest.approx(KT / 1e-12, rel=0.01)


def test_truncated_spectrum_fails(rc_spectrum, tmp_path):
    blob = (rc_spectrum / "jitter_noise0.raw").read_bytes()
    (tmp_path / "jitter_noise0.raw").write_bytes(blob[: len(blob) - 40])
    with pytest.raises(RawError):
        noise.read_spectrum(tmp_path, 1)


def test_missing_spectrum_fails(rc_spectrum, tmp_path):
    shutil.copy(rc_spectrum / "jitter_noise0.raw", tmp_path / "jitter_noise0.raw")
    with pytest.raises(FileNotFoundError):
        noise.read_spectrum(tmp_path, 2)


def test_noise_commands_match_the_case(cases):
    deck = (cases / "noise_rc.sp").read_text()
    for line in noise.noise_commands(["v(out)"], "dec 20 1e3 1e12"):
        assert line in deck


# NETLIST PROBES

CELL = """.subckt buf in out vdd vss k=1
xn1 mid in vss vss nfet
xn2 out mid vss vss nfet
.ends buf
"""


def test_probe_cell_adds_ports():
    text, ports = noise.probe_cell(CELL, "buf", ["mid"], "buf_probe")
    assert text.splitlines()[0] == ".subckt buf_probe in out vdd vss mid k=1"
    assert ports == ["in", "out", "vdd", "vss", "mid"]


def test_probe_cell_missing_node_fails():
    with pytest.raises(NoiseError):
        noise.probe_cell(CELL, "buf", ["nowhere"], "buf_probe")


# STAGE EDGES

def test_stage_points_walk_back_from_the_rising_output():
    t = np.arange(0, 24e-9, 0.5e-12)
    cycle = 1 / F_REF
    local = (t + cycle / 2) % cycle - cycle / 2                 # time from the nearest cycle start
    source = 0.9 + 0.4 * np.sin(2 * math.pi * F_REF * t)        # rises through 0.9 V at each cycle start
    middle = np.clip(0.9 - 1e9 * (local - 50e-12), 0, 1.8)      # falls 50 ps later at 1 V/ns
    output = np.clip(0.9 + 4e9 * (local - 100e-12), 0, 1.8)     # rises 100 ps after the start at 4 V/ns
    plot = {"time": t, "v(in)": source, "v(mid)": middle, "v(out)": output}
    stages = [(("in",), "mid"), (("mid",), "out")]
    points = noise.stage_points(plot, stages, lambda node: "v(%s)" % node, 20e-9, cycle)
    first, last = points
    assert last["edge"] == "rise" and first["edge"] == "fall"
    assert last["time"] == pytest.approx(16e-9 + 100e-12, abs=1e-12)
    assert first["time"] == pytest.approx(16e-9 + 50e-12, abs=1e-12)
    assert last["slope"] == pytest.approx(4e9, rel=0.01)
    assert first["slope"] == pytest.approx(-1e9, rel=0.01)
    assert last["levels"]["mid"] == pytest.approx(0.85, abs=0.002)
    assert first["levels"]["in"] == pytest.approx(0.9 + 0.4 * math.sin(2 * math.pi * F_REF * 50e-12), abs=0.002)


def test_stage_points_fail_without_an_edge():
    t = np.arange(0, 24e-9, 1e-12)
    plot = {"time": t, "v(in)": np.full_like(t, 0.9), "v(out)": np.full_like(t, 1.8)}
    with pytest.raises(NoiseError):
        noise.stage_points(plot, [(("in",), "out")], lambda node: "v(%s)" % node, 20e-9, 1 / F_REF)
