#!/usr/bin/env python3
"""The logic of both dies on the link model, cocotb on Icarus: python3 benches/logic.py"""

import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# one BLAS thread, because the bench's parallel work is its simulators and
# idle BLAS threads spin
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE / "logic"))
from arcplate import bus  # noqa: E402

ROOT = HERE.parent
RTL = ROOT / "rtl"
SOURCES = ["arcplate_pkg.sv"]
HARNESS = HERE / "logic" / "harness.sv"
# characterisation at tt that the logic bench runs on, made by tools/logic_parameters.py
PARAMETERS = HERE / "logic" / "parameters_tt.json"

# receiver offsets of the 17 lanes: the data receiver's sigma from rx_mismatch at tt
OFFSET_SIGMA_MV = 1.96
OFFSET_SEED = 17
# static lane-to-lane skew budget of the design
SKEW_BUDGET_PS = 25.0
SKEW_SEED = 29
NOMINAL_SKEW_PS = 10.0
BROKEN_LANE = 9
# the lane whose window is cut into a 7-point run at mid code and a wider run
# above it, and the coarse points that fail to cut it
NARROW_LANE = 11
NARROW_CUTS = (28, 36)
# lanes whose windows are cut to the sum of edges named, with one wrong
# decision key beyond the edge named and every key wrong beyond the other
ROUNDING_LANES = {3: ("odd", "right"), 12: ("odd", "left"), 7: ("even", "right")}
# lanes whose windows are cut to an odd sum of edges, with keys wrong on both
# samplers at the codes beyond the left and the right edge: more failing
# words on both sides than a 4-bit count holds. A PRBS9 key comes once in a
# period, so each of TIE_BREAK_KEYS stands for the four nine-bit keys that end
# in its seven bits, which a coarse point's 1,024 bits carry about eight times.
TIE_BREAK_LANES = {4: (3, 5), 13: (5, 3)}
TIE_BREAK_KEYS = (0x11, 0x2A, 0x47, 0x5C, 0x63)
TIE_BREAK_LEADS = 4
# table sets by the number the harness loads them under
TABLE_IDS = dict(bus.TABLE_IDS, **{name: len(bus.TABLE_IDS) + index for index, name in enumerate(
    ("narrow", "rounding", "tie_break", "calibration", "flagged", "clock_high", "clock_low", "clock_beyond",
     "delayed"))})
# lanes drawn beyond the trim range, by the end code that they must take, and
# how far beyond it (mV)
RANGE_LANES = {2: 0, 14: 31}
RANGE_BEYOND_MV = 2.0
# the one lane drawn beyond the trim range, which takes the spare
FLAGGED_LANE = 10
# the clock receiver's untrimmed offsets (mV) of the cases 3 sigma either
# way; clock_beyond_mv gives the one beyond the trim range
CLOCK_SIGMAS = 3
CLOCK_OFFSETS_MV = {"clock_high": CLOCK_SIGMAS * OFFSET_SIGMA_MV, "clock_low": -CLOCK_SIGMAS * OFFSET_SIGMA_MV}
# A reading that lags its code only moves a result where a stale 1 lands on
# the crossing and the code before the sweep also reads 1, so the delayed
# case runs the clock receiver at -3 sigma (above the middle code) and the
# lane checked first with its crossing between these codes.
DELAYED_LANE = 0
DELAYED_CROSSING = (21, 22)
# lanes whose even and odd samplers cross zero at the codes given, as the
# clock trace's ripple makes them in the analog
SPLIT_LANES = {8: (11, 16), 9: (19, 15)}
COARSE_POINTS = 64
# the narrowest window that training accepts, in coarse points
MIN_POINTS = 8
# training at each of the eight ck edges of a word that can release the
# dividers, with the transmit die released on time and one tck1 cycle late
RELEASE_TESTS = {f"release_edges_{parity}": [f"release_edge_{edge}_transmit_{parity}" for edge in range(8)]
                 for parity in ("early", "late")}

# a reset of the transmit die in each training step, at each level of sb_req
TRANSMIT_RESET_TESTS = {f"transmit_reset_{step}": [f"transmit_reset_{step}_req{level}" for level in (0, 1)]
                        for step in ("coarse", "fine", "align")}
