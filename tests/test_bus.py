import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from arcplate import bus, model, prbs

PARAMETERS = Path(__file__).resolve().parent.parent / "benches" / "logic" / "parameters_tt.json"


def flat_tables(latency=0, codes=4):
    return [{"latency": [latency] * codes, "masks": [[0, 0] for _ in range(codes)]} for _ in range(bus.LANES)]


def pack(words, width=8):
    return sum(word << (width * lane) for lane, word in enumerate(words))


def unpack(value, width=8):
    return [(value >> (width * lane)) & ((1 << width) - 1) for lane in range(bus.LANES)]


def run(channel, cycles, codes=None, source=None):
    """Send each lane's training sequence through the channel; sent and received bit lists per lane."""
    codes = codes or [0] * bus.LANES
    sent = [bus.lane_bits(lane, 8 * cycles) for lane in range(bus.LANES)]
    received = [[] for _ in range(bus.LANES)]
    for cycle in range(cycles):
        words = [int("".join(str(int(bit)) for bit in bits[8 * cycle:8 * cycle + 8][::-1]), 2) for bits in sent]
        out = unpack(channel.step(pack(words), codes))
        for lane in range(bus.LANES):
            received[lane] += [(out[lane] >> bit) & 1 for bit in range(8)]
    return sent, received


def test_link_offsets_follow_the_logic():
    assert [bus.lane_offset(lane) for lane in (0, 1, 5, 16)] == [0, 35, 56, 84]
    # any two lanes at least 7 bits apart, both ways round the period
    offsets = [bus.lane_offset(lane) for lane in range(bus.LANES)]
    gaps = [min((a - b) % prbs.PERIOD, (b - a) % prbs.PERIOD) for a in offsets for b in offsets if a != b]
    assert len(set(offsets)) == bus.LANES and min(gaps) >= 7
    common = prbs.prbs7(400)
    for lane in (1, 5, 16):
        assert np.array_equal(bus.link_bits(lane, 200), common[bus.lane_offset(lane):bus.lane_offset(lane) + 200])


def test_training_offsets_follow_the_logic():
    assert [bus.training_offset(lane) for lane in (0, 1, 5, 16)] == [0, 8, 40, 128]
    common = prbs.prbs9(800)
    for lane in (0, 1, 5, 16):
        first = bus.training_offset(lane)
        assert np.array_equal(bus.lane_bits(lane, 600), common[first:first + 600])


def test_history_keys():
    bits = np.array([1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1], dtype=np.int8)
    keys = bus.history_keys(bits)
    assert list(keys[:8]) == [0] * 8
    assert keys[8] == 0b100000000
    assert keys[9] == 0b000000001
    assert keys[10] == 0b000000011
    assert bus.history_key(bits, 10) == 0b000000011


def test_fit_latency_finds_the_shift():
    sent = prbs.prbs9(800).astype(np.int8)
    edges = np.arange(20, 760)
    for shift in (3, -2):
        values = sent[edges - shift]
        assert bus.fit_latency(edges, values, sent) == shift


def test_fit_latency_refuses_less_than_a_period():
    sent = prbs.prbs9(800).astype(np.int8)
    edges = np.arange(20, 500)
    with pytest.raises(bus.BusError):
        bus.fit_latency(edges, sent[edges], sent)


def test_code_table_marks_the_wrong_key_on_its_sampler():
    sent = prbs.prbs9(1200).astype(np.int8)
    edges = np.arange(20, 1150)
    values = sent[edges].copy()
    keys = bus.history_keys(sent)
    # the same phase, wrong only on odd edges
    wrong_key = keys[100]
    odd = (edges % 2 == 1) & (keys[edges] == wrong_key)
    values[odd] ^= 1
    masks = bus.code_table(edges, values, sent, 0)
    assert masks[0] == 0
    assert masks[1] == 1 << int(wrong_key)
    # and on even edges, at a key in the upper half of the mask
    high_key = next(int(key) for key in keys[200:] if key >= 256)
    values = sent[edges].copy()
    values[(edges % 2 == 0) & (keys[edges] == high_key)] ^= 1
    assert bus.code_table(edges, values, sent, 0) == [1 << high_key, 0]


