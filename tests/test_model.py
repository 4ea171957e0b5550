import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from arcplate import model, prbs

PS = 1e-12
UI = model.UI
SWING = 0.7
RAMP_PS = 10.0
ALPHA = 0.2
H_MV = 40.0
CLOCK_TO_Q = 10.0
SETUP_PS = 5.0
HOLD_PS = 10.0
TAU_PS = 10.0
GRID_MV = np.arange(-200.0, 201.0, 1.0)
GAP_BITS = [1, 2, 3, 4, 7]
GAP_CODES = [0, 64, 127]


def line_delay(params, code, rising):
    added = sum(weight for bit, weight in enumerate(params["deskew_weight_ps"]) if code >> bit & 1)
    return params["deskew_d0_rise_ps" if rising else "deskew_d0_fall_ps"] + added


def completed(params, **changes):
    """The changes applied, then the parameters that they leave out: gap
    tables that add nothing to the line's delay, crosstalk with the victim
    high equal to that with it low, falls the mirror of rises."""
    params.update(changes)
    for name in ("n1", "n2"):
        params.setdefault(f"xtalk_{name}_high_v", params[f"xtalk_{name}_v"])
        params.setdefault(f"xtalk_{name}_fall_high_v",
                          params.get(f"xtalk_{name}_fall_v", [-value for value in params[f"xtalk_{name}_high_v"]]))
    params.setdefault("deskew_gap_bits", GAP_BITS)
    params.setdefault("deskew_gap_codes", GAP_CODES)
    for side, rising in (("rise", True), ("fall", False)):
        params.setdefault(f"deskew_gap_{side}_ps", [[line_delay(params, code, rising)] * len(params["deskew_gap_bits"])
                                                    for code in params["deskew_gap_codes"]])
    return params


def ideal(**changes):
    """Linear 10 ps pad edges, no crosstalk, a node that relaxes fully within
    a UI, a flat receiver delay and the clock buffer equal to the deskew line
    at code 20, so the clock sits in the middle of every bit."""
    step = 0.5
    ramp = np.clip(np.arange(2001) * step / RAMP_PS, 0, 1) * SWING
    weights = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0]
    params = {
        "ser_rise_ps": 20.0, "ser_fall_ps": 20.0, "serq_rise_ps": 20.0, "serq_fall_ps": 20.0,
        "drv_rise_ps": 30.0, "drv_fall_ps": 30.0, "step_dt_ps": step, "xtalk_lead_ps": 0.0,
        "pad_rise_v": ramp.tolist(), "pad_fall_v": (-ramp).tolist(),
        "pad_rise_short_v": [0.0] * 400, "pad_fall_short_v": [0.0] * 400,
        "xtalk_n1_v": [0.0] * 400, "xtalk_n2_v": [0.0] * 400,
        "alpha": ALPHA, "h_mv": H_MV, "tau_fb_vh_ps": TAU_PS, "tau_fb_vl_ps": TAU_PS,
        "relax_distance_mv": GRID_MV.tolist(),
        "relax_vh_per_ns": [1e3 / TAU_PS] * GRID_MV.size, "relax_vl_per_ns": [1e3 / TAU_PS] * GRID_MV.size,
        "offset_data_mv": 0.0, "offset_clock_mv": 0.0,
        "td_rise_vod_mv": [1.0, 500.0], "td_rise_ps": [CLOCK_TO_Q, CLOCK_TO_Q],
        "td_fall_vod_mv": [1.0, 500.0], "td_fall_ps": [CLOCK_TO_Q, CLOCK_TO_Q],
        "deskew_bits": 7, "deskew_d0_rise_ps": 200.0, "deskew_d0_fall_ps": 200.0,
        "deskew_weight_ps": weights,
        "sampler_setup_ps": SETUP_PS, "sampler_hold_ps": HOLD_PS,
        "clock_buffer_ck_ps": 200.0 + 4.0 + 16.0, "clock_buffer_ckb_ps": 200.0 + 4.0 + 16.0,
        "clock_data_offset_ps": 0.0, "neighbour_lag_ps": 0.0, "clock_neighbour_launch_ps": 0.0,
    }
    return completed(params, **changes)


def crossing_delay(offset_mv=0.0):
    """Time from the pad edge's start to the node crossing its threshold: on a
    ramp of slope s the node rises as alpha s tau (1 - exp(-t / tau))."""
    reach = ALPHA * SWING / (RAMP_PS * PS) * TAU_PS * PS
    return -TAU_PS * PS * math.log(1 - (H_MV + offset_mv) * 1e-3 / reach)


@pytest.mark.parametrize("setup, hold", [(SETUP_PS, HOLD_PS), (HOLD_PS + 2.0, SETUP_PS)])
def test_ideal_channel_leaves_setup_and_hold(setup, hold):
    found = model.simulate(ideal(sampler_setup_ps=setup, sampler_hold_ps=hold), 20)
    assert found["errors"] == 0
    assert found["setup_ps"] == pytest.approx(UI / 2 / PS - setup, abs=0.01)
    assert found["hold_ps"] == pytest.approx(UI / 2 / PS - hold, abs=0.01)
    assert found["margin_ui"] == pytest.approx((UI / 2 / PS - max(setup, hold)) / 125, abs=1e-4)
    assert found["centre_error_ps"] == pytest.approx((hold - setup) / 2, abs=0.01)


def test_code_moves_data_against_clock():
    # code 21 adds one LSB (1 ps) to the data path: setup slack falls, hold rises
    found = model.simulate(ideal(), 21)
    assert found["setup_ps"] == pytest.approx(UI / 2 / PS - SETUP_PS - 1.0, abs=0.01)
    assert found["hold_ps"] == pytest.approx(UI / 2 / PS - HOLD_PS + 1.0, abs=0.01)


def test_one_transition_arrives_at_the_sum_of_delays():
    link = model.Link(ideal())
    bits = np.array([0] * 20 + [1] * 20)
    times, rising, _ = model.receive(link, bits, (None, None), "data")
    assert rising.tolist() == [True]
    expected = 20 * UI + 20.0 * PS + crossing_delay() + CLOCK_TO_Q * PS
    assert times[0] == pytest.approx(expected, abs=0.1 * PS)
    rise, fall = link.deskew_delay(5)
    assert rise == pytest.approx((200.0 + 1.0 + 4.0) * PS, abs=0.01 * PS)
    assert fall == pytest.approx((200.0 + 1.0 + 4.0) * PS, abs=0.01 * PS)


def test_serializer_delay_of_each_edge():
    link = model.Link(ideal(ser_rise_ps=20.0, ser_fall_ps=26.0))
    bits = np.array([0] * 20 + [1] * 10 + [0] * 10)
    times, rising, _ = model.receive(link, bits, (None, None), "data")
    assert rising.tolist() == [True, False]
    # the 3.9 ps step cuts the corners of a 10 ps ramp, a few tenths of a ps
    assert times[1] - times[0] == pytest.approx(10 * UI + 6.0 * PS, abs=0.3 * PS)


