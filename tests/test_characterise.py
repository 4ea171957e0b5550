import math
import re
import sys

import numpy as np
import pytest

from arcplate import characterise as ch

PS = 1e-12
UI = ch.UI
VDD = 0.7
GRID = ch.RATE_GRID
TAUS = {"vh": 50 * PS, "vl": 50 * PS}


def ramp_wave(t, edges_at, levels, ramp=20 * PS):
    """Piecewise-linear waveform with ramps centred on the edges."""
    points_t, points_v = [0.0], [levels[0]]
    for edge, before, after in zip(edges_at, levels[:-1], levels[1:]):
        points_t += [edge - ramp / 2, edge + ramp / 2]
        points_v += [before, after]
    return np.interp(t, points_t, points_v)


def test_edge_delays_pick_the_latest_reference():
    t = np.arange(0, 2e-9, 0.5 * PS)
    reference = ramp_wave(t, [200 * PS, 700 * PS, 1200 * PS], [0, VDD, 0, VDD])
    signal = ramp_wave(t, [230 * PS, 712 * PS, 1245 * PS], [0, VDD, 0, VDD])
    rises = ch.edge_delays(t, reference, signal, VDD / 2, VDD / 2, "rise")
    falls = ch.edge_delays(t, reference, signal, VDD / 2, VDD / 2, "fall")
    assert rises == pytest.approx([30 * PS, 45 * PS], abs=0.01 * PS)
    assert falls == pytest.approx([12 * PS], abs=0.01 * PS)
    with pytest.raises(ch.CharacteriseError):
        ch.edge_delays(t, reference, signal, VDD / 2, VDD / 2, "rise", window=10 * PS)


def test_step_response_and_settling():
    t = np.arange(0, 2e-9, 0.5 * PS)
    tau = 40 * PS
    v = 0.1 + np.where(t > 300 * PS, 0.6 * (1 - np.exp(-(t - 300 * PS) / tau)), 0.0)
    response = ch.step_response(t, v, 300 * PS)
    assert response[0] == pytest.approx(0.0, abs=1e-9)
    assert response[int(round(40 * PS / ch.STEP_DT))] == pytest.approx(0.6 * (1 - math.exp(-1)), abs=1e-4)
    assert response[-1] == pytest.approx(0.6, abs=1e-6)
    assert ch.settled(response)
    assert not ch.settled(ch.step_response(t, v, 300 * PS, span=120 * PS))
    with pytest.raises(ch.CharacteriseError):
        ch.step_response(t, v, 1.5e-9)


@pytest.mark.parametrize("bump", [0.0, 0.03])
def test_short_run_correction(bump):
    # settled steps of 0.7 V with 40 ps time constants; the pulse's second
    # edge comes 125 ps after the first and, in the record, brings a bump
    t = np.arange(0, 2.5e-9, 0.5 * PS)
    grid = np.arange(int(round(ch.STEP_SPAN / ch.STEP_DT)) + 1) * ch.STEP_DT
    rise = 0.7 * (1 - np.exp(-grid / (40 * PS)))
    fall = -0.7 * (1 - np.exp(-grid / (30 * PS)))
    first, second = 300 * PS, 425 * PS
    v = (np.interp(t - first, grid, rise, left=0, right=rise[-1])
         + np.interp(t - second, grid, fall, left=0, right=fall[-1])
         + bump * np.exp(-np.abs(t - second - 50 * PS) / (20 * PS)))
    found = ch.short_run_correction(t, v, first, second, rise, fall)
    assert found[int(round(50 * PS / ch.STEP_DT))] == pytest.approx(bump, abs=2e-4)
    assert found[-1] == pytest.approx(0.0, abs=2e-4)


def test_ramp_20_80():
    t = np.arange(0, 1e-9, 0.5 * PS)
    v = np.interp(t, [100 * PS, 200 * PS], [0.0, 0.7])
    assert ch.ramp_20_80(t, v, 0, 1e-9, 0.0, 0.7) == pytest.approx(60 * PS, abs=0.01 * PS)
    assert ch.ramp_20_80(t, 0.7 - v, 0, 1e-9, 0.7, 0.0) == pytest.approx(60 * PS, abs=0.01 * PS)
    with pytest.raises(ch.CharacteriseError):
        ch.ramp_20_80(t, v, 0, 1e-9, 0.0, 1.4)


@pytest.mark.parametrize("alpha, tau, rest", [(0.2, 50 * PS, 0.37), (0.3, 80 * PS, 0.30)])
def test_fit_relaxation_recovers_alpha_and_tau(alpha, tau, rest):
    t = np.arange(0, 400 * PS, 0.5 * PS)
    pad = np.interp(t, [20 * PS, 80 * PS], [0.7, 0.55])
    node = ch.relax(t, pad, alpha, tau, rest, rest)
    found_alpha, found_tau = ch.fit_relaxation(t, pad, node, rest)
    assert found_alpha == pytest.approx(alpha, rel=1e-3)
    assert found_tau == pytest.approx(tau, rel=1e-3)


def test_relaxation_decays_with_tau():
    t = np.arange(0, 300 * PS, 1 * PS)
    pad = np.where(t >= 10 * PS, 0.1, 0.0)
    node = ch.relax(t, pad, 0.25, 50 * PS, 0.0, 0.0)
    assert node[10] == pytest.approx(0.025, rel=0.02)
    assert node[60] == pytest.approx(0.025 * math.exp(-1), rel=0.03)


def test_fit_relaxation_rejects_a_flat_record():
    t = np.arange(0, 100 * PS, 1 * PS)
    with pytest.raises(ch.CharacteriseError):
        ch.fit_relaxation(t, np.zeros_like(t), np.zeros_like(t), 0.0)
    with pytest.raises(ch.CharacteriseError):
        ch.fit_relaxation(t[:5], t[:5], t[:5], 0.0)


def test_node_crossings_and_delay_table():
    # pad steps up 0.5 V, down, up 0.3 V, down; alpha 0.2 and h 40 mV
    t = np.arange(0, 2e-9, 0.5 * PS)
    pad = ramp_wave(t, [200 * PS, 600 * PS, 1000 * PS, 1400 * PS], [0, 0.5, 0, 0.3, 0], ramp=40 * PS)
    rates = {"vh": np.full(GRID.size, 1 / (50 * PS)), "vl": np.full(GRID.size, 1 / (50 * PS))}
    flips = ch.node_crossings(t, -0.04, 0.0, False, 0.04, -0.04, 0.2, GRID, rates, TAUS, pad)
    assert [rising for _, rising, _ in flips] == [True, False, True, False]
    assert flips[0][0] < flips[2][0] - 800 * PS + 5 * PS  # the larger step crosses sooner after its edge
    assert flips[0][2] > flips[2][2] > 0



