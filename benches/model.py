#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from apafrac import fits, loopfilter, mash, measure, model, oscillator, spice  # noqa: E402

TRIM_TABLE = spice.ROOT / "rtl" / "trim_table.svh"
F_LOW, F_HIGH = 6.0e9, 6.3e9  # VCO range of the targets
# FRAC 0.37 is the bring-up case; the others reach the ends of the range and a band edge
LOCK_TARGETS = [(24, 0.37), (24, 0.02), (24, 0.6), (25, 0.18)]
SPUR_TARGETS = [(24, 0.37), (24, 0.6), (24, 0.02), (24, 0.503), (25, 0.005)]
# Every VCO cycle of the divider's 32 at cold start, so the first comparison after close
# falls at every lead and lag up to half a period.
START_PHASES = [float(phase) for phase in range(32)]


def lock_time(fit, codes, edges, nint, fraction):
    """Worst cold start over START_PHASES at one target: its time, a note, and the lowest
    vctrl and vtune of any start with a note on the lower vtune."""
    frac = mash.frac_code(fraction)
    trim = model.table_trim(codes, edges, nint, frac)
    worst, note = -1.0, ""
    vctrl_low, vtune_low, low_note = math.inf, math.inf, ""
    for phase in START_PHASES:
        result = model.startup(fit, nint, frac, trim, initial_phase=phase)
        run = result.run
        vctrl_low = min(vctrl_low, float(run.vctrl_low.min()))
        if run.vtune_low.min() < vtune_low:
            vtune_low = float(run.vtune_low.min())
            below = int(np.count_nonzero(run.vtune_low < oscillator.VTUNE_LOW))
            at = float(run.time[np.argmin(run.vtune_low)] - result.close)
            low_note = (f"N {nint + fraction:.3f} lowest vtune {vtune_low:.3f} V at start phase "
                        f"{phase}, {at * 1e6:.2f} us after close, {below} cycles below "
                        f"{oscillator.VTUNE_LOW} V")
        done = max(result.lock, result.settled)
        if not math.isfinite(done) or not math.isnan(result.cal_fail):
            # no lock: the figure is the end of the run, past any limit
            done = float(result.run.time[-1])
        if done > worst:
            worst = done
            note = (f"N {nint + fraction:.3f} worst of {len(START_PHASES)} start phases at "
                    f"{phase}: band {result.band} counts {result.counts} trim {trim} close "
                    f"{result.close * 1e6:.2f} us lock {result.lock * 1e6:.2f} us settled "
                    f"{result.settled * 1e6:.2f} us cal_fail {result.cal_fail * 1e6:.2f} us")
    return worst, note, vctrl_low, vtune_low, low_note


def spur(fit, codes, edges, nint, fraction):
    frac = mash.frac_code(fraction)
    band, _ = model.search(fit, nint, frac)
    trim = model.table_trim(codes, edges, nint, frac)
    return model.fractional_spur(fit, band, trim, nint, frac)


