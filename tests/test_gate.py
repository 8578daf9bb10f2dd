import importlib.util
from pathlib import Path

import numpy as np
import pytest

from apafrac.measure import MeasureError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "gate.py"
spec = importlib.util.spec_from_file_location("gate_bench", BENCH)
gate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate)

VDD = 1.2
PERIOD = 1 / 3.15e9
EDGE = 20e-12
STEP = 1e-12


def trapezoid(t, rises, falls):
    """Rail-to-rail wave with linear edges of EDGE, high from each rise to its fall."""
    v = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        up = np.clip((t - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((t - fall) / EDGE + 0.5, 0, 1)
        v += up - down
    return VDD * v


def clock(cycles=40):
    t = np.arange(0, cycles * PERIOD, STEP)
    rises = (np.arange(cycles) + 0.25) * PERIOD
    return t, rises, rises + PERIOD / 2


def shortest_pct(t, q, ck):
    return 100 * gate.shortest(gate.pulses(t, q, ck, VDD))


def test_clean_clock_gives_half_a_period_both_ways():
    t, rises, falls = clock()
    ck = trapezoid(t, rises, falls)
    q = trapezoid(t, rises + 30e-12, falls + 30e-12)
    found = gate.pulses(t, q, ck, VDD)
    highs = [s for _, s, kind in found if kind == "high"]
    lows = [s for _, s, kind in found if kind == "low"]
    assert len(highs) > 30 and len(lows) > 30
    assert 100 * min(highs) == pytest.approx(50, abs=0.2)
    assert 100 * min(lows) == pytest.approx(50, abs=0.2)


def test_planted_short_high_pulse_is_found():
    t, rises, falls = clock()
    cut = falls.copy()
    cut[17] = rises[17] + 0.3 * PERIOD
    ck = trapezoid(t, rises, falls)
    q = trapezoid(t, rises, cut)
    assert shortest_pct(t, q, ck) == pytest.approx(30, abs=0.3)


def test_planted_short_low_pulse_is_found():
    t, rises, falls = clock()
    late = rises.copy()
    late[22] = falls[21] + 0.25 * PERIOD
    ck = trapezoid(t, rises, falls)
    q = trapezoid(t, late, falls)
    assert shortest_pct(t, q, ck) == pytest.approx(25, abs=0.3)


@pytest.mark.parametrize("first, second", [(0.35, 0.30), (0.30, 0.35)])
def test_shortest_of_two_planted_pulses_in_either_order(first, second):
    t, rises, falls = clock()
    cut = falls.copy()
    cut[10] = rises[10] + first * PERIOD
    cut[30] = rises[30] + second * PERIOD
    ck = trapezoid(t, rises, falls)
    q = trapezoid(t, rises, cut)
    assert shortest_pct(t, q, ck) == pytest.approx(30, abs=0.3)


def test_runt_that_never_reaches_mid_supply_counts_as_zero():
    t, rises, falls = clock()
    ck = trapezoid(t, rises, falls)
    q = trapezoid(t, rises, falls)
    bump = (t > rises[5] - 0.4 * PERIOD) & (t < rises[5] - 0.3 * PERIOD)
    q[bump] = 0.4 * VDD
    found = gate.pulses(t, q, ck, VDD)
    assert gate.shortest(found) == 0.0
    assert any(kind == "high" and share == 0.0 for _, share, kind in found)


def test_gate_that_never_opens_fails():
    t, rises, falls = clock()
    ck = trapezoid(t, rises, falls)
    with pytest.raises(MeasureError):
        gate.shortest(gate.pulses(t, np.zeros_like(t), ck, VDD))


def record(path, stop, rows=None):
    t = np.linspace(0, stop, 400)
    columns = [t] + [np.full_like(t, 0.6) for _ in range(12)]
    data = np.column_stack(columns)
    lines = [" ".join(f"{x:.6e}" for x in row) for row in data]
    if rows is not None:
        lines = lines[:rows]
    path.write_text("\n".join(lines) + "\n")


def test_whole_record_is_read(tmp_path):
    stop = gate.slots()[-1]
    record(tmp_path / "gate.txt", stop)
    t, en, outputs, clocks = gate.read_record(tmp_path / "gate.txt", stop)
    assert t[-1] == pytest.approx(stop) and len(outputs) == 4 and len(clocks) == 4


def test_missing_or_cut_record_fails(tmp_path):
    stop = gate.slots()[-1]
    with pytest.raises(MeasureError, match="missing"):
        gate.read_record(tmp_path / "gate.txt", stop)
    record(tmp_path / "gate.txt", stop, rows=250)
    with pytest.raises(MeasureError, match="before the planned stop"):
        gate.read_record(tmp_path / "gate.txt", stop)


def test_phase_gap_wraps_round_the_period():
    assert gate.widest_gap(np.arange(16) / 16) == pytest.approx(1 / 16)
    assert gate.widest_gap(np.array([0.05, 0.9])) == pytest.approx(0.85)
    assert gate.widest_gap(np.array([0.9, 0.05])) == pytest.approx(0.85)


def test_band_search_takes_the_nearest_band_at_mid_window():
    clocks = 3.30e9 - 0.02e9 * np.arange(16)
    assert gate.nearest_band(clocks - 0.004e9) == 7  # 3.156 GHz against 3.136 GHz
    assert gate.nearest_band(clocks - 0.028e9) == 6
    assert gate.nearest_band(clocks - 0.012e9) == 7
    assert gate.nearest_band(clocks + 0.012e9) == 8


def test_band_survey_out_of_order_or_short_fails():
    clocks = 3.30e9 - 0.02e9 * np.arange(16)
    with pytest.raises(gate.GateError):
        gate.nearest_band(clocks[::-1])
    with pytest.raises(gate.GateError):
        gate.nearest_band(clocks[:15])


def test_tune_staircase_heads_for_the_target():
    assert gate.tune_points(3.14e9) == [0.5, 0.55, 0.6, 0.65, 0.7, 0.75]
    assert gate.tune_points(3.16e9) == [0.5, 0.45, 0.4, 0.35, 0.3, 0.25]


def test_vtune_is_interpolated_between_the_points_either_side():
    vtunes = [0.5, 0.55, 0.6, 0.65]
    clocks = [3.130e9, 3.140e9, 3.150e9, 3.156e9]
    assert gate.vtune_for(vtunes, clocks, aim=3.148e9) == pytest.approx(0.59)
    assert gate.vtune_for(vtunes[::-1], clocks[::-1], aim=3.135e9) == pytest.approx(0.525)
    assert gate.vtune_for(vtunes, clocks, aim=3.16e9) is None


def test_vtune_survey_falling_or_garbled_fails():
    with pytest.raises(gate.GateError):
        gate.vtune_for([0.5, 0.55, 0.6], [3.15e9, 3.14e9, 3.13e9])
    with pytest.raises(gate.GateError):
        gate.vtune_for([0.5, 0.55, 0.6], [3.13e9, 3.14e9])
    with pytest.raises(gate.GateError):
        gate.vtune_for([0.5, 0.55], [3.13e9, float("nan")])


def test_band_register_steps_only_the_bits_that_change():
    waves = gate.register([(0, 3), (1e-9, 4), (2e-9, 3)])
    levels = [[value for _, value in points] for points in waves]
    assert levels[0] == ["{vdd}", "{vdd}", 0, 0, "{vdd}"]
    assert levels[2] == [0, 0, "{vdd}", "{vdd}", 0]
    assert levels[3] == [0]
    assert waves[0][2][0] == pytest.approx(1e-9 + gate.EDGE)
    with pytest.raises(gate.GateError):
        gate.register([(0, 16)])
    assert gate.neighbour(5) == 6 and gate.neighbour(15) == 14


def test_pick_falls_back_to_the_fastest_point_under_the_aim():
    mids = 3.20e9 - 0.02e9 * np.arange(16)
    vtunes = [0.5, 0.55, 0.6]
    assert gate.pick(3, vtunes, [3.140e9, 3.145e9, 3.150e9], mids) == pytest.approx((3, 0.58))
    assert gate.pick(3, vtunes, [3.140e9, 3.142e9, 3.144e9], mids) == (3, 0.6)
    assert gate.pick(2, [0.5, 0.45], [3.17e9, 3.16e9], mids) == (3, 0.5)
    with pytest.raises(gate.GateError):
        gate.pick(0, [0.5, 0.45], [3.21e9, 3.20e9], mids + 1e9)


def instances(text):
    return [line.split()[0].lower() for line in text.splitlines()
            if line.split() and line[0].lower() in "xcrvl"]


def test_survey_runs_the_clock_path_without_the_stages_beyond_the_divider(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text, windows = gate.survey_deck("tt", [(3, 0.5), (3, 0.55), (4, 0.55)], 2.5e-9, 1.2e-9, "x")
    top = text.split(".subckt")[0] + text.rpartition(".ends")[2]
    names = instances(top)
    for part in ("xbias", "xcoil", "xtank", "xamp", "xdiv2"):
        assert names.count(part) == 1
    for part in ("xmmd", "xq_cell", "xq_cvt", "xphase0", "xlock"):
        assert part not in names
    loads = [line for line in top.splitlines() if line.startswith("Cload_")]
    assert sorted(line.split()[1] for line in loads[:4]) == ["in", "ip", "qn", "qp"]
    assert all(line.split()[3] == "70f" for line in loads[:4])
    assert "save v(outp) v(outn)" in text
    assert np.allclose(windows, [(4.3e-9, 5.5e-9), (6.8e-9, 8.0e-9), (9.3e-9, 10.5e-9)])


def test_survey_reads_the_same_band_and_vtune_steps_as_before(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text, _ = gate.survey_deck("tt", [(3, 0.5), (3, 0.55), (4, 0.55)], 2.5e-9, 1.2e-9, "x")
    tune = next(line for line in text.splitlines() if line.startswith("Vtune "))
    assert tune.endswith("pwl(0 0.5 5.5e-09 0.5 5.55e-09 0.55)")
    # band 3 to 4 flips bits 0, 1 and 2 at the end of the second hold
    bit2 = next(line for line in text.splitlines() if line.startswith("Vband2 "))
    assert "8e-09 0 8.05e-09 {vdd}" in bit2


def test_survey_without_the_divider_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    whole = gate.chain()
    monkeypatch.setattr(gate, "chain", lambda: "\n".join(
        line for line in whole.splitlines() if not line.lower().startswith("xdiv2")))
    with pytest.raises(gate.GateError):
        gate.survey_deck("tt", [(3, 0.5), (3, 0.55)], 2.5e-9, 1.2e-9, "x")


# OUTPUT PHASES AND DEVICE VOLTAGE

PAIRS = """.subckt pll_core a b ck0 ck90 ck180 ck270 vdd vss
xloop a b ip in qp qn vdd vss pll_loop
xphase0 ip in en ck0 ck180 vdd vss out_phase
xphase90 qp qn en ck90 ck270 vdd vss out_phase
.ends pll_core
.subckt out_phase inp inn en q qb vdd vss
xcvt inp inn ck ckb vdd vss cml2cmos
xgate ck en q vdd vss out_gate
xgateb ckb en qb vdd vss out_gate
.ends out_phase
"""

SINGLES = """.subckt pll_core ck0 ck90 ck180 ck270 vdd vss
xphase0 ip in en ck0 vdd vss out_phase
xphase90 qp qn en ck90 vdd vss out_phase
xphase180 in ip en ck180 vdd vss out_phase
xphase270 qn qp en ck270 vdd vss out_phase
.ends pll_core
.subckt out_phase inp inn en q vdd vss
xcvt inp inn ck ck_opp vdd vss cml2cmos
xgate ck en q vdd vss out_gate
.ends out_phase
"""


def test_pin_clocks_follow_both_sides_of_a_converter():
    assert gate.pin_clocks(PAIRS) == {"ck0": "xphase0.ck", "ck90": "xphase90.ck",
                                      "ck180": "xphase0.ckb", "ck270": "xphase90.ckb"}
    swapped = PAIRS.replace("xphase0 ip in en ck0 ck180", "xphase0 ip in en ck180 ck0")
    assert gate.pin_clocks(swapped)["ck0"] == "xphase0.ckb"
    assert gate.pin_clocks(swapped)["ck180"] == "xphase0.ck"


def test_pin_clocks_of_one_converter_a_phase():
    assert gate.pin_clocks(SINGLES) == {"ck0": "xphase0.ck", "ck90": "xphase90.ck",
                                        "ck180": "xphase180.ck", "ck270": "xphase270.ck"}


def test_pin_clocks_of_the_project_core():
    text = (gate.spice.ROOT / "circuits" / "pll_core.spice").read_text()
    assert set(gate.pin_clocks(text)) == set(gate.PHASES)


def test_pin_clocks_fail_on_a_missing_twice_driven_or_foreign_pin():
    with pytest.raises(gate.GateError, match="drives no gate"):
        gate.pin_clocks(PAIRS.replace("ck90 ck270 vdd vss out_phase", "ck90 spare vdd vss out_phase"))
    with pytest.raises(gate.GateError, match="two output gates"):
        gate.pin_clocks(PAIRS.replace("ck90 ck270 vdd vss out_phase", "ck90 ck180 vdd vss out_phase"))
    with pytest.raises(gate.GateError, match="unexpected output phase cell"):
        gate.pin_clocks(PAIRS.replace("ck270 vdd vss out_phase", "ck270 vdd vss other_phase"))
    with pytest.raises(gate.GateError, match="ports"):
        gate.pin_clocks(PAIRS.replace("xphase90 qp qn en", "xphase90 qp qn"))


def test_block_instances_leave_out_subcircuit_bodies():
    text = "xa 1 2 cell\n.subckt cell p q\nxinner p q other\n.ends cell\nXB 3 4 cell\nC1 1 0 1f\n"
    assert gate.block_instances(text) == ["xa 1 2 cell", "XB 3 4 cell"]
    with pytest.raises(gate.GateError):
        gate.block_instances(".subckt cell p q\nxinner p q other\n.ends cell\n")


def test_saved_nodes_cover_every_terminal_once():
    found = [("x1", "a", "b", "0", "0"), ("x2", "b", "c", "vdd", "vdd"), ("x3", "a", "c", "d", "0")]
    lines = gate.saved_nodes(found, "v(q) v(a)")
    vectors = " ".join(line.removeprefix("save ") for line in lines).split()
    assert all(line.startswith("save ") for line in lines)
    assert vectors[:2] == ["v(q)", "v(a)"]
    assert sorted(vectors) == sorted(["v(q)", "v(a)", "v(b)", "v(c)", "v(d)", "v(vdd)"])
    many = [(f"x{k}", f"n{k}", "g", "0", "0") for k in range(40)]
    assert len(gate.saved_nodes(many, "v(q)")) == 3


def test_deck_prints_the_voltage_of_every_block_device(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text, _, found = gate.deck("tt", 3, 0.5)
    tops = {name.split(".")[0] for name, *_ in found}
    for block in ("xbias", "xtank", "xamp", "xdiv2", "xmmd", "xphase0", "xphase90"):
        assert block in tops
    assert not any(name.startswith(("xband", "xlock", "xenable")) for name, *_ in found)
    gate_devices = sum(1 for line in (gate.spice.ROOT / "circuits" / "out_gate.spice")
                       .read_text().splitlines() if line.lower().startswith("xm"))
    assert sum(1 for name, *_ in found if ".xgate" in name) == 4 * gate_devices
    assert text.count('echo "stress_') == len(found)
    saved = " ".join(line for line in text.splitlines() if line.startswith("save "))
    for _, drain, gate_node, source, _ in found:
        for node in (drain, gate_node, source):
            assert node == "0" or f"v({node})" in saved


def test_block_notes_pick_the_worst_of_each_block_in_either_order():
    found = [("xphase0.xgate.xm36", "a", "b", "c", "d"), ("xphase0.xgate.xm2", "a", "b", "c", "d"),
             ("xphase0.xcvt.xm21", "a", "b", "c", "d"), ("xmmd.xcell2.xm14", "a", "b", "c", "d"),
             ("xmqk1", "a", "b", "c", "d")]
    log = ("stress_0 = 0.5 1.52 0.2\nstress_1 = 1.1 0.3 0.2\nstress_2 = 0.1 0.2 1.346\n"
           "stress_3 = 1.639 0.1 0.1\nstress_4 = 0.8 0.2 0.1\n")
    assert gate.block_notes(log, found) == [
        "# worst in pll_loop: xmqk1 gs 0.800 V",
        "# worst in xmmd: xmmd.xcell2.xm14 gs 1.639 V",
        "# worst in xphase0.xcvt: xphase0.xcvt.xm21 ds 1.346 V",
        "# worst in xphase0.xgate: xphase0.xgate.xm36 gd 1.520 V"]
    swapped = log.replace("stress_0 = 0.5 1.52 0.2", "stress_0 = 1.0 0.3 0.2").replace(
        "stress_1 = 1.1 0.3 0.2", "stress_1 = 1.52 0.5 0.2")
    assert "# worst in xphase0.xgate: xphase0.xgate.xm2 gs 1.520 V" in gate.block_notes(swapped, found)
    with pytest.raises(gate.stress.StressError):
        gate.block_notes(log.replace("stress_4 = 0.8 0.2 0.1\n", ""), found)


def test_feedback_divider_alone_moves_onto_its_ramped_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = gate.deck("tt", 3, 0.5)[0]
    lines = text.splitlines()
    assert "xmmd ip in p0 p1 p2 p3 ibg_mmd fdiv vddm vss mmd" in lines
    assert "VDDM vddm 0 pwl(0 0 5e-10 {vdd})" in lines
    others = [line for line in lines if line.lower().startswith(("xdiv2", "xphase", "xamp"))]
    assert others and all(" vddm " not in line for line in others)


def test_feedback_divider_missing_twice_or_without_vdd_fails():
    line = "xmmd ip in p0 p1 p2 p3 ibg_mmd fdiv vdd vss mmd"
    assert gate.ramped(f"xdiv2 a b vdd vss div\n{line}\n").splitlines()[1].split()[-3] == "vddm"
    for text in ("xdiv2 a b vdd vss div\n", f"{line}\n{line}\n", line.replace(" vdd ", " vdda ")):
        with pytest.raises(gate.GateError):
            gate.ramped(text)


# DISABLE SCAN
SCAN_PERIOD = 1 / 3.148e9
APERTURES = (0.23, 0.19, 0.27, 0.21)  # periods before its clock rise at which a fake gate samples


def ramps(t, rises, falls, edge=EDGE):
    """Rail-to-rail wave high from each rise to its fall, by interpolation."""
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (fall - edge / 2, VDD),
                   (fall + edge / 2, 0.0)]
    x, y = zip(*points)
    return np.interp(t, x, y)


def fake_record(wave, stop, window, offsets=(0.0, 0.25, 0.5, 0.75)):
    """Four gates a quarter period apart that sample the enable source a little before each
    clock rise (APERTURES) and pulse two periods later. A sample within window of the source's
    mid-supply crossing gives a pulse shortened in proportion."""
    t = np.arange(0.0, stop, 2e-12)
    times, levels = zip(*wave)
    crossings = [(a + b) / 2 for a, b, va, vb in zip(times[:-1], times[1:], levels[:-1], levels[1:])
                 if va != vb]
    outputs, clocks = [], []
    for offset, aperture in zip(offsets, APERTURES):
        rises = (np.arange(int(stop / SCAN_PERIOD) + 1) + offset + 0.1) * SCAN_PERIOD
        clocks.append(ramps(t, rises, rises + SCAN_PERIOD / 2))
        q_rises, q_falls = [], []
        for k, rise in enumerate(rises[:-2]):
            sample = rise - aperture * SCAN_PERIOD
            if np.interp(sample, times, levels) <= VDD / 2:
                continue
            gap = min((abs(sample - c) for c in crossings), default=1.0)
            share = 0.5 * (0.1 + 0.9 * gap / window) if gap < window else 0.5
            start = rises[k + 2] + 40e-12
            if start + share * SCAN_PERIOD < stop:
                q_rises.append(start)
                q_falls.append(start + share * SCAN_PERIOD)
        outputs.append(ramps(t, np.array(q_rises), np.array(q_falls)))
    return t, outputs, clocks


def run_scan(window):
    scan = gate.DisableScan(VDD)
    now = 5.5e-9
    for _ in range(400):
        end = scan.step(*fake_record(scan.wave, now, window))
        if end is None:
            return scan
        assert end > now
        now = end
    raise AssertionError("the scan never ended")


def deciding_phase(aperture):
    return (-aperture - gate.EDGE / 2 / SCAN_PERIOD) % 1.0


def test_scan_bisects_each_gate_to_its_deciding_phase_and_finds_the_short_pulse():
    scan = run_scan(window=0.3e-12)
    results = scan.results()
    assert results["disable_scan_open"] == 0
    assert results["disable_scan_width_ps"] < 0.1
    assert results["disable_scan_changes"] == 4
    for interval, aperture in zip(sorted(scan.intervals, key=lambda i: i.gate), APERTURES):
        truth = deciding_phase(aperture)
        low, high = interval.low, interval.high
        assert any(low <= truth + shift <= high for shift in (-1, 0, 1))
        assert interval.high_count == interval.low_count + 1
    # a point within 0.1 ps of the deciding phase gives a pulse under a fifth of a period
    assert results["disable_scan_min_pct"] < 20
    assert results["disable_scan_events"] < gate.SCAN_EVENTS


def test_scan_of_a_clean_gate_reads_half_a_period():
    results = run_scan(window=1e-18).results()
    assert results["disable_scan_min_pct"] == pytest.approx(50, abs=0.5)


def test_scan_that_runs_out_of_events_prints_no_figure():
    scan = gate.DisableScan(VDD, limit=12)
    now = 5.5e-9
    while (end := scan.step(*fake_record(scan.wave, now, 0.3e-12))) is not None:
        now = end
    results = scan.results()
    assert results["disable_scan_open"] > 0 and "disable_scan_min_pct" not in results


def test_scan_waits_for_the_clock_and_fails_on_a_dead_one():
    scan = gate.DisableScan(VDD)
    t = np.arange(0.0, 3e-9, 2e-12)
    ticking = ramps(t, np.arange(1, 4) * SCAN_PERIOD, np.arange(1, 4) * SCAN_PERIOD + 0.1e-9)
    end = scan.step(t, [np.zeros_like(t)] * 4, [ticking] * 4)
    assert end == pytest.approx(t[-1] + gate.START_WAIT)
    late = np.arange(0.0, gate.START_LIMIT + 1e-9, 2e-12)
    with pytest.raises(gate.GateError, match="rising edges"):
        scan.step(late, [np.zeros_like(late)] * 4, [np.zeros_like(late)] * 4)


def test_change_intervals_include_the_wrap_round_the_period():
    found = gate.change_intervals(0, [(0.6, 4), (0.1, 3), (0.9, 4), (0.4, 3)])
    assert [(i.low, i.low_count, i.high, i.high_count) for i in found] == [(0.4, 3, 0.6, 4)]
    wrapped = gate.change_intervals(1, [(0.2, 5), (0.5, 5), (0.8, 5)])
    assert [(i.low, i.low_count, i.high, i.high_count) for i in wrapped] == [(0.8, 5, 1.2, 6)]
    with pytest.raises(gate.GateError):
        gate.change_intervals(0, [(0.2, 5)])
    with pytest.raises(gate.GateError):
        gate.change_intervals(0, [(0.2, 5), (1.2, 6)])


def test_narrow_keeps_the_change_inside_from_either_side():
    interval = gate.Interval(0, 0.4, 3, 0.6, 4)
    below = gate.narrow(interval, 0.45, 3)
    above = gate.narrow(interval, 0.55, 4)
    assert [(i.low, i.high) for i in below] == [(0.45, 0.6)]
    assert [(i.low, i.high) for i in above] == [(0.4, 0.55)]
    assert gate.narrow(interval, 0.7, 4) is None
    split = gate.narrow(interval, 0.5, 5)
    assert [(i.low, i.low_count, i.high, i.high_count) for i in split] == [
        (0.4, 3, 0.5, 5), (0.5, 5, 0.6, 4)]


def test_narrow_takes_a_wrapped_point_with_one_pulse_more():
    interval = gate.Interval(2, 0.9, 5, 1.1, 6)
    assert [(i.low, i.high) for i in gate.narrow(interval, 0.05, 5)] == [(0.9, pytest.approx(1.05))]
    assert [(i.low, i.high) for i in gate.narrow(interval, 0.95, 5)] == [(0.95, 1.1)]
    assert [(i.low, i.high) for i in gate.narrow(interval, 0.02, 4)] == [(pytest.approx(1.02), 1.1)]


def test_disable_phase_counts_from_the_last_clock_rise():
    rises = (np.arange(20) + 0.3) * SCAN_PERIOD
    phase, reference, period = gate.disable_phase(rises, rises[12] + 0.37 * SCAN_PERIOD)
    assert phase == pytest.approx(0.37, abs=1e-6)
    assert reference == pytest.approx(rises[12], abs=1e-15)
    assert period == pytest.approx(SCAN_PERIOD)
    late, _, _ = gate.disable_phase(rises, rises[12] + 0.97 * SCAN_PERIOD)
    assert late == pytest.approx(0.97, abs=1e-6)
    with pytest.raises(MeasureError):
        gate.disable_phase(rises, rises[3])


def test_pulses_after_count_the_runts_but_not_the_low_pulses():
    found = [(1e-9, 0.5, "high"), (1.2e-9, 0.5, "low"), (1.3e-9, 0.0, "high"),
             (1.5e-9, 0.48, "high"), (0.9e-9, 0.5, "high")]
    assert gate.pulses_after(found, 1.1e-9) == 2
    assert gate.pulses_after(found, 0.95e-9) == 3


def test_dummy_copy_moves_onto_the_i_pair():
    lines = ["XMqk1 q_ckn qp q_tk vss sg13_lv_nmos w=8u", "XMqb ibg_mmd ibg_mmd vss vss sg13_lv_nmos",
             "Cw_q_ckp q_ckp vss 4f", "xdiv2 outp outn ibg_cml ip in qp qn vdd vss div2_quad"]
    assert gate.dummy_on_i(lines) == ["XMqk1_i i_ckn ip i_tk vss sg13_lv_nmos w=8u",
                                      "XMqb_i ibg_mmd ibg_mmd vss vss sg13_lv_nmos",
                                      "Cw_q_ckp_i i_ckp vss 4f"]
    with pytest.raises(gate.GateError):
        gate.dummy_on_i(lines[3:])


def test_scan_deck_runs_the_clock_path_without_the_mmd_and_is_steered():
    text, recorded, found = gate.scan_deck("tt", 3, 0.5)
    words = [line.split()[0].lower() for line in text.splitlines() if line.split()]
    assert "xmmd" not in words and "xdiv2" in words and "xphase0" in words
    assert "xmqk1_i" in words and "xmqk1" in words
    assert gate.spice.STEER_LINES.strip() in text
    assert recorded.split()[:4] == [f"v({name})" for name in gate.PHASES]
    assert not any(name.startswith("xmmd") for name, *_ in found)
    assert any(name.startswith("xphase90.xgateb") for name, *_ in found)


def test_garbled_scan_record_fails(tmp_path):
    path = tmp_path / "scan.txt"
    with pytest.raises(MeasureError, match="missing"):
        gate.read_scan_record(path)
    path.write_text("0 1 2\n1e-12 1 x\n")
    with pytest.raises(MeasureError):
        gate.read_scan_record(path)
    path.write_text("0 1 2\n1e-12 1 2\n")
    with pytest.raises(MeasureError, match="columns"):
        gate.read_scan_record(path)


def test_scan_gives_up_on_a_gate_that_never_closes():
    scan = gate.DisableScan(VDD)
    now = 5.5e-9
    with pytest.raises(gate.GateError, match="still gave pulses"):
        for _ in range(60):
            t, _, clocks = fake_record(scan.wave, now, 0.3e-12)
            now = scan.step(t, clocks, clocks)


def test_a_disable_before_the_gates_open_is_run_again():
    scan = gate.DisableScan(VDD)
    scan.hold = 1.5  # the fake gates open two to three periods after the enable
    now = 5.5e-9
    while not scan.unsettled and not scan.events:
        now = scan.step(*fake_record(scan.wave, now, 0.3e-12))
    assert len(scan.unsettled) == 1 and not scan.events
    assert scan.current.target == (0, 0.0) and scan.queue[0] == (0, 0.125)
    assert scan.hold >= 3.5
