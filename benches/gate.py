#!/usr/bin/env python3
import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from apafrac import measure, oscillator, spice, stress  # noqa: E402

BLOCKS = ["vco_tank", "vco_amp", "coil", "bias", "div2_quad", "cml2cmos", "mmd_cml23",
          "mmd_tspc23", "out_gate"]
LOOP_ONLY = ("xpfd", "xpump", "xfilter", "cw_ref")  # the loop around the clock path
CLOCK_PATH = ("xbias", "xcoil", "xtank", "xamp", "xdiv2", "xmmd")
PHASES = ("ck0", "ck90", "ck180", "ck270")
PHASE_CELL = "out_phase"
GATE_CELL = "out_gate"
SURVEY_PATH = ("xbias", "xcoil", "xtank", "xamp", "xdiv2", "cw_vtune")
# Each divider output drives a first MMD cell or the Q dummy (about 25 fF), a retime or dummy
# converter (15 fF) and two output converters (30 fF). The buffers keep these off the latches.
SURVEY_LOAD = 70e-15
# The operating point of the whole chain converges with one shunt and not another, so a
# failed one is tried again with the next.
RSHUNTS = ("1e10", "1e11", "1e12")
FEEDBACK = "xmmd"
RAMP = 0.5e-9  # power-up of the feedback divider, well ahead of the first event

STEP = 3e-12
SETTLE = 5.5e-9  # tank start-up and amplitude loop before the first event
PERIOD_CYCLES = 8  # clock periods averaged for the event placement
LOOKBACK = 3.0e-9  # start of that average, before the first event
MAX_PERIOD = 0.36e-9  # a 2.8 GHz clock, below the lowest band
REANCHOR = 0.15e-9  # stop this long before a slot to find the latest clock edge
EDGE = 50e-12  # event clock edges
EVENT_HIGH = 0.5e-9
SLOT = 1.4e-9  # one enable event, the synchroniser latency and a few full pulses
EVENTS = 8  # enable events, asserted and deasserted in turn
BAND_DWELL = 1.5e-9
LOR_HOLD = 0.6e-9
TAIL = 1.2e-9
MODULUS = 24
LATENCY_CYCLES = 6  # en edge to the first or last pulse at q
RUNT = 0.25  # an excursion past this share of vdd from a rail counts as a pulse
PHASE_GAP = 1.5 / 16  # widest gap allowed between enable phases of one polarity

# DISABLE SCAN
SCAN_PHASES = 8  # disable phases of ck0 over one period, which the other gates see a quarter apart
SCAN_RESOLUTION = 0.1e-12  # widest interval left around a change of pulse count
SCAN_EVENTS = 72  # most enable and disable events in one scan run
SCAN_MISSES = 3  # placements that fall outside their interval before it is given up
SCAN_FIT = 8  # clock edges in the line that gives a disable its phase
PLACE_FIT = 16  # clock edges in the line that places the next event
START_EDGES = 24  # rising edges of every gate clock before the first event
START_WAIT, START_LIMIT = 1e-9, 20e-9  # pauses while the clock starts, and the latest start
SCAN_LEAD = 0.1e-9  # least time from a pause to the next enable edge
FIRST_HOLD, FIRST_CLOSE = 8.5, 8.0  # periods of the first event, before any latency is known
HOLD_MARGIN = 1.0  # periods after the slowest opening seen, so the synchroniser has settled
CLOSE_MARGIN = 1.0  # periods after the slowest closing seen
CLOSED = 1.0  # periods below the runt level that end an event
EXTENSIONS = 6  # most extensions of an event whose gates have not closed
SCAN_STOP = 1e-6  # end of the steered transient, which the last pause never lets it reach
SCAN_RECORD = "scan.txt"
DUMMY = re.compile(r"^(x[mrc]q|cw_q)", re.I)  # the Q dummy's instances in pll_loop

# CLOCK CHOICE
# The gate is clocked at the fastest output clock the loop runs (VCO at 6.3 GHz). The band is
# the one the band search would take for it, and vtune sets the clock to the aim inside the lock
# window, both from short runs of the same chain.
TARGET = 3.15e9
AIM = 3.148e9  # under TARGET by more than the survey's error
BAND_HOLD, BAND_WINDOW = 1.0e-9, 0.6e-9  # time at each band of the survey, and its measured tail
TUNE_HOLD, TUNE_WINDOW = 2.5e-9, 1.2e-9  # the varactor gates settle in about 1 ns
TUNE_STEP = 0.05


class GateError(RuntimeError):
    pass


# SCHEDULE

def slots():
    """Start of every event slot; the last enable, the band steps and LOR follow the toggles."""
    toggles = [SETTLE + 0.3e-9 + k * SLOT for k in range(EVENTS + 1)]
    band_one = toggles[-1] + SLOT
    band_two = band_one + BAND_DWELL
    lor = band_two + BAND_DWELL
    return toggles, band_one, band_two, lor, lor + LOR_HOLD + TAIL


