#!/usr/bin/env python3
import argparse
import importlib.util
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from apafrac import fits, measure, oscillator, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
# the I clock is read as the held point is, after start-up and the amplitude loop
STOP = oscillator.HELD_STOP
WINDOW = oscillator.HELD_WINDOW
NINT = 24  # p held at 24, a lock modulus
# The loop's transistor runs are preset from this curve and must start within 300 ppm of the
# target, so the core must sit far closer to it.
LIMIT_PPM = 100
BIAS_NODES = ["vvar0", "vvar1", "vvar2", "itail", "ibg_vco", "ibg_cml"]


def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", BENCHES / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def levels(code, width, prefix):
    return "".join(f"r{prefix}{b} {prefix}{b} {'vdda' if (code >> b) & 1 else 'vss'} 10\n"
                   for b in range(width))


def core_deck(corner, band, vpreset, rshunt=None, trim=10):
    """The whole core as the loop bench instances it, PFD held reset and vtune held by the
    preset, so the oscillator runs free on the band at the preset vtune."""
    modulus = NINT - 16
    nodes = ["xcore.ip", "xcore.in", "vtune", "xcore.xloop.outp", "xcore.xloop.outn"]
    nodes += [f"xcore.xloop.{name}" for name in BIAS_NODES]
    return (
        "* apafrac core against its oscillator curve\n"
        + spice.header(corner)
        + f".include {spice.STDCELL}\n"
        + spice.netlist()
        + spice.levels()
        + "vvdda vdda 0 {vdd}\nvvss vss 0 0\n"
        "rbias_en bias_en vdda 10\nrpump_en pump_en vdda 10\nrgate_en out_en vdda 10\n"
        "rpfd_rst pfd_rst vdda 10\nrpreset preset vdda 10\nrref ref vss 50\n"
        + levels(band, 4, "band")
        + levels(trim, 5, "trim")
        + levels(modulus, 4, "p")
        + "xcore ref pfd_rst bias_en pump_en preset band0 band1 band2 band3 trim0 trim1 trim2 trim3\n"
        "+ trim4 p0 p1 p2 p3 out_en fdiv lock_ok tune_ok vtune ck0 ck90 ck180 ck270 vdda vss "
        "pll_core\n"
        "cload0 ck0 vss 40f\ncload90 ck90 vss 40f\ncload180 ck180 vss 40f\ncload270 ck270 vss 40f\n"
        f".ic v(xcore.xloop.vctrl)={vpreset:.5f} v(vtune)={vpreset:.5f} "
        f"v(xcore.xloop.xfilter.nz)={vpreset:.5f}\n"
        f"+ v(xcore.xloop.outp)={{vdd+{oscillator.KICK / 2}}} "
        f"v(xcore.xloop.outn)={{vdd-{oscillator.KICK / 2}}}\n"
        + (f".option rshunt={rshunt:g}\n" if rshunt else "")
        + ".option method=trap\n"
        ".control\nset num_threads=1\n"
        "save " + " ".join(f"v({n})" for n in nodes) + "\n"
        f"tran {oscillator.STEP:.4g} {STOP:.6g} 0 {oscillator.STEP:.4g}\n"
        "rusage traniter tranpoints trantime\n"
        "wrdata core.txt " + " ".join(f"v({n})" for n in nodes) + "\n"
        "quit\n.endc\n.end\n")


def core_clock(path):
    columns = measure.read_table(path, columns=10, stop=STOP)
    t = columns[0]
    start = STOP - WINDOW
    inside = t >= start
    f_i = measure.frequency(t, columns[1] - columns[3], 0.0, start, STOP)
    f_tank = measure.frequency(t, columns[7] - columns[9], 0.0, start, STOP)
    return {"f_i": f_i, "f_tank": f_tank, "vtune": float(np.mean(columns[5][inside]))}


def start_point(corner, band, vtune, folder):
    """Tank frequency of the oscillator deck at one vtune, read as the band search reads it."""
    return float(oscillator.tune_curve(corner, band, [vtune], folder)[0])


def staircase(corner, band, folder):
    return np.asarray(fits.tuning_curves(corner, folder, [band])[0])


def offset_ppm(f_i, f_curve):
    """The core's tank frequency, twice its I clock, against the curve, in ppm."""
    return measure.ppm(2 * f_i, f_curve)


def main():
    parser = argparse.ArgumentParser(description="Core I clock against the oscillator curve.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=oscillator.MID_BAND)
    parser.add_argument("--run", required=True)
    parser.add_argument("--rshunt", type=float, default=None,
                        help="shunt resistance (ohm) at every node of the core deck")
    parser.add_argument("--trim", type=int, default=None,
                        help="trim code of preset and core, the logic table's for the target "
                        "by default")
    args = parser.parse_args()
    label = args.corner if args.rshunt is None else f"{args.corner}_rshunt{args.rshunt:g}"
    folder = Path(args.run) / "core_offset" / label
    started = time.time()

    bench = loop_bench()
    trim = bench.table_trim() if args.trim is None else args.trim
    vpreset = bench.preset_voltage(args.corner, folder / "preset", trim)
    spice.run(core_deck(args.corner, args.band, vpreset, args.rshunt, trim), folder / "core",
              "core")
    core = core_clock(folder / "core" / "core.txt")

    # the loop bench's curve: its staircase moved onto the point held at the preset
    with ThreadPoolExecutor(max_workers=oscillator.jobs()) as pool:
        start = pool.submit(start_point, args.corner, args.band, core["vtune"], folder / "start")
        held = pool.submit(oscillator.held_frequency, args.corner, args.band, vpreset,
                           folder / "held")
        steps = pool.submit(staircase, args.corner, args.band, folder / "staircase")
        start, held, steps = start.result(), held.result(), steps.result()
    grid = np.asarray(fits.VTUNES)
    curve = float(np.interp(core["vtune"], grid, fits.anchored_curve(grid, steps, vpreset, held)))
    stepped = float(np.interp(core["vtune"], grid, steps))
    print(f"# band {args.band}, trim {trim}, preset {vpreset:.5f} V, "
          f"core vtune {core['vtune']:.5f} V")
    print(f"# core tank {core['f_tank'] / 1e9:.6f} GHz, core I {core['f_i'] / 1e9:.6f} GHz")
    print(f"# held at the preset {held / 1e9:.6f} GHz, curve {curve / 1e9:.6f} GHz, staircase "
          f"{stepped / 1e9:.6f} GHz, started at the core's vtune {start / 1e9:.6f} GHz")
    offset = offset_ppm(core["f_i"], curve)
    print(f"core_offset_ppm = {offset:.1f}")
    print(f"core_tank_offset_ppm = {measure.ppm(core['f_tank'], curve):.1f}")
    print(f"core_offset_staircase_ppm = {offset_ppm(core['f_i'], stepped):.1f}")
    print(f"core_offset_start_ppm = {offset_ppm(core['f_i'], start):.1f}")
    print(f"run_time_s = {time.time() - started:.1f}")
    return 0 if abs(offset) <= LIMIT_PPM else 1


if __name__ == "__main__":
    sys.exit(main())