@pytest.mark.parametrize("neighbour, direction", [([0] * 20 + [1] * 20, -1), ([1] * 20 + [0] * 20, 1)])
def test_neighbour_crosstalk_moves_the_crossing(neighbour, direction):
    bits = np.array([0] * 20 + [1] * 20)
    clean = model.receive(model.Link(ideal()), bits, (None, None), "data")[0][0]

    # the neighbour's near pad crosses as the victim's pad starts to rise and
    # couples 100 mV into it: a rising neighbour brings the rising victim
    # across earlier, a falling one later
    link = model.Link(ideal(xtalk_n1_v=[0.1] * 400, drv_rise_ps=0.0, drv_fall_ps=0.0))
    shifted = model.receive(link, bits, (np.array(neighbour), None), "data")[0][0]
    assert direction * (shifted - clean) > 0.5 * PS

    # the same neighbour a UI later misses the victim's edge
    link = model.Link(ideal(xtalk_n1_v=[0.1] * 400, drv_rise_ps=0.0, drv_fall_ps=0.0, neighbour_lag_ps=125.0))
    late = model.receive(link, bits, (np.array(neighbour), None), "data")[0][0]
    assert late == pytest.approx(clean, abs=0.01 * PS)


def test_offset_moves_edges_apart_by_twice_offset_over_slope():
    bits = np.array([0] * 20 + [1] * 4 + [0] * 20)
    delta = 3.0
    # a node that does not relax keeps its slope alpha times the pad's
    still = {"relax_vh_per_ns": [1e-6] * GRID_MV.size, "relax_vl_per_ns": [1e-6] * GRID_MV.size}
    plain = model.receive(model.Link(ideal(**still)), bits, (None, None), "data")[0]
    offset = model.receive(model.Link(ideal(offset_data_mv=delta, **still)), bits, (None, None), "data")[0]
    slope = ALPHA * SWING / (RAMP_PS * PS)
    assert (offset[1] - offset[0]) - (plain[1] - plain[0]) == pytest.approx(-2 * delta * 1e-3 / slope,
                                                                               abs=0.05 * PS)
    # rising edges come later by delta / s and falling ones earlier
    assert offset[0] - plain[0] == pytest.approx(delta * 1e-3 / slope, abs=0.05 * PS)


def test_slow_relaxation_beyond_the_level_delays_the_next_edge():
    # a one-UI pulse: the rising edge leaves the node 100 mV above +h, and it
    # must come back before the falling edge starts from +h
    bits = np.array([0] * 20 + [1] + [0] * 20)
    quick = model.receive(model.Link(ideal()), bits, (None, None), "data")[0]
    slower = np.where(GRID_MV < 0, 1e3 / 200.0, 1e3 / TAU_PS)
    slow = model.receive(model.Link(ideal(relax_vh_per_ns=slower.tolist())), bits, (None, None), "data")[0]
    assert slow[0] == pytest.approx(quick[0], abs=0.01 * PS)
    assert slow[1] - quick[1] > 0.5 * PS


@pytest.mark.parametrize("bits, moved", [([0] * 20 + [1] + [0] * 20, True), ([0] * 20 + [1] * 2 + [0] * 20, False)])
def test_short_run_correction_moves_only_edges_a_ui_after_the_last(bits, moved):
    # the correction brings the falling pad 100 mV lower from its start
    bits = np.array(bits)
    plain = model.receive(model.Link(ideal()), bits, (None, None), "data")[0]
    corrected = model.receive(model.Link(ideal(pad_fall_short_v=[-0.1] * 400)), bits, (None, None), "data")[0]
    assert corrected[0] == pytest.approx(plain[0], abs=0.01 * PS)
    if moved:
        assert plain[1] - corrected[1] > 0.5 * PS
    else:
        assert corrected[1] == pytest.approx(plain[1], abs=0.01 * PS)


def test_training_takes_a_window_inside_the_range():
    # a 2 ps LSB spans two UI; the clock buffer matches code 64, and code 1 is
    # centred too but a UI away, in a window that touches code 0
    params = ideal(sampler_setup_ps=HOLD_PS, deskew_weight_ps=[2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0],
                   clock_buffer_ck_ps=200.0 + 128.0, clock_buffer_ckb_ps=200.0 + 128.0)
    assert model.centre_code(params) == 64
    # with the line a UI shorter every window touches an end
    with pytest.raises(model.ModelError):
        model.centre_code(ideal(sampler_setup_ps=HOLD_PS))


def test_clock_offset_and_calibration():
    params = ideal(sampler_setup_ps=HOLD_PS)
    calibrated = model.calibrate_offset(params, 20, -3.0)
    assert calibrated["clock_data_offset_ps"] == pytest.approx(-3.0, abs=0.02)
    assert model.simulate(calibrated, 20)["centre_error_ps"] == pytest.approx(-3.0, abs=0.02)
    assert params["clock_data_offset_ps"] == 0.0


@pytest.mark.parametrize("target", [-4.0, 2.5])
def test_edge_centre_calibration(target):
    # ideal eye centred on the clock, setup 5 ps against hold 10 ps: the setup
    # slack is 5 ps larger, so the clock counts as 2.5 ps late
    params = ideal()
    assert model.edge_centre_ps(params, 20) == pytest.approx(2.5, abs=0.02)
    moved = ideal(clock_data_offset_ps=3.0)
    assert model.edge_centre_ps(moved, 20) == pytest.approx(5.5, abs=0.02)
    later_code = model.edge_centre_ps(params, 21)
    assert later_code == pytest.approx(2.5 - 1.0, abs=0.02)
    calibrated = model.calibrate_edge_offset(params, 20, target)
    assert calibrated["clock_data_offset_ps"] == pytest.approx(target - 2.5, abs=0.02)
    assert model.edge_centre_ps(calibrated, 20) == pytest.approx(target, abs=0.02)
    assert params["clock_data_offset_ps"] == 0.0


def test_margin_at_ber_takes_q_sigma_of_jitter_and_noise():
    params = ideal()
    plain = model.simulate(params, 20)["margin_ui"]
    assert model.margin_at_ber(params, 20, 1e-15, 0.0, 0.0) == pytest.approx(plain, abs=1e-9)
    q = model.q_of(1e-15)
    assert q == pytest.approx(7.94, abs=0.01)
    rj = 0.5 * PS
    assert model.margin_at_ber(params, 20, 1e-15, 0.0, rj) == pytest.approx(plain - q * rj / UI, abs=1e-6)

    # equal node slopes on data and clock: sigma is root 2 times the noise over
    # the slope, which has fallen by exp(-t / tau) at the crossing
    noise = 1e-3
    slope = ALPHA * SWING / (RAMP_PS * PS) * math.exp(-crossing_delay() / (TAU_PS * PS))
    expected = plain - q * math.sqrt(2) * noise / slope / UI
    assert model.margin_at_ber(params, 20, 1e-15, noise, 0.0) == pytest.approx(expected, abs=1e-4)
    with pytest.raises(model.ModelError):
        model.margin_at_ber(params, 20, 1e-15, -1e-3, 0.0)
    with pytest.raises(model.ModelError):
        model.margin_at_ber(params, 20, 2.0, 1e-3, 0.0)


