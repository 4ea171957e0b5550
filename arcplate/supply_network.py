"""Supply network of one die for a 17-lane slice, and the supply current of the 15 neighbour lanes."""

import os
from pathlib import Path

import numpy as np

from arcplate import bus, edges, prbs, spice
from channel import generate

UI = 125e-12
WORD = 8 * UI
T0 = 200e-12
WORD_PHASE = 50e-12
RAMP = 20e-12
SOURCE_OHMS = 1000
NEIGHBOUR_OHMS = 40
NEIGHBOUR_RAMP = 25e-12
PAD_FARADS = 120e-15
TRACE = "trace_4mm"

NOISE_ENV = "ARCPLATE_NOISE"
START_RAMP = 100e-12

# physical lane that the transistor lane stands for; the spare idles
VICTIM_LANE = 1
NEIGHBOUR_LANES = tuple(lane for lane in range(bus.LANES) if lane not in (VICTIM_LANE, bus.SPARE))

# current shapes on a 5 ps grid, which divides the UI, from 200 ps before a
# transition's slot to 300 ps after
STEP = 5e-12
BEFORE = 200e-12
AFTER = 300e-12

# ck rises half a UI after the dout edges, which trail the source edges at
# the trace's near end by 35 ps past a whole UI at tt
SAMPLE_DELAY = 100e-12

NETWORK = """.subckt supply_network board die vss params: decap=40p
* package and interposer planes, the slice's share of the die's supply balls and C4s
rpackage board package {30m*rscale}
lpackage package bumps 150p
* 12 microbumps in parallel, 25 mohm and 12 pH each
rbumps bumps bumped {2.1m*rscale}
lbumps bumped grid 1p
* upper-metal grid from the bump row across the slice's 0.5 mm to the lane circuits
rgrid grid die {0.3*rscale}
* MOS decap under the slice's routing at 10 fF/um2: 40 pF (4000 um2) on the
* receive die, and 120 pF (12000 um2) on the transmit die, whose drivers
* draw several mA in each edge's pulse
cdecap die vss {decap*cscale}
.ends supply_network
"""


class NoiseError(RuntimeError):
    pass


def mode():
    """None with the switch off, "network" with ARCPLATE_NOISE=1, and "ideal"
    with ARCPLATE_NOISE=ideal, which keeps ideal supplies and only adds the
    study's probes and figures."""
    text = os.environ.get(NOISE_ENV, "").strip().lower()
    if text in ("", "0"):
        return None
    if os.environ.get("SIGNOFF_HEADER"):
        raise NoiseError(f"{NOISE_ENV} is for design runs, not for runs under signoff")
    if text == "1":
        return "network"
    if text == "ideal":
        return "ideal"
    raise NoiseError(f"{NOISE_ENV} is 1, ideal or 0, not {text!r}")


def neighbour_bits(count):
    """Slot bits of every neighbour: the victim's slots advanced by the
    difference of the logic's lane offsets."""
    return {lane: prbs.prbs7(count, seed=prbs.seed_at_shift(
        (bus.lane_offset(lane) - bus.lane_offset(VICTIM_LANE)) % prbs.PERIOD))
        for lane in NEIGHBOUR_LANES}


# the current fit

def _uniform(t, current, start, stop, step=STEP):
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise NoiseError(f"time {t.shape} and current {current.shape} do not match")
    if not (np.isfinite(t).all() and np.isfinite(current).all()):
        raise NoiseError("time or current holds NaN or inf")
    if not (np.diff(t) > 0).all():
        raise NoiseError("time is not strictly increasing")
    if start < t[0] or stop > t[-1] or stop <= start:
        raise NoiseError(f"fit window {start:g} to {stop:g} s lies outside the record")
    grid = start + step * np.arange(int(round((stop - start) / step)))
    return grid, np.interp(grid, t, current)


