"""Bit-by-bit link model built from the block characterisation.

Inside the model times are in seconds and voltages in volts; the parameter
dictionary carries its units in its names (ps, mv, v, per_ns).
"""

import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np
from numba import njit
from scipy.stats import norm

from arcplate import prbs, timing

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "build" / "run" / "link_model" / "tt" / "parameters.json"
UI = 125e-12
# a UI and half a UI are whole numbers of samples, so every transition of one
# direction shares its sub-sample phase
DT = UI / 32
LEAD_BITS = 16
# pad responses are cut where they stay within these of their final value
PAD_TOLERANCE = 1e-3
XTALK_TOLERANCE = 0.3e-3

SCALARS = ("ser_rise_ps", "ser_fall_ps", "serq_rise_ps", "serq_fall_ps", "drv_rise_ps", "drv_fall_ps",
           "step_dt_ps", "xtalk_lead_ps", "alpha", "h_mv", "tau_fb_vh_ps", "tau_fb_vl_ps",
           "offset_data_mv", "offset_clock_mv", "deskew_d0_rise_ps", "deskew_d0_fall_ps",
           "sampler_setup_ps", "sampler_hold_ps", "clock_buffer_ck_ps", "clock_buffer_ckb_ps",
           "clock_data_offset_ps", "neighbour_lag_ps", "clock_neighbour_launch_ps")
WAVES = ("pad_rise_v", "pad_fall_v", "pad_rise_short_v", "pad_fall_short_v", "xtalk_n1_v", "xtalk_n2_v",
         "xtalk_n1_high_v", "xtalk_n2_high_v", "xtalk_n1_fall_high_v", "xtalk_n2_fall_high_v")
TABLES = (("td_rise_vod_mv", "td_rise_ps"), ("td_fall_vod_mv", "td_fall_ps"))


class ModelError(ValueError):
    pass


def _scalar(params, name):
    if name not in params:
        raise ModelError(f"parameter {name} is missing")
    value = params[name]
    if isinstance(value, (bool, str)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"parameter {name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is not finite")
    return float(value)


def _array(params, name, minimum=2):
    if name not in params:
        raise ModelError(f"parameter {name} is missing")
    try:
        values = np.asarray(params[name], dtype=float)
    except (TypeError, ValueError) as err:
        raise ModelError(f"parameter {name} is not a list of numbers") from err
    if values.ndim != 1 or values.size < minimum:
        raise ModelError(f"parameter {name} needs at least {minimum} values, got shape {values.shape}")
    if not np.isfinite(values).all():
        raise ModelError(f"parameter {name} holds NaN or inf")
    return values


def check(params):
    """Every parameter the model reads, validated; a missing or garbled one raises."""
    if not isinstance(params, dict):
        raise ModelError("parameters must be a dictionary")
    found = {name: _scalar(params, name) for name in SCALARS}
    for name in WAVES:
        found[name] = _array(params, name, minimum=10)
    for vod, delay in TABLES:
        found[vod] = _array(params, vod, minimum=2)
        found[delay] = _array(params, delay, minimum=2)
        if found[vod].size != found[delay].size:
            raise ModelError(f"{vod} and {delay} differ in length")
        if (np.diff(found[vod]) <= 0).any():
            raise ModelError(f"{vod} does not rise")
    # falling crosstalk from its own run where the characterisation gives it
    for name in ("xtalk_n1_fall_v", "xtalk_n2_fall_v"):
        if name in params:
            found[name] = _array(params, name, minimum=10)
    parity = params.get("clock_parity", 0)
    if isinstance(parity, bool) or parity not in (0, 1):
        raise ModelError(f"clock_parity {parity!r} must be 0 or 1")
    found["clock_parity"] = int(parity)
    weights = _array(params, "deskew_weight_ps", minimum=1)
    bits = params.get("deskew_bits")
    if not isinstance(bits, (int, np.integer)) or isinstance(bits, bool) or bits != weights.size:
        raise ModelError(f"deskew_bits {bits!r} does not match {weights.size} bit weights")
    found["deskew_weight_ps"] = weights
    found["deskew_bits"] = int(bits)
    found.update(_gap_tables(params, found["deskew_bits"]))
    grid = _array(params, "relax_distance_mv", minimum=2)
    steps = np.diff(grid)
    if (steps <= 0).any() or np.ptp(steps) > 1e-6 * steps.mean():
        raise ModelError("relax_distance_mv must rise in equal steps")
    found["relax_distance_mv"] = grid
    for side in ("vh", "vl"):
        name = f"relax_{side}_per_ns"
        found[name] = _array(params, name, minimum=2)
        if found[name].size != grid.size or (found[name][grid <= 0] <= 0).any():
            raise ModelError(f"{name} must hold one rate for each relax_distance_mv, positive at and "
                             "beyond the level")
    for name in ("alpha", "h_mv", "tau_fb_vh_ps", "tau_fb_vl_ps", "step_dt_ps"):
        if found[name] <= 0:
            raise ModelError(f"parameter {name} must be positive, got {found[name]}")
    return found


def _gap_tables(params, bits):
    gaps = _array(params, "deskew_gap_bits", minimum=1)
    if (gaps != np.round(gaps)).any() or gaps[0] != 1 or (np.diff(gaps) <= 0).any():
        raise ModelError(f"deskew_gap_bits {gaps.tolist()} must be whole numbers of bits rising from 1")
    codes = _array(params, "deskew_gap_codes", minimum=2)
    if (codes != np.round(codes)).any() or (np.diff(codes) <= 0).any() or codes[0] != 0 \
            or codes[-1] != (1 << bits) - 1:
        raise ModelError(f"deskew_gap_codes {codes.tolist()} must rise from 0 to {(1 << bits) - 1}")
    found = {"deskew_gap_bits": gaps, "deskew_gap_codes": codes}
    for name in ("deskew_gap_rise_ps", "deskew_gap_fall_ps"):
        if name not in params:
            raise ModelError(f"parameter {name} is missing")
        try:
            table = np.asarray(params[name], dtype=float)
        except (TypeError, ValueError) as err:
            raise ModelError(f"parameter {name} is not a table of numbers") from err
        if table.shape != (codes.size, gaps.size) or not np.isfinite(table).all():
            raise ModelError(f"{name} needs {codes.size} rows of {gaps.size} finite delays, got shape {table.shape}")
        found[name] = table
    return found


