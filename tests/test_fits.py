import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from apafrac import fits, measure


def exponential(tau, rising=True, stop=2e-6, start=100e-9, step=1e-9):
    time = np.arange(0.0, stop + step / 2, step)
    shape = 1 - np.exp(-np.clip(time - start, 0, None) / tau)
    value = 0.6 * shape if rising else 0.6 + 0.3 * (1 - shape)
    return time, value


# SETTLING TIME

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("tau", [50e-9, 100e-9, 200e-9])
def test_settle_time_of_a_known_exponential(tau, rising):
    time, value = exponential(tau, rising)
    final = fits.final_value(time, value)
    assert final == pytest.approx(0.6, rel=2e-4)
    got = fits.settle_time(time, value, final, start=100e-9)
    exact = tau * math.log(50 if not rising else 100)
    assert got == pytest.approx(exact, rel=0.01)


def test_settle_time_tells_a_factor_of_two_in_the_time_constant():
    time, slow = exponential(200e-9)
    _, fast = exponential(100e-9)
    ratio = (fits.settle_time(time, slow, 0.6, start=100e-9)
             / fits.settle_time(time, fast, 0.6, start=100e-9))
    assert ratio == pytest.approx(2.0, rel=0.02)


def test_settle_time_counts_a_late_excursion():
    time, value = exponential(50e-9)
    value = value.copy()
    value[(time > 1.0e-6) & (time < 1.01e-6)] *= 1.03
    assert fits.settle_time(time, value, 0.6) == pytest.approx(1.01e-6, abs=2e-9)


def test_swing_overshoot_is_not_a_shortfall():
    time = np.linspace(0, 100e-9, 1001)
    swing = np.where(time < 20e-9, time / 20e-9 * 1.2, 0.8)
    assert fits.settle_time(time, swing, 0.8, share=0.1, below_only=True) == pytest.approx(
        20e-9 * 0.72 / 1.2, rel=0.01)
    assert fits.settle_time(time, swing, 0.8, share=0.1) == pytest.approx(20e-9, rel=0.01)


def test_a_record_that_never_settles_fails():
    time = np.linspace(0, 1e-6, 1001)
    ramp = 0.5 * time / time[-1]
    with pytest.raises(fits.FitError, match="still moves"):
        fits.final_value(time, ramp)
    with pytest.raises(fits.FitError, match="never settles"):
        fits.settle_time(time, ramp, 0.6)
    slow = 0.6 * (1 - np.exp(-time / 10e-6))
    with pytest.raises(fits.FitError, match="never settles"):
        fits.settle_time(time, slow, 0.6)


@pytest.mark.parametrize("final", [0.0, float("nan")])
def test_a_garbled_final_fails(final):
    time, value = exponential(100e-9)
    with pytest.raises(fits.FitError):
        fits.settle_time(time, value, final)


def bias_record(path, tau=100e-9, offsets=(0.0, 0.0, 0.0, 0.0)):
    """A bias run: en at 58 ns, currents and vmid settling with tau, and the groups off their
    final value by offsets[k] from the opening of search window k."""
    time = np.arange(0.0, fits.POWER_STOP + 0.5e-9, 1e-9)
    en_up = 58e-9
    shape = 1 - np.exp(-np.clip(time - en_up, 0, None) / tau)
    finals = [25e-6, 50e-6, 50e-6, 100e-6, 0.5]
    traces = [final * shape for final in finals]
    share = np.ones_like(time)
    for (opens, _), offset in zip(fits.search_windows(), offsets):
        share[time >= en_up + opens] = 1 + offset
    groups = [final * shape * share for final in (0.58, 0.74, 1.15)]
    en = np.where(time < en_up, 0.0, 1.2)
    rows = np.column_stack([c for trace in traces + groups + [en, np.full_like(time, 1.2)]
                            for c in (time, trace)])
    np.savetxt(path, rows)
    return time


@pytest.mark.parametrize("offsets, worst", [((0.0, -0.004, -0.001, 0.002), 1),
                                            ((0.001, 0.0, -0.002, 0.004), 3)])
def test_bias_figures_of_a_known_record(tmp_path, offsets, worst):
    path = tmp_path / "power.txt"
    bias_record(path, tau=100e-9, offsets=offsets)
    got = fits.bias_figures(path, 1.2, [0.58, 0.74, 1.15])
    assert got["en_s"] == pytest.approx(58e-9, abs=1e-9)
    for name in ("cp", "vco", "cml", "mmd", "vmid"):
        assert got["bias_s"][name] == pytest.approx(100e-9 * math.log(100), rel=0.02)
    assert got["window_errors"] == pytest.approx(offsets, abs=2e-6)
    assert got["worst_window"] == worst
    assert got["group_error"] == pytest.approx(offsets[worst], rel=1e-3)
    assert not any(math.isinf(t) for t in got["groups_s"])


