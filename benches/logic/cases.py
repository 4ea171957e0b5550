"""Self-checking cases of the logic on the link model (cocotb on Icarus)."""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from arcplate import bus  # noqa: E402

TABLES = Path(os.environ.get("ARCPLATE_LOGIC_TABLES", "."))
RESULTS = Path(os.environ.get("ARCPLATE_LOGIC_RESULTS", "results.jsonl"))

LANES = 17
LOGIC_LANES = 16
CODE_BITS = 7
TRIM_BITS = 5
WORD = 16
HALF = 8
NO_LANE = 31

# registers
(CONTROL, STATUS, FAILED_LOW, FAILED_HIGH, REPAIR, TRAIN_CYCLES, CLOCK_COUNT, SCRATCH, REF_WAIT, SNAPSHOT,
 SNAPSHOT_ALIGN, SNAPSHOT_ERRORS, CLOCK_TRIM) = range(13)
CODE, TRIM, WINDOW = 0x10, 0x30, 0x70
MAPPED = list(range(CLOCK_TRIM + 1)) + [base + lane for base in (CODE, TRIM, WINDOW) for lane in range(17)]
AT_END = 1 << 8
TRIM_MIDDLE = 16
SNAPSHOT_READY = 1 << 15
# reference clocks that a snapshot may take
SNAPSHOT_LIMIT = 64
START, CLEAR, MISSION = 1, 2, 4
BUSY, DONE, PASS, REPAIR_FAILED, NO_CLOCK, TIMEOUT, TX_RESET, TRIM_END = (1 << bit for bit in range(8))
CLOCK_END = 1 << 11

# bench limits, counted in reference clocks
TRAINING_LIMIT = 30000
NO_CLOCK_LIMIT = 1024
REFCLK_PS = 2002


def record(name, passed, **figures):
    line = dict(case=name, passed=bool(passed), **figures)
    with RESULTS.open("a") as handle:
        handle.write(json.dumps(line) + "\n")
    cocotb.log.info("case %s: %s %s", name, "pass" if passed else "FAIL", figures)


def unpack(value, width, count):
    return [(value >> (width * index)) & ((1 << width) - 1) for index in range(count)]


