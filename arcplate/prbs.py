"""PRBS source bits for the lane benches and the bus model.

Both generators are Fibonacci LFSRs whose register holds the next output
bits, earliest in the MSB. PRBS7 is x^7 + x^6 + 1: each step shifts out bit 6
and shifts in bit 6 xor bit 5 at the LSB, so bit n equals bit n-7 xor bit n-6
and from the all-ones seed the sequence starts 1111111 0000001. PRBS9 is
x^9 + x^5 + 1 in the same form: bit n equals bit n-9 xor bit n-5, and from the
all-ones seed it starts 111111111 00000 1.
"""

from functools import lru_cache

import numpy as np

PERIOD = 127
PERIOD9 = 511
# order: tap of x^order + x^tap + 1
TAPS = {7: 6, 9: 5}


class PrbsError(ValueError):
    pass


def _checked_count(count):
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise PrbsError(f"bit count must be a non-negative integer, got {count!r}")


def _checked_seed(seed, order):
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise PrbsError(f"seed must be an integer, got {seed!r}")
    if not 0 < seed < 1 << order:
        raise PrbsError(f"seed must be 1 to {(1 << order) - 1:#x}, got {seed:#x}")


def sequence(count, order, seed=None):
    """count bits of the PRBS of the given order (7 or 9) from seed, all ones by default."""
    if order not in TAPS:
        raise PrbsError(f"no PRBS of order {order!r}")
    seed = (1 << order) - 1 if seed is None else seed
    _checked_count(count)
    _checked_seed(seed, order)
    period = _period(order, int(seed))
    repeats = -(-count // period.size)
    return np.tile(period, repeats)[:count]


@lru_cache(maxsize=None)
def _period(order, seed):
    length = (1 << order) - 1
    top, tap = order - 1, TAPS[order] - 1
    state = seed
    period = np.empty(length, dtype=np.uint8)
    for n in range(length):
        msb = (state >> top) & 1
        period[n] = msb
        state = ((state << 1) & length) | (msb ^ ((state >> tap) & 1))
    # the cached array is shared, so it is never handed out itself
    period.flags.writeable = False
    return period


def prbs7(count, seed=0x7F):
    return sequence(count, 7, seed)


def prbs9(count, seed=0x1FF):
    return sequence(count, 9, seed)


def to_words(bits, width=8):
    """Rows of `width` bits in time order, the earliest bit in column 0 (q0)."""
    bits = np.asarray(bits)
    if isinstance(width, bool) or not isinstance(width, (int, np.integer)) or width < 1:
        raise PrbsError(f"word width must be a positive integer, got {width!r}")
    if bits.ndim != 1 or bits.size == 0:
        raise PrbsError(f"expected a non-empty 1-D bit stream, got shape {bits.shape}")
    if not np.isin(bits, (0, 1)).all():
        raise PrbsError("bit stream holds values other than 0 and 1")
    if bits.size % width:
        raise PrbsError(f"{bits.size} bits do not fill whole {width}-bit words")
    return bits.astype(np.uint8).reshape(-1, width)


def seed_at_shift(shift, seed=None, order=7):
    """The seed whose sequence is the one from `seed` (all ones by default)
    advanced by `shift` bits, so that bit n of the new sequence is bit
    n + shift of the old one."""
    if isinstance(shift, bool) or not isinstance(shift, (int, np.integer)):
        raise PrbsError(f"shift must be an integer, got {shift!r}")
    length = (1 << order) - 1 if order in TAPS else 0
    bits = sequence(length, order, seed)
    head = np.roll(bits, -(shift % length))[:order]
    return int("".join(str(int(bit)) for bit in head), 2)
