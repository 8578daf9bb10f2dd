#!/usr/bin/env python3
import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from apafrac import measure, oscillator, spice, stress  # noqa: E402
from apafrac.measure import MeasureError, count_errors, cycle_counts  # noqa: E402

BLOCKS = ["vco_tank", "vco_amp", "coil", "bias", "div2_quad", "cml2cmos", "mmd_cml23",
          "mmd_tspc23", "out_gate"]
BAND = oscillator.MID_BAND
VTUNE = oscillator.VTUNE_MID
KICK = oscillator.KICK  # V, differential initial condition of the tank
LATCH_KICK = 0.02  # V, differential initial condition of the master latch
CLOCK_BIAS = 0.748  # vcb over vdd in div2_quad, from an operating point at tt, ss and ff
LATCH_DROP = 0.23  # V, load drop of the master latch with its tail shared evenly
RAMP = 0.5e-9  # s, power-up of the feedback divider and its dummy
STEP = oscillator.STEP
START_UP = 4.0e-9  # tank swing within 1 % of its final value at ss
# The converters' coupling capacitors charge to the divider's static outputs in the operating
# point and relax once the clock runs. Without mismatch at ss the pin spacing still carried
# 0.12 degrees of that at 8 ns and 0.02 degrees at 16 ns, so the window opens at 16 ns.
SETTLE = 16.0e-9
MIN_CYCLES = 6  # whole output cycles the quadrature window must hold
SETTLED_SWING = 0.05  # the tank swing may move by this share across the window
PIN_LOAD = 40e-15

# MODULI
# The player's state 0 covers the first cycle after power-up, whose count is arbitrary. It
# took 21 input periods at ss without mismatch, and the record allows 28. The cycle after it
# is not counted either. It runs with the p register's power-up state, and the retime can
# still place the edge that starts it an input period late (15 counts with p at 16 in 17 of
# 20 samples at ss, every cell counting right). State 1 repeats the power-up modulus, so the
# counted cycles hold every modulus twice whether or not the MMD gives an extra edge while
# its supply ramps.
MODULI = (16, 21, 16, 22, 21, 22)  # counted in this order, odd to even both ways
POWER_UP_MODULUS = 16
POWER_UP_PERIODS = 28
UNCOUNTED_PERIODS = 31  # the largest modulus the register can hold at power-up
LEAST_CLOCK = 2.95e9  # below the I clock of band 8 at mid-window at every corner
P_DELAY = 1.1e-9  # fdiv to the p pins, 3.3 to 3.5 input periods at 2.98 to 3.15 GHz
PATH_DELAY = 0.1e-9  # bridge and kit buffer between the player and the p pins
CODES = (POWER_UP_MODULUS, POWER_UP_MODULUS, *MODULI)
COUNT_STOP = float(f"{RAMP + (POWER_UP_PERIODS + UNCOUNTED_PERIODS + sum(CODES[1:])) / LEAST_CLOCK:.4e}")
# The sign-off's run ends after the quadrature window. Counting the moduli takes the longer
# record, 3.5 times the CPU, so it runs only when asked for.
STOP = SETTLE + 4.5e-9

# rshunt gives every node a DC path (TSPC and latch nodes float in DC). The bias cell's varactor
# outputs pass 16 Mohm pseudo-resistors, so the shunt must be far larger than that; the
# operating point of this many latches then converges on some shunts and not others, so a
# failed operating point is tried again with the next value.
RSHUNTS = ("1e12", "1e11", "1e13")
OPTIONS = ".option rshunt={rshunt} method=trap\n"
PHASES = ("ck0", "ck90", "ck180", "ck270")
CML = {"ck0": ("ip", "in"), "ck90": ("qp", "qn"), "ck180": ("in", "ip"), "ck270": ("qn", "qp")}
CURRENTS = {"osc": "VDD", "bias": "VDDB", "div": "VDDD", "phase": "VDDC", "mmd": "VDDM"}
PINS = ["p0", "p1", "p2", "p3"]
DECK_NETS = {"ip", "in", "qp", "qn", "gate_en", "ibg_mmd", "fdiv", "vss", "0", *PHASES, *PINS}


class DividerError(RuntimeError):
    pass


# NETLIST TEXT

