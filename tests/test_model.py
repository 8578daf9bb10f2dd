import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, signal

from apafrac import fits, loopfilter, mash, model
from apafrac.model import Fit, ModelError

F_REF = 125e6
COUNT = 2 * 16 * F_REF / 256  # VCO Hz per window count, 15.625 MHz


def synthetic(kvco=207e6, step=47e6, top=6.55e9, icp_scale=1.0, steps=None):
    """Straight tuning curves with mid-tune frequencies falling by `step` per band, and a pump
    of 50 uA + 6.25 uA a code whose UP source collapses in the top 0.1 V."""
    vtune = np.round(np.arange(0.2, 1.0001, 0.05), 3)
    if steps is None:
        steps = [step] * 15
    mids = top - np.concatenate(([0.0], np.cumsum(steps)))
    freq = np.array([mid + kvco * (vtune - 0.6) for mid in mids])
    icp = (50e-6 + 6.25e-6 * np.arange(32)) * icp_scale
    grid = np.round(np.linspace(0.0, 1.2, 13), 3)
    headroom = np.clip((1.2 - grid) / 0.1, 0.0, 1.0)
    up = icp[:, None] * headroom[None, :]
    dn = np.repeat(icp[:, None], grid.size, axis=1)
    return Fit(vtune=vtune, freq=freq, icp_up=icp, icp_dn=icp.copy(), offset=0.125, leak=0.0,
               r1=14.3e3, c1=74e-12, c2=1.85e-12, r3=20e3, c3=1.4e-12, vmid=0.6, tune_low=0.2,
               tune_high=1.0, f_ref=F_REF, vctrl=grid, up=up, dn=dn, sink=dn / 8)


# FILTER UPDATE

def continuous(fit, state, pieces):
    """The filter's differential equations through constant-current pieces, by solve_ivp."""
    g1, g3 = 1 / fit.r1, 1 / fit.r3

    def slope(_, v, current):
        v1, v2, v3 = v
        return [g1 * (v2 - v1) / fit.c1,
                (current - g1 * (v2 - v1) - g3 * (v2 - v3)) / fit.c2,
                g3 * (v2 - v3) / fit.c3]

    v = np.asarray(state, dtype=float)
    for duration, current in pieces:
        v = integrate.solve_ivp(slope, (0, duration), v, args=(current,), method="Radau",
                                rtol=1e-11, atol=1e-14).y[:, -1]
    return v


@pytest.mark.parametrize("up_s, dn_s", [(2e-9, 0.5e-9), (0.5e-9, 2e-9), (1e-9, 1e-9), (0.0, 3e-9)])
def test_filter_step_against_the_continuous_solution(up_s, dn_s):
    fit = synthetic()
    trim = 8  # 100 uA both ways, offset sink 12.5 uA
    icp = 100e-6
    state = [0.58, 0.61, 0.60]
    period = 8e-9
    edges = sorted({0.0, up_s, dn_s, period})
    pieces = [(b - a, icp * (a < up_s) - icp * (a < dn_s) - icp / 8) for a, b in zip(edges[:-1], edges[1:])]
    want = continuous(fit, state, pieces)
    got = model.filter_step(fit, state, up_s, dn_s, trim, period)
    assert got == pytest.approx(want, abs=2e-7)
    # charge on the three capacitors moves by the pump's net charge
    charge = np.dot([fit.c1, fit.c2, fit.c3], got - np.array(state))
    assert charge == pytest.approx(icp * (up_s - dn_s) - icp / 8 * period, abs=1e-18)


def test_filter_step_moves_vctrl_the_right_way():
    fit = synthetic()
    up_first = model.filter_step(fit, [0.6] * 3, 3e-9, 0.2e-9, 8, 8e-9)
    dn_first = model.filter_step(fit, [0.6] * 3, 0.2e-9, 3e-9, 8, 8e-9)
    assert up_first[1] > 0.6 > dn_first[1]
    with pytest.raises(ModelError):
        model.filter_step(fit, [0.6] * 3, 9e-9, 0.0, 8, 8e-9)
    with pytest.raises(ModelError):
        model.filter_step(fit, [0.6] * 3, 1e-9, 0.0, 32, 8e-9)


# PHASE STEP AGAINST THE CLOSED-LOOP TRANSFER

