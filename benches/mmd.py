#!/usr/bin/env python3
import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from apafrac import mash, oscillator, spice, stress  # noqa: E402
from apafrac.measure import MeasureError, count_errors, crossings, cycle_counts, read_table  # noqa: E402

BLOCKS = ["vco_tank", "vco_amp", "coil", "bias", "div2_quad", "cml2cmos", "mmd_cml23", "mmd_tspc23"]

# CLOCK
# Band and held vtune that put the I clock near 3.148 GHz, as the gate bench's survey of the
# same chain chose them.
CLOCK = {"tt": (3, 0.4231), "ss": (1, 0.4868), "ff": (5, 0.4195)}
FIN_LOW, FIN_HIGH = 3.0e9, 3.16e9  # the run must clock the MMD inside this range
STEP = oscillator.STEP
START = 8e-9  # oscillator start-up and amplitude loop, MMD running
RSHUNTS = ("1e12", "1e11", "1e13")

# MODULI
# After fdiv rises the player gives the p of the next cycle, as the logic does through the
# MMD's p register. Every modulus runs once, with the extremes next to each other.
WARMUP = [8, 8]
STATIC = [5, 13, 6, 12, 7, 11, 8, 10, 9, 0]
TOGGLE = [7, 8, 7]
# The MASH part is taken where the sequence swings widest, 6 to 11 from cycle to cycle.
MASH_NINT, MASH_FRAC, MASH_FROM, MASH_CYCLES = 24, 0.37, 18, 4
CASES = ("static", "toggle", "mash")

# PLAYER TIMING
# The early player answers as soon as the logic's register can, the late one at the end of the
# window the register allows, both through the kit buffer. The path from fdiv to the pins adds
# about 0.15 ns to either.
EARLY_DELAY = 10e-12
LATE_PERIODS = 7.0  # input periods from fdiv to the late player's p at the pins
PATH_DELAY = 0.15e-9
# Allowances for the static flops' own setup and hold in the logic's window.
FLOP_SETUP = 0.1e-9
FLOP_HOLD = 0.1e-9

CELL_NODES = [("xmmd.clk1", "xmmd.mod1"), ("xmmd.clk2", "xmmd.mod2"), ("xmmd.clk3", "xmmd.mod3")]
SHARE_SHARE = 0.2  # a latch is taken to conduct above this share of its tail
LATCHES = ("a", "b", "c", "d")  # prescaler master and slave, end-of-cycle master and slave
RECORD = (["fdiv", "ip", "in", "p0", "p1", "p2", "p3", "xmmd.pr0", "xmmd.pr1", "xmmd.pr2",
           "xmmd.pr3", "xmmd.pck", "xmmd.clk1", "xmmd.clk2", "xmmd.clk3", "xmmd.mod1",
           "xmmd.mod2", "xmmd.mod3", "xmmd.mod1d", "xmmd.xcell0.en", "xmmd.q1p", "xmmd.q1n",
           "xmmd.early", "xmmd.clkl"],
          [f"share_{latch}" for latch in LATCHES]
          + [f"margin_{latch}{leg}" for latch in LATCHES for leg in (5, 6)])


class BenchError(RuntimeError):
    pass


# SEQUENCE

def sequence(cases=CASES):
    """Codes played after each fdiv edge, the case of each, and whether it comes late."""
    parts = {"static": STATIC, "toggle": TOGGLE,
             "mash": [int(p) for p in mash.sequence(mash.frac_code(MASH_FRAC), MASH_NINT,
                                                    MASH_FROM + MASH_CYCLES)[MASH_FROM:]]}
    codes, names = list(WARMUP), ["warmup"] * len(WARMUP)
    for case in cases:
        if case not in parts:
            raise BenchError(f"unknown case {case}, expected one of {CASES}")
        part = parts[case]
        codes += part
        names += [case] * len(part)
    # The players take turns, so that the late one also gives the p that the register takes
    # at its earliest fall (N = 16, 24 and 25).
    late = [k % 2 == 1 for k in range(len(codes))]
    codes.append(codes[-1])
    names.append("tail")
    late.append(False)
    return codes, names, late


def state_file(codes, late):
    """d_state table that steps through codes once and then holds the last one.

    The fifth output selects the late player for the step that leaves the state.
    """
    if len(codes) != len(late):
        raise BenchError(f"{len(codes)} codes against {len(late)} player choices")
    lines = []
    for state, (code, slow) in enumerate(zip(codes, late)):
        bits = " ".join(f"{(code >> bit) & 1}s" for bit in (3, 2, 1, 0))
        following = min(state + 1, len(codes) - 1)
        lines.append(f"{state} {bits} {int(slow)}s 0 -> {following}")
    return "\n".join(lines) + "\n"