class Bench:
    def __init__(self, dut, table_name="nominal", stuck=None, extra=None, ck_mode=0, trace=False, copy=None,
                 tx_late=False, ack_delay_ps=0, link_forced=False, trim_delay_ps=0, clock_trim_delay_ps=0):
        self.dut = dut
        self.table_name = table_name
        self.tables = bus.load(TABLES / f"{table_name}.json")
        if "table_id" not in self.tables:
            raise AssertionError(f"{table_name}.json names no table set")
        if any("calibration" not in lane for lane in self.tables["lanes"]):
            raise AssertionError(f"{table_name}.json has a lane without calibration masks")
        if "mask" not in self.tables.get("clock", {}):
            raise AssertionError(f"{table_name}.json has no clock calibration mask")
        self.trim_delay_ps = trim_delay_ps
        self.clock_trim_delay_ps = clock_trim_delay_ps
        self.stuck = dict(stuck or {})
        self.extra = dict(extra or {})
        self.ck_mode = ck_mode
        self.trace = trace
        self.copy = copy
        self.tx_late = tx_late
        self.ack_delay_ps = ack_delay_ps
        self.link_forced = link_forced

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.tx_rst_n.value = 1
        dut.tx_late.value = int(self.tx_late)
        dut.ack_delay.value = self.ack_delay_ps
        dut.trim_delay.value = self.trim_delay_ps
        dut.clock_trim_delay.value = self.clock_trim_delay_ps
        dut.div_hold.value = 0
        dut.ck_mode.value = self.ck_mode
        dut.link_forced.value = int(self.link_forced)
        dut.copy_on.value = int(self.copy is not None)
        dut.copy_from.value = self.copy[0] if self.copy else 0
        dut.copy_to.value = self.copy[1] if self.copy else 0
        dut.table_id.value = self.tables["table_id"]
        dut.load_tables.value = 0
        dut.stuck.value = sum(1 << lane for lane in self.stuck)
        dut.stuck_level.value = sum(level << lane for lane, level in self.stuck.items())
        dut.extra_bits.value = sum((bits & 0xFF) << (8 * lane) for lane, bits in self.extra.items())
        dut.flip_arm.value = 0
        dut.flip_lane.value = 0
        dut.flip_at.value = 0
        dut.trace_on.value = int(self.trace)
        dut.monitor_on.value = 0
        dut.reg_addr.value = 0
        dut.reg_write.value = 0
        dut.reg_wdata.value = 0
        dut.data_in.value = 0
        await Timer(1, unit="ns")
        dut.load_tables.value = 1
        await Timer(19, unit="ns")
        dut.rst_n.value = 1
        await ClockCycles(dut.refclk, 8)

    async def flip(self, lane, ahead=64):
        """Invert one received bit of a lane, ahead bits from now."""
        dut = self.dut
        await RisingEdge(dut.tck1)
        at = int(dut.received_low.value.to_unsigned()) + ahead
        dut.flip_lane.value = lane
        dut.flip_at.value = at
        dut.flip_arm.value = 1
        while int(dut.received_low.value.to_unsigned()) <= at + 8:
            await RisingEdge(dut.tck1)
        dut.flip_arm.value = 0

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.refclk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.refclk)
        dut.reg_write.value = 0

    async def read_raw(self, address):
        dut = self.dut
        await FallingEdge(dut.refclk)
        dut.reg_addr.value = address
        await ReadOnly()
        return dut.reg_rdata.value

    async def read(self, address):
        value = await self.read_raw(address)
        if not value.is_resolvable:
            raise AssertionError(f"register {address:#x} reads {value}")
        return value.to_unsigned()

    async def snapshot(self, lane):
        """One lane's locked flag, slip and error count and the common offset,
        taken together on one word clock."""
        await self.write(SNAPSHOT, lane)
        return await self.snapshot_taken(lane)

    async def snapshot_fields(self):
        """The lane that the snapshot under way or last taken is of, and its error count."""
        taken = await self.snapshot_taken(None)
        return {"lane": taken["lane"], "errors": taken["errors"]}

    async def snapshot_taken(self, lane):
        """The snapshot's fields once it is taken, of lane unless lane is None."""
        for _ in range(SNAPSHOT_LIMIT):
            state = await self.read(SNAPSHOT)
            if state & SNAPSHOT_READY:
                break
        else:
            raise AssertionError(f"no snapshot taken within {SNAPSHOT_LIMIT} reference clocks")
        if lane is not None and state & 0x1F != lane:
            raise AssertionError(f"a snapshot of lane {state & 0x1F}, not {lane}")
        align = await self.read(SNAPSHOT_ALIGN)
        return {"lane": state & 0x1F, "locked": bool(align & 0x80), "slip": align & 0x1F,
                "offset": (align >> 8) & 0x7F, "errors": await self.read(SNAPSHOT_ERRORS)}

    async def error_counts(self):
        return [(await self.snapshot(lane))["errors"] for lane in range(LANES)]

    async def prbs_errors(self, words=128):
        """Error counts of every lane over `words` word clocks of PRBS7 from a clear."""
        await self.write(CONTROL, CLEAR)
        await ClockCycles(self.dut.wck, words)
        return await self.error_counts()

    async def alignment(self):
        """Every lane's slip and the common offset, from snapshots."""
        taken = [await self.snapshot(lane) for lane in range(LANES)]
        return [lane["slip"] for lane in taken], taken[0]["offset"]

    async def train(self):
        """Start training and wait for done; word clocks and reference clocks
        while busy are counted by the harness from reset, so a training's own
        are the counts' growth."""
        dut = self.dut
        words = int(dut.busy_words.value.to_unsigned())
        refclks = int(dut.busy_refclks.value.to_unsigned())
        await self.write(CONTROL, START)
        await First(RisingEdge(dut.train_done), Timer(TRAINING_LIMIT * REFCLK_PS, unit="ps"))
        await ClockCycles(dut.refclk, 4)
        status = await self.read(STATUS)
        failed = await self.read(FAILED_LOW) | (await self.read(FAILED_HIGH) & 1) << 16
        return {"status": status, "failed": failed, "repair": await self.read(REPAIR),
                "words": int(dut.busy_words.value.to_unsigned()) - words,
                "refclks": int(dut.busy_refclks.value.to_unsigned()) - refclks,
                "codes": unpack(dut.code.value.to_unsigned(), CODE_BITS, LANES),
                "trims": unpack(dut.trim.value.to_unsigned(), TRIM_BITS, LANES),
                "trim_registers": await self.trim_registers(),
                "clock_trim": int(dut.clock_trim.value), "clock_register": await self.clock_register()}

    async def clock_register(self):
        """The clock receiver's trim code and range-end flag, as CLOCK_TRIM reads them."""
        value = await self.read(CLOCK_TRIM)
        return [value & 0x1F, bool(value & AT_END)]

    def expected_clock(self):
        """The clock receiver's trim code and range-end flag by the rule of the logic."""
        return list(bus.clock_code(self.tables["clock"]["mask"]))

    async def trim_registers(self):
        """Every lane's trim code and range-end flag, as the registers read them."""
        values = [await self.read(TRIM + lane) for lane in range(LANES)]
        return [[value & 0x1F, bool(value & AT_END)] for value in values]

    def expected_trims(self):
        """Every lane's trim code and range-end flag by the rule of the logic,
        from its calibration masks; a stuck lane reads its level at every code."""
        expected = []
        for lane, table in enumerate(self.tables["lanes"]):
            masks = table["calibration"]
            if lane in self.stuck:
                masks = [(1 << 32) - 1 if self.stuck[lane] else 0] * 2
            code, at_end = bus.calibration_code(masks)
            expected.append([code, at_end])
        return expected

    def trim_misses(self, result):
        """Lanes, and the clock receiver as "clock", whose trim on the port or
        in the registers, or whose flag, differs from the expected, with what
        was read and what was wanted; and "status" where STATUS's range-end
        bits differ from the flags wanted."""
        misses = {}
        for lane, wanted in enumerate(self.expected_trims()):
            read = result["trim_registers"][lane]
            if read != wanted or result["trims"][lane] != wanted[0]:
                misses[lane] = {"port": result["trims"][lane], "registers": read, "wanted": wanted}
        clock = self.expected_clock()
        if result["clock_register"] != clock or result["clock_trim"] != clock[0]:
            misses["clock"] = {"port": result["clock_trim"], "register": result["clock_register"], "wanted": clock}
        any_end = clock[1] or any(flag for _, flag in self.expected_trims())
        read_ends = [bool(result["status"] & TRIM_END), bool(result["status"] & CLOCK_END)]
        if read_ends != [any_end, clock[1]]:
            misses["status"] = {"trim_end_and_clock_end": read_ends, "wanted": [any_end, clock[1]]}
        return misses

    async def mission_check(self, words=24):
        """Send numbered words on every logical lane and find them all on
        data_out in the same word, in lane order, as consecutive numbers
        that were sent."""
        dut = self.dut
        await self.write(CONTROL, MISSION)
        sent = set()

        async def drive():
            count = 0
            while True:
                await RisingEdge(dut.twck)
                dut.data_in.value = sum(((lane << 12) | (count & 0xFFF)) << (WORD * lane)
                                        for lane in range(LOGIC_LANES))
                sent.add(count & 0xFFF)
                count += 1

        driver = cocotb.start_soon(drive())
        await ClockCycles(dut.wck, 64)
        good, last = 0, None
        for _ in range(words):
            await RisingEdge(dut.wck)
            await ReadOnly()
            lanes = unpack(dut.data_out.value.to_unsigned(), WORD, LOGIC_LANES)
            numbers = {value & 0xFFF for value in lanes}
            number = min(numbers)
            if ([value >> 12 for value in lanes] == list(range(LOGIC_LANES)) and len(numbers) == 1
                    and number in sent and (last is None or number == (last + 1) & 0xFFF)):
                good += 1
            last = number
        driver.cancel()
        await self.write(CONTROL, 0)
        return good == words, good

    def window_misses(self, result, failed_lanes=()):
        """Good lanes whose code lies more than a code from the centre of
        their window, with the distance; a good lane that the model gives no
        window counts with None."""
        good = [lane for lane in range(LANES) if lane not in failed_lanes]
        centres = self.window_centres(good)
        return {lane: None if centres[lane] is None else result["codes"][lane] - centres[lane] for lane in good
                if centres[lane] is None or abs(result["codes"][lane] - centres[lane]) > 1}

    def window_centres(self, lanes):
        """Centre of the window that the training rules pick from each lane's table."""
        centres = {}
        for lane in lanes:
            passing = [pair == [0, 0] for pair in self.tables["lanes"][lane]["masks"]]
            window = bus.training_window(passing)
            centres[lane] = None if window is None else sum(window) // 2
        return centres


def lane_mask(lanes):
    return sum(1 << lane for lane in lanes)


# tck1 cycles of tx_d that one look at the sent sequences takes
CAPTURE_HALVES = 80
MARKER_BITS = 2 * WORD


async def sent_streams(dut, halves=CAPTURE_HALVES):
    """Every physical lane's bits on tx_d over `halves` tck1 cycles, earliest first."""
    streams = [[] for _ in range(LANES)]
    for _ in range(halves):
        await FallingEdge(dut.tck1)
        value = dut.tx_d.value.to_unsigned()
        for lane in range(LANES):
            half = value >> (HALF * lane) & 0xFF
            streams[lane] += [half >> bit & 1 for bit in range(HALF)]
    return streams


