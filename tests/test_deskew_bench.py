import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import deskew  # noqa: E402
from deskew import BenchError  # noqa: E402

PS = 1e-12
VDD = 0.7
RAMP = 10 * PS


def trace(grid, times, start_high=False):
    """NRZ waveform toggling at the given times with linear edges."""
    level = VDD if start_high else 0.0
    points_t, points_v = [grid[0]], [level]
    for time_point in times:
        points_t += [time_point - RAMP / 2, time_point + RAMP / 2]
        points_v += [level, VDD - level]
        level = VDD - level
    points_t.append(grid[-1])
    points_v.append(level)
    return np.interp(grid, points_t, points_v)


def record(slots, lag_of):
    """Input and differential output for slots, each edge delayed by lag_of(slot, edge)."""
    grid = np.arange(0, slots[-1][3] / PS + 1, 0.5) * PS
    ins, outs = [], []
    for index, slot in enumerate(slots):
        for edge, time_point in enumerate(slot[4]):
            ins.append(time_point)
            outs.append(time_point + lag_of(index, edge))
    vin = trace(grid, ins)
    diff = 2 * trace(grid, outs) - VDD
    return grid, vin, diff


def group_slot(codes, start=0.0, change_delay=None):
    """One group slot with a pair every 375 ps; each code change 360 ps after the previous launch."""
    first = start + 80 * PS
    times, changes = [], [(start, codes[0])]
    for index, code in enumerate(codes):
        launch = first + index * 375 * PS
        times += [launch, launch + 125 * PS]
        if index:
            changes.append((launch - 375 * PS + (change_delay or 360 * PS), code))
    end = times[-1] + 400 * PS
    return ("group", list(codes), start, end, times, changes)


def step_slots(count):
    slots, start = [], 0.0
    for code in range(count):
        slots.append(group_slot([code], start))
        start = slots[-1][3]
    return slots


def test_code_width_reads_the_ports():
    netlist = ".subckt deskew_line in k0 k1 k2 out outb vdd vss\n.ends\n"
    assert deskew.code_width(netlist) == 3
    assert deskew.code_width(netlist.replace("k2", "k2 k3 k4 k5 k6")) == 7


@pytest.mark.parametrize("netlist", [
    "",
    ".subckt deskew_line in k0 k2 out outb vdd vss\n",
    ".subckt deskew_line in k1 k0 out outb vdd vss\n",
    ".subckt deskew_line in out outb vdd vss\n",
    ".subckt deskew_line in k0 k1 outb out vdd vss\n",
])
def test_code_width_refuses_garbled_ports(netlist):
    with pytest.raises(BenchError):
        deskew.code_width(netlist)


def test_codes_are_dealt_in_groups():
    assert deskew.split_codes(20, 3, 4) == [[[0, 1, 2, 3], [12, 13, 14, 15]],
                                             [[4, 5, 6, 7], [16, 17, 18, 19]],
                                             [[8, 9, 10, 11]]]
    codes = [code for worker in deskew.split_codes(128) for group in worker for code in group]
    assert sorted(codes) == list(range(128))


def test_slot_delays_recover_known_lags():
    # rise and fall lags differ and grow with the code
    slots = step_slots(3)
    lags = {(index, edge): (200 + 3 * index + (1.5 if edge else 0)) * PS
            for index in range(3) for edge in range(2)}
    grid, vin, diff = record(slots, lambda index, edge: lags[(index, edge)])
    delays, jitter = deskew.slot_delays(grid, vin, diff, VDD / 2, slots)
    assert jitter == {}
    for code in range(3):
        assert delays[code][0] == pytest.approx(lags[(code, 0)], abs=0.01 * PS)
        assert delays[code][1] == pytest.approx(lags[(code, 1)], abs=0.01 * PS)


def test_group_delays_recover_known_lags():
    # pairs overlap in the line: each pair leaves after the next one enters
    slots = [group_slot([8, 9, 10])]
    lags = [(200 + 3 * pair + (1.5 if edge else 0)) * PS for pair in range(3) for edge in range(2)]
    grid, vin, diff = record(slots, lambda index, edge: lags[edge])
    delays, _ = deskew.slot_delays(grid, vin, diff, VDD / 2, slots)
    for pair, code in enumerate([8, 9, 10]):
        assert delays[code] == pytest.approx((lags[2 * pair], lags[2 * pair + 1]), abs=0.01 * PS)