def test_node_crossings_relax_at_the_rate_of_their_distance():
    # two full-swing edges 150 ps apart: the first leaves the node above vh,
    # and a slow return from there makes the second cross later
    t = np.arange(0, 1e-9, 0.5 * PS)
    pad = ramp_wave(t, [200 * PS, 350 * PS], [0, 0.7, 0], ramp=40 * PS)
    quick = {"vh": np.full(GRID.size, 1 / (20 * PS)), "vl": np.full(GRID.size, 1 / (20 * PS))}
    slow = dict(quick, vh=np.where(GRID < 0, 1 / (200 * PS), 1 / (20 * PS)))
    fast_flips = ch.node_crossings(t, -0.04, 0.0, False, 0.04, -0.04, 0.2, GRID, quick, TAUS, pad)
    slow_flips = ch.node_crossings(t, -0.04, 0.0, False, 0.04, -0.04, 0.2, GRID, slow, TAUS, pad)
    assert slow_flips[0][0] == pytest.approx(fast_flips[0][0], abs=0.01 * PS)
    assert slow_flips[1][0] - fast_flips[1][0] > 2 * PS


@pytest.mark.parametrize("tau_high, tau_low", [(60 * PS, 120 * PS), (120 * PS, 60 * PS)])
def test_relaxation_rates_of_a_linear_node(tau_high, tau_low):
    # pad steps of both signs at each held level; the node relaxes at 1 / tau
    t = np.arange(0, 3.2e-9, 0.5 * PS)
    pad = ramp_wave(t, [200 * PS, 600 * PS, 1800 * PS, 2200 * PS], [0, -0.2, 0, 0.2, 0], ramp=10 * PS)
    high = t < 1.6e-9
    node = np.concatenate([ch.relax(t[high], pad[high], 0.2, tau_high, 0.04, 0.04),
                           ch.relax(t[~high], pad[~high], 0.2, tau_low, -0.04, -0.04)])
    rates = ch.relaxation_rates(t, pad, node, high[1:], np.ones(t.size - 1, dtype=bool), 0.04, -0.04, 0.2, GRID)
    assert rates["vh"] == pytest.approx(1 / tau_high, rel=0.02)
    assert rates["vl"] == pytest.approx(1 / tau_low, rel=0.02)
    with pytest.raises(ch.CharacteriseError):
        ch.relaxation_rates(t, pad, node, high[1:], np.zeros(t.size - 1, dtype=bool), 0.04, -0.04, 0.2, GRID)


def test_delay_table_leaves_out_flips_not_made():
    flips = [(1e-9, True, 0.030), (2e-9, False, 0.020), (3e-9, True, 0.010), (4e-9, False, 0.040),
             (5e-9, True, 0.050), (6e-9, False, 0.005), (7e-9, True, 0.002), (8e-9, True, 0.004)]
    rises = [1e-9 + 15 * PS, 3e-9 + 18 * PS, 5e-9 + 14 * PS, 8e-9 + 5 * PS, 9e-9]
    falls = [2e-9 + 16 * PS, 4e-9 + 13 * PS, 6e-9 + 25 * PS]
    table = ch.delay_table(flips, rises, falls, window=UI)
    # the flip at 7 ns was not made, and the one at 8 ns is quicker than larger overdrives
    assert [row[0] for row in table["rise"]] == pytest.approx([0.010, 0.030, 0.050])
    assert [row[1] for row in table["rise"]] == pytest.approx([18 * PS, 15 * PS, 14 * PS], abs=0.01 * PS)
    assert [row[1] for row in table["fall"]] == pytest.approx([25 * PS, 16 * PS, 13 * PS], abs=0.01 * PS)
    with pytest.raises(ch.CharacteriseError):
        ch.delay_table(flips, rises, falls[:2], window=UI)


def deskew_run(base, added, spread_rise, spread_fall):
    return {"rise": np.array([base[0] + added, base[0] + added + spread_rise]),
            "fall": np.array([base[1] + added, base[1] + added + spread_fall])}


def test_code_weights():
    base = (260 * PS, 258 * PS)
    runs = [deskew_run(base, 0, 0, 0), deskew_run(base, 2.5 * PS, 1 * PS, 0),
            {"rise": np.array([base[0] + 5 * PS]), "fall": np.array([])},
            {"rise": np.array([]), "fall": np.array([base[1] + 10 * PS])}]
    found_base, weights = ch.code_weights(runs)
    assert found_base["rise"] == pytest.approx(base[0], abs=0.01 * PS)
    assert found_base["fall"] == pytest.approx(base[1], abs=0.01 * PS)
    # a weight is the mean shift of its directions, a spread counting half
    assert weights == pytest.approx([2.75 * PS, 5 * PS, 10 * PS], abs=0.01 * PS)
    with pytest.raises(ch.CharacteriseError):
        ch.code_weights(runs[:1])
    with pytest.raises(ch.CharacteriseError):
        ch.code_weights([runs[0], {"rise": np.array([]), "fall": np.array([])}])
    with pytest.raises(ch.CharacteriseError):
        ch.code_weights([runs[2], runs[1]])


@pytest.mark.parametrize("rise, fall, widest", [([1, 3.5], [2, 3], 2.5), ([1, 2], [0, 3], 3.0)])
def test_pattern_jitter_takes_the_wider_direction(rise, fall, widest):
    run = {"rise": np.array(rise) * PS, "fall": np.array(fall) * PS}
    assert ch.pattern_jitter(run) == pytest.approx(widest * PS, abs=0.01 * PS)
    with pytest.raises(ch.CharacteriseError):
        ch.pattern_jitter({"rise": np.array(rise) * PS, "fall": np.array([1.0]) * PS})


def gap_run(code, rise, fall, start=0.0):
    """Input edges of one gap segment and their delays: rise(gap) and
    fall(gap), in ps, for the bits since the edge before."""
    bits = np.array(ch.gap_segment() + [0])
    index = np.flatnonzero(np.diff(bits)) + 1
    times = start + index * UI
    rising = bits[index] == 1
    gaps = np.concatenate([[ch.GAP_BITS[-1]], np.minimum(np.diff(index), ch.GAP_BITS[-1])])
    delays = np.array([(rise if up else fall)(gap) for up, gap in zip(rising, gaps)]) * PS
    return code, times, rising, delays


def test_gap_segment_gives_each_direction_every_gap_once():
    found = gap_run(0, lambda gap: 300 + gap, lambda gap: 400 + gap)
    gaps = (found[3] / PS - np.where(found[2], 300, 400)).round().astype(int)
    for direction in (True, False):
        assert sorted(gaps[found[2] == direction].tolist()) == list(ch.GAP_BITS)
    assert ch.gap_segment()[:ch.GAP_LEAD] == [0] * ch.GAP_LEAD and ch.GAP_LEAD >= ch.GAP_BITS[-1]


