"""A small synthetic sign-off run folder with known data, for tests/test_plots.py.

    python3 tests/cases/plots/make_run.py FOLDER

writes FOLDER/spec/BENCH/CORNER/ as `signoff run` lays it out, with only the files that
isemo/plots.py reads. It is written when needed rather than committed, since the project's
.gitignore keeps every spec/ folder and *.raw file out of git. The known values:

- gm: |Gm| of OUTP = GM[corner] uS from 100 kHz to 100 MHz, OUTN 1% lower, at 13 points k; the
  lag of OUTP 2k degrees, of OUTN 2k + 1; phase_deg 8.0 and 8.5.
- model: THD = -80 dBc at 50 mVpp rising 40 dB a decade up to 400 mVpp, a comment line where
  the curve ends, and the transistors' point -50.5 dBc at 300 mVpp.
- terr: terr_pct = k + I/100 uA + 0.01 c for output k (0 NMOS OUT1, 1 NMOS OUT2, 2 PMOS OUT) at
  input current I, at the c-th corner of CORNERS; ff_hot's deck lists its currents out of order.
- rout: Rout of PADP = 100 (c + 1) + 10 V MOhm, of PADN = 50 (c + 1) + 10 V, at V = 0.5, 0.85, 1.2.
- noise: 10 nV/rtHz at every frequency, vn_uv = 54.77.
- stab: each current steps at 3 us by 5 uA (stab1, stab3); stab2's four X nodes by 7 uV; startup: 0 to 20 uA.
Every cells.spice heads both mirrors as extracted.
"""

import math
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
GM = {"tt": 100.0, "ss_cold": 92.0, "ss_hot": 85.0, "ff_hot": 110.0}
CURRENTS = [2e-6, 5e-6, 10e-6, 20e-6, 35e-6, 50e-6]
CELLS = """* The cells of bench {bench}
* isemo_bias
.subckt isemo_bias VDD VSS VBP VBN
.ends isemo_bias

* isemo_mirn, extracted by Magic
.subckt isemo_mirn VDD VSS VBP VBN IN OUT1 OUT2
.ends isemo_mirn

* isemo_mirp, extracted by Magic
.subckt isemo_mirp VDD VSS VBP VBN IN OUT
.ends isemo_mirp
"""


def wrdata(path, t, *columns):
    """An ngspice wrdata file: the scale before each value column."""
    rows = [" ".join(f"{t[k]:.10e} {column[k]:.10e}" for column in columns) for k in range(len(t))]
    path.write_text("\n".join(rows) + "\n")


def folder(run, bench, corner):
    path = Path(run) / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / "cells.spice").write_text(CELLS.format(bench=bench))
    return path


def write_run(run):
    for c, corner in enumerate(CORNERS):
        path = folder(run, "gm", corner)
        f = [1e5 * 10 ** (k / 4) for k in range(13)]
        lag = [2.0 * k for k in range(13)]
        wrdata(path / "gm_bode.dat", f, [GM[corner]] * 13, lag, [0.99 * GM[corner]] * 13, [x + 1 for x in lag])
        (path / "run.log").write_text("Note: no more\ngm_us = 1\nphase_deg = 8.0\nphase_deg = 8.5\n")

        path = folder(run, "terr", corner)
        currents = list(reversed(CURRENTS)) if corner == "ff_hot" else CURRENTS
        (path / "run.sp").write_text("* terr\n.control\nforeach iu " + " ".join(f"{i:g}" for i in currents) + "\nend\n.endc\n")
        lines = ["Doing analysis at TEMP = 27"]
        for i in currents:
            lines += [f"terr_pct = {k + i * 1e6 / 100 + 0.01 * c:.6g}" for k in range(3)]
            lines += ["terr20_n_pct = 99"] if i == 20e-6 else []
        (path / "run.log").write_text("\n".join(lines) + "\n")

        path = folder(run, "rout", corner)
        for volts in (0.5, 0.85, 1.2):
            (path / f"rout_padp_{volts:g}.dat").write_text(f" 1.0e+01  {100 * (c + 1) + 10 * volts:.6e} \n")
            (path / f"rout_padn_{volts:g}.dat").write_text(f" 1.0e+01  {50 * (c + 1) + 10 * volts:.6e} \n")

    path = folder(run, "model", "tt")
    lines = ["# THD of I(OUTP) - I(OUTN) against input amplitude", "# amplitude_mvpp thd_db source"]
    lines += [f"{a} {-80 + 40 * math.log10(a / 50):.4f} model" for a in range(50, 425, 25)]
    lines += ["# the model's curve ends below 425 mVpp: input current outside the sweep", "300 -50.5 transistor"]
    (path / "thd_vs_amp.dat").write_text("\n".join(lines) + "\n")

    path = folder(run, "noise", "tt")
    f = [1e3 * 10 ** (k / 20) for k in range(90)]
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    lines = ["Title: noise", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(f)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, fk in enumerate(f):
        lines += [f" {k}\t{fk:.15e}", f"\t{10e-9:.15e}", f"\t{2e-6:.15e}"]
    (path / "noise1.raw").write_text("\n".join(lines) + "\n")
    (path / "run.log").write_text("vn_uv = 54.77\n")

    t = [k * 0.1e-6 for k in range(56)]
    path = folder(run, "stab", "tt")
    for name, step in (("stab1", 5e-6), ("stab3", 5e-6)):
        wrdata(path / f"{name}.dat", t, [20e-6 + step * (x >= 3e-6) for x in t],
               [-20e-6 - step * (x >= 3e-6) for x in t])
    # stab2: the mirrors' X nodes (NMOS_A, NMOS_B, PMOS_A, PMOS_B), each moved 7 uV by the step
    wrdata(path / "stab2.dat", t, *[[v + 7e-6 * (x >= 3e-6) for x in t] for v in (0.33, 0.33, 1.4, 1.4)])
    path = folder(run, "startup", "tt")
    t = [k * 1e-6 for k in range(41)]
    wrdata(path / "su1_out.dat", t, [20e-6 * min(x / 10e-6, 1) for x in t], [20e-6] * len(t),
           [-20e-6 * min(x / 10e-6, 1) for x in t], [-20e-6] * len(t))


if __name__ == "__main__":
    write_run(sys.argv[1])
