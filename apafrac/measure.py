from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, columns=None, stop=None):
    """Columns of an ngspice wrdata file (x y pairs per vector) as float arrays.

    With stop (s), the record must reach that time, so a run that ended early fails here.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform file missing: {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"garbled waveform file {path}: {error}") from error
    if data.size == 0 or data.shape[0] < 2:
        raise MeasureError(f"waveform file {path} holds no samples")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"waveform file {path} holds non-finite values")
    if columns is not None and data.shape[1] < columns:
        raise MeasureError(f"waveform file {path} has {data.shape[1]} columns, expected {columns}")
    if stop is not None and data[-1, 0] < stop * (1 - 1e-6):
        raise MeasureError(f"waveform file {path} ends at {data[-1, 0]:.6g} s, before the "
                           f"planned stop at {stop:.6g} s")
    return [data[:, k] for k in range(data.shape[1])]


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal-length vectors of two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v passes level, linearly interpolated between samples."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _checked(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    share = (level - v0) / (v1 - v0)
    return t0 + share * (t1 - t0)


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency from the rising crossings inside [start, stop]."""
    edges = crossings(t, v, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasureError(f"too few rising crossings of {level} in the window ({edges.size})")
    return (edges.size - 1) / (edges[-1] - edges[0])


def ppm(value, target):
    if not np.isfinite(value) or not np.isfinite(target) or target == 0:
        raise MeasureError(f"cannot take ppm of {value} against {target}")
    return (value - target) / target * 1e6


def mean_power(t, current, vdd, start, stop):
    """Mean supply power over [start, stop]; current is drawn from the supply (positive)."""
    t, current = _checked(t, current)
    if not stop > start:
        raise MeasureError(f"empty power window {start} to {stop}")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"power window {start} to {stop} lies outside the run {t[0]} to {t[-1]}")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    sampled = np.interp(grid, t, current)
    return float(vdd * np.trapezoid(sampled, grid) / (stop - start))


def cycle_counts(clock_edges, divider_edges):
    """Input clock edges in each divider cycle (edge k, edge k + 1]."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if divider_edges.size < 2:
        raise MeasureError("fewer than two divider edges")
    if np.any(np.diff(divider_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise MeasureError("edge times do not increase")
    if (clock_edges.size == 0 or clock_edges[0] > divider_edges[0]
            or clock_edges[-1] < divider_edges[-1]):
        raise MeasureError("the clock record does not span the divider edges")
    upper = np.searchsorted(clock_edges, divider_edges, side="right")
    return np.diff(upper)


def count_errors(counts, moduli):
    """Divider cycles whose count differs from their modulus."""
    counts, moduli = np.asarray(counts), np.asarray(moduli)
    if counts.shape != moduli.shape or counts.size == 0:
        raise MeasureError(f"{counts.size} counted cycles against {moduli.size} moduli")
    return int(np.count_nonzero(counts != moduli))