# kernels

@njit(boundscheck=False)
def _step_tables(rates, dt, alpha):
    """Decay of the node's distance from its level, and gain of a pad change,
    over one time step at each tabulated rate."""
    decay = np.exp(-rates * dt)
    gain = np.empty(rates.size)
    for point in range(rates.size):
        exponent = rates[point] * dt
        gain[point] = alpha * (1 - decay[point]) / exponent if exponent != 0 else alpha
    return decay, gain


@njit(boundscheck=False)
def _node_tables(rates, grid_first, grid_step, high, h, dt, alpha, span, resolution):
    """Decay of the node's distance from its level, and gain of a pad change,
    over one time step, for cells of the node voltage from -span: the rate of
    each state's table is taken at the cell's centre, at its distance from
    that state's level."""
    count = int(round(2 * span / resolution)) + 1
    decay = np.empty(count)
    gain = np.empty(count)
    last = rates.size - 1
    for point in range(count):
        node = -span + (point + 0.5) * resolution
        distance = (h - node) if high else (node + h)
        position = min(max((distance - grid_first) / grid_step, 0.0), last - 1e-9)
        index = int(position)
        rate = rates[index] + (position - index) * (rates[index + 1] - rates[index])
        decay[point] = math.exp(-rate * dt)
        exponent = rate * dt
        gain[point] = alpha * (1 - decay[point]) / exponent if exponent != 0 else alpha
    return decay, gain


@njit(boundscheck=False)
def _receiver(starts, kinds, steps, lengths, count, dt, alpha, h, threshold, grid_first, grid_step, rates_high,
              rates_low, tau_high, tau_low, window, high_first, block=4096):
    """The coupled receiver's node over the superposed pad, a block at a time.

    Transitions come sorted by start sample; kinds index the rows of steps,
    the sample-to-sample changes of each pad response. Only the pad's changes
    reach the node through the coupling capacitor, so the pad level itself
    is never formed. The node starts held at the first bit's level (an
    AC-coupled receiver holds whatever it last saw), follows alpha times the
    pad and relaxes to +h while latched high and to -h while latched low
    (volts from the middle of VH and VL), at the rate that the state's table
    gives for its distance from that level, positive towards the threshold,
    on a uniform grid. Each flip gives its time, direction, overdrive and
    node slope; the overdrive is the peak excursion past the threshold,
    within window samples, of the node left relaxing to its old level with
    that side's tau_fb.
    """
    widest = 0
    for row in range(lengths.size):
        widest = max(widest, lengths[row])
    size = 16 + count // 8
    times = np.empty(size)
    rising = np.empty(size, dtype=np.bool_)
    overdrive = np.empty(size)
    slope = np.empty(size)
    flips = 0

    # the rates by node voltage, in cells of 1 mV over +-0.3 V
    reach = 0.3
    resolution = 1e-3
    inverse = 1 / resolution
    # rows: decay and gain latched low, then latched high; one array, because
    # switching between arrays in the loop costs more than the loop itself
    decay_low, gain_low = _node_tables(rates_low, grid_first, grid_step, False, h, dt, alpha, reach, resolution)
    decay_high, gain_high = _node_tables(rates_high, grid_first, grid_step, True, h, dt, alpha, reach, resolution)
    tables = np.empty((4, decay_high.size))
    tables[0], tables[1], tables[2], tables[3] = decay_low, gain_low, decay_high, gain_high
    top = decay_high.size - 1
    # decay and gain of the node left running free to its old level, for the overdrive
    free = np.empty(4)
    for side, tau in enumerate((tau_low, tau_high)):
        fade, push = _step_tables(np.array([1 / tau]), dt, alpha)
        free[2 * side], free[2 * side + 1] = fade[0], push[0]
    at_threshold = np.empty(2)
    for index, (rates, rest) in enumerate(((rates_low, -h), (rates_high, h))):
        distance = abs(threshold - rest)
        position = min(max((distance - grid_first) / grid_step, 0.0), rates.size - 1 - 1e-9)
        point = int(position)
        at_threshold[index] = rates[point] + (position - point) * (rates[point + 1] - rates[point])

    state = high_first
    node = h if state else -h
    rest = node
    latched = 2 if state else 0
    low, high, decay, gain = 1.0, -1.0, 1.0, alpha

    span = block + window
    change = np.empty(span)
    first = 0
    for origin in range(0, count, block):
        change[:] = 0.0
        while first < starts.size and starts[first] + widest < origin:
            first += 1
        index = first
        while index < starts.size and starts[index] < origin + span:
            begin = starts[index] - origin
            row = steps[kinds[index]]
            for sample in range(max(begin, 0), min(begin + lengths[kinds[index]], span)):
                change[sample] += row[sample - begin]
            index += 1

        for sample in range(min(block, count - origin)):
            # the table is read again only when the node leaves its cell, which
            # keeps the lookup out of the step-to-step chain
            if node < low or node >= high:
                point = min(max(int((node + reach) * inverse), 0), top)
                low = -reach + point * resolution
                high = low + resolution
                decay, gain = tables[latched, point], tables[latched + 1, point]
            following = rest + (node - rest) * decay + change[sample] * gain
            if (following < threshold) if state else (following >= threshold):
                if flips == size:
                    break
                fraction = (threshold - node) / (following - node)
                times[flips] = (origin + sample - 1 + fraction) * dt
                rising[flips] = not state
                # the node's slope at the crossing, from its own equation
                slope[flips] = abs(alpha * change[sample] / dt - at_threshold[int(state)] * (threshold - rest))
                loose = following
                peak = abs(loose - threshold)
                fade, push = free[latched], free[latched + 1]
                for later in range(sample + 1, min(sample + window, span, count - origin)):
                    loose = rest + (loose - rest) * fade + change[later] * push
                    excursion = threshold - loose if state else loose - threshold
                    if excursion < peak:
                        break
                    peak = excursion
                overdrive[flips] = peak
                flips += 1
                state = not state
                rest = h if state else -h
                latched = 2 if state else 0
                low, high = 1.0, -1.0
            node = following
    return times[:flips], rising[:flips], overdrive[:flips], slope[:flips]


