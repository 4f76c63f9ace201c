#!/usr/bin/env python3
"""Release of each mirror's dead state: benches/release.sp once for each of the four mirrors.

A command bench (signoff/isemo.toml, bench release): at the corner that signoff's header sets,
each run holds one mirror's loop nodes at their dead-state values for the transient's operating
point and lets them go at t = 0 (the deck's .ic line, rewritten here for each mirror). Printed:
idd_op_ua (the working operating point's supply current), t_release_<mirror>_us for each mirror,
from the release until the supply current stays within 2% of the working op's, and t_release_us,
the worst of the four. A mirror still outside the band at the end of the 25 us record prints 25,
a lower bound. A run that fails, or a file that can't be read, fails the bench (exit 2).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from isemo import measure, model  # noqa: E402

# each mirror's dead state: the nodes held and their values (NMOS: G1, K, K2 low, bb high;
# PMOS: G1 and K high, b low)
HELD = {
    "mirn_a": "v(xdut.xmn_a.g1)=0 v(xdut.xmn_a.k)=0 v(xdut.xmn_a.k2)=0 v(xdut.xmn_a.bb)={vdd}",
    "mirn_b": "v(xdut.xmn_b.g1)=0 v(xdut.xmn_b.k)=0 v(xdut.xmn_b.k2)=0 v(xdut.xmn_b.bb)={vdd}",
    "mirp_a": "v(xdut.xmp_a.g1)={vdd} v(xdut.xmp_a.k)={vdd} v(xdut.xmp_a.b)=0",
    "mirp_b": "v(xdut.xmp_b.g1)={vdd} v(xdut.xmp_b.k)={vdd} v(xdut.xmp_b.b)=0",
}
TOL = 0.02


def deck_for(text, held):
    """The deck with its one .ic line replaced by the given mirror's."""
    lines = [line for line in text.split("\n") if re.match(r"(?i)^\s*\.ic\b", line)]
    if len(lines) != 1:
        raise model.ModelError(f"benches/release.sp has {len(lines)} .ic lines, not one")
    return text.replace(lines[0], f".ic {held}")


def release_us(path):
    """Time from the release (t = 0) until the supply current stays within TOL of the op's, in us."""
    data = measure.read_wrdata(path)
    if data.shape[1] != 3:
        raise measure.MeasureError(f"{path}: {data.shape[1] - 1} value columns, not the supply current and its reference")
    t, idd, ref = data[:, 0], data[:, 1], data[:, 2]
    if not ref[0] > 0 or np.ptp(ref) > 1e-9 * ref[0]:
        raise measure.MeasureError(f"{path}: no constant, positive reference column of the op's supply current")
    return measure.settle_time(t, idd, 0.0, TOL, final=ref[0], open_end=True) * 1e6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "release"))
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "benches" / "release.sp").read_text()
    try:
        worst = None
        for mirror, held in HELD.items():
            name = f"release_{mirror}"
            log = model.whole_cell(folder, "release", deck_for(text, held).replace("release.dat", f"{name}.dat"), name)
            if mirror == "mirn_a":
                print(f"idd_op_ua = {model.printed(log, 'idd_op_ua'):.4f}")
            value = release_us(folder / f"{name}.dat")
            print(f"t_{name}_us = {value:.4f}")
            worst = value if worst is None else max(worst, value)
        print(f"t_release_us = {worst:.4f}")
    except (model.ModelError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"release: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
