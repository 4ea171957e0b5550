import numpy as np
import pytest

from arcplate.energy import EnergyError, energy_per_bit, supply_energy

NS = 1e-9
# uneven steps, as a transient writes them
TIME = np.cumsum(np.r_[0, np.random.default_rng(5).uniform(1e-12, 4e-12, 600)])
DELIVER = np.full(TIME.size, -2e-3)


def close(value, rel=1e-12):
    # energies are near 1e-12 J, below the default absolute tolerance of approx
    return pytest.approx(value, rel=rel, abs=0)


def test_constant_current():
    energy = supply_energy(TIME, 0.7, DELIVER, 0.2 * NS, 0.8 * NS)
    assert energy == close(0.7 * 2e-3 * 0.6 * NS)


def test_supply_waveform():
    energy = supply_energy(TIME, np.full(TIME.size, 0.7), DELIVER, 0.2 * NS, 0.8 * NS)
    assert energy == close(0.7 * 2e-3 * 0.6 * NS)


def test_sign_convention():
    assert supply_energy(TIME, 0.7, DELIVER, 0.1 * NS, 0.5 * NS) > 0
    assert supply_energy(TIME, 0.7, -DELIVER, 0.1 * NS, 0.5 * NS) < 0


def test_ramp_and_halves():
    # delivered current rises from 1 mA to 3 mA over the record
    current = -(1e-3 + 2e-3 * TIME / TIME[-1])
    start, stop = 0.1 * NS, 1.1 * NS
    middle = (start + stop) / 2

    def exact(a, b):
        return 0.7 * ((b - a) * 1e-3 + 1e-3 * (b * b - a * a) / TIME[-1])

    whole = supply_energy(TIME, 0.7, current, start, stop)
    first = supply_energy(TIME, 0.7, current, start, middle)
    second = supply_energy(TIME, 0.7, current, middle, stop)
    assert whole == close(exact(start, stop), 1e-9)
    assert first == close(exact(start, middle), 1e-9)
    assert first + second == close(whole)


def test_full_record():
    energy = supply_energy(TIME, 0.7, DELIVER, TIME[0], TIME[-1])
    assert energy == close(0.7 * 2e-3 * TIME[-1])


@pytest.mark.parametrize("start, stop", [(-0.1 * NS, 0.5 * NS), (0.1 * NS, 5 * NS),
                                         (0.5 * NS, 0.5 * NS), (0.6 * NS, 0.2 * NS),
                                         (np.nan, 0.5 * NS), (None, 0.5 * NS)])
def test_bad_window(start, stop):
    with pytest.raises(EnergyError):
        supply_energy(TIME, 0.7, DELIVER, start, stop)


@pytest.mark.parametrize("t, v, i", [
    (TIME, 0.7, DELIVER[:-1]),
    (TIME, np.full(TIME.size - 1, 0.7), DELIVER),
    (TIME, 0.7, np.r_[np.nan, DELIVER[1:]]),
    (TIME, np.nan, DELIVER),
    (np.r_[TIME[:10], TIME[9:-1]], 0.7, DELIVER),
    (TIME[::-1], 0.7, DELIVER),
    (TIME[:1], 0.7, DELIVER[:1]),
    ([], 0.7, []),
])
def test_bad_record(t, v, i):
    with pytest.raises(EnergyError):
        supply_energy(t, v, i, 0.2 * NS, 0.3 * NS)


def test_energy_per_bit():
    assert energy_per_bit([3e-12, 1e-12], 8) == close(0.5e-12)
    assert energy_per_bit(2e-12, 4) == close(0.5e-12)


@pytest.mark.parametrize("energies, bits", [([1e-12], 0), ([1e-12], -4), ([1e-12], 2.5),
                                            ([], 8), ([np.nan], 8), ([1e-12, -2e-12], 8),
                                            ([0.0], 8)])
def test_energy_per_bit_bad(energies, bits):
    with pytest.raises(EnergyError):
        energy_per_bit(energies, bits)
