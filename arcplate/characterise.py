"""Block characterisation for the link model, measured with ngspice at one corner.

Every run has its own folder below the characterisation folder. Parameters are
returned in a flat dictionary whose names carry their units (ps, mv, v,
per_ns); waveform tables are lists on the grid of step_dt_ps.
"""

import importlib
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

from arcplate import edges, spice, timing

UI = 125e-12
WORD = 8 * UI
RAMP = 20e-12
SOURCE_OHMS = 1000
PUSHOUT = 0.10
NEIGHBOUR_OHMS = 40
NEIGHBOUR_RAMP = 25e-12
PAD_OHMS = 50
# the receiver bench's source, which only charges the coupling capacitor
RECEIVER_OHMS = 5
STEP_DT = 0.5e-12
STEP_SPAN = 0.75e-9
# this lane's own sampler and deserializer clock pins on each phase, with wiring
CLOCK_PINS = 2.0e-15
# pad steps of the receiver run, and its one-UI pulses, as fractions of the
# transmit supply. The steps past the full swing reach the overdrive of a lane
# edge that its neighbours' crosstalk adds to (up to 67 mV at tt, against 56 mV
# from a full swing alone). The pad reaches the node only through the coupling
# capacitor, so its level beyond the supply does not matter.
FLIP_STEPS = (0.38, 0.45, 0.55, 0.62, 0.7, 0.78, 0.86, 0.93, 1.0, 1.15, 1.3)
PULSES = (1.0, 0.8)
# the held node moves about three quarters of h towards the threshold, where
# the feedback has weakened as it has when a flip is decided
HOLD_STEP = 0.18
# distances of the node from its level, positive towards the threshold, at
# which its relaxation rate is tabulated
RATE_GRID = np.arange(-100, 50, 5) * 1e-3
NOISE_BAND = (1e6, 200e9)


class CharacteriseError(RuntimeError):
    pass


def receiver_module():
    """arcplate.receiver, whose node probe and offset measurement the receiver runs use."""
    try:
        return importlib.import_module("arcplate.receiver")
    except ImportError as err:
        raise CharacteriseError(f"the receiver runs need arcplate.receiver, which is not available ({err})") from err


def corner_levels(corner):
    if corner not in spice.corners():
        raise CharacteriseError(f"unknown corner {corner!r}")
    supplies = spice.corner_supplies(corner)
    return supplies["vdd"], supplies["vddtx"]


def geometry(fins):
    return f"adej={{{fins}*ajunc}} asej={{{fins}*ajunc}} pdej={{{fins}*pjunc}} psej={{{fins}*pjunc}}"


def inverter(out, inp, fins=4, supply="vdd"):
    return (f"Nn_{out} {out} {inp} 0 0 nmos_lvt l=20n nfin={fins} {geometry(fins)}\n"
            f"Np_{out} {out} {inp} {supply} {supply} pmos_lvt l=20n nfin={fins} {geometry(fins)}")


def pwl_text(points):
    body = "\n".join(f"+ {t:.6e} {v:.5g}" for t, v in points)
    return f"pwl(\n{body})"