async def training_streams(dut):
    """The sent streams in the coarse sweep, and from the restart that alignment sends."""
    while int(dut.u_rx.u_train.step.value) != STEP_COARSE:
        await RisingEdge(dut.refclk)
    await ClockCycles(dut.refclk, 100)
    sweep = await sent_streams(dut)
    await RisingEdge(dut.u_tx.restart)
    return sweep, await sent_streams(dut)


def after_marker(streams):
    """The bits that follow the framing marker, two words of zeros on every
    lane, or None. Lane 0's training sequence starts with a one."""
    first = streams[0]
    for index in range(MARKER_BITS, len(first)):
        if first[index] and not any(first[index - MARKER_BITS:index]):
            if any(any(stream[index - MARKER_BITS:index]) for stream in streams):
                return None
            return [stream[index:] for stream in streams]
    return None


async def check_trained(bench, name, result, failed_lanes, repaired, required=True, **extra):
    """Training passed, with the failed lanes and repair expected, and every
    good lane's code at the centre of its window, and what the case requires
    besides held."""
    status = result["status"]
    off = bench.window_misses(result, failed_lanes)
    trims = bench.trim_misses(result)
    passed = (status & PASS and status & DONE and not status & (TIMEOUT | NO_CLOCK | REPAIR_FAILED)
              and result["failed"] == lane_mask(failed_lanes) and result["repair"] == repaired and not off
              and not trims and result["words"] <= 20000 and required)
    record(name, passed, status=hex(status), failed=hex(result["failed"]), repair=result["repair"],
           word_clocks=result["words"], off_centre=off, trim_misses=trims, clock_trim=result["clock_trim"], **extra)
    return passed


async def check_mission(bench, name, result, failed_lanes, repaired, required=True, **extra):
    """check_trained, and after a passing training numbered mission words
    aligned on every logical lane."""
    aligned, good = False, 0
    if result["status"] & PASS:
        aligned, good = await bench.mission_check()
    return await check_trained(bench, name, result, failed_lanes, repaired, required=required and aligned,
                               aligned_words=good, **extra)


@cocotb.test()
async def reset_outputs(dut):
    """Every output of both tops is 0 or 1 on every half ck period from
    10 ns into reset to the end of a training, and every mapped register
    reads 0 or 1 after reset and at the end of that training."""
    bench = Bench(dut)
    names = []

    async def registers(phase):
        unknown = 0
        for address in MAPPED:
            count = sum(1 for bit in str(await bench.read_raw(address)) if bit not in "01")
            if count:
                names.append(f"register {address:#x} {phase}")
            unknown += count
        return unknown

    start = cocotb.start_soon(bench.start())
    await Timer(10, unit="ns")
    dut.monitor_on.value = 1
    await start
    await Timer(200, unit="ns")
    unknown = await registers("after reset")
    result = await bench.train()
    await Timer(1, unit="ns")
    dut.monitor_on.value = 0
    unknown += await registers("after training")
    samples = int(dut.unknown_samples.value.to_unsigned())
    ports = int(dut.unknown_ports.value.to_unsigned())
    names += [name for bit, name in enumerate(MONITORED) if ports >> bit & 1]
    trained = bool(result["status"] & DONE)
    record("reset_outputs", samples == 0 and unknown == 0 and trained, reset_unknowns=samples + unknown,
           unknown_samples=samples, unknown_ports=names, registers=len(MAPPED), trained=trained,
           status=hex(result["status"]))


# output ports in the order of the harness's unknown_ports bits
MONITORED = ["u_tx.twck", "u_tx.tx_d", "u_tx.sb_ack", "u_tx.sb_ready", "u_rx.div_rstb", "u_rx.code", "u_rx.wck",
             "u_rx.data_out", "u_rx.reg_rdata", "u_rx.train_busy", "u_rx.train_done", "u_rx.train_pass",
             "u_rx.sb_req", "u_rx.sb_cmd", "u_rx.sb_data", "u_rx.rx_cal", "u_rx.trim", "u_rx.clock_trim",
             "u_rx.clock_cal", "u_tx.clock_hold"]


@cocotb.test()
async def registers(dut):
    bench = Bench(dut)
    await bench.start()
    problems = []
    for value in (0xA5C3, 0x5A3C):
        await bench.write(SCRATCH, value)
        if await bench.read(SCRATCH) != value:
            problems.append(f"scratch {value:#x}")
    await bench.write(REF_WAIT, 5)
    if await bench.read(REF_WAIT) & 0xF != 5:
        problems.append("ref_wait")
    await bench.write(REF_WAIT, 2)
    await bench.write(CODE + 3, 0x55)
    if await bench.read(CODE + 3) & 0x7F != 0x55:
        problems.append("code readback")
    if unpack(dut.code.value.to_unsigned(), CODE_BITS, LANES)[3] != 0x55:
        problems.append("code output")
    # trims reset to the middle code, the lanes' read only and the clock's a field of five bits
    if await bench.trim_registers() != [[16, False]] * LANES:
        problems.append("trim reset")
    await bench.write(TRIM + 3, 7)
    if await bench.read(TRIM + 3) != 16:
        problems.append("trim written")
    if await bench.read(CLOCK_TRIM) != 16 or int(dut.clock_trim.value) != 16:
        problems.append("clock trim reset")
    for value, wanted in ((0x1F, 31), (0x25, 5)):
        await bench.write(CLOCK_TRIM, value)
        if await bench.read(CLOCK_TRIM) != wanted or int(dut.clock_trim.value) != wanted:
            problems.append(f"clock trim {value:#x}")
    await bench.write(CLOCK_TRIM, 16)
    before = await bench.read(STATUS)
    await bench.write(STATUS, 0xFFFF)
    if await bench.read(STATUS) != before:
        problems.append("status written")
    if await bench.read(0xFF) != 0:
        problems.append("unmapped address")
    record("registers", not problems, problems=problems)


STEP_CALIBRATE = 7
ALL_LANES = (1 << LANES) - 1
# word clocks of rx_cal: 32 codes, each 8 words settling and 2 words a lane
CALIBRATION_WORDS = 32 * (8 + 2 * LANES)
# tck1 cycles watched after calibration for the training sequence to return
QUIET_AFTER = 400


async def calibration_step(dut):
    while int(dut.u_rx.u_train.step.value) != STEP_CALIBRATE:
        await RisingEdge(dut.refclk)


async def watch_quiet(dut):
    """tx_d on every tck1 cycle from the start of calibration until
    QUIET_AFTER cycles after rx_cal falls: the cycles while rx_cal is high,
    those of them with any lane's bits set, the cycles before and after with
    any set, the rx_cal values other than none or every lane, and the trim
    codes on the last cycle that rx_cal was high."""
    await calibration_step(dut)
    found = {"held": 0, "held_sending": 0, "sending_before": 0, "sending_after": 0, "partial": [], "released": None}
    after = None
    while after is None or after < QUIET_AFTER:
        await FallingEdge(dut.tck1)
        held = int(dut.rx_cal.value)
        sending = dut.tx_d.value.to_unsigned() != 0
        if held not in (0, ALL_LANES):
            found["partial"].append(hex(held))
        if held:
            found["held"] += 1
            found["held_sending"] += sending
            found["released"] = unpack(dut.trim.value.to_unsigned(), TRIM_BITS, LANES)
        elif found["held"]:
            after = (after or 0) + 1
            found["sending_after"] += sending
        else:
            found["sending_before"] += sending
    return found


