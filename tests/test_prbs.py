import numpy as np
import pytest

from arcplate import prbs
from arcplate.prbs import PERIOD, PrbsError, prbs7, to_words


def test_starts_from_all_ones():
    expected = [1] * 7 + [0] * 6 + [1]
    assert prbs7(14).tolist() == expected


def test_recurrence():
    bits = prbs7(400).astype(int)
    n = np.arange(7, bits.size)
    assert (bits[n] == bits[n - 6] ^ bits[n - 7]).all()


def test_period_and_balance():
    bits = prbs7(3 * PERIOD)
    assert (bits[:PERIOD] == bits[PERIOD:2 * PERIOD]).all()
    assert (bits[:PERIOD] == bits[2 * PERIOD:]).all()
    assert all((bits[:PERIOD] != bits[shift:shift + PERIOD]).any() for shift in range(1, PERIOD))
    assert int(bits[:PERIOD].sum()) == 64
    assert int((bits[:PERIOD] == 0).sum()) == 63


def test_every_state_once():
    bits = prbs7(PERIOD + 6)
    weights = 1 << np.arange(6, -1, -1)
    states = [int(bits[n:n + 7] @ weights) for n in range(PERIOD)]
    assert sorted(states) == list(range(1, 128))


def test_seed_comes_out_first():
    assert prbs7(7, seed=0x40).tolist() == [1, 0, 0, 0, 0, 0, 0]
    assert prbs7(7, seed=0x01).tolist() == [0, 0, 0, 0, 0, 0, 1]
    assert prbs7(8, seed=0x40)[7] == 1


def test_count_and_type():
    bits = prbs7(1000)
    assert bits.dtype == np.uint8
    assert bits.size == 1000
    assert prbs7(0).size == 0


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.0, True])
def test_bad_seed(seed):
    with pytest.raises(PrbsError):
        prbs7(10, seed=seed)


@pytest.mark.parametrize("count", [-1, 2.5, None])
def test_bad_count(count):
    with pytest.raises(PrbsError):
        prbs7(count)


def test_words_earliest_bit_in_q0():
    bits = np.array([1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1])
    words = to_words(bits)
    assert words.shape == (2, 8)
    assert words[0].tolist() == [1, 0, 0, 0, 0, 0, 0, 0]
    assert words[1].tolist() == [0, 0, 0, 0, 0, 0, 1, 1]
    assert to_words(bits, width=4).shape == (4, 4)


@pytest.mark.parametrize("bits", [[], [1, 0, 1], [0, 1, 2, 0, 1, 0, 1, 0],
                                  [0, 1, np.nan, 0, 1, 0, 1, 0], [[0, 1, 0, 1, 0, 1, 0, 1]]])
def test_bad_words(bits):
    with pytest.raises(PrbsError):
        to_words(bits)


def test_bad_width():
    with pytest.raises(PrbsError):
        to_words(prbs7(16), width=0)


@pytest.mark.parametrize("shift", [1, 7, 56, 126, 127 + 5, -3])
def test_seed_at_shift(shift):
    advanced = prbs.prbs7(200, seed=prbs.seed_at_shift(shift))
    ahead = prbs.prbs7(200 + 254)[(shift % 127):(shift % 127) + 200]
    assert np.array_equal(advanced, ahead)


def test_seed_at_shift_refuses_garbage():
    with pytest.raises(prbs.PrbsError):
        prbs.seed_at_shift("4")


def test_prbs9_starts_from_all_ones():
    # nine ones, then bits 9 to 13 are each a one xor a one, and bit 14 a one xor bit 9
    assert prbs.prbs9(15).tolist() == [1] * 9 + [0] * 5 + [1]


def test_prbs9_recurrence():
    bits = prbs.prbs9(1500).astype(int)
    n = np.arange(9, bits.size)
    assert (bits[n] == bits[n - 9] ^ bits[n - 5]).all()
    # not the PRBS7 rule
    assert not (bits[n] == bits[n - 7] ^ bits[n - 6]).all()


def test_prbs9_period_and_states():
    period = prbs.PERIOD9
    bits = prbs.prbs9(2 * period + 8)
    assert period == 511
    assert (bits[:period] == bits[period:2 * period]).all()
    assert all((bits[:period] != bits[shift:shift + period]).any() for shift in (1, 127, 255, 510))
    weights = 1 << np.arange(8, -1, -1)
    states = [int(bits[n:n + 9] @ weights) for n in range(period)]
    assert sorted(states) == list(range(1, 512))
    assert int(bits[:period].sum()) == 256


def test_prbs9_seed_comes_out_first():
    assert prbs.prbs9(9, seed=0x100).tolist() == [1] + [0] * 8
    assert prbs.prbs9(9, seed=0x001).tolist() == [0] * 8 + [1]


@pytest.mark.parametrize("seed", [0, 0x200, -1, 1.0, True])
def test_prbs9_bad_seed(seed):
    with pytest.raises(PrbsError):
        prbs.prbs9(10, seed=seed)


def test_no_other_order():
    with pytest.raises(PrbsError):
        prbs.sequence(10, 8)


def test_a_returned_sequence_is_its_own():
    first = prbs.prbs9(20)
    first[:] = 0
    assert prbs.prbs9(9).tolist() == [1] * 9


@pytest.mark.parametrize("shift", [1, 8, 128, 510, 511 + 5, -3])
def test_prbs9_seed_at_shift(shift):
    advanced = prbs.prbs9(300, seed=prbs.seed_at_shift(shift, order=9))
    ahead = prbs.prbs9(300 + 1022)[(shift % 511):(shift % 511) + 300]
    assert np.array_equal(advanced, ahead)


def test_seed_at_shift_of_a_given_seed():
    seed = prbs.seed_at_shift(40, order=9)
    assert prbs.seed_at_shift(10, seed=seed, order=9) == prbs.seed_at_shift(50, order=9)
    with pytest.raises(PrbsError):
        prbs.seed_at_shift(3, order=8)
