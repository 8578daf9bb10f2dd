#!/usr/bin/env python3
import argparse
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from apafrac import fits as block_fits  # noqa: E402
from apafrac import loop, loopfilter, mash, measure, model, oscillator, rtlsim, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
F_REF = 125e6
PERIOD = 1 / F_REF
NINT = 24
FRAC = 10066330  # round(0.6 * 2^24), so the output is 3.075 GHz
PHASE_ERROR = 0.4e-9
# The settling run starts in lock with the phase error alone. In the model a 0.4 ns step
# leaves -8.5 ppm over the last microsecond at 3 us and -3.5 ppm at 4 us.
SETTLE_SPAN = 4.0e-6
WINDOW = 1.0e-6
MODULUS_DELAY = 2.0e-9  # p is read this long after each fdiv edge
FEEDBACK = "xmmd"  # the MMD's instance in pll_loop
MMD_RAMP = 0.5e-9  # power-up of the MMD's own supply in the transistor run
TRANSISTOR_CYCLES = 6  # comparisons over which the settling run is placed
PROBE_CYCLES = 4  # comparisons in the settling probe
# The transistor run's comparisons, late of the prior equilibrium and then early. Three late
# and seven early leave the model's correction far from a line, which the gain fit needs, and
# still give the late group's sign from three comparisons.
CORE_HALVES = ((PHASE_ERROR, 3), (-PHASE_ERROR, 7))
START_LIMIT = 300e-6  # the core's clock at the PFD release against the run's target
RATIO_RANGE = (24.0, 25.2)
CHARGE_MARGIN = 0.1e-9  # the run stops this long after its last charge sample
START_WINDOW = 16e-9  # the start clock is read over this span before the PFD reset falls
POWER_CYCLES = 5
MIN_EXCESS = 0.1e-9  # a smaller mean phase error leaves the sign of the correction undecided
MIN_SPREAD = 0.2e-9  # lag spread over the probe's cycles that the pump slope is fitted on

# REFERENCE AND RESET TIMING
RESET_RELEASE = 1.0e-9
REF_FIRST = 2.0e-9
REF_EDGE = 50e-12
RELEASE_SETUP = 1.0e-9  # the PFD passes a reset release on the first ref fall this much later
MIN_HIGH = 1.5e-9  # shortest ref high phase at the phase step
MIN_CLEAR = 0.5e-9  # an fdiv edge this close before the release could still reach the PFD
CHARGE_BEFORE = 0.2e-9
MASH_LENGTH = int(1.2 * SETTLE_SPAN / PERIOD) + 64  # MASH moduli foretold, past the settling run
PROBE_LIMIT = 400e-9  # a probe that has not stopped on its own by then fails
PROBE_HOLD = 20e-9  # the logic holds the PFD reset at least this long
# $& prints six digits, which can round the stop under probe_stop and cut the record short
PROBE_MARGIN = 10e-12
PAUSE_RECORD = "start.txt"  # a placed run's record up to its pause
RELEASE_AGREEMENT = 10e-12  # a placed run's PFD release against the one foretold at its pause
CHECK_FROM_EDGE = 3  # fdiv cycles before this one belong to the oscillator's start-up

# PUMP
# The UP source loses about 11 % of its charge to the C2 ripple near lock.
UP_LOSS = 0.11
PUMP_BASE = 50e-6
PUMP_STEP = 6.25e-6

LOGIC_DELAY = "10p"  # the logic's answer after its input

# the Icarus shim cannot step back; a reversal under a third of the 3 GHz period moves an
# edge seen by the logic by that much and can neither drop nor repeat one
REVERSAL_LIMIT = 100e-12

# FITTED DIVIDER
# The settling run's oscillator and dividers are smooth functions of the clock cycles counted
# since the start, so no 3 GHz edge is an event. The step is capped at 100 ps: at 0.5 ns the
# run at ff stopped on a time step too small wherever the tolerances put it, and the run
# takes about 40 ps a step on average anyway.
SETTLE_STEP = 0.1e-9
DEV_SCALE = 1e-9  # F of the deviation node, and A per Hz of its current
COUNT_BITS = 16  # the counts wrap after 65536 clock cycles, about 21 us
EDGE_CYCLES = 0.07  # tanh scale of the fitted fdiv edges, about 50 ps 10-90 %
HALF_LEAST = 8  # fdiv falls this many cycles plus p / 2 after it rises
FALL_LATE = 0.5  # cycles from the fdiv fall to the logic's fall input
ARM_CYCLES = 4  # the fall count moves on this many cycles before the next start
# The solver can step over a smooth edge it has not seen coming. An event half a cycle ahead
# of each rise sets breakpoints, so the rise is entered with short steps.
MARK_CYCLES = 0.5
MARK_RAMP = 40e-12
# A count moves over this time while the factor of fdiv it drives lies near zero. A count
# switched in 20 ps cut a 0.1 ps edge into fdiv, and the solver stalled on it.
COUNT_RAMP = 0.1e-9

# rshunt gives the operating point a path at every node (TSPC and latch nodes float in DC)
OPTIONS = ".option rshunt=1e10\n"
# d_cosim would cut the truncation-error tolerance to 1. The whole core takes 100 Gohm,
# because 10 Gohm pulled the varactor group biases 0.9 % low and the core 310 ppm off its
# curve at tt, and ff found no operating point without a shunt.
CORE_OPTIONS = ".option rshunt=1e11 xtrtol=7\n"
# The settling run keeps the truncation-error tolerance at 1. At 7 and reltol 1e-3 the PFD
# and pump lost about 5 fC a comparison at ff, which moved the run's equilibrium lag by about
# 50 ps. A pulse run at ff with a 1.3 ns lead gave the charge of reltol 1e-4 within 0.1 fC at
# trtol 1, in 0.8 of the time.
# The settling run at ff stops on a time step too small at places that follow the exact
# placement of its events (2.68 us with the defaults, 1.66 us with abstol 10 pA and vntol
# 10 uV once a subcircuit the deck does not use had changed). A run that stops so is run
# again with the next set of tolerances, and the bench prints how many it took.
SETTLE_OPTIONS = (".option rshunt=1e10 xtrtol=1\n",
                  ".option rshunt=1e10 xtrtol=1 abstol=1e-11 vntol=1e-5\n",
                  ".option rshunt=1e10 xtrtol=1 abstol=1e-10 vntol=1e-5\n")

LOGIC_SOURCES = [BENCHES / "loop_logic.sv"] + rtlsim.PLL_LOGIC
LOGIC_INPUTS = ["fdiv", "ref", "rstn", "lock_ok", "tune_ok"]
LOGIC_OUTPUTS = (["p3", "p2", "p1", "p0", "band3", "band2", "band1", "band0",
                  "trim4", "trim3", "trim2", "trim1", "trim0", "pfd_rst", "preset", "lock",
                  "gate_en", "cal_fail"])
INPUT_LOAD = "2.3f"  # the kit's buf_1 input in its typical library
HELD_DRIVE = 500  # ohm, a held output's driver
OUTPUT_LOADS = {"p": ("sg13g2_buf_2", "4f"), "band": ("sg13g2_buf_2", "8f"),
                "trim": ("sg13g2_buf_2", "8f"), "pfd_rst": ("sg13g2_buf_1", "4f"),
                "preset": ("sg13g2_buf_2", "6f"),
                "lock": ("sg13g2_buf_1", "2f"), "gate_en": ("sg13g2_buf_2", "8f"),
                "cal_fail": ("sg13g2_buf_1", "2f")}

CORE_NODES = {"nz": "xcore.xloop.xfilter.nz", "vctrl": "xcore.xloop.vctrl", "vtune": "vtune",
              "ip": "xcore.ip", "in": "xcore.in"}
SETTLE_NODES = {"nz": "xfilter.nz", "vctrl": "vctrl", "vtune": "vtune"}
# logic outputs that drive transistors in the settling and transistor runs
SETTLE_LOADED = ["trim0", "trim1", "trim2", "trim3", "trim4", "pfd_rst", "preset"]
CORE_LOADED = SETTLE_LOADED + ["p0", "p1", "p2", "p3", "band0", "band1", "band2", "band3"]
# Outputs that hold one level from loop close to the end of a run. In the transistor run they
# reach their loads through a resistor, because a kit buffer that never switches only adds
# devices to solve. The settling run keeps kit buffers at every port, because without them it
# stopped on a time step too small at ff.
HELD = ["trim0", "trim1", "trim2", "trim3", "trim4", "band0", "band1", "band2", "band3"]
RECORD = ["fdiv", "p0", "p1", "p2", "p3", "ref", "pfd_rst", "nz", "vctrl", "vtune",
          "trim0", "trim1", "trim2", "trim3", "trim4", "lock"]