@cocotb.test()
async def offset_calibration(dut):
    """Calibration sets every lane's trim code by the rule of the logic, with
    lanes of both signs of offset, while the transmit die sends all-zero
    words on every lane, and every code is in place before rx_cal falls; the
    codes and flags, and the clock receiver's, read back through the
    registers."""
    bench = Bench(dut)
    await bench.start()
    watcher = cocotb.start_soon(watch_quiet(dut))
    result = await bench.train()
    expected = bench.expected_trims()
    codes = [code for code, _ in expected]
    both_signs = min(codes) < 16 < max(codes)
    await check_trained(bench, "calibration_codes", result, [], NO_LANE, required=both_signs, trims=result["trims"],
                        wanted=codes)

    quiet = watcher.result() if watcher.done() else None
    watcher.cancel()
    held_enough = quiet is not None and quiet["held"] >= 2 * CALIBRATION_WORDS - 2
    record("quiet_while_calibrating", held_enough and not quiet["held_sending"] and not quiet["partial"]
           and quiet["sending_after"] > 0, **(quiet or {"watch": "did not finish"}))

    # every receiver leaves calibration on its own code
    released = None if quiet is None else quiet["released"]
    record("trims_set_before_release", released == codes, released=released, wanted=codes)

    read = await bench.trim_registers()
    clock = await bench.clock_register()
    record("trims_read_back", read == expected and [code for code, _ in read] == result["trims"]
           and clock == bench.expected_clock() and int(dut.clock_trim.value) == clock[0], read=read, wanted=expected,
           port=result["trims"], clock=clock, clock_wanted=bench.expected_clock())


@cocotb.test()
async def calibration_range_and_split(dut):
    """A lane whose offset stays positive over the whole trim range takes
    code 0 and one whose offset stays negative code 31, both flagged, and
    training goes on to pass. Lanes whose samplers cross zero a few codes
    apart, either one first, take the midpoint of the crossings."""
    bench = Bench(dut, "calibration")
    await bench.start()
    result = await bench.train()
    chosen = {int(lane): value for lane, value in bench.tables["chosen"].items()}
    ranges = {int(lane): end for lane, end in bench.tables["range_lanes"].items()}
    splits = {int(lane): crossings for lane, crossings in bench.tables["split_lanes"].items()}
    read = result["trim_registers"]
    ends = {lane: read[lane] for lane in ranges}
    ends_right = (all(read[lane] == [end, True] for lane, end in ranges.items())
                  and sorted(ranges.values()) == [0, 31]
                  and not any(flag for lane, (_, flag) in enumerate(read) if lane not in ranges))
    await check_mission(bench, "calibration_range_end", result, [], NO_LANE, required=ends_right, lanes=ends,
                        wanted=ranges)
    midpoints = {lane: (sum(crossings) + 1) >> 1 for lane, crossings in splits.items()}
    apart = {lane: read[lane] for lane in splits}
    orders = {crossings[0] < crossings[1] for crossings in splits.values()}
    split_right = (all(read[lane] == [midpoints[lane], False] for lane in splits) and orders == {True, False}
                   and all(chosen[lane]["code"] == midpoints[lane] for lane in splits))
    record("calibration_samplers_apart", split_right and result["status"] & PASS, lanes=apart, wanted=midpoints,
           crossings=splits)


@cocotb.test()
async def reset_in_calibration(dut):
    """A reset in the middle of the calibration sweep drops rx_cal at once
    and returns every trim code, and the clock receiver's written trim, to 16."""
    bench = Bench(dut)
    await bench.start()
    await bench.write(CLOCK_TRIM, 5)
    await bench.write(CONTROL, START)
    await calibration_step(dut)
    # the sweep at code 20 on every lane, so that a code held would differ from 16
    sweeping = False
    for _ in range(4000):
        await RisingEdge(dut.wck)
        trims = unpack(dut.trim.value.to_unsigned(), TRIM_BITS, LANES)
        if int(dut.rx_cal.value) == ALL_LANES and trims == [20] * LANES:
            sweeping = True
            break
    await FallingEdge(dut.ck1)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    during = {"rx_cal": int(dut.rx_cal.value), "trims": unpack(dut.trim.value.to_unsigned(), TRIM_BITS, LANES),
              "clock_trim": int(dut.clock_trim.value)}
    await Timer(20, unit="ns")
    dut.rst_n.value = 1
    await Timer(200, unit="ns")
    after = {"rx_cal": int(dut.rx_cal.value), "trims": unpack(dut.trim.value.to_unsigned(), TRIM_BITS, LANES),
             "clock_trim": await bench.read(CLOCK_TRIM), "registers": await bench.trim_registers(),
             "status": await bench.read(STATUS)}
    middle = {"rx_cal": 0, "trims": [16] * LANES, "clock_trim": 16}
    passed = (sweeping and during == middle and {key: after[key] for key in middle} == middle
              and after["registers"] == [[16, False]] * LANES and not after["status"] & BUSY)
    record("reset_in_calibration", passed, sweep_reached=sweeping, during=during, after=after)


