#!/usr/bin/env python3
"""Offset of the detector and pump referred to the hold nodes, from each device's kit sigma of Vt."""

import math
import re
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH.parent))

from rastank.deck import BenchError, corner_from_env, subckt_body
from rastank.spice import SpiceError, figures, run_ngspice

# DEVICES
# Every device of the signal path at trim code 8: 26 diode units and 24 output units a side in the
# first mirror. The bias and the tail move both halves alike.
def mirror_units(side):
    names = ["xm1%s_d%d" % (side, k) for k in range(1, 20)]
    names += ["xm1%s_d2_%d" % (side, k) for k in range(1, 8)]
    names += ["xm1%s_o%d" % (side, k) for k in range(1, 14)]
    names += ["xm1%s_t3_%d" % (side, k) for k in range(1, 12)]
    return tuple(names)


SIGNAL_PATH = (("xmpp", "xmpn") + mirror_units("p") + mirror_units("n")
               + ("xmcas_pin", "xmcas_nin", "xmcas_p", "xmcas_n", "xm3_in", "xm3_inc", "xm3_out", "xm3_outc"))
CUT = ("xmsp", "xmsn", "xmscp", "xmscn", "xmon_n", "xmon_p", "xmoff_n", "xmoff_p")
CODE = {"t0": 0, "t1": 0, "t2": 0, "t3": 1}

# KIT MISMATCH
# Vt sigma coefficients (V um) of models_global.spice in the kit's continuous models. The delvto
# of nfet_01v8 scales its mismatch term by a geometry factor (first bin); the others add it unscaled.
VT_COEFFICIENT = {
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
    "sky130_fd_pr__pfet_01v8_lvt": 1.089e-2,
}

VTUNE = 0.9
STEP = 1e-3                # gate step for each device and half the differential step at the holds
TIMEOUT_S = 300


def geometry_factor(cell, w, l):
    if cell == "sky130_fd_pr__nfet_01v8":
        return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return 1.0


def sigma_vt(cell, w, l):
    """Kit sigma of Vt in V for one device of total width w and length l (um)."""
    if cell not in VT_COEFFICIENT:
        raise BenchError("no mismatch coefficient for %s" % cell)
    if w <= 0 or l <= 0:
        raise BenchError("bad geometry w=%g l=%g" % (w, l))
    return VT_COEFFICIENT[cell] * geometry_factor(cell, w, l) / math.sqrt(w * l)


def referred(delta_current, transconductance):
    """Hold-node offset, V per V of gate step, that cancels one device's current step."""
    if not transconductance or not math.isfinite(transconductance):
        raise BenchError("pump transconductance not measured")
    return -delta_current / transconductance


def total_sigma(rows):
    """Root sum of squares of each row's referred sigma (V)."""
    if not rows:
        raise BenchError("no devices in the table")
    return math.sqrt(sum(row["sigma_v"] ** 2 for row in rows))


def parse_device(line):
    fields = line.split("$")[0].split()
    cell = [f for f in fields if "=" not in f][-1]
    params = dict(f.split("=", 1) for f in fields if "=" in f)
    return fields, cell, float(params["w"]), float(params["l"])


def probe_netlist(netlist_text):
    """The pump alone: hold nodes and output as ports, a zero source in every listed gate."""
    body = subckt_body(netlist_text, "sspd")
    head = body[0].split()
    lines = [" ".join(head[:2] + ["holdp", "holdn", "out"] + head[2:]).replace(" sspd ", " sspd_probe ", 1)]
    found = {}
    for line in body[1:-1]:
        fields = line.split()
        if not fields:
            continue
        name = fields[0]
        if name in CUT:
            continue
        if name in SIGNAL_PATH:
            fields, cell, w, l = parse_device(line)
            gate = fields[2]
            fields[2] = "g_" + name
            lines.append(" ".join(fields))
            lines.append("v_%s g_%s %s 0" % (name, name, gate))
            found[name] = (cell, w, l)
            continue
        lines.append(line)
    lines.append(".ends sspd_probe")
    missing = [name for name in SIGNAL_PATH if name not in found]
    if missing:
        raise BenchError("devices not in sspd: %s" % ", ".join(missing))
    return "\n".join(lines) + "\n", found