def transitions(bits):
    """Slots whose bit differs from the one before: +1 rising, -1 falling, 0 none."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.isin(bits, (0, 1)).all():
        raise NoiseError("slot bits must be a 1-D record of 0 and 1")
    kind = np.zeros(bits.size, dtype=int)
    kind[1:] = np.asarray(bits[1:], int) - np.asarray(bits[:-1], int)
    return kind


def _design(grid, origin, kind, period, step):
    base_points = int(round(period / step))
    if abs(base_points * step - period) > 1e-3 * step:
        raise NoiseError(f"period {period:g} s is not a whole number of {step:g} s steps")
    width = int(round((BEFORE + AFTER) / step))
    matrix = np.zeros((grid.size, base_points + 2 * width))
    phase = np.rint(((grid - origin) % period) / step).astype(int) % base_points
    matrix[np.arange(grid.size), phase] = 1.0
    for slot in np.flatnonzero(kind):
        column = base_points + (0 if kind[slot] > 0 else width)
        first = origin + slot * UI - BEFORE
        index = np.rint((grid - first) / step).astype(int)
        inside = (index >= 0) & (index < width)
        matrix[np.flatnonzero(inside), column + index[inside]] = 1.0
    return matrix, base_points, width


def fit_shapes(t, current, origin, bits, period, start, stop, step=STEP):
    """Supply current of one lane as a part periodic in `period` from `origin`
    and one shape for each rising and each falling slot, by least squares over
    [start, stop]. Slot n starts at origin + n UI."""
    kind = transitions(bits)
    if np.count_nonzero(kind > 0) < 4 or np.count_nonzero(kind < 0) < 4:
        raise NoiseError("the record holds fewer than four rising and four falling slots")
    grid, sampled = _uniform(t, current, start, stop, step)
    matrix, base_points, width = _design(grid, origin, kind, period, step)
    used = matrix.any(axis=0)
    if not used[:base_points].all() or not used[base_points:].all():
        raise NoiseError("the fit window does not cover every point of the shapes")
    solution, _, rank, _ = np.linalg.lstsq(matrix, sampled, rcond=None)
    # one degree of freedom remains: a constant moved between the base and both shapes
    if rank < matrix.shape[1] - 1:
        raise NoiseError(f"current fit is rank {rank} of {matrix.shape[1]}")
    shapes = {"base": solution[:base_points], "rise": solution[base_points:base_points + width],
              "fall": solution[base_points + width:], "period": period, "step": step}
    residual = sampled - matrix @ solution
    shapes["rms_error"] = float(np.sqrt(np.mean(residual ** 2)))
    return shapes


def synthesise(shapes, origin, bits, stop):
    """Current on the shapes' grid from 0 to stop for slot bits starting at origin."""
    step = shapes["step"]
    grid = step * np.arange(int(np.ceil(stop / step)) + 1)
    kind = transitions(bits)
    matrix, _, width = _design(grid, origin, kind, shapes["period"], step)
    vector = np.concatenate([shapes["base"], shapes["rise"], shapes["fall"]])
    return grid, matrix @ vector


def neighbour_current(shapes, origin, count, stop):
    """Summed current of every neighbour lane, each on its own slot bits.

    The current rises from zero over START_RAMP, because the lane's operating
    point does not converge with it drawn at time zero. The neighbours then
    start with the lane's own clocks, and the network settles within a few ns.
    """
    total = None
    for bits in neighbour_bits(count).values():
        grid, current = synthesise(shapes, origin, bits, stop)
        total = current if total is None else total + current
    return grid, total * np.clip(grid / START_RAMP, 0.0, 1.0)


def current_source(name, node, grid, current):
    """A current source drawing `current` from node to ground."""
    lines, line = [], []
    for time, value in zip(grid, current):
        line.append(f"{time:.5e} {value:.5e}")
        if len(line) == 6:
            lines.append("+ " + " ".join(line))
            line = []
    if line:
        lines.append("+ " + " ".join(line))
    return f"i{name} {node} 0 pwl(\n" + "\n".join(lines) + ")"


# short runs of the lane's own blocks for the shapes

def bits_source(name, node, bits, start, period, ramp, high, ohms):
    points = [f"0 {high * bits[0]:.4g}"]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = start + index * period
            points.append(f"{edge - ramp / 2:.5e} {high * bits[index - 1]:.4g} "
                          f"{edge + ramp / 2:.5e} {high * bits[index]:.4g}")
    return (f"v{name} {name}_src 0 pwl(" + " ".join(points) + ")\n"
            f"r{name} {name}_src {node} {ohms}")


def clock_line(name, node, period, delay, supply, ohms=SOURCE_OHMS):
    high = period / 2 - RAMP
    return (f"v{name} {name}_src 0 pulse(0 {{{supply}}} {delay:.5e} {RAMP:.3e} {RAMP:.3e} "
            f"{high:.5e} {period:.5e})\nr{name} {name}_src {node} {ohms}")


def quiet_trace(near, far):
    """The 4 mm trace with both neighbour lines held low through their drivers."""
    return "\n".join([
        f"rquiet1 quiet1 0 {NEIGHBOUR_OHMS}", f"rquiet2 quiet2 0 {NEIGHBOUR_OHMS}",
        f"c{near} {near} 0 {PAD_FARADS:.4g}", f"c{far} {far} 0 {PAD_FARADS:.4g}",
        f"c{far}_cc {far} 0 5f",
        "cquiet1 quiet1 0 120f\ncquiet2 quiet2 0 120f\ncquietfar1 quietfar1 0 125f\n"
        "cquietfar2 quietfar2 0 125f",
        f"xtrace {near} quiet1 quiet2 {far} quietfar1 quietfar2 {TRACE}"])


