"""The 17 physical lanes of the bus on the link model, as decision tables for
the logic bench.

In training each physical lane carries the common PRBS9 sequence advanced by
eight bits a lane, as the transmit die sends it. At every deskew code the
model gives the bit that each sampling edge takes. A table holds, for each
code, the latency from the sent bits to the sampled ones and the decisions
that differ from the sent bit, keyed by the sampler (even or odd bit) and the
nine sent bits that end at the sampled one. With the lanes at fixed phases
those nine bits fix the neighbours' bits too, so for PRBS9 training traffic
the table reproduces the model's decisions exactly. Other traffic (the PRBS7
link test, mission words, the framing marker's zeros) takes the entry of its
last nine bits, and the all-zero key, which PRBS9 never sends, is decided
without error.
"""

import json

import numpy as np

# The functions that run the link model import it themselves, because it
# loads numba and scipy, which the logic bench's simulators never use when
# they read tables with this module.
from arcplate import prbs

LANES = 17
SPARE = 16
# the clock lane sits between these two physical lanes
CLOCK_NEIGHBOURS = (8, 9)
HISTORY = 9
KEYS = 1 << HISTORY
# 32-bit lines a mask takes in the harness's files
PIECES = KEYS // 32
# record after the model's leading bits: two PRBS9 periods and a tail
RECORD_BITS = 2 * prbs.PERIOD9 + 24
LATENCY_SEARCH = (-8, 40)
# the lane the training row runs stuck at 0
TRAINING_FAILED_LANE = 5
# table sets of the logic bench, by the number its harness loads them under
TABLE_IDS = {"nominal": 0, "skew": 1, "broken": 2, "training": 3}
# receiver offset trim codes, 16 the untrimmed receiver
TRIM_CODES = 32
TRIM_MIDDLE = 16


class BusError(ValueError):
    pass


def training_offset(lane):
    """Bits by which physical lane `lane` leads the common PRBS9 sequence in training."""
    return 8 * lane


def lane_offset(lane):
    """Bits by which physical lane `lane` leads the common PRBS7 sequence in the link test."""
    return 7 * ((5 * lane) % 17)


def lane_bits(lane, count):
    """The training sequence of a physical lane."""
    return prbs.prbs9(count, seed=prbs.seed_at_shift(training_offset(lane), order=9))


def link_bits(lane, count):
    """The link test's sequence of a physical lane."""
    return prbs.prbs7(count, seed=prbs.seed_at_shift(lane_offset(lane)))


def common_position(streams, training=True):
    """The bit of the common sequence at which the sent streams of all 17
    lanes start, taken from lane 0: PRBS9 at the training offsets, or PRBS7
    at the link test's. None when any lane departs from that sequence."""
    order, offset = (9, training_offset) if training else (7, lane_offset)
    if len(streams) != LANES:
        raise BusError(f"{len(streams)} streams for {LANES} lanes")
    streams = [np.asarray(stream) for stream in streams]
    if any(stream.ndim != 1 or not np.isin(stream, (0, 1)).all() for stream in streams):
        raise BusError("a stream holds values other than 0 and 1")
    if min(stream.size for stream in streams) < order:
        raise BusError(f"a stream of fewer than {order} bits")
    period = (1 << order) - 1
    common = prbs.sequence(period + order - 1, order)
    head = streams[0][:order]
    starts = [start for start in range(period) if np.array_equal(common[start:start + order], head)]
    if not starts:
        return None
    position = starts[0]
    for lane, stream in enumerate(streams):
        seed = prbs.seed_at_shift(position + offset(lane), order=order)
        if not np.array_equal(stream, prbs.sequence(stream.size, order, seed)):
            return None
    return position


def history_key(bits, index):
    """The nine bits ending at bits[index], the earliest in the MSB."""
    key = 0
    for bit in bits[index - HISTORY + 1:index + 1]:
        key = (key << 1) | int(bit)
    return key


