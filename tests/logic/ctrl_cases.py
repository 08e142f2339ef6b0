import cocotb

from harness import (CAL, CTRL, FORCE, FORCE_AMP, FORCE_CODE, FORCE_SW, POSITION, SEQUENCE, STATUS,
                     TARGET, TERM_ADDR, TERM_DATA, Loop)
from model import trim as trim_law
from model.params import LoopParams

LOCK_STEPS = 1500          # 12 us of reference cycles from reset
RECOVER_STEPS = 4000
WATCH_STEPS = 2 * 1024     # one lock check
HOLD_STEPS = WATCH_STEPS + 200
COUNT_STEP_HZ = 125e6 * 32 / 128


class Checks:
    """Collects every miss of a case, so one run reports them all."""

    def __init__(self, log):
        self.log = log
        self.misses = []

    def expect(self, condition, text):
        if not condition:
            self.misses.append(text)
            self.log.error("miss: %s", text)
        return condition

    def close(self):
        assert not self.misses, "; ".join(self.misses)


def locked_now(loop):
    return loop.locked()


def in_helper(loop):
    c = loop.controls()
    return c["help_en"] == 1 and c["preset"] == 0 and c["ss_en"] == 0


async def reach_lock(loop, checks, limit, text):
    taken = await loop.until(locked_now, limit)
    checks.expect(taken is not None, "%s: no lock within %d reference cycles" % (text, limit))
    return taken


async def hold_lock(loop, checks, steps, text):
    since = loop.step_count
    await loop.steps(steps)
    drops = loop.count_falls("locked", since)
    checks.expect(loop.locked() and drops == 0, "%s: lock dropped %d times in %d cycles" % (text, drops, steps))
    checks.expect(abs(loop.obs["phase_ps"]) < 5.0,
                  "%s: phase error %.2f ps at the end of the hold" % (text, loop.obs["phase_ps"]))


def first_change(loop, field, value, after=None):
    """Step at which a control first turns to value, after a given step."""
    previous = None
    for step, controls, _, _ in loop.trace:
        if after is not None and step <= after:
            previous = controls[field]
            continue
        if previous is not None and previous != value and controls[field] == value:
            return step
        previous = controls[field]
    return None


def signed(byte):
    return byte - 256 if byte > 127 else byte


async def new_loop(dut, params=None, setup=None, again=False):
    """A fresh plant and a reset of the RTL; the clock starts with each case, as cases end its task."""
    loop = Loop(dut, params)
    if setup:
        setup(loop.plant)
    if again:
        await loop.reset()
    else:
        await loop.start()
    return loop


# CASES

@cocotb.test()
async def lock_from_reset(dut):
    checks = Checks(dut._log)
    loop = await new_loop(dut)
    taken = await reach_lock(loop, checks, LOCK_STEPS, "first lock")
    if taken is not None:
        dut._log.info("first lock after %.2f us", taken * 8e-3)
        band = loop.last["band"]
        checks.expect(band in loop.bracket()[:1], "band %d, nearest bracketing band %s" % (band, loop.bracket()[:1]))
        await hold_lock(loop, checks, HOLD_STEPS, "first lock")
        checks.expect(loop.count_falls("en") == 0, "en dropped during a clean start")
        ss_on = first_change(loop, "ss_en", 1)
        help_off = first_change(loop, "help_en", 0, after=ss_on)
        checks.expect(ss_on is not None and help_off is not None and help_off - ss_on == 16,
                      "help_en released %s reference cycles after ss_en rose, not 16 (8 logic cycles)"
                      % (None if ss_on is None or help_off is None else help_off - ss_on))
    checks.close()