def sloped(extra_rise=lambda code, gap: 0.0, extra_fall=lambda code, gap: 0.0, **changes):
    """ideal() with gap tables that add extra_rise(code, gap) and
    extra_fall(code, gap) ps to the line's delay."""
    params = ideal(**changes)
    for side, rising, extra in (("rise", True, extra_rise), ("fall", False, extra_fall)):
        params[f"deskew_gap_{side}_ps"] = [[line_delay(params, code, rising) + extra(code, gap) for gap in GAP_BITS]
                                           for code in GAP_CODES]
    return params


def test_arrivals_follow_the_gap_table():
    # 2 ps a bit of gap on rises and 3 ps on falls, against an edge after a
    # long run; gaps 5 and 6 lie on the line between the measured 4 and 7, and
    # the 7 ps that every fall's row adds is the weights' to give
    link = model.Link(sloped(lambda code, gap: 2.0 * gap, lambda code, gap: 7.0 + 3.0 * gap))
    gaps = [None, 1, 2, 5, 3, 9, 6, 4]
    times = np.cumsum([10.0] + [gap for gap in gaps[1:]]) * UI
    rising = np.arange(len(gaps)) % 2 == 0
    found, directions = model.arrivals(link, 5, (times, rising, np.ones(times.size)))
    rise, fall = link.deskew_delay(5)
    bins = [7 if gap is None else min(gap, 7) for gap in gaps]
    expected = [when + (rise + 2.0 * PS * (gap - 7) if up else fall + 3.0 * PS * (gap - 7))
                for when, up, gap in zip(times, rising, bins)]
    assert found == pytest.approx(expected, rel=0, abs=1e-4 * PS)
    assert directions.tolist() == rising.tolist()

    # a later skew moves every arrival, and the edges come back in time order
    moved, _ = model.arrivals(link, 5, (times[::-1], rising[::-1], np.ones(times.size)), skew=3 * PS)
    assert moved == pytest.approx(np.array(expected) + 3 * PS, rel=0, abs=1e-4 * PS)


def test_rising_and_falling_edges_take_their_own_table():
    # rises after one bit come 4 ps late and falls after one bit 1 ps early
    link = model.Link(sloped(lambda code, gap: 4.0 * (gap == 1), lambda code, gap: -1.0 * (gap == 1)))
    times = np.array([10, 11, 12, 20]) * UI
    for first in (True, False):
        rising = np.array([first, not first, first, not first])
        found, directions = model.arrivals(link, 20, (times, rising, np.ones(4)))
        rise, fall = link.deskew_delay(20)
        late = [0.0] + [4.0 * PS if up else -1.0 * PS for up in rising[1:3]] + [0.0]
        plain = [rise if up else fall for up in rising]
        assert found == pytest.approx(times + np.array(plain) + np.array(late), rel=0, abs=1e-4 * PS)
        assert directions.tolist() == rising.tolist()


def test_gap_table_is_linear_in_code_between_measured_codes():
    # a rise after one bit comes 0, 6 and 2 ps late at codes 0, 64 and 127;
    # the falls' rows move as a whole, which leaves their delay to the weights
    def extra(code, gap):
        return {0: 0.0, 64: 6.0, 127: 2.0}[code] * (gap == 1)

    link = model.Link(sloped(extra, lambda code, gap: {0: 1.0, 64: 3.0, 127: -1.0}[code]))
    middle = [np.array(value) for value in link.gap_delays(32)]
    for low, high, found in zip(link.gap_delays(0), link.gap_delays(64), middle):
        assert found == pytest.approx((low + high) / 2, rel=0, abs=1e-6 * PS)
    assert middle[0] - (200 + 32) * PS == pytest.approx([3.0 * PS] + [0.0] * 4, rel=0, abs=1e-6 * PS)
    assert middle[1] - (200 + 32) * PS == pytest.approx([0.0] * 5, rel=0, abs=1e-6 * PS)
    assert link.gap_delays(127)[0] - 327 * PS == pytest.approx([2.0 * PS] + [0.0] * 4, rel=0, abs=1e-6 * PS)
    assert link.gap_delays(96)[0][0] - 296 * PS == pytest.approx((6.0 - 4.0 * 32 / 63) * PS, rel=0, abs=1e-6 * PS)


def test_a_stuck_line_stays_stuck_with_its_gap_table():
    # weights zeroed, as a broken line is modelled, with a table measured on a working line
    params = sloped(lambda code, gap: 2.0 * (gap == 1))
    params["deskew_weight_ps"] = [0.0] * 7
    link = model.Link(params)
    for code in (0, 32, 100, 127):
        assert link.gap_delays(code)[0] == pytest.approx([202 * PS] + [200 * PS] * 4, rel=0, abs=1e-6 * PS)


def test_slacks_take_the_arrivals_as_they_are():
    # rises after a one-bit gap come 3 ps late: the worst setup loses 3 ps and
    # no slack loses anything for the pattern jitter
    found = model.simulate(sloped(lambda code, gap: 3.0 * (gap == 1)), 20)
    assert found["setup_ps"] == pytest.approx(UI / 2 / PS - SETUP_PS - 3.0, abs=0.01)
    assert found["hold_ps"] == pytest.approx(UI / 2 / PS - HOLD_PS, abs=0.01)
    early = model.simulate(sloped(extra_fall=lambda code, gap: -2.0 * (gap == 1)), 20)
    assert early["setup_ps"] == pytest.approx(UI / 2 / PS - SETUP_PS, abs=0.01)
    assert early["hold_ps"] == pytest.approx(UI / 2 / PS - HOLD_PS - 2.0, abs=0.01)


def test_pattern_jitter_allowance_is_gone():
    with pytest.raises(model.ModelError):
        model.Link(ideal()).jitter


def test_closed_eye_counts_errors():
    found = model.simulate(ideal(clock_data_offset_ps=60.0), 20)
    assert found["errors"] > 0
    assert found["margin_ui"] < 0