def _nodes(words):
    """Nets of an element line, parameters left out."""
    kind = words[0][0]
    if kind == "x":
        plain = [w for w in words[1:] if "=" not in w]
        return plain[:-1], plain[-1]
    if kind in "rcl":
        return words[1:3], None
    raise DividerError(f"cannot read the nets of {words[0]}")


def _renamed(line, nets):
    """The line with its nets renamed, cell and parameters kept."""
    words = line.split()
    nodes, _ = _nodes(line.lower().split())
    return " ".join([words[0], *(nets(n) for n in nodes), *words[1 + len(nodes):]])


def _body(text, name):
    found = stress.subcircuits(text)
    if name not in found:
        raise DividerError(f"subcircuit {name} missing")
    return found[name]


def _texts(text, skip):
    """Raw text of every subcircuit of the file except skip."""
    kept, inside = [], False
    for line in stress.logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] != skip
        if inside:
            kept.append(line)
        if words[0].startswith(".ends"):
            inside = False
    return "\n".join(kept) + "\n"


def output_phases(core_text):
    """pll_core's output phases, every line of its body beyond pll_loop, on the phase supply.

    Returns the lines, with nets inside pll_core prefixed by core_, and the text of the other
    subcircuits of the file, which those lines use.
    """
    ports, body = _body(core_text, "pll_core")
    kept = [line for line in body if _nodes(line.split())[1] != "pll_loop"]
    if len(kept) == len(body):
        raise DividerError("pll_core holds no pll_loop instance")

    def nets(node):
        if node == "vdd":
            return "vddc"
        if node in DECK_NETS:
            return node
        if node in ports:
            raise DividerError(f"an output phase uses the pll_core port {node}")
        return "core_" + node

    return [_renamed(line, nets) for line in kept], _texts(core_text, "pll_core")


def feedback(loop_text):
    """The MMD instance of pll_loop and every element that loads the Q pair, on vddm.

    The Q dummy is every line that touches qp or qn, other than the divide-by-2, every line
    on a net that only those lines use, and every line on ibg_mmd and the supplies alone (the
    dummy's share of the bias mirror). Its own nets are prefixed by qdummy_.
    """
    ports, body = _body(loop_text, "pll_loop")
    parsed = [(line, *_nodes(line.split())) for line in body]
    divider = [line for line, _, cell in parsed if cell == "div2_quad"]
    mmd = [line for line, _, cell in parsed if cell == "mmd"]
    if len(divider) != 1 or len(mmd) != 1:
        raise DividerError(f"pll_loop holds {len(divider)} div2_quad and {len(mmd)} mmd instances")
    shared = {"qp", "qn", "vdd", "vss", "0", "ibg_mmd"}
    dummy = {line for line, nodes, _ in parsed
             if line not in divider and {"qp", "qn"} & set(nodes)}
    if not dummy:
        raise DividerError("pll_loop holds no load on the Q pair")
    dummy |= {line for line, nodes, _ in parsed
              if "ibg_mmd" in nodes and set(nodes) <= {"ibg_mmd", "vdd", "vss", "0"}}
    while True:
        private = {n for line, nodes, _ in parsed if line in dummy for n in nodes} - shared
        joined = {line for line, nodes, _ in parsed
                  if line not in dummy and private & set(nodes)}
        if not joined:
            break
        dummy |= joined
    outside = private & ({n for line, nodes, _ in parsed if line not in dummy for n in nodes}
                         | set(ports))
    if outside:
        raise DividerError(f"the Q dummy reaches {sorted(outside)} beyond itself")

    def nets(node, dummy_line=True):
        if node == "vdd":
            return "vddm"
        if node in shared or not dummy_line:
            if node not in DECK_NETS:
                raise DividerError(f"the MMD instance uses {node}, which the bench lacks")
            return node
        return "qdummy_" + node

    mmd_line = _renamed(mmd[0], lambda n: nets(n, dummy_line=False))
    return mmd_line, [_renamed(line, nets) for line, _, _ in parsed if line in dummy]


