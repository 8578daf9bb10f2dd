import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Filter:
    r1: float  # ohm, in series with c1
    c1: float  # farad
    c2: float  # farad, vctrl to ground
    r3: float  # ohm, vctrl to vtune
    c3: float  # farad, vtune to ground, pin load included

    def __post_init__(self):
        for name in ("r1", "c1", "c2", "r3", "c3"):
            _positive(name, getattr(self, name))



def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise LoopError(f"{name} must be a number, got {value!r}") from error
    if not math.isfinite(number) or number <= 0:
        raise LoopError(f"{name} must be positive and finite, got {value!r}")
    return number


# The shape every re-centred filter keeps: 58 degrees of phase margin and 1.3 dB of peaking.
SHAPE = Filter(r1=14.3e3, c1=74e-12, c2=1.85e-12, r3=20e3, c3=1.4e-12)
SHAPE_LOOP = dict(icp=100e-6, kvco=207e6, n=49.2)
BANDWIDTH = 1.42e6

# KIT SIZES
RPPD_WIDTH = 2.0  # um
RPPD_PER_UM = 129.25  # ohm per um of length at 2 um width, 258.5 ohm per square at tt
RPPD_ENDS = 30.8  # ohm, both contacts
CMIM_PER_UM2 = 1.5e-15  # F
CMIM_MAX_UM2 = 5625.0  # largest MIM unit the kit allows (MIM.g)
GRID = 0.1  # um
VCTRL_LOAD = 0.05e-12  # pump output and wire on vctrl, F
VTUNE_WIRE = 0.05e-12  # wire on vtune in the filter and the level above, F


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise LoopError("frequencies must be positive and finite")
    return f


def impedance(f, filt=None):
    """Z(j 2 pi f) in ohm: vctrl voltage over pump current."""
    filt = NOMINAL if filt is None else filt
    s = 2j * math.pi * _frequencies(f)
    admittance = (s * filt.c2 + 1 / (filt.r1 + 1 / (s * filt.c1))
                  + 1 / (filt.r3 + 1 / (s * filt.c3)))
    return 1 / admittance


def vtune_ratio(f, filt=None):
    """H3(j 2 pi f) = vtune / vctrl."""
    filt = NOMINAL if filt is None else filt
    s = 2j * math.pi * _frequencies(f)
    return 1 / (1 + s * filt.r3 * filt.c3)


def open_loop(f, icp, kvco, n, filt=None):
    """Loop gain G(j 2 pi f) = Icp/(2 pi) * Z * H3 * (2 pi Kvco / s) / N, dimensionless.

    f in Hz, icp in A, kvco in Hz/V, n the division from the oscillator to the reference
    (49.2 at the nominal point). Every resistor is in ohm and every capacitor in farad.
    """
    icp = _positive("icp", icp)
    kvco = _positive("kvco", kvco)
    n = _positive("n", n)
    f = _frequencies(f)
    s = 2j * math.pi * f
    return (icp / (2 * math.pi) * impedance(f, filt) * vtune_ratio(f, filt)
            * (2 * math.pi * kvco / s) / n)


def jitter_transfer(f, icp, kvco, n, filt=None):
    """Reference to output phase transfer over N, so that it is 1 at low frequency."""
    gain = open_loop(f, icp, kvco, n, filt)
    return gain / (1 + gain)


# Search range for every root below: far below and far above any loop this filter can make.
LOW, HIGH = 1e3, 1e10


def _root(function, what):
    a, b = math.log(LOW), math.log(HIGH)
    if function(a) * function(b) > 0:
        raise LoopError(f"no {what} between {LOW:g} and {HIGH:g} Hz")
    return math.exp(brentq(function, a, b, xtol=1e-9))


def crossover(icp, kvco, n, filt=None):
    """Frequency in Hz where |G| = 1."""
    return _root(lambda x: abs(open_loop(math.exp(x), icp, kvco, n, filt)[()]) - 1, "crossover")


def phase_margin(icp, kvco, n, filt=None):
    """Phase margin in degrees at the crossover."""
    fc = crossover(icp, kvco, n, filt)
    return 180 + math.degrees(np.angle(open_loop(fc, icp, kvco, n, filt)[()]))


def _peak(icp, kvco, n, filt):
    grid = np.logspace(math.log10(LOW), math.log10(HIGH), 801)
    values = np.abs(jitter_transfer(grid, icp, kvco, n, filt))
    k = int(np.argmax(values))
    a, b = math.log(grid[max(k - 1, 0)]), math.log(grid[min(k + 1, grid.size - 1)])
    best = minimize_scalar(lambda x: -abs(jitter_transfer(math.exp(x), icp, kvco, n, filt)[()]),
                           bounds=(a, b), method="bounded", options={"xatol": 1e-9})
    return math.exp(best.x), max(-best.fun, values[k])


