#!/usr/bin/env python3
"""Reference spur of the closed sub-sampling loop on the transistor tank, at one corner."""

import resource
import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH.parent))
sys.path.insert(0, str(BENCH))

import loop
import offset
from rastank import measure, spectrum
from rastank.deck import BenchError, bits, code_sources, corner_from_env
from rastank.raw import RawError, read_raw
from rastank.spice import SpiceError, run_ngspice

# PRESETS
FREE_OFFSET = 0.015        # pump-off run sits this far above the lock vtune guess

# Lock vtune and the tank's frequency step when ss_en rises, from this bench's preset runs
# (schematic). With ss_en the input pairs of both samplers switch on and their gate capacitance
# loads the tank through the coupling caps, which slows it by about 11 MHz. The pump-off runs
# are aimed that far above the target, so that the preset run lands near it and its phase slides
# little. Values gone stale cost one more pump-off run (AIM_LIMIT).
VTUNE_LOCK = {"tt": 0.952, "ss": 1.126, "ff": 0.823}
CLOSE_STEP = {"tt": -11.0e6, "ss": -10.8e6, "ff": -10.1e6}
# Where the preset run's first closed sample is aimed, so that its read cycles land near the held
# pump's zero (about +1 ps at every corner). At tt and ss the first sample lands 11 to 13 ps
# late, so the aim lies about 15 ps below the zero. At ff it lands within 2 ps of its aim, but
# the preset runs about 2 MHz slow and its phase falls some 4 ps a cycle, so the aim lies above
# the zero. A run that samples far from the zero reads its charges where the pump compresses,
# and the line through them misses it.
LOCK_PHASE = {"tt": -13.5e-12, "ss": -14e-12, "ff": 12e-12}
HARMONICS = 3              # reference harmonics printed as vtune ripple parts
LINES = 4                  # tank lines at multiples of the logic clock, 62.5 to 250 MHz
LINE_FIT = 24              # multiples fitted together, as far as the reference's twelfth harmonic
PUMP_CURRENT = loop.PUMP_HELD_CURRENT

# TIMING
# The three IP runs are identical until ss_en rises, as in the loop bench, and all of them run
# refclk at 45% duty, the worst at every corner so far. The pump-off run aims the preset run.
# The preset run raises ss_en at CLOSE_AT with the detector's pump output on a held source,
# because the tail that ss_en switches on slows the tank by about 0.4 MHz at tt, most of it at
# once and the rest within two cycles. From the third closed cycle on it reads the frequency and
# the phase at which the pump's charge a cycle crosses zero. The closed run starts there, then
# steps refclk to 55%, the other end of the sweep, and each duty gets its own settling cycles
# and measured window.
CLOSE_AT = 31.5e-9         # in a low phase of refclk for every duty
FREE_CYCLES = 2            # read before CLOSE_AT
PRESET_FROM = 2            # first closed cycle read in the preset run, after the pump's first pulses
PRESET_CYCLES = 6          # whole pairs
EDGE_MARGIN = 1.5e-9       # beyond refbuf's delay and the tank crossing nearest the edge
AIM_LIMIT = 10e6           # pump-off error beyond which a second pump-off run aims the preset run
DUTIES = (0.45, 0.55)
SETTLE_CYCLES = (3, 4)     # before each window, the first counted from ss_en
# Lines are read at multiples of the logic clock, half the reference rate, so every window
# holds whole periods of it.
WINDOW_CYCLES = 4
INPUT_DUTIES = (0.38, 0.50, 0.62)
PERIOD_REF = 1.0 / loop.F_REF

# REFERENCE WAVEFORM
# A trapezoid of 0.8 V peak to peak with 1 ns edges through 50 Ohm and the pad. Its levels move
# with the duty, so that it crosses 0.9 V on the rise at the scheduled instant and its mean stays
# within 20 mV of 0.9 V from 40 to 60% duty.
REF_SWING = 0.8
REF_MEAN = 0.9
REF_EDGE = 1e-9

TOP_PORTS = "refin clkp clkn lclk amp_hi ss_en b0 b1 b2 a0 a1 a2 t0 t1 t2 t3 s0 s1 s2 s3 vdd vss"

