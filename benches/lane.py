#!/usr/bin/env python3
"""PRBS7 through the whole transistor lane: python3 benches/lane.py lane_4mm|lane_1mm"""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from arcplate import (bus, characterise, compare, edges, energy, model, prbs, receiver, spice,  # noqa: E402
                      supply_network, timing)
from arcplate.deck import LEAF_CELLS  # noqa: E402
from channel import generate  # noqa: E402
import logic  # noqa: E402

UI = 125e-12
WORD = 8 * UI
RAMP = 20e-12
SOURCE_OHMS = 1000
NEIGHBOUR_OHMS = 40
NEIGHBOUR_RAMP = 25e-12
LEAD_IN_BITS = 16
PARENTS = ["tx_lane", "rx_lane", "clock_lane", "lane"]

# Transient of the whole lane. At a 2 ps maximum step, three quarters of its
# time points came from that cap. A 3 ps step keeps every figure within 0.4 ps,
# while at 4 ps the code trained at ss moved by one.
TRAN = "tran 1p"
MAX_STEP = "3p"
OPTIONS = "klu"
STRONG = 1
TRIM_BITS = 5
TRIM_STEP = 100e-12

# word timing: words change 50 ps after c1 rises and are taken on its falling edge
T0 = 200e-12
WORD_PHASE = 50e-12
DATA_START = T0 + WORD_PHASE
# the most that the lane's serializer-to-pad time may differ from the
# characterised driver delay, both halfway up the near pad's first step
LAG_LIMIT = 40e-12

# rstb crosses mid-rail 70 ps after a ck rising edge at tt, 161 ps at ss and
# 164 ps at ff (4 mm runs), inside the deserializer's window of 0 to 220 ps
RESET_RELEASE = 1.175e-9

