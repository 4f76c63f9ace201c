"""Tests of isemo.report: the worst value by margin, in both orders, and bad input."""

import pytest

from isemo import report
from isemo.report import ReportError


def test_worst_two_sided_in_both_orders():
    assert report.worst([0.1, -0.45], -0.5, 0.5) == -0.45
    assert report.worst([-0.45, 0.1], -0.5, 0.5) == -0.45
    assert report.worst([0.3, -0.2], -0.5, 0.5) == 0.3
    assert report.worst([-0.2, 0.3], -0.5, 0.5) == 0.3


def test_worst_one_sided():
    assert report.worst([25.0, 300.0], 20, None) == 25.0          # a min row: the smallest
    assert report.worst([300.0, 25.0], 20, None) == 25.0
    assert report.worst([-46.0, -39.0], None, -44) == -39.0       # a max row: the largest
    assert report.worst([-39.0, -46.0], None, -44) == -39.0


def test_margin_sign():
    assert report.margin(-100.0, -0.5, 0.5) == pytest.approx(-99.5)
    assert report.margin(0.0, -0.5, 0.5) == pytest.approx(0.5)


def test_table_from_values(tmp_path):
    limits = tmp_path / "l.toml"
    limits.write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss"\n'
                      '[[spec]]\nname = "rout"\nfigure = "rout.r"\nmin = 20\nunit = "MOhm"\n')
    values = tmp_path / "v.csv"
    values.write_text("row,where,value,unit,netlist\nrout,tt,300,MOhm,schematic\nrout,tt,25,MOhm,schematic\n"
                      "rout,ss,19,MOhm,schematic\n")
    text = report.table(values, limits, "a test")
    line = [l for l in text.splitlines() if l.startswith("| rout")][0]
    assert "| 25 | 19 | missed |" in line


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(ReportError, match="no such file"):
        report.read_values(tmp_path / "absent.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\nrout,tt,lots,MOhm,schematic\n")
    with pytest.raises(ReportError, match="not a number"):
        report.read_values(bad)
    other = tmp_path / "other.csv"
    other.write_text("a,b\n1,2\n")
    with pytest.raises(ReportError, match="not a spec/values.csv"):
        report.read_values(other)


def test_netlist_column_from_config(tmp_path):
    limits = tmp_path / "l.toml"
    limits.write_text('[[corner]]\nname = "tt"\n'
                      '[[spec]]\nname = "rout"\nfigure = "rout.r"\nmin = 20\n'
                      '[[spec]]\nname = "logic"\nfigure = "logic.failures"\nmax = 0\n'
                      '[[spec]]\nname = "bias"\nfigure = "bias.i"\nmin = 1\n')
    config = tmp_path / "c.toml"
    config.write_text('[[cell]]\nname = "mirn"\nlayout = "a.gds"\n[[cell]]\nname = "vi"\nlayout = ""\n'
                      '[[bench]]\nname = "rout"\ndeck = "r.sp"\n'
                      '[[bench]]\nname = "logic"\ncommand = "x"\n'
                      '[[bench]]\nname = "bias"\ncommand = "y"\ncell = ["vi"]\n')
    values = tmp_path / "v.csv"
    values.write_text("row,where,value,unit,netlist\nrout,tt,300,MOhm,schematic\nlogic,tt,0,,schematic\n"
                      "bias,tt,2,uA,schematic\n")
    lines = report.table(values, limits, "a test", config).splitlines()
    assert [l for l in lines if l.startswith("| rout")][0].endswith("| mirn extracted, rest schematic |")
    assert [l for l in lines if l.startswith("| logic")][0].endswith("| no transistors |")
    assert [l for l in lines if l.startswith("| bias")][0].endswith("| schematic |")
    config.write_text('[[bench]]\nname = "other"\ndeck = "o.sp"\n')
    with pytest.raises(ReportError, match="not in"):
        report.table(values, limits, "a test", config)
    with pytest.raises(ReportError, match="c2.toml"):
        report.table(values, limits, "a test", tmp_path / "c2.toml")