def test_bias_figures_tell_a_factor_of_two(tmp_path):
    bias_record(tmp_path / "slow.txt", tau=200e-9)
    bias_record(tmp_path / "fast.txt", tau=100e-9)
    slow = fits.bias_figures(tmp_path / "slow.txt", 1.2, [0.58, 0.74, 1.15])
    fast = fits.bias_figures(tmp_path / "fast.txt", 1.2, [0.58, 0.74, 1.15])
    assert slow["bias_s"]["cp"] / fast["bias_s"]["cp"] == pytest.approx(2.0, rel=0.02)


def test_a_cut_power_record_fails(tmp_path):
    time = np.arange(0.0, fits.POWER_STOP * 0.8, 1e-9)
    rows = np.column_stack([c for _ in range(10) for c in (time, np.ones_like(time))])
    path = tmp_path / "power.txt"
    np.savetxt(path, rows)
    with pytest.raises(measure.MeasureError, match="before the planned stop"):
        fits.bias_figures(path, 1.2, [0.58, 0.74, 1.15])
    with pytest.raises(measure.MeasureError, match="missing"):
        fits.bias_figures(tmp_path / "none.txt", 1.2, [0.58, 0.74, 1.15])
    bias_record(tmp_path / "good.txt")
    with pytest.raises(fits.FitError, match="positive"):
        fits.bias_figures(tmp_path / "good.txt", 1.2, [0.58, 0.74])


# TANK START

def tank_record(path, frequency=6.1e9, rise=3e-9, swing=0.8):
    time = np.arange(0.0, fits.TANK_STOP + 0.5e-12, 1e-12)
    envelope = swing * np.clip(time / rise, 0.0, 1.0)
    wave = envelope * np.sin(2 * np.pi * frequency * time)
    rows = np.column_stack([time, 0.6 + wave / 2, time, 0.6 - wave / 2])
    np.savetxt(path, rows)


def test_tank_figures_of_a_known_start(tmp_path):
    tank_record(tmp_path / "slow.txt", rise=6e-9)
    tank_record(tmp_path / "fast.txt", frequency=6.2e9, rise=3e-9)
    start, swing, frequency = fits.tank_figures(tmp_path / "fast.txt")
    assert swing == pytest.approx(0.8, rel=0.01)
    assert frequency == pytest.approx(6.2e9, rel=1e-5)
    assert start == pytest.approx(0.9 * 3e-9, abs=0.2e-9)
    slow = fits.tank_figures(tmp_path / "slow.txt")
    assert slow[0] / start == pytest.approx(2.0, rel=0.1)
    assert slow[2] == pytest.approx(6.1e9, rel=1e-5)


def test_a_cut_tank_record_fails(tmp_path):
    time = np.arange(0.0, fits.TANK_STOP / 2, 1e-12)
    np.savetxt(tmp_path / "tank.txt", np.column_stack([time, time, time, time]))
    with pytest.raises(measure.MeasureError, match="before the planned stop"):
        fits.tank_figures(tmp_path / "tank.txt")


# GROUP-BIAS SENSITIVITY

def test_group_sensitivity_recovers_a_known_slope():
    error = np.linspace(-0.05, 0.0, 11)
    frequency = 6.1e9 + 2.0e9 * error
    assert fits.group_sensitivity(error, frequency) == pytest.approx(2.0e9, rel=1e-6)
    assert fits.group_sensitivity(error, 6.1e9 - 2.0e9 * error) == pytest.approx(-2.0e9, rel=1e-6)
    assert fits.group_sensitivity([0.0, -0.02], [6.1e9, 6.06e9]) == pytest.approx(2.0e9, rel=1e-6)


def test_group_sensitivity_needs_a_moving_bias():
    with pytest.raises(fits.FitError, match="moved only"):
        fits.group_sensitivity(np.full(5, -0.001), np.full(5, 6.1e9))
    with pytest.raises(fits.FitError, match="finite"):
        fits.group_sensitivity([0.0, -0.02], [6.1e9, float("nan")])


# PUMP PULSES

GRID = np.linspace(0.0, 1.2, 25)
UP = np.full(GRID.size, 100e-6)
DN = np.full(GRID.size, 96e-6)
SINK = np.full(GRID.size, 12.5e-6)


def pulse_runs(share, charge, reset, leads=(0.8e-9, 1.3e-9), vctrl=(0.42, 0.47)):
    runs = []
    for lead, v in zip(leads, vctrl):
        delivered = (share * 100e-6 * (lead + reset) - 96e-6 * reset - (12.5e-6 + 1e-9) / 125e6
                     + charge)
        runs.append({"lead": lead, "reset": reset, "vctrl": v, "charge": delivered})
    return runs


@pytest.mark.parametrize("share, charge", [(0.9, 5e-15), (0.9, -5e-15), (1.1, 0.0)])
def test_pulse_share_recovers_a_known_pump(share, charge):
    got = fits.pulse_share(pulse_runs(share, charge, 0.42e-9), GRID, UP, DN, SINK, 1e-9)
    assert got[0] == pytest.approx(share, rel=1e-9)
    assert got[1] == pytest.approx(charge, abs=1e-20)
    assert got[2] == pytest.approx(0.42e-9, rel=1e-12)


