import numpy as np
import pytest

from apafrac import mash


# frac = 2^21 (1/8) worked by hand with the accumulators counted in eighths
HAND_WORKED_Y = [0, 0, 1, -1, 1, 0, -1, 2, -2, 2, -1, 1, -1, 2, -2, 1]


def test_hand_worked_sequence_for_one_eighth():
    assert list(mash.sequence(1 << 21, 24, 16)) == [8 + y for y in HAND_WORKED_Y]
    assert list(mash.sequence(1 << 21, 25, 16)) == [9 + y for y in HAND_WORKED_Y]


@pytest.mark.parametrize("frac", [1, 1 << 21, mash.frac_code(0.37), mash.frac_code(0.6), mash.MASK])
@pytest.mark.parametrize("k", [10, 16])
def test_mean_offset_equals_the_fraction(frac, k):
    # the sum of y telescopes to floor(n frac / 2^24) plus carries, within 2 of n frac / 2^24
    n = 1 << k
    y = mash.offsets(mash.sequence(frac, 24, n), 24)
    assert abs(y.sum() - n * frac / mash.MODULUS) <= 2
    assert abs(y.mean() - frac / mash.MODULUS) <= 2 / n


def test_offset_range_is_minus_three_to_four():
    for fraction in (0.01, 0.37, 0.6, 0.99):
        y = mash.offsets(mash.sequence(mash.frac_code(fraction), 25, 1 << 14), 25)
        assert y.min() >= -3 and y.max() <= 4
    y = mash.offsets(mash.sequence(mash.frac_code(0.6), 24, 1 << 14), 24)
    assert (y.min(), y.max()) == (-3, 4)


def test_zero_fraction_holds_the_integer_modulus():
    assert set(mash.sequence(0, 16, 100)) == {0}
    assert set(mash.sequence(0, 31, 100)) == {15}


def test_frac_code():
    assert mash.frac_code(0.6) == 10066330
    assert mash.frac_code(0.0) == 0
    assert mash.frac_code(1 - 1e-12) == mash.MASK
    for bad in (1.0, -0.1, float("nan"), "0.6", None, True):
        with pytest.raises(ValueError):
            mash.frac_code(bad)


@pytest.mark.parametrize("frac, nint", [
    (-1, 24), (1 << 24, 24), (0.5, 24), ("100", 24), (None, 24), (True, 24),
    (100, 15), (100, 32), (100, 24.0), (100, -24), (0, 15), (0, 32),
    (100, 18), (100, 28),
])
def test_garbled_registers_raise(frac, nint):
    with pytest.raises(ValueError):
        mash.sequence(frac, nint, 10)


def test_edges_of_the_legal_integer_range():
    for nint in (19, 27):
        p = mash.sequence(mash.frac_code(0.6), nint, 1 << 12)
        assert p.min() >= 0 and p.max() <= 15
    with pytest.raises(ValueError):
        mash.sequence(100, 24, -1)
    assert len(mash.sequence(100, 24, 0)) == 0
    assert isinstance(mash.sequence(np.int64(100), np.int32(24), 3), np.ndarray)
