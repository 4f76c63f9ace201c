"""The datasheet's plots, from the folder of a sign-off run.

    python3 -m isemo.plots RUN_DIR OUT_DIR        (make plots: RUN_DIR build/signoff/isemo)

RUN_DIR is the folder that `signoff run signoff/isemo.toml` leaves. Each bench's run at each
corner has its own folder RUN_DIR/spec/BENCH/CORNER/ (mismatch samples, CORNER_sample_N, are not
read) holding the deck as run (run.sp), ngspice's output (run.log), the cells it simulated
(cells.spice) and the files the deck wrote. This reads, and writes into OUT_DIR:

    gm.png     spec/gm/CORNER/gm_bode.dat at tt, ss_cold, ss_hot, ff_hot: |Gm| and excess phase
               of each output, 100 kHz to 100 MHz (wrdata: f, |I(OUTP)| per volt in uS, its
               phase lag in degrees, the same of OUTN), and from run.log the excess phase at
               10 MHz (phase_deg, one for each output), which the legend gives
    thd.png    spec/model/tt/thd_vs_amp.dat (written by python3 -m isemo.model): the model's
               quasi-static THD against amplitude and the transistors' THD at 300 mVpp
    terr.png   spec/terr/CORNER/run.log at the four corners: the terr_pct lines, three for each current
               (NMOS OUT1, NMOS OUT2, PMOS OUT) at the currents of run.sp's `foreach iu` line
    rout.png   spec/rout/CORNER/rout_padp_V.dat and rout_padn_V.dat at the four corners: Rout of
               each pad (test mode, the other pad held at 0.85 V) at output voltage V, in MOhm
    noise.png  spec/noise/tt/noise1.raw: the input-referred density inoise_spectrum, and vn_uv
               from run.log
    steps.png  spec/stab/tt/stab1.dat, stab2.dat, stab3.dat (input, test-mode pad and tester
               steps at 3 us) and spec/startup/tt/su1_out.dat (the 10 us supply ramp)

Whether a run simulated the drawn mirrors extracted or their schematics is read from its
cells.spice, where signoff heads each cell with its name (", extracted by Magic" for a layout);
every title says which, and the corners; every footer names the bench and RUN_DIR.
A missing folder or file, a garbled file or a missing figure is an error (exit status 2), and
then no plot is written.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.ticker  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from isemo import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
MIRRORS = ["isemo_mirn", "isemo_mirp"]
SIZE_IN, DPI = (6.4, 4.2), 100                 # 640 x 420 px
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}


class PlotError(Exception):
    """An input that a plot needs is missing or can't be read."""


# --- Reading the run folder --------------------------------------------------------------------