def test_pulse_share_tells_a_factor_of_two():
    low = fits.pulse_share(pulse_runs(0.6, 0.0, 0.4e-9), GRID, UP, DN, SINK, 0.0)[0]
    high = fits.pulse_share(pulse_runs(1.2, 0.0, 0.4e-9), GRID, UP, DN, SINK, 0.0)[0]
    assert high / low == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(fits.FitError, match="implausible"):
        fits.pulse_share(pulse_runs(2.0, 0.0, 0.4e-9), GRID, UP, DN, SINK, 0.0)


def test_pulse_share_needs_two_spread_runs():
    runs = pulse_runs(0.9, 0.0, 0.4e-9)
    with pytest.raises(fits.FitError, match="two runs"):
        fits.pulse_share(runs[:1], GRID, UP, DN, SINK, 0.0)
    close = pulse_runs(0.9, 0.0, 0.4e-9, leads=(1.0e-9, 1.1e-9))
    with pytest.raises(fits.FitError, match="spread"):
        fits.pulse_share(close, GRID, UP, DN, SINK, 0.0)
    with pytest.raises(fits.FitError, match="reset"):
        fits.pulse_share(pulse_runs(0.9, 0.0, 0.0), GRID, UP, DN, SINK, 0.0)


def pulse_record(path, lead, reset, current, stop=None):
    """A pulse run on one time scale: ref and fdiv edges, DN high for reset from each fdiv
    edge, and a constant current into the filter."""
    period = 1 / fits.F_REF
    stop = stop or fits.PULSE_COMPARE + fits.PULSE_CYCLES * period
    time = np.arange(0.0, stop + 1e-12, 5e-12)
    phase = np.mod(time - fits.PULSE_FIRST, period)
    ref = np.where(phase < period / 2, 1.2, 0.0)
    late = np.mod(time - fits.PULSE_FIRST - lead, period)
    fdiv = np.where(late < period / 2, 1.2, 0.0)
    dn = np.where(late < reset, 1.2, 0.0)
    rows = np.column_stack([time, np.full_like(time, current), np.full_like(time, 0.45), ref,
                            fdiv, dn])
    np.savetxt(path, rows)


def test_pulse_figures_of_a_known_record(tmp_path):
    pulse_record(tmp_path / "pulse.txt", 1.1e-9, 0.42e-9, 2e-6)
    got = fits.pulse_figures(tmp_path / "pulse.txt", 1.2)
    assert got["charge"] == pytest.approx(2e-6 / fits.F_REF, rel=1e-3)
    assert got["lead"] == pytest.approx(1.1e-9, abs=5e-12)
    assert got["reset"] == pytest.approx(0.42e-9, abs=5e-12)
    assert got["vctrl"] == pytest.approx(0.45)
    pulse_record(tmp_path / "sink.txt", 1.1e-9, 0.42e-9, -4e-6)
    assert fits.pulse_figures(tmp_path / "sink.txt", 1.2)["charge"] == pytest.approx(
        -2 * got["charge"], rel=1e-3)


def test_a_cut_pulse_record_fails(tmp_path):
    pulse_record(tmp_path / "cut.txt", 1.1e-9, 0.42e-9, 2e-6, stop=100e-9)
    with pytest.raises(measure.MeasureError, match="before the planned stop"):
        fits.pulse_figures(tmp_path / "cut.txt", 1.2)
    with pytest.raises(measure.MeasureError, match="missing"):
        fits.pulse_figures(tmp_path / "none.txt", 1.2)


def test_pulse_deck_places_fdiv_and_the_trim_bits():
    deck = fits.pulse_deck("* tt\n", "", 1.2, 6, 0.8e-9, 0.45, 0.4e-12, "pulse_800ps")
    assert deck.startswith("pulse_800ps\n")
    assert "Vref ref_src 0 pulse(0 1.2 1e-09 " in deck
    assert "Vfdiv fdiv_src 0 pulse(0 1.2 1.8e-09 " in deck
    levels = [line.split()[-1] for line in deck.splitlines() if line.startswith("Vtrim")]
    assert levels == ["0.0", "1.2", "1.2", "0.0", "0.0"]
    assert "trtol=1 " in deck


# BAND CURVES

def tank_curves(bank=5e-15, varactor=2.2e-13, fixed=6.0e-13, inductance=1.0e-9):
    """Curves of an ideal tank: the bank adds `bank` a code, the varactor falls with vtune."""
    vtune = np.array(fits.VTUNES)
    capacitance = (fixed + bank * np.arange(16)[:, None]
                   + varactor * np.exp(-vtune / 0.5)[None, :])
    return 1 / (2 * np.pi * np.sqrt(inductance * capacitance))


