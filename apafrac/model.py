import json
import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np
from numba import njit

from apafrac import mash

BANDS = 16
CODES = 32
BASE_MODULUS = 16

# START-UP SEQUENCE, in reference cycles
BIAS_WAIT = 128
SETTLE_CYCLES = 8  # before each search window
SEARCH_WINDOW = 256
SEARCH_STEPS = 4
HALF_STEP = 1.5  # counts added to the target, so the search ends on the nearest band
LOCK_CYCLES = 64
MISS_CYCLES = 4
CAL_TIMEOUT = 1000  # 8 us after loop close
TUNE_CYCLES = 64  # tune_ok low this long fails calibration, C2 ripple is shorter
PULL_IN_CYCLES = 256  # tune_ok not counted after release, longer than any pull-in
PPM_WINDOW = 32  # reference cycles over which the frequency error is averaged


class ModelError(ValueError):
    pass


class Fit(NamedTuple):
    vtune: np.ndarray  # V, grid of the tuning curves
    freq: np.ndarray  # Hz at the VCO, bands x vtune
    icp_up: np.ndarray  # A at vmid, one per trim code
    icp_dn: np.ndarray  # A at vmid
    offset: float  # offset sink over the mean of UP and DN at vmid
    leak: float  # A out of vctrl with the pump disabled
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float  # filter C3 with its wire and the measured vtune pin at vmid
    vmid: float
    tune_low: float  # tune_ok window on vctrl
    tune_high: float
    f_ref: float
    vctrl: np.ndarray = None  # V, grid of the pump tables
    up: np.ndarray = None  # A, trim codes x vctrl
    dn: np.ndarray = None  # A, trim codes x vctrl
    sink: np.ndarray = None  # A, offset sink alone, trim codes x vctrl
    reset_s: float = 0.25e-9  # PFD reset pulse, both outputs high
    pin_vtune: np.ndarray = None  # V
    pin_c: np.ndarray = None  # F, vtune pin of the tank
    corner: str = "tt"
    bias_settle_s: float = 0.0  # from en, bias currents and vmid within 1 %
    osc_settle_s: float = 0.0  # from en, swing held above 90 % of final
    search_offset_hz: float = 0.0  # VCO error from unsettled group biases during the search
    up_share: float = 1.0  # UP charge in a comparison over the DC table's, from the pulse runs
    pulse_charge: float = 0.0  # C into vctrl at each PFD reset beyond the DC currents
    pulse_lead: np.ndarray = None  # s, fdiv behind ref at the PFD, leads of the charge table
    pulse_excess: np.ndarray = None  # C a comparison beyond the DC currents, codes x leads
    floor: float = None  # V, lowest vctrl with DN held, below which DN and the offset sink stop


def _finite_array(name, value, shape=None, positive=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"fit field {name} is not numeric") from error
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"fit field {name} is empty or holds non-finite values")
    if shape is not None and array.shape != shape:
        raise ModelError(f"fit field {name} has shape {array.shape}, expected {shape}")
    if positive and np.any(array <= 0):
        raise ModelError(f"fit field {name} must be positive")
    return array


def _scalar(name, value, positive=True):
    if isinstance(value, bool):
        raise ModelError(f"fit field {name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"fit field {name} is not a number: {value!r}") from error
    if not math.isfinite(number) or (positive and number <= 0):
        raise ModelError(f"fit field {name} must be {'positive and ' if positive else ''}"
                         f"finite, got {value!r}")
    return number


def check(fit):
    """The fit with every field as a checked float or array; a garbled or missing field raises."""
    if not isinstance(fit, Fit):
        raise ModelError(f"expected a Fit, got {type(fit).__name__}")
    vtune = _finite_array("vtune", fit.vtune)
    if vtune.ndim != 1 or vtune.size < 2 or np.any(np.diff(vtune) <= 0):
        raise ModelError("fit field vtune must be a rising grid of two or more points")
    freq = _finite_array("freq", fit.freq, (BANDS, vtune.size), positive=True)
    icp_up = _finite_array("icp_up", fit.icp_up, (CODES,), positive=True)
    icp_dn = _finite_array("icp_dn", fit.icp_dn, (CODES,), positive=True)
    values = {name: _scalar(name, getattr(fit, name))
              for name in ("r1", "c1", "c2", "r3", "c3", "vmid", "tune_low", "tune_high", "f_ref",
                           "reset_s", "up_share")}
    values["offset"] = _scalar("offset", fit.offset, positive=False)
    values["pulse_charge"] = _scalar("pulse_charge", fit.pulse_charge, positive=False)
    for name in ("bias_settle_s", "osc_settle_s"):
        values[name] = _scalar(name, getattr(fit, name), positive=False)
        if values[name] < 0:
            raise ModelError(f"fit field {name} must not be negative")
    values["search_offset_hz"] = _scalar("search_offset_hz", fit.search_offset_hz, positive=False)
    values["leak"] = _scalar("leak", fit.leak, positive=False)
    if not values["tune_low"] < values["vmid"] < values["tune_high"]:
        raise ModelError("vmid must lie inside the tune window")
    if fit.floor is not None:
        values["floor"] = _scalar("floor", fit.floor, positive=False)
        if not 0 <= values["floor"] < values["vmid"]:
            raise ModelError(f"fit field floor must lie from 0 V up to vmid, got {fit.floor!r}")

    if fit.vctrl is None:
        grid = np.array([0.0, values["vmid"], 2 * values["vmid"]])
        up = np.repeat(icp_up[:, None], 3, axis=1)
        dn = np.repeat(icp_dn[:, None], 3, axis=1)
        sink = values["offset"] * 0.5 * (up + dn)
    else:
        grid = _finite_array("vctrl", fit.vctrl)
        if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0):
            raise ModelError("fit field vctrl must be a rising grid of two or more points")
        up = _finite_array("up", fit.up, (CODES, grid.size))
        dn = _finite_array("dn", fit.dn, (CODES, grid.size))
        sink = _finite_array("sink", fit.sink, (CODES, grid.size))
    if "floor" in values:
        # The tables' points under the floor read the pump cut off, and a straight line from
        # one of them would weaken DN and the sink above the floor too. They take the first
        # point at or over the floor instead, since the cut is sharp.
        under = grid < values["floor"]
        if np.all(under):
            raise ModelError("fit field floor lies over every pump table point")
        first = int(np.argmin(under))
        dn, sink = dn.copy(), sink.copy()
        dn[:, under] = dn[:, [first]]
        sink[:, under] = sink[:, [first]]
    if fit.pulse_lead is None:
        if fit.pulse_excess is not None:
            raise ModelError("fit field pulse_excess needs its leads in pulse_lead")
        pulse_lead, pulse_excess = None, None
    else:
        pulse_lead = _finite_array("pulse_lead", fit.pulse_lead)
        if pulse_lead.ndim != 1 or pulse_lead.size < 2 or np.any(np.diff(pulse_lead) <= 0):
            raise ModelError("fit field pulse_lead must be a rising grid of two or more leads")
        if pulse_lead[0] < 0 or pulse_lead[-1] >= 0.5 / values["f_ref"]:
            raise ModelError("fit field pulse_lead must lie within the first half period")
        pulse_excess = _finite_array("pulse_excess", fit.pulse_excess, (CODES, pulse_lead.size))
        if values["pulse_charge"] != 0:
            raise ModelError("give the fit a pulse charge or a charge table, not both")
    if fit.pin_vtune is None:
        pin_vtune, pin_c = None, None
    else:
        pin_vtune = _finite_array("pin_vtune", fit.pin_vtune)
        pin_c = _finite_array("pin_c", fit.pin_c, pin_vtune.shape, positive=True)
    return fit._replace(vtune=vtune, freq=freq, icp_up=icp_up, icp_dn=icp_dn, vctrl=grid, up=up,
                        dn=dn, sink=sink, pin_vtune=pin_vtune, pin_c=pin_c, pulse_lead=pulse_lead,
                        pulse_excess=pulse_excess, **values)


