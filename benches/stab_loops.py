"""Phase margin of each IAFCM loop: the stab bench's post step (benches/stab_loops.sp).

The probe copies are made from the netlist that the stab run itself simulates: the mirror
subcircuits of the run's cells.spice (the extracted netlists in an extracted run, the schematics
in a --schematic one) and the top level isemo of its run.sp. Writes, into the stab run's folder
($SIGNOFF_DIR): loops_header.spice, the corner's header that signoff gave the stab run (its run.sp
up to the cells, and its parameters); loops_cells.spice, the probe copies of the mirrors with
their loops broken and a copy of the top level that uses them for NMOS_A and PMOS_A;
stab_loops.sp, the deck. Runs ngspice on it and prints, for each loop in each state (STATES:
normal mode, and test mode at ITA = ITB = 2, 20 and 50 uA), pm_<loop>_<state>_deg,
fc_<loop>_<state>_mhz and loop_pm_deg (the figure of the loop_pm row). Any missing file, ngspice
error or unreadable result exits non-zero.

A loop is broken between a net and every transistor gate on that net: the net keeps its drivers
(the return side, port r_L), the gates move to a new net (the forward side, port f_L), and the
deck joins the two through a 0 V source, so the DC point is the cell's own.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from isemo import measure  # noqa: E402

# (loop, instance in the top level, net broken inside that mirror)
LOOPS = [("n_d1g1", "xmn_a", "d1"), ("n_k", "xmn_a", "x"), ("p_d1g1", "xmp_a", "in"), ("p_k", "xmp_a", "x")]
# OUT2's own cascode loop of an NMOS mirror whose X2 drives a shifter (a transistor gate on x2)
LOOP_K2 = ("n_k2", "xmn_a", "x2")
# (state, tester current ITA = ITB in A; 0 is normal mode), in the deck's order
STATES = [("nm", 0.0), ("tm2u", 2e-6), ("tm20u", 20e-6), ("tm50u", 50e-6)]
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|is not a valid .* line|"
                   r"^Undefined parameter|Unable to open input file|Too (few|many) parameters for subcircuit")


class ProbeError(Exception):
    pass


def subckt(text, name):
    """(ports, body lines) of .subckt NAME ... .ends in a SPICE text, continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
            for stop in range(start + 1, len(lines)):
                if lines[stop].split()[:1] and lines[stop].split()[0].lower() == ".ends":
                    return ports, lines[start + 1:stop]
            raise ProbeError(f"{name}: no .ends")
    raise ProbeError(f"no .subckt {name}")


def broken_mirror(text, cell, nets):
    """A copy of the mirror CELL, named CELL_lp, with each net of NETS broken at the gates on it.

    Returns (text, ports added, {net: (return port, forward port)}). A net that is already a port
    is its own return side; its forward side is the new port NET_lpf.
    """
    ports, body = subckt(text, cell)
    lowered = [port.lower() for port in ports]
    added, sides, moved = [], {}, {net: 0 for net in nets}
    for net in nets:
        if net.lower() not in lowered:
            added.append(net)
        added.append(f"{net}_lpf")
        sides[net] = (net, f"{net}_lpf")
    out = []
    for line in body:
        words = line.split()
        if words and words[0][0].lower() == "x" and len(words) > 5 and re.match(r"sky130_fd_pr__[np]fet", words[5]):
            for net in nets:
                if words[2].lower() == net.lower():
                    words[2] = f"{net}_lpf"
                    moved[net] += 1
            line = " ".join(words)
        out.append(line)
    if empty := [net for net, count in moved.items() if not count]:
        raise ProbeError(f"{cell}: no transistor gate on {', '.join(empty)}")
    head = f".subckt {cell}_lp {' '.join(ports + added)}"
    return "\n".join([head, *out, f".ends {cell}_lp"]), added, sides


def gates_on(text, cell, net):
    """How many transistor gates of .subckt CELL sit on NET."""
    _, body = subckt(text, cell)
    return sum(1 for line in body if (words := line.split()) and words[0][0].lower() == "x" and len(words) > 5
               and re.match(r"sky130_fd_pr__[np]fet", words[5]) and words[2].lower() == net.lower())


def run_netlist(folder):
    """(run.sp, cells.spice) of the stab run: the deck and the leaf cells that signoff gave it."""
    texts = []
    for name in ("run.sp", "cells.spice"):
        path = Path(folder) / name
        if not path.is_file():
            raise ProbeError(f"{path}: no such file (the stab run's {'deck' if name == 'run.sp' else 'cells'})")
        texts.append(path.read_text())
    return tuple(texts)


def loops_of(cells):
    """LOOPS, plus the NMOS K2 loop where the run's NMOS mirror has it."""
    return LOOPS + [LOOP_K2] if gates_on(cells, "isemo_mirn", "x2") else list(LOOPS)


