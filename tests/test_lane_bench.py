import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
from arcplate import prbs  # noqa: E402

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
    shifts = {"ndata1": 54, "ndata2": 74, "nclock1": 55, "nclock2": 60}
    victim, data, clock = lane.model_patterns(200, timing, shifts, 30)
    assert np.array_equal(victim, prbs.prbs7(200))
    sequence = prbs.prbs7(400)
    for neighbour, name in zip(data + clock, lane.NEIGHBOURS):
        # pad slot k carries sent bit k - 7 and the neighbour's bit k, which is
        # sequence bit k + shift from slot 30 on and low before it
        slots = np.arange(200) + 7
        expected = np.where(slots >= 30, sequence[slots + shifts[name]], 0)
        assert np.array_equal(neighbour, expected)
    assert lane.model_patterns(50, timing, None, 0)[1] == (None, None)


def test_legal_shifts_are_exactly_those_outside_the_latency_search():
    low, high = lane.LATENCY_BITS

    def outside(shift):
        # the neighbour's offset, taken modulo the period from the search's low end
        return all((latency + shift - low) % 127 > high - low for latency in range(low, high + 1))

    assert list(lane.LEGAL_SHIFTS) == [shift for shift in range(127) if outside(shift)]
    assert all(lane.FIXED_SHIFTS[name] in lane.LEGAL_SHIFTS for name in lane.NEIGHBOURS)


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


def ramps(t, edges, values, width):
    """Linear edges of the given width, each starting at its edge time."""
    points_t, points_v = [0.0], [values[0]]
    for edge, before, after in zip(edges, values[:-1], values[1:]):
        points_t += [edge, edge + width]
        points_v += [before, after]
    return np.interp(t, points_t, points_v)


@pytest.mark.parametrize("victim, neighbour", [(100, 25), (25, 100)])
def test_neighbour_lag_is_the_mid_swing_difference_of_aligned_edges(monkeypatch, victim, neighbour):
    monkeypatch.setattr(lane, "VDDTX", VDD, raising=False)
    t = np.arange(0, 6e-9, 0.5 * PS)
    bits = prbs.prbs7(40).astype(float)
    slots = lane.T0 + np.arange(1, 40) * lane.UI
    table = {"time": t, "txpad": ramps(t, slots, VDD * bits, victim * PS),
             "ndata1_tx": ramps(t, slots + 7 * PS, VDD * bits, neighbour * PS)}
    # aligned at 28% of the swing, linear edges part by 0.22 of their widths at mid-swing
    expected = 0.22 * (neighbour - victim) * PS
    assert lane.neighbour_lag(table, lane.T0 + 2 * lane.UI) == pytest.approx(expected, abs=0.2 * PS)