# COUNTING

def errors_by_case(counts, moduli, cases, names=CASES):
    """Cycles counted wrong in each named case; None for a case that did not run."""
    cases = np.asarray(cases)
    if cases.shape != np.shape(counts):
        raise MeasureError(f"{cases.size} case names against {np.size(counts)} counted cycles")
    found = {}
    for name in names:
        chosen = cases == name
        found[name] = (count_errors(np.asarray(counts)[chosen], np.asarray(moduli)[chosen])
                       if np.any(chosen) else None)
    return found


def moduli_seen(times, t, bits, vdd):
    """16 + p, with p read from the waveforms of p0..p3 at the given times."""
    if len(bits) != 4:
        raise MeasureError(f"expected four p bits, got {len(bits)}")
    codes = np.zeros(len(times), dtype=int)
    for weight, level in enumerate(bits):
        codes += (np.interp(times, t, level) > vdd / 2).astype(int) << weight
    return 16 + codes


# TIMING

def nearest_distance(events, references):
    """For each event, the time to the nearest reference edge on either side."""
    events = np.asarray(events, dtype=float)
    references = np.asarray(references, dtype=float)
    if events.size == 0 or references.size < 2:
        raise MeasureError("no events or too few reference edges")
    index = np.clip(np.searchsorted(references, events), 1, references.size - 1)
    return np.minimum(np.abs(events - references[index - 1]), np.abs(references[index] - events))


def taking_closings(t, clock, q1):
    """Rising clock crossings at which Q1 is high: the end-of-cycle master of cell 0 takes en there."""
    closings = crossings(t, clock, 0.0, "rise")
    if closings.size < 2:
        raise MeasureError("fewer than two clock edges")
    return closings[np.interp(closings, t, q1) > 0]


def edge_delay(clock_edges, divider_edges, period):
    """Delay of each divider edge after an input clock edge, taken around its median.

    The retimed edge lands near an input edge, so a plain delay after the preceding input edge
    would wrap by one period; the delays are folded into one period around their median.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    index = np.searchsorted(clock_edges, divider_edges) - 1
    if divider_edges.size == 0 or np.any(index < 0):
        raise MeasureError("a divider edge comes before the first clock edge")
    raw = divider_edges - clock_edges[index]
    centre = np.median(raw)
    return centre + (raw - centre + period / 2) % period - period / 2


def ripple(start_edges, finished):
    """Time from the clk1 edge that starts each ripple to the mod3 edge that ends it.

    The ripple is taken on the first clk1 edge after mod3 rises, so the clk1 edge before that
    one started it. Returns the ripples and the setup left before the taking edge.
    """
    start_edges = np.asarray(start_edges, dtype=float)
    finished = np.asarray(finished, dtype=float)
    taken = np.searchsorted(start_edges, finished)
    if finished.size == 0 or np.any(taken < 1) or np.any(taken >= start_edges.size):
        raise MeasureError("a mod3 edge lies outside the clk1 record")
    return finished - start_edges[taken - 1], start_edges[taken] - finished


def reading_edges(t, clock, modulus, vdd):
    """Rising clock edges of a TSPC cell with its modout high just before: it reads p there.

    Each read ends when modout falls after it. Returns the reads and those ends.
    """
    rises = crossings(t, clock, vdd / 2, "rise")
    falls = crossings(t, modulus, vdd / 2, "fall")
    if rises.size < 2:
        raise MeasureError("fewer than two cell clock edges")
    high = np.interp(rises - 5e-12, t, modulus) > vdd / 2
    reads = rises[high]
    index = np.searchsorted(falls, reads)
    if reads.size == 0 or index[-1] >= falls.size:
        raise MeasureError("a cell read has no falling modout after it")
    return reads, falls[index]


def first_cell_reads(t, clock, q1, modin, vdd):
    """Taking closings of cell 0 while its modin is high: en, and so p0, is read there."""
    closings = taking_closings(t, clock, q1)
    reads = closings[np.interp(closings, t, modin) > vdd / 2]
    if reads.size == 0:
        raise MeasureError("cell 0 never read p0")
    return reads, reads


def after_edges(events, edges):
    """Each event's delay after the latest edge before it; events before the first edge drop."""
    events = np.asarray(events, dtype=float)
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(edges, events) - 1
    keep = index >= 0
    return events[keep] - edges[index[keep]]