def error_response(fit, icp, kvco, n, times):
    """Phase error after a unit step, from E = s^2 P / (s^2 P + K (1 + s tau1))."""
    tau1, tau3 = fit.r1 * fit.c1, fit.r3 * fit.c3
    p = np.polyadd(fit.c2 * np.polymul([tau1, 1], [tau3, 1]),
                   np.polyadd(fit.c1 * np.array([tau3, 1]), fit.c3 * np.array([tau1, 1])))
    gain = icp * kvco / n
    numerator = np.polymul(p, [1, 0, 0])
    denominator = np.polyadd(numerator, gain * np.array([tau1, 1]))
    _, response = signal.step(signal.lti(numerator, denominator), T=times)
    return response


def test_phase_step_settles_with_the_hand_worked_loop():
    # Icp 100 uA, Kvco 207 MHz/V, N 48: the hand-worked loop of the filter tests, 1.48 MHz
    fit = synthetic(top=6.0e9 + 8 * 47e6)
    step = 0.4e-9
    response = model.phase_step(fit, 8, 8, 24, 0, step, 300)
    want = step * error_response(fit, 100e-6, 207e6, 48.0, response.time)
    assert response.error[0] == pytest.approx(step, rel=1e-6)
    assert np.max(np.abs(response.error - want)) < 0.08 * step
    filt = loopfilter.Filter(r1=fit.r1, c1=fit.c1, c2=fit.c2, r3=fit.r3, c3=fit.c3)
    assert loopfilter.bandwidth(100e-6, 207e6, 48.0, filt) == pytest.approx(1.5e6, rel=0.03)


@pytest.mark.parametrize("change", [dict(icp_scale=2.0), dict(icp_scale=0.5), dict(kvco=414e6),
                                    dict(kvco=103.5e6)])
def test_phase_step_catches_a_factor_of_two(change):
    fit = synthetic(top=6.0e9 + 8 * 47e6, **change)
    step = 0.4e-9
    response = model.phase_step(fit, 8, 8, 24, 0, step, 300)
    want = step * error_response(synthetic(), 100e-6, 207e6, 48.0, response.time)
    assert np.max(np.abs(response.error - want)) > 0.15 * step


def test_equilibrium_lead_is_the_offset_over_icp():
    fit = synthetic()
    assert model.equilibrium_lead(fit, 8, 0.6) == pytest.approx(1e-9, rel=1e-9)


# PULSE CHARGE

def test_equilibrium_lead_takes_the_up_share_and_the_pulse_charge():
    # UP 80 uA, DN 100 uA through a 0.4 ns reset, sink 12.5 uA, 2 fC added a comparison
    fit = synthetic()._replace(up_share=0.8, pulse_charge=2e-15, reset_s=0.4e-9)
    want = (100e-15 - 2e-15 + 20e-6 * 0.4e-9) / 80e-6
    assert model.equilibrium_lead(fit, 8, 0.6) == pytest.approx(want, rel=1e-9)
    lower = synthetic()._replace(up_share=0.8, pulse_charge=-2e-15, reset_s=0.4e-9)
    assert model.equilibrium_lead(lower, 8, 0.6) == pytest.approx(want + 4e-15 / 80e-6, rel=1e-9)


@pytest.mark.parametrize("up_s, dn_s, reset", [(2e-9, 0.4e-9, True), (0.4e-9, 2e-9, True),
                                               (1e-9, 0.0, False)])
def test_filter_step_moves_the_pulse_charge(up_s, dn_s, reset):
    fit = synthetic()._replace(up_share=0.9, pulse_charge=3e-15)
    icp = 100e-6
    state = np.array([0.6, 0.6, 0.6])
    got = model.filter_step(fit, state, up_s, dn_s, 8, 8e-9)
    charge = np.dot([fit.c1, fit.c2, fit.c3], got - state)
    want = 0.9 * icp * up_s - icp * dn_s - icp / 8 * 8e-9 + (3e-15 if reset else 0.0)
    assert charge == pytest.approx(want, abs=1e-19)