# parameters on the model's grid

def _resample(wave, step, lead, shift, tolerance):
    """Response on the DT grid, started shift after a grid sample, cut where
    it has settled. The wave's record starts lead before its reference
    crossing, and so does the grid."""
    source = np.arange(wave.size) * step - lead
    grid = np.arange(0.0, source[-1] + lead, DT) - shift - lead
    values = np.interp(grid, source, wave, left=0.0, right=wave[-1])
    away = np.flatnonzero(np.abs(values - values[-1]) > tolerance)
    stop = min(values.size, (away[-1] + 2) if away.size else 1)
    return values[:stop]


TRIM_CODES = 32
TRIM_MID = 16


def trimmed(params, data_code, clock_code=TRIM_MID):
    """The parameters with each receiver's offset at its trim code, from the
    offsets characterised at every code."""
    result = dict(params)
    for name, code in (("data", data_code), ("clock", clock_code)):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < TRIM_CODES:
            raise ModelError(f"trim code {code!r} of the {name} receiver is not one of 0 to {TRIM_CODES - 1}")
        table = _array(params, f"trim_offset_{name}_mv", minimum=TRIM_CODES)
        if table.size != TRIM_CODES or (np.diff(table) <= 0).any():
            raise ModelError(f"trim_offset_{name}_mv must hold {TRIM_CODES} offsets rising with the code")
        result[f"offset_{name}_mv"] = float(table[code])
        result[f"trim_{name}_code"] = int(code)
    return result


class Link:
    """Model parameters prepared for one simulation grid."""

    def __init__(self, params):
        found = check(params)
        self.params = found
        ps, mv = 1e-12, 1e-3
        step = found["step_dt_ps"] * ps
        self.alpha = found["alpha"]
        self.h = found["h_mv"] * mv
        self.grid = found["relax_distance_mv"] * mv
        self.rates = {side: found[f"relax_{side}_per_ns"] * 1e9 for side in ("vh", "vl")}
        self.tau_fb = {side: found[f"tau_fb_{side}_ps"] * ps for side in ("vh", "vl")}
        self.offset = {"data": found["offset_data_mv"] * mv, "clock": found["offset_clock_mv"] * mv}
        self.serializer = {"data": (found["ser_rise_ps"] * ps, found["ser_fall_ps"] * ps),
                           "clock": (found["serq_rise_ps"] * ps, found["serq_fall_ps"] * ps)}
        # neighbours' near pads cross neighbour_lag_ps after the victim's
        self.driver = ((found["drv_rise_ps"] + found["drv_fall_ps"]) / 2 + found["neighbour_lag_ps"]) * ps
        self.waves = {"pad": (found["pad_rise_v"], found["pad_fall_v"], 0.0, PAD_TOLERANCE),
                      "short": (found["pad_rise_short_v"], found["pad_fall_short_v"], 0.0, XTALK_TOLERANCE),
                      "n1": (found["xtalk_n1_v"], found.get("xtalk_n1_fall_v", -found["xtalk_n1_v"]),
                             found["xtalk_lead_ps"] * ps, XTALK_TOLERANCE),
                      "n2": (found["xtalk_n2_v"], found.get("xtalk_n2_fall_v", -found["xtalk_n2_v"]),
                             found["xtalk_lead_ps"] * ps, XTALK_TOLERANCE),
                      "n1_high": (found["xtalk_n1_high_v"], found["xtalk_n1_fall_high_v"],
                                  found["xtalk_lead_ps"] * ps, XTALK_TOLERANCE),
                      "n2_high": (found["xtalk_n2_high_v"], found["xtalk_n2_fall_high_v"],
                                  found["xtalk_lead_ps"] * ps, XTALK_TOLERANCE)}
        self.step = step
        self.td = {True: (found["td_rise_vod_mv"] * mv, found["td_rise_ps"] * ps),
                   False: (found["td_fall_vod_mv"] * mv, found["td_fall_ps"] * ps)}
        self.weights = found["deskew_weight_ps"] * ps
        self.deskew = (found["deskew_d0_rise_ps"] * ps, found["deskew_d0_fall_ps"] * ps)
        self.setup = found["sampler_setup_ps"] * ps
        self.hold = found["sampler_hold_ps"] * ps
        self.buffer = (found["clock_buffer_ck_ps"] * ps, found["clock_buffer_ckb_ps"] * ps)
        self.clock_offset = found["clock_data_offset_ps"] * ps
        # the clock trace's neighbours launch this much after the data lanes
        self.clock_neighbour_launch = found["clock_neighbour_launch_ps"] * ps
        # which of ck and ckb takes even data bits, as the transmit die's pipeline sets it
        self.clock_parity = found["clock_parity"]
        self.codes = 1 << found["deskew_bits"]
        self.gap_bits = found["deskew_gap_bits"]
        self.gap_codes = found["deskew_gap_codes"]
        # The gap tables only move an edge against one of its direction after a
        # long run, and the weights keep the delay of each code. A line whose
        # weights are zeroed (a stuck line) then stays stuck at every code.
        self.gap_extra = tuple((table - table[:, -1:]) * ps
                               for table in (found["deskew_gap_rise_ps"], found["deskew_gap_fall_ps"]))
        self._grids = {}
        self.changes = {}

    @property
    def jitter(self):
        raise ModelError("the deskew pattern jitter is no longer taken off the slacks: the arrivals carry "
                         "the line's delay of each edge (model.arrivals)")

    def responses(self, name, shifts):
        """Rising and falling responses of one source, each started at its own grid fraction."""
        key = (name, shifts)
        if key not in self._grids:
            rise, fall, lead, tolerance = self.waves[name]
            self._grids[key] = (_resample(rise, self.step, lead, shifts[0], tolerance),
                                _resample(fall, self.step, lead, shifts[1], tolerance))
        return self._grids[key]

    def neighbour_delays(self, lane):
        """Launch to the neighbours' near-pad crossings. Every neighbour is a
        data lane, so the clock lane's neighbours cross with the data lanes,
        half a UI before the clock's own edges."""
        return tuple(delay + self.driver for delay in self.serializer["data"])

    def deskew_delay(self, code):
        if not 0 <= code < self.codes:
            raise ModelError(f"code {code} is outside 0 to {self.codes - 1}")
        added = sum(weight for bit, weight in enumerate(self.weights) if (code >> bit) & 1)
        return self.deskew[0] + added, self.deskew[1] + added

    def gap_delays(self, code):
        """The line's rising and falling delays at code after each gap of
        gap_bits: deskew_delay, and what each gap adds over the longest,
        linear in code between the measured codes."""
        rise, fall = self.deskew_delay(code)
        extra = [np.array([np.interp(code, self.gap_codes, column) for column in table.T])
                 for table in self.gap_extra]
        return rise + extra[0], fall + extra[1]