@cocotb.test()
async def dr3_fired_every_edge(dut):
    checks = Checks(dut._log)
    loop = await new_loop(dut)
    taken = await loop.until(in_helper, LOCK_STEPS)
    checks.expect(taken is not None, "helper never enabled")

    # fired on every reference edge for 64 logic cycles, then on every other edge
    begin = loop.step_count
    loop.fired_override = lambda step: 1 if step - begin < 128 or (step - begin) % 2 == 0 else 0
    await loop.steps(600)
    handoffs = loop.count_rises("ss_en", begin)
    checks.expect(handoffs == 0, "helper lock declared %d times while fired pulsed" % handoffs)
    checks.expect(loop.count_rises("locked", begin) == 0, "lock declared while fired pulsed")
    loop.fired_override = None

    # slip on every other reference edge in lock
    if await reach_lock(loop, checks, RECOVER_STEPS, "after fired pulses") is not None:
        begin = loop.step_count
        loop.slip_override = lambda step: 1 if (step - begin) % 2 == 0 else 0
        await loop.steps(40)
        checks.expect(loop.count_falls("locked", begin) >= 1, "lock kept while slip pulsed on every other edge")
        loop.slip_override = None
        await reach_lock(loop, checks, RECOVER_STEPS, "after slip pulses")
    checks.close()


@cocotb.test()
async def r3_16_quiet_count(dut):
    checks = Checks(dut._log)
    loop = await new_loop(dut)
    taken = await loop.until(in_helper, LOCK_STEPS)
    checks.expect(taken is not None, "helper never enabled")

    # pulses 80 logic cycles apart, then none
    begin = loop.step_count
    last = begin + 160
    loop.fired_override = lambda step: 1 if step in (begin, last) else 0
    handoff = await loop.until(lambda l: l.controls()["ss_en"] == 1, 500)
    loop.fired_override = None
    if checks.expect(handoff is not None, "no handoff within 250 logic cycles of the last fired pulse"):
        cycles = (begin + handoff - last) / 2
        dut._log.info("handoff %.1f logic cycles after the last fired pulse", cycles)
        checks.expect(96 <= cycles <= 104, "handoff %.1f logic cycles after the last fired pulse, not 96 to 104" % cycles)
    checks.close()


@cocotb.test()
async def dr5_divider_delay(dut):
    checks = Checks(dut._log)
    base = LoopParams.typical()
    runs = 0
    for zone in (200e-12, 400e-12):
        for step in range(11):
            delay = base.divider_delay_s + 25e-12 * step
            text = "dead zone %d ps, divider delay %d ps" % (zone * 1e12, delay * 1e12)

            def setup(plant, delay=delay):
                plant.divider_delay_s = delay

            loop = await new_loop(dut, base.replace(dead_zone_s=zone), setup, again=runs > 0)
            runs += 1
            if await reach_lock(loop, checks, RECOVER_STEPS, text) is not None:
                await hold_lock(loop, checks, HOLD_STEPS, text)
    checks.close()


@cocotb.test()
async def dr5_temperature_ramp(dut):
    checks = Checks(dut._log)
    params = LoopParams.typical()

    def setup(plant):
        plant.temp = -40.0

    loop = await new_loop(dut, params, setup)
    if await reach_lock(loop, checks, LOCK_STEPS, "lock at -40 C") is not None:
        trim_cold = loop.last["trim"]
        band = loop.last["band"]
        tail = loop.last["tail"]
        position = signed(await loop.read(POSITION))
        since = loop.step_count
        ramp = 10 * WATCH_STEPS

        def heat(l):
            l.plant.temp = -40.0 + 165.0 * min(1.0, (l.step_count - since) / ramp)

        loop.before_step = heat
        await loop.steps(ramp + 4 * WATCH_STEPS)
        loop.before_step = None
        drops = loop.count_falls("locked", since)
        checks.expect(drops == 0 and loop.locked(), "lock dropped %d times over the ramp" % drops)
        moves = [(step, controls["trim"]) for step, controls, _, _ in loop.trace if step >= since]
        changes = [(b[0], b[1] - a[1]) for a, b in zip(moves, moves[1:]) if b[1] != a[1]]
        checks.expect(all(abs(change) == 1 for _, change in changes), "trim moved by more than one code at once: %s" % changes)
        gaps = [b[0] - a[0] for a, b in zip(changes, changes[1:])]
        checks.expect(all(gap >= WATCH_STEPS for gap in gaps), "trim moved twice within one check: gaps %s" % gaps)
        swing = params.swing_at(tail, 125.0, loop.plant.vtune)
        expected = trim_law.trim_code(trim_law.amp_reading(params.amp_thresholds_v, swing), band, position)
        trim_hot = loop.controls()["trim"]
        calibration = await loop.read(CAL)
        dut._log.info("band %d, tail %d, position %d, swing reading %d at 125 C, model reading %d",
                      band, tail, position, calibration & 0x0F,
                      trim_law.amp_reading(params.amp_thresholds_v, swing))
        dut._log.info("trim %d at -40 C, %d at 125 C, model law %d", trim_cold, trim_hot, expected)
        checks.expect(trim_hot == expected, "trim %d at 125 C, model law gives %d" % (trim_hot, expected))
        checks.expect(trim_hot != trim_cold, "trim did not move over the ramp (%d)" % trim_cold)
    checks.close()


