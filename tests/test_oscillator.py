import numpy as np
import pytest

from apafrac import oscillator as osc
from apafrac import spice
from apafrac.oscillator import OscillatorError
from loader import script

NETLIST = """.subckt vco_amp outp outn iref itail vdd vss
XMN0 iref iref vss vss sg13_lv_nmos w=1u l=0.5u ng=1
+ as=1p ad=1p ps=1u pd=1u ; diode
XCR outp rect cap_cmim w=6u l=6u
.ends
.subckt vco_tank outp outn vtune band0 band1 band2 band3 itail vvar0 vvar1 vvar2 vdd vss
XM1 outp outn tail vss sg13_lv_nmos w=1u l=0.13u
XM2 outn outp tail vss sg13_lv_nmos w=1u l=0.13u
XMV0p vtune gate0p vtune vss sg13_lv_nmos w=2u l=0.25u rfmode=1
XMV2n vtune vvar2 vtune vss sg13_lv_nmos w=2u l=0.25u rfmode=1
* XM9 outp outn tail vss sg13_lv_nmos
.ends
"""


def test_overlap_known_answer():
    # band 0 spans 6.30-6.45, band 1 spans 6.20-6.35: 50 MHz shared of a 150 MHz span
    curves = {0: [6.30e9, 6.38e9, 6.45e9], 1: [6.20e9, 6.28e9, 6.35e9]}
    assert osc.overlap_pct(curves) == pytest.approx(100 * 0.05 / 0.15)


def test_overlap_picks_least_pair_in_either_order():
    good = [6.20e9, 6.35e9]
    tight = [6.33e9, 6.48e9]  # 20 MHz shared with good
    loose = [6.10e9, 6.25e9]  # 50 MHz shared with good
    first = osc.overlap_pct({0: tight, 1: good, 2: loose})
    second = osc.overlap_pct({0: loose, 1: good, 2: tight})
    assert first == pytest.approx(100 * 0.02 / 0.15)
    assert second == pytest.approx(first)


def test_overlap_uses_smaller_span_in_either_order():
    wide = [6.00e9, 6.20e9]
    narrow = [6.15e9, 6.25e9]
    assert osc.overlap_pct({0: wide, 1: narrow}) == pytest.approx(50.0)
    assert osc.overlap_pct({0: narrow, 1: wide}) == pytest.approx(50.0)


def test_overlap_gap_is_negative():
    assert osc.overlap_pct({0: [6.3e9, 6.4e9], 1: [6.1e9, 6.2e9]}) == pytest.approx(-100.0)


@pytest.mark.parametrize("curves", [
    {0: [6.3e9, 6.4e9]},
    {0: [6.3e9, 6.4e9], 2: [6.2e9, 6.35e9]},
    {0: [6.3e9, float("nan")], 1: [6.2e9, 6.35e9]},
    {0: [6.3e9], 1: [6.2e9, 6.35e9]},
    {0: [6.3e9, 6.3e9], 1: [6.2e9, 6.35e9]},
])
def test_overlap_rejects_bad_curves(curves):
    with pytest.raises(OscillatorError):
        osc.overlap_pct(curves)


def test_slopes_and_average_gain():
    volts = [0.25, 0.6, 0.95]
    freqs = [6.0e9, 6.07e9, 6.14e9]
    assert osc.slopes(volts, freqs) == pytest.approx([200.0, 200.0])
    assert osc.average_gain(volts, freqs, 0.25, 0.95) == pytest.approx(200.0)
    assert osc.average_gain(volts, freqs[::-1], 0.25, 0.95) == pytest.approx(-200.0)


def test_slopes_reject_bad_points():
    with pytest.raises(OscillatorError):
        osc.slopes([0.6, 0.25], [6.0e9, 6.1e9])
    with pytest.raises(OscillatorError):
        osc.slopes([0.25], [6.0e9])
    with pytest.raises(OscillatorError):
        osc.average_gain([0.25, 0.6], [6.0e9, 6.1e9], 0.25, 0.95)


