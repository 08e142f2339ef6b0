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
from rastank import spectrum
from rastank.deck import BenchError, bits, code_sources, corner_from_env
from rastank.raw import RawError, read_raw
from rastank.spice import SpiceError, run_ngspice

# OPERATING POINT
# Lowest swing and the trim code that the gain trim sets for the highest oscillator gain
# (band 0 at -40 C, 432 MHz/V against 365 MHz/V in band 3 at tt), which is the lowest
# detector gain in lock and so the largest phase error for a given charge.
SWING = 0.32               # single-ended peak at the tank
TRIM = 7
VTUNE = loop.VTUNE         # held, near the lock value of the loop bench at tt
TEMP = 125.0               # off-state leakage is worst here

# TANK
# Each side is a parallel RLC at 4 GHz with the tank's Q of about 11 and its capacitance,
# driven by a sine current, so the sampler's kick sees the tank's own impedance.
TANK_R = 150.0
TANK_C = 3e-12
TANK_L = 1.0 / ((2 * math.pi * loop.F_TARGET) ** 2 * TANK_C)
LOADED_R = 134.0           # drive for 0.32 V once the sampler loads the tank (tt)
SWING_TOLERANCE = 0.03     # share of SWING that the loaded tank may miss

# TIMING
REF_DELAY = 2e-9           # refin crosses its mean on the rise
REFBUF_DELAY = 0.30e-9     # times the divider clock, refin to refclk less the tank's lag (tt, 125 C)
CYCLES = 4                 # the last is measured
STEP = 10e-12              # the tank is a driven source here; 5 ps moved the zero by 0.16 ps at tt
CHARGE_LEAD = 0.8e-9       # each cycle's charge is taken from this long before its edge

# SEARCH
# The first aim lands near the corner's typical zero, and the guessed gain aims the second run.
# Both only set how many runs a sample takes.
FIRST_AIM = {"tt": 0.301e-9, "ss": 0.380e-9, "ff": 0.225e-9}
GAIN_GUESS = {"tt": -1.2e-3, "ss": -0.6e-3, "ff": -1.55e-3}   # C/s, about the smallest gain there
LINEAR_RANGE = 40e-12      # the sampled sine turns over at 62.5 ps
BRACKET = 8e-12            # widest pair the zero is read from, up to 0.17 ps of bow error at ss
OVERSHOOT = 0.15           # share of each step that a run aims past the predicted zero
OVERSHOOT_MIN = 0.25e-12
ATTEMPTS = 5

PERIOD = 1.0 / loop.F_TARGET
PERIOD_REF = 1.0 / loop.F_REF


