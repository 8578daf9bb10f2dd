import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider  # noqa: E402
from apafrac import spice, stress  # noqa: E402
from apafrac.measure import MeasureError  # noqa: E402

F_OUT = 3.075e9
PERIOD = 1 / F_OUT
START, STOP = 2e-9, 6e-9
VDD = 1.14
CORE = (spice.ROOT / "circuits" / "pll_core.spice").read_text()
LOOP = (spice.ROOT / "circuits" / "pll_loop.spice").read_text()


def grid(stop=STOP, step=1e-12):
    return np.linspace(0.0, stop, int(round(stop / step)) + 1)


def phases(t, q_lag_deg=90.0, amp=0.3):
    """Differential I and Q as limited sines, Q lagging I by q_lag_deg."""
    w = 2 * np.pi * F_OUT
    i = amp * np.tanh(4 * np.sin(w * t))
    q = amp * np.tanh(4 * np.sin(w * t - np.radians(q_lag_deg)))
    return i, q


def clocks(t, lags):
    w = 2 * np.pi * F_OUT
    return [VDD / 2 * (1 + np.tanh(6 * np.sin(w * t - np.radians(lag)))) for lag in lags]


# CML SPACING

def test_perfect_quadrature_reads_zero():
    t = grid()
    spacings, period = divider.quadrature(t, *phases(t), START, STOP)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert spacings.size >= 4 * divider.MIN_CYCLES
    assert divider.quad_error(spacings) < 0.01


def test_known_quadrature_offset_is_recovered_on_every_edge():
    t = grid()
    spacings, _ = divider.quadrature(t, *phases(t, q_lag_deg=92.5), START, STOP)
    assert divider.quad_error(spacings) == pytest.approx(2.5, abs=0.01)
    assert sorted(set(np.round(spacings, 1))) == [87.5, 92.5]


def test_swapped_or_inverted_q_is_caught():
    t = grid()
    i, q = phases(t)
    with pytest.raises(MeasureError, match="Q leads I"):
        divider.quadrature(t, q, i, START, STOP)
    with pytest.raises(MeasureError, match="Q leads I"):
        divider.quadrature(t, i, -q, START, STOP)


def test_stopped_q_and_short_window_are_caught():
    t = grid()
    i, q = phases(t)
    with pytest.raises(MeasureError, match="alternate"):
        divider.quadrature(t, i, np.full_like(t, 0.2), START, STOP)
    with pytest.raises(MeasureError, match="too few I cycles"):
        divider.quadrature(t, i, q, START, START + 1e-9)


# PIN SPACING

def test_skew_on_ck90_moves_the_gaps_either_side_of_it():
    t = grid()
    gaps = divider.phase_gaps(t, clocks(t, [0, 93, 180, 270]), VDD / 2, START, STOP)
    assert gaps.shape[1] == 4 and gaps.shape[0] >= divider.MIN_CYCLES
    assert np.allclose(gaps.mean(axis=0), [93, 87, 90, 90], atol=0.05)
    assert divider.quad_error(gaps) == pytest.approx(3.0, abs=0.05)


def test_the_same_skew_on_ck180_moves_other_gaps():
    t = grid()
    gaps = divider.phase_gaps(t, clocks(t, [0, 90, 183, 270]), VDD / 2, START, STOP)
    assert np.allclose(gaps.mean(axis=0), [90, 93, 87, 90], atol=0.05)
    assert divider.quad_error(gaps) == pytest.approx(3.0, abs=0.05)


def test_swapped_phases_are_caught():
    t = grid()
    waves = clocks(t, [0, 90, 180, 270])
    with pytest.raises(MeasureError, match="out of order"):
        divider.phase_gaps(t, [waves[0], waves[2], waves[1], waves[3]], VDD / 2, START, STOP)
    with pytest.raises(MeasureError, match="out of order"):
        divider.phase_gaps(t, [waves[0], waves[3], waves[2], waves[1]], VDD / 2, START, STOP)