def gates(lines, library_text):
    """For each pin, the out_gate that drives it, as (instance, clock input node)."""
    library = stress.subcircuits(library_text)
    if "out_gate" not in library:
        raise DividerError("out_gate missing from the netlist")
    names = library["out_gate"][0]
    found = {}

    def expand(line, prefix, ports):
        words = line.lower().split()
        if words[0][0] != "x":
            return
        nodes, cell = _nodes(words)
        nodes = [ports.get(n, n if n in ("0", "gnd") or not prefix else prefix + n) for n in nodes]
        name = prefix + words[0]
        if cell == "out_gate":
            pins = dict(zip(names, nodes))
            if pins["q"] in found:
                raise DividerError(f"two output gates drive {pins['q']}")
            found[pins["q"]] = (name, pins["ck"])
        elif cell in library:
            inner = dict(zip(library[cell][0], nodes))
            for child in library[cell][1]:
                expand(child, name + ".", inner)

    for line in lines:
        expand(line, "", {})
    if sorted(found) != sorted(PHASES):
        raise DividerError(f"output gates drive {sorted(found)}, expected {list(PHASES)}")
    return {pin: found[pin] for pin in PHASES}


def product_netlist(netlist_text):
    """Blocks, with any that the given netlist lacks taken from circuits/."""
    missing = [b for b in BLOCKS if b not in stress.subcircuits(netlist_text)]
    for block in missing:
        netlist_text += "\n" + (spice.ROOT / "circuits" / f"{block}.spice").read_text()
    return netlist_text, missing


# DECK

def state_file(codes):
    """d_state table that steps through codes once and then holds the last one."""
    lines = []
    for state, code in enumerate(codes):
        bits = " ".join(f"{(code - 16) >> bit & 1}s" for bit in (3, 2, 1, 0))
        lines.append(f"{state} {bits} 0 -> {min(state + 1, len(codes) - 1)}")
    return "\n".join(lines) + "\n"


def start(vdd, kick=KICK, latch_kick=LATCH_KICK):
    """Initial conditions: the tank, the clock coupling nodes and the master latch."""
    vcb = CLOCK_BIAS * vdd
    latch = vdd - LATCH_DROP
    return (f".ic v(outp)={vdd + kick / 2:.6g} v(outn)={vdd - kick / 2:.6g}\n"
            f".ic v(xdiv.vcb)={vcb:.6g} v(xdiv.ckp)={vcb + kick / 2:.6g} "
            f"v(xdiv.ckn)={vcb - kick / 2:.6g}\n"
            f".ic v(xdiv.mp)={latch + latch_kick / 2:.6g} "
            f"v(xdiv.mn)={latch - latch_kick / 2:.6g}\n")


OSCILLATOR = [
    "XBIAS en ibg_cp ibg_vco ibg_cml ibg_mmd vmid vvar0 vvar1 vvar2 vddb vss bias",
    "XAMP outp outn ibg_vco itail vdd vss vco_amp",
    "XTANK outp outn vtune band0 band1 band2 band3 itail vvar0 vvar1 vvar2 vdd vss vco_tank",
    "XCOIL vdd outp outn vdd vss coil",
]
DIVIDER = "XDIV outp outn ibg_cml ip in qp qn vddd vss div2_quad"


def parts(core_text, loop_text):
    """Instance lines of the project's blocks in netlist order, and the subcircuits they add."""
    phases, core_cells = output_phases(core_text)
    mmd_line, dummy = feedback(loop_text)
    return {"oscillator": OSCILLATOR, "divider": [DIVIDER], "phases": phases, "mmd": [mmd_line],
            "dummy": dummy}, core_cells


def terminals(devices):
    """Drain, gate and source nodes of the checked devices, ground left out."""
    return sorted({n for _, drain, gate, source, _ in devices for n in (drain, gate, source)}
                  - {"0"})


def saved(pins):
    """Vectors written out: I and Q, converter outputs, pins, tank, fdiv, p, supplies."""
    nodes = ["ip", "in", "qp", "qn", *(pins[p][1] for p in PHASES), *PHASES, "outp", "outn",
             "fdiv", *PINS]
    return [f"v({n})" for n in nodes] + [f"i({CURRENTS[k]})" for k in CURRENTS]


