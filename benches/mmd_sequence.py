"""Run the mmd_sequence deck at one corner and check every divider cycle against its modulus."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from apafrac import mash, spice  # noqa: E402
from apafrac.loop import count_errors  # noqa: E402
from apafrac.measure import MeasureError, crossings, read_table  # noqa: E402

BLOCKS = ["mmd_cml23", "mmd_tspc23", "cml2cmos", "mmd"]
FRAC = 0.6
NINT = 24
MASH_CYCLES = 12
START = 6e-9  # the divide-by-2 needs a few ns to start at ss

# Thevenin model of a div2_quad output: 0.2 V amplitude a side around vdd - 0.22 V behind the
# 420 ohm load resistor of the divider.
SOURCE_CLOCK = """\
vckp sckp 0 sin({vdd-0.22} 0.2 {fin} 0 0 0)
vckn sckn 0 sin({vdd-0.22} 0.2 {fin} 0 0 180)
rckp sckp ip 420
rckn sckn in 420
"""

# The divide-by-2 itself, driven like the tank: 0.8 V peak differential around vdd behind
# 50 ohm a side. I also drives the ck0 and ck180 converters of the output gates, and Q carries
# its own converters as a load of the same size.
DIVIDER_CLOCK = """\
vdiv vdd_div 0 pwl(0 0 1n {vdd})
idiv vdd_div ibias_div 50u
vtp stp 0 sin({vdd} 0.4 {2*fin} 0 0 0)
vtn stn 0 sin({vdd} 0.4 {2*fin} 0 0 180)
rtp stp tp 50
rtn stn tn 50
xdiv tp tn ibias_div ip in qp qn vdd_div 0 div2_quad
xcvt0 ip in ck0 vdd_div 0 cml2cmos
xcvt180 in ip ck180 vdd_div 0 cml2cmos
xcvt90 qp qn ck90 vdd_div 0 cml2cmos
xcvt270 qn qp ck270 vdd_div 0 cml2cmos
cck0 ck0 0 10f
cck180 ck180 0 10f
cck90 ck90 0 10f
cck270 ck270 0 10f
cwip ip 0 8f
cwin in 0 8f
cwqp qp 0 8f
cwqn qn 0 8f
"""


def moduli():
    """p for each fdiv cycle: two start-up cycles, every code once, then the MASH at FRAC."""
    sweep = list(range(16))
    fractional = [int(p) for p in mash.sequence(mash.frac_code(FRAC), NINT, MASH_CYCLES)]
    return [mash.P_RESET, mash.P_RESET] + sweep + fractional


def state_file(codes):
    """d_state table that steps through codes once and then holds the last one."""
    lines = []
    for state, code in enumerate(codes):
        bits = " ".join(f"{(code >> bit) & 1}s" for bit in (3, 2, 1, 0))
        following = min(state + 1, len(codes) - 1)
        lines.append(f"{state} {bits} 0 -> {following}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fin", type=float, default=3.15e9)
    parser.add_argument("--source", choices=["thevenin", "divider"], default="thevenin")
    parser.add_argument("--run", default=None)
    args = parser.parse_args()

    codes = moduli()
    stop = START + (sum(16 + p for p in codes) + 32) / args.fin
    deck_path = Path(__file__).with_suffix(".sp")
    title, _, body = deck_path.read_text().partition("\n")
    body = body.replace(".param fin=3.15g", f".param fin={args.fin:g}").replace("{stop}", f"{stop:.4e}")
    blocks = BLOCKS + (["div2_quad"] if args.source == "divider" else [])
    name = f"{args.corner}_{args.fin / 1e9:g}_{args.source}"
    folder = Path(args.run or spice.ROOT / "build" / "run" / "mmd_sequence" / name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "mmd_clock.inc").write_text(SOURCE_CLOCK if args.source == "thevenin" else DIVIDER_CLOCK)
    (folder / "mmd_moduli.txt").write_text(state_file(codes))
    deck = title + "\n" + spice.header(args.corner) + f".include {spice.STDCELL}\n" + spice.netlist(blocks) + "\n" + body
    try:
        figures, _ = spice.run(deck, folder, "mmd_sequence")
        columns = read_table(folder / "mmd_sequence.dat", columns=20)
        t = columns[0]
        fdiv, ip, inn, *bits = columns[1:15:2]
        vdd = spice.corner(args.corner)["vdd"]
        # The cell states are arbitrary at power-up, so the cycle after the first fdiv edge is
        # left out.
        edges = crossings(t, fdiv, vdd / 2, "rise")[1:]
        clock = crossings(t, ip - inn, 0.0, "rise")
        if edges.size < len(codes) - 2:
            raise MeasureError(f"only {edges.size} fdiv edges after start-up, expected {len(codes) - 2}")
        # The modulus of cycle k is the p the player set just after edge k.
        seen = np.array([sum(int(np.interp(e + 1.5e-9, t, b) > vdd / 2) << j for j, b in enumerate(bits))
                         for e in edges])
        counts = 16 + seen
        errors = count_errors(clock, edges, counts)
        played = np.array(codes[2:2 + edges.size - 1])
        if not np.array_equal(seen[:played.size], played):
            raise MeasureError("the p seen after the fdiv edges is not the sequence played")
        period = 1.0 / args.fin
        ideal = edges[0] + period * np.concatenate(([0], np.cumsum(counts[:-1])))
        skew = (edges - ideal) * 1e12
    except (spice.SimError, MeasureError) as error:
        raise SystemExit(f"mmd_sequence: {error}")
    print("moduli checked: " + " ".join(str(n) for n in counts[:-1]))
    wrong = [f"{k}:{n}" for k, n in enumerate(counts[:-1])
             if np.count_nonzero((clock > edges[k]) & (clock <= edges[k + 1])) != n]
    if wrong:
        print("wrong cycles (index:modulus): " + " ".join(wrong))
    print(f"mmd_cycles = {edges.size - 1}")
    print(f"mmd_moduli_seen = {np.unique(counts[:-1]).size}")
    print(f"mmd_count_errors = {errors}")
    print(f"mmd_edge_spread_ps = {np.ptp(skew):.2f}")
    print(f"mmd_power_mw = {figures['mmd_power_mw']:.3f}")
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main()