def test_stopped_phase_and_short_window_are_caught():
    t = grid()
    waves = clocks(t, [0, 90, 180, 270])
    with pytest.raises(MeasureError, match="out of order"):
        divider.phase_gaps(t, [waves[0], np.zeros_like(t), waves[2], waves[3]], VDD / 2,
                           START, STOP)
    with pytest.raises(MeasureError, match="too few output phase cycles"):
        divider.phase_gaps(t, waves, VDD / 2, START, START + 1e-9)


def test_worst_spacing_is_picked_in_either_order():
    gaps = np.array([[90.5, 86.0, 93.0, 90.5], [90.0, 88.0, 92.0, 90.0]])
    assert divider.quad_error(gaps) == pytest.approx(4.0)
    assert divider.quad_error(gaps[::-1, ::-1]) == pytest.approx(4.0)
    assert divider.quad_error([[92.0, 88.5, 90.0, 89.5]]) == pytest.approx(2.0)
    assert divider.quad_error([[89.5, 90.0, 88.5, 92.0]]) == pytest.approx(2.0)
    with pytest.raises(MeasureError, match="too few"):
        divider.quad_error([90.0, 90.0])


def test_least_peak_and_duty_known_values():
    t = grid()
    w = 2 * np.pi * F_OUT
    assert divider.least_peak(t, 0.25 * np.sin(w * t), START, STOP) == pytest.approx(0.25,
                                                                                      rel=1e-3)
    square = np.where(np.cos(w * t - np.pi / 2) > np.cos(0.4 * np.pi), VDD, 0.0)
    assert divider.duty(t, square, VDD / 2, START, STOP) == pytest.approx(40.0, abs=0.2)


def test_converter_delay_known_value():
    t = grid()
    w = 2 * np.pi * F_OUT
    wave = np.sin(w * t)
    early, late = clocks(t, [20, 40])
    first = divider.delay(t, wave, early, VDD / 2, START, STOP)
    second = divider.delay(t, wave, late, VDD / 2, START, STOP)
    assert first == pytest.approx(20.0 / 360.0 * PERIOD, rel=0.02)
    assert second - first == pytest.approx(20.0 / 360.0 * PERIOD, rel=0.02)


def test_unsettled_oscillator_fails():
    t = grid()
    growing = (0.3 + 0.2 * t / STOP) * np.sin(2 * np.pi * 2 * F_OUT * t)
    with pytest.raises(MeasureError, match="not settled"):
        divider.settled(t, growing, START, STOP)


# COUNTING

def divider_edges(moduli, first=3, delay=40e-12):
    """Input clock edges, and fdiv edges a fixed delay after the edge that ends each cycle."""
    clock = 0.2e-9 + PERIOD * np.arange(first + sum(moduli) + 4)
    ends = first + np.concatenate(([0], np.cumsum(moduli)))
    return clock, clock[ends] + delay


def test_known_counts_are_recovered():
    moduli = [16, 21, 16, 22, 21, 22]
    clock, edges = divider_edges(moduli)
    counts = divider.cycle_counts(clock, edges)
    assert counts.tolist() == moduli
    assert divider.count_errors(counts, moduli) == 0


def test_a_missed_clock_edge_is_one_wrong_cycle():
    moduli = [16, 21, 16, 22, 21, 22]
    clock, edges = divider_edges(moduli)
    missing = np.delete(clock, 3 + 16 + 5)
    counts = divider.cycle_counts(missing, edges)
    assert counts.tolist() == [16, 20, 16, 22, 21, 22]
    assert divider.count_errors(counts, moduli) == 1


def test_a_swallow_too_many_is_caught_in_either_order():
    counts = [16, 22, 16, 22, 21, 22]
    assert divider.count_errors(counts, [16, 21, 16, 22, 21, 22]) == 1
    assert divider.count_errors(counts[::-1], [22, 21, 22, 16, 21, 16]) == 1
    with pytest.raises(MeasureError, match="counted cycles"):
        divider.count_errors([16, 21], [16, 21, 22])


