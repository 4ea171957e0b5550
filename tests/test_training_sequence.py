import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arcplate import bus, prbs

ROOT = Path(__file__).resolve().parent.parent
# one coarse point's check: 64 words of 16 bits
WINDOW_BITS = 1024
# bits before a window that its first patterns look back on
LOOK_BACK = 3


def neighbours_of(lane, clock_trace=False, lanes=bus.LANES):
    """The lanes whose bits n-1 and n join the lane's own in a joint pattern:
    its data neighbours that exist, then with clock_trace the clock trace's
    two, each lane once."""
    found = []
    for other in (lane - 1, lane + 1) + (bus.CLOCK_NEIGHBOURS if clock_trace else ()):
        if 0 <= other < lanes and other != lane and other not in found:
            found.append(other)
    return found


def joint_patterns(streams, lane, clock_trace=False):
    """At every bit n from LOOK_BACK on, the lane's bits n-3 to n and the bits
    n-1 and n of each of its neighbours_of, packed into one number."""
    own = np.asarray(streams[lane], dtype=np.int64)
    index = np.arange(LOOK_BACK, own.size)
    keys = own[index - 3] << 3 | own[index - 2] << 2 | own[index - 1] << 1 | own[index]
    for other in neighbours_of(lane, clock_trace, len(streams)):
        bits = np.asarray(streams[other], dtype=np.int64)
        keys = keys << 2 | bits[index - 1] << 1 | bits[index]
    return keys


def window_counts(streams, lane, starts, clock_trace=False):
    """The fewest distinct joint patterns on either sampler (bit parity) in
    the 1,024-bit window from each start, for every start."""
    keys = joint_patterns(streams, lane, clock_trace)
    counts = []
    for start in starts:
        window = keys[start:start + WINDOW_BITS]
        counts.append(min(np.unique(window[parity::2]).size for parity in (0, 1)))
    return counts


def patterns_possible(lane, clock_trace=False):
    return 1 << (4 + 2 * len(neighbours_of(lane, clock_trace)))


@pytest.fixture(scope="module")
def training_streams():
    # a period of window starts past the look-back
    count = LOOK_BACK + prbs.PERIOD9 + WINDOW_BITS
    return [bus.lane_bits(lane, count) for lane in range(bus.LANES)]


@pytest.mark.parametrize("lane", range(bus.LANES))
def test_every_joint_pattern_in_every_window_of_prbs9(training_streams, lane):
    counts = window_counts(training_streams, lane, range(prbs.PERIOD9))
    assert min(counts) == max(counts) == patterns_possible(lane)


def test_every_pattern_of_the_clock_traces_neighbours_in_every_window(training_streams):
    # the clock trace sends 1010, so each sampler's clock edge sees only its neighbours' bits
    first, second = (np.asarray(training_streams[lane], dtype=np.int64) for lane in bus.CLOCK_NEIGHBOURS)
    index = np.arange(1, first.size)
    keys = first[index - 1] << 3 | first[index] << 2 | second[index - 1] << 1 | second[index]
    counts = [np.unique(keys[start:start + WINDOW_BITS][parity::2]).size
              for start in range(prbs.PERIOD9) for parity in (0, 1)]
    assert min(counts) == max(counts) == 16


def test_joint_patterns_with_the_clock_trace_hold_prbs9s_states(training_streams):
    # of the 4,096 joint patterns of a lane, its data neighbours and the clock
    # trace's neighbours (1,024 at lanes 0, 7, 10 and 16) a window holds
    # PRBS9's 511 states on each sampler; lanes 8 and 9 are the clock trace's
    # neighbours themselves and hold all 256 of theirs
    for lane in range(bus.LANES):
        counts = window_counts(training_streams, lane, range(0, prbs.PERIOD9, 7), clock_trace=True)
        assert min(counts) == max(counts) == min(patterns_possible(lane, True), prbs.PERIOD9), lane


RANDOM_SEED = 2026
CLOCK_TRACE_MISS = pytest.mark.xfail(
    strict=True, reason="listed miss: 1,024 random bits carry about 480 joint patterns a sampler of a lane, its "
                        "data neighbours and the clock trace's neighbours, most of them outside the 511 that "
                        "training holds")


@pytest.mark.parametrize("lane", [pytest.param(lane, marks=() if lane in bus.CLOCK_NEIGHBOURS else CLOCK_TRACE_MISS)
                                  for lane in range(bus.LANES)])
def test_training_holds_every_joint_pattern_that_random_data_carries(training_streams, lane):
    random = np.random.default_rng(RANDOM_SEED).integers(0, 2, size=(bus.LANES, LOOK_BACK + WINDOW_BITS))
    carried = joint_patterns(random, lane, clock_trace=True)
    held = joint_patterns(training_streams, lane, clock_trace=True)[:WINDOW_BITS]
    for parity in (0, 1):
        lacking = np.setdiff1d(carried[parity::2], held[parity::2])
        assert lacking.size == 0, f"sampler {parity}: {lacking.size} of {np.unique(carried[parity::2]).size}"