# NOMINAL FIT AT TT
NOMINAL = Path(__file__).resolve().parent / "nominal_tt.json"


def nominal(path=NOMINAL):
    """The fit at typical that scripts/trim_table.py wrote."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"nominal fit missing: {path}")
    try:
        fields = json.loads(path.read_text())["fit"]
    except (ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: not a nominal fit ({error})") from error
    unknown = set(fields) - set(Fit._fields)
    if unknown:
        raise ModelError(f"{path}: unknown fit fields {sorted(unknown)}")
    for name, value in fields.items():
        if isinstance(value, list):
            fields[name] = np.array(value, dtype=float)
    try:
        return check(Fit(**fields))
    except TypeError as error:
        raise ModelError(f"{path}: {error}") from error


# OSCILLATOR

def vco_frequency(fit, band, vtune):
    """VCO frequency in Hz, linear between the measured points and held beyond them."""
    if isinstance(band, bool) or not 0 <= int(band) < BANDS or int(band) != band:
        raise ModelError(f"band {band!r} outside 0..{BANDS - 1}")
    return np.interp(vtune, np.asarray(fit.vtune, dtype=float),
                     np.asarray(fit.freq, dtype=float)[int(band)])


def vtune_for(fit, band, f_vco):
    """vtune at which a band reaches f_vco, or None when the band does not reach it."""
    curve = np.asarray(fit.freq, dtype=float)[band]
    if not curve[0] <= f_vco <= curve[-1] or np.any(np.diff(curve) <= 0):
        return None
    return float(np.interp(f_vco, curve, fit.vtune))


def local_gain(fit, band, low, high):
    """Least and greatest slope (Hz/V) of the segments of a band's curve that overlap [low, high]."""
    grid = np.asarray(fit.vtune, dtype=float)
    curve = np.asarray(fit.freq, dtype=float)[band]
    slopes = np.diff(curve) / np.diff(grid)
    inside = (grid[1:] > low) & (grid[:-1] < high)
    if low == high:
        inside = (grid[1:] >= low) & (grid[:-1] <= high)
    if not np.any(inside):
        raise ModelError(f"vtune {low} to {high} lies outside the tuning curves")
    return float(slopes[inside].min()), float(slopes[inside].max())


# LOOP FILTER

def _filter_matrices(r1, c1, c2, r3, c3):
    g1, g3 = 1.0 / r1, 1.0 / r3
    conductance = np.array([[g1, -g1, 0.0], [-g1, g1 + g3, -g3], [0.0, -g3, g3]])
    root = np.sqrt(np.array([c1, c2, c3]))
    symmetric = -conductance / np.outer(root, root)
    rates, vectors = np.linalg.eigh(symmetric)
    # the network has no path to ground, so one mode holds the total charge and never decays
    rates[np.argmin(np.abs(rates))] = 0.0
    to_state = vectors / root[:, None]
    to_modes = vectors.T * root[None, :]
    drive = to_modes[:, 1] / c2
    return rates, to_state, to_modes, drive


class _Filter(NamedTuple):
    rates: np.ndarray
    to_state: np.ndarray
    to_modes: np.ndarray
    drive: np.ndarray


def _prepare(fit):
    return _Filter(*_filter_matrices(fit.r1, fit.c1, fit.c2, fit.r3, fit.c3))


@njit(cache=True)
def _grow(rate, tau):
    """(exp(rate tau) - 1)/rate and its integral over tau, exact at rate 0."""
    x = rate * tau
    if abs(x) < 1e-6:
        return tau * (1.0 + 0.5 * x + x * x / 6.0), tau * tau * (0.5 + x / 6.0 + x * x / 24.0)
    e = math.exp(x)
    return (e - 1.0) / rate, (e - 1.0 - x) / (rate * rate)


@njit(cache=True)
def _advance(modes, area, rates, drive, current, tau):
    """Advance the modal state over tau at a constant current; add the integral of each mode."""
    if tau <= 0.0:
        return
    for i in range(3):
        grown, integral = _grow(rates[i], tau)
        area[i] += grown * modes[i] + integral * drive[i] * current
        modes[i] = math.exp(rates[i] * tau) * modes[i] + grown * drive[i] * current


@njit(cache=True)
def _node(modes, to_state, k):
    return to_state[k, 0] * modes[0] + to_state[k, 1] * modes[1] + to_state[k, 2] * modes[2]


@njit(cache=True)
def _lookup(grid, table, v):
    n = grid.size
    if v <= grid[0]:
        return table[0]
    if v >= grid[n - 1]:
        return table[n - 1]
    k = np.searchsorted(grid, v) - 1
    share = (v - grid[k]) / (grid[k + 1] - grid[k])
    return table[k] + share * (table[k + 1] - table[k])


# PUMP FLOOR
# Below the floor DN and the offset sink stop pulling vctrl down. At the floor they sink only
# what holds vctrl there against the filter, so a segment that reaches it is split there and
# the rest is taken in short steps at the holding current.
NO_FLOOR = -1e300
FLOOR_TOL = 1e-6  # V above the floor still taken as on it
HOLD_BAND = 1e-3  # V below the floor still held by the sinks
HOLD_STEP = 1e-9  # s, steps at the floor, each ending on it