@pytest.mark.parametrize("change", [
    {"alpha": None}, {"alpha": "0.2"}, {"alpha": float("nan")}, {"h_mv": -1.0},
    {"td_rise_ps": [10.0]}, {"td_fall_ps": [10.0, 11.0, 12.0]}, {"td_rise_vod_mv": [5.0, 1.0]},
    {"pad_rise_v": [0.0, 0.7]}, {"deskew_bits": 6}, {"deskew_weight_ps": [1.0, "x"]},
    {"xtalk_n2_v": [0.0, float("inf")] * 10}, {"relax_vh_per_ns": [100.0] * 3},
    {"relax_distance_mv": [0.0, 1.0, 3.0] + list(range(4, 402))}, {"relax_vl_per_ns": [-1.0] * 401},
    {"clock_neighbour_launch_ps": None}, {"clock_neighbour_launch_ps": "25"},
    {"clock_neighbour_launch_ps": float("inf")}, {"xtalk_n1_high_v": None}, {"xtalk_n2_fall_high_v": [0.0] * 3},
    {"deskew_gap_rise_ps": None}, {"deskew_gap_fall_ps": [[200.0] * 5] * 2},
    {"deskew_gap_rise_ps": [[200.0, "x", 200.0, 200.0, 200.0]] * 3}, {"deskew_gap_codes": [0, 64, 100]},
    {"deskew_gap_codes": [0, 64.5, 127]}, {"deskew_gap_bits": [2, 3, 4, 5, 7]}, {"deskew_gap_bits": [1, 3, 2, 4, 7]},
])
def test_missing_or_garbled_parameter_fails(change):
    params = ideal()
    for name, value in change.items():
        if value is None:
            del params[name]
        else:
            params[name] = value
    with pytest.raises(model.ModelError):
        model.simulate(params, 20)


def test_code_outside_the_line_fails():
    with pytest.raises(model.ModelError):
        model.simulate(ideal(), 128)


def test_training_survives_a_bit_of_negative_weight():
    # the top bit wired the wrong way round repeats the lower half of the line
    # 0.05 ps early; the centre is still taken, not lost to the LSB tolerance
    params = ideal(sampler_setup_ps=HOLD_PS, deskew_weight_ps=[2.0, 4.0, 8.0, 16.0, 32.0, 64.0, -0.05],
                   clock_buffer_ck_ps=200.0 + 64.0, clock_buffer_ckb_ps=200.0 + 64.0)
    assert model.centre_code(params) in (32, 96)


# asymmetric lane

DT_PS = model.DT / PS
EDGE_SWING = 0.8
EDGE_SAMPLES = 4
SHARES = (0.1, 0.25)
CODE = 23


def asymmetric(**changes):
    """Every pair of values that the model could confuse differs: ck and ckb,
    rise and fall of each delay, VH and VL, the two neighbours, the data and
    clock receivers' offsets. Pad edges are linear ramps of four model
    samples, crosstalk is shaped like the pad edge and launched with it, and
    the relaxation tables agree with tau_fb on each side."""
    step = DT_PS / 16
    # the pad waits half a sample and every serializer delay is a whole number
    # of samples and a half, so each ramp starts and ends on a sample and the
    # model's steps of the node are exact. whole-sample delays are avoided
    # because rounding can then place an edge a sample off
    ramp = np.clip((np.arange(400) - 8) / (16 * EDGE_SAMPLES), 0, 1) * EDGE_SWING
    tau_vh, tau_vl = 12.0, 8.0
    params = {
        "ser_rise_ps": 5.5 * DT_PS, "ser_fall_ps": 7.5 * DT_PS, "serq_rise_ps": 6.5 * DT_PS,
        "serq_fall_ps": 4.5 * DT_PS, "drv_rise_ps": 0.0, "drv_fall_ps": 0.0, "step_dt_ps": step,
        "xtalk_lead_ps": 0.0, "pad_rise_v": ramp.tolist(), "pad_fall_v": (-ramp).tolist(),
        "pad_rise_short_v": [0.0] * 400, "pad_fall_short_v": [0.0] * 400,
        "xtalk_n1_v": (SHARES[0] * ramp).tolist(), "xtalk_n2_v": (SHARES[1] * ramp).tolist(),
        "alpha": 0.3, "h_mv": 40.0, "tau_fb_vh_ps": tau_vh, "tau_fb_vl_ps": tau_vl,
        "relax_distance_mv": GRID_MV.tolist(),
        "relax_vh_per_ns": [1e3 / tau_vh] * GRID_MV.size, "relax_vl_per_ns": [1e3 / tau_vl] * GRID_MV.size,
        "offset_data_mv": -6.0, "offset_clock_mv": 15.0,
        "td_rise_vod_mv": [0.0, 400.0], "td_rise_ps": [36.0, 12.0],
        "td_fall_vod_mv": [0.0, 400.0], "td_fall_ps": [30.0, 14.0],
        "deskew_bits": 7, "deskew_d0_rise_ps": 200.0, "deskew_d0_fall_ps": 207.0,
        "deskew_weight_ps": [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0],
        "sampler_setup_ps": 4.0, "sampler_hold_ps": 9.0,
        "clock_buffer_ck_ps": 220.0, "clock_buffer_ckb_ps": 228.0,
        "clock_data_offset_ps": 1.5, "neighbour_lag_ps": 0.0, "clock_neighbour_launch_ps": 0.0,
    }
    return completed(params, **changes)


def travelled(amplitude, tau, time):
    return amplitude * (1 - math.exp(-time / tau))


def sampled_crossing(amplitude, tau, distance):
    """Time after the ramp's start at which the node has travelled distance
    from its level: exact on the samples, linear between them, as the model
    interpolates."""
    for sample in range(EDGE_SAMPLES):
        before = travelled(amplitude, tau, sample * model.DT)
        after = travelled(amplitude, tau, (sample + 1) * model.DT)
        if after >= distance:
            return (sample + (distance - before) / (after - before)) * model.DT
    raise AssertionError("the node does not cross its threshold within the ramp")


def receiver_delay(params, rising, threshold_mv, gain=1.0):
    """Ramp start to receiver output. The node leaves its old level (VL for a
    rising edge) as alpha s tau (1 - exp(-t / tau)) with that level's tau,
    and the overdrive is how far it has gone past the threshold at the
    ramp's end, where the free-running node peaks."""
    tau = params["tau_fb_vl_ps" if rising else "tau_fb_vh_ps"] * PS
    amplitude = params["alpha"] * EDGE_SWING * gain / (EDGE_SAMPLES * model.DT) * tau
    distance = (params["h_mv"] + (threshold_mv if rising else -threshold_mv)) * 1e-3
    overdrive = travelled(amplitude, tau, EDGE_SAMPLES * model.DT) - distance
    side = "rise" if rising else "fall"
    table = np.interp(overdrive * 1e3, params[f"td_{side}_vod_mv"], params[f"td_{side}_ps"]) * PS
    return sampled_crossing(amplitude, tau, distance) + table