def deck(header_text, netlist_text, core_text, loop_text, stop=STOP, band=BAND, vtune=VTUNE,
         kick=KICK, name="divider", rshunt=RSHUNTS[0]):
    vdd = oscillator.supply(header_text)
    blocks, core_cells = parts(core_text, loop_text)
    library = netlist_text + core_cells + (spice.ROOT / "circuits" / "mmd.spice").read_text()
    pins = gates(blocks["phases"], library)
    devices = stress.flatten(library, [line for group in blocks.values() for line in group])
    vectors = saved(pins)
    bits = "".join(f"Vband{b} band{b} 0 {vdd if (band >> b) & 1 else 0}\n" for b in range(4))
    text = f"""{name}: div2_quad driven by the tank, loaded by its real next stages
{header_text}
.include {spice.STDCELL}
{netlist_text}
{core_cells}
{spice.levels(["mmd"])}
{OPTIONS.format(rshunt=rshunt)}
* SUPPLIES
* Oscillator, bias, divider, output phases and feedback divider have sources of their own,
* so that their power reads apart.
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}
* The feedback divider and its Q dummy power up while the oscillator starts, because the
* operating point with the MMD's flops and latches powered failed to converge.
VDDM vddm 0 pwl(0 0 {RAMP:.4g} {vdd})
VSS vss 0 0
Ren vddb en 10k
Vgate gate_set 0 {vdd}
Rgate gate_set gate_en 1k
{bits}
* TUNING INPUT, held
Vtune tuneset 0 {vtune}
Rtune tuneset vtune 200
Ctune vtune vss 1.4p

* OSCILLATOR, as in pll_loop
{chr(10).join(blocks["oscillator"])}
* stand-ins for the pump's mirror input and the filter preset
Rload_cp ibg_cp vss 12k
Cload_vmid vmid vss 2p

* QUADRATURE DIVIDER
{DIVIDER}

* OUTPUT PHASES, as in pll_core
* They stand ahead of the MMD, because a mismatch run draws each device's values in netlist
* order. An edit of the MMD then leaves the converters' draws as they were.
{chr(10).join(blocks["phases"])}
{"".join(f"Cpin_{p} {p} vss {PIN_LOAD * 1e15:g}f{chr(10)}" for p in PHASES)}
* FEEDBACK DIVIDER AND Q DUMMY, as in pll_loop
{blocks["mmd"][0]}
Cw_fdiv fdiv vss 10f
{chr(10).join(blocks["dummy"])}

* MODULUS PLAYER
* One state of divider_moduli.txt per rising edge of fdiv, taken through a kit buffer. The
* logic supply comes through 1 ohm and a decoupling capacitor, as in the MMD bench.
Vlog vlog_set 0 {vdd}
Rlog vlog_set vdd_log 1
Clog vdd_log vss 20p
Xfdiv_buffer fdiv_buffer fdiv vdd_log vss sg13g2_buf_1
Vlow low 0 0
ain [fdiv_buffer low] [fdiv_d low_d] to_digital
.model to_digital adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)
aplay [low_d] fdiv_d null [pd3 pd2 pd1 pd0] player
.model player d_state(clk_delay={P_DELAY - PATH_DELAY:.4g} reset_delay=10p state_file="divider_moduli.txt" reset_state=0)
aout [pd3 pd2 pd1 pd0] [pa3 pa2 pa1 pa0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
{"".join(f"Xp_buffer{k} p{k} pa{k} vdd_log vss sg13g2_buf_2{chr(10)}Cp{k} p{k} vss 4f{chr(10)}" for k in range(4))}
* START
* The tank starts {kick * 1e3:g} mV apart and the master latch {LATCH_KICK * 1e3:g} mV apart.
* The clock coupling nodes start the same {kick * 1e3:g} mV apart around vcb, so both coupling
* capacitors hold equal charge. With the tank alone set, their unequal charge decayed
* over 5 ns (20 kohm, 0.24 pF) and read as 0.7 degrees of quadrature error in the window.
{start(vdd, kick)}.control
set num_threads=1
* every node that a checked device touches, and the record
save {" ".join(dict.fromkeys([*(f"v({n})" for n in terminals(devices)), *vectors]))}
tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}
{chr(10).join(stress.control_lines(devices, START_UP))}
wrdata {name}.txt {" ".join(vectors)}
.endc
.end
"""
    return text, devices, pins


# MEASUREMENTS

def window_edges(t, v, start, stop, edge):
    found = measure.crossings(t, v, 0.0, edge)
    return found[(found >= start) & (found <= stop)]