def test_code_table_refuses_a_short_record():
    sent = prbs.prbs9(1200).astype(np.int8)
    # a PRBS9 period and a bit leaves one key on a single sampler
    edges = np.arange(20, 20 + prbs.PERIOD9 + 1)
    with pytest.raises(bus.BusError):
        bus.code_table(edges, sent[edges], sent, 0)
    # a PRBS7 record holds 127 keys only
    sent = prbs.prbs7(1200).astype(np.int8)
    edges = np.arange(20, 1150)
    with pytest.raises(bus.BusError):
        bus.code_table(edges, sent[edges], sent, 0)


def test_masks_and_flags_round_trip():
    flags = np.zeros(bus.KEYS, dtype=bool)
    flags[[1, 255, 256, 511]] = True
    mask = bus.bits_to_mask(flags)
    assert mask == (1 << 1) | (1 << 255) | (1 << 256) | (1 << 511)
    assert np.array_equal(bus.mask_to_bits(mask), flags)
    with pytest.raises(bus.BusError):
        bus.mask_to_bits(1 << bus.KEYS)


def test_hex_masks_index_the_keys_oldest_bit_first(tmp_path):
    tables = flat_tables(latency=-3, codes=2)
    # key 0b000000011: the two newest bits set, read oldest first 0b110000000
    tables[0]["masks"][1] = [1 << 0b000000011, 1 << 0b100000000]
    bus.write_hex(tables, tmp_path, 5)
    latency = (tmp_path / "tables_5_latency.hex").read_text().split()
    clean = (tmp_path / "tables_5_clean.hex").read_text().split()
    lines = (tmp_path / "tables_5_masks.hex").read_text().split()
    assert latency[:2] == ["fd", "fd"] and len(latency) == 2 * bus.LANES
    assert clean[:3] == ["1", "0", "1"] and len(clean) == 2 * bus.LANES
    # sixteen 32-bit pieces a mask, lowest keys first
    assert len(lines) == 4 * 16 * bus.LANES and all(len(line) == 8 for line in lines)
    masks = [sum(int(line, 16) << (32 * piece) for piece, line in enumerate(lines[first:first + 16]))
             for first in range(0, len(lines), 16)]
    assert masks[2] == 1 << 0b110000000 and lines[2 * 16 + 12] == "00000001"
    assert masks[3] == 1 << 0b000000001 and lines[3 * 16] == "00000002"
    assert masks[0] == masks[1] == 0 and not any(masks[4:])


def test_channel_delays_by_base_and_latency():
    tables = flat_tables(latency=3)
    channel = bus.Channel(tables, base=24)
    sent, received = run(channel, 20)
    for lane in (0, 16):
        assert received[lane][40:] == list(sent[lane][40 - 27:160 - 27])


def test_channel_uses_each_lanes_own_code():
    tables = flat_tables()
    for table in tables:
        table["latency"] = [0, 2, 0, 0]
    channel = bus.Channel(tables, base=24)
    codes = [0] * bus.LANES
    codes[4] = 1
    sent, received = run(channel, 20, codes)
    assert received[3][40:] == list(sent[3][16:136])
    assert received[4][40:] == list(sent[4][14:134])


def test_channel_flips_wrong_keys_stuck_lanes_and_injected_bits():
    tables = flat_tables()
    keys = bus.history_keys(np.array(bus.lane_bits(2, 320), dtype=np.int8))
    # the key of received bit 150, an even one
    key = int(keys[150 - 24])
    tables[2]["masks"][0] = [1 << key, 0]
    channel = bus.Channel(tables, base=24)
    channel.stuck = {7: 1}
    channel.flip(9, 100)
    sent, received = run(channel, 40)
    flipped = 0
    for index in range(60, 300):
        source = index - 24
        wrong = keys[source] == key and index % 2 == 0
        flipped += wrong
        assert received[2][index] == sent[2][source] ^ wrong
    assert flipped >= 1
    assert set(received[7][8:]) == {1}
    differ = [index for index in range(40, 300) if received[9][index] != sent[9][index - 24]]
    assert differ == [100]


def test_load_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "table.json"
    bus.save(path, flat_tables(), skews_ps=[0.0] * bus.LANES)
    assert bus.load(path)["lanes"][0]["latency"] == [0, 0, 0, 0]
    data = json.loads(path.read_text())
    data["lanes"][3]["masks"][1] = ["zz", "0"]
    path.write_text(json.dumps(data))
    with pytest.raises(bus.BusError):
        bus.load(path)
    path.write_text(json.dumps({"lanes": data["lanes"][:5]}))
    with pytest.raises(bus.BusError):
        bus.load(path)


