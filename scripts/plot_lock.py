#!/usr/bin/env python3
import argparse
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
sys.path.insert(0, str(ROOT))

from apafrac import loop  # noqa: E402


def bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    parser = argparse.ArgumentParser(description="Lock transient plot from the loop bench's "
                                                 "settling run.")
    parser.add_argument("--run", required=True, help="loop bench run folder")
    parser.add_argument("--out", default=str(BUILD / "plot" / "lock_transient.png"),
                        help="PNG to write, under build/")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()

    # A committed plot is replaced only by copying a build output on purpose.
    out = Path(args.out).resolve()
    if BUILD.resolve() not in out.parents:
        raise SystemExit(f"{out} lies outside {BUILD}")
    out.parent.mkdir(parents=True, exist_ok=True)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    loop_bench = bench()
    path = Path(args.run) / "settle" / "settle.txt"
    t, wave = loop_bench.record(path, None, loop_bench.SETTLE_NODES)
    half = args.vdd / 2
    _, release = loop.release(t, wave["ref"], wave["pfd_rst"], half, loop_bench.RELEASE_SETUP,
                              loop_bench.PROBE_HOLD)
    times, lags = loop.pairs_after(t, wave["ref"], wave["fdiv"], half, loop_bench.PERIOD, release)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    vtune = wave["vtune"]
    upper.plot(t * 1e6, vtune, lw=0.8, label="vtune")
    upper.plot(t * 1e6, wave["lock"] * 0.05 / args.vdd + vtune.min() - 0.02, lw=0.8,
               label="lock (scaled)")
    upper.set_ylabel("V")
    upper.legend(loc="lower right", fontsize=7)
    lower.plot(times * 1e6, lags * 1e9, ".", ms=2)
    lower.set_ylabel("fdiv lag behind ref (ns)")
    lower.set_xlabel("time (µs)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.suptitle("Lock transient, settling run (fitted oscillator and dividers)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