# The IP's analog top without the helper's PFD and pump, which are idle in lock.
# The divide-by-16 feeds only the helper PFD and the counter, so it is replaced by the clock
# gates of its first stage, which are the load it puts on clk2g.
DIV16_LOAD = """.subckt div16_load clk vdd vss
xmp21 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sizes of div16 stage 1
xmp31 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn31 vss clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn41 vss clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends div16_load
"""

SPURTOP = """.subckt spurtop %s
xbias vdd ivco icml1 icml2 ihelp vdd vss bias
xref refin refclk refclkb vdd vss refbuf
xlbuf refclk lclk_clk vdd vss clkbuf
xlclk lclk_clk lclk lclkb vdd vss tspc2
xvco vcop vcon vtune b0 b1 b2 a0 a1 a2 ivco vdd vss vco
xadc vcop vcon clkp clkn icml1 vdd vss cml2cmos
xdbuf vcop vcon dclk dclkb icml2 vdd vss cml2cmos
xamp vcop vcon lclk s0 s1 s2 s3 amp_hi vdd vss ampdet
xsspd vcop vcon refclk refclkb clk2g ss_en t0 t1 t2 t3 vtune vdd vss sspd
xlpf vtune vss lpf
xdiv2 dclk clk2g clk2gb vdd vss tspc2
xdiv16 clk2g vdd vss div16_load
xihelp ihelp ihelp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ helper pump's bias diode
cw_vcop vcop vss 20f $ estimated wiring
cw_vcon vcon vss 20f $ estimated wiring
cw_refclk refclk vss 50f $ estimated wiring
cw_refclkb refclkb vss 30f $ estimated wiring
cw_clk2g clk2g vss 15f $ estimated wiring
cw_dclk dclk vss 10f $ estimated wiring
cw_vtune vtune vss 30f $ estimated wiring
cw_pfd refclk vss 2f $ pfd clock pin
.ends spurtop
""" % TOP_PORTS


def reference_pwl(delay, stop, schedule=()):
    """PWL points of the trapezoid reference.

    Cycle k crosses the mean on its rise at delay + k periods + shift, with (duty, shift) taken
    from schedule[k], else from schedule[-1], else (0.5, 0).
    """
    schedule = dict(schedule)
    nominal = schedule.get(-1, (0.5, 0.0))
    slope = REF_SWING / REF_EDGE
    points = [(0.0, REF_MEAN)]
    cycle = 0
    while delay + cycle * PERIOD_REF - REF_EDGE < stop:
        duty, shift = schedule.get(cycle, nominal)
        low = REF_MEAN - duty * REF_SWING
        high = low + REF_SWING
        crossing = delay + cycle * PERIOD_REF + shift
        rise_start = crossing - (REF_MEAN - low) / slope
        fall_start = crossing + duty * PERIOD_REF - (high - REF_MEAN) / slope
        if rise_start > points[-1][0]:
            points += [(rise_start, low), (rise_start + REF_EDGE, high),
                       (fall_start, high), (fall_start + REF_EDGE, low)]
        cycle += 1
    return " ".join("%.6g %.6g" % point for point in points)


def control_lines(corner):
    levels = {}
    levels.update(bits("b", loop.BAND, 3))
    levels.update(bits("a", loop.TAIL, 3))
    levels.update(bits("t", loop.TRIM, 4))
    levels.update(bits("s", loop.AMP_SEL, 4))
    return code_sources(levels, corner.vdd)


KLU_OPTIONS = ".options method=trap klu"
RETRIES = []               # decks that KLU aborted and that ran again without it
ALTERNATION = {}           # half the largest refclk edge difference between divider states, by run


def simulate_once(corner, name, text, stop):
    path = corner.run_dir / ("%s.sp" % name)
    path.write_text(text)
    log = run_ngspice(path, corner.run_dir, timeout_s=3600)
    (corner.run_dir / ("%s.log" % name)).write_text(log)
    plot = read_raw(corner.run_dir / ("%s.raw" % name))[0]
    if plot["time"][-1] < stop * (1 - 1e-6):
        raise BenchError("%s stopped at %.3g s of %.3g s" % (name, plot["time"][-1], stop))
    return plot