def test_gap_delays_by_direction_and_gap():
    # 1.5 ps a bit of gap on rises, falls 20 ps slower and 0.5 ps less a bit
    _, times, rising, delays = gap_run(64, lambda gap: 300 + 1.5 * gap, lambda gap: 320 - 0.5 * gap)
    table = ch.gap_delays(times, rising, delays)
    assert table["rise"] == pytest.approx((300 + 1.5 * np.array(ch.GAP_BITS)) * PS, rel=0, abs=1e-6 * PS)
    assert table["fall"] == pytest.approx((320 - 0.5 * np.array(ch.GAP_BITS)) * PS, rel=0, abs=1e-6 * PS)
    # two edges of one bin are averaged, and a run longer than the last bin counts in it
    times = np.array([0, 1, 2, 3, 12, 20]) * UI
    rising = np.array([True, False, True, False, True, False])
    delays = np.array([300, 310, 301, 312, 305, 315]) * PS
    table = ch.gap_delays(times, rising, delays, bins=(1, 7))
    assert table["rise"] == pytest.approx(np.array([301, 302.5]) * PS, abs=0.01 * PS)
    assert table["fall"] == pytest.approx(np.array([311, 315]) * PS, abs=0.01 * PS)


def test_gap_delays_need_every_gap_of_each_direction():
    _, times, rising, delays = gap_run(0, lambda gap: 300.0, lambda gap: 300.0)
    # a segment cut before its last fall lacks the falling long run
    with pytest.raises(ch.CharacteriseError, match="fall edge after a gap of 7"):
        ch.gap_delays(times[:-1], rising[:-1], delays[:-1])
    # a gap that the table has no bin for
    with pytest.raises(ch.CharacteriseError, match="5"):
        ch.gap_delays(np.array([0, 5, 6, 7]) * UI, np.array([True, False, True, False]), np.full(4, 300 * PS),
                      bins=(1, 7))


def test_deskew_parameters():
    base = (260 * PS, 258 * PS)
    runs = [deskew_run(base, 0, 0, 0), deskew_run(base, 2 * PS, 0, 0), deskew_run(base, 4 * PS, 0, 0)]
    gaps = [gap_run(0, lambda gap: 260 + 0.1 * gap, lambda gap: 258.0),
            gap_run(2, lambda gap: 262 + 2.5 * (gap == 1), lambda gap: 261 + (gap == 2)),
            gap_run(3, lambda gap: 266.0, lambda gap: 264 - gap)]
    found = ch.deskew_parameters(runs, gaps)
    assert found["deskew_bits"] == 2
    assert found["deskew_weight_ps"] == pytest.approx([2.0, 4.0])
    assert found["deskew_d0_fall_ps"] == pytest.approx(258.0)
    assert found["deskew_gap_codes"] == [0, 2, 3]
    assert found["deskew_gap_bits"] == list(ch.GAP_BITS)
    gap_bits = np.array(ch.GAP_BITS)
    assert found["deskew_gap_rise_ps"][0] == pytest.approx(260 + 0.1 * gap_bits)
    assert found["deskew_gap_fall_ps"][2] == pytest.approx(264 - gap_bits)
    assert found["deskew_gap_rise_ps"][1] == pytest.approx([264.5] + [262] * (len(ch.GAP_BITS) - 1))
    # the middle code's widest spread of one direction
    assert found["deskew_jitter_ps"] == pytest.approx(2.5)


def test_gap_deck_changes_the_code_between_segments():
    deck, tstop, schedule = ch.deskew_deck("tt", 7, "gaps", netlist="* line\n")
    assert [code for _, _, code in schedule] == [0, 64, 127]
    length = len(ch.gap_segment())
    for index, (start, end, code) in enumerate(schedule):
        assert start == pytest.approx(ch.T0 + (index * length + ch.GAP_CHANGE) * UI, abs=0.01 * PS)
        assert end > start + (length - ch.GAP_CHANGE) * UI - 1e-15
        # the code pins step at the segment's change, while the line is quiet
        for bit in range(7):
            body = re.search(rf"^vk{bit} k{bit}_src 0 pwl\(\n(.*?)\)$", deck, re.MULTILINE | re.DOTALL).group(1)
            points = np.array([[float(word) for word in line.split()[1:]] for line in body.splitlines()])
            level = points[np.searchsorted(points[:, 0], start + UI, side="right") - 1, 1]
            assert (level > 0) == bool(code >> bit & 1)
    data = re.search(r"^vpad pad_src 0 pwl\(\n(.*?)\)$", deck, re.MULTILINE | re.DOTALL).group(1)
    points = np.array([[float(word) for word in line.split()[1:]] for line in data.splitlines()])
    moves = np.flatnonzero(np.diff(points[:, 1]))
    edges_at = (points[moves, 0] + points[moves + 1, 0]) / 2
    # no data edge within two UI after a change, and the last leaves seven UI before the end
    for start, _, _ in schedule:
        assert not ((edges_at > start - 1e-15) & (edges_at < start + 2 * UI - 1e-15)).any()
    assert tstop - edges_at[-1] > 7 * UI
    assert edges_at.size == 3 * 2 * (len(ch.GAP_BITS))


def test_pattern_delays_pair_edges_longer_than_a_ui():
    t = np.arange(0, 3e-9, 0.5 * PS)
    inputs = [300 * PS, 425 * PS, 675 * PS, 800 * PS]
    delays = [262 * PS, 259 * PS, 263 * PS, 260 * PS]
    v_in = ramp_wave(t, inputs, [0, VDD, 0, VDD, 0])
    out = ramp_wave(t, [a + b for a, b in zip(inputs, delays)], [0, VDD, 0, VDD, 0])
    times, rising, found = ch.pattern_delays(t, v_in, out, VDD - out, VDD / 2)
    assert times == pytest.approx(inputs, abs=0.01 * PS)
    assert rising.tolist() == [True, False, True, False]
    assert found == pytest.approx(delays, abs=0.01 * PS)
    # a lost output edge breaks the pairing
    short = ramp_wave(t, [a + b for a, b in zip(inputs[:2], delays[:2])], [0, VDD, 0])
    with pytest.raises(ch.CharacteriseError):
        ch.pattern_delays(t, v_in, short, VDD - short, VDD / 2)


def test_duty_errors_sign():
    ck = np.arange(5) * 2 * UI
    assert ch.duty_errors(ck, ck + UI + 3 * PS) == pytest.approx([3 * PS] * 5, abs=0.01 * PS)
    assert ch.duty_errors(ck, ck + UI - 2 * PS) == pytest.approx([-2 * PS] * 5, abs=0.01 * PS)
    with pytest.raises(ch.CharacteriseError):
        ch.duty_errors(ck, [])


