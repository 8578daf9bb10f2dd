import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from apafrac import mash, model, rtlsim

TESTS = Path(__file__).resolve().parent / "rtl"
TABLE = TESTS / "trim_table_case.svh"

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))
import loop_plant  # noqa: E402


@pytest.fixture(scope="module")
def mash_image(tmp_path_factory):
    out = tmp_path_factory.mktemp("mash") / "mash111_tb.vvp"
    return rtlsim.compile_image([rtlsim.RTL / "mash111.sv", TESTS / "mash111_tb.sv"], "mash111_tb", out)


def run_mash(image, folder, frac, nint, codes):
    vectors = folder / f"codes_{frac}_{nint}.txt"
    np.savetxt(vectors, np.asarray(codes), fmt="%d")
    return rtlsim.run(image, [f"+frac={frac}", f"+nint={nint}", f"+vectors={vectors}"])


@pytest.mark.parametrize("frac, nint", [
    (mash.frac_code(0.6), 24), (mash.frac_code(0.37), 25), (1 << 21, 24), (1, 24),
    (mash.MASK, 27), (mash.MASK, 19), (0, 16), (0, 31),
])
def test_mash_matches_the_model(mash_image, tmp_path, frac, nint):
    run_mash(mash_image, tmp_path, frac, nint, mash.sequence(frac, nint, 4096))


@pytest.mark.parametrize("nint", [16, 31])
def test_mash_saturates_a_code_out_of_range(mash_image, tmp_path, nint):
    # the model refuses these registers, so take y from a legal run and clip
    frac = mash.frac_code(0.6)
    y = mash.offsets(mash.sequence(frac, 24, 2048), 24)
    run_mash(mash_image, tmp_path, frac, nint, np.clip(nint - 16 + y, 0, 15))


def test_mash_bench_reports_a_wrong_code(mash_image, tmp_path):
    codes = mash.sequence(mash.frac_code(0.6), 24, 256)
    codes[200] = 15 - codes[200]
    with pytest.raises(rtlsim.RtlError, match="cycle 200"):
        run_mash(mash_image, tmp_path, mash.frac_code(0.6), 24, codes)


def test_lock_detect_cases(tmp_path):
    image = rtlsim.compile_image([rtlsim.RTL / "lock_detect.sv", TESTS / "lock_detect_tb.sv"],
                           "lock_detect_tb", tmp_path / "lock_detect_tb.vvp")
    rtlsim.run(image)


def test_sequencer_holds_preset_in_fail(tmp_path):
    image = rtlsim.compile_image([rtlsim.RTL / "sequencer.sv", TESTS / "sequencer_fail_tb.sv"],
                                 "sequencer_fail_tb", tmp_path / "sequencer_fail_tb.vvp")
    rtlsim.run(image)


def test_a_compile_warning_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; wire a = b; endmodule\n")
    with pytest.raises(rtlsim.RtlError):
        rtlsim.compile_image([broken], "broken", tmp_path / "broken.vvp")


# WHOLE LOGIC IN ICARUS

def test_pll_logic_reset_leaves_no_unknown_output(tmp_path):
    assert rtlsim.reset_unknowns(tmp_path, table=TABLE) == 0
    assert "PASS" in (tmp_path / "pll_reset_tb.log").read_text()


def test_pll_logic_reset_counts_an_unknown_output(tmp_path):
    # trim entries without reset values drive trim unknown
    broken = tmp_path / "table.svh"
    broken.write_text(re.sub(r"5'd\d+", "5'bx", TABLE.read_text()))
    assert rtlsim.reset_unknowns(tmp_path, table=broken) > 0


def test_pump_trim_index_and_writes(tmp_path):
    image = rtlsim.compile_image([rtlsim.RTL / "pump_trim.sv", TESTS / "pump_trim_tb.sv"],
                                 "pump_trim_tb", tmp_path / "pump_trim_tb.vvp", table=TABLE)
    rtlsim.run(image)


def test_icarus_table_keeps_values_and_refuses_a_bad_file(tmp_path):
    folder = rtlsim.icarus_table(tmp_path, TABLE)
    text = (folder / "trim_table.svh").read_text()
    assert "localparam logic" not in text and "logic [4:0] TRIM_RESET [TRIM_BANDS] = '{" in text
    assert "13'd6880" in text and "localparam int TRIM_BANDS = 16;" in text
    with pytest.raises(rtlsim.RtlError):
        rtlsim.icarus_table(tmp_path, tmp_path / "missing.svh")
    garbled = tmp_path / "garbled.svh"
    garbled.write_text("localparam int TRIM_BANDS = 16;\n")
    with pytest.raises(rtlsim.RtlError):
        rtlsim.icarus_table(tmp_path, garbled)


