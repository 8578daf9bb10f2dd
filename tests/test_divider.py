import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider  # noqa: E402
from apafrac.measure import MeasureError  # noqa: E402

F_OUT = 3.075e9
PERIOD = 1 / F_OUT
START, STOP = 2e-9, 6e-9
VDD = 1.14


def grid(stop=STOP, step=1e-12):
    return np.arange(0.0, stop + step / 2, step)


def phases(t, q_lag_deg=90.0, amp=0.3):
    """Differential I and Q as limited sines, Q lagging I by q_lag_deg."""
    w = 2 * np.pi * F_OUT
    i = amp * np.tanh(4 * np.sin(w * t))
    q = amp * np.tanh(4 * np.sin(w * t - np.radians(q_lag_deg)))
    return i, q


def test_perfect_quadrature_reads_zero():
    t = grid()
    spacings, period = divider.quadrature(t, *phases(t), START, STOP)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert spacings.size >= 4 * divider.MIN_CYCLES
    assert divider.quad_error(spacings) < 0.01


def test_known_quadrature_offset_is_recovered_on_every_edge():
    t = grid()
    spacings, _ = divider.quadrature(t, *phases(t, q_lag_deg=92.5), START, STOP)
    # I rise to Q rise and I fall to Q fall grow by 2.5, the two others shrink by 2.5
    assert divider.quad_error(spacings) == pytest.approx(2.5, abs=0.01)
    assert np.mean(spacings) == pytest.approx(90.0, abs=0.05)
    assert sorted(set(np.round(spacings, 1))) == [87.5, 92.5]


def test_offset_on_one_phase_moves_rising_and_falling_spacings_apart():
    t = grid()
    i, q = phases(t)
    # an offset on I: its rises come late and its falls early, so I is high less than half
    spacings, _ = divider.quadrature(t, i - 0.02, q, START, STOP)
    rise_to_q, q_to_fall = spacings[0::4], spacings[1::4]
    assert divider.quad_error(spacings) > 0.5
    assert np.allclose(rise_to_q + q_to_fall, rise_to_q[0] + q_to_fall[0], atol=1e-6)
    assert abs(np.mean(spacings) - 90.0) < 0.05


def test_swapped_i_and_q_are_caught():
    t = grid()
    i, q = phases(t)
    with pytest.raises(MeasureError, match="Q leads I"):
        divider.quadrature(t, q, i, START, STOP)


def test_inverted_q_is_caught():
    t = grid()
    i, q = phases(t)
    with pytest.raises(MeasureError, match="Q leads I"):
        divider.quadrature(t, i, -q, START, STOP)


def test_stopped_q_is_caught():
    t = grid()
    i, _ = phases(t)
    with pytest.raises(MeasureError, match="alternate"):
        divider.quadrature(t, i, np.full_like(t, 0.2), START, STOP)


def test_short_window_is_refused():
    t = grid()
    with pytest.raises(MeasureError, match="too few I cycles"):
        divider.quadrature(t, *phases(t), START, START + 1e-9)


def test_least_peak_and_duty_known_values():
    t = grid()
    w = 2 * np.pi * F_OUT
    v = 0.25 * np.sin(w * t)
    assert divider.least_peak(t, v, START, STOP) == pytest.approx(0.25, rel=1e-3)
    # high while the phase is within 0.4 of a cycle of its peak: a 40 % duty
    square = np.where(np.cos(w * t - np.pi / 2) > np.cos(0.4 * np.pi), VDD, 0.0)
    assert divider.duty(t, square, VDD / 2, START, STOP) == pytest.approx(40.0, abs=0.2)


def test_cmos_spacings_in_order_and_out_of_order():
    t = grid()
    w = 2 * np.pi * F_OUT
    lags = [0, 93, 180, 270]  # ck90 3 degrees late
    waves = [VDD / 2 * (1 + np.tanh(6 * np.sin(w * t - np.radians(lag)))) for lag in lags]
    spacings = divider.cmos_spacings(t, waves, VDD / 2, START, STOP)
    assert divider.quad_error(spacings) == pytest.approx(3.0, abs=0.1)
    with pytest.raises(MeasureError, match="out of order"):
        divider.cmos_spacings(t, [waves[0], waves[2], waves[1], waves[3]], VDD / 2, START, STOP)


