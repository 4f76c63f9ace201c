"""Measurements that ISEMO's benches make beyond ngspice's own meas.

Each bench writes its waveform with ngspice's wrdata into its run folder ($SIGNOFF_DIR); the
bench's post command runs this module, which reads the file and prints figures as
`name = number`, the form that signoff judges. A missing, empty or garbled file is an error
(MeasureError, exit status 2): a figure is never printed from data that was not read.

    python3 -m isemo.measure thd FILE --f0 1e6 [--periods 4] [--name thd_db]
    python3 -m isemo.measure settle FILE --t0 10e-6 [--tol 0.02 | --band 0.4e-6] [--paired] [--name t_settle_us]
    python3 -m isemo.measure overshoot FILE --t0 3e-6 [--name overshoot_pct]
    python3 -m isemo.measure ring FILE --t0 3e-6 [--name overshoot_pct]
    python3 -m isemo.measure flatness FILE --ref 1e6 --at 10e6 20e6 30e6 --to 100e6 [--name gm]
    python3 -m isemo.measure noise-split FILE.raw --band 1e3 30e6 [--name noise_pct]
    python3 -m isemo.measure loop FILE_V FILE_I [--name LOOP]

FILE may name $SIGNOFF_DIR, as in "$SIGNOFF_DIR/thd.dat"; a relative name is taken inside
$SIGNOFF_DIR where that is set.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The input can't give the figure: missing or garbled file, too short a record, no signal."""


# --- Reading -------------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file as a 2-D array (rows are samples).

    wrdata writes, for each vector, a pair of columns (scale, value): `t y1 t y2 ...`. The
    result keeps the first scale column and every value column: [t, y1, y2, ...].
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the simulation run and write it?)")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if rows and len(values) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(values)} columns where earlier rows have {len(rows[0])}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows of data; a waveform needs many")
    data = np.array(rows)
    if data.shape[1] % 2:
        raise MeasureError(f"{path}: {data.shape[1]} columns; wrdata writes pairs of scale and value")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale column does not rise strictly (swapped or repeated samples)")
    return np.column_stack([scale] + [data[:, k] for k in range(1, data.shape[1], 2)])


def read_raw(path):
    """Names and values of the first plot of an ngspice ASCII raw file (`set filetype=ascii`,
    `write FILE`), as (names, array) with one row a point. Real plots only."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the simulation run and write it?)")
    text = path.read_text(errors="replace")
    head, values = (text.split("\nValues:\n", 1) + [""])[:2]
    fields = dict(line.split(":", 1) for line in head.splitlines() if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: not an ngspice ASCII raw file (no variable or point count)") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: a complex plot; only real plots are read")
    listing = head.split("Variables:\n", 1)[-1].splitlines()[:count]
    names = []
    for line in listing:
        words = line.split()
        if len(words) < 2:
            raise MeasureError(f"{path}: garbled variable line {line[:60]!r}")
        name = words[1]
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    if len(names) != count or points < 1:
        raise MeasureError(f"{path}: {len(names)} variables listed where {count} are announced, {points} points")
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: the values hold a word that is not a number") from None
    if numbers.size != points * (count + 1):
        raise MeasureError(f"{path}: {numbers.size} numbers where {points} points of {count} variables need {points * (count + 1)}")
    table = numbers.reshape(points, count + 1)
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: the points are out of order or hold values that are not finite")
    return names, table[:, 1:]


# --- Figures ---------------------------------------------------------------------------------

def uniform(t, y, start, stop, points):
    """y resampled on `points` equal steps from start (inclusive) to stop (exclusive)."""
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise MeasureError(f"the record spans {t[0]:.4g} to {t[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, t, y)


def harmonics(t, y, f0, periods=4, count=9, points_per_period=256):
    """Amplitudes of the fundamental and its harmonics 2..count over the last `periods` periods.

    The record is resampled over a whole number of periods, so each harmonic falls on one FFT bin
    (no window is needed); the mean is removed first.
    """
    if f0 <= 0 or periods < 1:
        raise MeasureError("the fundamental and the number of periods must be positive")
    stop = t[-1]
    start = stop - periods / f0
    points = periods * points_per_period
    if count * periods >= points // 2:
        raise MeasureError("too few points for that many harmonics")
    samples = uniform(t, y, start, stop, points)
    spectrum = np.fft.rfft(samples - samples.mean()) * 2 / points
    amplitudes = np.abs(spectrum[[periods * k for k in range(1, count + 1)]])
    if not amplitudes[0] > 1e-6 * np.max(np.abs(spectrum[1:])):
        raise MeasureError("no fundamental at f0: the signal is flat or of another frequency")
    return amplitudes


def thd_db(t, y, f0, periods=4, count=9):
    """Total harmonic distortion in dBc: the harmonics 2..count over the fundamental."""
    amplitudes = harmonics(t, y, f0, periods, count)
    return 20 * math.log10(math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0] + 1e-300)


def hd_db(t, y, f0, order, periods=4):
    """The harmonic of this order over the fundamental, in dBc."""
    amplitudes = harmonics(t, y, f0, periods, max(order, 2))
    return 20 * math.log10(amplitudes[order - 1] / amplitudes[0] + 1e-300)


def slope(x, y):
    """Least-squares slope dy/dx."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or len(x) != len(y) or np.ptp(x) == 0:
        raise MeasureError("a slope needs two or more points at different x")
    return float(np.polyfit(x, y, 1)[0])


