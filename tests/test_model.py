"""Tests of isemo.model on synthetic blocks with known answers, and on bad input."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from isemo import model
from isemo.model import Mirror, Model, ModelError

I0 = 20e-6
CASES = Path(__file__).resolve().parent / "cases"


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


def noise_model(f, s_vi, s_mir, g_vi):
    v, a, b = vi_with_cubic(100e-6, 0)
    return Model(v, a, b, ideal_mirror(), ideal_mirror(), ideal_mirror(), noise_f=f, s_vi=s_vi, s_mir=s_mir, g_vi=g_vi)


def test_noise_integral_and_dr():
    f = np.geomspace(1e3, 31.6e6, 91)
    white = (20e-9) ** 2                             # 20 nV/rtHz at the input, nothing from the mirrors
    m = noise_model(f, np.full_like(f, white), np.zeros_like(f), np.full_like(f, 50e-6))
    expected = 20e-9 * math.sqrt(30e6 - 1e3) * 1e6
    assert m.noise_uv() == pytest.approx(expected, rel=1e-3)
    assert m.noise_uv("mirrors") == pytest.approx(0, abs=1e-9)
    assert m.dr_db() == pytest.approx(20 * math.log10(0.15 / math.sqrt(2) / (expected * 1e-6)), abs=0.01)
    # 2 pA/rtHz at each side's mirror input, referred by 2 g = 100 uS: 2 * (2p)^2 / (100u)^2
    m.s_mir = np.full_like(f, (2e-12) ** 2)
    mirrors = math.sqrt(2 * (2e-12) ** 2 / (100e-6) ** 2 * (30e6 - 1e3)) * 1e6
    assert m.noise_uv("mirrors") == pytest.approx(mirrors, rel=1e-3)
    assert m.noise_uv("vi") == pytest.approx(expected, rel=1e-3)
    assert m.noise_uv() == pytest.approx(math.hypot(expected, mirrors), rel=1e-3)


def test_mirror_noise_is_referred_by_g_at_each_frequency():
    """g(f) = g0 sqrt(1 + (f/fz)^2) (a zero): the mirror term is S_mir / (2 g0^2 (1 + (f/fz)^2)),
    whose integral over the band is S_mir fz (atan(f2/fz) - atan(f1/fz)) / (2 g0^2)."""
    f = np.geomspace(1e3, 31.6e6, 601)
    g0, fz, s_mir = 50e-6, 10e6, (2e-12) ** 2
    g = g0 * np.sqrt(1 + (f / fz) ** 2)
    m = noise_model(f, np.zeros_like(f), np.full_like(f, s_mir), g)
    power = s_mir * fz * (math.atan(30e6 / fz) - math.atan(1e3 / fz)) / (2 * g0 ** 2)
    assert m.noise_uv("mirrors") == pytest.approx(math.sqrt(power) * 1e6, rel=2e-3)
    assert m.noise_uv() == pytest.approx(m.noise_uv("mirrors"), rel=1e-9)
    flat = noise_model(f, np.zeros_like(f), np.full_like(f, s_mir), np.full_like(f, g0))
    assert flat.noise_uv() / m.noise_uv() == pytest.approx(math.sqrt(29.999e6 / (fz * (math.atan(3) - math.atan(1e-4)))), rel=2e-3)
    doubled = noise_model(f, np.zeros_like(f), np.full_like(f, s_mir), 2 * g)
    assert doubled.noise_uv() == pytest.approx(m.noise_uv() / 2, rel=1e-6)     # a factor of 2 in g halves vn


def test_quiescent_side_current():
    v, a, b = vi_with_cubic(100e-6, -40e-6)
    assert model.quiescent(v, a) == pytest.approx(I0, rel=1e-12)
    assert model.quiescent(v, a + 5e-6) == pytest.approx(I0 + 5e-6, rel=1e-12)   # 25 uA, not a fixed 20
    with pytest.raises(ModelError, match="zero input"):
        model.quiescent(v[v > 0.001], a[v > 0.001])


def test_side_noise_run_biased_at_the_quiescent_current(monkeypatch, tmp_path):
    decks = {}
    monkeypatch.setattr(model, "run_deck", lambda folder, name, body: decks.setdefault(name, body))
    with pytest.raises(model.measure.MeasureError, match="no such file"):      # nothing ran, nothing to read
        model.simulate_noise(tmp_path, 25e-6)
    assert re.search(r"(?m)^iin vdd in dc 2\.5000+e-05 ac 1$", decks["noise_side"])
    with pytest.raises(ModelError, match="outside"):
        model.simulate_noise(tmp_path, 0.5e-6)


def test_vi_gain_of_known_densities():
    # output 1 nV/rtHz over 10 nV/rtHz at the input: 2 g x 1 kOhm = 0.1, g = 50 uS
    assert model.vi_gain([10e-9, 20e-9], [1e-9, 4e-9]) == pytest.approx([50e-6, 100e-6])
    with pytest.raises(ModelError, match="zero"):
        model.vi_gain([10e-9, 0.0], [1e-9, 1e-9])


def test_printed_value_and_difference():
    log = "Doing analysis\nvn_uv = 210.752\nvn_gm1m_uv = 268.416\n"
    assert model.printed(log, "vn_uv") == pytest.approx(210.752)
    assert model.printed(log, "vn_gm1m_uv") == pytest.approx(268.416)
    assert model.diff_pct(220.0, 200.0) == pytest.approx(10.0)
    assert model.diff_pct(200.0, 220.0) == pytest.approx(-100 * 20 / 220)      # both orders, with the sign
    with pytest.raises(ModelError, match="once"):
        model.printed("vn_uv = 1\nvn_uv = 2\n", "vn_uv")
    with pytest.raises(ModelError, match="0 times"):
        model.printed(log, "vn_white_uv")
    with pytest.raises(ModelError, match="not a number"):
        model.printed("vn_uv = nan_uv\n", "vn_uv")
    with pytest.raises(ModelError, match="vn_uv = nan"):
        model.printed("vn_uv = nan\n", "vn_uv")
    with pytest.raises(ModelError, match="positive"):
        model.diff_pct(200.0, 0.0)


def test_whole_cell_deck_takes_the_corner_supply_and_missing_kit_cells(monkeypatch, tmp_path):
    library = tmp_path / "pdk" / model.KIT_CELLS
    library.parent.mkdir(parents=True)
    library.write_text((CASES / "kit_cells.spice").read_text())
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    decks = {}
    monkeypatch.setattr(model, "run_deck", lambda folder, name, body: decks.setdefault(name, body))
    body = model.whole_cell(tmp_path, "noise")
    assert not re.search(r"(?im)^\s*\.(param\s+vdd|lib|include|end\s*$)", body)   # the header's vdd stands
    assert re.search(r"(?m)^\.subckt isemo ", body) and re.search(r"(?m)^\.subckt isemo_ctl ", body)
    assert "noise v(np, nn) vid" in body
    assert re.search(r"(?m)^\.subckt sky130_fd_sc_hd__inv_1 ", body)          # the fixtures' inverter, from the kit
    assert "sky130_fd_sc_hd__nand2_1" not in body                              # a cell the netlist has is not added
    assert "stands in for the kit" not in body                                 # nor one the fixtures do not use
    assert model.kit_cells("x1 a b sky130_fd_sc_hd__nand2_1", netlist.read_text()) == ""
    with pytest.raises(ModelError, match="no subcircuit"):
        model.kit_cells("x1 a b sky130_fd_sc_hd__buf_8", "")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ModelError, match="PDK_ROOT"):
        model.kit_cells("x1 a b sky130_fd_sc_hd__inv_1", "")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(ModelError, match="SIGNOFF_NETLIST"):
        model.whole_cell(tmp_path, "noise")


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
    m.noise_f, m.s_vi, m.s_mir, m.g_vi = f, np.ones_like(f), np.zeros_like(f), np.ones_like(f)
    with pytest.raises(ModelError, match="span"):
        m.noise_uv()
    f = np.geomspace(1e3, 31.6e6, 50)
    good = dict(f=f, s_vi=np.ones_like(f), s_mir=np.ones_like(f), g_vi=np.ones_like(f))
    for name, bad in (("g_vi", None), ("s_mir", None), ("g_vi", np.ones(49)), ("g_vi", np.zeros_like(f)),
                      ("s_mir", np.full_like(f, np.nan)), ("s_vi", -np.ones_like(f))):
        with pytest.raises(ModelError):
            noise_model(**{**good, name: bad}).noise_uv()


def test_model_outside_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(ModelError, match="SIGNOFF_HEADER"):
        model.run_deck(tmp_path, "x", "")