# two ngspice runs at a time, one thread each
SLOTS = threading.Semaphore(2)


class LoopError(RuntimeError):
    pass


def target_out(ratio=(NINT, FRAC)):
    return F_REF * (ratio[0] + ratio[1] / 2**24)


def vdd_of(corner):
    return oscillator.supply(spice.header(corner))


# BLOCK FITS

def preset_voltage(corner, folder, trim):
    """vctrl as the pump's preset holds it at vmid, from the operating point of bias and pump
    at a trim code; the offset sink scales with the trim and flows through the preset switch."""
    bits = " ".join("vdda" if trim >> k & 1 else "vss" for k in range(5))
    deck = ("* apafrac loop preset voltage\n"
            + spice.header(corner)
            + f".include {spice.STDCELL}\n"
            + spice.netlist(["bias", "pump", "loop_filter"])
            + supplies()
            + "xbias vdda ibg_cp ibg_vco ibg_cml ibg_mmd vmid vvar0 vvar1 vvar2 vdda vss bias\n"
            f"xpump vss vdda vss vdda ibg_cp {bits} vdda vdda vmid vctrl tune_ok vdda vss pump\n"
            "xfilter vctrl vtune vdda vss loop_filter\n"
            + block_fits.BIAS_LOADS
            + OPTIONS
            + ".control\nop\nlet preset_vctrl = v(vctrl)\nlet preset_vmid = v(vmid)\n"
            "print preset_vctrl preset_vmid\nquit\n.endc\n.end\n")
    found, _ = spice.run(deck, folder, "preset")
    if "preset_vctrl" not in found:
        raise LoopError("the preset operating point printed no vctrl")
    return found["preset_vctrl"]


def choose_band(frequency_at, f_vco, bands=model.BANDS):
    """Band nearest the target, found by the sequencer's binary search; frequency_at(code) is
    the band's frequency at the preset vtune."""
    # frequency falls as the band code rises
    low, high = 0, bands - 1
    while low < high:
        code = (low + high) // 2
        if frequency_at(code) > f_vco:
            low = code + 1
        else:
            high = code
    candidates = [c for c in (low - 1, low) if 0 <= c < bands]
    return min(candidates, key=lambda c: abs(frequency_at(c) - f_vco))


def start_voltage(vtunes, frequencies, f_vco):
    volts = np.asarray(vtunes, dtype=float)
    values = np.asarray(frequencies, dtype=float)
    if np.any(np.diff(values) <= 0):
        raise LoopError(f"tuning curve is not monotonic: {list(values)}")
    if not values[0] < f_vco < values[-1]:
        raise LoopError(f"target {f_vco / 1e9:.4f} GHz lies outside the band's fitted range "
                        f"{values[0] / 1e9:.4f} to {values[-1] / 1e9:.4f} GHz")
    return float(np.interp(f_vco, values, volts))


def fits(corner, folder, pool):
    """Block fits of the model on the band the sequencer would choose, and the preset vtune.

    The preset is solved at the trim code of the logic's table. The search reads each band it
    visits at the preset vtune alone, and only the chosen band gets its whole tuning curve.
    That curve is a staircase moved onto a point held at the preset vtune from its own
    operating point, as the transistor run holds it.
    The pump's pulse runs start at the lock vtune with the trim code of the logic's table.
    """
    f_vco = 2 * target_out()
    trim = table_trim()
    rest = pool.submit(pump_and_filter, corner, folder / "model_fit")
    with SLOTS:
        vpreset = preset_voltage(corner, folder / "preset", trim)
        visited = {}

        def frequency_at(code):
            if code not in visited:
                run = folder / "search" / f"band{code:02d}"
                visited[code] = float(oscillator.tune_curve(corner, code, [vpreset], run)[0])
            return visited[code]

        band = choose_band(frequency_at, f_vco)
        staircase = np.asarray(block_fits.tuning_curves(corner, folder / "model_fit" / "vco",
                                                        [band])[0])
        held = oscillator.held_frequency(corner, band, vpreset, folder / "model_fit" / "held")
    grid = np.array(block_fits.VTUNES)
    frequencies = block_fits.anchored_curve(grid, staircase, vpreset, held)
    anchor = measure.ppm(held, float(np.interp(vpreset, grid, staircase)))
    pump, pin, elements = rest.result()
    vlock = start_voltage(grid, frequencies, f_vco)
    with SLOTS:
        pulse = block_fits.pulse_fit(corner, folder / "model_fit" / "pulse", trim, vlock,
                                     float(np.interp(vlock, *pin)), pump)
    fit = model_fit(corner, frequencies, pump, pin, elements, pulse)
    slopes = np.diff(frequencies) / np.diff(grid)
    kvco = float(np.interp(vlock, (grid[1:] + grid[:-1]) / 2, slopes))
    start_error = float(np.interp(vpreset, grid, frequencies)) / f_vco - 1
    pin = float(np.interp(vlock, fit.pin_vtune, fit.pin_c))
    core = core_start(corner, folder, grid, frequencies, trim, vpreset)
    core["prior"] = pump_lead(fit, core["vpreset"], core["trim"])
    return {"model": fit, "band": band, "curve": (grid, frequencies, pin), "vpreset": vpreset,
            "vlock": vlock, "kvco": kvco, "start_error": start_error, "anchor": anchor,
            "searched": sorted(visited), "trim": trim, "core": core}


def core_ratio(f_vco):
    """NINT and FRAC whose target is f_vco."""
    ratio = f_vco / (2 * F_REF)
    if not RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
        raise LoopError(f"the ratio {ratio:.5f} for {f_vco / 1e9:.4f} GHz lies outside "
                        f"{RATIO_RANGE[0]} to {RATIO_RANGE[1]}")
    nint = int(np.floor(ratio))
    frac = int(round((ratio - nint) * 2**24))
    if frac == 2**24:
        nint, frac = nint + 1, 0
    return nint, frac


def core_start(corner, folder, grid, frequencies, trim, vpreset):
    """Ratio, trim code and preset vtune of the transistor run, so that it starts in lock.

    The preset holds vtune at the operating point of bias and pump until the PFD release, so
    the run's target is the band's curve at that vtune, and its trim is the one the logic's
    table gives that ratio. The preset depends on the trim, so a changed trim is solved once
    more; a second change fails.
    """
    for attempt in range(2):
        ratio = core_ratio(float(np.interp(vpreset, grid, frequencies)))
        code = table_trim(*ratio)
        if code == trim:
            return {"ratio": ratio, "trim": code, "vpreset": vpreset}
        if attempt:
            break
        trim = code
        with SLOTS:
            vpreset = preset_voltage(corner, folder / f"preset_trim{code:02d}", code)
    raise LoopError(f"the trim of the transistor run's ratio {ratio[0]} + {ratio[1]}/2^24 moved "
                    f"from {trim} to {code} again")


# REFERENCE

def ref_schedule(stop, step_index=None, shift=0.0, later=()):
    """Rising and falling edges of the reference, with optional phase steps.

    With step_index, the falling edge of that cycle and every later edge move by shift, so
    the high phase at the step is stretched or shortened once and the period is kept. later
    holds further steps as (index, shift) pairs.
    """
    count = int(np.ceil((stop - REF_FIRST) / PERIOD)) + 2
    rises = REF_FIRST + PERIOD * np.arange(count)
    falls = rises + PERIOD / 2
    steps = ([] if step_index is None else [(step_index, shift)]) + list(later)
    for index, moved in steps:
        if falls[index] + moved - rises[index] < MIN_HIGH:
            raise LoopError(f"a phase step of {moved * 1e9:.3f} ns leaves ref high under "
                            f"{MIN_HIGH * 1e9:.1f} ns")
        rises[index + 1:] += moved
        falls[index:] += moved
    return rises, falls


