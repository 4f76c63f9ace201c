"""isemo_mirn drawn: the NMOS LS-IAFCM, common-centroid mirror array, by klayout.db.

Devices, sizes and nets come from cells/isemo_mirn.spice at run time; this script says only
where each goes. Rows, bottom to top (each with its met2 channels under and over it), ordered
so that the nodes that set the mirror's lag at 10 MHz (IN, d1, bb, k) stay within a row or two:
  floors     the shifters' 30 nA floor stacks on VBP (pfet L 15) and the start-up pull-up
  downshift  the lvt down-followers on t1/t2 and the VBN sinks of g1/gk, as shared strips
  pmirror    M5B/M5C interleaved in pairs and the tracking units on bb (pfet W 6 L 1)
  cascodes   M3, M3', M5D, M5E and the start-up (xms, xmw, xmdet), beside bb and k
  array 1/2  the 14 matched lvt units W 2.5 L 5 (M1, M2, M2', M5K then M5A), common centroid
  upshift    the D1-side followers in their t1 well, the X-side one in its t2 well, the G1 lift
  res, mim   the IN clamp, Rd and Rz (res_high_po_0p35), Cd (cap_mim_m3_1)
A device that no row names goes into a last row of its own, so an added device is still drawn.

    python3 layout/isemo_mirn.py [cells/isemo_mirn.spice] [build/gds/isemo_mirn.gds]
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from units import Devices, Row, Tap, dummy, element, finish, pairs, parallel, read_cell, rows_of, unit  # noqa: E402

CELL = "isemo_mirn"
WIDTH = 64000   # nm: rows that the script splits are cut at about this width


def centroid_rows(devs, ground):
    """M1 (a-d), M2 (a-d), M2' (a-d) in two rows, M5A over M5K in the middle column; in each row
    C B A x A B C (A: M1, B: M2, C: M2'; x: M5K in the lower row, M5A in the upper), so each quad
    has two units a row, symmetric about the centre column, and M1's drain d1, the critical node,
    spans only the inner units. A dummy at each end of each row, and taps at both ends and at two
    places symmetric about the centre (every unit within 15 um of one)."""
    m1, m2, m2p = devs.take(r"xm1[a-z]"), devs.take(r"xm2[a-z]"), devs.take(r"xm2p[a-z]")
    m5a, m5k = devs.take("xm5a"), devs.take("xm5k")
    if [len(m1), len(m2), len(m2p), len(m5a), len(m5k)] != [4, 4, 4, 1, 1]:
        raise SystemExit(f"{CELL}: the array is placed for four units each of M1, M2, M2' and one each of "
                         "M5A, M5K; the schematic has another count: place them anew in centroid_rows")
    (m5a,), (m5k,) = m5a, m5k
    rows = []
    for i, mid in enumerate((m5k, m5a)):             # bottom row M5K, top row M5A
        order = [m2p[2 * i], m2[2 * i], m1[2 * i], mid, m1[2 * i + 1], m2[2 * i + 1], m2p[2 * i + 1]]
        # the right half is the left half turned over: drains face the centre on both sides
        els = [unit(d, flip=(k > 3)) for k, d in enumerate(order)]
        h = els[0].w
        tap = lambda: Tap("ptap", ground, h)
        rows.append(Row([tap(), dummy(order[0], ground), els[0], els[1], tap(), els[2], els[3], els[4],
                         tap(), els[5], els[6], dummy(order[0], ground), tap()], name=f"array{i + 1}", taps=False))
    return rows




def main(schematic=f"cells/{CELL}.spice", gds=f"build/gds/{CELL}.gds"):
    ports, devices = read_cell(schematic, CELL)
    devs = Devices(devices)
    ground = "vss"
    rows = []
    floors = [element(d) for d in devs.take(r"xpl.*", r"xmpu")]
    rows += rows_of(floors, WIDTH)
    down = (parallel(devs.take(r"xnf\d+")) + [element(d) for d in devs.take(r"xnfx")]
            + parallel(devs.take(r"xnb\d+")) + [element(d) for d in devs.take(r"xnbx")])
    rows.append(Row(down, "downshift"))
    pm = parallel(pairs(devs.take(r"xm5b\d+"), devs.take(r"xm5c\d+"))) + parallel(devs.take(r"xpt\d+", r"xptx\d+"))
    rows.append(Row(pm, "pmirror"))
    casc = (parallel(devs.take(r"xm3[a-d]")) + parallel(devs.take(r"xm3p[a-d]"))
            + [element(d) for d in devs.take(r"xm5d", r"xm5e", r"xms", r"xmw", r"xmdet")])
    rows.append(Row(casc, "cascodes"))
    rows += centroid_rows(devs, ground)
    up = parallel(devs.take(r"xpf\d+")) + [element(d) for d in devs.take(r"xpfx", r"xmcl")]
    rows.append(Row(up, "upshift"))
    # the IN clamp beside Rd, so that IN stays within the channel under Cd
    rows.append(Row([element(d) for d in devs.take(r"xmjc", r"xrd", r"xrz")], "res"))
    mims = devs.take(r"xc.*")
    finish(CELL, rows, devs, mims, ports, gds, WIDTH)


if __name__ == "__main__":
    main(*sys.argv[1:])