def _transitions(bits, launch, delays, lead):
    """Start sample and kind (0 rising, 1 falling) of every transition of bits
    launched at launch + n UI, with the fractions left for the responses."""
    bits = np.asarray(bits, dtype=np.int8)
    index = np.flatnonzero(np.diff(bits)) + 1
    kinds = (bits[index] == 0).astype(np.int64)
    # a UI is a whole number of samples, so each direction's start is its
    # first sample plus whole UIs, and rounding never parts start and fraction
    first = [(launch + delay - lead) / DT for delay in delays]
    whole = np.array([math.floor(value) for value in first], dtype=np.int64)
    starts = whole[kinds] + index * int(round(UI / DT))
    shifts = tuple(float((value - math.floor(value)) * DT) for value in first)
    return starts, kinds, shifts


def _changes(link, lane, neighbour_launch):
    """Table of response changes of one kind of lane, the same for every lane
    of it: rows 0 and 1 rise and fall of the lane's own pad, 2 to 5 those of
    the two neighbours with the lane low, 6 and 7 the corrections of a rise
    and a fall that come one UI after the lane's last edge, 8 to 11 the
    neighbours' with the lane high. Each response is kept as its
    sample-to-sample changes, less the quiet samples before it moves (the
    driver and flight delay), which start it later."""
    key = (lane, neighbour_launch)
    if key not in link.changes:
        launch = 0.0 if lane == "data" else UI / 2
        lead = link.params["xtalk_lead_ps"] * 1e-12
        waves = []
        for name, delays, start, origin in (("pad", link.serializer[lane], 0.0, launch),
                                            ("n1", link.neighbour_delays(lane), lead, neighbour_launch),
                                            ("n2", link.neighbour_delays(lane), lead, neighbour_launch),
                                            ("short", link.serializer[lane], 0.0, launch),
                                            ("n1_high", link.neighbour_delays(lane), lead, neighbour_launch),
                                            ("n2_high", link.neighbour_delays(lane), lead, neighbour_launch)):
            shifts = tuple(_fraction(origin + delay - start) for delay in delays)
            waves += list(link.responses(name, shifts))
        changes = [np.diff(wave, prepend=0.0) for wave in waves]
        quiet = np.array([np.argmax(np.abs(change) > 1e-9) for change in changes], dtype=np.int64)
        lengths = np.array([change.size - skip for change, skip in zip(changes, quiet)], dtype=np.int64)
        table = np.zeros((len(waves), lengths.max()))
        for row, (change, skip) in enumerate(zip(changes, quiet)):
            table[row, :lengths[row]] = change[skip:]
        link.changes[key] = (table, lengths, quiet)
    return link.changes[key]


def _fraction(time):
    """Time past the last grid sample, as _transitions splits it."""
    first = time / DT
    return float((first - math.floor(first)) * DT)


def _levels(bits, launch, times):
    """The lane's bit in the slot where each of times falls, times counted
    from the data lanes' launch and the lane launched at launch. An edge
    launched with the lane's own takes its new bit."""
    bits = np.asarray(bits, dtype=np.int8)
    slot = np.floor((np.asarray(times, dtype=float) - launch) / UI + 1e-6).astype(np.int64)
    return bits[np.clip(slot, 0, bits.size - 1)]


def _sources(link, bits, neighbours, lane, neighbour_launch=0.0):
    """Transitions of the lane and its neighbours, sorted by start, with the
    table of response changes that their kinds index. Neighbours launch
    neighbour_launch after the data lanes; each one's crosstalk is the
    response measured with the lane at the level it sends in that slot."""
    if not math.isfinite(neighbour_launch):
        raise ModelError(f"neighbour launch {neighbour_launch!r} is not finite")
    launch = 0.0 if lane == "data" else UI / 2
    table, lengths, quiet = _changes(link, lane, neighbour_launch)
    lead = link.params["xtalk_lead_ps"] * 1e-12
    found, directions, _ = _transitions(bits, launch, link.serializer[lane], 0.0)
    starts, kinds = [found], [directions]
    for row, other in enumerate(neighbours, start=1):
        if other is not None:
            others, turns, _ = _transitions(other, neighbour_launch, link.neighbour_delays(lane), lead)
            index = np.flatnonzero(np.diff(np.asarray(other, dtype=np.int8))) + 1
            high = _levels(bits, launch, neighbour_launch + index * UI).astype(np.int64)
            starts.append(others)
            kinds.append(turns + 2 * row + 6 * high)

    # a transition one UI after the last one adds the driver's short-run correction
    index = np.flatnonzero(np.diff(np.asarray(bits, dtype=np.int8))) + 1
    short = np.concatenate([[False], np.diff(index) == 1])
    starts.append(found[short])
    kinds.append(directions[short] + 6)

    kinds = np.concatenate(kinds)
    starts = np.concatenate(starts) + quiet[kinds]
    order = np.argsort(starts, kind="stable")
    return starts[order], kinds[order], table, lengths