@cocotb.test()
async def dr7_count_error_at_bracket(dut):
    checks = Checks(dut._log)
    params = LoopParams.typical()
    band = params.lock_band()
    offset = params.f_target + 0.5 * COUNT_STEP_HZ - params.band_f0[band]
    for error in (1, -1):
        again = error < 0

        def setup(plant, error=error):
            plant.frequency_offset = offset
            plant.count_error = error

        loop = await new_loop(dut, params, setup, again)
        text = "count error %+d" % error
        if await reach_lock(loop, checks, RECOVER_STEPS, text) is not None:
            # One count of error can move the bracket by one code, and that band must still lock.
            chosen = loop.last["band"]
            near = {code + shift for code in loop.bracket() for shift in (-1, 0, 1)}
            checks.expect(chosen in near, "%s: band %d more than a code from the bracket %s" % (text, chosen, loop.bracket()))
            dut._log.info("%s: band %d, bracket %s", text, chosen, loop.bracket())
            await hold_lock(loop, checks, HOLD_STEPS, text)
    checks.close()


@cocotb.test()
async def dr8_rail_and_timeout(dut):
    checks = Checks(dut._log)
    params = LoopParams.typical()
    loop = await new_loop(dut, params)
    if await reach_lock(loop, checks, LOCK_STEPS, "first lock") is not None:
        since = loop.step_count

        def pin(l):
            l.plant.vtune = params.vtune_max

        loop.before_step = pin
        restart = await loop.until(lambda l: l.count_falls("en", since) > 0, 1200)
        loop.before_step = None
        checks.expect(restart is not None, "no return to start-up with vtune pinned at the rail")
        checks.expect(loop.count_rises("locked", since) == 0, "lock declared with vtune pinned")
        if await reach_lock(loop, checks, RECOVER_STEPS, "after the rail") is not None:
            await hold_lock(loop, checks, HOLD_STEPS, "after the rail")
    checks.close()


@cocotb.test()
async def dr8_upper_mode(dut):
    checks = Checks(dut._log)

    def setup(plant):
        plant.upper_mode = True

    loop = await new_loop(dut, None, setup)
    if await reach_lock(loop, checks, RECOVER_STEPS, "upper-mode start") is not None:
        checks.expect(loop.count_falls("en") >= 1, "lock without a restart from the upper mode")
        await hold_lock(loop, checks, HOLD_STEPS, "upper-mode start")
    checks.close()