def setup_margins(reads, changes):
    """Time from each read back to the latest change before it (reads with none drop)."""
    reads = np.asarray(reads, dtype=float)
    changes = np.asarray(changes, dtype=float)
    index = np.searchsorted(changes, reads) - 1
    keep = index >= 0
    return reads[keep] - changes[index[keep]]


def hold_margins(reads, ends, changes):
    """Time from the end of each read to the first change after it began, negative when the
    bit moves inside the read; reads with no later change drop."""
    reads = np.asarray(reads, dtype=float)
    ends = np.asarray(ends, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if reads.shape != ends.shape or np.any(ends < reads):
        raise MeasureError("each read needs an end at or after it")
    index = np.searchsorted(changes, reads, side="right")
    keep = index < changes.size
    return changes[index[keep]] - ends[keep]


def bit_changes(t, level, vdd):
    return np.sort(np.concatenate((crossings(t, level, vdd / 2, "rise"),
                                   crossings(t, level, vdd / 2, "fall"))))


def flop_margin(t, data, clock, vdd, start):
    """Least time between a change of data after start and the nearest rising clock edge."""
    changes = bit_changes(t, data, vdd)
    changes = changes[changes > start]
    return float(np.min(nearest_distance(changes, crossings(t, clock, vdd / 2, "rise"))))


def overlap_share(t, master, slave, clock, start, share=SHARE_SHARE):
    """Largest share of a clock period in which master and slave both carry over share of
    their tails, over the whole periods after start."""
    t = np.asarray(t, dtype=float)
    both = ((np.asarray(master) > share) & (np.asarray(slave) > share)).astype(float)
    edges = crossings(t, clock, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError("too few clock periods for the latch overlap")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (both[1:] + both[:-1]) * np.diff(t))))
    inside = np.interp(edges, t, cumulative)
    return float(np.max(np.diff(inside) / np.diff(edges)))


def saturation_margin(margin, share, start, t, carrying=0.5):
    """Least Vds - Vdsat of a clock device over the times it carries over half of its tail."""
    t = np.asarray(t, dtype=float)
    chosen = (np.asarray(share) > carrying) & (t >= start)
    if not np.any(chosen):
        raise MeasureError("the clock device never carried its tail")
    return float(np.min(np.asarray(margin)[chosen]))


# DECK

def device_vectors():
    """ngspice expressions of each latch's share of its tail and each clock device's margin."""
    lines = []
    for latch in LATCHES:
        sample, hold = (f"@n.xmmd.xcell0.xm{latch}{leg}.nsg13_lv_nmos[ids]" for leg in (5, 6))
        lines.append(f"let share_{latch} = {sample}/({sample}+{hold}+1e-12)")
        for leg, drain in ((5, f"st{latch}"), (6, f"sh{latch}")):
            vdss = f"@n.xmmd.xcell0.xm{latch}{leg}.nsg13_lv_nmos[vdss]"
            lines.append(f"let margin_{latch}{leg} = v(xmmd.xcell0.{drain})-v(xmmd.xcell0.tl{latch})-{vdss}")
    return lines


def saved_parameters():
    return [f"@n.xmmd.xcell0.xm{latch}{leg}.nsg13_lv_nmos[{name}]"
            for latch in LATCHES for leg in (5, 6) for name in ("ids", "vdss")]


def phases():
    """Output converters, each driving the first two inverters of its gate, as pll_core connects them."""
    lines = []
    for name, inp, inn in (("0", "ip", "in"), ("180", "in", "ip"), ("90", "qp", "qn"),
                           ("270", "qn", "qp")):
        ck = f"ck{name}"
        lines += [f"xcvt{name} {inp} {inn} {ck} {ck}_opp vddc vss cml2cmos",
                  f"XMg{name}1 gka{name} {ck} vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u",
                  f"XMg{name}2 gka{name} {ck} vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u",
                  f"XMg{name}3 gkp{name} gka{name} vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u",
                  f"XMg{name}4 gkp{name} gka{name} vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u",
                  f"Cg{name}a gka{name} vss 1f", f"Cg{name}p gkp{name} vss 25f",
                  f"Cw_{ck} {ck} vss 5f"]
    return "\n".join(lines)


def mux():
    lines = []
    for bit in range(4):
        lines += [f"aearly{bit} [e{bit} notselect] early{bit} quick_and",
                  f"alate{bit} [l{bit} select] late{bit} quick_and",
                  f"apick{bit} [early{bit} late{bit}] q{bit} quick_or"]
    return "\n".join(lines)


