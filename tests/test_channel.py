import math
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from arcplate import spice  # noqa: E402
from channel import generate  # noqa: E402

# the specification's loss at 4 GHz, 50 ohm ports
LOSS_DB = {"trace_1mm": 1.0, "trace_4mm": 3.0}

STEP = 0.25e9
POINTS = 800
BIT = 125e-12
RAMP = 20e-12
START = 100e-12
WINDOW = 1 / STEP


@pytest.fixture(scope="module", params=generate.TRACES)
def sweep(request, tmp_path_factory):
    name = request.param
    folder = tmp_path_factory.mktemp(f"{name}_ac")
    frequency, s11, s21 = generate.ac_sweep(name, folder, STEP, STEP * POINTS, POINTS)
    return name, np.array(frequency), np.array(s11), np.array(s21)


def test_loss_at_4ghz(sweep):
    name, frequency, _, s21 = sweep
    index = int(np.argmin(abs(frequency - 4e9)))
    assert frequency[index] == pytest.approx(4e9)
    loss = -20 * math.log10(abs(s21[index]))
    print(f"\n{name}: |S21| at 4 GHz {-loss:.3f} dB")
    assert loss == pytest.approx(LOSS_DB[name], abs=0.1)


def test_cascade_matches_ngspice(sweep):
    name, frequency, _, s21 = sweep
    params = generate.load(name)
    for target in (1e9, 4e9, 20e9, 100e9):
        index = int(np.argmin(abs(frequency - target)))
        assert generate.s21(params, frequency[index]) == pytest.approx(s21[index], abs=1e-4)


def pulse_points():
    return [(0.0, 0.0), (START, 0.0), (START + RAMP, 1.0), (START + BIT, 1.0),
            (START + BIT + RAMP, 0.0)]


def pulse_spectrum(frequency):
    """Fourier transform of the piecewise-linear source, from its slope changes."""
    points = pulse_points()
    slopes = [(v1 - v0) / (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:])]
    slopes = [0.0] + slopes + [0.0]
    omega = 2 * np.pi * frequency[1:]
    spectrum = np.zeros(len(frequency), dtype=complex)
    for (time, _), before, after in zip(points, slopes, slopes[1:]):
        spectrum[1:] -= (after - before) * np.exp(-1j * omega * time) / omega**2
    spectrum[0] = BIT
    return spectrum


def fft_response(frequency, s11, s21, samples):
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=np.stack([np.stack([s11, s21], -1), np.stack([s21, s11], -1)], -2),
                           z0=generate.PORT_OHMS)
    network = network.extrapolate_to_dc(kind="linear")
    grid = network.f
    assert grid[0] == 0 and np.allclose(np.diff(grid), STEP)

    # a 50 ohm source and load see half the open-circuit source voltage times S21
    output = 0.5 * pulse_spectrum(grid) * network.s[:, 1, 0]
    time = np.arange(samples) * WINDOW / samples
    return time, np.fft.irfft(output, n=samples) * samples * STEP


def tran_response(name, folder):
    source = " ".join(f"{time:.6g} {value:g}" for time, value in pulse_points())
    stop = WINDOW / 2
    deck = "\n".join([
        f"{name} pulse response",
        generate.spice_text(name),
        f"vs in 0 pwl({source})",
        "rs in a 50",
        f"xtrace a b {name}_single",
        "rl b 0 50",
        f".tran 0.1p {stop:.6g} 0 0.25p",
        ".control\nrun\nlinearize v(b)\nwrdata pulse.txt v(b)\n"
        "let tran_end = time[length(time)-1]\nprint tran_end\nquit 0\n.endc\n.end\n"])
    spice.run(deck, folder, "pulse", tstop=stop)
    data = spice.read_wrdata(Path(folder) / "pulse.txt", ["out"])
    return data["time"], data["out"]