# single-record tests on framing, counting and the alignment spread
FRAMING_TESTS = ["reference_wait_0", "reference_wait_4", "reference_wait_8", "acknowledge_delayed_10_ns",
                 "acknowledge_delayed_40_ns", "every_lane_bit_late", "tie_break", "spread_edges", "spread_beyond"]

CASES = ["reset_outputs", "registers", "offset_calibration", "calibration_range_and_split", "reset_in_calibration",
         "good_lanes", "stuck_lane_repaired", "two_stuck_lanes", "no_window",
         "neighbour_copy", "copy_from_two_lanes_up", "link_sequence_forced", "clock_held_low", "clock_held_high",
         "skew_budget", "whole_ui_skew", "narrow_window", "retrain_after_transmit_reset",
         "odd_window", "clock_receiver_high", "clock_receiver_low", "clock_beyond_range", "flagged_lane",
         "clock_trim_write_while_busy", "trim_response_delayed", "reset_in_clock_calibration"]
CASES += list(RELEASE_TESTS) + list(TRANSMIT_RESET_TESTS) + FRAMING_TESTS
# printed cases that each cocotb test must record
RECORDS = {"reset_outputs": ["reset_outputs"], "registers": ["registers"],
           "offset_calibration": ["calibration_codes", "quiet_while_calibrating", "trims_set_before_release",
                                  "trims_read_back"],
           "calibration_range_and_split": ["calibration_range_end", "calibration_samplers_apart"],
           "reset_in_calibration": ["reset_in_calibration"],
           "good_lanes": ["good_lanes", "prbs_after_training", "bit_errors_counted", "mission_words_aligned",
                          "training_sequence_sent", "marker_then_seed_sent", "link_sequence_after_pass",
                          "prbs_after_mission", "error_after_mission_counted", "snapshot_write_while_busy",
                          "clear_after_errors"],
           "stuck_lane_repaired": ["stuck_at_0_repaired", "repaired_words_aligned", "transmit_reset_clears_pass"],
           "neighbour_copy": ["neighbour_copy_fails"], "copy_from_two_lanes_up": ["copy_from_two_lanes_up_fails"],
           "link_sequence_forced": ["link_sequence_forced_fails"],
           "two_stuck_lanes": ["two_stuck_repair_failed"], "no_window": ["no_window_fails"],
           "clock_held_low": ["clock_held_low"], "clock_held_high": ["clock_held_high"],
           "skew_budget": ["skew_budget_centred"],
           "whole_ui_skew": ["whole_ui_skew_trained", "whole_ui_skew_aligned"],
           "narrow_window": ["narrow_window_skipped"],
           "retrain_after_transmit_reset": ["retrain_after_transmit_reset"],
           "odd_window": ["odd_window_rounded"],
           "clock_receiver_high": ["clock_receiver_high"], "clock_receiver_low": ["clock_receiver_low"],
           "clock_beyond_range": ["clock_beyond_reported"], "flagged_lane": ["flagged_lane_repaired"],
           "clock_trim_write_while_busy": ["clock_trim_write_while_busy"],
           "trim_response_delayed": ["trim_response_delayed"],
           "reset_in_clock_calibration": ["reset_in_clock_calibration"],
           "training": ["training"], **RELEASE_TESTS, **TRANSMIT_RESET_TESTS,
           **{test: [test] for test in FRAMING_TESTS}}
# trainings in each test, to share the tests out among the workers
TRAININGS = {"reset_outputs": 1.1, "registers": 0.1, "offset_calibration": 1, "calibration_range_and_split": 1,
             "reset_in_calibration": 0.1, "good_lanes": 1.6, "stuck_lane_repaired": 1.2,
             "two_stuck_lanes": 1, "no_window": 1, "neighbour_copy": 1, "copy_from_two_lanes_up": 1,
             "link_sequence_forced": 2, "clock_held_low": 0.2,
             "clock_held_high": 0.2, "skew_budget": 1, "whole_ui_skew": 1.2, "narrow_window": 1,
             "retrain_after_transmit_reset": 2.3, "odd_window": 1, "release_edges_early": 8, "release_edges_late": 8,
             "clock_receiver_high": 1, "clock_receiver_low": 1, "clock_beyond_range": 1, "flagged_lane": 1.1,
             "clock_trim_write_while_busy": 1.1, "trim_response_delayed": 1.1, "reset_in_clock_calibration": 0.1,
             "training": 1, "transmit_reset_coarse": 2.7, "transmit_reset_fine": 3.6, "transmit_reset_align": 2.9,
             **{test: 1 for test in FRAMING_TESTS}}