def start_lines(vdd):
    """Tank kick, and the divider's clock coupling nodes and master latch as the divider bench sets them."""
    kick, vcb, latch = oscillator.KICK, 0.748 * vdd, vdd - 0.23
    return (f".ic v(outp)={vdd + kick / 2:.6g} v(outn)={vdd - kick / 2:.6g}\n"
            f".ic v(xdiv.vcb)={vcb:.6g} v(xdiv.ckp)={vcb + kick / 2:.6g} v(xdiv.ckn)={vcb - kick / 2:.6g}\n"
            f".ic v(xdiv.mp)={latch + 0.01:.6g} v(xdiv.mn)={latch - 0.01:.6g}")


def instances(body):
    """X lines of the project's own blocks whose devices the stress check reads."""
    chosen = [line for line in body.splitlines() if line.split()[:1] and line.split()[0].lower() in ("xmmd", "xq_cell")]
    if len(chosen) != 2:
        raise BenchError("the deck lacks the MMD or its Q dummy cell")
    return chosen


def deck(corner, band, vtune, codes, late, fin_nominal, rshunt):
    header = spice.header(corner)
    vdd = oscillator.supply(header)
    title, _, body = Path(__file__).with_suffix(".sp").read_text().partition("\n")
    stop = float(f"{START + 1.01 * (sum(16 + p for p in codes) + 4) / fin_nominal:.4e}")
    bits = "\n".join(f"Vband{b} bandset{b} 0 {vdd if (band >> b) & 1 else 0}\nRband{b} bandset{b} band{b} 1k"
                     for b in range(4))
    netlist = spice.netlist(BLOCKS)
    levels = (spice.ROOT / "circuits" / "mmd.spice").read_text()
    devices = stress.flatten(netlist + levels, instances(body))
    nodes = sorted({n for device in devices for n in device[1:] if n != "0"} | set(RECORD[0]))
    save = "save " + " ".join(f"v({n})" for n in nodes) + " i(vddm) " + " ".join(saved_parameters())
    late_delay = LATE_PERIODS / fin_nominal - PATH_DELAY
    record = " ".join([f"v({n})" for n in RECORD[0]] + RECORD[1])
    control = device_vectors() + stress.control_lines(devices, START)
    replaced = {"@BAND@": bits, "@VTUNE@": f"{vtune:.6g}", "@PHASES@": phases(), "@MUX@": mux(),
                "@EARLY@": f"{EARLY_DELAY:.4g}", "@LATE@": f"{late_delay:.4g}",
                "@START@": start_lines(vdd), "@RSHUNT@": rshunt, "@SAVE@": save,
                "@STEP@": f"{STEP:.4g}", "@STOP@": f"{stop:.4e}", "@FROM@": f"{START:.4e}",
                "@VDD@": f"{vdd:g}", "@CONTROL@": "\n".join(control), "@RECORD@": record}
    for key, value in replaced.items():
        if key not in body:
            raise BenchError(f"the deck template lacks {key}")
        body = body.replace(key, value)
    text = (title + "\n" + header + f".include {spice.STDCELL}\n" + netlist + "\n"
            + spice.levels(["mmd"]) + body)
    return text, stop, devices, vdd


def simulate(corner, folder, cases=CASES):
    spec = spice.corner(corner)
    band, vtune = CLOCK.get(corner) or CLOCK[spec["process"]]
    codes, names, late = sequence(cases)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "mmd_moduli.txt").write_text(state_file(codes, late))
    for rshunt in RSHUNTS:
        text, stop, devices, vdd = deck(corner, band, vtune, codes, late, 3.148e9, rshunt)
        try:
            figures, log = spice.run(text, folder, "mmd")
            break
        except spice.SimError as error:
            if "operating point" not in str(error).lower() or rshunt == RSHUNTS[-1]:
                raise
            print(f"# operating point failed with rshunt {rshunt}, trying again", file=sys.stderr)
    columns = read_table(folder / "mmd.dat", columns=1 + len(RECORD[0]) + len(RECORD[1]), stop=stop)
    wave = dict(zip(["time"] + RECORD[0] + RECORD[1], columns))
    return {"codes": codes, "names": names, "late": late, "figures": figures, "log": log,
            "wave": wave, "devices": devices, "vdd": vdd, "band": band, "vtune": vtune}


# MEASUREMENT

