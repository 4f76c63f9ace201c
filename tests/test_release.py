"""benches/release.py: the release time of a mirror's dead state, judged against the op."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from isemo.measure import MeasureError
from isemo.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("release", ROOT / "benches" / "release.py")
release = importlib.util.module_from_spec(spec)
spec.loader.exec_module(release)


def write(path, t, *columns):
    with open(path, "w") as out:
        for i in range(len(t)):
            out.write("".join(f" {t[i]:.12e} {c[i]:.12e}" for c in columns) + "\n")


def test_release_time_known(tmp_path):
    t = np.linspace(0, 40e-6, 40001)
    ref = np.full_like(t, 480e-6)
    # from 0.35 of the op's current back to it with tau 1 us: inside 2% after tau ln(0.65/0.02)
    write(tmp_path / "live.dat", t, 480e-6 * (1 - 0.65 * np.exp(-t / 1e-6)), ref)
    assert release.release_us(tmp_path / "live.dat") == pytest.approx(np.log(0.65 / 0.02), abs=2e-3)
    # a mirror that stays dead reads the record's length, never 0
    write(tmp_path / "dead.dat", t, np.full_like(t, 0.35 * 480e-6), ref)
    assert release.release_us(tmp_path / "dead.dat") == pytest.approx(40.0)


def test_release_fails_on_bad_input(tmp_path):
    t = np.linspace(0, 40e-6, 401)
    write(tmp_path / "moving.dat", t, t, t)
    with pytest.raises(MeasureError):
        release.release_us(tmp_path / "moving.dat")            # the reference must be constant
    write(tmp_path / "one.dat", t, t)
    with pytest.raises(MeasureError):
        release.release_us(tmp_path / "one.dat")               # no reference column
    with pytest.raises(MeasureError):
        release.release_us(tmp_path / "absent.dat")
    with pytest.raises(MeasureError):
        release.release_us(CASES / "garbled.dat")


def test_deck_for_rewrites_its_one_ic_line():
    text = (ROOT / "benches" / "release.sp").read_text()
    out = release.deck_for(text, release.HELD["mirp_b"])
    assert [line for line in out.split("\n") if line.startswith(".ic")] == [".ic " + release.HELD["mirp_b"]]
    with pytest.raises(ModelError):
        release.deck_for(text + "\n.ic v(x)=0\n", release.HELD["mirn_a"])
    with pytest.raises(ModelError):
        release.deck_for(text.replace(".ic ", "* ic "), release.HELD["mirn_a"])
