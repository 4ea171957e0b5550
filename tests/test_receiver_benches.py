import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import rx_mismatch  # noqa: E402
import rx_supply  # noqa: E402

SUPPLY = 0.7


def ramp(t, start, duration, low, high):
    return low + (high - low) * np.clip((t - start) / duration, 0, 1)


def step_record(fall_delay, rise_delay, out_fall=True, out_rise=True):
    """Pad stepping down at FALL_AT and up at RISE_AT over 100 ps, out following after a delay."""
    t = np.arange(0, rx_mismatch.TSTOP, 0.5e-12)
    pad = (ramp(t, 0.1e-9, 100e-12, 0, 0.8) - ramp(t, rx_mismatch.FALL_AT, 100e-12, 0, 0.4)
           + ramp(t, rx_mismatch.RISE_AT, 100e-12, 0, 0.4))
    fall_mid = rx_mismatch.FALL_AT + 50e-12
    rise_mid = rx_mismatch.RISE_AT + 50e-12
    out = np.full_like(t, SUPPLY)
    if out_fall:
        out -= ramp(t, fall_mid + fall_delay - 5e-12, 10e-12, 0, SUPPLY)
        if out_rise:
            out += ramp(t, rise_mid + rise_delay - 5e-12, 10e-12, 0, SUPPLY)
    return t, pad, out


def test_step_delays_known_and_not_swapped():
    t, pad, out = step_record(31e-12, 44e-12)
    found = rx_mismatch.step_delays(t, pad, out, SUPPLY)
    assert found["fall"] == pytest.approx(31e-12, abs=0.3e-12)
    assert found["rise"] == pytest.approx(44e-12, abs=0.3e-12)


def test_step_without_flip_fails():
    t, pad, out = step_record(31e-12, 44e-12, out_fall=False)
    with pytest.raises(rx_mismatch.BenchError):
        rx_mismatch.step_delays(t, pad, out, SUPPLY)
    t, pad, out = step_record(31e-12, 44e-12, out_rise=False)
    with pytest.raises(rx_mismatch.BenchError):
        rx_mismatch.step_delays(t, pad, out, SUPPLY)
    with pytest.raises(rx_mismatch.BenchError):
        rx_mismatch.step_delays(t, np.zeros_like(pad), out, SUPPLY)


def test_worst_delay_in_either_order():
    first = {1: {"data": {"fall": 30e-12, "rise": 41e-12}, "clock": {"fall": 33e-12, "rise": 20e-12}},
             2: {"data": {"fall": 29e-12, "rise": 25e-12}, "clock": {"fall": 45e-12, "rise": 28e-12}}}
    assert rx_mismatch.worst_delay(first) == (2, "clock", "fall", 45e-12)
    second = dict(reversed(list(first.items())))
    second[1]["data"]["rise"] = 46e-12
    assert rx_mismatch.worst_delay(second) == (1, "data", "rise", 46e-12)
    with pytest.raises(rx_mismatch.BenchError):
        rx_mismatch.worst_delay({})
    with pytest.raises(rx_mismatch.BenchError):
        rx_mismatch.worst_delay({3: {"data": {"fall": float("nan")}}})


def test_ramp_for_without_and_with_lag():
    assert rx_mismatch.ramp_for(60e-12, 0.0) == pytest.approx(100e-12, rel=1e-3)
    lagged = rx_mismatch.ramp_for(60e-12, 6e-12)
    assert 80e-12 < lagged < 100e-12
    with pytest.raises(rx_mismatch.BenchError):
        rx_mismatch.ramp_for(10e-12, 20e-12)


def test_run_ends_and_records_must_be_complete(tmp_path):
    seeds = [None, 1, 2]
    log = "end_nominal = 2.1e-09\nend_1 = 2.100000e-09\nend_2 = 2.1e-9\n"
    rx_mismatch.run_ends(log, seeds)
    with pytest.raises(rx_mismatch.BenchError):
        rx_mismatch.run_ends(log.replace("end_2 = 2.1e-9", "end_2 = 1.3e-09"), seeds)
    with pytest.raises(rx_mismatch.BenchError):
        rx_mismatch.run_ends("end_nominal = 2.1e-09\n", seeds)
    with pytest.raises(rx_mismatch.BenchError):
        rx_mismatch.read_step(tmp_path / "missing.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 2\n1e-12 1 2\n")
    with pytest.raises(rx_mismatch.BenchError):
        rx_mismatch.read_step(garbled)


def test_held_power_and_offset_sigma():
    t = np.linspace(0, 1e-9, 1001)
    current = np.where(t < 0.6e-9, -300e-6, -100e-6)
    assert rx_mismatch.held_power(t, current, SUPPLY, (0.1e-9, 0.5e-9)) == pytest.approx(210e-6)
    offsets = {1: {"data": 2e-3, "clock": -2e-3}, 2: {"data": 2e-3, "clock": -2e-3}}
    sigma, mean, largest = rx_mismatch.offset_sigma(offsets)
    assert sigma == pytest.approx(2e-3 * np.sqrt(4 / 3))
    assert mean == pytest.approx(0)
    assert largest == pytest.approx(2e-3)


def supply_record(flip_runs=(), missing_run=None):
    t = np.arange(0, rx_supply.run_start(rx_supply.RUNS) + 2 * rx_supply.UI, 1e-12)
    out = np.zeros_like(t)
    for run in range(rx_supply.RUNS):
        held = 1 - run % 2
        if run == missing_run:
            held = 1 - held
        arrive = rx_supply.run_start(run) + 70e-12
        out = np.where(t >= arrive, SUPPLY * held, out)
        if run in flip_runs:
            glitch = (t > rx_supply.run_start(run) + 3.2 * rx_supply.UI) & \
                     (t < rx_supply.run_start(run) + 3.6 * rx_supply.UI)
            out = np.where(glitch, SUPPLY * (1 - held), out)
    return t, out


def test_count_flips_known_runs():
    t, out = supply_record()
    assert rx_supply.count_flips(t, out, SUPPLY) == 0
    t, out = supply_record(flip_runs=(2, 5))
    assert rx_supply.count_flips(t, out, SUPPLY) == 2


def test_missing_transition_fails():
    t, out = supply_record(missing_run=3)
    with pytest.raises(rx_supply.BenchError):
        rx_supply.count_flips(t, out, SUPPLY)


def test_runs_and_opposing_neighbours():
    bits = rx_supply.victim_bits()
    runs = bits[rx_supply.LEAD_IN_BITS:-1]
    assert len(runs) == rx_supply.RUNS * rx_supply.RUN_BITS
    assert runs[:8] == [1] * 8 and runs[8:16] == [0] * 8
    assert bits[rx_supply.LEAD_IN_BITS - 1] == 0
    for run in (0, 1, 6):
        held = 1 - run % 2
        edges = rx_supply.neighbour_edges(run)
        steps = rx_supply.step_times(run)
        against = [at + rx_supply.FLIGHT for at, level in edges if level != held]
        assert against == pytest.approx(steps)
    assert rx_supply.step_times(5)[0] - rx_supply.run_start(5) == pytest.approx(2.5 * rx_supply.UI)