def target_phases():
    """Phase of every toggle against ck0; with the other three clocks 16 phases a polarity."""
    pairs = EVENTS // 2
    return [((k // 2) + (0.5 if k % 2 else 0.0)) / (4 * pairs) for k in range(EVENTS)] + [0.37]


# DECK

def _logical(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def _subckt(lines, name):
    inside, found = False, []
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == name:
            inside = True
        if inside:
            found.append(line)
            if words[0].startswith(".ends"):
                return found
    raise GateError(f"subcircuit {name} missing")


def _phase_lines(core_lines):
    phases = [line for line in _subckt(core_lines, "pll_core") if line.lower().startswith("xphase")]
    if not phases:
        raise GateError("pll_core has no output phases")
    extra = [line for line in phases if line.split()[-1].lower() != PHASE_CELL]
    if extra:
        raise GateError(f"unexpected output phase cell: {extra[0]}")
    return phases


def pin_clocks(core_text):
    """Gate clock node of every pin, as ngspice names it (xphase0.ck), from pll_core's text.

    Each pin must be driven by exactly one output gate.
    """
    core_lines = _logical(core_text)
    phase_lines = _phase_lines(core_lines)
    cell = _subckt(core_lines, PHASE_CELL)
    ports = [word.lower() for word in cell[0].split()[2:]]
    gates = []
    for line in cell[1:-1]:
        words = line.lower().split()
        if words[0].startswith("x") and words[-1] == GATE_CELL:
            if len(words) != 7:
                raise GateError(f"{PHASE_CELL}: {words[0]} needs ck, en, q, vdd and vss")
            gates.append((words[1], words[3]))
    if not gates:
        raise GateError(f"{PHASE_CELL} holds no {GATE_CELL}")
    found = {}
    for line in phase_lines:
        words = line.lower().split()
        nodes = words[1:-1]
        if len(nodes) != len(ports):
            raise GateError(f"{words[0]}: {PHASE_CELL} has {len(ports)} ports, given {len(nodes)}")
        connected = dict(zip(ports, nodes))
        for clock, output in gates:
            if output not in connected:
                raise GateError(f"{PHASE_CELL}: the output {output} of a gate is not a port")
            pin = connected[output]
            if pin in found:
                raise GateError(f"pin {pin} is driven by two output gates")
            node = connected.get(clock, f"{words[0]}.{clock}")
            found[pin] = node
    missing = [pin for pin in PHASES if pin not in found]
    if missing:
        raise GateError(f"pll_core drives no gate onto {missing}")
    return {pin: found[pin] for pin in PHASES}


def chain():
    """Oscillator, quadrature divider, MMD and the output phases, as the core connects them."""
    loop_text = (spice.ROOT / "circuits" / "pll_loop.spice").read_text()
    core_text = (spice.ROOT / "circuits" / "pll_core.spice").read_text()
    loop_lines = _subckt(_logical(loop_text), "pll_loop")
    core_lines = _logical(core_text)
    parts = [line for line in loop_lines[1:-1] if line.split()[0].lower() not in LOOP_ONLY]
    missing = set(CLOCK_PATH) - {line.split()[0].lower() for line in parts}
    if missing:
        raise GateError(f"pll_loop lacks {sorted(missing)}")
    pin_clocks(core_text)
    phases = _phase_lines(core_lines)
    return ("\n".join(parts) + "\n" + "\n".join(phases) + "\n\n"
            + "\n".join(_subckt(core_lines, PHASE_CELL)) + "\n")


def ramped(chain_text):
    """The chain with the feedback divider moved onto its own supply, vddm."""
    return spice.own_supply(chain_text, FEEDBACK, "vddm", GateError)


def block_instances(text):
    """X lines of the project's own blocks in the chain, outside any subcircuit."""
    found, inside = [], False
    for line in _logical(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = True
        elif words[0].startswith(".ends"):
            inside = False
        elif not inside and words[0].startswith("x"):
            found.append(line)
    if not found:
        raise GateError("the chain holds no block instances")
    return found


def devices(chain_text):
    """Every thin-oxide transistor under the chain's block instances."""
    library = "\n".join([spice.netlist(BLOCKS), (spice.ROOT / "circuits" / "mmd.spice").read_text(),
                         chain_text, spice.STDCELL.read_text()])
    return stress.flatten(library, block_instances(chain_text))


def saved_nodes(devices, recorded):
    """Every node that a device voltage needs, and the recorded vectors, as save lines."""
    nodes = sorted({node for _, *terminals in devices for node in terminals[:3] if node != "0"})
    vectors = recorded.split() + [f"v({node})" for node in nodes]
    unique = list(dict.fromkeys(vectors))
    return [f"save {' '.join(unique[k:k + 16])}" for k in range(0, len(unique), 16)]


def pwl(points):
    return " ".join(f"{t:.6g} {v}" for t, v in points)


def tuning_input(tune):
    """vtune through the filter's R3 side, C3 on the pin, as the oscillator decks feed it."""
    return ["* TUNING INPUT", f"Vtune tuneset 0 pwl({pwl(tune)})", "Rtune tuneset vtune 200",
            "Ctune vtune vss 1.4p"]


def neighbour(band):
    """Band of the band step event, one code slower unless the band is the last."""
    if not 0 <= band < oscillator.BANDS:
        raise GateError(f"band {band} outside 0..{oscillator.BANDS - 1}")
    return band + 1 if band + 1 < oscillator.BANDS else band - 1


def register(changes):
    """PWL points of the four band bits for (time, code) changes, the first at time 0."""
    if not changes or changes[0][0] != 0:
        raise GateError("the band register needs a code at time 0")
    for _, code in changes:
        if not 0 <= code < oscillator.BANDS:
            raise GateError(f"band {code} outside 0..{oscillator.BANDS - 1}")
    waves = []
    for bit in range(4):
        levels = ["{vdd}" if code >> bit & 1 else 0 for _, code in changes]
        points = [(0, levels[0])]
        for (when, _), before, after in zip(changes[1:], levels[:-1], levels[1:]):
            if after != before:
                points += [(when, before), (when + EDGE, after)]
        waves.append(points)
    return waves


def circuit(corner, vdd, changes, tune, reset, chain_text, rshunt=RSHUNTS[0]):
    """Chain, loads, modulus, band register and the lock flop that drives the enables."""
    return [
        spice.header(corner),
        f".include {spice.STDCELL}",
        spice.netlist(BLOCKS),
        spice.levels(["mmd"]),
        "* SUPPLY",
        "VDD vdd 0 {vdd}",
        "* The feedback divider powers up while the oscillator starts, because with the MMD's",
        "* flops and latches powered no operating point converged at tt, not even by stepping.",
        f"VDDM vddm 0 pwl(0 0 {RAMP:.4g} {{vdd}})",
        "VSS vss 0 0",
        "Rbias_en vdd bias_en 10",
        "",
        "* CHAIN",
        chain_text,
        "* LOADS OUTSIDE THE CHAIN",
        "Rload_cp ibg_cp vss 12k",
        "Cload_vmid vmid vss 2p",
        "Cfb fdiv vss 5f",
        *[f"Cload_{name} {name} vss 40f" for name in PHASES],
        "",
        *tuning_input(tune),
        "",
        "* MODULUS",
        *[f"Rp{k} p{k} {'vdd' if (MODULUS - 16) >> k & 1 else 'vss'} 1k" for k in range(4)],
        "",
        "* BAND REGISTER",
        *[f"Vband{bit} bandset{bit} 0 pwl({pwl(points)})"
          for bit, points in enumerate(register(changes))],
        *[f"Xband{bit} band{bit} bandset{bit} vdd vss sg13g2_buf_2" for bit in range(4)],
        "",
        "* ENABLE",
        "* The lock flop toggles on every event clock and is cleared asynchronously, as by loss",
        "* of reference; its buffer drives the four enable pins.",
        "Vevent eventset 0 pwl(0 0)",
        "Revent eventset event 50",
        f"Vreset resetset 0 pwl({pwl(reset)})",
        "Rreset resetset reset 50",
        "Xlock lock lockb event lockb reset vdd vss sg13g2_dfrbp_1",
        "Xenable gate_en lock vdd vss sg13g2_buf_2",
        "Cw_gate_en gate_en vss 8f",
        "",
        f".ic v(outp)={vdd + oscillator.KICK / 2:.6g} v(outn)={vdd - oscillator.KICK / 2:.6g}",
        f".option method=trap rshunt={rshunt}",
    ]


def survey_circuit(corner, vdd, changes, tune):
    """Bias, oscillator and quadrature divider of the chain, the divider's outputs loaded by
    stand-ins for the MMD, converters and Q dummy beyond its buffers."""
    parts = [line for line in chain().splitlines()
             if line.split() and line.split()[0].lower() in SURVEY_PATH]
    if len(parts) != len(SURVEY_PATH):
        raise GateError(f"the chain lacks part of {SURVEY_PATH}")
    return [
        spice.header(corner),
        f".include {spice.STDCELL}",
        spice.netlist(BLOCKS),
        "* SUPPLY",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "Rbias_en vdd bias_en 10",
        "",
        "* CLOCK PATH",
        *parts,
        "",
        "* STAND-INS BEYOND THE DIVIDER",
        *[f"Cload_{net} {net} vss {SURVEY_LOAD * 1e15:g}f" for net in ("ip", "in", "qp", "qn")],
        "Rload_cp ibg_cp vss 12k",
        "Cload_vmid vmid vss 2p",
        "xload_mmd ibg_mmd ibg_mmd vss vss sg13_lv_nmos w=4u l=0.5u as=2e-12 ad=2e-12 ps=9u pd=9u",
        "",
        *tuning_input(tune),
        "",
        "* BAND REGISTER",
        *[f"Vband{bit} bandset{bit} 0 pwl({pwl(points)})"
          for bit, points in enumerate(register(changes))],
        *[f"Xband{bit} band{bit} bandset{bit} vdd vss sg13g2_buf_2" for bit in range(4)],
        "",
        f".ic v(outp)={vdd + oscillator.KICK / 2:.6g} v(outn)={vdd - oscillator.KICK / 2:.6g}",
        ".option method=trap rshunt=1e10",
    ]


def deck(corner, band, vtune, rshunt=RSHUNTS[0]):
    """The run's text, its planned stop and the transistors whose voltages it prints."""
    vdd = oscillator.supply(spice.header(corner))
    toggles, band_one, band_two, lor, stop = slots()
    changes = [(0, band), (band_one, neighbour(band)), (band_two, band)]
    reset = [(0, 0), (1e-9, 0), (1e-9 + EDGE, "{vdd}"), (lor, "{vdd}"), (lor + EDGE, 0),
             (lor + LOR_HOLD, 0), (lor + LOR_HOLD + EDGE, "{vdd}")]
    clocks = pin_clocks((spice.ROOT / "circuits" / "pll_core.spice").read_text())
    chain_text = ramped(chain())
    found = devices(chain_text)
    recorded = ("v(gate_en) " + " ".join(f"v({n})" for n in PHASES) + " "
                + " ".join(f"v({clocks[n]})" for n in PHASES) + " v(band0) v(band1) v(reset)")
    lines = [
        "* gate: output gates on the real clock path",
        *circuit(corner, vdd, changes, [(0, f"{vtune:.6g}")], reset, chain_text, rshunt),
        ".control",
        "set num_threads=1",
        *saved_nodes(found, recorded),
        *placement(vdd, toggles, stop, clocks[PHASES[0]]),
        "resume",
        "rusage traniter tranpoints",
        *stress.control_lines(found, SETTLE),
        "set wr_singlescale",
        f"wrdata gate.txt {recorded}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop, found


def block_notes(log, devices):
    """Worst device of every block instance, as note lines; the phases split into their cells."""
    values = {int(m.group(1)): [float(m.group(k)) for k in (2, 3, 4)]
              for m in stress.LINE.finditer(log)}
    worst = {}
    for index, (name, *_) in enumerate(devices):
        if index not in values:
            raise stress.StressError(f"{name} has no stress line")
        parts = name.split(".")
        if len(parts) == 1:
            block = "pll_loop"
        elif parts[0].startswith("xphase") and len(parts) > 2:
            block = ".".join(parts[:2])
        else:
            block = parts[0]
        for pair, value in zip(stress.PAIRS, values[index]):
            if block not in worst or value > worst[block][0]:
                worst[block] = (value, name, pair)
    return [f"# worst in {block}: {name} {pair} {value:.3f} V"
            for block, (value, name, pair) in sorted(worst.items())]


def placement(vdd, toggles, stop, reference):
    """Control lines that run the transient and place each event clock at its phase of ck0.

    The run stops before each slot and counts the phase from the latest edge of ck0, so a
    slow drift of the oscillator cannot pile up into a phase error.
    """
    half = f"{vdd / 2:.4f}"
    points = 8 * len(toggles) + 2
    lines = [f"stop when time > {SETTLE:.6g}",
             f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
             "delete all",
             f"meas tran first when v({reference})={half} rise=1 td={SETTLE - LOOKBACK:.6g}",
             f"meas tran last when v({reference})={half} rise={PERIOD_CYCLES + 1} "
             f"td={SETTLE - LOOKBACK:.6g}",
             f"let period = (last - first) / {PERIOD_CYCLES}",
             f"let wave = vector({points})"]
    lines += [f"let wave[{k}] = {stop + 1e-9 + k * 1e-12:.6g}" if k % 2 == 0 else f"let wave[{k}] = 0"
              for k in range(points)]
    lines += ["let wave[0] = 0"]
    for k, (slot, phase) in enumerate(zip(toggles, target_phases())):
        look = slot - REANCHOR
        if k:
            lines += [f"stop when time > {look:.6g}", "resume", "delete all"]
        lines += [f"meas tran edge when v({reference})={half} rise=1 td={look - 2 * MAX_PERIOD:.6g}",
                  f"let cycles = ceil(({slot:.6g} - edge) / period - {phase})",
                  f"let rise = edge + (cycles + {phase}) * period",
                  f"let wave[{8 * k + 2}] = rise", f"let wave[{8 * k + 3}] = 0",
                  f"let wave[{8 * k + 4}] = rise + {EDGE:.3g}", f"let wave[{8 * k + 5}] = {vdd}",
                  f"let wave[{8 * k + 6}] = rise + {EVENT_HIGH:.3g}", f"let wave[{8 * k + 7}] = {vdd}",
                  f"let wave[{8 * k + 8}] = rise + {EVENT_HIGH + EDGE:.3g}",
                  f"let wave[{8 * k + 9}] = 0",
                  "alter @vevent[pwl] = wave"]
    lines += ["let period_ps = period * 1e12", 'echo "event_period_ps = $&period_ps"']
    return lines


# MEASUREMENT

def periods(t, ck, level):
    """Times of the rising edges of a clock and the period that ends at each."""
    edges = measure.crossings(t, ck, level, "rise")
    if edges.size < 3:
        raise measure.MeasureError(f"clock toggled {edges.size} times")
    return edges[1:], np.diff(edges)


def pulses(t, q, ck, vdd, start=None, stop=None):
    """Every complete high and low pulse of q as (start, share of the clock period, level).

    Widths are taken at mid-supply. An excursion that passes the runt threshold but turns back
    before mid-supply is a pulse of zero width.
    """
    t, q, ck = (np.asarray(x, dtype=float) for x in (t, q, ck))
    keep = (t >= (t[0] if start is None else start)) & (t <= (t[-1] if stop is None else stop))
    t, q, ck = t[keep], q[keep], ck[keep]
    half = vdd / 2
    rises = measure.crossings(t, q, half, "rise")
    falls = measure.crossings(t, q, half, "fall")
    edges = np.concatenate((rises, falls))
    kinds = np.concatenate((np.ones(rises.size), np.zeros(falls.size)))
    order = np.argsort(edges)
    edges, kinds = edges[order], kinds[order]
    if np.any(kinds[1:] == kinds[:-1]):
        raise measure.MeasureError("q crossings do not alternate")
    clock_edges, clock_periods = periods(t, ck, half)
    found = []
    for begin, end, kind in zip(edges[:-1], edges[1:], kinds[:-1]):
        period = np.interp(0.5 * (begin + end), clock_edges, clock_periods)
        found.append((begin, (end - begin) / period, "high" if kind else "low"))

    # runts between mid-supply crossings
    bounds = np.concatenate(([t[0]], edges, [t[-1]]))
    for begin, end in zip(bounds[:-1], bounds[1:]):
        inside = (t >= begin) & (t <= end)
        if inside.sum() < 2:
            continue
        segment_t, segment = t[inside], q[inside]
        if np.mean(segment) < half:
            away, back = transitions(segment_t, segment, RUNT * vdd)
            kind = "high"
        else:
            back, away = transitions(segment_t, segment, (1 - RUNT) * vdd)
            kind = "low"
        found += [(when, 0.0, kind) for when in away if np.any(back > when)]
    return sorted(found)


def shortest(found):
    if not found:
        raise measure.MeasureError("q gave no complete pulse")
    return min(share for _, share, _ in found)


def transitions(t, v, level):
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    return rises, falls


def follow(t, en, q, ck, vdd, start):
    """Enable edges after start, and for each gate whether q opened and closed in time."""
    half = vdd / 2
    on, off = transitions(t, en, half)
    on, off = on[on > start], off[off > start]
    period = float(np.median(periods(t, ck, half)[1]))
    q_rises, q_falls = transitions(t, q, half)
    misses = 0
    for edge in on:
        later = q_rises[q_rises > edge]
        if later.size == 0 or later[0] - edge > LATENCY_CYCLES * period:
            misses += 1
    for edge in off:
        after = q_rises[q_rises > edge]
        following = on[on > edge]
        limit = following[0] if following.size else t[-1]
        late = after[(after > edge + LATENCY_CYCLES * period) & (after < limit)]
        before = q_falls[(q_falls > edge) & (q_falls < limit)]
        if late.size or before.size == 0:
            misses += 1
    return on, off, misses


def phases(edges, t, ck, vdd):
    """Phase of each edge after the last rising edge of ck, as a share of the period."""
    clock_edges = measure.crossings(t, ck, vdd / 2, "rise")
    found = []
    for edge in edges:
        index = np.searchsorted(clock_edges, edge) - 1
        if index < 0 or index + 1 >= clock_edges.size:
            raise measure.MeasureError(f"enable edge at {edge:.4g} s lies outside the clock record")
        found.append((edge - clock_edges[index]) / (clock_edges[index + 1] - clock_edges[index]))
    return np.array(found)


def widest_gap(values):
    ordered = np.sort(np.mod(values, 1.0))
    if ordered.size == 0:
        raise measure.MeasureError("no phases")
    gaps = np.diff(np.concatenate((ordered, [ordered[0] + 1.0])))
    return float(gaps.max())


# CLOCK CHOICE

def survey_deck(corner, points, hold, window, name):
    """The chain held at each (band, vtune) point in turn, with the window measured at each."""
    vdd = oscillator.supply(spice.header(corner))
    changes, tune, windows = [(0, points[0][0])], [(0, points[0][1])], []
    for k, (band, vtune) in enumerate(points):
        end = SETTLE + k * hold
        windows.append((end - window, end))
        if k + 1 == len(points):
            break
        following_band, following_vtune = points[k + 1]
        if following_band != band:
            changes.append((end, following_band))
        if following_vtune != vtune:
            tune += [(end, vtune), (end + EDGE, following_vtune)]
    stop = windows[-1][1]
    lines = [
        f"* gate {name}: clock of the chain at each band and vtune",
        *survey_circuit(corner, vdd, changes, tune),
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn)",
        f"tran {STEP:.4g} {stop + 10e-12:.6g} 0 {STEP:.4g}",
        "set wr_singlescale",
        f"wrdata {name}.txt v(outp) v(outn)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", windows


def survey(corner, points, hold, window, folder, name):
    """Output clock (Hz) at every point of a survey run, as half the tank frequency.

    The tank is read because ck0 follows a band step only after the divider and converter
    delays, which would leave less of each short band hold settled.
    """
    text, windows = survey_deck(corner, points, hold, window, name)
    spice.run(text, folder, name)
    t, outp, outn = measure.read_table(Path(folder) / f"{name}.txt", columns=3,
                                       stop=windows[-1][1])
    return [measure.frequency(t, outp - outn, 0.0, start, end) / 2 for start, end in windows]


def nearest_band(clocks, target=TARGET):
    """Band whose clock at mid-window lies nearest the target, as the band search takes it."""
    values = np.asarray(clocks, dtype=float)
    if values.size != oscillator.BANDS or not np.all(np.isfinite(values)):
        raise GateError(f"the band survey needs {oscillator.BANDS} finite clocks, "
                        f"got {values.size}")
    if np.any(np.diff(values) >= 0):
        raise GateError("the survey clock does not fall with every band code")
    return int(np.argmin(np.abs(values - target)))


def tune_points(mid_clock, target=TARGET):
    """vtune staircase from mid-window towards the edge of the window on the target's side."""
    edge = oscillator.VTUNE_HIGH if mid_clock < target else oscillator.VTUNE_LOW
    count = round(abs(edge - oscillator.VTUNE_MID) / TUNE_STEP)
    return [round(oscillator.VTUNE_MID + (edge - oscillator.VTUNE_MID) * k / count, 4)
            for k in range(count + 1)]


def vtune_for(vtunes, clocks, aim=AIM):
    """vtune that gives the aimed clock, interpolated between the survey points either side.

    None when the aim lies outside the surveyed clocks.
    """
    volts = np.asarray(vtunes, dtype=float)
    values = np.asarray(clocks, dtype=float)
    if volts.size < 2 or volts.shape != values.shape:
        raise GateError("a vtune survey needs two or more matching vtunes and clocks")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(values))):
        raise GateError("the vtune survey holds a non-finite point")
    order = np.argsort(volts)
    volts, values = volts[order], values[order]
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(values) <= 0):
        raise GateError("the survey clock does not rise with vtune")
    if not values[0] <= aim <= values[-1]:
        return None
    return float(np.interp(aim, values, volts))


def pick(band, vtunes, clocks, mids, aim=AIM):
    """Band and vtune for the aim from the band survey (mids) and the band's vtune survey."""
    vtune = vtune_for(vtunes, clocks, aim)
    if vtune is not None:
        return band, vtune

    # The aim lies beyond the band's reach inside the window, so the fastest surveyed point
    # at or under it is taken instead.
    points = [(clock, band, v) for clock, v in zip(clocks, vtunes)]
    points += [(clock, code, oscillator.VTUNE_MID) for code, clock in enumerate(mids)]
    under = [point for point in points if point[0] <= aim]
    if not under:
        raise GateError(f"no surveyed clock lies at or under {aim / 1e9:.4g} GHz")
    _, band, vtune = max(under)
    return band, vtune


def choose(corner, folder):
    """Band and vtune for the aimed clock, from a band survey at mid-window and a vtune survey."""
    points = [(band, oscillator.VTUNE_MID) for band in range(oscillator.BANDS)]
    mids = survey(corner, points, BAND_HOLD, BAND_WINDOW, folder, "bands")
    band = nearest_band(mids)
    vtunes = tune_points(mids[band])
    clocks = survey(corner, [(band, v) for v in vtunes], TUNE_HOLD, TUNE_WINDOW, folder, "tune")
    return pick(band, vtunes, clocks, mids)


# DISABLE SCAN
# A second run drives the output phases from the clock path alone, with the Q dummy's input
# stages copied onto I in place of the MMD. It steps the disable of gate_en over one period of
# ck0, then bisects every pair of neighbouring phases between which a gate gives one pulse more
# or less, so a deciding window far narrower than the step cannot hide between the points.

@dataclass
class Interval:
    """Phases either side of a change of pulse count at one gate; hi may pass 1 (wrapped)."""
    gate: int
    low: float
    low_count: int
    high: float
    high_count: int
    tries: int = 0
    misses: int = 0

    def width(self, period):
        return (self.high - self.low) * period


@dataclass
class ScanEvent:
    target: tuple
    enable: float
    disable: float
    end: float
    extensions: int = 0
    phases: list = field(default_factory=list)
    counts: list = field(default_factory=list)
    shortest: list = field(default_factory=list)


def dummy_on_i(loop_lines):
    """The Q dummy's lines again on the I pair, standing in for the MMD's input stages."""
    copies = []
    for line in loop_lines:
        words = line.split()
        if not DUMMY.match(words[0]):
            continue
        renamed = [words[0] + "_i"]
        for word in words[1:]:
            low = word.lower()
            if low in ("qp", "qn"):
                word = "i" + low[1:]
            elif low.startswith("q_"):
                word = "i_" + word[2:]
            renamed.append(word)
        copies.append(" ".join(renamed))
    if not copies:
        raise GateError("pll_loop holds no Q dummy load")
    if not any(word in ("ip", "in") for line in copies for word in line.lower().split()):
        raise GateError("the Q dummy load is not connected to qp and qn")
    return copies


def scan_chain():
    """Clock path and output phases as the core connects them, the MMD replaced by a dummy."""
    loop_text = (spice.ROOT / "circuits" / "pll_loop.spice").read_text()
    core_text = (spice.ROOT / "circuits" / "pll_core.spice").read_text()
    loop_lines = _subckt(_logical(loop_text), "pll_loop")[1:-1]
    core_lines = _logical(core_text)
    parts = [line for line in loop_lines
             if line.split()[0].lower() not in LOOP_ONLY + (FEEDBACK,)]
    missing = set(CLOCK_PATH) - {FEEDBACK} - {line.split()[0].lower() for line in parts}
    if missing:
        raise GateError(f"pll_loop lacks {sorted(missing)}")
    pin_clocks(core_text)
    return ("\n".join(parts + dummy_on_i(loop_lines) + _phase_lines(core_lines)) + "\n\n"
            + "\n".join(_subckt(core_lines, PHASE_CELL)) + "\n")


def scan_deck(corner, band, vtune, rshunt=RSHUNTS[0]):
    """The steered run's text, the vectors that each pause writes and its transistors."""
    vdd = oscillator.supply(spice.header(corner))
    clocks = pin_clocks((spice.ROOT / "circuits" / "pll_core.spice").read_text())
    chain_text = scan_chain()
    found = devices(chain_text)
    recorded = (" ".join(f"v({n})" for n in PHASES) + " "
                + " ".join(f"v({clocks[n]})" for n in PHASES))
    lines = [
        "* gate scan: disable phases bisected on the clock path",
        spice.header(corner),
        f".include {spice.STDCELL}",
        spice.netlist(BLOCKS),
        "* SUPPLY",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "Rbias_en vdd bias_en 10",
        "",
        "* CLOCK PATH",
        chain_text,
        "* LOADS OUTSIDE THE CHAIN",
        "Rload_cp ibg_cp vss 12k",
        "Cload_vmid vmid vss 2p",
        *[f"Cload_{name} {name} vss 40f" for name in PHASES],
        "",
        *tuning_input([(0, f"{vtune:.6g}")]),
        "",
        "* BAND REGISTER",
        *[f"Vband{bit} bandset{bit} 0 pwl({pwl(points)})"
          for bit, points in enumerate(register([(0, band)]))],
        *[f"Xband{bit} band{bit} bandset{bit} vdd vss sg13g2_buf_2" for bit in range(4)],
        "",
        "* ENABLE",
        "* The bench places every edge of this source while the run is paused.",
        "Vscan scanset 0 pwl(0 0)",
        "Rscan scanset scan 200",
        "Xenable gate_en scan vdd vss sg13g2_buf_2",
        "Cw_gate_en gate_en vss 8f",
        "",
        f".ic v(outp)={vdd + oscillator.KICK / 2:.6g} v(outn)={vdd - oscillator.KICK / 2:.6g}",
        f".option method=trap rshunt={rshunt}",
        ".control",
        "set num_threads=1",
        *saved_nodes(found, recorded),
        "set wr_singlescale",
        f"stop when time > {SETTLE:.6g}",
        f"tran {STEP:.4g} {SCAN_STOP:.6g} 0 {STEP:.4g}",
        f"wrdata {SCAN_RECORD} {recorded}",
        spice.STEER_LINES.rstrip("\n"),
        "rusage traniter tranpoints",
        *stress.control_lines(found, SETTLE),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", recorded, found


def steer_lines(wave, end, recorded):
    """Control lines that set the enable source, run to end and write the record."""
    values = " ".join(f"{t:.12g} {v:.6g}" for t, v in wave)
    return ["delete all", f"compose scan_wave values {values}", "alter @vscan[pwl] = scan_wave",
            f"stop when time > {end:.12g}", "resume", f"wrdata {SCAN_RECORD} {recorded}"]


def read_scan_record(path):
    """Time, the four outputs and the four gate clocks of a paused scan run."""
    columns = measure.read_table(path, columns=1 + 2 * len(PHASES))
    count = len(PHASES)
    return columns[0], columns[1:1 + count], columns[1 + count:1 + 2 * count]


def edge_line(rises, before, count):
    """Intercept and slope of the last count rising edges at or before a time."""
    chosen = np.asarray(rises, dtype=float)
    chosen = chosen[chosen <= before]
    if chosen.size < count:
        raise measure.MeasureError(f"{chosen.size} clock edges before {before:.6g} s, "
                                   f"{count} needed")
    chosen = chosen[-count:]
    slope, intercept = np.polyfit(np.arange(count), chosen, 1)
    if not slope > 0:
        raise measure.MeasureError("the clock edges do not advance")
    return intercept, slope


def disable_phase(rises, when, count=SCAN_FIT):
    """Phase of a time after the clock's last rising edge, from a line through the edges
    before it, with that edge's time and the period."""
    intercept, slope = edge_line(rises, when, count)
    position = (when - intercept) / slope
    index = np.floor(position)
    return position - index, intercept + index * slope, slope


def pulses_after(found, reference):
    """High pulses (runts included) that start after the reference clock edge."""
    return sum(1 for when, _, kind in found if kind == "high" and when > reference)


def change_intervals(gate, points):
    """Every pair of neighbouring phases, the last with the first a period on, between which
    the pulse count differs. A count taken a period later is one more."""
    if len(points) < 2:
        raise GateError(f"gate {gate}: a scan needs two or more phases, got {len(points)}")
    ordered = sorted(points)
    phases = [phase for phase, _ in ordered]
    if any(not 0 <= phase < 1 for phase in phases) or len(set(phases)) != len(phases):
        raise GateError(f"gate {gate}: scan phases must be distinct and within one period")
    ordered.append((ordered[0][0] + 1, ordered[0][1] + 1))
    return [Interval(gate, low, low_count, high, high_count)
            for (low, low_count), (high, high_count) in zip(ordered[:-1], ordered[1:])
            if low_count != high_count]


def narrow(interval, phase, count):
    """The interval (or the two) left after a point at (phase, count); None if it lies outside."""
    for shift in (-1, 0, 1):
        place = phase + shift
        if interval.low < place < interval.high:
            break
    else:
        return None
    value = count + shift
    if value == interval.low_count:
        return [replace(interval, low=place)]
    if value == interval.high_count:
        return [replace(interval, high=place)]
    return [replace(interval, high=place, high_count=value, tries=0, misses=0),
            replace(interval, low=place, low_count=value, tries=0, misses=0)]


class DisableScan:
    """The events of a scan run, placed one at a time at the run's pauses."""

    def __init__(self, vdd, phases=SCAN_PHASES, resolution=SCAN_RESOLUTION, limit=SCAN_EVENTS):
        self.vdd = vdd
        self.resolution = resolution
        self.limit = limit
        self.queue = [(0, k / phases) for k in range(phases)]
        self.wave = [(0.0, 0.0)]
        self.events = []
        self.current = None
        self.intervals = None
        self.periods = [None] * len(PHASES)
        self.hold, self.close = FIRST_HOLD, FIRST_CLOSE
        self.enable_latency = self.disable_latency = 0.0
        self.aimed = None
        self.unsettled = []

    def step(self, t, outputs, clocks):
        """Time of the next pause, placing the next event if the last has closed; None when
        the scan is over."""
        now = float(t[-1])
        event = self.current
        if event is not None:
            if not self.closed(event, t, outputs, now):
                if event.extensions >= EXTENSIONS:
                    raise GateError(f"a gate still gave pulses {EXTENSIONS} extensions after the "
                                    f"disable at {event.disable:.6g} s")
                event.extensions += 1
                return now + 2 * self.periods[0]
            self.finish(event, t, outputs, clocks)
            self.current = None
        if not self.events:
            half = self.vdd / 2
            fewest = min(measure.crossings(t, clock, half, "rise").size for clock in clocks)
            if fewest < START_EDGES:
                if now >= START_LIMIT:
                    raise GateError(f"a gate clock gave {fewest} rising edges by {now:.3g} s")
                return now + START_WAIT
        target = self.next_target()
        if target is None:
            return None
        self.current = self.place(target, now, t, clocks)
        return self.current.end

    def closed(self, event, t, outputs, now):
        period = self.periods[0]
        if now < event.disable + period:
            return False
        recent = t >= now - CLOSED * period
        return all(np.max(q[recent]) < RUNT * self.vdd for q in outputs)

    def place(self, target, now, t, clocks):
        gate, phase = target
        half = self.vdd / 2
        for index, clock in enumerate(clocks):
            self.periods[index] = edge_line(measure.crossings(t, clock, half, "rise"), now,
                                            PLACE_FIT)[1]
        intercept, period = edge_line(measure.crossings(t, clocks[gate], half, "rise"), now,
                                      PLACE_FIT)
        earliest = now + SCAN_LEAD + self.hold * period
        disable = intercept + (np.ceil((earliest - intercept) / period - phase) + phase) * period
        enable = disable - self.hold * period
        self.wave += [(enable, 0.0), (enable + EDGE, self.vdd), (disable, self.vdd),
                      (disable + EDGE, 0.0)]
        return ScanEvent(target, enable, disable, disable + self.close * period)

    def finish(self, event, t, outputs, clocks):
        half = self.vdd / 2
        settled = True
        for gate, (q, clock) in enumerate(zip(outputs, clocks)):
            rises = measure.crossings(t, clock, half, "rise")
            phase, reference, period = disable_phase(rises, event.disable)
            found = pulses(t, q, clock, self.vdd, start=event.enable)
            opened = measure.crossings(t, q, half, "rise")
            opened = opened[opened > event.enable]
            if opened.size == 0:
                raise GateError(f"{PHASES[gate]} never opened for the enable at "
                                f"{event.enable:.6g} s")
            settled = settled and opened[0] <= event.disable - period
            shut = measure.crossings(t, q, half, "fall")
            self.enable_latency = max(self.enable_latency, (opened[0] - event.enable) / period)
            self.disable_latency = max(self.disable_latency, (shut[-1] - event.disable) / period)
            event.phases.append(float(phase))
            event.counts.append(pulses_after(found, reference))
            event.shortest.append(shortest(found))
        self.hold = np.ceil(self.enable_latency + HOLD_MARGIN) + 0.5
        self.close = self.disable_latency + CLOSE_MARGIN

        # A gate that opened less than a period before the disable had not settled, so the
        # event's pulses are judged but its counts are not used, and its phase is run again.
        if not settled:
            self.unsettled.append(event)
            self.queue.insert(0, event.target)
            if len(self.unsettled) > SCAN_MISSES:
                raise GateError(f"{len(self.unsettled)} disables came before every gate had "
                                f"opened")
            return
        self.events.append(event)
        if self.intervals is not None:
            for gate in range(len(PHASES)):
                self.add_point(gate, event.phases[gate], event.counts[gate],
                               event.target[0] == gate)

    def add_point(self, gate, phase, count, aimed):
        kept = []
        for interval in self.intervals:
            if interval.gate != gate:
                kept.append(interval)
                continue
            parts = narrow(interval, phase, count)
            if parts is None:
                if aimed and interval.tries and interval is self.aimed:
                    interval.misses += 1
                kept.append(interval)
            else:
                kept += parts
        self.intervals = kept

    def next_target(self):
        if self.queue:
            return self.queue.pop(0)
        if self.intervals is None:
            self.intervals = []
            for gate in range(len(PHASES)):
                points = [(event.phases[gate], event.counts[gate]) for event in self.events]
                self.intervals += change_intervals(gate, points)
        if len(self.events) + len(self.unsettled) >= self.limit:
            return None
        open_ones = [interval for interval in self.open()
                     if interval.misses < SCAN_MISSES]
        if not open_ones:
            return None
        chosen = min(open_ones, key=lambda interval: (interval.tries,
                                                       -interval.width(self.periods[interval.gate])))
        chosen.tries += 1
        self.aimed = chosen
        return chosen.gate, ((chosen.low + chosen.high) / 2) % 1.0

    def open(self):
        return [interval for interval in self.intervals or []
                if interval.width(self.periods[interval.gate]) >= self.resolution]

    def results(self):
        if not self.events or self.intervals is None:
            raise GateError("the scan ended before its phases were stepped")
        per_gate = {PHASES[gate]: [interval for interval in self.intervals if interval.gate == gate]
                    for gate in range(len(PHASES))}
        missing = [name for name, found in per_gate.items() if not found]
        if missing:
            raise GateError(f"the scan found no change of pulse count at {missing}")
        widths = [interval.width(self.periods[interval.gate]) for interval in self.intervals]
        results = {"disable_scan_events": len(self.events) + len(self.unsettled),
                   "disable_scan_changes": len(self.intervals),
                   "disable_scan_open": len(self.open()),
                   "disable_scan_width_ps": 1e12 * max(widths)}
        if not self.open():
            results["disable_scan_min_pct"] = 100 * min(min(event.shortest)
                                                        for event in self.events + self.unsettled)
        return results

    def notes(self):
        lines = []
        for interval in self.intervals or []:
            period = self.periods[interval.gate]
            lines.append(f"# scan {PHASES[interval.gate]}: {interval.low_count} to "
                         f"{interval.high_count} pulses between phases {interval.low % 1:.6f} and "
                         f"{interval.high % 1:.6f} ({1e12 * interval.width(period):.3f} ps)")
        worst = min(self.events + self.unsettled, key=lambda event: min(event.shortest),
                    default=None)
        if worst is not None:
            gate = int(np.argmin(worst.shortest))
            lines.append(f"# scan shortest: {PHASES[gate]} {100 * worst.shortest[gate]:.2f} % "
                         f"with the disable at phase {worst.phases[gate]:.6f} of its clock")
        return lines


def scan(corner, band, vtune, folder):
    """Scan figures, the worst device of the run and its note lines."""
    vdd = oscillator.supply(spice.header(corner))
    plan = None
    for rshunt in RSHUNTS:
        text, recorded, transistors = scan_deck(corner, band, vtune, rshunt)
        plan = DisableScan(vdd)

        def steer(where, plan=plan, recorded=recorded):
            end = plan.step(*read_scan_record(Path(where) / SCAN_RECORD))
            if end is None:
                return [], True
            return steer_lines(plan.wave, end, recorded), False

        try:
            _, log = spice.run(text, folder, "scan", steer=steer)
            break
        except spice.SimError as error:
            if "operating point" not in str(error).lower() or rshunt == RSHUNTS[-1]:
                raise
            print(f"# scan operating point failed with rshunt {rshunt}, trying again",
                  file=sys.stderr)
    results = plan.results()
    worst = stress.worst(log, transistors)
    return results, worst, plan.notes() + block_notes(log, transistors)


# BENCH

def read_record(path, stop):
    """Time, en, the four outputs and the four gate clocks; the record must reach stop."""
    columns = measure.read_table(path, columns=1 + 2 * len(PHASES) + 4, stop=stop)
    count = len(PHASES)
    return columns[0], columns[1], columns[2:2 + count], columns[2 + count:2 + 2 * count]


def analyse(t, en, outputs, clocks, vdd):
    toggles, band_one, _, lor, _ = slots()
    cases = {"enable": (SETTLE, band_one), "band": (band_one, lor), "lor": (lor, t[-1])}
    results = {}
    shares, events = [], 0
    by_case = {case: [] for case in cases}
    on_phases, off_phases = [], []
    for name, q, ck in zip(PHASES, outputs, clocks):
        on, off, missed = follow(t, en, q, ck, vdd, SETTLE)
        if missed:
            raise GateError(f"{name}: {missed} enable edges were not followed at q within "
                            f"{LATENCY_CYCLES} clock periods")
        events += on.size + off.size
        # the last enable opens the gate for the band steps, and the last disable is LOR
        on_phases += list(phases(on[:-1], t, ck, vdd))
        off_phases += list(phases(off[:-1], t, ck, vdd))

        found = pulses(t, q, ck, vdd, start=SETTLE)
        shares.append(shortest(found))
        for kind in ("high", "low"):
            chosen = [share for _, share, level in found if level == kind]
            if not chosen:
                raise GateError(f"{name}: q gave no {kind} pulse")
            results[f"{name}_min_{kind}_pct"] = 100 * min(chosen)
        for case, (begin, end) in cases.items():
            by_case[case] += [share for when, share, _ in found if begin <= when < end]

    planned = len(PHASES) * (EVENTS + 2)
    if events != planned:
        raise GateError(f"saw {events} enable edges at the gates, planned {planned}")
    gap = max(widest_gap(on_phases), widest_gap(off_phases))
    if gap > PHASE_GAP:
        raise GateError(f"enable phases leave a gap of {100 * gap:.1f} % of the period")
    for case, chosen in by_case.items():
        if not chosen:
            raise GateError(f"no pulse at q in the {case} case")
        results[f"{case}_min_pct"] = 100 * min(chosen)
    results["min_pulse_pct"] = 100 * min(shares)
    results["enable_phase_gap_pct"] = 100 * gap

    # clock during the enable events, and in the last ns at the neighbouring band
    half = vdd / 2
    results["clock_ghz"] = measure.frequency(t, clocks[0], half, SETTLE, band_one) / 1e9
    results["step_clock_ghz"] = measure.frequency(t, clocks[0], half, band_one + BAND_DWELL - 1e-9,
                                                  band_one + BAND_DWELL) / 1e9
    return results


def events(corner, band, vtune, folder):
    vdd = oscillator.supply(spice.header(corner))
    for rshunt in RSHUNTS:
        text, stop, transistors = deck(corner, band, vtune, rshunt)
        try:
            found, log = spice.run(text, folder, "gate")
            break
        except spice.SimError as error:
            if "operating point" not in str(error).lower() or rshunt == RSHUNTS[-1]:
                raise
            print(f"# operating point failed with rshunt {rshunt}, trying again", file=sys.stderr)
    if "event_period_ps" not in found:
        raise GateError("the run printed no clock period")
    results = analyse(*read_record(Path(folder) / "gate.txt", stop), vdd)
    if results["clock_ghz"] > TARGET / 1e9:
        raise GateError(f"band {band} at vtune {vtune:.3f} V clocked the gate at "
                        f"{results['clock_ghz']:.4f} GHz, above {TARGET / 1e9:.3g} GHz")
    return results, stress.worst(log, transistors), block_notes(log, transistors)


def run(corner, folder):
    band, vtune = choose(corner, folder)

    # the events run and the scan run side by side
    with ThreadPoolExecutor(max_workers=min(2, oscillator.jobs())) as pool:
        running = pool.submit(events, corner, band, vtune, folder)
        scanned = pool.submit(scan, corner, band, vtune, Path(folder) / "scan")
        results, worst, notes = running.result()
        scan_results, scan_worst, scan_notes = scanned.result()
    results.update(scan_results)
    results["block_device_v"] = max(worst[0], scan_worst[0])
    results.update(band=band, vtune_v=vtune, step_band=neighbour(band))
    return results, (stress.report("block_device_v", max(worst, scan_worst))
                     + notes + stress.report("scan_device_v", scan_worst) + scan_notes)


def main():
    parser = argparse.ArgumentParser(description="Output gates on the real clock path.")
    args = spice.bench_arguments(parser, "gate")
    started = time.time()
    try:
        results, notes = run(args.corner, args.run)
    except (spice.SimError, measure.MeasureError, oscillator.OscillatorError, GateError,
            stress.StressError) as error:
        print(f"gate bench failed: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(line)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"run_time_s = {time.time() - started:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
