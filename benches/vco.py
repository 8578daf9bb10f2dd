#!/usr/bin/env python3
"""Oscillator bench: band coverage, overlap, tuning gain, swing and device voltage at one corner."""
import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from apafrac import measure, oscillator, spice  # noqa: E402

COARSE = [oscillator.VTUNE_LOW, oscillator.VTUNE_MID, oscillator.VTUNE_HIGH]
FINE = [round(0.25 + 0.05 * k, 3) for k in range(15)]
FINE_BANDS = (0, oscillator.MID_BAND, oscillator.BANDS - 1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    if not args.run:
        parser.error("give --run or set SIGNOFF_DIR")
    folder = Path(args.run) / "vco" / args.corner
    started = time.time()

    cases = [(band, FINE if band in FINE_BANDS else COARSE) for band in range(oscillator.BANDS)]
    try:
        results = oscillator.sweep(args.corner, cases, folder)
        curves = {}
        for result in results:
            by_vtune = dict(zip(result["vtunes"], result["frequencies"]))
            curves[result["band"]] = [by_vtune[v] for v in COARSE]
        mid = next(r for r in results if r["band"] == oscillator.MID_BAND)
        edges = {b: oscillator.band_edges(c) for b, c in curves.items()}
        figures = {
            "f_low_ghz": curves[oscillator.BANDS - 1][0] / 1e9,
            "f_high_ghz": curves[0][-1] / 1e9,
            "overlap_pct": oscillator.overlap_pct(curves),
            "max_device_v": max(r["device_v"] for r in results),
            "max_device_steady_v": max(r["device_v_steady"] for r in results),
            "swing_v": sum(sum(r["swings"]) for r in results) / sum(len(r["swings"]) for r in results),
            "swing_min_v": min(min(r["swings"]) for r in results),
            "swing_max_v": max(max(r["swings"]) for r in results),
            "kvco_mhz_v": oscillator.average_gain(mid["vtunes"], mid["frequencies"]),
            "band_min_span_mhz": min(high - low for low, high in edges.values()) / 1e6,
        }
        local = [oscillator.slopes(r["vtunes"], r["frequencies"]) for r in results
                 if r["band"] in FINE_BANDS]
        figures["kvco_local_min_mhz_v"] = min(float(s.min()) for s in local)
        figures["kvco_local_max_mhz_v"] = max(float(s.max()) for s in local)
        spread = [oscillator.flatness(r["vtunes"], r["frequencies"]) for r in results
                  if r["band"] in FINE_BANDS]
        figures["kvco_flat_low_pct"] = min(low for low, _ in spread)
        figures["kvco_flat_high_pct"] = max(high for _, high in spread)
        figures["core_power_mw"] = mid["supply_current"] * mid["vdd"] * 1e3
        figures["bias_power_mw"] = mid["bias_current"] * mid["vdd"] * 1e3
        figures["divider_power_mw"] = mid["divider_current"] * mid["vdd"] * 1e3
    except (spice.SimError, measure.MeasureError, oscillator.OscillatorError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1

    worst = max(results, key=lambda r: r["device_v"])
    print(f"# worst device {worst['device']} in band {worst['band']}, start-up included")
    for result in results:
        if result["band"] in FINE_BANDS:
            local = oscillator.slopes(result["vtunes"], result["frequencies"])
            print(f"# band {result['band']:2d} local Kvco MHz/V: " + " ".join(f"{k:.0f}" for k in local))
    for result in results:
        text = " ".join(f"{f / 1e9:.4f}" for f in result["frequencies"])
        print(f"# band {result['band']:2d} GHz at vtune {result['vtunes'][0]}..{result['vtunes'][-1]}: {text}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"run_time_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