def reference(rises, falls):
    """125 MHz reference through 50 ohm and a kit buffer."""
    points = ["0 0"]
    for rise, fall in zip(rises, falls):
        points.append(f"{rise:.6e} 0 {rise + REF_EDGE:.6e} {{vdd}} "
                      f"{fall:.6e} {{vdd}} {fall + REF_EDGE:.6e} 0")
    lines = ["* REFERENCE", "vrefsrc ref_src vss pwl(" + points[0]]
    lines += ["+ " + p for p in points[1:]]
    lines[-1] += ")"
    lines += ["rrefsrc ref_src ref_drv 50",
              "xrefbuf ref ref_drv vdd vss sg13g2_buf_2",
              "* RESET OF THE LOGIC",
              f"vrstsrc rst_src vss pwl(0 0 {RESET_RELEASE:.4e} 0 "
              f"{RESET_RELEASE + REF_EDGE:.4e} {{vdd}})",
              "rrstsrc rst_src rstn 50"]
    return "\n".join(lines) + "\n"


def supplies():
    return ("* SUPPLIES\n"
            "vvdda vdda 0 {vdd}\n"
            "vvdd vdd 0 {vdd}\n"
            "vvss vss 0 0\n")


# LOGIC IN D_COSIM

def logic_image(folder, top, band, ratio=(NINT, FRAC)):
    """The d_cosim image, built in the run folder and named relative to it, because ngspice
    folds every .model string to lower case."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    rtlsim.compile_image(LOGIC_SOURCES, top, image,
                         {"FRAC": ratio[1], "NINT": ratio[0], "BAND": band})
    if not image.is_file():
        raise LoopError(f"d_cosim image missing: {image}")
    return image


def logic(image, loaded, title="* LOOP LOGIC IN D_COSIM", inputs=(), outputs=(), pins=True):
    """pll_logic with kit buffers on its switching outputs and, with pins, its input pins as
    loads and its held outputs through a resistor, else kit buffers on every port. An output
    not in loaded drives nothing in the deck and reaches its net through the bridge alone.
    inputs and outputs are further digital nets of the d_cosim instance, after the logic's
    own."""
    digital_in = " ".join([f"ll_{n}_d" for n in LOGIC_INPUTS] + list(inputs))
    digital_out = " ".join([f"ll_{n}_d" for n in LOGIC_OUTPUTS] + list(outputs))
    lines = [title,
             f'.model ll_cosim d_cosim simulation="ivlng" sim_args=["{image.name}"] '
             f"delay={LOGIC_DELAY}",
             ".model ll_to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} "
             "rise_delay=1p fall_delay=1p",
             ".model ll_to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p",
             f"all_logic [{digital_in}] [{digital_out}] ll_cosim",
             "* INPUTS"]
    for net in LOGIC_INPUTS:
        if pins:
            lines += [f"Cll_in_{net} {net} vss {INPUT_LOAD}",
                      f"all_in_{net} [{net}] [ll_{net}_d] ll_to_digital"]
        else:
            lines += [f"xll_in_{net} ll_{net} {net} vdd vss sg13g2_buf_1",
                      f"all_in_{net} [ll_{net}] [ll_{net}_d] ll_to_digital"]
    lines.append("* OUTPUTS")
    for net in LOGIC_OUTPUTS:
        if net not in loaded:
            lines.append(f"all_out_{net} [ll_{net}_d] [{net}] ll_to_analog")
            continue
        cell, wire = OUTPUT_LOADS[net.rstrip("0123456789")]
        driver = (f"rll_out_{net} {net} ll_{net} {HELD_DRIVE}" if pins and net in HELD
                  else f"xll_out_{net} {net} ll_{net} vdd vss {cell}")
        lines += [f"all_out_{net} [ll_{net}_d] [ll_{net}] ll_to_analog", driver,
                  f"Cw_{net} {net} vss {wire}"]
    return "\n".join(lines) + "\n"


def count_sum(prefix):
    """Analog sum of a count's bits on nets prefix0..prefix15, one volt a bit."""
    return "+".join(f"{1 << k}*v({prefix}{k})" for k in range(COUNT_BITS))


def fitted_divider(vtunes, frequencies, vdd, ratio=(NINT, FRAC)):
    """Oscillator on the band's fitted curve (Hz of the VCO), divided by 2, and the MMD.

    The clock cycles since the start are f0 * time plus v(fit_dev), which integrates the
    clock's deviation from f0 at one volt a cycle, so a whole run's count keeps its precision.
    fdiv is a smooth function of the cycles against the counts at which the logic starts and
    ends the current divider cycle. Three comparisons of the cycles a divider cycle reach the
    event solver.
    """
    f0 = target_out(ratio)
    grid = np.asarray(vtunes, dtype=float)
    values = np.asarray(frequencies, dtype=float)
    if (grid.ndim != 1 or grid.size < 2 or values.shape != grid.shape
            or not np.all(np.isfinite(grid)) or not np.all(np.isfinite(values))):
        raise LoopError(f"garbled tuning curve: {list(grid)} V, {list(values)} Hz")
    if np.any(np.diff(grid) <= 0):
        raise LoopError(f"tuning curve vtune not rising: {list(grid)}")
    deviation = values / 2 - f0
    table = ", ".join(f"{v:.4f}, {DEV_SCALE * d:.9e}" for v, d in zip(grid, deviation))
    tune = f"min(max(v(vtune), {grid[0]:.4f}), {grid[-1]:.4f})"
    # one cycle short, so counts of zero before the logic's first output keep fdiv low
    cycles = f"{f0:.1f}*time+v(fit_dev)-1"
    start = f"{cycles}-({count_sum('fit_start')})"
    left = f"{count_sum('fit_fall')}+{HALF_LEAST}-({cycles})"
    bits = list(reversed(range(COUNT_BITS)))
    starts = " ".join(f"fit_start{k}_d" for k in bits)
    falls = " ".join(f"fit_fall{k}_d" for k in bits)
    return (
        "* OSCILLATOR, DIVIDE-BY-2 AND MMD, FITTED AT THIS CORNER\n"
        f"bfit_tune vss fit_dev i=pwl({tune}, {table})\n"
        f"cfit_dev fit_dev vss {DEV_SCALE:.0e}\n"
        ".model fit_count dac_bridge out_low=0 out_high=1 out_undef=0 "
        f"t_rise={COUNT_RAMP:.1e} t_fall={COUNT_RAMP:.1e}\n"
        f"afit_start [{starts}] [{starts.replace('_d', '')}] fit_count\n"
        f"afit_fall [{falls}] [{falls.replace('_d', '')}] fit_count\n"
        f"bfit_rise fit_rise vss v={start}\n"
        f"bfit_left fit_left vss v={left}\n"
        f"bfit_fdiv fdiv_drv vss v={vdd / 4:.5f}*(1+tanh(v(fit_rise)/{EDGE_CYCLES}))"
        f"*(1+tanh(v(fit_left)/{EDGE_CYCLES}))\n"
        f"bfit_pre fit_pre vss v=0.5*(1+tanh((v(fit_rise)+{MARK_CYCLES})/{EDGE_CYCLES}))\n"
        f"bfit_fall fit_fall vss v=0.5*(1-tanh((v(fit_left)+{FALL_LATE})/{EDGE_CYCLES}))\n"
        f"bfit_arm fit_arm vss v=0.5*(1+tanh((v(fit_rise)+{ARM_CYCLES})/{EDGE_CYCLES}))\n"
        ".model fit_sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p\n"
        "afit_sense [fit_fall fit_arm fit_pre] [fit_fall_d fit_arm_d fit_pre_d] fit_sense\n"
        f".model fit_mark dac_bridge out_low=0 out_high=1 t_rise={MARK_RAMP:.1e} "
        f"t_fall={MARK_RAMP:.1e}\n"
        "afit_mark [fit_pre_d] [fit_mark] fit_mark\n"
        "rfit_mark fit_mark vss 1k\n"
        "xfdivbuf fdiv fdiv_drv vdd vss sg13g2_buf_2\n")


def settle_logic(image):
    """pll_settle between kit buffers, as logic() places pll_cosim, with the fitted
    divider's comparisons in and its counts out."""
    counts = ([f"fit_start{k}_d" for k in reversed(range(COUNT_BITS))]
              + [f"fit_fall{k}_d" for k in reversed(range(COUNT_BITS))])
    return logic(image, SETTLE_LOADED, "* LOOP LOGIC AND FITTED DIVIDER COUNTS IN D_COSIM",
                 ["fit_fall_d", "fit_arm_d"], counts, pins=False)