WORKERS = 3


class LogicError(RuntimeError):
    pass


def rtl_sources():
    files = [RTL / name for name in SOURCES]
    files += sorted(path for path in RTL.glob("*.sv") if path.name not in SOURCES)
    if len(files) < 3:
        raise LogicError(f"{RTL} holds no logic")
    return files + [HARNESS]


def lane_offsets_mv():
    return list(np.random.default_rng(OFFSET_SEED).normal(0.0, OFFSET_SIGMA_MV, bus.LANES))


def spread_skews_ps(limit):
    """Static skews drawn uniformly within +-limit, from a fixed seed."""
    return list(np.random.default_rng(SKEW_SEED).uniform(-limit, limit, bus.LANES))


def alternating_skews_ps(limit):
    return [limit if lane % 2 else -limit for lane in range(bus.LANES)]


def clock_receiver(params, offset_mv=None):
    """The clock receiver's calibration mask, the code and range-end flag
    that calibration gives it, and its offset there (mV). offset_mv is a
    drawn untrimmed offset, and None the receiver that the parameters carry."""
    mask = bus.clock_calibration_mask(params, offset_mv)
    code, at_end = bus.clock_code(mask)
    return {"mask": mask, "code": code, "at_end": at_end, "offset_mv": offset_mv,
            "trimmed_mv": bus.trimmed_offset(params, offset_mv, code, receiver="clock")}


def clock_beyond_mv(params):
    """An untrimmed clock receiver offset (mV) that stays above calibration's
    zero by RANGE_BEYOND_MV at code 0, so that no code reads 1."""
    table = bus.trim_table(params, "clock")
    return bus.calibration_zero(params, "clock") + float(table[bus.TRIM_MIDDLE] - table[0]) + RANGE_BEYOND_MV


def make_tables(params, folder, name, skews, broken=None, own_lane=None, own_skew_ps=0.0, clock=None):
    """Tables of the 17 lanes, each at the trim code that calibration gives
    it and with the clock receiver (clock_receiver, by default the one that
    the parameters carry) at its own. own_lane keeps the receiver offset that
    the parameters carry and its own skew, for the lane that the transistor
    bench runs."""
    clock = clock or clock_receiver(params)
    offsets = lane_offsets_mv()
    skews = list(skews)
    if own_lane is not None:
        offsets[own_lane] = None
        skews[own_lane] = own_skew_ps
    calibration = bus.calibration_masks(params, offsets)
    trims = [bus.calibration_code(masks)[0] for masks in calibration]
    extra = {"skews_ps": skews, "offsets_mv": offsets, "trims": trims}
    if broken is not None:
        skews[broken] = bus.closing_skew(params, broken, offsets[broken], trim=trims[broken],
                                         clock_offset_mv=clock["trimmed_mv"])
        extra.update(broken_lane=broken, skews_ps=skews)
    tables = bus.bus_tables(params, skews, offsets, broken=() if broken is None else (broken,), trims=trims,
                            clock_offset_mv=clock["trimmed_mv"])
    if broken is not None and bus.passing_codes(tables[broken]):
        raise LogicError(f"lane {broken} still passes at some code")
    for table, masks in zip(tables, calibration):
        table["calibration"] = masks
    save_tables(folder, name, tables, clock, **extra)
    return tables


def save_tables(folder, name, tables, clock, **extra):
    """A table set as JSON for the cases and as hex files for the harness,
    in folder/tables. Every lane must carry its calibration masks, and the
    set the clock receiver's (clock_receiver)."""
    missing = [lane for lane, table in enumerate(tables) if "calibration" not in table]
    if missing:
        raise LogicError(f"table set {name} has no calibration masks for lanes {missing}")
    if not isinstance(clock, dict) or "mask" not in clock:
        raise LogicError(f"table set {name} has no clock calibration mask")
    bus.save(folder / f"{name}.json", tables, table_id=TABLE_IDS[name], clock=clock, **extra)
    (folder / "tables").mkdir(exist_ok=True)
    bus.write_hex(tables, folder / "tables", TABLE_IDS[name])
    bus.write_calibration_hex(tables, folder / "tables", TABLE_IDS[name])
    bus.write_clock_hex(clock["mask"], folder / "tables", TABLE_IDS[name])


