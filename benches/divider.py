#!/usr/bin/env python3
import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from apafrac import measure, oscillator, spice  # noqa: E402
from apafrac.measure import MeasureError  # noqa: E402

BLOCKS = ["vco_tank", "vco_amp", "coil", "bias", "div2_quad", "cml2cmos", "mmd_cml23",
          "mmd_tspc23"]
BAND = oscillator.MID_BAND
VTUNE = oscillator.VTUNE_MID
KICK = oscillator.KICK  # V, differential initial condition of the tank
LATCH_KICK = 0.02  # V, differential initial condition of the master latch
CLOCK_BIAS = 0.748  # vcb over vdd in div2_quad, from an operating point at tt, ss and ff
LATCH_DROP = 0.23  # V, load drop of the master latch with its tail shared evenly
RAMP = 0.5e-9  # s, power-up of the feedback divider and its dummy
STEP = oscillator.STEP
# The converters' coupling capacitors charge to the divider's static outputs in the operating
# point and relax with about 1.2 ns once the clock runs. With the window at 5 ns the phase
# spacing at the converter outputs still carried 0.9 degrees of that at ss without mismatch.
SETTLE = 8.0e-9  # oscillator start-up, amplitude loop, divider and converters settle
STOP = 11.0e-9  # planned end of the record
MODULUS = 24  # N of the feedback divider, held for the run (p = N - 16)
MIN_CYCLES = 6  # whole output cycles the window must hold
SETTLED_SWING = 0.05  # the tank swing may move by this share across the window
# rshunt gives every node a DC path (TSPC and latch nodes float in DC). The bias cell's varactor
# outputs pass 16 Mohm pseudo-resistors, so the shunt must be far larger than that; the
# operating point of this many latches then converges on some shunts and not others, so a
# failed operating point is tried again with the next value.
RSHUNTS = ("1e12", "1e11", "1e13")
OPTIONS = ".option rshunt={rshunt} method=trap\n"
SAVED = ["ip", "in", "qp", "qn", "ck0", "ck90", "ck180", "ck270", "outp", "outn", "fdiv"]
CURRENTS = ["VDDD", "VDDC"]
PHASES = ("0", "90", "180", "270")


class DividerError(RuntimeError):
    pass


# DECK

def modulus_bits(modulus):
    if not 16 <= modulus <= 31:
        raise DividerError(f"modulus {modulus} outside 16..31")
    return [(modulus - 16) >> b & 1 for b in range(4)]


# The bench's cells leave out out_gate, so each converter drives the gate's clock input as it is
# drawn: the first inverter of out_gate (1.5 um and 3 um, 1 fF of wire), and that inverter's
# own load, the second one (3 um and 6 um) with about the 25 fF that its output drives. Against
# the drawn out_gate with 40 fF (--real-gate) the converter duty moved by 0.08% and the output
# phase spacing by 0.03 degrees at ss and tt.
GATE_INPUT = ("XMg{name}1 gka{name} {ck} vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p "
              "ad=0.51p ps=3.68u pd=3.68u\n"
              "XMg{name}2 gka{name} {ck} vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p "
              "ps=6.68u pd=6.68u\n"
              "XMg{name}3 gkp{name} gka{name} vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p "
              "ad=1.02p ps=6.68u pd=6.68u\n"
              "XMg{name}4 gkp{name} gka{name} vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p "
              "ad=2.04p ps=12.68u pd=12.68u\n"
              "Cg{name}a gka{name} vss 1f\n"
              "Cg{name}p gkp{name} vss 25f\n")
REAL_GATE = "xgate{name} {ck} gate_en q{name} vdd vss out_gate\nCq{name} q{name} vss 40f\n"


def phase(name, inp, inn, ck, real_gate=False):
    """An output phase as in pll_core: converter, gate and 40 fF, the gate enabled."""
    gate = (REAL_GATE if real_gate else GATE_INPUT).format(name=name, ck=ck)
    return f"xcvt{name} {inp} {inn} {ck} {ck}_opp vddc vss cml2cmos\n{gate}Cw_{ck} {ck} vss 5f\n"