@pytest.mark.parametrize("change_delay", [300 * PS, 440 * PS])
def test_group_fails_on_a_code_change_near_an_edge(change_delay):
    # outputs at 200 ps lag: the previous fall leaves at 325 ps after its launch and
    # the next rise at 575 ps, so a change at 300 ps is early and one at 440 ps is late
    slots = [group_slot([8, 9, 10], change_delay=change_delay)]
    grid, vin, diff = record(slots, lambda index, edge: 200 * PS)
    with pytest.raises(BenchError):
        deskew.slot_delays(grid, vin, diff, VDD / 2, slots)


@pytest.mark.parametrize("offset", [0.0, 0.5 * PS])
def test_check_slot_must_agree_with_its_group(offset):
    group = group_slot([8, 9, 10])
    first = group[3] + 80 * PS
    check = ("check", [10], group[3], first + 525 * PS, [first, first + 125 * PS], [(group[3], 10)])
    slots = [group, check]
    grid, vin, diff = record(slots, lambda index, edge: 200 * PS + (offset if index == 1 else 0.0))
    if offset:
        with pytest.raises(BenchError):
            deskew.slot_delays(grid, vin, diff, VDD / 2, slots)
    else:
        delays, _ = deskew.slot_delays(grid, vin, diff, VDD / 2, slots)
        assert delays[10] == pytest.approx((200 * PS, 200 * PS), abs=0.01 * PS)


def test_slot_delays_fail_on_a_missing_output_edge():
    slots = step_slots(2)
    grid, vin, diff = record(slots, lambda index, edge: 200 * PS)
    # the last output edge is cut off
    cut = grid > slots[1][4][1] + 150 * PS
    diff[cut] = diff[np.flatnonzero(cut)[0] - 1]
    with pytest.raises(BenchError):
        deskew.slot_delays(grid, vin, diff, VDD / 2, slots)


def test_slot_delays_fail_on_an_edge_that_leaves_its_slot():
    slots = step_slots(2)
    # the falling edge of code 0 lands in the next slot
    grid, vin, diff = record(slots, lambda index, edge: 420 * PS if (index, edge) == (0, 1) else 200 * PS)
    with pytest.raises(BenchError):
        deskew.slot_delays(grid, vin, diff, VDD / 2, slots)


def test_slot_delays_fail_on_an_inverted_output():
    slots = step_slots(1)
    grid, vin, diff = record(slots, lambda index, edge: 200 * PS)
    with pytest.raises(BenchError):
        deskew.slot_delays(grid, vin, -diff, VDD / 2, slots)


