import importlib.util
from pathlib import Path

import numpy as np
import pytest

from apafrac import loop, measure, rtlsim, spice

ROOT = Path(__file__).resolve().parent.parent
CURVE = ([0.2, 0.6, 1.0], [6.0e9, 6.2e9, 6.4e9])
VTUNE = 0.3  # a quarter of the way up the first segment: 6.05 GHz, so 3.025 GHz after the divide-by-2
CLOCK = 3.025e9
# p moves to these at the rises of the modulus_sequence case, from 0, and then holds at 8;
# each sets the cycle after the one under way
SEQUENCE = [3, 13, 0, 15, 5, 1, 14] + [8] * 9
VDD = 1.2


def bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def divider_deck(loop_bench, image):
    bits = loop_bench.COUNT_BITS
    outputs = (["sq_p3", "sq_p2", "sq_p1", "sq_p0"]
               + [f"fit_start{k}_d" for k in reversed(range(bits))]
               + [f"fit_fall{k}_d" for k in reversed(range(bits))])
    names = "v(fdiv) v(p0) v(p1) v(p2) v(p3) v(fit_rise) v(fit_left)"
    return ("* fitted divider against a fixed modulus sequence\n"
            + spice.header("tt")
            + f".include {spice.STDCELL}\n"
            + loop_bench.supplies()
            + f"vvtune vtune vss {VTUNE}\n"
            + loop_bench.fitted_divider(*CURVE, VDD)
            + f'.model sequence d_cosim simulation="ivlng" sim_args=["{image.name}"] '
            f"delay={loop_bench.LOGIC_DELAY}\n"
            ".model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p\n"
            ".model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=20p t_fall=20p\n"
            "afdiv [fdiv] [sq_fdiv] to_digital\n"
            f"asequence [sq_fdiv fit_fall_d fit_arm_d] [{' '.join(outputs)}] sequence\n"
            "ap [sq_p3 sq_p2 sq_p1 sq_p0] [p3 p2 p1 p0] to_analog\n"
            ".ic v(fit_dev)=0\n"
            + loop_bench.SETTLE_OPTIONS[0]
            + ".control\n"
            f"save {names}\n"
            f"tran 10p 300n 0 {loop_bench.SETTLE_STEP:.1e}\n"
            "rusage traniter tranpoints trantime rejected\n"
            "set wr_singlescale\n"
            f"wrdata divider.txt {names}\n"
            "quit\n.endc\n.end\n")


@pytest.fixture(scope="module")
def divider_run(tmp_path_factory):
    loop_bench = bench()
    folder = tmp_path_factory.mktemp("fitted_divider")
    image = rtlsim.compile_image([ROOT / "benches" / "loop_logic.sv",
                                  ROOT / "tests" / "cases" / "modulus_sequence.sv"],
                                 "modulus_sequence", folder / "modulus_sequence.vvp")
    found, log = spice.run(divider_deck(loop_bench, image), folder, "divider",
                           reversal_limit=loop_bench.REVERSAL_LIMIT)
    columns = measure.read_table(folder / "divider.txt", columns=7, stop=300e-9)
    return loop_bench, columns, log