def data_edge(params, rising, gain=1.0):
    """Launch of a data bit to its receiver output edge."""
    serializer = params["ser_rise_ps" if rising else "ser_fall_ps"] * PS
    return serializer + model.DT / 2 + receiver_delay(params, rising, params["offset_data_mv"], gain)


def clock_edge(params, rising):
    """Launch of a data bit to the ck (rising) or ckb edge that the clock
    lane, half a UI later, makes of it."""
    serializer = params["serq_rise_ps" if rising else "serq_fall_ps"] * PS
    buffer = params["clock_buffer_ck_ps" if rising else "clock_buffer_ckb_ps"] * PS
    return (UI / 2 + serializer + model.DT / 2 + receiver_delay(params, rising, params["offset_clock_mv"])
            + buffer + params["clock_data_offset_ps"] * PS)


@pytest.mark.parametrize("n1, n2", [(False, False), (True, False), (False, True), (True, True)])
def test_asymmetric_data_edges(n1, n2):
    # neighbours switching with the victim add their shares to its swing
    params = asymmetric()
    bits = np.array([0] * 20 + [1] * 20 + [0] * 20)
    neighbours = (bits if n1 else None, bits if n2 else None)
    gain = 1 + SHARES[0] * n1 + SHARES[1] * n2
    times, rising, _ = model.receive(model.Link(params), bits, neighbours, "data")
    assert rising.tolist() == [True, False]
    expected = [20 * UI + data_edge(params, True, gain), 40 * UI + data_edge(params, False, gain)]
    assert times == pytest.approx(expected, rel=0, abs=0.01 * PS)


def test_asymmetric_clock_edges():
    # bit n of the clock lane is n % 2: ck from the rises at odd n, ckb from the falls
    params = asymmetric()
    times, _ = model.clock_edges(model.Link(params), (None, None), 40)
    expected = sorted(n * UI + clock_edge(params, n % 2 == 1) for n in range(1, 40))
    assert times == pytest.approx(expected, rel=0, abs=0.01 * PS)


@pytest.mark.parametrize("changes", [
    {}, {"clock_buffer_ck_ps": 228.0, "clock_buffer_ckb_ps": 220.0, "deskew_d0_rise_ps": 207.0,
         "deskew_d0_fall_ps": 200.0}], ids=["asymmetric", "mirrored"])
def test_asymmetric_setup_and_hold(changes):
    # both neighbours copy the victim, and PRBS7 holds every pairing of ck or
    # ckb with a rising or falling transition a bit before or after it, so the
    # worst slacks are the worst of the four pairings
    params = asymmetric(**changes)
    bits = prbs.prbs7(2 * 127)
    found = model.simulate(params, CODE, bits, (bits, bits), None)

    added = sum(weight for bit, weight in enumerate(params["deskew_weight_ps"]) if CODE >> bit & 1)
    arrivals = [data_edge(params, rising, 1 + sum(SHARES))
                + (params["deskew_d0_rise_ps" if rising else "deskew_d0_fall_ps"] + added) * PS
                for rising in (True, False)]
    spans = [(clock_edge(params, rising) - arrival) % UI for rising in (True, False) for arrival in arrivals]
    setup = (min(spans) - params["sampler_setup_ps"] * PS) / PS
    hold = (UI - max(spans) - params["sampler_hold_ps"] * PS) / PS
    assert found["errors"] == 0
    assert found["setup_ps"] == pytest.approx(setup, abs=0.01)
    assert found["hold_ps"] == pytest.approx(hold, abs=0.01)
    assert found["margin_ui"] == pytest.approx(min(setup, hold) * PS / UI, abs=1e-4)
    assert found["centre_error_ps"] == pytest.approx((setup - hold) / 2, abs=0.01)


# error-rate estimate on unequal slopes

NOISE_MV = 4.0
RJ_PS = 0.3


def unequal_slopes(**changes):
    """asymmetric() with offsets that part every node slope at its crossing:
    data rise 12.86 and fall 10.36 mV/ps, ck 7.24 and ckb 14.11 mV/ps."""
    return asymmetric(**dict(dict(offset_data_mv=-20.0, offset_clock_mv=25.0), **changes))


def node_slope(params, rising, threshold_mv):
    """The node's slope (V/s) where it crosses the threshold on the pad's
    ramp: alpha times the ramp's slope, less its relaxation towards the level
    it leaves."""
    tau = params["tau_fb_vl_ps" if rising else "tau_fb_vh_ps"] * PS
    distance = (params["h_mv"] + (threshold_mv if rising else -threshold_mv)) * 1e-3
    return params["alpha"] * EDGE_SWING / (EDGE_SAMPLES * model.DT) - distance / tau


def pair_sigma(params, data_rising, clock_rising, noise, rj):
    data = noise / node_slope(params, data_rising, params["offset_data_mv"])
    clock = noise / node_slope(params, clock_rising, params["offset_clock_mv"])
    return math.sqrt(data ** 2 + clock ** 2 + rj ** 2)


def pairings(params, noise, rj):
    """Side, slack and sigma (s) of the setup and the hold of every pairing
    of ck or ckb with a rising or a falling data edge."""
    found = []
    for clock_rising in (True, False):
        for data_rising in (True, False):
            arrival = data_edge(params, data_rising) + line_delay(params, CODE, data_rising) * PS
            span = (clock_edge(params, clock_rising) - arrival) % UI
            sigma = pair_sigma(params, data_rising, clock_rising, noise, rj)
            found.append(("setup", span - params["sampler_setup_ps"] * PS, sigma))
            found.append(("hold", UI - span - params["sampler_hold_ps"] * PS, sigma))
    return found


def test_slack_sigmas_take_each_edge_through_its_own_slope():
    params = unequal_slopes()
    noise, rj = NOISE_MV * 1e-3, RJ_PS * PS
    decisions, setup_sigma, hold_sigma = model.slack_sigmas(params, CODE, noise, rj, prbs.prbs7(2 * 127))
    rise, fall = (node_slope(params, rising, params["offset_data_mv"]) for rising in (True, False))
    ck, ckb = (node_slope(params, rising, params["offset_clock_mv"]) for rising in (True, False))

    # a one is taken after a rising edge and left by a falling one
    high = decisions["values"] == 1
    before, after = decisions["data_slope"]
    assert before == pytest.approx(np.where(high, rise, fall), rel=1e-6)
    assert after == pytest.approx(np.where(high, fall, rise), rel=1e-6)

    # ck and ckb take turns
    clock = decisions["clock_slope"]
    on_ck = np.isclose(clock, ck, rtol=1e-6)
    assert (on_ck | np.isclose(clock, ckb, rtol=1e-6)).all()
    assert (on_ck[1:] != on_ck[:-1]).all()

    clock_part = (noise / np.where(on_ck, ck, ckb)) ** 2 + rj ** 2
    setup = np.sqrt((noise / np.where(high, rise, fall)) ** 2 + clock_part)
    hold = np.sqrt((noise / np.where(high, fall, rise)) ** 2 + clock_part)
    # sigmas are in seconds, so pytest's default absolute tolerance of 1e-12 is turned off
    assert setup_sigma == pytest.approx(setup, rel=1e-6, abs=0)
    assert hold_sigma == pytest.approx(hold, rel=1e-6, abs=0)
    assert setup_sigma.min() > 0.2 * PS and hold_sigma.max() < 0.8 * PS


