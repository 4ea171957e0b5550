"""Threshold crossings of sampled waveforms."""

import numpy as np

EDGES = ("rise", "fall", "both")


class EdgeError(ValueError):
    pass


def _waveform(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise EdgeError(f"time and {name} must be 1-D, got shapes {t.shape} and {v.shape}")
    if t.size != v.size:
        raise EdgeError(f"time has {t.size} samples and {name} has {v.size}")
    if t.size < 2:
        raise EdgeError(f"{t.size} samples, at least 2 needed")
    if not np.isfinite(t).all() or not np.isfinite(v).all():
        raise EdgeError(f"time or {name} holds NaN or inf")
    if not (np.diff(t) > 0).all():
        raise EdgeError("time is not strictly increasing")
    return t, v


def crossings(t, v, level, edge):
    """Times where v passes level, linearly interpolated between samples.

    A sample exactly at the level counts as above it, so a waveform that only
    touches the level from below gives a rise and a fall at that sample.
    """
    if edge not in EDGES:
        raise EdgeError(f"edge must be one of {EDGES}, got {edge!r}")
    try:
        level = float(level)
    except (TypeError, ValueError) as err:
        raise EdgeError(f"level {level!r} is not a number") from err
    if not np.isfinite(level):
        raise EdgeError(f"level {level!r} is not finite")
    t, v = _waveform(t, v)

    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    index = np.flatnonzero(chosen)

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def differential_crossings(t, vp, vn, edge):
    """Crossings of vp - vn through zero; a rise is vp passing above vn."""
    t, vp = _waveform(t, vp, "vp")
    t, vn = _waveform(t, vn, "vn")
    return crossings(t, vp - vn, 0.0, edge)
