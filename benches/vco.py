#!/usr/bin/env python3
import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from apafrac import fits, measure, oscillator, spice  # noqa: E402

LOW, MID, HIGH = oscillator.VTUNE_LOW, oscillator.VTUNE_MID, oscillator.VTUNE_HIGH
# Every band starts settled at mid-window, so the band steps are read without a vtune history.
# The fine staircase holds its first point for two steps, because the jump from mid-window
# takes longer to settle than a 50 mV step. It ends at the top of the lock window, where every
# figure that reads it stops.
COARSE = [MID, LOW, HIGH]
FINE = [MID, LOW] + [round(LOW + 0.05 * k, 3) for k in range(round((HIGH - LOW) / 0.05) + 1)]
LEAD = 2  # points before the fine staircase
FINE_BANDS = (0, oscillator.MID_BAND, oscillator.BANDS - 1)
PUSH = 0.03  # supply offset either side for the pushing runs, V
TUNE_OUTSIDE = 1.4e-12  # the bench's C3 on the vtune pin
# The end bands carry on from the top of the window to the pump's floor, held for two steps
# while the varactor gates settle, and then to its top. Band 15 then ends with two steps at
# the lowest vtune the loop can hold. The limits are steps rather than points held from their
# own operating point, because the group biases follow vtune over 40 to 130 us, longer than
# any dip in a start-up. Held at the floor, the top group read 49 mV lower at ff.
LIMIT_BANDS = (0, oscillator.BANDS - 1)
HOLD_BAND = oscillator.BANDS - 1


def hold_vtune(limits):
    """Lowest vtune the loop can hold, the higher of the pump's floor and tune_ok's low
    threshold, under which the calibration fails after loop close."""
    try:
        floor, low, high = (float(limits[name]) for name in ("floor", "tune_low", "tune_high"))
    except (KeyError, TypeError, ValueError):
        raise oscillator.OscillatorError("the lowest held vtune needs the pump's floor and the "
                                         "tune_ok thresholds") from None
    hold = max(floor, low)
    if not (np.all(np.isfinite([floor, low, high])) and 0 < hold < min(high, HIGH)):
        raise oscillator.OscillatorError(f"no vtune can be held: floor {floor} V, tune_ok "
                                         f"{low} to {high} V")
    return round(hold, 4)


def limit_points(limits, band=0):
    floor, top = round(limits["floor"], 4), round(limits["top"], 4)
    points = [floor, floor, top]
    if band == HOLD_BAND:
        hold = hold_vtune(limits)
        points += [hold, hold]
    return points


def held_point(vtunes, frequencies, vtune):
    """Frequency of the last of two closing steps held at vtune."""
    if len(vtunes) < 2 or len(vtunes) != len(frequencies):
        raise oscillator.OscillatorError("a held point needs two closing steps")
    if any(abs(v - vtune) > 1e-9 for v in vtunes[-2:]):
        raise oscillator.OscillatorError(f"the staircase does not close with two steps at "
                                         f"{vtune} V (ends {list(vtunes[-2:])})")
    frequency = float(frequencies[-1])
    if not (np.isfinite(frequency) and frequency > 0):
        raise oscillator.OscillatorError(f"the held point reads {frequency} Hz")
    return frequency


def pushed(header_text, offset):
    vdd = oscillator.supply(header_text)
    return re.sub(r"(\bvdd\s*=\s*\{?\s*)[0-9.eE+-]+", lambda m: f"{m.group(1)}{vdd + offset:.6g}",
                  header_text, count=1)


def pushing(corner, folder):
    """Mid-band frequency at mid-window with every supply moved, MHz per V."""
    header_text = spice.header(corner)
    netlist_text = spice.netlist(oscillator.BLOCKS)

    def one(offset):
        name = "push_hi" if offset > 0 else "push_lo"
        text, saved, windows = oscillator.deck(pushed(header_text, offset), netlist_text,
                                               oscillator.MID_BAND, [MID], None, name)
        spice.run(text, Path(folder) / name, name)
        found = oscillator.analyse(Path(folder) / name / f"{name}.txt", saved, windows, [MID],
                                   oscillator.probes(netlist_text))
        return found["frequencies"][0]

    with ThreadPoolExecutor(max_workers=oscillator.jobs()) as pool:
        high, low = pool.map(one, (PUSH, -PUSH))
    return (high - low) / (2 * PUSH) / 1e6