def test_closed_loop_settles_on_the_lead_with_the_pulse_charge():
    plain = synthetic(top=6.0e9 + 8 * 47e6)
    fitted = plain._replace(up_share=0.8, pulse_charge=4e-15, reset_s=0.4e-9)
    response = model.phase_step(fitted, 8, 8, 24, 0, 0.4e-9, 600)
    assert response.lead == pytest.approx(model.equilibrium_lead(fitted, 8, 0.6), rel=0.02)
    assert np.mean(response.error[-50:]) == pytest.approx(0.0, abs=2e-12)
    assert abs(response.lead - model.phase_step(plain, 8, 8, 24, 0, 0.4e-9, 10).lead) > 0.1e-9


# BAND SEARCH

def nearest(fit, f_vco):
    mids = [float(model.vco_frequency(fit, band, fit.vmid)) for band in range(16)]
    return int(np.argmin([abs(m - f_vco) for m in mids])), mids


def registers(f_vco):
    n = f_vco / (2 * F_REF)
    nint = int(n)
    return nint, mash.frac_code(n - nint)


PHASES = (0.0, 7.3, 21.9)


@pytest.mark.parametrize("band", [4, 7, 9, 12])
@pytest.mark.parametrize("offset", [2e6, 6e6, -2e6, -6e6])
def test_search_picks_the_nearest_band_near_a_mid_tune(band, offset):
    # within half a count of a mid-tune the window count cannot tip the decision
    fit = synthetic(step=47e6, top=6.55e9)
    f_vco = float(model.vco_frequency(fit, band, 0.6)) + offset
    nint, frac = registers(f_vco)
    assert nearest(fit, f_vco)[0] == band
    assert model.search(fit, nint, frac)[0] == band
    for phase in PHASES:
        assert model.startup(fit, nint, frac, 8, after=0, initial_phase=phase).band == band


@pytest.mark.xfail(strict=True, reason="listed miss: a count is 15.6 MHz, so a target 10 to "
                   "15 MHz above a mid-tune can end on the band above at some window phases")
def test_search_picks_the_nearest_band_up_to_15_mhz_above_a_mid_tune():
    # the band above sits 3.008 counts higher, 0.9 of a count past a whole count
    fit = synthetic(step=47e6, top=6.562e9)
    for band in (4, 7, 9, 12):
        for offset in (10e6, 15e6):
            f_vco = float(model.vco_frequency(fit, band, 0.6)) + offset
            nint, frac = registers(f_vco)
            for phase in PHASES + (3.1, 11.7, 17.0, 26.4):
                assert model.startup(fit, nint, frac, 8, after=0, initial_phase=phase).band == band


@pytest.mark.parametrize("steps", [[47e6] * 15, [66e6, 28e6] * 7 + [47e6],
                                   [28e6, 66e6] * 7 + [47e6]])
def test_search_at_band_edges_lands_within_half_a_step_and_a_count(steps):
    # uneven steps in both orders: a wide step above a narrow one, and the reverse
    fit = synthetic(steps=steps, top=6.55e9)
    for band in range(3, 13):
        upper = float(model.vco_frequency(fit, band, 0.6))
        lower = float(model.vco_frequency(fit, band + 1, 0.6))
        for share in (0.3, 0.5, 0.7):
            f_vco = lower + share * (upper - lower)
            nint, frac = registers(f_vco)
            if not 24 <= nint <= 26:
                continue
            for phase in PHASES:
                chosen = model.startup(fit, nint, frac, 8, after=0, initial_phase=phase).band
                _, mids = nearest(fit, f_vco)
                assert chosen in (band, band + 1)
                assert abs(mids[chosen] - f_vco) <= 0.5 * (upper - lower) + COUNT


# CALIBRATION FAILURE

@pytest.mark.parametrize("beyond", [5e6, 10e6, 25e6, 40e6, 50e6])
def test_target_out_of_reach_fails_calibration_and_never_locks(beyond):
    fit = synthetic(top=6.15e9)
    f_vco = float(model.vco_frequency(fit, 0, 1.0)) + beyond
    nint, frac = registers(f_vco)
    result = model.startup(fit, nint, frac, 8)
    assert math.isfinite(result.cal_fail)
    assert math.isnan(result.lock)
    assert not result.flag.any()
    # the pull-in blanking delays a rail's cal_fail, and the lock timeout still bounds it
    blanked = (model.PULL_IN_CYCLES + model.TUNE_CYCLES - 1) / F_REF
    assert blanked <= result.cal_fail - result.close <= 8e-6 + 2 / F_REF