# DECKS

def control(stop, wave, nodes, step, probe_cycles=None, vdd=None, placed=False):
    """Transient and record; a probe stops a fixed number of cycles after the reset release,
    and a placed run pauses where the logic lets the PFD reset go, records its start and runs
    on as the bench places it."""
    names = [f"v({nodes.get(n, n)})" for n in RECORD] + extra_record(nodes)
    transient = f"tran {step:.4e} {stop:.9e} 0 {step:.4e}\n"
    if placed:
        run = (f"stop when time > {PROBE_HOLD:.4e}\n"
               + transient +
               "delete all\n"
               f"stop when v(pfd_rst) < {vdd / 2:.4f}\n"
               "resume\n"
               "set wr_singlescale\n"
               f"wrdata {PAUSE_RECORD} " + " ".join(names) + "\n"
               + spice.PAUSE_LINES +
               # the stop is set here: one set in the sourced script slowed the run many times
               "delete all\n"
               "stop when time > $&run_halt\n"
               "resume\n")
    elif probe_cycles is None:
        run = transient
    else:
        # the logic's outputs start low until Icarus has run its reset
        run = (f"stop when time > {PROBE_HOLD:.4e}\n"
               + transient +
               "delete all\n"
               f"stop when v(pfd_rst) < {vdd / 2:.4f}\n"
               "resume\n"
               "let probe_release = time[length(time) - 1]\n"
               f"let probe_stop = probe_release + {(probe_cycles + 2) * PERIOD:.6e}\n"
               "print probe_release probe_stop\n"
               f"let probe_halt = probe_stop + {PROBE_MARGIN:.1e}\n"
               "delete all\n"
               "stop when time > $&probe_halt\n"
               "resume\n")
    # keep the recorded vectors alone, because every node of the whole core took 1.6 GB a run
    return (".control\n"
            + "save " + " ".join(names) + "\n"
            + run
            + "rusage traniter tranpoints trantime rejected time\n"
            "set wr_singlescale\n"
            f"wrdata {wave} " + " ".join(names) + "\n"
            "quit\n"
            ".endc\n.end\n")


def extra_record(nodes):
    if "ip" in nodes:
        return [f"v({nodes['ip']})", f"v({nodes['in']})", "i(vvdda)", "i(vvddm)", "v(ck0)"]
    return []


def ramped_levels(loop_text=None):
    """The level cells with pll_loop's MMD on vddm, a supply of its own that ramps up while
    the oscillator starts."""
    if loop_text is None:
        loop_text = (spice.ROOT / "circuits" / "pll_loop.spice").read_text()
    moved = spice.own_supply(loop_text, FEEDBACK, "vddm", LoopError, cell="mmd")
    return (spice.levels(["mmd"]) + ".global vddm\n" + moved
            + spice.levels(["pll_core"]))


def settling_deck(corner, fit, band, vpreset, schedule, stop, image, probe_cycles=None,
                  ratio=(NINT, FRAC), options=SETTLE_OPTIONS[0]):
    """Settling run; fit is the band's tuning curve and the tank's vtune pin capacitance."""
    vtunes, frequencies, pin = fit
    return (
        "* apafrac loop settling run\n"
        + spice.header(corner)
        + f".include {spice.STDCELL}\n"
        + spice.netlist()
        + supplies()
        + reference(*schedule)
        + "* bias and pump run from the start, as after the sequencer's bias wait\n"
        "renable en vdda 10\n"
        "* BIAS, PHASE DETECTOR, PUMP AND FILTER ON TRANSISTORS\n"
        "xbias en ibg_cp ibg_vco ibg_cml ibg_mmd vmid vvar0 vvar1 vvar2 vdda vss bias\n"
        "xpfd ref fdiv pfd_rst up upb dn dnb lock_ok vdda vss pfd\n"
        "xpump up upb dn dnb ibg_cp trim0 trim1 trim2 trim3 trim4 en preset vmid vctrl tune_ok "
        "vdda vss pump\n"
        "xfilter vctrl vtune vdda vss loop_filter\n"
        "* bias currents of the fitted blocks, into diode loads like their inputs\n"
        + block_fits.BIAS_LOADS
        + "* the tank's vtune pin, measured at the lock vtune\n"
        f"Cpin_vtune vtune vss {pin:.4e}\n"
        + fitted_divider(vtunes, frequencies, vdd_of(corner), ratio)
        + settle_logic(image)
        + f".ic v(vctrl)={vpreset:.5f} v(vtune)={vpreset:.5f} v(xfilter.nz)={vpreset:.5f} "
        "v(fit_dev)=0\n"
        + options
        + control(stop, "settle.txt", SETTLE_NODES, SETTLE_STEP, probe_cycles, vdd_of(corner)))


def transistor_deck(corner, vpreset, schedule, stop, image, trim, band):
    """Every analog block on transistors with the logic in d_cosim; the output phases run.

    The operating point is solved with the logic's outputs at their values from loop close,
    which the logic drives about 0.1 ns into the run: solved with them low, the preset switch
    open and the trim at 0, vctrl rose by 8 mV in the first 12 ns and was still 1.6 mV high
    at 52 ns.
    """
    driven = {"preset": 1, "pfd_rst": 1, **{f"trim{k}": trim >> k & 1 for k in range(5)},
              **{f"band{k}": band >> k & 1 for k in range(4)}}
    levels = " ".join(f"v({net})={{vdd*{level}}}" for net, level in driven.items())
    return (
        "* apafrac loop on transistors\n"
        + spice.header(corner)
        + f".include {spice.STDCELL}\n"
        + spice.netlist()
        + ramped_levels()
        + supplies()
        + "* The MMD powers up while the oscillator starts, because with its flops and latches\n"
        "* powered no operating point of the core converged, not even by stepping.\n"
        f"vvddm vddm 0 pwl(0 0 {MMD_RAMP:.4g} {{vdd}})\n"
        + reference(*schedule)
        + "* bias and pump run from the start, as after the sequencer's bias wait\n"
        "rbias_en bias_en vdda 10\nrpump_en pump_en vdda 10\n"
        "* the output gates are held open, as after lock, so the power counts every phase\n"
        "rgate_en out_en vdda 10\n"
        "* CORE\n"
        "xcore ref pfd_rst bias_en pump_en preset band0 band1 band2 band3 trim0 trim1 trim2 trim3\n"
        "+ trim4 p0 p1 p2 p3 out_en fdiv lock_ok tune_ok vtune ck0 ck90 ck180 ck270 vdda vss "
        "pll_core\n"
        "cload0 ck0 vss 40f\ncload90 ck90 vss 40f\ncload180 ck180 vss 40f\ncload270 ck270 vss 40f\n"
        + logic(image, CORE_LOADED)
        + f".ic v(xcore.xloop.vctrl)={vpreset:.5f} v(vtune)={vpreset:.5f} "
        f"v(xcore.xloop.xfilter.nz)={vpreset:.5f}\n"
        f"+ v(xcore.xloop.outp)={{vdd+{oscillator.KICK / 2}}} "
        f"v(xcore.xloop.outn)={{vdd-{oscillator.KICK / 2}}}\n"
        f".ic {levels}\n"
        + CORE_OPTIONS
        + control(stop, "core.txt", CORE_NODES, oscillator.STEP, vdd=vdd_of(corner),
                  placed=True))


# RECORDS

def record(path, stop, nodes):
    columns = measure.read_table(path, columns=len(RECORD) + len(extra_record(nodes)), stop=stop)
    t = columns[0]
    names = RECORD + (["ip", "in", "current", "current_mmd", "ck0"] if "ip" in nodes else [])
    return t, dict(zip(names, columns[1:]))


def trim_code(wave, vdd):
    return sum(int(wave[f"trim{k}"][-1] > vdd / 2) << k for k in range(5))


def filter_waves(wave):
    filt = loopfilter.NOMINAL
    return [wave["nz"], wave["vctrl"], wave["vtune"]], [filt.c1, filt.c2, filt.c3]


def clock_edges(t, wave):
    return measure.crossings(t, wave["ip"] - wave["in"], 0.0)


# PROBE AND PLACEMENT