def test_pulse_matches_fft(sweep, tmp_path):
    name, frequency, s11, s21 = sweep
    time, fft_out = fft_response(frequency, s11, s21, samples=8000)
    tran_time, tran_out = tran_response(name, tmp_path)

    shown = time <= tran_time[-1]
    time, fft_out = time[shown], fft_out[shown]
    tran_out = np.interp(time, tran_time, tran_out)
    peak = fft_out.max()
    error = np.sqrt(np.mean((tran_out - fft_out) ** 2)) / peak
    print(f"\n{name}: pulse peak {peak * 1e3:.1f} mV (FFT of S21), {tran_out.max() * 1e3:.1f} mV "
          f"(transient), rms difference {100 * error:.3f}% of peak")
    # The two paths agree to about 0.01%. Dropping the dielectric branches of the 1 mm trace
    # from one of them moves the rms by 0.13%, so the rms limit is held well below that.
    assert tran_out.max() == pytest.approx(peak, rel=0.005)
    assert error < 5e-4

    # the pulse must be shaped by the line, not passed through
    assert 0.15 < peak < 0.48


# far-end glitch over neighbour swing, both neighbours switching (ngspice, the committed ladders)
MEASURED_CROSSTALK = {"trace_1mm": 0.0396, "trace_4mm": 0.1011}


@pytest.mark.parametrize("name", generate.TRACES)
def test_far_end_crosstalk(name, tmp_path):
    result = generate.crosstalk(name, tmp_path)
    print(f"\n{name}: far-end glitch {100 * result['ratio']:.2f}% of the neighbour swing, "
          f"near end {100 * result['near_ratio']:.2f}%")

    # capacitive coupling alone gives a far-end glitch of the aggressor's polarity,
    # held at the ratio measured with both neighbours coupled (with one neighbour
    # uncoupled it halves)
    assert result["ratio"] == pytest.approx(MEASURED_CROSSTALK[name], rel=0.10)
    assert result["neighbour_end"] == pytest.approx(generate.SWING, rel=0.01)


def test_crosstalk_sign_follows_neighbours(tmp_path):
    rising = generate.crosstalk("trace_4mm", tmp_path / "rising")
    falling = generate.crosstalk("trace_4mm", tmp_path / "falling", step=-generate.SWING)
    assert rising["peak"] > 0 > falling["peak"]
    assert falling["ratio"] == pytest.approx(rising["ratio"], rel=0.01)
    assert falling["neighbour_end"] == pytest.approx(0, abs=0.01)


def test_crosstalk_follows_mutual_capacitance(tmp_path):
    text = (generate.CHANNEL / "trace_4mm.toml").read_text()
    assert "mutual_ratio = 0.10" in text
    ratios = {}
    for mutual in (0.0, 0.05, 0.10):
        path = tmp_path / f"mutual_{mutual}.toml"
        path.write_text(text.replace("mutual_ratio = 0.10", f"mutual_ratio = {mutual}"))
        ratios[mutual] = generate.crosstalk("trace_4mm", tmp_path / str(mutual), path)["ratio"]
    assert abs(ratios[0.0]) < 1e-4
    assert 1.6 < ratios[0.10] / ratios[0.05] < 2.4


@pytest.mark.parametrize("name", generate.TRACES)
def test_parameters_are_fitted(name):
    params = generate.load(name)
    fitted = generate.fit(params)
    for key in ("rdc_ohm_per_mm", "skin_ohm_per_mm"):
        assert params["conductor"][key] == pytest.approx(fitted[key], rel=1e-3)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(generate.ChannelError, match="no parameter file"):
        generate.load("trace_1mm", tmp_path / "absent.toml")


@pytest.mark.parametrize("change, message", [
    (("length_mm = 1.0", "length_mm = "), "not valid TOML"),
    (("sections = 5", "sections = 5.5"), "integer"),
    (("tan_delta = 0.03", "tan_delta = -0.03"), "negative"),
    (("rdc_ohm_per_mm = 9.803", "rdc_ohm_per_mm = \"9.8\""), "must be a number"),
    (("corners_ghz = [2.0, 8.0, 32.0]\n\n[fit]", "corners_ghz = []\n\n[fit]"), "number list"),
    (("mutual_ratio = 0.10\n", ""), "lacks mutual_ratio"),
])
def test_garbled_parameter_file(tmp_path, change, message):
    text = (generate.CHANNEL / "trace_1mm.toml").read_text()
    assert change[0] in text
    path = tmp_path / "trace_1mm.toml"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(generate.ChannelError, match=message):
        generate.spice_text("trace_1mm", path)
