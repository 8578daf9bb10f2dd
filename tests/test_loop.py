from pathlib import Path
import numpy as np
import pytest

from apafrac.loop import (count_errors, divided_frequency, drift_per_cycle, held_high, moduli,
                          registered_moduli)
from apafrac.measure import MeasureError
from apafrac import spice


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


def test_registered_moduli_run_one_cycle_late():
    t = np.linspace(0, 30e-9, 3001)
    edges = np.array([1e-9, 9e-9, 17e-9, 25e-9])
    given = [5, 13, 0, 8]  # given after each edge
    bits = [np.zeros_like(t) for _ in range(4)]
    for edge, code in zip(edges, given):
        for k in range(4):
            bits[k][t > edge + 0.1e-9] = 1.2 * (code >> k & 1)
    starts, found = registered_moduli(edges, t, bits, 0.6, 2e-9)
    assert starts.tolist() == edges[1:].tolist()
    assert list(found) == [21, 29, 16]
    # the same record read as the cycle under way gives every code one edge early
    assert list(moduli(edges, t, bits, 0.6, 2e-9)) == [21, 29, 16, 24]
    with pytest.raises(MeasureError):
        registered_moduli(edges[:1], t, bits, 0.6, 2e-9)
    with pytest.raises(MeasureError):
        registered_moduli(edges, t, bits[:3] + [bits[3][:100]], 0.6, 2e-9)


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


def square(t, starts, width, level=1.2, edge=20e-12):
    wave = np.zeros_like(t)
    for start in starts:
        rise = np.clip((t - start) / edge + 0.5, 0, 1)
        fall = np.clip((t - start - width) / edge + 0.5, 0, 1)
        wave += level * (rise - fall)
    return wave


def test_pairs_after_measure_lead_and_lag_from_the_release():
    from apafrac.loop import pairs_after
    t = np.arange(0, 60e-9, 2e-12)
    refs = 2e-9 + 8e-9 * np.arange(7)
    lags = np.array([0.9, 1.3, -0.6, 0.2, 1.1, 0.4, 0.7]) * 1e-9
    ref = square(t, refs, 4e-9)
    fdiv = square(t, refs + lags, 2e-9)
    times, lag = pairs_after(t, ref, fdiv, 0.6, 8e-9, 9e-9)
    assert np.allclose(times, refs[1:], atol=3e-12)
    assert np.allclose(lag, lags[1:], atol=3e-12)
    # an fdiv edge before the start is not paired, even inside half a period
    times, lag = pairs_after(t, ref, fdiv, 0.6, 8e-9, refs[2] - 0.3e-9)
    assert lag[0] == pytest.approx(lags[3], abs=3e-12)
    with pytest.raises(MeasureError):
        pairs_after(t, ref, fdiv, 0.6, 8e-9, 40e-9)


def test_release_is_the_first_ref_fall_after_the_reset_falls():
    from apafrac.loop import release
    t = np.arange(0, 60e-9, 5e-12)
    ref = square(t, 2e-9 + 8e-9 * np.arange(7), 4e-9)
    # reset released just after the fall at 14 ns: the PFD passes it at 22 ns
    reset = 1.2 * (t < 14.2e-9)
    falls = release(t, ref, reset, 0.6, 1e-9)
    assert falls[0] == pytest.approx(14.2e-9, abs=5e-12)
    assert falls[1] == pytest.approx(22e-9, abs=5e-12)
    # released just after the rise at 18 ns: passed at the fall of the same cycle
    reset = 1.2 * (t < 18.1e-9)
    assert release(t, ref, reset, 0.6, 1e-9)[1] == pytest.approx(22e-9, abs=5e-12)
    with pytest.raises(MeasureError):
        release(t, ref, np.full_like(t, 1.2), 0.6, 1e-9)
    with pytest.raises(MeasureError):
        release(t, ref, 1.2 * (t < 57e-9), 0.6, 1e-9)