@cocotb.test()
async def good_lanes(dut):
    """17 good lanes train on PRBS9, carry the link test's PRBS7 with no
    error, and carry numbered words aligned across the logical lanes;
    injected bit errors are counted exactly."""
    bench = Bench(dut)
    await bench.start()
    watcher = cocotb.start_soon(training_streams(dut))
    result = await bench.train()
    trained = await check_trained(bench, "good_lanes", result, [], NO_LANE)
    sweep, restart = watcher.result() if watcher.done() else (None, None)
    watcher.cancel()

    await bench.write(CONTROL, CLEAR)
    await ClockCycles(dut.wck, 200)
    errors = await bench.error_counts()
    record("prbs_after_training", trained and not any(errors), errors=errors)
    link = await sent_streams(dut)

    # single bit errors on three lanes, the spare among them
    flips = {4: 3, 10: 1, 16: 5}
    await bench.write(CONTROL, CLEAR)
    await ClockCycles(dut.wck, 8)
    for lane, count in flips.items():
        for _ in range(count):
            await bench.flip(lane, ahead=97)
    await ClockCycles(dut.wck, 64)
    errors = await bench.error_counts()
    wanted = [flips.get(lane, 0) for lane in range(LANES)]
    record("bit_errors_counted", trained and errors == wanted, counted=errors, injected=wanted)

    aligned, good = await bench.mission_check()
    record("mission_words_aligned", trained and aligned, aligned_words=good)

    # the sent sequences: PRBS9 at the training offsets in the sweep, the
    # marker and then each lane's PRBS9 from the seed after the restart, and
    # PRBS7 at the link test's offsets once training has passed
    position = None if sweep is None else bus.common_position(sweep)
    record("training_sequence_sent", trained and aligned and position is not None, position=position)
    following = None if restart is None else after_marker(restart)
    position = None if following is None else bus.common_position(following)
    record("marker_then_seed_sent", trained and aligned and position == 0, marker=following is not None,
           position=position)
    position = bus.common_position(link, training=False)
    record("link_sequence_after_pass", trained and aligned and position is not None, position=position)

    # back in PRBS7 the counters restart only after the mission words have
    # drained, so they still hold the injected errors and nothing more
    await ClockCycles(dut.wck, 300)
    after = await bench.error_counts()
    record("prbs_after_mission", trained and after == errors, before=errors, after=after)

    # and they count again: one more error, counted once
    await bench.flip(6, ahead=97)
    await ClockCycles(dut.wck, 64)
    later = await bench.error_counts()
    wanted = [count + (lane == 6) for lane, count in enumerate(after)]
    record("error_after_mission_counted", trained and later == wanted, counted=later, wanted=wanted)

    # a snapshot request while one is under way is ignored
    await bench.write(SNAPSHOT, 4)
    await bench.write(SNAPSHOT, 10)
    first = await bench.snapshot_fields()
    record("snapshot_write_while_busy", trained and first == {"lane": 4, "errors": later[4]},
           read=first, wanted={"lane": 4, "errors": later[4]})

    # a clear empties counts that hold errors
    await bench.write(CONTROL, CLEAR)
    await ClockCycles(dut.wck, 16)
    cleared = await bench.error_counts()
    record("clear_after_errors", trained and any(later) and not any(cleared), before=later, after=cleared)


@cocotb.test()
async def stuck_lane_repaired(dut):
    bench = Bench(dut, stuck={5: 0})
    await bench.start()
    result = await bench.train()
    trained = await check_trained(bench, "stuck_at_0_repaired", result, [5], 5)
    aligned, good = await bench.mission_check()
    record("repaired_words_aligned", trained and aligned, aligned_words=good)

    # a reset of the transmit die alone loses its map, so the receive die must drop pass
    dut.tx_rst_n.value = 0
    await Timer(20, unit="ns")
    dut.tx_rst_n.value = 1
    await Timer(200, unit="ns")
    status = await bench.read(STATUS)
    record("transmit_reset_clears_pass", trained and status & TX_RESET and not status & PASS
           and dut.train_pass.value == 0, status=hex(status))


@cocotb.test()
async def neighbour_copy(dut):
    """A lane wired to its neighbour's transmitter aligns 8 bits away from
    the others; it fails and is repaired."""
    bench = Bench(dut, copy=(4, 5))
    await bench.start()
    result = await bench.train()
    await check_mission(bench, "neighbour_copy_fails", result, [5], 5)


@cocotb.test()
async def copy_from_two_lanes_up(dut):
    """A lane wired to the transmitter two lanes up carries its own sequence
    a whole word early, which the common word delay rejects; it fails and
    is repaired."""
    bench = Bench(dut, copy=(7, 5))
    await bench.start()
    result = await bench.train()
    await check_mission(bench, "copy_from_two_lanes_up_fails", result, [5], 5)


@cocotb.test()
async def link_sequence_forced(dut):
    """A transmit die held on the link test's PRBS7 fails every lane's sweep
    check and ends training in repair-failed rather than passing on the wrong
    sequence. Released, it trains and carries aligned mission words."""
    bench = Bench(dut, link_forced=True)
    await bench.start()
    forced = await bench.train()
    status = forced["status"]
    refused = (status & DONE and status & REPAIR_FAILED and not status & (PASS | TIMEOUT | NO_CLOCK)
               and forced["failed"] == lane_mask(range(LANES)))
    await FallingEdge(dut.refclk)
    dut.link_forced.value = 0
    result = await bench.train()
    await check_mission(bench, "link_sequence_forced_fails", result, [], NO_LANE, required=refused,
                        status_forced=hex(status), failed_forced=hex(forced["failed"]))


@cocotb.test()
async def two_stuck_lanes(dut):
    """A lane stuck at 0 and another at 1 end in repair-failed, not a time-out."""
    bench = Bench(dut, stuck={3: 0, 12: 1})
    await bench.start()
    result = await bench.train()
    status = result["status"]
    passed = (status & DONE and status & REPAIR_FAILED and not status & (PASS | TIMEOUT | NO_CLOCK)
              and result["failed"] == lane_mask([3, 12]) and dut.train_pass.value == 0)
    record("two_stuck_repair_failed", passed, status=hex(status), failed=hex(result["failed"]),
           refclks=result["refclks"])


@cocotb.test()
async def no_window(dut):
    """A lane whose deskew line is stuck at a closed code has no window; it
    fails and is repaired."""
    bench = Bench(dut, "broken")
    await bench.start()
    result = await bench.train()
    lane = bench.tables["broken_lane"]
    await check_mission(bench, "no_window_fails", result, [lane], lane)


async def clock_held(dut, mode, name):
    bench = Bench(dut, ck_mode=mode)
    await bench.start()
    await bench.write(CONTROL, START)
    await Timer((NO_CLOCK_LIMIT + 16) * REFCLK_PS, unit="ps")
    status = await bench.read(STATUS)
    refclks = int(dut.busy_refclks.value.to_unsigned())
    passed = status & DONE and status & NO_CLOCK and not status & PASS and refclks <= NO_CLOCK_LIMIT
    record(name, passed, status=hex(status), refclks=refclks)


@cocotb.test()
async def clock_held_low(dut):
    await clock_held(dut, 1, "clock_held_low")


@cocotb.test()
async def clock_held_high(dut):
    await clock_held(dut, 2, "clock_held_high")


@cocotb.test()
async def skew_budget(dut):
    """Lanes skewed by the static skew budget both ways train to the centre of their windows."""
    bench = Bench(dut, "skew")
    await bench.start()
    result = await bench.train()
    await check_mission(bench, "skew_budget_centred", result, [], NO_LANE, skews_ps=bench.tables["skews_ps"])


@cocotb.test()
async def whole_ui_skew(dut):
    """Lanes late or early by whole bits are aligned by bit slip."""
    extra = {2: 2, 7: -1, 13: 3}
    bench = Bench(dut, extra=extra)
    await bench.start()
    result = await bench.train()
    trained = await check_trained(bench, "whole_ui_skew_trained", result, [], NO_LANE)
    aligned, good = await bench.mission_check()
    record("whole_ui_skew_aligned", trained and aligned, aligned_words=good, extra_bits=extra)