@pytest.fixture(scope="module")
def params():
    return json.loads(PARAMETERS.read_text())["parameters"]


def test_table_window_holds_the_models_centre(params):
    link = model.Link(params)
    table = bus.lane_table(link, 8)
    passing = bus.passing_codes(table)
    centre = model.centre_code(link)
    assert centre in passing
    # a window of at least 0.5 UI around it, and failing codes on both sides within a UI
    step = model.UI / np.mean(np.diff([sum(link.deskew_delay(code)) / 2 for code in range(link.codes)]))
    low = max(code for code in range(centre) if code not in passing)
    high = min(code for code in range(centre, link.codes) if code not in passing)
    assert 0.5 * step < high - low < step


def test_skew_moves_the_window_the_right_way(params):
    link = model.Link(params)
    early = bus.passing_codes(bus.lane_table(link, 8, -20.0))
    late = bus.passing_codes(bus.lane_table(link, 8, 20.0))
    middle = model.centre_code(link)
    # later data needs less deskew delay, so its window moves to lower codes
    early_edge = max(code for code in range(middle) if code not in early)
    late_edge = max(code for code in range(middle) if code not in late)
    assert 14 < early_edge - late_edge < 26


def passing_from(runs, codes=128):
    passing = [False] * codes
    for first, last in runs:
        for code in range(first, last + 1):
            passing[code] = True
    return passing


def test_training_window_takes_the_closed_run_nearest_mid_code_and_widens_it():
    # runs touching code 0 and the last code do not count, however long
    passing = passing_from([(0, 40), (47, 91), (99, 127)])
    assert bus.training_window(passing) == (47, 91)
    passing = passing_from([(0, 40), (46, 90), (99, 127)])
    assert bus.training_window(passing) == (46, 90)
    # a longer run further from mid code loses, in either order
    passing = passing_from([(4, 50), (56, 76)])
    assert bus.training_window(passing) == (56, 76)
    passing = passing_from([(52, 72), (80, 124)])
    assert bus.training_window(passing) == (52, 72)


def test_training_window_ties_keep_the_first():
    # centres at codes 44 and 84, both 20 codes from mid code
    passing = passing_from([(34, 54), (74, 94)])
    assert bus.training_window(passing) == (34, 54)


def test_training_window_widens_only_over_contiguous_skipped_codes():
    # coarse points are the even codes; code 9 passes but 10 is a failing coarse point
    passing = passing_from([(11, 30), (9, 9)])
    assert bus.training_window(passing) == (11, 30)


def test_training_window_refuses_a_narrow_run():
    # seven coarse points (codes 20 to 32) are too few, eight (20 to 34) enough
    assert bus.training_window(passing_from([(20, 32)])) is None
    assert bus.training_window(passing_from([(20, 34)])) == (20, 34)


def test_training_window_sees_the_last_code():
    # a window ending at code 126 is closed by the failing last code
    assert bus.training_window(passing_from([(46, 126)])) == (46, 126)
    assert bus.training_window(passing_from([(46, 127)])) is None


def test_training_window_fails_a_lane_without_a_closed_run():
    assert bus.training_window(passing_from([(0, 127)])) is None
    assert bus.training_window(passing_from([])) is None
    assert bus.training_window(passing_from([(60, 127)])) is None
    with pytest.raises(bus.BusError):
        bus.training_window([True] * 100)


def beside_counts(runs, counts, codes=128):
    """Error counts of a lane: 0 inside the runs, 50 outside, and the given
    counts at chosen codes."""
    errors = [0 if passing else 50 for passing in passing_from(runs, codes)]
    for code, count in counts.items():
        errors[code] = count
    return errors


def test_training_code_rounds_an_odd_sum_towards_fewer_errors():
    # window 47 to 90: the fine sweep moved the left edge off coarse point 48,
    # and codes 46 and 91 fail beyond it; codes 45 and 92 would reverse the choice
    far = {45: 1, 92: 40}
    assert bus.training_window(passing_from([(47, 90)])) == (47, 90)
    assert bus.training_code(beside_counts([(47, 90)], {46: 9, 91: 3, **far})) == 69
    assert bus.training_code(beside_counts([(47, 90)], {46: 3, 91: 9, **far})) == 68
    # and with the right edge moved off coarse point 90
    assert bus.training_code(beside_counts([(48, 91)], {47: 12, 92: 2})) == 70
    assert bus.training_code(beside_counts([(48, 91)], {47: 2, 92: 12})) == 69