def hold_deck_text(corner):
    """Two reference cycles of the whole detector, tank at 0.32 V peak on its zero, code 8."""
    vdd = corner.vdd
    lines = ["Detector hold level at %s" % corner.name,
             ".include %s" % corner.header, ".include %s" % corner.netlist,
             ".options method=trap",
             "vdd vdd 0 %g" % vdd, "vtune vtune 0 %g" % VTUNE,
             "vtank_p tank_p 0 sin(%g 0.32 4e9 0 0 151.2)" % vdd,
             "vtank_n tank_n 0 sin(%g 0.32 4e9 0 0 331.2)" % vdd,
             "rtank_p tank_p vcop 50", "rtank_n tank_n vcon 50",
             "vref ref 0 pulse(0 %g 1n 40p 40p 3.96n 8n)" % vdd,
             "vrefb refb 0 pulse(%g 0 1n 40p 40p 3.96n 8n)" % vdd,
             "rref ref refclk 100", "rrefb refb refclkb 100",
             "vclk2g clk 0 pulse(0 %g 0.25n 40p 40p 0.21n 0.5n)" % vdd, "rclk2g clk clk2g 100",
             "ven ss_en 0 %g" % vdd]
    for net, bit in CODE.items():
        lines.append("v%s %s 0 %g" % (net, net, vdd * bit))
    lines += ["xsspd vcop vcon refclk refclkb clk2g ss_en t0 t1 t2 t3 vtune vdd 0 sspd",
              ".ic v(xsspd.holdp_dummy)=0.4 v(xsspd.holdn_dummy)=0.4",
              ".control", "set num_threads=1",
              "save v(xsspd.holdp) v(xsspd.holdn)",
              "tran 5p 9.6n 0 5p",
              "let level = 1e30",
              "let sum = v(xsspd.holdp) + v(xsspd.holdn)",
              "meas tran level avg sum from=9.1n to=9.5n",
              "let level = level/2",
              "echo \"hold_level = $&level\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_level(values, vdd):
    """Held common mode (V) that the second reference cycle read, which must lie within the supply."""
    level = values.get("hold_level")
    if level is None or not 0 < level < vdd:
        raise BenchError("hold level not measured (%r)" % level)
    return level


def deck_text(corner, devices, level):
    vdd = corner.vdd
    lines = ["Detector and pump offset sensitivity at %s" % corner.name,
             ".include %s" % corner.header, ".include sspd_probe.spice",
             "vdd vdd 0 %g" % vdd, "vout out 0 %g" % VTUNE, "vtune vtune 0 %g" % VTUNE,
             "vhp holdp 0 %g" % level, "vhn holdn 0 %g" % level,
             "vref refclk 0 0", "vrefb refclkb 0 %g" % vdd, "vclk clk2g 0 0",
             "ven ss_en 0 %g" % vdd]
    for net, bit in CODE.items():
        lines.append("v%s %s 0 %g" % (net, net, vdd * bit))
    lines += ["xprobe holdp holdn out vdd vdd refclk refclkb clk2g ss_en t0 t1 t2 t3 vtune vdd 0 sspd_probe",
              ".control", "set num_threads=1",
              "alter vhp dc = %g" % (level + STEP / 2), "alter vhn dc = %g" % (level - STEP / 2),
              "op", "let plus = i(vout)", "set plus = $&plus",
              "alter vhp dc = %g" % (level - STEP / 2), "alter vhn dc = %g" % (level + STEP / 2),
              "op", "let gm = ($plus - i(vout))/%g" % (2 * STEP), "echo \"gm_s = $&gm\"",
              "alter vhp dc = %g" % level, "alter vhn dc = %g" % level,
              "op", "let base = i(vout)", "set base = $&base", "echo \"base_a = $&base\""]
    for name in devices:
        lines += ["alter v.xprobe.v_%s dc = %g" % (name, STEP), "op",
                  "let delta = (i(vout) - $base)/%g" % STEP,
                  "echo \"delta_%s = $&delta\"" % name,
                  "alter v.xprobe.v_%s dc = 0" % name]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def table(found, values):
    gm = values.get("gm_s")
    rows = []
    for name, (cell, w, l) in found.items():
        key = "delta_" + name
        if key not in values:
            raise BenchError("no current step for %s" % name)
        gain = referred(values[key], gm)
        sigma = sigma_vt(cell, w, l)
        rows.append({"name": name, "cell": cell, "w": w, "l": l, "sigma_vt_v": sigma,
                     "referred": gain, "sigma_v": abs(gain) * sigma})
    return rows


def main():
    corner = corner_from_env()
    run_dir = Path(corner.run_dir)
    probe, found = probe_netlist(Path(corner.netlist).read_text())
    (run_dir / "sspd_probe.spice").write_text(probe)

    # HOLD LEVEL
    # The table is taken at the held common mode of this corner and temperature.
    deck = run_dir / "sspd_hold_level.sp"
    deck.write_text(hold_deck_text(corner))
    try:
        level = hold_level(figures(run_ngspice(deck, run_dir, TIMEOUT_S)), corner.vdd)
    except SpiceError as error:
        print("hold level run failed: %s" % error, file=sys.stderr)
        return 1

    # SENSITIVITIES
    deck = run_dir / "sspd_mismatch.sp"
    deck.write_text(deck_text(corner, found, level))
    try:
        text = run_ngspice(deck, run_dir, TIMEOUT_S)
    except SpiceError as error:
        print("ngspice failed: %s" % error, file=sys.stderr)
        return 1
    try:
        values = figures(text)
    except SpiceError as error:
        print("unparsed output: %s" % error, file=sys.stderr)
        return 1
    rows = table(found, values)
    total = total_sigma(rows)
    print("hold_level_v = %.4g" % level)
    print("pump_gm_us = %.4g" % (values["gm_s"] * 1e6))
    for row in sorted(rows, key=lambda row: -row["sigma_v"]):
        print("sigma_vt_mv_%s = %.4g" % (row["name"], row["sigma_vt_v"] * 1e3))
        print("referred_%s = %.4g" % (row["name"], row["referred"]))
        print("offset_sigma_mv_%s = %.4g" % (row["name"], row["sigma_v"] * 1e3))
    print("offset_sigma_mv = %.4g" % (total * 1e3))
    print("offset_3sigma_mv = %.4g" % (3 * total * 1e3))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print("sspd_mismatch: %s" % error, file=sys.stderr)
        sys.exit(1)