# a clock 10.5 ps later moves the worst pairing from setup to hold
@pytest.mark.parametrize("changes, side", [({}, "setup"), ({"clock_data_offset_ps": 12.0}, "hold")],
                         ids=["setup", "hold"])
def test_margin_at_ber_on_unequal_slopes_is_the_worst_pairing(changes, side):
    params = unequal_slopes(**changes)
    noise, rj = NOISE_MV * 1e-3, RJ_PS * PS
    q = model.q_of(1e-15)
    found = pairings(params, noise, rj)
    worst = min(found, key=lambda pairing: pairing[1] - q * pairing[2])
    assert worst[0] == side
    expected = (worst[1] - q * worst[2]) / UI
    bits = prbs.prbs7(2 * 127)
    assert model.margin_at_ber(params, CODE, 1e-15, noise, rj, bits) == pytest.approx(expected, abs=1e-5)

    # the supply jitter comes off every slack in full
    supply = 2.0 * PS
    taken = model.margin_at_ber(params, CODE, 1e-15, noise, rj, bits, supply_jitter_s=supply)
    assert taken == pytest.approx(expected - supply / UI, abs=1e-5)
    with pytest.raises(model.ModelError):
        model.margin_at_ber(params, CODE, 1e-15, noise, rj, bits, supply_jitter_s=-supply)


def test_bathtub_on_unequal_slopes_sums_both_tails():
    params = unequal_slopes()
    noise, rj = NOISE_MV * 1e-3, RJ_PS * PS
    bits = prbs.prbs7(2 * 127)
    decisions, _, _ = model.slack_sigmas(params, CODE, noise, rj, bits)
    high = decisions["values"] == 1
    on_ck = np.isclose(decisions["clock_slope"], node_slope(params, True, params["offset_clock_mv"]), rtol=1e-6)
    setup_sigma = np.array([pair_sigma(params, one, ck, noise, rj) for one, ck in zip(high, on_ck)])
    hold_sigma = np.array([pair_sigma(params, not one, ck, noise, rj) for one, ck in zip(high, on_ck)])

    # the clock moved to about three sigma from the worst setup, then from the worst hold
    phases = [(3 * 0.6 * PS - decisions["setup"].min()) / UI, (decisions["hold"].min() - 3 * 0.6 * PS) / UI]
    supply = 0.5 * PS
    expected = [np.mean(norm.sf((decisions["setup"] - supply + phase * UI) / setup_sigma)
                        + norm.sf((decisions["hold"] - supply - phase * UI) / hold_sigma)) for phase in phases]
    found = model.bathtub(params, CODE, noise, rj, phases, bits, supply_jitter_s=supply)
    assert found == pytest.approx(expected, rel=1e-6, abs=0)
    assert min(expected) > 1e-5


def test_crosstalk_record_start_keeps_the_crosstalk_in_place():
    # the same crosstalk, its record started at the neighbour's crossing or four samples before it
    bits = np.array([0] * 20 + [1] * 20 + [0] * 20)
    plain = asymmetric()
    early = asymmetric(xtalk_lead_ps=4 * DT_PS, xtalk_n1_v=[0.0] * 64 + plain["xtalk_n1_v"])
    expected = model.receive(model.Link(plain), bits, (bits, None), "data")[0]
    found = model.receive(model.Link(early), bits, (bits, None), "data")[0]
    assert found == pytest.approx(expected, rel=0, abs=0.01 * PS)


# characterised tt lane

TT_PARAMETERS = Path(__file__).resolve().parent.parent / "benches" / "logic" / "parameters_tt.json"
# regression figures from the model itself, not known answers. whenever the
# model's equations or parameters_tt.json change, they must be taken again
# from the two calls below (centre_code on its default patterns, simulate at
# TT_CENTRE) and entered here
TT_CENTRE = 68
TT_AT_CENTRE = {"margin_ui": 0.39815, "setup_ps": 49.769, "hold_ps": 50.722}
TT_TOLERANCE_UI = 0.002


def test_tt_training_and_margin_hold_their_figures():
    params = json.loads(TT_PARAMETERS.read_text())["parameters"]
    assert model.centre_code(params) == TT_CENTRE
    found = model.simulate(params, TT_CENTRE)
    assert found["errors"] == 0
    assert found["margin_ui"] == pytest.approx(TT_AT_CENTRE["margin_ui"], abs=TT_TOLERANCE_UI)
    for name in ("setup_ps", "hold_ps"):
        assert found[name] == pytest.approx(TT_AT_CENTRE[name], abs=TT_TOLERANCE_UI * UI / PS)


def test_crosstalk_jitter_is_zero_without_crosstalk_and_grows_with_it():
    bits = np.array(([0] * 4 + [1] * 4) * 8)
    assert model.crosstalk_jitter(ideal(), "data", bits, [(bits, 1 - bits)]) == pytest.approx(0.0, abs=1e-15)

    # the neighbour's step lands where the victim's pad starts to move (the
    # driver's 30 ps less a 40 ps lead plus the record's 10 ps), so a neighbour
    # switching with the victim moves its edges early and an opposite one late
    def coupled(share):
        return ideal(xtalk_lead_ps=40.0, xtalk_n1_v=[0.0] * 20 + [share * SWING] * 380)

    same, opposite = (bits, None), (1 - bits, None)
    both = model.crosstalk_jitter(coupled(0.05), "data", bits, [same, opposite])
    assert both > 2 * model.crosstalk_jitter(coupled(0.05), "data", bits, [same])
    assert both > 1 * PS
    assert model.crosstalk_jitter(coupled(0.1), "data", bits, [same, opposite]) > 1.5 * both
    with pytest.raises(model.ModelError):
        model.crosstalk_jitter(coupled(0.05), "data", bits, [])
    with pytest.raises(model.ModelError):
        model.crosstalk_jitter(coupled(0.05), "data", bits, [same], neighbour_launch=float("nan"))