def test_reachable_target_locks_without_cal_fail():
    fit = synthetic()
    result = model.startup(fit, 24, mash.frac_code(0.37), 8)
    assert math.isnan(result.cal_fail)
    assert result.close < result.lock < 20e-6
    assert result.settled < 20e-6
    assert abs(model.frequency_error_ppm(result.run, 2 * F_REF * 24.37, 1 / F_REF)[-1]) < 10


def test_every_start_phase_locks_through_a_long_pull_in(monkeypatch):
    # At 150 MHz/V a first comparison nearly half a period DN-first holds vctrl under the
    # window for about 100 cycles while the VCO pulls in.
    fit = synthetic(kvco=150e6)
    frac = mash.frac_code(0.6)
    for phase in range(32):
        result = model.startup(fit, 24, frac, 8, initial_phase=phase)
        assert math.isnan(result.cal_fail)
        assert result.close < result.lock < 20e-6
        assert result.settled < 20e-6
    monkeypatch.setattr(model, "PULL_IN_CYCLES", 0)
    assert math.isfinite(model.startup(fit, 24, frac, 8, initial_phase=9.0).cal_fail)


# PUMP FLOOR

def test_the_floor_holds_up_a_cold_start():
    # the long pull-in of this loop takes vtune below ground without a floor
    fit = synthetic(kvco=150e6)
    frac = mash.frac_code(0.6)
    base = model.startup(fit, 24, frac, 8, initial_phase=9.0)
    assert base.run.vtune_low.min() < 0.0
    for floor in (0.3, 0.4):
        held = model.startup(fit._replace(floor=floor), 24, frac, 8, initial_phase=9.0)
        assert held.run.vctrl_low.min() == pytest.approx(floor, abs=model.HOLD_BAND)
        assert held.run.vtune_low.min() == pytest.approx(floor, abs=model.HOLD_BAND)
        assert np.all(held.run.vtune_low <= held.run.vtune + 1e-12)
        assert math.isnan(held.cal_fail) and held.close < held.lock < 20e-6
    # a floor below the lowest point leaves the start as it was
    low = model.startup(fit._replace(floor=0.0), 24, frac, 8, initial_phase=16.0)
    free = model.startup(fit, 24, frac, 8, initial_phase=16.0)
    assert low.run.vtune_low.min() == pytest.approx(free.run.vtune_low.min(), abs=1e-12)
    assert low.lock == free.lock


@pytest.mark.parametrize("floor", [0.45, 0.5])
def test_filter_step_holds_vctrl_at_the_floor(floor):
    state = [0.6, 0.55, 0.58]
    free = model.filter_step(synthetic(), state, 0.0, 8e-9, 8, 8e-9)
    held = model.filter_step(synthetic()._replace(floor=floor), state, 0.0, 8e-9, 8, 8e-9)
    assert free[1] < 0.3
    assert held[1] == pytest.approx(floor, abs=1e-6)
    # C1 and C3 feed vctrl while it is held, so they fall, but less than without the floor
    assert free[0] < held[0] < state[0] and free[2] < held[2] < state[2]
    # once DN ends, C1 at 0.2 V above the floor feeds more than the offset sink takes
    lifted = model.filter_step(synthetic()._replace(floor=0.4), state, 0.0, 6e-9, 8, 8e-9)
    assert lifted[1] > 0.4 + 1e-3


def test_tables_cut_under_the_floor_keep_their_pull_over_it():
    full = synthetic()
    cut_at = full.vctrl < 0.35  # 0 to 0.3 V read the pump cut off
    dn, sink = full.dn.copy(), full.sink.copy()
    dn[:, cut_at] = 0.0
    sink[:, cut_at] = 0.0
    cut = full._replace(dn=dn, sink=sink)
    checked = model.check(cut._replace(floor=0.32))
    assert np.array_equal(checked.dn, full.dn) and np.array_equal(checked.sink, full.sink)
    assert np.array_equal(checked.up, full.up)

    # a floor on a table point keeps that point
    on_point = model.check(cut._replace(floor=0.3))
    assert np.all(on_point.dn[:, full.vctrl == 0.3] == 0.0)
    assert np.array_equal(on_point.dn[:, full.vctrl < 0.3], on_point.dn[:, full.vctrl == 0.3]
                          .repeat(3, axis=1))

    # DN pulls from 0.45 V down to the floor as hard as with the uncut tables
    state = [0.45, 0.45, 0.45]
    want = model.filter_step(full._replace(floor=0.32), state, 0.0, 1e-9, 8, 8e-9)
    got = model.filter_step(cut._replace(floor=0.32), state, 0.0, 1e-9, 8, 8e-9)
    assert got == pytest.approx(want, abs=1e-9)
    assert got[1] < 0.45 - 1e-3
    with pytest.raises(ModelError):
        model.check(cut._replace(floor=0.32, vctrl=full.vctrl * 0.2, vmid=0.6))


