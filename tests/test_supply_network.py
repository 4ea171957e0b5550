import numpy as np
import pytest

from arcplate import prbs, supply_network as network
from arcplate.supply_network import NoiseError

UI = network.UI


def sagging(depth, at=2e-9, nominal=0.7):
    t = np.linspace(0, 4e-9, 4001)
    v = nominal - depth * np.exp(-((t - at) / 100e-12) ** 2)
    return t, v


def test_droop_of_a_known_dip():
    t, v = sagging(0.020)
    dip, spread = network.droop(t, v, 0.7, 0.5e-9, 3.5e-9)
    assert dip == pytest.approx(0.020, rel=1e-3)
    assert spread == pytest.approx(0.020, rel=1e-3)


def test_droop_doubles_with_the_dip():
    t, v = sagging(0.010)
    _, v2 = sagging(0.020)
    assert network.droop(t, v2, 0.7, 0, 4e-9)[0] == pytest.approx(2 * network.droop(t, v, 0.7, 0, 4e-9)[0],
                                                                  rel=1e-3)


def test_droop_counts_a_rise_above_nominal_only_in_the_spread():
    t, v = sagging(-0.010)
    dip, spread = network.droop(t, v, 0.7, 0, 4e-9)
    assert dip == pytest.approx(0.0, abs=1e-9)
    assert dip < spread
    assert spread == pytest.approx(0.010, rel=1e-3)


def test_droop_takes_the_deeper_of_two_dips_in_either_order():
    t, first = sagging(0.010, at=1e-9)
    _, second = sagging(0.025, at=3e-9)
    both = first + second - 0.7
    assert network.droop(t, both, 0.7, 0, 4e-9)[0] == pytest.approx(0.025, rel=1e-3)
    _, first = sagging(0.025, at=1e-9)
    _, second = sagging(0.010, at=3e-9)
    assert network.droop(t, first + second - 0.7, 0.7, 0, 4e-9)[0] == pytest.approx(0.025, rel=1e-3)


def test_droop_refuses_bad_input():
    t, v = sagging(0.01)
    with pytest.raises(NoiseError):
        network.droop(t, v[:-1], 0.7, 0, 4e-9)
    with pytest.raises(NoiseError):
        network.droop(t, np.where(t > 2e-9, np.nan, v), 0.7, 0, 4e-9)
    with pytest.raises(NoiseError):
        network.droop(t, v, 0.7, 5e-9, 6e-9)
    with pytest.raises(NoiseError):
        network.droop(t, v, 0.0, 0, 4e-9)