def probe_plan(corner, t, wave, rises, targets, ratio=(NINT, FRAC)):
    """Equilibrium lag of this run's own loop, and the phase steps that place each target.

    The probe runs the same deck as the placed runs up to the PFD release. Its fdiv edges
    after the release are foretold from the last edge before it, the MASH moduli and the
    clock period, because the probe's own pump moves the oscillator once released. A target
    is the mean lag over a placed run's comparisons, so the first comparison is placed
    against the MASH's own wander of fdiv over the run.
    """
    timing = release_timing(corner, t, wave, rises, ratio=ratio)
    own = own_equilibrium(corner, t, wave, timing["release"])
    return {**timing, "equilibrium": own["equilibrium"], "slope": own["slope"],
            "plans": place(timing, own["equilibrium"], targets)}


def release_timing(corner, t, wave, rises, paused=False, ratio=(NINT, FRAC), registered=True):
    """The PFD release of a run that reached it, the ref step that lands on it, and the fdiv
    edges foretold after it from the last edge before it, the MASH moduli and the clock.

    With paused, the record ends where the logic let the PFD reset go, as a placed run pauses
    there, and the release is foretold: the first scheduled fall of ref at least
    RELEASE_SETUP later, at the pin with the ref buffer's own fall delay. registered tells
    whether the run's divider registers p (see divider).
    """
    vdd = vdd_of(corner)
    half = vdd / 2
    rises_at_pin = measure.crossings(t, wave["ref"], half)
    delay = float(np.mean(rises_at_pin[:4] - (rises[:4] + REF_EDGE / 2)))
    if paused:
        resets = measure.crossings(t, wave["pfd_rst"], half, "fall")
        resets = resets[resets > PROBE_HOLD]
        if resets.size == 0:
            raise LoopError("the run paused before the logic let the PFD reset go")
        reset_fall = float(resets[0])
        falls_at_pin = measure.crossings(t, wave["ref"], half, "fall")
        fall_delay = float(np.mean(falls_at_pin[:4] - (rises[:4] + PERIOD / 2 + REF_EDGE / 2)))
        scheduled = rises + PERIOD / 2 + REF_EDGE / 2 + fall_delay
        later = scheduled[scheduled >= reset_fall + RELEASE_SETUP]
        if later.size == 0:
            raise LoopError("no scheduled fall of ref after the PFD reset release")
        release_time = float(later[0])
    else:
        reset_fall, release_time = loop.release(t, wave["ref"], wave["pfd_rst"], half,
                                                RELEASE_SETUP, PROBE_HOLD)
    step_index = int(np.argmin(np.abs(rises + PERIOD / 2 + REF_EDGE / 2 + delay - release_time)))
    if abs(rises[step_index] + PERIOD / 2 + REF_EDGE / 2 + delay - release_time) > 0.5e-9:
        raise LoopError("the PFD release is not on a scheduled falling edge of ref")

    # divider up to the release, and the MASH moduli from there on
    edges, counts = divider(corner, t, wave, registered)
    last, departed, future = mash_moduli(edges, counts, release_time - MIN_CLEAR, ratio)
    clock_period = float((edges[last] - edges[departed]) / np.sum(counts[departed:last]))
    predicted = edges[last] + clock_period * np.concatenate(([0], np.cumsum(future)))
    return {"reset_fall": reset_fall, "release": release_time, "step_index": step_index,
            "ref_delay": delay, "rises": np.asarray(rises, dtype=float),
            "clock_period": clock_period, "predicted": predicted, "future": future,
            "trim": trim_code(wave, vdd)}


def own_equilibrium(corner, t, wave, release_time):
    """Equilibrium lag of a run's own loop from its comparisons after its release."""
    vdd = vdd_of(corner)
    times, lag = loop.pairs_after(t, wave["ref"], wave["fdiv"], vdd / 2, PERIOD, release_time)
    charges = loop.cycle_charges(t, *filter_waves(wave), times, lag, CHARGE_BEFORE)
    code = trim_code(wave, vdd)
    nominal = (PUMP_BASE + PUMP_STEP * code) * (1 - UP_LOSS)
    compared = lag[:-1]
    balance, slope = loop.equilibrium(compared, charges, nominal, MIN_SPREAD, up_slope=nominal)
    distance = float(np.min(np.abs(compared - balance)))
    return {"equilibrium": balance, "slope": slope, "distance": distance, "trim": code,
            "lags": compared, "charges": charges}


def place(timing, balance, targets, cycles=TRANSISTOR_CYCLES,
          stop_after=TRANSISTOR_CYCLES * PERIOD + 1e-9):
    """Phase step of the ref after the release that puts the mean lag over `cycles`
    comparisons each target away from balance; each run stops stop_after its first one."""
    rises, step_index = timing["rises"], timing["step_index"]
    delay, predicted, future = timing["ref_delay"], timing["predicted"], timing["future"]
    plans = {}
    for name, target in targets.items():
        # the first fdiv edge the PFD sees must come after the release, with ref high for
        # at least MIN_HIGH at the step
        for k in range(1, predicted.size - cycles - 1):
            # wander over the comparisons whose pulses the charge window holds
            spread = loop.wander(future[k:k + cycles - 1], timing["clock_period"], PERIOD)
            first_lag = balance + target - float(np.mean(spread))
            compare = predicted[k] - first_lag - delay - REF_EDGE / 2
            shift = compare - PERIOD / 2 - (rises[step_index] + PERIOD / 2)
            released = compare - PERIOD / 2 + delay + REF_EDGE / 2
            if PERIOD / 2 + shift >= MIN_HIGH and predicted[k - 1] < released - MIN_CLEAR:
                break
        else:
            raise LoopError(f"no fdiv edge can take the {name} placement")
        plans[name] = {"shift": shift, "step_index": step_index, "first_lag": first_lag,
                       "release": timing["release"] + shift, "stop": compare + stop_after}
    return plans


def divider(corner, t, wave, registered=True):
    """fdiv rising edges and the modulus of the cycle that starts at each.

    With registered, the MMD runs the p given after one edge in the cycle that starts at the
    next, and the first edge of the record drops. Without it, p sets the cycle under way.
    """
    half = vdd_of(corner) / 2
    edges = measure.crossings(t, wave["fdiv"], half)
    bits = [wave[f"p{k}"] for k in range(4)]
    if registered:
        return loop.registered_moduli(edges, t, bits, half, MODULUS_DELAY)
    edges = edges[edges + MODULUS_DELAY < t[-1]]
    return edges, loop.moduli(edges, t, bits, half, MODULUS_DELAY)


def mash_moduli(edges, counts, before, ratio=(NINT, FRAC)):
    """Last fdiv edge before a time, the edge where the MMD left 16, and the MASH moduli from
    that last edge on, aligned on the moduli the divider was given."""
    last = int(np.nonzero(edges < before)[0][-1])
    at_16 = np.nonzero(counts[:last + 1] == 16)[0]
    if at_16.size == 0 or last - at_16[-1] < 3:
        raise LoopError("the MMD has not left 16 for three fdiv cycles before the PFD release")
    departed = int(at_16[-1]) + 1
    sequence = mash.sequence(ratio[1], ratio[0], MASH_LENGTH) + 16
    offset = loop.align_moduli(counts[departed:last + 1], sequence)
    return last, departed, sequence[offset + last - departed:]


# MODEL COMPARISON

def table_trim(nint=NINT, frac=FRAC):
    """Trim code that the logic's table gives a target."""
    codes, edges = model.read_trim_table(rtlsim.TRIM_TABLE)
    return model.table_trim(codes, edges, nint, frac)


def pump_and_filter(corner, folder):
    with SLOTS:
        return (block_fits.pump_tables(corner, folder / "pump"),
                block_fits.pin_capacitance(corner, folder / "pin"),
                block_fits.filter_values(corner, folder / "filter"))


