from dataclasses import dataclass, field

import numpy as np

from model.plant import Plant
from model.trim import SWING_SEARCH_SEL, trim_code

# TIMING, LOGIC CYCLES
START_CYCLES = 32
EN_LOW_CYCLES = 4
WINDOW_CYCLES = 64
WINDOW_LEAD_CYCLES = 2
WINDOW_DRAIN_CYCLES = 8             # Gray-code crossing of the count
BAND_SETTLE_CYCLES = 8
SWING_SETTLE_CYCLES = 5
QUIET_CYCLES = 96
HELPER_TIMEOUT_CYCLES = 250         # 4 us
HANDOFF_CYCLES = 8
WATCH_CYCLES = 1024
SYNC_STAGES = 2

# COUNTS AND CODES
TARGET_COUNT = 128
UNION_COUNTS = (104, 152)           # outside: not the lower mode, restart
LOCK_COUNT_TOLERANCE = 2
TAIL_CODE_FIRST = 4
BANDS = 8
BAND_FALLS = True                   # each band bit adds capacitance, so the count falls as the code rises


@dataclass
class Status:
    state: str = "reset"
    locked: int = 0
    cal_fail: int = 0
    band: int = 0
    tail: int = TAIL_CODE_FIRST
    trim: int = 8
    amp_code: int = 0
    count_error: int = 0
    restarts: int = 0
    relocks: int = 0
    slips: int = 0
    events: list = field(default_factory=list)


class Sequencer:
    """The control logic's sequence at the logic rate, one call to `cycle` a logic clock.

    `cycle(flags)` takes what the logic sees in that clock (synchronised fired and slip, amp_hi
    and the fdiv edges counted in it) and returns the controls for the next clock.
    """

    def __init__(self):
        self.status = Status()
        self.controls = {"en": 0, "band": 0, "tail": TAIL_CODE_FIRST, "preset": 0, "help_en": 0,
                         "ss_en": 0, "trim": 8, "amp_sel": SWING_SEARCH_SEL}
        self.cycles = 0
        self._flow = self._run()
        self._seen = None
        next(self._flow)

    def cycle(self, seen):
        self.cycles += 1
        self._seen = seen
        next(self._flow)
        return dict(self.controls)

    def _event(self, text):
        self.status.events.append((self.cycles, text))

    # WAITS AND READS

    def _wait(self, cycles):
        for _ in range(cycles):
            yield

    def _count(self):
        """fdiv edges counted over one window."""
        yield from self._wait(WINDOW_LEAD_CYCLES)
        total = 0
        for _ in range(WINDOW_CYCLES):
            yield
            total += self._seen["edges"]
        yield from self._wait(WINDOW_DRAIN_CYCLES)
        return total

    def _read_amp(self, select):
        self.controls["amp_sel"] = select
        yield from self._wait(SWING_SETTLE_CYCLES)
        return self._seen["amp_hi"]

    # SEQUENCE

    def _run(self):
        while True:
            yield from self._start()
            band = yield from self._band_search()
            if band is None:
                continue
            yield from self._swing()
            self.controls["preset"] = 0
            if self.status.cal_fail:
                yield from self._hold_helper()
            if not (yield from self._helper()):
                continue
            yield from self._handoff()
            yield from self._watch()

    def _start(self):
        s = self.status
        s.state = "start"
        s.locked = 0
        self.controls.update(help_en=0, ss_en=0, preset=0, en=0)
        yield from self._wait(EN_LOW_CYCLES)
        self.controls.update(en=1, preset=1)
        yield from self._wait(START_CYCLES)

    def _band_search(self):
        """Bisection for the first band past the target, then the closer band of the bracket."""
        s = self.status
        s.state = "band"
        counts = {}

        def count_band(band):
            self.controls["band"] = band
            yield from self._wait(BAND_SETTLE_CYCLES)
            counts[band] = yield from self._count()
            self._event("band %d count %d" % (band, counts[band]))
            return counts[band]

        low, high = 0, BANDS
        while low < high:
            middle = (low + high) // 2
            count = yield from count_band(middle)
            if not UNION_COUNTS[0] <= count <= UNION_COUNTS[1]:
                s.restarts += 1
                self._event("count %d outside the band union, restart" % count)
                return None
            past = count < TARGET_COUNT if BAND_FALLS else count >= TARGET_COUNT
            if past:
                high = middle
            else:
                low = middle + 1
        first_past = low

        s.cal_fail = 0
        if first_past == 0 or first_past == BANDS:
            band = 0 if first_past == 0 else BANDS - 1
            if band not in counts:
                yield from count_band(band)
            s.cal_fail = 1
            self._event("no bracket, band %d kept, cal_fail" % band)
        else:
            for band in (first_past - 1, first_past):
                if band not in counts:
                    yield from count_band(band)
            before, past = first_past - 1, first_past
            # a tie keeps the band above the target, as the logic does
            band = before if abs(counts[before] - TARGET_COUNT) <= abs(counts[past] - TARGET_COUNT) else past
        self.controls["band"] = band
        s.band = band
        s.count_error = counts[band] - TARGET_COUNT
        return band

    def _swing(self):
        """Largest tail code whose swing stays at or below the search threshold, then a 4-bit reading."""
        s = self.status
        s.state = "swing"
        tail = 0
        for bit in (4, 2, 1):
            self.controls["tail"] = tail | bit
            above = yield from self._read_amp(SWING_SEARCH_SEL)
            if not above:
                tail |= bit
        self.controls["tail"] = tail
        s.tail = tail

        code = 0
        for bit in (8, 4, 2, 1):
            above = yield from self._read_amp(code | bit)
            if above:
                code |= bit
        self.controls["amp_sel"] = SWING_SEARCH_SEL
        s.amp_code = code
        self._event("tail %d, swing reading %d" % (s.tail, code))

    def _helper(self):
        """Helper pull-in until fired reads low for QUIET_CYCLES; False on the timeout."""
        s = self.status
        s.state = "helper"
        self.controls.update(help_en=1, ss_en=0, preset=0)
        quiet = 0
        for _ in range(HELPER_TIMEOUT_CYCLES):
            yield
            quiet = 0 if self._seen["fired"] else quiet + 1
            if quiet >= QUIET_CYCLES:
                return True
        s.restarts += 1
        self._event("helper timeout, restart")
        return False

    def _hold_helper(self):
        """No bracket: the helper runs in the extreme band until a restart is written."""
        self.status.state = "cal_fail"
        self.controls.update(help_en=1, ss_en=0, preset=0)
        while True:
            yield

    def _handoff(self):
        s = self.status
        s.state = "handoff"
        s.trim = trim_code(s.amp_code, s.band, s.count_error)
        self.controls.update(trim=s.trim, ss_en=1)
        yield from self._wait(HANDOFF_CYCLES)
        self.controls["help_en"] = 0
        s.locked = 1
        s.state = "locked"
        self._event("locked, trim %d" % s.trim)

    def _watch(self):
        """Slip and a count every WATCH_CYCLES; the swing is reread and the trim stepped towards its code."""
        s = self.status
        while True:
            elapsed = 0
            while elapsed < WATCH_CYCLES - WINDOW_CYCLES:
                yield
                elapsed += 1
                if self._seen["slip"]:
                    break
            slipped = self._seen["slip"]
            count = None
            if not slipped:
                count = yield from self._count()
                slipped = self._seen["slip"]
            if slipped or abs(count - TARGET_COUNT) > LOCK_COUNT_TOLERANCE:
                s.slips += int(bool(slipped))
                s.relocks += 1
                s.locked = 0
                self._event("relock (%s)" % ("slip" if slipped else "count %d" % count))
                if not (yield from self._helper()):
                    return
                yield from self._handoff()
                continue

            code = 0
            for bit in (8, 4, 2, 1):
                above = yield from self._read_amp(code | bit)
                if above:
                    code |= bit
            self.controls["amp_sel"] = SWING_SEARCH_SEL
            s.amp_code = code
            target = trim_code(code, s.band, s.count_error)
            if target != self.controls["trim"]:
                self.controls["trim"] += 1 if target > self.controls["trim"] else -1
                s.trim = self.controls["trim"]