def settle_time(t, y, t0, tol, final=None, band=None, open_end=False):
    """Time after t0 until y stays within tol (a fraction) of its final value; 0 if it never leaves.

    The final value is the last sample unless given (a start-up is judged against the working
    operating point, never against the run's own end, where a dead cell sits). The band is
    tol * |final|, or `band` (absolute) where given, for a signal whose final value is near zero.
    A signal still outside the band at the end of the record is an error, or, with open_end,
    gives the record's length after t0: a lower bound.
    """
    final = y[-1] if final is None else final
    band = tol * abs(final) if band is None else band
    if band <= 0:
        raise MeasureError("the final value is zero, so a relative band has no width")
    after = t >= t0
    if not np.any(after):
        raise MeasureError(f"the record ends at {t[-1]:.4g} s, before t0 = {t0:.4g} s")
    outside = after & (np.abs(y - final) > band)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(t) - 1:
        if open_end:
            return float(t[-1] - t0)
        raise MeasureError("the signal is still outside the band at the end of the record")
    return float(t[last + 1] - t0)


def overshoot_pct(t, y, t0):
    """Overshoot of a step at t0, in percent of the step: (extreme past final) / (final - initial).

    Works for rising and falling steps; 0 where the response never passes its final value.
    The initial value is the last sample before t0, the final the last sample of the record.
    """
    before = t < t0
    if not np.any(before) or np.all(before):
        raise MeasureError(f"t0 = {t0:.4g} s is not inside the record")
    initial, final = y[before][-1], y[-1]
    step = final - initial
    if step == 0:
        raise MeasureError("the output did not move: no step to judge")
    after = y[~before]
    beyond = np.max((after - final) * np.sign(step))
    return float(max(beyond, 0.0) / abs(step) * 100)