def model_fit(corner, curve, pump, pin, elements, pulse):
    """The model's block fits at this corner, assembled as apafrac.fits.block_fit does, with
    the pump's pulse charge from apafrac.fits.pulse_fit.

    The comparison runs the model on the chosen band alone, so every band's row holds that
    band's measured curve.
    """
    grid, up, dn, sink, leak, vmid, tune_low, tune_high = pump
    up_share, pulse_charge, reset_s = pulse
    pin_vtune, pin_c = pin
    c3 = elements["c3"] + float(np.interp(vmid, pin_vtune, pin_c))
    icp_up = np.array([np.interp(vmid, grid, row) for row in up])
    icp_dn = np.array([np.interp(vmid, grid, row) for row in dn])
    icp_sink = np.array([np.interp(vmid, grid, row) for row in sink])
    offset = float(np.median(icp_sink / (0.5 * (icp_up + icp_dn))))
    return model.check(model.Fit(
        vtune=np.array(block_fits.VTUNES), freq=np.tile(curve, (model.BANDS, 1)), icp_up=icp_up,
        icp_dn=icp_dn, offset=offset, leak=leak, r1=elements["r1"], c1=elements["c1"],
        c2=elements["c2"], r3=elements["r3"], c3=c3, vmid=vmid, tune_low=tune_low,
        tune_high=tune_high, f_ref=block_fits.F_REF, vctrl=grid, up=up, dn=dn, sink=sink,
        pin_vtune=pin_vtune, pin_c=pin_c, corner=corner, up_share=up_share,
        pulse_charge=pulse_charge, reset_s=reset_s))


def model_lags(corner, fit, band, t, wave, release_time, cycles, ratio=(NINT, FRAC)):
    """The model's lag over the run's comparisons, from the run's own state half a period
    before its first comparison, with the same MASH moduli."""
    half = vdd_of(corner) / 2
    refs = measure.crossings(t, wave["ref"], half)
    ref_first = float(refs[refs > release_time][0])
    start = ref_first - PERIOD / 2
    state = [float(np.interp(start, t, wave[name])) for name in ("nz", "vctrl", "vtune")]
    edges, counts = divider(corner, t, wave)
    last, _, future = mash_moduli(edges, counts, start, ratio)
    frequency = float(model.vco_frequency(fit, band, state[2]))
    threshold = (edges[last + 1] - start) * frequency
    run = model.run_loop(fit, band, trim_code(wave, 2 * half), state, 0.0, threshold,
                         2.0 * future[1:], start, ref_first, cycles)
    return run.lag


def step_error(corner, fit, band, t, wave, release_time, ratio=(NINT, FRAC)):
    half = vdd_of(corner) / 2
    _, lag = loop.pairs_after(t, wave["ref"], wave["fdiv"], half, PERIOD, release_time)
    modelled = model_lags(corner, fit, band, t, wave, release_time, lag.size, ratio)
    return loop.step_error_pct(lag, modelled, PHASE_ERROR)


# RUNS

def run_probe(deck, folder, wave_name, nodes):
    found, _ = spice.run(deck, folder, "probe", reversal_limit=REVERSAL_LIMIT)
    if "probe_stop" not in found:
        raise LoopError(f"the probe in {folder} never saw the PFD reset released")
    t, wave = record(Path(folder) / wave_name, found["probe_stop"], nodes)
    return t, wave, found


def run_cost(log):
    """Time points of a run's transient, from its rusage lines."""
    points = re.search(r"^Transient timepoints\s*=\s*(\d+)", log, re.MULTILINE)
    if not points:
        raise LoopError("the run's log holds no transient time points")
    return int(points.group(1))


def check_counts(stop, frequencies):
    if stop * max(frequencies) / 2 >= 2**COUNT_BITS - 64:
        raise LoopError(f"a run of {stop * 1e6:.2f} us overruns the fitted divider's "
                        f"{COUNT_BITS}-bit counts")


def run_tolerant(make_deck, folder, name):
    """Run the deck that make_deck(options) gives with each set of SETTLE_OPTIONS in turn
    until one runs through; only a time step too small moves on to the next."""
    for tries, options in enumerate(SETTLE_OPTIONS, start=1):
        try:
            found, log = spice.run(make_deck(options), folder, name,
                                   reversal_limit=REVERSAL_LIMIT)
            return found, log, tries
        except spice.SimError as error:
            if "timestep too small" not in str(error).lower() or tries == len(SETTLE_OPTIONS):
                raise


def settle(corner, fit, band, vpreset, folder, ratio):
    """Settling run at the transistor run's ratio and preset, so that it starts in lock."""
    started = time.time()
    probe_schedule = ref_schedule(PROBE_LIMIT)
    probe = folder / "settle_probe"
    image = logic_image(probe, "pll_settle", band, ratio)
    with SLOTS:
        t, wave, found = run_probe(settling_deck(corner, fit, band, vpreset, probe_schedule,
                                                 PROBE_LIMIT, image, PROBE_CYCLES, ratio),
                                   probe, "settle.txt", SETTLE_NODES)
    probe_points, probe_cpu = run_cost((probe / "probe.log").read_text()), found["deck_cpu_s"]
    planned = probe_plan(corner, t, wave, probe_schedule[0], {"late": PHASE_ERROR}, ratio)
    plan = dict(planned["plans"]["late"])
    plan["stop"] = plan["release"] + SETTLE_SPAN
    check_counts(plan["stop"], fit[1])
    run = folder / "settle"
    image = logic_image(run, "pll_settle", band, ratio)
    schedule = ref_schedule(plan["stop"], plan["step_index"], plan["shift"])
    with SLOTS:
        found, log, tries = run_tolerant(
            lambda options: settling_deck(corner, fit, band, vpreset, schedule, plan["stop"],
                                          image, ratio=ratio, options=options), run, "settle")
    found["settle_tries"] = tries
    found["settle_points"] = run_cost(log)
    found["settle_cpu_minutes"] = (found["deck_cpu_s"] + probe_cpu) / 60
    found["probe_points"] = probe_points
    t, wave = record(run / "settle.txt", plan["stop"], SETTLE_NODES)
    return planned, plan, t, wave, found, time.time() - started


def analyse_settling(corner, planned, plan, t, wave, fit, ratio=(NINT, FRAC)):
    half = vdd_of(corner) / 2
    stop = plan["stop"]
    edges, counts = divider(corner, t, wave)
    f_out = loop.divided_frequency(edges, counts, stop - WINDOW, stop)
    lock_high = measure.crossings(t, wave["lock"], half)
    ref_edges, lag = loop.pairs_after(t, wave["ref"], wave["fdiv"], half, PERIOD, plan["release"])
    window = ref_edges > stop - WINDOW
    final = float(np.mean(lag[window]))
    return {
        "freq_error_ppm": measure.ppm(f_out, target_out(ratio)),
        "settle_lock_flag": loop.held_high(t, wave["lock"], half, stop - WINDOW, stop),
        "settle_lock_rise_us": (lock_high[0] * 1e6) if lock_high.size else -1.0,
        "settle_vtune_v": float(np.mean(wave["vtune"][t > stop - WINDOW])),
        "settle_trim": trim_code(wave, 2 * half),
        "settle_equilibrium_lag_ns": 1e9 * planned["equilibrium"],
        "settle_first_lag_ns": 1e9 * float(lag[0]),
        "settle_mean_lag_ns": 1e9 * final,
        "settle_step_ns": 1e9 * float(lag[0] - final),
        "settle_edge_errors": loop.edge_errors(ref_edges, lag, edges, counts, t, wave["vtune"],
                                               fit[:2], PERIOD),
    }


def transistor(corner, core, band, folder):
    """The whole core from loop close, paused at the PFD reset release and placed there from
    its own record, so that its comparisons lie late and then early of the prior equilibrium
    lag core["prior"]."""
    started = time.time()
    run = folder / "core"
    image = logic_image(run, "pll_cosim", band, core["ratio"])
    schedule = ref_schedule(PROBE_LIMIT)
    rises = schedule[0]
    placed = {}

    def pause(where):
        t, wave = record(Path(where) / PAUSE_RECORD, PROBE_HOLD, CORE_NODES)
        timing = release_timing(corner, t, wave, rises, paused=True, ratio=core["ratio"])
        if timing["trim"] != core["trim"]:
            raise LoopError(f"the logic gave trim {timing['trim']} to the transistor run, the "
                            f"preset was solved at {core['trim']}")
        clock, vtune = start_clock(t, wave, timing["reset_fall"])
        plan = place_run(timing, core["prior"])
        placed.update(timing=timing, plan=plan, pause_minutes=(time.time() - started) / 60,
                      clock=clock, vtune=vtune)
        return placed_lines(corner, plan)

    with SLOTS:
        found, log = spice.run(transistor_deck(corner, core["vpreset"], schedule, PROBE_LIMIT,
                                               image, core["trim"], band),
                               run, "core", reversal_limit=REVERSAL_LIMIT, pause=pause)
    if "plan" not in placed:
        raise LoopError(f"the transistor run in {run} never paused at the PFD reset release")
    plan = placed["plan"]
    t, wave = record(run / "core.txt", plan["stop"], CORE_NODES)
    _, released = loop.release(t, wave["ref"], wave["pfd_rst"], vdd_of(corner) / 2,
                               RELEASE_SETUP, PROBE_HOLD)
    if abs(released - plan["release"]) > RELEASE_AGREEMENT:
        raise LoopError(f"the transistor run in {run} released its PFD at "
                        f"{released * 1e9:.4f} ns, placed for {plan['release'] * 1e9:.4f} ns")
    placed.update(minutes=(time.time() - started) / 60, cpu_minutes=found["deck_cpu_s"] / 60,
                  reversal_ps=found["cosim_reversal_ps"])
    return t, wave, placed


