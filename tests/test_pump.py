import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from apafrac import spice
from apafrac.measure import MeasureError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "pump.py"
_spec = importlib.util.spec_from_file_location("pump_bench", BENCH)
pump = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pump)

F_REF = 125e6


def ripple(cycles=100, drift=2e-3 / 1e-6, first=800e-6, third=150e-6, seed=7):
    # uneven time steps, as ngspice writes them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(20e-12, 120e-12, int(cycles * 8e-9 / 60e-12) + 200)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= cycles / F_REF + 2e-9]
    w = 2 * math.pi * F_REF
    v = 0.6 + drift * t + first * np.sin(w * t + 0.3) + third * np.cos(3 * w * t - 1.1)
    return t, v


# RIPPLE AND SPUR

def test_ripple_recovers_each_harmonic():
    t, v = ripple()
    amplitudes = pump.ripple_harmonics(t, v, F_REF, 1e-9, 96, count=4)
    assert amplitudes[0] == pytest.approx(800e-6, rel=0.01)
    assert amplitudes[1] < 5e-6
    assert amplitudes[2] == pytest.approx(150e-6, rel=0.02)
    assert amplitudes[3] < 5e-6


def test_ripple_drift_does_not_leak():
    t, v = ripple(first=0.0, third=0.0, drift=20e-3 / 1e-6)
    assert np.max(pump.ripple_harmonics(t, v, F_REF, 1e-9, 96)) < 2e-6


def test_ripple_window_must_lie_inside_the_record():
    t, v = ripple(cycles=50)
    with pytest.raises(pump.PumpError):
        pump.ripple_harmonics(t, v, F_REF, 1e-9, 60)


def test_spur_against_hand_value():
    # 212 MHz/V and 765 uV at 125 MHz: beta = 212e6 * 765e-6 / 125e6 = 1.2974e-3,
    # sideband beta/2 = 6.487e-4 = -63.76 dBc at the oscillator
    assert pump.spur_dbc(212e6, [765e-6], F_REF)[0] == pytest.approx(-63.76, abs=0.02)


