"""Measurements that ISEMO's benches make beyond ngspice's own meas.

Each bench writes its waveform with ngspice's wrdata into its run folder ($SIGNOFF_DIR); the
bench's post command runs this module, which reads the file and prints figures as
`name = number`, the form that signoff judges. A missing, empty or garbled file is an error
(MeasureError, exit status 2): a figure is never printed from data that was not read.

    python3 -m isemo.measure thd FILE --f0 1e6 [--periods 4] [--name thd_db]
    python3 -m isemo.measure settle FILE --t0 10e-6 [--tol 0.02 | --band 0.4e-6] [--name t_settle_us]
    python3 -m isemo.measure overshoot FILE --t0 3e-6 [--name overshoot_pct]

FILE may name $SIGNOFF_DIR, as in "$SIGNOFF_DIR/thd.dat"; a relative name is taken inside
$SIGNOFF_DIR where that is set.
"""

import argparse
import math
import os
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


def settle_time(t, y, t0, tol, final=None, band=None):
    """Time after t0 until y stays within tol (a fraction) of its final value; 0 if it never leaves.

    The final value is the last sample unless given. The band is tol * |final|, or `band`
    (absolute) where given, for a signal whose final value is near zero.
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
    p = sub.add_parser("overshoot", help="overshoot of each value column, in percent")
    p.add_argument("file")
    p.add_argument("--t0", type=float, required=True)
    p.add_argument("--name", default="overshoot_pct")
    args = parser.parse_args(argv)
    try:
        data = read_wrdata(_path(args.file))
        t, columns = data[:, 0], data[:, 1:]
        if args.what == "thd":
            signals = [columns[:, 0] - columns[:, 1]] if args.diff else list(columns.T)
            if args.diff and columns.shape[1] < 2:
                raise MeasureError("--diff needs two value columns")
            for y in signals:
                print(f"{args.name} = {thd_db(t, y, args.f0, args.periods):.4f}")
                print(f"hd3_db = {hd_db(t, y, args.f0, 3, args.periods):.4f}")
        elif args.what == "settle":
            for y in columns.T:
                print(f"{args.name} = {settle_time(t, y, args.t0, args.tol, band=args.band) * 1e6:.4f}")
        else:
            for y in columns.T:
                print(f"{args.name} = {overshoot_pct(t, y, args.t0):.4f}")
    except MeasureError as error:
        print(f"isemo.measure: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
