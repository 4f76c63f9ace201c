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


def disturbance(t, t0, amplitude, tau, period, second=None):
    """A regulated node at 0.33 V disturbed at t0: amplitude e^(-x/tau) cos(2 pi x/period) after
    t0 (its largest excursion at t0), plus a settled shift of 11 uV; `second` adds a later dip."""
    x = t - t0
    y = np.where(x >= 0, 0.33 + 11e-6 + amplitude * np.exp(-x / tau) * np.cos(2 * np.pi * x / period), 0.33)
    if second is not None:
        y = y - np.where(x >= 0, second * np.exp(-((x - 3 * period) / (0.1 * period)) ** 2), 0)
    return y


def ring_expected(tau, period):
    """The far-side extreme of e^(-x/tau) cos(w x) over its first: at w x = pi - atan(1/(w tau))."""
    w = 2 * math.pi / period
    phi = math.atan(1 / (w * tau))
    return 100 * math.exp(-(math.pi - phi) / w / tau) * math.cos(phi)


def test_ring_of_a_known_damped_disturbance_either_sign():
    t = np.linspace(0, 5.5e-6, 44001)
    for tau, period in ((20e-9, 40e-9), (10e-9, 40e-9)):
        expected = ring_expected(tau, period)
        up = disturbance(t, 3e-6, 400e-6, tau, period)
        assert measure.ring_pct(t, up, 3e-6) == pytest.approx(expected, rel=0.02)
        assert measure.ring_pct(t, 0.66 - up, 3e-6) == pytest.approx(expected, rel=0.02)
    # half the damping time: 38.7% -> 16.4%, no factor of 2 slips through
    assert ring_expected(20e-9, 40e-9) == pytest.approx(38.67, abs=0.01)
    assert ring_expected(10e-9, 40e-9) == pytest.approx(16.38, abs=0.01)


def test_ring_of_a_kick_is_the_same_loops_step_overshoot():
    # A second-order loop, zeta 0.3, fn 15 MHz: a fast edge kicks the node (its impulse response,
    # e^(-s x) sin(wd x)) and a step of its own gives exp(-pi zeta / sqrt(1 - zeta^2)) = 37.23%.
    t = np.linspace(0, 5.5e-6, 22001)
    zeta, wn = 0.3, 2 * math.pi * 15e6
    s, wd = zeta * wn, wn * math.sqrt(1 - zeta**2)
    x = np.clip(t - 3e-6, 0, None)
    kick = 0.343 + 7e-6 * (t >= 3e-6) + 4e-3 * np.exp(-s * x) * np.sin(wd * x)
    step = 20e-6 + 5e-6 * (t >= 3e-6) * (1 - np.exp(-s * x) * (np.cos(wd * x) + s / wd * np.sin(wd * x)))
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert expected == pytest.approx(37.23, abs=0.01)
    assert measure.ring_pct(t, kick, 3e-6) == pytest.approx(expected, rel=0.02)
    assert measure.ring_pct(t, 1.0 - kick, 3e-6) == pytest.approx(expected, rel=0.02)
    assert measure.overshoot_pct(t, step, 3e-6) == pytest.approx(expected, rel=0.02)


def test_ring_takes_the_largest_far_side_excursion_in_both_orders():
    t = np.linspace(0, 5.5e-6, 44001)
    first = ring_expected(20e-9, 40e-9)
    late = disturbance(t, 3e-6, 400e-6, 20e-9, 40e-9, second=200e-6)        # a later dip of 50%
    assert measure.ring_pct(t, late, 3e-6) == pytest.approx(50.0, abs=0.5)
    small = disturbance(t, 3e-6, 400e-6, 20e-9, 40e-9, second=20e-6)        # a later dip of 5%
    assert measure.ring_pct(t, small, 3e-6) == pytest.approx(first, rel=0.02)


