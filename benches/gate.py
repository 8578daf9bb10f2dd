#!/usr/bin/env python3
import argparse
import sys
import time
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


def run(corner, folder):
    band, vtune = choose(corner, folder)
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
    worst = stress.worst(log, transistors)
    results["block_device_v"] = worst[0]
    if results["clock_ghz"] > TARGET / 1e9:
        raise GateError(f"band {band} at vtune {vtune:.3f} V clocked the gate at "
                        f"{results['clock_ghz']:.4f} GHz, above {TARGET / 1e9:.3g} GHz")
    results.update(band=band, vtune_v=vtune, step_band=neighbour(band))
    return results, stress.report("block_device_v", worst) + block_notes(log, transistors)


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