def ring_pct(t, y, t0):
    """Overshoot of a regulated node after a disturbance at t0, in percent: how far it passes its
    settled value, on the far side, after its largest excursion from it, in percent of that
    excursion.

    The settled value is the last sample. A loop that recovers without passing it gives 0; an
    underdamped one gives the ratio of its second extreme to its first, which for a second-order
    loop is the overshoot that the same loop gives on a step of its own. The node must have
    settled: its largest excursion in the first half of the record after t0, and its last tenth
    within 2% of that excursion.
    """
    before = t < t0
    if not np.any(before) or np.all(before):
        raise MeasureError(f"t0 = {t0:.4g} s is not inside the record")
    after_t, deviation = t[~before], y[~before] - y[-1]
    k = int(np.argmax(np.abs(deviation)))
    first = deviation[k]
    if first == 0:
        raise MeasureError("the node did not move: no excursion to judge")
    if after_t[k] - t0 > (t[-1] - t0) / 2:
        raise MeasureError(f"the largest excursion comes at {after_t[k]:.4g} s, late in the record: the node has not settled")
    tail = deviation[after_t >= t[-1] - (t[-1] - t0) / 10]
    if np.ptp(tail) > 0.02 * abs(first):
        raise MeasureError(f"the last tenth of the record still moves by {np.ptp(tail) / abs(first):.1%} of the largest excursion: the node has not settled")
    beyond = float(np.max(-np.sign(first) * deviation[k:]))
    return beyond / abs(first) * 100 if beyond > 0 else 0.0


# --- Frequency responses ------------------------------------------------------------------

def at_frequency(f, y, f0):
    """y at f0, interpolated linearly on log f (the sweep's own grid)."""
    f, y = np.asarray(f, float), np.asarray(y, float)
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{f0:.4g} Hz is outside the sweep, {f[0]:.4g} to {f[-1]:.4g} Hz")
    return float(np.interp(math.log(f0), np.log(f), y))


def peak(f, y, stop):
    """(value, frequency) of the largest y from the sweep's start up to `stop`. A maximum inside
    the grid is refined by the parabola through it and its two neighbours, on log f."""
    f, y = np.asarray(f, float), np.asarray(y, float)
    keep = f <= stop * (1 + 1e-9)
    if keep.sum() < 3:
        raise MeasureError(f"fewer than three points of the sweep lie below {stop:.4g} Hz")
    f, y = f[keep], y[keep]
    k = int(np.argmax(y))
    if k in (0, len(y) - 1):
        return float(y[k]), float(f[k])
    x = np.log(f[k - 1:k + 2])
    a, b, c = np.polyfit(x - x[1], y[k - 1:k + 2], 2)
    if a >= 0:
        return float(y[k]), float(f[k])
    top = -b / (2 * a)
    return float(c - b * b / (4 * a)), float(math.exp(x[1] + top))


# --- Loops ----------------------------------------------------------------------------------

def return_ratio(tv, ti):
    """Loop gain from Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2), where Tv is
    the voltage-injection ratio and Ti the current-injection ratio at the same break."""
    return (tv * ti - 1) / (tv + ti + 2)


def probe_return_ratio(data_v, data_i, injected=1.0):
    """(f, T) from a loop probe's two ac runs (benches/stab_loops.sp).

    data_v: columns f, Re v_r, Im v_r, Re v_f, Im v_f, with a voltage injected between the return
    side r and the forward side f: Tv = -v_r / v_f. data_i: columns f, Re i_f, Im i_f, with
    `injected` A driven into r, of which i_f goes on into f and i_r = injected - i_f into the
    return side: Ti = i_r / i_f.
    """
    if data_v.shape[1] != 5 or data_i.shape[1] != 3:
        raise MeasureError(f"a loop probe needs 4 value columns of run V and 2 of run I, not {data_v.shape[1] - 1} and {data_i.shape[1] - 1}")
    f = data_v[:, 0]
    if data_i.shape[0] != len(f) or not np.allclose(data_i[:, 0], f, rtol=1e-9):
        raise MeasureError("runs V and I of a loop probe are not on the same frequencies")
    v_r = data_v[:, 1] + 1j * data_v[:, 2]
    v_f = data_v[:, 3] + 1j * data_v[:, 4]
    i_f = data_i[:, 1] + 1j * data_i[:, 2]
    if np.any(v_f == 0) or np.any(i_f == 0):
        raise MeasureError("the probe's forward side took no signal: the loop is not broken where the probe sits")
    return f, return_ratio(-v_r / v_f, (injected - i_f) / i_f)