def calibration_tables(params, folder, nominal, clock):
    """The nominal tables with RANGE_LANES drawn beyond the trim range and
    SPLIT_LANES read apart on their two samplers. Each changed lane's
    decision tables are made again from its drawn offset at the code that
    calibration must give it."""
    from arcplate import model

    trim_mv = bus.trim_table(params)
    offsets = lane_offsets_mv()
    skews = spread_skews_ps(NOMINAL_SKEW_PS)
    tables = [dict(table) for table in nominal]
    chosen = {}
    for lane, end in RANGE_LANES.items():
        # the offset keeps its sign over the whole range
        if end == 0:
            offsets[lane] = float(trim_mv[bus.TRIM_MIDDLE] - trim_mv[0]) + RANGE_BEYOND_MV
        else:
            offsets[lane] = float(trim_mv[bus.TRIM_MIDDLE] - trim_mv[-1]) - RANGE_BEYOND_MV
        tables[lane]["calibration"] = bus.calibration_masks(params, offsets)[lane]
    for lane, crossings in SPLIT_LANES.items():
        tables[lane]["calibration"] = [(1 << crossing) - 1 for crossing in crossings]
    for lane in list(RANGE_LANES) + list(SPLIT_LANES):
        code, at_end = bus.calibration_code(tables[lane]["calibration"])
        if lane in RANGE_LANES and (code != RANGE_LANES[lane] or not at_end):
            raise LogicError(f"lane {lane} drawn at {offsets[lane]:.2f} mV calibrates to {code}, not its end")
        link = model.Link(bus.lane_params(params, offsets[lane], trim=code, clock_offset_mv=clock["trimmed_mv"]))
        tables[lane].update(bus.lane_table(link, lane, skews[lane]))
        chosen[lane] = {"code": code, "at_end": at_end, "offset_mv": offsets[lane]}
    save_tables(folder, "calibration", tables, clock, skews_ps=skews, offsets_mv=offsets, range_lanes=RANGE_LANES,
                split_lanes=SPLIT_LANES, chosen=chosen)
    return tables


def flagged_tables(params, folder, nominal, clock):
    """The nominal tables with FLAGGED_LANE drawn beyond the top of the trim
    range, and its decision tables made again at code 31."""
    from arcplate import model

    trim_mv = bus.trim_table(params)
    offsets = lane_offsets_mv()
    skews = spread_skews_ps(NOMINAL_SKEW_PS)
    tables = [dict(table) for table in nominal]
    offsets[FLAGGED_LANE] = float(trim_mv[bus.TRIM_MIDDLE] - trim_mv[-1]) - RANGE_BEYOND_MV
    tables[FLAGGED_LANE]["calibration"] = bus.calibration_masks(params, offsets)[FLAGGED_LANE]
    code, at_end = bus.calibration_code(tables[FLAGGED_LANE]["calibration"])
    if code != bus.TRIM_CODES - 1 or not at_end:
        raise LogicError(f"lane {FLAGGED_LANE} drawn at {offsets[FLAGGED_LANE]:.2f} mV calibrates to {code}, "
                         "not its end")
    link = model.Link(bus.lane_params(params, offsets[FLAGGED_LANE], trim=code,
                                      clock_offset_mv=clock["trimmed_mv"]))
    tables[FLAGGED_LANE].update(bus.lane_table(link, FLAGGED_LANE, skews[FLAGGED_LANE]))
    save_tables(folder, "flagged", tables, clock, skews_ps=skews, offsets_mv=offsets, flagged_lane=FLAGGED_LANE)
    return tables


