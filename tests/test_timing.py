import numpy as np
import pytest

from arcplate import timing
from arcplate.timing import TimingError, centre_error, margin, pushout_point, sampling_slacks

UI = 125.0
DATA = np.arange(8) * UI


def test_known_slacks():
    # clock 10 ps late of the eye centre
    clock = np.arange(7) * UI + UI / 2 + 10
    setup, hold = sampling_slacks(DATA, clock, t_setup=5, t_hold=3)
    assert setup == pytest.approx(np.full(7, 72.5 - 5))
    assert hold == pytest.approx(np.full(7, 52.5 - 3))
    assert margin(setup, hold) == pytest.approx(49.5)
    assert centre_error(setup, hold) == pytest.approx(9.0)


def test_early_clock():
    clock = np.arange(7) * UI + UI / 2 - 12
    setup, hold = sampling_slacks(DATA, clock, t_setup=4, t_hold=4)
    assert setup == pytest.approx(np.full(7, 50.5 - 4))
    assert hold == pytest.approx(np.full(7, 74.5 - 4))
    assert margin(setup, hold) == pytest.approx(46.5)
    assert centre_error(setup, hold) == pytest.approx(-12.0)


def test_long_run_and_jitter():
    # a run of three bits, and one late data edge
    data = np.array([0.0, 125.0, 500.0, 630.0, 750.0])
    clock = np.array([70.0, 195.0, 320.0, 445.0, 570.0, 695.0])
    setup, hold = sampling_slacks(data, clock, t_setup=0, t_hold=0)
    assert setup.tolist() == pytest.approx([70, 70, 195, 320, 70, 65])
    assert hold.tolist() == pytest.approx([55, 305, 180, 55, 60, 55])


def test_clock_on_a_data_edge():
    setup, hold = sampling_slacks([0.0, 100.0, 200.0], [100.0], t_setup=5, t_hold=3)
    assert setup.tolist() == [-5.0]
    assert hold.tolist() == [97.0]


def test_ends_skipped():
    clock = np.array([-40.0, 70.0, 195.0, 900.0, 1000.0])
    setup, hold = sampling_slacks(DATA, clock, 0, 0)
    assert setup.tolist() == pytest.approx([70, 70])
    assert hold.tolist() == pytest.approx([55, 55])


@pytest.mark.parametrize("setup, hold, worst, centre", [
    ([30, 20, 50], [25, 40, 60], 20, -2.5),
    ([25, 40, 60], [30, 20, 50], 20, 2.5),
    ([-3, 10], [8, 9], -3, -5.5),
])
def test_worst_pick(setup, hold, worst, centre):
    assert margin(setup, hold) == pytest.approx(worst)
    assert centre_error(setup, hold) == pytest.approx(centre)


@pytest.mark.parametrize("data, clock", [
    ([], [70.0]),
    (DATA, []),
    (DATA, [-5.0, -1.0]),
    (DATA, [2000.0]),
    (np.r_[DATA[:3], np.nan], [70.0]),
    (DATA, [70.0, np.nan]),
    (DATA[::-1], [70.0]),
    (DATA, [195.0, 70.0]),
    ([DATA, DATA], [70.0]),
])
def test_bad_edges(data, clock):
    with pytest.raises(TimingError):
        sampling_slacks(data, clock, 0, 0)


@pytest.mark.parametrize("t_setup, t_hold", [(np.nan, 0), (0, None), (0, np.inf)])
def test_bad_setup_hold(t_setup, t_hold):
    with pytest.raises(TimingError):
        sampling_slacks(DATA, [70.0], t_setup, t_hold)


@pytest.mark.parametrize("setup, hold", [([], [1.0]), ([1.0], []), ([np.nan], [1.0]),
                                         ([1.0], [np.inf])])
def test_bad_slacks(setup, hold):
    with pytest.raises(TimingError):
        margin(setup, hold)
    with pytest.raises(TimingError):
        centre_error(setup, hold)


