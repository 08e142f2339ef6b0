#!/usr/bin/env python3
"""Static phase error of the detector and pump with mismatch, one sample at one corner."""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH.parent))
sys.path.insert(0, str(BENCH))

import loop
from loop import bias_at
from rastank import measure, spectrum
from rastank.deck import BenchError, bits, code_sources, corner_from_env
from rastank.raw import RawError, read_raw
from rastank.spice import SpiceError, run_ngspice

# OPERATING POINT
# Lowest swing and the trim code that the gain trim sets for the highest oscillator gain
# (band 0 at -40 C, 432 MHz/V against 365 MHz/V in band 3 at tt), which is the lowest
# detector gain in lock and so the largest phase error for a given charge.
SWING = 0.32               # single-ended peak at the tank
TRIM = 7
VTUNE = 0.945              # held, near the lock value at tt (spur bench preset)
HOT = 125.0                # off-state leakage is worst here

# TANK
# Each side is a parallel RLC at 4 GHz with the tank's Q of about 11 and its capacitance,
# driven by a sine current, so the sampler's kick sees the tank's own impedance.
TANK_R = 150.0
TANK_C = 3e-12
TANK_L = 1.0 / ((2 * math.pi * loop.F_TARGET) ** 2 * TANK_C)
LOADED_R = 124.0           # drive for 0.32 V once both samplers load the tank (tt, 27 C)
SWING_TOLERANCE = 0.03     # share of SWING that the loaded tank may miss
RESCALES = 1               # runs a temperature that may set the drive again for a detector that loads the tank otherwise

PERIOD = 1.0 / loop.F_TARGET
PERIOD_REF = 1.0 / loop.F_REF

# DIVIDER STATES
# clk2g rises this long after refclk in the closed transistor loop at the corner's own
# temperature (design review R4-4). The ÷2 can start in either state, and the other one
# puts clk2g one tank period later. The divider is not part of this bench, so the same
# placement is used at 125 C.
CLK2G_AFTER = {"tt": 498e-12, "ss": 325e-12, "ff": 425e-12}
STATES = (0, 1)
CLK2G_HIGH = 210e-12
PULSE_SPAN = CLK2G_HIGH + 120e-12    # edges and a gap before the next pulse

# TIMING
REF_DELAY = 5e-9           # refin crosses its mean on the rise of cycle 0, once the tank has rung up
STEP = 10e-12              # the tank is a driven source here; 5 ps moved the zero by 0.16 ps at tt
CHARGE_LEAD = 0.8e-9       # each cycle's charge is taken from this long before its edge
SETTLE_CYCLES = 0          # before the first measured cycle, with refbuf started at its running bias
BIAS_CYCLES = 12           # refbuf alone, for its running bias and delay
BIAS_STEP = 50e-12         # moved the bias by 0.05 mV against 10 ps
SHIFT_FROM = 0.6           # share of a reference period after a rising crossing where the phase
SHIFT_TO = 0.9             # may move to the next cycle's, about the trough of the sine
PWL_STEP = 200e-12         # chord of the reference sine

# DETECTOR START
# The main sampler is open at time zero, so its hold nodes float in the operating point and start
# from an initial condition near where they run. vcm is left to the operating point, because
# an initial condition on it is released at time zero and takes some 20 ns to recover.
HOLD_LEVEL = 0.4

# The reference buffer drives the sampler switches through their gate resistors and the pulser's
# input gate. The load copy's switch channels sit at the hold level.
CLOCK_LOAD = """.subckt sspd_clock_load clk clkb hold vdd vss
xrgate clkb track vss sky130_fd_pr__res_high_po w=12.5 l=0.95
xrgate_dummy clk track_dummy vss sky130_fd_pr__res_high_po w=12.5 l=0.95
cw_track track vss 6f
cw_track_dummy track_dummy vss 6f
xmsp hold track hold vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xmsn hold track hold vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xmscp_dummy hold track hold vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmscn_dummy hold track hold vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsp_dummy hold track_dummy hold vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xmsn_dummy hold track_dummy hold vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xmscp hold track_dummy hold vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmscn hold track_dummy hold vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmgate_n gate clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgate_p gate clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sspd_clock_load"""

