"""isemo_mirn drawn: the NMOS LS-IAFCM, common-centroid mirror array, by klayout.db.

Devices, sizes and nets come from cells/isemo_mirn.spice at run time; this script says only
where each goes. Rows, bottom to top (each with its met2 channels under and over it), ordered
so that the nodes that set the mirror's lag at 10 MHz (IN, d1, bb, k, k2) stay within a row or
two:
  floors     the shifters' 30 nA floor stacks on VBP (pfet L 15) and the start-up pull-up
  trim_bias  the trim's I0 sources on VBP (pfet W 2 L 7.2) and the reference's pfets xtq, xtps
  trim_n     the tn diode and the shifters' Iref sinks (nfet W 2 L 4, shared strips)
  trim_ref   the tp diode, its copies into tn and the X- and X2-side Iref sources (pfet W 2 L 4),
             the reference's lvt followers and their sink
  downshift  the lvt down-followers on t1/t2/t3, each group in an isolated p-well on its source
             (g1, gk, gk2: deep n-well, n-well ring on VDD), the VBN sinks of g1/gk/gk2, the
             D1-side Iref sources (on t1, the row over the tp diode)
  cascodes   M5B, M5C and M5C2 interleaved in pairs and the tracking units on bb (pfet W 6 L 1),
             beside M3, M3', M5D, M5E, M5E2 and the start-up (xms, xmw, xmdet) on bb, k and k2
  array      the matched lvt units (M1, M2, M2' four each, M5A, M5K, M5K2 one each), each as two
             fingers of half its width point-symmetric about the centre, in five rows (ARRAY)
             between rows of dummies; without M5K2, dummies in its two places
  upshift    the D1-side followers in their t1 well, the X- and X2-side ones in their t2 and t3
             wells, the G1 lift, the followers' fixed currents on VBP (pfet W 0.48 L 2)
  trim_i0    the trim's I0 sinks on VBN (nfet W 0.5 L 6) into t1, t2, t3
  res        the IN clamp, Rd and Rz, the trim's strings Rs (2, 12 and 12 units l 44 side by side,
             joined in series) and R2 (res_high_po_0p35), between two stacks of MIMs: C_K, C_K2
             and Cd on the left, the trim's bypass caps Ct2, Ct3 and Ct1 on the right
A device that no row names goes into a last row of its own, so an added device is still drawn.

    python3 layout/isemo_mirn.py [cells/isemo_mirn.spice] [build/gds/isemo_mirn.gds]
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from units import Devices, Iso, MimStack, Row, array_map, centroid_array, chain, element, finish, pairs, parallel, read_cell, rows_of  # noqa: E402

CELL = "isemo_mirn"
WIDTH = 90000   # nm: rows that the script splits are cut at about this width


# The matched array, top row first: 1 M1, 2 M2, p M2', a M5A, k M5K, q M5K2; '|' a tap column.
# Each letter is one half-width finger; a unit's two fingers sit point-symmetric about the centre.
# As halves of W 1.25 the extracted mirror's transfer error moved by under 0.01 % from that of
# whole units (signoff run signoff/isemo_mirn.toml, tt, ss_cold, ff_hot).
# M1 takes the middle (d1, the critical node, stays short); M2 and M2' are mirror images of each
# other, with equal moments in x and y.
ARRAY = [
    "p 2 | p 2 | p 2",
    "2 q | 1 1 | k p",
    "a 1 | 1 1 | 1 a",
    "p k | 1 1 | q 2",
    "2 p | 2 p | 2 p",
]


def centroid_rows(devs, ground):
    """M1 (a-d), M2 (a-d), M2' (a-d), M5A, M5K and M5K2 as the 30 half-width fingers of ARRAY,
    between dummy rows, with a dummy at each row end (units.centroid_array). The cell without
    M5K2 is drawn in the same array, with dummies in M5K2's two places."""
    groups = {"1": devs.take(r"xm1[a-z]"), "2": devs.take(r"xm2[a-z]"), "p": devs.take(r"xm2p[a-z]"),
              "a": devs.take("xm5a"), "k": devs.take("xm5k"), "q": devs.take("xm5k2")}
    counts = [len(groups[g]) for g in "12pakq"]
    if counts not in ([4, 4, 4, 1, 1, 1], [4, 4, 4, 1, 1, 0]):
        raise SystemExit(f"{CELL}: the array is placed for four units each of M1, M2, M2' and one each of "
                         f"M5A, M5K (and M5K2); the schematic has {counts}: place them anew in ARRAY")
    plan = ARRAY
    if not groups["q"]:
        del groups["q"]
        plan = [line.replace("q", ".") for line in ARRAY]
    rows, where = centroid_array("array", plan, groups, ground, "ptap", split=2)
    print("\n".join(f"  {line}" for line in array_map(plan, where)))
    return rows