# LATE BIAS

def test_a_bias_settled_before_the_first_window_leaves_the_cold_start():
    fit = synthetic()
    frac = mash.frac_code(0.37)
    base = model.startup(fit, 24, frac, 8, after=0)
    ready = model.startup(fit._replace(bias_settle_s=1.08e-6, osc_settle_s=0.5e-6), 24, frac, 8,
                          after=0)
    assert ready.close == base.close
    assert ready.counts == base.counts


@pytest.mark.parametrize("field", ["bias_settle_s", "osc_settle_s"])
@pytest.mark.parametrize("late", [2e-6, 4e-6])
def test_a_slow_bias_or_oscillator_moves_the_cold_start(field, late):
    fit = synthetic()
    frac = mash.frac_code(0.37)
    base = model.startup(fit, 24, frac, 8)
    slow = model.startup(fit._replace(**{field: late}), 24, frac, 8)
    delay = math.ceil((late - 136 / F_REF) * F_REF) / F_REF
    assert slow.close - base.close == pytest.approx(delay, abs=2 / F_REF)
    assert slow.band == base.band
    assert slow.lock - base.lock == pytest.approx(delay, abs=0.3e-6)


@pytest.mark.parametrize("counts", [2, -2, 4])
def test_the_search_windows_count_the_group_bias_error(counts):
    fit = synthetic()
    frac = mash.frac_code(0.37)
    base = model.startup(fit, 24, frac, 8, after=0)
    offset = model.startup(fit._replace(search_offset_hz=counts * COUNT), 24, frac, 8, after=0)
    assert np.array(offset.counts[:1]) - np.array(base.counts[:1]) == pytest.approx(counts, abs=1)
    _, ideal = model.search(fit._replace(search_offset_hz=counts * COUNT), 24, frac)
    _, ideal_base = model.search(fit, 24, frac)
    assert ideal[0] - ideal_base[0] == pytest.approx(counts, abs=1)


def test_a_small_group_bias_error_still_locks():
    fit = synthetic()._replace(search_offset_hz=1.0e6)
    result = model.startup(fit, 24, mash.frac_code(0.37), 8)
    assert math.isnan(result.cal_fail)
    assert result.close < result.lock < 20e-6


# LOCK FLAG

def test_lock_flag_needs_64_good_cycles_and_four_misses():
    good = np.ones(200, dtype=bool)
    flag = model.lock_flag(good, good)
    # lock_ok is sampled an edge late and tune_ok passes two flops
    assert not flag[64] and flag[65]
    good[100:103] = False
    assert model.lock_flag(good, np.ones(200, dtype=bool))[110]
    good[100:104] = False
    assert not model.lock_flag(good, np.ones(200, dtype=bool))[110]
    short = np.ones(200, dtype=bool)
    short[60] = False
    assert not model.lock_flag(short, np.ones(200, dtype=bool))[120]


# SPUR MEASUREMENT

@pytest.mark.parametrize("amplitude, dbc", [(0.02, -40.0), (0.002, -60.0), (0.004, -54.0)])
def test_spur_of_a_known_tone(amplitude, dbc):
    n = 1 << 14
    k = np.arange(n)
    phase = amplitude * np.sin(2 * np.pi * 0.0371 * k) + 1e-3 * k
    level, offset = model.spur_dbc(phase, F_REF)
    assert level == pytest.approx(dbc, abs=0.2)
    assert offset == pytest.approx(0.0371 * F_REF, rel=2e-3)


