import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossed_corners as crossed  # noqa: E402


def test_figures_read_last_value_and_refuse_garbled():
    text = "margin_ui = 0.31\nnoise\nmargin_ui = 0.2996\nflips = many\nsteps = nan\n"
    found = crossed.read_figures(text, ["margin_ui", "flips", "steps", "absent"])
    assert found == {"margin_ui": 0.2996, "flips": None, "steps": None, "absent": None}


def test_judge_both_kinds_and_both_sides():
    at_least = ("min", 0.30, False, "spec row sampling_margin")
    at_most = ("max", 50.0, False, "spec row rx_delay_mismatch")
    assert crossed.judge(0.3247, at_least) == ""
    assert crossed.judge(0.2996, at_least) == "miss"
    assert crossed.judge(43.8, at_most) == ""
    assert crossed.judge(87.6, at_most) == "miss"
    assert crossed.judge(0.15, ("min", 0.20, True, "spec row margin_1e15_stretch")) == "stretch missed"
    assert crossed.judge(0.2996, ("min", 0.30, False, crossed.INDICATION)) == "short of the row"
    assert crossed.judge(crossed.FAILED, at_least) == ""


def test_a_run_without_figures_reads_failed(tmp_path):
    (tmp_path / crossed.STATUS).write_text(json.dumps({"exit": 1}))
    (tmp_path / crossed.LOG).write_text("deskew bench failed: no slot timing for corner nokit_corner\n")
    found, status, failure = crossed.read_run(tmp_path, ["range_ui"])
    assert found == {"range_ui": crossed.FAILED}
    assert failure == "no slot timing for corner nokit_corner"
    found, status, _ = crossed.read_run(tmp_path / "absent", ["range_ui"])
    assert found == {"range_ui": crossed.NOT_RUN} and status is None