# Bit 16 reaches the samplers within two words of leaving the serializer, so
# sampling after this time sees no leading bit.
SETTLED = DATA_START + (LEAD_IN_BITS // 8 + 2) * WORD
CALIBRATION_WORDS = 2
# the model sees the bits up to the end of the calibration window, and trains
# on two PRBS7 periods
CALIBRATION_BITS = 8 * (LEAD_IN_BITS // 8 + 2 + CALIBRATION_WORDS)
TRAINING_BITS = 2 * 127
COMPARED_WORDS = 16

# Words are counted from the first ck1 rise two words after reset. The word
# with index k starts at sent bit 8k + latency, and the latency lies inside
# this search, which is kept well under the PRBS7 period.
LATENCY_BITS = (-12, 40)
PROBE_WORDS = 4

# Neighbours carry the victim's sequence advanced by a shift that stays
# outside the latency search even when added to it, which leaves 53 to 74,
# or random data. They hold still through the leading and calibration bits
# and start with the trained code. The fixed shifts are the ones the bench
# used before the search.
LEGAL_SHIFTS = range(53, 75)
NEIGHBOURS = ("ndata1", "ndata2", "nclock1", "nclock2")
PAIRS = {"data": ("ndata1", "ndata2"), "clock": ("nclock1", "nclock2")}
FIXED_SHIFTS = {"ndata1": 54, "ndata2": 66, "nclock1": 60, "nclock2": 72}
FIXED = {"data": ("shifts", 54, 66), "clock": ("shifts", 60, 72)}

# Random records stand for mission data beside the shifts. Seed N draws
# 8192 bits for each neighbour in the order of NEIGHBOURS, one call each.
# With 256 records the chance that some compared bit misses one of the 16
# two-bit histories of a pair is about 1e-4, against about one half with
# 128, and they add about 0.3 CPU s to the search.
RANDOM_SEEDS = range(1, 257)
RANDOM_DRAW_BITS = 8192
# the transmit-only run starts 20 bits into the sequence, past its run of seven ones
TRANSMIT_SHIFT = 20

# data-to-clock skew at the transmitter, the edge of the budget that training
# must accept: data late at the slow corner and early at the fast one
SKEW = {"ss": 25e-12, "ff": -25e-12}

# rx_gearbox inputs: a DFFHQNx1 D pin (0.59 fF, the kit's TT Liberty) on each
# word bit and a clock-tree buffer (0.85 fF) on ck1, each with its wire load
GEARBOX_DATA_PIN = 0.59e-15
GEARBOX_CLOCK_PIN = 0.85e-15

BENCHES = {
    "lane_4mm": {"trace": "trace_4mm", "calibrate": True},
    "lane_1mm": {"trace": "trace_1mm", "calibrate": False},
}
# physical lane of the bus that the transistor lane stands for: next to the
# end of the clock spine, with neighbours on both sides
LANE_POSITION = 1

# ARCPLATE_NOISE: None, "ideal" (study probes only) or "network"
NOISE = None
NOISE_SHAPES = {}


class BenchError(RuntimeError):
    pass


def nrz_points(bits, start, period, ramp, high):
    """Corners of an NRZ waveform whose bit n starts at start + n * period, as text pairs."""
    points = [(0.0, high * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = start + index * period
            points.append((edge - ramp / 2, high * bits[index - 1]))
            points.append((edge + ramp / 2, high * bits[index]))
    return [f"{time:.5e} {value:.4g}" for time, value in points]


def pwl_bits(bits, start, period, ramp, high):
    """A PWL source of an NRZ waveform whose bit n starts at start + n * period."""
    lines, line = [], []
    for point in nrz_points(bits, start, period, ramp, high):
        line.append(point)
        if len(line) == 6:
            lines.append("+ " + " ".join(line))
            line = []
    if line:
        lines.append("+ " + " ".join(line))
    return "pwl(\n" + "\n".join(lines) + ")"


def clock_source(name, node, period, delay, supply):
    high = period / 2 - RAMP
    return (f"v{name} {name}_src 0 pulse(0 {{{supply}}} {delay:.5e} {RAMP:.3e} {RAMP:.3e} "
            f"{high:.5e} {period:.5e})\nr{name} {name}_src {node} {SOURCE_OHMS}\n")


def code_bits(code, width):
    if not 0 <= code < 2 ** width:
        raise BenchError(f"deskew code {code} is outside 0 to {2 ** width - 1}")
    return [(code >> bit) & 1 for bit in range(width)]


def code_sources(code, width):
    lines = []
    for bit, value in enumerate(code_bits(code, width)):
        lines.append(f"vk{bit} k{bit}_src 0 dc {VDD * value:.4f}")
        lines.append(f"rk{bit} k{bit}_src k{bit} {SOURCE_OHMS}")
    return "\n".join(lines)


def code_alters(code, width):
    return "\n".join(f"alter vk{bit} dc = {VDD * value:.4f}"
                     for bit, value in enumerate(code_bits(code, width)))


def trim_sources(data, clock):
    """Calibration off, and both receivers' trim codes, each stepping from
    the untrimmed code to its own before the preamble. A trimmed receiver
    has next to no offset, so its operating point can land on the latch's
    balance point, and the chain behind it at mid-rail, where gmin and
    source stepping fail (tt at code 24). Untrimmed, the latch takes a side."""
    lines = ["vcal cal_src 0 dc 0", f"rcal cal_src cal {SOURCE_OHMS}"]
    for prefix, code in (("t", data), ("ct", clock)):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < model.TRIM_CODES:
            raise BenchError(f"trim code {code!r} is outside 0 to {model.TRIM_CODES - 1}")
        for bit in range(TRIM_BITS):
            level = VDD * ((code >> bit) & 1)
            start = VDD * ((model.TRIM_MID >> bit) & 1)
            source = f"pwl(0 {start:.4f} {TRIM_STEP:.4e} {start:.4f} {TRIM_STEP + RAMP:.4e} {level:.4f})"
            lines.append(f"v{prefix}{bit} {prefix}{bit}_src 0 {source}")
            lines.append(f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} {SOURCE_OHMS}")
    return "\n".join(lines)


def transmit_sources(count, seed=0x7F, skew=0.0):
    """Serializer clocks and words of the victim sequence, the data side
    moved by skew against the forwarded clock's c4q."""
    sent = prbs.prbs7(count, seed=seed)
    words = prbs.to_words(sent)
    lines = []
    for name, period in (("c1", WORD), ("c2", WORD / 2), ("c4", WORD / 4)):
        lines.append(clock_source(name, name, period, T0 - RAMP / 2 + skew, "vddtx"))
    # the forwarded clock leaves half a UI after the data
    lines.append(clock_source("c4q", "c4q", WORD / 4, T0 - RAMP / 2 + UI / 2, "vddtx"))
    for bit in range(8):
        lines.append(f"vd{bit} d{bit}_src 0 " + pwl_bits(words[:, bit], DATA_START + skew, WORD, RAMP, VDDTX))
        lines.append(f"rd{bit} d{bit}_src d{bit} {SOURCE_OHMS}")
    lines.append(f"rstrong strong {'vddtx' if STRONG else '0'} {SOURCE_OHMS}")
    return sent, "\n".join(lines)


def neighbour_stream(count, shift, start=0):
    """A neighbour's bit k at the victim's pad slot k: the victim's sequence
    advanced by shift, held low before slot start."""
    bits = prbs.prbs7(count, seed=prbs.seed_at_shift(shift))
    bits[:start] = 0
    return bits


def random_record(seed):
    """Every neighbour's random bits for one seed, in the order they are drawn."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise BenchError(f"random record seed {seed!r} must be a non-negative integer")
    generator = np.random.default_rng(seed)
    return {name: generator.integers(0, 2, RANDOM_DRAW_BITS).astype(np.uint8) for name in NEIGHBOURS}


def pair_streams(source, pair, count, start=0):
    """The two neighbours of pair ("data" or "clock") from source, a tuple
    ("shifts", first, second) or ("random", seed), on the pad slots and held
    low before slot start."""
    names = PAIRS[pair]
    if source[0] == "shifts" and len(source) == 3:
        return [neighbour_stream(count, shift, start) for shift in source[1:]]
    if source[0] == "random" and len(source) == 2:
        if count > RANDOM_DRAW_BITS:
            raise BenchError(f"{count} slots need more than the {RANDOM_DRAW_BITS} bits of a random record")
        record = random_record(source[1])
        streams = [record[name][:count].copy() for name in names]
        for bits in streams:
            bits[:start] = 0
        return streams
    raise BenchError(f"unknown neighbour source {source!r}")


def pad_streams(choice, count, start=0):
    """All four neighbours' streams on the pad slots for a choice of a source for each pair."""
    streams = {}
    for pair, names in PAIRS.items():
        streams.update(zip(names, pair_streams(choice[pair], pair, count, start)))
    return streams


def source_lines(prefix, choice):
    """Which data each pair carries, as the bench prints it."""
    lines = []
    for pair in PAIRS:
        kind, *values = choice[pair]
        name = "shifts" if kind == "shifts" else "seed"
        lines.append(f"{prefix}{pair}_neighbour_{name} = {' '.join(str(value) for value in values)}")
    return lines


def neighbour_sources(streams, phase):
    """Other lanes' drivers: 40 ohm sources whose bit k switches at T0 +
    phase + k UI. Every neighbour is a data lane, so the clock lane's
    neighbours switch with the data too, half a UI before the clock."""
    lines = []
    for name in NEIGHBOURS:
        lines.append(f"v{name} {name}_src 0 " + pwl_bits(streams[name], T0 + phase, UI, NEIGHBOUR_RAMP, VDDTX))
        lines.append(f"r{name} {name}_src {name}_tx {NEIGHBOUR_OHMS}")
        lines.append(f"c{name}_tx {name}_tx 0 120f\nc{name}_rx {name}_rx 0 120f\n"
                     f"c{name}_cc {name}_rx 0 5f")
    return "\n".join(lines)


def neighbour_alters(streams, phase):
    """The neighbour sources' new waveforms, sent while the run is paused."""
    lines = []
    for name in NEIGHBOURS:
        points = nrz_points(streams[name], T0 + phase, UI, NEIGHBOUR_RAMP, VDDTX)
        lines.append(f"alter @v{name}[pwl] = [ {' '.join(points)} ]")
    return "\n".join(lines)


def transmit_deck(trace, count, tstop, skew=0.0):
    """The victim's transmit side alone, with neighbours on the bit grid, for
    the phase of the victim's pad edges against theirs. The victim sends its
    sequence from a point rich in transitions, because the run is short."""
    sent, sources = transmit_sources(count, seed=prbs.seed_at_shift(TRANSMIT_SHIFT), skew=skew)
    streams = {name: neighbour_stream(count, shift) for name, shift in FIXED_SHIFTS.items()}
    lines = [f"{trace} transmit phase",
             spice.header_for(CORNER),
             spice.ESTIMATE_PARAMS,
             spice.cells_netlist(["serializer", "tx_driver"]),
             (spice.LANE / "tx_lane.sp").read_text(),
             (spice.LANE / "clock_lane.sp").read_text().split(".subckt clock_lane_rx")[0],
             generate.spice_text(trace),
             "vtx vddtx 0 {vddtx}",
             sources,
             neighbour_sources(streams, 0.0),
             "xtx d0 d1 d2 d3 d4 d5 d6 d7 c1 c2 c4 strong txpad vddtx 0 tx_lane",
             "xclktx c4q 0 strong clktxpad vddtx 0 clock_lane_tx",
             "ctxpad txpad 0 120f\ncclktxpad clktxpad 0 120f\ncrxpad rxpad 0 120f\n"
             "cclkrxpad clkrxpad 0 120f\ncrxcc rxpad 0 5f\ncclkrxcc clkrxpad 0 5f",
             f"xdata txpad ndata1_tx ndata2_tx rxpad ndata1_rx ndata2_rx {trace}",
             f"xclock clktxpad nclock1_tx nclock2_tx clkrxpad nclock1_rx nclock2_rx {trace}",
             ".options klu",
             spice.tran_control(f".tran 1p {tstop:.5e} 0 2p", "transmit.dat",
                                "v(txpad) v(ndata1_tx) v(clktxpad) v(nclock1_tx) v(xtx.serial)")]
    return sent, "\n".join(lines)


def pad_phase(t, v, swing, start, levels=(0.28, 0.72)):
    """Mean position of the near-pad edges after `start` within the UI grid
    that starts at T0, as a delay in [0, UI).

    A near pad first steps to about 0.56 of the swing and reaches the rail
    only when the far end's reflection returns, so mid-swing would fall on
    that shelf. Each edge is timed halfway up its first step instead.
    """
    found = np.concatenate([edges.crossings(t, v, levels[0] * swing, "rise"),
                            edges.crossings(t, v, levels[1] * swing, "fall")])
    found = found[found > start]
    if found.size < 4:
        raise BenchError(f"only {found.size} pad edges after {start:g} s")
    angle = 2 * np.pi * (found - T0) / UI
    resultant = np.hypot(np.sin(angle).mean(), np.cos(angle).mean())
    if resultant < 0.7:
        raise BenchError(f"pad edges do not keep one phase (resultant {resultant:.2f})")
    mean = np.arctan2(np.sin(angle).mean(), np.cos(angle).mean())
    return float((mean % (2 * np.pi)) * UI / (2 * np.pi))


def pad_bits(t, v, swing, phase, slots):
    """The near pad's level three quarters into each pad slot k (from T0 + phase + k UI)."""
    return (np.interp(T0 + phase + (np.asarray(slots) + 0.75) * UI, t, v) > swing / 2).astype(np.uint8)


def pad_timing(table, sent, swing, settled):
    """Pad phase of the data, the serializer's whole-bit latency and the
    forwarded clock's parity, from a transmit-only record. Sent bit n leaves
    the data pad in slot n + pipeline, from T0 + phase + slot UI, and the
    clock pad rises at the model's clock slot m (half a UI after data slot m)
    exactly when (m + parity) is odd."""
    t = table["time"]
    phase = pad_phase(t, table["txpad"], swing, settled)
    first = int(np.ceil((settled - T0 - phase) / UI))
    search = min(first, 16)
    last = min(int((t[-1] - T0 - phase) / UI) - 1, first + len(sent) - search)
    slots = np.arange(first, last)
    if slots.size < 16:
        raise BenchError(f"only {slots.size} settled pad slots in the transmit-only record")
    found = compare.align(sent, pad_bits(t, table["txpad"], swing, phase, slots), max_offset=search)
    if found.errors:
        raise BenchError(f"the data pad differs from the sent bits in {found.errors} of {slots.size} slots")
    pipeline = first - found.offset

    rises = edges.crossings(t, table["clktxpad"], 0.28 * swing, "rise")
    rises = rises[rises > settled]
    if rises.size < 2:
        raise BenchError(f"only {rises.size} clock pad rises after {settled:g} s")
    position = (rises - T0 - phase) / UI - pipeline - 0.5
    slot = np.round(position).astype(int)
    if np.abs(position - slot).max() > 0.3:
        raise BenchError("the clock pad does not rise half a UI after the data slots")
    parities = set(((1 - slot) % 2).tolist())
    if len(parities) != 1:
        raise BenchError("the clock pad's rises fall on both parities of the data slots")
    return phase, pipeline, parities.pop()


TRANSMIT_COLUMNS = ["txpad", "ndata1_tx", "clktxpad", "nclock1_tx", "serial"]


def transmit_timing(trace, folder, skew):
    """From a short transmit-only run at this corner: the victim's pad
    phase, the serializer's whole-bit latency, the clock's parity and where
    the neighbours go (neighbour_timing)."""
    words = 4
    tstop = DATA_START + (words + 1) * WORD
    sent, deck = transmit_deck(trace, 8 * words + 16, tstop, skew)
    spice.run(deck, folder, "transmit", tstop=tstop)
    table = read_columns(Path(folder) / "transmit.dat", TRANSMIT_COLUMNS)
    settled = DATA_START + 2 * WORD
    phase, pipeline, parity = pad_timing(table, sent, VDDTX, settled)
    found = {"skew": skew, "pad_phase": phase, "pipeline_bits": pipeline, "clock_parity": parity}
    found.update(neighbour_timing(table, phase, VDDTX, settled))
    return found


def neighbour_timing(table, phase, swing, settled):
    """The delay that puts the neighbours' near-pad edges on the victim's,
    and the time from the victim's serializer output crossing mid-rail to a
    neighbour's near pad once it is so placed. Every pad edge is timed
    halfway up its first step, never at mid-swing, which falls on the first
    step's shelf, where a neighbour's edge beside it moves the crossing by
    tens of ps."""
    t = table["time"]
    first_step = pad_phase(t, table["ndata1_tx"], swing, settled)
    delay = (phase - first_step) % UI
    serial = pad_phase(t, table["serial"], swing, settled, (0.5, 0.5))
    return {"neighbour_delay": delay, "serial_to_neighbour": (first_step + delay - serial) % UI}


def neighbour_lag(timing, params):
    """How much later a neighbour's near pad crosses halfway up its first
    step in the lane than the model's victim pad, which crosses there the
    characterised driver delay after the serializer output. The model places
    the crosstalk by these crossings. Both are one edge timed two ways, so a
    lag beyond LAG_LIMIT is a timing fault of the bench or of the
    characterisation; it fails rather than being wrapped into a UI, which
    would put the neighbours a whole UI off with no error."""
    driver = (params["drv_rise_ps"] + params["drv_fall_ps"]) / 2 * 1e-12
    lag = timing["serial_to_neighbour"] - driver
    if not abs(lag) <= LAG_LIMIT:
        raise BenchError(f"neighbour lag {lag * 1e12:.1f} ps is beyond {LAG_LIMIT * 1e12:.0f} ps: the "
                         f"serializer-to-pad time of the lane ({timing['serial_to_neighbour'] * 1e12:.1f} ps) "
                         f"and the characterised driver delay ({driver * 1e12:.1f} ps) do not time one edge")
    return lag


def lane_deck(config, count, timing, code, width, streams, skew=0.0, trim=model.TRIM_MID, clock_trim=model.TRIM_MID):
    trace = config["trace"]
    sent, sources = transmit_sources(count, skew=skew)
    lines = [f"{config['name']} PRBS7 lane bench",
             spice.header_for(CORNER),
             spice.ESTIMATE_PARAMS,
             spice.cells_netlist(LEAF_CELLS)]
    lines += [(spice.LANE / f"{parent}.sp").read_text() for parent in PARENTS]
    lines.append(generate.spice_text(trace))
    lines.append(f".options {OPTIONS}")

    # supplies, one source per lane and die for the energy split
    if NOISE == "network":
        lines.append(noise_supplies(count, timing))
    else:
        lines.append("vtx vddtx 0 {vddtx}\nvrx vdd 0 {vdd}\nvtxclock vddtx_clock 0 {vddtx}\n"
                     "vrxclock vdd_clock 0 {vdd}\nvneighbour vdd_neighbour 0 {vddtx}\n")
    lines.append(sources)
    lines.append(code_sources(code, width))
    lines.append(trim_sources(trim, clock_trim))
    lines.append(f"vrstb rstb_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + RAMP:.4e} {{vdd}})")
    lines.append(f"rrstb rstb_src rstb {SOURCE_OHMS}")
    lines.append(neighbour_sources(streams, timing["neighbour_delay"]))

    lines.append(f"xdata txpad ndata1_tx ndata2_tx rxpad ndata1_rx ndata2_rx {trace}")
    lines.append(f"xclock clktxpad nclock1_tx nclock2_tx clkrxpad nclock1_rx nclock2_rx {trace}")
    codes = " ".join(f"k{bit}" for bit in range(width))
    lines.append(f"xlane d0 d1 d2 d3 d4 d5 d6 d7 c1 c2 c4 c4q 0 strong {codes} rstb\n"
                 "+ txpad rxpad clktxpad clkrxpad q0 q1 q2 q3 q4 q5 q6 q7 ck1 ck ckb\n"
                 "+ cal t0 t1 t2 t3 t4 0 ct0 ct1 ct2 ct3 ct4\n"
                 "+ vddtx vdd vddtx_clock vdd_clock 0 lane")
    lines.append("\n".join(f"cgear{bit} q{bit} 0 {{{GEARBOX_DATA_PIN:.3e}+wire}}" for bit in range(8)))
    lines.append(f"cgearck ck1 0 {{{GEARBOX_CLOCK_PIN:.3e}+wire}}")
    lines.append(".end")
    return sent, "\n".join(lines)


def noise_supplies(count, timing):
    """Both dies' supply networks, with the 15 neighbour lanes' current drawn
    from the die nodes. The neighbours' transmitters launch on the victim's c4
    edges, and their data reaches their receivers with the victim's own."""
    stop = T0 + count * UI
    transmit = supply_network.neighbour_current(NOISE_SHAPES["tx"], T0 + NOISE_SHAPES["tx"]["phase"],
                                                count, stop)
    receive = supply_network.neighbour_current(NOISE_SHAPES["rx"], T0 + timing["neighbour_delay"], count, stop)
    return "\n".join([
        supply_network.NETWORK,
        "vboardtx boardtx 0 {vddtx}\nvboardrx boardrx 0 {vdd}",
        "xtxnetwork boardtx vddtx_die 0 supply_network decap=120p\nxrxnetwork boardrx vdd_die 0 supply_network",
        # the lane's pins join the die nodes through 1 uohm, because 0 V ammeters
        # there keep the operating point from converging
        "rtxpins vddtx vddtx_die 1u\nrtxclockpins vddtx_clock vddtx_die 1u",
        "rrxpins vdd vdd_die 1u\nrrxclockpins vdd_clock vdd_die 1u",
        "vneighbour vdd_neighbour 0 {vddtx}",
        supply_network.current_source("txneighbours", "vddtx_die", *transmit),
        supply_network.current_source("rxneighbours", "vdd_die", *receive), ""])


PROBES = ("v(xlane.xrx.dout) v(xlane.xrx.doutb) v(ck) v(ckb) v(ck1) "
          + " ".join(f"v(q{bit})" for bit in range(8))
          + " i(vtx) i(vrx) i(vtxclock) i(vrxclock) v(xlane.xrx.vh) v(xlane.xrx.vl) v(rxpad) "
          + " ".join(f"v({name}_src)" for name in NEIGHBOURS))
COLUMNS = (["dout", "doutb", "ck", "ckb", "ck1"] + [f"q{bit}" for bit in range(8)]
           + ["i_tx", "i_rx", "i_txclock", "i_rxclock", "vh", "vl", "rxpad"] + list(NEIGHBOURS))
NOISE_PROBES = " v(vddtx) v(vdd) v(xlane.xrx.xfront.node)"
NOISE_COLUMNS = ["vddtx_die", "vdd_die", "node"]


def lane_probes():
    if NOISE == "network":
        # whole-die currents stand in the lane's own columns, and no energy is given
        probes = PROBES.replace("i(vtx) i(vrx) i(vtxclock) i(vrxclock)",
                                "i(vboardtx) i(vboardrx) i(vboardtx) i(vboardrx)")
        return probes + NOISE_PROBES, COLUMNS + NOISE_COLUMNS
    if NOISE:
        return PROBES + NOISE_PROBES, COLUMNS + NOISE_COLUMNS
    return PROBES, COLUMNS


def noise_figures(table, start, stop):
    """Droop of both dies' supplies and the held node's excursion over the compared bits."""
    figures = {}
    for die, column, nominal in (("tx", "vddtx_die", VDDTX), ("rx", "vdd_die", VDD)):
        dip, spread = supply_network.droop(table["time"], table[column], nominal, start, stop)
        figures[f"{die}_droop_mv"] = f"{dip * 1e3:.2f}"
        figures[f"{die}_supply_pp_mv"] = f"{spread * 1e3:.2f}"
    excursion = supply_network.held_excursion(table["time"], table["node"], table["vh"], table["vl"],
                                              start, stop)
    figures["held_excursion_mv"] = f"{excursion * 1e3:.2f}"
    return figures


WRDATA = "set wr_singlescale\nset wr_vecnames\noption numdgt=12"


def read_columns(path, columns=COLUMNS):
    """A wrdata record with one time column and a header line."""
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(columns) + 1:
        raise BenchError(f"{path}: expected {len(columns) + 1} columns, got {data.shape}")
    table = {"time": data[:, 0]}
    table.update({name: data[:, index + 1] for index, name in enumerate(columns)})
    return table


def words_at_edges(table, sample_times):
    bits = []
    for time in sample_times:
        row = []
        for bit in range(8):
            value = np.interp(time, table["time"], table[f"q{bit}"])
            if abs(value - VDD / 2) < 0.3 * VDD:
                raise BenchError(f"q{bit} is mid-rail ({value:.3f} V) at {time * 1e9:.3f} ns")
            row.append(1 if value > VDD / 2 else 0)
        bits.append(row)
    return np.array(bits, dtype=np.uint8)


def sampling_clocks(table, start, stop):
    """Rising edges of ck and ckb between start and stop, in time order."""
    t = table["time"]
    found = [edges.crossings(t, table[phase], VDD / 2, "rise") for phase in ("ck", "ckb")]
    merged = np.sort(np.concatenate(found))
    return merged[(merged > start) & (merged < stop)]


def centre_in_window(table, sampler, start, stop):
    """Clock position in the eye over the sampling edges between start and
    stop: the centre error of the worst setup and hold slacks, the margin,
    and the centre from every transition (timing.edge_centre), which moves
    exactly with the clock and depends little on which bits fall in the
    window."""
    data_edges = edges.differential_crossings(table["time"], table["dout"], table["doutb"], "both")
    clocks = sampling_clocks(table, start, stop)
    if clocks.size < 8:
        raise BenchError(f"only {clocks.size} sampling edges between {start:g} and {stop:g} s")
    setup, hold = timing.sampling_slacks(data_edges, clocks, sampler["setup"], sampler["hold"])
    inside = data_edges[(data_edges > clocks[0]) & (data_edges < clocks[-1])]
    return (timing.centre_error(setup, hold), timing.margin(setup, hold),
            timing.edge_centre(inside, clocks, sampler["setup"], sampler["hold"]))


def word_edges(ck1_rises, ck_rises, tstop):
    """The ck1 rises that read a word, counted from the first full word
    after reset, and the last ck rise ahead of each."""
    ck1_edges = ck1_rises[(ck1_rises > RESET_RELEASE + 2 * WORD) & (ck1_rises < tstop - 0.2 * WORD)]
    if ck1_edges.size < 2:
        raise BenchError(f"only {ck1_edges.size} words arrived")
    if ck_rises.size == 0 or ck_rises[0] >= ck1_edges[0]:
        raise BenchError("no ck rise comes ahead of the first word")
    launch = ck_rises[np.searchsorted(ck_rises, ck1_edges) - 1]
    return ck1_edges, launch


def compared_words(launch, valid_from):
    """The words whose every bit was sampled after valid_from, and when each
    word's first bit was sampled. q0 of the word read at a ck1 rise was
    sampled seven ck periods before the last ck rise ahead of it, and q7
    half a period after the fourth."""
    first_sample = launch - 7.25 * WORD / 4
    keep = np.flatnonzero(first_sample > valid_from)
    if keep.size < 2:
        raise BenchError(f"only {keep.size} words were sampled after {valid_from:g} s")
    if np.any(np.diff(keep) != 1):
        raise BenchError("compared words are not consecutive")
    return keep, first_sample


def sampling_span(launch, first_sample, keep):
    """First and last sampling time of the compared words."""
    return first_sample[keep[0]], launch[keep[-1]] - 3.25 * WORD / 4


def expected_span(table, valid_from, tstop):
    """The sampling span of the words that analyse will compare, from a
    record that stops before them. ck and ck1 keep their periods whatever
    the code and the data, so their later rises are the last ones seen
    plus whole periods."""
    t = table["time"]
    found = {}
    for name, period in (("ck1", WORD), ("ck", WORD / 4)):
        rises = edges.crossings(t, table[name], VDD / 2, "rise")
        rises = rises[rises > RESET_RELEASE + WORD]
        if rises.size < 2 or np.abs(np.diff(rises) - period).max() > 0.05 * period:
            raise BenchError(f"{name} does not keep its period of {period * 1e12:.0f} ps in the record")
        later = rises[-1] + period * np.arange(1, int(np.ceil((tstop - rises[-1]) / period)) + 1)
        found[name] = np.concatenate([rises, later])
    _, launch = word_edges(found["ck1"], found["ck"], tstop)
    keep, first_sample = compared_words(launch, valid_from)
    return sampling_span(launch, first_sample, keep)


def analyse(table, sent, sampler, tstop, valid_from=SETTLED):
    """Compared bits, errors, margin, centre error and energy from one lane
    run, over the words whose every bit was sampled after valid_from."""
    t = table["time"]

    ck1_edges, launch = word_edges(edges.crossings(t, table["ck1"], VDD / 2, "rise"),
                                   edges.crossings(t, table["ck"], VDD / 2, "rise"), tstop)
    keep, first_sample = compared_words(launch, valid_from)
    received = words_at_edges(table, ck1_edges[keep])

    # latency from the first words, searched inside its bounds
    low, high = LATENCY_BITS
    base = 8 * keep[0] + low
    probe = compare.words_to_bits(received[:PROBE_WORDS])
    if base < 0 or base + probe.size + high - low > len(sent):
        raise BenchError(f"sent record of {len(sent)} bits does not cover the latency search "
                         f"at word {keep[0]}")
    start_bit = base + compare.align(sent[base:], probe, max_offset=high - low).offset
    if start_bit < LEAD_IN_BITS:
        raise BenchError(f"compared bits start at sent bit {start_bit}, inside the leading bits")

    # every word that lies inside the sent record, compared at that latency
    whole = (len(sent) - start_bit) // 8
    if whole < 2:
        raise BenchError("no whole word of the sent record arrived after the leading bits")
    keep, received = keep[:whole], received[:whole]
    kept = compare.words_to_bits(received)
    expected = sent[start_bit:start_bit + kept.size]
    result = compare.Alignment(offset=start_bit, errors=int(np.count_nonzero(kept != expected)),
                               compared=int(kept.size))

    # one sampling edge for each compared bit, deciding the bit sent
    sample_start, sample_stop = sampling_span(launch, first_sample, keep)
    clocks = sampling_clocks(table, sample_start, sample_stop)
    if clocks.size != result.compared:
        raise BenchError(f"{clocks.size} sampling edges for {result.compared} compared bits")
    difference = np.interp(clocks, t, table["dout"] - table["doutb"])
    wrong_sign = np.count_nonzero((difference > 0) != sent[start_bit:start_bit + clocks.size].astype(bool))
    if wrong_sign > result.errors:
        raise BenchError(f"{wrong_sign} sampling edges see the opposite of the compared bit, "
                         f"against {result.errors} errors: the margin window is misplaced")
    data_edges = edges.differential_crossings(t, table["dout"], table["doutb"], "both")
    setup, hold = timing.sampling_slacks(data_edges, clocks, sampler["setup"], sampler["hold"])
    if setup.size != clocks.size:
        raise BenchError(f"{clocks.size - setup.size} sampling edges lie outside the data transitions")
    margin = timing.margin(setup, hold)
    centre = timing.centre_error(setup, hold)
    worst_bit = start_bit + int(np.argmin(np.minimum(setup, hold)))

    # energy over as many UI as bits compared
    start = sample_start
    stop = start + result.compared * UI
    supplies = {"i_tx": VDDTX, "i_rx": VDD, "i_txclock": VDDTX, "i_rxclock": VDD}
    parts = {name: energy.supply_energy(t, np.full_like(t, volts), table[name], start, stop)
             for name, volts in supplies.items()}
    lane_energy = parts["i_tx"] + parts["i_rx"] + (parts["i_txclock"] + parts["i_rxclock"]) / 16
    per_bit = energy.energy_per_bit([lane_energy], result.compared)

    window = (t > start) & (t < stop)
    figures = {
        "first_compared_bit": start_bit,
        "prbs_bits": result.compared,
        "prbs_errors": result.errors,
        "margin_ui": f"{margin / UI:.4f}",
        "centre_error_ps": f"{centre * 1e12:.2f}",
        "setup_ps": f"{setup.min() * 1e12:.2f}",
        "hold_ps": f"{hold.min() * 1e12:.2f}",
        "worst_bit": worst_bit,
        "energy_pj_per_bit": f"{per_bit * 1e12:.4f}",
    }
    for name in supplies:
        figures[f"energy_{name[2:]}_pj_per_bit"] = f"{parts[name] / result.compared * 1e12:.4f}"
    figures["vh_excursion_mv"] = f"{np.ptp(table['vh'][window]) * 1e3:.2f}"
    figures["vl_excursion_mv"] = f"{np.ptp(table['vl'][window]) * 1e3:.2f}"
    figures["latency_bits"] = start_bit - 8 * keep[0]
    if NOISE:
        figures.update(noise_figures(table, start, stop))
    if NOISE == "network":
        figures = {name: value for name, value in figures.items() if not name.startswith("energy_")}
    return figures


def model_pair(source, pair, count, pipeline, start):
    """One pair's streams on the model's bit grid: model bit j is sent bit j,
    and its pad slot is j + the serializer's whole-bit latency, where the
    neighbours' bit of that slot goes."""
    return tuple(bits[pipeline:] for bits in pair_streams(source, pair, count + pipeline, start))


def model_patterns(count, timing, choice, start):
    """The victim's sequence and its neighbours' as this bench sends them, on
    the model's bit grid, with quiet neighbours for no choice."""
    if choice is None:
        return prbs.prbs7(count), (None, None), (None, None)
    pipeline = timing["pipeline_bits"]
    return (prbs.prbs7(count), model_pair(choice["data"], "data", count, pipeline, start),
            model_pair(choice["clock"], "clock", count, pipeline, start))


def predicted_window(params, code, timing, count, start, stop):
    """Sent bits whose sampling edge falls from start to stop on the model,
    whose time origin lies at the data's launch: the near pad crosses
    halfway up its first step (pad_phase) the serializer and driver delays
    after it."""
    link = model.Link(params)
    bits = prbs.prbs7(count)
    data, clock = model._lane_record(link, bits, (None, None), (None, None))
    decisions, _ = model.decide(link, code, data, clock, bits)
    launch = ((params["ser_rise_ps"] + params["ser_fall_ps"] + params["drv_rise_ps"] + params["drv_fall_ps"])
              / 2 * 1e-12)
    when = decisions["time"] + T0 + timing["pad_phase"] + timing["pipeline_bits"] * UI - launch
    return window_bits(when, decisions["bit"], start, stop)


def window_bits(times, bits, start, stop):
    """The run of bits whose sampling times fall from start to stop. A
    span's ends lie half a UI from every sampling edge, so the model's time
    may be that far off. Every bit of the run must be there once."""
    inside = np.sort(np.asarray(bits)[(times > start) & (times < stop)])
    if inside.size < 8:
        raise BenchError(f"only {inside.size} bits are sampled between {start:g} and {stop:g} s")
    if np.any(np.diff(inside) != 1):
        raise BenchError(f"the bits sampled between {start:g} and {stop:g} s do not follow one another")
    return int(inside[0]), int(inside[-1]) + 1


def candidate_sources():
    """Every legal pairing of shifts, then every random record."""
    return ([("shifts", first, second) for first in LEGAL_SHIFTS for second in LEGAL_SHIFTS]
            + [("random", seed) for seed in RANDOM_SEEDS])


def search_neighbours(params, code, timing, count, start, window, sources=None):
    """The pairing of a data-pair source and a clock-pair source that the
    model finds worst over the window's bits, the next worst pairing, and
    the model's summaries at both and at the fixed shifts."""
    sources = candidate_sources() if sources is None else list(sources)
    if len(sources) < 2:
        raise BenchError(f"the neighbour search needs at least two sources, got {len(sources)}")
    link = model.Link(params)
    bits = prbs.prbs7(count)
    pipeline = timing["pipeline_bits"]
    grids = {pair: [model_pair(source, pair, count, pipeline, start) for source in sources] for pair in PAIRS}
    data, clock, worst = model.worst_neighbours(link, code, bits, grids["data"], grids["clock"], window)

    # the next worst pairing either leaves out the worst's data pair or keeps
    # it beside another clock pair
    others = [index for index in range(len(sources)) if index != data]
    found = model.worst_neighbours(link, code, bits, [grids["data"][index] for index in others], grids["clock"],
                                   window)
    runner_up = {"data": sources[others[found[0]]], "clock": sources[found[1]]}, found[2]
    others = [index for index in range(len(sources)) if index != clock]
    found = model.worst_neighbours(link, code, bits, [grids["data"][data]],
                                   [grids["clock"][index] for index in others], window)
    if found[2]["margin_ui"] < runner_up[1]["margin_ui"]:
        runner_up = {"data": sources[data], "clock": sources[others[found[1]]]}, found[2]

    fixed = model.simulate(link, code, *model_patterns(count, timing, FIXED, start), window=window)
    return {"choice": {"data": sources[data], "clock": sources[clock]}, "worst": worst,
            "runner_up": runner_up[0], "runner_up_summary": runner_up[1], "fixed": fixed}


def duty_error(table, start, stop):
    """Mean time from a ck rise to the next ckb rise, less half a clock
    period, over the ck rises between start and stop."""
    t = table["time"]
    rises = {phase: edges.crossings(t, table[phase], VDD / 2, "rise") for phase in ("ck", "ckb")}
    ck = rises["ck"][(rises["ck"] > start) & (rises["ck"] < stop)]
    if ck.size < 8:
        raise BenchError(f"only {ck.size} ck rises between {start:g} and {stop:g} s")
    try:
        errors = characterise.duty_errors(ck, rises["ckb"], 2 * UI)
    except characterise.CharacteriseError as err:
        raise BenchError(str(err)) from err
    if errors.size != ck.size:
        raise BenchError(f"{ck.size - errors.size} ck rises have no ckb rise within a period")
    return float(errors.mean())


def slack_errors(predicted, figures):
    """The model's worst setup and hold slacks less the transistors' over
    the same bits, in ps, positive where the model is optimistic."""
    return (predicted["setup_ps"] - float(figures["setup_ps"]), predicted["hold_ps"] - float(figures["hold_ps"]))


def offset_fit(params, timing):
    """What calibration added to the model's clock-to-data offset beyond
    the skew, positive when the transistor lane's clock sits later in the
    eye than the model's. The skew alone sets the offset at minus the skew."""
    return params["clock_data_offset_ps"] * 1e-12 + timing["skew"]


def agreement(model_margin, transistor_margin):
    """Model against transistors on sampling margin, in percent of the transistor figure."""
    if not transistor_margin > 0:
        raise BenchError(f"transistor margin {transistor_margin} leaves no agreement to take")
    return 100 * abs(model_margin - transistor_margin) / transistor_margin


def mismatch_alters(seed):
    """delvtrand of every device of the data and clock receivers and their bias."""
    sample = receiver.draws(seed)
    lines = receiver.alter_lines(sample["data"], "xlane.xrx")
    lines += receiver.alter_lines(sample["clock"], "xlane.xclkrx")
    return "\n".join(lines)


def calibrated_trim(offsets):
    """The trim code that the logic's calibration finds for this lane on the
    model, from the offsets at every code."""
    masks = bus.calibration_masks(offsets, [None] * bus.LANES)[LANE_POSITION]
    return bus.calibration_code(masks)[0]


def clock_view(offsets):
    """The clock receiver's offsets under the names that the data lanes' calibration reads."""
    try:
        return {"trim_offset_data_mv": offsets["trim_offset_clock_mv"],
                "calibration_offset_data_mv": offsets["calibration_offset_clock_mv"]}
    except (KeyError, TypeError) as err:
        raise BenchError(f"the clock receiver's offsets are missing: {err}") from err


def clock_trim(offsets):
    """The clock receiver's trim code, and whether it came from the logic's
    own rule, which is taken where the bus model has one. Until then the
    code is the one that the data lanes' rule gives on the clock receiver's
    offsets."""
    rule = getattr(bus, "clock_calibration_code", None)
    if rule is not None:
        found = rule(offsets)
        code = found[0] if isinstance(found, tuple) else found
    else:
        masks = bus.calibration_masks(clock_view(offsets), [None] * bus.LANES)[LANE_POSITION]
        code = bus.calibration_code(masks)[0]
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < model.TRIM_CODES:
        raise BenchError(f"clock trim code {code!r} is outside 0 to {model.TRIM_CODES - 1}")
    return int(code), rule is not None


def residual_lines(params):
    """Each receiver's offset at the code it runs, in mV and in steps of its own trim."""
    lines = []
    for name in receiver.RECEIVERS:
        table = np.asarray(params[f"trim_offset_{name}_mv"], dtype=float)
        step = (table[-1] - table[0]) / (table.size - 1)
        offset = float(params[f"offset_{name}_mv"])
        lines += [f"trim_code_{name} = {params[f'trim_{name}_code']}",
                  f"residual_{name}_mv = {offset:.2f}",
                  f"residual_{name}_steps = {offset / step:.2f}"]
    return lines


# The seed sweep takes the held node at the hold's tap, which the simulated
# held node met within 40 uV over the 64 seeds at ss; within this of a
# crossing a receiver may land on either code, and the seed counts at both
TAP_TOLERANCE_V = 50e-6


def seed_trim(entry, shift=0.0):
    """The code that the logic's calibration sets on one receiver of a
    mismatch seed, from receiver.seed_tables(), and the offset (mV) left
    there. Calibration reads 1 at the codes where the held node, moved by
    shift (V), lies above the threshold."""
    try:
        threshold = float(entry["threshold"])
        held = np.asarray(entry["held"], dtype=float)
        offsets = np.asarray(entry["offsets"], dtype=float)
    except (KeyError, TypeError, ValueError) as err:
        raise BenchError(f"a seed's receiver table is garbled: {err}") from err
    if held.shape != (model.TRIM_CODES,) or offsets.shape != (model.TRIM_CODES,) \
            or not np.isfinite(held).all() or not np.isfinite(offsets).all() or not np.isfinite(threshold):
        raise BenchError(f"a seed's receiver table needs {model.TRIM_CODES} finite held levels and offsets")
    mask = bus.bits_to_mask(threshold < held + shift)
    code = bus.calibration_code([mask, mask])[0]
    return code, float(offsets[code]) * 1e3


def seed_trims(entry, tolerance=TAP_TOLERANCE_V):
    """Every (code, offset in mV) that calibration may set on one receiver
    with its held node anywhere within tolerance (V) of the table's."""
    return sorted({seed_trim(entry, shift) for shift in (-tolerance, 0.0, tolerance)})


def seed_candidates(tables):
    """Each seed's untrimmed offsets, and the trim codes that calibration
    may set on each receiver with the offsets left there, in mV:
    {seed: {"untrimmed": {receiver: mV}, "trims": {receiver: [(code, mV)]}}}."""
    if not tables:
        raise BenchError("no mismatch seed was measured")
    found = {}
    for seed, pair in tables.items():
        entry = {"untrimmed": {}, "trims": {}}
        for name in receiver.RECEIVERS:
            if not isinstance(pair, dict) or name not in pair:
                raise BenchError(f"seed {seed} has no {name} receiver")
            entry["trims"][name] = seed_trims(pair[name])
            entry["untrimmed"][name] = float(pair[name]["offsets"][model.TRIM_MID]) * 1e3
        found[seed] = entry
    return found


def seed_margin(params, residual):
    """The model's margin (UI) at the code it trains to, with both receivers
    at the given offsets (mV), on the lane bench's PRBS7 patterns."""
    lane = dict(params, offset_data_mv=residual["data"], offset_clock_mv=residual["clock"])
    code = model.centre_code(lane)
    return model.simulate(lane, code)["margin_ui"], code


def seed_worst_trims(params, entry):
    """Of the trim codes that calibration may set on a seed's two receivers,
    the pair that leaves the model the least margin: (margin, deskew code,
    {receiver: trim code}, {receiver: mV})."""
    worst = None
    for data in entry["trims"]["data"]:
        for clock in entry["trims"]["clock"]:
            residual = {"data": data[1], "clock": clock[1]}
            margin, code = seed_margin(params, residual)
            if worst is None or margin < worst[0]:
                worst = (margin, code, {"data": data[0], "clock": clock[0]}, residual)
    return worst


def worst_seed(margins):
    """The seed of least margin and the next, from {seed: margin in UI};
    equal margins go to the lower seed."""
    if len(margins) < 2:
        raise BenchError(f"choosing a seed needs at least two, got {len(margins)}")
    for seed, margin in margins.items():
        if isinstance(margin, bool) or not isinstance(margin, (int, float, np.integer, np.floating)) \
                or not np.isfinite(margin):
            raise BenchError(f"seed {seed} has margin {margin!r}")
    order = sorted(margins, key=lambda seed: (margins[seed], seed))
    return order[0], order[1]


def choose_seed(tables, params):
    """The seed at which the model, with both receivers trimmed as the logic
    would trim them, leaves the least margin, the runner-up, and the lines
    that the bench prints about them. A receiver whose threshold lies within
    the tap's tolerance of a crossing counts at whichever code is worse."""
    candidates = seed_candidates(tables)
    margins, found = {}, {}
    for seed, entry in candidates.items():
        found[seed] = seed_worst_trims(params, entry)
        margins[seed] = found[seed][0]
        entry.update(code=found[seed][2], residual=found[seed][3])
    chosen, runner_up = worst_seed(margins)
    either = sum(len(entry["trims"][name]) > 1 for entry in candidates.values() for name in receiver.RECEIVERS)
    lines = [f"selection_seeds = {len(candidates)}", f"selection_receivers_at_either_code = {either}"]
    for prefix, seed in (("selection", chosen), ("selection_runner_up", runner_up)):
        entry = candidates[seed]
        lines.append(f"{prefix}_seed = {seed}")
        for name in receiver.RECEIVERS:
            lines += [f"{prefix}_untrimmed_{name}_mv = {entry['untrimmed'][name]:.2f}",
                      f"{prefix}_trim_{name} = {entry['code'][name]}",
                      f"{prefix}_residual_{name}_mv = {entry['residual'][name]:.2f}"]
        lines += [f"{prefix}_deskew_code = {found[seed][1]}", f"{prefix}_model_margin_ui = {margins[seed]:.4f}"]
    largest = {name: max(candidates, key=lambda seed: abs(candidates[seed]['residual'][name]))
               for name in receiver.RECEIVERS}
    for name, seed in largest.items():
        lines += [f"selection_largest_residual_{name}_mv = {candidates[seed]['residual'][name]:.2f}",
                  f"selection_largest_residual_{name}_seed = {seed}"]
    return chosen, candidates[chosen], lines


def mismatch_option(text):
    if text == "worst":
        return text
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"expected worst or a seed of 1 or more, got {text!r}")
    return int(text)


def trained_code(params, folder, trim):
    """The code that the training logic finds for this lane on the model. The
    lane's clock-to-data offset is its own skew, so the other lanes train on
    the shared clock as characterised. The lane runs with its trim code set
    before the logic calibrates, so the logic must find the same one."""
    shared = dict(params, clock_data_offset_ps=0.0)
    record, codes, trims = logic.train(shared, folder, own_lane=LANE_POSITION,
                                       own_skew_ps=-float(params["clock_data_offset_ps"]))
    if not record["passed"] or codes is None or trims is None:
        raise BenchError(f"training on the model did not pass: {record}")
    if trims[LANE_POSITION] != trim:
        raise BenchError(f"the logic calibrated trim code {trims[LANE_POSITION]}, the lane runs {trim}")
    clock = record.get("clock_trim")
    if clock is not None and clock != params["trim_clock_code"]:
        raise BenchError(f"the logic calibrated clock trim code {clock}, the lane runs {params['trim_clock_code']}")
    return codes[LANE_POSITION], record


def sampler_window(params):
    return {"setup": params["sampler_setup_ps"] * 1e-12, "hold": params["sampler_hold_ps"] * 1e-12}


def print_parameters(params):
    """Block parameters that the bench prints. Only the bench's own thread
    prints, because lines from two threads can interleave."""
    print(f"mismatch_seed = {params['mismatch_seed']}")
    table = params["trim_offset_data_mv"]
    print(f"untrimmed_offset_data_mv = {table[model.TRIM_MID]:.2f}")
    print(f"trim_step_data_mv = {(table[-1] - table[0]) / (len(table) - 1):.3f}")
    print(f"untrimmed_offset_clock_mv = {params['trim_offset_clock_mv'][model.TRIM_MID]:.2f}")
    for name in receiver.RECEIVERS:
        steps = np.diff(params[f"trim_offset_{name}_mv"])
        print(f"trim_least_step_{name}_mv = {steps.min():.3f}")
    print("\n".join(residual_lines(params)))
    print(f"sampler_setup_ps = {params['sampler_setup_ps']:.2f}")
    print(f"sampler_hold_ps = {params['sampler_hold_ps']:.2f}")
    print(f"neighbour_lag_ps = {params['neighbour_lag_ps']:.2f}")
    print(f"clock_neighbour_launch_ps = {params['clock_neighbour_launch_ps']:.2f}")


OPERATING_POINT_DONE = "Initial Transient Solution"


def run_lane(config, folder, timing, width, stages, train=None, code=None, streams=None, trim=model.TRIM_MID,
             clock_trim=model.TRIM_MID, seed=receiver.LANE_SEED):
    """One ngspice session of the whole lane. With train, the run stops
    after the calibration bits with the neighbours still, train() returns the
    code and the neighbours' streams for the rest of the run, and the run
    resumes from where it stopped."""
    start_code = 2 ** (width - 1) if code is None else code
    if train:
        switch = SETTLED + CALIBRATION_WORDS * WORD + UI
        valid_from = switch + WORD / 2
    else:
        switch = None
        valid_from = SETTLED
    tstop = valid_from + (COMPARED_WORDS + 3.2) * WORD
    count = 8 * int(np.ceil((tstop - DATA_START) / WORD) + 1)
    if streams is None:
        streams = {name: np.zeros(count, dtype=np.uint8) for name in NEIGHBOURS}
    sent, deck = lane_deck(config, count, timing, start_code, width, streams, timing["skew"], trim, clock_trim)
    code = start_code
    probes, columns = lane_probes()
    tran = f"{TRAN} {tstop:.5e} 0 {MAX_STEP}"
    with spice.Session(deck, folder, "lane") as session:
        # the session's stages count its ngspice process and this thread, not
        # the characterisation that may still run beside them
        last = [session.started, time.thread_time()]

        def mark(name, until=None):
            wall, cpu = until or (time.monotonic(), session.cpu())
            stages.add(name, cpu + time.thread_time() - last[1], wall - last[0])
            last[:] = [wall, cpu + time.thread_time()]

        session.command(WRDATA)
        session.command(mismatch_alters(seed))
        if switch:
            session.command(f"stop when time > {switch:.5e}")
            session.command(tran, pause=True, watch=OPERATING_POINT_DONE)
            mark("operating_point", operating_point(session))
            session.command(f"wrdata calibration.dat {probes}")
            table = read_columns(Path(folder) / "calibration.dat", columns)
            mark("calibration_bits")
            code, streams = train(table, start_code, count, switch, valid_from, tstop)
            session.command(code_alters(code, width) + "\n" + neighbour_alters(streams, timing["neighbour_delay"])
                            + "\ndelete all")
            last[:] = [time.monotonic(), session.cpu() + time.thread_time()]
            session.command("resume")
        else:
            session.command(tran, watch=OPERATING_POINT_DONE)
            mark("operating_point", operating_point(session))
        reached = session.time()
        if reached < tstop * (1 - 1e-6):
            raise BenchError(f"transient stopped at {reached:g} s before {tstop:g} s")
        session.command(f"wrdata lane.dat {probes}")
        session.command("rusage all")
    mark("compared_bits")
    return sent, tstop, valid_from, code, streams


def check_neighbours(table, streams, delay, start):
    """Every neighbour source switched as its stream says after start: an
    alter that ngspice drops leaves the source where it was, silently."""
    t = table["time"]
    for name in NEIGHBOURS:
        bits = streams[name]
        found = edges.crossings(t, table[name], VDDTX / 2, "both")
        found = found[found > start]
        slots = np.flatnonzero(np.diff(bits.astype(np.int8))) + 1
        expected = T0 + delay + slots * UI
        expected = expected[(expected > start) & (expected < t[-1] - UI)]
        if expected.size < 4 or found.size < expected.size \
                or np.abs(found[:expected.size] - expected).max() > NEIGHBOUR_RAMP:
            raise BenchError(f"neighbour {name} did not switch as sent: {found.size} edges after "
                             f"{start:g} s, {expected.size} expected")


def operating_point(session):
    """Wall time and session CPU at the end of the operating point."""
    if OPERATING_POINT_DONE not in session.seen:
        raise BenchError("the lane run printed no initial transient solution")
    return session.seen[OPERATING_POINT_DONE]


def neighbour_option(text):
    kind, _, seed = text.partition(":")
    if kind != "random" or not seed.isdigit():
        raise argparse.ArgumentTypeError(f"expected random:SEED with a whole seed, got {text!r}")
    return {"data": ("random", int(seed)), "clock": ("random", int(seed))}


def main(argv=None):
    global CORNER, VDD, VDDTX, NOISE
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder outside signoff (default build/run/BENCH/CORNER)")
    parser.add_argument("--neighbours", type=neighbour_option, metavar="random:SEED",
                        help="every neighbour on random data of this seed in place of the search")
    parser.add_argument("--skew-ps", type=float, help="data-to-clock skew in place of the corner's")
    parser.add_argument("--mismatch-seed", type=mismatch_option, default="worst", metavar="worst|SEED",
                        help="mismatch seed of both receivers and their bias (default: the model's worst "
                             "of rx_mismatch's seeds at this corner)")
    parser.add_argument("--clock-trim", choices=("calibrated", "untrimmed"), default="calibrated",
                        help="the clock receiver at the code that calibration gives it, or at the reset code")
    args = parser.parse_args(argv)
    CORNER = os.environ.get("SIGNOFF_CORNER", args.corner)
    supplies = spice.corner_supplies(CORNER)
    VDD = supplies["vdd"]
    VDDTX = supplies["vddtx"]
    config = dict(BENCHES[args.bench], name=args.bench)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or spice.ROOT / "build" / "run" / args.bench / CORNER)
    folder.mkdir(parents=True, exist_ok=True)
    width = spice.code_width()
    NOISE = supply_network.mode()
    skew = SKEW.get(CORNER, 0.0) if args.skew_ps is None else args.skew_ps * 1e-12
    if args.skew_ps is not None:
        print(f"forced_skew_ps = {args.skew_ps:.1f}")
    if args.neighbours:
        print(f"forced_neighbour_seed = {args.neighbours['data'][1]}")
    if args.mismatch_seed != "worst":
        print(f"forced_mismatch_seed = {args.mismatch_seed}")

    stages = spice.Stages()

    def timed_transmit():
        started, cpu = time.monotonic(), time.thread_time()
        found = transmit_timing(config["trace"], folder / "transmit", skew)
        stages.add("transmit_phase", time.thread_time() - cpu + spice.usage_under(folder / "transmit")[0],
                   time.monotonic() - started)
        return found

    def characterised(jobs, offsets):
        params = characterise.characterise(CORNER, folder / "blocks", jobs=jobs, trace=config["trace"],
                                           offsets=offsets)
        stages.add("characterisation", params["characterise_cpu_s"], params["characterise_wall_s"])
        return params

    def trim_offsets(seed):
        started, cpu = time.monotonic(), time.thread_time()
        found = characterise.lane_offsets(CORNER, folder / "offsets", seed=seed)
        stages.add("receiver_offsets", time.thread_time() - cpu + spice.usage_under(folder / "offsets")[0],
                   time.monotonic() - started)
        return found

    def seed_tables():
        started, cpu = time.monotonic(), time.thread_time()
        found = receiver.seed_tables(CORNER, folder / "seeds")
        stages.add("seed_tables", time.thread_time() - cpu + spice.usage_under(folder / "seeds")[0],
                   time.monotonic() - started)
        return found

    # The receivers' offsets at every trim code come before the lane run,
    # because the lane runs from its start at the code that the logic's
    # calibration finds. With a given seed the rest of the characterisation
    # runs beside the lane run up to its pause, because the lane needs those
    # parameters only for training. The worst seed needs them first, since
    # the model chooses it.
    pool = ThreadPoolExecutor(max_workers=1)
    seed = args.mismatch_seed
    if seed == "worst":
        # the seeds' tables beside the transmit-only run and the characterisation
        measured = pool.submit(seed_tables) if not NOISE else None
        timing = timed_transmit()
        params = characterised(1 if NOISE else 2, {})
        tables = seed_tables() if NOISE else measured.result()
        started, cpu = time.monotonic(), time.thread_time()
        seed, _, lines = choose_seed(tables, lane_timing(params, timing))
        stages.add("seed_choice", time.thread_time() - cpu, time.monotonic() - started)
        print("\n".join(lines))
        for index, kind in enumerate(("cpu", "wall")):
            seconds = stages.figures["seed_tables"][index] + stages.figures["seed_choice"][index]
            print(f"selection_{kind}_s = {seconds:.1f}")
        offsets = trim_offsets(seed)
        params = dict(params, **offsets)

        def waiting():
            return params
    elif NOISE:
        # one ngspice process at a time, so that study runs can share cores
        timing = timed_transmit()
        offsets = trim_offsets(seed)
        params = characterised(1, offsets)

        def waiting():
            return params
    else:
        # two ngspice runs at a time: one at a time gained nothing in CI
        measured = pool.submit(trim_offsets, seed)
        timing = timed_transmit()
        offsets = measured.result()
        waiting = pool.submit(characterised, 2, offsets).result
    trim = calibrated_trim(offsets)
    clock, from_logic = clock_trim(offsets)
    if args.clock_trim == "untrimmed":
        clock, from_logic = model.TRIM_MID, False
        print("forced_clock_untrimmed = 1")
    print(f"clock_trim_from_logic = {int(from_logic)}")
    print(f"skew_ps = {timing['skew'] * 1e12:.1f}")
    print(f"neighbour_delay_ps = {timing['neighbour_delay'] * 1e12:.2f}")
    print(f"pad_phase_ps = {timing['pad_phase'] * 1e12:.2f}")
    print(f"serializer_latency_bits = {timing['pipeline_bits']}")
    print(f"clock_parity = {timing['clock_parity']}")
    print(f"serial_to_neighbour_ps = {timing['serial_to_neighbour'] * 1e12:.2f}")
    if NOISE == "network":
        NOISE_SHAPES["tx"] = supply_network.transmit_shapes(CORNER, folder / "shapes_tx")
        NOISE_SHAPES["rx"] = supply_network.receive_shapes(CORNER, folder / "shapes_rx")
        for die in ("tx", "rx"):
            shapes = NOISE_SHAPES[die]
            print(f"neighbour_{die}_mean_ma = {shapes['mean'] * 1e3:.3f}")
            print(f"neighbour_{die}_fit_rms_ma = {shapes['rms_error'] * 1e3:.3f}")
    try:
        figures = lane_run(config, folder, width, timing, waiting, stages, trim, args.neighbours, clock, seed)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    for name, value in figures.items():
        print(f"{name} = {value}")
    stages.mark("analysis")
    print("\n".join(stages.lines()))
    (folder / "usage.json").write_text(json.dumps(spice.USAGE, indent=1))
    return 0


def lane_timing(params, timing):
    """Block parameters with the lane's own clock parity, neighbour lag and
    skew. The skew moves the victim and all four neighbours against the
    clock, so the clock trace's neighbours launch with the skewed data."""
    skew_ps = timing["skew"] * 1e12
    return dict(params, clock_parity=timing["clock_parity"], neighbour_lag_ps=neighbour_lag(timing, params) * 1e12,
                clock_data_offset_ps=-skew_ps, clock_neighbour_launch_ps=skew_ps)


def trimmed(params, trim, clock_trim):
    """The parameters with each receiver's offset at its trim code. The
    model's own trimmed() wants every step to rise, which a mismatch seed's
    middle step need not, so the tables are read as the bus model reads them."""
    result = dict(params)
    for name, code in (("data", trim), ("clock", clock_trim)):
        try:
            table = bus.trim_table({"trim_offset_data_mv": params[f"trim_offset_{name}_mv"]})
        except (KeyError, bus.BusError) as err:
            raise BenchError(f"the {name} receiver's trim table: {err}") from err
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < model.TRIM_CODES:
            raise BenchError(f"trim code {code!r} of the {name} receiver is outside 0 to {model.TRIM_CODES - 1}")
        result[f"offset_{name}_mv"] = float(table[code])
        result[f"trim_{name}_code"] = int(code)
    return result


def on_transistors(params, timing, trim, clock_trim=model.TRIM_MID):
    """The model as characterised at the lane's own timing and both trim
    codes, nothing fitted to the lane run."""
    return lane_timing(trimmed(params, trim, clock_trim), timing)


def crosstalk_jitter(params):
    """The timing budget's crosstalk lines: how far the data and clock
    receivers' output edges move over every legal pairing of PRBS7 shifts,
    peak to peak, with the clock trace's neighbours on the data lanes'
    edges."""
    count = model.LEAD_BITS + 2 * prbs.PERIOD + 8
    streams = {shift: prbs.prbs7(count, seed=prbs.seed_at_shift(shift)) for shift in LEGAL_SHIFTS}
    pairs = [(streams[first], streams[second]) for first in LEGAL_SHIFTS for second in LEGAL_SHIFTS]
    link = model.Link(params)
    pattern = (np.arange(count) + params["clock_parity"]) % 2
    return {"data": model.crosstalk_jitter(link, "data", prbs.prbs7(count), pairs),
            "clock": model.crosstalk_jitter(link, "clock", pattern, pairs)}


def lane_run(config, folder, width, timing, characterised, stages, trim, forced=None, clock_trim=model.TRIM_MID,
             seed=receiver.LANE_SEED):
    """Training, the neighbour search (or the forced neighbours) and the
    lane run; characterised() waits for the block parameters."""
    trained = {}

    def search(params, code, count, start, window):
        trained.update(window=window, start=start, search=None, choice=forced)
        if forced is None:
            trained["search"] = search_neighbours(params, code, timing, count, start, window)
            trained["choice"] = trained["search"]["choice"]
        return pad_streams(trained["choice"], count, start)

    def train(table, code, count, switch, valid_from, tstop):
        """Clock position over the calibration bits (neighbours still), the
        model's clock-to-data offset set to match it over the same bits, the
        code that the training logic then finds on the model, and the
        neighbours that the model finds worst at that code, switched on
        with the code."""
        params = on_transistors(characterised(), timing, trim, clock_trim)
        stages.restart()
        sampler = sampler_window(params)
        print_parameters(params)
        centre, _, edge_centre = centre_in_window(table, sampler, SETTLED, SETTLED + CALIBRATION_WORDS * WORD)
        calibrated = model.calibrate_edge_offset(params, code, edge_centre * 1e12,
                                                 *model_patterns(CALIBRATION_BITS, timing, None, 0))
        trained.update(params=calibrated, predictive=params, sampler=sampler,
                       calibration={"code": code, "centre": centre, "edge_centre": edge_centre})
        trained["code"], trained["record"] = trained_code(calibrated, folder / "training", trim)
        stages.mark("training")
        start = int(np.ceil((switch - T0 - timing["neighbour_delay"]) / UI)) + 1
        window = predicted_window(calibrated, trained["code"], timing, count,
                                  *expected_span(table, valid_from, tstop))
        streams = search(calibrated, trained["code"], count, start, window)
        stages.mark("neighbour_search")
        return trained["code"], streams

    # without calibration the lane runs at the code trained on the model as
    # characterised, with the neighbours searched before the run
    streams = None
    if not config["calibrate"]:
        params = on_transistors(characterised(), timing, trim, clock_trim)
        stages.restart()
        print_parameters(params)
        trained.update(params=params, predictive=params, sampler=sampler_window(params))
        trained["code"], trained["record"] = trained_code(params, folder / "training", trim)
        stages.mark("training")
        tstop = SETTLED + (COMPARED_WORDS + 3.2) * WORD
        count = 8 * int(np.ceil((tstop - DATA_START) / WORD) + 1)
        # With no record before the run, the deserializer's word framing is
        # unknown, so the search covers every bit that a compared word can hold.
        window = predicted_window(params, trained["code"], timing, count, SETTLED,
                                  tstop - 0.2 * WORD - 3.25 * WORD / 4)
        streams = search(params, trained["code"], count, 0, window)
        stages.mark("neighbour_search")
    sent, tstop, valid_from, code, streams = run_lane(config, folder / "lane", timing, width, stages,
                                                      train if config["calibrate"] else None,
                                                      trained.get("code"), streams, trim, clock_trim, seed)
    stages.restart()
    (folder / "parameters.json").write_text(json.dumps(
        {"predictive": trained["predictive"], "trained": trained["params"], "timing": timing,
         "neighbours": trained["choice"], "start": trained["start"]}, default=float))
    table = read_columns(folder / "lane" / "lane.dat", lane_probes()[1])
    check_neighbours(table, streams, timing["neighbour_delay"], T0 + timing["neighbour_delay"]
                     + (trained["start"] - 1) * UI)

    print(f"training_word_clocks = {trained['record']['word_clocks']}")
    print("\n".join(source_lines("", trained["choice"])))
    print(f"neighbours_from_slot = {trained['start']}")
    print(f"search_window_bits = {trained['window'][0]} {trained['window'][1] - 1}")
    found = trained["search"]
    if found:
        print(f"random_records = {len(RANDOM_SEEDS)}")
        print("\n".join(source_lines("runner_up_", found["runner_up"])))
        print(f"search_margin_worst_ui = {found['worst']['margin_ui']:.4f}")
        print(f"search_margin_runner_up_ui = {found['runner_up_summary']['margin_ui']:.4f}")
        print(f"search_margin_fixed_ui = {found['fixed']['margin_ui']:.4f}")
        print(f"search_worst_bit = {found['worst']['worst_bit']}")
    calibration = trained.get("calibration")
    if calibration:
        print(f"calibration_code = {calibration['code']}")
        print(f"calibration_centre_error_ps = {calibration['centre'] * 1e12:.2f}")
        print(f"calibration_edge_centre_ps = {calibration['edge_centre'] * 1e12:.2f}")
        print(f"clock_data_offset_ps = {trained['params']['clock_data_offset_ps']:.2f}")
    figures = analyse(table, sent, trained["sampler"], tstop, valid_from)
    figures["deskew_code"] = code
    figures["duty_error_ps"] = f"{duty_error(table, valid_from, tstop - WORD) * 1e12:.2f}"
    compared = (figures["first_compared_bit"], figures["first_compared_bit"] + figures["prbs_bits"])
    searched = tuple(trained["window"])
    if calibration:
        matched = compared == searched
    else:
        matched = searched[0] <= compared[0] and compared[1] <= searched[1]
    if not matched:
        raise BenchError(f"the neighbour search took bits {searched[0]} to {searched[1] - 1}, the lane compared "
                         f"{compared[0]} to {compared[1] - 1}")

    # the model over exactly the compared bits, with the neighbours sent
    patterns = model_patterns(len(sent), timing, trained["choice"], trained["start"])
    transistor = float(figures["margin_ui"])
    predicted = model.simulate(trained["predictive"], code, *patterns, window=compared)
    figures["model_margin_ui"] = f"{predicted['margin_ui']:.4f}"
    figures["model_centre_error_ps"] = f"{predicted['centre_error_ps']:.2f}"
    figures["model_worst_bit"] = predicted["worst_bit"]
    figures["agreement_pct"] = f"{agreement(predicted['margin_ui'], transistor):.2f}"

    setup_error, hold_error = slack_errors(predicted, figures)
    figures["model_setup_error_ps"] = f"{setup_error:.2f}"
    figures["model_hold_error_ps"] = f"{hold_error:.2f}"
    print(f"model_centre_code = {model.centre_code(trained['params'], *patterns)}")
    if calibration:
        fitted = model.simulate(trained["params"], code, *patterns, window=compared)
        figures["model_fitted_margin_ui"] = f"{fitted['margin_ui']:.4f}"
        figures["model_fitted_centre_error_ps"] = f"{fitted['centre_error_ps']:.2f}"
        figures["agreement_fitted_pct"] = f"{agreement(fitted['margin_ui'], transistor):.2f}"
        figures["clock_offset_fit_ps"] = f"{offset_fit(trained['params'], timing) * 1e12:.2f}"
    stages.mark("analysis")

    # crosstalk lines of the timing budget at the trained code's parameters
    jitter = crosstalk_jitter(trained["params"])
    figures["xtalk_jitter_data_ps"] = f"{jitter['data'] * 1e12:.2f}"
    figures["xtalk_jitter_clock_ps"] = f"{jitter['clock'] * 1e12:.2f}"
    stages.mark("crosstalk_jitter")
    return figures


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, BenchError, receiver.ReceiverError, characterise.CharacteriseError,
            supply_network.NoiseError, ValueError) as err:
        print(f"lane bench failed: {err}", file=sys.stderr)
        sys.exit(1)