def probe_cells(run, cells, loops):
    """loops_cells.spice: isemo_mirn_lp, isemo_mirp_lp and isemo_lp, the top level that uses them.

    run: the stab run's run.sp, which holds the top level isemo; cells: its cells.spice, which
    holds the mirrors as the run simulates them (extracted or schematic).
    """
    top_ports, top_body = subckt(run, "isemo")
    instances = {}
    for line in top_body:
        words = line.split()
        if words and words[0].lower() in {instance for _, instance, _ in loops}:
            instances[words[0].lower()] = words
    texts, replaced, reach = [], {}, {}
    for instance, words in instances.items():
        cell = words[-1]
        nets = [net for _, inst, net in loops if inst == instance]
        text, added, sides = broken_mirror(cells, cell, nets)
        texts.append(text)
        cell_ports, _ = subckt(cells, cell)
        outside = dict(zip([port.lower() for port in cell_ports], words[1:-1]))
        nodes = {port: f"{instance}_{port}" for port in added}
        replaced[instance] = " ".join(words[:-1] + list(nodes.values()) + [f"{cell}_lp"])
        for net, (ret, fwd) in sides.items():
            reach[instance, net] = (outside.get(ret.lower(), nodes.get(ret)), nodes[fwd])
    new_ports = [node for _, instance, net in loops for node in reach.get((instance, net), (None, None))]
    body = [replaced.get(line.split()[0].lower(), line) if line.split() else line for line in top_body]
    texts.append("\n".join([f".subckt isemo_lp {' '.join(top_ports + new_ports)}", *body, ".ends isemo_lp"]))
    if len(new_ports) != 2 * len(loops) or None in new_ports:
        raise ProbeError(f"the probe ports came out as {new_ports}")
    return "* probe copies of the run's mirrors and top level (benches/stab_loops.py)\n" + "\n\n".join(texts) + "\n"


def probe_deck(template, loops):
    """The deck benches/stab_loops.sp with its loop list, probe ports and probe sources filled in."""
    names = [loop for loop, _, _ in loops]
    ports = "\n".join(f"+ r_{loop} f_{loop}" for loop in names)
    probes = "\n".join(f"vlp_{loop} f_{loop} r_{loop} dc 0 ac 0\nilp_{loop} 0 r_{loop} dc 0 ac 0" for loop in names)
    marks = {"@LOOP_PORTS@": ports, "@LOOP_PROBES@": probes, "@LOOPS@": " ".join(names),
             "@STATES@": " ".join(state for state, _ in STATES),
             "@CURRENTS@": " ".join(f"{current:g}" for _, current in STATES),
             "@STATE_INDICES@": " ".join(str(k) for k in range(1, len(STATES) + 1))}
    for mark, value in marks.items():
        if mark not in template:
            raise ProbeError(f"benches/stab_loops.sp has no {mark}")
        template = template.replace(mark, value)
    return template


def corner_header(folder):
    """The stab run's own header: its run.sp up to '.include cells.spice', and its .param lines."""
    run = folder / "run.sp"
    if not run.is_file():
        raise ProbeError(f"{run}: no such file (the stab deck's run)")
    lines = run.read_text().splitlines()
    cut = [k for k, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if not cut:
        raise ProbeError(f"{run}: no '.include cells.spice' line")
    tail = [line for line in lines[cut[0]:] if line.lower().startswith(".param") and "signoff_spare" not in line]
    return "\n".join(lines[1:cut[0]] + tail) + "\n"


def offsets(log):
    """The probe copies' G1 offsets (name, mV) that the deck printed, two a state, each under 5 mV."""
    try:
        found = [(name, float(value)) for name, value in re.findall(r"(?m)^(lp_dg1_[np]_mv) = (\S+)", log)]
    except ValueError as error:
        raise ProbeError(f"the probe copies' G1 offsets: {error}") from None
    if len(found) != 2 * len(STATES) or any(not abs(value) < 5 for _, value in found):
        raise ProbeError(f"the probe copies' G1 against the cell's own: {found or 'not printed'} (limit 5 mV, each state)")
    return found


def margins(folder, loops):
    """[(loop, state, phase margin in deg, crossing in Hz)] from the deck's loop_*.dat files."""
    found = []
    for state, _ in STATES:
        for loop, _, _ in loops:
            data_v = measure.read_wrdata(Path(folder) / f"loop_{loop}_{state}_v.dat")
            data_i = measure.read_wrdata(Path(folder) / f"loop_{loop}_{state}_i.dat")
            f, t = measure.probe_return_ratio(data_v, data_i)
            found.append((loop, state, *measure.phase_margin(f, t)))
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise ProbeError("SIGNOFF_DIR names no folder: run as the stab bench's post step")
    folder = Path(folder)
    run, cells = run_netlist(folder)
    loops = loops_of(cells)
    (folder / "loops_header.spice").write_text(corner_header(folder))
    (folder / "loops_cells.spice").write_text(probe_cells(run, cells, loops))
    deck = probe_deck((ROOT / "benches/stab_loops.sp").read_text(), loops).replace("$ROOT", str(ROOT))
    (folder / "stab_loops.sp").write_text(deck)
    for old in folder.glob("loop_*.dat"):
        old.unlink()
    done = subprocess.run(["ngspice", "-b", "stab_loops.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "stab_loops.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if ERROR.search(line)]
    if done.returncode or errors:
        raise ProbeError(f"ngspice on stab_loops.sp: {errors[:2] or ['exit code %d' % done.returncode]}; see {folder}/stab_loops.log")
    for name, value in offsets(done.stdout):
        print(f"{name} = {value:.4f}")
    for loop, state, margin, crossing in margins(folder, loops):
        print(f"pm_{loop}_{state}_deg = {margin:.3f}")
        print(f"fc_{loop}_{state}_mhz = {crossing / 1e6:.3f}")
        print(f"loop_pm_deg = {margin:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ProbeError, measure.MeasureError, OSError) as error:
        print(f"stab_loops: {error}", file=sys.stderr)
        sys.exit(2)
