"""Compare the deserialiser's bits with the sequence sent."""

from dataclasses import dataclass

import numpy as np

MIN_BITS = 14


class AlignmentError(ValueError):
    pass


@dataclass(frozen=True)
class Alignment:
    offset: int
    errors: int
    compared: int


def _bit_array(values, name, ndim):
    array = np.asarray(values)
    if array.ndim != ndim or array.size == 0:
        raise AlignmentError(f"{name} must be a non-empty {ndim}-D array, got shape {array.shape}")
    if array.dtype.kind not in "biuf":
        raise AlignmentError(f"{name} is not numeric ({array.dtype})")
    if not np.isin(array, (0, 1)).all():
        raise AlignmentError(f"{name} holds values other than 0 and 1 (or NaN)")
    return array.astype(np.uint8)


def words_to_bits(words):
    """Rows of q0..q7 in time order to one bit stream, q0 first."""
    return _bit_array(words, "words", 2).reshape(-1)


def align(sent, received, max_offset):
    """Offset k where received[i] best matches sent[i + k], for k in 0..max_offset.

    Every offset is compared over the whole received record, so sent must hold
    at least len(received) + max_offset bits. The match must be unique and
    good, otherwise AlignmentError is raised.
    """
    sent = _bit_array(sent, "sent", 1)
    received = _bit_array(received, "received", 1)
    if isinstance(max_offset, bool) or not isinstance(max_offset, (int, np.integer)) \
            or max_offset < 0:
        raise AlignmentError(f"max_offset must be a non-negative integer, got {max_offset!r}")
    count = received.size
    if count < MIN_BITS:
        raise AlignmentError(f"received record has {count} bits, at least {MIN_BITS} needed")
    if count + max_offset > sent.size:
        raise AlignmentError(f"sent record has {sent.size} bits, {count + max_offset} needed "
                             f"for {count} received bits at offsets up to {max_offset}")

    # a stuck lane must never align
    if received.min() == received.max():
        raise AlignmentError(f"received record is constant at {received[0]}")

    windows = np.lib.stride_tricks.sliding_window_view(sent, count)[:max_offset + 1]
    errors = np.count_nonzero(windows != received, axis=1)
    best = int(np.argmin(errors))
    tied = np.flatnonzero(errors == errors[best])
    if tied.size > 1:
        raise AlignmentError(f"offsets {tied.tolist()} match equally well "
                             f"({errors[best]} errors); reduce max_offset below the period")
    if 4 * errors[best] > count:
        raise AlignmentError(f"best offset {best} leaves {errors[best]} of {count} bits wrong, "
                             "no alignment")
    return Alignment(offset=best, errors=int(errors[best]), compared=count)