def split(result, count):
    """The first count steps of a run as a run of its own, and the steps after them as
    (vtune, (volts, device), gate-to-bulk, frequency, swing) read over each step's window."""
    own = dict(result)
    for name in ("vtunes", "frequencies", "swings", "tune_charges"):
        own[name] = result[name][:count]
    own["device_v"], own["device"] = max(result["step_device"][:count])
    steady = [result["window_device"][0]] + result["step_device"][1:count]
    own["device_v_steady"], own["device_steady"] = max(steady)
    own["gate_bulk_v"] = max(result["step_gate_bulk"][:count])
    rest = list(zip(result["vtunes"][count:], result["window_device"][count:],
                    result["window_gate_bulk"][count:], result["frequencies"][count:],
                    result["swings"][count:]))
    return own, rest


def device_figures(results, at_limits):
    """Device voltage over the lock window and at the pump limits, and the worst of both."""
    if not results or not at_limits:
        raise oscillator.OscillatorError("device voltage needs runs over the lock window and "
                                         "at the pump's limits")
    window = max(r["device_v"] for r in results)
    limits = max(point[2][0] for point in at_limits)
    return {"max_device_v": max(window, limits), "max_device_window_v": window,
            "max_device_limits_v": limits}


def main():
    parser = argparse.ArgumentParser(description="Oscillator bands at one corner.")
    args = spice.bench_arguments(parser, "vco")
    folder = args.run
    started = time.time()

    try:
        limits = fits.pump_limits(args.corner, folder / "limits", window=True)
        hold = hold_vtune(limits)
        cases = [(band, (FINE + limit_points(limits, band) if band in LIMIT_BANDS else FINE)
                  if band in FINE_BANDS else COARSE) for band in range(oscillator.BANDS)]
        results, at_limits = [], []
        for result in oscillator.sweep(args.corner, cases, folder):
            own, rest = split(result, len(FINE) if result["band"] in LIMIT_BANDS
                              else len(result["vtunes"]))
            results.append(own)
            at_limits += [(result["band"], *point) for point in rest]
        devices = device_figures(results, at_limits)
        held = [point for point in at_limits if point[0] == HOLD_BAND]
        f_hold = held_point([point[1] for point in held], [point[4] for point in held], hold)
        limit_worst = max(at_limits, key=lambda point: point[2][0])
        limit_gate_bulk = max(at_limits, key=lambda point: point[3])
        push = pushing(args.corner, folder / "push")
        curves, mids, windows = {}, [], {}
        for result in results:
            by_vtune = dict(zip(result["vtunes"][1:], result["frequencies"][1:]))
            curves[result["band"]] = [result["frequencies"][0] if v == MID else by_vtune[v]
                                      for v in (LOW, MID, HIGH)]
            mids.append(result["frequencies"][0])
            if result["band"] in FINE_BANDS:
                windows[result["band"]] = (result["vtunes"][LEAD:], result["frequencies"][LEAD:])
        mid_vtunes, mid_frequencies = windows[oscillator.MID_BAND]
        edges = {b: oscillator.band_edges(c) for b, c in curves.items()}
        local = {b: oscillator.window_slopes(*w) for b, w in windows.items()}
        spread = [oscillator.flatness(*w) for w in windows.values()]
        steps = oscillator.band_steps(mids) / 1e6
        least = min(float(s.min()) for s in local.values())
        mid_result = next(r for r in results if r["band"] == oscillator.MID_BAND)
        pin = oscillator.pin_capacitance(mid_result["vtunes"][LEAD:],
                                         mid_result["tune_charges"][LEAD:], TUNE_OUTSIDE)
        pin = pin[[v <= HIGH + 1e-9 for v in mid_result["vtunes"][LEAD + 1:]]]
        figures = {
            "f_low_ghz": curves[oscillator.BANDS - 1][0] / 1e9,
            "f_high_ghz": curves[0][-1] / 1e9,
            "overlap_pct": oscillator.overlap_pct(curves),
            "f_low_hold_ghz": f_hold / 1e9,
            "vtune_hold_v": hold,
            "tune_ok_low_v": limits["tune_low"],
            **devices,
            "vtune_floor_v": limits["floor"],
            "vtune_top_v": limits["top"],
            "max_device_steady_v": max(r["device_v_steady"] for r in results),
            "varactor_gate_bulk_v": max(r["gate_bulk_v"] for r in results),
            "varactor_gate_bulk_limits_v": limit_gate_bulk[3],
            "swing_v": sum(sum(r["swings"]) for r in results) / sum(len(r["swings"]) for r in results),
            "swing_min_v": min(min(r["swings"]) for r in results),
            "swing_max_v": max(max(r["swings"]) for r in results),
            "kvco_mhz_v": oscillator.average_gain(mid_vtunes, mid_frequencies),
            "kvco_mid_mhz_v": oscillator.average_gain(mid_vtunes, mid_frequencies,
                                                      MID - 0.05, MID + 0.05),
            "kvco_local_min_mhz_v": least,
            "kvco_local_max_mhz_v": max(float(s.max()) for s in local.values()),
            "kvco_flat_low_pct": min(low for low, _ in spread),
            "kvco_flat_high_pct": max(high for _, high in spread),
            "band_min_span_mhz": min(high - low for low, high in edges.values()) / 1e6,
            "band_step_max_mhz": float(steps.max()),
            "band_step_min_mhz": float(steps.min()),
            "reach_margin_pct": oscillator.reach_margin(least, float(steps.max()) * 1e6),
            "vtune_pin_min_pf": float(pin.min()) * 1e12,
            "vtune_pin_max_pf": float(pin.max()) * 1e12,
            "supply_pushing_mhz_v": push,
            "core_power_mw": mid_result["supply_current"] * mid_result["vdd"] * 1e3,
            "bias_power_mw": mid_result["bias_current"] * mid_result["vdd"] * 1e3,
            "divider_power_mw": mid_result["divider_current"] * mid_result["vdd"] * 1e3,
        }
    except (spice.SimError, measure.MeasureError, oscillator.OscillatorError,
            fits.FitError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1

    worst = max(results, key=lambda r: r["device_v"])
    print(f"# lock window {LOW} to {HIGH} V, vtune preset {MID} V")
    print(f"# pump output limits from DC sweeps of bias and pump on transistors: floor with DN "
          f"held {limits['floor']:.4f} V at trim code {limits['floor_code']} (pull under "
          f"{fits.FLOOR_SHARE:.0%} of that at vmid), top with UP held {limits['top']:.4f} V at "
          f"trim code {limits['top_code']}, vmid {limits['vmid']:.4f} V")
    print(f"# band {HOLD_BAND} gives {f_hold / 1e9:.4f} GHz at {hold:.4f} V, the lowest vtune the "
          f"loop holds, which is the higher of the floor and tune_ok's low threshold of "
          f"{limits['tune_low']:.4f} V at trim code {limits['tune_low_code']}")
    print("# max_device_v counts gate-source, gate-drain and drain-source of every thin-oxide "
          "device in tank and amplifier over the lock window, start-up included, and at both "
          "pump limits; varactor gate-to-bulk is for information")
    print(f"# worst device over the lock window {worst['device']} in band {worst['band']}, "
          f"{worst['device_v']:.3f} V")
    print(f"# worst device at the pump limits {limit_worst[2][1]} in band {limit_worst[0]} at "
          f"vtune {limit_worst[1]} V, {limit_worst[2][0]:.3f} V")
    for band, vtune, (volts, device), gate_bulk, frequency, swing in at_limits:
        print(f"# band {band:2d} at vtune {vtune} V: {device} {volts:.3f} V, varactor "
              f"gate-to-bulk {gate_bulk:.3f} V, {frequency / 1e9:.4f} GHz, swing {swing:.3f} V")
    for band, values in local.items():
        print(f"# band {band:2d} local Kvco MHz/V: " + " ".join(f"{k:.0f}" for k in values))
    print("# band steps MHz at mid-window: " + " ".join(f"{s:.1f}" for s in steps))
    for result in results:
        text = " ".join(f"{v}:{f / 1e9:.4f}" for v, f in zip(result["vtunes"], result["frequencies"]))
        print(f"# band {result['band']:2d} vtune:GHz {text}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"run_time_s = {time.time() - started:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
