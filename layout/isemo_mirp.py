"""isemo_mirp drawn: the PMOS LS-IAFCM, common-centroid mirror array, by klayout.db.

Devices, sizes and nets come from cells/isemo_mirp.spice at run time; this script says only
where each goes (the counts and sizes below are the cell's now). Rows, bottom to top (each with
its met2 channels under and over it), ordered so that IN (D1) and x, the nodes that set the
mirror's lag at 10 MHz, stay within a few rows:
  pbias      the reference's pfets (xrpu, xrps on q, the diode xrpd and its copy xrpc0), the
             start-up and idle-gate pull-ups xspu, xrun, the dead-state pull-down xpcl
  nbias      the reference's nfets (xrf, xrnd), the start-up switch xsu, the idle gate xrunn
             and its switches xsws, xswx, the floor stacks xfl1a-b, xfl2a-b (nfet L 15)
  res        R2 (25 units in series), R1x (7 in series), R1, all res_high_po_0p35 l 8.5, and
             the Zobel's Rzp (l 12)
  sinks      the shifters' fixed sinks xsi (7 on g1), xsxi1 (on gk) and the damping sinks xsan
             (4 on n1), xsanx0 (on nx1), gates on nd, as shared strips
  units      M5B/M5C (16 each) in pairs, the tracking sinks xsit, xsxit and the start-up detector
             xsdet on b (every nfet copy of I(IN) is the W 2.5 L 2 unit), as shared strips
  cascodes   M3 (W 96 as 16 fingers of 6, LVS merges them), M5D, M5E, each in a well of its source
  array      the 10 matched units W 4.1 L 2.7 (M1, M2 four each, M5A, M5K) whole, in three rows
             (ARRAY) between rows of dummies, in the VDD well: M1 and M2 point-symmetric about
             the centre, M5A and M5K either side of it
  followers  the lvt followers A (xsha, 14 fingers) and A' (xsxa) of the shifters, on IN and x
  mim        C_K, C1, C1x under the Zobel's Cdp, C_VBN (cap_mim_m3_1), left to right
A device that no row names goes into a last row of its own, so an added device is still drawn.

    python3 layout/isemo_mirp.py [cells/isemo_mirp.spice] [build/gds/isemo_mirp.gds]
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from units import Devices, MimStack, Row, array_map, centroid_array, chain, element, finish, pairs, parallel, read_cell, rows_of  # noqa: E402

CELL = "isemo_mirp"
WIDTH = 82000   # nm: rows that the script splits are cut at about this width


# The matched array, top row first: 1 M1, 2 M2, a M5A, k M5K, '.' a dummy; '|' a tap column. Each
# letter is one whole unit: as halves of W 2.05 (another device in the models) the extracted
# mirror's transfer error at 2 uA, ff_hot, was 0.58 %, against 0.23 % whole (signoff run
# signoff/isemo_mirp.toml). M1 and M2 fill the middle and outer columns of the top and bottom
# rows, each set point-symmetric about the centre (IN, the critical node, stays in the middle
# columns); M5A and M5K sit either side of the centre on the middle row, each other's mirror image.
ARRAY = [
    "2 1 | 1 2",
    ". a | k .",
    "2 1 | 1 2",
]


def centroid_rows(devs, supply):
    """M1 (a-d), M2 (a-d), M5A and M5K as the 10 whole units of ARRAY, in the VDD well, between
    dummy rows, with a dummy at each row end (units.centroid_array)."""
    groups = {"1": devs.take(r"xm1[a-z]"), "2": devs.take(r"xm2[a-z]"), "a": devs.take("xm5a"),
              "k": devs.take("xm5k")}
    counts = [len(groups[g]) for g in "12ak"]
    if counts != [4, 4, 1, 1]:
        raise SystemExit(f"{CELL}: the array is placed for four units each of M1, M2 and one each of "
                         f"M5A, M5K; the schematic has {counts}: place them anew in ARRAY")
    rows, where = centroid_array("array", ARRAY, groups, supply, "ntap", split=1)
    print("\n".join(f"  {line}" for line in array_map(ARRAY, where)))
    return rows


def main(schematic=f"cells/{CELL}.spice", gds=f"build/gds/{CELL}.gds"):
    ports, devices = read_cell(schematic, CELL)
    devs = Devices(devices)
    rows = []
    rows.append(Row([element(d) for d in devs.take(r"xrpu", r"xrps", r"xrpd", r"xrpc\d*", r"xspu", r"xrun", r"xpcl")], "pbias"))
    nbias = devs.take(r"xrf", r"xrnd", r"xsu", r"xrunn", r"xsws", r"xswx", r"xfl.*")
    rows += rows_of([element(d) for d in nbias], WIDTH)
    res = (chain(devs.take(r"xr2_\d+")) + chain(devs.take(r"xr1x\d+"))
           + [element(d) for d in devs.take(r"xr1", r"xrzp")])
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
    mim = lambda *names: [element(d) for d in devs.take(*names)]
    rows.append(Row(mim(r"xck", r"xc1") + [MimStack(mim(r"xc1x", r"xcdp"))] + mim(r"xcvbn"), "mim"))
    finish(CELL, rows, devs, [], ports, gds, WIDTH)


if __name__ == "__main__":
    main(*sys.argv[1:])
