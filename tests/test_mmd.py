import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import mmd  # noqa: E402
from apafrac.measure import MeasureError, read_table  # noqa: E402

F_IN = 3.15e9
PERIOD = 1 / F_IN
MODULI = [21, 29, 22, 28, 23, 27, 24, 26, 25, 16]


def record(moduli, delay=40e-12, extra=3):
    """Input clock edges and fdiv edges a fixed delay after the edge that ends each cycle."""
    total = sum(moduli) + extra
    clock = 1e-9 + PERIOD * np.arange(total + extra)
    ends = np.concatenate(([0], np.cumsum(moduli)))
    return clock, clock[ends] + delay


def test_known_sequence_is_recovered():
    clock, edges = record(MODULI)
    counts = mmd.cycle_counts(clock, edges)
    assert counts.tolist() == MODULI
    assert mmd.count_errors(counts, MODULI) == 0


def test_swallowed_input_cycle_is_caught():
    clock, edges = record(MODULI)
    edges[4:] -= PERIOD  # cycle 3 ends one input period early
    counts = mmd.cycle_counts(clock, edges)
    assert counts[3] == MODULI[3] - 1
    assert mmd.count_errors(counts, MODULI) == 1


def test_doubled_input_cycle_is_caught():
    moduli = list(MODULI)
    moduli[8] += 1  # the odd modulus 25 divided by 26
    clock, edges = record(moduli)
    counts = mmd.cycle_counts(clock, edges)
    assert counts[8] == 26
    assert mmd.count_errors(counts, MODULI) == 1


def test_counts_and_moduli_must_match_in_length():
    clock, edges = record(MODULI)
    with pytest.raises(MeasureError):
        mmd.count_errors(mmd.cycle_counts(clock, edges), MODULI[:-1])


def test_clock_record_must_span_the_divider_edges():
    clock, edges = record(MODULI)
    with pytest.raises(MeasureError):
        mmd.cycle_counts(clock[clock < edges[-1] - PERIOD], edges)
    with pytest.raises(MeasureError):
        mmd.cycle_counts(clock[clock > edges[0] + PERIOD], edges)


def test_cut_record_fails(tmp_path):
    t = np.linspace(0, 10e-9, 2001)
    table = np.column_stack([t, np.sin(2 * np.pi * F_IN * t)] * 10)
    path = tmp_path / "mmd.dat"
    np.savetxt(path, table[:1500])
    with pytest.raises(MeasureError):
        read_table(path, columns=mmd.COLUMNS, stop=10e-9)
    path.write_text("0 1 2\n1e-12 x y\n")
    with pytest.raises(MeasureError):
        read_table(path, columns=mmd.COLUMNS, stop=10e-9)


def test_p_bits_are_weighted_in_order():
    t = np.array([0.0, 1e-9])
    high, low = np.full(2, 1.2), np.zeros(2)
    seen = mmd.moduli_seen([0.5e-9], t, [high, low, low, high], 1.2)  # p0 and p3
    assert seen.tolist() == [25]
    seen = mmd.moduli_seen([0.5e-9], t, [low, high, high, low], 1.2)  # p1 and p2
    assert seen.tolist() == [22]
    with pytest.raises(MeasureError):
        mmd.moduli_seen([0.5e-9], t, [low, high, high], 1.2)


def test_nearest_distance_looks_both_ways():
    references = np.array([0.0, 100.0, 200.0])
    assert mmd.nearest_distance([30.0, 190.0], references).tolist() == [30.0, 10.0]
    assert mmd.nearest_distance([170.0, 60.0], references).tolist() == [30.0, 40.0]


def test_ripple_is_taken_from_the_edge_before_the_taking_edge():
    starts = np.array([0.0, 2.0, 4.0, 7.0, 9.0])
    ripples, setup = mmd.ripple(starts, [5.5, 8.0])
    assert ripples.tolist() == [1.5, 1.0]
    assert setup.tolist() == [1.5, 1.0]
    with pytest.raises(MeasureError):
        mmd.ripple(starts, [9.5])


def test_state_file_steps_and_holds():
    lines = mmd.state_file([5, 13]).splitlines()
    assert lines[0] == "0 0s 1s 0s 1s 0 -> 1"
    assert lines[1] == "1 1s 1s 0s 1s 0 -> 1"


def test_edge_delay_folds_around_one_period():
    clock = PERIOD * np.arange(40)
    edges = clock[[5, 12, 20, 31]] + np.array([0.98, 1.01, 0.99, 1.0]) * PERIOD
    delay = mmd.edge_delay(clock, edges, PERIOD)
    assert np.ptp(delay) == pytest.approx(0.03 * PERIOD, rel=1e-6)
    moved = edges.copy()
    moved[2] += 0.5 * PERIOD
    assert np.ptp(mmd.edge_delay(clock, moved, PERIOD)) > 0.4 * PERIOD


def test_only_closings_with_q1_high_are_taken():
    t = np.linspace(0, 4 * PERIOD, 4001)
    clock = np.sin(2 * np.pi * F_IN * t + 0.1)
    q1 = np.where(t < 2 * PERIOD, 1.0, -1.0)  # high for the first two input periods
    closings = mmd.taking_closings(t, clock, q1)
    assert closings.size == 2
    assert np.all(closings < 2 * PERIOD)
    assert mmd.taking_closings(t, clock, -q1).size == 2
    assert np.all(mmd.taking_closings(t, clock, -q1) > 2 * PERIOD)
    with pytest.raises(MeasureError):
        mmd.taking_closings(t[:50], clock[:50], q1[:50])
