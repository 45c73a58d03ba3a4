"""PRBS generators and the bit-error count against a periodic pattern."""

import numpy as np

# feedback taps of x^n + x^m + 1, counted as delays of the output sequence
TAPS = {7: (7, 6), 15: (15, 14)}


def prbs(order, count, seed=None):
    """Return `count` bits of the PRBS of `order` (7 or 15) as a uint8 array.

    The register holds the last `order` output bits, the newest in bit 0, and
    `seed` is its initial state (all ones by default).  Each new bit is
    b[n] = b[n - p] ^ b[n - q] for the taps (p, q) of the polynomial.
    """
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}")
    count = int(count)
    if count < 0:
        raise ValueError("count must not be negative")
    mask = (1 << order) - 1
    state = mask if seed is None else int(seed)
    if state & mask == 0 or state & ~mask:
        raise ValueError(f"seed must be a nonzero {order}-bit state")

    first, second = TAPS[order]
    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | new) & mask
        bits[n] = new
    return bits


def prbs7(count, seed=None):
    return prbs(7, count, seed)


def prbs15(count, seed=None):
    return prbs(15, count, seed)


def _as_bits(values, name):
    bits = np.asarray(values)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence of bits")
    if bits.dtype == bool:
        return bits.astype(np.int64)
    if not np.issubdtype(bits.dtype, np.number):
        raise ValueError(f"{name} holds values that are not bits")
    if not np.all(np.isin(bits, (0, 1))):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(np.int64)


def count_errors(received, sent):
    """Align `received` on the periodic pattern `sent` and count the errors.

    `sent` is one period of the pattern.  Every lag is tried and the one with
    the fewest errors wins (the smallest such lag on a tie).  Returns
    (errors, bits compared, lag), where received[i] is compared with
    sent[(i + lag) % len(sent)].
    """
    received = _as_bits(received, "received")
    sent = _as_bits(sent, "sent")
    period = sent.size

    # fold the received ones and zeros onto one period
    residue = np.arange(received.size) % period
    ones = np.bincount(residue, weights=received, minlength=period)
    zeros = np.bincount(residue, weights=1 - received, minlength=period)

    # errors(lag) = sum_r ones[r] (1 - s[r + lag]) + zeros[r] s[r + lag], as circular correlations
    spectrum = np.fft.rfft(sent.astype(float))
    ones_hit = np.fft.irfft(np.conj(np.fft.rfft(ones)) * spectrum, period)
    zeros_hit = np.fft.irfft(np.conj(np.fft.rfft(zeros)) * spectrum, period)
    errors = np.rint(ones.sum() - ones_hit + zeros_hit).astype(np.int64)

    lag = int(np.argmin(errors))
    return int(errors[lag]), int(received.size), lag
