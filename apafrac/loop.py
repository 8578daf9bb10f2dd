"""Loop measurements from the divider, reference and control waveforms."""
import numpy as np

from apafrac import measure
from apafrac.measure import MeasureError, crossings

MODULUS_BASE = 16


def moduli(edges, t, bits, level, delay):
    """Modulus of each divider cycle, from the p bits sampled a fixed delay after its edge.

    bits is a list of waveforms, least significant first; the MASH moves p just after the
    rising edge of fdiv, and the divider takes it later in the same cycle.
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
