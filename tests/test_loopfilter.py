import math

import pytest

from apafrac import loopfilter
from apafrac.loopfilter import NOMINAL, Filter, LoopError

NOMINAL_LOOP = dict(icp=100e-6, kvco=207e6, n=49.2)


def test_impedance_at_1mhz_against_hand_value():
    # w = 2 pi 1 MHz = 6.283185e6 rad/s
    # Y1 = 1 / (R1 + 1/(j w C1)) = 1 / (14300 - j 2150.74)  = 6.83833e-5 + j 1.02850e-5 S
    # Y2 = j w C2                                           =              j 1.16239e-5 S
    # Y3 = 1 / (R3 + 1/(j w C3)) = 1 / (20000 - j 113682)  = 1.50110e-6 + j 8.53240e-6 S
    # Z = 1 / (Y1 + Y2 + Y3) = 1 / (6.98844e-5 + j 3.04413e-5) = 12027.3 - j 5239.0 ohm
    z = loopfilter.impedance(1e6)
    assert z.real == pytest.approx(12027.3, rel=1e-3)
    assert z.imag == pytest.approx(-5239.0, rel=1e-3)


def test_vtune_ratio_is_the_r3_c3_pole():
    pole = 1 / (2 * math.pi * NOMINAL.r3 * NOMINAL.c3)
    assert abs(loopfilter.vtune_ratio(pole)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_nominal_loop():
    assert loopfilter.bandwidth(**NOMINAL_LOOP) == pytest.approx(1.48e6, rel=0.03)
    assert loopfilter.peaking_db(**NOMINAL_LOOP) == pytest.approx(1.3, abs=0.15)
    assert loopfilter.crossover(**NOMINAL_LOOP) == pytest.approx(0.88e6, rel=0.03)
    assert loopfilter.phase_margin(**NOMINAL_LOOP) == pytest.approx(58, abs=1.5)


@pytest.mark.parametrize("scale", [2.0, 0.5, 2 * math.pi, 1 / (2 * math.pi)])
def test_gain_slip_moves_bandwidth_out_of_tolerance(scale):
    slipped = dict(NOMINAL_LOOP, icp=NOMINAL_LOOP["icp"] * scale)
    assert abs(loopfilter.bandwidth(**slipped) / 1.48e6 - 1) > 0.15


def test_higher_gain_gives_higher_bandwidth():
    low = loopfilter.bandwidth(**dict(NOMINAL_LOOP, icp=80e-6))
    high = loopfilter.bandwidth(**dict(NOMINAL_LOOP, icp=120e-6))
    assert low < 1.48e6 < high


@pytest.mark.parametrize("field", ["r1", "c1", "c2", "r3", "c3"])
@pytest.mark.parametrize("bad", [-1.0, 0.0, math.nan, math.inf, "ten"])
def test_garbled_filter_raises(field, bad):
    values = dict(r1=14.3e3, c1=74e-12, c2=1.85e-12, r3=20e3, c3=1.4e-12)
    values[field] = bad
    with pytest.raises(LoopError):
        Filter(**values)


@pytest.mark.parametrize("name", ["icp", "kvco", "n"])
@pytest.mark.parametrize("bad", [-1.0, 0.0, math.nan, None])
def test_garbled_loop_raises(name, bad):
    with pytest.raises(LoopError):
        loopfilter.bandwidth(**dict(NOMINAL_LOOP, **{name: bad}))


@pytest.mark.parametrize("f", [0.0, -1e6, math.nan, []])
def test_garbled_frequency_raises(f):
    with pytest.raises(LoopError):
        loopfilter.impedance(f)