def nrz_points(bits, start, period, ramp, high, low=0.0):
    """PWL corners of an NRZ waveform whose bit n starts at start + n * period."""
    points = [(0.0, low + (high - low) * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = start + index * period
            points.append((edge - ramp / 2, low + (high - low) * bits[index - 1]))
            points.append((edge + ramp / 2, low + (high - low) * bits[index]))
    return points


def read_table(path, columns):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as err:
        raise CharacteriseError(f"cannot read {path}: {err}") from err
    if data.ndim != 2 or data.shape[1] != len(columns) + 1:
        raise CharacteriseError(f"{path}: expected {len(columns) + 1} columns, got {data.shape}")
    table = {"time": data[:, 0]}
    table.update({name: data[:, index + 1] for index, name in enumerate(columns)})
    return table


def deskew_bit_count(text):
    try:
        return spice.code_width(text)
    except spice.SpiceError as err:
        raise CharacteriseError(str(err)) from err


# sampler: setup and hold at 10% clock-to-q push-out

def sampler_deck(kind, offsets, name, corner, max_step=0.25e-12):
    """Setup or hold sweep of one sampler, driven as in the lane.

    Cycle pairs share one offset, so each offset is tried with rising and
    falling data. Setup: data reaches its new value offset before the clock.
    Hold: data leaves the captured value offset after the clock. The offsets
    written here are at the source; the measured ones are taken from the run.
    """
    vdd, _ = corner_levels(corner)
    period = WORD / 4
    first = 4 * period
    clock_times = first + np.arange(2 * len(offsets) + 2) * period
    data_edges = [] if kind == "setup" else [first + period / 2]
    for index, offset in enumerate(np.repeat(offsets, 2)):
        clock = clock_times[index + 1]
        data_edges.append(clock - offset if kind == "setup" else clock + offset)
    points = [(0.0, 0.0)]
    level = 0.0
    for edge in data_edges:
        points.append((edge - RAMP / 2, level))
        level = vdd - level
        points.append((edge + RAMP / 2, level))
    pwl = "\n".join(f"+ {t:.5e} {v:.4g}" for t, v in points)
    tstop = clock_times[-1] + period
    deck = f"""sampler {kind} sweep
{spice.header_for(corner)}{spice.ESTIMATE_PARAMS}{spice.cells_netlist(["sampler"])}
vdd vdd 0 {{vdd}}
vdata data_src 0 pwl(
{pwl})
rdata data_src data {SOURCE_OHMS}

* data reaches the sampler through inverters as in the lane
{inverter("datab", "data")}
{inverter("d", "datab")}
{inverter("db", "d")}
vclock ck_src 0 pulse(0 {{vdd}} {first - RAMP / 2:.5e} {RAMP:.3e} {RAMP:.3e} {period / 2 - RAMP:.5e} {period:.5e})
rclock ck_src ck 200
xsampler d db ck q vdd 0 sampler
cq q 0 1f
{spice.tran_control(f".tran 0.25p {tstop:.5e} 0 {max_step:.4e}", f"{name}.dat", "v(d) v(db) v(ck) v(q)")}"""
    return deck, tstop


def sweep_sampler(kind, offsets, folder, corner, max_step=0.25e-12):
    """Measured offsets and clock-to-q for rising and falling data."""
    name = f"sampler_{kind}_{len(offsets)}"
    deck, tstop = sampler_deck(kind, offsets, name, corner, max_step)
    spice.run(deck, folder, name, tstop=tstop)
    data = np.loadtxt(Path(folder) / f"{name}.dat", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 5:
        raise CharacteriseError(f"{name}.dat: expected 5 columns, got {data.shape}")
    vdd, _ = corner_levels(corner)
    return sweep_delays(*(data[:, column] for column in range(5)), kind, 2 * len(offsets), vdd=vdd)


def sweep_delays(t, d, db, ck, q, kind, cycles, vdd=None):
    """Offset of the data edge from each swept clock edge, and clock-to-q.

    The first clock edge only settles the sampler. A missed capture gives inf.
    Without vdd the clock's own swing sets the mid-rail level.
    """
    if vdd is None:
        vdd = float(np.max(ck) + np.min(ck))
    clock_edges = edges.crossings(t, ck, vdd / 2, "rise")
    data_edges = edges.differential_crossings(t, d, db, "both")
    q_edges = edges.crossings(t, q, vdd / 2, "both")
    if clock_edges.size < cycles + 1 or data_edges.size < cycles:
        raise CharacteriseError(f"sampler sweep has {clock_edges.size} clock and {data_edges.size} "
                                f"data edges for {cycles} cycles")
    period = WORD / 4
    measured, delays = [], []
    for index in range(cycles):
        clock = clock_edges[index + 1]
        near = data_edges[np.argmin(np.abs(data_edges - clock))]
        measured.append(clock - near if kind == "setup" else near - clock)
        later = q_edges[(q_edges > clock) & (q_edges < clock + period)]
        delays.append(later[0] - clock if len(later) else np.inf)
    measured, delays = np.array(measured), np.array(delays)

    # a missed capture leaves q out of step, so later cycles of that sweep mean nothing
    for parity in (0, 1):
        failed = np.flatnonzero(~np.isfinite(delays[parity::2]))
        if failed.size:
            delays[parity::2][failed[0]:] = np.inf
    return measured, delays


def characterise_sampler(folder, corner, coarse=None, fine_step=0.25e-12, max_step=0.25e-12):
    """Setup and hold at 10% clock-to-q push-out, worst of both data edges.

    A 2 ps sweep brackets the offset where clock-to-q first passes the
    push-out, and a 0.25 ps sweep inside the bracket resolves it. The link
    model's characterisation passes a narrower coarse sweep, a 0.5 ps fine
    step and a longer time step to save time.
    """
    result = {}
    for kind in ("setup", "hold"):
        coarse = np.arange(30, -22, -2) * 1e-12 if coarse is None else np.asarray(coarse, dtype=float)
        measured, delays = sweep_sampler(kind, coarse, folder, corner, max_step)
        brackets = []
        for parity in (0, 1):
            times = delays[parity::2]
            beyond = np.flatnonzero(~np.isfinite(times) | (times > (1 + PUSHOUT) * times[0]))
            if not beyond.size:
                raise CharacteriseError(f"sampler {kind} sweep never pushed out down to {coarse[-1]:g} s")
            if beyond[0] == 0 or not np.isfinite(times[0]):
                raise CharacteriseError(f"sampler {kind} sweep pushed out at its safest offset")
            brackets.append(beyond[0])
        fine = np.arange(coarse[min(brackets) - 1], coarse[max(brackets)] - 1e-15, -fine_step)
        fine_measured, fine_delays = sweep_sampler(kind, fine, folder, corner, max_step)
        result[kind] = worst_pushout(coarse, measured, delays, fine, fine_measured, fine_delays)
        result[f"clk_to_q_{kind}"] = float(np.min(delays[np.isfinite(delays)]))
    return result


def worst_pushout(coarse, measured, delays, fine, fine_measured, fine_delays):
    """Push-out offset of rising data (even cycles) and of falling data (odd
    cycles) from the coarse points outside the fine sweep and the fine
    points, and the larger of the two, which the sampler needs."""
    worst = []
    for parity in (0, 1):
        keep = coarse > fine[0] + 0.1e-12
        offsets = np.concatenate([measured[parity::2][keep], fine_measured[parity::2]])
        times = np.concatenate([delays[parity::2][keep], fine_delays[parity::2]])
        worst.append(timing.pushout_point(offsets, times, PUSHOUT))
    return max(worst)


# measurements on waveforms

def edge_delays(t, reference, signal, reference_level, signal_level, edge, window=UI):
    """Delay from each signal crossing back to the latest reference crossing
    within window before it; both edges of the reference count."""
    out = edges.crossings(t, signal, signal_level, edge)
    ref = edges.crossings(t, reference, reference_level, "both")
    delays = []
    for time_out in out:
        earlier = ref[(ref < time_out) & (ref > time_out - window)]
        if earlier.size:
            delays.append(time_out - earlier[-1])
    if not delays:
        raise CharacteriseError(f"no {edge} crossing follows a reference edge within {window:g} s")
    return np.array(delays)


def step_response(t, v, t_edge, span=STEP_SPAN, dt=STEP_DT):
    """Waveform after t_edge on a uniform grid, less its value at t_edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= t_edge < t[-1] - span:
        raise CharacteriseError(f"edge at {t_edge:g} s leaves no {span:g} s of record")
    grid = t_edge + np.arange(int(round(span / dt)) + 1) * dt
    return np.interp(grid, t, v) - np.interp(t_edge, t, v)


def settled(response, fraction=0.01, tail=100e-12, dt=STEP_DT):
    """A step response has settled when its last tail moves less than fraction of its end value."""
    count = max(int(round(tail / dt)), 2)
    end = response[-count:]
    return np.ptp(end) <= fraction * max(abs(response[-1]), 1e-12)


def ramp_20_80(t, v, start, stop, low, high):
    """20-80% edge time of one transition between start and stop."""
    window = (t >= start) & (t <= stop)
    rising = high > low
    kind = "rise" if rising else "fall"
    first = edges.crossings(t[window], v[window], low + 0.2 * (high - low), kind)
    second = edges.crossings(t[window], v[window], low + 0.8 * (high - low), kind)
    if first.size == 0 or second.size == 0:
        raise CharacteriseError(f"no 20% or 80% crossing of a {kind} between {start:g} and {stop:g} s")
    return second[0] - first[0]


def relax(t, v_pad, alpha, tau, rest, start):
    """Node of a coupled input: it follows alpha times the pad and relaxes to rest with tau."""
    t = np.asarray(t, dtype=float)
    v_pad = np.asarray(v_pad, dtype=float)
    node = np.empty_like(t)
    node[0] = start
    decay = np.exp(-np.diff(t) / tau)
    gain = np.where(np.diff(t) > 0, tau / np.diff(t) * (1 - decay), 1.0)
    steps = alpha * np.diff(v_pad) * gain
    for index in range(1, t.size):
        node[index] = rest + (node[index - 1] - rest) * decay[index - 1] + steps[index - 1]
    return node


def fit_relaxation(t, v_pad, v_node, rest):
    """alpha and tau_fb from a pad step that leaves the node on the same side
    of its threshold: least squares of the relaxation against the record."""
    t = np.asarray(t, dtype=float)
    v_pad = np.asarray(v_pad, dtype=float)
    v_node = np.asarray(v_node, dtype=float)
    if t.size < 10 or v_pad.shape != t.shape or v_node.shape != t.shape:
        raise CharacteriseError("relaxation record is too short or misshapen")
    swing = np.ptp(v_pad)
    if swing <= 0 or np.ptp(v_node) <= 0:
        raise CharacteriseError("pad or node does not move in the relaxation record")

    def residual(x):
        alpha, tau = x[0], math.exp(x[1])
        return relax(t, v_pad, alpha, tau, rest, v_node[0]) - v_node

    guess_alpha = np.max(np.abs(v_node - rest)) / swing
    best = None
    for tau_guess in (20e-12, 60e-12, 200e-12):
        found = optimize.least_squares(residual, [guess_alpha, math.log(tau_guess)], method="lm")
        if best is None or found.cost < best.cost:
            best = found
    alpha, tau = best.x[0], math.exp(best.x[1])
    error = np.sqrt(np.mean(best.fun ** 2))
    if not (0 < alpha < 1) or not (0.1e-12 < tau < 10e-9) or error > 0.05 * np.ptp(v_node):
        raise CharacteriseError(f"relaxation fit failed: alpha {alpha:.3g}, tau {tau:.3g} s, "
                                f"rms error {error:.3g} V")
    return alpha, tau


def node_step(level, rest, high, change, dt, alpha, grid, rates):
    """One step of the node: it follows alpha times the pad change and relaxes
    towards rest at the rate (1/s) that the table gives at its distance from
    rest, counted positive towards the threshold."""
    distance = (rest - level) if high else (level - rest)
    rate = np.interp(distance, grid, rates)
    decay = math.exp(-rate * dt)
    gain = alpha * (1 - decay) / (rate * dt) if rate * dt != 0 else alpha
    return rest + (level - rest) * decay + change * gain


def node_crossings(t, node, threshold, state, vh, vl, alpha, grid, rates, taus, v_pad, window=UI):
    """Threshold crossings of the modelled node and the overdrive of each.

    The node follows alpha times the pad and relaxes to vh while latched high
    and to vl while latched low, at the rates of rates["vh"] and rates["vl"]
    against the distance from that level (grid). The overdrive is the peak
    excursion past the threshold, within window after the crossing, of the
    node left relaxing to its old level with that side's tau_fb (taus["vh"]
    or taus["vl"]), which is how the model defines it.
    """
    t = np.asarray(t, dtype=float)
    v_pad = np.asarray(v_pad, dtype=float)
    level = node
    found = []
    index = 1
    while index < t.size:
        dt = t[index] - t[index - 1]
        rest = vh if state else vl
        table = rates["vh"] if state else rates["vl"]
        level_next = node_step(level, rest, state, v_pad[index] - v_pad[index - 1], dt, alpha, grid, table)
        crossed = (level_next < threshold) if state else (level_next >= threshold)
        if crossed:
            when = t[index - 1] + (threshold - level) / (level_next - level) * dt
            free = level_next
            peak = abs(free - threshold)
            stop = np.searchsorted(t, when + window)
            tau = taus["vh"] if state else taus["vl"]
            for later in range(index + 1, min(stop, t.size)):
                free = node_step(free, rest, state, v_pad[later] - v_pad[later - 1], t[later] - t[later - 1],
                                 alpha, grid[:2], np.full(2, 1 / tau))
                excursion = (threshold - free) if state else (free - threshold)
                if excursion < peak:
                    break
                peak = excursion
            state = not state
            found.append((when, state, peak))
        level = level_next
        index += 1
    return found


def relaxation_rates(t, pad, node, high, valid, vh, vl, alpha, grid):
    """Relaxation rate (1/s) of the node against its distance from its level.

    high and valid mark the intervals between samples where the latch holds a
    one and where it holds a steady state at all. Each grid point takes the
    median, over the intervals near it, of the node's own rate of movement
    (less alpha times the pad's) over its distance from the level. Points with too
    few intervals, and those within 2 mV of the level, take their nearest
    measured neighbours' rates.
    """
    t, pad, node = (np.asarray(values, dtype=float) for values in (t, pad, node))
    middle = (node[1:] + node[:-1]) / 2
    drive = (np.diff(node) - alpha * np.diff(pad)) / np.diff(t)
    half = (grid[1] - grid[0]) / 2
    result = {}
    for name, state, rest, sign in (("vh", True, vh, 1), ("vl", False, vl, -1)):
        chosen = valid & (high == state)
        distance = sign * (rest - middle[chosen])
        pull = sign * drive[chosen]
        rates = np.full(grid.size, np.nan)
        for point, centre in enumerate(grid):
            near = (np.abs(distance - centre) < half) & (np.abs(distance) > 1e-3)
            if near.sum() >= 3 and abs(centre) >= 2e-3:
                rates[point] = np.median(pull[near] / distance[near])
        measured = np.flatnonzero(np.isfinite(rates))
        if measured.size < 3:
            raise CharacteriseError(f"only {measured.size} points of the node's relaxation at {name}")
        rates = np.interp(np.arange(grid.size), measured, rates[measured])
        # near the threshold the latch may regenerate, so only the rates at and
        # beyond the level must pull back
        if (rates[grid <= 0] <= 0).any():
            raise CharacteriseError(f"the node does not relax towards {name} from beyond it")
        result[name] = rates
    return result


def delay_table(flips, rises, falls, window=UI):
    """Receiver delay from each modelled flip to the output edge of its direction
    that follows it, against the flip's overdrive. A flip that the transistors
    did not make within window is a marginal step and is left out, and so is a
    point whose delay falls below that of a larger overdrive by more than
    0.5 ps: near the threshold the modelled flip time is least certain."""
    table = {"rise": [], "fall": []}
    found = {"rise": np.asarray(rises, dtype=float), "fall": np.asarray(falls, dtype=float)}
    for when, rising, overdrive in flips:
        kind = "rise" if rising else "fall"
        later = found[kind][(found[kind] > when - 10e-12) & (found[kind] < when + window)]
        if later.size:
            table[kind].append((overdrive, later[0] - when))
    for name, rows in table.items():
        rows.sort()
        kept = []
        for row in reversed(rows):
            if not kept or row[1] >= kept[-1][1] - 0.5e-12:
                kept.append(row)
        table[name] = kept[::-1]
        if len(kept) < 3:
            raise CharacteriseError(f"only {len(kept)} {name} points of receiver delay")
    return table


def code_weights(delays):
    """Delay at code 0 and each bit's weight.

    delays[0] holds the edge delays at code 0 and delays[k + 1] those with bit
    k alone set, each as {"rise": array, "fall": array}. Code 0 needs both
    directions; a bit's weight is its shift from code 0 in the directions it has.
    """
    if len(delays) < 2:
        raise CharacteriseError("bit weights need code 0 and at least one bit")
    if any(not len(delays[0].get(name, ())) for name in ("rise", "fall")):
        raise CharacteriseError("code 0 lacks a rising or a falling edge")
    base = {name: float(np.mean(delays[0][name])) for name in ("rise", "fall")}
    weights = []
    for bit, run in enumerate(delays[1:]):
        shifts = [np.mean(run[name]) - base[name] for name in ("rise", "fall") if len(run.get(name, ()))]
        if not shifts:
            raise CharacteriseError(f"bit {bit} has no edge")
        weights.append(np.mean(shifts))
    return base, np.array(weights)


def pattern_jitter(run):
    """Widest spread of the delays of one edge direction."""
    if any(len(run.get(name, ())) < 2 for name in ("rise", "fall")):
        raise CharacteriseError("pattern jitter needs two edges of each direction")
    return max(float(np.ptp(run["rise"])), float(np.ptp(run["fall"])))


def duty_errors(ck_rises, ckb_rises, period=2 * UI):
    """(ckb rise - ck rise) less half a period, for each ck rise that a ckb rise follows within a period."""
    ck_rises = np.asarray(ck_rises, dtype=float)
    ckb_rises = np.asarray(ckb_rises, dtype=float)
    gaps = []
    for rise in ck_rises:
        later = ckb_rises[(ckb_rises > rise) & (ckb_rises < rise + period)]
        if later.size:
            gaps.append(later[0] - rise)
    if not gaps:
        raise CharacteriseError("no ckb rise follows a ck rise within a period")
    return np.array(gaps) - period / 2


# transmitter, channel and crosstalk

T0 = 200e-12
# bits at which the victim toggles: it rises on a c4 falling edge at bit 6 and
# falls on a rising edge at bit 13, each from a settled line; then a one-UI
# high pulse and, from high, a one-UI low pulse, whose second edges show what
# the driver does differently a UI after its last edge. Each neighbour then
# rises and later falls with the victim held low, and again once the victim
# has risen at bit 66 and settled, because the victim's driver need not hold
# its pad as firmly high as low, nor against a push as against a pull. A
# crosstalk response settles within 0.3 mV in 280 ps at ss, so the neighbours'
# edges come four bits apart.
VICTIM_EDGES = (6, 13, 20, 21, 28, 35, 36, 43, 66)
NEIGHBOUR_EDGES = {"n1": (50, 58, 73, 81), "n2": (54, 62, 77, 85)}
CHANNEL_BITS = 89
XTALK_LEAD = 20e-12
# A near pad on the 4 mm trace first steps to about 0.56 of the swing and
# reaches the rail only when the far end's reflection returns. Mid-swing
# falls on that shelf, which put the driver delay 30 ps late at ss, so the
# driver and the neighbours' crosstalk are timed halfway up the first step.
FIRST_STEP = (0.28, 0.72)
XTALK_SPAN = 450e-12
XTALK_SETTLED = 0.3e-3
CHANNEL_COLUMNS = ["c4", "c4q", "q", "qc", "txpad", "rxpad", "n1_tx", "n2_tx"]


def serial_bits():
    bits = np.zeros(CHANNEL_BITS, dtype=np.uint8)
    for edge in VICTIM_EDGES:
        bits[edge:] ^= 1
    return bits


def short_run_correction(t, v, first, second, settled_first, settled_second, span=STEP_SPAN, dt=STEP_DT):
    """What a second edge one UI after the first adds beyond two settled steps.

    first and second are the q crossings of the pulse's edges; the settled
    steps are responses from their own q crossings on the grid of dt. The
    result is on that grid from the second crossing.
    """
    grid = np.arange(int(round(span / dt)) + 1) * dt
    steps = np.arange(len(settled_first)) * dt
    record = step_response(t, v, first, span=span + (second - first), dt=dt)
    after = grid + (second - first)
    measured = np.interp(after, np.arange(record.size) * dt, record)
    expected = (np.interp(after, steps, settled_first, right=settled_first[-1])
                + np.interp(grid, steps, settled_second, right=settled_second[-1]))
    return measured - expected


def receiver_load():
    """Next stage of a receiver: the input buffer of deskew_line or clock_buffer."""
    return f""".subckt receiver_load in vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2 {geometry(2)}
Np out in vdd vdd pmos_lvt l=20n nfin=2 {geometry(2)}
Cwout out vss {{wire}}
Cnext out vss 0.5f
.ends receiver_load
"""


def channel_deck(corner, trace, netlist=None):
    from channel import generate
    _, vddtx = corner_levels(corner)
    bits = serial_bits()
    tstop = T0 + (CHANNEL_BITS + 1) * UI

    # the last stage samples an even and odd pair on each c4 falling edge and
    # sends even while c4 is low; pairs change on the c4 rising edge before
    even, odd = bits[0::2], bits[1::2]
    lines = [f"transmitter and {trace} edges", spice.header_for(corner), spice.ESTIMATE_PARAMS,
             netlist if netlist is not None else spice.cells_netlist(["serializer", "tx_driver", "rx_frontend", "rx_bias"]),
             generate.spice_text(trace), receiver_load(),
             "vtx vddtx 0 {vddtx}", "vrx vdd 0 {vdd}", f"rstrong strong vddtx {SOURCE_OHMS}"]
    for name, delay in (("c4", T0), ("c4q", T0 + UI / 2)):
        lines.append(f"v{name} {name}_src 0 pulse(0 {{vddtx}} {delay - RAMP / 2:.5e} {RAMP:.3e} {RAMP:.3e} "
                     f"{UI - RAMP:.5e} {2 * UI:.5e})")
        lines.append(f"r{name} {name}_src {name} {SOURCE_OHMS}")
    for name, column in (("even", even), ("odd", odd)):
        points = nrz_points(column, T0, 2 * UI, RAMP, vddtx)
        lines.append(f"v{name} {name}_src 0 {pwl_text(points)}")
        lines.append(f"r{name} {name}_src {name} {SOURCE_OHMS}")

    # data lane: last serializer stage, strong driver, pads, trace, receiver
    lines += ["xser even odd c4 q vddtx 0 serializer_half_rate",
              "xdrv q strong txpad vddtx 0 tx_driver",
              "ctxpad txpad 0 120f", "crxpad rxpad 0 120f",
              f"xtrace txpad n1_tx n2_tx rxpad n1_rx n2_rx {trace}",
              "xbias vh vl 0 0 0 0 vdd vdd 0 rx_bias", "xfront rxpad rxout vh vl 0 vdd 0 rx_frontend",
              "xload rxout vdd 0 receiver_load"]

    # neighbours: bench sources as in the lane bench
    for name, toggles in NEIGHBOUR_EDGES.items():
        column = np.zeros(CHANNEL_BITS, dtype=np.uint8)
        for bit in toggles:
            column[bit:] ^= 1
        points = nrz_points(column, T0, UI, NEIGHBOUR_RAMP, vddtx)
        lines += [f"v{name} {name}_src 0 {pwl_text(points)}",
                  f"r{name} {name}_src {name}_tx {NEIGHBOUR_OHMS}",
                  f"c{name}_tx {name}_tx 0 120f", f"c{name}_rx {name}_rx 0 120f", f"c{name}_cc {name}_rx 0 5f"]

    # clock replica of the last stage, its driver loaded with the pads and the trace's capacitance
    lines += ["xclock vddtx 0 c4q qc vddtx 0 serializer_half_rate",
              "xdrvc qc strong clkpad vddtx 0 tx_driver",
              "cclkpad clkpad 0 960f"]
    probes = "v(c4) v(c4q) v(q) v(qc) v(txpad) v(rxpad) v(n1_tx) v(n2_tx)"
    lines.append(spice.tran_control(f".tran 1p {tstop:.5e} 0 2p", "channel.dat", probes))
    return "\n".join(lines), tstop


def channel_parameters(table, vddtx):
    """Serializer and driver delays, far-pad step responses and crosstalk from the channel run."""
    t = table["time"]
    half = vddtx / 2
    # the latches start from the operating point, so the leading bits are left out
    late = t > T0 + 4 * UI
    q_edges = edges.crossings(t[late], table["q"][late], half, "both")
    if q_edges.size != len(VICTIM_EDGES):
        raise CharacteriseError(f"serializer output has {q_edges.size} edges, expected {len(VICTIM_EDGES)}")
    settled_edges = {"rise": q_edges[0], "fall": q_edges[1]}
    result = {}
    # delays are means over the victim's steps and pulses, before the neighbours
    # switch, because one settled edge more moves the driver's mean by 2 ps at ss
    pulses = late & (t < T0 + min(min(toggles) for toggles in NEIGHBOUR_EDGES.values()) * UI)

    # c4 to q, and c4q to q of the clock replica, by q direction
    for name, clock, out in (("ser", "c4", "q"), ("serq", "c4q", "qc")):
        for kind in ("rise", "fall"):
            delays = edge_delays(t[pulses], table[clock][pulses], table[out][pulses], half, half, kind)
            result[f"{name}_{kind}_ps"] = float(np.mean(delays)) * 1e12

    # driver: q to halfway up the near pad's first step
    for kind, level in zip(("rise", "fall"), FIRST_STEP):
        delays = edge_delays(t[pulses], table["q"][pulses], table["txpad"][pulses], half, level * vddtx, kind)
        result[f"drv_{kind}_ps"] = float(np.mean(delays)) * 1e12

    # far-pad steps from the q crossing
    for kind in ("rise", "fall"):
        edge = settled_edges[kind]
        response = step_response(t, table["rxpad"], edge)
        if not settled(response):
            raise CharacteriseError(f"far pad {kind} step has not settled after {STEP_SPAN:g} s")
        result[f"pad_{kind}_v"] = response.tolist()
        start = float(np.interp(edge, t, table["rxpad"]))
        result[f"pad_{kind}_20_80_ps"] = ramp_20_80(t, table["rxpad"], edge, edge + 4 * UI,
                                                    start, start + response[-1]) * 1e12

    # second edges of the one-UI pulses
    for kind, first, second, earlier in (("fall", 2, 3, "rise"), ("rise", 5, 6, "fall")):
        result[f"pad_{kind}_short_v"] = short_run_correction(
            t, table["rxpad"], q_edges[first], q_edges[second], result[f"pad_{earlier}_v"],
            result[f"pad_{kind}_v"]).tolist()

    for name in NEIGHBOUR_EDGES:
        found = crosstalk_responses(t, table["rxpad"], table[f"{name}_tx"], vddtx, name)
        if len(found) != 4:
            raise CharacteriseError(f"neighbour {name} has {len(found)} edges, expected a rise and a fall "
                                    "with the victim low and again with it high")
        crossings = edges.crossings(t, table[f"{name}_tx"], vddtx / 2, "both")
        victim = np.interp(crossings, t, table["rxpad"]) > vddtx / 2
        if victim.tolist() != [False, False, True, True]:
            raise CharacteriseError(f"the victim is high at {victim.astype(int).tolist()} of neighbour {name}'s "
                                    "edges, expected low at the first two and high at the last two")
        for level, (rise, fall) in (("", found[:2]), ("_high", found[2:])):
            result[f"xtalk_{name}{level}_v"] = rise.tolist()
            result[f"xtalk_{name}_fall{level}_v"] = fall.tolist()
    result["step_dt_ps"] = STEP_DT * 1e12
    result["xtalk_lead_ps"] = XTALK_LEAD * 1e12
    return result


def crosstalk_responses(t, victim, neighbour, swing, name):
    """The victim pad's responses to the neighbour's edges, which rise and
    fall in turn, each from XTALK_LEAD before the neighbour's near pad
    crosses halfway up its first step. Each record starts after the one
    before has ended."""
    rises = edges.crossings(t, neighbour, FIRST_STEP[0] * swing, "rise")
    falls = edges.crossings(t, neighbour, FIRST_STEP[1] * swing, "fall")
    if rises.size < 1 or rises.size != falls.size:
        raise CharacteriseError(f"neighbour {name} has {rises.size} rising and {falls.size} falling near-pad "
                                "crossings, expected one of each or more in pairs")
    crossings = np.ravel(np.column_stack([rises, falls]))
    if (np.diff(crossings) <= 0).any():
        raise CharacteriseError(f"neighbour {name} does not rise first and then fall in turn")
    close = np.flatnonzero(np.diff(crossings) < XTALK_SPAN)
    if close.size:
        raise CharacteriseError(f"neighbour {name} switches {np.diff(crossings)[close[0]] * 1e12:.0f} ps after "
                                f"its edge before, inside the {XTALK_SPAN * 1e12:.0f} ps of that edge's response")
    responses = tuple(step_response(t, victim, crossing - XTALK_LEAD, span=XTALK_SPAN) for crossing in crossings)
    tail = int(round(100e-12 / STEP_DT))
    for response in responses:
        if np.ptp(response[-tail:]) > XTALK_SETTLED:
            raise CharacteriseError(f"neighbour {name}'s crosstalk still moves by "
                                    f"{np.ptp(response[-tail:]) * 1e3:.2f} mV over the last 100 ps of its "
                                    f"{XTALK_SPAN * 1e12:.0f} ps record")
    return responses


def run_channel(corner, folder, trace):
    _, vddtx = corner_levels(corner)
    deck, tstop = channel_deck(corner, trace)
    spice.run(deck, folder, "channel", tstop=tstop)
    return channel_parameters(read_table(Path(folder) / "channel.dat", CHANNEL_COLUMNS), vddtx)


# receiver: coupling, hold levels, feedback and delay against overdrive

SEGMENT = 400e-12


def receiver_steps(vddtx):
    """Pad steps as (time, change): one a segment to set high, two small steps
    there, set low, two small steps there, then pairs of steps that may flip
    the latch; last, one-UI pulses high and low, whose second flip starts
    before the node has settled, as a short bit does in traffic."""
    small = HOLD_STEP * vddtx
    levels = [vddtx, vddtx - small, vddtx, 0.0, small, 0.0]
    for fraction in FLIP_STEPS:
        levels += [fraction * vddtx, 0.0]
    steps, level = [], 0.0
    for index, target in enumerate(levels):
        steps.append((T0 + index * SEGMENT, target - level))
        level = target
    start = T0 + len(levels) * SEGMENT
    for fraction in PULSES:
        swing = fraction * vddtx
        steps += [(start, swing), (start + UI, -swing), (start + SEGMENT, swing),
                  (start + 2 * SEGMENT, -swing), (start + 2 * SEGMENT + UI, swing), (start + 3 * SEGMENT, -swing)]
        start += 4 * SEGMENT
    return steps, start


def edge_shapes(params, span=SEGMENT - 50e-12):
    """The far pad's rising and falling edges from the channel run, each from 0
    to 1, started where it leaves its old level and held at 1 after span."""
    shapes = {}
    for kind in ("rise", "fall"):
        response = np.asarray(params[f"pad_{kind}_v"], dtype=float)
        shape = response / response[-1]
        start = max(int(np.argmax(shape > 1e-3)) - 1, 0)
        shape = shape[start:start + int(round(span / STEP_DT))]
        shapes[kind] = np.append(shape, 1.0)
    return shapes


def receiver_deck(corner, shapes):
    receiver = receiver_module()
    supply, vddtx = corner_levels(corner)
    text = spice.cells_netlist(["rx_frontend", "rx_bias"])
    steps, tstop = receiver_steps(vddtx)

    # the steps' edges superposed on a 2 ps grid
    grid = np.arange(0.0, tstop, 2e-12)
    pad = np.zeros_like(grid)
    for when, change in steps:
        shape = shapes["rise" if change > 0 else "fall"]
        pad += change * np.interp(grid - when, np.arange(shape.size) * STEP_DT, shape, left=0.0, right=1.0)
    points = list(zip(grid, pad))
    low, high = supply / 2 - 0.1, supply / 2 + 0.1
    lines = ["receiver steps and threshold", spice.header_for(corner), spice.ESTIMATE_PARAMS, text,
             receiver.probe_frontend(text), receiver_load(),
             "vdd vdd 0 {vdd}",
             "* the source gives the far pad's own edges, pad capacitance included",
             f"vpad pad_src 0 {pwl_text(points)}",
             f"rpad pad_src pad {RECEIVER_OHMS}",
             "xbias vh vl 0 0 0 0 vdd vdd 0 rx_bias",
             "xfront pad out vh vl 0 vdd 0 node rx_frontend_probe",
             "xload out vdd 0 receiver_load",
             "* threshold: a second receiver with its node forced",
             "vnode fnode 0 0",
             "xfbias fvh fvl 0 0 0 0 vdd vdd 0 rx_bias",
             "xforced 0 fout fvh fvl 0 vdd 0 fnode rx_frontend_probe",
             "xfload fout vdd 0 receiver_load",
             ".control",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             f"dc vnode {low:.4f} {high:.4f} 0.25m",
             "wrdata threshold.dat v(fout) v(fvh) v(fvl)",
             f"tran 0.5p {tstop:.5e} 0 1p",
             "wrdata receiver.dat v(pad) v(node) v(out) v(vh) v(vl)",
             "let tran_end = time[length(time)-1]", "print tran_end",
             "quit 0", ".endc", ".end", ""]
    return "\n".join(lines), tstop


def receiver_parameters(table, sweep, vdd):
    """alpha, h, tau_fb on each side, the threshold and the delay table."""
    receiver = receiver_module()
    node_sweep, fout, fvh, fvl = sweep
    threshold_offset = float(receiver.offsets_from_sweep(node_sweep, fout, fvh, fvl, vdd)[0])

    t = table["time"]
    vh = float(np.median(table["vh"]))
    vl = float(np.median(table["vl"]))
    result = {"h_mv": (vh - vl) / 2 * 1e3, "threshold_mv": threshold_offset * 1e3}

    # relaxation after the steps towards the threshold: segment 1 at vh and 4 at vl
    fits = {}
    for side, segment, rest in (("vh", 1, vh), ("vl", 4, vl)):
        start = T0 + segment * SEGMENT - 10e-12
        window = (t >= start) & (t <= start + SEGMENT - 10e-12)
        fits[side] = fit_relaxation(t[window], table["pad"][window], table["node"][window], rest)
    result["alpha"] = float(np.mean([fits["vh"][0], fits["vl"][0]]))
    result["tau_fb_vh_ps"] = fits["vh"][1] * 1e12
    result["tau_fb_vl_ps"] = fits["vl"][1] * 1e12

    # relaxation rate against the distance from the level, from the whole
    # record away from the output edges, where the latch regenerates
    middle = (t[1:] + t[:-1]) / 2
    out_high = (table["out"][1:] > vdd / 2) & (table["out"][:-1] > vdd / 2)
    out_low = (table["out"][1:] < vdd / 2) & (table["out"][:-1] < vdd / 2)
    steady = (out_high | out_low) & (middle > T0 + SEGMENT / 2)
    for edge in edges.crossings(t, table["out"], vdd / 2, "both"):
        steady &= ~((middle > edge - 60e-12) & (middle < edge + 10e-12))
    rates = relaxation_rates(t, table["pad"], table["node"], out_high, steady, vh, vl, result["alpha"], RATE_GRID)
    result["relax_distance_mv"] = (RATE_GRID * 1e3).tolist()
    result["relax_vh_per_ns"] = (rates["vh"] * 1e-9).tolist()
    result["relax_vl_per_ns"] = (rates["vl"] * 1e-9).tolist()

    # delay from the modelled flip to the output, for the flipping steps
    start = T0 + 3 * SEGMENT + SEGMENT / 2
    window = t >= start
    threshold = (vh + vl) / 2 + threshold_offset
    flips = node_crossings(t[window], table["node"][window][0], threshold, False, vh, vl,
                           result["alpha"], RATE_GRID, rates, {side: fits[side][1] for side in fits},
                           table["pad"][window])
    rises = edges.crossings(t[window], table["out"][window], vdd / 2, "rise")
    falls = edges.crossings(t[window], table["out"][window], vdd / 2, "fall")
    delays = delay_table(flips, rises, falls)
    for kind in ("rise", "fall"):
        result[f"td_{kind}_vod_mv"] = [row[0] * 1e3 for row in delays[kind]]
        result[f"td_{kind}_ps"] = [row[1] * 1e12 for row in delays[kind]]
    return result


def run_receiver(corner, folder, shapes):
    vdd, _ = corner_levels(corner)
    deck, tstop = receiver_deck(corner, shapes)
    spice.run(deck, folder, "receiver", tstop=tstop)
    sweep = np.loadtxt(Path(folder) / "threshold.dat", skiprows=1)
    if sweep.ndim != 2 or sweep.shape[1] != 4:
        raise CharacteriseError(f"threshold.dat: expected 4 columns, got {sweep.shape}")
    table = read_table(Path(folder) / "receiver.dat", ["pad", "node", "out", "vh", "vl"])
    return receiver_parameters(table, sweep.T, vdd)


# deskew line: delay at code 0, bit weights and delay against the edge's history

# The code steps through 0 and each bit alone in one run, a segment each, with
# the line empty at every step. Code 0 takes a rise half a UI into its segment
# and a fall 1.5 UI later; each bit takes one edge, rising and falling in turn,
# half a UI into a shorter segment, the top bit into a longer one. Every edge
# leaves the line before the code changes (the top bit of 7 alone takes 3.95 UI
# at ss).
DESKEW_FIRST = 7 * UI
DESKEW_SEGMENT = 5 * UI
DESKEW_TOP = 7 * UI
DESKEW_FALL = 1.5 * UI

# The gap run holds the lowest, middle and top codes in turn, a segment each.
# A segment opens with GAP_LEAD bits low. The last code's edges leave the line
# in the first GAP_CHANGE of them (the middle code takes 4 UI at ss), then the
# code changes, and the segment's first rise ends a long run. Runs of ones and
# zeros of every length in GAP_BITS follow, so each direction has one edge of
# each gap. Gaps 3 to 6 are left out to save CPU and the model interpolates
# them: at ss, gaps 3 and 4 lay within 0.12 ps of that line at every code.
GAP_BITS = (1, 2, 7)
GAP_LEAD = 7
GAP_CHANGE = 5
GAP_TAIL = 7


def gap_codes(bits):
    return [0, 1 << (bits - 1), (1 << bits) - 1]


def gap_segment():
    pattern = [0] * GAP_LEAD
    for length in GAP_BITS[:-1]:
        pattern += [1] * length + [0] * length
    return pattern + [1] * GAP_BITS[-1]


def deskew_codes(bits):
    return [0] + [1 << bit for bit in range(bits)]


def deskew_deck(corner, bits, kind, netlist=None, ramp=RAMP):
    vdd, vddtx = corner_levels(corner)
    # A pad ramp longer than 0.8 UI would run into the next edge of the gap
    # run. The line is timed from the receiver's output, which the latch's
    # regeneration sets far more than the pad's ramp.
    ramp = min(ramp, 0.8 * UI)
    if kind == "weights":
        codes = deskew_codes(bits)
        lengths = [DESKEW_FIRST] + [DESKEW_SEGMENT] * (bits - 1) + [DESKEW_TOP]
        starts = T0 + np.concatenate([[0.0], np.cumsum(lengths)])
        schedule = list(zip(starts[:-1], starts[1:], codes))
        first = starts[0] + UI / 2
        points = [(0.0, 0.0), (first - ramp / 2, 0.0), (first + ramp / 2, vddtx),
                  (first + DESKEW_FALL - ramp / 2, vddtx), (first + DESKEW_FALL + ramp / 2, 0.0)]
        level = 0.0
        for start, _, _ in schedule[1:]:
            edge = start + UI / 2
            points += [(edge - ramp / 2, level), (edge + ramp / 2, vddtx - level)]
            level = vddtx - level
        tstop = starts[-1] + UI
    elif kind == "gaps":
        segment = gap_segment()
        codes = gap_codes(bits)
        pattern = np.concatenate([np.tile(segment, len(codes)), np.zeros(GAP_TAIL, dtype=int)])
        changes = T0 + (np.arange(len(codes)) * len(segment) + GAP_CHANGE) * UI
        ends = np.append(changes[1:], T0 + pattern.size * UI)
        schedule = list(zip(changes, ends, codes))
        points = nrz_points(pattern, T0, UI, ramp, vddtx)
        tstop = T0 + (pattern.size + 1) * UI
    else:
        raise CharacteriseError(f"unknown deskew run {kind!r}")
    lines = [f"deskew line {kind}", spice.header_for(corner), spice.ESTIMATE_PARAMS,
             netlist if netlist is not None else spice.cells_netlist(["rx_frontend", "rx_bias", "deskew_line",
                                                                      "sampler"]),
             "vdd vdd 0 {vdd}",
             f"vpad pad_src 0 {pwl_text(points)}",
             f"rpad pad_src pad {PAD_OHMS}",
             "cpad pad 0 120f",
             "* the receiver drives the line as in the lane: an inverter's sharper edges made it 1 to 2 ps faster",
             "xbias vh vl 0 0 0 0 vdd vdd 0 rx_bias",
             "xfront pad in vh vl 0 vdd 0 rx_frontend"]
    for bit in range(bits):
        points, level = [], None
        for when, _, code in schedule:
            value = vdd if (code >> bit) & 1 else 0.0
            if level is None:
                points.append((0.0, value))
            elif value != level:
                points += [(when - RAMP / 2, level), (when + RAMP / 2, value)]
            level = value
        lines += [f"vk{bit} k{bit}_src 0 {pwl_text(points)}", f"rk{bit} k{bit}_src k{bit} {SOURCE_OHMS}"]
    names = " ".join(f"k{bit}" for bit in range(bits))
    lines += [f"xdeskew in {names} out outb vdd 0 deskew_line",
              "* both samplers load the line, their clocks held low",
              f"rck ck 0 {SOURCE_OHMS}",
              "xeven out outb ck qe vdd 0 sampler", "xodd out outb ck qo vdd 0 sampler",
              "cqe qe 0 1f", "cqo qo 0 1f",
              spice.tran_control(f".tran 1p {tstop:.5e} 0 2p", f"deskew_{kind}.dat", "v(in) v(out) v(outb)")]
    return "\n".join(lines), tstop, schedule


def pair_edges(inputs, outputs, rising_inputs, rising_outputs):
    """Each input edge with the output edge that it caused, matched in order:
    the line keeps the order of its edges and their direction."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    for skip in range(4):
        later = outputs[skip:skip + inputs.size]
        if later.size < inputs.size:
            break
        if (later > inputs).all() and (np.asarray(rising_outputs[skip:skip + inputs.size])
                                       == np.asarray(rising_inputs)).all():
            return later - inputs
    raise CharacteriseError(f"{outputs.size} output edges do not follow {inputs.size} input edges in order")


def pattern_delays(t, v_in, v_out, v_outb, level):
    """Input edge times, their directions and their delays to the differential
    output edges they caused."""
    inputs = edges.crossings(t, v_in, level, "both")
    rising_in = np.isin(inputs, edges.crossings(t, v_in, level, "rise"))
    outputs = edges.differential_crossings(t, v_out, v_outb, "both")
    rising_out = np.isin(outputs, edges.differential_crossings(t, v_out, v_outb, "rise"))
    if inputs.size == 0:
        raise CharacteriseError("no input edge in the deskew record")
    return inputs, rising_in, pair_edges(inputs, outputs, rising_in, rising_out)


def split_directions(rising, delays):
    rising = np.asarray(rising, dtype=bool)
    delays = np.asarray(delays, dtype=float)
    return {"rise": delays[rising], "fall": delays[~rising]}


def run_deskew(corner, folder, bits, kind, ramp=RAMP):
    """Edges of each segment. The weights run gives one entry a code of delays
    by direction, the gap run one (code, input times, rising, delays) a code."""
    vdd, _ = corner_levels(corner)
    deck, tstop, schedule = deskew_deck(corner, bits, kind, ramp=ramp)
    spice.run(deck, folder, f"deskew_{kind}", tstop=tstop)
    table = read_table(Path(folder) / f"deskew_{kind}.dat", ["in", "out", "outb"])
    # ngspice can write the last time point twice
    table = {name: values[np.append(True, np.diff(table["time"]) != 0)] for name, values in table.items()}
    times, rising, delays = pattern_delays(table["time"], table["in"], table["out"], table["outb"], vdd / 2)
    runs = []
    for start, end, code in schedule:
        inside = (times > start) & (times < end)
        if not inside.any():
            raise CharacteriseError(f"no edge at code {code}")
        if (times[inside] + delays[inside] > end).any():
            raise CharacteriseError(f"an edge at code {code} leaves the line after the code has changed")
        if kind == "weights":
            runs.append(split_directions(rising[inside], delays[inside]))
        else:
            runs.append((code, times[inside], rising[inside], delays[inside]))
    return runs


def gap_delays(times, rising, delays, bins=GAP_BITS):
    """Mean delay of each direction against the bits since the edge before,
    at the gaps of bins, the last bin taking every longer run. The first
    edge follows a long run."""
    times = np.asarray(times, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    delays = np.asarray(delays, dtype=float)
    gaps = np.full(times.size, bins[-1])
    gaps[1:] = np.minimum(np.rint(np.diff(times) / UI), bins[-1])
    unknown = sorted(set(gaps.tolist()) - set(bins))
    if unknown:
        raise CharacteriseError(f"edges after gaps of {unknown} bits, which the table of {list(bins)} lacks")
    table = {}
    for name, direction in (("rise", True), ("fall", False)):
        row = []
        for gap in bins:
            chosen = (rising == direction) & (gaps == gap)
            if not chosen.any():
                raise CharacteriseError(f"no {name} edge after a gap of {gap} bits")
            row.append(float(np.mean(delays[chosen])))
        table[name] = np.array(row)
    return table


def deskew_parameters(weights_runs, gap_runs):
    base, weights = code_weights(weights_runs)
    result = {"deskew_bits": len(weights),
              "deskew_d0_rise_ps": base["rise"] * 1e12, "deskew_d0_fall_ps": base["fall"] * 1e12,
              "deskew_weight_ps": (weights * 1e12).tolist(),
              "deskew_gap_bits": list(GAP_BITS), "deskew_gap_codes": [int(run[0]) for run in gap_runs]}
    tables = [gap_delays(*run[1:]) for run in gap_runs]
    for name in ("rise", "fall"):
        result[f"deskew_gap_{name}_ps"] = [(table[name] * 1e12).tolist() for table in tables]
    _, _, rising, delays = gap_runs[len(gap_runs) // 2]
    result["deskew_jitter_ps"] = pattern_jitter(split_directions(rising, delays)) * 1e12
    return result


# clock path: receiver, clock buffer and spine

CLOCK_LEAD_BITS = 1
CLOCK_BITS = 32
# The receiver's node starts each bit from where the last one left it, so the
# first cycles of 1010 carry a start-up error in the receiver's delay (38 ps
# of duty error in the first cycle at ss, 3.5 ps once settled). The first
# eight cycles are left out. Over the cycles after them the duty error moves
# by 0.05 ps at ss and by less at tt and ff, and a move of more than
# CLOCK_DRIFT fails the run (0.28 ps at ss after four cycles).
CLOCK_SETTLE_CYCLES = 8
CLOCK_DRIFT = 0.2e-12


def spine_netlist():
    """The clock spine half of lane/lane.sp, the lane's own line."""
    path = spice.LANE / "lane.sp"
    try:
        text = path.read_text()
    except OSError as err:
        raise CharacteriseError(f"cannot read {path}: {err}") from err
    found = re.search(r"^\.subckt\s+clock_spine_half\s.*?^\.ends\b[^\n]*", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise CharacteriseError(f"{path} has no clock_spine_half subcircuit")
    return found.group(0) + "\n"


def clock_deck(corner, ramp):
    supply, vddtx = corner_levels(corner)
    pattern = np.concatenate([np.zeros(CLOCK_LEAD_BITS, dtype=np.uint8), np.arange(CLOCK_BITS + 1) % 2])
    tstop = T0 + (pattern.size + 2) * UI
    points = nrz_points(pattern, T0, UI, ramp, vddtx)
    lines = ["clock receiver, buffer and spine", spice.header_for(corner), spice.ESTIMATE_PARAMS,
             spice.cells_netlist(["rx_frontend", "rx_bias", "clock_buffer"]), spine_netlist(),
             "vdd vdd 0 {vdd}",
             f"vpad pad_src 0 {pwl_text(points)}",
             f"rpad pad_src pad {PAD_OHMS}",
             "cpad pad 0 120f",
             "xbias vh vl 0 0 0 0 vdd vdd 0 rx_bias",
             "xfront pad rxout vh vl 0 vdd 0 rx_frontend",
             "xbuf rxout ckroot ckbroot vdd 0 clock_buffer",
             "* spine driven at its centre, this lane at the far end of one half",
             "xspinenear ckroot ck 0 clock_spine_half",
             "xspinefar ckroot ckfar 0 clock_spine_half",
             "xspinenearb ckbroot ckb 0 clock_spine_half",
             "xspinefarb ckbroot ckbfar 0 clock_spine_half",
             "* the lane's own sampler and divider pins, which the spine's sections carry for the other lanes",
             f"cck ck 0 {CLOCK_PINS:.4e}", f"cckb ckb 0 {CLOCK_PINS:.4e}",
             spice.tran_control(f".tran 1p {tstop:.5e} 0 2p", "clock.dat", "v(pad) v(rxout) v(ck) v(ckb)")]
    return "\n".join(lines), tstop


def ordered_delays(sources, results, name):
    """Delays of results that follow sources one for one, in order, as in a
    path longer than a UI that keeps every edge."""
    count = min(len(sources), len(results))
    if count < 2:
        raise CharacteriseError(f"{name}: {len(sources)} source and {len(results)} result edges")
    delays = np.asarray(results[:count]) - np.asarray(sources[:count])
    if (delays <= 0).any() or np.ptp(delays) > UI / 4:
        raise CharacteriseError(f"{name}: edges do not pair in order (delays {np.round(delays * 1e12, 1)} ps)")
    return delays


def steady_mean(values, skip, name, drift=CLOCK_DRIFT):
    """Mean of a cycle-by-cycle series past its first skip cycles. The later
    half of those cycles must agree with the earlier half within drift, or
    the start-up has not died out."""
    values = np.asarray(values, dtype=float)
    kept = values[skip:]
    if kept.size < 4 or not np.isfinite(kept).all():
        raise CharacteriseError(f"{name}: {kept.size} settled cycles after the first {skip}, "
                                "at least 4 finite ones needed")
    half = kept.size // 2
    change = kept[-half:].mean() - kept[:half].mean()
    if abs(change) > drift:
        raise CharacteriseError(f"{name} still moves by {change * 1e12:.2f} ps over its last {kept.size} cycles")
    return float(kept.mean())


def clock_parameters(table, vdd, vddtx, skip=CLOCK_SETTLE_CYCLES):
    """Clock buffer delay from the receiver output to the far end of the
    spine, path delay from the pad and duty-cycle error, over the cycles
    after the first skip.

    The pad is still before the pattern starts, so the n-th rising edge of ck
    follows the n-th rising receiver output and ckb the falling ones.
    """
    t = table["time"]
    result = {}
    rises = {}
    for name, kind in (("ck", "rise"), ("ckb", "fall")):
        rises[name] = edges.crossings(t, table[name], vdd / 2, "rise")
        outs = edges.crossings(t, table["rxout"], vdd / 2, kind)
        pads = edges.crossings(t, table["pad"], vddtx / 2, kind)
        buffer = steady_mean(ordered_delays(outs, rises[name], name), skip, f"{name} buffer delay")
        # the receiver may start in either state, so a pad edge need not flip it
        front = np.array([out - pads[pads < out][-1] if (pads < out).any() else np.nan for out in outs])
        if not np.isfinite(front).any() or np.nanmax(front) > UI:
            raise CharacteriseError(f"{name}: receiver output edges do not follow pad edges within a UI")
        result[f"clock_buffer_{name}_ps"] = buffer * 1e12
        result[f"clock_path_{name}_ps"] = (buffer + steady_mean(front, skip, f"{name} receiver delay")) * 1e12
    result["clock_dcd_ps"] = steady_mean(duty_errors(rises["ck"], rises["ckb"]), skip, "duty-cycle error") * 1e12
    return result


def run_clock(corner, folder, ramp):
    vdd, vddtx = corner_levels(corner)
    deck, tstop = clock_deck(corner, ramp)
    spice.run(deck, folder, "clock", tstop=tstop)
    return clock_parameters(read_table(Path(folder) / "clock.dat", ["pad", "rxout", "ck", "ckb"]), vdd, vddtx)


# node noise of a receiver holding its state

def noise_deck(corner):
    receiver = receiver_module()
    text = spice.cells_netlist(["rx_frontend", "rx_bias"])
    low, high = NOISE_BAND
    return "\n".join([
        "receiver node noise", spice.header_for(corner), spice.ESTIMATE_PARAMS, text,
        receiver.probe_frontend(text), receiver_load(),
        "* KLU breaks .noise in this ngspice, so the default solver is kept",
        ".options sparse",
        "vdd vdd 0 {vdd}",
        "vpad pad_src 0 dc 0 ac 1",
        f"rpad pad_src pad {PAD_OHMS}",
        "cpad pad 0 120f",
        "xbias vh vl 0 0 0 0 vdd vdd 0 rx_bias",
        "xfront pad out vh vl 0 vdd 0 node rx_frontend_probe",
        "xload out vdd 0 receiver_load",
        "* a plain operating point can land on the latch's balance point, so it starts from a held zero",
        ".nodeset v(node)={vdd/2-0.1} v(out)=0",
        ".control",
        "op", "print v(node) v(vh) v(vl)",
        f"noise v(node) vpad dec 20 {low:.4g} {high:.4g}",
        "setplot noise2", "print onoise_total",
        "quit 0", ".endc", ".end", ""])


def run_noise(corner, folder):
    log = spice.run(noise_deck(corner), folder, "noise", timeout=600)
    found = spice.measures(log, ["onoise_total", "v(node)", "v(vh)", "v(vl)"])
    if min(abs(found["v(node)"] - found["v(vh)"]), abs(found["v(node)"] - found["v(vl)"])) > 5e-3:
        raise CharacteriseError(f"noise run holds the node at {found['v(node)']:.4f} V, "
                                f"neither vh {found['v(vh)']:.4f} nor vl {found['v(vl)']:.4f} V")
    return {"noise_mv_rms": found["onoise_total"] * 1e3}


# the whole characterisation

# The coarse sweep keeps the bench's 30 ps point for the nominal clock-to-q and
# its 2 ps steps, because a missed capture of one data edge puts q out of step
# for the other: with 4 ps steps the falling-data push-out at ss fell between
# two points and the sweep failed. It skips 22 to 28 ps, where nothing moves.
# A 1 ps time step moves setup and hold by less than 0.04 ps, about as much as the
# choice of matrix solver does, and halves the sweeps' time.
SAMPLER_SWEEP = {"coarse": np.concatenate([[30], np.arange(20, -24, -2)]) * 1e-12,
                 "fine_step": 0.5e-12, "max_step": 1e-12}


TRIM_CODES = 32
TRIM_MID = 16


def trim_table(found, name):
    """One receiver's offsets at every trim code, in mV, rising with the code."""
    values = found.get(name) if isinstance(found, dict) else None
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise CharacteriseError(f"trim offsets of the {name} receiver are {values!r}") from err
    if table.shape != (TRIM_CODES,) or not np.isfinite(table).all():
        raise CharacteriseError(f"trim offsets of the {name} receiver: {TRIM_CODES} finite values needed, "
                                f"got {values!r}")
    # Mismatch can close up a seed's middle step or turn it back by a few
    # tens of uV, and calibration takes the trim as it is, so only a step
    # that falls by half the mean step or more is taken as a garbled table.
    steps = np.diff(table)
    if not table[-1] > table[0] or steps.min() <= -0.5 * (table[-1] - table[0]) / steps.size:
        raise CharacteriseError(f"the {name} receiver's offset does not rise with the trim code: "
                                f"{np.round(table * 1e3, 2).tolist()} mV")
    return table * 1e3


def lane_offsets(corner, folder, seed=None):
    """Input-referred offsets of the data and clock receivers at a mismatch
    seed (the lane's, receiver.LANE_SEED, unless given), at every trim code,
    and the code where each receiver's output flips in calibration. The
    untrimmed offset is the one at the trim's reset code, and the offset at
    the flip is the one that calibration reads as zero."""
    receiver = receiver_module()
    try:
        measure, outputs, crossing = receiver.trim_offsets, receiver.calibration_outputs, receiver.crossing_code
        failure = receiver.ReceiverError
        seed = receiver.LANE_SEED if seed is None else seed
    except AttributeError as err:
        raise CharacteriseError("the receivers' offsets need trim_offsets(), calibration_outputs(), "
                                f"crossing_code() and LANE_SEED from arcplate.receiver ({err})") from err
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise CharacteriseError(f"mismatch seed {seed!r} is not an integer")
    folder = Path(folder)
    found = measure(corner, folder / "trim", seed)
    read = outputs(corner, folder / "calibration", seed)
    supply = corner_levels(corner)[0]
    values = {}
    for name in ("data", "clock"):
        table = trim_table(found, name)
        try:
            flip = crossing(read[name], supply / 2, rising=False)
        except (failure, KeyError, TypeError) as err:
            raise CharacteriseError(f"the {name} receiver's output in calibration: {err}") from err
        values[f"trim_offset_{name}_mv"] = [float(value) for value in table]
        values[f"offset_{name}_mv"] = float(table[TRIM_MID])
        values[f"calibration_code_{name}"] = flip
        values[f"calibration_offset_{name}_mv"] = float(np.interp(flip, np.arange(TRIM_CODES), table))
    values["mismatch_seed"] = int(seed)
    return values


def sampler_parameters(found):
    return {"sampler_setup_ps": float(found["setup"]) * 1e12, "sampler_hold_ps": float(found["hold"]) * 1e12,
            "sampler_clk_to_q_ps": min(found["clk_to_q_setup"], found["clk_to_q_hold"]) * 1e12}


def characterise(corner, folder, jobs=2, trace="trace_4mm", offsets=None):
    """Every parameter of the link model at one corner, at most jobs ngspice
    runs at once. offsets, as lane_offsets() returns them, saves their run
    for a bench that needed them first."""
    if not isinstance(jobs, int) or jobs < 1:
        raise CharacteriseError(f"jobs must be a positive integer, got {jobs!r}")
    folder = Path(folder)
    corner_levels(corner)
    bits = deskew_bit_count(spice.cells_netlist(["deskew_line"]))
    started = time.monotonic()
    # CPU of this characterisation alone, its threads and its own ngspice
    # runs, because a bench may run other simulations beside it
    clock = spice.ThreadClock()

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        def submit(function, *args):
            return pool.submit(clock.wrap(function, *args))

        channel = submit(run_channel, corner, folder / "channel", trace)

        # the receiver run takes the far pad's edges from the channel run, and
        # the clock and deskew runs its edge rate
        def ramp():
            found = channel.result()
            return (found["pad_rise_20_80_ps"] + found["pad_fall_20_80_ps"]) / 2 * 1e-12 / 0.6

        tasks = {
            "sampler": submit(lambda: sampler_parameters(
                characterise_sampler(folder / "sampler", corner, **SAMPLER_SWEEP))),
            "offsets": (submit(lane_offsets, corner, folder / "offsets") if offsets is None
                        else pool.submit(dict, offsets)),
            "noise": submit(run_noise, corner, folder / "noise"),
        }
        tasks["weights"] = submit(lambda: run_deskew(corner, folder / "deskew_weights", bits, "weights", ramp()))
        tasks["gaps"] = submit(lambda: run_deskew(corner, folder / "deskew_gaps", bits, "gaps", ramp()))
        tasks["receiver"] = submit(lambda: run_receiver(corner, folder / "receiver",
                                                        edge_shapes(channel.result())))
        tasks["clock"] = submit(lambda: run_clock(corner, folder / "clock", ramp()))
        params = {"corner": corner, "trace": trace}
        try:
            params.update(channel.result())
            for name in ("sampler", "offsets", "noise", "receiver", "clock"):
                params.update(tasks[name].result())
            params.update(deskew_parameters(tasks["weights"].result(), tasks["gaps"].result()))
        except BaseException:
            # the first failure ends the characterisation; runs not yet started are dropped
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    params["clock_data_offset_ps"] = 0.0
    params["neighbour_lag_ps"] = 0.0
    params["clock_neighbour_launch_ps"] = 0.0
    params["characterise_cpu_s"] = clock.cpu + spice.usage_under(folder)[0]
    params["characterise_wall_s"] = time.monotonic() - started
    return params
