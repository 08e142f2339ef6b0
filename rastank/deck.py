"""Deck building shared by the command benches."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEHAVIOURAL = ROOT / "bench" / "behavioural"


# The tank's next stages as the IP loads it: both buffers, the first divider, the detector, the
# swing detector, the ADC sampler gates and the estimated wiring on the tank.
TANK_NEXT_STAGES = """xadc vcop vcon clkp clkn icml1 vdd 0 cml2cmos
xdbuf vcop vcon dclk dclkb icml2 vdd 0 cml2cmos
xdiv2 dclk clk2g clk2gb vdd 0 tspc2
xsspd vcop vcon refclk refclkb clk2g ss_en t0 t1 t2 t3 vtune vdd 0 sspd
xamp vcop vcon lclk s0 s1 s2 s3 amp_hi vdd 0 ampdet
xadcp 0 clkp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15
xadcn 0 clkn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15
cw_clkp clkp 0 40f
cw_clkn clkn 0 40f
cw_vcop vcop 0 20f
cw_vcon vcon 0 20f"""


class BenchError(Exception):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    run_dir: Path


def corner_from_env():
    """The corner that signoff hands a command bench."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: %s unset" % ", ".join(missing))
    corner = Corner(
        name=os.environ["SIGNOFF_CORNER"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        run_dir=Path(os.environ["SIGNOFF_DIR"]),
    )
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise BenchError("missing %s" % path)
    return corner


def swap_cells(text, mapping):
    """Instance lines of `text` whose cell is a key of `mapping` get the mapped cell."""
    out = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            cell_index = max(i for i, field in enumerate(fields) if "=" not in field)
            if fields[cell_index] in mapping:
                fields[cell_index] = mapping[fields[cell_index]]
                line = " ".join(fields)
        out.append(line)
    return "\n".join(out) + "\n"


def subckt_body(netlist_text, name):
    """Lines of subcircuit `name`, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    lines = joined.splitlines()
    body, inside = [], False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        key = fields[0].lower()
        if key == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside = True
            body.append(line)
            continue
        if inside:
            body.append(line)
            if key == ".ends":
                return body
    raise BenchError("subcircuit %s not found" % name)


DEVICE_TERMINALS = {
    "sky130_fd_pr__nfet_01v8": 4, "sky130_fd_pr__pfet_01v8": 4,
    "sky130_fd_pr__nfet_01v8_lvt": 4, "sky130_fd_pr__pfet_01v8_lvt": 4,
    "sky130_fd_pr__pfet_01v8_hvt": 4, "sky130_fd_pr__cap_var_lvt": 3,
    "sky130_fd_pr__cap_var_hvt": 3, "sky130_fd_pr__res_high_po": 3,
    "sky130_fd_pr__cap_mim_m3_1": 2,
}


def device_terminals(netlist_text, name):
    """(instance, [nets]) of every kit device inside subcircuit `name`."""
    devices = []
    for line in subckt_body(netlist_text, name)[1:-1]:
        fields = line.split("$")[0].split(";")[0].split()
        if not fields or fields[0][0] not in "xX":
            continue
        cell = max((f for f in fields if "=" not in f), key=lambda f: fields.index(f))
        count = DEVICE_TERMINALS.get(cell.lower())
        if count:
            devices.append((fields[0], fields[1:1 + count]))
    if not devices:
        raise BenchError("no kit devices found in %s" % name)
    return devices


def subckt_ports(netlist_text, name):
    head = subckt_body(netlist_text, name)[0].split()
    return [field for field in head[2:] if "=" not in field]


def code_sources(codes, vdd, resistance=1000):
    """DC control levels, each through a source resistance."""
    lines = []
    for net, level in codes.items():
        volts = vdd if level else 0.0
        lines.append("v_%s %s_src 0 %g" % (net, net, volts))
        lines.append("r_%s %s_src %s %g" % (net, net, net, resistance))
    return "\n".join(lines)


def bits(prefix, value, width):
    return {"%s%d" % (prefix, i): (value >> i) & 1 for i in range(width)}
