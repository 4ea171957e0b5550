import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
from arcplate import prbs, receiver  # noqa: E402

VDD = 0.7
PS = 1e-12
PERIOD = 250 * PS
FIRST_CLOCK = 1000 * PS
CK_TO_CK1 = 75 * PS
SAMPLER = {"setup": 3 * PS, "hold": 7 * PS}
TSTOP = 24.5e-9


def levels(t, edges, values):
    """Piecewise-linear waveform with 20 ps ramps centred on the edges."""
    points_t, points_v = [0.0], [values[0]]
    for edge, before, after in zip(edges, values[:-1], values[1:]):
        points_t += [edge - 10 * PS, edge + 10 * PS]
        points_v += [before, after]
    return np.interp(t, points_t, points_v)


CURRENTS = {"i_tx": -1e-3, "i_rx": -2e-3, "i_txclock": -3e-3, "i_rxclock": -5e-3}


def synthetic_lane(data_shift=0.0, flip=None, midrail=None, narrow=None):
    """A lane record as the deserializer would give it: two bits from before
    the record, the 160 bits sent and then 1010, sampled at ck and ckb."""
    sent = prbs.prbs7(160)
    sampled = np.concatenate([[1, 0], sent, np.arange(16, dtype=np.uint8) % 2])
    t = np.arange(0, TSTOP, 1 * PS)
    table = {"time": t}

    clock_edges = FIRST_CLOCK + np.arange(190) * PERIOD / 2
    phase = np.arange(191) % 2
    table["ck"] = levels(t, clock_edges, VDD * phase)
    table["ckb"] = VDD - table["ck"]

    sample_times = FIRST_CLOCK + np.arange(sampled.size) * lane.UI
    data_edges = sample_times[1:] - lane.UI / 2 + data_shift
    if narrow is not None:
        # one eye closed from its left by narrow[1]
        index = np.flatnonzero(np.diff(sampled.astype(int)) != 0)[narrow[0]]
        data_edges[index] += narrow[1]
    table["dout"] = levels(t, data_edges, VDD * sampled.astype(float))
    table["doutb"] = VDD - table["dout"]

    # word k holds the bits sampled from ck edge 4k, is registered on the
    # ck1 fall before and read when ck1 rises a ck-to-ck1 delay after ck
    # edge 4k + 7
    words = sampled[:22 * 8].reshape(22, 8).copy()
    if flip is not None:
        words[flip] ^= 1
    rises = FIRST_CLOCK + (4 * np.arange(22) + 7) * PERIOD + CK_TO_CK1
    ck1_edges = np.sort(np.concatenate([rises, rises + 500 * PS]))
    table["ck1"] = levels(t, ck1_edges, VDD * (np.arange(ck1_edges.size + 1) % 2))
    for bit in range(8):
        values = words[:, bit] * VDD
        table[f"q{bit}"] = levels(t, rises[:-1] + 500 * PS, values)
    if midrail is not None:
        table["q3"] = np.where(np.abs(t - rises[midrail]) < 20 * PS, VDD / 2, table["q3"])

    for name, current in CURRENTS.items():
        table[name] = np.full_like(t, current)
    table["vh"] = np.full_like(t, 0.39)
    table["vl"] = np.full_like(t, 0.31)
    table["rxpad"] = np.zeros_like(t)
    return table, sent


@pytest.fixture(autouse=True)
def corner_levels(monkeypatch):
    monkeypatch.setattr(lane, "VDD", VDD, raising=False)
    monkeypatch.setattr(lane, "VDDTX", VDD, raising=False)


def test_clean_record():
    table, sent = synthetic_lane(data_shift=5 * PS)
    figures = lane.analyse(table, sent, SAMPLER, TSTOP)
    # words from the first one sampled after the leading bits to the end of the record
    assert figures["prbs_bits"] == 128
    assert figures["prbs_errors"] == 0
    assert figures["latency_bits"] == 6

    # data 5 ps late: setup slack 62.5 - 5 - 3, hold slack 62.5 + 5 - 7
    assert float(figures["margin_ui"]) == pytest.approx(54.5 / 125, abs=2e-4)
    assert float(figures["centre_error_ps"]) == pytest.approx(-3.0, abs=0.05)

    # four unequal supplies, the clock lane's two shared by sixteen
    expected = 0.7 * lane.UI * (1e-3 + 2e-3 + (3e-3 + 5e-3) / 16)
    assert float(figures["energy_pj_per_bit"]) == pytest.approx(expected * 1e12, abs=1e-4)
    for name, current in CURRENTS.items():
        share = -0.7 * current * lane.UI * 1e12
        assert float(figures[f"energy_{name[2:]}_pj_per_bit"]) == pytest.approx(share, abs=1e-4)


def test_early_data_moves_the_other_way():
    table, sent = synthetic_lane(data_shift=-5 * PS)
    figures = lane.analyse(table, sent, SAMPLER, TSTOP)
    assert float(figures["margin_ui"]) == pytest.approx(50.5 / 125, abs=2e-4)
    assert float(figures["centre_error_ps"]) == pytest.approx(7.0, abs=0.05)


def test_flipped_bit_is_counted():
    table, sent = synthetic_lane(flip=(10, 4))
    figures = lane.analyse(table, sent, SAMPLER, TSTOP)
    assert figures["prbs_errors"] == 1
    assert figures["prbs_bits"] == 128