def test_training_code_rounds_a_tie_down():
    assert bus.training_code(beside_counts([(47, 90)], {46: 5, 91: 5})) == 68
    # saturated counts are equal
    assert bus.training_code(beside_counts([(47, 90)], {46: 30, 91: 20}), limit=15) == 68
    assert bus.training_code(beside_counts([(47, 90)], {46: 30, 91: 14}), limit=15) == 69


def test_training_code_keeps_the_midpoint_of_an_even_sum():
    assert bus.training_code(beside_counts([(46, 90)], {45: 9, 91: 1})) == 68
    assert bus.training_code(beside_counts([(46, 90)], {45: 1, 91: 9})) == 68
    assert bus.training_code(beside_counts([(47, 91)], {46: 9, 92: 1})) == 69


def test_training_code_of_a_failed_lane_is_none():
    assert bus.training_code([50] * 128) is None
    assert bus.training_code(beside_counts([(20, 32)], {})) is None


def test_training_code_refuses_garbled_counts():
    good = beside_counts([(47, 90)], {46: 9, 91: 3})
    with pytest.raises(bus.BusError):
        bus.training_code(good[:100])
    with pytest.raises(bus.BusError):
        bus.training_code(good[:46] + [-3] + good[47:])
    with pytest.raises(bus.BusError):
        bus.training_code(good[:46] + [2.5] + good[47:])
    with pytest.raises(bus.BusError):
        bus.training_code(good[:46] + [None] + good[47:])
    with pytest.raises(bus.BusError):
        bus.training_code([True] * 128)
    with pytest.raises(bus.BusError):
        bus.training_code(None)
    with pytest.raises(bus.BusError):
        bus.training_code(good, limit=0)


def test_wrong_decisions_count_both_samplers():
    table = {"latency": [0, 0, 0], "masks": [[0, 0], [0b1011, 0], [1 << 127, (1 << 128) - 2]]}
    assert bus.wrong_decisions(table) == [0, 3, 128]


def test_a_violated_decision_is_wrong_whatever_level_it_takes():
    ps = 1e-12
    link = SimpleNamespace(setup=5 * ps, hold=10 * ps, gap_bits=np.array([1.0]),
                           gap_delays=lambda code: (np.zeros(1), np.zeros(1)))
    bits = np.arange(40) % 2
    # transition k ends bit k - 1 at k UI; clock edge k takes bit k at k + 0.5 UI
    times = np.arange(1, bits.size) * model.UI
    times[19] = 20.5 * model.UI + 4 * ps
    data = (times, bits[1:] == 1, np.ones(times.size))
    clocks = (np.arange(bits.size) + 0.5) * model.UI
    edges, values, violated = bus.sampled(link, 0, data, (clocks, None), 0.0)
    late = int(np.flatnonzero(edges == 20)[0])
    # the edge still takes bit 19's level, 4 ps before the transition, inside the hold time
    assert values[late] == bits[19] and violated[late]
    assert np.count_nonzero(violated) == 1

    sent = prbs.prbs9(1200).astype(np.int8)
    keys = bus.history_keys(sent)
    edges = np.arange(20, 1150)
    marked = edges == 121
    masks = bus.code_table(edges, sent[edges], sent, 0, keys, marked)
    assert masks == [0, 1 << int(keys[121])]
    assert bus.code_table(edges, sent[edges], sent, 0, keys) == [0, 0]


def test_common_position_of_the_training_sequence():
    streams = [bus.lane_bits(lane, 700)[37:] for lane in range(bus.LANES)]
    assert bus.common_position(streams) == 37
    # the seed's position, and one a period on
    assert bus.common_position([bus.lane_bits(lane, 200) for lane in range(bus.LANES)]) == 0
    streams = [bus.lane_bits(lane, 1200)[prbs.PERIOD9 + 3:] for lane in range(bus.LANES)]
    assert bus.common_position(streams) == 3