CELL_PORTS = {"inp": "qp", "inn": "qn", "p": "vss", "modin": "vss", "modout": "q_modout",
              "outp": "q_outp", "outn": "q_outn", "ibias": "ibg_mmd", "vdd": "vddm", "vss": "vss"}


def dummy_cell(netlist_text):
    """The Q pair's dummy of the first MMD cell, connected as in pll_loop."""
    ports = oscillator.ports(netlist_text, "mmd_cml23")
    if sorted(ports) != sorted(CELL_PORTS):
        raise DividerError(f"mmd_cml23 ports changed to {ports}: update the Q dummy in the "
                           f"divider bench and in pll_loop")
    return "xq_cell " + " ".join(CELL_PORTS[p] for p in ports) + " mmd_cml23\n"


def start(vdd, kick=KICK, latch_kick=LATCH_KICK):
    """Initial conditions: the tank, the clock coupling nodes and the master latch."""
    vcb = CLOCK_BIAS * vdd
    latch = vdd - LATCH_DROP
    return (f".ic v(outp)={vdd + kick / 2:.6g} v(outn)={vdd - kick / 2:.6g}\n"
            f".ic v(xdiv.vcb)={vcb:.6g} v(xdiv.ckp)={vcb + kick / 2:.6g} "
            f"v(xdiv.ckn)={vcb - kick / 2:.6g}\n"
            f".ic v(xdiv.mp)={latch + latch_kick / 2:.6g} "
            f"v(xdiv.mn)={latch - latch_kick / 2:.6g}\n")


def deck(header_text, netlist_text, stop=STOP, band=BAND, vtune=VTUNE, kick=KICK,
         modulus=MODULUS, name="divider", real_gate=False, rshunt=RSHUNTS[0]):
    vdd = oscillator.supply(header_text)
    bits = "".join(f"Vband{b} band{b} 0 {vdd if (band >> b) & 1 else 0}\n" for b in range(4))
    pbits = "".join(f"Vp{b} p{b} 0 {vdd * v}\n" for b, v in enumerate(modulus_bits(modulus)))
    return f"""{name}: div2_quad driven by the tank, loaded by its real next stages
{header_text}
{netlist_text}
{spice.levels(["mmd"])}
{OPTIONS.format(rshunt=rshunt)}
* SUPPLIES
* The divider and the four output converters have their own sources of the same voltage, so
* that their power reads apart.
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}
* The feedback divider and its Q dummy power up while the oscillator starts, because the
* operating point with the MMD's flops and latches powered failed to converge.
VDDM vddm 0 pwl(0 0 {RAMP:.4g} {vdd})
VSS vss 0 0
Ren vddb en 10k
Ven gate_en 0 {vdd}
{bits}{pbits}
* TUNING INPUT, held
Vtune tuneset 0 {vtune}
Rtune tuneset vtune 200
Ctune vtune vss 1.4p

* OSCILLATOR, as in pll_loop
XBIAS en ibg_cp ibg_vco ibg_cml ibg_mmd vmid vvar0 vvar1 vvar2 vddb vss bias
XAMP outp outn ibg_vco itail vdd vss vco_amp
XTANK outp outn vtune band0 band1 band2 band3 itail vvar0 vvar1 vvar2 vdd vss vco_tank
XCOIL vdd outp outn vdd vss coil
* stand-ins for the pump's mirror input and the filter preset
Rload_cp ibg_cp vss 12k
Cload_vmid vmid vss 2p

* QUADRATURE DIVIDER
XDIV outp outn ibg_cml ip in qp qn vddd vss div2_quad

* OUTPUT PHASES
* They stand ahead of the MMD, because a mismatch run draws each device's values in netlist
* order. An edit of the MMD then leaves the converters' draws as they were.
{phase("0", "ip", "in", "ck0", real_gate)}{phase("180", "in", "ip", "ck180", real_gate)}
{phase("90", "qp", "qn", "ck90", real_gate)}{phase("270", "qn", "qp", "ck270", real_gate)}
* I: FEEDBACK DIVIDER, FIRST CELL AND RETIME CONVERTER INSIDE
XMMD ip in p0 p1 p2 p3 ibg_mmd fdiv vddm vss mmd
Cw_fdiv fdiv vss 10f

* Q: DUMMY OF THE FIRST CELL AND RETIME CONVERTER, AS IN PLL_LOOP
* The dummy cell divides by 2 (p and modin low), shares ibg_mmd with the live cell and its
* outputs go nowhere.
{dummy_cell(netlist_text)}xq_cvt qp qn q_clkr q_clkr_opp vddm vss cml2cmos

* START
* The tank starts {kick * 1e3:g} mV apart and the master latch {LATCH_KICK * 1e3:g} mV apart.
* The clock coupling nodes start the same {kick * 1e3:g} mV apart around vcb, so both coupling
* capacitors hold equal charge. With the tank alone set, their unequal charge decayed
* over 5 ns (20 kohm, 0.24 pF) and read as 0.7 degrees of quadrature error in the window.
* vcb starts at the resistor ratio, within 2 mV of its operating point at every corner.
{start(vdd, kick)}.control
set num_threads=1
save {" ".join(f"v({n})" for n in SAVED)} {" ".join(f"i({n})" for n in CURRENTS)}
tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}
wrdata {name}.txt {" ".join(f"v({n})" for n in SAVED)} {" ".join(f"i({n})" for n in CURRENTS)}
.endc
.end
"""