@cocotb.test()
async def dr10_relock_trim(dut):
    checks = Checks(dut._log)
    loop = await new_loop(dut)
    if await reach_lock(loop, checks, LOCK_STEPS, "first lock") is not None:
        first = loop.controls()
        since = loop.step_count
        await loop.write(CTRL, 0x02)
        await loop.steps(8)
        checks.expect(loop.count_falls("locked", since) == 1, "forced relock did not drop lock")
        if await reach_lock(loop, checks, RECOVER_STEPS, "forced relock") is not None:
            relocked = loop.controls()
            checks.expect(loop.count_falls("en", since) == 0, "relock went back to start-up")
            checks.expect(relocked["band"] == first["band"], "band %d after relock, %d before" % (relocked["band"], first["band"]))
            checks.expect(relocked["trim"] == first["trim"], "trim %d after relock, %d after the first lock" % (relocked["trim"], first["trim"]))
            dut._log.info("trim %d at first lock, %d after relock", first["trim"], relocked["trim"])

            # a second relock after two checks in lock, where the swing has been read again
            await loop.steps(2 * WATCH_STEPS + 200)
            before = loop.controls()
            since = loop.step_count
            await loop.write(CTRL, 0x02)
            await loop.steps(8)
            checks.expect(loop.count_falls("locked", since) == 1, "second forced relock did not drop lock")
            if await reach_lock(loop, checks, RECOVER_STEPS, "second forced relock") is not None:
                after = loop.controls()
                checks.expect(after["trim"] == before["trim"] and after["band"] == before["band"],
                              "band and trim %d, %d after the second relock, %d, %d before"
                              % (after["band"], after["trim"], before["band"], before["trim"]))
    checks.close()


@cocotb.test()
async def band_search_out_of_codes(dut):
    checks = Checks(dut._log)
    params = LoopParams.typical()
    highest = max(range(8), key=lambda b: params.band_f0[b])
    lowest = min(range(8), key=lambda b: params.band_f0[b])
    cases = (("every band below", 3.95e9 - params.band_f0[highest], highest),
             ("every band above", 4.05e9 - params.band_f0[lowest], lowest))
    for text, offset, extreme in cases:
        again = extreme == lowest

        def setup(plant, offset=offset):
            plant.frequency_offset = offset

        loop = await new_loop(dut, params, setup, again)
        failed = await loop.until(lambda l: int(l.dut.cal_fail.value) == 1, RECOVER_STEPS)
        if not checks.expect(failed is not None, "%s: cal_fail never set" % text):
            continue
        await loop.steps(100)
        since = loop.step_count
        await loop.steps(700)
        states = [entry for entry in loop.trace if entry[0] >= since]
        checks.expect(all(entry[1]["band"] == extreme for entry in states),
                      "%s: band %d, nearest extreme band %d" % (text, loop.last["band"], extreme))
        checks.expect(all(entry[1]["help_en"] == 1 and entry[1]["preset"] == 0 for entry in states),
                      "%s: helper not left running" % text)
        checks.expect(all(entry[3] == 1 and entry[2] == 0 for entry in states), "%s: cal_fail dropped or lock declared" % text)
        checks.expect(loop.count_falls("en", since) == 0, "%s: restart without a retry" % text)

        # a retry goes back to start-up
        since = loop.step_count
        await loop.write(CTRL, 0x01)
        await loop.steps(6)
        checks.expect(loop.count_falls("en", since) == 1, "%s: retry did not pulse en low" % text)
        checks.expect(int(dut.cal_fail.value) == 0, "%s: cal_fail kept through the retry" % text)
    checks.close()


@cocotb.test()
async def count_watch(dut):
    checks = Checks(dut._log)
    loop = await new_loop(dut)
    if await reach_lock(loop, checks, LOCK_STEPS, "first lock") is not None:
        since = loop.step_count
        await loop.write(TARGET, 124)
        dropped = await loop.until(lambda l: l.count_falls("locked", since) > 0, 2 * (1024 + 100))
        checks.expect(dropped is not None, "a count 4 off the target did not start a relock")
        await loop.write(TARGET, 128)
        if await reach_lock(loop, checks, RECOVER_STEPS, "after the count check") is not None:
            await hold_lock(loop, checks, HOLD_STEPS, "after the count check")
    checks.close()


