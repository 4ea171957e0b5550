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


def joint_patterns(streams, lane):
    """At every bit n from LOOK_BACK on, the lane's bits n-3 to n and the bits
    n-1 and n of each neighbour that exists (lane - 1, then lane + 1), packed
    into one number."""
    own = np.asarray(streams[lane], dtype=np.int64)
    index = np.arange(LOOK_BACK, own.size)
    keys = own[index - 3] << 3 | own[index - 2] << 2 | own[index - 1] << 1 | own[index]
    for other in (lane - 1, lane + 1):
        if 0 <= other < len(streams):
            bits = np.asarray(streams[other], dtype=np.int64)
            keys = keys << 2 | bits[index - 1] << 1 | bits[index]
    return keys


def window_counts(streams, lane, starts):
    """The fewest distinct joint patterns on either sampler (bit parity) in
    the 1,024-bit window from each start, for every start."""
    keys = joint_patterns(streams, lane)
    counts = []
    for start in starts:
        window = keys[start:start + WINDOW_BITS]
        counts.append(min(np.unique(window[parity::2]).size for parity in (0, 1)))
    return counts


def patterns_wanted(lane):
    return 64 if lane in (0, bus.LANES - 1) else 256


@pytest.fixture(scope="module")
def training_streams():
    # a period of window starts past the look-back
    count = LOOK_BACK + prbs.PERIOD9 + WINDOW_BITS
    return [bus.lane_bits(lane, count) for lane in range(bus.LANES)]


@pytest.mark.parametrize("lane", range(bus.LANES))
def test_every_joint_pattern_in_every_window_of_prbs9(training_streams, lane):
    counts = window_counts(training_streams, lane, range(prbs.PERIOD9))
    assert min(counts) == max(counts) == patterns_wanted(lane)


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
