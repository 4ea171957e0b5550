import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

from arcplate import bus  # noqa: E402


# a clock receiver that calibrates to code 12
CLOCK = {"mask": (1 << 12) - 1, "code": 12, "at_end": False, "offset_mv": None, "trimmed_mv": 0.2}


def window_tables(windows, codes=128):
    """Tables of 17 lanes that pass inside each lane's window and fail with
    two wrong keys outside it, each calibrating to code 16."""
    tables = []
    for first, last in windows:
        masks = [[0, 0] if first <= code <= last else [0b110, 0] for code in range(codes)]
        tables.append({"latency": [0] * codes, "masks": masks, "calibration": [(1 << 16) - 1] * 2})
    return tables


def test_rounding_tables_cut_each_window_and_mark_the_codes_beyond(tmp_path):
    # lane 3 even (44 + 90) cut to odd, lane 12 odd (45 + 90) kept odd, lane 7 odd cut to even
    windows = [(44, 90)] * bus.LANES
    windows[12] = (45, 90)
    windows[7] = (45, 90)
    tables = logic.rounding_tables(tmp_path, window_tables(windows), CLOCK)
    chosen = json.loads((tmp_path / "rounding.json").read_text())["rounding_lanes"]
    assert chosen["3"]["window"] == [44, 89] and chosen["3"]["code"] == 67 and chosen["3"]["midpoint"] == 66
    assert chosen["12"]["window"] == [45, 90] and chosen["12"]["code"] == 67
    assert chosen["7"]["window"] == [45, 89] and chosen["7"]["code"] == 67
    # the single key lies beyond the edge named, every key beyond the other
    counts = bus.wrong_decisions(tables[3])
    assert counts[43] == 2 * 511 and counts[90] == 1
    counts = bus.wrong_decisions(tables[12])
    assert counts[44] == 1 and counts[91] == 2 * 511
    # other lanes are the nominal ones
    assert tables[0]["masks"] == window_tables(windows)[0]["masks"]
    assert (tmp_path / "tables" / f"tables_{logic.TABLE_IDS['rounding']}_masks.hex").exists()


def test_rounding_tables_refuse_a_lane_without_a_window(tmp_path):
    windows = [(44, 90)] * bus.LANES
    windows[12] = (0, 127)
    with pytest.raises(logic.LogicError):
        logic.rounding_tables(tmp_path, window_tables(windows), CLOCK)


def test_tie_break_tables_put_three_and_five_keys_beyond_the_edges(tmp_path):
    # lane 4 even (44 + 90) cut to odd, lane 13 odd (45 + 90) kept
    windows = [(44, 90)] * bus.LANES
    windows[13] = (45, 90)
    tables = logic.tie_break_tables(tmp_path, window_tables(windows), CLOCK)
    chosen = json.loads((tmp_path / "tie_break.json").read_text())["tie_break_lanes"]
    # 3 groups of keys beyond the left edge and 5 beyond the right round down, and the reverse up
    assert chosen["4"] == {"window": [44, 89], "code": 66, "keys": [3, 5]}
    assert chosen["13"] == {"window": [45, 90], "code": 68, "keys": [5, 3]}
    # four nine-bit keys a group, on both samplers
    counts = bus.wrong_decisions(tables[4])
    assert counts[43] == 24 and counts[90] == 40 and counts[42] == counts[91] == 2 * 511
    counts = bus.wrong_decisions(tables[13])
    assert counts[44] == 40 and counts[91] == 24
    wrong = bus.mask_to_bits(tables[4]["masks"][43][0])
    assert [key for key in range(bus.KEYS) if wrong[key]] == sorted(
        lead << 7 | key for key in logic.TIE_BREAK_KEYS[:3] for lead in range(4))
    # each key wrong on both samplers
    assert tables[13]["masks"][91][0] == tables[13]["masks"][91][1] != 0
    assert tables[0]["masks"] == window_tables(windows)[0]["masks"]


def test_tie_break_tables_refuse_a_lane_without_a_window(tmp_path):
    windows = [(44, 90)] * bus.LANES
    windows[4] = (0, 127)
    with pytest.raises(logic.LogicError):
        logic.tie_break_tables(tmp_path, window_tables(windows), CLOCK)


def test_no_test_name_ends_with_another():
    # the cocotb runner picks tests by a pattern that matches any name ending
    # in the one asked for, so such a pair would run twice or in the wrong run
    names = list(logic.RECORDS)
    assert set(logic.CASES) <= set(names) and "training" in names
    clashes = [(short, long) for short in names for long in names if short != long and long.endswith(short)]
    assert clashes == []


def test_a_table_set_without_calibration_masks_fails(tmp_path):
    tables = window_tables([(44, 90)] * bus.LANES)
    del tables[6]["calibration"]
    with pytest.raises(logic.LogicError):
        logic.save_tables(tmp_path, "nominal", tables, CLOCK)