def write_record(path, stop=STOP, q_lag_deg=90.0, ck_lags=(0, 90, 180, 270), ck_delay_deg=0.0):
    t = grid(stop)
    w = 2 * np.pi * F_OUT
    i, q = phases(t, q_lag_deg=q_lag_deg)
    cm = VDD - 0.2
    tank = 0.7 * np.sin(2 * w * t)
    ck = [VDD / 2 * (1 + np.tanh(6 * np.sin(w * t - np.radians(lag + ck_delay_deg))))
          for lag in ck_lags]
    vectors = {"ip": cm + i / 2, "in": cm - i / 2, "qp": cm + q / 2, "qn": cm - q / 2,
               "ck0": ck[0], "ck90": ck[1], "ck180": ck[2], "ck270": ck[3],
               "outp": VDD + tank / 2, "outn": VDD - tank / 2, "fdiv": np.zeros_like(t)}
    columns = []
    for name in divider.SAVED:
        columns += [t, vectors[name]]
    columns += [t, np.full_like(t, -4e-3)]  # i(VDDD): 4 mA drawn
    columns += [t, np.full_like(t, -2e-3)]  # i(VDDC): 2 mA drawn
    np.savetxt(path, np.column_stack(columns))


def test_analyse_reads_a_whole_record(tmp_path):
    path = tmp_path / "divider.txt"
    write_record(path, q_lag_deg=91.0)
    figures = divider.analyse(path, VDD, START, STOP)
    assert figures["quad_error_deg"] == pytest.approx(1.0, abs=0.02)
    assert figures["div_swing_mv"] == pytest.approx(300, rel=0.01)
    assert figures["duty_min_pct"] == pytest.approx(50, abs=0.2)
    assert figures["duty_max_pct"] == pytest.approx(50, abs=0.2)
    assert figures["div_power_mw"] == pytest.approx(4e-3 * VDD * 1e3, rel=1e-6)
    assert figures["cvt_power_mw"] == pytest.approx(2e-3 * VDD * 1e3, rel=1e-6)
    assert figures["fout_ghz"] == pytest.approx(F_OUT / 1e9, rel=1e-5)


def test_quad_error_is_the_worse_of_cml_and_cmos(tmp_path):
    # CML worse: Q 2 degrees late at the buffers, the converter outputs exact
    path = tmp_path / "cml.txt"
    write_record(path, q_lag_deg=92.0)
    figures = divider.analyse(path, VDD, START, STOP)
    assert figures["cml_quad_error_deg"] == pytest.approx(2.0, abs=0.03)
    assert figures["cmos_quad_error_deg"] < 0.05
    assert figures["quad_error_deg"] == pytest.approx(2.0, abs=0.03)

    # CMOS worse: Q 1 degree late at the buffers, ck90 4 degrees late at the converters
    path = tmp_path / "cmos.txt"
    write_record(path, q_lag_deg=91.0, ck_lags=(0, 94, 180, 270))
    figures = divider.analyse(path, VDD, START, STOP)
    assert figures["cml_quad_error_deg"] == pytest.approx(1.0, abs=0.03)
    assert figures["cmos_quad_error_deg"] == pytest.approx(4.0, abs=0.05)
    assert figures["quad_error_deg"] == pytest.approx(4.0, abs=0.05)


def test_worst_picks_either_order():
    assert divider.worst(1.0, 2.5) == 2.5
    assert divider.worst(2.5, 1.0) == 2.5


def test_converter_delay_known_value(tmp_path):
    # every converter output 30 degrees after its input crossing: 27.1 ps at 3.075 GHz
    path = tmp_path / "divider.txt"
    write_record(path, ck_delay_deg=30.0)
    figures = divider.analyse(path, VDD, START, STOP)
    expected = 30.0 / 360.0 * PERIOD * 1e12
    assert figures["cvt_delay_min_ps"] == pytest.approx(expected, abs=0.3)
    assert figures["cvt_delay_max_ps"] == pytest.approx(expected, abs=0.3)
    assert figures["cmos_quad_error_deg"] < 0.05


