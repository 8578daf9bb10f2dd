"""Run the gate_enable deck at one corner and report the shortest pulse on q."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from apafrac import spice  # noqa: E402
from apafrac.measure import MeasureError, crossings, read_table  # noqa: E402

START = 4e-9  # first enable edge at 2 ns, then the synchroniser latency


def pulse_widths(t, q, level):
    rises = crossings(t, q, level, "rise")
    falls = crossings(t, q, level, "fall")
    edges = np.sort(np.concatenate((rises, falls)))
    if edges.size < 4:
        raise MeasureError(f"q switched only {edges.size} times")
    return np.diff(edges), rises.size


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", default=None)
    args = parser.parse_args()

    deck_path = Path(__file__).with_suffix(".sp")
    title, _, body = deck_path.read_text().partition("\n")
    folder = Path(args.run or spice.ROOT / "build" / "run" / "gate_enable" / args.corner)
    deck = title + "\n" + spice.header(args.corner) + f".include {spice.STDCELL}\n" + spice.netlist(["out_gate"]) + "\n" + body
    try:
        figures, _ = spice.run(deck, folder, "gate_enable")
        columns = read_table(folder / "gate_enable.dat", columns=6)
        t, q, ck = columns[0], columns[1], columns[3]
        vdd = spice.corner(args.corner)["vdd"]
        keep = t >= START
        period = np.mean(np.diff(crossings(t, ck, vdd / 2, "rise")))
        widths, pulses = pulse_widths(t[keep], q[keep], vdd / 2)
        # A runt that never reaches mid-supply shows as a count mismatch between thresholds.
        runts = sum(abs(pulse_widths(t[keep], q[keep], level * vdd)[1] - pulses) for level in (0.2, 0.8))
    except (spice.SimError, MeasureError) as error:
        raise SystemExit(f"gate_enable: {error}")
    # The first and last intervals are cut by the window, so they are left out.
    shortest = np.min(widths[1:-1]) / period * 100
    print(f"gate_pulses = {pulses}")
    print(f"gate_runts = {runts}")
    print(f"min_pulse_pct = {shortest:.2f}")
    print(f"gate_power_mw = {figures['gate_power_mw']:.3f}")


if __name__ == "__main__":
    main()