def test_common_position_of_the_link_sequence():
    streams = [bus.link_bits(lane, 400)[21:] for lane in range(bus.LANES)]
    assert bus.common_position(streams, training=False) == 21
    # PRBS7 is not the training sequence, nor PRBS9 the link test's
    assert bus.common_position(streams) is None
    training = [bus.lane_bits(lane, 400) for lane in range(bus.LANES)]
    assert bus.common_position(training, training=False) is None


def test_common_position_finds_a_lane_out_of_place():
    streams = [bus.lane_bits(lane, 400) for lane in range(bus.LANES)]
    for wrong in (bus.lane_bits(7, 400), bus.lane_bits(4, 400), np.roll(streams[5], 1)):
        moved = list(streams)
        moved[5] = wrong
        assert bus.common_position(moved) is None
    flipped = [stream.copy() for stream in streams]
    flipped[16][300] ^= 1
    assert bus.common_position(flipped) is None
    assert bus.common_position([np.zeros(400, dtype=np.uint8)] * bus.LANES) is None


def test_common_position_refuses_garbled_streams():
    streams = [bus.lane_bits(lane, 100) for lane in range(bus.LANES)]
    with pytest.raises(bus.BusError):
        bus.common_position(streams[:16])
    with pytest.raises(bus.BusError):
        bus.common_position(streams[:16] + [np.full(100, 2)])
    with pytest.raises(bus.BusError):
        bus.common_position(streams[:16] + [streams[16][:8]])


def trim_params(slope=0.75, offset=-7.5, zero=0.0):
    return {"trim_offset_data_mv": [offset + slope * (code - 16) for code in range(32)],
            "calibration_offset_data_mv": zero}


def test_calibration_masks_read_one_below_the_crossing():
    offsets = [0.0] * bus.LANES
    offsets[0], offsets[3], offsets[5] = 1.1, -2.0, None
    masks = bus.calibration_masks(trim_params(), offsets)
    # 1.1 + 0.75 (k - 16) < 0 up to code 14, -2.0 up to 18, and the table's own receiver up to 25
    assert masks[0] == [(1 << 15) - 1] * 2
    assert masks[3] == [(1 << 19) - 1] * 2
    assert masks[5] == [(1 << 26) - 1] * 2
    # no offset at code 16 reads 0 there
    assert masks[1] == [(1 << 16) - 1] * 2


def test_calibration_masks_at_the_ends_of_the_range():
    offsets = [0.0] * bus.LANES
    offsets[2], offsets[9] = 12.5, -12.0
    masks = bus.calibration_masks(trim_params(), offsets)
    assert masks[2] == [0, 0] and masks[9] == [(1 << 32) - 1] * 2
    assert bus.calibration_code(masks[2]) == (0, True)
    assert bus.calibration_code(masks[9]) == (31, True)


@pytest.mark.parametrize("table", [
    [float(code) for code in range(31)],
    [float(code) for code in range(33)],
    [float(code) for code in range(16)] + [14.0] + [float(code) for code in range(17, 32)],
    [float(31 - code) for code in range(32)],
    [float(code) for code in range(31)] + [float("nan")],
])
def test_calibration_refuses_a_table_not_32_long_or_not_rising(table):
    with pytest.raises(bus.BusError):
        bus.calibration_masks({"trim_offset_data_mv": table, "calibration_offset_data_mv": 0.0},
                              [0.0] * bus.LANES)


def test_calibration_masks_read_against_the_calibration_zero():
    # calibration reads 0.8 mV as zero, so a lane at 1.1 mV at code 16 reads 1 up to code 15
    # and one at -0.5 mV up to code 17; with the zero at -0.8 mV, up to codes 13 and 15
    offsets = [0.0] * bus.LANES
    offsets[0], offsets[1] = 1.1, -0.5
    above = bus.calibration_masks(trim_params(zero=0.8), offsets)
    below = bus.calibration_masks(trim_params(zero=-0.8), offsets)
    assert (above[0][0], above[1][0]) == ((1 << 16) - 1, (1 << 18) - 1)
    assert (below[0][0], below[1][0]) == ((1 << 14) - 1, (1 << 16) - 1)


@pytest.mark.parametrize("zero", [None, "high", float("nan")])
def test_calibration_refuses_a_missing_or_garbled_zero(zero):
    params = trim_params()
    if zero is None:
        del params["calibration_offset_data_mv"]
    else:
        params["calibration_offset_data_mv"] = zero
    with pytest.raises(bus.BusError):
        bus.calibration_masks(params, [0.0] * bus.LANES)


