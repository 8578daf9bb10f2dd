#!/usr/bin/env python3
"""Lock transient plot from the settling run of the loop bench."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from apafrac import measure  # noqa: E402


def phase_error(t, ref, fdiv, level):
    """Lag of each fdiv rising edge behind the reference edge before it, in ns."""
    ref_edges = measure.crossings(t, ref, level)
    fdiv_edges = measure.crossings(t, fdiv, level)
    times, lags = [], []
    for edge in ref_edges:
        after = fdiv_edges[(fdiv_edges > edge - 2e-9) & (fdiv_edges < edge + 6e-9)]
        if after.size:
            times.append(edge)
            lags.append(after[0] - edge)
    if not times:
        raise measure.MeasureError("no reference and divider edge pairs found")
    return np.array(times), np.array(lags)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="loop bench run folder")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(args.run) / "settle" / "settle.txt"
    t, fdiv, _, _, _, _, lock, vctrl, vtune, ref, _, _ = measure.read_table(path, columns=12)
    times, lags = phase_error(t, ref, fdiv, args.vdd / 2)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    upper.plot(t * 1e6, vtune, lw=0.8, label="vtune")
    upper.plot(t * 1e6, lock * 0.05 / args.vdd + vtune.min() - 0.02, lw=0.8, label="lock (scaled)")
    upper.set_ylabel("V")
    upper.legend(loc="lower right", fontsize=7)
    lower.plot(times * 1e6, lags * 1e9, ".", ms=2)
    lower.set_ylabel("fdiv lag behind ref (ns)")
    lower.set_xlabel("time (µs)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.suptitle("Lock transient, settling run at typical (fitted oscillator and dividers)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