def test_each_decision_names_the_sent_bit_it_takes():
    link = model.Link(ideal())
    bits, neighbours, clock_neighbours = model.default_patterns(300)
    data, clock = model._lane_record(link, bits, neighbours, clock_neighbours)
    decisions, errors = model.decide(link, 20, data, clock, bits)
    assert errors == 0
    assert np.array_equal(decisions["values"], bits[decisions["bit"]])
    assert np.array_equal(np.diff(decisions["bit"]), np.ones(decisions["bit"].size - 1))
    # a window keeps exactly its own bits, and a later clock moves the setup slack up
    kept, _ = model.restrict(decisions, (100, 140))
    assert list(kept["bit"]) == list(range(100, 140))
    later = model.simulate(ideal(clock_data_offset_ps=3.0), 20, bits, neighbours, clock_neighbours, window=(100, 140))
    plain = model.simulate(ideal(), 20, bits, neighbours, clock_neighbours, window=(100, 140))
    assert later["setup_ps"] - plain["setup_ps"] == pytest.approx(3.0, abs=0.01)
    with pytest.raises(model.ModelError):
        model.restrict(decisions, (5000, 5010))


def test_the_clock_parity_swaps_the_samplers():
    def early_phase(parity):
        # ck 4 ps ahead of ckb: the edges that come 4 ps early after the one before are ck's
        link = model.Link(ideal(clock_buffer_ck_ps=216.0, clock_parity=parity))
        times = model.clock_edges(link, (None, None), 40)[0][2:-2]
        early = times[1:][np.diff(times) < UI - 2 * PS]
        phases = np.unique(np.round((early % (2 * UI)) / UI, 3))
        assert phases.size == 1 and early.size > 5
        return phases[0]

    # ck takes the other data slots, a UI apart modulo two
    assert abs(early_phase(1) - early_phase(0)) == pytest.approx(1.0, abs=0.002)
    with pytest.raises(model.ModelError):
        model.Link(ideal(clock_parity=2))


def test_neighbour_search_finds_the_worst_pairing_in_either_order():
    params = ideal(xtalk_lead_ps=40.0, xtalk_n1_v=[0.0] * 20 + [0.08 * SWING] * 380,
                   xtalk_n2_v=[0.0] * 20 + [0.05 * SWING] * 380)
    bits, _, _ = model.default_patterns(200)
    zeros = np.zeros(200, dtype=np.int8)
    data = [(zeros, zeros), (bits, bits), (1 - bits, 1 - bits), (1 - bits, bits)]
    clock = [(zeros, zeros), (bits, 1 - bits)]
    window = (40, 160)
    full = [[model.simulate(params, 20, bits, pair, other, window=window)["margin_ui"] for other in clock]
            for pair in data]
    worst = np.unravel_index(np.argmin(full), (len(data), len(clock)))
    found = model.worst_neighbours(params, 20, bits, data, clock, window)
    assert found[:2] == tuple(int(index) for index in worst)
    assert found[2]["margin_ui"] == pytest.approx(np.min(full), abs=1e-6)
    # crosstalk must move the answer, and the answer follows its pairing through a reversed list
    assert len({round(value, 6) for row in full for value in row}) > 2
    reversed_found = model.worst_neighbours(params, 20, bits, data[::-1], clock[::-1], window)
    assert reversed_found[:2] == (len(data) - 1 - found[0], len(clock) - 1 - found[1])
    with pytest.raises(model.ModelError):
        model.worst_neighbours(params, 20, bits, [], clock, window)


def test_random_records_are_fixed_and_the_margin_takes_their_worst():
    first, again = model.random_patterns(0, 300), model.random_patterns(0, 300)
    other = model.random_patterns(1, 300)
    assert np.array_equal(first[0], again[0]) and not np.array_equal(first[0], other[0])
    assert all(np.array_equal(a, b) for a, b in zip(first[1] + first[2], again[1] + again[2]))
    params = ideal(xtalk_lead_ps=40.0, xtalk_n1_v=[0.0] * 20 + [0.08 * SWING] * 380)
    each = [model.margin_at_ber(params, 20, 1e-15, 0.4e-3, 0.3e-12, *model.random_patterns(record))
            for record in range(3)]
    assert model.random_margin_at_ber(params, 20, 1e-15, 0.4e-3, 0.3e-12, records=3) == pytest.approx(min(each))
    with pytest.raises(model.ModelError):
        model.random_patterns(-1)


def test_random_eye_takes_every_record_and_follows_the_clock():
    params = ideal(xtalk_lead_ps=40.0, xtalk_n1_v=[0.0] * 20 + [0.08 * SWING] * 380)
    each = [model.simulate(params, 20, *model.random_patterns(record)) for record in range(3)]
    found = model.random_eye(params, 20, records=3)
    assert found["setup_ps"] == pytest.approx(min(one["setup_ps"] for one in each))
    assert found["hold_ps"] == pytest.approx(min(one["hold_ps"] for one in each))
    assert found["decisions"] == sum(one["decisions"] for one in each)
    # a clock 4 ps later moves the centre error 4 ps towards setup
    later = model.random_eye(dict(params, clock_data_offset_ps=params["clock_data_offset_ps"] + 4.0), 20, records=3)
    assert later["centre_error_ps"] - found["centre_error_ps"] == pytest.approx(4.0, abs=0.05)
    with pytest.raises(model.ModelError):
        model.random_eye(params, 20, records=0)


# the clock trace's neighbours and the victim's level

def clock_coupled(**changes):
    """asymmetric() with crosstalk on the clock lane that differs with the
    clock high and low."""
    ramp = np.asarray(asymmetric()["pad_rise_v"])
    params = dict(xtalk_n1_v=(0.2 * ramp).tolist(), xtalk_n2_v=(0.1 * ramp).tolist(),
                  xtalk_n1_high_v=(0.05 * ramp).tolist(), xtalk_n2_high_v=(0.3 * ramp).tolist())
    params.update(changes)
    return asymmetric(**params)


def test_clock_neighbours_a_ui_late_are_their_bits_a_bit_later():
    bits, _, (first, second) = model.default_patterns(120)
    later = [np.concatenate([[pattern[0]], pattern[:-1]]) for pattern in (first, second)]
    moved = model.clock_edges(model.Link(clock_coupled(clock_neighbour_launch_ps=UI / PS)), (first, second), 120)[0]
    shifted = model.clock_edges(model.Link(clock_coupled()), tuple(later), 120)[0]
    plain = model.clock_edges(model.Link(clock_coupled()), (first, second), 120)[0]
    assert moved == pytest.approx(shifted, rel=0, abs=1e-3 * PS)
    assert np.abs(moved - plain).max() > 0.5 * PS