def test_spur_of_a_harmonic_is_divided_by_its_number():
    first, second = pump.spur_dbc(212e6, [765e-6, 765e-6], F_REF)
    assert first - second == pytest.approx(20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("amplitudes, harmonic", [([400e-6, 900e-6], 2), ([900e-6, 400e-6], 1)])
def test_worst_spur_in_either_order(amplitudes, harmonic):
    spur, found = pump.reference_spur(212e6, amplitudes, F_REF)
    assert found == harmonic
    assert spur == pytest.approx(max(pump.spur_dbc(212e6, amplitudes, F_REF)))


def test_output_spur_is_six_db_under_the_oscillator():
    assert pump.OUTPUT_DB == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("kvco, amplitudes", [(0.0, [1e-3]), (212e6, []), (212e6, [math.nan]),
                                              (212e6, [-1e-3])])
def test_garbled_spur_input_raises(kvco, amplitudes):
    with pytest.raises(pump.PumpError):
        pump.spur_dbc(kvco, amplitudes, F_REF)


# OUTPUT RANGE

def currents():
    volts = np.arange(0.0, 1.2001, 0.002)
    up = 100e-6 * (1 - np.exp((volts - 1.10) / 0.03))
    dn = 100e-6 * (1 - np.exp((0.12 - volts) / 0.02))
    return volts, up, dn


def test_loss_edges_against_hand_values():
    volts, up, dn = currents()
    # UP: exp((v - 1.10)/0.03) = 0.1 at v = 1.10 + 0.03 ln 0.1 = 1.0309 V
    # DN: exp((0.12 - v)/0.02) = 0.1 at v = 0.12 - 0.02 ln 0.1 = 0.1661 V
    assert pump.loss_edge(volts, up, 0.6, side="high") == pytest.approx(1.0309, abs=1e-3)
    assert pump.loss_edge(volts, dn, 0.6, side="low") == pytest.approx(0.1661, abs=1e-3)


def test_loss_edge_sides_are_not_swapped():
    volts, up, dn = currents()
    assert pump.loss_edge(volts, dn, 0.6, side="high") == pytest.approx(volts[-1])
    assert pump.loss_edge(volts, up, 0.6, side="low") == pytest.approx(volts[0])
    with pytest.raises(pump.PumpError):
        pump.loss_edge(volts, up, 0.6, side="middle")


def test_loss_edge_refuses_a_dead_source():
    volts, up, _ = currents()
    with pytest.raises(pump.PumpError):
        pump.loss_edge(volts, -up, 0.6)


# LOCK RECORD

def lock_record(path, cycles, stop=None, lead=1.1e-9, vdd=1.2):
    period = pump.PERIOD
    stop = pump.FIRST_COMPARE + cycles * period if stop is None else stop
    t = np.arange(0.0, stop + 1e-15, 10e-12)
    phase = (t - pump.FIRST_COMPARE - 0.1e-9) % period
    up = np.where(phase < 1.7e-9, vdd, 0.0)
    dn = np.where((phase >= 1.7e-9 - 0.6e-9 + (1.1e-9 - lead)) & (phase < 1.7e-9 + (1.1e-9 - lead)),
                  vdd, 0.0)
    up[t < pump.FIRST_COMPARE] = 0.0
    dn[t < pump.FIRST_COMPARE] = 0.0
    vtune = 0.6 + 1e-3 * np.sin(2 * math.pi * F_REF * t)
    zero = np.zeros_like(t)
    columns = [t, vtune, vtune, zero, up, dn, zero, zero]
    np.savetxt(path, np.column_stack(columns))


def test_lock_record_gives_the_lead(tmp_path):
    path = tmp_path / "lock.txt"
    lock_record(path, 20)
    found = pump.analyse_lock(path, 1.2, 20, 5)
    assert found["count"] == 15
    assert found["lead"] == pytest.approx(1.1e-9, abs=15e-12)
    assert found["width_up"] == pytest.approx(1.7e-9, abs=15e-12)


def test_cut_lock_record_fails(tmp_path):
    path = tmp_path / "lock.txt"
    lock_record(path, 20, stop=pump.FIRST_COMPARE + 15 * pump.PERIOD)
    with pytest.raises(MeasureError):
        pump.analyse_lock(path, 1.2, 20, 5)


def test_missing_lock_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        pump.analyse_lock(tmp_path / "none.txt", 1.2, 20, 5)


def test_garbled_lock_record_fails(tmp_path):
    path = tmp_path / "lock.txt"
    path.write_text("0 0.6 0.6 0 0 0 0 0\n1e-9 0.6 garbled\n")
    with pytest.raises(MeasureError):
        pump.analyse_lock(path, 1.2, 20, 5)


# LOCK DECK

def source_points(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(name + " "))
    values = [float(x) for x in line.partition("pwl(")[2].rstrip(")").split()]
    return list(zip(values[0::2], values[1::2]))


def test_preset_lets_go_with_the_pfd_reset():
    deck = pump.lock_deck("* header\n", "* blocks\n", 1.2, 1.0e-9, 20, 0.4e-12, "lock")
    preset = source_points(deck, "Vpre")
    assert preset == source_points(deck, "Vrst")
    assert preset[0] == (0.0, 1.2)
    assert preset[-1][1] == 0.0
    assert preset[-1][0] == pytest.approx(pump.RELEASE + 60e-12)
    assert pump.RELEASE < pump.FIRST_COMPARE - pump.PERIOD / 2
    # the pump's preset pin is driven from a kit buffer, not the source
    assert "xbpre preset preset_in vdd vss sg13g2_buf_1" in deck
    assert "Vpre preset 0" not in deck


def test_lock_deck_records_what_the_analysis_reads():
    deck = pump.lock_deck("* header\n", "* blocks\n", 1.2, 1.0e-9, 20, 0.4e-12, "lock")
    saved = next(line for line in deck.splitlines() if line.startswith("save "))
    written = next(line for line in deck.splitlines() if line.startswith("wrdata "))
    assert saved.split()[1:] == written.split()[2:]
    # time and seven vectors: the eight columns analyse_lock reads
    assert len(written.split()[2:]) == 7
    assert saved.split()[1] == "v(vtune)"


def test_block_devices_cover_the_blocks_and_the_kit_nor_only():
    netlist = spice.netlist(pump.BLOCKS)
    deck = pump.lock_deck("* header\n", netlist, 1.2, 1.0e-9, 20, 0.4e-12, "lock")
    devices = pump.block_devices(deck, netlist)
    names = {name for name, *_ in devices}
    assert {"xpfd.xlk9", "xpfd.xrs3", "xpump.xsuv", "xpump.xtw.xp1"} <= names
    assert not any(name.startswith(("xbref", "xbfdiv", "xbrst", "xbpre")) for name in names)
    assert ("xpfd.xlk9", "xpfd.lnext", "xpfd.refb", "xpfd.lnor", "vdd") in devices
    assert ("xpump.xtw.xp1", "tune_ok", "xpump.above_hi", "xpump.xtw.net1", "vdd") in devices


def test_block_devices_refuse_a_missing_block():
    netlist = spice.netlist(pump.BLOCKS)
    deck = pump.lock_deck("* header\n", netlist, 1.2, 1.0e-9, 20, 0.4e-12, "lock")
    cut = "\n".join(line for line in deck.splitlines() if not line.startswith("xfilter "))
    with pytest.raises(pump.PumpError, match="3 block instances"):
        pump.block_devices(cut, netlist)


def test_checked_lock_deck_saves_the_terminals_and_prints_their_voltages():
    devices = [("xpfd.xa", "xpfd.n1", "ref", "vss", "vss"),
               ("xpfd.xb", "xpfd.n1", "xpfd.n2", "vdd", "vdd")]
    assert pump.terminals(devices) == ["v(ref)", "v(vdd)", "v(vss)", "v(xpfd.n1)", "v(xpfd.n2)"]
    deck = pump.lock_deck("* header\n", "* blocks\n", 1.2, 1.0e-9, 20, 0.4e-12, "lock", devices)
    lines = deck.splitlines()
    saves = [line for line in lines if line.startswith("save ")]
    assert saves[1] == "save v(ref) v(vdd) v(vss) v(xpfd.n1) v(xpfd.n2)"
    assert lines.index(saves[1]) < next(k for k, line in enumerate(lines) if line.startswith("tran "))
    assert f"let stress_window = time ge {pump.RELEASE:.6g}" in lines
    assert sum(line.startswith('echo "stress_') for line in lines) == 2
    plain = pump.lock_deck("* header\n", "* blocks\n", 1.2, 1.0e-9, 20, 0.4e-12, "lock")
    assert "stress" not in plain and sum(line.startswith("save ") for line in plain.splitlines()) == 1


def test_spur_window_clears_the_filter_start():
    # A start step of 45 mV on vtune that dies with the filter's fast poles (about 30 ns)
    # must not move the first harmonic once the spur window opens.
    t, v = ripple(cycles=pump.CYCLES + 3, drift=0.0, first=650e-6, third=0.0)
    start = pump.FIRST_COMPARE
    kick = np.where(t > start, 45e-3 * np.exp(-(t - start) / 30e-9), 0.0)
    window = start - pump.PERIOD / 4 + pump.SETTLED * pump.PERIOD
    count = pump.CYCLES - pump.SETTLED
    clean = pump.ripple_harmonics(t, v, F_REF, window, count)[0]
    kicked = pump.ripple_harmonics(t, v + kick, F_REF, window, count)[0]
    assert clean == pytest.approx(650e-6, rel=0.01)
    assert 20 * math.log10(kicked / clean) == pytest.approx(0.0, abs=0.1)
    # the same step read from the first comparison on is far off
    early = pump.ripple_harmonics(t, v + kick, F_REF, start, count)[0]
    assert abs(20 * math.log10(early / clean)) > 1.0


# HELD SOURCES

def test_output_top_against_hand_value():
    volts = np.arange(0.0, 1.2001, 0.002)
    # UP minus the sink, through zero where exp((v - 1.10)/0.03) = 0.875, v = 1.0960 V
    current = 100e-6 * (1 - np.exp((volts - 1.10) / 0.03)) - 12.5e-6
    assert pump.output_top(volts, current) == pytest.approx(1.0960, abs=1e-3)


@pytest.mark.parametrize("current", [np.full(601, 1e-6), np.full(601, -1e-6),
                                     1e-6 * np.cos(np.arange(601) / 40.0)])
def test_output_top_needs_one_fall_through_zero(current):
    volts = np.arange(0.0, 1.2001, 0.002)
    with pytest.raises(pump.PumpError):
        pump.output_top(volts, current)


def held_record(path, stop=pump.HELD_STOP, vdd=1.2):
    t = np.arange(0.0, stop + 1e-15, 1e-9)
    vctrl = np.where(t < pump.RELEASE, 0.5, 0.22 + 0.02 * np.sin(2 * math.pi * t / 20e-9))
    vctrl[(t > 20e-9) & (t < 25e-9)] = 0.07  # first approach
    vtune = np.where(t < 30e-9, 0.5, 0.21)
    vtune[(t > 30e-9) & (t < 40e-9)] = 0.19
    tune_ok = np.where(t < 12e-9, vdd, 0.0)
    np.savetxt(path, np.column_stack([t, vctrl, vtune, tune_ok]))


def test_held_record_gives_floor_dip_and_vtune(tmp_path):
    path = tmp_path / "held.txt"
    held_record(path)
    found = pump.analyse_held(path, 1.2)
    assert found["vctrl_floor_v"] == pytest.approx(0.20, abs=1e-3)
    assert found["vctrl_dip_v"] == pytest.approx(0.07, abs=1e-9)
    assert found["vtune_floor_v"] == pytest.approx(0.19, abs=1e-9)
    assert found["tune_ok_on_floor"] == pytest.approx(0.0, abs=1e-9)


def test_held_tune_ok_high_on_the_floor_is_seen(tmp_path):
    path = tmp_path / "held.txt"
    held_record(path)
    data = np.loadtxt(path)
    data[-5:, 3] = 1.2
    np.savetxt(path, data)
    assert pump.analyse_held(path, 1.2)["tune_ok_on_floor"] == pytest.approx(1.0)


def test_cut_held_record_fails(tmp_path):
    path = tmp_path / "held.txt"
    held_record(path, stop=pump.HELD_SETTLED)
    with pytest.raises(MeasureError):
        pump.analyse_held(path, 1.2)


def test_held_deck_holds_dn_on_and_up_off():
    deck = pump.held_deck("* header\n", "* blocks\n", 1.2, 0.4e-12)
    assert "Vup up 0 0\n" in deck and "Vupb upb 0 1.2\n" in deck
    assert source_points(deck, "Vdn")[-1] == (pytest.approx(pump.RELEASE + 60e-12), 1.2)
    assert source_points(deck, "Vdnb")[-1] == (pytest.approx(pump.RELEASE + 60e-12), 0.0)
    assert source_points(deck, "Vpre")[-1][1] == 0.0
    assert f"tran 1n {pump.HELD_STOP:.6g}" in deck


def fake_held_runs(monkeypatch, errors):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        if len(decks) <= len(errors):
            raise spice.SimError(errors[len(decks) - 1])
        held_record(Path(folder) / "held.txt")
        return {}, ""

    monkeypatch.setattr(pump.spice, "run", run)
    return decks


def test_held_run_on_a_small_time_step_runs_again_with_gear(monkeypatch, tmp_path):
    decks = fake_held_runs(monkeypatch, ["held: doAnalyses: TRAN:  Timestep too small; time = 4.96e-07"])
    found = pump.held_run("* header\n", "* blocks\n", 1.2, 0.4e-12, tmp_path)
    assert found["held_tries"] == 2
    assert "method=trap" in decks[0] and "method=gear" in decks[1]
    assert found["vctrl_dip_v"] == pytest.approx(0.07, abs=1e-9)


def test_held_run_first_try_is_trap(monkeypatch, tmp_path):
    decks = fake_held_runs(monkeypatch, [])
    assert pump.held_run("* header\n", "* blocks\n", 1.2, 0.4e-12, tmp_path)["held_tries"] == 1
    assert len(decks) == 1 and "method=trap" in decks[0]


@pytest.mark.parametrize("errors", [["held: no convergence in the operating point"],
                                    ["held: Timestep too small", "held: Timestep too small"]])
def test_held_run_other_failures_or_a_second_small_step_fail(monkeypatch, tmp_path, errors):
    fake_held_runs(monkeypatch, errors)
    with pytest.raises(spice.SimError):
        pump.held_run("* header\n", "* blocks\n", 1.2, 0.4e-12, tmp_path)
