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
    columns = 1 + len(mmd.RECORD[0]) + len(mmd.RECORD[1])
    t = np.linspace(0, 10e-9, 2001)
    table = np.column_stack([t] + [np.sin(2 * np.pi * F_IN * t)] * (columns - 1))
    path = tmp_path / "mmd.dat"
    np.savetxt(path, table[:1500])
    with pytest.raises(MeasureError):
        read_table(path, columns=columns, stop=10e-9)
    path.write_text("0 1 2\n1e-12 x y\n")
    with pytest.raises(MeasureError):
        read_table(path, columns=columns, stop=10e-9)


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
    lines = mmd.state_file([5, 13], [True, False]).splitlines()
    assert lines[0] == "0 0s 1s 0s 1s 1s 0 -> 1"
    assert lines[1] == "1 1s 1s 0s 1s 0s 0 -> 1"
    with pytest.raises(mmd.BenchError):
        mmd.state_file([5, 13], [True])


def test_sequence_plays_every_case_after_the_warmup():
    codes, names, late = mmd.sequence()
    assert codes[:len(mmd.WARMUP)] == mmd.WARMUP
    static = [code for code, name in zip(codes, names) if name == "static"]
    assert sorted(16 + code for code in static) == [16] + list(range(21, 30))
    toggle = [code for code, name in zip(codes, names) if name == "toggle"]
    assert set(toggle) == {7, 8} and all(a != b for a, b in zip(toggle, toggle[1:]))
    assert len([name for name in names if name == "mash"]) == mmd.MASH_CYCLES
    # the players take turns, and each case hears both
    assert all(a != b for a, b in zip(late[:-1], late[1:-1]))
    for case in mmd.CASES:
        assert {slow for slow, name in zip(late, names) if name == case} == {True, False}
    # the late player gives the p of a cycle that follows the earliest falls (N = 16 and 24)
    assert any(slow and code in (0, 8) for slow, code in zip(late, codes))
    assert names[-1] == "tail" and codes[-1] == codes[-2]
    with pytest.raises(mmd.BenchError):
        mmd.sequence(["static", "nocase"])


def test_errors_are_split_by_case():
    counts = [21, 29, 24, 23, 16]
    played = [21, 28, 24, 24, 16]
    cases = ["static", "static", "toggle", "mash", "mash"]
    found = mmd.errors_by_case(counts, played, cases)
    assert found == {"static": 1, "toggle": 0, "mash": 1}
    assert mmd.errors_by_case(counts[:2], played[:2], cases[:2])["toggle"] is None
    with pytest.raises(MeasureError):
        mmd.errors_by_case(counts, played, cases[:4])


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


def square_wave(t, period, high_from, high_to, level=1.2):
    phase = np.mod(t, period) / period
    return np.where((phase >= high_from) & (phase < high_to), level, 0.0)


def test_cell_reads_are_rising_clocks_with_modout_high():
    t = np.linspace(0, 10e-9, 100001)
    clock = square_wave(t, 1e-9, 0.0, 0.5)  # rises at every whole ns
    modulus = np.where((t > 3.5e-9) & (t < 5.5e-9), 1.2, 0.0)
    reads, ends = mmd.reading_edges(t, clock, modulus, 1.2)
    assert reads == pytest.approx([4e-9, 5e-9], abs=1e-12)
    assert ends == pytest.approx([5.5e-9, 5.5e-9], abs=1e-12)
    # a modout that rises exactly at a clock edge is not read there
    late = np.where((t > 4.0e-9) & (t < 5.5e-9), 1.2, 0.0)
    assert mmd.reading_edges(t, clock, late, 1.2)[0] == pytest.approx([5e-9], abs=1e-12)
    with pytest.raises(MeasureError):
        mmd.reading_edges(t, clock, np.zeros_like(t), 1.2)
    with pytest.raises(MeasureError):
        mmd.reading_edges(t, clock, np.where(t > 8.5e-9, 1.2, 0.0), 1.2)


def test_first_cell_reads_with_q1_high_and_modin_high():
    t = np.linspace(0, 8 * PERIOD, 8001)
    clock = np.sin(2 * np.pi * F_IN * t + 0.1)
    q1 = np.where(t < 4 * PERIOD, 1.0, -1.0)
    modin = np.where(t > 2 * PERIOD, 1.2, 0.0)
    reads, _ = mmd.first_cell_reads(t, clock, q1, modin, 1.2)
    assert reads.size == 2 and np.all((reads > 2 * PERIOD) & (reads < 4 * PERIOD))
    with pytest.raises(MeasureError):
        mmd.first_cell_reads(t, clock, q1, np.where(t > 5 * PERIOD, 1.2, 0.0), 1.2)