def deck(corner, aims, temp, name):
    """One ngspice run for each aim, the time of the tank's falling crossing after REF_DELAY."""
    stop = REF_DELAY + CYCLES * PERIOD_REF + 0.1e-9
    omega = 2 * math.pi * loop.F_TARGET
    current = SWING / LOADED_R
    codes = {"ss_en": 1, "help_en": 0, "preset": 0}
    codes.update(bits("t", TRIM, 4))
    runs = []
    for index, aim in enumerate(aims):
        # falling crossing of vcop - vcon at REF_DELAY + aim
        degrees = math.degrees(math.pi - omega * (REF_DELAY + aim)) % 360
        runs.append("""alter @itank_p[sin] = [ 0 %(i)g %(f)g 0 0 %(p)g ]
alter @itank_n[sin] = [ 0 %(i)g %(f)g 0 0 %(n)g ]
tran 1p %(stop)g 0 %(step)g
write %(name)s_%(index)d.raw
destroy all""" % {"i": current, "f": loop.F_TARGET, "p": degrees, "n": (degrees + 180) % 360,
                  "stop": stop, "step": STEP, "name": name, "index": index})
    text = """Rastank static phase error, corner %(corner)s, seed %(seed)s
.include %(header)s
.include %(netlist)s
.temp %(temp)g

* SUPPLY
vdd vdd 0 %(vdd)g

* TANK AT THE LOWEST SWING
itank_p vdd vcop sin(0 %(current)g %(f)g 0 0 0)
rtank_p vcop vdd %(r)g
ltank_p vcop vdd %(l)g
ctank_p vcop 0 %(c)g
itank_n vdd vcon sin(0 %(current)g %(f)g 0 0 180)
rtank_n vcon vdd %(r)g
ltank_n vcon vdd %(l)g
ctank_n vcon 0 %(c)g

* REFERENCE, 0.8 V PP THROUGH 50 OHM AND PAD
vref ref_src 0 sin(0.9 0.4 %(fref)g %(delay)g)
rref ref_src refin 50
cpad refin 0 2p
xref refin refclk refclkb vdd 0 refbuf
cw_refclk refclk 0 50f $ estimated wiring
cw_refclkb refclkb 0 30f $ estimated wiring

* DIVIDER CLOCK, 2 GHZ, RISING 250 PS AFTER THE REFERENCE EDGE
vclk2g clk2g_src 0 pulse(0 %(vdd)g %(clk_delay)g 40p 40p 210p 500p)
rclk2g clk2g_src clk2g 100
cw_clk2g clk2g 0 15f $ estimated wiring

* PFD OUTPUTS IN LOCK, BOTH 200 PS AT EACH REFERENCE EDGE
vup up_src 0 pulse(0 %(vdd)g %(clk_delay)g 40p 40p 200p %(tref)g)
vdn dn_src 0 pulse(0 %(vdd)g %(clk_delay)g 40p 40p 200p %(tref)g)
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

.ic v(xsspd.holdp)=0.9 v(xsspd.holdn)=0.9 v(xsspd.holdp_dummy)=0.9 v(xsspd.holdn_dummy)=0.9 v(xsspd.vcm)=0.95

.options method=trap klu
.control
set num_threads=1
save v(refclk) v(vcop) v(vcon) i(vhold)
%(runs)s
.endc
.end
""" % {
        "corner": corner.name, "seed": os.environ.get("SIGNOFF_SEED", "none"),
        "header": corner.header, "netlist": corner.netlist, "temp": temp, "vdd": corner.vdd,
        "current": current, "f": loop.F_TARGET, "r": TANK_R, "l": TANK_L, "c": TANK_C,
        "fref": loop.F_REF, "delay": REF_DELAY, "tref": PERIOD_REF,
        "clk_delay": REF_DELAY + REFBUF_DELAY + 0.25e-9 - 20e-12,
        "controls": code_sources(codes, corner.vdd), "vtune": VTUNE, "runs": "\n".join(runs),
    }
    path = corner.run_dir / ("%s.sp" % name)
    path.write_text(text)
    log = run_ngspice(path, corner.run_dir, timeout_s=1800)
    (corner.run_dir / ("%s.log" % name)).write_text(log)

    points = []
    for index in range(len(aims)):
        plot = read_raw(corner.run_dir / ("%s_%d.raw" % (name, index)))[0]
        points.append(reduce(plot, corner.vdd, stop))
    return points