def main():
    parser = argparse.ArgumentParser(description="Block fits at a corner, then the loop model.")
    args = spice.bench_arguments(parser, "model")
    folder = args.run
    started = spice.cpu_seconds()

    try:
        spice.corner(args.corner)
        codes, edges = model.read_trim_table(TRIM_TABLE)
        power = fits.power_up(args.corner, folder / "fit" / "power")
        fit, tables, checked = fits.block_fit(args.corner, folder / "fit", codes, power=power)
        gains = model.band_gains(fit, codes, edges, F_LOW, F_HIGH)
        lock = [lock_time(fit, codes, edges, *target) for target in LOCK_TARGETS]
        spurs = [spur(fit, codes, edges, *target) for target in SPUR_TARGETS]
    except (spice.SimError, measure.MeasureError, oscillator.OscillatorError, fits.FitError,
            model.ModelError, loopfilter.LoopError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print(f"* model at {args.corner}: block fits on transistors (schematic), loop from the "
          "discrete-time model")
    print(f"# filter R1 {fit.r1 / 1e3:.2f} k C1 {fit.c1 * 1e12:.2f} p C2 {fit.c2 * 1e12:.3f} p "
          f"R3 {fit.r3 / 1e3:.2f} k C3 {fit.c3 * 1e12:.3f} p with the pin at vmid")
    print(f"# pump Icp up {fit.icp_up[0] * 1e6:.1f} to {fit.icp_up[-1] * 1e6:.1f} uA, "
          f"offset {fit.offset:.4f} of Icp, leak {fit.leak * 1e9:.2f} nA, tune window "
          f"{fit.tune_low:.3f} to {fit.tune_high:.3f} V, vmid {fit.vmid:.3f} V, floor "
          f"{fit.floor:.4f} V with DN held, below which DN and the offset sink stop")
    bias = power["bias_s"]
    record = (fits.POWER_STOP - power["en_s"]) * 1e6
    groups = ", ".join(f"{t * 1e9:.0f}" if math.isfinite(t) else f"over {record * 1e3:.0f}"
                       for t in power["groups_s"])
    print(f"# power-up: supply and en from zero with the tank held still, {record:.2f} us "
          f"after en at steps up to {fits.BIAS_STEP * 1e9:.0f} ns: bias currents cp "
          f"{bias['cp'] * 1e9:.0f}, vco {bias['vco'] * 1e9:.0f}, cml {bias['cml'] * 1e9:.0f}, "
          f"mmd {bias['mmd'] * 1e9:.0f} ns and vmid {bias['vmid'] * 1e9:.0f} ns to 1 % after en, "
          f"group biases {groups} ns to 1 % of the operating point")
    print(f"# tank start from the settled bias with a {fits.TANK_KICK * 1e3:.0f} mV kick: swing "
          f"{power['swing_start_s'] * 1e9:.1f} ns to 90 % of {power['swing']:.3f} V, counted "
          f"after the bias, so osc_settle is {power['osc_s'] * 1e9:.0f} ns after en")
    errors = ", ".join(f"{e:+.3%}" for e in power["window_errors"])
    print(f"# group biases over the four search windows {errors} off their operating point; "
          f"the worst, window {power['worst_window'] + 1}, is "
          f"{power['group_error_hz'] / 1e6:+.2f} MHz at the VCO through "
          f"{power['group_hz'] / 1e8:+.2f} MHz per %, from a second tank start with the group "
          f"biases {fits.GROUP_STEP:+.0%} off, and is counted in every search window")
    print(f"# trim table {codes}")
    bits = " ".join(map(str, fits.BIT_BANDS))
    checks = " and ".join(f"{vtune} V measured {value / 1e9:.6f} GHz, "
                          f"{(curve - value) / 1e6:+.3f} MHz" for vtune, value, curve in checked)
    print(f"# tuning curves: bands {' and '.join(map(str, fits.REFERENCE_BANDS))} measured "
          f"over {fits.VTUNES[0]} to {fits.VTUNES[-1]} V, bands {bits} at {fits.VTUNES[0]} V, "
          f"every other band's point there from the bank's bit weights, and the curves "
          f"between the end bands' from those points; band {fits.CHECK_BAND} at {checks} on "
          f"the curve")
    for band in range(model.BANDS):
        print(f"# curve band {band:2d} (GHz) "
              + " ".join(f"{value / 1e9:.4f}" for value in fit.freq[band]))
    for code, table in sorted(tables.items()):
        print(f"# charge table at trim code {code}, vctrl {table['vctrl']:.3f} V, DC UP "
              f"{table['up'] * 1e6:.1f} uA, reset {table['reset'] * 1e9:.3f} ns: lead (ns) "
              + " ".join(f"{lead * 1e9:.3f}" for lead in table["lead"]))
        print("#   beyond the DC currents (fC) "
              + " ".join(f"{value * 1e15:+.2f}" for value in table["excess"])
              + ", in ps of DC UP " + " ".join(f"{value / table['up'] * 1e12:+.2f}"
                                                for value in table["excess"])
              + f", spread over the rounds {table['spread'] * 1e15:.2f} fC")
    for code in sorted(set(codes)):
        lead = model.equilibrium_lead(fit, code, fit.vmid)
        gain = model.pump_gain(fit, code, fit.vmid)
        print(f"# trim code {code}: equilibrium lead {lead * 1e9:.3f} ns, pump gain "
              f"{gain * 1e6:.1f} uA, {gain / model.up_current(fit, code, fit.vmid):.3f} of the "
              "DC UP current")
    for gain in gains:
        print(f"# band {gain.band:2d} vtune {gain.vtune_low:.3f}..{gain.vtune_high:.3f} V "
              f"Kvco {gain.kvco_min / 1e6:.0f}..{gain.kvco_max / 1e6:.0f} MHz/V trim "
              f"{list(gain.trims)} bw {gain.bw_min / 1e6:.3f}..{gain.bw_max / 1e6:.3f} MHz "
              f"peaking {gain.peaking_db:.2f} dB")
    for _, note, _, _, low_note in lock:
        print(f"# {note}")
        print(f"# {low_note}, lowest at the pulse edges of each cycle")
    for (nint, fraction), (level, offset) in zip(SPUR_TARGETS, spurs):
        print(f"# spur N {nint + fraction:.3f}: {level:.1f} dBc at {offset / 1e6:.3f} MHz, "
              "largest bin, noise included")

    figures = {
        "bw_min_mhz": min(g.bw_min for g in gains) / 1e6,
        "bw_max_mhz": max(g.bw_max for g in gains) / 1e6,
        "peaking_db": max(g.peaking_db for g in gains),
        "lock_time_us": max(entry[0] for entry in lock) * 1e6,
        "cold_vctrl_min_v": min(entry[2] for entry in lock),
        "cold_vtune_min_v": min(entry[3] for entry in lock),
        "frac_spur_dbc": max(level for level, _ in spurs),
        "kvco_min_mhz_v": min(g.kvco_min for g in gains) / 1e6,
        "kvco_max_mhz_v": max(g.kvco_max for g in gains) / 1e6,
        "vtune_pin_max_pf": float(fit.pin_c.max()) * 1e12,
        "bias_settle_us": fit.bias_settle_s * 1e6,
        "osc_settle_us": fit.osc_settle_s * 1e6,
        "group_bias_error_mhz": fit.search_offset_hz / 1e6,
        "cpu_s": spice.cpu_seconds() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