def test_calibration_refuses_missing_parameters_or_offsets():
    with pytest.raises(bus.BusError):
        bus.calibration_masks({}, [0.0] * bus.LANES)
    with pytest.raises(bus.BusError):
        bus.calibration_masks(trim_params(), [0.0] * (bus.LANES - 1))


def test_calibration_code_takes_the_midpoint_of_the_two_samplers():
    # 11 and 16 codes read 1: (27 + 1) >> 1, and the other way round
    assert bus.calibration_code([(1 << 11) - 1, (1 << 16) - 1]) == (14, False)
    assert bus.calibration_code([(1 << 16) - 1, (1 << 11) - 1]) == (14, False)
    # an even sum keeps its midpoint, and one sampler at an end flags the lane
    assert bus.calibration_code([(1 << 19) - 1, (1 << 15) - 1]) == (17, False)
    assert bus.calibration_code([0, (1 << 4) - 1]) == (2, True)
    assert bus.calibration_code([(1 << 32) - 1, (1 << 31) - 1]) == (31, True)
    with pytest.raises(bus.BusError):
        bus.calibration_code([1 << 32, 0])
    with pytest.raises(bus.BusError):
        bus.calibration_code([5])


def test_lane_params_take_the_trim():
    params = dict(trim_params(), offset_data_mv=-7.5)
    # a drawn offset moves with the table from code 16, the table's own receiver is the table
    assert bus.lane_params(params, 2.0, trim=12)["offset_data_mv"] == pytest.approx(-1.0)
    assert bus.lane_params(params, None, trim=26)["offset_data_mv"] == pytest.approx(0.0)
    assert bus.lane_params(params, 2.0)["offset_data_mv"] == 2.0
    assert bus.lane_params(params, None)["offset_data_mv"] == -7.5
    with pytest.raises(bus.BusError):
        bus.lane_params(params, 2.0, trim=32)


def test_calibration_masks_round_trip_and_refuse_a_garbled_file(tmp_path):
    tables = flat_tables()
    for table in tables:
        table["calibration"] = [0x3FF, 0x7FF]
    bus.save(tmp_path / "set.json", tables)
    assert bus.load(tmp_path / "set.json")["lanes"][4]["calibration"] == [0x3FF, 0x7FF]
    bus.write_calibration_hex(tables, tmp_path, 2)
    assert (tmp_path / "tables_2_calibration.hex").read_text().split()[:2] == ["000003ff", "000007ff"]
    data = json.loads((tmp_path / "set.json").read_text())
    data["lanes"][4]["calibration"] = ["zz", "1"]
    (tmp_path / "bad.json").write_text(json.dumps(data))
    with pytest.raises(bus.BusError):
        bus.load(tmp_path / "bad.json")
    del tables[7]["calibration"]
    with pytest.raises(bus.BusError):
        bus.write_calibration_hex(tables, tmp_path, 2)


def clock_params(slope=0.75, untrimmed=4.0, zero=0.5):
    return {"trim_offset_clock_mv": [untrimmed + slope * (code - 16) for code in range(32)],
            "calibration_offset_clock_mv": zero}


def test_clock_mask_reads_one_below_the_clock_zero():
    # 4 + 0.75 (k - 16) < 0.5 up to code 11; a drawn -1 mV up to code 17, +1 mV up to code 15
    assert bus.clock_calibration_mask(clock_params()) == (1 << 12) - 1
    assert bus.clock_calibration_mask(clock_params(), -1.0) == (1 << 18) - 1
    assert bus.clock_calibration_mask(clock_params(), 1.0) == (1 << 16) - 1
    # the data receiver's zero and table play no part
    params = dict(clock_params(), calibration_offset_data_mv=-5.0, trim_offset_data_mv=[0.0] * 32)
    assert bus.clock_calibration_mask(params) == (1 << 12) - 1


def test_clock_calibration_code_counts_the_codes_that_read_one():
    assert bus.clock_calibration_code(clock_params()) == 12
    assert bus.clock_calibration_code(clock_params(zero=-0.5)) == 10
    assert bus.clock_code((1 << 20) - 1) == (20, False)
    assert bus.clock_code(0) == (0, True)
    assert bus.clock_code((1 << 31) - 1) == (31, False)
    assert bus.clock_code((1 << 32) - 1) == (31, True)