@pytest.mark.parametrize("launch_ps", [10.0, -10.0])
def test_clock_neighbours_launch_between_samples(launch_ps):
    # the neighbours on the clock's own edges and 10 ps either side of them,
    # not a whole number of samples: launching them later is the same as
    # starting their crosstalk record that much later
    ramp = np.asarray(asymmetric()["pad_rise_v"])
    even = dict(xtalk_n1_v=(0.2 * ramp).tolist(), xtalk_n2_v=(0.1 * ramp).tolist(),
                xtalk_n1_high_v=(0.2 * ramp).tolist(), xtalk_n2_high_v=(0.1 * ramp).tolist())
    lead = asymmetric()["xtalk_lead_ps"] + 8 * DT_PS
    pattern = np.arange(60) % 2
    neighbours = (pattern, 1 - pattern)
    centre = UI / 2 / PS
    times = {}
    for launch in (-launch_ps, launch_ps):
        link = model.Link(asymmetric(clock_neighbour_launch_ps=centre + launch, xtalk_lead_ps=lead, **even))
        times[launch] = model.clock_edges(link, neighbours, 60)[0]
        record = model.Link(asymmetric(clock_neighbour_launch_ps=centre, xtalk_lead_ps=lead - launch, **even))
        assert times[launch] == pytest.approx(model.clock_edges(record, neighbours, 60)[0], rel=0, abs=1e-3 * PS)
    assert abs(launch_ps) / DT_PS % 1 > 0.1
    assert np.abs(times[launch_ps] - times[-launch_ps]).max() > 0.3 * PS


def test_data_neighbours_take_the_clock_neighbour_launch_only_on_the_clock():
    bits, data_neighbours, clock_neighbours = model.default_patterns(200)
    plain, late = model.Link(clock_coupled()), model.Link(clock_coupled(clock_neighbour_launch_ps=25.0))
    assert model.receive(late, bits, data_neighbours, "data")[0] == pytest.approx(
        model.receive(plain, bits, data_neighbours, "data")[0], rel=0, abs=1e-6 * PS)
    assert np.abs(model.clock_edges(late, clock_neighbours, 200)[0]
                  - model.clock_edges(plain, clock_neighbours, 200)[0]).max() > 0.5 * PS
    # a search and a simulation see the same clock
    window = (40, 160)
    found = model.worst_neighbours(late, CODE, bits, [data_neighbours], [clock_neighbours], window)
    assert found[2]["margin_ui"] == pytest.approx(
        model.simulate(late, CODE, bits, data_neighbours, clock_neighbours, window=window)["margin_ui"], abs=1e-9)


@pytest.mark.parametrize("victim_high", [False, True])
def test_crosstalk_matches_the_victims_level(victim_high):
    # the victim rises at bit 20 and falls at bit 40; a neighbour rising with
    # it couples in while the victim is high, one rising with its fall while
    # it is low. only the response of that level moves the victim's edge
    bits = np.array([0] * 20 + [1] * 20 + [0] * 20)
    step = [0.0] * 20 + [0.1] * 380
    quiet = [0.0] * 400
    coupled = ideal(xtalk_lead_ps=40.0, xtalk_n1_v=quiet if victim_high else step,
                    xtalk_n1_high_v=step if victim_high else quiet)
    clean = model.receive(model.Link(coupled), bits, (None, None), "data")[0]
    for bit in (20, 40):
        neighbour = np.array([0] * bit + [1] * (60 - bit))
        moved = model.receive(model.Link(coupled), bits, (neighbour, None), "data")[0] - clean
        felt = (bit == 20) == victim_high
        edge = 0 if bit == 20 else 1
        if felt:
            # a rise that comes with the victim's rise brings it early, with its fall late
            assert (1 if bit == 40 else -1) * moved[edge] > 0.5 * PS
        else:
            assert moved[edge] == pytest.approx(0.0, abs=0.01 * PS)


@pytest.mark.parametrize("clock_high", [False, True])
def test_clock_crosstalk_takes_the_clock_bit_of_the_neighbours_slot(clock_high):
    # a neighbour's edge at data bit n lands mid clock bit n - 1 (the clock
    # launches half a UI later), and its step reaches the clock's pad 2.5 ps
    # after the clock's next transition starts; bit 20 is low and 21 high
    step = [0.0] * 70 + [0.05] * 330
    quiet = [0.0] * 400
    params = ideal(xtalk_n1_v=quiet if clock_high else step, xtalk_n1_high_v=step if clock_high else quiet)
    clean = model.clock_edges(model.Link(params), (None, None), 60)[0]
    for bit in (21, 22):
        neighbour = np.array([0] * bit + [1] * (60 - bit))
        moved = model.clock_edges(model.Link(params), (neighbour, None), 60)[0] - clean
        if (bit == 22) == clock_high:
            assert np.abs(moved).max() > 0.5 * PS
        else:
            assert np.abs(moved).max() < 0.01 * PS


def trim_tables(**changes):
    codes = np.arange(model.TRIM_CODES)
    return ideal(trim_offset_data_mv=list(-6.0 + 0.75 * (codes - 16)),
                 trim_offset_clock_mv=list(4.0 + 0.8 * (codes - 16)), **changes)


def test_trim_takes_each_receiver_offset_at_its_code():
    found = model.trimmed(trim_tables(), 24, 11)
    assert found["offset_data_mv"] == pytest.approx(0.0)
    assert found["offset_clock_mv"] == pytest.approx(0.0)
    assert (found["trim_data_code"], found["trim_clock_code"]) == (24, 11)
    swapped = model.trimmed(trim_tables(), 11, 24)
    assert swapped["offset_data_mv"] == pytest.approx(-9.75)
    assert swapped["offset_clock_mv"] == pytest.approx(10.4)
    assert model.trimmed(trim_tables(), 16)["offset_clock_mv"] == pytest.approx(4.0)


def test_trimmed_offset_moves_the_edge_as_an_offset_does():
    bits = np.array([0] * 20 + [1] * 20 + [0] * 20, dtype=np.int8)
    still = {"xtalk_n1_v": [0.0] * 400}
    trimmed = model.receive(model.Link(model.trimmed(trim_tables(**still), 8)), bits, (None, None), "data")[0]
    direct = model.receive(model.Link(ideal(offset_data_mv=-12.0, **still)), bits, (None, None), "data")[0]
    assert np.allclose(trimmed, direct)


@pytest.mark.parametrize("code", [-1, 32, 3.0, True, None])
def test_trim_code_out_of_range_fails(code):
    with pytest.raises(model.ModelError):
        model.trimmed(trim_tables(), code)


@pytest.mark.parametrize("garble", ["short", "falling", "missing", "nan"])
def test_garbled_trim_table_fails(garble):
    params = trim_tables()
    table = list(params["trim_offset_data_mv"])
    if garble == "short":
        params["trim_offset_data_mv"] = table[:31]
    elif garble == "falling":
        params["trim_offset_data_mv"] = table[::-1]
    elif garble == "missing":
        del params["trim_offset_data_mv"]
    else:
        params["trim_offset_data_mv"] = table[:5] + [float("nan")] + table[6:]
    with pytest.raises(model.ModelError):
        model.trimmed(params, 16)