def quadrature(t, i, q, start, stop, min_cycles=MIN_CYCLES):
    """Spacings (degrees) between successive zero crossings of I and Q over [start, stop].

    The crossings must alternate I, Q, I, Q, and Q must lag I. Returns the spacings in time
    order and the mean period.
    """
    events = []
    for wave, label in ((i, "I"), (q, "Q")):
        for edge, sign in (("rise", "+"), ("fall", "-")):
            events += [(x, label + sign) for x in window_edges(t, wave, start, stop, edge)]
    events.sort()
    rises = np.array([x for x, e in events if e == "I+"])
    if rises.size < min_cycles + 1:
        raise MeasureError(f"too few I cycles in the window ({max(rises.size - 1, 0)}, "
                           f"need {min_cycles})")
    order = [e for _, e in events]
    pairs = list(zip(order[:-1], order[1:]))
    lagging = {"I+": "Q+", "Q+": "I-", "I-": "Q-", "Q-": "I+"}
    leading = {"I+": "Q-", "Q-": "I-", "I-": "Q+", "Q+": "I+"}
    if not all(lagging[a] == b for a, b in pairs):
        if all(leading[a] == b for a, b in pairs):
            raise MeasureError("Q leads I by 90 degrees: I and Q swapped, or one of them inverted")
        raise MeasureError(f"I and Q crossings do not alternate: {' '.join(order[:16])}")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    times = np.array([x for x, _ in events])
    return np.diff(times) / period * 360.0, period


def phase_gaps(t, waves, level, start, stop, min_cycles=MIN_CYCLES):
    """Spacings (degrees) between rising edges of ck0, ck90, ck180, ck270, one row a cycle.

    Column k runs from phase k to phase k + 1, the last one back to the next ck0.
    """
    events = []
    for k, wave in enumerate(waves):
        events += [(x, k) for x in window_edges(t, np.asarray(wave) - level, start, stop, "rise")]
    events.sort()
    order = [k for _, k in events]
    first = order.index(0) if 0 in order else len(order)
    order, events = order[first:], events[first:]
    if any(b != (a + 1) % 4 for a, b in zip(order[:-1], order[1:])):
        raise MeasureError(f"output phases out of order: {order[:16]}")
    cycles = (len(order) - 1) // 4
    if cycles < min_cycles:
        raise MeasureError(f"too few output phase cycles in the window ({cycles})")
    times = np.array([x for x, _ in events])[:4 * cycles + 1]
    period = (times[-1] - times[0]) / cycles
    return (np.diff(times) / period * 360.0).reshape(cycles, 4)


def quad_error(spacings):
    spacings = np.asarray(spacings, dtype=float)
    if spacings.size < 4:
        raise MeasureError("too few spacings")
    return float(np.max(np.abs(spacings - 90.0)))


def least_peak(t, v, start, stop):
    """Least |v| peak over the half-cycles between zero crossings inside the window."""
    t, v = np.asarray(t), np.asarray(v)
    marks = np.sort(np.concatenate([window_edges(t, v, start, stop, "rise"),
                                    window_edges(t, v, start, stop, "fall")]))
    if marks.size < 3:
        raise MeasureError("too few zero crossings for the swing")
    peaks = []
    for a, b in zip(marks[:-1], marks[1:]):
        inside = (t > a) & (t < b)
        if np.any(inside):
            peaks.append(np.max(np.abs(v[inside])))
    return float(min(peaks))


def duty(t, v, level, start, stop, min_cycles=MIN_CYCLES):
    """Mean high share (%) of whole cycles between rising crossings of level in the window."""
    rises = window_edges(t, np.asarray(v) - level, start, stop, "rise")
    falls = window_edges(t, np.asarray(v) - level, start, stop, "fall")
    if rises.size < min_cycles + 1:
        raise MeasureError(f"too few output cycles in the window ({max(rises.size - 1, 0)})")
    shares = []
    for a, b in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > a) & (falls < b)]
        if inside.size != 1:
            raise MeasureError(f"output does not toggle once a cycle near {a:.4g} s")
        shares.append((inside[0] - a) / (b - a))
    return 100.0 * float(np.mean(shares))