def _output_edges(link, times, rising, overdrive, slope):
    delay = np.empty(times.size)
    for direction in (True, False):
        chosen = rising == direction
        vod, table = link.td[direction]
        delay[chosen] = np.interp(overdrive[chosen], vod, table)
    return times + delay, rising, slope


def receive(link, bits, neighbours, lane, neighbour_launch=None):
    """Receiver output edges of one lane: times, rising flags and node slopes.
    The neighbours launch neighbour_launch (s) after the data lanes, by
    default with them for a data lane and clock_neighbour_launch_ps after
    them for the clock lane."""
    if neighbour_launch is None:
        neighbour_launch = 0.0 if lane == "data" else link.clock_neighbour_launch
    count = int(np.ceil((len(bits) + 8) * UI / DT))
    starts, kinds, table, lengths = _sources(link, bits, neighbours, lane, neighbour_launch)
    found = _receiver(starts, kinds, table, lengths, count, DT, link.alpha, link.h, link.offset[lane],
                      link.grid[0], link.grid[1] - link.grid[0], link.rates["vh"], link.rates["vl"],
                      link.tau_fb["vh"], link.tau_fb["vl"], int(round(UI / DT)), bool(bits[0]))
    return _output_edges(link, *found)


def clock_edges(link, neighbours, count_bits):
    """ck and ckb rising edges from the forwarded 1010 pattern, in time order,
    with the clock receiver's node slope at each. The pattern's bit n is
    (n + clock_parity) % 2. Its neighbours launch clock_neighbour_launch_ps
    after the data lanes."""
    pattern = (np.arange(count_bits) + link.clock_parity) % 2
    times, rising, slope = receive(link, pattern, neighbours, "clock", link.clock_neighbour_launch)
    times = times + np.where(rising, link.buffer[0], link.buffer[1]) + link.clock_offset
    order = np.argsort(times)
    return times[order], slope[order]


def _arrivals(link, code, data, skew=0.0):
    """Arrival times at the samplers in time order, and the order that sorts
    the receiver's edges into them."""
    times, rising = np.asarray(data[0], dtype=float), np.asarray(data[1], dtype=bool)
    if times.ndim != 1 or times.shape != rising.shape:
        raise ModelError(f"edge times of shape {times.shape} against directions of shape {rising.shape}")
    rise, fall = link.gap_delays(code)
    longest = link.gap_bits[-1]
    entered = np.argsort(times, kind="stable")
    gaps = np.full(times.size, longest)
    gaps[entered[1:]] = np.clip(np.rint(np.diff(times[entered]) / UI), 1, longest)
    delay = np.where(rising, np.interp(gaps, link.gap_bits, rise), np.interp(gaps, link.gap_bits, fall))
    arrived = times + skew + delay
    order = np.argsort(arrived, kind="stable")
    return arrived[order], rising[order], order


def arrivals(link, code, data, skew=0.0):
    """Times and rising flags of a lane's receiver edges at the samplers, in
    time order, the data moved later by skew (s). The deskew line delays each
    edge by its direction and the bits since the edge before (the first edge
    follows a long run), at code."""
    found, rising, _ = _arrivals(link, code, data, skew)
    return found, rising


def decide(link, code, data, clock, sent, lead_bits=LEAD_BITS):
    """Decisions at every clock edge inside the record, against the setup and hold of the samplers."""
    clock_times, clock_slope = clock
    arrived, data_rising, order = _arrivals(link, code, data)
    data_slope = np.asarray(data[2])[order]
    if arrived.size < 2:
        raise ModelError("fewer than two data transitions reach the samplers")

    # skip the leading bits, and clock edges outside the data record
    start = lead_bits * UI
    after = np.searchsorted(arrived, clock_times, side="right")
    inside = (after > 0) & (after < arrived.size) & (clock_times > start)
    if not inside.any():
        raise ModelError("no clock edge falls between two data transitions")
    when = clock_times[inside]
    before, next_edge = after[inside] - 1, after[inside]
    setup = when - arrived[before] - link.setup
    hold = arrived[next_edge] - when - link.hold
    values = data_rising[before].astype(np.int8)

    latency = _latency(values, sent)
    failed = (setup < 0) | (hold < 0) | _wrong_bits(values, sent, latency)
    return {"setup": setup, "hold": hold, "values": values, "bit": latency + np.arange(values.size),
            "time": when, "failed": failed, "data_slope": (data_slope[before], data_slope[next_edge]),
            "clock_slope": clock_slope[inside]}, int(np.count_nonzero(failed))


def restrict(decisions, window):
    """The decisions that take sent bits window[0] to window[1] - 1, and their errors."""
    first, stop = window
    chosen = (decisions["bit"] >= first) & (decisions["bit"] < stop)
    if not chosen.any():
        raise ModelError(f"no decision takes a sent bit from {first} to {stop - 1}")
    kept = {name: tuple(part[chosen] for part in value) if isinstance(value, tuple) else value[chosen]
            for name, value in decisions.items()}
    return kept, int(np.count_nonzero(kept["failed"]))


def _wrong_bits(values, sent, latency):
    """Decisions that differ from the sent pattern at a latency (bit slip)."""
    sent = np.asarray(sent, dtype=np.int8)
    count = min(values.size, sent.size - latency)
    wrong = np.ones(values.size, dtype=bool)
    wrong[:count] = values[:count] != sent[latency:latency + count]
    return wrong


def _latency(values, sent, search=32, probe=128):
    """The latency that fits the first probe decisions best: decision i
    takes sent bit latency + i."""
    sent = np.asarray(sent, dtype=np.int8)
    head = min(probe, values.size)
    best, fewest = None, None
    for shift in range(search):
        if sent.size - shift < head:
            break
        wrong = int(np.count_nonzero(values[:head] != sent[shift:shift + head]))
        if fewest is None or wrong < fewest:
            best, fewest = shift, wrong
    if best is None:
        raise ModelError("no latency leaves a sent bit to compare")
    return best


def _lane_record(link, bits, neighbour_bits, clock_neighbour_bits):
    data = receive(link, bits, neighbour_bits, "data")
    clock = clock_edges(link, clock_neighbour_bits, len(bits) + 4)
    return data, clock