def test_played_moduli_follow_the_player_table():
    codes = (16, 16, 21, 16, 22, 21, 22)
    assert divider.played(6, 1, codes).tolist() == [16, 21, 16, 22, 21, 22]
    assert divider.played(4, 4, codes).tolist() == [22, 21, 22, 22]  # the last is held
    assert divider.state_file((16, 21, 22)) == ("0 0s 0s 0s 0s 0 -> 1\n1 0s 1s 0s 1s 0 -> 2\n"
                                                "2 0s 1s 1s 0s 0 -> 2\n")


def test_the_cycle_from_the_first_edge_has_no_played_modulus():
    with pytest.raises(MeasureError, match="first divider edge"):
        divider.played(6, 0, (16, 16, 21, 16, 22, 21, 22))


def pins(t, edges, codes, delay=1.1e-9):
    """p0 to p3 as the player drives them: codes[0] from the start, codes[k] from edge k - 1."""
    changes = np.concatenate(([0.0], np.asarray(edges) + delay))
    bits = np.zeros((4, t.size))
    for when, code in zip(changes, codes):
        for k in range(4):
            bits[k, t >= when] = VDD * ((code - 16) >> k & 1)
    return list(bits)


def counting_record(codes, counted=None, shown=None, register=19, step=2e-12):
    """I, fdiv and p of a divider that registers p: the code given after edge k sets the cycle
    from edge k + 1, and the cycle from edge 0 counts the register's power-up state."""
    clock, edges = divider_edges([register, *(counted or codes[1:])])
    t = grid(edges[-1] + 1e-9, step)
    i = np.sin(2 * np.pi * (t - clock[0]) / PERIOD)
    fdiv = np.zeros_like(t)
    for edge in edges:
        fdiv[(t >= edge) & (t < edge + 2.5e-9)] = VDD
    return t, i, fdiv, pins(t, edges, shown or codes), edges


def test_first_cell_counts_a_whole_record():
    codes = (16, 16, 21, 16, 22, 21, 22)
    t, i, fdiv, bits, _ = counting_record(codes)
    counts, moduli = divider.first_cell(t, i, fdiv, bits, VDD, 0.0, codes)
    assert moduli.tolist() == list(codes[1:])
    assert counts.tolist() == list(codes[1:])


def test_first_cell_starts_at_the_second_edge_after_start_up():
    codes = (16, 16, 21, 16, 22, 21, 22, 16, 21)
    t, i, fdiv, bits, edges = counting_record(codes)
    counts, moduli = divider.first_cell(t, i, fdiv, bits, VDD, edges[2] - 1e-10, codes)
    assert moduli.tolist() == list(codes[3:])
    assert divider.count_errors(counts, moduli) == 0


def test_first_cell_leaves_out_the_cycle_after_power_up():
    codes = (16, 16, 21, 16, 22, 21, 22)
    for register in (15, 16, 31):
        t, i, fdiv, bits, edges = counting_record(codes, register=register)
        counts, moduli = divider.first_cell(t, i, fdiv, bits, VDD, 0.0, codes)
        assert counts.tolist() == list(codes[1:])
        assert divider.count_errors(counts, moduli) == 0


def test_a_divider_that_takes_p_in_the_cycle_it_is_given_is_caught():
    codes = (16, 16, 21, 16, 22, 21, 22)
    unregistered = [*codes[2:], codes[-1]]
    t, i, fdiv, bits, _ = counting_record(codes, counted=unregistered)
    counts, moduli = divider.first_cell(t, i, fdiv, bits, VDD, 0.0, codes)
    assert counts.tolist() == [21, 16, 22, 21, 22, 22]
    assert divider.count_errors(counts, moduli) == 5