def delay(t, wave, ck, level, start, stop):
    """Mean time from each rising zero crossing of wave to the next rising crossing of ck."""
    inputs = window_edges(t, wave, start, stop, "rise")
    outputs = window_edges(t, np.asarray(ck) - level, start, stop, "rise")
    if inputs.size < 2 or outputs.size < 2:
        raise MeasureError("too few converter edges for the delay")
    later = np.searchsorted(outputs, inputs, side="right")
    inside = later < outputs.size
    return float(np.mean(outputs[later[inside]] - inputs[inside]))


def settled(t, diff, start, stop, share=SETTLED_SWING):
    """The tank swing in the first and last thirds of the window agree within share."""
    third = (stop - start) / 3
    first = least_peak(t, diff, start, start + third)
    last = least_peak(t, diff, stop - third, stop)
    if abs(last - first) > share * max(first, last):
        raise MeasureError(f"oscillator not settled: swing {first:.3f} V early in the window, "
                           f"{last:.3f} V late")
    return first, last


# COUNTING

def played(edge_count, start_index, codes):
    """Modulus of each cycle that starts at divider edge start_index, start_index + 1, ...

    Edges are counted from 0. The player gives codes[k + 1] after edge k, the MMD registers it
    on the fall of fdiv that follows, and the cycle that starts at edge k + 1 runs with it.
    Past the table the last code is held. The cycle that starts at edge 0 runs with the
    register's power-up state, so it has no modulus here.
    """
    if start_index < 1:
        raise MeasureError("the cycle that starts at the first divider edge has no played modulus")
    index = np.arange(start_index, start_index + edge_count)
    return np.asarray(codes)[np.minimum(index, len(codes) - 1)]


def first_cell(t, i, fdiv, p_bits, vdd, start, codes):
    """Counts of every fdiv cycle from the second edge after start on, against the moduli
    played and seen at the pins.

    Every modulus of codes must be counted at least twice, so a short record fails.
    """
    edges = measure.crossings(t, fdiv, vdd / 2, "rise")
    after = np.nonzero(edges >= start)[0][1:]
    if after.size < 2:
        raise MeasureError(f"{after.size} fdiv edges after {start:.3g} s and the first one")
    first = after[0]
    used = edges[first:]
    last = min(used.size - 1, len(codes) - first)
    if last < 1:
        raise MeasureError("the record ends before the moduli are played")
    used = used[:last + 1]
    moduli = played(used.size - 1, first, codes)
    for modulus in sorted(set(codes[1:])):
        if np.count_nonzero(moduli == modulus) < 2:
            raise MeasureError(f"the record holds {np.count_nonzero(moduli == modulus)} cycles of "
                               f"modulus {modulus} after start-up, need 2")
    clock = measure.crossings(t, i, 0.0, "rise")
    counts = cycle_counts(clock, used)
    # The register takes p in the cycle before the one it sets, so p is read half an input
    # period before the edge that starts each counted cycle.
    period = (clock[-1] - clock[0]) / (clock.size - 1)
    at = used[:-1] - period / 2
    seen = 16 + sum((np.interp(at, t, bit) > vdd / 2).astype(int) << k
                    for k, bit in enumerate(p_bits))
    if not np.array_equal(seen, moduli):
        raise MeasureError(f"the moduli at the p pins {seen.tolist()} are not those played "
                           f"{moduli.tolist()}")
    return counts, moduli


