import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import spec_rows  # noqa: E402
from spec_rows import RowsError  # noqa: E402

LIMITS = {"spec": [
    {"name": "margin", "figure": "lane_4mm.margin_ui", "min": 0.3, "unit": "UI",
     "about": "sampling margin (transistors, schematic)"},
    {"name": "errors", "figure": "lane_1mm.prbs_errors", "max": 0, "corners": ["tt"],
     "about": "PRBS7 errors (transistors, schematic)"},
]}


def write(path, text):
    path.write_text(text)
    return path


def test_each_value_lands_in_its_corner(tmp_path):
    values = spec_rows.read_values(write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                                         "margin,ss,0.3441,UI,schematic\nmargin,tt,0.3971,UI,schematic\n"
                                         "margin,ff,0.4219,UI,schematic\nerrors,tt,0.0,,schematic\n"))
    text = spec_rows.rows_text(LIMITS, values, "a test run")
    block = text.split("sampling margin (transistors, schematic)")[1].split("* -")[0]
    cells = [line.strip()[1:].strip() for line in block.splitlines() if line.strip().startswith("-")]
    assert cells == ["at least 0.3 UI", "0.3971 UI", "0.3441 UI", "0.4219 UI", "lane_4mm", "transistors, schematic"]
    block = text.split("PRBS7 errors (transistors, schematic)")[1]
    cells = [line.strip()[1:].strip() for line in block.splitlines() if line.strip().startswith("-")]
    assert cells[:4] == ["at most 0", "0", "", ""]


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(RowsError, match="no values file"):
        spec_rows.read_values(tmp_path / "none.csv")
    with pytest.raises(RowsError, match="not a number"):
        spec_rows.read_values(write(tmp_path / "bad.csv", "row,where,value\nmargin,tt,fast\n"))
    with pytest.raises(RowsError, match="columns"):
        spec_rows.read_values(write(tmp_path / "cols.csv", "name,corner\nmargin,tt\n"))
    values = spec_rows.read_values(write(tmp_path / "part.csv", "row,where,value\nmargin,tt,0.4\nerrors,tt,0\n"))
    with pytest.raises(RowsError, match="margin at ss"):
        spec_rows.rows_text(LIMITS, values, "a test run")


def test_a_project_row_says_so(tmp_path):
    limits = {"spec": LIMITS["spec"] + [{"name": "jitter", "figure": "deskew.jitter_ps", "max": 3, "unit": "ps",
                                         "about": "pattern jitter (transistors, schematic)", "own": True}]}
    values = {("margin", corner): 0.35 for corner in spec_rows.CORNERS}
    values.update({("errors", "tt"): 0.0, ("jitter", "tt"): 1.2, ("jitter", "ss"): 2.44, ("jitter", "ff"): 1.79})
    text = spec_rows.rows_text(limits, values, "a test run")
    block = text.split("pattern jitter (transistors, schematic)")[1]
    cells = [line.strip()[1:].strip() for line in block.splitlines() if line.strip().startswith("-")]
    assert cells == ["at most 3 ps (project row)", "1.2 ps", "2.44 ps", "1.79 ps", "deskew", "transistors, schematic"]
    assert "(project row)" not in text.split("pattern jitter")[0]


def test_a_row_with_both_limits_gives_both(tmp_path):
    limits = {"spec": [{"name": "centre", "figure": "lane_4mm.centre_error_ps", "min": -3, "max": 3, "unit": "ps",
                        "about": "centre error (transistors, schematic)"}]}
    values = {("centre", "tt"): -1.45, ("centre", "ss"): 0.26, ("centre", "ff"): -0.18}
    block = spec_rows.rows_text(limits, values, "a test run").split("centre error (transistors, schematic)")[1]
    cells = [line.strip()[1:].strip() for line in block.splitlines() if line.strip().startswith("-")]
    assert cells[:4] == ["from -3 to 3 ps", "-1.45 ps", "0.26 ps", "-0.18 ps"]