def _floor(fit):
    return NO_FLOOR if fit.floor is None else float(fit.floor)


@njit(cache=True)
def _vctrl_after(modes, rates, drive, to_state, current, tau):
    value = 0.0
    for i in range(3):
        grown, _ = _grow(rates[i], tau)
        value += to_state[1, i] * (math.exp(rates[i] * tau) * modes[i] + grown * drive[i] * current)
    return value


@njit(cache=True)
def _hold_current(modes, rates, drive, to_state, tau, floor):
    """Pump current that brings vctrl to the floor at the end of tau."""
    free = _vctrl_after(modes, rates, drive, to_state, 0.0, tau)
    gain = _vctrl_after(modes, rates, drive, to_state, 1.0, tau) - free
    return (floor - free) / gain


@njit(cache=True)
def _crossing(modes, rates, drive, to_state, current, tau, floor):
    """Time within tau at which vctrl falls to the floor, from just below it."""
    low, high = 0.0, tau
    for _ in range(60):
        middle = 0.5 * (low + high)
        if _vctrl_after(modes, rates, drive, to_state, current, middle) < floor:
            high = middle
        else:
            low = middle
    return high


@njit(cache=True)
def _segment(modes, area, rates, drive, to_state, up_on, dn_on, grid, up, dn, sink, leak,
             floor, tau):
    """Advance over tau with UP and DN held; returns the lowest vctrl and vtune at its steps.

    Each current is taken at vctrl as the segment begins, except at the floor."""
    lowest_vctrl = _node(modes, to_state, 1)
    lowest_vtune = _node(modes, to_state, 2)
    active = floor > 0.5 * NO_FLOOR
    left = tau
    while left > 0.0:
        v = _node(modes, to_state, 1)
        pushed = -leak
        if up_on:
            pushed += _lookup(grid, up, v)
        pulled = 0.0
        if v >= floor - HOLD_BAND:
            pulled = _lookup(grid, sink, v)
            if dn_on:
                pulled += _lookup(grid, dn, v)
        step = left
        if active and floor - HOLD_BAND <= v <= floor + FLOOR_TOL:
            step = min(left, HOLD_STEP)
            hold = _hold_current(modes, rates, drive, to_state, step, floor)
            pulled = min(max(pushed - hold, 0.0), pulled)
        elif active and v > floor + FLOOR_TOL and pushed < pulled:
            if _vctrl_after(modes, rates, drive, to_state, pushed - pulled, step) < floor:
                step = _crossing(modes, rates, drive, to_state, pushed - pulled, step, floor)
        _advance(modes, area, rates, drive, pushed - pulled, step)
        left -= step
        lowest_vctrl = min(lowest_vctrl, _node(modes, to_state, 1))
        lowest_vtune = min(lowest_vtune, _node(modes, to_state, 2))
    return lowest_vctrl, lowest_vtune


def filter_step(fit, state, up_s, dn_s, trim, period):
    """[v_c1, v_vctrl, v_vtune] after one period whose UP and DN pulses start with it.

    UP lasts up_s and DN dn_s from the start of the period. The offset sink and the leakage
    run through the whole period, and each current is taken at vctrl as each segment begins.
    When both pulses run, the later end is the PFD reset and adds the charge of the fit's
    table at the lead by which UP outlasts DN.
    """
    fit = check(fit)
    trim = _trim(trim)
    state = _finite_array("state", state, (3,))
    for name, value in (("up_s", up_s), ("dn_s", dn_s)):
        if not 0 <= value <= period:
            raise ModelError(f"{name} = {value} lies outside the period")
    modal = _prepare(fit)
    modes = modal.to_modes @ state
    area = np.zeros(3)
    reset = max(up_s, dn_s) if min(up_s, dn_s) > 0 else None
    leads, charges = excess_table(fit, trim)
    extra = float(_lookup(leads, charges, max(float(up_s) - float(dn_s), 0.0)))
    edges = sorted({0.0, float(up_s), float(dn_s), float(period)})
    for start, stop in zip(edges[:-1], edges[1:]):
        _segment(modes, area, modal.rates, modal.drive, modal.to_state, start < up_s,
                 start < dn_s, fit.vctrl, fit.up[trim] * fit.up_share, fit.dn[trim],
                 fit.sink[trim], fit.leak, _floor(fit), stop - start)
        if stop == reset:
            modes += modal.drive * extra
    return modal.to_state @ modes


def excess_table(fit, trim):
    """Leads (s) and the charge (C) added at the PFD reset after each, for a trim code.

    Without a charge table the fit's pulse charge holds at every lead. A table holds between
    its leads, and beyond them the straight line fitted to it carries on, so the leads met only
    in acquisition keep the pump's mean slope. A DN-first comparison takes the table at lead 0.
    """
    span = 1.0 / fit.f_ref
    if fit.pulse_lead is None:
        return np.array([-span, span]), np.full(2, float(fit.pulse_charge))
    leads = np.asarray(fit.pulse_lead, dtype=float)
    charges = np.asarray(fit.pulse_excess, dtype=float)[_trim(trim)]
    slope, _ = np.polyfit(leads, charges, 1)
    return (np.concatenate(([-span], leads, [span])),
            np.concatenate(([charges[0] - slope * (span + leads[0])], charges,
                            [charges[-1] + slope * (span - leads[-1])])))


def _trim(trim):
    if isinstance(trim, bool) or int(trim) != trim or not 0 <= int(trim) < CODES:
        raise ModelError(f"trim code {trim!r} outside 0..{CODES - 1}")
    return int(trim)


# CLOSED LOOP