def test_first_cell_fails_a_record_short_of_two_cycles_a_modulus():
    codes = (16, 16, 21, 16, 22, 21, 22)
    t, i, fdiv, bits, edges = counting_record(codes)
    keep = t < edges[-2] + 0.2e-9
    with pytest.raises(MeasureError, match="modulus 22"):
        divider.first_cell(t[keep], i[keep], fdiv[keep], [b[keep] for b in bits], VDD, 0.0,
                           codes)


def test_first_cell_fails_when_the_pins_miss_a_modulus():
    codes = (16, 16, 21, 16, 22, 21, 22)
    t, i, fdiv, bits, _ = counting_record(codes, shown=(16, 16, 21, 16, 21, 21, 22))
    with pytest.raises(MeasureError, match="not those played"):
        divider.first_cell(t, i, fdiv, bits, VDD, 0.0, codes)


def test_first_cell_counts_a_wrong_cycle():
    codes = (16, 16, 21, 16, 22, 21, 22)
    t, i, fdiv, bits, _ = counting_record(codes, counted=[16, 21, 16, 23, 21, 22])
    counts, moduli = divider.first_cell(t, i, fdiv, bits, VDD, 0.0, codes)
    assert divider.count_errors(counts, moduli) == 1


# RECORD

CODES = (16, 16, 21, 16, 21)
RECORD_STOP = 32e-9


def write_record(path, vectors, stop=RECORD_STOP, q_lag_deg=90.0, pin_lags=(0, 90, 180, 270)):
    """A record in the bench's column order, its fdiv and p pins counting CODES."""
    _, edges = divider_edges([16, *CODES[1:]])
    t = grid(stop, 2e-12)
    i, q = phases(t, q_lag_deg=q_lag_deg)
    cm = VDD - 0.2
    tank = 0.7 * np.sin(4 * np.pi * F_OUT * t)
    fdiv = np.zeros_like(t)
    for edge in edges:
        fdiv[(t >= edge) & (t < edge + 0.5e-9)] = VDD
    waves = ([cm + i / 2, cm - i / 2, cm + q / 2, cm - q / 2] + clocks(t, (0, 90, 180, 270))
             + clocks(t, pin_lags) + [VDD + tank / 2, VDD - tank / 2, fdiv]
             + pins(t, edges, CODES) + [np.full_like(t, -k * 1e-3) for k in range(1, 6)])
    assert len(waves) == len(vectors)
    np.savetxt(path, np.column_stack([c for wave in waves for c in (t, wave)]))


VECTORS = divider.saved({p: ("x", f"xphase{p[2:]}.ck") for p in divider.PHASES})


def analyse(path, stop=RECORD_STOP):
    return divider.analyse(path, VDD, VECTORS, START, stop, codes=CODES, count_start=0.0)


def test_analyse_reads_a_whole_record(tmp_path):
    path = tmp_path / "divider.txt"
    write_record(path, VECTORS, q_lag_deg=91.0, pin_lags=(0, 92, 180, 270))
    figures = analyse(path)
    assert figures["quad_error_deg"] == pytest.approx(2.0, abs=0.05)
    assert figures["converter_quad_error_deg"] < 0.05
    assert figures["buffer_quad_error_deg"] == pytest.approx(1.0, abs=0.03)
    assert figures["div_swing_mv"] == pytest.approx(300, rel=0.01)
    assert figures["duty_min_pct"] == pytest.approx(50, abs=0.3)
    assert figures["fout_ghz"] == pytest.approx(F_OUT / 1e9, rel=1e-5)
    # the supplies draw 1 to 5 mA in the order of CURRENTS
    for k, name in enumerate(divider.CURRENTS, start=1):
        assert figures[f"{name}_power_mw"] == pytest.approx(k * VDD, rel=1e-6)
    assert figures["first_cell_count_errors"] == 0
    assert figures["first_cell_cycles"] == 4