def test_interpolated_curves_of_an_ideal_tank():
    curves = tank_curves()
    got = fits.interpolate_curves({0: curves[0], 15: curves[15]},
                                  {band: curves[band][0] for band in range(1, 15)})
    assert np.max(np.abs(got - curves)) < 1.0
    slopes = np.diff(got, axis=1) / np.diff(curves, axis=1)
    assert np.max(np.abs(slopes - 1)) < 1e-6


def test_interpolated_curves_follow_the_point_in_either_order():
    curves = tank_curves()
    points = {band: curves[band][0] for band in range(1, 15)}
    points[5] = curves[10][0]
    got = fits.interpolate_curves({15: curves[15], 0: curves[0]}, points)
    assert np.max(np.abs(got[5] - curves[10])) < 1.0
    assert np.max(np.abs(got[10] - curves[10])) < 1.0
    assert np.max(np.abs(got[5] - curves[5])) > 50e6


def test_interpolated_curves_need_every_band():
    curves = tank_curves()
    points = {band: curves[band][0] for band in range(1, 14)}
    with pytest.raises(fits.FitError, match="band 14 has neither"):
        fits.interpolate_curves({0: curves[0], 15: curves[15]}, points)
    points[14] = float("nan")
    with pytest.raises(fits.FitError, match="implausible point"):
        fits.interpolate_curves({0: curves[0], 15: curves[15]}, points)
    points[14] = curves[14][0]
    with pytest.raises(fits.FitError, match="no whole curve"):
        fits.interpolate_curves({0: curves[0][:5], 15: curves[15]}, points)
    with pytest.raises(fits.FitError, match="two reference bands"):
        fits.interpolate_curves({0: curves[0]}, points)


def bank_points(weights=(0.0101, 0.0204, 0.0398, 0.0781), bow=0.03, top=6.3e9):
    """Points of a bank whose bits add weights to the capacitance, with a bow of the law."""
    points = {}
    for code in range(16):
        x = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        points[code] = top / math.sqrt(1 + x + bow * x * x)
    return points


def test_bank_frequencies_of_a_known_bank():
    points = bank_points()
    got = fits.bank_frequencies({code: points[code] for code in (0, 1, 2, 4, 8, 15)})
    assert np.max(np.abs(got - [points[code] for code in range(16)])) < 1.0


def test_bank_frequencies_tell_the_bow():
    bowed = bank_points(bow=0.06)
    got = fits.bank_frequencies({code: bowed[code] for code in (0, 1, 2, 4, 8, 15)})
    assert np.max(np.abs(got - [bowed[code] for code in range(16)])) < 1.0
    straight = bank_points(bow=0.0)
    assert abs(got[7] - straight[7]) > 0.5e6
    # a bow of the other sign moves the middle codes the other way
    other = fits.bank_frequencies({code: bank_points(bow=-0.03)[code]
                                   for code in (0, 1, 2, 4, 8, 15)})
    assert (other[7] - straight[7]) * (got[7] - straight[7]) < 0


def test_bank_frequencies_refuse_missing_and_garbled_points():
    points = bank_points()
    used = {code: points[code] for code in (0, 1, 2, 4, 8, 15)}
    with pytest.raises(fits.FitError, match="missing \\[8\\]"):
        fits.bank_frequencies({code: value for code, value in used.items() if code != 8})
    with pytest.raises(fits.FitError, match="implausible point"):
        fits.bank_frequencies({**used, 4: float("nan")})
    with pytest.raises(fits.FitError, match="do not each lower"):
        fits.bank_frequencies({**used, 2: points[0] * 1.01})
    with pytest.raises(fits.FitError, match="do not each lower"):
        fits.bank_frequencies({**used, 15: points[8]})


def test_checked_points_fail_off_the_curve():
    curves = tank_curves()
    vtunes = fits.VTUNES[:2]
    got = fits.checked_points(curves, 7, vtunes, curves[7][:2] + 0.2e6)
    assert [point[0] for point in got] == vtunes
    assert [point[1] - point[2] for point in got] == pytest.approx([0.2e6, 0.2e6])
    with pytest.raises(fits.FitError, match="band 7 at 0.25 V"):
        fits.checked_points(curves, 7, vtunes, curves[7][:2] + [0.0, -0.6e6])
    with pytest.raises(fits.FitError, match="finite measured point"):
        fits.checked_points(curves, 7, vtunes, curves[7][:1])
    with pytest.raises(fits.FitError, match="not a curve point"):
        fits.checked_points(curves, 7, [0.2, 0.27], curves[7][:2])


# CHARGE TABLE