@dataclass
class Acquisition:
    lock_time_s: float
    locked_at_s: float
    restarts: int
    relocks: int
    slips: int
    cal_fail: int
    status: Status
    phase_ps: np.ndarray
    locked: np.ndarray


def settle_index(phase_ps, locked, window_ps, final_ps=None):
    """First sample from which the loop stays locked and inside window_ps of its final phase."""
    phase_ps = np.asarray(phase_ps, dtype=float)
    locked = np.asarray(locked, dtype=bool)
    if phase_ps.size == 0 or phase_ps.shape != locked.shape:
        raise ValueError("phase and lock records must be the same, non-empty length")
    if final_ps is None:
        final_ps = float(np.mean(phase_ps[-64:]))
    good = locked & (np.abs(phase_ps - final_ps) <= window_ps)
    bad = np.flatnonzero(~good)
    if bad.size == 0:
        return 0
    if bad[-1] == good.size - 1:
        return None
    return int(bad[-1] + 1)


def acquire(params, seed=1, max_s=30e-6, after_lock_s=4e-6, plant=None, window_ps=2.0, on_step=None):
    """Run the sequence from reset on a plant; lock time to within window_ps of the final phase."""
    if plant is None:
        plant = Plant(params, seed=seed)
    sequencer = Sequencer()
    controls = dict(sequencer.controls)
    pipeline = [{"fired": 0, "slip": 0}] * SYNC_STAGES
    phases, locks = [], []
    locked_at = None
    steps = int(round(max_s / params.t_ref))
    for step in range(0, steps, 2):
        fired = slip = edges = 0
        for _ in range(2):
            obs = plant.step(controls)
            fired |= obs["fired"]
            slip |= obs["slip"]
            edges += len(obs["fdiv_edges"])
            phases.append(obs["phase_ps"])
            locks.append(sequencer.status.locked)
            if on_step:
                on_step(plant, controls, obs)
        pipeline.append({"fired": fired, "slip": slip})
        synchronised = pipeline.pop(0)
        seen = {"fired": synchronised["fired"], "slip": synchronised["slip"], "amp_hi": obs["amp_hi"], "edges": edges}
        controls = sequencer.cycle(seen)
        if sequencer.status.locked and locked_at is None:
            locked_at = (step + 2) * params.t_ref
        if not sequencer.status.locked:
            locked_at = None
        if locked_at is not None and (step + 2) * params.t_ref - locked_at >= after_lock_s:
            break

    phases = np.array(phases)
    locks = np.array(locks)
    index = settle_index(phases, locks, window_ps)
    lock_time = float("nan") if index is None or not locks[-1] else index * params.t_ref
    s = sequencer.status
    return Acquisition(lock_time_s=lock_time, locked_at_s=float("nan") if locked_at is None else locked_at,
                       restarts=s.restarts, relocks=s.relocks, slips=s.slips, cal_fail=s.cal_fail,
                       status=s, phase_ps=phases, locked=locks)