def held_record(bump_one, bump_zero):
    """Node alternating between runs of four bits at vh and vl, pushed toward
    the middle by bump_one in the held one and bump_zero in the held zero."""
    t = np.arange(0, 8e-9, 1e-12)
    vh, vl = np.full_like(t, 0.38), np.full_like(t, 0.32)
    level = ((t // (4 * UI)) % 2 == 0)
    node = np.where(level, vh, vl)
    phase = t % (4 * UI)
    pulse = np.exp(-((phase - 2.5 * UI) / 20e-12) ** 2)
    node = node - np.where(level, bump_one, -bump_zero) * pulse
    return t, node, vh, vl


def test_held_excursion_of_a_known_push():
    t, node, vh, vl = held_record(0.004, 0.0)
    assert network.held_excursion(t, node, vh, vl, 1e-9, 7e-9) == pytest.approx(0.004, rel=1e-3)


def test_held_excursion_doubles_and_keeps_the_worse_side_in_either_order():
    t, node, vh, vl = held_record(0.003, 0.006)
    assert network.held_excursion(t, node, vh, vl, 1e-9, 7e-9) == pytest.approx(0.006, rel=1e-3)
    t, node, vh, vl = held_record(0.006, 0.003)
    assert network.held_excursion(t, node, vh, vl, 1e-9, 7e-9) == pytest.approx(0.006, rel=1e-3)
    t, node, vh, vl = held_record(0.003, 0.003)
    assert network.held_excursion(t, node, vh, vl, 1e-9, 7e-9) == pytest.approx(0.003, rel=1e-3)


def test_held_excursion_ignores_the_transition_itself():
    # the crossing of the middle lies inside the settle time and is never counted
    t, node, vh, vl = held_record(0.0, 0.0)
    assert network.held_excursion(t, node, vh, vl, 1e-9, 7e-9) == pytest.approx(0.0, abs=1e-9)


def test_held_excursion_refuses_bad_input():
    t, node, vh, vl = held_record(0.004, 0.0)
    with pytest.raises(NoiseError):
        network.held_excursion(t, node[:-3], vh, vl, 1e-9, 7e-9)
    with pytest.raises(NoiseError):
        network.held_excursion(t, node, vl, vh, 1e-9, 7e-9)
    with pytest.raises(NoiseError):
        network.held_excursion(t, np.where(t > 3e-9, np.inf, node), vh, vl, 1e-9, 7e-9)
    with pytest.raises(NoiseError):
        network.held_excursion(t, node, vh, vl, 0.0, 7e-9)


def known_shapes(scale=1.0, period=2 * UI):
    step = network.STEP
    width = int(round((network.BEFORE + network.AFTER) / step))
    lag = np.arange(width) * step - network.BEFORE
    rise = scale * 4e-3 * np.exp(-((lag - 60e-12) / 25e-12) ** 2)
    fall = scale * 1e-3 * np.exp(-((lag - 80e-12) / 30e-12) ** 2)
    points = int(round(period / step))
    base = scale * (0.5e-3 + 0.3e-3 * np.sin(2 * np.pi * np.arange(points) / points))
    return {"base": base, "rise": rise, "fall": fall, "period": period, "step": step}


def test_fit_recovers_known_shapes():
    shapes = known_shapes()
    bits = prbs.prbs7(80)
    t, current = network.synthesise(shapes, 200e-12, bits, 200e-12 + 80 * UI)
    fitted = network.fit_shapes(t, current, 200e-12, bits, shapes["period"], 1e-9, 200e-12 + 76 * UI)
    assert fitted["rms_error"] < 1e-7
    # the fit leaves a constant free between the base and the shapes, so compare what it builds
    _, rebuilt = network.synthesise(fitted, 200e-12, prbs.prbs7(80, seed=0x35), 200e-12 + 80 * UI)
    _, expected = network.synthesise(shapes, 200e-12, prbs.prbs7(80, seed=0x35), 200e-12 + 80 * UI)
    later = t > 1e-9
    assert np.allclose(rebuilt[later], expected[later], atol=2e-6)
    assert fitted["rise"].max() - fitted["rise"].min() == pytest.approx(4e-3, rel=0.02)


def test_fit_scales_with_the_current_and_keeps_rise_and_fall_apart():
    bits = prbs.prbs7(80)
    one = known_shapes(1.0)
    t, current = network.synthesise(one, 200e-12, bits, 200e-12 + 80 * UI)
    _, doubled = network.synthesise(known_shapes(2.0), 200e-12, bits, 200e-12 + 80 * UI)
    single = network.fit_shapes(t, current, 200e-12, bits, one["period"], 1e-9, 9e-9)
    double = network.fit_shapes(t, doubled, 200e-12, bits, one["period"], 1e-9, 9e-9)
    assert np.ptp(double["rise"]) == pytest.approx(2 * np.ptp(single["rise"]), rel=1e-3)
    assert np.ptp(single["rise"]) == pytest.approx(4 * np.ptp(single["fall"]), rel=0.05)
    # swapping the bits' sense swaps the shapes
    flipped = network.fit_shapes(t, current, 200e-12, 1 - bits, one["period"], 1e-9, 9e-9)
    assert np.ptp(flipped["fall"]) == pytest.approx(np.ptp(single["rise"]), rel=0.05)


def test_neighbours_sum_fifteen_lanes_on_other_sequences():
    shapes = known_shapes()
    bits = network.neighbour_bits(127)
    assert len(bits) == 15 and network.VICTIM_LANE not in bits
    victim = prbs.prbs7(127)
    for lane_bits in bits.values():
        assert not np.array_equal(lane_bits, victim)
    grid, total = network.neighbour_current(shapes, 200e-12, 127, 10e-9)
    _, alone = network.synthesise(shapes, 200e-12, bits[0], 10e-9)
    assert total.mean() == pytest.approx(15 * alone.mean(), rel=0.2)


def test_fit_refuses_bad_input():
    shapes = known_shapes()
    bits = prbs.prbs7(80)
    t, current = network.synthesise(shapes, 200e-12, bits, 200e-12 + 80 * UI)
    with pytest.raises(NoiseError):
        network.fit_shapes(t, current[:-1], 200e-12, bits, shapes["period"], 1e-9, 9e-9)
    with pytest.raises(NoiseError):
        network.fit_shapes(t, current, 200e-12, np.ones(80, dtype=int), shapes["period"], 1e-9, 9e-9)
    with pytest.raises(NoiseError):
        network.fit_shapes(t, current, 200e-12, bits * 2, shapes["period"], 1e-9, 9e-9)
    with pytest.raises(NoiseError):
        network.fit_shapes(t, current, 200e-12, bits, shapes["period"], 1e-9, 20e-9)
    with pytest.raises(NoiseError):
        network.fit_shapes(t, np.where(t > 5e-9, np.nan, current), 200e-12, bits, shapes["period"], 1e-9, 9e-9)


def test_switch_is_refused_under_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv(network.NOISE_ENV, "1")
    assert network.mode() == "network"
    monkeypatch.setenv(network.NOISE_ENV, "0")
    assert network.mode() is None
    monkeypatch.setenv(network.NOISE_ENV, "yes")
    with pytest.raises(NoiseError):
        network.mode()
    monkeypatch.setenv(network.NOISE_ENV, "1")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    with pytest.raises(NoiseError):
        network.mode()


def study():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
    import noise_study
    return noise_study


LANE_LOG = """prbs_bits = 136
prbs_errors = 0
margin_ui = 0.3441
tx_droop_mv = 75.60
"""


def write_run(module, runs, case, corner, log, exit_code=0):
    import json
    folder = module.run_folder(runs, case, corner)
    folder.mkdir(parents=True)
    (folder / module.LOG).write_text(log)
    (folder / module.STATUS).write_text(json.dumps({"exit": exit_code, "wall_s": 60.0, "cpu_s": 60.0}))
    return folder


def test_study_reads_known_figures_and_refuses_garbled_ones(tmp_path):
    module = study()
    folder = write_run(module, tmp_path, "network", "ss", LANE_LOG + "held_excursion_mv = nan\n")
    figures = module.read_run(folder, ["margin_ui", "tx_droop_mv", "held_excursion_mv", "rx_droop_mv"])
    assert figures == {"margin_ui": 0.3441, "tx_droop_mv": 75.6, "held_excursion_mv": module.FAILED,
                       "rx_droop_mv": module.FAILED}
    failed = write_run(module, tmp_path, "network", "tt", LANE_LOG, exit_code=1)
    assert module.read_run(failed, ["margin_ui"]) == {"margin_ui": module.FAILED}
    assert module.read_run(tmp_path / "nowhere", ["margin_ui"]) == {"margin_ui": module.NOT_RUN}


def test_study_table_gives_the_change_and_the_limit(tmp_path):
    module = study()
    write_run(module, tmp_path, "ideal", "ss", LANE_LOG.replace("75.60", "0.00") + "rx_droop_mv = 0\n")
    write_run(module, tmp_path, "network", "ss", LANE_LOG.replace("0.3441", "0.2496") + "rx_droop_mv = 6.8\n")
    text = module.table_text(tmp_path)
    assert "   * - Sampling margin (UI)\n     - 0.3441\n     - 0.2496\n     - -0.0945" in text
    assert "below the specification's 0.30 UI" in text
    assert "   * - PRBS7 errors, bits compared\n     - 0 of 136\n     - 0 of 136" in text