def test_spur_takes_the_larger_tone_in_both_orders():
    n = 1 << 14
    k = np.arange(n)
    a = 0.004 * np.sin(2 * np.pi * 0.011 * k)
    b = 0.001 * np.sin(2 * np.pi * 0.23 * k)
    assert model.spur_dbc(a + b, F_REF)[1] == pytest.approx(0.011 * F_REF, rel=1e-2)
    a = 0.001 * np.sin(2 * np.pi * 0.011 * k)
    b = 0.004 * np.sin(2 * np.pi * 0.23 * k)
    assert model.spur_dbc(a + b, F_REF)[1] == pytest.approx(0.23 * F_REF, rel=1e-2)
    with pytest.raises(ModelError):
        model.spur_dbc([0.0] * 10, F_REF)
    with pytest.raises(ModelError):
        model.spur_dbc(np.full(1000, np.nan), F_REF)


# GARBLED OR MISSING FIT

@pytest.mark.parametrize("field, bad", [
    ("freq", None), ("freq", np.zeros((15, 17))), ("icp_up", np.full(32, np.nan)),
    ("icp_dn", np.zeros(31)), ("r1", -1.0), ("c2", 0.0), ("c3", "1p"), ("f_ref", math.inf),
    ("vmid", 1.5), ("offset", None), ("leak", math.nan), ("vtune", np.zeros(17)),
    ("up", np.zeros((32, 5))), ("sink", None), ("bias_settle_s", -1e-9),
    ("osc_settle_s", math.nan), ("bias_settle_s", None), ("search_offset_hz", math.inf),
    ("up_share", 0.0), ("up_share", None), ("pulse_charge", math.nan),
    ("floor", math.nan), ("floor", "low"), ("floor", -0.1), ("floor", 0.7), ("floor", True),
])
def test_garbled_fit_raises(field, bad):
    fit = synthetic()._replace(**{field: bad})
    with pytest.raises(ModelError):
        model.check(fit)
    with pytest.raises(ModelError):
        model.filter_step(fit, [0.6] * 3, 1e-9, 1e-9, 8, 8e-9)


def test_missing_fit_raises():
    with pytest.raises(ModelError):
        model.check(None)
    with pytest.raises(ModelError):
        model.check({"vtune": [0.2, 0.3]})
    with pytest.raises(TypeError):
        Fit(vtune=np.zeros(3))


def test_nominal_fit_is_whole():
    fit = model.nominal()
    assert fit.corner == "tt"
    assert 5.5e9 < model.vco_frequency(fit, 8, fit.vmid) < 6.8e9
    assert 40e-6 < fit.icp_up[0] < 60e-6 < fit.icp_up[-1]
    assert fit.tune_low < fit.vmid < fit.tune_high


def test_trim_table_header_round_trip(tmp_path):
    fit = synthetic()
    codes, edges = model.design_trim(fit)
    assert len(codes) == 16 and len(edges) == 15
    assert all(0 <= c < 32 for c in codes)
    script_path = Path(__file__).resolve().parent.parent / "scripts" / "trim_table.py"
    spec = importlib.util.spec_from_file_location("trim_table", script_path)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    path = tmp_path / "trim_table.svh"
    path.write_text(script.header_text(codes, edges))
    read_codes, read_edges = model.read_trim_table(path)
    assert read_codes == codes
    assert read_edges == pytest.approx(edges, abs=1 / 16)
    path.write_text(script.header_text(codes, edges).replace("5'd", "5'x"))
    with pytest.raises(ModelError):
        model.read_trim_table(path)
    with pytest.raises(ModelError):
        model.read_trim_table(tmp_path / "missing.svh")


def test_table_band_from_the_registers():
    edges = [400.0 - 3 * k for k in range(15)]
    assert model.table_band(edges, 25, 0) == 0  # 400 counts, on the top edge
    assert model.table_band(edges, 24, mash.frac_code(0.6)) == 3  # 393.6 counts
    assert model.table_band(edges, 22, 0) == 15


# BLOCK FIT MEASUREMENTS

def network(frequency, r1=14.3e3, c1=74e-12, c2=1.85e-12, r3=20e3, c3=1.4e-12):
    """vtune, nz and the source current of the filter driven by 1 V at vctrl."""
    s = 2j * np.pi * np.asarray(frequency)
    admittance = s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    return 1 / (1 + s * r3 * c3), 1 / (1 + s * r1 * c1), -admittance