def measure(run):
    codes, names, late, wave, vdd = run["codes"], run["names"], run["late"], run["wave"], run["vdd"]
    t = wave["time"]
    clock_wave = wave["ip"] - wave["in"]
    clock = crossings(t, clock_wave, 0.0, "rise")
    steady = clock[clock > START]
    fin = (steady.size - 1) / (steady[-1] - steady[0])
    edges = crossings(t, wave["fdiv"], vdd / 2, "rise")
    if edges.size < len(codes):
        raise MeasureError(f"only {edges.size} fdiv edges, expected {len(codes)}")
    edges = edges[:len(codes)]

    # Player alignment: the pins hold codes[k + 1] just before edge k + 1.
    first = len(WARMUP)
    pins = [wave[f"p{bit}"] for bit in range(4)]
    seen = moduli_seen(edges[first:] - 0.5 / fin, t, pins, vdd) - 16
    if not np.array_equal(seen, codes[first:]):
        raise MeasureError(f"the codes at the p pins {seen.tolist()} are not those played {codes[first:]}")

    # Cycle m runs from edge m to edge m + 1 with the code given after edge m - 1.
    counts = cycle_counts(clock, edges[first:])
    played = np.array([16 + code for code in codes[first:-1]])
    cases = np.array(names[first:-1])
    result = {"fin": fin, "counts": counts, "played": played, "cases": cases,
              "count_errors": count_errors(counts, played), "cycles": counts.size}
    for case, errors in errors_by_case(counts, played, cases).items():
        result[f"count_errors_{case}"] = errors

    counted = edges[first:]
    delay = edge_delay(clock, counted, 1 / fin)
    result["fdiv_delay_ps"] = float(np.mean(delay) * 1e12)
    result["fdiv_delay_spread_ps"] = float(np.ptp(delay) * 1e12)

    starts = crossings(t, wave["xmmd.clk1"], vdd / 2, "rise")
    finished = crossings(t, wave["xmmd.mod3"], vdd / 2, "rise")
    ripples, setup = ripple(starts, finished[finished > counted[0]])
    result["ripple_periods"] = float(np.max(ripples) * fin)
    result["retime_setup_ps"] = float(np.min(setup) * 1e12)

    enable = wave["xmmd.xcell0.en"]
    q1 = wave["xmmd.q1p"] - wave["xmmd.q1n"]
    enable_edges = np.concatenate((crossings(t, enable, vdd / 2, "rise"), crossings(t, enable, vdd / 2, "fall")))
    enable_edges = enable_edges[enable_edges > counted[0]]
    result["modin_margin_ps"] = float(np.min(nearest_distance(enable_edges, taking_closings(t, clock_wave, q1))) * 1e12)

    result["early_margin_ps"] = flop_margin(t, wave["xmmd.early"], wave["xmmd.clkl"], vdd,
                                            counted[0]) * 1e12

    # p reads of each cell against the retimed bits, and the register against the pins
    window_start, window_stop = counted[0], counted[-1]
    reads = [first_cell_reads(t, clock_wave, q1, wave["xmmd.mod1d"], vdd)]
    reads += [reading_edges(t, wave[c], wave[m], vdd) for c, m in CELL_NODES]
    windows, read_setup, read_hold = [], [], []
    for bit, (at, ends) in enumerate(reads):
        keep = (at > window_start) & (at < window_stop)
        at, ends = at[keep], ends[keep]
        if at.size == 0:
            raise MeasureError(f"cell {bit} read no bit inside the counted cycles")
        offsets = after_edges(at, edges)
        windows.append((float(np.min(offsets) * 1e9), float(np.max(after_edges(ends, edges)) * 1e9)))
        changes = bit_changes(t, wave[f"xmmd.pr{bit}"], vdd)
        changes = changes[changes > window_start]
        read_setup.append(np.min(setup_margins(at, changes)))
        read_hold.append(np.min(hold_margins(at, ends, changes)))
    result["windows"] = windows
    result["p_read_setup_ps"] = float(min(read_setup) * 1e12)
    result["p_read_hold_ps"] = float(min(read_hold) * 1e12)

    register = crossings(t, wave["xmmd.pck"], vdd / 2, "rise")
    register = register[(register > window_start) & (register < window_stop)]
    offsets = after_edges(register, edges)
    changes = np.sort(np.concatenate([bit_changes(t, wave[f"p{bit}"], vdd) for bit in range(4)]))
    changes = changes[changes > window_start]
    pin_offsets = after_edges(changes, edges)
    result["register_ns"] = (float(np.min(offsets) * 1e9), float(np.max(offsets) * 1e9))
    result["pins_ns"] = (float(np.min(pin_offsets) * 1e9), float(np.max(pin_offsets) * 1e9))
    result["p_register_setup_ps"] = float(np.min(setup_margins(register, changes)) * 1e12)
    result["p_register_hold_ps"] = float(np.min(hold_margins(register, register, changes)) * 1e12)
    result["p_settle_by_ns"] = float((np.min(offsets) - FLOP_SETUP) * 1e9)
    result["p_hold_ns"] = float((np.max(offsets) + FLOP_HOLD) * 1e9)

    # clock pairs of the first cell
    margins = []
    for latch in LATCHES:
        share = wave[f"share_{latch}"]
        margins.append(saturation_margin(wave[f"margin_{latch}5"], share, window_start, t))
        margins.append(saturation_margin(wave[f"margin_{latch}6"], 1 - share, window_start, t))
    result["clock_pair_margin_v"] = min(margins)
    later = t >= window_start
    result["latch_overlap_share"] = max(
        overlap_share(t[later], wave[f"share_{m}"][later], wave[f"share_{s}"][later], clock_wave[later], window_start)
        for m, s in (("a", "b"), ("c", "d")))
    result["block_device"] = stress.worst(run["log"], run["devices"])
    return result


