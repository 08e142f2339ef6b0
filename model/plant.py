import math

import numpy as np

from model.loopfilter import loop_filter

CONTROLS = ("en", "band", "tail", "preset", "help_en", "ss_en", "trim", "amp_sel")
LIMITS = {"en": 1, "preset": 1, "help_en": 1, "ss_en": 1, "band": 7, "tail": 7, "trim": 15, "amp_sel": 15}


class Plant:
    """The analog side of the loop, stepped once a reference cycle.

    Time zero of a step is the reference edge, where the sampler takes the tank. The tank
    phase `theta` counts oscillator cycles, and the loop locks where theta is a whole number
    at the sample. The divider's rising edges fall where theta + divider_phase is a multiple
    of n, delayed by the divider chain.
    """

    def __init__(self, params, seed=1):
        self.params = params.check()
        self.rng = np.random.default_rng(seed)
        self.filter = loop_filter(params, preset=True)
        self.state = np.zeros(self.filter.nodes)   # branch capacitors, then v_tune
        self.theta = 0.0
        self.divider_phase = float(self.rng.uniform(0, params.n))
        self.time = 0.0
        self.cycle = 0

        # test hooks
        self.temp = params.temp
        self.upper_mode = False
        self.count_error = 0
        self.divider_delay_s = params.divider_delay_s
        self.frequency_offset = 0.0
        self.reference_delay_s = 0.0                # late reference edge at the coming sample
        self.ss_cycles = 0                          # samples since ss_en rose

        self.running = False
        self._start_count = 0
        self._ran_upper = False
        self._en = 0
        self._pending = []                  # divider edges not yet reached, absolute time
        self._pfd = (0, 0.0)                # (+1 up, -1 down, 0 idle), start time
        self.last = {}

    # HOOKS

    @property
    def vtune(self):
        return float(self.state[-1])

    @vtune.setter
    def vtune(self, volts):
        self.state = np.full(self.filter.nodes, float(volts))

    @property
    def phase_s(self):
        """Tank timing at the coming sample against the lock point, s (wrapped to half a cycle)."""
        fraction = self.theta - round(self.theta)
        return fraction / self.params.f_target - self.params.lock_offset_ps * 1e-12

    # OSCILLATOR

    def _frequency(self, band, vtune):
        p = self.params
        if self.upper_mode:
            return p.f_upper_mode, 0.0
        drift = 1.0 + p.f_temp_ppm_per_k * 1e-6 * (self.temp - p.temp)
        return p.frequency_at(band, vtune) * drift + self.frequency_offset, p.kvco_at(band, vtune) * drift

    def _enable(self, en):
        if not en:
            if self._ran_upper:
                self.upper_mode = False
                self._ran_upper = False
            self.running = False
            self._start_count = 0
        elif not self.running:
            self._start_count += 1
            if self._start_count > self.params.start_cycles:
                self.running = True
                self._ran_upper = self.upper_mode
                self.theta = float(self.rng.uniform(0, 1))

    # DIVIDER AND HELPER PFD

    def _divider_edges(self, frequency, period):
        """Rising edges of the divided clock in this step, by the phase at the step's start."""
        p = self.params
        if not self.running or frequency >= p.f_divider_max:
            return
        seen = frequency
        if self.count_error and not self.last.get("ss_en") and not self.last.get("help_en"):
            seen += self.count_error * p.f_target / 128.0
        delay = self.divider_delay_s + p.divider_delay_ps_per_k * 1e-12 * (self.temp - p.temp)
        phase = self.theta + self.divider_phase
        first = math.floor(phase / p.n) + 1
        k = first
        while True:
            t = (k * p.n - phase) / seen
            if t >= period:
                break
            self._pending.append(self.time + t + delay)
            k += 1

    def _pfd_step(self, period, pump_on):
        """Helper pump current segments [(on, off, current)] in step time, and the two flags."""
        p = self.params
        start_step, end_step = self.time, self.time + period
        events = [(start_step, 1)]
        keep = []
        for t in self._pending:
            if t < end_step:
                events.append((t, -1))
            else:
                keep.append(t)
        self._pending = keep
        events.sort()

        segments, fired, slip = [], 0, 0
        direction, begun = self._pfd

        def close(until):
            nonlocal fired, slip
            width = until - begun
            if width > p.dead_zone_s + p.fired_margin_s:
                fired = 1
            if width > p.slip_s:
                slip = 1
            on = max(begun + p.dead_zone_s, start_step)
            if pump_on and until > on:
                segments.append((on - start_step, until - start_step, direction * p.helper_icp))

        for t, source in events:
            if direction == 0:
                direction, begun = source, t
            elif direction != source:
                close(t)
                direction, begun = 0, 0.0
        if direction != 0:
            close(end_step)
        self._pfd = (direction, begun)
        return segments, fired, slip

    def prime_divider(self, band):
        """Queue the divider edges of the step before this one, for a plant started in mid-run."""
        p = self.params
        frequency, _ = self._frequency(band, self.vtune)
        delay = self.divider_delay_s + p.divider_delay_ps_per_k * 1e-12 * (self.temp - p.temp)
        phase = self.theta + self.divider_phase - frequency * p.t_ref
        k = math.floor(phase / p.n) + 1
        while (k * p.n - phase) / frequency < p.t_ref:
            t = self.time - p.t_ref + (k * p.n - phase) / frequency + delay
            if t >= self.time - 1e-12:
                self._pending.append(t)
            elif t > self.time - p.t_ref:
                self._pfd = (-1, t)
            k += 1

    # STEP

    def step(self, controls):
        p = self.params
        for name in CONTROLS:
            value = controls[name]
            if int(value) != value or not 0 <= value <= LIMITS[name]:
                raise ValueError("control %s = %r out of range" % (name, value))
        c = {name: int(controls[name]) for name in CONTROLS}
        period = p.t_ref

        self._enable(c["en"])
        vtune_start = float(self.state[-1])
        frequency, kvco = self._frequency(c["band"], vtune_start)
        swing = p.swing_at(c["tail"], self.temp, vtune_start) if self.running else 0.0

        # sub-sampling pump
        charge = 0.0
        if c["ss_en"] and self.running:
            fraction = self.theta - round(self.theta) + (self.reference_delay_s - p.lock_offset_ps * 1e-12) * p.f_target
            charge = p.charge_at(c["trim"], swing, -fraction / p.f_target, self.temp)

            # The pump's bias starts with ss_en, so the first pulses differ from the settled ones
            if self.ss_cycles < len(p.kd_enable):
                gain, extra = p.kd_enable[self.ss_cycles]
                charge = gain * charge + extra * 1e-15
            self.ss_cycles += 1
        else:
            self.ss_cycles = 0

        # helper PFD and pump
        self._divider_edges(frequency, period)
        edges = [t - self.time for t in self._pending if t < self.time + period]
        helper, fired, slip = self._pfd_step(period, c["help_en"] and not c["preset"])

        # piecewise-constant current over the step
        marks = {0.0, period}
        if charge:
            marks.update((p.pulse_delay_s, p.pulse_delay_s + p.pulse_s))
        for on, off, _ in helper:
            marks.update((max(on, 0.0), min(off, period)))
        marks = sorted(marks)
        segments = []
        for left, right in zip(marks[:-1], marks[1:]):
            middle = 0.5 * (left + right)
            current = sum(i for on, off, i in helper if on <= middle < off)
            if charge and p.pulse_delay_s <= middle < p.pulse_delay_s + p.pulse_s:
                current += charge / p.pulse_s
            segments.append((right - left, current, bool(c["preset"])))

        state, integral = self.filter.advance(self.state, segments)
        state[-1] = min(max(state[-1], p.vtune_min), p.vtune_max)
        self.state = state

        # tank phase with Kvco taken at the step's start
        advance = 0.0
        if self.running:
            advance = frequency * period + kvco * (integral - vtune_start * period)
        self.theta += advance
        self.time += period
        self.cycle += 1

        self.last = {
            "f_vco": advance / period,
            "fdiv_edges": sorted(edges),
            "fired": fired,
            "slip": slip,
            "amp_hi": int(swing > p.thresholds_at(self.temp)[c["amp_sel"]]),
            "phase_ps": self.phase_s * 1e12,
            "vtune": float(self.state[-1]),
            "ss_en": c["ss_en"],
            "help_en": c["help_en"],
        }
        return {key: self.last[key] for key in ("f_vco", "fdiv_edges", "fired", "slip", "amp_hi", "phase_ps", "vtune")}