def main(schematic=f"cells/{CELL}.spice", gds=f"build/gds/{CELL}.gds"):
    ports, devices = read_cell(schematic, CELL)
    devs = Devices(devices)
    ground = "vss"
    rows = []
    # the floor stacks and the start-up pull-up (pfet L 15 on VBP)
    rows += rows_of([element(d) for d in devs.take(r"xpl.*", r"xmpu")], WIDTH)
    # the trim (rows trim_bias, trim_n, trim_ref), under the down-followers it shifts
    one = lambda *names: [element(d) for d in devs.take(*names)]
    rows.append(Row(parallel(devs.take(r"xtbp\d[a-z]")) + one(r"xtq", r"xtps"), "trim_bias"))
    rows.append(Row(parallel(devs.take(r"xtnd[a-z]")) + parallel(devs.take(r"xtk\d[a-z]")), "trim_n"))
    rows.append(Row(parallel(devs.take(r"xtpd[a-z]")) + parallel(devs.take(r"xtpc[a-z]"))
                    + parallel(devs.take(r"xts[23][a-z]")) + one(r"xtf1", r"xtb", r"xtf2"), "trim_ref"))
    # the down-followers in isolated p-wells on g1, gk, gk2, their VBN sinks, the D1 side's Iref sources
    iso = Iso([("g1", devs.take(r"xnf\d+")), ("gk", devs.take(r"xnfx")), ("gk2", devs.take(r"xnfx2"))])
    down = ([iso] + parallel(devs.take(r"xnb\d+")) + [element(d) for d in devs.take(r"xnbx\d*")]
            + parallel(devs.take(r"xts1[a-z]")))
    rows.append(Row(down, "downshift"))
    # M5B, M5C, M5C2 and the tracking units on bb beside the cascodes and replicas on k, k2
    m5b, m5c2 = devs.take(r"xm5b\d+"), devs.take(r"xm5c2\d")      # M5C2 (on k2): xm5c21, xm5c22 ...
    pm = parallel(pairs(m5b, devs.take(r"xm5c\d+"), m5c2)) + parallel(devs.take(r"xpt\d+", r"xptx\d+"))
    casc = (parallel(devs.take(r"xm3[a-d]")) + parallel(devs.take(r"xm3p[a-d]"))
            + [element(d) for d in devs.take(r"xm5d", r"xm5e\d*", r"xms", r"xmw", r"xmdet")])
    rows.append(Row(pm + casc, "cascodes"))
    rows += centroid_rows(devs, ground)
    # the up-followers in their source wells, the G1 lift, the followers' fixed currents (VBP);
    # over them the trim's I0 sinks (VBN), all on t1, t2, t3
    up = (parallel(devs.take(r"xpf\d+")) + [element(d) for d in devs.take(r"xpfx\d*", r"xmcl")]
          + parallel(devs.take(r"xpfix\d+")) + one(r"xpfix[a-z]"))
    rows.append(Row(up, "upshift"))
    rows.append(Row(parallel(devs.take(r"xtbn\d[a-z]")), "trim_i0"))
    # the resistors between two stacks of MIMs (no MIM row of its own: the 48 um strings set the
    # row's height); Cd on the IN clamp's side, the trim's bypass caps on the strings' side
    res = (one(r"xmjc", r"xrd", r"xrz") + chain(devs.take(r"xtrs1_\d+")) + chain(devs.take(r"xtrs2_\d+"))
           + chain(devs.take(r"xtrs3_\d+")) + one(r"xtr2"))
    rows.append(Row([MimStack(one(r"xck", r"xck2", r"xcd"))] + res + [MimStack(one(r"xtc2", r"xtc3", r"xtc1"))], "res"))
    finish(CELL, rows, devs, [], ports, gds, WIDTH)


if __name__ == "__main__":
    main(*sys.argv[1:])