def sampled(link, code, data, clock, skew):
    """Clock edge indices, the level each takes, and whether it falls inside
    a sampler's setup or hold time, with the data moved later by skew (s).
    A decision inside that time is an error whatever level it takes."""
    from arcplate import model
    clock_times, _ = clock
    arrivals, rising = model.arrivals(link, code, data, skew)
    after = np.searchsorted(arrivals, clock_times, side="right")
    inside = (after > 0) & (after < arrivals.size) & (clock_times > model.LEAD_BITS * model.UI)
    when = clock_times[inside]
    before, following = after[inside] - 1, after[inside]
    setup = when - arrivals[before] - link.setup
    hold = arrivals[following] - when - link.hold
    return np.flatnonzero(inside), rising[before].astype(np.int8), (setup < 0) | (hold < 0)


def fit_latency(edges, values, sent, search=LATENCY_SEARCH):
    """The latency L (bits) for which edge j best matches sent bit j - L."""
    best, fewest = None, None
    for latency in range(*search):
        index = edges - latency
        usable = (index >= HISTORY) & (index < sent.size)
        if usable.sum() < prbs.PERIOD9:
            continue
        wrong = int(np.count_nonzero(values[usable] != sent[index[usable]]))
        if fewest is None or wrong < fewest:
            best, fewest = latency, wrong
    if best is None:
        raise BusError("no latency leaves a PRBS9 period to compare")
    return best


def history_keys(sent):
    """history_key at every index from HISTORY - 1 on, zero before."""
    keys = np.zeros(sent.size, dtype=np.int64)
    for back in range(HISTORY):
        keys[HISTORY - 1:] |= sent[HISTORY - 1 - back:sent.size - back].astype(np.int64) << back
    return keys


def bits_to_mask(flags):
    """A boolean array as an integer whose bit k is flags[k]."""
    return int.from_bytes(np.packbits(np.asarray(flags, dtype=bool), bitorder="little").tobytes(), "little")


def code_table(edges, values, sent, latency, keys=None, violated=None):
    """Wrong decisions at one latency, as two 512-bit masks (even and odd
    edges) over the history keys. A violated decision is wrong whatever it took."""
    keys = history_keys(sent) if keys is None else keys
    index = edges - latency
    usable = (index >= HISTORY) & (index < sent.size)
    parity = edges[usable] % 2
    found = keys[index[usable]]
    wrong = values[usable] != sent[index[usable]]
    if violated is not None:
        wrong |= np.asarray(violated, dtype=bool)[usable]
    seen = np.zeros((2, KEYS), dtype=bool)
    seen[parity, found] = True
    bad = np.zeros((2, KEYS), dtype=bool)
    bad[parity[wrong], found[wrong]] = True
    # every one of the 511 nonzero keys on both samplers
    if np.count_nonzero(seen[:, 1:]) < 2 * prbs.PERIOD9:
        raise BusError("the record does not hold every PRBS9 phase on both samplers")
    return [bits_to_mask(bad[side]) for side in (0, 1)]


def violation_table(edges, sent, latency, violated, keys=None):
    """The history keys at which a decision fell inside a sampler's setup or
    hold time, as two 512-bit masks (even and odd edges), a subset of the
    wrong decisions that code_table gives at the same latency."""
    keys = history_keys(sent) if keys is None else keys
    index = edges - latency
    usable = (index >= HISTORY) & (index < sent.size)
    inside = np.asarray(violated, dtype=bool)[usable]
    parity = edges[usable][inside] % 2
    found = keys[index[usable]][inside]
    bad = np.zeros((2, KEYS), dtype=bool)
    bad[parity, found] = True
    return [bits_to_mask(bad[side]) for side in (0, 1)]