@cocotb.test()
async def training(dut):
    """The training row: one lane stuck at 0, repaired onto the spare."""
    bench = Bench(dut, "training", stuck={bus.TRAINING_FAILED_LANE: 0}, trace=True)
    await bench.start()
    result = await bench.train()
    lane = bus.TRAINING_FAILED_LANE
    passed = await check_mission(bench, "training", result, [lane], lane, codes=result["codes"],
                                 trims=result["trims"], refclks=result["refclks"])
    # deskew and trim codes of all 17 physical lanes, the spare included, with the trace of the sweep
    if passed:
        Path(os.environ.get("ARCPLATE_LOGIC_CODES", "codes.json")).write_text(json.dumps(result["codes"]))
        Path(os.environ.get("ARCPLATE_LOGIC_TRIMS", "trims.json")).write_text(json.dumps(result["trims"]))
    windows = [await bench.read(WINDOW + lane) for lane in range(LANES)]
    steps = []
    for line in Path("trace.txt").read_text().split("\n"):
        if line.strip():
            words, packed = line.split()
            steps.append([int(words), unpack(int(packed, 16), CODE_BITS, LANES)])
    trace = {"trace": steps, "failed_lane": lane, "word_clocks": result["words"], "passed": passed,
             "windows": [[value & 0x7F, (value >> 8) & 0x7F] for value in windows]}
    Path(os.environ.get("ARCPLATE_LOGIC_TRACE", "trace.json")).write_text(json.dumps(trace))


async def release_edges(dut, late):
    """Training at each of the eight ck edges of a word on which the dividers
    can leave reset, for one release of the transmit die; each must align
    every lane, which then carries PRBS7 with no error."""
    parity = "late" if late else "early"
    bench = Bench(dut, tx_late=late)
    await bench.start()
    for edge in range(8):
        await FallingEdge(dut.refclk)
        dut.div_hold.value = edge
        result = await bench.train()
        name = f"release_edge_{edge}_transmit_{parity}"
        if not result["status"] & PASS:
            await check_mission(bench, name, result, [], NO_LANE)
            continue
        errors = await bench.prbs_errors()
        slips, offset = await bench.alignment()
        await check_mission(bench, name, result, [], NO_LANE, required=not any(errors), errors=errors, slips=slips,
                            common_offset=offset)


@cocotb.test()
async def release_edges_early(dut):
    await release_edges(dut, False)


@cocotb.test()
async def release_edges_late(dut):
    await release_edges(dut, True)


@cocotb.test()
async def retrain_after_transmit_reset(dut):
    """A reset of the transmit die alone, released so that its word clock
    runs half a word from where it ran, and a retrain: every lane aligns
    again, the common offset moves by half a word, and the word phase of the
    gearboxes follows the word clock through the dividers' restart."""
    bench = Bench(dut)
    await bench.start()
    first = await bench.train()
    first_passed = first["status"] & PASS and first["failed"] == 0
    _, first_offset = await bench.alignment()

    split = 0

    async def watch():
        nonlocal split
        while True:
            await RisingEdge(dut.ck1)
            await ReadOnly()
            if dut.u_rx.word_phase.value != dut.u_rx.wck_divided.value:
                split += 1

    watcher = cocotb.start_soon(watch())

    # the transmit word clock, one tck1 edge from its reset, rises with the
    # second edge after the release, so the release follows an edge after
    # which the old word clock was high
    await RisingEdge(dut.tck1)
    await ReadOnly()
    edge0, phase0 = tck1_edge(), int(dut.twck.value)
    await FallingEdge(dut.tck1)
    dut.tx_rst_n.value = 0
    await Timer(20, unit="ns")
    await RisingEdge(dut.tck1)
    if (phase0 ^ (tck1_edge() - edge0) % 2) == 0:
        await RisingEdge(dut.tck1)
    await Timer(100, unit="ps")
    dut.tx_rst_n.value = 1
    await Timer(200, unit="ns")
    dropped = (await bench.read(STATUS)) & TX_RESET

    result = await bench.train()
    trained = result["status"] & PASS and not result["status"] & (TIMEOUT | NO_CLOCK | REPAIR_FAILED)
    errors = await bench.prbs_errors() if trained else None
    slips, offset = await bench.alignment()
    aligned, good = await bench.mission_check() if trained else (False, 0)
    watcher.cancel()
    moved = (offset - first_offset) % WORD == WORD // 2
    passed = (first_passed and dropped and trained and result["failed"] == 0 and not any(errors or [1])
              and aligned and moved and split == 0 and result["words"] <= 20000)
    record("retrain_after_transmit_reset", passed, status=hex(result["status"]), failed=hex(result["failed"]),
           word_clocks=result["words"], errors=errors, aligned_words=good, phase_splits=split, slips=slips,
           common_offset_before=first_offset, common_offset_after=offset, transmit_reset_seen=bool(dropped))


def tck1_edge():
    """The index of the tck1 edge at this time (tck1 rises every 1000 ps)."""
    return int(get_sim_time("ps")) // 1000


@cocotb.test()
async def narrow_window(dut):
    """A lane whose run at mid code holds 7 coarse points, one short of the
    narrowest window accepted, beside a wider run above it: training takes
    the wider run."""
    bench = Bench(dut, "narrow")
    await bench.start()
    result = await bench.train()
    lane = bench.tables["narrow_lane"]
    window = await bench.read(WINDOW + lane)
    read = [window & 0x7F, (window >> 8) & 0x7F]
    await check_mission(bench, "narrow_window_skipped", result, [], NO_LANE, required=read == bench.tables["chosen"],
                        lane=lane, narrow_run=bench.tables["narrow_run"], chosen=bench.tables["chosen"], window=read)


@cocotb.test()
async def odd_window(dut):
    """Lanes whose windows have an odd sum of edges, one with fewer errors
    beyond the right edge and one beyond the left, train to the midpoint
    rounded towards the fewer errors, and a lane with an even sum keeps its
    midpoint. Each window reads back its passing edges."""
    bench = Bench(dut, "rounding")
    await bench.start()
    result = await bench.train()
    cuts = bench.tables["rounding_lanes"]
    lanes = {}
    matched = {(cut["sum"], cut["fewer"]) for cut in cuts.values()} == {("odd", "right"), ("odd", "left"),
                                                                         ("even", "right")}
    for lane, cut in cuts.items():
        lane = int(lane)
        window = await bench.read(WINDOW + lane)
        read = [window & 0x7F, (window >> 8) & 0x7F]
        wanted = bus.training_code(bus.wrong_decisions(bench.tables["lanes"][lane]))
        lanes[lane] = {"window": read, "code": result["codes"][lane], "wanted": wanted, "midpoint": cut["midpoint"]}
        matched = matched and read == cut["window"] and result["codes"][lane] == wanted
    await check_mission(bench, "odd_window_rounded", result, [], NO_LANE, required=matched, lanes=lanes)


