"""Write cells/isemo_tmctl.spice from the stock OpenROAD flow's routed netlist of the test-mode logic.

The whole-cell benches simulate the test-mode control as this SPICE subcircuit; the flow hardens
rtl/isemo_tmctl.sv. So that the two are the same logic, the subcircuit is generated from the
flow's own netlist after routing (results/sky130hd/isemo_tmctl/base/6_final.v, the cells that the
routed layout holds, buffers included), each kit cell connected by the port order of its .subckt
in the kit's sky130_fd_sc_hd SPICE file, with the kit cells' VGND and VNB on VSS and VPWR and VPB
on VDD. The TM pin's analog pull-down, which the logic flow does not know, is added here.

    python3 flow/netlist.py FINAL_V KIT_SPICE > build/tmctl/isemo_tmctl.spice   (make tmctl)

Anything in the Verilog that this script does not read (an assign, a bus, an escaped name, a
cell that the kit file lacks, a port of the cell that the netlist leaves out, a port of the
logic that no cell connects) fails it.
"""

import re
import sys
from pathlib import Path

# The analog cell's pins, in the order that cells/isemo.spice instantiates them; the logic's ports
# are the same names in lower case, and VDD, VSS are the kit cells' supplies.
PINS = ["VDD", "VSS", "TM", "RST_N", "TEST", "TEST_B", "NORM", "NORM_B"]
SUPPLY = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}

HEADER = """\
* ==================================================================================================
* isemo_tmctl.spice: test-mode control of ISEMO: the flow's routed netlist and the TM pull-down
* ==================================================================================================
* GENERATED FILE, do not edit. Written by flow/netlist.py from the stock OpenROAD flow's routed
* netlist of rtl/isemo_tmctl.sv (sky130hd, results/sky130hd/isemo_tmctl/base/6_final.v):
* `make tmctl` runs the flow and writes build/tmctl/isemo_tmctl.spice, `make tmctl-update` copies
* it here, and the sign-off's rebuilt check holds this file equal to the one just built.
* TEST = TM & RST_N (RST_N low forces normal mode whatever TM does); TEST_B = NORM = !TEST,
* NORM_B = TEST. NORM and NORM_B drive the four series switches (SA, SB, SOP, SON), TEST and TEST_B
* the six test-mode switches.
.subckt isemo_tmctl VDD VSS TM RST_N TEST TEST_B NORM NORM_B
* TM pull-down (added by flow/netlist.py; the logic flow has no analog device): a long, narrow
* nfet_01v8, W/L = 0.42/8, that holds an open TM pin low. It draws 7.0 uA at TM = VDD at tt,
* 4.4-7.6 uA over the four corners, nothing in normal mode (the device alone, .op, schematic).
xmpd TM VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The flow's cells, with its instance names.
"""


class NetlistError(Exception):
    pass


def kit_ports(text):
    """{cell: [port, ...]} from the .subckt lines of a kit SPICE file (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for found in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$", text):
        ports[found[1]] = [p for p in found[2].split() if "=" not in p]
    if not ports:
        raise NetlistError("the kit file holds no .subckt")
    return ports


def read_verilog(text, module="isemo_tmctl"):
    """Ports and instances of one flat gate-level module: ({port: direction}, [(cell, name, {pin: net})])."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    found = re.search(rf"\bmodule\s+{module}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if not found:
        raise NetlistError(f"no module {module} in the netlist")
    header = [p.strip() for p in found[1].split(",") if p.strip()]
    directions, instances = {}, []
    for statement in (s.strip() for s in found[2].split(";")):
        if not statement:
            continue
        if "\\" in statement or "[" in statement:
            raise NetlistError(f"escaped name or bus, not read: {statement[:60]!r}")
        words = statement.split()
        if words[0] in ("input", "output") and len(words) == 2:
            directions[words[1]] = words[0]
        elif words[0] == "wire" and len(words) == 2:
            pass
        else:
            cell = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", statement, flags=re.S)
            if not cell or words[0] in ("assign", "inout", "wire", "input", "output", "supply0", "supply1"):
                raise NetlistError(f"statement not read: {statement[:60]!r}")
            pins = {}
            for pin in cell[3].split(","):
                connection = re.fullmatch(r"\s*\.(\w+)\s*\(\s*(\w*)\s*\)\s*", pin)
                if not connection:
                    raise NetlistError(f"connection not read in {cell[2]}: {pin.strip()!r}")
                pins[connection[1]] = connection[2]
            instances.append((cell[1], cell[2], pins))
    if sorted(directions) != sorted(header):
        raise NetlistError(f"the port list {header} and the declarations {sorted(directions)} differ")
    return directions, instances


def to_spice(verilog_text, kit_text):
    directions, instances = read_verilog(verilog_text)
    expected = sorted(p.lower() for p in PINS if p not in ("VDD", "VSS"))
    if sorted(directions) != expected:
        raise NetlistError(f"the logic's ports {sorted(directions)} are not the cell's {expected}")
    if not instances:
        raise NetlistError("the netlist has no cell")
    used = {net for _, _, pins in instances for net in pins.values()}
    unwired = sorted(p for p in directions if p not in used)
    if unwired:
        raise NetlistError(f"ports that no cell connects: {unwired}")
    ports = kit_ports(kit_text)

    def net(name):
        return name.upper() if name in directions else f"n_{name}"

    lines = [HEADER.rstrip("\n")]
    for cell, name, pins in instances:
        if cell not in ports:
            raise NetlistError(f"{cell} is not in the kit's SPICE file")
        nodes = []
        for port in ports[cell]:
            if port in SUPPLY:
                nodes.append(SUPPLY[port])
            elif port in pins and pins[port]:
                nodes.append(net(pins[port]))
            else:
                raise NetlistError(f"{name} ({cell}) leaves its port {port} open")
        extra = set(pins) - set(ports[cell])
        if extra:
            raise NetlistError(f"{name} ({cell}) names pins the kit cell lacks: {sorted(extra)}")
        lines.append(f"x{name} {' '.join(nodes)} {cell}")
    lines.append(".ends isemo_tmctl")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        sys.stdout.write(to_spice(Path(argv[1]).read_text(), Path(argv[2]).read_text()))
    except (OSError, NetlistError) as error:
        print(f"flow/netlist.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