def bench_dir(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder (did the run simulate bench {bench} at {corner}?)")
    return folder


def figures(log):
    """{name: [values]} of every `name = number` line of a run's output, in order."""
    log = Path(log)
    if not log.is_file():
        raise PlotError(f"{log}: no such file")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                continue
            found.setdefault(match[1], []).append(value)
    return found


def figure(log, name, count):
    values = figures(log).get(name, [])
    if len(values) != count or not all(math.isfinite(v) for v in values):
        raise PlotError(f"{log}: {len(values)} finite values of {name} where {count} are expected")
    return values


def mirrors(folder):
    """{mirror: True if extracted} from a run's cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so it is unknown which netlists of the mirrors ran")
    heads = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\*\s+(isemo_mir[np])(,\s*extracted\b.*)?\s*", line)
        if match:
            heads[match[1]] = bool(match[2])
    missing = [name for name in MIRRORS if name not in heads]
    if missing:
        raise PlotError(f"{path}: no heading of {', '.join(missing)}")
    return heads


def netlists(folders):
    """'extracted mirrors', 'schematic mirrors', or each mirror's kind where they differ; runs
    of one plot that simulated the mirrors differently are an error."""
    kinds = {str(folder): mirrors(folder) for folder in folders}
    first = next(iter(kinds.values()))
    for folder, kind in kinds.items():
        if kind != first:
            raise PlotError(f"{folder} and {next(iter(kinds))} simulated the mirrors from different netlists")
    if all(first.values()):
        return "extracted mirrors"
    if not any(first.values()):
        return "schematic mirrors"
    return ", ".join(f"{name} {'extracted' if first[name] else 'schematic'}" for name in MIRRORS)


def point(path):
    """The one row (scale, value) of a wrdata file of a single point."""
    path = Path(path)
    try:
        words = path.read_text(errors="replace").split()
        values = [float(word) for word in words]
    except ValueError:
        raise PlotError(f"{path}: not a row of numbers") from None
    if len(values) != 2 or not all(math.isfinite(v) for v in values):
        raise PlotError(f"{path}: {len(values)} numbers where one point (scale, value) is expected")
    return values[1]


def read_gm(run):
    """{corner: (f, |Gm| OUTP in uS, its lag in deg, the same of OUTN, [phase_deg at 10 MHz])}."""
    found = {}
    for corner in CORNERS:
        folder = bench_dir(run, "gm", corner)
        data = measure.read_wrdata(folder / "gm_bode.dat")
        if data.shape[1] != 5:
            raise PlotError(f"{folder / 'gm_bode.dat'}: {data.shape[1] - 1} value columns where |Gm| and phase of OUTP and OUTN are expected")
        found[corner] = (data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4],
                         figure(folder / "run.log", "phase_deg", 2))
    return found


def read_thd(run):
    """(model points, transistor points, notes) of thd_vs_amp.dat: points are (mVpp, dBc)."""
    path = bench_dir(run, "model", "tt") / "thd_vs_amp.dat"
    if not path.is_file():
        raise PlotError(f"{path}: no such file (python3 -m isemo.model writes it)")
    model, transistor, notes = [], [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("#"):
            notes.append(line[1:].strip())
            continue
        words = line.split()
        if not words:
            continue
        try:
            amplitude, thd = float(words[0]), float(words[1])
            source = words[2]
        except (ValueError, IndexError):
            raise PlotError(f"{path}:{number}: not a row 'amplitude_mvpp thd_db source': {line[:60]!r}") from None
        if len(words) != 3 or source not in ("model", "transistor") or not (math.isfinite(amplitude) and math.isfinite(thd)):
            raise PlotError(f"{path}:{number}: not a row 'amplitude_mvpp thd_db model|transistor': {line[:60]!r}")
        (model if source == "model" else transistor).append((amplitude, thd))
    if len(model) < 2 or not transistor:
        raise PlotError(f"{path}: {len(model)} model points and {len(transistor)} transistor points; the plot needs a curve and a point")
    if any(b[0] <= a[0] for a, b in zip(model, model[1:])):
        raise PlotError(f"{path}: the model's amplitudes do not rise")
    return model, transistor, notes


def read_terr(run):
    """{corner: (currents in A, {output: [terr_pct at each current]})}."""
    found = {}
    for corner in CORNERS:
        folder = bench_dir(run, "terr", corner)
        deck = folder / "run.sp"
        if not deck.is_file():
            raise PlotError(f"{deck}: no such file")
        loops = re.findall(r"(?im)^\s*foreach\s+iu\s+(.+)$", deck.read_text(errors="replace"))
        try:
            currents = [float(word) for word in loops[0].split()] if len(loops) == 1 else []
        except ValueError:
            currents = []
        if len(currents) < 2:
            raise PlotError(f"{deck}: no single `foreach iu` line of currents")
        values = figure(folder / "run.log", "terr_pct", 3 * len(currents))
        outputs = {"NMOS OUT1": values[0::3], "NMOS OUT2": values[1::3], "PMOS OUT": values[2::3]}
        order = np.argsort(currents)
        found[corner] = (np.array(currents)[order], {name: np.array(v)[order] for name, v in outputs.items()})
    return found


def read_rout(run):
    """{corner: {pad: (output voltages, Rout in MOhm)}}."""
    found = {}
    for corner in CORNERS:
        folder = bench_dir(run, "rout", corner)
        found[corner] = {}
        for pad in ("padp", "padn"):
            points = []
            for path in folder.glob(f"rout_{pad}_*.dat"):
                try:
                    volts = float(path.name[len(f"rout_{pad}_"):-len(".dat")])
                except ValueError:
                    raise PlotError(f"{path}: no output voltage in the name") from None
                points.append((volts, point(path)))
            if len(points) < 2:
                raise PlotError(f"{folder}: {len(points)} files rout_{pad}_V.dat; the sweep writes one a voltage")
            points.sort()
            found[corner][pad] = (np.array([p[0] for p in points]), np.array([p[1] for p in points]))
    return found


def read_noise(run):
    """(f, input-referred density in V/rtHz, vn_uv)."""
    folder = bench_dir(run, "noise", "tt")
    names, table = measure.read_raw(folder / "noise1.raw")
    for name in ("frequency", "inoise_spectrum"):
        if name not in names:
            raise PlotError(f"{folder / 'noise1.raw'}: no {name}: not the noise bench's noise1 plot")
    f, density = table[:, names.index("frequency")], table[:, names.index("inoise_spectrum")]
    if len(f) < 2 or np.any(np.diff(f) <= 0) or np.any(density <= 0):
        raise PlotError(f"{folder / 'noise1.raw'}: the frequencies do not rise or a density is not positive")
    return f, density, figure(folder / "run.log", "vn_uv", 1)[0]


def read_steps(run):
    """{name: array [t, value columns]} of the stab bench's three runs and the start-up's first."""
    found = {}
    for bench, name in (("stab", "stab1"), ("stab", "stab2"), ("stab", "stab3"), ("startup", "su1_out")):
        data = measure.read_wrdata(bench_dir(run, bench, "tt") / f"{name}.dat")
        # stab2: the four mirrors' X; su1_out: each output current beside its working-op value;
        # the others: two currents
        want = 5 if name in ("stab2", "su1_out") else 3
        if data.shape[1] != want:
            raise PlotError(f"{name}.dat: {data.shape[1] - 1} value columns where {want - 1} are expected")
        found[name] = data
    return found


# --- Plots -----------------------------------------------------------------------------------

def new_figure(rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    return plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, **options)


def plain_log_y(ax):
    """Ticks 1, 2, 5 times a power of ten on a log y axis, written as plain numbers."""
    low, high = ax.get_ylim()
    ticks = [m * 10.0 ** e for e in range(math.floor(math.log10(low)), math.ceil(math.log10(high)) + 1)
             for m in (1, 2, 5) if low <= m * 10.0 ** e <= high]
    ax.set_yticks(ticks)
    ax.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())


def finish(fig, title, bench, run):
    fig.suptitle(title, fontsize=9)
    fig.text(0.01, 0.008, f"{bench}, run {run}; drawn by python3 -m isemo.plots", fontsize=6, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return fig


def plot_gm(run):
    data = read_gm(run)
    kind = netlists(bench_dir(run, "gm", c) for c in CORNERS)
    fig, (ax, bx) = new_figure(2, 1, sharex=True)
    for corner, (f, outp, lagp, outn, lagn, phase) in data.items():
        label = f"{corner}: excess phase at 10 MHz {phase[0]:.1f} / {phase[1]:.1f} deg"
        ax.semilogx(f, outp, color=COLOURS[corner], label=label)
        ax.semilogx(f, outn, color=COLOURS[corner], linestyle=":")
        bx.semilogx(f, lagp, color=COLOURS[corner])
        bx.semilogx(f, lagn, color=COLOURS[corner], linestyle=":")
    ax.set_ylabel("|Gm| (uS)")
    bx.set_ylabel("excess phase (deg, lag +)")
    bx.set_xlabel("frequency (Hz)")
    for axis in (ax, bx):
        axis.grid(True, which="both", alpha=0.3)
    bx.axvline(10e6, color="0.5", linewidth=0.6)
    ax.legend(title="OUTP solid, OUTN dotted", loc="upper left")
    return finish(fig, f"Gm of each output against frequency, whole cell in its load, {kind}\n"
                  f"corners {', '.join(CORNERS)}", "bench gm", run)


def plot_thd(run):
    model, transistor, notes = read_thd(run)
    kind = netlists([bench_dir(run, "model", "tt")])
    fig, ax = new_figure()
    ax.plot(*zip(*model), marker=".", color="tab:blue", label="model (quasi-static, block curves)")
    ax.plot(*zip(*transistor), linestyle="none", marker="*", markersize=10, color="tab:red",
            label="transistors (whole cell, 1 MHz transient)")
    ax.set_xlabel("input amplitude (mVpp differential)")
    ax.set_ylabel("THD of I(OUTP) - I(OUTN) (dBc)")
    ax.grid(True, alpha=0.3)
    ax.legend(loc="lower right")
    ends = [note for note in notes if "ends" in note]
    if ends:
        ax.text(0.01, 0.98, "\n".join(ends), transform=ax.transAxes, fontsize=6, va="top", wrap=True)
    return finish(fig, f"THD against input amplitude at 1 MHz, model and transistors, {kind}, tt", "bench model", run)


def plot_terr(run):
    data = read_terr(run)
    kind = netlists(bench_dir(run, "terr", c) for c in CORNERS)
    fig, axes = new_figure(1, 3)
    for k, output in enumerate(("NMOS OUT1", "NMOS OUT2", "PMOS OUT")):
        ax = axes[k]
        for corner, (currents, outputs) in data.items():
            ax.semilogx(currents * 1e6, outputs[output], marker=".", color=COLOURS[corner], label=corner)
        ax.set_title(output)
        ax.set_xticks([2, 5, 10, 20, 50])
        ax.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        ax.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        ax.set_xlabel("input current (uA)")
        ax.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("transfer error (%)")
    axes[0].legend()
    return finish(fig, f"Transfer error of each mirror output, output at 0.85 V, {kind}\n"
                  f"corners {', '.join(CORNERS)}", "bench terr", run)


def plot_rout(run):
    data = read_rout(run)
    kind = netlists(bench_dir(run, "rout", c) for c in CORNERS)
    fig, ax = new_figure()
    for corner, pads in data.items():
        for pad, style, marker in (("padp", "-", "o"), ("padn", "--", "x")):
            volts, rout = pads[pad]
            ax.plot(volts, rout, marker=marker, linestyle=style, color=COLOURS[corner],
                    label=corner if pad == "padp" else None)
    ax.set_xlabel("output voltage (V)")
    ax.set_ylabel("Rout (MOhm)")
    ax.set_ylim(0, 1.3 * max(max(r) for pads in data.values() for _, r in pads.values()))
    ax.grid(True, alpha=0.3)
    ax.legend(title="PADP o solid, PADN x dashed", loc="upper center", ncol=4)
    return finish(fig, f"Output resistance at 20 uA (test mode, at the pads), {kind}\n"
                  f"corners {', '.join(CORNERS)}", "bench rout", run)


def plot_noise(run):
    f, density, vn = read_noise(run)
    kind = netlists([bench_dir(run, "noise", "tt")])
    fig, ax = new_figure()
    ax.loglog(f, density * 1e9, color="tab:blue", label=f"input-referred; {vn:.1f} uV rms over 1 kHz-30 MHz")
    ax.set_xlim(1e3, 30e6)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise density (nV/rtHz)")
    plain_log_y(ax)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    return finish(fig, f"Input-referred noise density, whole cell, {kind}, tt", "bench noise", run)


def plot_steps(run):
    data = read_steps(run)
    kind = netlists([bench_dir(run, "stab", "tt"), bench_dir(run, "startup", "tt")])
    fig, axes = new_figure(2, 2)
    panels = [
        ("stab1", "50 mV differential input step", ("I(OUTP)", "I(OUTN)"), 1e6, "change of current (uA)"),
        ("stab2", "test mode: both pads +50 mV in 1 ns", ("X, NMOS_A", "X, NMOS_B", "X, PMOS_A", "X, PMOS_B"),
         1e3, "change of the mirrors' X (mV)"),
        ("stab3", "test mode: ITA 20 -> 25 uA", ("I(PADP)", "I(PADN)"), 1e6, "change of current (uA)"),
    ]
    for ax, (name, title, labels, scale, ylabel) in zip(axes.flat, panels):
        t, columns = data[name][:, 0], data[name][:, 1:]
        before = t < 3e-6
        if not np.any(before) or np.all(before):
            raise PlotError(f"{name}.dat: the record does not hold the step at 3 us")
        for column, label in zip(columns.T, labels):
            ax.plot(t * 1e6, (column - column[before][-1]) * scale, label=label)
        ax.set_xlim(2.95, min(3.6, t[-1] * 1e6))              # the step and its ringing
        ax.set_title(f"{title} ({name}.dat)")
        ax.set_xlabel("time (us)")
        ax.set_ylabel(ylabel)
        ax.grid(True, alpha=0.3)
        ax.legend()
    ax = axes[1, 1]
    t, columns = data["su1_out"][:, 0], data["su1_out"][:, 1:]
    for column, label in zip(columns.T[0::2], ("I(OUTP)", "I(OUTN)")):
        ax.plot(t * 1e6, column * 1e6, label=label)
    ax.set_title("start-up, supply ramped in 10 us (su1_out.dat)")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("output current (uA)")
    ax.grid(True, alpha=0.3)
    ax.legend()
    return finish(fig, f"Step responses and start-up, whole cell, {kind}, tt", "benches stab and startup", run)


PLOTS = {"gm.png": plot_gm, "thd.png": plot_thd, "terr.png": plot_terr, "rout.png": plot_rout,
         "noise.png": plot_noise, "steps.png": plot_steps}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isemo.plots", description=__doc__.split("\n")[0])
    parser.add_argument("run", help="the folder of a sign-off run (build/signoff/isemo)")
    parser.add_argument("out", help="the folder for the PNG files (docs/plots)")
    args = parser.parse_args(argv)
    figures_made, errors = {}, []
    if not (Path(args.run) / "spec").is_dir():
        errors.append(f"{args.run}: no folder spec/ in it; not the folder of a sign-off run")
    else:
        for name, plot in PLOTS.items():
            try:
                figures_made[name] = plot(args.run)
            except (PlotError, measure.MeasureError) as error:
                errors.append(f"{name}: {error}")
    if errors:
        for error in errors:
            print(f"isemo.plots: {error}", file=sys.stderr)
        print("isemo.plots: no plot written", file=sys.stderr)
        plt.close("all")
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, fig in figures_made.items():
        fig.savefig(out / name, dpi=DPI, metadata={"Software": None})
        plt.close(fig)
        print(f"wrote {out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
