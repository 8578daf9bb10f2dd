"""Run the div_quad deck at one corner and input frequency and report the quadrature error."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from apafrac import spice  # noqa: E402
from apafrac.measure import MeasureError, crossings, read_table  # noqa: E402

BLOCKS = ["div2_quad", "mmd_cml23", "cml2cmos"]
START = 3e-9  # after the bias and coupling capacitors settle


def spacings(t, i, q):
    """Spacing in degrees between successive zero crossings of I and Q, in time order."""
    events = []
    for wave, name in ((i, "I"), (q, "Q")):
        for edge in ("rise", "fall"):
            events += [(x, name) for x in crossings(t, wave, 0.0, edge) if x >= START]
    events.sort()
    names = "".join(name for _, name in events)
    if len(events) < 12 or "II" in names or "QQ" in names:
        raise MeasureError(f"I and Q do not alternate: {names[:16]}")
    rises = np.array([x for x in crossings(t, i, 0.0, "rise") if x >= START])
    period = np.mean(np.diff(rises))
    times = np.array([x for x, _ in events])
    return np.diff(times) / period * 360.0, 1.0 / period


def duty(t, v, level):
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= START]
    falls = falls[falls > rises[0]]
    n = min(rises.size - 1, falls.size)
    if n < 3:
        raise MeasureError("too few converter edges")
    return float(np.mean((falls[:n] - rises[:n]) / (rises[1:n + 1] - rises[:n])) * 100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fin", type=float, default=6.15e9)
    parser.add_argument("--run", default=None)
    args = parser.parse_args()

    deck_path = Path(__file__).with_suffix(".sp")
    title, _, body = deck_path.read_text().partition("\n")
    body = body.replace(".param fin=6.15g", f".param fin={args.fin:g}")
    folder = Path(args.run or spice.ROOT / "build" / "run" / "div_quad" / f"{args.corner}_{args.fin / 1e9:g}")
    deck = title + "\n" + spice.header(args.corner) + f".include {spice.STDCELL}\n" + spice.netlist(BLOCKS) + "\n" + body
    try:
        figures, _ = spice.run(deck, folder, "div_quad")
        columns = read_table(folder / "div_quad.dat", columns=12)
        t = columns[0]
        ip, inn, qp, qn, ck0, ck90 = columns[1::2]
        vdd = spice.corner(args.corner)["vdd"]
        steps, fout = spacings(t, ip - inn, qp - qn)
        keep = t >= START
        swing = np.ptp((ip - inn)[keep])
        duties = [duty(t, ck0, vdd / 2), duty(t, ck90, vdd / 2)]
    except (spice.SimError, MeasureError) as error:
        raise SystemExit(f"div_quad: {error}")
    print(f"fout_ghz = {fout / 1e9:.4f}")
    print(f"divide_ratio = {args.fin / fout:.4f}")
    print(f"quad_error_deg = {np.max(np.abs(steps - 90.0)):.3f}")
    print(f"i_swing_pp = {swing:.3f}")
    print(f"ck0_duty_pct = {duties[0]:.2f}")
    print(f"ck90_duty_pct = {duties[1]:.2f}")
    print(f"div_power_mw = {figures['div_power_mw']:.3f}")


if __name__ == "__main__":
    main()
