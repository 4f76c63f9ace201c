"""isemo_mirp drawn: the PMOS LS-IAFCM, common-centroid mirror array, by klayout.db.

Devices, sizes and nets come from cells/isemo_mirp.spice at run time; this script says only
where each goes. Rows, bottom to top (each with its met2 channels under and over it), ordered
so that IN (D1) and x, the nodes that set the mirror's lag at 10 MHz, stay within a few rows:
  pbias      the VGS/R reference's pfets, the start-up and idle-gate pull-ups (VDD well)
  nbias      the reference's nfets, the idle gate and its switches, the floor stacks
  res        R2 (32 units in series), R1x (7 in series), R1: res_high_po_0p35
  sinks      the shifters' fixed sinks on nd and the damping sinks, as shared strips
  units      M5B/M5C in pairs, the tracking sinks and the start-up detector on b (every nfet
             copy of I(IN) is the W 2.5 L 1 unit), as shared strips
  cascodes   M3 (W 96 as 16 fingers of 6, LVS merges them), M5D, M5E, each in a well of its source
  array 1/2  the 10 matched units W 4.1 L 2.7 (M1, M2, M5K then M5A), common centroid, VDD well
  followers  the lvt followers A (14 fingers) and A' of the shifters, on IN and x
  mim        C_K, C1 (near the centre), C1x, C_VBN (cap_mim_m3_1)
A device that no row names goes into a last row of its own, so an added device is still drawn.

    python3 layout/isemo_mirp.py [cells/isemo_mirp.spice] [build/gds/isemo_mirp.gds]
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from units import Devices, Row, Tap, chain, dummy, element, finish, pairs, parallel, read_cell, rows_of, unit  # noqa: E402

CELL = "isemo_mirp"
WIDTH = 80000   # nm: rows that the script splits are cut at about this width


def centroid_rows(devs, supply):
    """M1 (a-d) and M2 (a-d) in two rows, M5A over M5K in the middle column; in each row
    B A x A B (A: M1, B: M2; x: M5K in the lower row, M5A in the upper), so both quads have two
    units a row, symmetric about the centre column, and M1's drain (IN, the critical node) spans
    only the inner units. A dummy at each end of each row (tied to VDD), ntaps at both ends and
    at two places symmetric about the centre."""
    m1, m2 = devs.take(r"xm1[a-z]"), devs.take(r"xm2[a-z]")
    m5a, m5k = devs.take("xm5a"), devs.take("xm5k")
    if [len(m1), len(m2), len(m5a), len(m5k)] != [4, 4, 1, 1]:
        raise SystemExit(f"{CELL}: the array is placed for four units each of M1, M2 and one each of "
                         "M5A, M5K; the schematic has another count: place them anew in centroid_rows")
    (m5a,), (m5k,) = m5a, m5k
    rows = []
    for i, mid in enumerate((m5k, m5a)):             # bottom row M5K, top row M5A
        order = [m2[2 * i], m1[2 * i], mid, m1[2 * i + 1], m2[2 * i + 1]]
        els = [unit(d, flip=(k > 2)) for k, d in enumerate(order)]
        h = els[0].w
        tap = lambda: Tap("ntap", supply, h)
        rows.append(Row([tap(), dummy(order[0], supply), els[0], tap(), els[1], els[2], els[3], tap(),
                         els[4], dummy(order[0], supply), tap()], name=f"array{i + 1}", taps=False))
    return rows




def main(schematic=f"cells/{CELL}.spice", gds=f"build/gds/{CELL}.gds"):
    ports, devices = read_cell(schematic, CELL)
    devs = Devices(devices)
    rows = []
    rows.append(Row([element(d) for d in devs.take(r"xrpu", r"xrpd", r"xrpc\d*", r"xspu", r"xrun")], "pbias"))
    nbias = devs.take(r"xrr", r"xrf", r"xrnd", r"xsu", r"xrunn", r"xsws", r"xswx", r"xfl.*")
    rows += rows_of([element(d) for d in nbias], WIDTH)
    res = chain(devs.take(r"xr2_\d+")) + chain(devs.take(r"xr1x\d+")) + [element(d) for d in devs.take(r"xr1")]
    rows += rows_of(res, WIDTH)
    sinks = (parallel(devs.take(r"xsi\d+")) + [element(d) for d in devs.take(r"xsxi\d+")]
             + parallel(devs.take(r"xsan\d+")) + [element(d) for d in devs.take(r"xsanx\d+")])
    rows += rows_of(sinks, WIDTH)
    b_units = parallel(pairs(devs.take(r"xm5b\d+"), devs.take(r"xm5c\d+"))
                       + devs.take(r"xsit\d+") + devs.take(r"xsxit\d+") + devs.take(r"xsdet\d+"))
    rows += rows_of(b_units, WIDTH)
    rows.append(Row([element(d) for d in devs.take(r"xm3", r"xm5d", r"xm5e")], "cascodes"))
    rows += centroid_rows(devs, "vdd")
    rows.append(Row([element(d) for d in devs.take(r"xsha", r"xsxa")], "followers"))
    mims = devs.take(r"xck", r"xc1", r"xc1x", r"xc.*")      # C1 (g1, n1) near the centre
    finish(CELL, rows, devs, mims, ports, gds, WIDTH)


if __name__ == "__main__":
    main(*sys.argv[1:])