def test_ring_is_zero_for_a_plain_recovery_and_refuses_bad_records():
    t = np.linspace(0, 5.5e-6, 44001)
    plain = np.where(t >= 3e-6, 0.33 + 11e-6 + 400e-6 * np.exp(-(t - 3e-6) / 20e-9), 0.33)
    assert measure.ring_pct(t, plain, 3e-6) == 0.0
    with pytest.raises(MeasureError, match="did not move"):
        measure.ring_pct(t, np.full_like(t, 0.33), 3e-6)
    with pytest.raises(MeasureError, match="not inside"):
        measure.ring_pct(t, plain, 6e-6)
    rising = np.where(t >= 3e-6, 0.33 + 1e-3 * (1 - np.exp(-(t - 3e-6) / 2e-6)), 0.33)   # not settled
    with pytest.raises(MeasureError, match="not settled"):
        measure.ring_pct(t[:-4000], rising[:-4000], 3e-6)


def test_cli_ring_prints_each_column_and_fails(tmp_path, capsys):
    t = np.linspace(0, 5.5e-6, 44001)
    write(tmp_path / "x.dat", t, disturbance(t, 3e-6, 400e-6, 20e-9, 40e-9), disturbance(t, 3e-6, -1e-3, 10e-9, 40e-9))
    assert measure.main(["ring", str(tmp_path / "x.dat"), "--t0", "3e-6"]) == 0
    values = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("overshoot_pct")]
    assert values == [pytest.approx(ring_expected(20e-9, 40e-9), rel=0.02), pytest.approx(ring_expected(10e-9, 40e-9), rel=0.02)]
    assert measure.main(["ring", str(tmp_path / "absent.dat"), "--t0", "3e-6"]) == 2
    assert measure.main(["ring", str(CASES / "garbled.dat"), "--t0", "3e-6"]) == 2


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


def test_cli_settle_paired_judges_against_the_reference(tmp_path, capsys):
    """A start-up judged against the operating point's value: a cell that settles to it reads its
    settling time; one that stays at a third of it (a dead mirror) reads the record's length, a
    lower bound, never 0; unequal columns in both orders; a reference that moves, a missing
    reference column, a missing or garbled file fail."""
    t = np.linspace(0, 40e-6, 40001)
    live = np.where(t < 10e-6, 0.0, 480e-6 * (1 - np.exp(-(t - 10e-6) / 1e-6)))   # 3.912 us
    dead = np.where(t < 10e-6, 0.0, 160e-6)                                        # flat, 1/3
    ref = np.full_like(t, 480e-6)
    write(tmp_path / "a.dat", t, live, ref, dead, ref)
    write(tmp_path / "b.dat", t, dead, ref, live, ref)
    for name, expected in (("a.dat", [3.912, 30.0]), ("b.dat", [30.0, 3.912])):
        assert measure.main(["settle", str(tmp_path / name), "--t0", "10e-6", "--paired"]) == 0
        out = capsys.readouterr()
        values = [float(line.split("=")[1]) for line in out.out.splitlines()]
        assert values == [pytest.approx(v, abs=2e-3) for v in expected]
        assert "lower bound" in out.err
    # the run's own end would have read the dead cell as settled at once
    assert measure.settle_time(t, dead, 10e-6, 0.02) == 0.0
    write(tmp_path / "moving.dat", t, live, live)
    assert measure.main(["settle", str(tmp_path / "moving.dat"), "--t0", "10e-6", "--paired"]) == 2
    write(tmp_path / "odd.dat", t, live, ref, dead)
    assert measure.main(["settle", str(tmp_path / "odd.dat"), "--t0", "10e-6", "--paired"]) == 2
    assert measure.main(["settle", str(tmp_path / "absent.dat"), "--t0", "10e-6", "--paired"]) == 2
    assert measure.main(["settle", str(CASES / "garbled.dat"), "--t0", "10e-6", "--paired"]) == 2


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


# --- Frequency responses: flatness and peak -------------------------------------------------