# BENCH RESULTS

def test_unknown_count_reads_the_line_and_refuses_garbage():
    assert rtlsim.unknown_count("x\nUNKNOWNS 3 of 5000 checks\nFAIL\n") == 3
    assert rtlsim.unknown_count("UNKNOWNS 0 of 12 checks\nPASS\n") == 0
    for log in ("PASS\n", "UNKNOWNS 0 of 0 checks\n", "UNKNOWNS 1 of 9 checks\nUNKNOWNS 0 of 9 checks\n",
                "UNKNOWNS some of 9 checks\n"):
        with pytest.raises(rtlsim.RtlError):
            rtlsim.unknown_count(log)


def test_bench_results_counts_failures_and_errors(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="all">'
                    '<testcase name="a"/><testcase name="b"><failure message="no lock"/></testcase>'
                    '<testcase name="c"><error message="crash"/></testcase><testcase name="d"/>'
                    "</testsuite></testsuites>")
    assert rtlsim.bench_results(path) == (4, 2, ["b", "c"])
    with pytest.raises(rtlsim.RtlError):
        rtlsim.bench_results(tmp_path / "missing.xml")
    path.write_text("<testsuites><testsuite>")
    with pytest.raises(rtlsim.RtlError):
        rtlsim.bench_results(path)
    path.write_text("<testsuites/>")
    with pytest.raises(rtlsim.RtlError):
        rtlsim.bench_results(path)


@pytest.mark.parametrize("low, high", [(0.5e-6, 1.9e-6), (1.9e-6, 0.5e-6)])
def test_lor_close_takes_the_worst_case(tmp_path, low, high):
    path = tmp_path / "cases.jsonl"
    path.write_text(f'{{"case": "stuck_low", "lor_close_s": {low}}}\n{{"case": "lock", "failures": []}}\n'
                    f'{{"case": "stuck_high", "lor_close_s": {high}}}\n')
    assert rtlsim.lor_close_us(path, ["stuck_low", "stuck_high"]) == pytest.approx(1.9)
    with pytest.raises(rtlsim.RtlError):
        rtlsim.lor_close_us(path, ["stuck_low", "stuck_mid"])


def test_lor_close_refuses_a_missing_or_garbled_figure(tmp_path):
    path = tmp_path / "cases.jsonl"
    with pytest.raises(rtlsim.RtlError):
        rtlsim.lor_close_us(path, ["stuck_low"])
    path.write_text('{"case": "stuck_low", "lor_close_s": NaN}\n')
    with pytest.raises(rtlsim.RtlError):
        rtlsim.lor_close_us(path, ["stuck_low"])
    path.write_text('{"case": "stuck_low", "lor_close_s": 1e-6\n')
    with pytest.raises(rtlsim.RtlError):
        rtlsim.lor_close_us(path, ["stuck_low"])


# LOOP PLANT OF THE COCOTB BENCH

def released_pfd():
    pfd = loop_plant.Pfd(0.25e-9)
    pfd.hold(0.0, False)
    return pfd


def test_pfd_widths_when_fdiv_lags():
    pfd = released_pfd()
    pfd.ref_rise(1e-9)
    pfd.fdiv_rise(2e-9)
    assert pfd.ref_fall(5e-9) is True
    up, dn = pfd.take(8e-9)
    assert up == pytest.approx(1.25e-9) and dn == pytest.approx(0.25e-9)


def test_pfd_widths_when_fdiv_leads():
    pfd = released_pfd()
    pfd.fdiv_rise(1e-9)
    pfd.ref_rise(2e-9)
    assert pfd.ref_fall(5e-9) is False  # DN was high at the rising edge of ref
    up, dn = pfd.take(8e-9)
    assert up == pytest.approx(0.25e-9) and dn == pytest.approx(1.25e-9)


def test_pfd_lock_ok_needs_up_low_at_the_falling_edge():
    pfd = released_pfd()
    pfd.ref_rise(0.0)
    assert pfd.ref_fall(4e-9) is False
    pfd.fdiv_rise(4.5e-9)
    assert pfd.take(8e-9) == pytest.approx((4.75e-9, 0.25e-9))


def test_pfd_pulse_split_across_periods_and_held():
    pfd = released_pfd()
    pfd.fdiv_rise(6e-9)
    assert pfd.take(8e-9) == pytest.approx((0.0, 2e-9))
    assert pfd.take(16e-9) == pytest.approx((0.0, 8e-9))
    pfd.hold(17e-9, True)
    pfd.ref_rise(18e-9)
    assert pfd.take(24e-9) == pytest.approx((0.0, 1e-9))
    assert pfd.ref_fall(20e-9) is True