def test_fitted_divider_divides_by_the_modulus_the_logic_gives(divider_run):
    loop_bench, (t, fdiv, *rest), _ = divider_run
    bits, rise, left = rest[:4], rest[4], rest[5]
    starts = measure.crossings(t, rise, 0.0)  # fdiv_drv at half vdd
    falls = measure.crossings(t, -left, 0.0)
    starts = starts[starts + loop_bench.MODULUS_DELAY < t[-1]]
    # as the MMD's register, the p given after one start sets the cycle from the next
    later, counts = loop.registered_moduli(starts, t, bits, VDD / 2, loop_bench.MODULUS_DELAY)
    expected = [16 + p for p in SEQUENCE]
    assert list(counts[:len(expected)]) == expected
    # the power-up cycle holds 16, and every cycle after lasts its modulus of clock periods
    assert starts[1] - starts[0] == pytest.approx(16 / CLOCK, abs=1e-12)
    periods = np.diff(later)
    assert periods.size >= 30
    assert np.max(np.abs(periods - counts[:-1] / CLOCK)) < 1e-12
    # fdiv falls after half the modulus, rounded down, as the MMD's retimed output
    every = np.concatenate(([16], counts))
    highs = falls[:starts.size] - starts[:falls.size]
    assert np.max(np.abs(highs - (every[:highs.size] // 2) / CLOCK)) < 1e-12


def test_fdiv_after_its_kit_buffer_keeps_the_cycle_lengths(divider_run):
    loop_bench, (t, fdiv, *rest), log = divider_run
    bits = rest[:4]
    edges = measure.crossings(t, fdiv, VDD / 2)
    edges = edges[edges + loop_bench.MODULUS_DELAY < t[-1]]
    later, counts = loop.registered_moduli(edges, t, bits, VDD / 2, loop_bench.MODULUS_DELAY)
    assert np.max(np.abs(np.diff(later) - counts[:-1] / CLOCK)) < 5e-12
    # no clock edge is an event: a few tens of time points a divider cycle
    assert loop_bench.run_cost(log) < 200 * edges.size


def test_the_fitted_curve_is_read_in_order():
    loop_bench = bench()
    text = loop_bench.fitted_divider(*CURVE, VDD)
    tune = "min(max(v(vtune), 0.2000), 1.0000), "
    assert tune in text
    table = text.split(tune)[1].split(")\n")[0]
    numbers = [float(word) for word in table.split(", ")]
    volts, currents = numbers[0::2], numbers[1::2]
    assert volts == CURVE[0]
    # current into the deviation node, DEV_SCALE A per Hz of the clock less f0
    f0 = loop_bench.target_out()
    assert currents == pytest.approx([loop_bench.DEV_SCALE * (f / 2 - f0) for f in CURVE[1]])


def test_a_garbled_or_reversed_curve_fails():
    loop_bench = bench()
    with pytest.raises(loop_bench.LoopError, match="not rising"):
        loop_bench.fitted_divider(CURVE[0][::-1], CURVE[1][::-1], VDD)
    with pytest.raises(loop_bench.LoopError, match="garbled"):
        loop_bench.fitted_divider(CURVE[0], [6.0e9, float("nan"), 6.4e9], VDD)
    with pytest.raises(loop_bench.LoopError, match="garbled"):
        loop_bench.fitted_divider(CURVE[0], CURVE[1][:2], VDD)


def test_run_cost_reads_the_time_points():
    loop_bench = bench()
    log = ("Transient iterations = 40112\n"
           "Transient timepoints = 12345\n"
           "Transient analysis time = 95.5\n"
           "Rejected timepoints = 321\n")
    assert loop_bench.run_cost(log) == 12345
    with pytest.raises(loop_bench.LoopError):
        loop_bench.run_cost(log.replace("Transient timepoints = 12345\n", ""))
    with pytest.raises(loop_bench.LoopError):
        loop_bench.run_cost(log.replace("12345", "n/a"))


def test_a_run_past_the_counts_fails():
    loop_bench = bench()
    loop_bench.check_counts(7e-6, CURVE[1])
    with pytest.raises(loop_bench.LoopError, match="overruns"):
        loop_bench.check_counts(25e-6, CURVE[1])


def test_the_transistor_run_takes_pin_loads_and_the_settling_run_kit_buffers(tmp_path):
    loop_bench = bench()
    image = tmp_path / "pll_cosim.vvp"
    core = loop_bench.logic(image, loop_bench.CORE_LOADED)
    for net in loop_bench.LOGIC_INPUTS:
        assert f"Cll_in_{net} {net} vss {loop_bench.INPUT_LOAD}" in core
        assert f"all_in_{net} [{net}] [ll_{net}_d]" in core
    for net in loop_bench.HELD:
        assert f"rll_out_{net} {net} ll_{net} {loop_bench.HELD_DRIVE}" in core
    for net in ["p0", "p3", "pfd_rst", "preset"]:
        assert f"xll_out_{net} {net} ll_{net} vdd vss sg13g2_buf" in core
    assert core.count("sg13g2_buf") == len(loop_bench.CORE_LOADED) - len(loop_bench.HELD)
    # the settling run failed at ff without its buffers, so it keeps every one
    settle = loop_bench.settle_logic(image)
    assert "Cll_in_" not in settle and "rll_out_" not in settle
    for net in loop_bench.LOGIC_INPUTS:
        assert f"xll_in_{net} ll_{net} {net} vdd vss sg13g2_buf_1" in settle
    assert settle.count("sg13g2_buf") == (len(loop_bench.LOGIC_INPUTS)
                                          + len(loop_bench.SETTLE_LOADED))


def test_a_settling_run_that_stops_on_its_time_step_tries_the_next_tolerances(monkeypatch):
    loop_bench = bench()
    tried = []

    def run(deck, folder, name, reversal_limit):
        tried.append(deck)
        if len(tried) < 2:
            raise spice.SimError("settle: doAnalyses: TRAN:  Timestep too small; time = 1e-6")
        return {"deck_cpu_s": 1.0}, "log"

    monkeypatch.setattr(loop_bench.spice, "run", run)
    found, log, tries = loop_bench.run_tolerant(lambda options: options, "folder", "settle")
    assert tries == 2 and tried == list(loop_bench.SETTLE_OPTIONS[:2]) and log == "log"


def test_a_settling_run_fails_on_any_other_error_or_when_every_set_stops(monkeypatch):
    loop_bench = bench()

    def other(deck, folder, name, reversal_limit):
        raise spice.SimError("settle: no operating point")

    monkeypatch.setattr(loop_bench.spice, "run", other)
    with pytest.raises(spice.SimError, match="operating point"):
        loop_bench.run_tolerant(lambda options: options, "folder", "settle")
    tried = []

    def stops(deck, folder, name, reversal_limit):
        tried.append(deck)
        raise spice.SimError("settle: Timestep too small")

    monkeypatch.setattr(loop_bench.spice, "run", stops)
    with pytest.raises(spice.SimError, match="too small"):
        loop_bench.run_tolerant(lambda options: options, "folder", "settle")
    assert len(tried) == len(loop_bench.SETTLE_OPTIONS)