def resonance(f, f0=60e6, q=2.0):
    """|H| of a second-order low-pass with a known peak: Q / sqrt(1 - 1/(4 Q^2)) at
    f0 sqrt(1 - 1/(2 Q^2))."""
    x = f / f0
    return 1 / np.sqrt((1 - x * x) ** 2 + (x / q) ** 2)


def test_peak_of_a_known_resonance():
    f = np.logspace(6, 8, 201)                               # 100 points a decade, as gm.sp
    value, frequency = measure.peak(f, resonance(f), 100e6)
    assert value == pytest.approx(2 / math.sqrt(1 - 1 / 16), rel=1e-3)
    assert frequency == pytest.approx(60e6 * math.sqrt(1 - 1 / 8), rel=2e-3)


def test_peak_picks_the_higher_of_two_in_both_orders():
    f = np.logspace(6, 8, 201)
    low, high = resonance(f, 10e6, 1.5), resonance(f, 50e6, 3.0)
    assert measure.peak(f, low + 0.2 * high, 100e6)[1] == pytest.approx(10e6 * math.sqrt(1 - 1 / 4.5), rel=0.02)
    assert measure.peak(f, 0.2 * low + high, 100e6)[1] == pytest.approx(50e6 * math.sqrt(1 - 1 / 18), rel=0.02)


def test_peak_only_up_to_its_stop():
    f = np.logspace(6, 8.3, 231)
    value, frequency = measure.peak(f, resonance(f, 150e6, 4.0), 100e6)   # still rising at 100 MHz
    assert frequency == pytest.approx(100e6, rel=1e-6)
    assert value == pytest.approx(float(resonance(np.array([100e6]), 150e6, 4.0)[0]), rel=1e-6)


def test_value_at_a_frequency_and_outside():
    f = np.logspace(6, 8, 201)
    assert measure.at_frequency(f, resonance(f), 20e6) == pytest.approx(float(resonance(np.array([20e6]))[0]), rel=1e-4)
    with pytest.raises(MeasureError):
        measure.at_frequency(f, resonance(f), 200e6)


def test_cli_flatness(tmp_path, capsys):
    f = np.logspace(6, 8, 201)
    write(tmp_path / "gm.dat", f, 100 * resonance(f), 100 * resonance(f, 30e6, 1.0))
    assert measure.main(["flatness", str(tmp_path / "gm.dat"), "--ref", "1e6", "--at", "10e6", "30e6",
                         "--to", "100e6", "--name", "gm", "--unit", "us"]) == 0
    out = capsys.readouterr().out
    ratios = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("gm_ratio_30m")]
    assert ratios[0] == pytest.approx(float(resonance(np.array([30e6]))[0] / resonance(np.array([1e6]))[0]), rel=1e-4)
    assert ratios[1] == pytest.approx(1.0 / float(resonance(np.array([1e6]), 30e6, 1.0)[0]), rel=5e-4)
    peaks = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("gm_peak_us")]
    assert peaks[0] == pytest.approx(200 / math.sqrt(1 - 1 / 16), rel=1e-3)
    assert measure.main(["flatness", str(tmp_path / "absent.dat"), "--ref", "1e6", "--at", "10e6", "--to", "1e8"]) == 2


# --- Loops: double injection and phase margin -------------------------------------------------

def probe_runs(f, gain=10.0, r_in=10e3, c_in=1e-12, r_out=1e3, c_out=0.5e-12):
    """What the probe of stab_loops.sp reads on a loop whose return ratio is known: a controlled
    source -gain v_f behind r_out (with c_out at the return node r) drives the forward node f,
    loaded by r_in || c_in. Returns (data_v, data_i, T)."""
    s = 2j * np.pi * f
    y_in, y_out = 1 / r_in + s * c_in, s * c_out
    # run V: v_f - v_r = 1; the current r_out -> r feeds c_out and, through the source, y_in
    v_f = (1 / r_out + y_out) / (y_in + (gain + 1) / r_out + y_out)
    v_r = v_f - 1
    # run I: 1 A into the joined node: v (1/r_out + y_out + y_in) + gain v / r_out = 1
    v = 1 / (y_in + y_out + (1 + gain) / r_out)
    i_f = v * y_in
    # the return ratio at the controlled source: 1 V on its control comes back as
    # gain / r_out / (y_in + y_out + 1 / r_out) on the joined node
    t = gain / r_out / (y_in + 1 / r_out + y_out)
    data_v = np.column_stack([f, v_r.real, v_r.imag, v_f.real, v_f.imag])
    data_i = np.column_stack([f, i_f.real, i_f.imag])
    return data_v, data_i, t


