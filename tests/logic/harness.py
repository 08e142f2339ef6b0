from cocotb.clock import Clock
from cocotb.triggers import Timer

from model.params import LoopParams
from model.plant import CONTROLS, Plant

REF_PS = 8000
CLOCK_NS = 16
PULSE_AT_PS = 500          # flag pulses sit 0.5 ns after the reference edge, clear of every clock edge
PULSE_PS = 1000
REF_OFFSET_PS = 4000       # reference edges fall 4 ns after each logic clock edge and halfway between

# register addresses, as in the register map
CTRL, FORCE, FORCE_SW, FORCE_CODE, FORCE_AMP = 0x0, 0x1, 0x2, 0x3, 0x4
STATUS, COUNT, CAL, TARGET, UNION_LOW, UNION_HIGH = 0x5, 0x6, 0x7, 0x8, 0x9, 0xA
LOCK_TOL, TERM_ADDR, TERM_DATA, POSITION, SEQUENCE = 0xB, 0xC, 0xD, 0xE, 0xF


class Loop:
    """The RTL closed around the model plant, one plant step a reference cycle."""

    def __init__(self, dut, params=None, seed=1):
        self.dut = dut
        self.params = params or LoopParams.typical()
        self.plant = Plant(self.params, seed=seed)
        self.fired_override = None     # callable(step) -> 0/1, or None for the plant's flag
        self.slip_override = None
        self.before_step = None        # callable(loop), run ahead of each plant step
        self.step_count = 0
        self.trace = []                # (step, controls, locked, cal_fail) at each step
        self.last = {}
        self.fired_steps = []
        self.obs = {}

    # SIMULATION

    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("fdiv", "fired", "slip", "amp_hi", "reg_we"):
            getattr(dut, name).value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        Clock(dut.clk, CLOCK_NS, unit="ns").start()
        await Timer(REF_OFFSET_PS, unit="ps")
        await self.steps(2 * reset_cycles)
        dut.rst_n.value = 1

    async def reset(self, reset_cycles=4):
        """Reset the RTL again without restarting the clock; the plant goes on."""
        self.dut.rst_n.value = 0
        await self.steps(2 * reset_cycles)
        self.dut.rst_n.value = 1

    def controls(self):
        return {name: int(getattr(self.dut, name).value) for name in CONTROLS}

    async def step(self):
        dut = self.dut
        if self.before_step:
            self.before_step(self)
        controls = self.controls()
        locked = int(dut.locked.value)
        cal_fail = int(dut.cal_fail.value)
        self.trace.append((self.step_count, controls, locked, cal_fail))
        self.last = controls
        obs = self.plant.step(controls)
        self.obs = obs
        fired = obs["fired"] if self.fired_override is None else self.fired_override(self.step_count)
        slip = obs["slip"] if self.slip_override is None else self.slip_override(self.step_count)
        if fired:
            self.fired_steps.append(self.step_count)
        dut.amp_hi.value = int(obs["amp_hi"])

        events = {}
        for edge in obs["fdiv_edges"]:
            at = min(max(int(round(edge * 1e12)), 1), REF_PS - 1)
            events.setdefault(at, []).append(("fdiv", None))
        for name, on in (("fired", fired), ("slip", slip)):
            if on:
                events.setdefault(PULSE_AT_PS, []).append((name, 1))
                events.setdefault(PULSE_AT_PS + PULSE_PS, []).append((name, 0))
        now = 0
        for at in sorted(events):
            await Timer(at - now, unit="ps")
            now = at
            for name, value in events[at]:
                if name == "fdiv":
                    dut.fdiv.value = 1 - int(dut.fdiv.value)
                else:
                    getattr(dut, name).value = value
        await Timer(REF_PS - now, unit="ps")
        self.step_count += 1

    async def steps(self, count):
        for _ in range(count):
            await self.step()

    async def until(self, predicate, limit):
        """Step until predicate(loop) holds; the number of steps taken, or None at the limit."""
        for taken in range(limit):
            if predicate(self):
                return taken
            await self.step()
        return taken + 1 if predicate(self) else None

    # REGISTER PORT

    async def write(self, address, data):
        """One write on the register port. The write takes the next rising clock edge."""
        dut = self.dut
        await self._align()
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await self.steps(2)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await self._align()
        dut.reg_addr.value = address
        await self.steps(4)
        return int(dut.reg_rdata.value)

    async def _align(self):
        # register changes start at an even step, 4 ns after a rising clock edge
        if self.step_count % 2:
            await self.step()

    # OBSERVATIONS

    def locked(self):
        return int(self.dut.locked.value) == 1

    def count_rises(self, field, since=0):
        values = [self._field(entry, field) for entry in self.trace if entry[0] >= since]
        return sum(1 for a, b in zip(values, values[1:]) if b and not a)

    def count_falls(self, field, since=0):
        values = [self._field(entry, field) for entry in self.trace if entry[0] >= since]
        return sum(1 for a, b in zip(values, values[1:]) if a and not b)

    @staticmethod
    def _field(entry, field):
        if field == "locked":
            return entry[2]
        if field == "cal_fail":
            return entry[3]
        return entry[1][field]

    def bracket(self, temp=None):
        """The two bands whose preset frequencies bracket the target, nearest first."""
        p = self.params
        frequencies = [p.frequency_at(band, p.vtune_preset, temp) + self.plant.frequency_offset
                       for band in range(len(p.band_f0))]
        above = [b for b, f in enumerate(frequencies) if f >= p.f_target]
        below = [b for b, f in enumerate(frequencies) if f < p.f_target]
        if not above or not below:
            return []
        pair = [max(above, key=lambda b: -frequencies[b]), max(below, key=lambda b: frequencies[b])]
        return sorted(pair, key=lambda b: abs(frequencies[b] - p.f_target))