def run_deck(corner, name, text, stop):
    """One deck, run again without KLU where KLU aborts it or stops it early."""
    try:
        return simulate_once(corner, name, text, stop)
    except (SpiceError, RawError, BenchError) as error:
        if KLU_OPTIONS not in text:
            raise
        print("%s: %s, run again without KLU" % (name, error), file=sys.stderr)
    RETRIES.append(name)
    return simulate_once(corner, name + "_noklu", text.replace(KLU_OPTIONS, ".options method=trap"), stop)


def first_closed_cycle(delay):
    return int(np.ceil((CLOSE_AT - delay) / PERIOD_REF))


def segments(delay):
    """First reference cycle of each duty's segment and of its window."""
    cycle = first_closed_cycle(delay)
    result = []
    for duty, settle in zip(DUTIES, SETTLE_CYCLES):
        result.append((duty, cycle, cycle + settle))
        cycle += settle + WINDOW_CYCLES
    return result, cycle


# REFERENCE BUFFER ALONE
# The refbuf biases itself through a resistor from its first output, so the duty of refin
# moves both the duty and the rising edge of refclk, and a duty step moves that edge while
# the bias settles. Short runs of the buffer alone, loaded as in the IP, find the refin duty
# for each refclk duty and the shift of the rising edge, and then the shift of every edge
# after each step of the closed run, so that refclk keeps its rising edges on one grid.

def buffer_run(corner, pwls, stop, name, states=None):
    """refclk and lclk of each copy; `states` starts each copy's logic clock divider in one state."""
    lines = []
    for index, pwl in enumerate(pwls):
        lines += [
            "vref%d src%d 0 pwl(%s)" % (index, index, pwl),
            "rref%d src%d in%d 50" % (index, index, index),
            "cpad%d in%d 0 2p" % (index, index),
            "xref%d in%d clk%d clkb%d vdd 0 refbuf" % (index, index, index, index),
            "xlbuf%d clk%d lclk_clk%d vdd 0 clkbuf" % (index, index, index),
            "xlclk%d lclk_clk%d lclk%d lclkb%d vdd 0 tspc2" % (index, index, index, index),
            "xload%d clk%d clkb%d hold vdd 0 sspd_clock_load" % (index, index, index),
            "cw%d clk%d 0 52f" % (index, index),
            "cwb%d clkb%d 0 30f" % (index, index),
        ]
        if states is not None:
            # the divider's output latch node, our own cell's
            lines.append(".ic v(xlclk%d.o)=%g" % (index, corner.vdd * states[index]))
    text = """Rastank reference buffer duty, corner %(corner)s
.include %(header)s
.include %(netlist)s

* SAMPLER SWITCH GATES AND PULSER GATE
%(clock_load)s
vhold_level hold 0 %(hold)g

vdd vdd 0 %(vdd)g
%(lines)s

.options method=trap
.control
set num_threads=1
tran 1p %(stop).12g 0 10p
write %(name)s.raw %(saves)s
.endc
.end
""" % {"corner": corner.name, "header": corner.header, "netlist": corner.netlist, "vdd": corner.vdd,
       "lines": "\n".join(lines), "stop": stop, "name": name,
       "clock_load": offset.CLOCK_LOAD, "hold": offset.HOLD_LEVEL,
       "saves": " ".join("v(clk%d) v(lclk%d)" % (index, index) for index in range(len(pwls)))}
    plot = run_deck(corner, name, text, stop)
    return (plot["time"], [plot["v(clk%d)" % index] for index in range(len(pwls))],
            [plot["v(lclk%d)" % index] for index in range(len(pwls))])