def test_probe_gives_the_known_return_ratio():
    f = np.logspace(5, 10, 101)
    data_v, data_i, t = probe_runs(f)
    found_f, found_t = measure.probe_return_ratio(data_v, data_i)
    assert np.allclose(found_f, f)
    assert np.allclose(found_t, t, rtol=1e-9)
    assert abs(found_t[0]) == pytest.approx(10 * 10 / 11, rel=1e-6)     # A Rin / (Rin + Rout)


def test_probe_catches_a_swapped_side():
    f = np.logspace(5, 10, 101)
    data_v, data_i, t = probe_runs(f)
    swapped = data_v[:, [0, 3, 4, 1, 2]]                                  # r and f exchanged
    _, found = measure.probe_return_ratio(swapped, data_i)
    assert not np.allclose(found, t, rtol=0.1)
    with pytest.raises(MeasureError):
        measure.probe_return_ratio(data_v[:, :3], data_i)


def two_pole(f, t0, p1, p2):
    s = 1j * f
    return t0 / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_of_a_two_pole_loop():
    f = np.logspace(3, 10, 701)
    t0, p1, p2 = 1000.0, 1e4, 10e6
    # crossing: t0 = |1 + jf/p1| |1 + jf/p2|, solved on a fine grid
    fine = np.logspace(6, 9, 300001)
    fc = fine[np.argmin(np.abs(np.abs(two_pole(fine, t0, p1, p2)) - 1))]
    expected = 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))
    margin, crossing = measure.phase_margin(f, two_pole(f, t0, p1, p2))
    assert crossing == pytest.approx(fc, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 40 < margin < 60


def shaped_loop(f, phases):
    """A loop gain whose log10 |T| runs 2 -> 0 at 1 MHz -> -0.5 -> 0 at 10 MHz -> 0.3 -> 0 at
    10^7.6 Hz -> -2 (three crossings), with the phase (degrees) at 1 kHz, at the three crossings
    and at 10 GHz as given, linear on log f between."""
    lf = np.log10(f)
    level = np.interp(lf, [3, 6, 6.5, 7, 7.3, 7.6, 10], [2, 0, -0.5, 0, 0.3, 0, -2])
    phase = np.interp(lf, [3, 6, 7, 7.6, 10], phases)
    return 10 ** level * np.exp(1j * np.radians(phase))


def test_phase_margin_takes_the_worst_crossing_in_both_orders():
    f = np.logspace(3, 10, 700)
    margin, crossing = measure.phase_margin(f, shaped_loop(f, [-10, -150, -100, -120, -170]))
    assert margin == pytest.approx(30, abs=0.5)
    assert crossing == pytest.approx(1e6, rel=0.01)
    margin, crossing = measure.phase_margin(f, shaped_loop(f, [-10, -120, -100, -150, -170]))
    assert margin == pytest.approx(30, abs=0.5)
    assert crossing == pytest.approx(10 ** 7.6, rel=0.01)


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    f = np.logspace(3, 10, 701)
    with pytest.raises(MeasureError, match="positive feedback"):
        measure.phase_margin(f, -two_pole(f, 1000.0, 1e4, 50e6))
    with pytest.raises(MeasureError, match="stays above 1"):
        measure.phase_margin(f, two_pole(f, 1e9, 1e4, 50e6))
    with pytest.raises(MeasureError, match="no loop gain"):
        measure.phase_margin(f, two_pole(f, 0.5, 1e4, 50e6))


def test_cli_loop_prints_and_fails(tmp_path, capsys):
    f = np.logspace(5, 10, 101)
    data_v, data_i, t = probe_runs(f)
    write(tmp_path / "v.dat", f, *data_v[:, 1:].T)
    write(tmp_path / "i.dat", f, *data_i[:, 1:].T)
    assert measure.main(["loop", str(tmp_path / "v.dat"), str(tmp_path / "i.dat"), "--name", "toy"]) == 0
    out = capsys.readouterr().out
    assert float(out.split("pm_toy_deg =")[1].split()[0]) == pytest.approx(measure.phase_margin(f, t)[0], abs=1e-3)
    assert measure.main(["loop", str(tmp_path / "v.dat"), str(tmp_path / "absent.dat"), "--name", "toy"]) == 2


# --- Noise: band power and the split by block ---------------------------------------------------

def test_band_power_known_shapes():
    f = 1e3 * 10 ** (np.arange(90) / 20)                                  # dec 20 from 1 kHz
    white = np.full_like(f, 40e-9)
    assert measure.band_power(f, white, 1e3, 30e6) == pytest.approx((40e-9) ** 2 * (30e6 - 1e3), rel=1e-9)
    flicker = 1e-6 / np.sqrt(f)                                           # power 1e-12 / f
    expected = 1e-12 * math.log(f[-1] / 1e3) + 1e-12 / f[-1] * (30e6 - f[-1])
    assert measure.band_power(f, flicker, 1e3, 30e6) == pytest.approx(expected, rel=1e-9)
    steep = 1e-3 / f                                                      # power 1e-6 / f^2
    expected = 1e-6 * (1 / 1e3 - 1 / f[-1]) + 1e-6 / f[-1] ** 2 * (30e6 - f[-1])
    assert measure.band_power(f, steep, 1e3, 30e6) == pytest.approx(expected, rel=1e-9)
    assert measure.band_power(f, 2 * white, 1e3, 30e6) == pytest.approx(4 * measure.band_power(f, white, 1e3, 30e6))
    with pytest.raises(MeasureError):
        measure.band_power(f, white, 10e3, 30e6)


def noise_plot(path, shares, drop=None):
    """An ngspice ASCII raw noise1 plot whose devices carry these shares of a white output noise,
    each with its parts (.id, .1overf or _thermal), as ngspice writes them."""
    f = 1e3 * 10 ** (np.arange(90) / 20)
    names, columns = ["frequency"], [f]
    total = 0.0
    for device, share in shares.items():
        density = np.full_like(f, math.sqrt(share) * 1e-8)
        total += share
        if device == drop:
            continue
        names.append(device)
        columns.append(density)
        for part in ((".id", ".1overf") if device.startswith("onoise.m") else ("_thermal", "_1overf")):
            names.append(device + part)
            columns.append(density * (0.8 if part in (".id", "_thermal") else 0.6))
    names.append("onoise_spectrum")
    columns.append(np.full_like(f, math.sqrt(total) * 1e-8))
    lines = ["Title: noise", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(f)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for k in range(len(f)):
        lines.append(f" {k}\t{columns[0][k]:.15e}")
        lines += [f"\t{column[k]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


SHARES = {
    "onoise.m.xdut.xmn_a.xm1a.msky130_fd_pr__nfet_01v8_lvt": 0.20,
    "onoise.m.xdut.xmn_b.xm1a.msky130_fd_pr__nfet_01v8_lvt": 0.20,
    "onoise.m.xdut.xmn_a.xm2a.msky130_fd_pr__nfet_01v8_lvt": 0.10,
    "onoise.m.xdut.xmp_b.xm3.msky130_fd_pr__pfet_01v8": 0.05,
    "onoise_r.xdut.xvi.xrdga.x0.rbody": 0.25,
    "onoise.m.xdut.xvi.xm1.msky130_fd_pr__pfet_01v8": 0.15,
    "onoise_rita": 0.05,
}


def test_noise_split_known_shares(tmp_path):
    noise_plot(tmp_path / "n.raw", SHARES)
    names, table = measure.read_raw(tmp_path / "n.raw")
    shares = measure.noise_split(names, table, 1e3, 30e6)
    assert shares["mirn"] == pytest.approx(50.0, abs=1e-6)
    assert shares["mirp"] == pytest.approx(5.0, abs=1e-6)
    assert shares["vi_rdeg"] == pytest.approx(25.0, abs=1e-6)
    assert shares["vi_pair"] == pytest.approx(15.0, abs=1e-6)
    assert shares["other"] == pytest.approx(5.0, abs=1e-6)
    assert shares["mirn_m1"] == pytest.approx(40.0, abs=1e-6)
    assert "mirp_m1" not in shares                                      # no M1 of a PMOS mirror here
    assert sum(shares[name] for name, _ in measure.NOISE_BLOCKS) == pytest.approx(100.0)


def test_noise_split_refuses_a_missing_device(tmp_path):
    noise_plot(tmp_path / "n.raw", SHARES, drop="onoise_r.xdut.xvi.xrdga.x0.rbody")
    names, table = measure.read_raw(tmp_path / "n.raw")
    with pytest.raises(MeasureError, match="add up"):
        measure.noise_split(names, table, 1e3, 30e6)


@pytest.mark.parametrize("name", ["truncated_raw.txt", "garbled_raw.txt"])
def test_bad_raw_files_fail(name):
    assert (CASES / name).is_file()             # the case itself, not a missing file, must fail
    with pytest.raises(MeasureError, match="numbers where|not a number"):
        measure.read_raw(CASES / name)


def test_cli_noise_split_fails_on_bad_input(tmp_path, capsys):
    assert measure.main(["noise-split", str(tmp_path / "absent.raw"), "--band", "1e3", "30e6"]) == 2
    assert measure.main(["noise-split", str(CASES / "truncated_raw.txt"), "--band", "1e3", "30e6"]) == 2
    noise_plot(tmp_path / "n.raw", SHARES)
    assert measure.main(["noise-split", str(tmp_path / "n.raw"), "--band", "1e3", "30e6"]) == 0
    out = capsys.readouterr().out
    assert float(out.split("noise_pct_vi_rdeg =")[1].split()[0]) == pytest.approx(25.0, abs=1e-3)


# --- The loop probe's copy of a mirror (benches/stab_loops.py) ----------------------------------

def load_stab_loops():
    import importlib.util
    spec = importlib.util.spec_from_file_location("stab_loops", Path(__file__).parents[1] / "benches/stab_loops.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_probe_copy_moves_every_gate_of_the_broken_net():
    stab_loops = load_stab_loops()
    source = (Path(__file__).parents[1] / "cells/isemo_mirn.spice").read_text()
    text, added, sides = stab_loops.broken_mirror(source, "isemo_mirn", ["d1", "x"])
    assert added == ["d1", "d1_lpf", "x", "x_lpf"]
    gates = [line.split()[2] for line in text.splitlines() if line.startswith("x") and "fet" in line]
    before = [line.split()[2] for line in source.splitlines() if line.startswith("x") and "fet" in line]
    assert "d1" not in gates and "x" not in gates
    assert gates.count("d1_lpf") == before.count("d1") > 0
    assert gates.count("x_lpf") == before.count("x") > 0
    with pytest.raises(stab_loops.ProbeError):
        stab_loops.broken_mirror(source, "isemo_mirn", ["out1"])          # no gate on OUT1


def cell_text(name):
    return (Path(__file__).parents[1] / f"cells/{name}.spice").read_text()


def run_texts(mirn=None):
    """(run.sp, cells.spice) in the form of a stab run's: the top level inline in the deck, the
    mirrors in the cells (the landed NMOS mirror, or the text given)."""
    top = cell_text("isemo")
    run = "* run at tt\n.include cells.spice\n" + top + "\nxdut vdd 0 inp inn outp outn tm rst_n ita itb padp padn isemo\n.end\n"
    cells = "* The cells of bench stab\n" + (mirn or cell_text("isemo_mirn")) + "\n" + cell_text("isemo_mirp") + "\n"
    return run, cells


def gate_on(line, net):
    words = line.split()
    return bool(words) and words[0][:1].lower() == "x" and len(words) > 5 and "fet" in words[5] and words[2].lower() == net


def without_k2(mirn):
    """The NMOS mirror with no gate on x2 (OUT2's cascode on K, as first drawn)."""
    return "\n".join(line for line in mirn.splitlines() if not gate_on(line, "x2"))


def with_k2(mirn):
    """The NMOS mirror with an X2-side shifter (a gate on x2) and M3' on a gate of its own, k2."""
    mirn = without_k2(mirn)
    lines = []
    for line in mirn.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xm3p"):
            words[2] = "k2"
            line = " ".join(words)
        if line.lower().startswith(".ends"):
            lines += ["xpfx2 VSS x2 t3 t3 sky130_fd_pr__pfet_01v8 w=1.5 l=0.5",
                      "xnfx2 VDD t3 gk2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35",
                      "xm5k2 y2 gk2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5",
                      "xm5e2 k2 k2 y2 VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5"]
        lines.append(line)
    return "\n".join(lines)


def as_extracted(mirn):
    """The NMOS mirror renumbered as Magic writes it (X0, X1, ...) with a parasitic on x."""
    lines, count = [], 0
    for line in mirn.splitlines():
        if line[:1].lower() == "x":
            line = f"X{count} " + line.split(None, 1)[1]
            count += 1
        if line.lower().startswith(".ends"):
            lines.append("C0 x VSS 1.5f")
        lines.append(line)
    return "\n".join(lines)


def test_probe_top_level_has_both_sides_of_each_loop():
    stab_loops = load_stab_loops()
    run, cells = run_texts(without_k2(cell_text("isemo_mirn")))
    loops = stab_loops.loops_of(cells)
    assert [loop for loop, _, _ in loops] == ["n_d1g1", "n_k", "p_d1g1", "p_k"]      # no K2 loop here
    text = stab_loops.probe_cells(run, cells, loops)
    head = next(line for line in text.splitlines() if line.startswith(".subckt isemo_lp "))
    assert head.split()[-8:] == ["xmn_a_d1", "xmn_a_d1_lpf", "xmn_a_x", "xmn_a_x_lpf",
                                 "PA_IN", "xmp_a_in_lpf", "xmp_a_x", "xmp_a_x_lpf"]


def test_probe_adds_the_k2_loop_where_the_mirror_has_it():
    stab_loops = load_stab_loops()
    run, cells = run_texts(with_k2(cell_text("isemo_mirn")))
    loops = stab_loops.loops_of(cells)
    assert [loop for loop, _, _ in loops] == ["n_d1g1", "n_k", "p_d1g1", "p_k", "n_k2"]
    text = stab_loops.probe_cells(run, cells, loops)
    head = next(line for line in text.splitlines() if line.startswith(".subckt isemo_lp "))
    assert head.split()[-2:] == ["xmn_a_x2", "xmn_a_x2_lpf"]
    assert "xpfx2 VSS x2_lpf t3 t3" in text and " x2 t3 t3" not in text          # its gate moved
    deck = stab_loops.probe_deck((Path(__file__).parents[1] / "benches/stab_loops.sp").read_text(), loops)
    assert "@" not in deck.split(".control")[1] and "+ r_n_k2 f_n_k2" in deck
    assert "vlp_n_k2 f_n_k2 r_n_k2 dc 0 ac 0" in deck and "foreach lp n_d1g1 n_k p_d1g1 p_k n_k2" in deck


def test_probe_copies_the_run_netlist_not_the_schematic():
    stab_loops = load_stab_loops()
    run, cells = run_texts(as_extracted(without_k2(cell_text("isemo_mirn"))))
    text = stab_loops.probe_cells(run, cells, stab_loops.loops_of(cells))
    mirn = text.split(".subckt isemo_mirn_lp")[1].split(".ends")[0]
    assert "C0 x VSS 1.5f" in mirn and "\nX0 " in mirn and "xm1a" not in mirn
    # the run's top level, not the project's file, is the one copied
    run = run.replace("xmn_b VDD VSS VBP VBN NB_IN OP PB_IN isemo_mirn", "xmn_b VDD VSS VBP VBN NB_IN OP PB_IN_RUN isemo_mirn")
    assert "PB_IN_RUN" in stab_loops.probe_cells(run, cells, stab_loops.loops_of(cells))


def test_probe_fails_on_a_missing_or_garbled_run(tmp_path):
    stab_loops = load_stab_loops()
    run, cells = run_texts()
    with pytest.raises(stab_loops.ProbeError, match="no such file"):
        stab_loops.run_netlist(tmp_path)                                         # no run.sp
    (tmp_path / "run.sp").write_text(run)
    with pytest.raises(stab_loops.ProbeError, match="cells.spice: no such file"):
        stab_loops.run_netlist(tmp_path)
    with pytest.raises(stab_loops.ProbeError, match="no .subckt isemo_mirp"):
        stab_loops.probe_cells(run, cells.split(".subckt isemo_mirp")[0], stab_loops.LOOPS)
    with pytest.raises(stab_loops.ProbeError, match="no .subckt isemo$"):
        stab_loops.probe_cells("* run\n.end\n", cells, stab_loops.LOOPS)
    with pytest.raises(stab_loops.ProbeError, match="has no @LOOP_PORTS@"):
        stab_loops.probe_deck("xdut a b isemo_lp\n", stab_loops.LOOPS)


def test_probe_offsets_each_state():
    stab_loops = load_stab_loops()
    log = "".join(f"lp_dg1_n_mv = {0.1 * k}\nlp_dg1_p_mv = -0.2\n" for k in range(len(stab_loops.STATES)))
    assert len(stab_loops.offsets(log)) == 2 * len(stab_loops.STATES)
    with pytest.raises(stab_loops.ProbeError):
        stab_loops.offsets(log.replace("lp_dg1_p_mv = -0.2", "lp_dg1_p_mv = -7.5", 1))   # 7.5 mV off
    with pytest.raises(stab_loops.ProbeError):
        stab_loops.offsets(log.split("lp_dg1_n_mv = 0.1")[0])                            # a state missing
    with pytest.raises(stab_loops.ProbeError):
        stab_loops.offsets(log.replace("lp_dg1_n_mv = 0.1", "lp_dg1_n_mv = nan(ind)", 1))       # garbled


def test_probe_margins_of_every_loop_and_state(tmp_path):
    stab_loops = load_stab_loops()
    f = np.logspace(5, 10, 101)
    expected = {}
    for k, (state, _) in enumerate(stab_loops.STATES):
        for j, (loop, _, _) in enumerate(stab_loops.LOOPS):
            data_v, data_i, t = probe_runs(f, gain=5.0 + 10 * k + 3 * j, c_out=(0.2 + 0.1 * j) * 1e-12)
            write(tmp_path / f"loop_{loop}_{state}_v.dat", f, *data_v[:, 1:].T)
            write(tmp_path / f"loop_{loop}_{state}_i.dat", f, *data_i[:, 1:].T)
            expected[loop, state] = measure.phase_margin(f, t)[0]
    found = stab_loops.margins(tmp_path, stab_loops.LOOPS)
    assert len(found) == len(expected) == 16 and len(set(expected.values())) == 16
    for loop, state, margin, _ in found:
        assert margin == pytest.approx(expected[loop, state], abs=1e-6)
    (tmp_path / "loop_p_k_tm50u_i.dat").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        stab_loops.margins(tmp_path, stab_loops.LOOPS)