def test_filter_fit_recovers_a_known_network():
    frequency = np.logspace(3, 9, 121)
    values = fits.fit_filter(frequency, *network(frequency))
    assert values["r1"] == pytest.approx(14.3e3, rel=1e-3)
    assert values["c1"] == pytest.approx(74e-12, rel=1e-3)
    assert values["c2"] == pytest.approx(1.85e-12, rel=1e-3)
    assert values["r3"] == pytest.approx(20e3, rel=1e-3)
    assert values["c3"] == pytest.approx(1.4e-12, rel=1e-3)
    decade = fits.fit_filter(frequency, *network(frequency, c1=7.4e-12))
    assert decade["c1"] == pytest.approx(7.4e-12, rel=1e-3)


def test_filter_fit_rejects_another_network():
    frequency = np.logspace(3, 9, 121)
    vtune, nz, current = network(frequency)
    with pytest.raises(fits.FitError):
        fits.fit_filter(frequency, vtune, nz, current * (1 + 0.5 * (frequency > 1e6)))
    with pytest.raises(fits.FitError):
        fits.fit_filter(frequency[:20], *[x[:20] for x in network(frequency)])


def test_tune_window_thresholds_and_a_garbled_flag():
    vctrl = np.linspace(0, 1.2, 601)
    flag = np.where((vctrl > 0.2) & (vctrl < 1.0), 1.2, 0.0)
    low, high = fits.window(vctrl, flag, 1.2)
    assert low == pytest.approx(0.2, abs=3e-3) and high == pytest.approx(1.0, abs=3e-3)
    with pytest.raises(fits.FitError):
        fits.window(vctrl, 1.2 - flag, 1.2)
    with pytest.raises(fits.FitError):
        fits.window(vctrl, np.zeros_like(vctrl), 1.2)


def test_nominal_fit_file_says_it_is_generated():
    text = model.NOMINAL.read_text()
    assert "generated" in text.splitlines()[0]
    assert "scripts/trim_table.py" in text.splitlines()[0]


def test_a_missing_or_garbled_nominal_fit_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.nominal(tmp_path / "none.json")
    (tmp_path / "cut.json").write_text(model.NOMINAL.read_text()[:500])
    with pytest.raises(model.ModelError, match="not a nominal fit"):
        model.nominal(tmp_path / "cut.json")
    (tmp_path / "extra.json").write_text('{"fit": {"wobble": 1}}')
    with pytest.raises(model.ModelError, match="unknown fit fields"):
        model.nominal(tmp_path / "extra.json")


# CHARGE TABLE

LEADS = np.array([0.3, 0.58, 0.86, 1.14, 1.42, 1.7]) * 1e-9


def tabled(fit, excess_of_lead):
    """The fit with a charge table that gives every code excess_of_lead(lead) scaled by its
    DC UP current against code 8's."""
    row = np.array([excess_of_lead(lead) for lead in LEADS])
    scale = np.asarray(fit.icp_up) / fit.icp_up[8]
    return fit._replace(pulse_lead=LEADS, pulse_excess=scale[:, None] * row[None, :])


def straight(share, charge, reset, icp=100e-6):
    """The excess of a pump that delivers share of its DC UP current and charge at reset."""
    return lambda lead: (share - 1) * icp * (lead + reset) + charge


def test_a_straight_table_gives_the_lead_of_the_linear_pump():
    linear = synthetic()._replace(up_share=0.8, pulse_charge=2e-15, reset_s=0.4e-9)
    table = tabled(synthetic()._replace(reset_s=0.4e-9), straight(0.8, 2e-15, 0.4e-9))
    assert model.equilibrium_lead(table, 8, 0.6) == pytest.approx(
        model.equilibrium_lead(linear, 8, 0.6), rel=1e-9)
    assert model.pump_gain(table, 8, 0.6) == pytest.approx(80e-6, rel=1e-9)
    assert model.pump_gain(linear, 8, 0.6) == pytest.approx(80e-6, rel=1e-9)


def test_the_pump_gain_is_the_table_slope_at_the_lead():
    # 10 fC more for every ns of lead past a knot: the gain rises by 10 uA only past it
    before = tabled(synthetic(), lambda lead: 10e-6 * max(lead - 0.58e-9, 0.0))
    assert model.equilibrium_lead(before, 8, 0.6) == pytest.approx(105.8e-15 / 110e-6, rel=1e-9)
    assert model.pump_gain(before, 8, 0.6) == pytest.approx(110e-6, rel=1e-6)
    after = tabled(synthetic(), lambda lead: 10e-6 * max(lead - 1.42e-9, 0.0))
    assert model.equilibrium_lead(after, 8, 0.6) == pytest.approx(1e-9, rel=1e-9)
    assert model.pump_gain(after, 8, 0.6) == pytest.approx(100e-6, rel=1e-6)


