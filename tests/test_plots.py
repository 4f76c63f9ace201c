"""Tests of isemo.plots on a synthetic run folder with known data (tests/cases/plots/make_run.py),
and on a missing folder, a missing file and garbled files, which must fail and write no plot."""

import importlib.util
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from isemo import plots
from isemo.plots import PlotError

CASES = Path(__file__).parent / "cases" / "plots"
_spec = importlib.util.spec_from_file_location("make_run", CASES / "make_run.py")
make_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_run)
NAMES = sorted(plots.PLOTS)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    make_run.write_run(folder)
    return folder


def test_a_run_gives_every_plot(run, tmp_path, capsys):
    out = tmp_path / "out"
    assert plots.main([str(run), str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == NAMES
    for name in NAMES:
        assert matplotlib.image.imread(out / name).shape[:2] == (420, 640)
    assert capsys.readouterr().out.count("wrote ") == len(NAMES)


def test_readers_give_the_known_values(run):
    gm = plots.read_gm(run)
    f, outp, lagp, outn, lagn, phase = gm["ss_hot"]
    assert f[0] == pytest.approx(1e5) and f[-1] == pytest.approx(100e6)
    assert outp == pytest.approx(np.full(13, 85.0)) and outn == pytest.approx(np.full(13, 0.99 * 85.0))
    assert lagp == pytest.approx(2.0 * np.arange(13)) and lagn == pytest.approx(2.0 * np.arange(13) + 1)
    assert phase == [8.0, 8.5]
    terr = plots.read_terr(run)
    # output k at current I and corner c reads k + I/100 uA + 0.01 c; ff_hot's deck lists its
    # currents from 50 down to 2 uA, so a value tied to the wrong current shows
    for c, corner in enumerate(plots.CORNERS):
        currents, outputs = terr[corner]
        assert currents == pytest.approx(make_run.CURRENTS)
        for k, output in enumerate(("NMOS OUT1", "NMOS OUT2", "PMOS OUT")):
            assert outputs[output] == pytest.approx(k + currents * 1e6 / 100 + 0.01 * c, abs=1e-6)
    rout = plots.read_rout(run)
    volts, padp = rout["ss_cold"]["padp"]
    assert volts == pytest.approx([0.5, 0.85, 1.2])
    assert padp == pytest.approx([205.0, 208.5, 212.0])
    assert rout["ss_cold"]["padn"][1] == pytest.approx([105.0, 108.5, 112.0])
    model, transistor, notes = plots.read_thd(run)
    assert model[0] == (50.0, -80.0) and model[-1][0] == 400.0
    assert transistor == [(300.0, -50.5)]
    assert any("ends below 425 mVpp" in note for note in notes)
    f, density, vn = plots.read_noise(run)
    assert density == pytest.approx(np.full(90, 10e-9)) and vn == pytest.approx(54.77)
    steps = plots.read_steps(run)
    assert sorted(steps) == ["stab1", "stab2", "stab3", "su1_out"]
    assert steps["stab2"].shape[1] == 5
    assert steps["stab2"][-1, 1] - steps["stab2"][0, 1] == pytest.approx(7e-6)


def test_mirror_netlists_are_read_from_cells_spice(run):
    folder = run / "spec" / "gm" / "tt"
    assert plots.netlists([folder]) == "extracted mirrors"
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("* isemo_mirp, extracted by Magic", "* isemo_mirp"))
    assert plots.netlists([folder]) == "isemo_mirn extracted, isemo_mirp schematic"
    cells.write_text(cells.read_text().replace("* isemo_mirn, extracted by Magic", "* isemo_mirn"))
    assert plots.netlists([folder]) == "schematic mirrors"
    with pytest.raises(PlotError, match="different netlists"):
        plots.netlists([folder, run / "spec" / "gm" / "ss_hot"])
    cells.write_text("* The cells of bench gm\n* isemo_bias\n")
    with pytest.raises(PlotError, match="isemo_mirn, isemo_mirp"):
        plots.netlists([folder])


def fails(run, out, capsys, says):
    assert plots.main([str(run), str(out)]) == 2
    assert not out.exists() or not any(out.iterdir())
    error = capsys.readouterr().err
    assert says in error and "no plot written" in error


def test_a_missing_folder_fails(tmp_path, capsys):
    fails(tmp_path / "absent", tmp_path / "out", capsys, "not the folder of a sign-off run")


def test_a_missing_corner_or_file_fails(run, tmp_path, capsys):
    (run / "spec" / "stab" / "tt" / "stab2.dat").unlink()
    fails(run, tmp_path / "out", capsys, "stab2.dat: no such file")
    make_run.write_run(run)
    for path in (run / "spec" / "terr" / "ss_cold").iterdir():
        path.unlink()
    (run / "spec" / "terr" / "ss_cold").rmdir()
    fails(run, tmp_path / "out", capsys, "did the run simulate bench terr at ss_cold?")


@pytest.mark.parametrize("path, garble, says", [
    ("gm/ss_hot/gm_bode.dat", lambda text: text.replace("e+01", "e+0x", 1), "not a row of numbers"),
    ("gm/tt/gm_bode.dat", lambda text: "\n".join(" ".join(line.split()[:6]) for line in text.splitlines()) + "\n", "value columns"),
    ("gm/tt/run.log", lambda text: text.replace("phase_deg = 8.5\n", ""), "1 finite values of phase_deg"),
    ("terr/tt/run.log", lambda text: text.rsplit("terr_pct", 1)[0], "17 finite values of terr_pct"),
    ("rout/ff_hot/rout_padn_0.85.dat", lambda text: text + " 2.0e+01 1.0e+02\n", "one point"),
    ("model/tt/thd_vs_amp.dat", lambda text: text.replace("transistor", "trans istor"), "not a row"),
    ("model/tt/thd_vs_amp.dat", lambda text: text.replace("-50.5 transistor", ""), "not a row"),
    ("noise/tt/noise1.raw", lambda text: text.replace("1.000000000000000e-08", "word", 1), "not a number"),
    ("stab/tt/stab1.dat", lambda text: text.replace("\n", " 1\n", 1), "columns"),
])
def test_a_garbled_file_fails(run, tmp_path, capsys, path, garble, says):
    target = run / "spec" / path
    target.write_text(garble(target.read_text()))
    fails(run, tmp_path / "out", capsys, says)


def test_the_model_writes_the_thd_curve_it_can_reach(tmp_path):
    """isemo.model's thd_vs_amp.dat, which thd.png reads: for a known cubic V-I and ideal mirrors,
    HD3 = |k| A^2 / 4 / (2 g + 3 k A^2 / 4) at each amplitude A (peak), up to the V-I sweep's
    +-0.25 V; with mirrors that stop at 30 uA it ends where a side current leaves their range."""
    from isemo.model import Mirror, Model, write_thd_curve

    def mirror(top):
        i = np.linspace(1e-6, top, 60)
        return Mirror(i, i)

    g, c = 100e-6, -40e-6
    v = np.linspace(-0.25, 0.25, 51)
    half = g * v / 2 + c * v ** 3
    known = Model(v, 20e-6 + half, 20e-6 - half, mirror(60e-6), mirror(60e-6), mirror(60e-6))
    write_thd_curve(tmp_path, known, -51.0)
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    (tmp_path / "thd_vs_amp.dat").rename(tmp_path / "spec" / "model" / "tt" / "thd_vs_amp.dat")
    model, transistor, notes = plots.read_thd(tmp_path)
    assert [a for a, _ in model] == list(range(50, 525, 25))
    for mvpp, thd in model:
        a, k = mvpp / 2000, 4 * c
        expected = 20 * np.log10(abs(k) * a ** 2 / 4 / (2 * g + 3 * k * a ** 2 / 4))
        assert thd == pytest.approx(expected, abs=0.05)
    assert transistor == [(300.0, -51.0)]
    assert any("ends below 525 mVpp" in note and "V-I sweep" in note for note in notes)
    # the larger side current is 20 uA + g A / 2 + c A^3: 29.68 uA at 400 mVpp, 30.24 at 425
    short = Model(v, 20e-6 + half, 20e-6 - half, mirror(30e-6), mirror(30e-6), mirror(30e-6))
    write_thd_curve(tmp_path, short, -51.0)
    lines = (tmp_path / "thd_vs_amp.dat").read_text().splitlines()
    assert [line.split()[0] for line in lines if not line.startswith("#")][-2:] == ["400", "300"]
    assert "ends below 425 mVpp" in lines[-2] and "outside the sweep" in lines[-2]
