"""Tests of isemo.measure on signals with known answers, on both orders, and on bad input."""

import math
from pathlib import Path

import numpy as np
import pytest

from isemo import measure
from isemo.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def sine_record(f0, amplitudes, periods=6, points=3000, jitter=True):
    """A sum of harmonics on a non-uniform time grid, as ngspice's variable step gives."""
    t = np.linspace(0, periods / f0, points)
    if jitter:
        t[1:-1] += (np.random.default_rng(1).random(points - 2) - 0.5) * 0.3 * (t[1] - t[0])
    y = 20e-6 + sum(a * np.sin(2 * np.pi * f0 * (k + 1) * t) for k, a in enumerate(amplitudes))
    return t, y


def write(path, t, *columns):
    with open(path, "w") as out:
        for i in range(len(t)):
            out.write("".join(f" {t[i]:.12e} {c[i]:.12e}" for c in columns) + "\n")


def test_known_hd3():
    t, y = sine_record(1e6, [15e-6, 0, 0.15e-6])           # HD3 = 1% = -40 dBc
    assert measure.hd_db(t, y, 1e6, 3) == pytest.approx(-40.0, abs=0.05)
    assert measure.thd_db(t, y, 1e6) == pytest.approx(-40.0, abs=0.05)


def test_hd3_twice_as_large_is_6db_up():
    t, y = sine_record(1e6, [15e-6, 0, 0.30e-6])           # a factor of 2 must show as +6 dB
    assert measure.hd_db(t, y, 1e6, 3) == pytest.approx(-33.98, abs=0.05)


def test_thd_adds_harmonics_in_power():
    t, y = sine_record(1e6, [1.0, 0.003, 0.004])           # sqrt(3^2 + 4^2) = 5e-3 -> -46.02 dBc
    assert measure.thd_db(t, y, 1e6) == pytest.approx(-46.02, abs=0.05)


def test_thd_of_wrong_f0_is_not_the_same():
    t, y = sine_record(1e6, [1.0, 0, 0.01], periods=12, points=8000)
    with pytest.raises(MeasureError, match="no fundamental"):  # at half the frequency the bin is empty
        measure.thd_db(t, y, 0.5e6)


def test_known_slope_and_sign():
    x = np.array([1.71, 1.80, 1.89])
    assert measure.slope(x, 2e-9 * x + 20e-6) == pytest.approx(2e-9, rel=1e-6)
    assert measure.slope(x[::-1], (-2e-9 * x + 20e-6)[::-1]) == pytest.approx(-2e-9, rel=1e-6)


def test_overshoot_rising_and_falling_steps():
    t = np.linspace(0, 10e-6, 2001)
    ring = np.where(t >= 3e-6, 1 - np.exp(-(t - 3e-6) / 0.2e-6) * np.cos(2 * np.pi * (t - 3e-6) / 1e-6), 0)
    up = 20e-6 + 5e-6 * ring
    down = 20e-6 - 5e-6 * ring
    peak = (np.max(ring) - ring[-1]) * 100
    assert measure.overshoot_pct(t, up, 3e-6) == pytest.approx(peak, rel=1e-6)
    assert measure.overshoot_pct(t, down, 3e-6) == pytest.approx(peak, rel=1e-6)
    assert 5 < peak < 50


def test_overshoot_is_zero_for_a_plain_rise():
    t = np.linspace(0, 10e-6, 2001)
    y = np.where(t >= 3e-6, 1 - np.exp(-(t - 3e-6) / 0.5e-6), 0)
    assert measure.overshoot_pct(t, y, 3e-6) == pytest.approx(0, abs=1e-9)


def test_settle_time_known():
    t = np.linspace(0, 40e-6, 40001)
    y = np.where(t < 10e-6, 0.0, 20e-6 * (1 - np.exp(-(t - 10e-6) / 1e-6)))
    # within 2% once exp(-x/tau) < 0.02: x = tau * ln 50 = 3.912 us
    assert measure.settle_time(t, y, 10e-6, 0.02) == pytest.approx(3.912e-6, abs=2e-9)
    assert measure.settle_time(t, -y, 10e-6, 0.02) == pytest.approx(3.912e-6, abs=2e-9)


def test_settle_time_absolute_band_near_zero():
    t = np.linspace(0, 40e-6, 40001)
    y = np.where(t < 10e-6, 20e-6, 20e-6 * np.exp(-(t - 10e-6) / 1e-6))   # falls to 0 A
    # within 0.4 uA once 20 exp(-x/tau) < 0.4: x = tau ln 50
    assert measure.settle_time(t, y, 10e-6, 0.02, final=0.0, band=0.4e-6) == pytest.approx(3.912e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(t, y, 10e-6, 0.02, final=0.0)                # a relative band around 0 is empty


def test_settle_time_fails_when_never_settled():
    t = np.linspace(0, 1e-6, 101)
    y = np.sin(2 * np.pi * 3e6 * t) + 1
    with pytest.raises(MeasureError):
        measure.settle_time(t, y, 0.5e-6, 0.02, final=5.0)


def test_worst_in_both_orders():
    assert measure.worst([0.1, -0.3]) == -0.3
    assert measure.worst([-0.3, 0.1]) == -0.3
    assert measure.worst([0.2, -0.1]) == 0.2
    assert measure.worst([-0.1, 0.2]) == 0.2


def test_read_wrdata_pairs(tmp_path):
    t = np.linspace(0, 1e-6, 5)
    write(tmp_path / "a.dat", t, t * 2, t * 3)
    data = measure.read_wrdata(tmp_path / "a.dat")
    assert data.shape == (5, 3)
    assert np.allclose(data[:, 2], t * 3)


@pytest.mark.parametrize("name", ["garbled.dat", "ragged.dat", "swapped_scale.dat"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.dat")


def test_cli_thd_prints_and_fails(tmp_path, capsys, monkeypatch):
    t, y = sine_record(1e6, [15e-6, 0, 0.15e-6])
    write(tmp_path / "thd.dat", t, y + 1e-6, -y)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["thd", "thd.dat", "--f0", "1e6", "--diff"]) == 0
    out = capsys.readouterr().out
    value = float(out.split("thd_db =")[1].split()[0])
    assert value == pytest.approx(-40.0, abs=0.05)
    assert measure.main(["thd", "absent.dat", "--f0", "1e6"]) == 2
    assert "no such file" in capsys.readouterr().err
    assert measure.main(["thd", str(CASES / "garbled.dat"), "--f0", "1e6"]) == 2