def phase_margin(f, t):
    """(margin in degrees, frequency) at the worst crossing of |T| through 1.

    T is the loop gain, positive at low frequency for negative feedback; its phase is unwrapped
    from the sweep's first point, which must have |T| > 1 and a phase within 90 degrees of 0. At
    each crossing (found on log f against log |T|) the margin is 180 degrees plus the phase;
    the least margin of all crossings is returned, with its frequency.
    """
    f, t = np.asarray(f, float), np.asarray(t, complex)
    magnitude = np.abs(t)
    if len(f) < 2 or np.any(np.diff(f) <= 0) or np.any(magnitude == 0):
        raise MeasureError("a loop gain needs a rising frequency sweep with no zero points")
    phase = np.degrees(np.unwrap(np.angle(t)))
    if not magnitude[0] > 1:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} at {f[0]:.4g} Hz: no loop gain at the sweep's start")
    if abs(phase[0]) >= 90:
        raise MeasureError(f"T's phase is {phase[0]:.1f} deg at {f[0]:.4g} Hz: positive feedback, or a sign slip in the probe")
    level = np.log(magnitude)
    found = []
    for k in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[k] / (level[k] - level[k + 1])
        crossing = math.exp(math.log(f[k]) + share * math.log(f[k + 1] / f[k]))
        found.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), crossing))
    if not found:
        raise MeasureError(f"|T| stays above 1 up to {f[-1]:.4g} Hz: widen the sweep")
    margin, crossing = min(found)
    return float(margin), float(crossing)


# --- Noise ------------------------------------------------------------------------------------

# Blocks of the whole cell (cells/isemo.spice) by device path; the first that matches takes the
# device. The V-I is split into its pair, R_deg, the input followers (with their sinks and
# their sinks' bias) and the tail. Device names inside a drawn mirror are the extraction's, so
# a mirror is taken whole by its instance; its M1 alone is a subset read on the schematic only.
NOISE_BLOCKS = [
    ("mirn", r"xdut\.xmn_"),
    ("mirp", r"xdut\.xmp_"),
    ("vi_pair", r"xdut\.xvi\.xm[12]\."),
    ("vi_rdeg", r"xdut\.xvi\.xrdg"),
    ("vi_foll", r"xdut\.xvi\.x(mf|ms|rs|mb|rb)"),
    ("vi_tail", r"xdut\.xvi\.xmt"),
    ("vi_other", r"xdut\.xvi\."),
    ("bias", r"xdut\.xbias\."),
    ("switches", r"xdut\.x(sa|sb|sop|son|da|db|ta|tb|pp|pn)\."),
    ("source", r"xsrc\."),
    ("other", r""),
]
NOISE_SUBSETS = [("mirn_m1", r"xdut\.xmn_[ab]\.xm1[a-z]?\."), ("mirp_m1", r"xdut\.xmp_[ab]\.xm1[a-z]?\.")]