def delayed_tables(params, folder, base, clock):
    """The tables of the clock receiver at -3 sigma with DELAYED_LANE drawn
    to cross zero between the codes of DELAYED_CROSSING, and its decision
    tables made again at the code that calibration gives it."""
    from arcplate import model

    trim_mv = bus.trim_table(params)
    offsets = lane_offsets_mv()
    skews = spread_skews_ps(NOMINAL_SKEW_PS)
    tables = [dict(table) for table in base]
    below, above = DELAYED_CROSSING
    offsets[DELAYED_LANE] = (bus.calibration_zero(params) + float(trim_mv[bus.TRIM_MIDDLE])
                             - float(trim_mv[below] + trim_mv[above]) / 2)
    tables[DELAYED_LANE]["calibration"] = bus.calibration_masks(params, offsets)[DELAYED_LANE]
    code, at_end = bus.calibration_code(tables[DELAYED_LANE]["calibration"])
    if code != above or at_end or clock["code"] <= bus.TRIM_MIDDLE:
        raise LogicError(f"lane {DELAYED_LANE} calibrates to {code} and the clock receiver to {clock['code']}, "
                         f"not {above} and above {bus.TRIM_MIDDLE}")
    link = model.Link(bus.lane_params(params, offsets[DELAYED_LANE], trim=code, clock_offset_mv=clock["trimmed_mv"]))
    tables[DELAYED_LANE].update(bus.lane_table(link, DELAYED_LANE, skews[DELAYED_LANE]))
    save_tables(folder, "delayed", tables, clock, skews_ps=skews, offsets_mv=offsets, delayed_lane=DELAYED_LANE)
    return tables


def narrow_tables(folder, nominal, clock):
    """The nominal tables with NARROW_LANE's window cut at NARROW_CUTS, so
    that its run at mid code holds only MIN_POINTS - 1 coarse points beside
    a wider run further out. Training must skip the narrow run."""
    codes = len(nominal[NARROW_LANE]["masks"])
    step = codes // COARSE_POINTS
    every_error = [(1 << bus.KEYS) - 2] * 2
    tables = [dict(table, masks=list(table["masks"])) for table in nominal]
    for point in NARROW_CUTS:
        for code in range(point * step - step + 1, point * step + step):
            tables[NARROW_LANE]["masks"][code] = every_error
    passing = [masks == [0, 0] for masks in tables[NARROW_LANE]["masks"]]
    middle = codes // 2
    narrow = bus.training_window(passing, min_points=1)
    chosen = bus.training_window(passing, min_points=MIN_POINTS)
    if narrow is None or not narrow[0] <= middle <= narrow[1] or chosen is None or chosen[0] <= middle:
        raise LogicError(f"lane {NARROW_LANE}'s cut window holds no narrow run at mid code beside a wider one: "
                         f"{narrow} and {chosen}")
    points = sum(1 for point in range(COARSE_POINTS) if narrow[0] <= point * step <= narrow[1])
    if points != MIN_POINTS - 1:
        raise LogicError(f"lane {NARROW_LANE}'s run at mid code holds {points} coarse points, not {MIN_POINTS - 1}")
    crafted_violations(tables, nominal)
    save_tables(folder, "narrow", tables, clock, narrow_lane=NARROW_LANE, narrow_run=list(narrow), chosen=list(chosen))
    return tables


def crafted_violations(tables, nominal):
    """Each lane's violated decisions kept only at the codes whose masks a
    case left as nominal: a mask that a case writes is meant as written, each
    of its keys inverted, not drawn as a decision inside a sampler's setup or
    hold time."""
    for table, original in zip(tables, nominal):
        if "violated" in table:
            table["violated"] = [inside if masks == before else [0, 0] for inside, masks, before
                                 in zip(table["violated"], table["masks"], original["masks"])]


def cut_window(tables, lane, odd):
    """A lane's masks and the edges of its window, the right edge moved in a
    code where needed to give an odd or an even sum."""
    masks = tables[lane]["masks"]
    window = bus.training_window([pair == [0, 0] for pair in masks])
    if window is None:
        raise LogicError(f"lane {lane} has no window to cut")
    left, right = window
    if (left + right) % 2 != odd:
        right -= 1
    return masks, left, right