def test_charge_weights_each_node_by_its_capacitor():
    from apafrac.loop import charge, cycle_charges
    t = np.linspace(0, 40e-9, 4001)
    nz = 0.6 + 1e6 * t
    vctrl = np.full_like(t, 0.5)
    q = charge(t, [nz, vctrl], [74e-12, 2e-12], np.array([0.0, 10e-9]))
    assert q[1] - q[0] == pytest.approx(74e-12 * 0.01, rel=1e-9)
    assert q[0] == pytest.approx(74e-12 * 0.6 + 2e-12 * 0.5, rel=1e-9)
    # a lead moves the sample before the fdiv edge that starts the comparison
    steps = cycle_charges(t, [nz], [1e-12], np.array([10e-9, 20e-9, 30e-9]),
                          np.array([-2e-9, 1e-9, 1e-9]), 0.0)
    assert steps[0] == pytest.approx(1e-12 * 1e6 * 12e-9, rel=1e-6)
    assert steps[1] == pytest.approx(1e-12 * 1e6 * 10e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        charge(t, [nz, vctrl], [74e-12], np.array([0.0]))
    with pytest.raises(MeasureError):
        charge(t, [nz], [74e-12], np.array([50e-9]))
    with pytest.raises(MeasureError):
        charge(t, [nz[:10]], [74e-12], np.array([1e-9]))


def test_equilibrium_from_the_pump_line():
    from apafrac.loop import equilibrium
    slope = 100e-6
    lag = np.array([0.8, 1.4, 1.1, 0.5, 1.7]) * 1e-9
    charges = slope * (lag - 1.05e-9)
    balance, fitted = equilibrium(lag, charges, 60e-6, 0.2e-9)
    assert balance == pytest.approx(1.05e-9, abs=1e-15)
    assert fitted == pytest.approx(slope, rel=1e-9)
    # too little spread: the nominal slope stands in, and its error scales the offset
    lag = np.array([1.50, 1.52, 1.51]) * 1e-9
    balance, fitted = equilibrium(lag, slope * (lag - 1.05e-9), 2 * slope, 0.2e-9)
    assert fitted == 2 * slope
    assert balance == pytest.approx(1.51e-9 - 0.46e-9 / 2, abs=1e-14)
    # a pump that pushes the wrong way is not fitted
    lag = np.array([0.8, 1.4, 1.1]) * 1e-9
    balance, fitted = equilibrium(lag, -slope * (lag - 1.05e-9), slope, 0.2e-9)
    assert fitted == slope
    with pytest.raises(MeasureError):
        equilibrium(lag[:2], lag[:2], slope, 0.2e-9)
    with pytest.raises(MeasureError):
        equilibrium(lag, np.array([0.0, np.nan, 0.0]), slope, 0.2e-9)


def test_equilibrium_from_dn_first_cycles_takes_the_up_current():
    from apafrac.loop import equilibrium
    down, up = 120e-6, 80e-6
    offset = 84e-15  # charge the sink takes every cycle
    lag = np.array([-2.05, -1.61, -1.81, -1.99]) * 1e-9
    charges = down * lag - offset
    balance, fitted = equilibrium(lag, charges, 60e-6, 0.2e-9, up_slope=up)
    assert fitted == pytest.approx(down, rel=1e-9)
    assert balance == pytest.approx(offset / up, rel=1e-9)  # 1.05 ns, not 0.70 ns
    # without the UP current, or with an UP-first cycle, the fitted line holds on both sides
    assert equilibrium(lag, charges, 60e-6, 0.2e-9)[0] == pytest.approx(offset / down, rel=1e-9)
    mixed = np.append(lag, 0.3e-9)
    assert equilibrium(mixed, down * mixed - offset, 60e-6, 0.2e-9, up_slope=up)[0] == \
        pytest.approx(offset / down, rel=1e-9)
    with pytest.raises(MeasureError):
        equilibrium(lag, charges, 60e-6, 0.2e-9, up_slope=0.0)


def test_count_catches_a_swallowed_and_a_doubled_cycle():
    f = 3.075e9
    counts = [24, 25, 23, 28, 21, 24]
    clock = np.arange(0, 60e-9, 1 / f) + 0.05e-9
    edges = divider_record(counts, f, start=clock[3] + 0.02e-9)
    assert count_errors(clock, edges, counts + [24]) == 0
    # the first cell swallows once more in cycle 2, so every later edge is one period late
    swallowed = edges.copy()
    swallowed[3:] += 1 / f
    assert count_errors(clock, swallowed, counts + [24]) == 1
    # a cycle ends early
    short = edges.copy()
    short[4:] -= 1 / f
    assert count_errors(clock, short, counts + [24]) == 1
    # an extra fdiv edge inside cycle 1 doubles it: both halves count wrong
    doubled = np.sort(np.append(edges, edges[1] + 12 / f))
    assert count_errors(clock, doubled, [24, 12, 13, 23, 28, 21, 24, 24][:doubled.size]) == 0
    assert count_errors(clock, doubled, [24, 25, 25, 23, 28, 21, 24, 24][:doubled.size]) == 2


def test_correction_sign_both_ways():
    from apafrac.loop import case_sign, correction
    assert correction((0.4e-9, 3e-12), (-0.4e-9, -2e-12), 0.1e-9) == 1
    # a pump of the wrong sign is caught in either case alone
    assert correction((0.4e-9, -3e-12), (-0.4e-9, -2e-12), 0.1e-9) == -1
    assert correction((0.4e-9, 3e-12), (-0.4e-9, 2e-12), 0.1e-9) == -1
    # an excess under the limit leaves the sign undecided
    assert correction((0.4e-9, 3e-12), (-0.05e-9, -2e-12), 0.1e-9) == 0
    # both cases on one side of the equilibrium decide only one way
    assert correction((0.6e-9, 3e-12), (0.2e-9, 1e-12), 0.1e-9) == 0
    assert case_sign(-0.3e-9, -1e-12, 0.1e-9) == 1
    assert case_sign(-0.3e-9, 1e-12, 0.1e-9) == -1
    with pytest.raises(MeasureError):
        case_sign(np.nan, 1e-12, 0.1e-9)


def test_mash_alignment_and_wander():
    from apafrac import mash
    from apafrac.loop import align_moduli, wander
    sequence = mash.sequence(10066330, 24, 64) + 16
    assert align_moduli(sequence[2:9], sequence) == 2
    assert align_moduli(sequence[0:9], sequence) == 0
    garbled = sequence[1:9].copy()
    garbled[4] += 1
    with pytest.raises(MeasureError):
        align_moduli(garbled, sequence)
    with pytest.raises(MeasureError):
        align_moduli(sequence[:2], sequence)
    period = 1 / 3.075e9
    steps = wander([24, 25, 26], period, 8e-9)
    assert steps[0] == 0
    assert np.allclose(np.diff(steps), np.array([24, 25, 26]) * period - 8e-9)
    # over a whole MASH sequence the wander stays within a few clock periods
    moduli = mash.sequence(10066330, 24, 4096) + 16
    assert np.ptp(wander(moduli, 1 / (125e6 * np.mean(moduli)), 8e-9)) < 6 * period


def bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "loop.py"
    spec = importlib.util.spec_from_file_location("loop_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_reference_step_keeps_the_period():
    loop_bench = bench()
    rises, falls = loop_bench.ref_schedule(100e-9, 3, 1.3e-9)
    period = loop_bench.PERIOD
    assert np.allclose(np.diff(rises[:4]), period) and np.allclose(np.diff(rises[4:]), period)
    assert rises[4] - rises[3] == pytest.approx(period + 1.3e-9)
    assert falls[3] - rises[3] == pytest.approx(period / 2 + 1.3e-9)
    assert falls[2] - rises[2] == pytest.approx(period / 2)
    assert falls[5] - rises[5] == pytest.approx(period / 2)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.ref_schedule(100e-9, 3, -3.0e-9)


def test_a_cut_record_fails(tmp_path):
    loop_bench = bench()
    nodes = loop_bench.CORE_NODES
    width = len(loop_bench.RECORD) + 4
    t = np.linspace(0, 100e-9, 201)
    table = np.column_stack([t] + [np.full_like(t, 0.6)] * width)
    path = tmp_path / "core.txt"
    np.savetxt(path, table)
    time, wave = loop_bench.record(path, 100e-9, nodes)
    assert set(wave) >= {"fdiv", "pfd_rst", "nz", "ip", "current"}
    np.savetxt(path, table[:150])
    with pytest.raises(MeasureError, match="before the planned stop"):
        loop_bench.record(path, 100e-9, nodes)
    # a line cut short in the last row
    text = "\n".join(" ".join(f"{v:.6e}" for v in row) for row in table)
    path.write_text(text[:-40])
    with pytest.raises(MeasureError):
        loop_bench.record(path, 100e-9, nodes)
    np.savetxt(path, table[:, :-2])
    with pytest.raises(MeasureError):
        loop_bench.record(path, 100e-9, nodes)


def test_step_error_takes_the_worst_cycle_in_either_order():
    from apafrac.loop import step_error_pct
    measured = np.array([1.4, 1.3, 1.2, 1.1, 1.0]) * 1e-9
    modelled = measured + np.array([0.0, 0.02, -0.08, 0.01, 0.0]) * 1e-9
    assert step_error_pct(measured, modelled, 0.4e-9) == pytest.approx(20.0)
    assert step_error_pct(modelled, measured, 0.4e-9) == pytest.approx(20.0)
    assert step_error_pct(measured, modelled, 0.8e-9) == pytest.approx(10.0)
    modelled[3] = np.nan
    with pytest.raises(MeasureError):
        step_error_pct(measured, modelled, 0.4e-9)
    with pytest.raises(MeasureError):
        step_error_pct(measured, measured[:4], 0.4e-9)
    with pytest.raises(MeasureError):
        step_error_pct(measured, measured, 0.0)


def test_band_search_takes_the_nearest_band_at_the_preset():
    loop_bench = bench()
    grid = np.array([0.2, 0.5, 0.8])
    # 16 bands falling by 40 MHz a code, 200 MHz/V
    frequencies = np.array([[6.6e9 - 40e6 * b + 200e6 * (v - 0.5) for v in grid]
                            for b in range(16)])

    def reader(vtune):
        read = []

        def frequency_at(code):
            read.append(code)
            return float(np.interp(vtune, grid, frequencies[code]))
        return frequency_at, read

    at_mid, read = reader(0.5)
    assert loop_bench.choose_band(at_mid, 6.15e9) == 11  # 6.16 GHz, 10 MHz off
    assert len(set(read)) <= 6
    assert loop_bench.choose_band(at_mid, 6.13e9) == 12  # 6.12 GHz, 10 MHz off
    assert loop_bench.choose_band(reader(0.6)[0], 6.13e9) == 12
    assert loop_bench.choose_band(at_mid, 7.0e9) == 0
    assert loop_bench.choose_band(at_mid, 5.0e9) == 15
    assert loop_bench.start_voltage(grid, frequencies[11], 6.15e9) == pytest.approx(0.45)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.start_voltage(grid, frequencies[0], 6.15e9)


def synthetic_probe(loop_bench, balance, slope, reset_fall=94.3e-9, at_16=9, up=None,
                    schedule=None, shift=0.0, stop=150e-9, registered=True, first_edge=3e-9):
    """A probe record: the MMD at 16 until it leaves, a release, and a pump of known balance;
    with up, UP-first cycles take that current and DN-first ones take slope. With schedule,
    the ref follows it and the release moves by shift, as in a placed run. With registered,
    p is given one edge ahead of the cycle it sets, as the MMD's register needs."""
    from apafrac import mash
    period, clock, delay = loop_bench.PERIOD, 1 / 3.07e9, 80e-12
    t = np.arange(0, stop, 4e-12)
    rises, falls = schedule if schedule is not None else loop_bench.ref_schedule(loop_bench.PROBE_LIMIT)
    ref = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        ref += 1.2 * (np.clip((t - rise - delay) / 50e-12, 0, 1)
                      - np.clip((t - fall - delay) / 50e-12, 0, 1))
    moduli = np.concatenate((np.full(at_16, 16), mash.sequence(loop_bench.FRAC, loop_bench.NINT, 60) + 16))
    timeline = first_edge + clock * np.concatenate(([0], np.cumsum(moduli)))
    edges = timeline[timeline < t[-1]]
    fdiv = square(t, edges, 2e-9)
    bits = {f"p{k}": np.zeros_like(t) for k in range(4)}
    for edge, modulus in zip(edges, moduli[1:] if registered else moduli):
        for k in range(4):
            bits[f"p{k}"][t > edge + 0.1e-9] = 1.2 * ((modulus - 16) >> k & 1)
    reset = 1.2 * (t < reset_fall)
    released = reset_fall + 8.2e-9 + shift
    c1 = loop_bench.loopfilter.NOMINAL.c1
    nz = np.full_like(t, 0.48)
    ref_edges = rises + delay + 25e-12
    for edge in ref_edges[(ref_edges > released) & (ref_edges < t[-1])]:
        lag = edges[np.argmin(np.abs(edges - edge - 1e-9))] - edge
        if up is None:
            charge = slope * (lag - balance)
        else:
            charge = (up if lag > 0 else slope) * lag - up * balance
        nz[t > edge + 1.5e-9] += charge / c1
    wave = {"fdiv": fdiv, "ref": ref, "pfd_rst": reset, "nz": nz, "vctrl": np.full_like(t, 0.48),
            "vtune": np.full_like(t, 0.48), **bits,
            **{f"trim{k}": np.full_like(t, 1.2 * (5 >> k & 1)) for k in range(5)}}
    return t, wave, rises, timeline, delay


def test_probe_finds_its_own_equilibrium_and_places_both_cases():
    loop_bench = bench()
    t, wave, rises, edges, delay = synthetic_probe(loop_bench, 1.12e-9, 80e-6)
    plan = loop_bench.probe_plan("tt", t, wave, rises, {"late": 0.4e-9, "early": -0.4e-9})
    assert plan["release"] == pytest.approx(rises[12] + 4e-9 + delay + 25e-12, abs=5e-12)
    assert plan["equilibrium"] == pytest.approx(1.12e-9, abs=5e-12)
    assert plan["slope"] == pytest.approx(80e-6, rel=1e-3)
    assert plan["trim"] == 5
    for name, target in (("late", 0.4e-9), ("early", -0.4e-9)):
        case = plan["plans"][name]
        compare = rises[case["step_index"] + 1] + case["shift"] + delay + 25e-12
        after = edges[edges > compare - 2e-9]
        assert after[0] - compare == pytest.approx(case["first_lag"], abs=2e-12)
        # the mean lag over the compared cycles sits the target away from the balance
        lags = after[:loop_bench.TRANSISTOR_CYCLES] - (compare + loop_bench.PERIOD
                                                       * np.arange(loop_bench.TRANSISTOR_CYCLES))
        assert np.mean(lags) == pytest.approx(1.12e-9 + target, abs=2e-12)
        # no fdiv edge between the moved release and the first comparison
        assert not np.any((edges > case["release"] - 0.5e-9) & (edges < after[0]))
    assert plan["plans"]["late"]["shift"] == pytest.approx(plan["plans"]["early"]["shift"] - 0.8e-9,
                                                          abs=1e-12)


def test_quick_close_places_from_a_short_preamble():
    # the logic leaves 16 after one cycle and the reset falls at 30 ns, as the bench's
    # pll_cosim does when it starts the MASH on reset release and takes its ready flag at once;
    # the MMD's register adds its power-up cycle at 16 ahead of that, and the first edge comes
    # one ref period less that cycle later, so every compared cycle stays DN first
    loop_bench = bench()
    # every compared cycle is DN first here, so the UP side is the nominal current at trim 5
    up = (loop_bench.PUMP_BASE + 5 * loop_bench.PUMP_STEP) * (1 - loop_bench.UP_LOSS)
    t, wave, rises, edges, delay = synthetic_probe(loop_bench, 1.12e-9, 80e-6, 30.3e-9, 2, up,
                                                   first_edge=3e-9 + 8e-9 - 16 / 3.07e9)
    plan = loop_bench.probe_plan("tt", t, wave, rises, {"late": 0.4e-9, "early": -0.4e-9})
    assert plan["release"] == pytest.approx(rises[4] + 4e-9 + delay + 25e-12, abs=5e-12)
    assert plan["equilibrium"] == pytest.approx(1.12e-9, abs=5e-12)
    assert plan["slope"] == pytest.approx(80e-6, rel=1e-3)
    for name in ("late", "early"):
        case = plan["plans"][name]
        compare = rises[case["step_index"] + 1] + case["shift"] + delay + 25e-12
        after = edges[edges > compare - 2e-9]
        assert after[0] - compare == pytest.approx(case["first_lag"], abs=2e-12)


QUICK_CLOSE_BENCH = """
`timescale 1ps / 1ps
module quick_close_tb;
    reg ref_clk = 0, fdiv = 0, rst_n;
    wire [17:0] dout;
    integer edges = 0, at_16 = 0, released = 0;

    pll_cosim dut (.din({fdiv, ref_clk, rst_n, 1'b1, 1'b1}), .dout(dout));

    initial begin #1 rst_n = 0; #1024 rst_n = 1; end
    initial begin #2025; forever begin ref_clk = 1; #4000 ref_clk = 0; #4000; end end
    initial begin #3200; forever begin fdiv = 1; #2600 fdiv = 0; #2600; end end

    always @(posedge fdiv) begin
        #2000;
        if (!released) begin
            edges = edges + 1;
            if (dout[17:14] == 4'd0) at_16 = edges;
        end
    end

    always @(negedge dout[4]) if (!released) begin
        released = $time;
        if (released > 42000) $display("FAIL released at %0d ps", released);
        // the MMD's register runs the logic's p a cycle later, so four here keep it three
        if (at_16 != 1 || edges - at_16 < 4)
            $display("FAIL %0d fdiv cycles at 16, %0d off 16 before the release", at_16, edges - at_16);
        if (!ref_clk) $display("PASS");
        else $display("FAIL released with ref high");
        $finish;
    end

    initial begin #200000 $display("FAIL no release"); $finish; end
endmodule
"""


def test_quick_close_releases_after_the_mash_runs(tmp_path):
    from apafrac import rtlsim
    source = tmp_path / "quick_close_tb.sv"
    source.write_text(QUICK_CLOSE_BENCH)
    sources = [bench().BENCHES / "loop_logic.sv"] + rtlsim.PLL_LOGIC + [source]
    image = rtlsim.compile_image(sources, "quick_close_tb", tmp_path / "quick_close_tb.vvp")
    rtlsim.run(image)


def test_probe_halts_past_its_planned_stop():
    loop_bench = bench()
    deck = loop_bench.control(400e-9, "core.txt", loop_bench.CORE_NODES, 1e-12, 4, 1.2)
    assert "let probe_halt = probe_stop + 1.0e-11" in deck
    assert "stop when time > $&probe_halt" in deck


def test_a_paused_record_foretells_the_release_and_the_placement():
    loop_bench = bench()
    t, wave, rises, edges, delay = synthetic_probe(loop_bench, 1.12e-9, 80e-6)
    full = loop_bench.release_timing("tt", t, wave, rises)
    # the record of a run paused just after the logic let the PFD reset go
    cut = t <= full["reset_fall"] + 20e-12
    paused = loop_bench.release_timing("tt", t[cut], {k: v[cut] for k, v in wave.items()},
                                       rises, paused=True)
    assert paused["release"] == pytest.approx(full["release"], abs=1e-12)
    assert paused["step_index"] == full["step_index"]
    assert paused["trim"] == 5
    for target in (0.4e-9, -0.4e-9):
        a = loop_bench.place(full, 1.12e-9, {"case": target})["case"]
        b = loop_bench.place(paused, 1.12e-9, {"case": target})["case"]
        assert b["shift"] == pytest.approx(a["shift"], abs=2e-12)
        assert b["first_lag"] == pytest.approx(a["first_lag"], abs=2e-12)
    # a record that ends before the reset falls cannot be placed
    early = t <= full["reset_fall"] - 1e-9
    with pytest.raises(loop_bench.LoopError, match="paused before"):
        loop_bench.release_timing("tt", t[early], {k: v[early] for k, v in wave.items()},
                                  rises, paused=True)


def test_a_registered_divider_foretells_the_same_edges():
    loop_bench = bench()
    t, wave, rises, edges, delay = synthetic_probe(loop_bench, 1.12e-9, 80e-6, registered=False)
    plain = loop_bench.release_timing("tt", t, wave, rises, registered=False)
    t, wave, rises, edges, delay = synthetic_probe(loop_bench, 1.12e-9, 80e-6, registered=True)
    ahead = loop_bench.release_timing("tt", t, wave, rises, registered=True)
    assert ahead["predicted"][:20] == pytest.approx(plain["predicted"][:20], abs=1e-15)
    assert ahead["predicted"][:20] == pytest.approx(edges[edges > plain["predicted"][0] - 1e-12][:20],
                                                   abs=2e-12)
    assert ahead["clock_period"] == pytest.approx(plain["clock_period"], rel=1e-12)
    # read as the cycle under way, the same record foretells the edges a cycle off
    wrong = loop_bench.release_timing("tt", t, wave, rises, registered=False)
    assert np.max(np.abs(wrong["predicted"][:20] - plain["predicted"][:20])) > 1e-9


def test_registered_counts_need_the_moduli_one_edge_late():
    loop_bench = bench()
    t, wave, rises, edges, delay = synthetic_probe(loop_bench, 1.12e-9, 80e-6, registered=True)
    starts, counts = loop_bench.divider("tt", t, wave)
    timeline = edges[edges < t[-1]]
    assert starts[0] == pytest.approx(timeline[1], abs=1e-12)
    periods = np.diff(starts) * 3.07e9
    assert np.round(periods).astype(int).tolist() == counts[:-1].tolist()
    _, ahead = loop_bench.divider("tt", t, wave, registered=False)
    assert np.count_nonzero(np.round(np.diff(timeline[:ahead.size]) * 3.07e9) != ahead[:-1]) > 5


def test_placed_lines_keep_the_reference_before_its_step():
    loop_bench = bench()
    plan = {"step_index": 7, "shift": -1.25e-9, "stop": 100e-9}
    lines = loop_bench.placed_lines("tt", plan)
    assert lines[0].startswith("alter @vrefsrc[pwl] = [ 0 0 ") and lines[0].endswith(" ]")
    values = np.array(lines[0].split("= [")[1].rstrip(" ]").split(), dtype=float)
    times = values[0::2]
    assert np.all(np.diff(times) > 0)
    rises, falls = loop_bench.ref_schedule(loop_bench.PROBE_LIMIT)
    # every edge before the step's fall is where the paused run had it
    assert times[1:1 + 4 * 7:4] == pytest.approx(rises[:7], abs=1e-18)
    assert times[3:3 + 4 * 7:4] == pytest.approx(falls[:7], abs=1e-18)
    assert times[1 + 4 * 7] == pytest.approx(rises[7], abs=1e-18)
    # the fall of the step's cycle and every later edge move by the shift
    assert times[3 + 4 * 7] == pytest.approx(falls[7] - 1.25e-9, abs=1e-18)
    assert times[1 + 4 * 8] == pytest.approx(rises[8] - 1.25e-9, abs=1e-18)
    assert times[-1] > plan["stop"]
    assert lines[1] == f"let run_halt = {100e-9 + loop_bench.PROBE_MARGIN:.9e}"


def test_a_placed_deck_pauses_at_the_reset_release():
    loop_bench = bench()
    text = loop_bench.control(400e-9, "core.txt", loop_bench.CORE_NODES, 3e-12, vdd=1.2,
                              placed=True)
    pause = text.index("stop when v(pfd_rst) < 0.6000")
    record = text.index(f"wrdata {loop_bench.PAUSE_RECORD} ")
    assert text.index("stop when time > 2.0000e-08") < text.index("tran ") < pause < record
    assert text.index(spice.PAUSE_LINES) > record
    placed = text.index(spice.PAUSE_LINES)
    assert placed < text.index("stop when time > $&run_halt") < text.index("wrdata core.txt")


def placed_core(loop_bench, balance, slope, prior):
    """A start record up to the release, and a transistor run placed from it with its late
    and early groups about prior."""
    t, wave, rises, edges, delay = synthetic_probe(loop_bench, balance, slope)
    timing = loop_bench.release_timing("tt", t, wave, rises)
    plan = loop_bench.place_run(timing, prior)
    schedule = loop_bench.ref_schedule(plan["stop"] + 20e-9, plan["step_index"], plan["shift"],
                                       plan["later"])
    t, wave, _, edges, _ = synthetic_probe(loop_bench, balance, slope, schedule=schedule,
                                           shift=plan["shift"], stop=plan["stop"])
    return timing, plan, t, wave, edges


def test_the_transistor_run_is_placed_late_then_early():
    loop_bench = bench()
    timing, plan, t, wave, edges = placed_core(loop_bench, 1.12e-9, 80e-6, 1.0e-9)
    times, lag = loop_bench.loop.pairs_after(t, wave["ref"], wave["fdiv"], 0.6,
                                             loop_bench.PERIOD, plan["release"])
    (late_target, late), (early_target, early) = loop_bench.CORE_HALVES
    assert lag.size == late + early == plan["steps"].size
    assert lag == pytest.approx(plan["lags"], abs=2e-12)
    assert np.mean(lag[:late]) == pytest.approx(1.0e-9 + late_target, abs=2e-12)
    assert np.mean(lag[late:]) == pytest.approx(1.0e-9 + early_target, abs=2e-12)
    # one later step, on the ref fall before the first early comparison
    assert len(plan["later"]) == 1 and plan["later"][0][0] == plan["step_index"] + late
    moved = times - times[0] - loop_bench.PERIOD * np.arange(lag.size)
    assert moved[:late] == pytest.approx(0.0, abs=1e-12)
    assert moved[late:] == pytest.approx(plan["later"][0][1], abs=1e-12)
    assert plan["steps"] == pytest.approx(late_target - moved, abs=1e-12)
    # the run stops before the comparison after the last, past its charge sample
    assert plan["charge_end"] < plan["stop"] < times[-1] + loop_bench.PERIOD
    assert not np.any((edges > plan["release"] - 0.5e-9) & (edges < times[0] + lag[0]))


def test_the_transistor_run_finds_its_equilibrium_and_the_sign_both_ways():
    loop_bench = bench()
    grid = np.array([0.2, 0.48, 0.8])
    curve = (grid, np.array([5.9e9, 6.14e9 * (1 + 100e-6), 6.4e9]))
    core = {"ratio": (loop_bench.NINT, loop_bench.FRAC), "vpreset": 0.48, "prior": 1.0e-9}
    for slope, sign in ((80e-6, 1), (-80e-6, -1)):
        timing, plan, t, wave, _ = placed_core(loop_bench, 1.12e-9, slope, core["prior"])
        placed = {"plan": plan, "clock": 1 / timing["clock_period"], "vtune": 0.48}
        figures, (times, lag) = loop_bench.analyse_core("tt", core, placed, t, wave, curve)
        assert figures["core_correction"] == sign
        if sign > 0:
            assert figures["core_early_excess_ns"] < -0.1 and figures["core_early_charge_pc"] < 0
            assert figures["core_equilibrium_lag_ns"] == pytest.approx(1.12, abs=5e-3)
            assert figures["core_pump_slope_ua"] == pytest.approx(80, rel=1e-3)
            assert figures["core_late_excess_ns"] > 0.1 and figures["core_late_charge_pc"] > 0
    # the synthetic clock runs at 6.14 GHz against 6.15 GHz, and 100 ppm under the curve
    assert figures["core_start_error_ppm"] == pytest.approx(-1626, abs=2)
    assert figures["core_curve_offset_ppm"] == pytest.approx(-100, abs=1)
    assert [figures[f"core_lag_{k}_ns"] for k in range(lag.size)] == pytest.approx(1e9 * lag)
    # a run cut before its last comparison fails
    cut = t < times[-1] - 1e-9
    with pytest.raises(loop_bench.LoopError, match="comparisons"):
        loop_bench.analyse_core("tt", core, placed, t[cut], {k: v[cut] for k, v in wave.items()},
                                curve)


def test_reference_takes_later_steps():
    loop_bench = bench()
    period = loop_bench.PERIOD
    rises, falls = loop_bench.ref_schedule(200e-9, 3, -1.0e-9, [(6, 0.8e-9)])
    assert rises[4] - rises[3] == pytest.approx(period - 1.0e-9)
    assert rises[7] - rises[6] == pytest.approx(period + 0.8e-9)
    assert falls[6] - rises[6] == pytest.approx(period / 2 + 0.8e-9)
    assert np.diff(rises[7:]) == pytest.approx(period)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.ref_schedule(200e-9, 3, -1.0e-9, [(6, -2.6e-9)])
    lines = loop_bench.placed_lines("tt", {"step_index": 3, "shift": -1.0e-9,
                                           "later": [(6, 0.8e-9)], "stop": 100e-9})
    times = np.array(lines[0].split("= [")[1].rstrip(" ]").split(), dtype=float)[0::2]
    assert times[1 + 4 * 7] == pytest.approx(rises[7], abs=1e-18)
    assert times[3 + 4 * 6] == pytest.approx(falls[6], abs=1e-18)


def test_core_ratio_puts_the_target_on_the_curve():
    loop_bench = bench()
    assert loop_bench.core_ratio(6.15e9) == (24, 10066330)
    assert loop_bench.core_ratio(6.25e9) == (25, 0)
    nint, frac = loop_bench.core_ratio(6.1234e9)
    assert 2 * 125e6 * (nint + frac / 2**24) == pytest.approx(6.1234e9, abs=10)
    for outside in (5.99e9, 6.31e9, float("nan")):
        with pytest.raises(loop_bench.LoopError):
            loop_bench.core_ratio(outside)


def test_core_start_solves_the_preset_again_when_the_trim_moves(monkeypatch, tmp_path):
    loop_bench = bench()
    grid = np.array([0.2, 0.5, 0.8])
    frequencies = np.array([6.0e9, 6.15e9, 6.3e9])
    solved = []

    def preset(corner, folder, trim):
        solved.append(trim)
        return 0.5 - 0.001 * trim

    def table(nint=24, frac=0):
        return 9 if nint + frac / 2**24 > 24.55 else 4

    monkeypatch.setattr(loop_bench, "preset_voltage", preset)
    monkeypatch.setattr(loop_bench, "table_trim", table)
    core = loop_bench.core_start("tt", tmp_path, grid, frequencies, 9, 0.5)
    assert core == {"ratio": (24, 10066330), "trim": 9, "vpreset": 0.5} and solved == []
    # trim 7 at 0.5 V gives 24.6 and trim 9, whose preset of 0.491 V gives 24.582 and trim 9
    core = loop_bench.core_start("tt", tmp_path, grid, frequencies, 7, 0.5)
    assert solved == [9] and core["trim"] == 9 and core["vpreset"] == pytest.approx(0.491)
    assert core["ratio"] == loop_bench.core_ratio(6.1455e9)
    # a trim that moves on again fails
    monkeypatch.setattr(loop_bench, "table_trim",
                        lambda nint=24, frac=0: 9 if nint + frac / 2**24 > 24.59 else 3)
    with pytest.raises(loop_bench.LoopError, match="again"):
        loop_bench.core_start("tt", tmp_path, grid, frequencies, 7, 0.5)


def test_preset_voltage_wires_the_trim_code(monkeypatch, tmp_path):
    loop_bench = bench()
    decks = []

    def run(deck, folder, name, **_):
        decks.append(deck)
        return {"preset_vctrl": 0.45}, ""

    monkeypatch.setattr(loop_bench.spice, "run", run)
    assert loop_bench.preset_voltage("tt", tmp_path, 7) == 0.45
    pump = [line for line in decks[0].splitlines() if line.startswith("xpump")][0].split()
    assert pump[6:11] == ["vdda", "vdda", "vdda", "vss", "vss"]
    loop_bench.preset_voltage("tt", tmp_path, 16)
    pump = [line for line in decks[1].splitlines() if line.startswith("xpump")][0].split()
    assert pump[6:11] == ["vss", "vss", "vss", "vss", "vdda"]
    monkeypatch.setattr(loop_bench.spice, "run", lambda *a, **k: ({}, ""))
    with pytest.raises(loop_bench.LoopError):
        loop_bench.preset_voltage("tt", tmp_path, 7)


def model_lags(fit, steps, gain=1.0, trim=7, nint=24, frac=10066330):
    """The model's lag over len(steps) comparisons from lock on the band that the search
    takes, the ref placed steps[k] early of the equilibrium; gain scales the band's curve about
    its frequency there."""
    from apafrac import model
    target = 2 * fit.f_ref * (nint + frac / 2**24)
    band, _ = model.search(fit, nint, frac)
    vstart = model.vtune_for(fit, band, target)
    lead = model.equilibrium_lead(fit, trim, vstart)
    frequency = float(model.vco_frequency(fit, band, vstart))
    freq = np.array(fit.freq, dtype=float)
    freq[band] = frequency + gain * (freq[band] - frequency)
    scaled = fit._replace(freq=freq)
    period = 1 / fit.f_ref
    steps = np.asarray(steps, dtype=float)
    start = max(0.0, -steps[0]) - period / 2
    phase = -frequency * (lead - start)
    run = model.run_loop(scaled, band, trim, [vstart] * 3, phase, 0.0,
                         model.moduli(nint, frac, 200), start, -steps[0], steps.size,
                         ref_noise=steps[0] - steps)
    return run.lag


def test_correction_gain_catches_a_wrong_oscillator_gain():
    from apafrac import model
    from apafrac.loop import correction_gain, gain_error_pct
    fit = model.nominal()
    steps = np.array([0.4e-9] * 3 + [-0.4e-9] * 7)
    unstepped = model_lags(fit, np.zeros(10))
    stepped = model_lags(fit, steps)
    k = np.arange(10)
    # an offset of equilibrium and a start error of 300 ppm are taken up by a and b
    a, b, g = correction_gain(stepped + 0.15e-9 + 2.4e-12 * k, unstepped, stepped, steps)
    assert (a, b, g) == pytest.approx((0.15e-9, 2.4e-12, 1.0), rel=1e-6)
    assert gain_error_pct(stepped, unstepped, stepped, steps) < 1
    for gain, low, high in ((2.0, 1.7, 2.3), (0.5, 0.3, 0.7), (-1.0, -1.5, -0.4)):
        measured = model_lags(fit, steps, gain)
        g = correction_gain(measured, unstepped, stepped, steps)[2]
        assert low < g < high, gain
        assert gain_error_pct(measured, unstepped, stepped, steps) > 20


def test_correction_gain_known_answer_and_garbled_inputs():
    from apafrac.loop import correction_gain, gain_error_pct
    k = np.arange(10)
    steps = np.where(k < 3, 0.4e-9, -0.4e-9)
    unstepped = 1.0e-9 + 0.05e-9 * np.sin(k)
    correction = -1e-12 * np.array([0, 1, 3, 7, 11, 13, 14, 13, 10, 4])
    stepped = unstepped + steps + correction
    measured = unstepped + steps + 0.02e-9 - 1e-12 * k + 1.3 * correction
    assert correction_gain(measured, unstepped, stepped, steps) == pytest.approx(
        (0.02e-9, -1e-12, 1.3), rel=1e-6)
    assert gain_error_pct(measured, unstepped, stepped, steps) == pytest.approx(30.0)
    # the sign of the correction counts
    flipped = unstepped + steps + 0.02e-9 - 1.3 * correction
    assert gain_error_pct(flipped, unstepped, stepped, steps) == pytest.approx(230.0)
    # a correction that a line follows measures nothing
    with pytest.raises(MeasureError, match="departs from a line"):
        correction_gain(measured, unstepped, unstepped + steps + 3e-12 * k, steps)
    bad = measured.copy()
    bad[4] = np.nan
    for args in ((bad, unstepped, stepped, steps), (measured[:9], unstepped, stepped, steps),
                 (measured[:4], unstepped[:4], stepped[:4], steps[:4]),
                 (measured, unstepped, stepped, steps[:, None])):
        with pytest.raises(MeasureError):
            correction_gain(*args)


def clock_record(f_before, f_after, change, stop=31e-9):
    t = np.arange(0.0, stop, 1e-12)
    phase = 2 * np.pi * np.where(t < change, f_before * t,
                                 f_before * change + f_after * (t - change))
    return t, {"ip": 0.9 + 0.2 * np.sin(phase), "in": 0.9 - 0.2 * np.sin(phase),
               "vtune": np.where(t < change, 0.40, 0.48)}


def test_start_clock_is_the_i_clock_before_the_reset_falls():
    loop_bench = bench()
    # the clock moves from 2.9 to 3.07 GHz 2 ns before the window opens
    t, wave = clock_record(2.9e9, 3.07e9, 12e-9)
    clock, vtune = loop_bench.start_clock(t, wave, 30e-9)
    assert clock == pytest.approx(3.07e9, rel=2e-5)
    assert vtune == pytest.approx(0.48, abs=1e-9)
    # and the other way round, so the window is the last 16 ns and not the first
    t, wave = clock_record(3.07e9, 2.9e9, 12e-9)
    clock, vtune = loop_bench.start_clock(t, wave, 30e-9)
    assert clock == pytest.approx(2.9e9, rel=2e-5)
    assert vtune == pytest.approx(0.48, abs=1e-9)


def test_start_clock_fails_on_a_short_or_clockless_record():
    loop_bench = bench()
    t, wave = clock_record(3.07e9, 3.07e9, 0.0)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.start_clock(t, wave, 10e-9)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.start_clock(t, wave, 40e-9)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.start_clock(t, {"vtune": wave["vtune"]}, 30e-9)
    flat = dict(wave, ip=np.full_like(t, 0.9), **{"in": np.full_like(t, 0.8)})
    with pytest.raises(MeasureError):
        loop_bench.start_clock(t, flat, 30e-9)


def test_the_transistor_deck_solves_its_start_at_the_logic_outputs(tmp_path):
    loop_bench = bench()
    schedule = loop_bench.ref_schedule(100e-9)
    deck = loop_bench.transistor_deck("tt", 0.4886, schedule, 100e-9, tmp_path / "x.vvp", 7, 6)
    levels = [line for line in deck.splitlines() if line.startswith(".ic v(preset)")][0].split()
    assert "v(trim0)={vdd*1}" in levels and "v(trim3)={vdd*0}" in levels
    assert "v(band1)={vdd*1}" in levels and "v(band0)={vdd*0}" in levels
    assert "v(pfd_rst)={vdd*1}" in levels
    assert "v(xcore.xloop.vctrl)=0.48860" in deck
    assert spice.PAUSE_LINES in deck


def test_the_transistor_run_ramps_the_mmd_alone():
    loop_bench = bench()
    text = loop_bench.ramped_levels()
    moved = [line for line in text.splitlines() if line.split()[:1] == ["xmmd"]]
    assert len(moved) == 1 and moved[0].split()[-3] == "vddm"
    assert ".global vddm" in text and "pll_core.spice" in text and "mmd.spice" in text
    # nothing else in pll_loop moves off vdd
    plain = (spice.ROOT / "circuits" / "pll_loop.spice").read_text()
    assert text.count(" vdd ") == plain.count(" vdd ") - 1
    deck = loop_bench.transistor_deck("tt", 0.48, loop_bench.ref_schedule(2e-7), 2e-7,
                                      Path("pll_cosim.vvp"), 10, 8)
    assert "vvddm vddm 0 pwl(0 0 5e-10 {vdd})" in deck
    assert "i(vvddm)" in deck


def test_a_loop_netlist_without_one_plain_mmd_fails():
    loop_bench = bench()
    line = "xmmd ip in p0 p1 p2 p3 ibg_mmd fdiv vdd vss mmd"
    assert "vddm vss mmd" in loop_bench.ramped_levels(line + "\n")
    with pytest.raises(loop_bench.LoopError, match="not one"):
        loop_bench.ramped_levels("* no divider\n")
    with pytest.raises(loop_bench.LoopError, match="not one"):
        loop_bench.ramped_levels(line + "\n" + line + "\n")
    with pytest.raises(loop_bench.LoopError, match="no vdd port"):
        loop_bench.ramped_levels("xmmd ip in p0 p1 p2 p3 ibg_mmd fdiv vss vdd mmd\n")