def test_quadrature_run_leaves_the_counts_out(tmp_path):
    path = tmp_path / "divider.txt"
    write_record(path, VECTORS, pin_lags=(0, 92, 180, 270))
    figures = divider.analyse(path, VDD, VECTORS, START, RECORD_STOP, codes=CODES, count=False)
    assert figures["quad_error_deg"] == pytest.approx(2.0, abs=0.05)
    assert "first_cell_count_errors" not in figures


def test_quadrature_window_holds_its_cycles():
    # a dozen output cycles at the least clock after the window opens
    assert (divider.STOP - divider.SETTLE) * divider.LEAST_CLOCK >= 2 * divider.MIN_CYCLES
    assert divider.STOP < divider.COUNT_STOP


def test_pin_spacing_is_judged_apart_from_the_converters(tmp_path):
    path = tmp_path / "divider.txt"
    write_record(path, VECTORS, pin_lags=(0, 90, 180, 266))
    figures = analyse(path)
    assert figures["quad_error_deg"] == pytest.approx(4.0, abs=0.05)
    assert figures["converter_quad_error_deg"] < 0.05
    assert figures["buffer_quad_error_deg"] < 0.05


def test_cut_record_fails(tmp_path):
    path = tmp_path / "divider.txt"
    write_record(path, VECTORS, stop=RECORD_STOP - 1e-9)
    with pytest.raises(MeasureError, match="planned stop"):
        analyse(path)


def test_missing_and_garbled_records_fail(tmp_path):
    path = tmp_path / "divider.txt"
    with pytest.raises(MeasureError, match="missing"):
        analyse(path)
    path.write_text("0 1 2\n1e-9 x 3\n")
    with pytest.raises(MeasureError, match="garbled"):
        analyse(path)


# DECK

HEADER = "* ss sample 3\n.lib models mos_ss_mismatch\n.option seed=3\n.param vdd=1.14\n"


def product():
    return divider.product_netlist(spice.netlist(divider.BLOCKS))[0]


def test_phases_and_dummy_come_from_the_product_levels():
    text, devices, pins = divider.deck(HEADER, product(), CORE, LOOP)
    assert ".option seed=3" in text and "mos_ss_mismatch" in text
    assert "xphase0 ip in gate_en ck0 ck180 vddc vss out_phase" in text
    assert "xphase90 qp qn gate_en ck90 ck270 vddc vss out_phase" in text
    assert pins == {"ck0": ("xphase0.xgate", "xphase0.ck"),
                    "ck90": ("xphase90.xgate", "xphase90.ck"),
                    "ck180": ("xphase0.xgateb", "xphase0.ckb"),
                    "ck270": ("xphase90.xgateb", "xphase90.ckb")}
    assert "xmmd ip in p0 p1 p2 p3 ibg_mmd fdiv vddm vss mmd" in text
    assert "xmqk1 qdummy_q_ckn qp qdummy_q_tk vss sg13_lv_nmos" in text
    assert "xmqp2 qdummy_q_db qp qdummy_q_sp vss sg13_lv_nmos" in text
    assert "xrqkc vddm qdummy_q_vtop" in text
    names = {name for name, *_ in devices}
    assert "xphase90.xgateb.xm64" in names and "xmqk1" in names
    assert any(n.startswith("xmmd.xcell3.") for n in names)
    assert not any(n.startswith("xp_buffer") or n.startswith("xfdiv") for n in names)


def test_the_dummy_takes_its_share_of_the_mmd_bias():
    _, dummy = divider.feedback(LOOP)
    assert sum(line.startswith("xmqb ibg_mmd ibg_mmd vss vss") for line in dummy) == 1
    assert not any(" fdiv " in f" {line} " or line.startswith("cw_vtune") for line in dummy)


