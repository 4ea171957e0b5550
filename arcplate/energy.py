"""Supply energy from a transient record.

ngspice gives a voltage source's current as flowing into its + terminal, so
a source that delivers power shows a negative current. The power delivered
is therefore v * (-i).
"""

import numpy as np


class EnergyError(ValueError):
    pass


def _trapezoid(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def supply_energy(t, v_supply, i_source, t_start, t_stop):
    """Energy in joules delivered over [t_start, t_stop]; v_supply may be a
    scalar or a waveform on the same time points as i_source."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(i_source, dtype=float)
    voltage = np.asarray(v_supply, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise EnergyError(f"time must be 1-D with at least 2 samples, got shape {t.shape}")
    if current.shape != t.shape:
        raise EnergyError(f"time has {t.size} samples, current has shape {current.shape}")
    if voltage.ndim != 0 and voltage.shape != t.shape:
        raise EnergyError(f"time has {t.size} samples, voltage has shape {voltage.shape}")
    if not (np.isfinite(t).all() and np.isfinite(current).all() and np.isfinite(voltage).all()):
        raise EnergyError("time, voltage or current holds NaN or inf")
    if not (np.diff(t) > 0).all():
        raise EnergyError("time is not strictly increasing")
    try:
        t_start, t_stop = float(t_start), float(t_stop)
    except (TypeError, ValueError) as err:
        raise EnergyError(f"window {t_start!r} to {t_stop!r} is not numeric") from err
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise EnergyError(f"window {t_start:g} to {t_stop:g} s is empty or outside the "
                          f"record {t[0]:g} to {t[-1]:g} s")

    power = np.broadcast_to(voltage, t.shape) * -current

    # window ends interpolated on the power
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, power)], power[inside],
                             [np.interp(t_stop, t, power)]))
    return _trapezoid(times, values)


def energy_per_bit(energies, bits):
    total = np.asarray(energies, dtype=float)
    if total.size == 0 or not np.isfinite(total).all():
        raise EnergyError("energies are empty or hold NaN or inf")
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits <= 0:
        raise EnergyError(f"bit count must be a positive integer, got {bits!r}")

    # a sign slip or the wrong source shows up as no energy drawn
    if total.sum() <= 0:
        raise EnergyError(f"total energy {total.sum():g} J is not positive")
    return float(total.sum()) / bits