def lane_table(link, lane, skew_ps=0.0, record_bits=RECORD_BITS, codes=None):
    """Latency, wrong-decision masks and the violated decisions' masks of one
    physical lane at every code (or at the first `codes` codes), from a
    record of record_bits after the model's leading bits."""
    from arcplate import model

    record_bits += model.LEAD_BITS
    patterns = [lane_bits(other, record_bits) for other in range(LANES)]
    sent = patterns[lane].astype(np.int8)
    neighbours = tuple(patterns[other] if 0 <= other < LANES else None for other in (lane - 1, lane + 1))
    clock_neighbours = tuple(patterns[other] for other in CLOCK_NEIGHBOURS)
    data = model.receive(link, sent, neighbours, "data")
    clock = model.clock_edges(link, clock_neighbours, record_bits + 4)
    keys = history_keys(sent)
    latencies, masks, inside = [], [], []
    for code in range(link.codes if codes is None else codes):
        edges, values, violated = sampled(link, code, data, clock, skew_ps * 1e-12)
        # the latency moves by at most a bit from one code to the next
        search = LATENCY_SEARCH if not latencies else (latencies[-1] - 2, latencies[-1] + 3)
        latency = fit_latency(edges, values, sent, search)
        latencies.append(latency)
        masks.append(code_table(edges, values, sent, latency, keys, violated))
        inside.append(violation_table(edges, sent, latency, violated, keys))
    return {"latency": latencies, "masks": masks, "violated": inside}


def passing_codes(table):
    return [code for code, masks in enumerate(table["masks"]) if masks == [0, 0]]


RECEIVERS = ("data", "clock")


def trim_table(params, receiver="data"):
    """The data or clock receiver's offset (mV) at every trim code for the
    lane benches' mismatch seed."""
    if receiver not in RECEIVERS:
        raise BusError(f"no receiver {receiver!r}")
    name = f"trim_offset_{receiver}_mv"
    try:
        table = np.asarray(params[name], dtype=float)
    except KeyError as err:
        raise BusError(f"the parameters hold no {name}") from err
    except (TypeError, ValueError) as err:
        raise BusError(f"{name} is not a list of numbers") from err
    if table.shape != (TRIM_CODES,) or not np.isfinite(table).all():
        raise BusError(f"{name} needs {TRIM_CODES} finite offsets, not {table.size}")
    # a seed's middle step can close up or turn back a little, as characterised
    steps = np.diff(table)
    if not table[-1] > table[0] or steps.min() <= -0.5 * (table[-1] - table[0]) / steps.size:
        raise BusError(f"{name} does not rise with the code")
    return table


def trimmed_offset(params, offset_mv, trim, receiver="data"):
    """A receiver's offset (mV) at a trim code. A receiver drawn with
    untrimmed offset offset_mv moves with the table from code 16, and None
    is the table's own receiver."""
    table = trim_table(params, receiver)
    if not 0 <= trim < TRIM_CODES:
        raise BusError(f"trim code {trim} outside 0 to {TRIM_CODES - 1}")
    if offset_mv is None:
        return float(table[trim])
    return float(offset_mv) + float(table[trim] - table[TRIM_MIDDLE])


def calibration_zero(params, receiver="data"):
    """The offset (mV) that calibration reads as zero. Calibration holds the
    node on vm, which sits a little off the middle of VH and VL, so this is
    the offset at the code where the characterised receiver's output flips."""
    if receiver not in RECEIVERS:
        raise BusError(f"no receiver {receiver!r}")
    name = f"calibration_offset_{receiver}_mv"
    try:
        value = float(params[name])
    except KeyError as err:
        raise BusError(f"the parameters hold no {name}") from err
    except (TypeError, ValueError) as err:
        raise BusError(f"{name} is not a number") from err
    if not np.isfinite(value):
        raise BusError(f"{name} is not finite")
    return value


def clock_calibration_mask(params, offset_mv=None):
    """What the clock receiver's static output reads in calibration, as a
    mask whose bit k is the reading at code k: 1 where the offset is below
    the one that calibration reads as zero. offset_mv is a drawn untrimmed
    offset, and None the table's own receiver."""
    table = trim_table(params, "clock")
    zero = calibration_zero(params, "clock")
    at_code = table if offset_mv is None else float(offset_mv) + table - table[TRIM_MIDDLE]
    return bits_to_mask(at_code < zero)


def clock_code(mask):
    """The trim code that the receive logic sets from the clock receiver's
    calibration mask, and whether it found no crossing in the range. There
    is one reading a code, so the code is the number of codes that read 1,
    at most 31."""
    try:
        value = int(mask)
    except (TypeError, ValueError) as err:
        raise BusError("the clock calibration mask is not a number") from err
    if isinstance(mask, bool) or not 0 <= value < 1 << TRIM_CODES:
        raise BusError(f"a clock calibration mask beyond {TRIM_CODES} codes")
    count = bin(value).count("1")
    return min(TRIM_CODES - 1, count), count in (0, TRIM_CODES)