def test_a_changed_core_reaches_the_deck():
    core = CORE.replace("xphase90 qp qn gate_en ck90 ck270 vdd vss out_phase",
                        "xphase90 qp qn gate_en ck90 ck270 vdd vss out_phase\nCw_extra ck270 vss 3f")
    text, _, _ = divider.deck(HEADER, product(), core, LOOP)
    assert "cw_extra ck270 vss 3f" in text.lower()
    swapped = CORE.replace("xphase90 qp qn gate_en ck90 ck270", "xphase90 qp qn gate_en ck270 ck90")
    _, _, pins = divider.deck(HEADER, product(), swapped, LOOP)
    assert pins["ck90"] == ("xphase90.xgateb", "xphase90.ckb")
    assert pins["ck270"] == ("xphase90.xgate", "xphase90.ck")
    missing = CORE.replace("xgateb ckb en qb vdd vss out_gate", "")
    with pytest.raises(divider.DividerError, match="output gates drive"):
        divider.deck(HEADER, product(), missing, LOOP)


def test_a_changed_dummy_reaches_the_deck():
    start = LOOP.index("XMqk1")
    end = LOOP.index("* WIRE LOADS")
    loop = LOOP[:start] + "Cq_dummy qp vss 12f\nCq_dummyn qn vss 12f\n" + LOOP[end:]
    text, _, _ = divider.deck(HEADER, product(), CORE, loop)
    assert "cq_dummy qp vss 12f" in text.lower() and "xmqk1" not in text.lower()
    lost = LOOP.replace(" qp ", " qa ").replace(" qn ", " qb ")
    with pytest.raises(divider.DividerError, match="no load on the Q pair"):
        divider.deck(HEADER, product(), CORE, lost)


def test_deck_places_the_converters_ahead_of_the_mmd():
    lines = divider.deck(HEADER, product(), CORE, LOOP)[0].splitlines()
    first = {name: next(k for k, line in enumerate(lines) if line.startswith(name))
             for name in ("XDIV", "xphase0", "xphase90", "xmmd", "xmqk1", "Xp_buffer0")}
    assert (first["XDIV"] < first["xphase0"] < first["xphase90"] < first["xmmd"]
            < first["xmqk1"] < first["Xp_buffer0"])


def test_deck_saves_every_device_node_and_reads_device_voltage():
    text, devices, pins = divider.deck(HEADER, product(), CORE, LOOP)
    saves = [line.split()[1:] for line in text.splitlines() if line.startswith("save ")]
    assert len(saves) == 1
    for _, drain, gate, source, _ in devices:
        for node in {drain, gate, source} - {"0"}:
            assert f"v({node})" in saves[0]
    assert set(divider.saved(pins)) <= set(saves[0])
    assert f'echo "stress_{len(devices) - 1} = ' in text
    assert f"let stress_window = time ge {divider.START_UP:.6g}" in text


def test_deck_starts_from_initial_conditions_alone():
    text = divider.deck(HEADER, product(), CORE, LOOP)[0]
    assert not any(line.startswith(("F", "Ikick")) for line in text.splitlines())
    assert ".ic v(outp)=1.15 v(outn)=1.13" in text
    vcb = divider.CLOCK_BIAS * 1.14
    assert f"v(xdiv.ckp)={vcb + 0.01:.6g} v(xdiv.ckn)={vcb - 0.01:.6g}" in text


def test_counting_record_is_planned_to_hold_two_cycles_of_each_modulus():
    cycles = divider.POWER_UP_PERIODS + divider.UNCOUNTED_PERIODS + sum(divider.CODES[1:])
    assert divider.COUNT_STOP >= divider.RAMP + cycles / divider.LEAST_CLOCK
    assert all(divider.MODULI.count(m) >= 2 for m in (16, 21, 22))
    # counting starts at the player's state 1, or state 2 after an extra edge while vddm ramps
    for first in (1, 2):
        assert all(divider.CODES[first:].count(m) >= 2 for m in set(divider.MODULI))


def test_missing_block_is_taken_from_the_project():
    text, added = divider.product_netlist(spice.netlist(["vco_tank"]))
    assert "out_gate" in added and "vco_tank" not in added
    assert "out_gate" in stress.subcircuits(text)