def analyse(path, vdd, vectors, start, stop, codes=CODES,
            count_start=START_UP, count=True):
    columns = measure.read_table(path, columns=2 * len(vectors), stop=stop)
    t = columns[0]
    wave = dict(zip(vectors, columns[1::2]))
    names = iter(vectors)
    buffers = {n: wave[next(names)] for n in ("ip", "in", "qp", "qn")}
    converters = [wave[next(names)] for _ in PHASES]
    pins = [wave[next(names)] for _ in PHASES]
    tank = wave[next(names)] - wave[next(names)]
    fdiv = wave[next(names)]
    p_bits = [wave[next(names)] for _ in PINS]
    current = {k: -wave[f"i({CURRENTS[k]})"] for k in CURRENTS}
    i = buffers["ip"] - buffers["in"]
    q = buffers["qp"] - buffers["qn"]
    settled(t, tank, start, stop)
    spacings, period = quadrature(t, i, q, start, stop)
    inputs = [buffers[a] - buffers[b] for a, b in (CML[p] for p in PHASES)]
    pin_duties = [duty(t, v, vdd / 2, start, stop) for v in pins]
    cvt_duties = [duty(t, v, vdd / 2, start, stop) for v in converters]
    delays = [delay(t, d, ck, vdd / 2, start, stop) for d, ck in zip(inputs, converters)]
    figures = {
        "quad_error_deg": quad_error(phase_gaps(t, pins, vdd / 2, start, stop)),
        "converter_quad_error_deg": quad_error(phase_gaps(t, converters, vdd / 2, start, stop)),
        "buffer_quad_error_deg": quad_error(spacings),
        "div_swing_mv": 1e3 * min(least_peak(t, i, start, stop), least_peak(t, q, start, stop)),
        "duty_min_pct": min(pin_duties),
        "duty_max_pct": max(pin_duties),
        "cvt_duty_min_pct": min(cvt_duties),
        "cvt_duty_max_pct": max(cvt_duties),
        "cvt_delay_min_ps": 1e12 * min(delays),
        "cvt_delay_max_ps": 1e12 * max(delays),
        "fout_ghz": 1e-9 / period,
        "tank_swing_v": least_peak(t, tank, start, stop),
        "spacing_mean_deg": float(np.mean(spacings)),
    }
    for name, drawn in current.items():
        figures[f"{name}_power_mw"] = measure.mean_power(t, drawn, vdd, start, stop) * 1e3
    if count:
        counts, moduli = first_cell(t, i, fdiv, p_bits, vdd, count_start, codes)
        figures["first_cell_count_errors"] = count_errors(counts, moduli)
        figures["first_cell_cycles"] = counts.size
    return figures


def simulate(header_text, netlist_text, core_text, loop_text, folder, stop, codes):
    """Run the deck, trying the next shunt when the operating point fails."""
    (Path(folder) / "divider_moduli.txt").write_text(state_file(codes))
    for rshunt in RSHUNTS:
        text, devices, pins = deck(header_text, netlist_text, core_text, loop_text, stop=stop,
                                   rshunt=rshunt)
        try:
            _, log = spice.run(text, folder, "divider")
            return log, devices, pins
        except spice.SimError as error:
            if "operating point" not in str(error).lower() or rshunt == RSHUNTS[-1]:
                raise
            print(f"# operating point failed with rshunt {rshunt}, trying again", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="Quadrature divider under its real loads")
    parser.add_argument("--settle", type=float, default=SETTLE)
    parser.add_argument("--stop", type=float, default=None,
                        help=f"end of the record (default {STOP:.4g} s, {COUNT_STOP:.4g} s with --count)")
    parser.add_argument("--count", action="store_true",
                        help="also count the first cell's moduli 16, 21 and 22 over a longer record")
    args = spice.bench_arguments(parser, "divider")
    if args.stop is None:
        args.stop = COUNT_STOP if args.count else STOP
    if not START_UP < args.settle < args.stop:
        parser.error(f"the window needs {START_UP} < settle ({args.settle}) < stop ({args.stop})")
    folder = args.run
    started = time.time()
    codes = CODES
    try:
        header_text = spice.header(args.corner)
        vdd = oscillator.supply(header_text)
        netlist_text, added = product_netlist(spice.netlist(BLOCKS))
        core_text = (spice.ROOT / "circuits" / "pll_core.spice").read_text()
        loop_text = (spice.ROOT / "circuits" / "pll_loop.spice").read_text()
        log, devices, pins = simulate(header_text, netlist_text, core_text, loop_text, folder,
                                      args.stop, codes)
        figures = analyse(folder / "divider.txt", vdd, saved(pins), args.settle, args.stop, codes,
                          count=args.count)
        found = stress.worst(log, devices)
    except (spice.SimError, MeasureError, oscillator.OscillatorError, DividerError,
            stress.StressError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1
    if added:
        print(f"# {', '.join(added)} taken from circuits/, because the given netlist lacks it")
    print("# quad_error_deg is the worst spacing at the clock pins (q of each out_gate, 40 fF); "
          "buffer_quad_error_deg and converter_quad_error_deg are for information")
    if args.count:
        print(f"# moduli played after power-up: {' '.join(str(m) for m in codes[1:])}")
    else:
        print("# the first cell's moduli are not counted in this run (see --count)")
    for line in stress.report("divider", found):
        print(line)
    figures["block_device_v"] = found[0]
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"run_time_s = {time.time() - started:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
