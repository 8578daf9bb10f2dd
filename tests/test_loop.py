import numpy as np
import pytest

from apafrac.loop import count_errors, divided_frequency, drift_per_cycle, held_high, moduli
from apafrac.measure import MeasureError


def divider_record(counts, f_clock, start=1e-9):
    periods = np.asarray(counts) / f_clock
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def test_divided_frequency_is_exact_for_known_moduli():
    counts = [24, 25, 24, 25, 25, 24, 24, 25, 25, 24]
    edges = divider_record(counts, 3.075e9)
    f = divided_frequency(edges, counts + [24], 0, 1)
    assert f == pytest.approx(3.075e9, rel=1e-12)


def test_divided_frequency_catches_a_one_cycle_shift():
    counts = [21, 29, 24, 25, 23, 27, 24, 25]
    edges = divider_record(counts, 3.0e9)
    shifted = counts[1:] + [24, 24]
    good = divided_frequency(edges, counts + [24], 0, 1)
    bad = divided_frequency(edges, shifted, 0, 1)
    assert good == pytest.approx(3.0e9, rel=1e-12)
    assert abs(bad / 3.0e9 - 1) > 1e-3


def test_window_selects_whole_cycles():
    counts = [24] * 20
    edges = divider_record(counts, 3.0e9)
    f = divided_frequency(edges, counts + [24], edges[5] - 1e-12, edges[15] + 1e-12)
    assert f == pytest.approx(3.0e9, rel=1e-12)
    with pytest.raises(MeasureError):
        divided_frequency(edges, counts + [24], edges[5] + 1e-12, edges[6] + 1e-12)
    with pytest.raises(MeasureError):
        divided_frequency(edges, counts, 0, 1)


def test_moduli_read_least_significant_bit_first():
    t = np.linspace(0, 10e-9, 1001)
    p0 = np.where(t > 2e-9, 1.2, 0.0)
    p1 = np.zeros_like(t)
    p2 = np.full_like(t, 1.2)
    p3 = np.where(t > 6e-9, 1.2, 0.0)
    found = moduli([1e-9, 5e-9, 8e-9], t, [p0, p1, p2, p3], 0.6, 0.5e-9)
    assert list(found) == [20, 21, 29]
    with pytest.raises(MeasureError):
        moduli([9.8e-9], t, [p0, p1, p2, p3], 0.6, 0.5e-9)
    with pytest.raises(MeasureError):
        moduli([1e-9], t, [p0[:10], p1, p2, p3], 0.6, 0.5e-9)


def test_held_high_needs_every_sample():
    t = np.linspace(0, 1e-6, 1001)
    flag = np.full_like(t, 1.2)
    assert held_high(t, flag, 0.6, 0.5e-6, 1e-6) == 1
    flag[900] = 0.0
    assert held_high(t, flag, 0.6, 0.5e-6, 1e-6) == 0
    assert held_high(t, flag, 0.6, 0.0, 0.85e-6) == 1
    with pytest.raises(MeasureError):
        held_high(t, flag, 0.6, 2e-6, 3e-6)


def test_count_errors_finds_a_wrong_cycle():
    counts = [24, 25, 23]
    f = 3e9
    edges = divider_record(counts, f, start=0.1e-9)
    clock = np.arange(0, 30e-9, 1 / f) + 0.05e-9
    assert count_errors(clock, edges + 0.02e-9, counts) == 0
    assert count_errors(clock, edges + 0.02e-9, [24, 24, 23]) == 1
    assert count_errors(clock, edges + 0.02e-9, [25, 24, 24]) == 3
    with pytest.raises(MeasureError):
        count_errors(clock[:10], edges, counts)


def test_drift_sign_follows_the_control_voltage():
    t = np.linspace(0, 100e-9, 10001)
    edges = np.arange(5e-9, 95e-9, 8e-9)
    rising = 0.6 + 1e5 * t
    falling = 0.6 - 1e5 * t
    assert drift_per_cycle(t, rising, edges, 0.1e-9) == pytest.approx(0.8e-3, rel=1e-6)
    assert drift_per_cycle(t, falling, edges, 0.1e-9) == pytest.approx(-0.8e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        drift_per_cycle(t, rising, edges[:2], 0.1e-9)


def fitted_record(counts, f_out, lost_at=None, period=8e-9, lead=1.0e-9):
    """Reference and fdiv square waves of a divider counting a clock of f_out."""
    edges = 20e-9 + np.concatenate(([0.0], np.cumsum(np.asarray(counts) / f_out)))
    if lost_at is not None:
        edges[lost_at:] += 1 / f_out
    refs = edges[0] - lead + period * np.arange(len(counts) + 1)
    t = np.arange(0, edges[-1] + 4e-9, 5e-12)

    def pulses(starts, width):
        wave = np.zeros_like(t)
        for start in starts:
            rise = np.clip((t - start) / 20e-12 + 0.5, 0, 1)
            fall = np.clip((t - start - width) / 20e-12 + 0.5, 0, 1)
            wave += 1.2 * (rise - fall)
        return wave

    return t, pulses(refs, 4e-9), pulses(edges, 2e-9), edges


def test_lags_and_lost_edges():
    from apafrac.loop import edge_errors, lags
    f_out = 3.0e9
    counts = [24, 24, 24, 24, 24, 24]
    t, ref, fdiv, _ = fitted_record(counts, f_out)
    times, lag = lags(t, ref, fdiv, 0.6, 8e-9)
    assert lag[0] == pytest.approx(1.0e-9, abs=6e-12)
    assert np.allclose(np.diff(lag), 0, atol=6e-12)
    edges = times + lag
    vtune = np.full_like(t, 0.6)
    fit = ([0.2, 1.0], [6.0e9, 6.0e9])
    assert edge_errors(times, lag, edges, np.array(counts + [24]), t, vtune, fit, 8e-9) == 0
    t, ref, fdiv, _ = fitted_record(counts, f_out, lost_at=3)
    vtune = np.full_like(t, 0.6)
    times, lag = lags(t, ref, fdiv, 0.6, 8e-9)
    assert edge_errors(times, lag, times + lag, np.array(counts + [24]), t, vtune, fit, 8e-9) == 1
    with pytest.raises(MeasureError):
        lags(t[:100], ref[:100], fdiv[:100], 0.6, 8e-9)