def test_charge_schedule_settles_then_steps_through_the_leads():
    cycles, index = fits.charge_schedule()
    assert len(cycles) == fits.CHARGE_BEFORE + len(index)
    assert index[:fits.CHARGE_SETTLED] == [-1] * fits.CHARGE_SETTLED
    rounds = [0, 1, 2, 3, 4, 5, 5, 4, 3, 2, 1, 0] * (fits.CHARGE_ROUNDS // 2)
    assert index[fits.CHARGE_SETTLED:] == rounds
    assert cycles[fits.CHARGE_BEFORE + fits.CHARGE_SETTLED + 2] == fits.CHARGE_LEADS[2]
    assert cycles[fits.CHARGE_BEFORE] == pytest.approx(1.0e-9)
    assert fits.CHARGE_LEADS[0] == pytest.approx(0.3e-9)
    assert fits.CHARGE_LEADS[-1] == pytest.approx(1.7e-9)


def test_pulse_deck_places_each_fdiv_edge_at_its_lead():
    deck = fits.pulse_deck("* tt\n", "", 1.2, 6, [0.5e-9, 1.5e-9], 0.45, 0.4e-12, "table",
                           cycles=2)
    line = next(line for line in deck.splitlines() if line.startswith("Vfdiv"))
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    rises = [t - fits.PULSE_EDGE for t, a, b in zip(times[1:], levels[:-1], levels[1:])
             if a == 0 and b == 1.2]
    assert rises == pytest.approx([fits.PULSE_FIRST + 0.5e-9,
                                   fits.PULSE_FIRST + 8e-9 + 1.5e-9], abs=1e-15)


def table_record(path, leads, reset, excess, stop_cycles=None, up=100e-6, dn=96e-6,
                 sink=12.5e-6, step=2e-12):
    """A pulse run with each comparison at its own lead: UP from ref to the reset, DN for the
    reset from fdiv, the sink always, and excess(lead) spread over the reset."""
    period = 1 / fits.F_REF
    count = stop_cycles or len(leads)
    stop = fits.PULSE_COMPARE + count * period
    time = np.arange(0.0, stop + step / 2, step)
    ref = np.zeros_like(time)
    fdiv = np.zeros_like(time)
    dn_wave = np.zeros_like(time)
    current = np.full_like(time, -sink)
    for k, lead in enumerate(leads):
        edge = fits.PULSE_COMPARE + k * period
        ref[(time >= edge) & (time < edge + period / 2)] = 1.2
        fdiv[(time >= edge + lead) & (time < edge + lead + period / 2)] = 1.2
        pulse = (time >= edge + lead) & (time < edge + lead + reset)
        dn_wave[pulse] = 1.2
        current[(time >= edge) & (time < edge + lead + reset)] += up
        current[pulse] += -dn + excess(lead) / reset
    rows = np.column_stack([time, current, np.full_like(time, 0.45), ref, fdiv, dn_wave])
    np.savetxt(path, rows)


def test_comparison_figures_and_table_of_a_known_record(tmp_path):
    cycles, index = fits.charge_schedule()
    leads = cycles[fits.CHARGE_BEFORE:]

    def curved(lead):
        return -5e-15 + 20e-15 * (lead / 1e-9 - 1) ** 2

    table_record(tmp_path / "table.txt", leads, 0.4e-9, curved)
    figures = fits.comparison_figures(tmp_path / "table.txt", 1.2, len(index))
    assert figures["lead"] == pytest.approx(leads, abs=3e-12)
    assert figures["reset"] == pytest.approx(0.4e-9, abs=3e-12)
    table = fits.charge_table(figures, index, GRID, UP, DN, SINK, 0.0)
    assert table["lead"] == pytest.approx(fits.CHARGE_LEADS, abs=3e-12)
    want = [curved(lead) for lead in fits.CHARGE_LEADS]
    assert table["excess"] == pytest.approx(want, abs=0.3e-15)
    assert table["up"] == pytest.approx(100e-6)
    assert table["spread"] < 0.3e-15


def test_charge_table_tells_a_factor_of_two_and_a_swapped_schedule(tmp_path):
    cycles, index = fits.charge_schedule()
    leads = cycles[fits.CHARGE_BEFORE:]
    table_record(tmp_path / "one.txt", leads, 0.4e-9, lambda lead: 4e-15 * lead / 1e-9)
    table_record(tmp_path / "two.txt", leads, 0.4e-9, lambda lead: 8e-15 * lead / 1e-9)
    one = fits.charge_table(fits.comparison_figures(tmp_path / "one.txt", 1.2, len(index)),
                            index, GRID, UP, DN, SINK, 0.0)
    two = fits.charge_table(fits.comparison_figures(tmp_path / "two.txt", 1.2, len(index)),
                            index, GRID, UP, DN, SINK, 0.0)
    assert two["excess"] == pytest.approx(2 * one["excess"], rel=0.05)
    swapped = [5 - k if k >= 0 else k for k in index]
    with pytest.raises(fits.FitError, match="do not rise"):
        fits.charge_table(fits.comparison_figures(tmp_path / "one.txt", 1.2, len(index)),
                          swapped, GRID, UP, DN, SINK, 0.0)
    with pytest.raises(fits.FitError, match="schedule"):
        fits.charge_table(fits.comparison_figures(tmp_path / "one.txt", 1.2, len(index)),
                          index[:-1], GRID, UP, DN, SINK, 0.0)


def test_a_cut_table_record_fails(tmp_path):
    cycles, index = fits.charge_schedule()
    table_record(tmp_path / "cut.txt", cycles[fits.CHARGE_BEFORE:][:10], 0.4e-9, lambda lead: 0.0)
    with pytest.raises(measure.MeasureError, match="before the planned stop"):
        fits.comparison_figures(tmp_path / "cut.txt", 1.2, len(index))


def test_scaled_excess_carries_the_table_by_the_up_current():
    icp = 50e-6 + 6.25e-6 * np.arange(32)
    tables = {6: {"lead": np.array([0.3e-9, 1.7e-9]), "excess": np.array([-4e-15, 4e-15]),
                  "up": icp[6]},
              9: {"lead": np.array([0.3e-9, 1.7e-9]), "excess": np.array([-8e-15, 8e-15]),
                  "up": icp[9]}}
    leads, excess = fits.scaled_excess(tables, icp)
    assert leads == pytest.approx([0.3e-9, 1.7e-9])
    assert excess[6] == pytest.approx([-4e-15, 4e-15])
    assert excess[9] == pytest.approx([-8e-15, 8e-15])
    assert excess[0] / icp[0] == pytest.approx(excess[6] / icp[6])
    assert excess[31] / icp[31] == pytest.approx(excess[9] / icp[9])
    want = 2 / 3 * excess[6] / icp[6] + 1 / 3 * excess[9] / icp[9]
    assert excess[7] / icp[7] == pytest.approx(want)
    with pytest.raises(fits.FitError, match="one or two codes"):
        fits.scaled_excess({**tables, 7: tables[6]}, icp)


# PUMP TABLE SWEEP

def test_pump_sources_step_every_code_state_and_point(tmp_path):
    # the index sources alone in ngspice, with loads in place of the pump
    codes = 4
    last = fits.pump_index(codes) - 1
    deck = (f"pump sweep sources\n{fits.pump_sources(1.2)}"
            + "".join(f"R{n} {n} 0 1k\n" for n in ("up_src", "upb_src", "dn_src", "dnb_src"))
            + "".join(f"Rt{b} trim{b} 0 1k\n" for b in range(5))
            + "Vctrl vctrl vdrv 0\nRctrl vctrl 0 1k\n.control\n"
            + f"dc Vidx 0 {last} 1\nwrdata sweep.txt v(vctrl) v(up_src) v(dn_src) v(upb_src) "
            + " ".join(f"v(trim{b})" for b in range(5)) + "\nquit\n.endc\n.end\n")
    (tmp_path / "sweep.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp_path, check=True, capture_output=True)
    columns = measure.read_table(tmp_path / "sweep.txt")
    index, vctrl, up, dn, upb = columns[0], columns[1], columns[3], columns[5], columns[7]
    trims = columns[9::2]
    assert np.array_equal(index, np.arange(last + 1))
    grid = fits.pump_grid(1.2)
    for code in range(codes):
        for state, (want_up, want_dn) in enumerate(((0, 0), (1, 0), (0, 1))):
            at = slice(fits.pump_index(code, state), fits.pump_index(code, state + 1))
            assert np.allclose(vctrl[at], grid, atol=1e-9)
            assert np.allclose(up[at], 1.2 * want_up) and np.allclose(dn[at], 1.2 * want_dn)
            assert np.allclose(upb[at], 1.2 * (1 - want_up))
            for bit in range(5):
                assert np.allclose(trims[bit][at], 1.2 * (code >> bit & 1))


def sweep_record(codes=3):
    grid = fits.pump_grid(1.2)
    index = np.arange(fits.pump_index(codes), dtype=float)
    code, rest = np.divmod(index, 3 * grid.size)
    state, step = np.divmod(rest, grid.size)
    current = 1e-6 * code + 1e-3 * state + 1e-9 * step
    return index, current, np.tile(grid, 3 * codes), grid


def test_pump_sweep_places_each_point_by_code_and_state():
    index, current, vctrl, grid = sweep_record()
    table = fits.pump_sweep(index, current, vctrl, grid, codes=3)
    assert table["none"][2, 5] == pytest.approx(2e-6 + 5e-9)
    assert table["up"][1, 0] == pytest.approx(1e-6 + 1e-3)
    assert table["dn"][0, 24] == pytest.approx(2e-3 + 24e-9)
    assert table["up"].shape == (3, grid.size)


def test_a_cut_or_misstepped_pump_sweep_fails():
    index, current, vctrl, grid = sweep_record()
    with pytest.raises(fits.FitError):
        fits.pump_sweep(index[:-1], current[:-1], vctrl[:-1], grid, codes=3)
    with pytest.raises(fits.FitError):
        fits.pump_sweep(index, current, vctrl[::-1], grid, codes=3)
    with pytest.raises(fits.FitError):
        fits.pump_sweep(index, current, vctrl, grid, codes=4)


# CURVE MOVED ONTO A HELD POINT

HELD_GRID = np.array([0.4, 0.45, 0.5, 0.55])
HELD_STAIRCASE = np.array([6.141e9, 6.154e9, 6.167e9, 6.180e9])


@pytest.mark.parametrize("share", [100e-6, -100e-6])
def test_anchored_curve_passes_through_the_held_point(share):
    at = float(np.interp(0.478, HELD_GRID, HELD_STAIRCASE))
    moved = fits.anchored_curve(HELD_GRID, HELD_STAIRCASE, 0.478, at * (1 + share))
    assert float(np.interp(0.478, HELD_GRID, moved)) == pytest.approx(at * (1 + share), rel=1e-9)
    assert moved - HELD_STAIRCASE == pytest.approx(np.full(4, at * share), rel=1e-6)


def test_anchored_curve_tells_a_factor_of_two():
    at = float(np.interp(0.478, HELD_GRID, HELD_STAIRCASE))
    moved = fits.anchored_curve(HELD_GRID, HELD_STAIRCASE, 0.478, at + 2 * 0.4e6)
    assert float(np.interp(0.478, HELD_GRID, moved)) - at == pytest.approx(0.8e6, rel=1e-6)


@pytest.mark.parametrize("case", [
    dict(vtune=0.6),
    dict(held=float("nan")),
    dict(held=-6.16e9),
    dict(held=6.16e9 * (1 + 6e-3)),
    dict(frequencies=HELD_STAIRCASE[:3]),
    dict(frequencies=np.array([6.141e9, np.nan, 6.167e9, 6.180e9])),
    dict(vtunes=HELD_GRID[::-1]),
])
def test_a_garbled_anchor_fails(case):
    arguments = dict(vtunes=HELD_GRID, frequencies=HELD_STAIRCASE, vtune=0.478,
                     held=float(np.interp(0.478, HELD_GRID, HELD_STAIRCASE)))
    arguments.update(case)
    with pytest.raises(fits.FitError):
        fits.anchored_curve(**arguments)


# PUMP OUTPUT LIMITS

def held_sweeps(folder, floors=(0.222, 0.216), tops=(1.19, 1.18), vdd=1.2):
    """Held DN and UP sweeps of two trim codes: DN pulls 64 or 285 uA down to its floor and
    nothing under it, UP pushes until it falls through zero at its top."""
    volts = np.round(np.arange(0.0, vdd + 1e-9, fits.LIMIT_STEP), 6)
    for code, floor, top, icp in zip(fits.LIMIT_CODES, floors, tops, (64e-6, 285e-6)):
        pull = np.where(volts > floor, icp, 0.0)
        push = icp * (top - volts) / (top - 0.5)
        np.savetxt(Path(folder) / f"limit_floor_{code}.txt", np.column_stack((volts, -pull)))
        np.savetxt(Path(folder) / f"limit_top_{code}.txt", np.column_stack((volts, push)))
    return volts


def test_limits_deck_sweeps_dn_then_up_at_each_code():
    text = fits.limits_deck("* tt\n", "", 1.2)
    lines = text.splitlines()
    assert "Vctrl vctrl 0 0.5" in lines and "Vpre preset 0 0" in lines
    assert "xpump up upb dn dnb ibg_cp trim0 trim1 trim2 trim3 trim4 en preset vmid vctrl " \
           "tune_ok vdd vss pump" in lines
    control = lines[lines.index(".control"):]
    assert sum(line.startswith("dc Vctrl 0 1.2 ") for line in control) == 4
    code31 = control.index("alter Vtrim4 dc = 1.2")
    floor = control.index("wrdata limit_floor_31.txt i(Vctrl)")
    assert code31 < floor
    assert control[floor - 5:floor - 1] == ["alter Vup dc = 0.0", "alter Vupb dc = 1.2",
                                            "alter Vdn dc = 1.2", "alter Vdnb dc = 0.0"]
    top = control.index("wrdata limit_top_31.txt i(Vctrl)")
    assert control[top - 5:top - 1] == ["alter Vup dc = 1.2", "alter Vupb dc = 0.0",
                                        "alter Vdn dc = 0.0", "alter Vdnb dc = 1.2"]


def test_floor_and_top_of_known_sweeps():
    volts = np.round(np.arange(0.0, 1.2 + 1e-9, 0.002), 6)
    # a sink in triode under 0.1 V: 1 % of 100 uA is reached at 1 mV
    triode = -100e-6 * np.clip(volts / 0.1, 0.0, 1.0)
    assert fits.floor_of(volts, triode, 0.5) == pytest.approx(1e-3, abs=1e-6)
    assert fits.floor_of(volts, 2 * triode, 0.5) == pytest.approx(1e-3, abs=1e-6)
    cut = np.where(volts > 0.231, -100e-6, 0.0)
    assert fits.floor_of(volts, cut, 0.5) == pytest.approx(0.23, abs=2e-3)
    push = 50e-6 * (1.19 - volts)
    assert fits.top_of(volts, push, 0.5) == pytest.approx(1.19, abs=1e-9)
    assert fits.top_of(volts, 2 * push, 0.5) == pytest.approx(1.19, abs=1e-9)


@pytest.mark.parametrize("floors, tops, codes", [((0.222, 0.216), (1.19, 1.18), (31, 0)),
                                                 ((0.216, 0.222), (1.18, 1.19), (0, 31))])
def test_limits_take_the_lowest_floor_and_highest_top(tmp_path, floors, tops, codes):
    held_sweeps(tmp_path, floors, tops)
    found = fits.read_limits(tmp_path, {"limit_vmid": 0.5}, 1.2)
    assert found["floor"] == pytest.approx(0.216, abs=2e-3) and found["floor_code"] == codes[0]
    assert found["top"] == pytest.approx(1.19, abs=1e-6) and found["top_code"] == codes[1]
    assert found["vmid"] == pytest.approx(0.5)


@pytest.mark.parametrize("case", ["missing", "cut", "nan", "sign", "no vmid", "no top"])
def test_a_missing_or_garbled_limit_fails(tmp_path, case):
    volts = held_sweeps(tmp_path)
    found = {"limit_vmid": 0.5}
    path = tmp_path / "limit_floor_31.txt"
    if case == "missing":
        path.unlink()
    elif case == "cut":
        path.write_text("\n".join(path.read_text().splitlines()[:300]) + "\n")
    elif case == "nan":
        data = np.loadtxt(path)
        data[400, 1] = np.nan
        np.savetxt(path, data)
    elif case == "sign":
        data = np.loadtxt(path)
        np.savetxt(path, np.column_stack((data[:, 0], -data[:, 1])))
    elif case == "no vmid":
        found = {}
    elif case == "no top":
        np.savetxt(tmp_path / "limit_top_0.txt", np.column_stack((volts, np.full(volts.size, 1e-6))))
    with pytest.raises((fits.FitError, measure.MeasureError)):
        fits.read_limits(tmp_path, found, 1.2)


# TUNE_OK WINDOW AT THE LIMIT CODES

def window_sweeps(folder, lows=(0.239, 0.245), highs=(0.909, 0.907), vdd=1.14):
    volts = np.round(np.arange(0.0, vdd + 1e-9, fits.LIMIT_STEP), 6)
    for code, low, high in zip(fits.LIMIT_CODES, lows, highs):
        flag = np.where((volts > low) & (volts < high), vdd, 0.0)
        np.savetxt(Path(folder) / f"limit_window_{code}.txt", np.column_stack((volts, flag)))
    return volts


def test_limits_deck_sweeps_the_window_with_neither_held():
    text = fits.limits_deck("* tt\n", "", 1.2, window=True)
    control = text.splitlines()[text.splitlines().index(".control"):]
    assert sum(line.startswith("dc Vctrl 0 1.2 ") for line in control) == 6
    for code in fits.LIMIT_CODES:
        at = control.index(f"wrdata limit_window_{code}.txt v(tune_ok)")
        assert control[at - 5:at - 1] == ["alter Vup dc = 0.0", "alter Vupb dc = 1.2",
                                          "alter Vdn dc = 0.0", "alter Vdnb dc = 1.2"]
    assert "limit_window" not in fits.limits_deck("* tt\n", "", 1.2)


@pytest.mark.parametrize("lows, highs, codes", [((0.239, 0.245), (0.909, 0.907), (31, 31)),
                                                ((0.245, 0.239), (0.907, 0.909), (0, 0)),
                                                ((0.245, 0.239), (0.909, 0.907), (0, 31))])
def test_window_takes_the_highest_low_and_lowest_high(tmp_path, lows, highs, codes):
    window_sweeps(tmp_path, lows, highs)
    found = fits.read_window(tmp_path, 1.14)
    assert found["tune_low"] == pytest.approx(0.245, abs=2e-3)
    assert found["tune_high"] == pytest.approx(0.907, abs=2e-3)
    assert (found["tune_low_code"], found["tune_high_code"]) == codes


@pytest.mark.parametrize("case", ["missing", "cut", "garbled", "no window", "two windows"])
def test_a_missing_or_garbled_window_fails(tmp_path, case):
    volts = window_sweeps(tmp_path)
    path = tmp_path / "limit_window_0.txt"
    if case == "missing":
        path.unlink()
    elif case == "cut":
        path.write_text("\n".join(path.read_text().splitlines()[:300]) + "\n")
    elif case == "garbled":
        path.write_text(path.read_text().replace("e", "x", 5))
    elif case == "no window":
        np.savetxt(path, np.column_stack((volts, np.zeros(volts.size))))
    elif case == "two windows":
        flag = np.where((volts > 0.25) & (volts < 0.4) | (volts > 0.6) & (volts < 0.9), 1.14, 0.0)
        np.savetxt(path, np.column_stack((volts, flag)))
    with pytest.raises((fits.FitError, measure.MeasureError)):
        fits.read_window(tmp_path, 1.14)
