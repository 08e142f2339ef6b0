#!/usr/bin/env python3
"""ADC and divider clocks taken from the tank during the band search, at one corner."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rastank import measure
from rastank.deck import ROOT, BenchError, bits, code_sources, corner_from_env
from rastank.raw import RawError, read_raw
from rastank.spice import SpiceError, run_ngspice

BAND = 3                   # reset codes, where the band search counts first
TAIL = 4
TRIM = 8
AMP_SEL = 8
RATIO = 32                 # tank cycles in one helper divider period
F_REF = 125e6
KICK = 1e-3                # tank start, each side
STEP = 5e-12               # fifty steps an oscillator cycle
STOP = 48e-9
WARM_TEMP = 27.0
TEMP_STEP = 25.0
WINDOW = (24e-9, STOP)     # three helper divider periods once the swing has settled
SAVED = ("v(xchip.vcop)", "v(xchip.vcon)", "v(clkp)", "v(clkn)", "v(xchip.dclk)", "v(xchip.pdiv)")
TOP_PORTS = ("refin clkp clkn fdiv lclk fired slip amp_hi en ss_en help_en preset "
             "b0 b1 b2 a0 a1 a2 t0 t1 t2 t3 s0 s1 s2 s3 vdd 0")


# REDUCTIONS

def edge_frequency(t, v, level, start, stop):
    """Mean frequency of the rising crossings of `level` inside [start, stop], or 0 for fewer than two."""
    t, v = measure._series(t, v)
    slack = 1e-6 * (t[-1] - t[0])
    if not (t[0] - slack <= start < stop <= t[-1] + slack):
        raise ValueError("window %.4g to %.4g s is not inside the record" % (start, stop))
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        return 0.0
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def ratio_error_pct(f_tank, f_out, ratio):
    """How far `ratio` times an output frequency lies from the tank's, in % of the tank's."""
    if not (np.isfinite(f_tank) and f_tank > 0):
        raise ValueError("the tank frequency must be positive and finite")
    if not (np.isfinite(f_out) and f_out >= 0):
        raise ValueError("an output frequency must be finite and not negative")
    if not ratio > 0:
        raise ValueError("the ratio must be positive")
    return 100.0 * abs(ratio * f_out / f_tank - 1.0)


# DECK

def op_temperatures(target):
    """Temperatures of the operating points that lead from WARM_TEMP to `target`, in equal steps
    of at most TEMP_STEP, `target` last."""
    if not np.isfinite(target):
        raise ValueError("the temperature must be finite")
    span = target - WARM_TEMP
    count = int(np.ceil(abs(span) / TEMP_STEP - 1e-9))
    return [WARM_TEMP + span * step / count for step in range(count)] + [target]


def nodeset_lines(plot, card=".nodeset"):
    """A .nodeset (or .ic) line for every node voltage of an operating point, device-internal nodes
    left out."""
    lines = []
    for name in plot.names:
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            value = float(plot[name][0])
            if not np.isfinite(value):
                raise ValueError("%s is %g in the operating point" % (name, value))
            lines.append("%s %s=%.9g" % (card, name, value))
    if not lines:
        raise BenchError("the operating point holds no node voltage")
    return lines


def write_deck(corner, op_temp=None, start_file=None, from_state=False, klu=False):
    """The run deck, or with `op_temp` the same circuit's operating point at that temperature.
    `start_file` names a file of .nodeset lines, or with `from_state` of .ic lines that the
    transient starts from without an operating point of its own."""
    # Preset holds vtune on the helper pump's divider, as through the whole band search.
    codes = {"en": 1, "preset": 1, "help_en": 0, "ss_en": 0}
    codes.update(bits("b", BAND, 3))
    codes.update(bits("a", TAIL, 3))
    codes.update(bits("t", TRIM, 4))
    codes.update(bits("s", AMP_SEL, 4))
    fields = {"corner": corner.name, "temp": corner.temp, "vdd": corner.vdd,
              "header": corner.header, "netlist": corner.netlist, "fref": F_REF,
              "controls": code_sources(codes, corner.vdd), "ports": TOP_PORTS,
              "klu": " klu" if klu else ""}
    deck = """Rastank clocks from the tank, corner %(corner)s, %(temp)g C, %(vdd)g V
.include %(header)s
.include %(netlist)s
.include clock_top.spice

* SUPPLY
vdd vdd 0 %(vdd)g

* REFERENCE, 0.8 V PP THROUGH 50 OHM AND PAD
vref ref_src 0 sin(0.9 0.4 %(fref)g)
rref ref_src refin 50
cpad refin 0 2p

* CONTROLS
%(controls)s

* IP
xchip %(ports)s rastank

* ADC SAMPLER LOAD
xadcp 0 clkp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xadcn 0 clkn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cw_clkp clkp 0 40f
cw_clkn clkn 0 40f