@njit(cache=True)
def _loop(rates, to_state, to_modes, drive, grid, up, dn, sink, leak, floor, vtunes, curve,
          state, phase, threshold, moduli, t_start, ref_first, period, reset_s, excess_lead,
          excess_charge, cycles, ref_noise, osc_noise, pfd_live):
    """Closed loop from t_start, one step a reference period between falling edges.

    phase is the VCO phase in cycles at t_start and threshold the phase of the next fdiv
    edge; moduli[j] is the MMD modulus of the fdiv cycle after edge j. Returns per period
    the ref edge time, vctrl and vtune at its end, the VCO phase at its end, lock_ok, the
    fdiv edge times, and the lowest vctrl and vtune at the period's pulse edges.
    """
    modes = to_modes @ state
    area = np.zeros(3)
    trial = np.zeros(3)
    trial_area = np.zeros(3)

    ref_time = np.empty(cycles)
    vctrl_end = np.empty(cycles)
    vtune_end = np.empty(cycles)
    phase_end = np.empty(cycles)
    lock_ok = np.zeros(cycles, dtype=np.bool_)
    vctrl_low = np.empty(cycles)
    vtune_low = np.empty(cycles)
    fdiv = np.full(moduli.size, np.nan)

    up_on = False
    dn_on = False
    resetting = False
    reset_at = 0.0
    up_rose = 0.0
    dn_rose = 0.0
    edge = 0
    start = t_start
    frequency = _lookup(vtunes, curve, _node(modes, to_state, 2))
    for k in range(cycles):
        ref = ref_first + k * period + ref_noise[k]
        stop = ref_first + (k + 0.5) * period + ref_noise[k]
        if k + 1 < cycles:
            stop = ref_first + (k + 0.5) * period + 0.5 * (ref_noise[k] + ref_noise[k + 1])
        span = stop - start

        # Two passes over the period: the first finds the mean vtune and so the frequency that
        # places the fdiv edges in the second.
        for attempt in range(2):
            for i in range(3):
                trial[i] = modes[i]
                trial_area[i] = 0.0
            u, d, busy, busy_at = up_on, dn_on, resetting, reset_at
            u_rose, d_rose = up_rose, dn_rose
            next_edge, level, now = edge, threshold, start
            ref_done = False
            dn_at_ref = False
            lowest_vctrl = 1e300
            lowest_vtune = 1e300
            while True:
                t_ref = ref if not ref_done else 1e300
                t_div = now + (level - (phase + frequency * (now - start))) / frequency
                if t_div < now:
                    t_div = now
                if next_edge >= moduli.size:
                    t_div = 1e300
                t_reset = busy_at if busy else 1e300
                t_next = min(t_ref, t_div, t_reset, stop)
                low_vctrl, low_vtune = _segment(trial, trial_area, rates, drive, to_state, u, d,
                                                grid, up, dn, sink, leak, floor, t_next - now)
                now = t_next
                lowest_vctrl = min(lowest_vctrl, low_vctrl)
                lowest_vtune = min(lowest_vtune, low_vtune)
                if now >= stop:
                    break
                if t_reset <= now:
                    u = False
                    d = False
                    busy = False
                    extra = _lookup(excess_lead, excess_charge, max(d_rose - u_rose, 0.0))
                    for i in range(3):
                        trial[i] += drive[i] * extra
                elif t_ref <= now:
                    ref_done = True
                    dn_at_ref = d
                    if pfd_live and not busy:
                        u = True
                        u_rose = now
                        if d:
                            busy = True
                            busy_at = now + reset_s
                else:
                    if attempt == 1:
                        fdiv[next_edge] = now
                    level += moduli[next_edge]
                    next_edge += 1
                    if pfd_live and not busy:
                        d = True
                        d_rose = now
                        if u:
                            busy = True
                            busy_at = now + reset_s
            if attempt == 0:
                mean_vtune = (to_state[2, 0] * trial_area[0] + to_state[2, 1] * trial_area[1]
                              + to_state[2, 2] * trial_area[2]) / span
                frequency = _lookup(vtunes, curve, mean_vtune)

        for i in range(3):
            modes[i] = trial[i]
        up_on, dn_on, resetting, reset_at = u, d, busy, busy_at
        up_rose, dn_rose = u_rose, d_rose
        edge, threshold = next_edge, level
        phase += frequency * span + osc_noise[k] / (2.0 * math.pi)
        start = stop

        ref_time[k] = ref
        vctrl_end[k] = _node(modes, to_state, 1)
        vtune_end[k] = _node(modes, to_state, 2)
        phase_end[k] = phase
        lock_ok[k] = pfd_live and not dn_at_ref and not up_on
        vctrl_low[k] = min(lowest_vctrl, vctrl_end[k])
        vtune_low[k] = min(lowest_vtune, vtune_end[k])
        frequency = _lookup(vtunes, curve, vtune_end[k])
    return (ref_time, vctrl_end, vtune_end, phase_end, lock_ok, fdiv[:edge], modes, vctrl_low,
            vtune_low)


class Run(NamedTuple):
    time: np.ndarray  # s, rising edge of ref in each cycle
    lag: np.ndarray  # s, first fdiv edge after each ref edge less that edge (nan where none)
    vctrl: np.ndarray  # V at the end of each cycle
    vtune: np.ndarray
    phase: np.ndarray  # VCO cycles at the end of each cycle
    lock_ok: np.ndarray
    fdiv: np.ndarray  # s, every fdiv edge
    state: np.ndarray  # [v_c1, v_vctrl, v_vtune] at the end
    vctrl_low: np.ndarray = None  # V, lowest in each cycle at its pulse edges
    vtune_low: np.ndarray = None


def _noise(name, values, cycles):
    if values is None:
        return np.zeros(cycles)
    array = _finite_array(name, values)
    if array.shape != (cycles,):
        raise ModelError(f"{name} must hold one value per cycle ({cycles})")
    return array


def moduli(nint, frac, count):
    """VCO cycles of each fdiv cycle after the MASH leaves reset: 2 (nint + y)."""
    return 2.0 * (BASE_MODULUS + mash.sequence(frac, nint, count)).astype(float)


def run_loop(fit, band, trim, state, phase, threshold, divisions, t_start, ref_first, cycles,
             ref_noise=None, osc_noise=None, pfd_live=True):
    """Closed loop over `cycles` reference cycles, the first rising edge of ref at ref_first.

    ref_noise (s) moves each reference edge and osc_noise (rad at the VCO) adds to the
    oscillator phase over each cycle; both are zero by default.
    """
    fit = check(fit)
    trim = _trim(trim)
    if isinstance(band, bool) or int(band) != band or not 0 <= band < BANDS:
        raise ModelError(f"band {band!r} outside 0..{BANDS - 1}")
    period = 1.0 / fit.f_ref
    if not ref_first - period / 2 <= t_start <= ref_first:
        raise ModelError("the run must start within the half period before the first ref edge")
    modal = _prepare(fit)
    ref_noise = _noise("ref_noise", ref_noise, cycles)
    osc_noise = _noise("osc_noise", osc_noise, cycles)
    excess_lead, excess_charge = excess_table(fit, trim)
    times, vctrl, vtune, phases, lock_ok, fdiv, modes, vctrl_low, vtune_low = _loop(
        modal.rates, modal.to_state, modal.to_modes, modal.drive, fit.vctrl,
        fit.up[trim] * fit.up_share, fit.dn[trim], fit.sink[trim], fit.leak, _floor(fit),
        fit.vtune,
        fit.freq[int(band)], np.asarray(state, dtype=float), float(phase), float(threshold),
        np.asarray(divisions, dtype=float), float(t_start), float(ref_first), period,
        fit.reset_s, excess_lead, excess_charge, int(cycles), ref_noise, osc_noise,
        bool(pfd_live))
    if fdiv.size >= len(divisions):
        raise ModelError("the run used every MMD modulus it was given")
    return Run(times, lags(times, fdiv, period), vctrl, vtune, phases, lock_ok, fdiv,
               modal.to_state @ modes, vctrl_low, vtune_low)