def reduce(plot, vdd, stop):
    """Sampling phase, net charge and swing of the last whole reference cycle.

    The refbuf is still settling its bias, so its edge moves by some tens of ps from one
    cycle to the next, and the zero moves with it. At the fourth cycle the zero lies within
    0.3 ps of its value after twelve cycles at tt, ss and ff, and at the second up to 2 ps
    from it, so only the last cycle is measured.
    """
    t = plot["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise BenchError("run stopped at %.3g s of %.3g s" % (t[-1], stop))
    tank = plot["v(vcop)"] - plot["v(vcon)"]
    reference = spectrum.crossings(t, plot["v(refclk)"], vdd / 2, "rise")
    # Mismatch decides whether the buffer leaves its DC point with an edge, so edges are
    # picked by time and not by count.
    last = reference[(reference > REF_DELAY + (CYCLES - 1.5) * PERIOD_REF)
                     & (reference + PERIOD_REF - CHARGE_LEAD <= t[-1])]
    if last.size != 1:
        raise BenchError("%d whole reference cycles at the end of the run, 1 expected" % last.size)
    edge = last[0]
    phase = spectrum.sampling_phase(t, plot["v(refclk)"], tank, vdd / 2, edge - 1e-10, edge + 1e-10, PERIOD)
    # current into the held source's positive node is charge from the pumps into vtune
    charge = spectrum.cycle_charge(t, plot["i(vhold)"], edge - CHARGE_LEAD, edge - CHARGE_LEAD + PERIOD_REF)
    window = (t > edge - PERIOD_REF / 2) & (t < edge)
    return {"phase": float(phase[0]), "charge": charge, "edge": edge, "swing": 0.25 * float(np.ptp(tank[window]))}


def bracket(points):
    """The narrowest pair of points next to each other in phase whose charges differ in sign, or None."""
    ordered = sorted(points, key=lambda point: point["phase"])
    pairs = [(left, right) for left, right in zip(ordered, ordered[1:]) if left["charge"] * right["charge"] <= 0]
    if not pairs:
        return None
    return min(pairs, key=lambda pair: pair[1]["phase"] - pair[0]["phase"])


def next_target(points, gain):
    """Phase to aim the next run at, past the zero that the points predict.

    With two or more points, the line through the two of least charge; with one, a line of the
    guessed gain; with none, zero phase. Each aim reaches a share of its step past the zero, so
    that the run lands on the far side of it from the point of least charge.
    """
    if not points:
        return 0.0
    ordered = sorted(points, key=lambda point: abs(point["charge"]))
    nearest = ordered[0]
    slope = gain
    if len(ordered) >= 2 and ordered[1]["phase"] != nearest["phase"]:
        line = (ordered[1]["charge"] - nearest["charge"]) / (ordered[1]["phase"] - nearest["phase"])
        if line * gain > 0:
            slope = line
    step = -nearest["charge"] / slope
    return nearest["phase"] + step + math.copysign(max(OVERSHOOT * abs(step), OVERSHOOT_MIN), step)


def zero_phase(corner, temp, name):
    """Phase of zero net charge, read between two measured points that bracket it within BRACKET.

    Runs are aimed until such a pair exists, and the zero is then read from the straight line
    between them. The refbuf edge and the tank's lag do not follow the aim, so a run aimed later
    by some time lands that much lower in phase.
    """
    points, aim, aim_error = [], FIRST_AIM.get(corner.name, FIRST_AIM["tt"]), float("nan")
    gain = GAIN_GUESS.get(corner.name, GAIN_GUESS["tt"])
    for attempt in range(ATTEMPTS):
        point = deck(corner, [aim], temp, "%s_%d" % (name, attempt))[0]
        if abs(point["swing"] - SWING) > SWING_TOLERANCE * SWING:
            raise BenchError("tank swing %.4f V, %.2f V wanted" % (point["swing"], SWING))
        if attempt:
            aim_error = point["phase"] - target
        points.append(point)
        near = [point for point in points if abs(point["phase"]) < LINEAR_RANGE]
        pair = bracket(near)
        if pair and pair[1]["phase"] - pair[0]["phase"] <= BRACKET:
            zero, slope = spectrum.zero_charge_phase([p["phase"] for p in near], [p["charge"] for p in near])
            return zero, slope, float(np.mean([p["swing"] for p in pair])), aim_error

        target = next_target(near, gain)
        aim = aim + point["phase"] - target
    raise BenchError("no zero of the net charge within %.0f ps after %d runs" % (BRACKET * 1e12, ATTEMPTS))


def main():
    corner = corner_from_env()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    zero, slope, swing, aim_error = zero_phase(corner, TEMP, "offset")
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "phase_error_ps": zero * 1e12,
        "gain_fc_per_ps": slope * 1e3,
        "swing_v": swing,
        "aim_error_ps": aim_error * 1e12,
        "temp_c": TEMP,
        "trim_code": TRIM,
        "vtune_v": VTUNE,
        "cpu_min": ((end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)) / 60.0,
    }
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, RawError, ValueError) as error:
        print("offset bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