def clock_calibration_code(params):
    """The clock receiver's trim code that the receive logic finds on the
    characterised tables."""
    return clock_code(clock_calibration_mask(params))[0]


def calibration_masks(params, offsets_mv):
    """What each lane's even and odd sampler read with the receiver in
    calibration, as two masks whose bit k is the reading at code k: 1 where
    the offset is below the one that calibration reads as zero. The model
    has no ripple in calibration, so both samplers read alike."""
    if len(offsets_mv) != LANES:
        raise BusError(f"{len(offsets_mv)} offsets for {LANES} lanes")
    table = trim_table(params)
    zero = calibration_zero(params)
    masks = []
    for offset in offsets_mv:
        at_code = table if offset is None else float(offset) + table - table[TRIM_MIDDLE]
        mask = bits_to_mask(at_code < zero)
        masks.append([mask, mask])
    return masks


def calibration_code(masks):
    """The trim code that the receive logic sets from one lane's calibration
    masks, and whether the lane found no crossing in the range: with n_even
    and n_odd the codes at which each sampler read 1, the code is
    min(31, (n_even + n_odd + 1) >> 1)."""
    try:
        even, odd = (int(mask) for mask in masks)
    except (TypeError, ValueError) as err:
        raise BusError("calibration masks must be an even and an odd mask") from err
    if not all(0 <= mask < 1 << TRIM_CODES for mask in (even, odd)):
        raise BusError(f"a calibration mask beyond {TRIM_CODES} codes")
    counts = [bin(even).count("1"), bin(odd).count("1")]
    code = min(TRIM_CODES - 1, (sum(counts) + 1) >> 1)
    return code, any(count in (0, TRIM_CODES) for count in counts)


def lane_params(params, offset_mv=None, stuck_delay=False, trim=None, clock_offset_mv=None):
    """A copy of the parameters for one lane: its own receiver offset, at its
    trim code where one is given, the clock receiver's offset where one is
    given, and for a broken deskew line every bit weight zero."""
    result = dict(params)
    if clock_offset_mv is not None:
        result["offset_clock_mv"] = float(clock_offset_mv)
    if trim is not None:
        result["offset_data_mv"] = trimmed_offset(params, offset_mv, trim)
    elif offset_mv is not None:
        result["offset_data_mv"] = float(offset_mv)
    if stuck_delay:
        result["deskew_weight_ps"] = [0.0] * len(params["deskew_weight_ps"])
    return result


def bus_tables(params, skews_ps, offsets_mv=None, broken=(), trims=None, clock_offset_mv=None):
    """Tables of every physical lane. skews_ps and offsets_mv give each lane's
    static skew and untrimmed receiver offset, and trims its trim code; a
    lane in broken has a deskew line stuck at its code-0 delay.
    clock_offset_mv is the shared clock receiver's offset at its own code."""
    from arcplate import model

    if len(skews_ps) != LANES:
        raise BusError(f"{len(skews_ps)} skews for {LANES} lanes")
    if offsets_mv is not None and len(offsets_mv) != LANES:
        raise BusError(f"{len(offsets_mv)} offsets for {LANES} lanes")
    if trims is not None and len(trims) != LANES:
        raise BusError(f"{len(trims)} trim codes for {LANES} lanes")
    tables = []
    for lane in range(LANES):
        offset = None if offsets_mv is None else offsets_mv[lane]
        trim = None if trims is None else trims[lane]
        link = model.Link(lane_params(params, offset, lane in broken, trim, clock_offset_mv))
        tables.append(lane_table(link, lane, skews_ps[lane]))
    return tables