def lags(ref_edges, fdiv_edges, period):
    """Lag of the first fdiv edge within a quarter period before to three quarters after each
    ref edge, as the loop bench measures it on transistors; nan where there is none."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fdiv_edges = np.asarray(fdiv_edges, dtype=float)
    index = np.searchsorted(fdiv_edges, ref_edges - period / 4)
    lag = np.full(ref_edges.size, np.nan)
    valid = index < fdiv_edges.size
    found = fdiv_edges[index[valid]] - ref_edges[valid]
    found[found >= 3 * period / 4] = np.nan
    lag[valid] = found
    return lag


def comparison_charge(fit, trim, vctrl, lead):
    """Charge (C) into vctrl over one reference period with fdiv a lead behind ref."""
    fit = check(fit)
    trim = _trim(trim)
    grid = fit.vctrl
    up = float(np.interp(vctrl, grid, fit.up[trim])) * fit.up_share
    dn = float(np.interp(vctrl, grid, fit.dn[trim]))
    sink = float(np.interp(vctrl, grid, fit.sink[trim]))
    leads, charges = excess_table(fit, trim)
    lead = np.asarray(lead, dtype=float)
    return (up * (lead + fit.reset_s) - dn * fit.reset_s - (sink + fit.leak) / fit.f_ref
            + np.interp(np.maximum(lead, 0.0), leads, charges))


def equilibrium_lead(fit, trim, vctrl):
    """Lag of fdiv behind ref at which the pump's mean charge is zero."""
    fit = check(fit)
    trim = _trim(trim)
    if fit.pulse_lead is None:
        grid = fit.vctrl
        up = float(np.interp(vctrl, grid, fit.up[trim])) * fit.up_share
        dn = float(np.interp(vctrl, grid, fit.dn[trim]))
        sink = float(np.interp(vctrl, grid, fit.sink[trim]))
        return ((sink + fit.leak) / fit.f_ref - fit.pulse_charge + (dn - up) * fit.reset_s) / up
    # the charge is piecewise linear in the lead, so the root is exact between two knots
    leads, _ = excess_table(fit, trim)
    knots = np.unique(np.concatenate(([0.0], leads[leads > 0])))
    charge = comparison_charge(fit, trim, vctrl, knots)
    rising = np.nonzero((charge[:-1] <= 0) & (charge[1:] > 0))[0]
    if rising.size == 0:
        raise ModelError(f"the pump's charge has no zero between leads 0 and {knots[-1]:.3g} s")
    k = int(rising[0])
    return float(knots[k] - charge[k] * (knots[k + 1] - knots[k]) / (charge[k + 1] - charge[k]))


GAIN_SPAN = 0.25e-9  # s either side of the equilibrium lead over which the pump gain is read


def pump_gain(fit, trim, vctrl):
    """Charge per unit of lead (A) at the equilibrium lead: the pump current the loop sees."""
    lead = equilibrium_lead(fit, trim, vctrl)
    charges = comparison_charge(fit, trim, vctrl, [lead - GAIN_SPAN, lead + GAIN_SPAN])
    return float(charges[1] - charges[0]) / (2 * GAIN_SPAN)


class Response(NamedTuple):
    time: np.ndarray  # s from the first ref edge
    error: np.ndarray  # s, lag less the equilibrium lead
    lag: np.ndarray  # s
    vtune: np.ndarray  # V
    vctrl: np.ndarray  # V
    phase: np.ndarray  # VCO cycles at the end of each cycle
    lead: float  # s, equilibrium lead


def phase_step(fit, band, trim, nint, frac, step_s, cycles):
    """Response to a phase step from lock: fdiv placed step_s later than its equilibrium lag.

    The filter starts charged to the vtune at which the band reaches the target, as the
    transistor run is preset, and the MASH starts from reset with the first fdiv edge.
    """
    fit = check(fit)
    target = 2 * fit.f_ref * (nint + frac / mash.MODULUS)
    vstart = vtune_for(fit, band, target)
    if vstart is None:
        raise ModelError(f"band {band} does not reach {target / 1e9:.4f} GHz")
    lead = equilibrium_lead(fit, trim, vstart)
    period = 1.0 / fit.f_ref
    divisions = moduli(nint, frac, int(cycles * 1.2) + 64)
    first_div = lead + step_s
    frequency = float(vco_frequency(fit, band, vstart))
    t_start = -period / 2
    # the first fdiv edge falls at first_div
    phase = -frequency * (first_div - t_start)
    run = run_loop(fit, band, trim, [vstart] * 3, phase, 0.0, divisions, t_start, 0.0, cycles)
    return Response(run.time, run.lag - lead, run.lag, run.vtune, run.vctrl, run.phase, lead)


# LOCK DETECTION

@njit(cache=True)
def _lock_flag(good):
    lock = np.zeros(good.size, dtype=np.bool_)
    flag = False
    count = 0
    misses = 0
    for k in range(good.size):
        if not flag:
            misses = 0
            if not good[k]:
                count = 0
            elif count == LOCK_CYCLES - 1:
                flag = True
                count = 0
            else:
                count += 1
        else:
            count = 0
            if good[k]:
                misses = 0
            elif misses == MISS_CYCLES - 1:
                flag = False
                misses = 0
            else:
                misses += 1
        lock[k] = flag
    return lock


def lock_flag(lock_ok, tune_ok):
    """Lock flag after each rising edge of ref, as lock_detect counts.

    lock_ok of cycle k is sampled at edge k + 1, and tune_ok passes two flops on ref.
    """
    lock_ok = np.asarray(lock_ok, dtype=bool)
    tune_ok = np.asarray(tune_ok, dtype=bool)
    if lock_ok.shape != tune_ok.shape or lock_ok.ndim != 1:
        raise ModelError("lock_ok and tune_ok must be equal-length vectors")
    sampled = np.concatenate(([False], lock_ok[:-1]))
    synced = np.concatenate(([False, False], tune_ok[:-2]))[:tune_ok.size]
    return _lock_flag(sampled & synced)


# BAND SEARCH