STEP_COARSE, STEP_FINE, STEP_ALIGN = 2, 3, 4
# reference clocks into the step at which the transmit die is reset
RESET_INTO_STEP = {STEP_COARSE: 1000, STEP_FINE: 60, STEP_ALIGN: 100}
STEP_NAMES = {STEP_COARSE: "coarse", STEP_FINE: "fine", STEP_ALIGN: "align"}


async def reset_transmit_die_in_step(dut, step, levels):
    """Pulse the transmit die's reset for 20 ns RESET_INTO_STEP reference
    clocks into a training step, if sb_req is then at one of levels; the
    level, or None."""
    while dut.train_busy.value != 1:
        await RisingEdge(dut.refclk)
    while int(dut.u_rx.u_train.step.value) != step:
        await RisingEdge(dut.refclk)
        if dut.train_busy.value != 1:
            return None
    await ClockCycles(dut.refclk, RESET_INTO_STEP[step])
    level = int(dut.sb_req.value)
    if int(dut.u_rx.u_train.step.value) != step or level not in levels:
        return None
    await FallingEdge(dut.tck1)
    dut.tx_rst_n.value = 0
    await Timer(20, unit="ns")
    dut.tx_rst_n.value = 1
    return level


async def transmit_reset_during(dut, step):
    """A 20 ns reset of the transmit die during a training step, once with
    sb_req at 0 and once at 1: each training must end failed with TX_RESET
    set, or pass with every mission word aligned, and a retrain must then
    carry aligned words. Trainings follow one another until the reset has
    met both levels, so a training in between may run without one. When such
    a training passes and leaves sb_req where it started, a mission command
    moves sb_req's level for the next."""
    bench = Bench(dut)
    await bench.start()
    outcomes = {}
    for attempt in range(MAXIMUM_ATTEMPTS):
        if len(outcomes) == 2:
            break
        injection = cocotb.start_soon(reset_transmit_die_in_step(dut, step, {0, 1} - set(outcomes)))
        start_level = int(dut.sb_req.value)
        result = await bench.train()
        injection.cancel()
        level = injection.result() if injection.done() else None
        if level is None:
            if result["status"] & PASS:
                await ClockCycles(dut.refclk, SIDEBAND_SETTLE)
                if int(dut.sb_req.value) == start_level:
                    await bench.write(CONTROL, MISSION)
                    await ClockCycles(dut.refclk, SIDEBAND_SETTLE)
            continue
        status = result["status"]
        aligned, good = False, 0
        if status & PASS:
            aligned, good = await bench.mission_check()
        failed_cleanly = bool(status & DONE and status & TX_RESET and not status & PASS)
        outcomes[level] = {"held": failed_cleanly or aligned, "status_under_reset": hex(status),
                           "aligned_words_under_reset": good, "training": attempt + 1}
        await ClockCycles(dut.refclk, 64)
    retrain = await bench.train()
    recovered, good = False, 0
    if retrain["status"] & PASS:
        recovered, good = await bench.mission_check()
    for level in (0, 1):
        name = f"transmit_reset_{STEP_NAMES[step]}_req{level}"
        if level not in outcomes:
            record(name, False, reason=f"sb_req never at {level} in the step in {MAXIMUM_ATTEMPTS} trainings")
            continue
        outcome = outcomes[level]
        record(name, outcome["held"] and recovered, retrain_status=hex(retrain["status"]),
               aligned_words_after_retrain=good, **outcome)


MAXIMUM_ATTEMPTS = 4
# reference clocks for a sideband command and the flush behind it
SIDEBAND_SETTLE = 200


@cocotb.test()
async def transmit_reset_coarse(dut):
    await transmit_reset_during(dut, STEP_COARSE)


@cocotb.test()
async def transmit_reset_fine(dut):
    await transmit_reset_during(dut, STEP_FINE)


@cocotb.test()
async def transmit_reset_align(dut):
    await transmit_reset_during(dut, STEP_ALIGN)


async def reference_wait(dut, wait):
    bench = Bench(dut)
    await bench.start()
    await bench.write(REF_WAIT, wait)
    result = await bench.train()
    await check_mission(bench, f"reference_wait_{wait}", result, [], NO_LANE, ref_wait=wait)


@cocotb.test()
async def reference_wait_0(dut):
    await reference_wait(dut, 0)


@cocotb.test()
async def reference_wait_4(dut):
    await reference_wait(dut, 4)


@cocotb.test()
async def reference_wait_8(dut):
    await reference_wait(dut, 8)


async def acknowledge_delayed(dut, delay_ns):
    bench = Bench(dut, ack_delay_ps=delay_ns * 1000)
    await bench.start()
    result = await bench.train()
    await check_mission(bench, f"acknowledge_delayed_{delay_ns}_ns", result, [], NO_LANE, ack_delay_ns=delay_ns)


@cocotb.test()
async def acknowledge_delayed_10_ns(dut):
    await acknowledge_delayed(dut, 10)


@cocotb.test()
async def acknowledge_delayed_40_ns(dut):
    await acknowledge_delayed(dut, 40)


@cocotb.test()
async def every_lane_bit_late(dut):
    """Every lane a bit later than the bench's nominal latency frames the
    words a bit later, not a sequence period away."""
    bench = Bench(dut, extra={lane: 1 for lane in range(LANES)})
    await bench.start()
    result = await bench.train()
    slips, offset = await bench.alignment() if result["status"] & PASS else (None, None)
    await check_mission(bench, "every_lane_bit_late", result, [], NO_LANE, slips=slips, common_offset=offset)


@cocotb.test()
async def tie_break(dut):
    """Lanes with more failing words beyond both edges than a 4-bit count
    holds, 3 groups of keys wrong on both samplers beyond one edge and 5
    beyond the other, round an odd sum of edges towards the edge with fewer."""
    bench = Bench(dut, "tie_break")
    await bench.start()
    result = await bench.train()
    lanes, matched = {}, True
    for lane, cut in bench.tables["tie_break_lanes"].items():
        lane = int(lane)
        lanes[lane] = {"code": result["codes"][lane], "wanted": cut["code"], "keys": cut["keys"]}
        matched = matched and result["codes"][lane] == cut["code"]
    await check_mission(bench, "tie_break", result, [], NO_LANE, required=matched and len(lanes) == 2, lanes=lanes)


@cocotb.test()
async def spread_edges(dut):
    """Lanes 4 bits early and 4 bits late, the edges of the alignment
    spread, lock and carry aligned words."""
    extra = {3: -4, 9: 4}
    bench = Bench(dut, extra=extra)
    await bench.start()
    result = await bench.train()
    slips, offset = await bench.alignment() if result["status"] & PASS else (None, None)
    await check_mission(bench, "spread_edges", result, [], NO_LANE, extra_bits=extra, slips=slips,
                        common_offset=offset)


@cocotb.test()
async def spread_beyond(dut):
    """A lane 5 bits late lies beyond the alignment spread; it fails and is repaired."""
    extra = {6: 5}
    bench = Bench(dut, extra=extra)
    await bench.start()
    result = await bench.train()
    await check_mission(bench, "spread_beyond", result, [6], 6, extra_bits=extra)


