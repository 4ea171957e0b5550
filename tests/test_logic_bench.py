import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

from arcplate import bus  # noqa: E402


def window_tables(windows, codes=128):
    """Tables of 17 lanes that pass inside each lane's window and fail with
    two wrong keys outside it."""
    tables = []
    for first, last in windows:
        masks = [[0, 0] if first <= code <= last else [0b110, 0] for code in range(codes)]
        tables.append({"latency": [0] * codes, "masks": masks})
    return tables


def test_rounding_tables_cut_each_window_and_mark_the_codes_beyond(tmp_path):
    # lane 3 even (44 + 90) cut to odd, lane 12 odd (45 + 90) kept odd, lane 7 odd cut to even
    windows = [(44, 90)] * bus.LANES
    windows[12] = (45, 90)
    windows[7] = (45, 90)
    tables = logic.rounding_tables(tmp_path, window_tables(windows))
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
        logic.rounding_tables(tmp_path, window_tables(windows))


def test_tie_break_tables_put_three_and_five_keys_beyond_the_edges(tmp_path):
    # lane 4 even (44 + 90) cut to odd, lane 13 odd (45 + 90) kept
    windows = [(44, 90)] * bus.LANES
    windows[13] = (45, 90)
    tables = logic.tie_break_tables(tmp_path, window_tables(windows))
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
        logic.tie_break_tables(tmp_path, window_tables(windows))


def test_no_test_name_ends_with_another():
    # the cocotb runner picks tests by a pattern that matches any name ending
    # in the one asked for, so such a pair would run twice or in the wrong run
    names = list(logic.RECORDS)
    assert set(logic.CASES) <= set(names) and "training" in names
    clashes = [(short, long) for short in names for long in names if short != long and long.endswith(short)]
    assert clashes == []
