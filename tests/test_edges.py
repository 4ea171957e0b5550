import numpy as np
import pytest

from arcplate.edges import EdgeError, crossings, differential_crossings

PS = 1e-12
GRID = np.arange(0, 2001) * PS
FREQ = 1e9
PHASE = 0.37 * 2 * np.pi * FREQ * PS


def sine(amplitude=0.35, centre=0.35):
    return centre + amplitude * np.sin(2 * np.pi * FREQ * GRID + PHASE)


def test_sine_zero_crossings():
    # sin passes upward at phase 0 and downward at pi, here 0.37 ps off the grid
    first_rise = (1 / FREQ) - 0.37 * PS
    rises = crossings(GRID, sine(), 0.35, "rise")
    falls = crossings(GRID, sine(), 0.35, "fall")
    assert np.abs(rises - (first_rise + np.arange(2) / FREQ)).max() < 0.1 * PS
    assert np.abs(falls - (first_rise - 0.5 / FREQ + np.arange(2) / FREQ)).max() < 0.1 * PS


def test_sine_off_centre_level():
    angle = np.arcsin(0.5)
    rises = crossings(GRID, sine(), 0.35 + 0.35 * 0.5, "rise")
    expected = (angle - PHASE) / (2 * np.pi * FREQ) + np.arange(2) / FREQ
    assert np.abs(rises - expected).max() < 0.1 * PS


def test_ramp_exact():
    # 20 ps ramps from 100.3 ps and 300.7 ps, so mid-swing is 10 ps in
    v = np.interp(GRID, np.array([0, 100.3, 120.3, 300.7, 320.7, 2000]) * PS,
                  [0, 0, 0.7, 0.7, 0, 0])
    assert crossings(GRID, v, 0.35, "rise") == pytest.approx([110.3 * PS], abs=1e-3 * PS)
    assert crossings(GRID, v, 0.35, "fall") == pytest.approx([310.7 * PS], abs=1e-3 * PS)
    assert crossings(GRID, v, 0.35, "both") == pytest.approx([110.3 * PS, 310.7 * PS],
                                                              abs=1e-3 * PS)
    assert crossings(GRID, v, 0.07, "rise") == pytest.approx([102.3 * PS], abs=1e-3 * PS)


def test_sample_on_level():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert crossings(t, [0.0, 0.5, 1.0, 0.0], 0.5, "rise").tolist() == [1.0]
    assert crossings(t, [1.0, 0.5, 0.0, 1.0], 0.5, "fall").tolist() == [1.0]
    assert crossings(t, [1.0, 0.5, 0.0, 1.0], 0.5, "rise").tolist() == [2.5]


def test_no_crossing():
    assert crossings(GRID, sine(), 0.8, "both").size == 0


def test_differential():
    vp = 0.35 + 0.1 * np.sin(2 * np.pi * FREQ * GRID + PHASE)
    vn = 0.35 - 0.1 * np.sin(2 * np.pi * FREQ * GRID + PHASE)
    first_rise = (1 / FREQ) - 0.37 * PS
    rises = differential_crossings(GRID, vp, vn, "rise")
    falls = differential_crossings(GRID, vn, vp, "rise")
    assert np.abs(rises - (first_rise + np.arange(2) / FREQ)).max() < 0.1 * PS
    assert np.abs(falls - (first_rise - 0.5 / FREQ + np.arange(2) / FREQ)).max() < 0.1 * PS


@pytest.mark.parametrize("t, v", [
    (GRID[:-1], sine()),
    (GRID[::-1], sine()),
    (np.r_[GRID[:5], GRID[4:]], np.r_[sine()[:5], sine()[4:]]),
    (GRID, np.r_[np.nan, sine()[1:]]),
    (np.r_[np.nan, GRID[1:]], sine()),
    (GRID[:1], sine()[:1]),
    ([], []),
    (np.vstack([GRID, GRID]), np.vstack([sine(), sine()])),
])
def test_bad_waveform(t, v):
    with pytest.raises(EdgeError):
        crossings(t, v, 0.35, "both")


@pytest.mark.parametrize("level, edge", [(np.nan, "rise"), (None, "rise"), (0.35, "up"),
                                         (0.35, "")])
def test_bad_arguments(level, edge):
    with pytest.raises(EdgeError):
        crossings(GRID, sine(), level, edge)


def test_differential_length_mismatch():
    with pytest.raises(EdgeError):
        differential_crossings(GRID, sine(), sine()[:-1], "rise")