# SEARCH
# Each measured cycle sits at its own phase, because the reference moves its phase from cycle
# to cycle in the trough of the sine. A run measures a pair of cycles PAIR apart in each
# divider state, aimed at the state's predicted zero. The charge a cycle is close to linear
# in phase within +-10 ps, so the zero is read between a bracketing pair, or from the line of
# the two points of least charge if it lies within REACH of one of them. The typical zero, the
# drift table below and, at 125 C, the zero at the corner's own temperature only set how many
# runs a sample takes.
TYPICAL_ZERO = {"tt": -0.2e-12, "ss": 2.3e-12, "ff": 0.2e-12}
HOT_ZERO = {"tt": 1.4e-12, "ss": 2.3e-12, "ff": 0.1e-12}
# refclk's edge in each cycle of a run against the buffer alone, because the coupling node
# still moves by some mV from the value that the buffer alone settles to. The node starts at
# the level of an unshifted reference, so an edge moves about 1.5 times its cycle's shift, and
# the tables hold only near the shifts that they give.
EDGE_DRIFT = {"tt": (-39.3e-12, -33e-12, -28.2e-12, -26.3e-12),
              "ss": (-43.3e-12, -37.8e-12, -33.3e-12, -31e-12),
              "ff": (-36.4e-12, -30e-12, -25.4e-12, -24.3e-12)}
HOT_DRIFT = {"tt": (-42.5e-12, -36.6e-12, -32.2e-12, -30e-12),
             "ss": (-43.3e-12, -37.8e-12, -33.3e-12, -31e-12),
             "ff": (-38.6e-12, -33.1e-12, -28.9e-12, -27.7e-12)}
GAIN_GUESS = {"tt": -0.65e-3, "ss": -0.55e-3, "ff": -0.9e-3}   # C/s, about the smallest gain there
PAIR = 6e-12
REACH = 3e-12
BRACKET = 8e-12            # widest pair the zero is read from, up to 0.17 ps of bow error at ss
LINEAR_RANGE = 40e-12      # the sampled sine turns over at 62.5 ps
RUNS = 3                   # a temperature


def nominal_run():
    """True where signoff hands no seed, so the devices are nominal."""
    return not os.environ.get("SIGNOFF_SEED", "").strip()


def temperatures(corner, nominal=False):
    """The corner's own temperature and 125 C, once each, or the own one alone for nominal devices."""
    if nominal or corner.temp == HOT:
        return [corner.temp]
    return [corner.temp, HOT]


def case_names(temp, state, corner):
    """Names of a case, both where the corner's own temperature is 125 C."""
    names = []
    if temp == corner.temp:
        names.append("own_s%d" % state)
    if temp == HOT:
        names.append("hot_s%d" % state)
    return names


# REFERENCE

def source_shift(t, shifts):
    """Shift of the reference at each time, that of its cycle, moving in the trough to the next one's."""
    cycle = np.floor((t - REF_DELAY) / PERIOD_REF)
    position = (t - REF_DELAY) / PERIOD_REF - cycle
    index = np.clip(cycle, 0, len(shifts) - 1).astype(int)
    following = np.clip(cycle + 1, 0, len(shifts) - 1).astype(int)
    values = np.asarray(shifts, dtype=float)
    blend = np.clip((position - SHIFT_FROM) / (SHIFT_TO - SHIFT_FROM), 0.0, 1.0)
    blend = np.where(cycle < 0, 0.0, blend)
    return values[index] + blend * (values[following] - values[index])


def reference_pwl(shifts, stop):
    """0.9 V +- 0.4 V sine whose rise in cycle k crosses the mean at REF_DELAY + k periods + shifts[k]."""
    t = np.arange(0.0, stop + PWL_STEP, PWL_STEP)
    level = 0.9 + 0.4 * np.sin(2 * math.pi * loop.F_REF * (t - REF_DELAY - source_shift(t, shifts)))
    return " ".join("%.6g %.6g" % pair for pair in zip(t, level))


