import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import rx_calibration  # noqa: E402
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


# calibration and exit

def exit_record(bits, delay, supply=SUPPLY, start=1e-9, ui=125e-12, wrong=()):
    """out following the bits after delay with 10 ps edges; the bits in wrong are inverted."""
    t = np.arange(0, start + (len(bits) + 2) * ui, 1e-12)
    out = np.zeros_like(t)
    for index, bit in enumerate(bits):
        level = (1 - bit) if index in wrong else bit
        at = start + index * ui + delay
        inside = (t >= at) & (t < at + ui)
        out[inside] = level * supply
    return t, out


def test_chosen_code_counts_the_ones_and_clips():
    assert rx_calibration.chosen_code([1] * 24 + [0] * 8) == 24
    assert rx_calibration.chosen_code([1] * 32) == 31
    assert rx_calibration.chosen_code([0] * 32) == 0
    with pytest.raises(rx_calibration.BenchError):
        rx_calibration.chosen_code([1] * 31)
    with pytest.raises(rx_calibration.BenchError):
        rx_calibration.chosen_code([1] * 31 + [2])


def test_code_reads_at_the_end_of_each_hold():
    hold = 4e-9
    t = np.arange(0, 32 * hold + 1e-12, 10e-12)
    out = np.where(t < 23 * hold + 1e-9, SUPPLY, 0.02)
    assert rx_calibration.code_reads(t, out, SUPPLY, hold) == [1] * 23 + [0] * 9
    assert rx_calibration.code_reads(t, SUPPLY - out, SUPPLY, hold) == [0] * 23 + [1] * 9
    with pytest.raises(Exception):
        rx_calibration.code_reads(t[: t.size // 2], out[: t.size // 2], SUPPLY, hold)


def test_latency_known_and_missing_edges():
    bits = [0, 0, 1, 1, 0, 1, 0, 0]
    t, out = exit_record(bits, 40e-12)
    assert rx_calibration.latency(t, out, bits, SUPPLY, start=1e-9) == pytest.approx(40e-12, abs=1.5e-12)
    t, out = exit_record(bits, 90e-12)
    assert rx_calibration.latency(t, out, bits, SUPPLY, start=1e-9) == pytest.approx(90e-12, abs=1.5e-12)
    with pytest.raises(rx_calibration.BenchError):
        rx_calibration.latency(t, np.zeros_like(out), bits, SUPPLY, start=1e-9)


def test_bit_errors_count_wrong_bits_from_the_first_bit_and_the_first_fall():
    bits = [0, 0, 0, 1, 1, 0, 1, 0, 1, 1]
    t, out = exit_record(bits, 70e-12)
    assert rx_calibration.bit_errors(t, out, bits, SUPPLY, 70e-12, start=1e-9) == (0, 0)
    t, out = exit_record(bits, 70e-12, wrong=(1, 7))
    assert rx_calibration.bit_errors(t, out, bits, SUPPLY, 70e-12, start=1e-9) == (2, 1)
    assert rx_calibration.bit_errors(t, SUPPLY - out, bits, SUPPLY, 70e-12, start=1e-9) == (8, 4)
    with pytest.raises(rx_calibration.BenchError):
        rx_calibration.bit_errors(t, out, [0, 0, 1, 1], SUPPLY, 70e-12, start=1e-9)
    with pytest.raises(rx_calibration.BenchError):
        rx_calibration.bit_errors(t[:1500], out[:1500], bits, SUPPLY, 70e-12, start=1e-9)


def test_residual_in_mv_and_mean_steps():
    table = {0: -12.4, 15: -0.2, 16: 1.2, 31: 12.4}
    assert rx_calibration.residual(table, 16) == pytest.approx((1.2, 1.5))
    assert rx_calibration.residual(table, 15) == pytest.approx((-0.2, -0.25))
    with pytest.raises(rx_calibration.BenchError):
        rx_calibration.residual(table, 20)
    with pytest.raises(rx_calibration.BenchError):
        rx_calibration.residual({0: 12.4, 16: 1.2, 31: -12.4}, 16)
    assert rx_calibration.table_codes(0) == [0, 31]
    assert rx_calibration.table_codes(16) == [0, 15, 16, 31]


def test_worst_by_magnitude_in_either_order():
    assert rx_calibration.worst({3: 0.8, 61: -1.5}) == (61, -1.5)
    assert rx_calibration.worst({61: -1.5, 3: 0.8}) == (61, -1.5)
    assert rx_calibration.worst({3: 1.5, 61: 0.8}) == (3, 1.5)
    with pytest.raises(rx_calibration.BenchError):
        rx_calibration.worst({3: float("nan")})
    with pytest.raises(rx_calibration.BenchError):
        rx_calibration.worst({})


def test_line_source_and_write_alters():
    text = rx_calibration.line_source([0, 1, 1, 0], 0.7, 30e-12, 20e-12, start=1e-9, ui=125e-12)
    values = [float(word) for word in text[4:-1].split()]
    assert values[::2] == pytest.approx([0, 1.125e-9, 1.155e-9, 1.375e-9, 1.395e-9], abs=1e-15)
    assert values[1::2] == pytest.approx([0, 0, 0.7, 0.7, 0])
    alters = rx_calibration.write_alters(5, 0.7)
    assert alters == ["alter vw0 dc = 0.0000", "alter vw1 dc = -0.7000", "alter vw2 dc = 0.0000",
                      "alter vw3 dc = -0.7000", "alter vw4 dc = -0.7000"]


def test_read_probes_names_and_garbled(tmp_path):
    path = tmp_path / "exit.dat"
    path.write_text(" time v(out) v(pad)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n")
    run = rx_calibration.read_probes(path)
    assert run["v(pad)"].tolist() == [0.2, 0.4] and run["time"].tolist() == [0, 1e-12]
    path.write_text(" time v(out) v(pad)\n 0 0.1\n 1e-12 0.3\n")
    with pytest.raises(rx_calibration.BenchError):
        rx_calibration.read_probes(path)
    with pytest.raises(rx_calibration.BenchError):
        rx_calibration.read_probes(tmp_path / "missing.dat")
