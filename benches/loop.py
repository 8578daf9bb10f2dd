#!/usr/bin/env python3
"""Closed-loop bench: settling run with fitted oscillator and dividers, then the transistor loop."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from apafrac import loop, measure, oscillator, rtlsim, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
F_REF = 125e6
PERIOD = 1 / F_REF
NINT = 24
FRAC = 10066330  # round(0.6 * 2^24), so the output is 3.075 GHz
# code 10 gives 112.5 uA, which delivers the nominal 100 uA near lock because C2 ripple
# costs the UP source about 11 % of its charge
TRIM_CODE = 10
LEAD = 1.5e-9  # 1.1 ns equilibrium lead plus the 0.4 ns phase error, less about 0.1 ns of
# reference buffer, between the reference source and the first divider edge
SETTLE_STOP = 3.0e-6
WINDOW = 1.0e-6
MODULUS_DELAY = 2.0e-9  # p is read this long after each fdiv edge
FIT_POINTS = [0.10, 0.20, 0.30, 0.40, 0.50, 0.60, 0.70, 0.80, 0.90, 1.00, 1.10]
BAND_VTUNE = 0.6
START_STOP = 40e-9  # limit of the start-up run, which stops at the first divider edge
LATE = 1.0  # a source edge that never comes, s
TRANSISTOR_CYCLES = 10
POWER_CYCLES = 5
MIN_EXCESS = 0.1e-9  # a smaller mean phase error leaves the sign of the correction undecided
# the Icarus shim cannot step back; a reversal under a third of the 3 GHz period moves an
# edge seen by the logic by that much and can neither drop nor repeat one
REVERSAL_LIMIT = 100e-12
VTUNE_PIN = "150f"  # estimated varactor and wire load on vtune
# rshunt gives the operating point a path at every node (TSPC and latch nodes float in DC)
OPTIONS = ".option rshunt=1e10\n"
# the transistor run keeps the usual truncation-error tolerance, which d_cosim would cut to 1;
# the settling run may not, because the fitted divider in Icarus then lost a 3 GHz edge
CORE_OPTIONS = ".option rshunt=1e10 xtrtol=7\n"


class LoopError(RuntimeError):
    pass


def target_out():
    return F_REF * (NINT + FRAC / 2**24)


# BLOCK FITS

def choose_band(corner, f_vco, folder):
    """Band whose mid-tune frequency is nearest the target, found as the sequencer would."""
    low, high = 0, oscillator.BANDS - 1
    seen = {}

    def mid(code):
        if code not in seen:
            seen[code] = oscillator.tune_curve(corner, code, [BAND_VTUNE],
                                               Path(folder) / f"band{code:02d}")[0]
        return seen[code]

    # frequency falls as the band code rises
    while low < high:
        code = (low + high) // 2
        if mid(code) > f_vco:
            low = code + 1
        else:
            high = code
    candidates = [c for c in (low - 1, low) if 0 <= c < oscillator.BANDS]
    return min(candidates, key=lambda c: abs(mid(c) - f_vco)), seen


def start_voltage(vtunes, frequencies, f_vco):
    volts = np.asarray(vtunes, dtype=float)
    values = np.asarray(frequencies, dtype=float)
    if np.any(np.diff(values) <= 0):
        raise LoopError(f"tuning curve is not monotonic: {list(values)}")
    if not values[0] < f_vco < values[-1]:
        raise LoopError(f"target {f_vco / 1e9:.4f} GHz lies outside the band's fitted range "
                        f"{values[0] / 1e9:.4f} to {values[-1] / 1e9:.4f} GHz")
    return float(np.interp(f_vco, values, volts))


# DECK PIECES

def controls(band, trim):
    lines = ["* STATIC CONTROLS"]
    for k in range(4):
        lines.append(f"rband{k} band{k} {'vdda' if band >> k & 1 else 'vss'} 10")
    for k in range(5):
        lines.append(f"rtrim{k} trim{k} {'vdda' if trim >> k & 1 else 'vss'} 10")
    lines.append("rpreset preset vss 10")
    return "\n".join(lines) + "\n"


def supplies():
    return ("* SUPPLIES\n"
            "vvdda vdda 0 {vdd}\n"
            "vvdd vdd 0 {vdd}\n"
            "vvss vss 0 0\n")


def reference(first_edge):
    """125 MHz reference through 50 ohm and a kit buffer, low until its first edge."""
    return ("* REFERENCE\n"
            f"vrefsrc ref_src vss pulse(0 {{vdd}} {first_edge:.6e} 50p 50p "
            f"{PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})\n"
            "rrefsrc ref_src ref_drv 50\n"
            "xrefbuf ref ref_drv vdd vss sg13g2_buf_2\n"
            "* RESET OF THE LOGIC\n"
            "vrstsrc rst_src vss pwl(0 0 1n 0 1.05n {vdd})\n"
            "rrstsrc rst_src rstn 50\n")


def logic(folder):
    """MASH and lock detection in d_cosim; the image sits in the run folder, named relatively,
    because ngspice lower-cases the path."""
    image = rtlsim.build("loop_logic", folder, parameters={"FRAC": FRAC, "NINT": NINT})
    return ("* LOOP LOGIC IN D_COSIM\n"
            f'.param loop_logic_vvp="{image.name}"\n' + rtlsim.FRAGMENT.read_text())


def fitted_logic(folder):
    """The loop logic with the fitted divider in the same image, clocked by the fitted oscillator.

    ngspice runs one Icarus image per deck, so the divider joins the logic's image, and the
    logic fragment gains the oscillator clock as its first input and fdiv as its last output.
    """
    sources = rtlsim.LOOP_LOGIC + [BENCHES / "mmd_model.sv", BENCHES / "settle_logic.sv"]
    image = Path(folder).resolve() / "settle_logic.vvp"
    rtlsim.compile_image(sources, "settle_logic", image)
    text = logic_fragment()
    edits = [("Aloop_logic [ll_fdiv_d", "Aloop_logic [clk_out ll_fdiv_d"),
             ("ll_lock_d ll_gate_en_d] loop_logic_cosim", "ll_lock_d ll_gate_en_d fdiv_d] loop_logic_cosim")]
    for old, new in edits:
        if text.count(old) != 1:
            raise LoopError(f"loop logic fragment changed shape, cannot find '{old}'")
        text = text.replace(old, new)
    return ("* LOOP LOGIC AND FITTED DIVIDER IN D_COSIM\n"
            f'.param loop_logic_vvp="{image.name}"\n' + text
            + "afb [fdiv_d] [fdiv_drv] fit_out\n"
            ".model fit_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)\n"
            "xfdivbuf fdiv fdiv_drv vdd vss sg13g2_buf_2\n")


def logic_fragment():
    if not rtlsim.FRAGMENT.is_file():
        raise LoopError(f"loop logic fragment missing: {rtlsim.FRAGMENT}")
    return rtlsim.FRAGMENT.read_text()


def pfd_reset(path):
    """The PFD starts in its reset state, as the sequencer leaves it at loop close.

    Its DC state is otherwise arbitrary, and a DN left high discharges the filter before the
    first reference edge. After a reset the precharge nodes are low and the outputs low, which
    holds whether the clock inputs start high or low.
    """
    levels = {"upn": "{vdd}", "dnn": "{vdd}", "upre": "0", "dnre": "0"}
    return ".ic " + " ".join(f"v({path}.{node})={level}" for node, level in levels.items()) + "\n"


def settling_deck(corner, fit, band, vstart, first_edge, stop, folder):
    vtunes, frequencies = fit
    cntl = " ".join(f"{v:.4f}" for v in vtunes)
    freq = " ".join(f"{f / 2:.6e}" for f in frequencies)
    return (
        "* apafrac loop settling run\n"
        + spice.header(corner)
        + f".include {spice.STDCELL}\n"
        + spice.netlist()
        + supplies()
        + reference(first_edge)
        + "renable en vdda 10\n"
        + controls(band, TRIM_CODE)
        + "* BIAS, PHASE DETECTOR, PUMP AND FILTER ON TRANSISTORS\n"
        "xbias en ibg_cp ibg_vco ibg_cml ibg_mmd vmid vvar0 vvar1 vvar2 vdda vss bias\n"
        "xpfd ref fdiv up upb dn dnb lock_ok vdda vss pfd\n"
        "xpump up upb dn dnb ibg_cp trim0 trim1 trim2 trim3 trim4 en preset vmid vctrl tune_ok "
        "vdda vss pump\n"
        "xfilter vctrl vtune vdda vss loop_filter\n"
        "* bias currents of the fitted blocks, into diode loads like their inputs\n"
        "xload_vco ibg_vco ibg_vco vss vss sg13_lv_nmos w=4u l=0.5u as=2e-12 ad=2e-12 ps=9u pd=9u\n"
        "xload_cml ibg_cml ibg_cml vss vss sg13_lv_nmos w=4u l=0.5u as=2e-12 ad=2e-12 ps=9u pd=9u\n"
        "xload_mmd ibg_mmd ibg_mmd vss vss sg13_lv_nmos w=4u l=0.5u as=2e-12 ad=2e-12 ps=9u pd=9u\n"
        f"Cw_vtune_pin vtune vss {VTUNE_PIN}\n"
        "* OSCILLATOR, DIVIDE-BY-2 AND MMD, FITTED AT THIS CORNER\n"
        "aosc vtune clk_out osc_fit\n"
        f".model osc_fit d_osc(cntl_array=[{cntl}] freq_array=[{freq}] duty_cycle=0.5\n"
        "+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)\n"
        + fitted_logic(folder)
        + f".ic v(vctrl)={vstart:.5f} v(vtune)={vstart:.5f} v(xfilter.nz)={vstart:.5f}\n"
        + pfd_reset("xpfd")
        + OPTIONS
        + ".control\n"
        f"tran 1n {stop:.6e} 0 100p\n"
        "set wr_singlescale\n"
        "rusage traniter tranpoints\n"
        "wrdata settle.txt v(fdiv) v(p0) v(p1) v(p2) v(p3) v(lock) v(vctrl) v(vtune) v(ref) "
        "v(tune_ok) v(lock_ok)\n"
        "quit\n"
        ".endc\n.end\n")


def transistor_deck(corner, band, vstart, first_edge, stop, folder):
    """Every analog block on transistors with the logic in d_cosim; the output phases run."""
    if first_edge is None:
        # wait for fdiv low, then stop at its first rising edge
        vdd = vdd_of(corner)
        start = (f"stop when v(fdiv) < {0.3 * vdd:.4f}\n"
                 f"tran {oscillator.STEP:.4e} {stop:.9e}\n"
                 "delete all\n"
                 f"stop when v(fdiv) > {0.7 * vdd:.4f}\n"
                 "resume\n")
    else:
        start = f"tran {oscillator.STEP:.4e} {stop:.9e}\n"
    return (
        "* apafrac loop on transistors\n"
        + spice.header(corner)
        + f".include {spice.STDCELL}\n"
        + spice.netlist()
        + spice.levels()
        + supplies()
        + reference(LATE if first_edge is None else first_edge)
        + "* the pump runs from the start, as in the settling run; the PFD starts reset\n"
        "rbias_en bias_en vdda 10\nrpump_en pump_en vdda 10\n"
        + controls(band, TRIM_CODE)
        + "* CORE\n"
        "* the output gates are held open, as after lock, so the power counts every phase\n"
        "rgate_en out_en vdda 10\n"
        "xcore ref bias_en pump_en preset band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4\n"
        "+ p0 p1 p2 p3 out_en fdiv lock_ok tune_ok vtune ck0 ck90 ck180 ck270 vdda vss pll_core\n"
        "cload0 ck0 vss 40f\ncload90 ck90 vss 40f\ncload180 ck180 vss 40f\ncload270 ck270 vss 40f\n"
        + logic(folder)
        + f".ic v(xcore.xloop.vctrl)={vstart:.5f} v(vtune)={vstart:.5f} "
        f"v(xcore.xloop.xfilter.nz)={vstart:.5f}\n"
        f"+ v(xcore.xloop.outp)={{vdd+{oscillator.KICK / 2}}} "
        f"v(xcore.xloop.outn)={{vdd-{oscillator.KICK / 2}}}\n"
        + pfd_reset("xcore.xloop.xpfd")
        + CORE_OPTIONS
        + ".control\n"
        + start
        + "rusage traniter tranpoints\n"
        "set wr_singlescale\n"
        "wrdata core.txt v(fdiv) v(p0) v(p1) v(p2) v(p3) v(xcore.ip) v(xcore.in) "
        "v(xcore.xloop.xfilter.nz) v(ref) i(vvdda) v(ck0)\n"
        "quit\n"
        ".endc\n.end\n")


# RUNS

def settle(corner, fit, band, vstart, folder):
    probe = Path(folder) / "settle_probe"
    spice.run(settling_deck(corner, fit, band, vstart, 1.0, 12e-9, probe), probe, "probe",
              reversal_limit=REVERSAL_LIMIT)
    t, fdiv, *_ = measure.read_table(probe / "settle.txt")
    first = measure.crossings(t, fdiv, vdd_of(corner) / 2)
    if first.size == 0:
        raise LoopError("no divider edge in the settling probe run")
    first_edge = first[0] - LEAD
    stop = first_edge + SETTLE_STOP
    run = Path(folder) / "settle"
    found, _ = spice.run(settling_deck(corner, fit, band, vstart, first_edge, stop, run), run, "settle",
                         reversal_limit=REVERSAL_LIMIT)
    columns = measure.read_table(run / "settle.txt", columns=12)
    return first_edge, stop, columns, found


def vdd_of(corner):
    return oscillator.supply(spice.header(corner))


def analyse_settling(corner, stop, columns, fit):
    t, fdiv, p0, p1, p2, p3, lock, vctrl, vtune, ref, tune_ok, lock_ok = columns
    half = vdd_of(corner) / 2
    edges = measure.crossings(t, fdiv, half)
    edges = edges[edges + MODULUS_DELAY < t[-1]]
    counts = loop.moduli(edges, t, [p0, p1, p2, p3], half, MODULUS_DELAY)
    f_out = loop.divided_frequency(edges, counts, stop - WINDOW, stop)
    lock_high = measure.crossings(t, lock, half)
    ref_edges, lag = loop.lags(t, ref, fdiv, half, PERIOD)
    window = ref_edges > stop - WINDOW
    return {
        "freq_error_ppm": measure.ppm(f_out, target_out()),
        "settle_lock_flag": loop.held_high(t, lock, half, stop - WINDOW, stop),
        "settle_lock_rise_us": (lock_high[0] * 1e6) if lock_high.size else -1.0,
        "settle_vtune_v": float(np.mean(vtune[t > stop - WINDOW])),
        "settle_mean_lag_ns": 1e9 * float(np.mean(lag[window])),
        "settle_edge_errors": loop.edge_errors(ref_edges, lag, edges, counts, t, vtune, fit, PERIOD),
    }


def transistor(corner, band, vstart, folder):
    """Start-up until the first divider edge, then the same deck with the reference placed."""
    probe = Path(folder) / "core_probe"
    spice.run(transistor_deck(corner, band, vstart, None, START_STOP, probe), probe, "probe",
              reversal_limit=REVERSAL_LIMIT)
    t, fdiv, *_ = measure.read_table(probe / "core.txt")
    edges = measure.crossings(t, fdiv, vdd_of(corner) / 2)
    if edges.size == 0:
        raise LoopError(f"the transistor divider gave no edge in {START_STOP * 1e9:.0f} ns")
    first_edge = edges[0] - LEAD
    stop = first_edge + TRANSISTOR_CYCLES * PERIOD + 1e-9
    run = Path(folder) / "core"
    found, _ = spice.run(transistor_deck(corner, band, vstart, first_edge, stop, run), run, "core",
                         reversal_limit=REVERSAL_LIMIT)
    columns = measure.read_table(run / "core.txt", columns=12)
    return first_edge, stop, columns, found


def analyse_transistor(corner, first_edge, stop, columns, equilibrium):
    """Count of every divider cycle, and the sign of the filter's correction.

    A divider cycle that never came counts as a wrong one. The correction is right when the
    charge on C1 moves the way that brings the mean lag of fdiv behind ref back to the
    settling run's equilibrium lag; with fewer than three edge pairs, or a mean phase error
    under MIN_EXCESS, it is undecided (0).
    """
    t, fdiv, p0, p1, p2, p3, ip, in_, hold, ref, current, ck0 = columns
    vdd = vdd_of(corner)
    half = vdd / 2
    edges = measure.crossings(t, fdiv, half)
    edges = edges[(edges > first_edge) & (edges + MODULUS_DELAY < t[-1])]
    clock = measure.crossings(t, ip - in_, 0.0)
    ref_edges = measure.crossings(t, ref, half)
    expected = max(0, ref_edges.size - 2)
    errors = max(0, expected - max(0, edges.size - 1))
    if edges.size >= 2:
        counts = loop.moduli(edges, t, [p0, p1, p2, p3], half, MODULUS_DELAY)
        errors += loop.count_errors(clock, edges, counts)
    figures = {"core_count_errors": errors, "core_cycles_checked": expected}
    try:
        lag_edges, lag = loop.lags(t, ref, fdiv, half, PERIOD)
    except measure.MeasureError:
        figures["core_correction"] = 0.0
    else:
        drift = loop.drift_per_cycle(t, hold, lag_edges, 0.2e-9)
        excess = float(np.mean(lag) - equilibrium)
        figures.update({
            "core_mean_lag_ns": 1e9 * float(np.mean(lag)),
            "core_excess_lag_ns": 1e9 * excess,
            "core_c1_drift_uv": 1e6 * drift,
            "core_correction": (0.0 if abs(excess) < MIN_EXCESS
                                else 1.0 if drift * excess > 0 else -1.0),
        })
    power_start = t[-1] - POWER_CYCLES * PERIOD
    try:
        figures["core_out_ghz"] = 1e-9 * measure.frequency(t, ck0, half, power_start, t[-1])
    except measure.MeasureError:
        figures["core_out_ghz"] = 0.0  # ck0 did not toggle
    figures["power_mw"] = 1e3 * measure.mean_power(t, -current, vdd, power_start, t[-1])
    return figures


def fits(corner, folder):
    """Band and tuning curve of the transistor oscillator at this corner, as the sequencer finds."""
    f_vco = 2 * target_out()
    band, _ = choose_band(corner, f_vco, folder / "fit")
    frequencies = oscillator.tune_curve(corner, band, FIT_POINTS, folder / "fit" / "curve")
    vstart = start_voltage(FIT_POINTS, frequencies, f_vco)
    slopes = np.diff(frequencies) / np.diff(FIT_POINTS)
    kvco = float(np.interp(vstart, np.add(FIT_POINTS[1:], FIT_POINTS[:-1]) / 2, slopes))
    return band, frequencies, vstart, kvco


def report(title, figures):
    print(title)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="Closed-loop bench at one corner.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    folder = Path(args.run or spice.ROOT / "build" / "run" / "loop" / args.corner).resolve()
    try:
        spice.corner(args.corner)
        folder.mkdir(parents=True, exist_ok=True)
        band, frequencies, vstart, kvco = fits(args.corner, folder)
        report(f"* fit at {args.corner}: oscillator deck on transistors, band {band}",
               {"band": band, "vtune_start_v": vstart, "kvco_fit_mhz_v": kvco / 1e6})

        # the settling run and the transistor run share nothing, so they run side by side
        with ThreadPoolExecutor(max_workers=2) as pool:
            settling = pool.submit(settle, args.corner, (FIT_POINTS, frequencies), band, vstart,
                                   folder)
            core = pool.submit(transistor, args.corner, band, vstart, folder)
            _, stop, columns, found = settling.result()
            first_edge, core_stop, core_columns, core_found = core.result()

        settled = analyse_settling(args.corner, stop, columns, (FIT_POINTS, frequencies))
        settled["settle_cosim_reversal_ps"] = found["cosim_reversal_ps"]
        report("* freq_error_ppm and settle_*: settling run with bias, PFD, pump and filter on "
               "transistors, oscillator and dividers fitted at this corner, logic in d_cosim",
               settled)

        figures = analyse_transistor(args.corner, first_edge, core_stop, core_columns,
                                     settled["settle_mean_lag_ns"] * 1e-9)
        figures["core_cosim_reversal_ps"] = core_found["cosim_reversal_ps"]
        report(f"* core_* and power_mw: {TRANSISTOR_CYCLES} reference cycles of the whole core on "
               "transistors with its four output phases running, started in lock with a 0.4 ns "
               "phase error", figures)
        held = (settled["settle_lock_flag"] == 1 and settled["settle_edge_errors"] == 0
                and figures["core_count_errors"] == 0 and figures["core_correction"] > 0)
        report("* lock_flag: the settling run holds the lock flag over its last microsecond with "
               "no lost divider edge, and the transistor run counts every cycle right and "
               "corrects with the right sign",
               {"lock_flag": 1 if held else 0})
    except (LoopError, spice.SimError, measure.MeasureError, rtlsim.RtlError,
            oscillator.OscillatorError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