def start_clock(t, wave, reset_fall):
    """The divider's input clock (Hz), from the I clock's rising zero crossings, and the mean
    vtune, over START_WINDOW up to the pause where the logic lets the PFD reset go.

    The fdiv cycles cannot give it. The first cycle after the start is the MMD's own start-up
    count, and the run pauses only two whole MASH cycles later.
    """
    start = reset_fall - START_WINDOW
    if start < t[0] or reset_fall > t[-1]:
        raise LoopError(f"the record does not hold the {START_WINDOW * 1e9:.0f} ns before the "
                        "PFD reset fell")
    if "ip" not in wave or "in" not in wave:
        raise LoopError("the record holds no I clock")
    clock = measure.frequency(t, wave["ip"] - wave["in"], 0.0, start, reset_fall)
    inside = (t >= start) & (t <= reset_fall)
    return clock, float(np.mean(wave["vtune"][inside]))


def place_run(timing, balance, halves=CORE_HALVES):
    """Ref steps that place a run's comparisons: each group of halves, (target, count), with
    its mean lag the target away from balance.

    The first step lands on the PFD release and places the first group; each later group
    gets a step on the ref fall before its first comparison. The lags are foretold from the
    clock and the MASH moduli, so a group's mean takes the MASH's own wander of fdiv. The
    run stops just after the charge sample before the comparison that follows the last.
    """
    rises, step_index = timing["rises"], timing["step_index"]
    delay, predicted, future = timing["ref_delay"], timing["predicted"], timing["future"]
    cycles = sum(count for _, count in halves)
    first_target, first_count = halves[0]
    for k in range(1, predicted.size - cycles - 1):
        # lags of this comparison and the following ones against a steady ref
        spread = loop.wander(future[k:k + cycles], timing["clock_period"], PERIOD)
        first_lag = balance + first_target - float(np.mean(spread[:first_count]))
        compare = predicted[k] - first_lag - delay - REF_EDGE / 2
        shift = compare - PERIOD / 2 - (rises[step_index] + PERIOD / 2)
        released = compare - PERIOD / 2 + delay + REF_EDGE / 2
        if PERIOD / 2 + shift >= MIN_HIGH and predicted[k - 1] < released - MIN_CLEAR:
            break
    else:
        raise LoopError("no fdiv edge can take the transistor run's placement")

    # later steps, each the ref delay that brings its group to its target
    later, steps, moved, begin = [], [], 0.0, 0
    for target, count in halves:
        wanted = first_lag + float(np.mean(spread[begin:begin + count])) - balance - target
        if begin:
            later.append((step_index + begin, wanted - moved))
        moved = wanted
        steps += [first_target - moved] * count
        begin += count
    following = compare + cycles * PERIOD + moved
    charge_end = following + min(first_lag + float(spread[cycles]) - moved, 0.0) - CHARGE_BEFORE
    return {"shift": shift, "step_index": step_index, "later": later, "first_lag": first_lag,
            "lags": first_lag + spread[:cycles] - first_target + np.array(steps),
            "steps": np.array(steps), "first_target": first_target,
            "release": timing["release"] + shift, "charge_end": charge_end,
            "stop": charge_end + CHARGE_MARGIN}


def placed_lines(corner, plan):
    """The control lines that place a paused run: the ref from its step on, and the time
    it stops at."""
    vdd = vdd_of(corner)
    rises, falls = ref_schedule(plan["stop"], plan["step_index"], plan["shift"],
                                plan.get("later", ()))
    points = ["0 0"] + [f"{rise:.9e} 0 {rise + REF_EDGE:.9e} {vdd} {fall:.9e} {vdd} "
                        f"{fall + REF_EDGE:.9e} 0" for rise, fall in zip(rises, falls)]
    return [f"alter @vrefsrc[pwl] = [ {' '.join(points)} ]",
            f"let run_halt = {plan['stop'] + PROBE_MARGIN:.9e}"]


def pump_lead(fit, vctrl, code):
    """Equilibrium lag of the pump's block fit at a trim code, with the UP charge lost to the
    C2 ripple near lock."""
    return model.equilibrium_lead(fit, code, vctrl) / (1 - UP_LOSS)


def count_figures(corner, t, wave, release_time):
    """Divider cycles counted wrong, over every cycle after the oscillator's start-up.

    A cycle whose count of clock edges differs from the modulus it was given is wrong, and
    so is every reference cycle after the release that passed without an fdiv edge.
    """
    half = vdd_of(corner) / 2
    edges, counts = divider(corner, t, wave)
    edges, counts = edges[CHECK_FROM_EDGE - 1:], counts[CHECK_FROM_EDGE - 1:]
    if edges.size < 2:
        raise LoopError("fewer than two fdiv edges after the oscillator's start-up")
    errors = loop.count_errors(clock_edges(t, wave), edges, counts)
    ref_edges = measure.crossings(t, wave["ref"], half)
    expected = np.count_nonzero(ref_edges > release_time) - 1
    errors += max(0, expected - np.count_nonzero(edges > release_time))
    return {"errors": errors, "cycles": edges.size - 1}


def analyse_core(corner, core, placed, t, wave, curve):
    """Start, comparisons, equilibrium and correction sign of the transistor run.

    The run's own equilibrium is the lag at which its pump line through the charge of each
    comparison crosses zero. The late and early groups each give their excess lag over it and
    the charge they moved.
    """
    half = vdd_of(corner) / 2
    plan = placed["plan"]
    target = 2 * F_REF * (core["ratio"][0] + core["ratio"][1] / 2**24)
    clock = 2 * placed["clock"]
    curve_at = float(np.interp(placed["vtune"], curve[0], curve[1]))
    times, lag = loop.pairs_after(t, wave["ref"], wave["fdiv"], half, PERIOD, plan["release"])
    planned = plan["steps"].size
    if lag.size != planned:
        raise LoopError(f"the transistor run made {lag.size} comparisons, {planned} were placed")
    samples = np.append(times + np.minimum(lag, 0.0) - CHARGE_BEFORE, plan["charge_end"])
    charges = np.diff(loop.charge(t, *filter_waves(wave), samples))
    code = trim_code(wave, 2 * half)
    nominal = (PUMP_BASE + PUMP_STEP * code) * (1 - UP_LOSS)
    balance, slope = loop.equilibrium(lag, charges, nominal, MIN_SPREAD, up_slope=nominal)
    late = CORE_HALVES[0][1]
    groups = {"late": slice(0, late), "early": slice(late, None)}
    cases = {name: (float(np.mean(lag[part]) - balance), float(np.sum(charges[part])))
             for name, part in groups.items()}
    figures = {"core_nint": core["ratio"][0], "core_frac": core["ratio"][1],
               "core_target_ghz": target / 2e9, "core_trim": code,
               "core_vtune_preset_v": core["vpreset"], "core_vtune_release_v": placed["vtune"],
               "core_start_error_ppm": measure.ppm(clock, target),
               "core_curve_offset_ppm": measure.ppm(clock, curve_at),
               "core_prior_lag_ns": 1e9 * core["prior"],
               "core_placement_error_ps": 1e12 * float(lag[0] - plan["lags"][0])}
    figures.update({f"core_lag_{k}_ns": 1e9 * float(value) for k, value in enumerate(lag)})
    figures.update({"core_equilibrium_lag_ns": 1e9 * balance, "core_pump_slope_ua": 1e6 * slope})
    for name, (excess, change) in cases.items():
        figures[f"core_{name}_excess_ns"] = 1e9 * excess
        figures[f"core_{name}_charge_pc"] = 1e12 * change
    figures["core_correction"] = loop.correction(cases["late"], cases["early"], MIN_EXCESS)
    return figures, (times, lag)


