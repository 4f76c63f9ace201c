"""isemo_mirn drawn: the NMOS LS-IAFCM, common-centroid mirror array, by klayout.db.

Devices, sizes and nets come from cells/isemo_mirn.spice at run time; this script says only
where each goes. Rows, bottom to top (each with its met2 channels under and over it). The three
shifters' fast nodes (t1, t1b, t2, t2b, t3, t3b) are drawn between the top row, whose MIM tails
and string ends all come down into the channel under it, and the channel that upshift and
downshift share, so that each runs the height of the rows between (the D1 side in the middle of
each row, X on the left, X2 on the right); g1, gk, gk2, d1 and IN stay within the array and the
two rows over it. Static nets (VBP, VBN, tp, tn, q, fl*) run the height of the cell.
  trim_ref   the tp diode and its copies into tn (pfet W 2 L 4), the tn diode, the reference's
             pfets xtq, xtps, lvt followers and sink, the X- and X2-side floors' lower devices
  cascodes   M3, M3', M5D, M5E, M5E2, M5B, M5C and M5C2 interleaved in pairs, the start-up's
             detector and pull-up, on x, x2, bb, k, k2
  array      the matched lvt units (M1, M2, M2' four each, M5A, M5K, M5K2 one each), each as two
             fingers of half its width point-symmetric about the centre, in five rows (ARRAY)
             between rows of dummies; without M5K2, dummies in its two places
  upshift    the up-followers in their t1, t2, t3 wells on d1, x, x2, the X- and X2-side floors'
             top devices, Rz, Cd, Rd and the IN clamp, the G1 lift, xms and xmw
  downshift  the lvt down-followers, each group in an isolated p-well on its source (gk, g1,
             gk2: deep n-well, n-well ring on VDD), between their VBN sinks
  floors     the D1-side floor stacks on VBP (pfet L 15), two a row, t1 ends meeting in the middle
  t_units    the tracking units on bb (pfet W 6 L 1), the trim's I0 sinks into t1 (nfet W 0.5 L 6),
             the X- and X2-side Iref sinks
  trim_s     the trim's Iref sources into t1, t2, t3 and sinks from t1b (W 2 L 4), the X- and
             X2-side I0 sinks (W 0.5 L 6)
  trim_b     the trim's I0 sources into t1b, t2b, t3b (pfet W 2 L 7.2), the followers' fixed
             currents (pfet W 0.48 L 2) and their switch
  res        the trim's strings Rs (12, 2 and 12 units l 44 side by side, joined in series, ends
             at their bottom heads) and R2, the bypass caps Ct2, Ct1, Ct3, C_K over Ct2, C_K2 over
             Ct3
A device that no row names goes into a last row of its own, so an added device is still drawn.

    python3 layout/isemo_mirn.py [cells/isemo_mirn.spice] [build/gds/isemo_mirn.gds]
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from units import Devices, Iso, MimStack, Res, Row, array_map, centroid_array, chain, element, finish, pairs, parallel, read_cell, unit  # noqa: E402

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


def flipped(resistors):
    """Resistors turned upside down: a string's ends come out at the bottom heads."""
    return [Res(r.l, r.bottom, r.top, r.name) for r in resistors]