def small_fit():
    grid = np.array([0.0, 0.6, 1.2])
    mids = 6.6e9 - 50e6 * np.arange(model.BANDS)
    freq = np.array([m + 200e6 * (grid - 0.6) for m in mids])
    icp = np.full(model.CODES, 100e-6)
    return model.Fit(vtune=grid, freq=freq, icp_up=icp, icp_dn=icp, offset=0.125, leak=0.0,
                     r1=14.3e3, c1=74e-12, c2=1.85e-12, r3=20e3, c3=1.4e-12, vmid=0.6,
                     tune_low=0.2, tune_high=1.0, f_ref=125e6)


def test_nearest_band_rule():
    fit = small_fit()
    # band 8 sits at 6.2 GHz, 396.8 counts, one band step is 3.2 counts
    nint, frac = 24, mash.frac_code(6.2e9 / 250e6 - 24)
    assert loop_plant.nearest_band_ok(fit, nint, frac, 8, slack=0)
    assert not loop_plant.nearest_band_ok(fit, nint, frac, 7, slack=0)
    assert not loop_plant.nearest_band_ok(fit, nint, frac, 9, slack=0)
    # 30 MHz above band 8 the band above is nearer
    frac = mash.frac_code(6.23e9 / 250e6 - 24)
    assert loop_plant.nearest_band_ok(fit, nint, frac, 7, slack=0)
    assert not loop_plant.nearest_band_ok(fit, nint, frac, 8, slack=0)


def test_out_of_reach_moves_the_bands_the_right_way():
    fit = small_fit()
    nint, frac = 24, mash.frac_code(0.6)
    high = loop_plant.out_of_reach(fit, nint, frac, 5e6, above=True)
    assert float(model.vco_frequency(high, 0, 1.0)) == pytest.approx(6.15e9 - 5e6)
    low = loop_plant.out_of_reach(fit, nint, frac, 20e6, above=False)
    assert float(model.vco_frequency(low, 15, 0.2)) == pytest.approx(6.15e9 + 20e6)


@pytest.mark.parametrize("lock_falls, gate_falls", [([1.5], [1.2]), ([1.2], [1.5])])
def test_close_time_waits_for_both(lock_falls, gate_falls):
    assert loop_plant.close_time(1.0, [0.5] + lock_falls, gate_falls) == pytest.approx(0.5)


def test_close_time_refuses_a_signal_that_stays_high():
    with pytest.raises(loop_plant.PlantError):
        loop_plant.close_time(1.0, [1.2], [0.5])


def test_plant_divides_by_the_modulus_taken_a_cycle_before():
    plant = loop_plant.Plant(small_fit(), 0.0)
    plant.start_period(0.0, 8, True)
    plant.start_period(loop_plant.VCO_START, 8, True)
    codes = iter([9, 3, 5])
    edges = []
    for _ in range(7):
        t, rising = plant.next_fdiv()
        if rising:
            plant.fdiv_rise(t)
            edges.append(t)
        else:
            plant.fdiv_fall(t, next(codes))
    # the register holds 16 from power-up, then 16 + 9 and 16 + 3, in VCO cycles at 6.2 GHz
    assert np.diff(edges) == pytest.approx([2 * 16 / 6.2e9, 2 * 25 / 6.2e9, 2 * 19 / 6.2e9])
    with pytest.raises(loop_plant.PlantError):
        plant.fdiv_fall(plant.next_fdiv()[0], 16)


def test_case_misses_reads_each_listed_case(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text('{"case": "a", "failures": ["a: late"]}\n'
                    '{"case": "b", "failures": []}\n'
                    '{"case": "c", "failures": ["c: x", "c: y"]}\n')
    assert rtlsim.case_misses(path, ["c", "b"]) == {"c": ["c: x", "c: y"], "b": []}
    assert rtlsim.case_misses(path, ["a"]) == {"a": ["a: late"]}
    with pytest.raises(rtlsim.RtlError, match="no failures written"):
        rtlsim.case_misses(path, ["a", "d"])
    with pytest.raises(rtlsim.RtlError, match="missing"):
        rtlsim.case_misses(tmp_path / "none.jsonl", ["a"])
    path.write_text('{"case": "a", "failures": "late"}\n')
    with pytest.raises(rtlsim.RtlError, match="garbled"):
        rtlsim.case_misses(path, ["a"])
    path.write_text('{"case": "a", "failures": [}\n')
    with pytest.raises(rtlsim.RtlError):
        rtlsim.case_misses(path, ["a"])