@pytest.mark.parametrize("mask", [1 << 32, -1, "high", None, True])
def test_clock_code_refuses_a_garbled_mask(mask):
    with pytest.raises(bus.BusError):
        bus.clock_code(mask)


@pytest.mark.parametrize("missing", ["trim_offset_clock_mv", "calibration_offset_clock_mv"])
def test_clock_calibration_refuses_missing_parameters(missing):
    params = clock_params()
    del params[missing]
    with pytest.raises(bus.BusError):
        bus.clock_calibration_code(params)


def test_clock_trimmed_offset_moves_with_the_clock_table():
    params = dict(clock_params(), trim_offset_data_mv=[-10.0 + code for code in range(32)])
    assert bus.trimmed_offset(params, None, 12, receiver="clock") == pytest.approx(1.0)
    assert bus.trimmed_offset(params, -1.0, 18, receiver="clock") == pytest.approx(0.5)
    assert bus.trimmed_offset(params, None, 12) == pytest.approx(2.0)
    with pytest.raises(bus.BusError):
        bus.trimmed_offset(params, None, 12, receiver="spare")


def test_lane_parameters_carry_the_clock_offset_given():
    params = {"offset_clock_mv": 4.0, "offset_data_mv": 1.0}
    assert bus.lane_params(params, clock_offset_mv=0.75)["offset_clock_mv"] == 0.75
    assert bus.lane_params(params)["offset_clock_mv"] == 4.0


def test_clock_hex_holds_the_mask_and_refuses_a_garbled_one(tmp_path):
    bus.write_clock_hex((1 << 12) - 1, tmp_path, 5)
    assert (tmp_path / "tables_5_clock.hex").read_text() == "00000fff\n"
    with pytest.raises(bus.BusError):
        bus.write_clock_hex(1 << 33, tmp_path, 6)


@pytest.mark.parametrize("middle_mv", [0.0, -0.05])
def test_trim_table_takes_a_closed_middle_step(middle_mv):
    table = 0.8 * (np.arange(32) - 16.0)
    table[16:] += middle_mv - 0.8
    found = bus.trim_table({"trim_offset_data_mv": list(table)})
    assert found[16] - found[15] == pytest.approx(middle_mv)


def test_trim_table_refuses_a_reversed_or_swapped_table():
    table = 0.8 * (np.arange(32) - 16.0)
    with pytest.raises(bus.BusError):
        bus.trim_table({"trim_offset_data_mv": list(table[::-1])})
    swapped = table.copy()
    swapped[19], swapped[20] = swapped[20], swapped[19]
    with pytest.raises(bus.BusError):
        bus.trim_table({"trim_offset_data_mv": list(swapped)})


def test_violation_table_known_keys_and_a_subset_of_the_wrong_ones():
    sent = np.array(bus.lane_bits(0, 1200), dtype=np.int8)
    edges = np.arange(20, 1200)
    values = sent[edges].copy()
    violated = np.zeros(edges.size, dtype=bool)
    keys = bus.history_keys(sent)
    # every edge on a transition violated, on the even sampler alone
    transition = (sent[edges] != sent[edges - 1]) & (edges % 2 == 0)
    violated[transition] = True
    inside = bus.violation_table(edges, sent, 0, violated, keys)
    wrong = bus.code_table(edges, values, sent, 0, keys, violated)
    assert inside[1] == 0 and inside[0] == wrong[0] and wrong[1] == 0
    # the keys whose newest two bits differ: 256 of the 511
    assert bin(inside[0]).count("1") == 256
    assert all((key & 1) != (key >> 1 & 1) for key in range(bus.KEYS) if inside[0] >> key & 1)


def test_channel_alternates_violated_decisions_so_that_a_check_sees_them():
    # every transition key wrong on both samplers: inverted, the lane reads as the bit before
    sent = np.array(bus.lane_bits(3, 400), dtype=np.int8)
    transitions = sum(1 << key for key in range(bus.KEYS) if (key & 1) != (key >> 1 & 1))
    tables = flat_tables()
    tables[3]["masks"][0] = [transitions, transitions]
    channel = bus.Channel(tables, base=24)
    _, received = run(channel, 50)
    assert received[3][60:380] == list(sent[60 - 25:380 - 25])
    # violated, the first on each sampler is wrong and then every other one
    tables[3]["violated"] = [[transitions, transitions]] + [[0, 0]] * 3
    channel = bus.Channel(tables, base=24)
    _, received = run(channel, 50)
    keys = bus.history_keys(sent)
    count = [0, 0]
    for index in range(24 + bus.HISTORY - 1, 400):
        source = index - 24
        if transitions >> int(keys[source]) & 1:
            count[index % 2] += 1
            assert received[3][index] == sent[source] ^ (count[index % 2] % 2)
        else:
            assert received[3][index] == sent[source]
    for delay in (24, 25):
        assert sum(received[3][index] != sent[index - delay] for index in range(60, 380)) > 50