def test_pattern_jitter_is_peak_to_peak_after_the_lead_in():
    lags = np.array([900, -900, 300, 301.5, 299, 300.2]) * PS
    assert deskew.pattern_jitter(lags, skipped=2) == pytest.approx(2.5 * PS, abs=0.01 * PS)
    # the same lags in the opposite order, with the leading bits in front again
    assert deskew.pattern_jitter(np.concatenate([lags[:2], lags[:1:-1]]), skipped=2) == pytest.approx(2.5 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("lags", [[], [1e-10, 1e-10, 1e-10], [1e-10, 1e-10, np.nan, 1e-10]])
def test_pattern_jitter_refuses_short_or_bad_records(lags):
    with pytest.raises(BenchError):
        deskew.pattern_jitter(lags, skipped=2)


def figures_for(delay):
    return deskew.sweep_figures({code: (value - 0.5 * PS, value + 0.5 * PS)
                                 for code, value in enumerate(delay)}, 3)[0]


def test_sweep_figures_of_a_binary_line():
    delay = (100 + 2.0 * np.arange(8)) * PS
    figures = figures_for(delay)
    assert figures["range_ps"] == pytest.approx(14.0)
    assert figures["range_ui"] == pytest.approx(14.0 / 125)
    assert figures["lsb_ps"] == pytest.approx(2.0)
    assert figures["max_step_ps"] == pytest.approx(2.0)
    assert figures["backward_steps"] == 0
    assert figures["delay_ps_code0"] == pytest.approx(100.0)
    assert figures["delay_ps_mid"] == pytest.approx(108.0)
    assert [figures[f"weight_ps_bit{bit}"] for bit in range(3)] == pytest.approx([2.0, 4.0, 8.0])
    assert figures["rise_fall_ps"] == pytest.approx(1.0)


@pytest.mark.parametrize("late", [False, True])
def test_sweep_figures_find_the_worst_step_and_a_backward_one(late):
    # a 5 ps step and a backward step, the large one first or last
    steps = np.array([2.0, -0.5, 2.0, 2.0, 2.0, 2.0, 5.0])
    if late:
        steps = steps[::-1]
    figures = figures_for((100 + np.concatenate([[0], np.cumsum(steps)])) * PS)
    assert figures["max_step_ps"] == pytest.approx(5.0)
    assert figures["min_step_ps"] == pytest.approx(-0.5)
    assert figures["backward_steps"] == 1


def test_sweep_figures_refuse_a_missing_code():
    delays = {code: (1e-10, 1e-10) for code in range(8) if code != 5}
    with pytest.raises(BenchError):
        deskew.sweep_figures(delays, 3)


def test_schedule_holds_every_code_and_the_jitter_pattern():
    slots = deskew.schedule([[0, 1, 2, 3], [12, 13, 14, 15]], 15, "tt")
    assert [slot[1] for slot in slots] == [[0, 1, 2, 3], [12, 13, 14, 15], [15], [15]]
    assert [slot[0] for slot in slots] == ["group", "group", "check", "jitter"]
    for previous, following in zip(slots, slots[1:]):
        assert previous[3] == following[2]
    for slot in slots:
        assert [change[1] for change in slot[5]] == (slot[1] if slot[0] == "group" else slot[1][:1])
        assert len(slot[4]) % 2 == 0
        assert slot[4][-1] < slot[3]
        assert all(slot[2] <= change[0] < slot[3] for change in slot[5])


def test_schedule_refuses_a_corner_without_slot_timing():
    with pytest.raises(deskew.BenchError, match="nokit_corner"):
        deskew.schedule([[0, 1]], 1, "nokit_corner")
    slow = deskew.schedule([[0, 1]], 1, "ss")
    fast = deskew.schedule([[0, 1]], 1, "ff")
    assert slow[0][3] - slow[0][2] > fast[0][3] - fast[0][2]


def test_jitter_over_budget_fails():
    deskew.check_jitter(2.99)
    deskew.check_jitter(3.0)
    for value in (3.01, 6.0, float("nan")):
        with pytest.raises(deskew.BenchError):
            deskew.check_jitter(value)


def fake_worker(jitter_ps):
    """run_worker on a linear 7-bit line of 2 ps steps, with jitter_ps of
    peak-to-peak lag at the top code and 1 ps at the others."""
    def worker(netlist, header, corner, groups, jitter_code, bits, folder):
        delays = {code: (20 * PS + 2 * PS * code, 21 * PS + 2 * PS * code)
                  for group in groups for code in group}
        spread = jitter_ps if jitter_code == (1 << bits) - 1 else 1.0
        lag = np.zeros(deskew.SKIPPED_CROSSINGS + 8)
        lag[deskew.SKIPPED_CROSSINGS + 3] = spread * PS
        return (delays, {jitter_code: lag}), ""
    return worker


@pytest.mark.parametrize("jitter_ps, status", [(2.5, 0), (3.5, None)])
def test_main_holds_the_jitter_budget(tmp_path, monkeypatch, capsys, jitter_ps, status):
    netlist = tmp_path / "line.sp"
    netlist.write_text(".subckt deskew_line in k0 k1 k2 k3 k4 k5 k6 out outb vdd vss\n.ends\n")
    monkeypatch.setattr(deskew, "run_worker", fake_worker(jitter_ps))
    monkeypatch.setattr(deskew.spice, "header_for", lambda corner: "* header")
    argv = ["--corner", "tt", "--out", str(tmp_path / "run"), "--netlist", str(netlist)]
    if status is None:
        with pytest.raises(BenchError, match="pattern jitter"):
            deskew.main(argv)
    else:
        assert deskew.main(argv) == status
    printed = capsys.readouterr().out
    assert f"jitter_ps = {jitter_ps:g}" in printed
    assert "jitter_ps_code0 = 1" in printed