def calibrate_reference(corner, delay):
    """refin duty and rising-edge shift for each refclk duty, from steady runs of the buffer."""
    first = first_closed_cycle(delay)
    stop = delay + (first + WINDOW_CYCLES + 1.5) * PERIOD_REF
    pwls = [reference_pwl(delay, stop, {-1: (duty, 0.0)}) for duty in INPUT_DUTIES]
    t, clocks, _ = buffer_run(corner, pwls, stop, "duty")
    duties, shifts = [], []
    for duty, clock in zip(INPUT_DUTIES, clocks):
        rising = measure.crossings(t, clock, corner.vdd / 2, "rise")
        falling = measure.crossings(t, clock, corner.vdd / 2, "fall")
        rising = rising[rising >= delay + (first - 0.5) * PERIOD_REF]
        if rising.size < WINDOW_CYCLES + 1:
            raise BenchError("refbuf with refin duty %.2f gave %d edges" % (duty, rising.size))
        rising = rising[:WINDOW_CYCLES + 1]
        falls = np.array([falling[falling > edge][0] for edge in rising[:-1]])
        duties.append(float(np.mean(falls - rising[:-1])) / PERIOD_REF)
        # an even count of edges, so that an alternation between cycles averages out
        shifts.append(float(np.mean(rising[:-1] - delay) % PERIOD_REF))
    duties, shifts = np.array(duties), np.array(shifts)
    if np.any(np.diff(duties) <= 0):
        raise BenchError("refclk duty does not rise with refin duty: %s" % duties)
    if not (duties[0] <= min(DUTIES) and max(DUTIES) <= duties[-1]):
        raise BenchError("refclk duty spans only %.3f to %.3f" % (duties[0], duties[-1]))
    settings = {}
    for duty in DUTIES:
        refin_duty = float(np.interp(duty, duties, INPUT_DUTIES))
        shift = float(np.interp(duty, duties, shifts)) - float(np.interp(DUTIES[0], duties, shifts))
        settings[duty] = (refin_duty, shift)
    return settings


def on_grid(corner, delay, schedule, last, name):
    """The schedule with the shift of every closed cycle up to `last` corrected, so that refclk's
    rising edges stay on one grid, from a run of the buffer alone."""
    stop = delay + (last + 0.5) * PERIOD_REF
    pwl = reference_pwl(delay, stop, schedule)
    t, clocks, logic = buffer_run(corner, [pwl, pwl], stop, name, states=(0, 1))
    if abs(logic[0][-1] - logic[1][-1]) < corner.vdd / 2:
        raise BenchError("%s: the logic clock dividers did not run in opposite states" % name)
    first = first_closed_cycle(delay)
    grid = delay + np.arange(first - 1, last + 1) * PERIOD_REF
    both = []
    for clock in clocks:
        rising = measure.crossings(t, clock, corner.vdd / 2, "rise")
        both.append(np.array([rising[np.argmin(np.abs(rising - point))] for point in grid]) - grid)
    offsets, ALTERNATION[name] = state_mean(*both)
    if np.any(np.abs(offsets - offsets[0]) > 0.3 * PERIOD_REF):
        raise BenchError("refclk edges of the duty steps do not follow refin")
    schedule = dict(schedule)
    for cycle, offset in zip(range(first - 1, last + 1), offsets):
        if cycle >= first:
            duty, shift = schedule[cycle]
            schedule[cycle] = (duty, shift - (offset - offsets[0]))
    return schedule


def state_mean(offsets, other):
    """Edge offsets as the mean of the two divider states, and half their largest difference.

    The logic clock's divider can load refclk differently in its two states, so that the edges
    alternate from cycle to cycle in opposite senses. The mean keeps the buffer's drag after a
    duty step, which an average over neighbouring cycles would blur.
    """
    offsets = np.asarray(offsets, dtype=float)
    other = np.asarray(other, dtype=float)
    if offsets.shape != other.shape or offsets.ndim != 1 or offsets.size == 0:
        raise ValueError("both states need one offset a cycle")
    return 0.5 * (offsets + other), 0.5 * float(np.max(np.abs(offsets - other)))


def closed_schedule(corner, delay, settings):
    """Per-cycle refin duty and shift of the closed run, with every rising edge put back on its grid."""
    plan, last = segments(delay)
    schedule = {-1: (settings[DUTIES[0]][0], 0.0)}
    # A step starts one cycle after the last window edge of the duty before it, so that edge
    # keeps its own duty and shift.
    for index, (duty, start, _) in enumerate(plan):
        end = plan[index + 1][1] + 1 if index + 1 < len(plan) else last + 1
        for cycle in range(start + (index > 0), end):
            schedule[cycle] = (settings[duty][0], -settings[duty][1])
    return on_grid(corner, delay, schedule, last, "duty_steps")