def clock_pwl(starts, stop, vdd, high):
    """Pulses of 40 ps edges and `high` ps top from each start, low elsewhere."""
    points = [(0.0, 0.0)]
    for start in starts:
        if start <= points[-1][0] or start + 80e-12 + high > stop:
            continue
        points += [(start, 0.0), (start + 40e-12, vdd), (start + 40e-12 + high, vdd), (start + 80e-12 + high, 0.0)]
    return " ".join("%.6g %.6g" % pair for pair in points)


def clk2g_starts(crossing, placement, switches, stop):
    """Rise starts of clk2g, tied to the tank's falling crossings, in each state from its switch time.

    `switches` lists (time, state), and the other state puts clk2g one tank period later. A pulse
    of the new state is dropped where the last one of the old state has not fallen yet.
    """
    starts = []
    for index, (time, state) in enumerate(switches):
        end = switches[index + 1][0] if index + 1 < len(switches) else stop
        first = crossing + placement + state * PERIOD - 20e-12
        start = first + math.ceil((time - first) / (2 * PERIOD)) * 2 * PERIOD
        while start < end:
            if not starts or start >= starts[-1] + PULSE_SPAN:
                starts.append(start)
            start += 2 * PERIOD
    return starts


# REFERENCE BUFFER ALONE