FORCED = (  # (control, mask bit, register, shift, width, two values)
    ("en", 0, FORCE_SW, 0, 1, (0, 1)),
    ("preset", 1, FORCE_SW, 1, 1, (1, 0)),
    ("help_en", 2, FORCE_SW, 2, 1, (0, 1)),
    ("ss_en", 3, FORCE_SW, 3, 1, (1, 0)),
    ("band", 4, FORCE_SW, 4, 3, (2, 5)),
    ("tail", 5, FORCE_CODE, 0, 3, (1, 6)),
    ("trim", 6, FORCE_CODE, 4, 4, (3, 12)),
    ("amp_sel", 7, FORCE_AMP, 0, 4, (2, 13)),
)


@cocotb.test()
async def forced_controls(dut):
    checks = Checks(dut._log)
    params = LoopParams.typical()
    highest = max(range(8), key=lambda b: params.band_f0[b])

    def setup(plant):
        plant.frequency_offset = 3.95e9 - params.band_f0[highest]

    # a band search out of codes parks the sequence with every control steady
    loop = await new_loop(dut, params, setup)
    parked = await loop.until(lambda l: int(l.dut.cal_fail.value) == 1, RECOVER_STEPS)
    checks.expect(parked is not None, "sequence did not park on cal_fail")
    await loop.steps(100)
    own = loop.controls()
    shadow = {FORCE_SW: 0, FORCE_CODE: 0, FORCE_AMP: (await loop.read(FORCE_AMP)) & 0xF0}
    for name, bit, register, shift, width, values in FORCED:
        for value in values:
            mask = ((1 << width) - 1) << shift
            shadow[register] = (shadow[register] & ~mask) | (value << shift)
            await loop.write(register, shadow[register])
            await loop.write(FORCE, 1 << bit)
            since = loop.step_count
            await loop.steps(20)
            seen = {entry[1][name] for entry in loop.trace if entry[0] >= since}
            checks.expect(seen == {value}, "%s forced to %d reads %s" % (name, value, sorted(seen)))
            readback = await loop.read(register)
            checks.expect(readback == shadow[register], "register %d reads 0x%02x, written 0x%02x" % (register, readback, shadow[register]))
        await loop.write(FORCE, 0)
        await loop.steps(4)
        checks.expect(loop.controls()[name] == own[name], "%s reads %d after release, %d before forcing" % (name, loop.controls()[name], own[name]))

    # every control at once
    await loop.write(FORCE_SW, 0x0F | (3 << 4))
    await loop.write(FORCE_CODE, (9 << 4) | 2)
    await loop.write(FORCE_AMP, (shadow[FORCE_AMP] & 0xF0) | 7)
    await loop.write(FORCE, 0xFF)
    await loop.steps(4)
    wanted = {"en": 1, "preset": 1, "help_en": 1, "ss_en": 1, "band": 3, "tail": 2, "trim": 9, "amp_sel": 7}
    checks.expect(loop.controls() == wanted, "all forced: %s, wanted %s" % (loop.controls(), wanted))
    await loop.write(FORCE, 0)
    await loop.steps(4)
    checks.expect(loop.controls() == own, "after release: %s, before forcing %s" % (loop.controls(), own))

    # trim terms and status
    await loop.write(TERM_ADDR, 17)
    await loop.write(TERM_DATA, 0x0D)
    checks.expect(await loop.read(TERM_DATA) == 0x0D, "trim term 17 does not read back")
    await loop.write(TERM_DATA, 0x00)
    status = await loop.read(STATUS)
    checks.expect(status & 0x20 and not status & 0x10, "status 0x%02x, cal_fail without lock expected" % status)
    sequence = await loop.read(SEQUENCE)
    checks.expect(sequence & 0x07 == own["band"], "sequence register band %d, output %d" % (sequence & 7, own["band"]))
    calibration = await loop.read(CAL)
    checks.expect((calibration >> 4) & 7 == own["tail"], "calibration register tail %d, output %d" % ((calibration >> 4) & 7, own["tail"]))
    checks.close()
