import math

import numpy as np
import pytest

from model import linear, steps
from model.loopfilter import LoopFilter
from model.params import LoopParams
from model.trim import LockPoint, lock_point

R1, C1, C2 = 4e3, 120e-12, 5e-12


# FILTER

def analytic_after_charge(charge, t):
    """v_tune after an instant charge into the filter at rest, and its integral from 0 to t."""
    series = C1 * C2 / (C1 + C2)
    tau = R1 * series
    final = charge / (C1 + C2)
    jump = charge / C2 - final
    vtune = final + jump * math.exp(-t / tau)
    integral = final * t + jump * tau * (1 - math.exp(-t / tau))
    return vtune, integral


def test_filter_charge_step_against_analytic():
    loop_filter = LoopFilter(R1, C1, C2)
    charge = 1e-15
    width = 1e-15             # short enough to stand for an instant charge
    for rest in (1e-9, 20e-9, 200e-9):
        state, integral = loop_filter.advance([0.0, 0.0], [(width, charge / width, False), (rest, 0.0, False)])
        vtune, expected_integral = analytic_after_charge(charge, rest)
        assert state[1] == pytest.approx(vtune, rel=1e-4)
        assert integral == pytest.approx(expected_integral, rel=1e-4)
        assert state[0] * C1 + state[1] * C2 == pytest.approx(charge, rel=1e-6)


def test_filter_preset_pulls_to_its_level():
    loop_filter = LoopFilter(R1, C1, C2, r_preset=300.0, v_preset=0.9)
    state, _ = loop_filter.advance([0.0, 0.0], [(20e-6, 0.0, True)])
    assert state == pytest.approx([0.9, 0.9], abs=1e-6)
    state, _ = loop_filter.advance([0.0, 0.0], [(0.1e-9, 0.0, True)])
    assert 0 < state[1] < 0.9 and state[0] < state[1]


def test_filter_cycle_maps_match_advance():
    loop_filter = LoopFilter(R1, C1, C2)
    f, g = loop_filter.cycle_maps(8e-9, 2e-9, 1e-9)
    start = np.array([0.3, 0.5])
    charge = 2e-15
    state, integral = loop_filter.advance(start, [(2e-9, 0.0, False), (1e-9, charge / 1e-9, False), (5e-9, 0.0, False)])
    predicted = f @ np.array([start[0], start[1], 0.0]) + g * charge
    assert np.allclose(predicted[:2], state, rtol=1e-9)
    assert predicted[2] == pytest.approx(integral, rel=1e-9)


def test_filter_load_branch():
    charge = 1e-15
    pulse = [(1e-15, charge / 1e-15, False)]

    # a branch with a tiny resistor is the same as that capacitance in C2
    branch = LoopFilter(R1, C1, C2, extra=[(1e-3, 3e-12)])
    lumped = LoopFilter(R1, C1, C2 + 3e-12)
    state, integral = branch.advance([0.0, 0.0, 0.0], pulse + [(5e-9, 0.0, False)])
    lumped_state, lumped_integral = lumped.advance([0.0, 0.0], pulse + [(5e-9, 0.0, False)])
    assert state[-1] == pytest.approx(lumped_state[-1], rel=1e-3)
    assert integral == pytest.approx(lumped_integral, rel=1e-3)

    # charge is shared by every capacitor in the end
    branch = LoopFilter(R1, C1, C2, extra=[(20e3, 3e-12)])
    state, _ = branch.advance([0.0, 0.0, 0.0], pulse + [(50e-6, 0.0, False)])
    assert state == pytest.approx([charge / (C1 + C2 + 3e-12)] * 3, rel=1e-4)


def test_filter_rejects_garbled_values():
    with pytest.raises(ValueError):
        LoopFilter(-R1, C1, C2)
    with pytest.raises(ValueError):
        LoopFilter(R1, C1, -C2)
    with pytest.raises(ValueError):
        LoopFilter(R1, 0.0, C2)


# LINEAR LOOP

def first_order(pole):
    """A loop whose filter is R1 alone: C1 huge, C2 tiny, so each charge moves the phase once."""
    params = LoopParams.typical().replace(c1=1.0, c2=1e-16, load_r=0.0, load_c=0.0)
    point = lock_point(params)
    kvco = point.kvco
    kd = (1 - pole) * params.f_target / (kvco * params.r1)
    return params, LockPoint(**dict(point.__dict__, kd=kd))


@pytest.mark.parametrize("pole", [0.6, 0.85])
def test_first_order_loop_response(pole):
    params, point = first_order(pole)
    freqs = np.array([0.2e6, 2e6, 10e6, 40e6])
    h_ref, h_vco = linear.transfer_functions(params, freqs, point)
    z = np.exp(2j * np.pi * freqs / params.f_ref)
    expected = (1 - pole) / (z - pole)
    assert np.allclose(h_ref, expected, rtol=2e-3)
    assert np.allclose(h_vco, 1 - expected, rtol=2e-3, atol=1e-6)


@pytest.mark.parametrize("pole", [0.6, 0.85])
def test_first_order_bandwidth(pole):
    params, point = first_order(pole)
    bandwidth, peaking = linear.bandwidth_peaking(params, point)
    cosine = (1 + pole ** 2 - 2 * (1 - pole) ** 2) / (2 * pole)
    expected = math.acos(cosine) * params.f_ref / (2 * math.pi)
    assert bandwidth == pytest.approx(expected, rel=2e-3)
    assert peaking < 0.01