# MEASUREMENTS

def window_edges(t, v, start, stop, edge):
    found = measure.crossings(t, v, 0.0, edge)
    return found[(found >= start) & (found <= stop)]


def quadrature(t, i, q, start, stop, min_cycles=MIN_CYCLES):
    """Spacings (degrees) between successive zero crossings of I and Q over [start, stop].

    The crossings must alternate I, Q, I, Q, and Q must lag I: an I rise is followed by a Q
    rise, an I fall by a Q fall. The four spacings of a cycle, I rise to Q rise, Q rise to
    I fall, I fall to Q fall and Q fall to I rise, are each 90 degrees in a perfect divider.
    Returns the spacings in time order and the mean period. Swapped or stopped phases raise.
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
        raise MeasureError(f"too few converter cycles in the window ({max(rises.size - 1, 0)})")
    shares = []
    for a, b in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > a) & (falls < b)]
        if inside.size != 1:
            raise MeasureError(f"converter output does not toggle once a cycle near {a:.4g} s")
        shares.append((inside[0] - a) / (b - a))
    return 100.0 * float(np.mean(shares))


def cmos_spacings(t, waves, level, start, stop, min_cycles=MIN_CYCLES):
    """Spacings (degrees) between the rising edges of ck0, ck90, ck180, ck270 in that order."""
    events = []
    for k, wave in enumerate(waves):
        events += [(x, k) for x in window_edges(t, np.asarray(wave) - level, start, stop, "rise")]
    events.sort()
    order = [k for _, k in events]
    first = order.index(0) if 0 in order else len(order)
    order, events = order[first:], events[first:]
    if len(order) < 4 * min_cycles:
        raise MeasureError(f"too few output phase edges ({len(order)})")
    if any(b != (a + 1) % 4 for a, b in zip(order[:-1], order[1:])):
        raise MeasureError(f"output phases out of order: {order[:16]}")
    times = np.array([x for x, _ in events])
    zeros = times[0::4]
    period = (zeros[-1] - zeros[0]) / (zeros.size - 1)
    return np.diff(times) / period * 360.0


def delay(t, wave, ck, level, start, stop):
    """Mean time from each rising zero crossing of wave to the next rising crossing of ck."""
    inputs = window_edges(t, wave, start, stop, "rise")
    outputs = window_edges(t, np.asarray(ck) - level, start, stop, "rise")
    if inputs.size < 2 or outputs.size < 2:
        raise MeasureError("too few converter edges for the delay")
    later = np.searchsorted(outputs, inputs, side="right")
    inside = later < outputs.size
    return float(np.mean(outputs[later[inside]] - inputs[inside]))


def worst(cml, cmos):
    return max(cml, cmos)


def settled(t, diff, start, stop, share=SETTLED_SWING):
    """The tank swing in the first and last thirds of the window agree within share."""
    third = (stop - start) / 3
    first = least_peak(t, diff, start, start + third)
    last = least_peak(t, diff, stop - third, stop)
    if abs(last - first) > share * max(first, last):
        raise MeasureError(f"oscillator not settled: swing {first:.3f} V early in the window, "
                           f"{last:.3f} V late")
    return first, last


def analyse(path, vdd, start, stop):
    columns = measure.read_table(path, columns=2 * (len(SAVED) + len(CURRENTS)), stop=stop)
    t = columns[0]
    wave = {n: columns[2 * k + 1] for k, n in enumerate(SAVED)}
    current = {n: -columns[2 * (len(SAVED) + k) + 1] for k, n in enumerate(CURRENTS)}
    i = wave["ip"] - wave["in"]
    q = wave["qp"] - wave["qn"]
    tank = wave["outp"] - wave["outn"]
    settled(t, tank, start, stop)
    spacings, period = quadrature(t, i, q, start, stop)
    cks = [wave["ck" + n] for n in PHASES]
    duties = [duty(t, v, vdd / 2, start, stop) for v in cks]
    delays = [delay(t, d, ck, vdd / 2, start, stop) for d, ck in zip((i, q, -i, -q), cks)]
    cml = quad_error(spacings)
    cmos = quad_error(cmos_spacings(t, cks, vdd / 2, start, stop))
    return {
        "quad_error_deg": worst(cml, cmos),
        "cml_quad_error_deg": cml,
        "cmos_quad_error_deg": cmos,
        "div_swing_mv": 1e3 * min(least_peak(t, i, start, stop), least_peak(t, q, start, stop)),
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "cvt_delay_min_ps": 1e12 * min(delays),
        "cvt_delay_max_ps": 1e12 * max(delays),
        "cvt_power_mw": measure.mean_power(t, current["VDDC"], vdd, start, stop) * 1e3,
        "fout_ghz": 1e-9 / period,
        "tank_swing_v": least_peak(t, tank, start, stop),
        "div_power_mw": measure.mean_power(t, current["VDDD"], vdd, start, stop) * 1e3,
        "spacing_mean_deg": float(np.mean(spacings)),
    }


def simulate(header_text, netlist_text, folder, stop, **options):
    """Run the deck, trying the next shunt when the operating point fails."""
    for rshunt in RSHUNTS:
        text = deck(header_text, netlist_text, stop=stop, rshunt=rshunt, **options)
        try:
            return spice.run(text, folder, "divider")
        except spice.SimError as error:
            if "operating point" not in str(error).lower() or rshunt == RSHUNTS[-1]:
                raise
            print(f"# operating point failed with rshunt {rshunt}, trying again", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="Quadrature divider under its real loads")
    parser.add_argument("--settle", type=float, default=SETTLE)
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--real-gate", action="store_true",
                        help="load each converter with the drawn out_gate and 40 fF instead of "
                             "its clock input (a check of the stand-in; not in the sign-off cells)")
    args = spice.bench_arguments(parser, "divider")
    if not 0 < args.settle < args.stop:
        parser.error(f"the window needs 0 < settle ({args.settle}) < stop ({args.stop})")
    folder = args.run
    started = time.time()
    try:
        header_text = spice.header(args.corner)
        vdd = oscillator.supply(header_text)
        netlist_text = spice.netlist(BLOCKS)
        if args.real_gate:
            netlist_text += "\n" + (spice.ROOT / "circuits" / "out_gate.spice").read_text()
        simulate(header_text, netlist_text, folder, args.stop, real_gate=args.real_gate)
        figures = analyse(folder / "divider.txt", vdd, args.settle, args.stop)
    except (spice.SimError, MeasureError, oscillator.OscillatorError, DividerError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1
    # The PHY takes its clocks at the converter outputs, so the row judges the worse spacing.
    print("# quad_error_deg is the worst of the CML buffer spacing (cml_quad_error_deg) and the "
          "converter output spacing (cmos_quad_error_deg)")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"run_time_s = {time.time() - started:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