def pushout_curve(offsets):
    # flat 20 ps down to an offset of 10 ps, then 1 ps more per ps, failing below 3 ps
    delays = 20 + np.clip(10 - offsets, 0, None)
    return np.where(offsets < 3, np.nan, delays)


SWEEP = np.arange(0, 21) * 1.5


def test_pushout_known_point():
    rng = np.random.default_rng(1)
    order = rng.permutation(SWEEP.size)
    offsets = SWEEP[order]
    assert pushout_point(offsets, pushout_curve(offsets)) == pytest.approx(8.0)
    assert pushout_point(offsets, pushout_curve(offsets), fraction=0.2) == pytest.approx(6.0)


def test_pushout_nominal_from_largest_offset():
    # the dip at 20 must not become the nominal
    offsets = [30.0, 20.0, 10.0, 5.0, 0.0]
    assert pushout_point(offsets, [20.0, 19.0, 21.0, 23.0, np.nan]) == pytest.approx(7.5)


def test_pushout_with_inf_for_failure():
    delays = np.where(np.isnan(pushout_curve(SWEEP)), np.inf, pushout_curve(SWEEP))
    assert pushout_point(SWEEP, delays) == pytest.approx(8.0)


def test_pushout_negative_offsets():
    offsets = SWEEP - 15
    assert pushout_point(offsets, pushout_curve(SWEEP)) == pytest.approx(-7.0)


def test_pushout_never_reached():
    with pytest.raises(TimingError, match="never"):
        pushout_point(SWEEP, np.full(SWEEP.size, 20.0))


def test_pushout_every_point_failed():
    with pytest.raises(TimingError):
        pushout_point(SWEEP, np.full(SWEEP.size, np.nan))


def test_pushout_fails_before_reached():
    offsets = np.array([20.0, 15.0, 10.0, 5.0])
    with pytest.raises(TimingError, match="refine"):
        pushout_point(offsets, [20.0, 20.5, 21.0, np.nan])


@pytest.mark.parametrize("offsets, delays, fraction", [
    (SWEEP, pushout_curve(SWEEP)[:-1], 0.1),
    (np.r_[SWEEP[:-1], np.nan], pushout_curve(SWEEP), 0.1),
    (np.r_[SWEEP[:-1], SWEEP[3]], pushout_curve(SWEEP), 0.1),
    ([10.0], [20.0], 0.1),
    (SWEEP, pushout_curve(SWEEP), 0.0),
    (SWEEP, pushout_curve(SWEEP), np.nan),
    (SWEEP, -pushout_curve(SWEEP), 0.1),
])
def test_pushout_bad_input(offsets, delays, fraction):
    with pytest.raises(TimingError):
        pushout_point(offsets, delays, fraction)


def test_edge_centre_of_a_late_clock():
    clocks = np.arange(20) * 125e-12
    data = 62.5e-12 + np.array([0, 1, 2, 5, 6, 9, 12]) * 125e-12 - 4e-12
    # data 4 ps early: the clock sits 4 ps late, less half of 3 - 7 ps
    assert timing.edge_centre(data, clocks, 3e-12, 7e-12) == pytest.approx(6e-12, abs=1e-15)
    assert timing.edge_centre(data + 8e-12, clocks, 3e-12, 7e-12) == pytest.approx(-2e-12, abs=1e-15)


def test_edge_centre_ignores_run_lengths():
    clocks = np.arange(40) * 125e-12
    sparse = 62.5e-12 + np.array([0, 7, 8, 14, 20, 21, 22]) * 125e-12
    dense = 62.5e-12 + np.arange(7) * 125e-12
    assert timing.edge_centre(sparse, clocks, 0, 0) == pytest.approx(0, abs=1e-15)
    assert timing.edge_centre(dense, clocks, 0, 0) == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("data, clocks", [
    ([], [0, 1e-10]),
    ([5e-11], [1e-10, 2e-10]),
    ([2e-10, 1e-10], [0, 1e-10, 3e-10]),
    ([np.nan], [0, 1e-10]),
])
def test_edge_centre_bad_input(data, clocks):
    with pytest.raises(timing.TimingError):
        timing.edge_centre(data, clocks, 0, 0)