def target_count(nint, frac):
    """Window count of the target at N = 16: 16 N with the fraction kept."""
    return BASE_MODULUS * (nint + frac / mash.MODULUS)


def window_count(frequency, phase, cycles, f_ref):
    """fdiv edges at N = 16 in a window of free-running VCO, and the phase at its end."""
    end = phase + frequency * cycles / f_ref
    divide = 2 * BASE_MODULUS
    return int(math.floor(end / divide) - math.floor(phase / divide)), end


def search(fit, nint, frac, phase=0.0):
    """Band decision of the sequencer from ideal window counts with vtune preset to vmid.

    Band codes fall in frequency as they rise. A band is too fast while its count exceeds the
    target by more than half a band step, and the search ends on the first band that is not.
    Returns the band and the counts; startup() runs the same search edge by edge.
    """
    fit = check(fit)
    threshold = target_count(nint, frac) + HALF_STEP
    low, high = 0, BANDS - 1
    counts = []
    too_fast = False
    middle = (low + high) >> 1
    for _ in range(SEARCH_STEPS):
        middle = (low + high) >> 1
        frequency = float(vco_frequency(fit, middle, fit.vmid)) + fit.search_offset_hz
        count, phase = window_count(frequency, phase, SEARCH_WINDOW, fit.f_ref)
        counts.append(count)
        too_fast = count > threshold
        if too_fast:
            low = middle + 1
        else:
            high = middle
    return min(middle + 1 if too_fast else middle, BANDS - 1), counts


# START-UP SEQUENCE

class Startup(NamedTuple):
    band: int  # band left by the search
    counts: list  # window counts, first to last
    close: float  # s, the PFD reset let go
    lock: float  # s, lock flag raised for good (nan when never)
    settled: float  # s, VCO within the ppm limit for good (nan when never)
    cal_fail: float  # s, cal_fail raised (nan when never)
    run: Run  # closed loop from the release
    flag: np.ndarray  # lock flag after each rising edge of ref in the run


def late_edges(fit, period):
    """Ref edges by which the bias or the swing settles after the first window opens.

    The sequencer's wait is fixed, so the model charges a late start to the search by opening
    the first window only once everything has settled.
    """
    ready = max(fit.bias_settle_s, fit.osc_settle_s)
    opens = (BIAS_WAIT + SETTLE_CYCLES) * period
    return max(0, math.ceil((ready - opens) / period - 1e-9))


def _fdiv_after(phase, frequency, time, threshold):
    """Time at which a VCO at phase (cycles) at time reaches threshold."""
    return time + (threshold - phase) / frequency


def startup(fit, nint, frac, trim, after=1000, initial_phase=0.0, ppm=10.0,
            ref_noise=None, osc_noise=None):
    """Cold start through bias wait, band search and loop close, edge by edge of ref.

    Times count from the rising edge of ref at which the sequencer leaves idle. The closed
    loop runs on to `after` cycles past the cal_fail timeout. ref_noise and osc_noise cover
    the closed loop only.
    """
    fit = check(fit)
    trim = _trim(trim)
    mash.check(frac, nint)
    period = 1.0 / fit.f_ref
    threshold = target_count(nint, frac) + HALF_STEP
    target = 2 * fit.f_ref * (nint + frac / mash.MODULUS)
    divide = 2.0 * BASE_MODULUS
    cycles = CAL_TIMEOUT + after
    divisions = moduli(nint, frac, int(cycles * 1.3) + 64)

    phase = float(initial_phase)  # VCO cycles at the current edge
    next_fdiv = divide * (math.floor(phase / divide) + 1)
    fdiv_edges = []
    levels = []  # VCO phase of each fdiv edge
    mash_from = None  # fdiv edge after which the MASH sets the modulus
    edge = 0

    def advance(band):
        """Run the free VCO with vtune preset over one ref period, noting fdiv edges."""
        nonlocal phase, next_fdiv, edge
        frequency = float(vco_frequency(fit, band, fit.vmid)) + fit.search_offset_hz
        end = phase + frequency * period
        while next_fdiv <= end:
            fdiv_edges.append(_fdiv_after(phase, frequency, edge * period, next_fdiv))
            levels.append(next_fdiv)
            index = len(fdiv_edges) - 1
            next_fdiv += (divide if mash_from is None or index < mash_from
                          else divisions[index - mash_from])
        phase = end
        edge += 1

    def edges_after(time):
        return [t for t in fdiv_edges if t > time]

    # BIAS WAIT: idle at edge 0, then 128 edges of BIAS, and on until the bias has settled
    low, high = 0, BANDS - 1
    for _ in range(1 + BIAS_WAIT + late_edges(fit, period)):
        advance((low + high) >> 1)
    band = (low + high) >> 1

    # BAND SEARCH
    # SETTLE for 8 edges, the window open for 256, then DRAIN until counting is seen low.
    # The band follows low and high from the edge that ends DRAIN.
    counts = []
    for step in range(SEARCH_STEPS):
        middle = (low + high) >> 1
        for _ in range(SETTLE_CYCLES):
            advance(middle)
        opened = (edge - 1) * period
        for _ in range(SEARCH_WINDOW):
            advance(middle)
        closed = (edge - 1) * period
        count = len([t for t in fdiv_edges if opened < t <= closed])
        counts.append(count)
        # counting falls at the third fdiv edge after the window and passes two ref flops
        while len(edges_after(closed)) < 3:
            advance(middle)
        low_at = edges_after(closed)[2]
        while (edge - 2) * period <= low_at:
            advance(middle)
        too_fast = count > threshold
        if too_fast:
            low = middle + 1
        else:
            high = middle
        band = min(middle + 1 if too_fast else middle, BANDS - 1)
        advance((low + high) >> 1 if step < SEARCH_STEPS - 1 else band)

    # LOOP CLOSE
    # mash_run rises at the first CLOSE edge. The MASH leaves reset after two fdiv flops, p
    # takes its codes at the fourth fdiv edge, and mash_ready follows two fdiv cycles later.
    close_edge = edge
    start = close_edge * period
    mash_from = len(fdiv_edges) + 3
    while len(edges_after(start)) < 6:
        advance(band)
    ready = edges_after(start)[5]
    while edge * period < ready:
        advance(band)
    # ready_sync takes two edges and release_loop a third; the PFD lets go on the falling edge
    for _ in range(3):
        advance(band)
    release = (edge - 0.5) * period
    frequency = float(vco_frequency(fit, band, fit.vmid)) + fit.search_offset_hz
    phase_release = phase - frequency * period / 2
    # the closed loop makes the fdiv edges of the last half period again
    kept = len([t for t in fdiv_edges if t <= release])
    if kept < len(fdiv_edges):
        next_fdiv = levels[kept]
        del fdiv_edges[kept:], levels[kept:]
    index = len(fdiv_edges) - mash_from
    # The closed loop runs on the settled curves and takes any group-bias error as a step.
    run = run_loop(fit, band, trim, [fit.vmid] * 3, phase_release, next_fdiv,
                   divisions[index:], release, edge * period, cycles,
                   ref_noise=ref_noise, osc_noise=osc_noise)

    # LOCK DETECTION
    # The detector is held clear until close and lets go after two rising edges of ref.
    tune_ok = (run.vctrl >= fit.tune_low) & (run.vctrl <= fit.tune_high)
    flag = lock_flag_hold(run.lock_ok, tune_ok, 2)

    # CAL_FAIL
    # tune_ok through two flops low for TUNE_CYCLES - 1 edges in a row once the pull-in
    # blanking has run out, or no lock seen by the edge at which the timer started at CLOSE
    # reads 999. cal_fail then clears the lock detector.
    synced = np.concatenate(([True, True], tune_ok[:-2]))
    synced[:PULL_IN_CYCLES] = True
    timeout = close_edge + CAL_TIMEOUT - 1 - edge
    raised = np.nonzero(flag)[0]
    seen = raised[0] + 1 if raised.size else run.time.size
    candidates = []
    lost = _first_run(~synced, TUNE_CYCLES - 1)
    if lost is not None:
        candidates.append(lost + 1)
    if seen >= timeout:
        candidates.append(timeout)
    fail_edge = min(candidates) if candidates else None
    failed = np.nan
    if fail_edge is not None and fail_edge < run.time.size:
        failed = float(run.time[fail_edge])
        flag[fail_edge:] = False

    rise = _held_from(flag)
    lock_time = run.time[rise] if rise is not None else np.nan
    settled = _settled(run, target, period, ppm)
    return Startup(band, counts, release, lock_time, settled, failed, run, flag)