def core_model(corner, fit, band, core, placed, t, wave, compared):
    """The model's lag over the run's comparisons, from the run's own state, stepped as the
    run was and unstepped, and the fit of the run's correction against the model's.

    The unstepped ref keeps the period from the first comparison moved by the first group's
    target, so the model's unstepped lag stays at the prior equilibrium.
    """
    times, lag = compared
    half = vdd_of(corner) / 2
    count = lag.size
    moved = times - times[0] - PERIOD * np.arange(count)
    steps = placed["plan"]["first_target"] - moved
    steady = float(times[0] + steps[0])
    start = max(float(times[0]), steady) - PERIOD / 2
    state = [float(np.interp(start, t, wave[name])) for name in ("nz", "vctrl", "vtune")]
    edges, counts = divider(corner, t, wave)
    last, _, future = mash_moduli(edges, counts, start, core["ratio"])
    frequency = float(model.vco_frequency(fit, band, state[2]))
    threshold = (edges[last + 1] - start) * frequency
    code = trim_code(wave, 2 * half)
    divisions = 2.0 * future[1:]
    stepped = model.run_loop(fit, band, code, state, 0.0, threshold, divisions, start,
                             float(times[0]), count, ref_noise=moved).lag
    unstepped = model.run_loop(fit, band, code, state, 0.0, threshold, divisions, start, steady,
                               count).lag
    a, b, g = loop.correction_gain(lag, unstepped, stepped, steps)
    figures = {f"core_model_correction_{k}_ps": 1e12 * float(value)
               for k, value in enumerate(stepped - unstepped - steps)}
    figures.update({"core_gain_offset_ps": 1e12 * a, "core_gain_drift_ps": 1e12 * b,
                    "core_gain": g, "step_error_core_pct": 100 * abs(g - 1)})
    return figures


def analyse_power(corner, t, wave):
    half = vdd_of(corner) / 2
    start = t[-1] - POWER_CYCLES * PERIOD
    drawn = -(wave["current"] + wave["current_mmd"])
    figures = {"power_mw": 1e3 * measure.mean_power(t, drawn, 2 * half, start, t[-1])}
    try:
        figures["core_out_ghz"] = 1e-9 * measure.frequency(t, wave["ck0"], half, start, t[-1])
    except measure.MeasureError:
        figures["core_out_ghz"] = 0.0  # ck0 did not toggle
    return figures


def report(title, figures):
    print(title)
    for name, value in figures.items():
        whole = isinstance(value, (int, np.integer)) and not isinstance(value, bool)
        print(f"{name} = {value}" if whole else f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="Closed-loop bench at one corner.")
    args = spice.bench_arguments(parser, "loop")
    folder = args.run
    try:
        started = time.time()
        # the fits, the settling chain and the transistor run
        with ThreadPoolExecutor(max_workers=8) as pool:
            fit = fits(args.corner, folder, pool)
            band, curve, vpreset = fit["band"], fit["curve"], fit["vpreset"]
            searched = ", ".join(str(code) for code in fit["searched"])
            report(f"* fit at {args.corner}: preset operating point of bias and pump, band {band} "
                   f"nearest the target at the preset vtune (bands {searched} read there), "
                   "its tuning curve moved onto a point held at the preset vtune, and the pump, "
                   "pin and filter fits of the model",
                   {"band": band, "vtune_preset_v": vpreset, "vtune_lock_fit_v": fit["vlock"],
                    "kvco_fit_mhz_v": fit["kvco"] / 1e6, "vtune_pin_pf": 1e12 * fit["curve"][2],
                    "up_share": fit["model"].up_share,
                    "pulse_charge_fc": 1e15 * fit["model"].pulse_charge,
                    "pfd_reset_ns": 1e9 * fit["model"].reset_s,
                    "start_error_ppm": 1e6 * fit["start_error"],
                    "curve_anchor_ppm": fit["anchor"],
                    "fit_minutes": (time.time() - started) / 60})

            core = fit["core"]
            report("* core start: ratio whose target is the band's curve at the preset vtune, "
                   "the trim of the logic's table for it, and the pump fit's equilibrium lag "
                   "there",
                   {"core_nint": core["ratio"][0], "core_frac": core["ratio"][1],
                    "core_trim_table": core["trim"], "core_vtune_preset_v": core["vpreset"],
                    "core_prior_lag_ns": 1e9 * core["prior"]})

            # the settling chain and the transistor run take a slot each
            side = pool.submit(settle, args.corner, curve, band, core["vpreset"], folder,
                               core["ratio"])
            transistor_run = pool.submit(transistor, args.corner, core, band, folder)
            planned, plan, t, wave, found, settle_seconds = side.result()
            settle_record = (t, wave)
            settled = analyse_settling(args.corner, planned, plan, t, wave, curve,
                                       core["ratio"])
            settled["settle_cosim_reversal_ps"] = found["cosim_reversal_ps"]
            settled["settle_minutes"] = settle_seconds / 60
            settled["settle_cpu_minutes"] = found["settle_cpu_minutes"]
            settled["settle_points"] = found["settle_points"]
            settled["settle_tries"] = found["settle_tries"]
            report("* freq_error_ppm and settle_*: settling run with bias, PFD, pump and filter "
                   "on transistors, oscillator and dividers fitted at this corner, pll_logic in "
                   "d_cosim", settled)
            t, wave, placed = transistor_run.result()

        figures, compared = analyse_core(args.corner, core, placed, t, wave, curve)
        counted = count_figures(args.corner, t, wave, placed["plan"]["release"])
        figures["core_count_errors"] = counted["errors"]
        figures["core_cycles_checked"] = counted["cycles"]
        figures.update(analyse_power(args.corner, t, wave))
        figures.update({"core_cosim_reversal_ps": placed["reversal_ps"],
                        "core_pause_minutes": placed["pause_minutes"],
                        "core_minutes": placed["minutes"],
                        "core_cpu_minutes": placed["cpu_minutes"]})
        late, early = (count for _, count in CORE_HALVES)
        report(f"* core_* and power_mw: whole core on transistors with its four output phases "
               "running, started in lock at the preset, paused at the PFD reset release and "
               f"placed from its own record there: {late} comparisons with fdiv "
               f"{PHASE_ERROR * 1e9:.1f} ns late of the pump fit's equilibrium lag, then "
               f"{early} as far early; the run's own equilibrium from its lag and charge per "
               "comparison; power over its last five reference cycles", figures)
        started_in_lock = abs(figures["core_start_error_ppm"]) <= 1e6 * START_LIMIT
        held = (settled["settle_lock_flag"] == 1 and settled["settle_edge_errors"] == 0
                and figures["core_count_errors"] == 0 and figures["core_correction"] > 0
                and started_in_lock)
        report("* lock_flag: the settling run holds the lock flag over its last microsecond with "
               "no lost divider edge, and the transistor run starts within "
               f"{START_LIMIT * 1e6:.0f} ppm of its target, counts every cycle right and "
               "corrects with the right sign both ways",
               {"lock_flag": 1 if held else 0})

        agreement = {"settle": step_error(args.corner, fit["model"], band, *settle_record,
                                          plan["release"], core["ratio"])}
        gain = core_model(args.corner, fit["model"], band, core, placed, t, wave, compared)
        agreement["core"] = gain["step_error_core_pct"]
        report("* step_error_pct: model on the block fits at this corner against the settling "
               f"run, in % of the {PHASE_ERROR * 1e9:.1f} ns step, and against the transistor "
               "run, as |g - 1| in % where the run's lag less the model's unstepped lag and the "
               "step is fitted to a + b k + g c_k, c_k being the model's own correction",
               {"step_error_pct": max(agreement.values()),
                "step_error_settle_pct": agreement["settle"], **gain,
                "loop_minutes": (time.time() - started) / 60})
        if not started_in_lock:
            raise LoopError(f"the core's clock at the PFD release lies "
                            f"{figures['core_start_error_ppm']:+.0f} ppm from the transistor "
                            f"run's target, beyond {START_LIMIT * 1e6:.0f} ppm")
    except (LoopError, spice.SimError, measure.MeasureError, rtlsim.RtlError,
            oscillator.OscillatorError, model.ModelError, block_fits.FitError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