def test_device_voltage_finds_worst_pair_either_way():
    t = np.linspace(0, 1e-9, 101)
    wave = {"d": 1.2 + 0.4 * np.sin(2e10 * t), "g": 1.2 - 0.4 * np.sin(2e10 * t),
            "s": np.full_like(t, 1.0), "x": np.full_like(t, 0.5), "vss": np.zeros_like(t)}
    value, where = osc.device_voltage(wave, [("m1", "d", "g", "s"), ("m2", "x", "vss", "vss")])
    assert value == pytest.approx(np.max(np.abs(wave["d"] - wave["g"])))
    assert where == "m1 gd"
    flipped = dict(wave, d=wave["g"], g=wave["d"])
    value, where = osc.device_voltage(flipped, [("m2", "x", "vss", "vss"), ("m1", "d", "g", "s")])
    assert value == pytest.approx(np.max(np.abs(wave["d"] - wave["g"])))
    assert where == "m1 gd"


def test_device_voltage_missing_node_fails():
    with pytest.raises(OscillatorError):
        osc.device_voltage({"d": np.zeros(3)}, [("m1", "d", "g", "s")])


def test_netlist_parsing():
    found = osc.devices(NETLIST, "vco_amp")
    assert found == [("xmn0", "iref", "iref", "vss")]
    assert [d[0] for d in osc.devices(NETLIST, "vco_tank")] == ["xm1", "xm2", "xmv0p", "xmv2n"]
    probes = dict((p[0], p[1:]) for p in osc.probes(NETLIST))
    assert probes["xtank.xm1"] == ("outp", "outn", "xtank.tail")
    assert probes["xamp.xmn0"] == ("ibg_vco", "ibg_vco", "vss")
    with pytest.raises(OscillatorError):
        osc.devices(NETLIST, "coil")


def test_supply_from_header():
    assert osc.supply("* ss\n.temp 125\n.param vdd=1.14\n") == pytest.approx(1.14)
    with pytest.raises(OscillatorError):
        osc.supply("* no supply here\n")


def test_schedule_windows_end_each_step():
    points, windows, stop = osc.schedule([0.25, 0.3, 0.35], settle=8e-9, dwell=2e-9)
    assert stop == pytest.approx(12e-9)
    assert [w[1] for w in windows] == pytest.approx([8e-9, 10e-9, 12e-9])
    assert points[0] == (0.0, 0.25)
    with pytest.raises(OscillatorError):
        osc.schedule([])


def test_loop_gain_figure(tmp_path):
    # parallel tank 300 ohm, 1 nH, 0.67 pF, with -gm/2 = -1/120 S from the pair
    f = np.linspace(4.5e9, 8e9, 801)
    w = 2 * np.pi * f
    gm = 2 / 120
    y = 1 / 300 - gm / 2 + 1j * (w * 0.67e-12 - 1 / (w * 1e-9))
    z = 1 / y
    path = tmp_path / "gain.txt"
    np.savetxt(path, np.column_stack([f, z.real, f, z.imag]))
    gain, rp, resonance = osc.loop_gain_figure(path, gm)
    assert gain == pytest.approx(2.5, rel=1e-3)
    assert rp == pytest.approx(300, rel=1e-3)
    assert resonance == pytest.approx(1 / (2 * np.pi * np.sqrt(0.67e-21)), rel=1e-3)