def decaying(settled, first, ratio, count):
    return settled + (first - settled) * ratio ** np.arange(count)


def test_steady_mean_leaves_out_the_start_up():
    # the duty error at ss ran 38.4, 12.6, 6.1 ... ps and settled at 3.4 ps
    values = decaying(3.4 * PS, 38.4 * PS, 0.33, 16)
    assert np.mean(values) > 5 * PS
    assert ch.steady_mean(values, 8, "duty") == pytest.approx(3.4 * PS, abs=0.01 * PS)
    with pytest.raises(ch.CharacteriseError, match="still moves"):
        ch.steady_mean(values, 2, "duty")


def test_steady_mean_needs_enough_finite_cycles():
    values = np.full(12, 3 * PS)
    assert ch.steady_mean(values, 8, "duty") == pytest.approx(3 * PS, abs=0.01 * PS)
    with pytest.raises(ch.CharacteriseError):
        ch.steady_mean(values[:11], 8, "duty")
    values[10] = np.nan
    with pytest.raises(ch.CharacteriseError):
        ch.steady_mean(values, 8, "duty")
    # a slow drift that never settles fails however many cycles are left out
    with pytest.raises(ch.CharacteriseError):
        ch.steady_mean(np.arange(32) * 0.05 * PS, 8, "duty")


def clock_record(front_rise, front_fall, buffer_ck, buffer_ckb, bits=ch.CLOCK_BITS):
    """Pad, receiver output, ck and ckb of 1010 after the leading zeros, as long
    as the run's record. The receiver's delays are functions of the cycle and
    the buffer's are fixed."""
    start = ch.T0 + ch.CLOCK_LEAD_BITS * UI
    pad_rises = start + UI + 2 * UI * np.arange(bits // 2)
    pad_falls = pad_rises + UI
    out_rises = pad_rises + front_rise(np.arange(pad_rises.size))
    out_falls = pad_falls + front_fall(np.arange(pad_falls.size))
    t = np.arange(0, start + (bits + 3) * UI, 0.5 * PS)

    def square(rises, falls, ramp=10 * PS):
        times = np.sort(np.concatenate([rises, falls]))
        times = times[times < t[-1] - ramp]
        return ramp_wave(t, times, VDD * (np.arange(times.size + 1) % 2), ramp=ramp)

    return {"time": t, "pad": square(pad_rises, pad_falls, 60 * PS), "rxout": square(out_rises, out_falls),
            "ck": square(out_rises + buffer_ck, out_falls + buffer_ck),
            "ckb": VDD - square(out_rises + buffer_ckb, out_falls + buffer_ckb)}


def test_clock_parameters_of_a_settling_receiver():
    # the receiver's rising delay settles from 40 to 18 ps and its falling
    # delay from 10 to 20 ps; the buffer takes 300 ps to ck and 303 ps to ckb
    table = clock_record(lambda n: decaying(18 * PS, 40 * PS, 0.4, n.size),
                         lambda n: decaying(20 * PS, 10 * PS, 0.4, n.size), 300 * PS, 303 * PS)
    found = ch.clock_parameters(table, VDD, VDD)
    assert found["clock_buffer_ck_ps"] == pytest.approx(300.0, abs=0.02)
    assert found["clock_buffer_ckb_ps"] == pytest.approx(303.0, abs=0.02)
    assert found["clock_path_ck_ps"] == pytest.approx(318.0, abs=0.05)
    assert found["clock_path_ckb_ps"] == pytest.approx(323.0, abs=0.05)
    # ckb rises 20 + 303 ps after a pad fall, ck 18 + 300 ps after the rise a UI before
    assert found["clock_dcd_ps"] == pytest.approx(5.0, abs=0.05)


def test_clock_parameters_fail_on_a_drifting_or_short_record():
    drifting = clock_record(lambda n: 18 * PS + 0.2 * PS * n, lambda n: np.full(n.size, 20 * PS),
                            300 * PS, 303 * PS)
    with pytest.raises(ch.CharacteriseError, match="moves"):
        ch.clock_parameters(drifting, VDD, VDD)
    short = clock_record(lambda n: np.full(n.size, 18 * PS), lambda n: np.full(n.size, 20 * PS),
                         300 * PS, 303 * PS, bits=16)
    with pytest.raises(ch.CharacteriseError):
        ch.clock_parameters(short, VDD, VDD)


def test_clock_deck_loads_the_buffer_with_the_lane_spine():
    deck, tstop = ch.clock_deck("tt", 60e-12)
    instances = re.findall(r"^x\S+ .*$", deck, re.MULTILINE)
    assert "xbuf rxout ckroot ckbroot vdd 0 clock_buffer" in instances
    assert sorted(line for line in instances if "clock_spine_half" in line) == sorted([
        "xspinenear ckroot ck 0 clock_spine_half", "xspinefar ckroot ckfar 0 clock_spine_half",
        "xspinenearb ckbroot ckb 0 clock_spine_half", "xspinefarb ckbroot ckbfar 0 clock_spine_half"])
    # the far ends carry the lane's own pins and nothing lumped
    loads = re.findall(r"^c\S+ (ck|ckb) 0 (\S+)$", deck, re.MULTILINE)
    assert sorted(node for node, _ in loads) == ["ck", "ckb"]
    assert [float(value) * 1e15 for _, value in loads] == pytest.approx([2.0, 2.0])
    spine = re.search(r"^\.subckt clock_spine_half a b vss$(.*?)^\.ends", deck, re.MULTILINE | re.DOTALL)
    assert len(re.findall(r"^r\d ", spine.group(1), re.MULTILINE)) == 8
    assert len(re.findall(r"^c\d ", spine.group(1), re.MULTILINE)) == 8
    # 1010 for at least 32 bits, then time for the last edges to leave the buffer
    pad = re.search(r"^vpad pad_src 0 pwl\(\n(.*?)\)$", deck, re.MULTILINE | re.DOTALL).group(1)
    levels = np.array([float(line.split()[2]) for line in pad.splitlines()])
    assert np.count_nonzero(np.diff(levels)) >= 32
    assert tstop >= ch.T0 + (ch.CLOCK_LEAD_BITS + 34) * UI


def test_spine_netlist_fails_without_the_lane_spine(monkeypatch, tmp_path):
    monkeypatch.setattr(ch.spice, "LANE", tmp_path)
    with pytest.raises(ch.CharacteriseError):
        ch.spine_netlist()
    (tmp_path / "lane.sp").write_text(".subckt lane a b vss\n.ends lane\n")
    with pytest.raises(ch.CharacteriseError, match="clock_spine_half"):
        ch.spine_netlist()


def test_ordered_delays():
    sources = np.array([100, 225, 350]) * PS
    assert ch.ordered_delays(sources, sources + 347 * PS, "ck") == pytest.approx([347 * PS] * 3, abs=0.01 * PS)
    with pytest.raises(ch.CharacteriseError):
        ch.ordered_delays(sources, sources[::-1] + 10 * PS, "ck")
    with pytest.raises(ch.CharacteriseError):
        ch.ordered_delays(sources[:1], sources[:1], "ck")


@pytest.mark.parametrize("bits", [6, 7, 8])
def test_deskew_bit_count(bits):
    codes = " ".join(f"k{bit}" for bit in range(bits))
    assert ch.deskew_bit_count(f"* line\n.subckt deskew_line in {codes} out outb vdd vss\n.ends\n") == bits


@pytest.mark.parametrize("line", ["", ".subckt deskew_line in k0 k2 out outb vdd vss",
                                  ".subckt deskew_line in out outb vdd vss",
                                  ".subckt deskew_line in k0 k1 outb out vdd vss"])
def test_garbled_deskew_ports_fail(line):
    with pytest.raises(ch.CharacteriseError):
        ch.deskew_bit_count(line)


def test_missing_receiver_module_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "arcplate.receiver", None)
    with pytest.raises(ch.CharacteriseError):
        ch.lane_offsets("tt", tmp_path)


