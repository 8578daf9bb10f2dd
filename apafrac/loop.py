"""Loop measurements from the divider, reference and control waveforms."""
import numpy as np

from apafrac import measure
from apafrac.measure import MeasureError, crossings

MODULUS_BASE = 16


def moduli(edges, t, bits, level, delay):
    """16 + p, with p sampled from its bits a fixed delay after each edge.

    bits is a list of waveforms, least significant first. The logic moves p just after the
    rising edge of fdiv, so this is the p given after each edge.
    """
    edges = np.asarray(edges, dtype=float)
    t = np.asarray(t, dtype=float)
    if not bits:
        raise MeasureError("no modulus bits given")
    if edges.size == 0 or np.any(edges + delay > t[-1]) or np.any(edges < t[0]):
        raise MeasureError("divider edges lie outside the sampled waveform")
    value = np.zeros(edges.size, dtype=int)
    for weight, wave in enumerate(bits):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != t.shape or not np.all(np.isfinite(wave)):
            raise MeasureError(f"modulus bit {weight} is missing or garbled")
        value += (np.interp(edges + delay, t, wave) > level).astype(int) << weight
    return MODULUS_BASE + value


def registered_moduli(edges, t, bits, level, delay):
    """Cycles that start at edges[1:] and the modulus of each.

    The MMD registers p on the fall of fdiv, so the p given after edge k sets the cycle that
    starts at edge k + 1. The cycle at the first edge has no modulus in the record.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two divider edges")
    return edges[1:], moduli(edges[:-1], t, bits, level, delay)


def divided_frequency(edges, counts, start, stop):
    """Mean frequency of the divider's input clock over [start, stop].

    Each divider cycle k, from edges[k] to edges[k + 1], holds counts[k] input cycles, so the
    count over whole cycles divided by their span is exact to the edge timing.
    """
    edges = np.asarray(edges, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if edges.shape != counts.shape:
        raise MeasureError("one modulus is needed for each divider edge")
    inside = np.nonzero((edges >= start) & (edges <= stop))[0]
    if inside.size < 3:
        raise MeasureError(f"too few divider edges in the window ({inside.size})")
    first, last = inside[0], inside[-1]
    return float(np.sum(counts[first:last]) / (edges[last] - edges[first]))


def held_high(t, v, level, start, stop):
    """1 when v stays at or above level at every sample inside [start, stop], else 0."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples of the flag inside the window")
    if not np.all(np.isfinite(v[inside])):
        raise MeasureError("the flag holds non-finite values")
    return int(np.all(v[inside] >= level))


def count_errors(clock_edges, edges, counts):
    """Divider cycles whose count of input clock edges differs from their modulus."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two divider edges")
    if clock_edges.size == 0 or clock_edges[0] > edges[0] or clock_edges[-1] < edges[-1]:
        raise MeasureError("the clock record does not span the divider edges")
    errors = 0
    for k in range(edges.size - 1):
        seen = np.count_nonzero((clock_edges > edges[k]) & (clock_edges <= edges[k + 1]))
        errors += int(seen != counts[k])
    return errors


def drift_per_cycle(t, v, edges, before):
    """Mean change of v from one reference edge to the next, sampled a time before each edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("fewer than three reference edges")
    samples = edges - before
    if samples[0] < t[0] or samples[-1] > t[-1]:
        raise MeasureError("reference edges lie outside the sampled waveform")
    values = np.interp(samples, t, v)
    return float((values[-1] - values[0]) / (edges.size - 1))


def edges_of(t, v, level):
    return crossings(t, v, level, "rise")


def lags(t, ref, fdiv, level, period):
    """Lag of each fdiv rising edge behind the reference edge before it."""
    ref_edges = measure.crossings(t, ref, level)
    fdiv_edges = measure.crossings(t, fdiv, level)
    pairs = []
    for edge in ref_edges:
        after = fdiv_edges[(fdiv_edges > edge - period / 4) & (fdiv_edges < edge + 3 * period / 4)]
        if after.size:
            pairs.append((edge, after[0] - edge))
    if len(pairs) < 3:
        raise MeasureError("fewer than three reference and divider edge pairs")
    return np.array(pairs).T