# the longest delays from a trim code's change to the reading that the logic allows
DATA_TRIM_DELAY_PS = 12000
CLOCK_TRIM_DELAY_PS = 14000


async def clock_receiver(dut, table_name, name):
    """A clock receiver 3 sigma off calibrates to the code that the rule
    gives its mask, inside the range, and the link trains and carries
    aligned mission words."""
    bench = Bench(dut, table_name)
    await bench.start()
    result = await bench.train()
    wanted = bench.expected_clock()
    await check_mission(bench, name, result, [], NO_LANE, required=not wanted[1] and wanted[0] != TRIM_MIDDLE,
                        clock_wanted=wanted, clock_offset_mv=bench.tables["clock"]["offset_mv"])


@cocotb.test()
async def clock_receiver_high(dut):
    await clock_receiver(dut, "clock_high", "clock_receiver_high")


@cocotb.test()
async def clock_receiver_low(dut):
    await clock_receiver(dut, "clock_low", "clock_receiver_low")


@cocotb.test()
async def clock_beyond_range(dut):
    """A clock receiver that no trim code brings through zero takes code 0
    with its flag, STATUS reports it, and training ends done without a pass,
    because no spare can stand in for the clock receiver. The data lanes
    still calibrate and train, so their codes read back."""
    bench = Bench(dut, "clock_beyond")
    await bench.start()
    result = await bench.train()
    status = result["status"]
    wanted = bench.expected_clock()
    trims = bench.trim_misses(result)
    passed = (wanted == [0, True] and status & DONE and status & TRIM_END and status & CLOCK_END
              and not status & (PASS | TIMEOUT | NO_CLOCK | REPAIR_FAILED | TX_RESET) and dut.train_pass.value == 0
              and result["failed"] == 0 and result["repair"] == NO_LANE and not trims
              and not bench.window_misses(result))
    record("clock_beyond_reported", passed, status=hex(status), clock_register=result["clock_register"],
           clock_wanted=wanted, failed=hex(result["failed"]), repair=result["repair"], trim_misses=trims,
           off_centre=bench.window_misses(result), clock_offset_mv=bench.tables["clock"]["offset_mv"])


@cocotb.test()
async def flagged_lane(dut):
    """A single data lane beyond its trim range, with no lane failing the
    sweep, is mapped onto the spare, STATUS reports the range end, and the
    logical lanes carry aligned mission words."""
    bench = Bench(dut, "flagged")
    await bench.start()
    result = await bench.train()
    lane = bench.tables["flagged_lane"]
    flagged = result["trim_registers"][lane] == [31, True]
    await check_mission(bench, "flagged_lane_repaired", result, [], lane, required=flagged,
                        lane_trim=result["trim_registers"][lane])


@cocotb.test()
async def clock_trim_write_while_busy(dut):
    """CLOCK_TRIM writes in the clock receiver's sweep and in the fine sweep
    are ignored: the sweep goes on to the calibrated code, which the port
    and the register keep."""
    bench = Bench(dut)
    await bench.start()
    wanted = bench.expected_clock()
    written = (wanted[0] + 9) % 32
    training = cocotb.start_soon(bench.train())
    seen = {}
    while dut.clock_cal.value != 1:
        await RisingEdge(dut.refclk)
    await ClockCycles(dut.refclk, 100)
    await bench.write(CLOCK_TRIM, written)
    seen["in_clock_sweep"] = int(dut.clock_trim.value)
    while int(dut.u_rx.u_train.step.value) != STEP_FINE:
        await RisingEdge(dut.refclk)
    await bench.write(CLOCK_TRIM, written)
    await ClockCycles(dut.refclk, 4)
    seen["in_fine_sweep"] = [int(dut.clock_trim.value), await bench.clock_register()]
    result = await training
    kept = seen["in_fine_sweep"] == [wanted[0], wanted] and seen["in_clock_sweep"] != written
    await check_mission(bench, "clock_trim_write_while_busy", result, [], NO_LANE, required=kept, written=written,
                        seen=seen, clock_wanted=wanted)


@cocotb.test()
async def trim_response_delayed(dut):
    """Every receiver's calibration reading follows a new trim code only
    after the longest delay that the logic allows, data and clock, and every
    trim code still comes out by the rule."""
    bench = Bench(dut, "delayed", trim_delay_ps=DATA_TRIM_DELAY_PS, clock_trim_delay_ps=CLOCK_TRIM_DELAY_PS)
    await bench.start()
    result = await bench.train()
    await check_mission(bench, "trim_response_delayed", result, [], NO_LANE, data_delay_ps=DATA_TRIM_DELAY_PS,
                        clock_delay_ps=CLOCK_TRIM_DELAY_PS)


@cocotb.test()
async def reset_in_clock_calibration(dut):
    """A reset in the clock receiver's sweep drops clock_cal and clock_hold
    at once, returns the clock trim, written before the training, to 16,
    lets the forwarded clock run, and leaves no output unknown."""
    bench = Bench(dut)
    await bench.start()
    await bench.write(CLOCK_TRIM, 5)
    await bench.write(CONTROL, START)
    sweeping = False
    for _ in range(2000):
        await RisingEdge(dut.refclk)
        if dut.clock_cal.value == 1 and dut.clock_hold.value == 1 and int(dut.clock_trim.value) == 20:
            sweeping = True
            break
    dut.monitor_on.value = 1
    await FallingEdge(dut.refclk)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    during = {"clock_cal": int(dut.clock_cal.value), "clock_hold": int(dut.clock_hold.value),
              "clock_trim": int(dut.clock_trim.value)}
    await Timer(20, unit="ns")
    dut.rst_n.value = 1
    await Timer(200, unit="ns")
    levels = set()
    for _ in range(40):
        await Timer(50, unit="ps")
        levels.add(str(dut.ck.value))
    after = {"clock_cal": int(dut.clock_cal.value), "clock_hold": int(dut.clock_hold.value),
             "clock_trim": int(dut.clock_trim.value)}
    register = await bench.clock_register()
    status = await bench.read(STATUS)
    await Timer(1, unit="ns")
    dut.monitor_on.value = 0
    unknown = int(dut.unknown_samples.value.to_unsigned())
    ports = int(dut.unknown_ports.value.to_unsigned())
    middle = {"clock_cal": 0, "clock_hold": 0, "clock_trim": TRIM_MIDDLE}
    passed = (sweeping and during == middle and after == middle and register == [TRIM_MIDDLE, False]
              and not status & BUSY and unknown == 0 and levels == {"0", "1"})
    record("reset_in_clock_calibration", passed, sweep_reached=sweeping, during=during, after=after,
           ck_levels=sorted(levels),
           register=register, status=hex(status), unknown_samples=unknown,
           unknown_ports=[name for bit, name in enumerate(MONITORED) if ports >> bit & 1])