def transmit_shape_deck(corner, count, tstop):
    """The lane's transmitter on PRBS7 words into the loaded trace, with its
    own supply, clocked as in the lane bench."""
    bits = prbs.prbs7(count)
    words = prbs.to_words(bits)
    high = spice.corner_supplies(corner)["vddtx"]
    lines = ["transmit slice supply current", spice.header_for(corner), spice.ESTIMATE_PARAMS,
             spice.cells_netlist(["serializer", "tx_driver"]),
             (spice.LANE / "tx_lane.sp").read_text(), generate.spice_text(TRACE),
             "vtx vddtx 0 {vddtx}"]
    for name, period in (("c1", WORD), ("c2", WORD / 2), ("c4", WORD / 4)):
        lines.append(clock_line(name, name, period, T0 - RAMP / 2, "vddtx"))
    for bit in range(8):
        lines.append(bits_source(f"d{bit}", f"d{bit}", words[:, bit], T0 + WORD_PHASE, WORD, RAMP,
                                 high, SOURCE_OHMS))
    lines.append(f"rstrong strong vddtx {SOURCE_OHMS}")
    lines.append("xtx d0 d1 d2 d3 d4 d5 d6 d7 c1 c2 c4 strong pad vddtx 0 tx_lane")
    lines.append(quiet_trace("pad", "far"))
    lines.append(spice.tran_control(f".tran 1p {tstop:.5e} 0 2p", "shape.dat", "v(pad) i(vtx)"))
    return "\n".join(lines)


def receive_shape_deck(corner, bits, tstop, code=64, width=7, max_step=2e-12):
    """The lane's receive slice on PRBS7 at the far end of the trace, with its
    own supply, the samplers' clocks mid-eye and reset released early."""
    supplies = spice.corner_supplies(corner)
    high, vdd = supplies["vddtx"], supplies["vdd"]
    lines = ["receive slice supply current", spice.header_for(corner), spice.ESTIMATE_PARAMS,
             spice.cells_netlist(["rx_frontend", "rx_bias", "deskew_line", "sampler", "deserializer"]),
             (spice.LANE / "rx_lane.sp").read_text(), generate.spice_text(TRACE),
             "vrx vdd 0 {vdd}",
             bits_source("data", "pad", bits, T0, UI, NEIGHBOUR_RAMP, high, NEIGHBOUR_OHMS),
             clock_line("ck", "ck", 2 * UI, T0 + SAMPLE_DELAY - RAMP / 2, "vdd"),
             clock_line("ckb", "ckb", 2 * UI, T0 + SAMPLE_DELAY + UI - RAMP / 2, "vdd")]
    # rstb rises 100 ps after a ck edge, inside the deserializer's window
    release = T0 + SAMPLE_DELAY + 4 * UI + 100e-12
    lines.append(f"vrstb rstb_src 0 pwl(0 0 {release:.4e} 0 {release + RAMP:.4e} {vdd})")
    lines.append(f"rrstb rstb_src rstb {SOURCE_OHMS}")
    for bit in range(width):
        lines.append(f"vk{bit} k{bit}_src 0 dc {vdd * ((code >> bit) & 1):.4f}\n"
                     f"rk{bit} k{bit}_src k{bit} {SOURCE_OHMS}")
    codes = " ".join(f"k{bit}" for bit in range(width))
    lines.append(f"xrx far ck ckb {codes} rstb q0 q1 q2 q3 q4 q5 q6 q7 ck1 0 0 0 0 0 vdd vdd 0 rx_lane")
    lines.append("\n".join(f"cgear{bit} q{bit} 0 {{0.59f+wire}}" for bit in range(8)))
    lines.append("cgearck ck1 0 {0.85f+wire}")
    lines.append(quiet_trace("pad", "far"))
    lines.append(spice.tran_control(f".tran 1p {tstop:.5e} 0 {max_step:.3e}", "shape.dat",
                                    "v(pad) i(vrx) v(xrx.dout) v(xrx.doutb)"))
    return "\n".join(lines)


def read_record(path, count):
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} was not written")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != count + 1:
        raise NoiseError(f"{path}: {data.shape}, expected {count + 1} columns")
    return data