def buffer_bias(corner, temp, name):
    """refbuf's coupling node at the start of a run and its delay from the source's crossing.

    The coupling node dips when the sine starts and recovers with about 17 ns, and the zero
    follows it. A run of refbuf alone, loaded like the detector's clock inputs, reads the node
    where it runs, and every detector run starts it there.
    """
    stop = BIAS_CYCLES * PERIOD_REF
    text = """Rastank offset reference bias, corner %(corner)s
.include %(header)s
.include %(netlist)s
.temp %(temp)g
vdd vdd 0 %(vdd)g
vref ref_src 0 sin(0.9 0.4 %(fref)g 0)
rref ref_src refin 50
cpad refin 0 2p
xref refin refclk refclkb vdd 0 refbuf

* DETECTOR CLOCK LOAD AND WIRING
%(clock_load)s
xload refclk refclkb hold vdd 0 sspd_clock_load
vhold_level hold 0 %(hold)g
cw_refclk refclk 0 50f
cw_refclkb refclkb 0 30f

.options method=trap
.control
set num_threads=1
save v(xref.a) v(refclk)
tran 1p %(stop).12g 0 %(step)g
write %(name)s.raw
.endc
.end
""" % {"corner": corner.name, "header": corner.header, "netlist": corner.netlist, "temp": temp,
       "vdd": corner.vdd, "fref": loop.F_REF, "stop": stop, "step": BIAS_STEP, "name": name,
       "clock_load": CLOCK_LOAD, "hold": HOLD_LEVEL}
    path = corner.run_dir / ("%s.sp" % name)
    path.write_text(text)
    log = run_ngspice(path, corner.run_dir, timeout_s=600)
    (corner.run_dir / ("%s.log" % name)).write_text(log)
    plot = read_raw(corner.run_dir / ("%s.raw" % name))[0]
    t = plot["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise BenchError("%s stopped at %.3g s of %.3g s" % (name, t[-1], stop))
    edges = measure.crossings(t, plot["v(refclk)"], corner.vdd / 2, "rise")
    late = edges[edges > stop - 2.5 * PERIOD_REF]
    if late.size != 2:
        raise BenchError("%s: %d refclk edges in its last two periods" % (name, late.size))
    delay = float(np.mean(late - np.round(late / PERIOD_REF) * PERIOD_REF))
    return bias_at(t, plot["v(xref.a)"], REF_DELAY), delay


# DETECTOR RUN

def plan_cycles(targets):
    """Cycle list of a run: settling cycles in the first state, then each state's targets in turn."""
    cycles = [(STATES[0], None)] * SETTLE_CYCLES
    for state in STATES:
        cycles += [(state, target) for target in targets.get(state, [])]
    if len(cycles) == SETTLE_CYCLES:
        raise ValueError("a run needs at least one target")
    return cycles


def held_points(pwl, stop):
    """A PWL's points as the comma list of a B source's pwl(time, ...), flat from its last point on.

    pwl() in a B source carries its end segments on, where an independent source holds its last
    value, so a clock whose last pulse falls before the stop gets a closing point.
    """
    values = pwl.split()
    if len(values) < 4 or len(values) % 2:
        raise ValueError("a PWL needs at least two points")
    if float(values[-2]) < stop:
        values += ["%.6g" % (stop + PWL_STEP), values[-1]]
    return ", ".join(values)


def deck(corner, temp, cycles, shifts, bias, crossing, name, drive=1.0):
    """One ngspice run with a reference shift a cycle, the points of its measured cycles."""
    count = len(cycles)
    stop = crossing + count * PERIOD_REF + max(shifts) - CHARGE_LEAD + 0.3e-9
    omega = 2 * math.pi * loop.F_TARGET
    current = drive * SWING / LOADED_R
    # falling crossing of vcop - vcon at `crossing`
    degrees = math.degrees(math.pi - omega * crossing) % 360

    switches, state = [(0.0, cycles[0][0])], cycles[0][0]
    for index, (cycle_state, _) in enumerate(cycles):
        if cycle_state != state:
            switches.append((REF_DELAY + (index - 0.5) * PERIOD_REF, cycle_state))
            state = cycle_state
    placement = CLK2G_AFTER.get(corner.name, CLK2G_AFTER["tt"])
    # ngspice cuts its step at every corner of an independent source's PWL, which gave 45% more
    # time points here, so the reference and clk2g are B sources with the same points
    clk2g = held_points(clock_pwl(clk2g_starts(crossing, placement, switches, stop), stop, corner.vdd, CLK2G_HIGH), stop)
    reference = held_points(reference_pwl(shifts, stop), stop)
    pfd = clock_pwl([crossing + k * PERIOD_REF + shifts[k] - 20e-12 for k in range(count)], stop, corner.vdd, 200e-12)

    codes = {"ss_en": 1, "help_en": 0, "preset": 0}
    codes.update(bits("t", TRIM, 4))
    text = """Rastank static phase error, corner %(corner)s, seed %(seed)s
.include %(header)s
.include %(netlist)s
.temp %(temp)g

* SUPPLY
vdd vdd 0 %(vdd)g

* TANK AT THE LOWEST SWING
itank_p vdd vcop sin(0 %(current)g %(f)g 0 0 %(p)g)
rtank_p vcop vdd %(r)g
ltank_p vcop vdd %(l)g
ctank_p vcop 0 %(c)g
itank_n vdd vcon sin(0 %(current)g %(f)g 0 0 %(n)g)
rtank_n vcon vdd %(r)g
ltank_n vcon vdd %(l)g
ctank_n vcon 0 %(c)g

* REFERENCE, 0.8 V PP THROUGH 50 OHM AND PAD, ITS PHASE SET A CYCLE
bref ref_src 0 v=pwl(time, %(ref)s)
rref ref_src refin 50
cpad refin 0 2p
xref refin refclk refclkb vdd 0 refbuf
cw_refclk refclk 0 50f $ estimated wiring
cw_refclkb refclkb 0 30f $ estimated wiring

* DIVIDER CLOCK, 2 GHZ, TIED TO THE TANK IN EACH DIVIDER STATE
bclk2g clk2g_src 0 v=pwl(time, %(clk2g)s)
rclk2g clk2g_src clk2g 100
cw_clk2g clk2g 0 15f $ estimated wiring

* PFD OUTPUTS IN LOCK, BOTH 200 PS AT EACH REFERENCE EDGE
vup up_src 0 pwl(%(pfd)s)
vdn dn_src 0 pwl(%(pfd)s)
rup up_src up 100
rdn dn_src dn 100

* CONTROLS
%(controls)s

* DETECTOR, HELPER PUMP OFF, FILTER, BIAS
xsspd vcop vcon refclk refclkb clk2g ss_en t0 t1 t2 t3 vtune vdd 0 sspd
xhelp up dn help_en preset vtune fired slip ihelp vdd 0 helpcp
xlpf vtune 0 lpf
xbias vdd ivco icml1 icml2 ihelp vdd 0 bias
xivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror inputs of the other users
xicml1 icml1 icml1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xicml2 icml2 icml2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cfired fired 0 5f
cslip slip 0 5f
cw_vtune vtune 0 30f $ estimated wiring

* VTUNE HELD, THE CURRENT INTO IT IS THE NET CHARGE
vhold vtune 0 %(vtune)g

.ic v(xsspd.holdp)=%(hold)g v(xsspd.holdn)=%(hold)g v(xsspd.holdp_dummy)=%(hold)g v(xsspd.holdn_dummy)=%(hold)g v(xref.a)=%(bias).6g

.options method=trap klu
.control
set num_threads=1
save v(refclk) v(vcop) v(vcon) i(vhold)
tran 1p %(stop).12g 0 %(step)g
write %(name)s.raw
.endc
.end
""" % {
        "corner": corner.name, "seed": os.environ.get("SIGNOFF_SEED", "none"),
        "header": corner.header, "netlist": corner.netlist, "temp": temp, "vdd": corner.vdd,
        "current": current, "f": loop.F_TARGET, "p": degrees, "n": (degrees + 180) % 360,
        "r": TANK_R, "l": TANK_L, "c": TANK_C, "ref": reference,
        "clk2g": clk2g, "pfd": pfd, "controls": code_sources(codes, corner.vdd), "vtune": VTUNE,
        "bias": bias, "hold": HOLD_LEVEL, "stop": stop, "step": STEP, "name": name,
    }
    path = corner.run_dir / ("%s.sp" % name)
    path.write_text(text)
    log = run_ngspice(path, corner.run_dir, timeout_s=1800)
    (corner.run_dir / ("%s.log" % name)).write_text(log)
    plot = read_raw(corner.run_dir / ("%s.raw" % name))[0]
    expected = [crossing + k * PERIOD_REF + shifts[k] for k in range(count)]
    return reduce(plot, corner.vdd, stop, expected[SETTLE_CYCLES:])


def reduce(plot, vdd, stop, expected):
    """Sampling phase, net charge and swing of the reference cycle whose edge lies nearest each
    expected time, within a quarter period."""
    t = plot["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise BenchError("run stopped at %.3g s of %.3g s" % (t[-1], stop))
    tank = plot["v(vcop)"] - plot["v(vcon)"]
    reference = spectrum.crossings(t, plot["v(refclk)"], vdd / 2, "rise")
    points = []
    for time in expected:
        near = reference[np.abs(reference - time) < PERIOD_REF / 4]
        if near.size != 1:
            raise BenchError("%d refclk edges near %.4g s, 1 expected" % (near.size, time))
        edge = float(near[0])
        if edge + PERIOD_REF - CHARGE_LEAD > t[-1]:
            raise BenchError("the run ends inside the cycle of the edge at %.4g s" % edge)
        phase = spectrum.sampling_phase(t, plot["v(refclk)"], tank, vdd / 2, edge - 1e-10, edge + 1e-10, PERIOD)
        # current into the held source's positive node is charge from the pumps into vtune
        charge = spectrum.cycle_charge(t, plot["i(vhold)"], edge - CHARGE_LEAD, edge - CHARGE_LEAD + PERIOD_REF)
        window = (t > edge - PERIOD_REF / 2) & (t < edge)
        points.append({"phase": float(phase[0]), "charge": charge, "edge": edge,
                       "swing": 0.25 * float(np.ptp(tank[window]))})
    return points


# SEARCH

def bracket(points):
    """The narrowest pair of points next to each other in phase whose charges differ in sign, or None."""
    ordered = sorted(points, key=lambda point: point["phase"])
    pairs = [(left, right) for left, right in zip(ordered, ordered[1:]) if left["charge"] * right["charge"] <= 0]
    if not pairs:
        return None
    return min(pairs, key=lambda pair: pair[1]["phase"] - pair[0]["phase"])


def predicted_zero(points, gain):
    """Zero of the line through the two points of least charge, with the guessed gain where that
    line has the wrong sign or there is one point, and that line's slope."""
    ordered = sorted(points, key=lambda point: abs(point["charge"]))
    nearest = ordered[0]
    slope = gain
    if len(ordered) >= 2 and ordered[1]["phase"] != nearest["phase"]:
        line = (ordered[1]["charge"] - nearest["charge"]) / (ordered[1]["phase"] - nearest["phase"])
        if line * gain > 0:
            slope = line
    return nearest["phase"] - nearest["charge"] / slope, slope


def settle_state(points, gain):
    """(zero, slope) once the points fix the zero, else (aim for the next pair, None)."""
    near = [point for point in points if abs(point["phase"]) < LINEAR_RANGE]
    if not near:
        return 0.0, None
    pair = bracket(near)
    if pair and pair[1]["phase"] - pair[0]["phase"] <= BRACKET:
        return spectrum.zero_charge_phase([p["phase"] for p in pair], [p["charge"] for p in pair])
    zero, slope = predicted_zero(near, gain)
    if slope != gain and min(abs(zero - point["phase"]) for point in near) <= REACH:
        return zero, slope
    return zero, None


def typical_zero(corner_name, temp):
    """Typical zero and edge drift at the corner, those of 125 C at HOT."""
    zeros, drifts = (HOT_ZERO, HOT_DRIFT) if temp == HOT else (TYPICAL_ZERO, EDGE_DRIFT)
    return zeros.get(corner_name, zeros["tt"]), drifts.get(corner_name, drifts["tt"])


def temperature_cases(corner, temp, name, start=None):
    """Zero phase, slope and swing of each divider state at one temperature, and the tank's drive
    against its nominal.

    The first run is aimed at `start` (a zero a state) where given, else at the typical zero. A run
    whose cycles all miss the swing alike sets the drive again, once, and its points are dropped;
    its phases still place the next run.
    """
    bias, delay = buffer_bias(corner, temp, "%s_bias" % name)
    # the tank's falling crossing where refclk rises in cycle 0 at the typical zero
    typical, drifts = typical_zero(corner.name, temp)
    crossing = REF_DELAY + delay - typical
    gain = GAIN_GUESS.get(corner.name, GAIN_GUESS["tt"])
    points = {state: [] for state in STATES}
    found = {}
    aims = {state: (start or {}).get(state, typical) for state in STATES}
    offsets = [typical + drift for drift in drifts]
    drive, rescales = 1.0, 0
    for attempt in range(RUNS + RESCALES):
        targets = {state: [aims[state] - PAIR / 2, aims[state] + PAIR / 2] for state in STATES if state not in found}
        cycles = plan_cycles(targets)
        wanted = [aims[STATES[0]] if target is None else target for _, target in cycles]
        # each cycle's phase at zero shift comes from the same cycle of the run before
        shifts = [want - offsets[min(k, len(offsets) - 1)] for k, want in enumerate(wanted)]
        measured = deck(corner, temp, cycles, shifts, bias, crossing, "%s_%d" % (name, attempt), drive)
        offsets = offsets[:SETTLE_CYCLES] + [point["phase"] - shift
                                             for shift, point in zip(shifts[SETTLE_CYCLES:], measured)]
        swings = np.array([point["swing"] for point in measured])
        if np.any(np.abs(swings - SWING) > SWING_TOLERANCE * SWING):
            if rescales == RESCALES or np.ptp(swings) > SWING_TOLERANCE * SWING:
                raise BenchError("tank swing %.4f to %.4f V, %.2f V wanted" % (swings.min(), swings.max(), SWING))
            drive *= SWING / float(np.mean(swings))
            rescales += 1
            continue
        for (state, _), point in zip(cycles[SETTLE_CYCLES:], measured):
            points[state].append(point)
        for state in STATES:
            if state in found:
                continue
            zero, slope = settle_state(points[state], gain)
            if slope is None:
                aims[state] = zero
            else:
                swing = float(np.mean([point["swing"] for point in points[state]]))
                found[state] = (zero, slope, swing, len(points[state]))
        if len(found) == len(STATES):
            return found, drive
    raise BenchError("no zero of the net charge for state %s after %d runs"
                     % (", ".join(str(state) for state in STATES if state not in found), RUNS + rescales))


def hot_start(corner_name, found):
    """Aims at 125 C from the zeros at the corner's own temperature, which the zeros at 125 C
    follow far more closely than the typical zero."""
    move = HOT_ZERO.get(corner_name, HOT_ZERO["tt"]) - TYPICAL_ZERO.get(corner_name, TYPICAL_ZERO["tt"])
    return {state: result[0] + move for state, result in found.items()}


def worst_case(cases):
    """The case of largest magnitude, ties to the name that sorts first."""
    if not cases:
        raise ValueError("no cases")
    for name, value in cases.items():
        if not math.isfinite(value):
            raise ValueError("case %s is %s" % (name, value))
    name = min(cases, key=lambda key: (-abs(cases[key]), key))
    return name, cases[name]


# POPULATION

def population(folder):
    """phase_error_ps of every sample run that signoff sim left under `folder`."""
    logs = sorted(Path(folder).glob("**/*_sample_*/command.log"))
    if len(logs) < 2:
        raise BenchError("%s holds %d sample runs, at least 2 needed" % (folder, len(logs)))
    values = []
    for log in logs:
        found = [line.split("=", 1)[1] for line in log.read_text().splitlines()
                 if line.split("=", 1)[0].strip() == "phase_error_ps"]
        if len(found) != 1:
            raise BenchError("%s prints phase_error_ps %d times" % (log, len(found)))
        value = float(found[0])
        if not math.isfinite(value):
            raise BenchError("%s prints phase_error_ps = %s" % (log, value))
        values.append(value)
    return np.array(values)


def population_figures(values):
    """Mean, sigma and the 3 sigma ends about the mean, as the specification's row reads them."""
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return {"samples": len(values), "mean_ps": mean, "sigma_ps": sigma,
            "low_ps": mean - 3 * sigma, "high_ps": mean + 3 * sigma}


def main():
    if sys.argv[1:2] == ["--population"]:
        for folder in sys.argv[2:]:
            figures = population_figures(population(folder))
            print("%s: %s" % (folder, ", ".join("%s = %.4g" % item for item in figures.items())))
        return
    corner = corner_from_env()
    nominal = nominal_run()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    results, drives, aims = {}, {}, None
    for temp in temperatures(corner, nominal):
        found, drive = temperature_cases(corner, temp, "t%d" % round(temp + 273), aims)
        aims = hot_start(corner.name, found)
        for state, result in found.items():
            for case in case_names(temp, state, corner):
                results[case] = result
                drives[case[:3]] = drive
    end = resource.getrusage(resource.RUSAGE_CHILDREN)

    errors = {name: result[0] * 1e12 for name, result in results.items()}
    worst, value = worst_case(errors)
    # A nominal run is judged at its own temperature alone, so its figure takes another name than
    # the sampled static phase error.
    figures = {"nominal_zero_ps" if nominal else "phase_error_ps": value}
    for name, (zero, slope, swing, count) in sorted(results.items()):
        figures["phase_error_%s_ps" % name] = zero * 1e12
        figures["gain_%s_fc_per_ps" % name] = slope * 1e3
        figures["swing_%s_v" % name] = swing
        figures["cycles_%s" % name] = count
    for label, drive in sorted(drives.items()):
        figures["drive_%s" % label] = drive
    figures.update({
        "nominal": int(nominal),
        "worst_is_hot": int(worst.startswith("hot")),
        "worst_state": int(worst[-1]),
        "temp_own_c": corner.temp,
        "temp_hot_c": HOT,
        "clk2g_after_ps": CLK2G_AFTER.get(corner.name, CLK2G_AFTER["tt"]) * 1e12,
        "trim_code": TRIM,
        "vtune_v": VTUNE,
        "cpu_min": ((end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)) / 60.0,
    })
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, RawError, ValueError) as error:
        print("offset bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