def closing_skew(params, lane, offset_mv=None, step_ps=2.0, trim=None, clock_offset_mv=None):
    """A skew (ps) in the middle of the failing skews of a lane with a stuck
    deskew line, which then has no passing code."""
    from arcplate import model

    link = model.Link(lane_params(params, offset_mv, stuck_delay=True, trim=trim, clock_offset_mv=clock_offset_mv))
    skews = np.arange(0.0, model.UI * 1e12, step_ps)
    failing = [float(skew) for skew in skews if lane_table(link, lane, float(skew), codes=1)["masks"][0] != [0, 0]]
    if not failing:
        raise BusError("no skew closes the eye")
    runs, run = [], [failing[0]]
    for skew in failing[1:]:
        if skew - run[-1] > step_ps * 1.5:
            runs.append(run)
            run = []
        run.append(skew)
    runs.append(run)
    widest = max(runs, key=len)
    return widest[len(widest) // 2]


def save(path, tables, **extra):
    """Tables as JSON, masks as hex strings, with each lane's calibration
    masks where it has them."""
    lanes = []
    for table in tables:
        lane = {"latency": table["latency"], "masks": [[f"{mask:x}" for mask in masks] for masks in table["masks"]]}
        if "violated" in table:
            lane["violated"] = [[f"{mask:x}" for mask in masks] for masks in table["violated"]]
        if "calibration" in table:
            lane["calibration"] = [f"{mask:x}" for mask in table["calibration"]]
        lanes.append(lane)
    path.write_text(json.dumps(dict(extra, lanes=lanes)))


def load(path):
    data = json.loads(path.read_text())
    lanes = data.get("lanes")
    if not isinstance(lanes, list) or len(lanes) != LANES:
        raise BusError(f"{path} holds no table of {LANES} lanes")
    tables = []
    for lane in lanes:
        try:
            masks = [[int(mask, 16) for mask in pair] for pair in lane["masks"]]
            latency = [int(value) for value in lane["latency"]]
        except (KeyError, TypeError, ValueError) as err:
            raise BusError(f"{path}: garbled lane table") from err
        if len(masks) != len(latency) or any(len(pair) != 2 for pair in masks):
            raise BusError(f"{path}: garbled lane table")
        table = {"latency": latency, "masks": masks}
        if "violated" in lane:
            try:
                violated = [[int(mask, 16) for mask in pair] for pair in lane["violated"]]
            except (TypeError, ValueError) as err:
                raise BusError(f"{path}: garbled violation masks") from err
            check_violations(violated, masks, path)
            table["violated"] = violated
        if "calibration" in lane:
            try:
                table["calibration"] = [int(mask, 16) for mask in lane["calibration"]]
            except (TypeError, ValueError) as err:
                raise BusError(f"{path}: garbled calibration masks") from err
            calibration_code(table["calibration"])
        tables.append(table)
    data["lanes"] = tables
    return data


class Channel:
    """The bus between the transmit and receive logic, one 8-bit word a lane
    each 1 GHz cycle, from the model's tables. Received bit j of a lane is
    sent bit j - base - extra - latency(code), inverted where the table says
    it is wrong. A decision inside a sampler's setup or hold time goes either
    way, so of those on one sampler the first at a code is inverted and then
    every other one: inverted every time, a lane whose clock sits on every
    data edge would read as the bit before, which a PRBS check passes. A
    stuck lane sends its level, and flips() inverts chosen received bits."""

    def __init__(self, tables, base=24, half=8):
        if len(tables) != LANES:
            raise BusError(f"{len(tables)} lane tables for {LANES} lanes")
        self.tables = tables
        self.base = base
        self.half = half
        self.sent = [[] for _ in range(LANES)]
        self.keys = [[] for _ in range(LANES)]
        self.received = 0
        self.stuck = {}
        self.extra = [0] * LANES
        self.pending_flips = [set() for _ in range(LANES)]
        self.codes = [None] * LANES
        self.right_next = [[False, False] for _ in range(LANES)]

    def flip(self, lane, bit_index):
        """Invert received bit bit_index (absolute) of a lane."""
        self.pending_flips[lane].add(bit_index)

    def step(self, sent_word, codes):
        """One cycle: every lane's sent half-word packed lane 0 first (bit
        8p is lane p's first bit), their codes, and the received half-words
        in the same packing."""
        out = 0
        half = self.half
        for lane in range(LANES):
            sent, keys = self.sent[lane], self.keys[lane]
            key = keys[-1] if keys else 0
            chunk = (sent_word >> (half * lane)) & ((1 << half) - 1)
            for bit in range(half):
                value = (chunk >> bit) & 1
                sent.append(value)
                key = ((key << 1) | value) & (KEYS - 1)
                keys.append(key)
            table = self.tables[lane]
            code = codes[lane]
            if code != self.codes[lane]:
                self.codes[lane] = code
                self.right_next[lane] = [False, False]
            delay = self.base + self.extra[lane] + table["latency"][code]
            masks = table["masks"][code]
            word = 0
            for bit in range(half):
                index = self.received + bit
                if lane in self.stuck:
                    value = self.stuck[lane]
                else:
                    source = index - delay
                    if source < HISTORY - 1:
                        value = 0
                    elif "violated" in table and table["violated"][code][index & 1] >> keys[source] & 1:
                        value = sent[source] ^ (not self.right_next[lane][index & 1])
                        self.right_next[lane][index & 1] = not self.right_next[lane][index & 1]
                    else:
                        value = sent[source] ^ ((masks[index & 1] >> keys[source]) & 1)
                if index in self.pending_flips[lane]:
                    value ^= 1
                    self.pending_flips[lane].discard(index)
                word |= value << bit
            out |= word << (half * lane)
        self.received += half
        return out


REVERSED = np.array([int(f"{key:0{HISTORY}b}"[::-1], 2) for key in range(KEYS)])


def mask_to_bits(mask):
    """An integer mask over the history keys as a boolean array."""
    if not 0 <= mask < 1 << KEYS:
        raise BusError(f"a mask of {mask.bit_length()} bits for {KEYS} keys")
    return np.unpackbits(np.frombuffer(mask.to_bytes(KEYS // 8, "little"), dtype=np.uint8),
                         bitorder="little").astype(bool)


def reversed_keys(mask):
    """A mask over history keys re-indexed by the keys read oldest bit first."""
    flags = np.zeros(KEYS, dtype=bool)
    flags[REVERSED] = mask_to_bits(mask)
    return bits_to_mask(flags)


def hex_pieces(mask):
    """One mask as PIECES $readmemh lines of 32 bits, indexed by the keys read
    oldest bit first, its lowest keys first."""
    value = reversed_keys(mask)
    return [f"{value >> (32 * piece) & 0xFFFFFFFF:08x}" for piece in range(PIECES)]


def check_violations(violated, masks, where):
    """Violation masks must pair with the wrong-decision masks code by code
    and lie within them."""
    if len(violated) != len(masks) or any(len(pair) != 2 for pair in violated) \
            or any(inner & ~outer for pairs in zip(violated, masks) for inner, outer in zip(*pairs)):
        raise BusError(f"{where}: violation masks that are not within the wrong decisions")


def write_hex(tables, folder, table_id):
    """The tables as $readmemh files for the logic bench's harness:
    latencies (8-bit two's complement) by lane and code, a flag by lane and
    code that is 1 where both masks are empty, and the masks and the violated
    decisions' masks by lane, code and sampler, indexed by the nine sent bits
    read oldest first. Each mask takes PIECES lines of 32 bits, its lowest
    keys first, because a simulator reads a piece far faster than a whole
    mask."""
    latency_lines, clean_lines, mask_lines, violated_lines = [], [], [], []
    for table in tables:
        inside = table.get("violated", [[0, 0]] * len(table["masks"]))
        check_violations(inside, table["masks"], f"table set {table_id}")
        violated_lines += [line for pair in inside for mask in pair for line in hex_pieces(mask)]
        for latency, masks in zip(table["latency"], table["masks"]):
            if not -128 <= latency < 128:
                raise BusError(f"latency {latency} does not fit eight bits")
            latency_lines.append(f"{latency & 0xFF:02x}")
            clean_lines.append("1" if masks == [0, 0] else "0")
            mask_lines += [line for mask in masks for line in hex_pieces(mask)]
    (folder / f"tables_{table_id}_latency.hex").write_text("\n".join(latency_lines) + "\n")
    (folder / f"tables_{table_id}_clean.hex").write_text("\n".join(clean_lines) + "\n")
    (folder / f"tables_{table_id}_masks.hex").write_text("\n".join(mask_lines) + "\n")
    (folder / f"tables_{table_id}_violated.hex").write_text("\n".join(violated_lines) + "\n")


def write_calibration_hex(tables, folder, table_id):
    """Every lane's calibration masks, even then odd, one 32-bit line each
    (bit k for code k), as a $readmemh file for the harness."""
    lines = []
    for lane, table in enumerate(tables):
        if "calibration" not in table:
            raise BusError(f"lane {lane} has no calibration masks")
        calibration_code(table["calibration"])
        lines += [f"{mask:08x}" for mask in table["calibration"]]
    (folder / f"tables_{table_id}_calibration.hex").write_text("\n".join(lines) + "\n")


def write_clock_hex(mask, folder, table_id):
    """The clock receiver's calibration mask (bit k for code k) as a
    one-line $readmemh file for the harness."""
    clock_code(mask)
    (folder / f"tables_{table_id}_clock.hex").write_text(f"{int(mask):08x}\n")


def training_window(passing, coarse_points=64, min_points=8):
    """The window that the training logic accepts from a lane's passing
    codes. The coarse sweep takes every (codes / coarse_points)-th code and
    then the last code. Of the runs of at least min_points passing points
    with a failing point on either side, the one whose centre lies nearest
    the middle code is taken (the first of equal ones), and it is widened
    over the skipped codes while they pass. Returns (left, right) codes, or
    None for a failed lane."""
    codes = len(passing)
    step = codes // coarse_points
    if step < 1 or codes % coarse_points:
        raise BusError(f"{codes} codes do not make {coarse_points} coarse points")
    point_codes = [point * step for point in range(coarse_points)] + [codes - 1]
    points = [bool(passing[code]) for code in point_codes]
    best, start = None, None
    for index, ok in enumerate(points + [False]):
        if ok and start is None:
            start = index
        elif not ok and start is not None:
            closed = start > 0 and index < len(points) and index - start >= min_points
            offset = abs(start + index - 1 - coarse_points)
            if closed and (best is None or offset < best[2]):
                best = (start, index, offset)
            start = None
    if best is None:
        return None
    left, right = point_codes[best[0]], point_codes[best[1] - 1]
    while left - 1 > point_codes[best[0] - 1] and passing[left - 1]:
        left -= 1
    while right + 1 < point_codes[best[1]] and passing[right + 1]:
        right += 1
    return left, right


def wrong_decisions(table):
    """Wrong decisions of a lane table at every code over two PRBS9 periods,
    in which every history key falls once on each sampler."""
    return [bin(even).count("1") + bin(odd).count("1") for even, odd in table["masks"]]


def training_code(errors, coarse_points=64, min_points=8, limit=None):
    """The code that the training logic sets from a lane's error counts at
    every code, or None for a failed lane. The codes without errors give the
    window (training_window), and the code is the midpoint of its edges. An
    odd sum of the edges rounds up when the code beyond the right edge has
    fewer errors than the code beyond the left edge, and down otherwise.
    Counts from limit on compare as equal, as in the logic's saturating
    counters. The logic counts a code's failing words over one sweep, which
    follow its wrong decisions only roughly, so nearly equal counts may round
    either way in the logic."""
    try:
        counts = list(errors)
    except TypeError as err:
        raise BusError("no error counts") from err
    if not all(isinstance(count, (int, np.integer)) and not isinstance(count, bool) and count >= 0
               for count in counts):
        raise BusError("error counts must be whole numbers from 0 up")
    if limit is not None and limit < 1:
        raise BusError(f"a count limit of {limit}")
    window = training_window([count == 0 for count in counts], coarse_points, min_points)
    if window is None:
        return None
    left, right = window
    beyond_left, beyond_right = counts[left - 1], counts[right + 1]
    if limit is not None:
        beyond_left, beyond_right = min(beyond_left, limit), min(beyond_right, limit)
    up = (left + right) % 2 == 1 and beyond_right < beyond_left
    return (left + right + up) // 2