def test_stuck_lane_fails():
    table, sent = synthetic_lane()
    for bit in range(8):
        table[f"q{bit}"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        lane.analyse(table, sent, SAMPLER, TSTOP)


def test_midrail_word_fails():
    table, sent = synthetic_lane(midrail=12)
    with pytest.raises(lane.BenchError):
        lane.analyse(table, sent, SAMPLER, TSTOP)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "lane.dat"
    path.write_text("time v(a)\n0 1\n1e-12 2\n")
    with pytest.raises(lane.BenchError):
        lane.read_columns(path)
    with pytest.raises(OSError):
        lane.read_columns(tmp_path / "missing.dat")


def test_one_narrow_eye_sets_the_margin():
    # the 40th transition comes 30 ps late, inside the compared window
    table, sent = synthetic_lane(narrow=(40, 30 * PS))
    figures = lane.analyse(table, sent, SAMPLER, TSTOP)
    assert figures["prbs_errors"] == 0
    # setup slack of the bit after it: 62.5 - 30 - 3 ps
    assert float(figures["margin_ui"]) == pytest.approx(29.5 / 125, abs=2e-4)


def test_swapped_data_polarity_fails():
    # the words are right but the sampled differential is inverted, so the
    # margin would be read over edges that decide other bits
    table, sent = synthetic_lane()
    table["dout"], table["doutb"] = table["doutb"], table["dout"]
    with pytest.raises(lane.BenchError):
        lane.analyse(table, sent, SAMPLER, TSTOP)


@pytest.mark.parametrize("valid_from", [lane.SETTLED + lane.WORD + shift * lane.UI for shift in (0, 3, 6)])
def test_searched_bits_are_exactly_the_compared_words(valid_from):
    # the search's span comes from the record up to the pause, half a word
    # before valid_from, and the sent bit j is sampled 2 + j UI after the first clock
    table, sent = synthetic_lane()
    tstop = 20e-9
    figures = lane.analyse(table, sent, SAMPLER, tstop, valid_from)
    prefix = {name: values[table["time"] < valid_from - lane.WORD / 2] for name, values in table.items()}
    start, stop = lane.expected_span(prefix, valid_from, tstop)
    sample_times = FIRST_CLOCK + (np.arange(sent.size) + 2) * lane.UI
    searched = lane.window_bits(sample_times, np.arange(sent.size), start, stop)
    compared = (figures["first_compared_bit"], figures["first_compared_bit"] + figures["prbs_bits"])
    assert searched == compared
    assert compared[1] - compared[0] >= 80


def test_search_span_moves_with_the_words():
    # a later valid_from drops the first word from both
    table, _ = synthetic_lane()
    prefix = {name: values[table["time"] < 4e-9] for name, values in table.items()}
    early = lane.expected_span(prefix, lane.SETTLED, 20e-9)
    late = lane.expected_span(prefix, lane.SETTLED + lane.WORD, 20e-9)
    assert late[0] - early[0] == pytest.approx(lane.WORD, abs=0.5 * PS)
    assert late[1] == pytest.approx(early[1], abs=0.5 * PS)


def test_search_span_fails_without_a_steady_word_clock():
    table, _ = synthetic_lane()
    prefix = {name: values[table["time"] < 4e-9] for name, values in table.items()}
    stuck = dict(prefix, ck1=np.where(prefix["time"] > 3.5e-9, VDD, prefix["ck1"]))
    with pytest.raises(lane.BenchError, match="ck1"):
        lane.expected_span(stuck, lane.SETTLED, 20e-9)
    short = {name: values[table["time"] < 2.5e-9] for name, values in table.items()}
    with pytest.raises(lane.BenchError):
        lane.expected_span(short, lane.SETTLED, 20e-9)


def test_window_bits_need_a_run_of_bits():
    times = lane.T0 + np.arange(40) * lane.UI
    assert lane.window_bits(times, np.arange(40), times[4] - 1 * PS, times[20] + 1 * PS) == (4, 21)
    assert lane.window_bits(times, np.arange(40)[::-1], times[4] - 1 * PS, times[20] + 1 * PS) == (19, 36)
    gap = np.delete(np.arange(41), 10)
    with pytest.raises(lane.BenchError):
        lane.window_bits(times, gap, times[4] - 1 * PS, times[20] + 1 * PS)
    with pytest.raises(lane.BenchError):
        lane.window_bits(times, np.arange(40), times[4] - 1 * PS, times[8] + 1 * PS)


def test_calibration_window_centre():
    table, _ = synthetic_lane(data_shift=5 * PS)
    centre, margin, edge_centre = lane.centre_in_window(table, SAMPLER, 4e-9, 6e-9)
    assert centre == pytest.approx(-3 * PS, abs=0.05 * PS)
    assert margin == pytest.approx(54.5 * PS, abs=0.05 * PS)
    assert edge_centre == pytest.approx(-3 * PS, abs=0.05 * PS)
    early, _, early_edges = lane.centre_in_window(*synthetic_lane(data_shift=-5 * PS)[:1], SAMPLER, 4e-9, 6e-9)
    assert early == pytest.approx(7 * PS, abs=0.05 * PS)
    assert early_edges == pytest.approx(7 * PS, abs=0.05 * PS)


def test_calibration_edges_follow_every_transition():
    # one transition 30 ps late inside the window moves the worst-slack centre
    # by 15 ps, and the mean over the window's transitions by 30 ps over their count
    table, _ = synthetic_lane(data_shift=5 * PS)
    clocks = lane.sampling_clocks(table, 4e-9, 6e-9)
    data = lane.edges.differential_crossings(table["time"], table["dout"], table["doutb"], "both")
    count = np.count_nonzero((data > clocks[0]) & (data < clocks[-1]))
    index = np.flatnonzero(data > 4.5e-9)[0]
    moved, _ = synthetic_lane(data_shift=5 * PS, narrow=(index, 30 * PS))
    centre, _, edge_centre = lane.centre_in_window(moved, SAMPLER, 4e-9, 6e-9)
    assert centre == pytest.approx(-18 * PS, abs=0.1 * PS)
    assert edge_centre == pytest.approx(-3 * PS - 30 * PS / count, abs=0.1 * PS)


def test_calibration_window_too_short_fails():
    table, _ = synthetic_lane()
    with pytest.raises(lane.BenchError):
        lane.centre_in_window(table, SAMPLER, 4e-9, 4.3e-9)


def pad_record(phase, jitter=0.0, shelf=0.56):
    """A source-terminated near pad: each edge first steps `shelf` of the
    way in 20 ps, centred on the edge, and the rest 70 ps later."""
    t = np.arange(0, 3e-9, 0.5 * PS)
    grid = lane.T0 + phase + np.arange(1, 20) * lane.UI
    grid[::2] += jitter
    points_t, points_v, level = [0.0], [0.0], 0.0
    for edge in grid:
        target = VDD - level
        middle = level + shelf * (target - level)
        points_t += [edge - 10 * PS, edge + 10 * PS, edge + 60 * PS, edge + 80 * PS]
        points_v += [level, middle, middle, target]
        level = target
    return t, np.interp(t, points_t, points_v)


@pytest.mark.parametrize("phase", [10 * PS, 60 * PS, 120 * PS])
def test_pad_phase(phase):
    t, v = pad_record(phase)
    assert lane.pad_phase(t, v, VDD, lane.T0) == pytest.approx(phase, abs=0.1 * PS)


def test_pad_phase_without_one_phase_fails():
    t, v = pad_record(20 * PS, jitter=60 * PS)
    with pytest.raises(lane.BenchError):
        lane.pad_phase(t, v, VDD, lane.T0)


def test_code_bits_and_range():
    assert lane.code_bits(5, 7) == [1, 0, 1, 0, 0, 0, 0]
    assert lane.code_bits(64, 7)[6] == 1
    with pytest.raises(lane.BenchError):
        lane.code_bits(128, 7)


def test_slack_errors_keep_setup_and_hold_apart():
    transistor = {"setup_ps": "41.26", "hold_ps": "46.92"}
    assert lane.slack_errors({"setup_ps": 41.64, "hold_ps": 44.14}, transistor) == pytest.approx((0.38, -2.78))
    # a model with setup and hold swapped shows on both
    assert lane.slack_errors({"setup_ps": 46.92, "hold_ps": 41.26}, transistor) == pytest.approx((5.66, -5.66))
    with pytest.raises(KeyError):
        lane.slack_errors({"setup_ps": 41.64}, transistor)


@pytest.mark.parametrize("skew_ps, offset_ps, fit_ps", [(25.0, -27.11, -2.11), (-25.0, 23.03, -1.97),
                                                        (0.0, 1.5, 1.5)])
def test_offset_fit_is_taken_beyond_the_skew(skew_ps, offset_ps, fit_ps):
    found = lane.offset_fit({"clock_data_offset_ps": offset_ps}, {"skew": skew_ps * PS})
    assert found == pytest.approx(fit_ps * PS)


def test_agreement_is_relative_to_the_transistor_margin():
    assert lane.agreement(0.33, 0.30) == pytest.approx(10.0)
    assert lane.agreement(0.27, 0.30) == pytest.approx(10.0)
    assert lane.agreement(0.30, 0.33) == pytest.approx(100 * 0.03 / 0.33)
    with pytest.raises(lane.BenchError):
        lane.agreement(0.3, 0.0)
    with pytest.raises(lane.BenchError):
        lane.agreement(0.3, -0.1)


def test_model_patterns_put_each_neighbour_bit_on_its_pad_slot():
    timing = {"pipeline_bits": 7}
    choice = {"data": ("shifts", 54, 74), "clock": ("random", 7)}
    victim, data, clock = lane.model_patterns(200, timing, choice, 30)
    assert np.array_equal(victim, prbs.prbs7(200))
    sequence = prbs.prbs7(400)
    record = lane.random_record(7)
    # pad slot k carries sent bit k - 7 and the neighbour's bit k, low before slot 30
    slots = np.arange(200) + 7
    for neighbour, shift in zip(data, (54, 74)):
        assert np.array_equal(neighbour, np.where(slots >= 30, sequence[slots + shift], 0))
    for neighbour, name in zip(clock, ("nclock1", "nclock2")):
        assert np.array_equal(neighbour, np.where(slots >= 30, record[name][slots], 0))
    assert lane.model_patterns(50, timing, None, 0)[1] == (None, None)


def test_random_records_follow_the_seed_convention():
    # seed 7: 8192 bits a neighbour from default_rng(7), in the order ndata1,
    # ndata2, nclock1, nclock2; uint8 draws or another order give other bits
    record = lane.random_record(7)
    heads = {"ndata1": "1111111000011001", "ndata2": "0000000110010100",
             "nclock1": "0101110111011100", "nclock2": "1100110000111111"}
    for name, head in heads.items():
        assert record[name].size == 8192
        assert "".join(str(bit) for bit in record[name][:16]) == head
    assert not np.array_equal(lane.random_record(8)["ndata1"], record["ndata1"])
    with pytest.raises(lane.BenchError):
        lane.random_record(-1)
    with pytest.raises(lane.BenchError):
        lane.random_record("7")


def test_pair_streams_hold_low_before_the_start():
    first, second = lane.pair_streams(("random", 2026), "clock", 300, 40)
    record = lane.random_record(2026)
    assert not first[:40].any() and not second[:40].any()
    assert np.array_equal(first[40:], record["nclock1"][40:300])
    assert np.array_equal(second[40:], record["nclock2"][40:300])
    shifted = lane.pair_streams(("shifts", 53, 74), "data", 300, 40)
    assert np.array_equal(shifted[1], lane.neighbour_stream(300, 74, 40))
    streams = lane.pad_streams({"data": ("random", 3), "clock": ("shifts", 60, 72)}, 100)
    assert np.array_equal(streams["ndata2"], lane.random_record(3)["ndata2"][:100])
    assert np.array_equal(streams["nclock1"], lane.neighbour_stream(100, 60))
    with pytest.raises(lane.BenchError):
        lane.pair_streams(("random", 1), "data", 8193)
    for source in (("shift", 53, 54), ("shifts", 53), ("random",), ("random", 1, 2)):
        with pytest.raises(lane.BenchError):
            lane.pair_streams(source, "data", 100)


def test_neighbour_option():
    assert lane.neighbour_option("random:2026") == {"data": ("random", 2026), "clock": ("random", 2026)}
    for text in ("random:", "random:x", "random:-3", "shifts:54", "2026", "random:7.5"):
        with pytest.raises(lane.argparse.ArgumentTypeError):
            lane.neighbour_option(text)


def test_source_lines():
    choice = {"data": ("shifts", 61, 70), "clock": ("random", 12)}
    assert lane.source_lines("runner_up_", choice) == ["runner_up_data_neighbour_shifts = 61 70",
                                                        "runner_up_clock_neighbour_seed = 12"]


SOURCES = [("shifts", 53, 60), ("shifts", 70, 74), ("random", 3), ("random", 9)]


def scored_search(monkeypatch, data_scores, clock_scores, sources):
    """search_neighbours on a stand-in model whose margin of a pairing is
    the data pair's score plus the clock pair's, each known by its streams."""
    timing = {"pipeline_bits": 7}
    count, start, window = 120, 20, (30, 100)
    scores = {"data": {}, "clock": {}}

    def key(streams):
        return b"".join(bits.tobytes() for bits in streams)

    for source, data, clock in zip(SOURCES, data_scores, clock_scores):
        scores["data"][key(lane.model_pair(source, "data", count, 7, start))] = data
        scores["clock"][key(lane.model_pair(source, "clock", count, 7, start))] = clock

    def worst_neighbours(link, code, bits, data, clock, found_window):
        assert found_window == window and len(bits) == count
        margins = np.array([[scores["data"][key(first)] + scores["clock"][key(second)] for second in clock]
                            for first in data])
        index = np.unravel_index(np.argmin(margins), margins.shape)
        return int(index[0]), int(index[1]), {"margin_ui": float(margins.min()), "worst_bit": 50}

    monkeypatch.setattr(lane.model, "Link", lambda params: params)
    monkeypatch.setattr(lane.model, "worst_neighbours", worst_neighbours)
    monkeypatch.setattr(lane.model, "simulate", lambda *args, **kwargs: {"margin_ui": 0.5})
    return lane.search_neighbours({}, 58, timing, count, start, window, sources)


@pytest.mark.parametrize("clock_third, runner_up", [
    # the next worst keeps the worst's data pair beside another clock pair
    (0.12, {"data": SOURCES[2], "clock": SOURCES[3]}),
    # the next worst takes another data pair
    (0.19, {"data": SOURCES[1], "clock": SOURCES[1]}),
])
@pytest.mark.parametrize("order", [1, -1])
def test_search_sends_the_worst_pairing_and_names_the_next(monkeypatch, clock_third, runner_up, order):
    data_scores = [0.10, 0.05, 0.02, 0.07]
    clock_scores = [0.20, 0.11, 0.25, clock_third]
    found = scored_search(monkeypatch, data_scores, clock_scores, SOURCES[::order])
    assert found["choice"] == {"data": ("random", 3), "clock": ("shifts", 70, 74)}
    assert found["worst"]["margin_ui"] == pytest.approx(0.13)
    assert found["runner_up"] == runner_up
    assert found["runner_up_summary"]["margin_ui"] == pytest.approx(min(0.16, 0.02 + clock_third))


def test_search_needs_two_sources(monkeypatch):
    with pytest.raises(lane.BenchError):
        scored_search(monkeypatch, [0.1] * 4, [0.1] * 4, SOURCES[:1])


def test_candidates_hold_every_legal_pairing_and_every_record():
    sources = lane.candidate_sources()
    assert len(sources) == 22 * 22 + len(lane.RANDOM_SEEDS) and len(set(sources)) == len(sources)
    assert ("shifts", 53, 74) in sources and ("shifts", 74, 53) in sources
    assert [source[1] for source in sources if source[0] == "random"] == list(lane.RANDOM_SEEDS)


def test_legal_shifts_are_exactly_those_outside_the_latency_search():
    low, high = lane.LATENCY_BITS

    def outside(shift):
        # the neighbour's offset, taken modulo the period from the search's low end
        return all((latency + shift - low) % 127 > high - low for latency in range(low, high + 1))

    assert list(lane.LEGAL_SHIFTS) == [shift for shift in range(127) if outside(shift)]
    assert all(lane.FIXED_SHIFTS[name] in lane.LEGAL_SHIFTS for name in lane.NEIGHBOURS)
    assert lane.pad_streams(lane.FIXED, 60).keys() == set(lane.NEIGHBOURS)
    for name, bits in lane.pad_streams(lane.FIXED, 60).items():
        assert np.array_equal(bits, lane.neighbour_stream(60, lane.FIXED_SHIFTS[name]))


def transmit_record(pipeline, parity, phase=30 * PS, garble=None):
    """Near pads of a transmit-only run: sent bit n in data slot n +
    pipeline, and the clock rising half a UI after data slot m + pipeline
    for (m + parity) odd."""
    sent = prbs.prbs7(48, seed=prbs.seed_at_shift(20))
    t = np.arange(0, 7.5e-9, 1 * PS)
    slots = np.arange(pipeline, pipeline + sent.size)
    pad = sent.astype(float).copy()
    if garble is not None:
        pad[garble] = 1 - pad[garble]
    edges = lane.T0 + phase + slots[1:] * lane.UI
    table = {"time": t, "txpad": levels(t, edges, VDD * pad)}
    clock_slots = np.arange(60)
    clock = ((clock_slots + parity) % 2).astype(float)
    clock_edges = lane.T0 + phase + (clock_slots[1:] + pipeline + 0.5) * lane.UI
    table["clktxpad"] = levels(t, clock_edges, VDD * clock)
    return table, sent


@pytest.mark.parametrize("pipeline, parity", [(7, 0), (7, 1), (6, 1), (9, 0)])
def test_pad_timing_finds_latency_and_clock_parity(pipeline, parity):
    table, sent = transmit_record(pipeline, parity)
    phase, found_pipeline, found_parity = lane.pad_timing(table, sent, VDD, lane.DATA_START + 2 * lane.WORD)
    assert (found_pipeline, found_parity) == (pipeline, parity)
    # edges are timed a little ahead of their middle, on the first step of a near pad
    assert phase == pytest.approx(30 * PS - 4.4 * PS, abs=0.5 * PS)


def test_pad_timing_rejects_a_pad_that_differs_from_the_sent_bits():
    table, sent = transmit_record(7, 0, garble=30)
    with pytest.raises((lane.BenchError, lane.compare.AlignmentError)):
        lane.pad_timing(table, sent, VDD, lane.DATA_START + 2 * lane.WORD)
    table, sent = transmit_record(7, 0)
    table["clktxpad"] = np.zeros_like(table["time"])
    with pytest.raises(lane.BenchError):
        lane.pad_timing(table, sent, VDD, lane.DATA_START + 2 * lane.WORD)


def test_neighbour_alters_carry_the_stream():
    streams = {name: np.zeros(40, dtype=np.uint8) for name in lane.NEIGHBOURS}
    streams["ndata2"][10:] = 1
    monkey = lane.VDDTX if hasattr(lane, "VDDTX") else None
    lane.VDDTX = 0.7
    try:
        text = lane.neighbour_alters(streams, 20 * PS)
    finally:
        if monkey is None:
            del lane.VDDTX
        else:
            lane.VDDTX = monkey
    lines = text.splitlines()
    assert len(lines) == 4 and all(line.startswith("alter @v") for line in lines)
    edge = lane.T0 + 20 * PS + 10 * lane.UI
    assert f"{edge - lane.NEIGHBOUR_RAMP / 2:.5e} 0 {edge + lane.NEIGHBOUR_RAMP / 2:.5e} 0.7" in lines[1]
    assert lines[0].endswith("[ 0.00000e+00 0 ]")


def test_transient_settings_that_were_measured(monkeypatch):
    # the figures were compared at these settings against the earlier ones; a
    # change needs the same comparison at tt and ss
    assert (lane.TRAN, lane.MAX_STEP, lane.OPTIONS) == ("tran 1p", "3p", "klu")

    # the transmit-only run keeps its 2 ps step, which a 3 ps step would move
    # the neighbours' phase from by 0.2 ps
    monkeypatch.setattr(lane, "CORNER", "tt", raising=False)
    _, text = lane.transmit_deck("trace_4mm", 48, 5.25e-9)
    assert ".options klu" in text.splitlines()
    assert ".tran 1p 5.25000e-09 0 2p" in text.splitlines()


def test_printed_time_resolves_the_shortest_step():
    # ngspice merges breakpoints closer than 5e-5 of the maximum step and
    # takes a tenth of the gap as the first step after one, so the printed
    # time must resolve that at the end of the longest run
    digits = int(lane.WRDATA.rsplit("numdgt=", 1)[1])
    max_step = float(lane.MAX_STEP.rstrip("p")) * PS
    shortest = 0.1 * 5e-5 * max_step
    assert 30e-9 * 10.0 ** (1 - digits) < shortest


class FakeSession:
    def __init__(self, seen):
        self.seen = seen


def test_operating_point_end_is_read_from_the_session():
    assert lane.operating_point(FakeSession({lane.OPERATING_POINT_DONE: (12.0, 3.5)})) == (12.0, 3.5)
    with pytest.raises(lane.BenchError):
        lane.operating_point(FakeSession({}))


def shelf_pad(t, edges, values, shelves, full_step):
    """A near pad whose edge n climbs at one slope (the whole swing in
    full_step) to shelves[n] of the way, holds there and reaches the rail
    when the reflection returns 70 ps after the edge."""
    points_t, points_v, level = [0.0], [values[0]], values[0]
    for edge, after, shelf in zip(edges, values[1:], shelves):
        middle = level + shelf * (after - level)
        points_t += [edge, edge + shelf * full_step, edge + 70 * PS, edge + 90 * PS]
        points_v += [level, middle, middle, after]
        level = after
    return np.interp(t, points_t, points_v)


def transmit_edges(victim_phase, serial_phase, neighbour_jitter=0.0, serial_jitter=0.0):
    """Serializer output and near pads of a transmit-only run. The victim's
    pad climbs the swing in 40 ps, to a shelf that alternates between 0.46
    and 0.54 of the swing, so its mid-swing crossings come either on the
    first step or with the reflection. The neighbour's climbs in 125 / 3 ps
    to a shelf at 0.6. Halfway up the first step (28% of the swing) both
    cross 11.2 and 11.67 ps after their edges start, and the neighbour
    crosses mid-swing at 20.83 ps."""
    t = np.arange(0, 6e-9, 0.5 * PS)
    bits = prbs.prbs7(44, seed=prbs.seed_at_shift(20))
    changes = np.flatnonzero(np.diff(bits.astype(int))) + 1
    values = VDD * bits[np.concatenate([[0], changes])].astype(float)
    shelves = np.where(np.arange(changes.size) % 2, 0.46, 0.54)
    serial = lane.T0 + serial_phase + changes * lane.UI
    serial[::2] += serial_jitter
    table = {"time": t, "serial": levels(t, serial, values),
             "txpad": shelf_pad(t, lane.T0 + victim_phase + changes * lane.UI, values, shelves, 40 * PS)}
    others = prbs.prbs7(44, seed=prbs.seed_at_shift(60))
    moves = np.flatnonzero(np.diff(others.astype(int))) + 1
    starts = lane.T0 + moves * lane.UI
    starts[::2] += neighbour_jitter
    table["ndata1_tx"] = shelf_pad(t, starts, VDD * others[np.concatenate([[0], moves])].astype(float),
                                   np.full(moves.size, 0.6), 125 / 3 * PS)
    return table


SETTLED = lane.DATA_START + 2 * lane.WORD


@pytest.mark.parametrize("victim_phase", [60 * PS, 100 * PS])
@pytest.mark.parametrize("lag_ps", [-20.0, 10.0])
def test_neighbour_lag_from_the_serializer_output_and_the_first_step(victim_phase, lag_ps):
    table = transmit_edges(victim_phase, 5 * PS)
    # the victim's mid-swing crossings spread over the shelf
    with pytest.raises(lane.BenchError):
        lane.pad_phase(table["time"], table["txpad"], VDD, SETTLED, (0.5, 0.5))

    phase = lane.pad_phase(table["time"], table["txpad"], VDD, SETTLED)
    assert phase == pytest.approx((victim_phase + 11.2 * PS) % lane.UI, abs=0.1 * PS)
    found = lane.neighbour_timing(table, phase, VDD, SETTLED)
    delay = (victim_phase + 11.2 * PS - 35 / 3 * PS) % lane.UI
    assert found["neighbour_delay"] == pytest.approx(delay, abs=0.1 * PS)
    # placed so, the neighbour's first step crosses with the victim's, 11.2 ps into its edge
    after_serial = victim_phase - 5 * PS + 11.2 * PS
    assert found["serial_to_neighbour"] == pytest.approx(after_serial % lane.UI, abs=0.1 * PS)

    # a driver delay (the mean of rise and fall) that puts the model's victim lag_ps earlier
    driver_ps = after_serial / PS - lag_ps
    params = {"drv_rise_ps": driver_ps + 4.0, "drv_fall_ps": driver_ps - 4.0}
    assert lane.neighbour_lag(found, params) == pytest.approx(lag_ps * PS, abs=0.1 * PS)


def test_neighbour_lag_fails_when_the_pad_comes_a_ui_after_the_serializer():
    # 126.2 ps from the serializer output to the pad reads as 1.2 ps, and the
    # characterised driver delay of 120 ps is then 119 ps away
    table = transmit_edges(120 * PS, 5 * PS)
    phase = lane.pad_phase(table["time"], table["txpad"], VDD, SETTLED)
    found = lane.neighbour_timing(table, phase, VDD, SETTLED)
    assert found["serial_to_neighbour"] == pytest.approx(1.2 * PS, abs=0.1 * PS)
    with pytest.raises(lane.BenchError, match="neighbour lag"):
        lane.neighbour_lag(found, {"drv_rise_ps": 120.0, "drv_fall_ps": 120.0})


@pytest.mark.parametrize("driver_ps, lag_ps", [(40.0, 35.0), (110.0, -35.0)])
def test_neighbour_lag_inside_the_limit(driver_ps, lag_ps):
    timing = {"serial_to_neighbour": 75 * PS}
    params = {"drv_rise_ps": driver_ps + 3.0, "drv_fall_ps": driver_ps - 3.0}
    assert lane.neighbour_lag(timing, params) == pytest.approx(lag_ps * PS)


@pytest.mark.parametrize("driver_ps", [30.0, 120.0, 155.0, 5.0])
def test_neighbour_lag_beyond_the_limit_fails(driver_ps):
    # 45 and -45 ps, and two lags that a wrap at half a UI would have taken
    # to 45 and -55 ps, a whole UI from -80 and 70
    timing = {"serial_to_neighbour": 75 * PS}
    with pytest.raises(lane.BenchError, match="neighbour lag"):
        lane.neighbour_lag(timing, {"drv_rise_ps": driver_ps, "drv_fall_ps": driver_ps})


def test_neighbour_lag_needs_both_driver_delays():
    with pytest.raises(KeyError):
        lane.neighbour_lag({"serial_to_neighbour": 75 * PS}, {"drv_rise_ps": 75.0})


@pytest.mark.parametrize("jitter", [{"neighbour_jitter": 60 * PS}, {"serial_jitter": 60 * PS}])
def test_neighbour_timing_fails_on_edges_that_spread(jitter):
    table = transmit_edges(60 * PS, 5 * PS, **jitter)
    phase = lane.pad_phase(table["time"], table["txpad"], VDD, SETTLED)
    with pytest.raises(lane.BenchError):
        lane.neighbour_timing(table, phase, VDD, SETTLED)


def test_transmit_deck_probes_the_serializer_output(monkeypatch):
    monkeypatch.setattr(lane, "CORNER", "tt", raising=False)
    _, text = lane.transmit_deck("trace_4mm", 48, 5.25e-9)
    probes = next(line for line in text.splitlines() if "transmit.dat" in line)
    assert probes.split()[-len(lane.TRANSMIT_COLUMNS):] == [f"v(xtx.{name})" if name == "serial" else f"v({name})"
                                                             for name in lane.TRANSMIT_COLUMNS]


@pytest.mark.parametrize("skew_ps", [25.0, -25.0])
def test_model_parameters_carry_the_skew_and_the_lag(skew_ps):
    tables = {"trim_offset_data_mv": list(-7.0 + 0.75 * (np.arange(32) - 16)),
              "trim_offset_clock_mv": list(4.0 + 0.8 * (np.arange(32) - 16))}
    params = {"drv_rise_ps": 80.0, "drv_fall_ps": 70.0, "clock_data_offset_ps": 0.0, **tables}
    timing = {"skew": skew_ps * PS, "clock_parity": 1, "serial_to_neighbour": 55 * PS}
    found = lane.on_transistors(params, timing, 25)
    # the data receiver at its trim code, the clock receiver at the reset code
    assert found["offset_data_mv"] == pytest.approx(-0.25)
    assert found["offset_clock_mv"] == pytest.approx(4.0)
    # the clock moves against the data by the skew, and the clock trace's neighbours go with the data
    assert found["clock_data_offset_ps"] == pytest.approx(-skew_ps)
    assert found["clock_neighbour_launch_ps"] == pytest.approx(skew_ps)
    assert found["neighbour_lag_ps"] == pytest.approx(-20.0)
    assert found["clock_parity"] == 1
    assert params == {"drv_rise_ps": 80.0, "drv_fall_ps": 70.0, "clock_data_offset_ps": 0.0, **tables}


@pytest.mark.parametrize("parity", [0, 1])
def test_crosstalk_jitter_lines(monkeypatch, parity):
    calls = {}

    def jitter(link, lane_name, bits, pairs, neighbour_launch=0.0):
        calls[lane_name] = (np.asarray(bits), pairs, neighbour_launch)
        return {"data": 11e-12, "clock": 4e-12}[lane_name]

    monkeypatch.setattr(lane.model, "Link", lambda params: params)
    monkeypatch.setattr(lane.model, "crosstalk_jitter", jitter)
    found = lane.crosstalk_jitter({"clock_parity": parity})
    assert found == {"data": 11e-12, "clock": 4e-12}
    data, pairs, launch = calls["data"]
    count = data.size
    assert np.array_equal(data, prbs.prbs7(count)) and len(pairs) == 22 * 22 and launch == 0.0
    assert np.array_equal(pairs[1][1], prbs.prbs7(count, seed=prbs.seed_at_shift(54)))
    # the clock lane's pattern starts on its parity, and its neighbours launch with the data lanes
    clock, _, launch = calls["clock"]
    assert np.array_equal(clock, (np.arange(count) + parity) % 2) and launch == 0.0


@pytest.mark.parametrize("data, clock", [(25, 16), (3, 30)])
def test_trim_sources_set_each_code_bit(monkeypatch, data, clock):
    monkeypatch.setattr(lane, "VDD", 0.7, raising=False)
    first, last = {}, {}
    lines = lane.trim_sources(data, clock).splitlines()
    for line in lines:
        if line.startswith(("vt", "vct")):
            name = line.split()[0][1:]
            points = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
            first[name], last[name] = points[1], points[-1]
            assert points[-2] < lane.DATA_START
    assert "vcal cal_src 0 dc 0" in lines

    def code(levels, prefix):
        return sum(int(levels[f"{prefix}{bit}"] > 0.35) << bit for bit in range(5))

    # both receivers start untrimmed and step to their own codes
    assert (code(first, "t"), code(last, "t")) == (16, data)
    assert (code(first, "ct"), code(last, "ct")) == (16, clock)


@pytest.mark.parametrize("code", [-1, 32, 2.0, True])
def test_trim_sources_fail_outside_the_range(monkeypatch, code):
    monkeypatch.setattr(lane, "VDD", 0.7, raising=False)
    with pytest.raises(lane.BenchError):
        lane.trim_sources(code, 16)


def receiver_entry(threshold_mv, held_at_16_mv, untrimmed_mv, step_mv=0.9, held_step_mv=1.05, middle_step_mv=None):
    """One receiver of receiver.seed_tables(): offsets rising and the held node
    falling with the code, in volts, with an optional step from 15 to 16."""
    codes = np.arange(32) - 16
    offsets = untrimmed_mv + step_mv * codes
    held = held_at_16_mv - held_step_mv * codes
    if middle_step_mv is not None:
        offsets[:16] -= middle_step_mv - step_mv
        held[:16] += (middle_step_mv - step_mv) * held_step_mv / step_mv
    return {"threshold": threshold_mv * 1e-3, "held": list(held * 1e-3), "offsets": list(offsets * 1e-3)}


def test_seed_trim_counts_the_codes_that_read_one():
    # the threshold 3.3 mV below the held node at code 16: codes 0 to 19 read 1
    code, residual = lane.seed_trim(receiver_entry(330.0, 333.3, -3.0))
    assert code == 20
    assert residual == pytest.approx(-3.0 + 0.9 * 4)
    # 2.7 mV above it: codes 0 to 13 read 1, and the code sits below 16
    code, residual = lane.seed_trim(receiver_entry(336.0, 333.3, 2.0))
    assert code == 14
    assert residual == pytest.approx(2.0 - 0.9 * 2)


def test_seed_trim_keeps_a_wide_middle_step():
    # a middle step of 1.6 steps leaves the receiver where calibration stops, at code 16
    entry = receiver_entry(334.4, 333.3, 1.4, middle_step_mv=1.6)
    code, residual = lane.seed_trim(entry)
    assert code == 16 and residual == pytest.approx(1.4)


def test_seed_trim_ends_at_the_top_code():
    code, _ = lane.seed_trim(receiver_entry(300.0, 333.3, -30.0))
    assert code == 31


def test_seed_trims_take_both_codes_near_a_crossing():
    # the held node 0.03 mV below the threshold at code 19: code 19, or 20 within the tap's tolerance
    entry = receiver_entry(330.18, 333.3, -3.0)
    assert [code for code, _ in lane.seed_trims(entry)] == [19, 20]
    assert lane.seed_trims(entry)[0][1] == pytest.approx(-3.0 + 0.9 * 3)
    # 0.15 mV away one code alone, and with no tolerance the table's own
    assert [code for code, _ in lane.seed_trims(receiver_entry(330.0, 333.3, -3.0))] == [20]
    assert [code for code, _ in lane.seed_trims(entry, tolerance=0.0)] == [19]


@pytest.mark.parametrize("order", [1, -1])
def test_seed_worst_trims_take_the_worse_code(monkeypatch, order):
    entry = {"trims": {"data": [(19, -0.3), (20, 0.6)][::order], "clock": [(14, 0.2)]}}

    def margin(params, residual):
        return 0.36 - 0.02 * abs(residual["data"]) - 0.01 * abs(residual["clock"]), 60 + int(residual["data"] > 0)

    monkeypatch.setattr(lane, "seed_margin", margin)
    found = lane.seed_worst_trims({}, entry)
    assert found[0] == pytest.approx(0.36 - 0.012 - 0.002) and found[1] == 61
    assert found[2] == {"data": 20, "clock": 14} and found[3] == {"data": 0.6, "clock": 0.2}


@pytest.mark.parametrize("garble", ["missing", "short", "nan", "text"])
def test_seed_trim_fails_on_a_garbled_table(garble):
    entry = receiver_entry(330.0, 333.3, -3.0)
    if garble == "missing":
        del entry["held"]
    elif garble == "short":
        entry["offsets"] = entry["offsets"][:31]
    elif garble == "nan":
        entry["held"][4] = float("nan")
    else:
        entry["threshold"] = "high"
    with pytest.raises(lane.BenchError):
        lane.seed_trim(entry)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_in_both_orders(order):
    margins = dict(list({3: 0.35, 61: 0.28, 17: 0.31, 40: 0.33}.items())[::order])
    assert lane.worst_seed(margins) == (61, 17)
    # equal margins go to the lower seed
    assert lane.worst_seed(dict(list({9: 0.3, 4: 0.3, 5: 0.4}.items())[::order])) == (4, 9)


@pytest.mark.parametrize("margins", [{}, {3: 0.3}, {3: 0.3, 4: float("nan")}, {3: 0.3, 4: None}])
def test_worst_seed_fails_on_too_few_or_garbled_margins(margins):
    with pytest.raises(lane.BenchError):
        lane.worst_seed(margins)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_seed_takes_the_least_model_margin(monkeypatch, order):
    tables = {3: {"data": receiver_entry(330.0, 333.3, -3.0), "clock": receiver_entry(336.0, 333.3, 2.0)},
              61: {"data": receiver_entry(334.4, 333.3, 1.4, middle_step_mv=1.6),
                   "clock": receiver_entry(336.0, 333.3, 2.0)},
              7: {"data": receiver_entry(333.0, 333.3, -0.2), "clock": receiver_entry(333.0, 333.3, -0.2)}}
    tables = dict(list(tables.items())[::order])

    def margin(params, residual):
        assert params == {"corner": "ss"}
        return 0.36 - 0.02 * abs(residual["data"]) - 0.01 * abs(residual["clock"]), 59

    monkeypatch.setattr(lane, "seed_margin", margin)
    seed, entry, lines = lane.choose_seed(tables, {"corner": "ss"})
    assert seed == 61
    assert entry["code"] == {"data": 16, "clock": 14} and entry["residual"]["data"] == pytest.approx(1.4)
    # seed 7 leaves 0.7 mV on both receivers, 0.339 UI against seed 3's 0.346
    assert "selection_seed = 61" in lines and "selection_runner_up_seed = 7" in lines
    assert "selection_receivers_at_either_code = 0" in lines
    assert "selection_trim_data = 16" in lines and "selection_untrimmed_data_mv = 1.40" in lines
    assert "selection_largest_residual_data_mv = 1.40" in lines and "selection_largest_residual_data_seed = 61" in lines


def test_seed_candidates_fail_on_a_missing_receiver():
    with pytest.raises(lane.BenchError):
        lane.seed_candidates({3: {"data": receiver_entry(330.0, 333.3, -3.0)}})
    with pytest.raises(lane.BenchError):
        lane.seed_candidates({})


def offsets_at(data_mv, clock_mv, zero_data_mv=-0.25, zero_clock_mv=1.3, step=0.9):
    codes = np.arange(32) - 16
    return {"trim_offset_data_mv": list(data_mv + step * codes), "calibration_offset_data_mv": zero_data_mv,
            "trim_offset_clock_mv": list(clock_mv + step * codes), "calibration_offset_clock_mv": zero_clock_mv}


def test_clock_trim_follows_the_data_lanes_rule(monkeypatch):
    monkeypatch.delattr(lane.bus, "clock_calibration_code", raising=False)
    offsets = offsets_at(-6.3, 4.5)
    # the clock receiver's codes below 13 lie under its zero of 1.3 mV
    assert lane.clock_trim(offsets) == (13, False)
    assert lane.calibrated_trim(offsets) == 23
    # the same offsets swapped between the receivers swap the codes
    swapped = offsets_at(4.5, -6.3, zero_data_mv=1.3, zero_clock_mv=-0.25)
    assert lane.clock_trim(swapped) == (23, False)
    assert lane.calibrated_trim(swapped) == 13
    with pytest.raises(lane.BenchError):
        lane.clock_trim({"trim_offset_data_mv": offsets["trim_offset_data_mv"]})


@pytest.mark.parametrize("found, code", [(14, 14), ((15, False), 15)])
def test_clock_trim_takes_the_logic_rule_when_there_is_one(monkeypatch, found, code):
    monkeypatch.setattr(lane.bus, "clock_calibration_code", lambda params: found, raising=False)
    assert lane.clock_trim(offsets_at(-6.3, 4.5)) == (code, True)
    monkeypatch.setattr(lane.bus, "clock_calibration_code", lambda params: 40, raising=False)
    with pytest.raises(lane.BenchError):
        lane.clock_trim(offsets_at(-6.3, 4.5))


def test_trained_code_checks_the_logic_clock_trim(monkeypatch, tmp_path):
    record = {"passed": True, "clock_trim": 12}
    monkeypatch.setattr(lane.logic, "train", lambda *args, **kwargs: (record, [60] * 17, [23] * 17))
    params = {"clock_data_offset_ps": -25.0, "trim_clock_code": 12}
    assert lane.trained_code(params, tmp_path, 23) == (60, record)
    with pytest.raises(lane.BenchError):
        lane.trained_code(dict(params, trim_clock_code=13), tmp_path, 23)
    del record["clock_trim"]
    assert lane.trained_code(dict(params, trim_clock_code=13), tmp_path, 23)[0] == 60


def test_residual_lines_in_millivolts_and_steps():
    params = dict(offsets_at(-6.3, 4.5), offset_data_mv=0.45, offset_clock_mv=-0.9,
                  trim_data_code=23, trim_clock_code=12)
    lines = lane.residual_lines(params)
    assert lines == ["trim_code_data = 23", "residual_data_mv = 0.45", "residual_data_steps = 0.50",
                     "trim_code_clock = 12", "residual_clock_mv = -0.90", "residual_clock_steps = -1.00"]


@pytest.mark.parametrize("clock", [12, 20])
def test_model_parameters_carry_the_clock_trim(clock):
    tables = {"trim_offset_data_mv": list(-7.0 + 0.75 * (np.arange(32) - 16)),
              "trim_offset_clock_mv": list(4.0 + 0.8 * (np.arange(32) - 16))}
    params = {"drv_rise_ps": 80.0, "drv_fall_ps": 70.0, "clock_data_offset_ps": 0.0, **tables}
    timing = {"skew": 0.0, "clock_parity": 0, "serial_to_neighbour": 55 * PS}
    found = lane.on_transistors(params, timing, 25, clock)
    assert found["offset_clock_mv"] == pytest.approx(4.0 + 0.8 * (clock - 16))
    assert found["trim_clock_code"] == clock and found["trim_data_code"] == 25


def test_mismatch_option():
    assert lane.mismatch_option("worst") == "worst"
    assert lane.mismatch_option("61") == 61
    for text in ("0", "-3", "best", "6.1", ""):
        with pytest.raises(lane.argparse.ArgumentTypeError):
            lane.mismatch_option(text)


@pytest.mark.parametrize("late_ps", [3.0, -2.0])
def test_duty_error_from_ck_and_ckb(monkeypatch, late_ps):
    monkeypatch.setattr(lane, "VDD", VDD, raising=False)
    t = np.arange(0, 6e-9, 1 * PS)
    rises = 1e-9 + np.arange(18) * PERIOD
    ck = levels(t, np.sort(np.concatenate([rises, rises + PERIOD / 2])), VDD * (np.arange(37) % 2))
    ckb_edges = np.sort(np.concatenate([rises + PERIOD / 2 + late_ps * PS, rises + PERIOD + late_ps * PS]))
    ckb = levels(t, ckb_edges, VDD * (np.arange(37) % 2))
    table = {"time": t, "ck": ck, "ckb": ckb}
    assert lane.duty_error(table, 1.2e-9, 5e-9) == pytest.approx(late_ps * PS, abs=0.05 * PS)
    # a ckb that never rises, or too few ck rises, leaves nothing to measure
    with pytest.raises(lane.BenchError):
        lane.duty_error(dict(table, ckb=np.zeros_like(t)), 1.2e-9, 5e-9)
    with pytest.raises(lane.BenchError):
        lane.duty_error(table, 1.2e-9, 2e-9)


@pytest.mark.parametrize("middle_mv", [0.0, -0.04])
def test_model_parameters_take_a_closed_middle_step(middle_mv):
    data = 0.8 * (np.arange(32) - 16.0)
    clock = 4.0 + 0.8 * (np.arange(32) - 16.0)
    clock[16:] += middle_mv - 0.8
    params = {"drv_rise_ps": 80.0, "drv_fall_ps": 70.0, "clock_data_offset_ps": 0.0,
              "trim_offset_data_mv": list(data), "trim_offset_clock_mv": list(clock)}
    timing = {"skew": 0.0, "clock_parity": 0, "serial_to_neighbour": 55 * PS}
    found = lane.on_transistors(params, timing, 18, 16)
    assert found["offset_clock_mv"] == pytest.approx(clock[16]) and found["offset_data_mv"] == pytest.approx(1.6)
    # a table that falls back by a whole step, or a code outside the range, still fails
    clock[20], clock[21] = clock[21], clock[20]
    with pytest.raises(lane.BenchError):
        lane.on_transistors(dict(params, trim_offset_clock_mv=list(clock)), timing, 18, 16)
    with pytest.raises(lane.BenchError):
        lane.on_transistors(params, timing, 32, 16)
