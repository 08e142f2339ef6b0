import numpy as np

from model.plant import Plant
from model.trim import lock_point


def locked_plant(params, point=None, seed=1):
    """A plant in lock at the locked point, with the sub-sampling loop alone closed."""
    if point is None:
        point = lock_point(params)
    plant = Plant(params, seed=seed)
    plant.vtune = point.vtune
    plant.running = True
    plant.theta = 1000.0 * params.n + params.lock_offset_ps * 1e-12 * params.f_target
    # divider edges on the reference edge, as the helper leaves them
    plant.divider_phase = (params.divider_delay_s * params.f_target) % params.n
    plant.prime_divider(point.band)
    plant.ss_cycles = len(params.kd_enable)
    controls = {"en": 1, "band": point.band, "tail": point.tail, "preset": 0, "help_en": 0,
                "ss_en": 1, "trim": point.trim, "amp_sel": point.amp_code}
    return plant, controls


def _run(plant, controls, cycles, reference_ps=None):
    late = np.zeros(cycles + 1) if reference_ps is None else np.asarray(reference_ps, dtype=float)
    if late.shape != (cycles + 1,) or not np.all(np.isfinite(late)):
        raise ValueError("reference_ps needs %d finite values" % (cycles + 1))
    errors = [plant.phase_s * 1e12 + late[0]]
    for k in range(cycles):
        plant.reference_delay_s = late[k] * 1e-12
        errors.append(plant.step(controls)["phase_ps"] + late[k + 1])
    return np.array(errors)


def phase_step(params, step_ps, cycles, point=None, reference_ps=None, closing=False):
    """Phase error in ps at each reference sample after the tank is put step_ps ahead.

    Element 0 is the first sample after the step, so it equals step_ps. `reference_ps` gives
    how late each reference edge comes (ps), which the sampler and the record both see.
    With `closing`, ss_en has just risen, so the pump's first pulses follow params.kd_enable.
    """
    plant, controls = locked_plant(params, point)
    late0 = 0.0 if reference_ps is None else float(reference_ps[0])
    plant.theta += (step_ps - late0) * 1e-12 * params.f_target
    if closing:
        plant.ss_cycles = 0
    return _run(plant, controls, cycles, reference_ps)


def frequency_step(params, step_hz, cycles, point=None):
    """Tank phase error in ps at each reference sample after its frequency steps by step_hz."""
    plant, controls = locked_plant(params, point)
    plant.frequency_offset = step_hz
    return _run(plant, controls, cycles)
