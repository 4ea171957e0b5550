"""PRBS7 source bits for the lane benches.

The generator is a Fibonacci LFSR for x^7 + x^6 + 1. The register holds the
next seven output bits, earliest in the MSB (bit 6). Each step shifts out
bit 6 and shifts in bit 6 xor bit 5 at the LSB, so bit n of the output equals
bit n-6 xor bit n-7 and the first seven bits are the seed, MSB first. From the
all-ones seed the sequence starts 1111111 0000001.
"""

import numpy as np

PERIOD = 127


class PrbsError(ValueError):
    pass


def prbs7(count, seed=0x7F):
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise PrbsError(f"bit count must be a non-negative integer, got {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise PrbsError(f"seed must be an integer, got {seed!r}")
    if not 0 < seed <= 0x7F:
        raise PrbsError(f"seed must be 1 to 0x7f, got {seed:#x}")

    # one period, then repeat it
    state = int(seed)
    period = np.empty(PERIOD, dtype=np.uint8)
    for n in range(PERIOD):
        msb = (state >> 6) & 1
        period[n] = msb
        state = ((state << 1) & 0x7F) | (msb ^ ((state >> 5) & 1))

    repeats = -(-count // PERIOD)
    return np.tile(period, repeats)[:count]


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


def seed_at_shift(shift, seed=0x7F):
    """The seed whose sequence is the one from `seed` advanced by `shift` bits,
    so that bit n of the new sequence is bit n + shift of the old one."""
    if isinstance(shift, bool) or not isinstance(shift, (int, np.integer)):
        raise PrbsError(f"shift must be an integer, got {shift!r}")
    bits = prbs7(PERIOD, seed)
    head = np.roll(bits, -(shift % PERIOD))[:7]
    return int("".join(str(int(bit)) for bit in head), 2)
