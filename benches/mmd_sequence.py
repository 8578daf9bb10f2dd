"""Run the mmd_sequence deck at one corner and check every divider cycle against its modulus."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from apafrac import spice  # noqa: E402
from apafrac.loop import count_errors  # noqa: E402
from apafrac.measure import MeasureError, crossings, read_table  # noqa: E402

BLOCKS = ["mmd_cml23", "mmd_tspc23", "cml2cmos", "mmd"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fin", type=float, default=3.15e9)
    parser.add_argument("--run", default=None)
    args = parser.parse_args()

    deck_path = Path(__file__).with_suffix(".sp")
    title, _, body = deck_path.read_text().partition("\n")
    body = body.replace(".param fin=3.15g", f".param fin={args.fin:g}")
    folder = Path(args.run or spice.ROOT / "build" / "run" / "mmd_sequence" / f"{args.corner}_{args.fin / 1e9:g}")
    deck = title + "\n" + spice.header(args.corner) + f".include {spice.STDCELL}\n" + spice.netlist(BLOCKS) + "\n" + body
    try:
        figures, _ = spice.run(deck, folder, "mmd_sequence")
        columns = read_table(folder / "mmd_sequence.dat", columns=14)
        t = columns[0]
        fdiv, ip, inn, *bits = columns[1::2]
        vdd = spice.corner(args.corner)["vdd"]
        # The cell states are arbitrary at power-up, so the cycle after the first fdiv edge is
        # left out.
        edges = crossings(t, fdiv, vdd / 2, "rise")[1:]
        clock = crossings(t, ip - inn, 0.0, "rise")
        if edges.size < 12:
            raise MeasureError(f"only {edges.size} fdiv edges after start-up")
        # The modulus of cycle k is the p the counter set just after edge k.
        counts = np.array([16 + sum(int(np.interp(e + 1.5e-9, t, b) > vdd / 2) << j for j, b in enumerate(bits))
                           for e in edges])
        errors = count_errors(clock, edges, counts)
        period = 1.0 / args.fin
        ideal = edges[0] + period * np.concatenate(([0], np.cumsum(counts[:-1])))
        skew = (edges - ideal) * 1e12
    except (spice.SimError, MeasureError) as error:
        raise SystemExit(f"mmd_sequence: {error}")
    print("moduli checked: " + " ".join(str(n) for n in counts[:-1]))
    print(f"mmd_cycles = {edges.size - 1}")
    print(f"mmd_moduli_seen = {np.unique(counts[:-1]).size}")
    print(f"mmd_count_errors = {errors}")
    print(f"mmd_edge_spread_ps = {np.ptp(skew):.2f}")
    print(f"mmd_power_mw = {figures['mmd_power_mw']:.3f}")
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main()