def band_power(f, density, f_lo, f_hi):
    """Integral of a noise density (per root hertz) squared over f_lo..f_hi, the sweep's grid.

    Between grid points the power density follows a power law, as ngspice integrates it; past
    the last point, up to f_hi, it stays at the last point's value (a sweep that ends short of
    its stop frequency); f_lo must be on the grid's first point.
    """
    f, power = np.asarray(f, float), np.asarray(density, float) ** 2
    if abs(f[0] - f_lo) > 1e-6 * f_lo or f[-1] > f_hi * (1 + 1e-9) or len(f) < 2:
        raise MeasureError(f"the sweep runs {f[0]:.4g} to {f[-1]:.4g} Hz, not from {f_lo:.4g} up to at most {f_hi:.4g} Hz")
    total = power[-1] * (f_hi - f[-1])
    for f0, f1, p0, p1 in zip(f[:-1], f[1:], power[:-1], power[1:]):
        if p0 <= 0 or p1 <= 0:
            total += (p0 + p1) / 2 * (f1 - f0)
            continue
        slope = math.log(p1 / p0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def noise_devices(names, table):
    """{device path: output noise density} from ngspice's noise1 plot, each device's total only.

    ngspice names a device's output density onoise.m.PATH or onoise_r.PATH (the letter is the
    device type) and each of its sources that name plus .id, _thermal and the like: a name that
    extends another by '.' or '_' is such a part and is left out.
    """
    columns = {name: table[:, k] for k, name in enumerate(names) if name.startswith("onoise") and name != "onoise_spectrum"}
    devices = {}
    for name, density in columns.items():
        if any(name[:k] in columns for k, char in enumerate(name) if char in "._" and k > len("onoise")):
            continue
        path = re.sub(r"^onoise[._](?:[a-z]\.)?", "", name)
        devices[path] = density
    if not devices:
        raise MeasureError("no device's noise in the plot: run .noise with a summary (pts_per_summary 1)")
    return devices


def noise_split(names, table, f_lo, f_hi):
    """Shares (percent) of the output noise power over f_lo..f_hi by block (NOISE_BLOCKS), and of
    the subsets of NOISE_SUBSETS that are found. The devices' powers must add up to that of
    onoise_spectrum within 0.1%, so no device is missed or counted twice."""
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise MeasureError("the plot has no frequency or onoise_spectrum: not ngspice's noise1 plot")
    f = table[:, names.index("frequency")]
    total = band_power(f, table[:, names.index("onoise_spectrum")], f_lo, f_hi)
    powers = {path: band_power(f, density, f_lo, f_hi) for path, density in noise_devices(names, table).items()}
    if total <= 0 or abs(sum(powers.values()) / total - 1) > 1e-3:
        raise MeasureError(f"the devices' noise powers add up to {sum(powers.values()):.4g} V^2, the output's is {total:.4g} V^2")
    shares = {name: 0.0 for name, _ in NOISE_BLOCKS}
    for path, power in powers.items():
        block = next(name for name, pattern in NOISE_BLOCKS if re.match(pattern, path))
        shares[block] += 100 * power / total
    for name, pattern in NOISE_SUBSETS:
        found = [power for path, power in powers.items() if re.match(pattern, path)]
        if found:
            shares[name] = 100 * sum(found) / total
    return shares


def worst(values):
    """The value farthest from zero (a signed figure judged within +-limit)."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=abs)


# --- Command line ----------------------------------------------------------------------------

def _path(name):
    path = Path(os.path.expandvars(name))
    folder = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and folder:
        path = Path(folder) / path
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isemo.measure", description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    p = sub.add_parser("thd", help="THD of each value column (dBc), and of their difference")
    p.add_argument("file")
    p.add_argument("--f0", type=float, required=True)
    p.add_argument("--periods", type=int, default=4)
    p.add_argument("--name", default="thd_db")
    p.add_argument("--diff", action="store_true", help="judge column 1 minus column 2 (the differential current)")
    p = sub.add_parser("settle", help="settling time of each value column, in us")
    p.add_argument("file")
    p.add_argument("--t0", type=float, required=True)
    p.add_argument("--tol", type=float, default=0.02)
    p.add_argument("--band", type=float, help="an absolute band, in the signal's unit, in place of --tol")
    p.add_argument("--name", default="t_settle_us")
    p.add_argument("--paired", action="store_true",
                   help="value columns come in pairs (signal, its reference): each signal is judged against its reference's value, not its own last sample; a signal still outside at the end prints the record's length after t0, a lower bound")
    p = sub.add_parser("overshoot", help="overshoot of each value column, in percent")
    p.add_argument("file")
    p.add_argument("--t0", type=float, required=True)
    p.add_argument("--name", default="overshoot_pct")
    p = sub.add_parser("ring", help="overshoot of each value column past its settled value after a disturbance, in percent of its largest excursion")
    p.add_argument("file")
    p.add_argument("--t0", type=float, required=True)
    p.add_argument("--name", default="overshoot_pct")
    p = sub.add_parser("flatness", help="|y| at frequencies over its value at a reference, and its peak")
    p.add_argument("file")
    p.add_argument("--ref", type=float, required=True, help="reference frequency, Hz")
    p.add_argument("--at", type=float, nargs="+", required=True, help="frequencies to compare, Hz")
    p.add_argument("--to", type=float, required=True, help="the peak is sought up to here, Hz")
    p.add_argument("--name", default="gm")
    p.add_argument("--unit", default="", help="the file's unit, appended to the peak's name")
    p = sub.add_parser("noise-split", help="shares of the output noise power by block, from a noise1 plot")
    p.add_argument("file")
    p.add_argument("--band", type=float, nargs=2, required=True, metavar=("F_LO", "F_HI"))
    p.add_argument("--name", default="noise_pct")
    p = sub.add_parser("loop", help="phase margin of a loop probe's two ac runs")
    p.add_argument("file_v")
    p.add_argument("file_i")
    p.add_argument("--name", required=True)
    args = parser.parse_args(argv)
    try:
        if args.what == "noise-split":
            names, table = read_raw(_path(args.file))
            for block, share in noise_split(names, table, *args.band).items():
                print(f"{args.name}_{block} = {share:.4f}")
            return 0
        if args.what == "loop":
            f, gain = probe_return_ratio(read_wrdata(_path(args.file_v)), read_wrdata(_path(args.file_i)))
            margin, crossing = phase_margin(f, gain)
            print(f"pm_{args.name}_deg = {margin:.4f}")
            print(f"fc_{args.name}_mhz = {crossing / 1e6:.4f}")
            return 0
        data = read_wrdata(_path(args.file))
        t, columns = data[:, 0], data[:, 1:]
        if args.what == "flatness":
            unit = f"_{args.unit}" if args.unit else ""
            for y in np.abs(columns.T):
                reference = at_frequency(t, y, args.ref)
                if not reference > 0:
                    raise MeasureError(f"|y| is 0 at the reference, {args.ref:.4g} Hz")
                for f0 in args.at:
                    print(f"{args.name}_ratio_{f0 / 1e6:g}m = {at_frequency(t, y, f0) / reference:.5f}")
                value, frequency = peak(t, y, args.to)
                print(f"{args.name}_peak{unit} = {value:.5g}")
                print(f"{args.name}_peak_mhz = {frequency / 1e6:.4f}")
        elif args.what == "thd":
            signals = [columns[:, 0] - columns[:, 1]] if args.diff else list(columns.T)
            if args.diff and columns.shape[1] < 2:
                raise MeasureError("--diff needs two value columns")
            for y in signals:
                print(f"{args.name} = {thd_db(t, y, args.f0, args.periods):.4f}")
                print(f"hd3_db = {hd_db(t, y, args.f0, 3, args.periods):.4f}")
        elif args.what == "ring":
            for y in columns.T:
                print(f"{args.name} = {ring_pct(t, y, args.t0):.4f}")
        elif args.what == "settle":
            if not args.paired:
                for y in columns.T:
                    print(f"{args.name} = {settle_time(t, y, args.t0, args.tol, band=args.band) * 1e6:.4f}")
            elif columns.shape[1] % 2:
                raise MeasureError(f"--paired needs value columns in (signal, reference) pairs; the file has {columns.shape[1]}")
            else:
                for y, ref in zip(columns.T[0::2], columns.T[1::2]):
                    if np.ptp(ref) > 1e-9 * max(abs(ref[0]), 1e-30):
                        raise MeasureError("a reference column is not constant: it must hold the operating point's value")
                    value = settle_time(t, y, args.t0, args.tol, final=ref[0], band=args.band, open_end=True)
                    if value == t[-1] - args.t0 and abs(y[-1] - ref[0]) > (args.band or args.tol * abs(ref[0])):
                        print(f"isemo.measure: still outside the band at the end of the record; {value * 1e6:.4f} us is a lower bound", file=sys.stderr)
                    print(f"{args.name} = {value * 1e6:.4f}")
        else:
            for y in columns.T:
                print(f"{args.name} = {overshoot_pct(t, y, args.t0):.4f}")
    except MeasureError as error:
        print(f"isemo.measure: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