def held_schedule(corner, delay, settings):
    """The preset run's refin at the first duty, on the same grid as the closed run."""
    first = first_closed_cycle(delay)
    last = first + PRESET_FROM + PRESET_CYCLES + 1
    setting = (settings[DUTIES[0]][0], -settings[DUTIES[0]][1])
    schedule = {cycle: setting for cycle in range(first, last + 1)}
    schedule[-1] = (settings[DUTIES[0]][0], 0.0)
    return on_grid(corner, delay, schedule, last, "duty_held")


# IP RUNS

def ip_deck(corner, vtune, delay, stop, closed, schedule, name, held=False):
    """With `held` ss_en rises and the detector's pump output drives a source at `vtune`."""
    top = loop.with_pump_held(SPURTOP, vtune) if held else SPURTOP
    (corner.run_dir / ("%s_top.spice" % name)).write_text(DIV16_LOAD + "\n" + top)
    return """Rastank reference spur, corner %(corner)s
.include %(header)s
.include %(netlist)s
.include %(name)s_top.spice

* SUPPLY
vdd vdd 0 %(vdd)g

* REFERENCE THROUGH 50 OHM AND PAD
vref ref_src 0 pwl(%(pwl)s)
rref ref_src refin 50
cpad refin 0 2p

* CONTROLS
%(controls)s
v_ss_en ss_en_src 0 pwl(0 0 %(close)g 0 %(close_end)g %(ss_en)g)
r_ss_en ss_en_src ss_en 1000

* IP WITHOUT THE HELPER PUMP
xchip %(ports)s spurtop

* ADC SAMPLER LOAD
xadcp 0 clkp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15
xadcn 0 clkn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15
cw_clkp clkp 0 40f
cw_clkn clkn 0 40f
camp amp_hi 0 5f

* PRESETS
* The kick is the smallest that starts the tank, as in the loop bench.
.ic v(xchip.vtune)=%(vtune)g v(xchip.xlpf.nz)=%(vtune)g v(xchip.vcop)=%(vp)g v(xchip.vcon)=%(vn)g

* KLU cuts the cost of a step by about 16%% with the same waveforms. It has stopped other decks
* early, which the stop-time check after every run catches.
.options method=trap klu
.control
set num_threads=1
save v(xchip.refclk) v(xchip.vcop) v(xchip.vcon) v(xchip.vtune)%(current)s
tran 1p %(stop).12g 0 %(step)g
write %(name)s.raw
.endc
.end
""" % {
        "corner": corner.name, "header": corner.header, "netlist": corner.netlist,
        "vdd": corner.vdd, "pwl": reference_pwl(delay, stop, schedule),
        "controls": control_lines(corner), "ports": TOP_PORTS.replace("vss", "0"),
        "close": CLOSE_AT, "close_end": CLOSE_AT + 100e-12, "ss_en": corner.vdd if closed or held else 0.0,
        "vtune": vtune, "vp": corner.vdd + loop.KICK, "vn": corner.vdd - loop.KICK,
        "stop": stop, "step": loop.MAX_STEP, "name": name, "current": " " + PUMP_CURRENT if held else "",
    }


def tank(plot):
    return plot["v(xchip.vcop)"] - plot["v(xchip.vcon)"]


def tank_lines(t, v, t_from, t_to):
    """The larger sideband at each multiple of half the reference rate, 1 to LINES, in dBc."""
    sidebands = spectrum.tank_sidebands(t, v, loop.F_REF / 2, t_from, t_to, harmonics=LINE_FIT)
    return np.maximum(sidebands["upper_dbc"], sidebands["lower_dbc"])[:LINES]


def line_name(multiple):
    """Offset of a line in MHz as a name, 62.5 MHz as 62m5."""
    offset = multiple * loop.F_REF / 2 / 1e6
    whole = int(offset)
    return "%dm%d" % (whole, round((offset - whole) * 10)) if offset != whole else "%dm" % whole