def test_delays_after_edges_and_margins():
    edges = np.array([0.0, 10.0, 20.0])
    assert mmd.after_edges([3.0, 12.5, 27.0, -1.0], edges).tolist() == [3.0, 2.5, 7.0]
    reads = np.array([5.0, 15.0])
    changes = np.array([1.0, 4.0, 12.0])
    assert mmd.setup_margins(reads, changes).tolist() == [1.0, 3.0]
    assert mmd.setup_margins(reads[::-1], changes).tolist() == [3.0, 1.0]
    # a change is held from the end of the read before it, and one inside a read is negative
    assert mmd.hold_margins([0.0, 2.0, 10.0], [3.0, 3.0, 11.0], changes).tolist() == [-2.0, 1.0, 1.0]
    assert mmd.hold_margins([2.0, 0.0], [3.0, 3.0], changes).tolist() == [1.0, -2.0]
    assert mmd.hold_margins([2.0], [2.0], changes).tolist() == [2.0]
    with pytest.raises(MeasureError):
        mmd.hold_margins([2.0, 5.0], [3.0], changes)
    with pytest.raises(MeasureError):
        mmd.hold_margins([2.0], [1.0], changes)


def test_bit_changes_take_both_edges():
    t = np.linspace(0, 10e-9, 1001)
    level = np.where((t > 2e-9) & (t < 6e-9), 1.2, 0.0)
    assert mmd.bit_changes(t, level, 1.2) == pytest.approx([2e-9, 6e-9], abs=2e-11)


def test_overlap_share_known_and_symmetric():
    t = np.linspace(0, 20 * PERIOD, 200001)
    clock = np.sin(2 * np.pi * F_IN * t)
    master = square_wave(t, PERIOD, 0.0, 0.6, 1.0)  # both carry over 0.2 for 30 % of a period
    slave = square_wave(t, PERIOD, 0.3, 1.0, 1.0)
    share = mmd.overlap_share(t, master, slave, clock, PERIOD)
    assert share == pytest.approx(0.3, abs=2e-3)
    assert mmd.overlap_share(t, slave, master, clock, PERIOD) == pytest.approx(share, abs=1e-9)
    apart = square_wave(t, PERIOD, 0.6, 1.0, 1.0)
    assert mmd.overlap_share(t, master, apart, clock, PERIOD) == pytest.approx(0.0, abs=2e-3)
    # the largest period counts
    wide = np.where(t > 10 * PERIOD, square_wave(t, PERIOD, 0.1, 1.0, 1.0), slave)
    assert mmd.overlap_share(t, master, wide, clock, PERIOD) == pytest.approx(0.5, abs=2e-3)
    with pytest.raises(MeasureError):
        mmd.overlap_share(t, master, slave, clock, 19.5 * PERIOD)


def test_saturation_margin_is_least_while_carrying():
    t = np.linspace(0, 10e-9, 1001)
    share = np.where((t > 2e-9) & (t < 4e-9), 0.9, 0.1)
    margin = 0.3 + 0.1 * np.sin(2 * np.pi * t / 10e-9)  # least at 7.5 ns, outside the window
    found = mmd.saturation_margin(margin, share, 1e-9, t)
    assert found == pytest.approx(float(np.min(margin[(t > 2e-9) & (t < 4e-9)])), abs=1e-12)
    assert found == pytest.approx(0.3 + 0.1 * np.sin(0.8 * np.pi), abs=1e-3)
    assert mmd.saturation_margin(-margin, share, 1e-9, t) == pytest.approx(-0.4, abs=1e-3)
    with pytest.raises(MeasureError):
        mmd.saturation_margin(margin, share, 5e-9, t)


def test_clock_pair_vectors_name_both_legs_of_every_latch():
    lines = mmd.device_vectors()
    for latch in mmd.LATCHES:
        share = next(line for line in lines if line.startswith(f"let share_{latch} ="))
        assert f"xm{latch}5" in share and f"xm{latch}6" in share
        for leg, drain in ((5, "st"), (6, "sh")):
            margin = next(line for line in lines if line.startswith(f"let margin_{latch}{leg} ="))
            assert f"v(xmmd.xcell0.{drain}{latch})-v(xmmd.xcell0.tl{latch})" in margin
            assert f"xm{latch}{leg}.nsg13_lv_nmos[vdss]" in margin
    assert len(mmd.saved_parameters()) == 2 * 2 * len(mmd.LATCHES)


def test_the_deck_must_hold_the_mmd_and_its_dummy():
    body = "xmmd ip in p0 p1 p2 p3 ibg_mmd fdiv vddm vss mmd\nxq_cell qp qn vss vss a b c ibg_mmd vddq vss mmd_cml23\n"
    assert len(mmd.instances(body)) == 2
    with pytest.raises(mmd.BenchError):
        mmd.instances(body.splitlines()[0])


def test_flop_margin_looks_at_both_data_edges():
    t = np.linspace(0, 10e-9, 100001)
    clock = square_wave(t, 1e-9, 0.0, 0.5)  # rises at every whole ns
    data = np.where((t > 3.3e-9) & (t < 6.9e-9), 1.2, 0.0)
    assert mmd.flop_margin(t, data, clock, 1.2, 0.5e-9) == pytest.approx(0.1e-9, abs=1e-12)
    data = np.where((t > 3.8e-9) & (t < 6.4e-9), 1.2, 0.0)
    assert mmd.flop_margin(t, data, clock, 1.2, 0.5e-9) == pytest.approx(0.2e-9, abs=1e-12)
    # changes before start are left out
    assert mmd.flop_margin(t, data, clock, 1.2, 5e-9) == pytest.approx(0.4e-9, abs=1e-12)
    with pytest.raises(MeasureError):
        mmd.flop_margin(t, data, clock, 1.2, 8e-9)