def lock_flag_hold(lock_ok, tune_ok, hold):
    """lock_flag with the detector held clear for the first `hold` rising edges."""
    lock_ok = np.asarray(lock_ok, dtype=bool).copy()
    lock_ok[:hold] = False
    tune_ok = np.asarray(tune_ok, dtype=bool).copy()
    tune_ok[:hold] = False
    return lock_flag(lock_ok, tune_ok)


def _first_run(flag, length):
    """Index at which flag has first been true for `length` entries in a row, or None."""
    count = 0
    for index, value in enumerate(np.asarray(flag, dtype=bool)):
        count = count + 1 if value else 0
        if count == length:
            return index
    return None


def _held_from(flag):
    """First index from which flag stays true to the end, or None."""
    flag = np.asarray(flag, dtype=bool)
    if flag.size == 0 or not flag[-1]:
        return None
    falls = np.nonzero(~flag)[0]
    return 0 if falls.size == 0 else int(falls[-1] + 1)


def frequency_error_ppm(run, target, period, window=PPM_WINDOW):
    """VCO frequency over each window of cycles ending at each cycle, in ppm of target."""
    phase = np.asarray(run.phase, dtype=float)
    if phase.size <= window:
        raise ModelError("the run is shorter than one averaging window")
    mean = (phase[window:] - phase[:-window]) / (window * period)
    return np.concatenate((np.full(window, np.nan), (mean / target - 1) * 1e6))


def _settled(run, target, period, ppm):
    error = frequency_error_ppm(run, target, period)
    inside = np.abs(error) <= ppm
    index = _held_from(inside)
    return np.nan if index is None else float(run.time[index])


# LOOP GAIN AND TRIM

def count_of(f_vco, f_ref):
    """Window count at N = 16 of a VCO frequency, with its fraction."""
    return f_vco * SEARCH_WINDOW / (2 * BASE_MODULUS * f_ref)


def band_edges(fit):
    """Target counts at which the search at this fit moves to the next band: 15 edges, falling.

    The search returns the first band whose count is at most the target plus HALF_STEP, so a
    target takes band b when it lies between the edges of bands b and b - 1.
    """
    fit = check(fit)
    counts = count_of(np.array([float(vco_frequency(fit, b, fit.vmid)) for b in range(BANDS)]),
                      fit.f_ref)
    if np.any(np.diff(counts) >= 0):
        raise ModelError("band frequencies at vmid do not fall with the band code")
    return counts[:-1] - HALF_STEP


def table_band(edges, nint, frac):
    """Index into the trim table, compared as the logic does: 256 N against the edges in
    sixteenths of a count."""
    value = (int(nint) << 8) | (int(frac) >> 16)
    scaled = np.round(np.asarray(edges, dtype=float) * EDGE_SCALE)
    return int(np.count_nonzero(value < scaled))


def table_trim(codes, edges, nint, frac):
    """Trim code that the logic's table gives a target."""
    return int(codes[table_band(edges, nint, frac)])


def filter_at(fit, vtune):
    """Loop filter of the fit with C3 taken at the vtune pin's value there."""
    from apafrac import loopfilter
    c3 = fit.c3
    if fit.pin_vtune is not None:
        c3 += float(np.interp(vtune, fit.pin_vtune, fit.pin_c) - np.interp(fit.vmid, fit.pin_vtune,
                                                                           fit.pin_c))
    return loopfilter.Filter(r1=fit.r1, c1=fit.c1, c2=fit.c2, r3=fit.r3, c3=c3)


def up_current(fit, trim, vctrl):
    return float(np.interp(vctrl, fit.vctrl, fit.up[trim]))


def nominal_gain(fit, bandwidth=1.42e6, kvco=207e6, n=49.2):
    """Icp Kvco / N (A Hz/V) that gives the bandwidth with the fit's filter at vmid."""
    from apafrac import loopfilter
    from scipy.optimize import brentq
    filt = filter_at(fit, fit.vmid)
    icp = brentq(lambda i: loopfilter.bandwidth(i, kvco, n, filt) - bandwidth, 5e-6, 2e-3,
                 xtol=1e-12)
    return icp * kvco / n


def operating_points(fit, f_low, f_high, step=2.5e6):
    """(target VCO Hz, band the search returns, vtune) over the targets from f_low to f_high."""
    points = []
    for f_vco in np.arange(f_low, f_high + step / 2, step):
        n = f_vco / (2 * fit.f_ref)
        nint = int(math.floor(n))
        frac = min(int(round((n - nint) * mash.MODULUS)), mash.MASK)
        band, _ = search(fit, nint, frac)
        points.append((f_vco, nint, frac, band, vtune_for(fit, band, f_vco)))
    return points