def edge_errors(lag_times, lag, edges, counts, t, vtune, fit, ref_period):
    """Divider cycles whose lag step disagrees with the fitted oscillator by a quarter period.

    From one reference edge to the next the lag grows by N/f_out less the reference period.
    A clock edge lost or repeated on the way to the fitted divider shows as a whole output
    period of residual.
    """
    vtunes, frequencies = fit
    f_out = np.interp(vtune, vtunes, np.asarray(frequencies) / 2)
    errors = 0
    for k in range(lag.size - 1):
        start = lag_times[k] + lag[k]
        index = np.nonzero(np.abs(edges - start) < 1e-12)[0]
        if index.size == 0 or index[0] >= counts.size:
            continue
        inside = (t >= start) & (t <= lag_times[k + 1] + lag[k + 1])
        if np.count_nonzero(inside) < 2:
            continue
        span = counts[index[0]] / float(np.mean(f_out[inside]))
        residual = (lag[k + 1] - lag[k]) - (span - ref_period)
        errors += int(abs(residual) > 0.25 / float(np.mean(f_out[inside])))
    return errors


def release(t, ref, reset, level, setup, after=0.0):
    """Time the logic lets the PFD reset go, and the ref falling edge that passes it.

    The PFD retimes its reset release to a falling edge of ref, so the release is the first
    falling edge of ref at least `setup` after the reset input falls (the first fall after
    `after`, which skips the logic's own start-up).
    """
    falls = crossings(t, reset, level, "fall")
    falls = falls[falls > after]
    if falls.size == 0:
        raise MeasureError("the PFD reset is never released")
    ref_falls = crossings(t, ref, level, "fall")
    later = ref_falls[ref_falls >= falls[0] + setup]
    if later.size == 0:
        raise MeasureError("no falling edge of ref after the PFD reset release")
    return float(falls[0]), float(later[0])


def charge(t, nodes, capacitances, times):
    """Charge held on the filter capacitors at each of the given times."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(nodes) != len(capacitances) or not nodes:
        raise MeasureError("one capacitance is needed for each filter node")
    if times.size == 0 or times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError("charge sample times lie outside the waveform")
    total = np.zeros(times.size)
    for wave, capacitance in zip(nodes, capacitances):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != t.shape or not np.all(np.isfinite(wave)):
            raise MeasureError("a filter node waveform is missing or garbled")
        total += capacitance * np.interp(times, t, wave)
    return total


def pairs_after(t, ref, fdiv, level, period, start):
    """Reference edges after start with the lag of the fdiv edge that the PFD pairs with each."""
    ref_edges = crossings(t, ref, level)
    fdiv_edges = crossings(t, fdiv, level)
    pairs = []
    for edge in ref_edges[ref_edges > start]:
        near = fdiv_edges[(fdiv_edges > max(start, edge - period / 2))
                          & (fdiv_edges < edge + period / 2)]
        if near.size:
            pairs.append((edge, near[0] - edge))
    if len(pairs) < 3:
        raise MeasureError(f"fewer than three reference and divider edge pairs after {start:.4g} s")
    times, lag = np.array(pairs).T
    return times, lag


def cycle_charges(t, nodes, capacitances, times, lag, before):
    """Charge delivered to the filter in each cycle, from one comparison to the next.

    Charge is sampled a time before each comparison, which starts at the earlier of the
    reference edge and its fdiv edge, so each step holds exactly one pump pulse.
    """
    starts = np.asarray(times) + np.minimum(np.asarray(lag), 0.0) - before
    held = charge(t, nodes, capacitances, starts)
    return np.diff(held)


def equilibrium(lag, charges, nominal_slope, min_spread, up_slope=None):
    """Lag at which the pump delivers no net charge, and the slope used (C per s of lag).

    The slope is fitted over the cycles when their lags spread by min_spread or more and the
    fit comes out positive; otherwise the nominal pump current stands in for it. When every
    cycle is DN first and up_slope is given, the line's charge at zero lag is carried to the
    UP side at up_slope, because no cycle measured the UP current.
    """
    lag = np.asarray(lag, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if lag.size != charges.size or lag.size < 3:
        raise MeasureError("three cycles or more of lag and charge are needed")
    if not (np.all(np.isfinite(lag)) and np.all(np.isfinite(charges))):
        raise MeasureError("lag or charge holds non-finite values")
    if nominal_slope <= 0:
        raise MeasureError("the nominal pump current must be positive")
    slope = nominal_slope
    if np.ptp(lag) >= min_spread:
        fitted = np.polyfit(lag, charges, 1)[0]
        if fitted > 0:
            slope = float(fitted)
    at_zero = float(np.mean(charges) - slope * np.mean(lag))
    if up_slope is not None and np.all(lag < 0) and at_zero < 0:
        if up_slope <= 0:
            raise MeasureError("the UP pump current must be positive")
        return -at_zero / up_slope, slope
    return -at_zero / slope, slope


def align_moduli(observed, sequence):
    """Offset into sequence at which the observed moduli start, for offsets 0 to 4."""
    observed = np.asarray(observed)
    sequence = np.asarray(sequence)
    if observed.size < 3:
        raise MeasureError("three moduli or more are needed to align the MASH sequence")
    for offset in range(5):
        if offset + observed.size <= sequence.size and np.array_equal(
                sequence[offset:offset + observed.size], observed):
            return offset
    raise MeasureError(f"the divider's moduli {list(observed)} do not follow the MASH sequence")


def wander(moduli, clock_period, ref_period):
    """Lag of each fdiv edge from the first, at a constant clock, against the reference."""
    spans = np.asarray(moduli, dtype=float) * clock_period - ref_period
    return np.concatenate(([0.0], np.cumsum(spans)))


def case_sign(excess, charge_change, min_excess):
    """1 when the charge moves the way that removes the excess lag, 0 undecided, -1 wrong."""
    if not (np.isfinite(excess) and np.isfinite(charge_change)):
        raise MeasureError("excess lag or charge is not finite")
    if abs(excess) < min_excess:
        return 0
    return 1 if excess * charge_change > 0 else -1


def correction(late, early, min_excess):
    """Correction sign over a late and an early case, each an (excess lag, charge) pair.

    The late case must lag (excess > 0) and the early one lead. Any wrong case gives -1,
    both right gives 1, and anything else is undecided (0).
    """
    signs = [case_sign(excess, change, min_excess) for excess, change in (late, early)]
    if -1 in signs:
        return -1
    if signs == [1, 1] and late[0] > 0 > early[0]:
        return 1
    return 0


def step_error_pct(measured, modelled, step):
    """Largest difference of two lag responses over their common cycles, in % of the step."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.ndim != 1 or measured.shape != modelled.shape or measured.size < 3:
        raise MeasureError("the two responses must hold the same three cycles or more")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise MeasureError("a response misses a comparison")
    if not step > 0:
        raise MeasureError(f"the step must be positive, got {step}")
    return float(100 * np.max(np.abs(measured - modelled)) / step)


