import math
import re
from pathlib import Path

import pytest

from apafrac import loopfilter
from apafrac.loopfilter import NOMINAL, SHAPE, SHAPE_LOOP, Filter, LoopError

NOMINAL_LOOP = dict(icp=99.8e-6, kvco=236e6, n=49.2)


def test_impedance_at_1mhz_against_hand_value():
    # R1 12012.275, C1 92.1984 pF, C2 2.30816 pF, R3 16794.525, C3 1.74624 pF
    # w = 2 pi 1 MHz = 6.283185e6 rad/s
    # Y1 = 1 / (R1 + 1/(j w C1)) = 1 / (12012.3 - j 1726.22)  = 8.15638e-5 + j 1.17211e-5 S
    # Y2 = j w C2                                            =              j 1.45026e-5 S
    # Y3 = 1 / (R3 + 1/(j w C3)) = 1 / (16794.5 - j 91141.5)  = 1.95539e-6 + j 1.06116e-5 S
    # Z = 1 / (Y1 + Y2 + Y3) = 1 / (8.35192e-5 + j 3.68353e-5) = 10023.5 - j 4420.8 ohm
    z = loopfilter.impedance(1e6)
    assert z.real == pytest.approx(10023.5, rel=1e-3)
    assert z.imag == pytest.approx(-4420.8, rel=1e-3)


def test_vtune_ratio_is_the_r3_c3_pole():
    pole = 1 / (2 * math.pi * NOMINAL.r3 * NOMINAL.c3)
    assert abs(loopfilter.vtune_ratio(pole)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_nominal_loop():
    assert loopfilter.bandwidth(**NOMINAL_LOOP) == pytest.approx(1.42e6, rel=0.01)
    assert loopfilter.peaking_db(**NOMINAL_LOOP) == pytest.approx(1.27, abs=0.1)
    assert loopfilter.crossover(**NOMINAL_LOOP) == pytest.approx(0.84e6, rel=0.03)
    assert loopfilter.phase_margin(**NOMINAL_LOOP) == pytest.approx(58, abs=1.5)


def test_shape_loop_is_the_first_filter():
    assert loopfilter.bandwidth(filt=SHAPE, **SHAPE_LOOP) == pytest.approx(1.48e6, rel=0.03)
    assert loopfilter.peaking_db(filt=SHAPE, **SHAPE_LOOP) == pytest.approx(1.3, abs=0.15)


@pytest.mark.parametrize("kvco", [150e6, 236e6, 300e6])
def test_design_reaches_the_bandwidth_with_the_same_peaking(kvco):
    loop = dict(NOMINAL_LOOP, kvco=kvco)
    filt = loopfilter.design(**loop)
    assert loopfilter.bandwidth(filt=filt, **loop) == pytest.approx(1.42e6, rel=1e-3)
    assert loopfilter.peaking_db(filt=filt, **loop) == pytest.approx(
        loopfilter.peaking_db(filt=SHAPE, **SHAPE_LOOP), abs=0.01)


def test_design_scales_the_right_way():
    # twice the loop gain at the same bandwidth: half the resistance and the same capacitance
    # times two, since r = a K0/K and c = K/(a^2 K0)
    one = loopfilter.design(**NOMINAL_LOOP)
    two = loopfilter.design(**dict(NOMINAL_LOOP, icp=2 * NOMINAL_LOOP["icp"]))
    assert two.r1 / one.r1 == pytest.approx(0.5, rel=1e-6)
    assert two.c1 / one.c1 == pytest.approx(2.0, rel=1e-6)
    assert two.r3 * two.c3 == pytest.approx(one.r3 * one.c3, rel=1e-6)


def test_kit_sizes_against_the_first_layout():
    # the first filter drew R1 14.3 kohm as 110.4 um at 2 um width and C1 as ten 70.2 um squares
    assert loopfilter.rppd_length(14.3e3) == pytest.approx(110.4, abs=0.05)
    assert loopfilter.rppd_length(20.0e3) == pytest.approx(154.5, abs=0.05)
    assert loopfilter.cmim_side(74e-12, 10) == pytest.approx(70.2, abs=0.05)


def test_kit_sizes_leave_room_for_the_pin():
    sizes, built = loopfilter.kit_sizes(loopfilter.design(**NOMINAL_LOOP), 0.382e-12)
    assert built.c3 == pytest.approx(NOMINAL.c3, rel=1e-9)
    small = loopfilter.kit_sizes(loopfilter.design(**NOMINAL_LOOP), 0.1e-12)[0]
    assert small["c3_side"] > sizes["c3_side"]


@pytest.mark.parametrize("pin", [0.0, -1e-12, math.nan, 5e-12])
def test_kit_sizes_refuse_a_bad_pin(pin):
    with pytest.raises(LoopError):
        loopfilter.kit_sizes(loopfilter.design(**NOMINAL_LOOP), pin)


@pytest.mark.parametrize("scale", [2.0, 0.5, 2 * math.pi, 1 / (2 * math.pi)])
def test_gain_slip_moves_bandwidth_out_of_tolerance(scale):
    slipped = dict(NOMINAL_LOOP, icp=NOMINAL_LOOP["icp"] * scale)
    assert abs(loopfilter.bandwidth(**slipped) / 1.42e6 - 1) > 0.15


def test_higher_gain_gives_higher_bandwidth():
    low = loopfilter.bandwidth(**dict(NOMINAL_LOOP, icp=80e-6))
    high = loopfilter.bandwidth(**dict(NOMINAL_LOOP, icp=120e-6))
    assert low < 1.42e6 < high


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


@pytest.mark.parametrize("name", ["icp", "kvco", "n"])
@pytest.mark.parametrize("bad", [-1.0, 0.0, math.nan, None])
def test_garbled_design_raises(name, bad):
    with pytest.raises(LoopError):
        loopfilter.design(**dict(NOMINAL_LOOP, **{name: bad}))


def test_c1_takes_the_fewest_units_under_the_largest_mim():
    assert loopfilter.cmim_units(92.3e-12) == 11
    assert loopfilter.cmim_side(92.3e-12, 11) ** 2 < loopfilter.CMIM_MAX_UM2
    assert loopfilter.cmim_units(8.0e-12) == 1
    assert loopfilter.cmim_units(9.0e-12) == 2
    sizes, _ = loopfilter.kit_sizes(loopfilter.design(**NOMINAL_LOOP), 0.382e-12)
    assert sizes["c1_side"] ** 2 < loopfilter.CMIM_MAX_UM2
    with pytest.raises(LoopError):
        loopfilter.cmim_units(-1e-12)


def test_every_mim_unit_of_the_circuits_is_under_the_kit_largest():
    units = []
    for path in sorted((Path(__file__).resolve().parent.parent / "circuits").glob("*.spice")):
        for line in path.read_text().splitlines():
            if "cap_cmim" in line and not line.lstrip().startswith("*"):
                width = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
                length = float(re.search(r"\bl=([0-9.]+)u", line).group(1))
                units.append((width * length, f"{path.name}: {line.split()[0]}"))
    assert len(units) > 10
    assert [name for area, name in units if area >= loopfilter.CMIM_MAX_UM2] == []