def test_prbs7_at_its_link_offsets_holds_at_most_127():
    count = LOOK_BACK + prbs.PERIOD + WINDOW_BITS
    streams = [bus.link_bits(lane, count) for lane in range(bus.LANES)]
    interior = []
    for lane in range(bus.LANES):
        counts = window_counts(streams, lane, range(0, prbs.PERIOD, 3))
        assert max(counts) <= prbs.PERIOD
        if 0 < lane < bus.LANES - 1:
            interior += counts
    # its period holds 127 patterns at most, half of the 256
    assert max(interior) == prbs.PERIOD


def test_the_count_sees_lanes_whose_bits_depend_on_each_other():
    # every lane the same sequence: the neighbours' bits are the lane's own,
    # so 16 patterns of the lane's four bits remain
    streams = [prbs.prbs9(2000)] * bus.LANES
    assert window_counts(streams, 8, [0, 100]) == [16, 16]
    assert window_counts(streams, 0, [0]) == [16]
    # PRBS9 at shifts 0, 123 and 250 leaves the middle lane 64 of its 256
    common = prbs.prbs9(3000)
    streams = [common[shift:shift + 2000] for shift in (0, 123, 250)]
    assert window_counts(streams, 1, [0, 300]) == [64, 64]


def test_the_clock_traces_neighbours_join_each_lane_once():
    assert neighbours_of(1, clock_trace=True) == [0, 2, 8, 9]
    assert neighbours_of(0, clock_trace=True) == [1, 8, 9]
    assert neighbours_of(7, clock_trace=True) == [6, 8, 9]
    assert neighbours_of(8, clock_trace=True) == [7, 9]
    assert neighbours_of(16) == [15]
    assert [patterns_possible(lane, True) for lane in (0, 1, 8)] == [1024, 4096, 256]


TESTBENCH = """`timescale 1ns / 1ps
module first_words;
  import arcplate_pkg::*;
  logic wck = 1'b0, rst_n = 1'b0, restart = 1'b0;
  logic [TRAINING_BITS-1:0] training_bits;
  logic [LINK_BITS-1:0] link_bits;
  logic [PHYS_LANES*WORD-1:0] training_words, link_words;

  prbs_gen u_gen (.wck(wck), .rst_n(rst_n), .restart(restart), .training_bits(training_bits),
                  .link_bits(link_bits));

  // each lane's word as the transmit top takes it
  for (genvar lane = 0; lane < PHYS_LANES; lane++) begin : g_lane
    assign training_words[lane*WORD +: WORD] = training_bits[training_offset(lane) +: WORD];
    assign link_words[lane*WORD +: WORD] = link_bits[lane_offset(lane) +: WORD];
  end

  always #5 wck = ~wck;

  initial begin
    #7 rst_n = 1'b1;
    repeat (WORDS) begin
      @(negedge wck);
      $display("%h %h", training_words, link_words);
    end
    restart = 1'b1;
    @(negedge wck);
    restart = 1'b0;
    repeat (WORDS) begin
      $display("%h %h", training_words, link_words);
      @(negedge wck);
    end
    $finish;
  end
endmodule
"""
WORDS = 40


def lane_word(value, lane):
    word = value >> (16 * lane) & 0xFFFF
    return [word >> bit & 1 for bit in range(16)]


@pytest.fixture(scope="module")
def rtl_words(tmp_path_factory):
    """The transmit die's lane words from reset on, and from a restart on."""
    compiler, simulator = shutil.which("iverilog"), shutil.which("vvp")
    assert compiler and simulator, "Icarus Verilog is not installed"
    folder = tmp_path_factory.mktemp("first_words")
    bench = folder / "first_words.sv"
    bench.write_text(TESTBENCH.replace("WORDS", str(WORDS)))
    sources = [ROOT / "rtl" / name for name in ("arcplate_pkg.sv", "prbs_sequence.sv", "prbs_gen.sv")]
    build = subprocess.run([compiler, "-g2012", "-o", str(folder / "sim"), *map(str, sources), str(bench)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([simulator, "-n", str(folder / "sim")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = [line.split() for line in run.stdout.splitlines() if len(line.split()) == 2]
    assert len(lines) == 2 * WORDS, run.stdout[-400:]
    values = [(int(training, 16), int(link, 16)) for training, link in lines]
    return values[:WORDS], values[WORDS:]


@pytest.mark.parametrize("lane", [0, 1, 2, 9, 16])
def test_rtl_sends_the_python_sequences_from_reset(rtl_words, lane):
    from_reset, _ = rtl_words
    training = [bit for training, _ in from_reset for bit in lane_word(training, lane)]
    link = [bit for _, link in from_reset for bit in lane_word(link, lane)]
    assert training == bus.lane_bits(lane, 16 * WORDS).tolist()
    assert link == bus.link_bits(lane, 16 * WORDS).tolist()


def test_rtl_restart_sends_the_marker_and_then_both_seeds(rtl_words):
    _, from_restart = rtl_words
    for lane in range(bus.LANES):
        training = [bit for training, _ in from_restart for bit in lane_word(training, lane)]
        link = [bit for _, link in from_restart for bit in lane_word(link, lane)]
        assert training[:32] == link[:32] == [0] * 32
        assert training[32:] == bus.lane_bits(lane, 16 * (WORDS - 2)).tolist()
        assert link[32:] == bus.link_bits(lane, 16 * (WORDS - 2)).tolist()
