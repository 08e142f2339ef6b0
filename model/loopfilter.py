import numpy as np
from scipy.linalg import expm


class LoopFilter:
    """Series R-C branches and C2 shunt on vtune, advanced exactly over piecewise-constant inputs.

    The state is (the voltage of each branch capacitor, v_tune) and, inside a step, the integral
    of v_tune, which gives the oscillator phase for a Kvco that is linear across the step. The
    first branch is R1 with C1; a second one stands for the varactor gates behind their bias
    resistors, whose load on vtune falls with frequency.
    """

    def __init__(self, r1, c1, c2, r_preset=None, v_preset=0.0, extra=()):
        branches = [(r1, c1)] + [branch for branch in extra if branch[0] > 0 and branch[1] > 0]
        if not (c2 > 0 and all(r > 0 and c > 0 for r, c in branches)):
            raise ValueError("filter values must be positive")
        self.branches = branches
        self.c2 = c2
        self.r_preset = r_preset
        self.v_preset = v_preset
        self.nodes = len(branches) + 1
        self._cache = {}
        self._modes_cache = {}

    @property
    def r1(self):
        return self.branches[0][0]

    @property
    def c1(self):
        return self.branches[0][1]

    def _matrix(self, preset):
        size = self.nodes + 1
        tune = self.nodes - 1
        a = np.zeros((size, size))
        for index, (r, c) in enumerate(self.branches):
            a[index, index] = -1.0 / (r * c)
            a[index, tune] = 1.0 / (r * c)
            a[tune, index] = 1.0 / (r * self.c2)
            a[tune, tune] -= 1.0 / (r * self.c2)
        if preset:
            a[tune, tune] -= 1.0 / (self.r_preset * self.c2)
        a[size - 1, tune] = 1.0
        return a

    def maps_expm(self, dt, preset=False):
        """(phi, psi) from the exponential of the block matrix, the reference for `maps`."""
        size = self.nodes + 1
        block = np.zeros((2 * size, 2 * size))
        block[:size, :size] = self._matrix(preset)
        block[:size, size:] = np.eye(size)
        exponential = expm(block * dt)
        return exponential[:size, :size], exponential[:size, size:]

    def _modes(self, preset):
        found = self._modes_cache.get(preset)
        if found is None:
            nodes = self._matrix(preset)[:self.nodes, :self.nodes]
            values, vectors = np.linalg.eig(nodes)
            found = (values.real, vectors.real, np.linalg.inv(vectors.real))
            self._modes_cache[preset] = found
        return found

    def maps(self, dt, preset=False):
        """(phi, psi): state after dt is phi @ z + psi @ u for a constant input u.

        The node matrix of an RC network has real eigenvalues, so the exponential and its first
        two integrals are taken mode by mode; the integral of v_tune needs the second.
        """
        key = (round(dt * 1e15), bool(preset))
        found = self._cache.get(key)
        if found is not None:
            return found
        values, vectors, inverse = self._modes(bool(preset))
        x = values * dt
        small = np.abs(x) < 1e-4
        safe = np.where(small, 1.0, values)
        exponential = np.exp(x)
        first = np.where(small, dt * (1 + x / 2 + x * x / 6), np.expm1(x) / safe)
        second = np.where(small, dt * dt * (0.5 + x / 6 + x * x / 24), (np.expm1(x) - x) / (safe * safe))
        e = (vectors * exponential) @ inverse
        integral1 = (vectors * first) @ inverse
        integral2 = (vectors * second) @ inverse
        size = self.nodes + 1
        tune = self.nodes - 1
        phi = np.zeros((size, size))
        phi[:-1, :-1] = e
        phi[-1, :-1] = integral1[tune]
        phi[-1, -1] = 1.0
        psi = np.zeros((size, size))
        psi[:-1, :-1] = integral1
        psi[-1, :-1] = integral2[tune]
        psi[-1, -1] = dt
        found = (phi, psi)
        if len(self._cache) > 4096:
            self._cache.clear()
        self._cache[key] = found
        return found

    def input_vector(self, current, preset=False):
        u = np.zeros(self.nodes + 1)
        u[self.nodes - 1] = current / self.c2
        if preset:
            u[self.nodes - 1] += self.v_preset / (self.r_preset * self.c2)
        return u

    def advance(self, state, segments):
        """state (branch voltages, v_tune); segments [(dt, current, preset)]; returns (new state, integral of v_tune)."""
        z = np.append(np.asarray(state, dtype=float), 0.0)
        if z.size != self.nodes + 1:
            raise ValueError("state needs %d node voltages" % self.nodes)
        for dt, current, preset in segments:
            if dt <= 0:
                continue
            phi, psi = self.maps(dt, preset)
            z = phi @ z + psi @ self.input_vector(current, preset)
        return z[:-1], z[-1]

    def cycle_maps(self, period, delay, width):
        """Linear maps of one reference cycle with a charge Q spread over [delay, delay + width].

        Returns (F, G) with (state, integral)_end = F @ (state, 0) + G * Q.
        """
        phi1, _ = self.maps(delay)
        phi2, psi2 = self.maps(width)
        phi3, _ = self.maps(period - delay - width)
        f = phi3 @ phi2 @ phi1
        g = phi3 @ psi2 @ self.input_vector(1.0 / width)
        return f, g


def loop_filter(params, preset=False):
    """The loop filter of a LoopParams, with the vtune load branch when it has one."""
    extra = [(params.load_r, params.load_c)] if params.load_r > 0 and params.load_c > 0 else []
    if preset:
        return LoopFilter(params.r1, params.c1, params.c2, params.r_preset, params.vtune_preset, extra)
    return LoopFilter(params.r1, params.c1, params.c2, extra=extra)