def main():
    parser = argparse.ArgumentParser(description="MMD on the real oscillator and divide-by-2 over "
                                                 "static, toggling and MASH moduli")
    parser.add_argument("--cases", default=",".join(CASES),
                        help="comma-separated cases to play (default all)")
    args = spice.bench_arguments(parser, "mmd")
    started = time.time()
    try:
        cases = [c for c in args.cases.split(",") if c]
        run = simulate(args.corner, args.run, cases)
        result = measure(run)
        if not FIN_LOW <= result["fin"] <= FIN_HIGH:
            raise BenchError(f"the MMD ran at {result['fin'] / 1e9:.4f} GHz, outside "
                             f"{FIN_LOW / 1e9:g} to {FIN_HIGH / 1e9:g} GHz")
    except (spice.SimError, MeasureError, stress.StressError, oscillator.OscillatorError,
            BenchError) as error:
        print(f"mmd bench failed: {error}", file=sys.stderr)
        return 1
    wrong = [f"{k}:{n}->{c}" for k, (n, c) in enumerate(zip(result["played"], result["counts"])) if n != c]
    print(f"# band {run['band']}, vtune {run['vtune']:g} V")
    print("# moduli played: " + " ".join(str(n) for n in result["played"]))
    print("# wrong cycles (index:modulus->count): " + (" ".join(wrong) or "none"))
    for bit, (low, high) in enumerate(result["windows"]):
        print(f"# cell {bit} reads p{bit} from {low:.3f} to {high:.3f} ns after fdiv rises")
    print("# p register clock {:.3f} to {:.3f} ns after fdiv rises, p at the pins {:.3f} to {:.3f} ns"
          .format(*result["register_ns"], *result["pins_ns"]))
    print(stress.report("mmd", result["block_device"])[0])
    print(f"fin_ghz = {result['fin'] / 1e9:.5g}")
    print(f"cycles = {result['cycles']}")
    print(f"count_errors = {result['count_errors']}")
    for case in CASES:
        if result[f"count_errors_{case}"] is not None:
            print(f"count_errors_{case} = {result[f'count_errors_{case}']}")
    print(f"fdiv_delay_ps = {result['fdiv_delay_ps']:.4g}")
    print(f"fdiv_delay_spread_ps = {result['fdiv_delay_spread_ps']:.4g}")
    print(f"ripple_periods = {result['ripple_periods']:.4g}")
    print(f"retime_setup_ps = {result['retime_setup_ps']:.4g}")
    print(f"modin_margin_ps = {result['modin_margin_ps']:.4g}")
    print(f"early_margin_ps = {result['early_margin_ps']:.4g}")
    for name in ("p_settle_by_ns", "p_hold_ns", "p_register_setup_ps", "p_register_hold_ps",
                 "p_read_setup_ps", "p_read_hold_ps", "clock_pair_margin_v", "latch_overlap_share"):
        print(f"{name} = {result[name]:.4g}")
    print(f"mmd_power_mw = {run['figures']['mmd_power_mw']:.4g}")
    print(f"block_device_v = {result['block_device'][0]:.4g}")
    print(f"run_time_s = {time.time() - started:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
