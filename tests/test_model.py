"""Tests of isemo.model on synthetic blocks with known answers, and on bad input."""

import math

import numpy as np
import pytest

from isemo import model
from isemo.model import Mirror, Model, ModelError

I0 = 20e-6


def ideal_mirror(gain=1.0):
    i = np.linspace(1e-6, 60e-6, 60)
    return Mirror(i, gain * i)


def vi_with_cubic(g, c):
    """Side currents I0 +- (g v / 2 + c v^3): the differential output is 2 (g v + 2 c v^3)."""
    v = np.linspace(-0.25, 0.25, 51)
    half = g * v / 2 + c * v ** 3
    return v, I0 + half, I0 - half


def test_gm_and_a3_of_a_known_cubic():
    g, c = 100e-6, -40e-6
    m = Model(*vi_with_cubic(g, c), ideal_mirror(), ideal_mirror(), ideal_mirror())
    fit = m.polynomial()
    assert fit["gm"] == pytest.approx(g, rel=1e-4)
    assert fit["a3"] == pytest.approx(2 * c, rel=1e-3)


def test_thd_of_a_known_cubic():
    g, c = 100e-6, -40e-6
    m = Model(*vi_with_cubic(g, c), ideal_mirror(), ideal_mirror(), ideal_mirror())
    a = model.AMPLITUDE
    k = 4 * c                                        # differential: 2 g v + 4 c v^3
    hd3 = abs(k) * a ** 3 / 4 / (2 * g * a + 3 * k * a ** 3 / 4)
    assert m.thd_db() == pytest.approx(20 * math.log10(hd3), abs=0.05)
    doubled = Model(*vi_with_cubic(g, 2 * c), ideal_mirror(), ideal_mirror(), ideal_mirror())
    assert doubled.thd_db() - m.thd_db() == pytest.approx(6.0, abs=0.2)   # a factor of 2 shows


def test_mirror_gain_error_moves_gm_with_its_sign():
    v, a, b = vi_with_cubic(100e-6, 0)
    low = Model(v, a, b, ideal_mirror(0.99), ideal_mirror(), ideal_mirror())     # N1 1% short
    high = Model(v, a, b, ideal_mirror(1.01), ideal_mirror(), ideal_mirror())
    # I(OUTP) = P(N2(I_A)) - N1(I_B): a short N1 takes less of I_B away, so Gm stays but an offset of +0.2 uA shows
    assert low.outp(0.0) == pytest.approx(0.01 * I0, rel=1e-3)
    assert high.outp(0.0) == pytest.approx(-0.01 * I0, rel=1e-3)
    short_p = Model(v, a, b, ideal_mirror(), ideal_mirror(), ideal_mirror(0.99))
    assert short_p.polynomial()["gm"] == pytest.approx(100e-6 * (1 + 0.99) / 2, rel=1e-4)


def test_noise_integral_and_dr():
    v, a, b = vi_with_cubic(100e-6, 0)
    f = np.geomspace(1e3, 31.6e6, 91)
    white = (20e-9) ** 2                             # 20 nV/rtHz at the input, nothing from the mirrors
    m = Model(v, a, b, ideal_mirror(), ideal_mirror(), ideal_mirror(), noise_f=f,
              s_vi=np.full_like(f, white), s_side=np.zeros_like(f))
    expected = 20e-9 * math.sqrt(30e6 - 1e3) * 1e6
    assert m.noise_uv() == pytest.approx(expected, rel=1e-3)
    assert m.dr_db() == pytest.approx(20 * math.log10(0.15 / math.sqrt(2) / (expected * 1e-6)), abs=0.01)
    # mirror noise referred by 2 Gm: 2 pA/rtHz per side adds 2 * (2p)^2 / (200u)^2
    m.s_side = np.full_like(f, (2e-12) ** 2)
    both = math.sqrt(white + 2 * (2e-12) ** 2 / (200e-6) ** 2) * math.sqrt(30e6 - 1e3) * 1e6
    assert m.noise_uv() == pytest.approx(both, rel=1e-3)


def test_bad_input_fails():
    v, a, b = vi_with_cubic(100e-6, 0)
    m = Model(v, a, b, ideal_mirror(), ideal_mirror(), ideal_mirror())
    with pytest.raises(ModelError, match="no noise"):
        m.noise_uv()
    with pytest.raises(ModelError, match="outside the sweep"):
        ideal_mirror()(np.array([80e-6]))
    with pytest.raises(ModelError):
        Mirror(np.array([3e-6, 2e-6, 1e-6, 4e-6]), np.zeros(4))
    f = np.geomspace(1e3, 10e6, 50)                  # stops short of 30 MHz
    m.noise_f, m.s_vi, m.s_side = f, np.ones_like(f), np.zeros_like(f)
    with pytest.raises(ModelError, match="span"):
        m.noise_uv()


def test_model_outside_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(ModelError, match="SIGNOFF_HEADER"):
        model.run_deck(tmp_path, "x", "")