def correction_gain(measured, unstepped, stepped, steps, min_correction=1.5e-12):
    """Gain of a loop's correction of a phase step against the model's: (a, b, g).

    The measured lag less the model's unstepped lag and the step is fitted to a + b k + g c_k,
    c_k being the model's own correction (its stepped lag less its unstepped lag less the
    step). a and b take up the equilibrium and a start offset of frequency. The part of c_k
    that a line cannot follow must reach min_correction (rms), or g is not measured.
    """
    arrays = [np.asarray(v, dtype=float) for v in (measured, unstepped, stepped, steps)]
    if any(a.ndim != 1 or a.shape != arrays[0].shape for a in arrays) or arrays[0].size < 5:
        raise MeasureError("lags and steps must hold the same five comparisons or more")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasureError("a lag or step misses a comparison")
    measured, unstepped, stepped, steps = arrays
    response = measured - unstepped - steps
    modelled = stepped - unstepped - steps
    k = np.arange(response.size, dtype=float)
    line = np.column_stack([np.ones_like(k), k])
    curved = modelled - line @ np.linalg.lstsq(line, modelled, rcond=None)[0]
    if np.sqrt(np.mean(curved**2)) < min_correction:
        raise MeasureError(f"the model's correction departs from a line by "
                           f"{np.sqrt(np.mean(curved**2)) * 1e12:.2f} ps rms, under "
                           f"{min_correction * 1e12:.1f} ps")
    a, b, g = np.linalg.lstsq(np.column_stack([line, modelled]), response, rcond=None)[0]
    return float(a), float(b), float(g)


def gain_error_pct(measured, unstepped, stepped, steps, min_correction=1.5e-12):
    """|g - 1| of correction_gain in %."""
    return 100 * abs(correction_gain(measured, unstepped, stepped, steps, min_correction)[2] - 1)