%(start)s
.options method=trap%(klu)s
.control
set num_threads=1
%(run)s
.endc
.end
"""
    start = [".include %s" % start_file] if start_file else []
    if op_temp is not None:
        fields["start"] = "\n".join(["* OPERATING POINT", ".temp %g" % op_temp] + start)
        fields["run"] = "op\nwrite clock_op.raw"
        name = "clock_op.sp"
    else:
        fields["start"] = "\n".join(["* TANK START", ".ic v(xchip.vcop)=%g v(xchip.vcon)=%g" % (
            corner.vdd + KICK, corner.vdd - KICK)] + start)
        fields["run"] = "save %s\ntran 1p %g 0 %g%s\nwrite clock.raw %s" % (
            " ".join(SAVED), STOP, STEP, " uic" if from_state else "", " ".join(SAVED))
        name = "clock.sp"
    deck = deck % fields
    path = corner.run_dir / name
    path.write_text(deck)
    return path


# ANALYSIS

def clock_figures(plot, vdd):
    t = plot["time"]
    if t[-1] < STOP * (1 - 1e-6):
        raise BenchError("the run stopped at %.4g s of %.4g s" % (t[-1], STOP))
    start, stop = WINDOW
    tank = plot["v(xchip.vcop)"] - plot["v(xchip.vcon)"]
    f_tank = edge_frequency(t, tank, 0.0, start, stop)
    if f_tank == 0.0:
        raise BenchError("the tank does not oscillate in the window")
    inside = (t >= start) & (t <= stop)
    figures = {"tank_ghz": f_tank / 1e9,
               "tank_swing_v": 0.25 * (np.ptp(plot["v(xchip.vcop)"][inside]) + np.ptp(plot["v(xchip.vcon)"][inside]))}
    errors = {}
    for name, vector, ratio in (("clkp", "v(clkp)", 1), ("clkn", "v(clkn)", 1),
                                ("dclk", "v(xchip.dclk)", 1), ("pdiv", "v(xchip.pdiv)", RATIO)):
        frequency = edge_frequency(t, plot[vector], vdd / 2, start, stop)
        figures["%s_ghz" % name] = frequency / 1e9
        errors[name] = ratio_error_pct(f_tank, frequency, ratio)
        figures["%s_error_pct" % name] = errors[name]
    figures["error_pct"] = max(errors["clkp"], errors["pdiv"])
    return figures


def operating_point(corner, temp, start_file):
    """ngspice's log of the operating point at `temp`, SPARSE first and KLU where that fails, or None."""
    for klu in (False, True):
        try:
            return run_ngspice(write_deck(corner, op_temp=temp, start_file=start_file, klu=klu),
                               corner.run_dir, timeout_s=600)
        except SpiceError:
            continue
    return None


def main():
    corner = corner_from_env()
    top = (ROOT / "spice" / "rastank.spice").read_text()
    if ".subckt rastank " not in top:
        raise BenchError("the IP netlist has no rastank subcircuit")
    (corner.run_dir / "clock_top.spice").write_text(top)

    # The whole IP's operating point does not always converge from scratch, at -40 C nor at ff and
    # 27 C (the varactor model's cosh overflows in the Newton steps). Each operating point
    # therefore starts from .nodeset hints of the one before, from 27 C in steps of at most
    # TEMP_STEP, and KLU is tried where SPARSE fails. Where one still fails, or the run's own
    # operating point does, the run starts from the last that converged (.ic on every node, uic),
    # and op_start_c and from_state say so.
    start_file, op_start = None, None
    for index, temp in enumerate(op_temperatures(corner.temp)):
        log = operating_point(corner, temp, start_file)
        if log is None:
            if op_start is None:
                raise BenchError("no operating point at %g C" % temp)
            break
        (corner.run_dir / ("clock_op%d.log" % index)).write_text(log)
        plot = read_raw(corner.run_dir / "clock_op.raw")[0]
        start_file, op_start = "clock_nodeset%d.inc" % index, temp
        (corner.run_dir / start_file).write_text("\n".join(nodeset_lines(plot)) + "\n")
        (corner.run_dir / ("clock_ic%d.inc" % index)).write_text(
            "\n".join(line for line in nodeset_lines(plot, ".ic")
                      if not line.startswith((".ic v(xchip.vcop)=", ".ic v(xchip.vcon)="))) + "\n")

    from_state = op_start != corner.temp
    if not from_state:
        try:
            log = run_ngspice(write_deck(corner, start_file=start_file), corner.run_dir, timeout_s=3600)
        except SpiceError:
            from_state = True
    if from_state:
        log = run_ngspice(write_deck(corner, start_file=start_file.replace("nodeset", "ic"), from_state=True),
                          corner.run_dir, timeout_s=3600)
    (corner.run_dir / "clock.log").write_text(log)
    figures = clock_figures(read_raw(corner.run_dir / "clock.raw")[0], corner.vdd)
    figures["op_start_c"] = op_start
    figures["from_state"] = int(from_state)
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    return figures


if __name__ == "__main__":
    try:
        printed = main()
    except (BenchError, SpiceError, RawError, ValueError, KeyError) as error:
        print("clock bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
    print("\n".join("%s = %.6g" % item for item in printed.items()))