def test_bandwidth_rises_with_gain_and_sign_matters():
    params = LoopParams.typical()
    point = lock_point(params)
    low, _ = linear.bandwidth_peaking(params, point)
    high, _ = linear.bandwidth_peaking(params, LockPoint(**dict(point.__dict__, kd=2 * point.kd)))
    assert 1.5 < high / low < 2.5
    with pytest.raises(ValueError):
        linear.bandwidth_peaking(params, LockPoint(**dict(point.__dict__, kd=-point.kd)))


def test_typical_loop_sits_in_its_window():
    bandwidth, peaking = linear.bandwidth_peaking(LoopParams.typical())
    assert 3e6 < bandwidth < 6e6
    assert 0 < peaking < 1.5


def test_transfer_functions_reject_frequencies_past_nyquist():
    with pytest.raises(ValueError):
        linear.transfer_functions(LoopParams.typical(), [1e6, 70e6])
    with pytest.raises(ValueError):
        linear.transfer_functions(LoopParams.typical(), [0.0])


# SAMPLED PLANT AGAINST THE LINEAR LOOP

def test_phase_step_follows_linear_loop():
    params = LoopParams.typical()
    point = lock_point(params)
    trace = steps.phase_step(params, 2.0, 60, point)
    m, n, c = linear.closed_loop(params, point)
    state = np.zeros(m.shape[0])
    state[-1] = 2e-12
    expected = []
    for _ in range(61):
        expected.append(c @ state * 1e12)
        state = m @ state
    assert trace[0] == pytest.approx(2.0, abs=1e-6)
    assert np.allclose(trace, expected, atol=0.03)
    assert abs(trace[-1]) < 0.5


def test_constant_reference_delay_leaves_the_phase_step_unchanged():
    params = LoopParams.typical()
    base = steps.phase_step(params, 5.0, 30)
    late = steps.phase_step(params, 5.0, 30, reference_ps=np.full(31, 3.0))
    assert np.allclose(base, late, atol=1e-6)


def test_late_reference_edge_reads_as_tank_lead():
    params = LoopParams.typical()
    base = steps.phase_step(params, 5.0, 30)
    late = np.zeros(31)
    late[1:] = 1.0
    trace = steps.phase_step(params, 5.0, 30, reference_ps=late)
    assert trace[0] == pytest.approx(base[0])
    assert trace[1] - base[1] == pytest.approx(1.0, abs=1e-6)
    assert abs(trace[-1] - base[-1]) < 0.2        # the loop takes the late edge up
    with pytest.raises(ValueError):
        steps.phase_step(params, 5.0, 30, reference_ps=late[:-1])


def test_closing_follows_the_enable_profile():
    params = LoopParams.typical()
    settled = steps.phase_step(params, 5.0, 4)
    lost = steps.phase_step(params.replace(kd_enable=[(0.0, 0.0)]), 5.0, 4, closing=True)
    double = steps.phase_step(params.replace(kd_enable=[(2.0, 0.0)]), 5.0, 4, closing=True)
    assert lost[1] == pytest.approx(5.0, abs=1e-6)            # no pulse from the first sample
    assert (5.0 - double[1]) == pytest.approx(2 * (5.0 - settled[1]), rel=0.01)
    # a locked plant has its pump settled, so the profile does not act without closing
    assert np.allclose(steps.phase_step(params.replace(kd_enable=[(0.0, 0.0)]), 5.0, 4), settled)


def test_frequency_step_is_corrected():
    params = LoopParams.typical()
    trace = steps.frequency_step(params, 1e6, 400)
    assert abs(trace[0]) < 1e-6
    assert trace[1] > 0                       # a faster tank runs ahead
    assert np.max(trace) > 4 * abs(trace[-1])


# PARAMETERS

@pytest.mark.parametrize("change", [
    {"band_f0": [4e9] * 7},
    {"r1": -4e3},
    {"kd_fc_per_ps": float("nan")},
    {"band_f0": [4.33e9, 4.22e9, 4.30e9, 4.03e9, 3.94e9, 3.86e9, 3.78e9, 3.70e9]},
    {"swing_v": [0.3] * 5},
    {"trim_ratio": 2.0},
    {"pulse_delay_s": 7.5e-9},
])
def test_garbled_parameters_fail(change):
    with pytest.raises(ValueError):
        LoopParams.typical().replace(**change).check()


def test_frequency_and_vtune_lookups_agree():
    params = LoopParams.typical()
    vtune = params.vtune_for(3, 4.0e9)
    assert params.frequency_at(3, vtune) == pytest.approx(4.0e9, abs=10)
    assert params.frequency_at(3, 0.9) == params.band_f0[3]
    assert params.frequency_at(3, 1.0) > params.band_f0[3] > params.frequency_at(3, 0.8)


def test_filter_modal_maps_match_the_block_exponential():
    loop_filter = LoopFilter(R1, C1, C2, r_preset=300.0, v_preset=0.9, extra=[(17e3, 1.7e-12)])
    for preset in (False, True):
        for dt in (1e-12, 0.37e-9, 8e-9, 3e-6):
            phi, psi = loop_filter.maps(dt, preset)
            phi_ref, psi_ref = loop_filter.maps_expm(dt, preset)
            assert np.allclose(phi, phi_ref, rtol=1e-7, atol=1e-12 * max(1.0, dt / 1e-9))
            assert np.allclose(psi, psi_ref, rtol=1e-7, atol=1e-18)
