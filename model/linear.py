import numpy as np
from scipy.optimize import brentq, minimize_scalar

from model.loopfilter import loop_filter
from model.trim import lock_point

F_LOW = 1e3


def closed_loop(params, point=None):
    """State-space (M, N, C) of the sampled loop, state (filter nodes, timing lead e).

    Input is the reference timing r at the sample, output the tank timing e, both in s.
    """
    params.check()
    if point is None:
        point = lock_point(params)
    f, g = loop_filter(params).cycle_maps(params.t_ref, params.pulse_delay_s, params.pulse_s)
    gain = point.kvco / params.f_target
    kd = point.kd
    nodes = f.shape[0] - 1

    # pump charge Q = -kd (e - r)
    m = np.zeros((nodes + 1, nodes + 1))
    m[:nodes, :nodes] = f[:nodes, :nodes]
    m[:nodes, nodes] = -kd * g[:nodes]
    m[nodes, :nodes] = gain * f[nodes, :nodes]
    m[nodes, nodes] = 1.0 - gain * kd * g[nodes]
    n = np.zeros(nodes + 1)
    n[:nodes] = kd * g[:nodes]
    n[nodes] = gain * kd * g[nodes]
    c = np.zeros(nodes + 1)
    c[nodes] = 1.0
    return m, n, c


def _response(m, n, c, freqs, t_ref):
    z = np.atleast_1d(np.exp(2j * np.pi * np.asarray(freqs, dtype=float) * t_ref))
    systems = z[:, None, None] * np.eye(m.shape[0]) - m
    rhs = np.broadcast_to(n.astype(complex), (z.size, n.size))[..., None]
    return np.linalg.solve(systems, rhs)[..., 0] @ c


def transfer_functions(params, freqs, point=None):
    """(h_ref, h_vco) at the sample instants for frequencies in Hz below f_ref / 2."""
    freqs = np.asarray(freqs, dtype=float)
    if np.any(freqs <= 0) or np.any(freqs >= params.f_ref / 2):
        raise ValueError("frequencies must lie between 0 and f_ref / 2")
    m, n, c = closed_loop(params, point)
    poles = np.abs(np.linalg.eigvals(m))
    if np.max(poles) >= 1.0:
        raise ValueError("closed loop unstable (largest pole magnitude %.4f)" % np.max(poles))
    h_ref = _response(m, n, c, freqs, params.t_ref)
    return h_ref, 1.0 - h_ref


def bandwidth_peaking(params, point=None):
    """-3 dB bandwidth of h_ref in Hz and its peaking in dB (0 when it never rises above 1)."""
    m, n, c = closed_loop(params, point)
    if np.max(np.abs(np.linalg.eigvals(m))) >= 1.0:
        raise ValueError("closed loop unstable")
    nyquist = params.f_ref / 2

    def gain_db(frequency):
        return 20 * np.log10(abs(_response(m, n, c, [frequency], params.t_ref)[0]))

    grid = np.geomspace(F_LOW, nyquist * 0.999, 600)
    levels = 20 * np.log10(np.abs(_response(m, n, c, grid, params.t_ref)))
    below = np.flatnonzero(levels < -3.0103)
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point below f_ref / 2")
    upper = below[0]
    bandwidth = brentq(lambda frequency: gain_db(frequency) + 3.0103, grid[upper - 1], grid[upper], xtol=1.0)

    top = int(np.argmax(levels[:upper + 1]))
    low, high = grid[max(top - 1, 0)], grid[min(top + 1, grid.size - 1)]
    best = minimize_scalar(lambda frequency: -gain_db(frequency), bounds=(low, high), method="bounded")
    peaking = max(0.0, levels[top], -best.fun)
    return float(bandwidth), float(peaking)