class FakeReceiverError(Exception):
    pass


def fake_receiver(data, clock, flips=(18.5, 12.5)):
    """A receiver module whose offsets rise with the code and whose output in
    calibration falls at the given fractional codes."""
    import types

    def outputs(corner, folder, seed):
        return {name: [0.7 if code < flip else 0.0 for code in range(32)]
                for name, flip in zip(("data", "clock"), flips)}

    def crossing(values, level, rising):
        values = np.asarray(values, dtype=float)
        if rising or values.shape != (32,) or values[0] < values[-1]:
            raise FakeReceiverError("no falling crossing")
        return float(np.argmax(values < level)) - 0.5

    return types.SimpleNamespace(LANE_SEED=4, ReceiverError=FakeReceiverError, crossing_code=crossing,
                                 trim_offsets=lambda corner, folder, seed: {"data": data, "clock": clock},
                                 calibration_outputs=outputs)


def test_offsets_from_a_fake_receiver(monkeypatch, tmp_path):
    codes = np.arange(32)
    data = list(2e-3 + 0.7e-3 * (codes - 16))
    clock = list(-1e-3 + 0.8e-3 * (codes - 16))
    monkeypatch.setitem(sys.modules, "arcplate.receiver", fake_receiver(data, clock))
    found = ch.lane_offsets("tt", tmp_path)
    assert found["offset_data_mv"] == pytest.approx(2.0)
    assert found["offset_clock_mv"] == pytest.approx(-1.0)
    assert found["trim_offset_data_mv"][0] == pytest.approx(2.0 - 11.2)
    assert found["trim_offset_clock_mv"][31] == pytest.approx(-1.0 + 12.0)
    # the flip of each receiver, and the offset there, which calibration reads as zero
    assert found["calibration_code_data"] == pytest.approx(18.5)
    assert found["calibration_code_clock"] == pytest.approx(12.5)
    assert found["calibration_offset_data_mv"] == pytest.approx(2.0 + 0.7 * 2.5)
    assert found["calibration_offset_clock_mv"] == pytest.approx(-1.0 - 0.8 * 3.5)
    assert found["mismatch_seed"] == 4


def test_offsets_at_a_given_seed(monkeypatch, tmp_path):
    table = list(0.7e-3 * (np.arange(32) - 16))
    fake = fake_receiver(table, table)
    seen = []
    fake.trim_offsets = lambda corner, folder, seed: seen.append(seed) or {"data": table, "clock": table}
    monkeypatch.setitem(sys.modules, "arcplate.receiver", fake)
    assert ch.lane_offsets("tt", tmp_path, seed=61)["mismatch_seed"] == 61
    assert ch.lane_offsets("tt", tmp_path)["mismatch_seed"] == 4
    assert seen == [61, 4]


@pytest.mark.parametrize("garble", ["nan", "short", "falling", "swapped", "missing"])
def test_garbled_trim_offsets_fail(monkeypatch, tmp_path, garble):
    data = list(0.7e-3 * (np.arange(32) - 16))
    if garble == "nan":
        data[5] = float("nan")
    elif garble == "short":
        data = data[:31]
    elif garble == "falling":
        data = data[::-1]
    elif garble == "swapped":
        data[19], data[20] = data[20], data[19]
    elif garble == "missing":
        data = None
    fake = fake_receiver(data, list(0.7e-3 * (np.arange(32) - 16)))
    monkeypatch.setitem(sys.modules, "arcplate.receiver", fake)
    with pytest.raises(ch.CharacteriseError):
        ch.lane_offsets("tt", tmp_path)


@pytest.mark.parametrize("middle_mv", [0.0, -0.05])
def test_a_closed_middle_step_is_taken_as_it_is(monkeypatch, tmp_path, middle_mv):
    data = 0.7e-3 * (np.arange(32) - 16)
    data[16:] += middle_mv * 1e-3 - 0.7e-3
    monkeypatch.setitem(sys.modules, "arcplate.receiver", fake_receiver(list(data), list(data)))
    found = ch.lane_offsets("tt", tmp_path)
    assert found["trim_offset_data_mv"][16] - found["trim_offset_data_mv"][15] == pytest.approx(middle_mv)


def test_calibration_output_that_rises_fails(monkeypatch, tmp_path):
    table = list(0.7e-3 * (np.arange(32) - 16))
    fake = fake_receiver(table, table)
    fake.calibration_outputs = lambda corner, folder, seed: {"data": [0.0] * 16 + [0.7] * 16,
                                                             "clock": [0.7] * 16 + [0.0] * 16}
    monkeypatch.setitem(sys.modules, "arcplate.receiver", fake)
    with pytest.raises(ch.CharacteriseError):
        ch.lane_offsets("tt", tmp_path)


@pytest.mark.parametrize("setup_q, hold_q", [(21e-12, 20e-12), (19e-12, 20.5e-12)])
def test_sampler_parameters_take_the_faster_clock_to_q(setup_q, hold_q):
    found = ch.sampler_parameters({"setup": 1e-12, "hold": 6e-12, "clk_to_q_setup": setup_q,
                                   "clk_to_q_hold": hold_q})
    assert found == pytest.approx({"sampler_setup_ps": 1.0, "sampler_hold_ps": 6.0,
                                   "sampler_clk_to_q_ps": min(setup_q, hold_q) * 1e12})


# sampler sweep, as in the lane bench's tests

PERIOD = 250 * PS
FIRST_CLOCK = 1000 * PS


