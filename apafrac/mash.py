import numbers

import numpy as np

BITS = 24
MODULUS = 1 << BITS
MASK = MODULUS - 1
Y_MIN, Y_MAX = -3, 4
P_RESET = 8


def _integer(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    return int(value)


def frac_code(fraction):
    """FRAC register value for a fractional part in [0, 1)."""
    if isinstance(fraction, bool) or not isinstance(fraction, numbers.Real):
        raise ValueError(f"fraction must be a number, got {fraction!r}")
    if not 0.0 <= fraction < 1.0:
        raise ValueError(f"fraction {fraction} outside [0, 1)")
    return min(int(round(fraction * MODULUS)), MASK)


def check(frac, nint):
    """Return frac and nint as ints, or raise when the MMD code could leave 0..15."""
    frac = _integer(frac, "frac")
    nint = _integer(nint, "nint")
    if not 0 <= frac <= MASK:
        raise ValueError(f"frac {frac} outside 0..{MASK}")
    if not 16 <= nint <= 31:
        raise ValueError(f"nint {nint} outside 16..31")

    # y spans -3..+4 as soon as frac is non-zero, so p = nint - 16 + y needs this margin
    low, high = (nint, nint) if frac == 0 else (nint + Y_MIN, nint + Y_MAX)
    if low < 16 or high > 31:
        raise ValueError(f"nint {nint} with frac {frac} would drive p outside 0..15")
    return frac, nint


def sequence(frac, nint, cycles):
    """p after each of the first `cycles` rising edges of fdiv that follow reset."""
    frac, nint = check(frac, nint)
    cycles = _integer(cycles, "cycles")
    if cycles < 0:
        raise ValueError(f"cycles {cycles} is negative")

    acc1 = acc2 = acc3 = 0
    carry2_q = carry3_q = carry3_qq = 0
    out = np.empty(cycles, dtype=np.int64)
    for k in range(cycles):
        sum1 = acc1 + frac
        sum2 = acc2 + (sum1 & MASK)
        sum3 = acc3 + (sum2 & MASK)
        carry1, carry2, carry3 = sum1 >> BITS, sum2 >> BITS, sum3 >> BITS
        y = carry1 + carry2 - carry2_q + carry3 - 2 * carry3_q + carry3_qq
        out[k] = nint + y - 16

        acc1, acc2, acc3 = sum1 & MASK, sum2 & MASK, sum3 & MASK
        carry2_q, carry3_qq, carry3_q = carry2, carry3_q, carry3
    return out


def offsets(p, nint):
    """y = p + 16 - nint for a sequence of p."""
    return np.asarray(p, dtype=np.int64) + 16 - nint