def peaking_db(icp, kvco, n, filt=None):
    """Peak of the jitter transfer in dB above its low-frequency value."""
    return 20 * math.log10(_peak(icp, kvco, n, filt)[1])


def bandwidth(icp, kvco, n, filt=None):
    """-3 dB frequency in Hz of the jitter transfer, taken above its peak."""
    fpeak, _ = _peak(icp, kvco, n, filt)
    level = 1 / math.sqrt(2)
    a, b = math.log(fpeak), math.log(HIGH)

    def excess(x):
        return abs(jitter_transfer(math.exp(x), icp, kvco, n, filt)[()]) - level

    if excess(a) <= 0 or excess(b) >= 0:
        raise LoopError("jitter transfer does not fall through -3 dB above its peak")
    return math.exp(brentq(excess, a, b, xtol=1e-9))


# DESIGN

def _scaled(filt, resistance, capacitance):
    return Filter(filt.r1 * resistance, filt.c1 * capacitance, filt.c2 * capacitance,
                  filt.r3 * resistance, filt.c3 * capacitance)


def design(kvco, icp, n, bandwidth=BANDWIDTH, shape=SHAPE, shape_loop=SHAPE_LOOP):
    """Filter of the given shape, scaled so the loop with this Kvco (Hz/V), Icp (A) and N has
    the given -3 dB bandwidth. Capacitances are totals, loads included.

    Resistors scaled by r and capacitors by c multiply the loop gain by r*r*c and its frequencies
    by 1/(r*c), so r = a*K0/K and c = K/(a*a*K0) move the bandwidth by a and keep the shape.
    """
    gain = _positive("icp", icp) * _positive("kvco", kvco) / _positive("n", n)
    base = shape_loop["icp"] * shape_loop["kvco"] / shape_loop["n"]
    ratio = _positive("bandwidth", bandwidth) / globals()["bandwidth"](filt=shape, **shape_loop)
    return _scaled(shape, ratio * base / gain, gain / (ratio ** 2 * base))


def _snap(value):
    return round(value / GRID) * GRID


def rppd_length(resistance):
    return _snap((resistance - RPPD_ENDS) / RPPD_PER_UM)


def rppd_value(length):
    return RPPD_ENDS + RPPD_PER_UM * length


def cmim_side(capacitance, units=1):
    return _snap(math.sqrt(capacitance / units / CMIM_PER_UM2))


def cmim_value(side, units=1):
    return units * CMIM_PER_UM2 * side * side


def cmim_units(capacitance):
    """Fewest equal MIM units of one capacitor, each under the kit's largest."""
    units = max(1, math.ceil(_positive("capacitance", capacitance) / (CMIM_PER_UM2 * CMIM_MAX_UM2)))
    while cmim_side(capacitance, units) ** 2 >= CMIM_MAX_UM2:
        units += 1
    return units


def kit_sizes(filt, pin_load):
    """Device sizes for a filter of total values, and the filter those sizes give.

    pin_load is the oscillator's vtune pin capacitance (F), which C3 must leave room for.
    """
    _positive("pin_load", pin_load)
    c2 = filt.c2 - VCTRL_LOAD
    c3 = filt.c3 - VTUNE_WIRE - pin_load
    if c2 <= 0 or c3 <= 0:
        raise LoopError(f"loads leave no room for C2 ({c2:.3g} F) or C3 ({c3:.3g} F)")
    units = cmim_units(filt.c1)
    sizes = {"r1_l": rppd_length(filt.r1), "r3_l": rppd_length(filt.r3),
             "c1_units": units, "c1_side": cmim_side(filt.c1, units), "c2_side": cmim_side(c2),
             "c3_side": cmim_side(c3)}
    built = Filter(rppd_value(sizes["r1_l"]), cmim_value(sizes["c1_side"], units),
                   cmim_value(sizes["c2_side"]) + VCTRL_LOAD, rppd_value(sizes["r3_l"]),
                   cmim_value(sizes["c3_side"]) + VTUNE_WIRE + pin_load)
    return sizes, built


# the filter as built: Kvco 236 MHz/V at vtune 0.5 V in the mid band and 99.8 uA of delivered
# charge at trim code 10, N 49.2, vtune pin 0.38 pF, all measured at typical
NOMINAL = kit_sizes(design(236e6, 99.8e-6, 49.2), 0.382e-12)[1]