def test_channel_starts_the_alternation_again_at_a_new_code():
    # one violated key at code 1: its first time after every change of code is wrong
    sent = bus.lane_bits(0, 8 * 400)
    keys = bus.history_keys(np.array(sent, dtype=np.int8))
    tables = flat_tables()
    tables[0]["masks"][1] = [1 << int(keys[300]), 0]
    tables[0]["violated"] = [[0, 0], [1 << int(keys[300]), 0], [0, 0], [0, 0]]
    channel = bus.Channel(tables, base=24)
    received = []
    streams = [bus.lane_bits(lane, 8 * 400) for lane in range(bus.LANES)]
    for cycle in range(400):
        codes = [0 if 200 <= cycle < 204 else 1] * bus.LANES
        words = [int("".join(str(int(bit)) for bit in stream[8 * cycle:8 * cycle + 8][::-1]), 2) for stream in streams]
        out = unpack(channel.step(pack(words), codes))
        received += [(out[0] >> bit) & 1 for bit in range(8)]
    hits = [index for index in range(24 + bus.HISTORY, 8 * 400) if index % 2 == 0 and keys[index - 24] == keys[300]
            and not 8 * 200 <= index < 8 * 204]
    wrong = [received[index] != sent[index - 24] for index in hits]
    # code 0 between the second and third time starts the alternation again
    assert len(hits) >= 3 and hits[1] < 8 * 200 <= hits[2]
    assert wrong[:3] == [True, False, True]


def test_tables_carry_violation_masks_through_save_load_and_hex(tmp_path):
    tables = flat_tables(codes=2)
    tables[1]["masks"][1] = [0b110, 0b1]
    tables[1]["violated"] = [[0, 0], [0b100, 0]]
    bus.save(tmp_path / "set.json", tables)
    assert bus.load(tmp_path / "set.json")["lanes"][1]["violated"] == [[0, 0], [0b100, 0]]
    bus.write_hex(tables, tmp_path, 6)
    lines = (tmp_path / "tables_6_violated.hex").read_text().split()
    assert len(lines) == 4 * 16 * bus.LANES
    # lane 1, code 1, even sampler: key 2 read oldest first is 0b010000000
    first = (4 + 2) * 16
    assert sum(int(line, 16) << (32 * piece) for piece, line in enumerate(lines[first:first + 16])) == 1 << 0b010000000
    assert sum(int(line, 16) for line in lines) == 1 << (0b010000000 % 32)
    # a violation outside the wrong decisions, or a garbled one, is refused
    data = json.loads((tmp_path / "set.json").read_text())
    data["lanes"][1]["violated"][1] = ["8", "0"]
    (tmp_path / "bad.json").write_text(json.dumps(data))
    with pytest.raises(bus.BusError):
        bus.load(tmp_path / "bad.json")
    data["lanes"][1]["violated"][1] = ["zz", "0"]
    (tmp_path / "bad.json").write_text(json.dumps(data))
    with pytest.raises(bus.BusError):
        bus.load(tmp_path / "bad.json")
    tables[1]["violated"] = [[0, 0]]
    with pytest.raises(bus.BusError):
        bus.write_hex(tables, tmp_path, 7)


def test_hex_refuses_violations_outside_the_wrong_decisions(tmp_path):
    tables = flat_tables(codes=2)
    tables[2]["masks"][0] = [0b10, 0]
    tables[2]["violated"] = [[0b11, 0], [0, 0]]
    with pytest.raises(bus.BusError):
        bus.write_hex(tables, tmp_path, 8)
    tables[2]["violated"] = [[0b10, 0], [0, 0]]
    bus.write_hex(tables, tmp_path, 8)
    assert (tmp_path / "tables_8_violated.hex").read_text() != ""