def pad_phase(t, pad, swing, start):
    """Mean offset of the near pad's edges from the UI grid at T0, timed halfway
    up the first step as the lane bench does."""
    found = np.concatenate([edges.crossings(t, pad, 0.28 * swing, "rise"),
                            edges.crossings(t, pad, 0.72 * swing, "fall")])
    found = found[found > start]
    if found.size < 8:
        raise NoiseError(f"only {found.size} pad edges after {start:g} s")
    angle = 2 * np.pi * (found - T0) / UI
    mean = np.arctan2(np.sin(angle).mean(), np.cos(angle).mean())
    return float((mean % (2 * np.pi)) * UI / (2 * np.pi))


def transmit_shapes(corner, folder, words=12):
    """Shapes of the transmit slice's supply current at this corner."""
    tstop = T0 + WORD_PHASE + (words + 1) * WORD
    count = 8 * (words + 2)
    spice.run(transmit_shape_deck(corner, count, tstop), folder, "shape", tstop=tstop, timeout=1800)
    data = read_record(Path(folder) / "shape.dat", 2)
    t, pad, current = data[:, 0], data[:, 1], -data[:, 2]
    high = spice.corner_supplies(corner)["vddtx"]
    start = T0 + 3 * WORD
    phase = pad_phase(t, pad, high, start)
    origin = T0 + phase
    slots = int((t[-1] - origin) / UI) - 1
    ends = origin + (np.arange(slots) + 0.9) * UI
    bits = (np.interp(ends, t, pad) > high / 2).astype(int)
    shapes = fit_shapes(t, current, origin, bits, WORD, start, origin + (slots - 3) * UI)
    shapes.update(phase=phase, mean=float(np.mean(current[t > start])))
    return shapes


def receive_shapes(corner, folder, count=96, max_step=2e-12, settle=3 * WORD):
    """Shapes of the receive slice's supply current at this corner, against
    the source edges at the trace's near end."""
    bits = prbs.prbs7(count)
    tstop = T0 + count * UI
    spice.run(receive_shape_deck(corner, bits, tstop, max_step=max_step), folder, "shape",
              tstop=tstop, timeout=1800)
    data = read_record(Path(folder) / "shape.dat", 4)
    t, current = data[:, 0], -data[:, 2]
    start = T0 + settle
    shapes = fit_shapes(t, current, T0, bits, 2 * UI, start, tstop - AFTER)
    dout = edges.differential_crossings(t, data[:, 3], data[:, 4], "both")
    dout = dout[dout > start]
    if dout.size < 8:
        raise NoiseError(f"only {dout.size} dout edges in the receive shape run")
    angle = 2 * np.pi * (dout - T0) / UI
    shapes.update(dout_delay=float((np.arctan2(np.sin(angle).mean(), np.cos(angle).mean())
                                    % (2 * np.pi)) * UI / (2 * np.pi)),
                  mean=float(np.mean(current[t > start])))
    return shapes


# waveform measurements

def _window(t, v, start, stop, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise NoiseError(f"time {t.shape} and {name} {v.shape} do not match")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise NoiseError(f"time or {name} holds NaN or inf")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise NoiseError(f"{name} has fewer than two samples between {start:g} and {stop:g} s")
    return t[inside], v[inside]


def droop(t, supply, nominal, start, stop):
    """Worst dip of a supply below nominal (positive when below) and its peak
    to peak, over [start, stop], in volts."""
    _, v = _window(t, supply, start, stop, "supply")
    if not nominal > 0:
        raise NoiseError(f"nominal supply {nominal!r} is not positive")
    return float(nominal - v.min()), float(np.ptp(v))


def held_excursion(t, node, vh, vl, start, stop, settle=UI, guard=UI / 2):
    """Largest move of the held node from its hold level toward the middle of
    vh and vl, over [start, stop], at least settle after the node last crossed
    that middle and at least guard before it next does, so that the coupled
    steps of the data edges themselves are left out. Positive toward the
    threshold, in volts."""
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(wave, dtype=float) for wave in (node, vh, vl)]
    for name, wave in zip(("node", "vh", "vl"), arrays):
        _window(t, wave, start, stop, name)
    node, vh, vl = arrays
    if not (t[0] <= start - settle and np.all(vh > vl)):
        raise NoiseError("the record starts inside the settling time or vh is not above vl")
    middle = (vh + vl) / 2
    crossed = edges.crossings(t, node - middle, 0.0, "both")
    inside = (t >= start) & (t <= stop)
    following = np.searchsorted(crossed, t, side="right")
    since = np.where(following > 0, t - crossed[np.maximum(following - 1, 0)], np.inf)
    until = np.where(following < crossed.size, crossed[np.minimum(following, crossed.size - 1)] - t, np.inf)
    held = inside & (since >= settle) & (until >= guard)
    if np.count_nonzero(held) < 2:
        raise NoiseError("the node is never held between start and stop")
    toward = np.where(node > middle, vh - node, node - vl)
    return float(toward[held].max())
