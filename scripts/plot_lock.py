#!/usr/bin/env python3
"""Lock transient plot from the settling run of the loop bench."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from apafrac import loop, measure  # noqa: E402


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
    times, lags = loop.lags(t, ref, fdiv, args.vdd / 2, 8e-9)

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