def worst_line(lines):
    """(duty, multiple, dBc) of the largest line over every duty, ties to the lower duty and multiple."""
    best = None
    for duty in sorted(lines):
        values = np.asarray(lines[duty], dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError("lines at duty %s are missing or not finite" % duty)
        for index, value in enumerate(values):
            if best is None or value > best[2]:
                best = (duty, index + 1, float(value))
    if best is None:
        raise ValueError("no lines")
    return best


def free_window(reference):
    """The FREE_CYCLES reference cycles up to the first edge after CLOSE_AT."""
    late = reference[reference > CLOSE_AT - (FREE_CYCLES + 0.5) * PERIOD_REF][:FREE_CYCLES + 1]
    if late.size != FREE_CYCLES + 1 or late[-1] < CLOSE_AT or late[-2] > CLOSE_AT:
        raise BenchError("%d reference edges about CLOSE_AT" % late.size)
    return late


def free_run(corner, vtune, delay, refin_duty, name):
    """Frequency over the cycles before CLOSE_AT of a pump-off run, the error of the first
    reference edge after it, and the sidebands over those cycles."""
    first = delay + first_closed_cycle(delay) * PERIOD_REF
    stop = first + 0.3 * PERIOD_REF
    plot = run_deck(corner, name, ip_deck(corner, vtune, delay, stop, False, {-1: (refin_duty, 0.0)}, name), stop)
    t = plot["time"]
    reference = measure.crossings(t, plot["v(xchip.refclk)"], corner.vdd / 2, "rise")
    late = free_window(reference)
    frequency = measure.frequency(t, tank(plot), 0.0, late[0], late[-1])
    falling = measure.crossings(t, tank(plot), 0.0, "fall")
    first_error = measure.phase_error(late[-1:], falling, 1.0 / frequency)[0]
    sidebands = spectrum.tank_sidebands(t, tank(plot), loop.F_REF, late[0], late[-1], harmonics=HARMONICS)
    return frequency, first_error, sidebands


def preset_run(corner, vtune, delay, schedule, name):
    """Held-pump run: its frequency and lock phase after the close, and its cycles before it as in free_run."""
    first = delay + first_closed_cycle(delay) * PERIOD_REF
    stop = first + (PRESET_FROM + PRESET_CYCLES + 0.5) * PERIOD_REF + EDGE_MARGIN
    deck = ip_deck(corner, vtune, delay, stop, False, schedule, name, held=True)
    plot = run_deck(corner, name, deck, stop)
    t = plot["time"]
    reference = measure.crossings(t, plot["v(xchip.refclk)"], corner.vdd / 2, "rise")
    falling = measure.crossings(t, tank(plot), 0.0, "fall")
    late = free_window(reference)
    frequency_open = measure.frequency(t, tank(plot), 0.0, late[0], late[-1])

    closed = reference[reference > CLOSE_AT]
    start, end = loop.read_window(closed[PRESET_FROM:], 0.0, PRESET_CYCLES)
    if end > t[-1]:
        raise BenchError("%s ends before its read window" % name)
    lock_edges = closed[PRESET_FROM:PRESET_FROM + PRESET_CYCLES]
    lock_phase, slope, phases = loop.held_lock_phase(t, plot[PUMP_CURRENT], lock_edges, falling, name)
    return {
        "frequency": measure.frequency(t, tank(plot), 0.0, start, end),
        "frequency_open": frequency_open,
        "first_error": measure.phase_error(late[-1:], falling, 1.0 / frequency_open)[0],
        "sidebands": spectrum.tank_sidebands(t, tank(plot), loop.F_REF, late[0], late[-1], harmonics=HARMONICS),
        "lock_phase": lock_phase,
        "slope": slope,
        "phase_span": float(np.ptp(phases)),
    }


def gain(v_first, f_first, v_second, f_second):
    """Oscillator gain as the secant of two pump-off readings."""
    if abs(v_first - v_second) < 5e-3:
        raise BenchError("pump-off readings too close in vtune for a gain")
    kvco = (f_first - f_second) / (v_first - v_second)
    if not 0.3 * loop.KVCO < kvco < 3 * loop.KVCO:
        raise BenchError("oscillator gain %.3g Hz/V is far from its bench value" % kvco)
    return kvco


def place_reference(delay, first_error, frequency, frequency_next, target):
    """Reference delay that puts the next run's first closed sample `target` after a falling crossing.

    Note that the tank's phase at the close still follows the reference's timing during its start,
    when it is small and each kick moves it far: at ss a 7 ps move of the reference moved the tank
    17 ps, so a placed run can start well away from its target.
    """
    return loop.nearest_reference(delay, first_error, frequency, frequency_next, target, CLOSE_AT)


def closed_run(corner, vtune, delay, schedule, name):
    """Sidebands, ripple and lock figures over the window of each duty in one closed run."""
    plan, last = segments(delay)
    stop = delay + (last + 0.2) * PERIOD_REF
    plot = run_deck(corner, name, ip_deck(corner, vtune, delay, stop, True, schedule, name), stop)

    t = plot["time"]
    reference = measure.crossings(t, plot["v(xchip.refclk)"], corner.vdd / 2, "rise")
    falling_ref = measure.crossings(t, plot["v(xchip.refclk)"], corner.vdd / 2, "fall")
    falling_tank = measure.crossings(t, tank(plot), 0.0, "fall")
    first = first_closed_cycle(delay)
    closed = reference[reference > CLOSE_AT]
    if closed.size != last - first + 1:
        raise BenchError("%d reference edges after ss_en in %s, %d expected" % (closed.size, name, last - first + 1))
    grid = closed - (delay + np.arange(first, last + 1) * PERIOD_REF)

    results = {}
    for duty, _, window in plan:
        edges = closed[window - first:window - first + WINDOW_CYCLES + 1]
        t_from, t_to = edges[0], edges[-1]
        falls = falling_ref[(falling_ref > t_from) & (falling_ref < t_to)]
        if falls.size != WINDOW_CYCLES:
            raise BenchError("%d falling reference edges in the %.0f%% window of %s" % (falls.size, duty * 100, name))
        errors = measure.phase_error(edges, falling_tank, 1.0 / loop.F_TARGET)
        results[duty] = {
            "sidebands": spectrum.tank_sidebands(t, tank(plot), loop.F_REF, t_from, t_to, harmonics=HARMONICS),
            "lines": tank_lines(t, tank(plot), t_from, t_to),
            "ripple": spectrum.harmonic_amplitudes(t, plot["v(xchip.vtune)"], loop.F_REF, t_from, t_to, HARMONICS),
            "duty": float(np.mean((falls - edges[:-1]) / np.diff(edges))),
            "frequency": measure.frequency(t, tank(plot), 0.0, t_from, t_to),
            "vtune": measure.time_average(t, plot["v(xchip.vtune)"], t_from, t_to),
            "phase": float(np.mean(errors)),
            "drift": spectrum.window_drift(errors),
            "edge_shift": float(np.max(np.abs(grid[window - first:window - first + WINDOW_CYCLES + 1] - grid[0]))),
        }
    return results, len(t)


def main():
    corner = corner_from_env()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    settings = calibrate_reference(corner, loop.REF_DELAY)
    refin_nominal = settings[DUTIES[0]][0]

    # LOCK POINT AND OSCILLATOR GAIN
    # The pump-off run, a known step above the predicted lock vtune, and the pump-off cycles of
    # the preset run give the gain as their secant. The preset run samples from the corner's
    # expected lock phase, reads the frequency with the tail on and its own lock phase, and the closed
    # run starts on that phase at the vtune for the target. A pump-off run far from its aim
    # is followed by a second one, because the loop bench's Kvco then leaves the preset run
    # several MHz off, and its phase would slide through the detector's whole range.
    figures = {}
    aim = LOCK_PHASE.get(corner.name, LOCK_PHASE["tt"])
    f_open = loop.F_TARGET - CLOSE_STEP.get(corner.name, CLOSE_STEP["tt"])
    v_first = VTUNE_LOCK.get(corner.name, VTUNE_LOCK["tt"]) + FREE_OFFSET
    f_first, error_first, _ = free_run(corner, v_first, loop.REF_DELAY, refin_nominal, "free_offset")
    v_second = v_first - (f_first - f_open) / loop.KVCO
    delay = place_reference(loop.REF_DELAY, error_first, f_first, f_open, aim)
    if abs(f_first - f_open) > AIM_LIMIT:
        f_aim, error_aim, _ = free_run(corner, v_second, delay, refin_nominal, "free_aim")
        kvco_aim = gain(v_first, f_first, v_second, f_aim)
        figures.update({"f_free_aim_ghz": f_aim / 1e9, "vtune_free_aim_v": v_second})
        delay = place_reference(delay, error_aim, f_aim, f_open, aim)
        v_second = v_second - (f_aim - f_open) / kvco_aim
    schedule = held_schedule(corner, delay, settings)
    preset = preset_run(corner, v_second, delay, schedule, "preset")
    kvco = gain(v_first, f_first, v_second, preset["frequency_open"])
    v_lock = v_second - (preset["frequency"] - loop.F_TARGET) / kvco
    delay = place_reference(delay, preset["first_error"], preset["frequency"], loop.F_TARGET, preset["lock_phase"])
    pump_off = preset["sidebands"]

    # CLOSED LOOP, ONE WINDOW A DUTY
    schedule = closed_schedule(corner, delay, settings)
    results, steps = closed_run(corner, v_lock, delay, schedule, "closed")

    # FIGURES
    worst_duty, worst_multiple, worst_spur = worst_line({duty: result["lines"] for duty, result in results.items()})
    figures.update({
        "ref_spur_dbc": worst_spur,
        "worst_duty_pct": results[worst_duty]["duty"] * 100,
        "worst_line_mhz": worst_multiple * loop.F_REF / 2 / 1e6,
        "window_drift_ps": max(abs(result["drift"]) for result in results.values()),
        "kvco_mhz_per_v": kvco / 1e6,
        "vtune_preset_v": v_lock,
        "f_free_offset_ghz": f_first / 1e9,
        "f_preset_open_ghz": preset["frequency_open"] / 1e9,
        "f_preset_ghz": preset["frequency"] / 1e9,
        "close_step_mhz": (preset["frequency"] - preset["frequency_open"]) / 1e6,
        "lock_phase_ps": preset["lock_phase"] * 1e12,
        "lock_slope_fc_per_ps": preset["slope"] * 1e3,
        "lock_phase_span_ps": preset["phase_span"] * 1e12,
        "vtune_free_offset_v": v_first,
        "spur_pump_off_dbc": pump_off["spur_dbc"],
        "pm_pump_off_dbc": pump_off["pm_dbc"],
        "am_pump_off_dbc": pump_off["am_dbc"],
    })
    for multiple in range(1, LINES + 1):
        figures["line_%s_dbc" % line_name(multiple)] = max(result["lines"][multiple - 1] for result in results.values())
    for duty, result in results.items():
        label = "d%d" % round(duty * 100)
        sidebands = result["sidebands"]
        figures["spur_%s_dbc" % label] = sidebands["spur_dbc"]
        for multiple in range(1, LINES + 1):
            figures["line_%s_%s_dbc" % (label, line_name(multiple))] = result["lines"][multiple - 1]
        figures["pm_%s_dbc" % label] = sidebands["pm_dbc"]
        figures["am_%s_dbc" % label] = sidebands["am_dbc"]
        for k in range(1, HARMONICS + 1):
            amplitude = result["ripple"][k - 1]
            figures["ripple_%s_h%d_uv" % (label, k)] = amplitude * 1e6
            figures["ripple_spur_%s_h%d_dbc" % (label, k)] = spectrum.ripple_spur_dbc(kvco, amplitude, k * loop.F_REF)
        figures["refclk_duty_%s_pct" % label] = result["duty"] * 100
        figures["refin_duty_%s_pct" % label] = settings[duty][0] * 100
        figures["f_vco_%s_ghz" % label] = result["frequency"] / 1e9
        figures["vtune_%s_v" % label] = result["vtune"]
        figures["phase_%s_ps" % label] = result["phase"] * 1e12
        figures["drift_%s_ps" % label] = result["drift"] * 1e12
        figures["edge_shift_%s_ps" % label] = result["edge_shift"] * 1e12
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["closed_steps"] = steps
    figures["klu_retries"] = len(RETRIES)
    for name, value in ALTERNATION.items():
        figures["alternation_%s_ps" % name] = value * 1e12
    figures["cpu_min"] = ((end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)) / 60.0
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, RawError, ValueError) as error:
        print("spur bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
