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


def datasheet_inputs(tmp_path, order):
    limits = tmp_path / "l.toml"
    limits.write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss"\n'
                      '[[spec]]\nname = "terr"\nfigure = "terr.e"\nmin = -0.5\nmax = 0.5\nunit = "%"\n'
                      '[[spec]]\nname = "idd"\nfigure = "idd.i"\nmax = 0.5\nunit = "mA"\n')
    config = tmp_path / "c.toml"
    config.write_text('[[bench]]\nname = "terr"\ndeck = "t.sp"\n[[bench]]\nname = "idd"\ndeck = "i.sp"\n'
                      '[[spec]]\nname = "idd_own"\nfigure = "idd.i"\nmax = 0.4\nunit = "mA"\n')
    rows = ["terr,tt,0.1,%,schematic", "terr,tt,-0.3,%,schematic", "terr,ss,0.45,%,schematic",
            "terr,ss,-0.2,%,schematic"]
    values = tmp_path / "v.csv"
    values.write_text("row,where,value,unit,netlist\n" + "\n".join(rows[::order]) + "\nidd,tt,0.43,mA,schematic\n"
                      "idd_own,tt,0.43,mA,schematic\n")
    crossings = tmp_path / "x.csv"
    crossings.write_text("row,where,value,unit,netlist\nterr,sf,1.7,%,schematic\nterr,fs,-0.1,%,schematic\n")
    return values, limits, config, crossings


@pytest.mark.parametrize("order", [1, -1])
def test_datasheet_min_typ_max_in_both_orders(tmp_path, order):
    values, limits, config, crossings = datasheet_inputs(tmp_path, order)
    text = report.datasheet_table(values, limits, config, "run A", crossings, "run B")
    terr = [l for l in text.splitlines() if l.startswith("| terr")][0]
    # min -0.3, typical at tt the one of least margin (-0.3), max 0.45, crossings -0.1 to 1.7
    assert terr == "| terr | % | -0.3 | -0.3 | 0.45 | -0.1 to 1.7 | -0.5 to 0.5 | met | schematic |"
    idd = [l for l in text.splitlines() if l.startswith("| idd")][0]
    assert idd == "| idd | mA | 0.43 | 0.43 | 0.43 | - | <= 0.5 | met | schematic |"
    own = [l for l in text.splitlines() if l.startswith("| idd_own")][0]   # the configuration's own row
    assert own == "| idd_own | mA | 0.43 | 0.43 | 0.43 | - | <= 0.4 | missed | schematic |"
    assert "run A" in text and "run B" in text


def test_datasheet_missed_and_written_between_markers(tmp_path):
    values, limits, config, _ = datasheet_inputs(tmp_path, 1)
    values.write_text("row,where,value,unit,netlist\nterr,tt,0.1,%,schematic\nterr,ss,-0.7,%,schematic\n")
    sheet = tmp_path / "d.md"
    sheet.write_text("head\n<!-- electrical begin -->\nold\n<!-- electrical end -->\ntail\n")
    assert report.main([str(values), str(limits), "--config", str(config), "--datasheet", str(sheet)]) == 0
    text = sheet.read_text()
    assert "old" not in text and text.startswith("head\n") and text.endswith("tail\n")
    assert "| terr | % | -0.7 | 0.1 | 0.1 | - | -0.5 to 0.5 | missed |" in text
    assert "| idd | mA | - | - | - | - | <= 0.5 | not measured |" in text
    sheet.write_text("no markers\n")
    assert report.main([str(values), str(limits), "--config", str(config), "--datasheet", str(sheet)]) == 2
    assert report.main([str(values), str(limits), "--datasheet", str(sheet)]) == 2