def sampler_record(kind, offsets, delays):
    t = np.arange(0, FIRST_CLOCK + (len(offsets) + 3) * PERIOD, 0.25 * PS)
    clocks = FIRST_CLOCK + np.arange(len(offsets) + 2) * PERIOD
    ck = ramp_wave(t, np.sort(np.concatenate([clocks, clocks + PERIOD / 2])),
                   VDD * (np.arange(2 * clocks.size + 1) % 2))
    sign = -1 if kind == "setup" else 1
    data_edges = clocks[1:len(offsets) + 1] + sign * np.asarray(offsets)
    d = ramp_wave(t, data_edges, VDD * (np.arange(data_edges.size + 1) % 2))
    q_edges = [clock + delay for clock, delay in zip(clocks[1:], delays) if np.isfinite(delay)]
    q = ramp_wave(t, q_edges, VDD * (np.arange(len(q_edges) + 1) % 2))
    return t, d, VDD - d, ck, q


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("vdd", [None, VDD])
def test_sampler_sweep_reads_offsets_and_delays(kind, vdd):
    offsets = np.array([30, 30, 20, 20, 10, 10]) * PS
    delays = np.array([20, 21, 22, 24, 30, 35]) * PS
    measured, found = ch.sweep_delays(*sampler_record(kind, offsets, delays), kind, len(offsets), vdd=vdd)
    assert measured == pytest.approx(offsets, abs=0.05 * PS)
    assert found == pytest.approx(delays, abs=0.05 * PS)


def test_missed_capture_ends_its_sweep():
    offsets = np.array([30, 30, 20, 20, 10, 10, 5, 5]) * PS
    delays = np.array([20, 21, 22, np.inf, 30, 35, 40, 45]) * PS
    _, found = ch.sweep_delays(*sampler_record("setup", offsets, delays), "setup", len(offsets))
    assert np.isfinite(found[[0, 2, 4, 6]]).all()
    assert np.isinf(found[[3, 5, 7]]).all()


def test_short_sampler_record_fails():
    offsets = np.array([30, 30]) * PS
    record = sampler_record("setup", offsets, np.array([20, 21]) * PS)
    with pytest.raises(ch.CharacteriseError):
        ch.sweep_delays(*record, "setup", 8)


def test_receiver_steps_end_low_and_hold_one_ui_pulses():
    steps, stop = ch.receiver_steps(VDD)
    times = np.array([when for when, _ in steps])
    changes = np.array([change for _, change in steps])
    assert (np.diff(times) > 0).all() and stop > times[-1]
    assert np.cumsum(changes) == pytest.approx(np.clip(np.cumsum(changes), -1e-12, None))
    assert changes.sum() == pytest.approx(0.0, abs=1e-12)
    # each pulse's second edge comes one UI after its first, with the opposite sign
    pulses = [(first, second) for first, second in zip(steps, steps[1:]) if second[0] - first[0] == pytest.approx(UI)]
    assert len(pulses) == 2 * len(ch.PULSES)
    assert all(first[1] == pytest.approx(-second[1]) for first, second in pulses)


def test_receiver_flip_steps_reach_past_the_full_swing():
    # a lane edge with its neighbours' crosstalk flips the node harder than a
    # full-swing step alone, so the steps run to 1.3 times the swing and back
    steps, _ = ch.receiver_steps(VDD)
    changes = np.array([change for _, change in steps])
    flips = changes[6:6 + 2 * len(ch.FLIP_STEPS)]
    assert flips[0::2] == pytest.approx(np.array(ch.FLIP_STEPS) * VDD)
    assert flips[1::2] == pytest.approx(-np.array(ch.FLIP_STEPS) * VDD)
    assert flips.max() == pytest.approx(1.3 * VDD)
    assert np.count_nonzero(flips > 1.01 * VDD) == 2


def test_edge_shapes_run_from_zero_to_one():
    grid = np.arange(1501) * ch.STEP_DT
    params = {"pad_rise_v": (0.7 * (1 - np.exp(-np.clip(grid - 60 * PS, 0, None) / (20 * PS)))).tolist(),
              "pad_fall_v": (-0.7 * (1 - np.exp(-np.clip(grid - 60 * PS, 0, None) / (20 * PS)))).tolist()}
    shapes = ch.edge_shapes(params)
    for shape in shapes.values():
        assert shape[0] == pytest.approx(0.0, abs=2e-3)
        assert shape[-1] == 1.0
        assert (np.diff(shape) >= -1e-12).all()


def pushout_sweeps(rising_at, falling_at):
    """Coarse and fine sweeps whose clock-to-q grows from 20 ps by 10% a
    picosecond below a given offset, for rising data (even cycles) and
    falling data (odd)."""
    def delays_at(offsets, at):
        return 20e-12 * (1 + 0.1 * np.maximum(0.0, at - offsets) / PS)

    coarse = np.arange(30, -22, -2) * PS
    fine = np.arange(8, 0 - 1e-3, -0.25) * PS
    sweeps = []
    for offsets in (coarse, fine):
        measured = np.repeat(offsets, 2)
        delays = np.empty(measured.size)
        delays[0::2] = delays_at(offsets, rising_at)
        delays[1::2] = delays_at(offsets, falling_at)
        sweeps += [measured, delays]
    return coarse, sweeps[0], sweeps[1], fine, sweeps[2], sweeps[3]


