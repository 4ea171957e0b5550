#!/usr/bin/env python3
"""PRBS7 through the whole transistor lane: python3 benches/lane.py lane_4mm|lane_1mm"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from arcplate import compare, edges, energy, prbs, spice, timing  # noqa: E402
from arcplate.deck import LEAF_CELLS  # noqa: E402
from channel import generate  # noqa: E402

UI = 125e-12
WORD = 8 * UI
RAMP = 20e-12
SOURCE_OHMS = 1000
NEIGHBOUR_OHMS = 40
NEIGHBOUR_RAMP = 25e-12
LEAD_IN_BITS = 16
PUSHOUT = 0.10
PARENTS = ["tx_lane", "rx_lane", "clock_lane", "lane"]

# nominal settings until training supplies them
# code 34 centres the clock at tt: an 8-word run at code 32 put the clock 6 ps
# late in the eye, and an LSB is 2.7 ps
DESKEW_CODE = 34
STRONG = 1

# word timing: words change 50 ps after c1 rises and are taken on its falling edge
T0 = 200e-12
WORD_PHASE = 50e-12
# rstb crosses mid-rail 70 ps after a ck rising edge at tt, 161 ps at ss and
# 164 ps at ff (4 mm runs), inside the deserializer's window of 0 to 220 ps
RESET_RELEASE = 1.175e-9
# the first words after reset can hold bits from before the record, so the
# coarse alignment starts two words in
PROBE_SKIP = 2
PROBE_WORDS = 8
MAX_LATENCY_BITS = 48
# load on each clock phase beyond this lane: the 1 mm spine of 250 fF and, for
# each of the other sixteen lanes, one sampler clock (0.8 fF) and one
# deserializer clock pin (0.2 fF), doubled for their wiring
COTHER = 16 * 2.0e-15 + 250e-15

BENCHES = {
    "lane_4mm": {"trace": "trace_4mm", "words": 20},
    "lane_1mm": {"trace": "trace_1mm", "words": 20},
}


class BenchError(RuntimeError):
    pass


def pwl_bits(bits, start, period, ramp, high):
    """Points of an NRZ waveform whose bit n starts at start + n * period."""
    points = [(0.0, high * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = start + index * period
            points.append((edge - ramp / 2, high * bits[index - 1]))
            points.append((edge + ramp / 2, high * bits[index]))
    lines, line = [], []
    for time, value in points:
        line.append(f"{time:.5e} {value:.4g}")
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


def lane_deck(config, sent_bits, tstop):
    trace = config["trace"]
    words = prbs.to_words(sent_bits)
    lines = [f"{config['name']} PRBS7 lane bench",
             spice.header_for(CORNER),
             spice.ESTIMATE_PARAMS,
             spice.cells_netlist(LEAF_CELLS)]
    lines += [(spice.LANE / f"{parent}.sp").read_text() for parent in PARENTS]
    lines.append(generate.spice_text(trace))

    # supplies, one source per lane and die for the energy split
    lines.append("vtx vddtx 0 {vddtx}\nvrx vdd 0 {vdd}\nvtxclock vddtx_clock 0 {vddtx}\n"
                 "vrxclock vdd_clock 0 {vdd}\nvneighbour vdd_neighbour 0 {vddtx}\n")

    # clock phases; the forwarded clock leaves half a UI after the data
    for name, period in (("c1", WORD), ("c2", WORD / 2), ("c4", WORD / 4)):
        lines.append(clock_source(name, name, period, T0 - RAMP / 2, "vddtx"))
    lines.append(clock_source("c4q", "c4q", WORD / 4, T0 - RAMP / 2 + UI / 2, "vddtx"))

    # words into the serializer
    for bit in range(8):
        column = words[:, bit]
        lines.append(f"vd{bit} d{bit}_src 0 " + pwl_bits(column, T0 + WORD_PHASE, WORD, RAMP, VDDTX))
        lines.append(f"rd{bit} d{bit}_src d{bit} {SOURCE_OHMS}")

    # static settings through a source impedance
    code = [(DESKEW_CODE >> bit) & 1 for bit in range(6)]
    for bit, value in enumerate(code):
        lines.append(f"rk{bit} k{bit} {'vdd' if value else '0'} {SOURCE_OHMS}")
    lines.append(f"rstrong strong {'vddtx' if STRONG else '0'} {SOURCE_OHMS}")
    lines.append(f"vrstb rstb_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + RAMP:.4e} {{vdd}})")
    lines.append(f"rrstb rstb_src rstb {SOURCE_OHMS}")

    # neighbours: other lanes' drivers on other seeds
    for index, (name, seed, offset) in enumerate((("ndata1", 0x15, 0.0), ("ndata2", 0x6A, 0.0),
                                                  ("nclock1", 0x33, UI / 2), ("nclock2", 0x4C, UI / 2))):
        bits = prbs.prbs7(len(sent_bits), seed=seed)
        lines.append(f"v{name} {name}_src 0 " + pwl_bits(bits, T0 + offset, UI, NEIGHBOUR_RAMP, VDDTX))
        lines.append(f"r{name} {name}_src {name}_tx {NEIGHBOUR_OHMS}")
        lines.append(f"c{name}_tx {name}_tx 0 120f\nc{name}_rx {name}_rx 0 120f\n"
                     f"c{name}_cc {name}_rx 0 5f")

    lines.append(f"xdata txpad ndata1_tx ndata2_tx rxpad ndata1_rx ndata2_rx {trace}")
    lines.append(f"xclock clktxpad nclock1_tx nclock2_tx clkrxpad nclock1_rx nclock2_rx {trace}")
    lines.append("xlane d0 d1 d2 d3 d4 d5 d6 d7 c1 c2 c4 c4q strong k0 k1 k2 k3 k4 k5 rstb\n"
                 "+ txpad rxpad clktxpad clkrxpad q0 q1 q2 q3 q4 q5 q6 q7 ck1 ck ckb\n"
                 f"+ vddtx vdd vddtx_clock vdd_clock 0 lane cother={COTHER:.4e}")

    probes = ("v(xlane.xrx.dout) v(xlane.xrx.doutb) v(ck) v(ckb) v(ck1) "
              + " ".join(f"v(q{bit})" for bit in range(8))
              + " i(vtx) i(vrx) i(vtxclock) i(vrxclock) v(xlane.xrx.vh) v(xlane.xrx.vl) v(rxpad)")
    lines.append(spice.tran_control(f".tran 1p {tstop:.5e} 0 2p", "lane.dat", probes))
    return "\n".join(lines)


COLUMNS = (["dout", "doutb", "ck", "ckb", "ck1"] + [f"q{bit}" for bit in range(8)]
           + ["i_tx", "i_rx", "i_txclock", "i_rxclock", "vh", "vl", "rxpad"])


def read_columns(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) + 1:
        raise BenchError(f"{path}: expected {len(COLUMNS) + 1} columns, got {data.shape}")
    table = {"time": data[:, 0]}
    table.update({name: data[:, index + 1] for index, name in enumerate(COLUMNS)})
    return table


def inverter(out, inp, fins=4):
    geometry = f"adej={{{fins}*ajunc}} asej={{{fins}*ajunc}} pdej={{{fins}*pjunc}} psej={{{fins}*pjunc}}"
    return (f"Nn_{out} {out} {inp} 0 0 nmos_lvt l=20n nfin={fins} {geometry}\n"
            f"Np_{out} {out} {inp} vdd vdd pmos_lvt l=20n nfin={fins} {geometry}")


def sampler_deck(kind, offsets, name):
    """Setup or hold sweep of one sampler, driven as in the lane.

    Cycle pairs share one offset, so each offset is tried with rising and
    falling data. Setup: data reaches its new value offset before the clock.
    Hold: data leaves the captured value offset after the clock. The offsets
    written here are at the source; the measured ones are taken from the run.
    """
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
        level = VDD - level
        points.append((edge + RAMP / 2, level))
    pwl = "\n".join(f"+ {t:.5e} {v:.4g}" for t, v in points)
    tstop = clock_times[-1] + period
    deck = f"""sampler {kind} sweep
{spice.header_for(CORNER)}{spice.ESTIMATE_PARAMS}{spice.cells_netlist(["sampler"])}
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
{spice.tran_control(f".tran 0.25p {tstop:.5e} 0 0.25p", f"{name}.dat", "v(d) v(db) v(ck) v(q)")}"""
    return deck, tstop


def sweep_sampler(kind, offsets, folder):
    """Measured offsets and clock-to-q for rising and falling data."""
    name = f"sampler_{kind}_{len(offsets)}"
    deck, tstop = sampler_deck(kind, offsets, name)
    spice.run(deck, folder, name, tstop=tstop)
    data = np.loadtxt(Path(folder) / f"{name}.dat", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 5:
        raise BenchError(f"{name}.dat: expected 5 columns, got {data.shape}")
    return sweep_delays(*(data[:, column] for column in range(5)), kind, 2 * len(offsets))


def sweep_delays(t, d, db, ck, q, kind, cycles):
    """Offset of the data edge from each swept clock edge, and clock-to-q.

    The first clock edge only settles the sampler. A missed capture gives inf.
    """
    clock_edges = edges.crossings(t, ck, VDD / 2, "rise")
    data_edges = edges.differential_crossings(t, d, db, "both")
    q_edges = edges.crossings(t, q, VDD / 2, "both")
    if clock_edges.size < cycles + 1 or data_edges.size < cycles:
        raise BenchError(f"sampler sweep has {clock_edges.size} clock and {data_edges.size} data edges "
                         f"for {cycles} cycles")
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


def characterise_sampler(folder):
    """Setup and hold at 10% clock-to-q push-out, worst of both data edges.

    A 2 ps sweep brackets the offset where clock-to-q first passes the
    push-out, and a 0.25 ps sweep inside the bracket resolves it.
    """
    result = {}
    for kind in ("setup", "hold"):
        coarse = np.arange(30, -22, -2) * 1e-12
        measured, delays = sweep_sampler(kind, coarse, folder)
        brackets = []
        for parity in (0, 1):
            times = delays[parity::2]
            beyond = np.flatnonzero(~np.isfinite(times) | (times > (1 + PUSHOUT) * times[0]))
            if not beyond.size:
                raise BenchError(f"sampler {kind} sweep never pushed out down to {coarse[-1]:g} s")
            if beyond[0] == 0 or not np.isfinite(times[0]):
                raise BenchError(f"sampler {kind} sweep pushed out at its safest offset")
            brackets.append(beyond[0])
        fine = np.arange(coarse[min(brackets) - 1], coarse[max(brackets)] - 1e-15, -0.25e-12)
        fine_measured, fine_delays = sweep_sampler(kind, fine, folder)
        worst = []
        for parity in (0, 1):
            keep = coarse > fine[0] + 0.1e-12
            offsets = np.concatenate([measured[parity::2][keep], fine_measured[parity::2]])
            times = np.concatenate([delays[parity::2][keep], fine_delays[parity::2]])
            worst.append(timing.pushout_point(offsets, times, PUSHOUT))
        result[kind] = max(worst)
        result[f"clk_to_q_{kind}"] = float(np.min(delays[np.isfinite(delays)]))
    return result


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


def main(argv=None):
    global CORNER, VDD, VDDTX
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--words", type=int)
    args = parser.parse_args(argv)
    CORNER = os.environ.get("SIGNOFF_CORNER", args.corner)
    corner = spice.corners()[CORNER]
    VDD = corner["vdd"]
    VDDTX = corner["params"]["vddtx"]
    config = dict(BENCHES[args.bench], name=args.bench)
    if args.words:
        config["words"] = args.words
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / args.bench / CORNER)
    folder.mkdir(parents=True, exist_ok=True)

    sampler = characterise_sampler(folder)
    print(f"sampler_setup_ps = {sampler['setup'] * 1e12:.2f}")
    print(f"sampler_hold_ps = {sampler['hold'] * 1e12:.2f}")

    sent = prbs.prbs7(8 * config["words"], seed=0x7F)
    tstop = T0 + WORD_PHASE + (config["words"] + 2.5) * WORD
    deck = lane_deck(config, sent, tstop)
    spice.run(deck, folder, "lane", tstop=tstop)
    figures = analyse(read_columns(folder / "lane.dat"), sent, sampler, tstop)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


def analyse(table, sent, sampler, tstop):
    """Compared bits, errors, margin, centre error and energy from one lane run."""
    t = table["time"]

    # words at ck1, from the first full word after reset
    ck1_edges = edges.crossings(t, table["ck1"], VDD / 2, "rise")
    ck1_edges = ck1_edges[(ck1_edges > RESET_RELEASE + 2 * WORD) & (ck1_edges < tstop - 0.2 * WORD)]
    received = words_at_edges(table, ck1_edges)
    if len(received) < PROBE_SKIP + PROBE_WORDS:
        raise BenchError(f"only {len(received)} words arrived")
    probe = received[PROBE_SKIP:PROBE_SKIP + PROBE_WORDS]
    first = compare.align(sent, compare.words_to_bits(probe), MAX_LATENCY_BITS)

    # drop lead-in words and any word that holds bits outside the sent record
    start_bits = first.offset + 8 * (np.arange(len(received)) - PROBE_SKIP)
    keep = (start_bits >= LEAD_IN_BITS) & (start_bits + 8 <= len(sent))
    kept = compare.words_to_bits(received[keep])
    result = compare.align(sent, kept, max_offset=len(sent) - len(kept))
    if result.offset != start_bits[keep][0]:
        raise BenchError("alignment moved once lead-in words were dropped")

    # q0 of the word read at a ck1 rise was sampled seven ck periods before the
    # last ck rise ahead of it, and q7 half a period after the fourth
    period = WORD / 4
    ck_edges = edges.crossings(t, table["ck"], VDD / 2, "rise")
    kept_ck1 = ck1_edges[keep]
    launch = [ck_edges[ck_edges < edge][-1] for edge in (kept_ck1[0], kept_ck1[-1])]
    sample_start = launch[0] - 7.25 * period
    sample_stop = launch[1] - 3.25 * period
    data_edges = edges.differential_crossings(t, table["dout"], table["doutb"], "both")
    setup_all, hold_all = [], []
    for phase in ("ck", "ckb"):
        clocks = edges.crossings(t, table[phase], VDD / 2, "rise")
        clocks = clocks[(clocks > sample_start) & (clocks < sample_stop)]
        setup, hold = timing.sampling_slacks(data_edges, clocks, sampler["setup"], sampler["hold"])
        setup_all.append(setup)
        hold_all.append(hold)
    sampled = sum(len(setup) for setup in setup_all)
    if sampled != result.compared:
        raise BenchError(f"{sampled} sampling edges for {result.compared} compared bits")
    setup_all = np.concatenate(setup_all)
    hold_all = np.concatenate(hold_all)
    margin = timing.margin(setup_all, hold_all)
    centre = timing.centre_error(setup_all, hold_all)

    # energy over as many UI as bits compared
    start = launch[0] - 7 * period
    stop = start + result.compared * UI
    supplies = {"i_tx": VDDTX, "i_rx": VDD, "i_txclock": VDDTX, "i_rxclock": VDD}
    parts = {name: energy.supply_energy(t, np.full_like(t, volts), table[name], start, stop)
             for name, volts in supplies.items()}
    lane_energy = parts["i_tx"] + parts["i_rx"] + (parts["i_txclock"] + parts["i_rxclock"]) / 16
    per_bit = energy.energy_per_bit([lane_energy], result.compared)

    window = (t > start) & (t < stop)
    figures = {
        "prbs_bits": result.compared,
        "prbs_errors": result.errors,
        "margin_ui": f"{margin / UI:.4f}",
        "centre_error_ps": f"{centre * 1e12:.2f}",
        "energy_pj_per_bit": f"{per_bit * 1e12:.4f}",
    }
    for name in supplies:
        figures[f"energy_{name[2:]}_pj_per_bit"] = f"{parts[name] / result.compared * 1e12:.4f}"
    figures["vh_excursion_mv"] = f"{np.ptp(table['vh'][window]) * 1e3:.2f}"
    figures["vl_excursion_mv"] = f"{np.ptp(table['vl'][window]) * 1e3:.2f}"
    figures["latency_bits"] = result.offset
    figures["deskew_code"] = DESKEW_CODE
    return figures

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, BenchError, ValueError) as err:
        print(f"lane bench failed: {err}", file=sys.stderr)
        sys.exit(1)