@pytest.mark.parametrize("clock", [None, {}, {"code": 12}])
def test_a_table_set_without_a_clock_mask_fails(tmp_path, clock):
    with pytest.raises(logic.LogicError):
        logic.save_tables(tmp_path, "nominal", window_tables([(44, 90)] * bus.LANES), clock)


def test_saved_calibration_masks_reach_the_harness_file(tmp_path):
    tables = window_tables([(44, 90)] * bus.LANES)
    tables[3]["calibration"] = [0x7FF, 0xFFFF]
    logic.save_tables(tmp_path, "nominal", tables, dict(CLOCK, mask=0x1FFF))
    lines = (tmp_path / "tables" / "tables_0_calibration.hex").read_text().split()
    assert len(lines) == 2 * bus.LANES and lines[6:8] == ["000007ff", "0000ffff"]
    assert bus.load(tmp_path / "nominal.json")["lanes"][3]["calibration"] == [0x7FF, 0xFFFF]
    assert (tmp_path / "tables" / "tables_0_clock.hex").read_text().split() == ["00001fff"]
    assert bus.load(tmp_path / "nominal.json")["clock"]["mask"] == 0x1FFF


def clock_params(slope=0.75, untrimmed=4.0, zero=0.5):
    return {"trim_offset_clock_mv": [untrimmed + slope * (code - 16) for code in range(32)],
            "calibration_offset_clock_mv": zero}


def test_clock_receiver_takes_the_first_code_above_the_zero():
    # the table's own receiver is below 0.5 mV up to code 11 (0.25 mV), so 12 codes read 1
    own = logic.clock_receiver(clock_params())
    assert own["code"] == 12 and not own["at_end"] and own["trimmed_mv"] == pytest.approx(1.0)
    # a drawn receiver 3 mV below the middle crosses 4 steps above it, and 3 mV above 4 steps below
    low = logic.clock_receiver(clock_params(), -3.0)
    high = logic.clock_receiver(clock_params(), 3.0)
    assert (low["code"], high["code"]) == (21, 13)
    assert low["trimmed_mv"] == pytest.approx(0.75) and high["trimmed_mv"] == pytest.approx(0.75)


def test_the_clock_offset_beyond_the_range_reads_no_code_as_one():
    params = clock_params()
    offset = logic.clock_beyond_mv(params)
    # 0.5 + 12 + 2
    assert offset == pytest.approx(14.5)
    beyond = logic.clock_receiver(params, offset)
    assert beyond["mask"] == 0 and beyond["code"] == 0 and beyond["at_end"]


def test_train_returns_the_record_codes_and_trims(tmp_path, monkeypatch):
    def simulate(folder, tests, tables, extra_env):
        Path(extra_env["ARCPLATE_LOGIC_CODES"]).write_text(json.dumps([64] * bus.LANES))
        Path(extra_env["ARCPLATE_LOGIC_TRIMS"]).write_text(json.dumps([15, 17] + [16] * (bus.LANES - 2)))
        return [{"case": "training", "passed": True}]

    monkeypatch.setattr(logic, "make_tables", lambda *args, **kwargs: None)
    monkeypatch.setattr(logic, "simulate", simulate)
    record, codes, trims = logic.train({}, tmp_path)
    assert record["passed"] and codes == [64] * bus.LANES and trims[:3] == [15, 17, 16]
    assert record["clock_trim"] is None


def test_train_returns_the_clock_trim_that_the_case_recorded(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "make_tables", lambda *args, **kwargs: None)
    monkeypatch.setattr(logic, "simulate", lambda *args: [{"case": "training", "passed": True, "clock_trim": 9}])
    record, _, _ = logic.train({}, tmp_path)
    assert record["clock_trim"] == 9


def test_train_gives_no_trims_when_the_case_wrote_none(tmp_path, monkeypatch):
    (tmp_path / "trims.json").write_text("[16]")
    monkeypatch.setattr(logic, "make_tables", lambda *args, **kwargs: None)
    monkeypatch.setattr(logic, "simulate", lambda *args: [{"case": "training", "passed": False}])
    record, codes, trims = logic.train({}, tmp_path)
    assert not record["passed"] and codes is None and trims is None


def test_crafted_violations_stay_only_at_codes_left_nominal():
    nominal = [{"masks": [[0, 0], [6, 1], [7, 7]], "violated": [[0, 0], [2, 0], [7, 7]]} for _ in range(2)]
    tables = [dict(table, masks=list(table["masks"])) for table in nominal]
    tables[1]["masks"][1] = [1 << 5, 0]
    logic.crafted_violations(tables, nominal)
    assert tables[0]["violated"] == [[0, 0], [2, 0], [7, 7]]
    assert tables[1]["violated"] == [[0, 0], [0, 0], [7, 7]]
    # a table without violations is left as it is
    bare = [{"masks": [[0, 0]]}]
    logic.crafted_violations(bare, [{"masks": [[1, 0]]}])
    assert "violated" not in bare[0]