@pytest.mark.parametrize("rising_at, falling_at", [(5 * PS, 2 * PS), (2 * PS, 5 * PS)])
def test_worst_pushout_takes_the_later_edge(rising_at, falling_at):
    found = ch.worst_pushout(*pushout_sweeps(rising_at, falling_at))
    # 110% is reached a picosecond below the offset where the rise starts
    assert found == pytest.approx(max(rising_at, falling_at) - 1 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("ramp, kept", [(60 * PS, 60 * PS), (126 * PS, 100 * PS)])
def test_deskew_decks_drive_the_line_from_the_receiver(ramp, kept):
    # the far pad's edge rate, cut at 0.8 UI, reaches the line through the
    # receiver, and every pad edge keeps clear of the next one
    for kind in ("weights", "gaps"):
        deck, _, _ = ch.deskew_deck("tt", 7, kind, netlist="* line\n", ramp=ramp)
        assert re.search(r"^xfront pad in vh vl 0 vdd 0 rx_frontend$", deck, re.MULTILINE)
        assert re.search(r"^xdeskew in k0 k1 k2 k3 k4 k5 k6 out outb vdd 0 deskew_line$", deck, re.MULTILINE)
        body = re.search(r"^vpad pad_src 0 pwl\(\n(.*?)\)$", deck, re.MULTILINE | re.DOTALL).group(1)
        points = np.array([[float(word) for word in line.split()[1:]] for line in body.splitlines()])
        assert (np.diff(points[:, 0]) > 0).all()
        moves = np.flatnonzero(np.diff(points[:, 1]))
        assert np.diff(points[:, 0])[moves] == pytest.approx(kept, abs=1e-3 * PS)
        assert np.abs(np.diff(points[:, 1])[moves]) == pytest.approx(0.7)


@pytest.mark.parametrize("kind", ["weights", "gaps"])
def test_deskew_decks_give_the_bias_every_port(kind):
    ports = re.search(r"^\.subckt rx_bias (.*)$", (ch.spice.LANE / "rx_bias.sp").read_text(), re.MULTILINE)
    deck, _, _ = ch.deskew_deck("tt", 7, kind, netlist="* line\n")
    nodes = re.search(r"^xbias (.*) rx_bias$", deck, re.MULTILINE)
    assert len(nodes.group(1).split()) == len(ports.group(1).split())


def test_deck_steps_that_were_measured():
    # the sampler sweeps take 1 ps steps, which moved setup and hold by less
    # than 0.04 ps; the 2 ps decks keep 2 ps, because 3 ps moved the deskew
    # line's and the clock buffer's delays by 1 to 2 ps at ss
    assert ch.SAMPLER_SWEEP["max_step"] == 1e-12
    assert ch.SAMPLER_SWEEP["fine_step"] == 0.5e-12
    deck, _ = ch.sampler_deck("setup", [10e-12, 0.0], "sampler_setup_2", "tt",
                                        ch.SAMPLER_SWEEP["max_step"])
    assert re.search(r"^\.tran 0\.25p \S+ 0 1\.0000e-12$", deck, re.MULTILINE)
    for kind in ("weights", "gaps"):
        text, _, _ = ch.deskew_deck("tt", 7, kind, netlist="* line\n")
        assert re.search(r"^\.tran 1p \S+ 0 2p$", text, re.MULTILINE)
    text, _ = ch.clock_deck("tt", 60e-12)
    assert re.search(r"^\.tran 1p \S+ 0 2p$", text, re.MULTILINE)


# neighbour crosstalk

def bump(t, start, peak, tau=30 * PS):
    """Zero before start, then a pulse that peaks at peak tau after start."""
    s = np.clip(t - start, 0, None) / tau
    return peak * s * np.exp(1 - s)


# a 25 ps ramp reaches 28% of its swing (or falls to 72%) 5.5 ps before its middle
FIRST_STEP_EARLY = 5.5 * PS


def crosstalk_record(rise_at, fall_at, rise_peak, fall_peak):
    t = np.arange(0, 3e-9, 0.5 * PS)
    neighbour = ramp_wave(t, [rise_at, fall_at], [0, VDD, 0], ramp=25 * PS)
    victim = 0.01 + bump(t, rise_at, rise_peak) + bump(t, fall_at, fall_peak)
    return t, victim, neighbour


@pytest.mark.parametrize("rise_peak, fall_peak", [(0.033, -0.033), (0.033, -0.02), (-0.01, 0.005)])
def test_crosstalk_responses_of_each_edge(rise_peak, fall_peak):
    t, victim, neighbour = crosstalk_record(500 * PS, 1600 * PS, rise_peak, fall_peak)
    rise, fall = ch.crosstalk_responses(t, victim, neighbour, VDD, "n1")
    # both start 20 ps before the neighbour crosses halfway up its first step,
    # 5.5 ps into its 25 ps ramp, and peak 30 ps after the ramp's middle
    grid = np.arange(rise.size) * ch.STEP_DT
    assert rise.size == fall.size == int(round(ch.XTALK_SPAN / ch.STEP_DT)) + 1
    assert rise == pytest.approx(bump(grid, ch.XTALK_LEAD + FIRST_STEP_EARLY, rise_peak), abs=1e-6)
    assert fall == pytest.approx(bump(grid, ch.XTALK_LEAD + FIRST_STEP_EARLY, fall_peak), abs=1e-6)
    assert grid[np.argmax(np.abs(fall))] == pytest.approx(55.5 * PS, abs=0.01 * PS)


def test_crosstalk_responses_of_a_linear_channel_mirror():
    t, victim, neighbour = crosstalk_record(500 * PS, 1600 * PS, 0.033, -0.033)
    rise, fall = ch.crosstalk_responses(t, victim, neighbour, VDD, "n2")
    assert fall == pytest.approx(-rise, abs=1e-6)
    assert rise.max() == pytest.approx(0.033, rel=1e-3)


def test_crosstalk_responses_need_one_settled_edge_of_each_kind():
    t, victim, neighbour = crosstalk_record(500 * PS, 1600 * PS, 0.033, -0.033)
    twice = ramp_wave(t, [500 * PS, 1600 * PS, 2000 * PS], [0, VDD, 0, VDD])
    with pytest.raises(ch.CharacteriseError):
        ch.crosstalk_responses(t, victim, twice, VDD, "n1")
    with pytest.raises(ch.CharacteriseError):
        ch.crosstalk_responses(t, victim, VDD - neighbour, VDD, "n1")
    with pytest.raises(ch.CharacteriseError):
        ch.crosstalk_responses(t, victim, ramp_wave(t, [500 * PS], [0, VDD]), VDD, "n1")
    _, victim, neighbour = crosstalk_record(500 * PS, 900 * PS, 0.033, -0.033)
    with pytest.raises(ch.CharacteriseError, match="inside"):
        ch.crosstalk_responses(t, victim, neighbour, VDD, "n1")
    # a response still moving at the end of its record
    _, _, neighbour = crosstalk_record(500 * PS, 1600 * PS, 0.033, -0.033)
    slow = 0.01 + bump(t, 500 * PS, 0.033, tau=150 * PS) + bump(t, 1600 * PS, -0.033)
    with pytest.raises(ch.CharacteriseError, match="still moves"):
        ch.crosstalk_responses(t, slow, neighbour, VDD, "n1")
    # the falling response needs its whole span of record
    _, victim, neighbour = crosstalk_record(500 * PS, 2700 * PS, 0.033, -0.033)
    with pytest.raises(ch.CharacteriseError):
        ch.crosstalk_responses(t, victim, neighbour, VDD, "n1")


HIGH_PEAKS = {"n1": (0.025, -0.03), "n2": (0.02, -0.015)}


def channel_record(fall_peaks, high_peaks=HIGH_PEAKS):
    """Channel run columns: q follows c4 by 20 ps and the near pad q by 30 ps;
    the far pad steps 60 ps after q with a 20 ps time constant, and each
    neighbour's crossing brings a bump, with the victim low a rising peak of
    33 mV and a falling peak of fall_peaks[name], with it high the peaks of
    high_peaks[name]."""
    t = np.arange(0, ch.T0 + (ch.CHANNEL_BITS + 1) * UI, 0.5 * PS)
    clock = ch.T0 + np.arange(ch.CHANNEL_BITS) * UI
    victim = ch.T0 + np.array(ch.VICTIM_EDGES) * UI + 20 * PS
    levels = VDD * (np.arange(victim.size + 1) % 2)
    rxpad = sum(sign * VDD * (1 - np.exp(-np.clip(t - edge - 60 * PS, 0, None) / (20 * PS)))
                for edge, sign in zip(victim, np.diff(levels) / VDD))
    table = {"time": t, "c4": ramp_wave(t, clock, VDD * (np.arange(clock.size + 1) % 2)),
             "c4q": ramp_wave(t, clock + UI / 2, VDD * (np.arange(clock.size + 1) % 2)),
             "q": ramp_wave(t, victim, levels), "qc": ramp_wave(t, clock + UI / 2 + 20 * PS,
                                                               VDD * (np.arange(clock.size + 1) % 2)),
             "txpad": ramp_wave(t, victim + 30 * PS, levels)}
    for name, toggles in ch.NEIGHBOUR_EDGES.items():
        crossings = ch.T0 + np.array(toggles) * UI
        table[f"{name}_tx"] = ramp_wave(t, crossings, [0, VDD, 0, VDD, 0], ramp=25 * PS)
        peaks = (0.033, fall_peaks[name]) + high_peaks[name]
        rxpad = rxpad + sum(bump(t, crossing, peak) for crossing, peak in zip(crossings, peaks))
    table["rxpad"] = rxpad
    return table


def test_channel_parameters_give_both_crosstalk_edges():
    found = ch.channel_parameters(channel_record({"n1": -0.033, "n2": -0.02}), VDD)
    grid = np.arange(int(round(ch.XTALK_SPAN / ch.STEP_DT)) + 1) * ch.STEP_DT
    assert found["xtalk_lead_ps"] == pytest.approx(20.0)
    for name, peak in (("n1", -0.033), ("n2", -0.02)):
        assert found[f"xtalk_{name}_v"] == pytest.approx(bump(grid, 20 * PS + FIRST_STEP_EARLY, 0.033), abs=1e-5)
        assert found[f"xtalk_{name}_fall_v"] == pytest.approx(bump(grid, 20 * PS + FIRST_STEP_EARLY, peak), abs=1e-5)
        rise, fall = HIGH_PEAKS[name]
        assert found[f"xtalk_{name}_high_v"] == pytest.approx(bump(grid, 20 * PS + FIRST_STEP_EARLY, rise), abs=1e-5)
        assert found[f"xtalk_{name}_fall_high_v"] == pytest.approx(bump(grid, 20 * PS + FIRST_STEP_EARLY, fall), abs=1e-5)
    assert found["ser_rise_ps"] == pytest.approx(20.0, abs=0.01)
    # the near pad's 20 ps ramp falls to 72% of the swing 4.4 ps before its middle
    assert found["drv_fall_ps"] == pytest.approx(25.6, abs=0.01)


def test_channel_delays_leave_out_the_victims_rise_for_crosstalk():
    # the rise that sets the victim high for the crosstalk runs takes 10 ps
    # longer through the driver, and the driver's delays stay the pulses' own
    table = channel_record({"n1": -0.033, "n2": -0.02})
    victim = ch.T0 + np.array(ch.VICTIM_EDGES) * UI + 20 * PS
    levels = VDD * (np.arange(victim.size + 1) % 2)
    table["txpad"] = ramp_wave(table["time"], victim + np.where(np.arange(victim.size) == victim.size - 1, 40, 30) * PS,
                               levels)
    found = ch.channel_parameters(table, VDD)
    assert found["drv_rise_ps"] == pytest.approx(25.6, abs=0.01)
    assert found["drv_fall_ps"] == pytest.approx(25.6, abs=0.01)


def test_channel_schedule_leaves_each_crosstalk_edge_alone():
    # every neighbour edge has its response's span to itself, the victim
    # quiet and settled, and the record holds the last span; each neighbour
    # rises and falls with the victim low, then again with it high
    span_bits = math.ceil((ch.XTALK_SPAN + ch.XTALK_LEAD) / UI)
    settle_bits = math.ceil(ch.STEP_SPAN / UI)
    schedule = sorted([(bit, "victim") for bit in ch.VICTIM_EDGES]
                      + [(bit, name) for name, toggles in ch.NEIGHBOUR_EDGES.items() for bit in toggles])
    for (bit, source), (after, _) in zip(schedule, schedule[1:] + [(ch.CHANNEL_BITS + 1, "end")]):
        if source != "victim":
            assert after - bit >= span_bits, (bit, source)
    victim = ch.serial_bits()
    for name, toggles in ch.NEIGHBOUR_EDGES.items():
        assert len(toggles) == 4
        assert [int(victim[bit]) for bit in toggles] == [0, 0, 1, 1]
        for bit in toggles:
            assert bit - max(edge for edge in ch.VICTIM_EDGES if edge < bit) >= settle_bits


def test_channel_deck_neighbours_rise_and_fall_twice():
    deck, _ = ch.channel_deck("tt", "trace_4mm", netlist="* cells\n")
    for name, toggles in ch.NEIGHBOUR_EDGES.items():
        body = re.search(rf"^v{name} {name}_src 0 pwl\(\n(.*?)\)$", deck, re.MULTILINE | re.DOTALL).group(1)
        points = np.array([[float(word) for word in line.split()[1:]] for line in body.splitlines()])
        moves = np.flatnonzero(np.diff(points[:, 1]))
        centres = (points[moves, 0] + points[moves + 1, 0]) / 2
        assert centres == pytest.approx([ch.T0 + bit * UI for bit in toggles], abs=0.01 * PS)
        assert np.sign(np.diff(points[:, 1])[moves]).tolist() == [1, -1, 1, -1]


def test_lane_offsets_measure_the_seed_given(monkeypatch, tmp_path):
    codes = np.arange(32)
    table = list(0.7e-3 * (codes - 16))
    fake = fake_receiver(table, table)
    seen = []
    fake.trim_offsets = lambda corner, folder, seed: seen.append(("trim", seed)) or {"data": table, "clock": table}
    measured = fake.calibration_outputs
    fake.calibration_outputs = lambda corner, folder, seed: seen.append(("calibration", seed)) or measured(
        corner, folder, seed)
    monkeypatch.setitem(sys.modules, "arcplate.receiver", fake)
    assert ch.lane_offsets("tt", tmp_path, seed=61)["mismatch_seed"] == 61
    assert seen == [("trim", 61), ("calibration", 61)]
    seen.clear()
    assert ch.lane_offsets("tt", tmp_path)["mismatch_seed"] == 4
    assert seen == [("trim", 4), ("calibration", 4)]
    for wrong in ("61", 6.1, True):
        with pytest.raises(ch.CharacteriseError):
            ch.lane_offsets("tt", tmp_path, seed=wrong)