def test_late_converter_raises_the_delay_spread():
    t = grid()
    w = 2 * np.pi * F_OUT
    wave = np.sin(w * t)
    early = VDD / 2 * (1 + np.tanh(6 * np.sin(w * t - np.radians(20))))
    late = VDD / 2 * (1 + np.tanh(6 * np.sin(w * t - np.radians(40))))
    first = divider.delay(t, wave, early, VDD / 2, START, STOP)
    second = divider.delay(t, wave, late, VDD / 2, START, STOP)
    assert second - first == pytest.approx(20.0 / 360.0 * PERIOD, rel=0.02)


def test_cut_record_fails(tmp_path):
    path = tmp_path / "divider.txt"
    write_record(path, stop=STOP - 1e-9)
    with pytest.raises(MeasureError, match="planned stop"):
        divider.analyse(path, VDD, START, STOP)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        divider.analyse(tmp_path / "divider.txt", VDD, START, STOP)


def test_unsettled_oscillator_fails():
    t = grid()
    growing = (0.3 + 0.2 * t / STOP) * np.sin(2 * np.pi * 2 * F_OUT * t)
    with pytest.raises(MeasureError, match="not settled"):
        divider.settled(t, growing, START, STOP)


NETLIST = """.subckt mmd_cml23 inp inn p modin modout outp outn ibias vdd vss
R1 inp inn 1k
.ends
"""
HEADER = "* ss sample 3\n.lib models mos_ss_mismatch\n.option seed=3\n.param vdd=1.14\n"


def test_deck_carries_the_header_and_loads_q_like_i():
    text = divider.deck(HEADER, NETLIST)
    assert ".option seed=3" in text and "mos_ss_mismatch" in text
    assert "XMMD ip in p0 p1 p2 p3" in text
    assert "xq_cell qp qn vss vss q_modout q_outp q_outn ibg_mmd vddm vss mmd_cml23" in text
    assert "xq_cvt qp qn q_clkr q_clkr_opp vddm vss cml2cmos" in text
    assert "XMMD ip in p0 p1 p2 p3 ibg_mmd fdiv vddm vss mmd" in text
    # the mmd level holds its own retime converter on I; Q gets the dummy one
    for name, pair in (("0", "ip in"), ("180", "in ip"), ("90", "qp qn"), ("270", "qn qp")):
        assert f"xcvt{name} {pair} ck{name} ck{name}_opp vddc vss cml2cmos" in text
    assert "Vp3 p3 0 1.14" in text  # N = 24


def test_deck_places_the_converters_ahead_of_the_mmd():
    # mismatch values are drawn in netlist order, so an MMD edit must not redraw the converters
    lines = divider.deck(HEADER, NETLIST).splitlines()
    first = {name: next(k for k, line in enumerate(lines) if line.startswith(name))
             for name in ("XDIV", "xcvt0", "xcvt270", "XMMD", "xq_cell")}
    assert first["XDIV"] < first["xcvt0"] < first["xcvt270"] < first["XMMD"] < first["xq_cell"]


def test_deck_starts_from_initial_conditions_alone():
    text = divider.deck(HEADER, NETLIST)
    assert "pulse(" not in text.lower()
    assert not any(line.startswith(("F", "Ikick")) for line in text.splitlines())
    assert ".ic v(outp)=1.15 v(outn)=1.13" in text
    # coupling nodes the same 20 mV apart around vcb, so both capacitors hold equal charge
    vcb = divider.CLOCK_BIAS * 1.14
    assert f"v(xdiv.ckp)={vcb + 0.01:.6g} v(xdiv.ckn)={vcb - 0.01:.6g}" in text
    latch = 1.14 - divider.LATCH_DROP
    assert f"v(xdiv.mp)={latch + 0.01:.6g} v(xdiv.mn)={latch - 0.01:.6g}" in text


def test_deck_refuses_a_changed_cell():
    changed = NETLIST.replace("ibias vdd vss", "ibias en vdd vss")
    with pytest.raises(divider.DividerError, match="ports changed"):
        divider.deck(HEADER, changed)