def rounding_tables(folder, nominal, clock):
    """The nominal tables with each of ROUNDING_LANES cut at its right edge
    to the sum of edges named, one wrong key at the code beyond the edge named
    and every key wrong at the code beyond the other edge. Training must
    round an odd sum towards the single key and keep the midpoint of an even
    sum."""
    one_key = [1 << 0x55, 0]
    every_error = [(1 << bus.KEYS) - 2] * 2
    tables = [dict(table, masks=list(table["masks"])) for table in nominal]
    chosen = {}
    for lane, (parity, fewer) in ROUNDING_LANES.items():
        masks, left, right = cut_window(tables, lane, parity == "odd")
        masks[left - 1] = one_key if fewer == "left" else every_error
        masks[right + 1] = one_key if fewer == "right" else every_error
        passing = [pair == [0, 0] for pair in masks]
        code = bus.training_code(bus.wrong_decisions(tables[lane]))
        middle = (left + right) // 2
        wanted = middle + (parity == "odd" and fewer == "right")
        if bus.training_window(passing) != (left, right) or code != wanted:
            raise LogicError(f"lane {lane}'s cut window is {bus.training_window(passing)} with code {code}, "
                             f"not ({left}, {right}) with code {wanted}")
        chosen[lane] = {"window": [left, right], "code": code, "midpoint": middle, "sum": parity, "fewer": fewer}
    crafted_violations(tables, nominal)
    save_tables(folder, "rounding", tables, clock, rounding_lanes=chosen)
    return tables


def tie_break_tables(folder, nominal, clock):
    """The nominal tables with each of TIE_BREAK_LANES cut at its right edge
    to an odd sum of edges, and the keys of the given numbers of
    TIE_BREAK_KEYS wrong on both samplers at the code beyond the left and the
    right edge. Training must round towards the edge with fewer keys."""
    every_error = [(1 << bus.KEYS) - 2] * 2
    tables = [dict(table, masks=list(table["masks"])) for table in nominal]
    chosen = {}
    for lane, (left_keys, right_keys) in TIE_BREAK_LANES.items():
        masks, left, right = cut_window(tables, lane, True)
        for code, keys in ((left - 1, left_keys), (right + 1, right_keys)):
            mask = sum(1 << (lead << 7 | key) for key in TIE_BREAK_KEYS[:keys] for lead in range(TIE_BREAK_LEADS))
            masks[code] = [mask, mask]
        # the codes past those, so that a coarse point cannot pass there
        masks[left - 2] = every_error
        masks[right + 2] = every_error
        code = bus.training_code(bus.wrong_decisions(tables[lane]))
        wanted = (left + right + (right_keys < left_keys)) // 2
        if bus.training_window([pair == [0, 0] for pair in masks]) != (left, right) or code != wanted:
            raise LogicError(f"lane {lane}'s cut window is {bus.training_window([p == [0, 0] for p in masks])} "
                             f"with code {code}, not ({left}, {right}) with code {wanted}")
        chosen[lane] = {"window": [left, right], "code": code, "keys": [left_keys, right_keys]}
    crafted_violations(tables, nominal)
    save_tables(folder, "tie_break", tables, clock, tie_break_lanes=chosen)
    return tables


