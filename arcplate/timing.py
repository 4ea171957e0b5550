"""Sampling slack, margin and eye centring from edge times, and the sampler's
setup and hold from a clock-to-q push-out sweep.

Slacks are positive when met. The centre error is positive when the clock
sits late in the eye, that is when the worst setup slack exceeds the worst
hold slack.
"""

import numpy as np


class TimingError(ValueError):
    pass


def _times(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise TimingError(f"{name} must be a non-empty 1-D array, got shape {array.shape}")
    if not np.isfinite(array).all():
        raise TimingError(f"{name} holds NaN or inf")
    return array


def _ordered(values, name):
    array = _times(values, name)
    if (np.diff(array) < 0).any():
        raise TimingError(f"{name} are not in time order")
    return array


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as err:
        raise TimingError(f"{name} {value!r} is not a number") from err
    if not np.isfinite(value):
        raise TimingError(f"{name} is not finite")
    return value


def sampling_slacks(data_edges, clock_edges, t_setup, t_hold):
    """Setup and hold slack at each clock edge against the data transitions
    around it. Clock edges before the first or after the last data transition
    are outside the record and skipped."""
    data = _ordered(data_edges, "data_edges")
    clock = _ordered(clock_edges, "clock_edges")
    t_setup = _number(t_setup, "t_setup")
    t_hold = _number(t_hold, "t_hold")

    # last data edge at or before each clock edge, and the first after it
    after = np.searchsorted(data, clock, side="right")
    inside = (after > 0) & (after < data.size)
    if not inside.any():
        raise TimingError(f"none of {clock.size} clock edges lies between two data transitions")
    t_clock = clock[inside]
    t_prev = data[after[inside] - 1]
    t_next = data[after[inside]]

    setup = (t_clock - t_prev) - t_setup
    hold = (t_next - t_clock) - t_hold
    return setup, hold


def _worst(setup_slacks, hold_slacks):
    return _times(setup_slacks, "setup_slacks").min(), _times(hold_slacks, "hold_slacks").min()


def margin(setup_slacks, hold_slacks):
    worst_setup, worst_hold = _worst(setup_slacks, hold_slacks)
    return min(worst_setup, worst_hold)


def centre_error(setup_slacks, hold_slacks):
    worst_setup, worst_hold = _worst(setup_slacks, hold_slacks)
    return (worst_setup - worst_hold) / 2


def edge_centre(data_edges, clock_edges, t_setup, t_hold):
    """Clock position in the eye from every data transition, in the centre
    error's sense (positive when the clock sits late).

    Each transition between two clock edges gives half its distance to the
    next clock edge less its distance from the previous one. Their mean less
    half of t_setup - t_hold moves exactly with the clock, and unlike the
    worst slacks it does not depend on which bits a short window holds.
    """
    data = _ordered(data_edges, "data_edges")
    clock = _ordered(clock_edges, "clock_edges")
    t_setup = _number(t_setup, "t_setup")
    t_hold = _number(t_hold, "t_hold")
    after = np.searchsorted(clock, data, side="right")
    inside = (after > 0) & (after < clock.size)
    if not inside.any():
        raise TimingError(f"none of {data.size} data edges lies between two clock edges")
    edges = data[inside]
    later = clock[after[inside]] - edges
    earlier = edges - clock[after[inside] - 1]
    return float(np.mean(later - earlier) / 2 - (t_setup - t_hold) / 2)


def pushout_point(offsets, clk_to_q, fraction=0.10):
    """Data offset at which clock-to-q reaches (1 + fraction) times nominal.

    Offsets count away from the clock edge (data changes at t_clk - offset for
    setup, t_clk + offset for hold), so the largest offset gives the nominal
    clock-to-q. A failed capture is NaN or inf.
    """
    offsets = _times(offsets, "offsets")
    delays = np.asarray(clk_to_q, dtype=float)
    if delays.shape != offsets.shape:
        raise TimingError(f"{offsets.size} offsets but clk_to_q has shape {delays.shape}")
    if offsets.size < 2:
        raise TimingError("a sweep needs at least 2 points")
    fraction = _number(fraction, "fraction")
    if fraction <= 0:
        raise TimingError(f"fraction must be positive, got {fraction}")

    order = np.argsort(offsets)[::-1]
    offsets, delays = offsets[order], delays[order]
    if (np.diff(offsets) == 0).any():
        raise TimingError("offsets repeat")
    nominal = delays[0]
    if not np.isfinite(nominal) or nominal <= 0:
        raise TimingError(f"clock-to-q at the largest offset {offsets[0]:g} is {nominal}, "
                          "no nominal")
    limit = (1 + fraction) * nominal

    # walk in from the safe end to the first point past the limit
    beyond = ~np.isfinite(delays) | (delays > limit)
    if not beyond.any():
        raise TimingError(f"clock-to-q never exceeds {limit:g} down to offset {offsets[-1]:g}")
    first = int(np.argmax(beyond))
    if not np.isfinite(delays[first]):
        raise TimingError(f"capture fails between offsets {offsets[first - 1]:g} and "
                          f"{offsets[first]:g} before the push-out is seen; refine the sweep")

    o0, o1 = offsets[first - 1], offsets[first]
    d0, d1 = delays[first - 1], delays[first]
    return o0 + (limit - d0) * (o1 - o0) / (d1 - d0)