def test_loop_gain_deck_runs_every_case_in_order():
    header = "* tt\n.param vdd=1.2\n"
    text = osc.loop_gain_deck(header, NETLIST, 0, 0.25, name="gain",
                              cases=[(15, 0.25), (8, 0.75)])
    control = text[text.index(".control"):]
    first, second = control.index("wrdata gain_0.txt"), control.index("wrdata gain_1.txt")
    assert first < second
    case0, case1 = control[:first], control[first:second]
    assert "alter Vband3 dc = 1.2" in case0 and "alter Vtune dc = 0.25" in case0
    assert "alter Vband0 dc = 0" in case1 and "alter Vband3 dc = 1.2" in case1
    assert "alter Vtune dc = 0.75" in case1
    assert control.count("ac lin") == 2
    assert "print gm_pair_0" in case0 and "print gm_pair_1" in case1
    with pytest.raises(OscillatorError):
        osc.loop_gain_deck(header, NETLIST, 0, 0.25, cases=[(16, 0.25)])


def test_loop_gains_need_cases(tmp_path):
    with pytest.raises(OscillatorError):
        osc.loop_gains("tt", [], tmp_path)


def test_loop_gain_figure_garbled(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("1 2 3\nnot numbers\n")
    with pytest.raises(Exception):
        osc.loop_gain_figure(path, 0.02)
    with pytest.raises(Exception):
        osc.loop_gain_figure(tmp_path / "missing.txt", 0.02)


def test_flatness_known_curve():
    # 200 MHz/V from 0.25 to 0.6 V, then 100 MHz/V: average 150, local -33 % and +33 %
    volts = [0.25, 0.6, 0.95]
    freqs = [6.0e9, 6.07e9, 6.105e9]
    low, high = osc.flatness(volts, freqs, 0.25, 0.95)
    assert low == pytest.approx(100 * (100 / 150 - 1))
    assert high == pytest.approx(100 * (200 / 150 - 1))
    steep_last = [6.0e9, 6.035e9, 6.105e9]
    assert osc.flatness(volts, steep_last, 0.25, 0.95) == pytest.approx((low, high))


def test_flatness_ignores_points_outside_range():
    volts = [0.1, 0.25, 0.6, 0.95, 1.1]
    freqs = [5.0e9, 6.0e9, 6.07e9, 6.14e9, 7.0e9]
    assert osc.flatness(volts, freqs, 0.25, 0.95) == pytest.approx((0.0, 0.0))


def test_flatness_rejects_falling_curve():
    with pytest.raises(OscillatorError):
        osc.flatness([0.25, 0.6, 0.95], [6.14e9, 6.07e9, 6.0e9], 0.25, 0.95)


def growing(t, final=0.8, start=0.02, rate=5e9, f=6e9):
    amplitude = np.minimum(final, start * np.exp(rate * t))
    return amplitude * np.sin(2 * np.pi * f * t)


def test_startup_time_of_known_envelope():
    t = np.linspace(0, 3e-9, 30001)
    ends, peaks = osc.envelope(t, growing(t), 1 / 6e9)
    assert peaks[-1] == pytest.approx(0.8, rel=1e-3)
    # 0.02 exp(5e9 t) reaches 0.72 V at ln(36) / 5e9 = 0.717 ns
    expected = np.log(0.72 / 0.02) / 5e9
    assert osc.startup_time(ends, peaks, 0.8) == pytest.approx(expected, abs=1 / 6e9)
    slower = growing(t, rate=2.5e9)
    ends, peaks = osc.envelope(t, slower, 1 / 6e9)
    assert osc.startup_time(ends, peaks, 0.8) == pytest.approx(2 * expected, abs=1 / 6e9)


def test_startup_time_fails_without_growth():
    t = np.linspace(0, 3e-9, 30001)
    ends, peaks = osc.envelope(t, 0.02 * np.exp(-1e9 * t) * np.sin(2 * np.pi * 6e9 * t), 1 / 6e9)
    with pytest.raises(OscillatorError):
        osc.startup_time(ends, peaks, 0.8)
    with pytest.raises(OscillatorError):
        osc.startup_time(ends, peaks, 0.0)
    with pytest.raises(OscillatorError):
        osc.envelope(t, np.full(3, 0.1), 1 / 6e9)
    with pytest.raises(OscillatorError):
        osc.envelope(t, growing(t), 1e-6)


def test_oscillator_loads_the_real_divider():
    text = osc.oscillator()
    assert "div2_quad" in osc.BLOCKS
    line = next(l for l in text.splitlines() if l.startswith("XDIV"))
    assert line.split()[1:4] == ["outp", "outn", "ibg_cml"]
    assert line.split()[-1] == "div2_quad"
    for cap in ("Cmmd_ip", "Cmmd_in", "Cretime_ip", "Cretime_in",
                "Ccvt_ip", "Ccvt_in", "Ccvt_qp", "Ccvt_qn"):
        assert cap + " " in text
    assert "Rload_cml" not in text


def test_varactor_gates_map_to_top_level():
    assert osc.varactor_gates(NETLIST) == [("xtank.xmv0p", "xtank.gate0p", "vss"),
                                           ("xtank.xmv2n", "vvar2", "vss")]


def test_gate_bulk_voltage_takes_largest_either_sign():
    wave = {"g1": np.array([0.2, 1.4, 0.9]), "g2": np.array([-1.5, 0.1, 0.0]),
            "vss": np.zeros(3)}
    assert osc.gate_bulk_voltage(wave, [("a", "g1", "vss"), ("b", "g2", "vss")]) == pytest.approx(1.5)
    assert osc.gate_bulk_voltage(wave, [("b", "g2", "vss"), ("a", "g1", "vss")]) == pytest.approx(1.5)
    with pytest.raises(OscillatorError):
        osc.gate_bulk_voltage(wave, [("c", "g3", "vss")])
    with pytest.raises(OscillatorError):
        osc.gate_bulk_voltage(wave, [])
    with pytest.raises(OscillatorError):
        osc.varactor_gates(NETLIST.replace("rfmode=1", ""))


def test_window_slopes_keep_inside_points():
    volts = [0.2, 0.25, 0.5, 0.75, 0.9]
    freqs = [5.9e9, 6.0e9, 6.05e9, 6.06e9, 6.2e9]
    assert osc.window_slopes(volts, freqs, 0.25, 0.75) == pytest.approx([200.0, 40.0])
    with pytest.raises(OscillatorError):
        osc.window_slopes(volts, freqs, 0.3, 0.45)


def test_band_steps_known_and_falling():
    freqs = [6.5e9 - 40e6 * k - (5e6 if k > 7 else 0) for k in range(16)]
    steps = osc.band_steps(freqs)
    assert steps[0] == pytest.approx(40e6)
    assert steps[7] == pytest.approx(45e6)
    assert steps.max() == pytest.approx(45e6)
    with pytest.raises(OscillatorError):
        osc.band_steps(freqs[::-1])
    with pytest.raises(OscillatorError):
        osc.band_steps(freqs[:15])
    with pytest.raises(OscillatorError):
        osc.band_steps(freqs[:15] + [float("nan")])


def test_reach_margin_known_answer():
    # half window 0.25 V at 200 MHz/V reaches 50 MHz; 48 MHz step gives 24 + 15.625 MHz
    assert osc.reach_margin(200.0, 48e6, 0.25, 0.75) == pytest.approx(100 * (50 / 39.625 - 1))
    assert osc.reach_margin(100.0, 48e6, 0.25, 0.75) < 0
    with pytest.raises(OscillatorError):
        osc.reach_margin(-200.0, 48e6)
    with pytest.raises(OscillatorError):
        osc.reach_margin(200.0, 0.0)


def test_step_charges_and_pin_capacitance():
    # 1 pF charged by 50 mV steps through 200 ohm, sampled finely
    windows = [(1e-9, 2e-9), (3e-9, 4e-9), (5e-9, 6e-9)]
    levels = [0.25, 0.30, 0.40]
    t = np.linspace(0, 6e-9, 60001)
    current = np.zeros_like(t)
    for (_, stop), (_, _), step in zip(windows[:-1], windows[1:], np.diff(levels)):
        on = t > stop
        current[on] += step / 200 * np.exp(-(t[on] - stop) / 0.2e-9)
    charges = osc.step_charges(t, current, windows)
    assert charges[1] == pytest.approx(0.05e-12, rel=1e-2)
    assert charges[2] == pytest.approx(0.10e-12, rel=1e-2)
    pin = osc.pin_capacitance(levels, charges, outside=0.4e-12)
    assert pin == pytest.approx([0.6e-12, 0.6e-12], rel=2e-2)
    with pytest.raises(OscillatorError):
        osc.pin_capacitance(levels[:2], charges)
    with pytest.raises(OscillatorError):
        osc.pin_capacitance([0.25, 0.25, 0.3], charges)


# CORE AGAINST THE CURVE

def core_offset_bench():
    return script("benches/core_offset.py", "core_offset_bench")


def write_core_record(path, f_i=3.05e9, f_tank=6.1e9, vtune=0.48, stop=30e-9):
    t = np.arange(0.0, stop + 1e-13, 1e-12)
    i = 0.2 * np.sin(2 * np.pi * f_i * t + 0.3)
    tank = 0.4 * np.sin(2 * np.pi * f_tank * t + 0.1)
    vectors = [1.0 + i, 1.0 - i, np.full_like(t, vtune), 1.2 + tank, 1.2 - tank]
    np.savetxt(path, np.column_stack([c for v in vectors for c in (t, v)]))


def test_core_clock_reads_i_clock_tank_and_vtune(tmp_path):
    bench = core_offset_bench()
    path = tmp_path / "core.txt"
    write_core_record(path, f_i=3.05e9, f_tank=6.1e9, vtune=0.48)
    found = bench.core_clock(path)
    assert found["f_i"] == pytest.approx(3.05e9, rel=2e-6)
    assert found["f_tank"] == pytest.approx(6.1e9, rel=2e-6)
    assert found["vtune"] == pytest.approx(0.48)


def test_core_clock_keeps_i_and_tank_apart(tmp_path):
    bench = core_offset_bench()
    path = tmp_path / "core.txt"
    write_core_record(path, f_i=2.9e9, f_tank=6.2e9)
    found = bench.core_clock(path)
    assert found["f_i"] == pytest.approx(2.9e9, rel=2e-6)
    assert found["f_tank"] == pytest.approx(6.2e9, rel=2e-6)


def test_core_offset_sign_and_limit():
    bench = core_offset_bench()
    assert bench.offset_ppm(3.0003e9, 6.0e9) == pytest.approx(100.0)
    assert bench.offset_ppm(2.9997e9, 6.0e9) == pytest.approx(-100.0)
    with pytest.raises(Exception):
        bench.offset_ppm(float("nan"), 6.0e9)


def fails_cut_and_missing(read, write, path, stop):
    write(path, stop=stop)
    with pytest.raises(Exception):
        read(path)
    with pytest.raises(Exception):
        read(path.with_name("missing.txt"))


def test_core_clock_fails_on_short_or_missing_record(tmp_path):
    fails_cut_and_missing(core_offset_bench().core_clock, write_core_record,
                          tmp_path / "core.txt", 20e-9)


def test_core_deck_holds_the_loop_open():
    bench = core_offset_bench()
    text = bench.core_deck("tt", 8, 0.48)
    assert "rpfd_rst pfd_rst vdda 10" in text
    assert "rpreset preset vdda 10" in text
    assert "rband3 band3 vdda 10" in text and "rband0 band0 vss 10" in text
    assert "rp3 p3 vdda 10" in text and "rp0 p0 vss 10" in text
    assert "rshunt" not in text
    assert ".option rshunt=1e+10" in bench.core_deck("tt", 8, 0.48, rshunt=1e10)


# HELD POINT

def write_held_record(path, early=6.0e9, late=6.2e9, change=18e-9, stop=30e-9):
    t = np.arange(0.0, stop + 1e-13, 1e-12)
    phase = 2 * np.pi * np.where(t < change, early * t, early * change + late * (t - change))
    swing = 0.4 * np.sin(phase + 0.2)
    np.savetxt(path, np.column_stack([t, 1.2 + swing, t, 1.2 - swing]))


@pytest.mark.parametrize("early, late", [(6.0e9, 6.2e9), (6.2e9, 6.0e9)])
def test_held_point_reads_its_last_window(tmp_path, early, late):
    path = tmp_path / "held.txt"
    write_held_record(path, early, late)
    assert osc.read_held(path) == pytest.approx(late, rel=2e-6)


def test_held_point_tells_a_factor_of_two(tmp_path):
    path = tmp_path / "held.txt"
    write_held_record(path, 3.1e9, 3.1e9)
    assert osc.read_held(path) == pytest.approx(3.1e9, rel=2e-6)


def test_a_cut_or_garbled_held_record_fails(tmp_path):
    path = tmp_path / "held.txt"
    fails_cut_and_missing(osc.read_held, write_held_record, path, 25e-9)
    path.write_text("0 1.2 0 1.2\nnot a number\n")
    with pytest.raises(Exception):
        osc.read_held(path)
    write_held_record(path)
    with pytest.raises(OscillatorError):
        osc.read_held(path, stop=30e-9, window=40e-9)


def test_core_deck_sets_the_trim_code():
    bench = core_offset_bench()
    text = bench.core_deck("tt", 8, 0.48, trim=10)
    assert "rtrim1 trim1 vdda 10" in text and "rtrim3 trim3 vdda 10" in text
    assert "rtrim0 trim0 vss 10" in text and "rtrim2 trim2 vss 10" in text
    assert "rtrim4 trim4 vss 10" in text


# STEPS AND THE PUMP LIMITS

def test_step_spans_start_at_the_record_and_follow_each_window():
    time = np.linspace(0, 14e-9, 1401)
    windows = [(6.8e-9, 8e-9), (9.8e-9, 11e-9), (12.8e-9, 14e-9)]
    spans = osc.step_spans(time, windows)
    assert [float(time[s][0]) for s in spans] == pytest.approx([0.0, 8e-9, 11e-9], abs=2e-11)
    assert [float(time[s][-1]) for s in spans] == pytest.approx([8e-9, 11e-9, 14e-9], abs=2e-11)
    with pytest.raises(OscillatorError):
        osc.step_spans(time, windows + [(15e-9, 16e-9)])


def vco_bench():
    return script("benches/vco.py", "vco_bench")


def staircase_result(step_volts, window_volts):
    count = len(step_volts)
    return {"vtunes": [0.5, 0.25, 0.75, 0.0, 0.0, 1.2][:count],
            "frequencies": [6.1e9 + 1e6 * k for k in range(count)],
            "swings": [0.8] * count, "tune_charges": [0.0] * count,
            "step_device": [(v, f"m{k} gs") for k, v in enumerate(step_volts)],
            "window_device": [(v, f"m{k} gs") for k, v in enumerate(window_volts)],
            "step_gate_bulk": [1.5] * count, "window_gate_bulk": [1.4 + 0.01 * k for k in range(count)],
            "device_v": max(step_volts), "device_v_steady": max(step_volts[1:]),
            "gate_bulk_v": 1.5}


@pytest.mark.parametrize("window, limits", [(1.25, 1.40), (1.40, 1.25)])
def test_limit_steps_read_apart_from_the_window(window, limits):
    bench = vco_bench()
    result = staircase_result([1.2, window, 1.1, limits, limits + 0.02, 1.0],
                              [1.15, window - 0.01, 1.05, limits - 0.1, limits + 0.01, 0.9])
    own, rest = bench.split(result, 3)
    assert own["vtunes"] == [0.5, 0.25, 0.75] and len(own["frequencies"]) == 3
    assert own["device_v"] == pytest.approx(max(1.2, window)) and own["device"] in ("m0 gs", "m1 gs")
    assert own["device_v_steady"] == pytest.approx(max(1.15, window))
    assert [point[0] for point in rest] == [0.0, 0.0, 1.2]
    assert [point[1][0] for point in rest] == pytest.approx([limits - 0.1, limits + 0.01, 0.9])
    assert rest[1][1][1] == "m4 gs"
    assert bench.limit_points({"floor": 0.25004, "top": 1.19})[:2] == [0.25, 0.25]


@pytest.mark.parametrize("window, limits", [(1.18, 1.27), (1.27, 1.18)])
def test_device_voltage_takes_the_worst_of_window_and_limits(window, limits):
    bench = vco_bench()
    results = [{"device_v": window - 0.05}, {"device_v": window}, {"device_v": 1.0}]
    at_limits = [(0, 0.2302, (limits, "m1 ds"), 1.4, 6.4e9, 0.8),
                 (15, 1.19, (limits - 0.1, "m2 gs"), 1.3, 5.9e9, 0.7)]
    figures = bench.device_figures(results, at_limits)
    assert figures["max_device_v"] == pytest.approx(max(window, limits))
    assert figures["max_device_window_v"] == pytest.approx(window)
    assert figures["max_device_limits_v"] == pytest.approx(limits)
    with pytest.raises(OscillatorError):
        bench.device_figures(results, [])
    with pytest.raises(OscillatorError):
        bench.device_figures([], at_limits)


@pytest.mark.parametrize("floor, low, hold", [(0.223, 0.245, 0.245), (0.258, 0.232, 0.258)])
def test_hold_vtune_is_the_higher_of_floor_and_tune_ok(floor, low, hold):
    bench = vco_bench()
    limits = {"floor": floor, "top": 0.93, "tune_low": low, "tune_high": 0.907}
    assert bench.hold_vtune(limits) == pytest.approx(hold, abs=1e-4)
    assert bench.limit_points(limits, bench.HOLD_BAND) == pytest.approx(
        [floor, floor, 0.93, hold, hold], abs=1e-4)
    assert bench.limit_points(limits, 0) == pytest.approx([floor, floor, 0.93], abs=1e-4)


@pytest.mark.parametrize("limits", [{"floor": 0.223, "tune_high": 0.9},
                                    {"floor": 0.223, "tune_low": float("nan"), "tune_high": 0.9},
                                    {"floor": 0.223, "tune_low": 0.95, "tune_high": 0.9},
                                    {"floor": 0.8, "tune_low": 0.24, "tune_high": 0.9},
                                    {"floor": 0.223, "tune_low": "garbled", "tune_high": 0.9}])
def test_hold_vtune_fails_without_a_holdable_point(limits):
    with pytest.raises(OscillatorError):
        vco_bench().hold_vtune(limits)


def test_held_point_reads_the_last_of_two_closing_steps():
    bench = vco_bench()
    vtunes = [0.223, 0.223, 0.93, 0.245, 0.245]
    frequencies = [6.01e9, 6.012e9, 6.31e9, 6.03e9, 6.0185e9]
    assert bench.held_point(vtunes, frequencies, 0.245) == pytest.approx(6.0185e9, rel=1e-9)
    with pytest.raises(OscillatorError):
        bench.held_point(vtunes[:-1], frequencies[:-1], 0.245)
    with pytest.raises(OscillatorError):
        bench.held_point(vtunes, frequencies[:-1], 0.245)
    with pytest.raises(OscillatorError):
        bench.held_point(vtunes, frequencies[:-1] + [float("nan")], 0.245)
    with pytest.raises(OscillatorError):
        bench.held_point([0.245], [6.0e9], 0.245)