@pytest.mark.parametrize("up_s, dn_s, lead", [(2e-9, 0.4e-9, 1.6e-9), (0.4e-9, 2e-9, 0.0),
                                              (1.3e-9, 0.5e-9, 0.8e-9)])
def test_filter_step_adds_the_table_at_the_lead(up_s, dn_s, lead):
    fit = tabled(synthetic(), lambda lead: 3e-15 + 4e-6 * lead)
    state = np.array([0.6, 0.6, 0.6])
    got = model.filter_step(fit, state, up_s, dn_s, 8, 8e-9)
    charge = np.dot([fit.c1, fit.c2, fit.c3], got - state)
    want = 100e-6 * (up_s - dn_s) - 100e-6 / 8 * 8e-9 + 3e-15 + 4e-6 * lead
    assert charge == pytest.approx(want, abs=1e-19)


def test_the_table_carries_on_straight_beyond_its_leads():
    fit = tabled(synthetic(), lambda lead: 5e-6 * lead)
    leads, charges = model.excess_table(model.check(fit), 8)
    assert np.interp(2.5e-9, leads, charges) == pytest.approx(12.5e-15, rel=1e-9)
    assert np.interp(0.1e-9, leads, charges) == pytest.approx(0.5e-15, rel=1e-9)


def spur_fit():
    return synthetic(top=6.09e9 + 8 * 47e6)._replace(reset_s=0.4e-9)


def test_a_straight_table_reproduces_the_spur_of_the_linear_pump():
    linear = spur_fit()._replace(up_share=0.92, pulse_charge=8e-15)
    table = tabled(spur_fit(), straight(0.92, 8e-15, 0.4e-9))
    frac = mash.frac_code(0.37)
    want, _ = model.fractional_spur(linear, 8, 8, 24, frac, cycles=1 << 14, settle=2000)
    got, _ = model.fractional_spur(table, 8, 8, 24, frac, cycles=1 << 14, settle=2000)
    assert got == pytest.approx(want, abs=0.5)


def test_a_curved_table_moves_the_spur():
    frac = mash.frac_code(0.37)
    flat = tabled(spur_fit(), straight(0.92, 8e-15, 0.4e-9))
    # the same charge and slope at the lock lead, 20 fC of bow over the table
    curve = straight(0.92, 8e-15, 0.4e-9)
    bowed = tabled(spur_fit(), lambda lead: curve(lead) + 20e-15 * ((lead - 1e-9) / 0.7e-9) ** 2)
    low, _ = model.fractional_spur(flat, 8, 8, 24, frac, cycles=1 << 14, settle=2000)
    high, _ = model.fractional_spur(bowed, 8, 8, 24, frac, cycles=1 << 14, settle=2000)
    assert high > low + 6
    assert model.fractional_spur(flat, 8, 8, 24, frac, cycles=1 << 14, settle=2000)[0] == low


@pytest.mark.parametrize("change, match", [
    ({"pulse_excess": np.zeros((32, 6))}, "pulse_excess needs its leads"),
    ({"pulse_lead": LEADS, "pulse_excess": np.zeros((32, 5))}, "pulse_excess has shape"),
    ({"pulse_lead": LEADS[::-1], "pulse_excess": np.zeros((32, 6))}, "rising grid"),
    ({"pulse_lead": LEADS * 10, "pulse_excess": np.zeros((32, 6))}, "first half period"),
    ({"pulse_lead": LEADS, "pulse_excess": np.full((32, 6), np.nan)}, "non-finite"),
    ({"pulse_lead": LEADS, "pulse_excess": np.zeros((32, 6)), "pulse_charge": 1e-15}, "not both"),
])
def test_a_garbled_charge_table_raises(change, match):
    with pytest.raises(ModelError, match=match):
        model.check(synthetic()._replace(**change))


def test_a_table_without_a_zero_charge_raises():
    fit = tabled(synthetic(), lambda lead: 1e-12)
    with pytest.raises(ModelError, match="no zero"):
        model.equilibrium_lead(fit, 8, 0.6)
