"""Third-order passive loop filter and the loop gain it gives."""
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


NOMINAL = Filter(r1=14.3e3, c1=74e-12, c2=1.85e-12, r3=20e3, c3=1.4e-12)


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise LoopError("frequencies must be positive and finite")
    return f


def impedance(f, filt=NOMINAL):
    """Z(j 2 pi f) in ohm: vctrl voltage over pump current."""
    s = 2j * math.pi * _frequencies(f)
    admittance = (s * filt.c2 + 1 / (filt.r1 + 1 / (s * filt.c1))
                  + 1 / (filt.r3 + 1 / (s * filt.c3)))
    return 1 / admittance


def vtune_ratio(f, filt=NOMINAL):
    """H3(j 2 pi f) = vtune / vctrl."""
    s = 2j * math.pi * _frequencies(f)
    return 1 / (1 + s * filt.r3 * filt.c3)


def open_loop(f, icp, kvco, n, filt=NOMINAL):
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


def jitter_transfer(f, icp, kvco, n, filt=NOMINAL):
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


def crossover(icp, kvco, n, filt=NOMINAL):
    """Frequency in Hz where |G| = 1."""
    return _root(lambda x: abs(open_loop(math.exp(x), icp, kvco, n, filt)[()]) - 1, "crossover")


def phase_margin(icp, kvco, n, filt=NOMINAL):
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


def peaking_db(icp, kvco, n, filt=NOMINAL):
    """Peak of the jitter transfer in dB above its low-frequency value."""
    return 20 * math.log10(_peak(icp, kvco, n, filt)[1])


def bandwidth(icp, kvco, n, filt=NOMINAL):
    """-3 dB frequency in Hz of the jitter transfer, taken above its peak."""
    fpeak, _ = _peak(icp, kvco, n, filt)
    level = 1 / math.sqrt(2)
    a, b = math.log(fpeak), math.log(HIGH)

    def excess(x):
        return abs(jitter_transfer(math.exp(x), icp, kvco, n, filt)[()]) - level

    if excess(a) <= 0 or excess(b) >= 0:
        raise LoopError("jitter transfer does not fall through -3 dB above its peak")
    return math.exp(brentq(excess, a, b, xtol=1e-9))