def summary(decisions, errors):
    setup, hold = decisions["setup"], decisions["hold"]
    return {"margin_ui": timing.margin(setup, hold) / UI,
            "setup_ps": float(setup.min()) * 1e12, "hold_ps": float(hold.min()) * 1e12,
            "centre_error_ps": timing.centre_error(setup, hold) * 1e12,
            "errors": errors, "decisions": int(setup.size)}


def default_patterns(count):
    """The lane bench's PRBS7 seeds: victim, its two neighbours and the clock's two."""
    return (prbs.prbs7(count, seed=0x7F), (prbs.prbs7(count, seed=0x15), prbs.prbs7(count, seed=0x6A)),
            (prbs.prbs7(count, seed=0x33), prbs.prbs7(count, seed=0x4C)))


def simulate(params, code, bits=None, neighbour_bits=None, clock_neighbour_bits=None, window=None):
    """Margin (UI), worst setup and hold slack (ps), centre error (ps) and
    errors of one lane at one deskew code, over every decision or over those
    that take the sent bits of window (first, stop)."""
    link = params if isinstance(params, Link) else Link(params)
    if bits is None:
        bits, neighbour_bits, clock_neighbour_bits = default_patterns(8 * 127)
    bits = np.asarray(bits, dtype=np.int8)
    if bits.size < LEAD_BITS + 8:
        raise ModelError(f"{bits.size} bits, at least {LEAD_BITS + 8} needed")
    neighbour_bits = neighbour_bits if neighbour_bits is not None else (None, None)
    clock_neighbour_bits = clock_neighbour_bits if clock_neighbour_bits is not None else (None, None)
    data, clock = _lane_record(link, bits, neighbour_bits, clock_neighbour_bits)
    decisions, errors = decide(link, code, data, clock, bits)
    if window is not None:
        decisions, errors = restrict(decisions, window)
    found = summary(decisions, errors)
    found["worst_bit"] = int(decisions["bit"][np.argmin(np.minimum(decisions["setup"], decisions["hold"]))])
    return found


def worst_neighbours(params, code, bits, data_choices, clock_choices, window):
    """The pairing of a data-neighbour choice and a clock-neighbour choice
    (each a pair of bit arrays) that leaves the least margin over the
    decisions of window. Each decision keeps the data transitions around it
    that it has with quiet neighbours, so every slack is one subtraction;
    the chosen pairing is simulated again in full. Returns the data index,
    the clock index and the full simulation's summary."""
    link = params if isinstance(params, Link) else Link(params)
    bits = np.asarray(bits, dtype=np.int8)
    if not data_choices or not clock_choices:
        raise ModelError("the neighbour search needs at least one choice of each kind")
    count = len(bits) + 4
    quiet_clock = clock_edges(link, (None, None), count)
    reference, _ = decide(link, code, receive(link, bits, (None, None), "data"), quiet_clock, bits)
    reference, _ = restrict(reference, window)
    times = reference["time"]
    edge = np.searchsorted(quiet_clock[0], times)
    if not np.allclose(quiet_clock[0][edge], times, rtol=0, atol=1e-15):
        raise ModelError("the window's decisions do not fall on clock edges")

    before, after = [], []
    for pair in data_choices:
        arrived, _ = arrivals(link, code, receive(link, bits, pair, "data"))
        index = np.searchsorted(arrived, times, side="right")
        if index.min() < 1 or index.max() >= arrived.size:
            raise ModelError("a decision of the window has no data transition on one side")
        before.append(arrived[index - 1])
        after.append(arrived[index])
    before, after = np.array(before), np.array(after)
    clocks = np.array([clock_edges(link, pair, count)[0][edge] for pair in clock_choices])

    # margin of every pairing, a block of data choices at a time
    margins = np.empty((len(data_choices), len(clock_choices)))
    for start in range(0, len(data_choices), 16):
        setup = clocks[None, :, :] - before[start:start + 16, None, :] - link.setup
        hold = after[start:start + 16, None, :] - clocks[None, :, :] - link.hold
        margins[start:start + 16] = np.minimum(setup, hold).min(axis=2)
    data_index, clock_index = np.unravel_index(np.argmin(margins), margins.shape)
    found = simulate(link, code, bits, data_choices[data_index], clock_choices[clock_index], window)
    if abs(found["margin_ui"] * UI - margins[data_index, clock_index]) > 0.05e-12:
        raise ModelError(f"the search's margin {margins[data_index, clock_index] / UI:.4f} UI differs from "
                         f"the full simulation's {found['margin_ui']:.4f} UI")
    return int(data_index), int(clock_index), found


