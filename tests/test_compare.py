import numpy as np
import pytest

from arcplate.compare import AlignmentError, align, words_to_bits
from arcplate.prbs import PERIOD, prbs7, to_words

SENT = prbs7(400)


def test_words_to_bits():
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 1, 1]]
    assert words_to_bits(words).tolist() == [1] + [0] * 13 + [1, 1]
    assert (words_to_bits(to_words(SENT[:200])) == SENT[:200]).all()


@pytest.mark.parametrize("words", [[], [0, 1, 0, 1], [[0, 1], [2, 1]], [[0, np.nan]],
                                   [["0", "1"]]])
def test_bad_words(words):
    with pytest.raises(AlignmentError):
        words_to_bits(words)


def test_exact_copy():
    result = align(SENT, SENT[:200], max_offset=100)
    assert (result.offset, result.errors, result.compared) == (0, 0, 200)


def test_shifted_by_one():
    result = align(SENT, SENT[1:201], max_offset=100)
    assert result.offset == 1
    assert result.errors == 0


def test_shifted_further():
    result = align(SENT, SENT[37:237], max_offset=100)
    assert (result.offset, result.errors, result.compared) == (37, 0, 200)


def test_three_flipped_bits():
    received = SENT[5:205].copy()
    received[[3, 90, 199]] ^= 1
    result = align(SENT, received, max_offset=100)
    assert (result.offset, result.errors, result.compared) == (5, 3, 200)


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_lane(level):
    with pytest.raises(AlignmentError, match="constant"):
        align(SENT, np.full(200, level), max_offset=100)


def test_other_seed():
    # another seed is the same sequence at another phase; pick one outside the window
    other = prbs7(200, seed=0x55)
    period = prbs7(PERIOD + 200)
    phase = next(k for k in range(PERIOD) if (period[k:k + 200] == other).all())
    assert phase > 20
    with pytest.raises(AlignmentError):
        align(SENT, other, max_offset=20)


def test_garbage():
    rng = np.random.default_rng(7)
    with pytest.raises(AlignmentError):
        align(SENT, rng.integers(0, 2, 200), max_offset=100)


def test_quarter_wrong():
    rng = np.random.default_rng(3)
    flips = rng.choice(200, 51, replace=False)
    received = SENT[9:209].copy()
    received[flips[:50]] ^= 1
    assert align(SENT, received, max_offset=100).errors == 50
    received[flips[50]] ^= 1
    with pytest.raises(AlignmentError, match="no alignment"):
        align(SENT, received, max_offset=100)


def test_period_inside_window():
    sent = prbs7(600)
    with pytest.raises(AlignmentError, match="equally"):
        align(sent, sent[3:203], max_offset=PERIOD + 10)


def test_record_length():
    assert align(SENT, SENT[2:16], max_offset=50).offset == 2
    with pytest.raises(AlignmentError):
        align(SENT, SENT[2:15], max_offset=50)


def test_sent_too_short():
    with pytest.raises(AlignmentError):
        align(SENT[:250], SENT[:200], max_offset=100)


@pytest.mark.parametrize("received", [[], np.where(SENT[:200] == 1, np.nan, 0.0),
                                      np.where(SENT[:200] == 1, 2, 0), SENT[:200] - 0.5,
                                      to_words(SENT[:200])])
def test_bad_received(received):
    with pytest.raises(AlignmentError):
        align(SENT, received, max_offset=100)


@pytest.mark.parametrize("max_offset", [-1, 1.5, None])
def test_bad_max_offset(max_offset):
    with pytest.raises(AlignmentError):
        align(SENT, SENT[:200], max_offset=max_offset)