def design_trim(fit, bandwidth=1.42e6):
    """Trim code per table band that centres the loop gain, and the band edges.

    For each band at this fit, the targets it takes span a vtune range; the code puts the
    geometric mean of the least and greatest loop gain over that range on the nominal gain.
    """
    fit = check(fit)
    edges = band_edges(fit)
    gain = nominal_gain(fit, bandwidth)
    unit = 2 * BASE_MODULUS * fit.f_ref / SEARCH_WINDOW
    codes = []
    for band in range(BANDS):
        top = edges[band - 1] if band > 0 else edges[0] + 3.0
        bottom = edges[band] if band < BANDS - 1 else edges[-1] - 3.0
        curve = fit.freq[band]
        f_bottom = min(max(bottom * unit, curve[0]), curve[-1])
        f_top = min(max(top * unit, curve[0]), curve[-1])
        v_low = float(np.interp(f_bottom, curve, fit.vtune))
        v_high = float(np.interp(f_top, curve, fit.vtune))
        k_min, k_max = local_gain(fit, band, v_low, v_high)
        kvco = math.sqrt(k_min * k_max)
        n = 0.5 * (f_bottom + f_top) / fit.f_ref
        vctrl = 0.5 * (v_low + v_high)
        errors = [abs(math.log(pump_gain(fit, code, vctrl) * kvco / n / gain))
                  for code in range(CODES)]
        codes.append(int(np.argmin(errors)))
    return codes, edges


EDGE_SCALE = 16  # header edges are in sixteenths of a count, that is 256 N


def read_trim_table(path):
    """Trim codes and band edges (counts) of the generated trim table header."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"trim table missing: {path}")
    text = path.read_text()
    codes = re.search(r"TRIM_RESET\s*\[TRIM_BANDS\]\s*=\s*'\{([^}]*)\}", text)
    edges = re.search(r"TRIM_EDGE\s*\[TRIM_BANDS - 1\]\s*=\s*'\{([^}]*)\}", text)
    if not codes or not edges:
        raise ModelError(f"{path}: trim table or band edges not found")
    codes = [int(v) for v in re.findall(r"5'd(\d+)", codes.group(1))]
    edges = [int(v) / EDGE_SCALE for v in re.findall(r"13'd(\d+)", edges.group(1))]
    if len(codes) != BANDS or len(edges) != BANDS - 1:
        raise ModelError(f"{path}: expected {BANDS} codes and {BANDS - 1} edges")
    if any(not 0 <= c < CODES for c in codes) or np.any(np.diff(edges) >= 0):
        raise ModelError(f"{path}: a code lies outside 0..{CODES - 1} or the edges do not fall")
    return codes, edges


class Gain(NamedTuple):
    band: int
    vtune_low: float
    vtune_high: float
    kvco_min: float  # Hz/V
    kvco_max: float
    trims: tuple
    bw_min: float  # Hz
    bw_max: float
    peaking_db: float


def band_gains(fit, codes, edges, f_low, f_high, step=2.5e6):
    """Loop bandwidth and peaking per band over the targets from f_low to f_high (VCO Hz).

    The search at this fit picks each target's band and the table band at typical picks its
    trim. Over the vtune span the targets need in a band, the least local Kvco goes with the
    least pump current and the greatest with the greatest.
    """
    from apafrac import loopfilter
    fit = check(fit)
    groups = {}
    for f_vco, nint, frac, band, vtune in operating_points(fit, f_low, f_high, step):
        if vtune is None:
            raise ModelError(f"band {band} chosen for {f_vco / 1e9:.4f} GHz does not reach it")
        trim = table_trim(codes, edges, nint, frac)
        groups.setdefault(band, []).append((f_vco, vtune, trim))
    found = []
    for band, points in sorted(groups.items()):
        volts = [v for _, v, _ in points]
        low, high = min(volts), max(volts)
        k_min, k_max = local_gain(fit, band, low, high)
        n_low = min(f for f, _, _ in points) / fit.f_ref
        n_high = max(f for f, _, _ in points) / fit.f_ref
        currents = [pump_gain(fit, trim, v) for _, v, trim in points]
        cases = []
        for vtune in (low, high):
            filt = filter_at(fit, vtune)
            cases.append((loopfilter.bandwidth(min(currents), k_min, n_high, filt),
                          loopfilter.peaking_db(min(currents), k_min, n_high, filt)))
            cases.append((loopfilter.bandwidth(max(currents), k_max, n_low, filt),
                          loopfilter.peaking_db(max(currents), k_max, n_low, filt)))
        found.append(Gain(band, low, high, k_min, k_max, tuple(sorted({t for _, _, t in points})),
                          min(c[0] for c in cases), max(c[0] for c in cases),
                          max(c[1] for c in cases)))
    return found


# FRACTIONAL SPUR

def spur_dbc(phase, f_sample, lowest=8):
    """Largest tone of a phase record (rad, one sample a cycle) in dBc, and its offset (Hz).

    The record is detrended and windowed (Blackman-Harris); a tone of peak phase A gives
    sidebands of (A/2)^2. Bins below `lowest` belong to the window's main lobe at DC.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 64 or not np.all(np.isfinite(phase)):
        raise ModelError("the phase record must be a finite vector of 64 samples or more")
    index = np.arange(phase.size)
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)
    n = phase.size
    x = 2 * np.pi * index / n
    window = 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)
    spectrum = np.abs(np.fft.rfft(phase * window)) * 2 / window.sum()
    spectrum[:lowest] = 0
    spectrum[-1] = 0
    k = int(np.argmax(spectrum))
    # the window spreads a tone over its main lobe of nine bins, whose power sums to the
    # window's noise bandwidth of 2.0044 bins
    lobe = spectrum[max(k - 4, 0):k + 5]
    peak = math.sqrt(np.sum(lobe ** 2) / 2.0044)
    if peak <= 0:
        return -math.inf, 0.0
    return 20 * math.log10(peak / 2), k * f_sample / n


def fractional_spur(fit, band, trim, nint, frac, cycles=1 << 16, settle=4000):
    """Worst spur of the 3 GHz output phase in lock at a target, from the closed loop model."""
    fit = check(fit)
    response = phase_step(fit, band, trim, nint, frac, 0.0, settle + cycles)
    target = 2 * fit.f_ref * (nint + frac / mash.MODULUS)
    ends = response.time[settle:] + 0.5 / fit.f_ref
    excess = np.pi * (response.phase[settle:] - target * ends)
    return spur_dbc(excess, fit.f_ref)