def simulate(folder, tests, tables, extra_env=None):
    """Build the harness and run cocotb tests; the recorded cases, in order,
    with every case a test should have recorded and did not as a failure."""
    from cocotb_tools.runner import get_runner

    # the simulator runs in its own folder, so every path handed to it is absolute
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tables = Path(tables).resolve()
    results = folder / "results.jsonl"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel="logic_harness", build_args=["-g2012"],
                 build_dir=folder / "sim", timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    # numpy's BLAS threads would only spin beside the simulator
    env = {"ARCPLATE_LOGIC_TABLES": str(tables), "ARCPLATE_LOGIC_RESULTS": str(results),
           "OPENBLAS_NUM_THREADS": "1"}
    env.update(extra_env or {})
    try:
        runner.test(hdl_toplevel="logic_harness", test_module="cases", testcase=tests, build_dir=folder / "sim",
                    test_dir=folder / "sim", extra_env=env, plusargs=[f"+tables={tables / 'tables'}"],
                    results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
    except RuntimeError as err:
        # a crashed simulator leaves its cases missing below
        print(f"simulation in {folder} ended with an error: {err}", file=sys.stderr)
    found = []
    if results.exists():
        found = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    names = [line["case"] for line in found]
    for test in tests:
        for case in RECORDS[test]:
            if case not in names:
                found.append({"case": case, "passed": False, "missing": True})
    return found


def share_out(tests, workers):
    """Tests in up to `workers` groups of about equal trainings, the longest first."""
    groups = [[] for _ in range(min(workers, len(tests)))]
    loads = [0.0] * len(groups)
    for test in sorted(tests, key=lambda name: -TRAININGS[name]):
        lightest = loads.index(min(loads))
        groups[lightest].append(test)
        loads[lightest] += TRAININGS[test]
    return [group for group in groups if group]


def simulate_shared(folder, tests, tables, workers):
    """The tests over several simulators at once, each in its own folder
    under folder, and their cases in the order of the tests."""
    groups = share_out(tests, workers)
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        runs = [pool.submit(simulate, folder / f"worker_{index}", group, tables)
                for index, group in enumerate(groups)]
        found = [case for run in runs for case in run.result()]
    order = {case: index for index, case in enumerate(case for test in tests for case in RECORDS[test])}
    return sorted(found, key=lambda case: order.get(case["case"], len(order)))


def train(params, folder, own_lane=None, own_skew_ps=0.0):
    """The training row's case on one corner's parameters: skews drawn within
    the budget, lane TRAINING_FAILED_LANE stuck at 0, and the clock receiver
    that the parameters carry, with every lane at the clock trim code that
    calibration gives it. Returns the case record, with the clock trim code
    that the logic found as clock_trim, and the deskew codes and the trim
    codes of the 17 physical lanes (each None when training failed)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    make_tables(params, folder, "training", spread_skews_ps(SKEW_BUDGET_PS), own_lane=own_lane,
                own_skew_ps=own_skew_ps)
    codes, trims = folder / "codes.json", folder / "trims.json"
    for path in (codes, trims):
        if path.exists():
            path.unlink()
    cases = simulate(folder, ["training"], folder,
                     {"ARCPLATE_LOGIC_CODES": str(codes), "ARCPLATE_LOGIC_TRIMS": str(trims),
                      "ARCPLATE_LOGIC_TRACE": str(folder / "trace.json")})
    record = cases[0]
    record.setdefault("clock_trim", None)
    found = [json.loads(path.read_text()) if path.exists() else None for path in (codes, trims)]
    return record, found[0], found[1]


def main(argv=None):
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder outside signoff (default build/run/logic)")
    parser.add_argument("--cases", help="comma-separated cocotb tests to run (default all)")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"simulators at once (default {WORKERS})")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "run" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    started, cpu = time.time(), time.process_time()

    data = json.loads(PARAMETERS.read_text())
    params = data["parameters"]
    tests = args.cases.split(",") if args.cases else CASES
    unknown = [test for test in tests if test not in RECORDS]
    if unknown:
        raise LogicError(f"no such case: {', '.join(unknown)}")
    clock = clock_receiver(params)
    nominal = make_tables(params, folder, "nominal", spread_skews_ps(NOMINAL_SKEW_PS), clock=clock)
    narrow_tables(folder, nominal, clock)
    rounding_tables(folder, nominal, clock)
    tie_break_tables(folder, nominal, clock)
    calibration_tables(params, folder, nominal, clock)
    flagged_tables(params, folder, nominal, clock)
    make_tables(params, folder, "skew", alternating_skews_ps(SKEW_BUDGET_PS), clock=clock)
    make_tables(params, folder, "broken", spread_skews_ps(NOMINAL_SKEW_PS), broken=BROKEN_LANE, clock=clock)
    offsets = dict(CLOCK_OFFSETS_MV, clock_beyond=clock_beyond_mv(params))
    for name, offset in offsets.items():
        receiver = clock_receiver(params, offset)
        tables = make_tables(params, folder, name, spread_skews_ps(NOMINAL_SKEW_PS), clock=receiver)
        if name == "clock_low":
            delayed_tables(params, folder, tables, receiver)

    cases = simulate_shared(folder, tests, folder, max(1, args.workers))
    failures = 0
    for case in cases:
        failures += not case["passed"]
        details = ", ".join(f"{key} {value}" for key, value in case.items() if key not in ("case", "passed"))
        print(f"case {case['case']}: {'pass' if case['passed'] else 'FAIL'}  {details}")
    reset = [case for case in cases if case["case"] == "reset_outputs"]
    if "reset_outputs" in tests:
        if not reset or "reset_unknowns" not in reset[0]:
            raise LogicError("the reset test printed no count of unknown outputs")
        print(f"reset_unknowns = {reset[0]['reset_unknowns']}")
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - cpu + children.ru_utime + children.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as err:  # every failure, build, simulation or table, fails the bench
        print(f"logic bench failed: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(1)