def centre_code(params, bits=None, neighbour_bits=None, clock_neighbour_bits=None):
    """Training on the model: the code whose eye centre lies nearest the
    clock, within a window of error-free codes that touches neither end of
    the range, as the training logic accepts only such a window."""
    link = params if isinstance(params, Link) else Link(params)
    if bits is None:
        bits, neighbour_bits, clock_neighbour_bits = default_patterns(2 * 127)
    bits = np.asarray(bits, dtype=np.int8)
    data, clock = _lane_record(link, bits, neighbour_bits or (None, None), clock_neighbour_bits or (None, None))
    errors, centres = [], []
    for code in range(link.codes):
        decisions, wrong = decide(link, code, data, clock, bits)
        errors.append(wrong)
        centres.append(abs(timing.centre_error(decisions["setup"], decisions["hold"])))
    passing = np.array(errors) == 0
    windows = []
    start = None
    for code in range(link.codes + 1):
        if code < link.codes and passing[code]:
            start = code if start is None else start
            continue
        if start is not None and start > 0 and code < link.codes:
            windows.append(min(range(start, code), key=lambda inside: centres[inside]))
        start = None
    if not windows:
        raise ModelError("no window of error-free codes lies inside the code range")

    # a line longer than a UI has a window every UI; of the windows' best codes
    # centred within half an LSB of the best, the one nearest mid code is taken
    # a bit of negative weight (a line wired wrong) must not empty the choice
    best = min(centres[code] for code in windows)
    close = [code for code in windows if centres[code] <= best + max(link.weights.min(), 0.0) / 2]
    return min(close, key=lambda code: abs(code - link.codes // 2))


def calibrate_offset(params, code, centre_error_ps, bits=None, neighbour_bits=None, clock_neighbour_bits=None):
    """A copy of params whose clock-to-data offset makes the model's centre
    error at code equal a measured one. Moving every clock edge later by x
    raises every setup slack and lowers every hold slack by x, so the centre
    error moves by x."""
    result = dict(params)
    for _ in range(4):
        found = simulate(result, code, bits, neighbour_bits, clock_neighbour_bits)["centre_error_ps"]
        miss = centre_error_ps - found
        if abs(miss) < 0.01:
            return result
        result["clock_data_offset_ps"] = float(result["clock_data_offset_ps"]) + miss
    raise ModelError(f"clock-to-data offset did not converge, still {miss:.3f} ps off")


def edge_centre_ps(params, code, bits=None, neighbour_bits=None, clock_neighbour_bits=None):
    """Clock position in the eye from every data transition after the leading bits
    (timing.edge_centre), in ps. A clock moved later by x moves it by exactly
    x, and it depends little on which bits a short window holds, so a few
    calibration words set the clock-to-data offset with it."""
    link = params if isinstance(params, Link) else Link(params)
    if bits is None:
        bits, neighbour_bits, clock_neighbour_bits = default_patterns(8 * 127)
    bits = np.asarray(bits, dtype=np.int8)
    data, clock = _lane_record(link, bits, neighbour_bits or (None, None), clock_neighbour_bits or (None, None))
    arrived, _ = arrivals(link, code, data)
    arrived = arrived[arrived > LEAD_BITS * UI]
    return timing.edge_centre(arrived, clock[0], link.setup, link.hold) * 1e12


def calibrate_edge_offset(params, code, edge_centre_measured_ps, bits=None, neighbour_bits=None,
                          clock_neighbour_bits=None):
    """A copy of params whose clock-to-data offset makes the model's edge
    centre at code equal a measured one."""
    result = dict(params)
    found = edge_centre_ps(result, code, bits, neighbour_bits, clock_neighbour_bits)
    result["clock_data_offset_ps"] = float(result["clock_data_offset_ps"]) + edge_centre_measured_ps - found
    check = edge_centre_ps(result, code, bits, neighbour_bits, clock_neighbour_bits)
    if abs(check - edge_centre_measured_ps) > 0.01:
        raise ModelError(f"edge centre {check:.3f} ps after calibration, {edge_centre_measured_ps:.3f} ps "
                         "wanted: a transition changed its clock edges")
    return result


def q_of(ber):
    if not 0 < ber < 0.5:
        raise ModelError(f"bit error rate {ber} is outside 0 to 0.5")
    return float(norm.isf(ber))


def _spread(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ModelError(f"{name} {value!r} must be a non-negative number")
    return float(value)


def _sigmas(decisions, noise_sigma_volts, rj_sigma_s):
    """Time sigma of each setup and hold slack. The setup slack's data edge is
    the transition before the clock edge and the hold slack's the one after
    it; each takes the data receiver's node noise through its own node slope,
    the clock receiver's through the clock edge's slope, and the random
    jitter."""
    noise = _spread("noise_sigma_volts", noise_sigma_volts)
    rj = _spread("rj_sigma_s", rj_sigma_s)
    before, after = decisions["data_slope"]
    clock = noise / decisions["clock_slope"]
    return tuple(np.sqrt((noise / slope) ** 2 + clock ** 2 + rj ** 2) for slope in (before, after))


def _decisions(link, code, bits, neighbour_bits, clock_neighbour_bits):
    if bits is None:
        bits, neighbour_bits, clock_neighbour_bits = default_patterns(8 * 127)
    bits = np.asarray(bits, dtype=np.int8)
    data, clock = _lane_record(link, bits, neighbour_bits or (None, None), clock_neighbour_bits or (None, None))
    return decide(link, code, data, clock, bits)[0]


def slack_sigmas(params, code, noise_sigma_volts, rj_sigma_s, bits=None, neighbour_bits=None,
                 clock_neighbour_bits=None):
    """The decisions at code, and the time sigma (s) of each one's setup and
    of its hold slack."""
    link = params if isinstance(params, Link) else Link(params)
    decisions = _decisions(link, code, bits, neighbour_bits, clock_neighbour_bits)
    setup_sigma, hold_sigma = _sigmas(decisions, noise_sigma_volts, rj_sigma_s)
    return decisions, setup_sigma, hold_sigma


def margin_at_ber(params, code, ber, noise_sigma_volts, rj_sigma_s, bits=None, neighbour_bits=None,
                  clock_neighbour_bits=None, supply_jitter_s=0.0):
    """Margin (UI) left at a bit error rate: every slack less the supply
    jitter and Q sigma."""
    q = q_of(ber)
    supply = _spread("supply_jitter_s", supply_jitter_s)
    decisions, setup_sigma, hold_sigma = slack_sigmas(params, code, noise_sigma_volts, rj_sigma_s, bits,
                                                      neighbour_bits, clock_neighbour_bits)
    return timing.margin(decisions["setup"] - supply - q * setup_sigma,
                         decisions["hold"] - supply - q * hold_sigma) / UI


def bathtub(params, code, noise_sigma_volts, rj_sigma_s, phases_ui, bits=None, neighbour_bits=None,
            clock_neighbour_bits=None, supply_jitter_s=0.0):
    """Estimated error rate with the clock moved by each phase (UI): the mean
    over decisions of the Gaussian tails past the setup and hold limits, each
    slack less the supply jitter."""
    supply = _spread("supply_jitter_s", supply_jitter_s)
    decisions, setup_sigma, hold_sigma = slack_sigmas(params, code, noise_sigma_volts, rj_sigma_s, bits,
                                                      neighbour_bits, clock_neighbour_bits)
    rates = []
    for phase in np.asarray(phases_ui, dtype=float):
        setup = decisions["setup"] - supply + phase * UI
        hold = decisions["hold"] - supply - phase * UI
        rates.append(np.mean(norm.sf(setup / setup_sigma) + norm.sf(hold / hold_sigma)))
    return np.array(rates)


def crosstalk_jitter(params, lane, bits, choices, neighbour_launch=None):
    """Peak-to-peak movement of a lane's receiver output edges over the
    neighbour choices (pairs of bit arrays), each edge against itself with
    quiet neighbours, after the leading bits (s). The neighbours launch as
    receive() places them unless neighbour_launch (s) is given."""
    link = params if isinstance(params, Link) else Link(params)
    bits = np.asarray(bits, dtype=np.int8)
    if not choices:
        raise ModelError("crosstalk jitter needs at least one neighbour choice")
    quiet = receive(link, bits, (None, None), lane)[0]
    keep = quiet > LEAD_BITS * UI
    early, late = 0.0, 0.0
    for pair in choices:
        times = receive(link, bits, pair, lane, neighbour_launch)[0]
        if times.size != quiet.size:
            raise ModelError(f"neighbours change the {lane} receiver's edge count from {quiet.size} to {times.size}")
        moved = (times - quiet)[keep]
        early, late = min(early, moved.min()), max(late, moved.max())
    return late - early


RANDOM_RECORDS = 10
RANDOM_BITS = 4096


def random_patterns(record, count=RANDOM_BITS):
    """Independent random bits on the victim, its two neighbours and the
    clock's two, from a fixed seed for each record."""
    if isinstance(record, bool) or not isinstance(record, (int, np.integer)) or record < 0:
        raise ModelError(f"record {record!r} must be a non-negative integer")
    bits = np.random.default_rng(1000 + record).integers(0, 2, size=(5, count), dtype=np.int8)
    return bits[0], (bits[1], bits[2]), (bits[3], bits[4])


def random_margin_at_ber(params, code, ber, noise_sigma_volts, rj_sigma_s, records=RANDOM_RECORDS,
                         supply_jitter_s=0.0):
    """The least margin at a bit error rate over records of random data on
    the victim and all four neighbours."""
    link = params if isinstance(params, Link) else Link(params)
    return min(margin_at_ber(link, code, ber, noise_sigma_volts, rj_sigma_s, *random_patterns(record),
                             supply_jitter_s=supply_jitter_s)
               for record in range(records))


def random_eye(params, code, records=RANDOM_RECORDS):
    """Margin, worst slacks and centre error over every decision of records
    of random data on the victim and all four neighbours, taken together."""
    link = params if isinstance(params, Link) else Link(params)
    if isinstance(records, bool) or not isinstance(records, (int, np.integer)) or records < 1:
        raise ModelError(f"{records!r} random records, at least one needed")
    taken = [_decisions(link, code, *random_patterns(record)) for record in range(records)]
    decisions = {name: np.concatenate([each[name] for each in taken]) for name in ("setup", "hold")}
    return summary(decisions, int(sum(np.count_nonzero(each["failed"]) for each in taken)))


def random_bathtub(params, code, noise_sigma_volts, rj_sigma_s, phases_ui, records=RANDOM_RECORDS,
                   supply_jitter_s=0.0):
    """The bathtub averaged over records of random data on the victim and all four neighbours."""
    link = params if isinstance(params, Link) else Link(params)
    return np.mean([bathtub(link, code, noise_sigma_volts, rj_sigma_s, phases_ui, *random_patterns(record),
                            supply_jitter_s=supply_jitter_s)
                    for record in range(records)], axis=0)


def bus_patterns(lanes, count):
    """PRBS7 on every lane from its own seed."""
    return [prbs.prbs7(count, seed=1 + (11 * lane) % 127) for lane in range(lanes)]


def simulate_bus(params, code, lanes=17, count=127 * 64):
    """Every lane of the bus on PRBS7 with its two neighbours as aggressors,
    one clock lane for all of them; returns the decisions made and the worst
    margin (UI)."""
    link = params if isinstance(params, Link) else Link(params)
    patterns = bus_patterns(lanes, count)
    clock = clock_edges(link, (patterns[0], patterns[-1]), count + 4)
    neighbours = [(patterns[lane - 1] if lane > 0 else None, patterns[lane + 1] if lane + 1 < lanes else None)
                  for lane in range(lanes)]
    worst, decided = None, 0
    for lane, bits in enumerate(patterns):
        data = receive(link, bits, neighbours[lane], "data")
        decisions, errors = decide(link, code, data, clock, patterns[lane])
        margin = timing.margin(decisions["setup"], decisions["hold"]) / UI
        worst = margin if worst is None else min(worst, margin)
        decided += decisions["setup"].size
    return decided, worst


def benchmark(params, lanes=17, count=127 * 64, repeats=5):
    """Decided bits a CPU second of one core on a PRBS7 bus, best of repeats."""
    link = params if isinstance(params, Link) else Link(params)
    code = link.codes // 2
    simulate_bus(link, code, lanes, 256)
    best = None
    for _ in range(repeats):
        start = time.process_time()
        decided, _ = simulate_bus(link, code, lanes, count)
        spent = time.process_time() - start
        best = spent if best is None else min(best, spent)
    return lanes * count / best, decided


def main(argv=None):
    parser = argparse.ArgumentParser(description="link model speed on one core, 17 lanes of PRBS7")
    parser.add_argument("parameters", nargs="?", default=str(PARAMETERS),
                        help="parameter file that the link_model bench wrote")
    args = parser.parse_args(argv)
    path = Path(args.parameters)
    if path.exists():
        params = json.loads(path.read_text())
    else:
        from arcplate import characterise
        print(f"{path} is missing, so the blocks are characterised at tt first", flush=True)
        params = characterise.characterise("tt", ROOT / "build" / "model" / "tt")
        path = ROOT / "build" / "model" / "tt" / "parameters.json"
        path.write_text(json.dumps(params, indent=1, default=float))
    rate, decided = benchmark(params)
    print(f"model_lanes = 17\nmodel_bits_per_lane = {127 * 64}\nmodel_decisions = {decided}")
    print(f"model_bits_per_second = {rate:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