def main(schematic=f"cells/{CELL}.spice", gds=f"build/gds/{CELL}.gds"):
    ports, devices = read_cell(schematic, CELL)
    devs = Devices(devices)
    ground = "vss"
    one = lambda *names: [element(d) for d in devs.take(*names)]
    par = lambda *names: parallel(devs.take(*names))
    turned = lambda *names: [unit(d, flip=True) for d in devs.take(*names)]      # drain on the left
    rows = []
    # the trim's reference (tp and tn diodes, tp's copies into tn, q, tf, tr) and the X- and
    # X2-side floor stacks' lower two devices: static nets only
    rows.append(Row(par(r"xtpd[a-z]") + par(r"xtpc[a-z]") + one(r"xtq", r"xtps", r"xplxa", r"xplxb"), "trim_ref"))
    rows.append(Row(one(r"xtf1", r"xtf2", r"xtb") + par(r"xtnd[a-z]") + one(r"xplya", r"xplyb"), "trim_ref"))
    # M5B, M5C, M5C2 interleaved in pairs on bb beside the cascodes and replicas on k, k2 (over x, x2)
    m5b, m5c2 = devs.take(r"xm5b\d+"), devs.take(r"xm5c2\d")      # M5C2 (on k2): xm5c21, xm5c22 ...
    casc = (par(r"xm3[a-d]") + one(r"xm5d", r"xm5e", r"xm5e2") + parallel(pairs(m5b, devs.take(r"xm5c\d+"), m5c2))
            + one(r"xmdet", r"xmpu") + par(r"xm3p[a-d]"))
    rows.append(Row(casc, "cascodes"))
    rows += centroid_rows(devs, ground)
    # upshift, on the array: the followers on d1, x, x2 in their t1, t2, t3 wells, the X- and
    # X2-side floors' top devices on t2, t3; Rz, Cd, Rd and the IN clamp (d1 and zd in the channel
    # under the row, with Cd's tails), the G1 lift and the start-up's copy of M1
    zobel = flipped(one(r"xrz")) + one(r"xcd") + one(r"xmjc", r"xrd")
    up = (one(r"xplxc", r"xpfx") + zobel + par(r"xpf\d+") + one(r"xmcl", r"xms", r"xmw")
          + one(r"xpfx2") + turned(r"xplyc"))
    rows.append(Row(up, "upshift"))
    # downshift: the down-followers, each group in an isolated p-well on its source gk, g1, gk2
    # (gates t2b, t1b, t3b in the channel they share with the up-followers' sources), between
    # their VBN sinks
    nb = devs.take(r"xnb\d+")
    iso = lambda net, name: [Iso([(net, devs.take(name))], name=net)]
    rows.append(Row(one(r"xnbx") + iso("gk", r"xnfx") + parallel(nb[:3]) + iso("g1", r"xnf\d+") + parallel(nb[3:])
                    + iso("gk2", r"xnfx2") + one(r"xnbx2"), "downshift"))
    # the D1-side floor stacks, two a row, their t1 ends meeting in the middle
    for k in (1, 3, 5):
        a, b = f"xpl{k}", f"xpl{k + 1}"
        rows.append(Row(one(a + "a", a + "b", a + "c") + turned(b + "c", b + "b", b + "a"), "floors"))
    # the current units on t1, t2, t3 (bb tracking, the trim's I0 sinks), D1 side central, the
    # X- and X2-side Iref sinks from t2b, t3b at the ends
    rows.append(Row(one(r"xtk2a") + par(r"xptx[12]") + par(r"xtbn1[a-z]") + par(r"xpt\d+") + par(r"xptx[34]")
                    + one(r"xtk3a"), "t_units"))
    # the trim's Iref sources into t1, t2, t3 and Iref sinks from t1b
    rows.append(Row(one(r"xts2a", r"xtbn2a") + par(r"xtk1[a-z]") + par(r"xts1[a-z]") + one(r"xtbn3a", r"xts3a"),
                    "trim_s"))
    # the trim's I0 sources into t1b, t2b, t3b; the followers' fixed currents into t1, t2, t3 and
    # their switch (vfx)
    rows.append(Row(one(r"xtbp2a", r"xpfixx") + par(r"xtbp1[a-z]") + par(r"xpfix\d+") + one(r"xpsw")
                    + one(r"xpfixy", r"xtbp3a"), "trim_b"))
    # top: the strings Rs (ends at their bottom heads) beside their bypass MIMs; C_K and C_K2
    # over Ct2 and Ct3; R2
    rs = lambda n: flipped(chain(devs.take(rf"xtrs{n}_\d+")))
    res = ([MimStack(one(r"xtc2", r"xck"))] + rs(2) + rs(1) + one(r"xtc1") + rs(3)
           + [MimStack(one(r"xtc3", r"xck2"))] + one(r"xtr2"))
    rows.append(Row(res, "res"))
    finish(CELL, rows, devs, [], ports, gds, WIDTH)


if __name__ == "__main__":
    main(*sys.argv[1:])
