#!/usr/bin/env python3
"""Divider bench: div2_quad driven by the real tank and loaded by its real next stages.

The I pair clocks the feedback divider (the mmd level: first CML cell and retime converter)
and the ck0 and ck180 output phases; the Q pair clocks a dummy first cell and a dummy retime
converter, as in pll_loop, and the ck90 and ck270 output phases. Each output phase is a
cml2cmos into out_gate with 40 fF, as in pll_core. The oscillator starts from a small
differential kick and the divider is measured over many cycles once the swing has settled.

Figures: quad_error_deg (worst deviation from 90 degrees of the spacing between successive
I and Q differential zero crossings at the buffer outputs, rising and falling), div_swing_mv
(least differential peak at the buffer outputs), duty_min_pct and duty_max_pct (the four
converters), cmos_quad_error_deg (the same spacing error on the converter outputs), and
for information the output frequency, the oscillator swing and the divider's power.
"""
import argparse
import os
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
KICK_CHARGE = 0.055  # A per V of kick: the 11 ps pulse leaves about kick volts on the tank
LATCH_KICK = 20e-6  # A, current pulse into the divider's master latch
KICK_TIME = 1.0e-9  # s, when the pulse starts
RAMP = 0.5e-9  # s, power-up of the feedback divider and its dummy
STEP = oscillator.STEP
SETTLE = 5.0e-9  # oscillator start-up, amplitude loop and divider settle before the window
STOP = 8.0e-9  # planned end of the record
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
    return f"xcvt{name} {inp} {inn} {ck} vdd vss cml2cmos\n{gate}Cw_{ck} {ck} vss 5f\n"


CELL_PORTS = {"inp": "qp", "inn": "qn", "p": "vss", "modin": "vss", "modout": "qmodout",
              "outp": "qoutp", "outn": "qoutn", "ibias": "ibg_mmdq", "vdd": "vddm", "vss": "vss"}


def dummy_cell(netlist_text):
    """The Q pair's dummy of the first MMD cell, with the real cell's own port list."""
    ports = oscillator.ports(netlist_text, "mmd_cml23")
    if sorted(ports) != sorted(CELL_PORTS):
        raise DividerError(f"mmd_cml23 ports changed to {ports}: update the Q dummy in the "
                           f"divider bench and in pll_loop")
    return "xqcell " + " ".join(CELL_PORTS[p] for p in ports) + " mmd_cml23\n"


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
* The divider has its own source of the same voltage, so that its power reads apart.
VDD vdd 0 {vdd}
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

* I: FEEDBACK DIVIDER (first cell and retime converter inside) AND TWO OUTPUT PHASES
Vsense_mmd ibg_mmd ibg_mmd_cell 0
XMMD ip in p0 p1 p2 p3 ibg_mmd_cell fdiv vddm vss mmd
Cw_fdiv fdiv vss 10f
{phase("0", "ip", "in", "ck0", real_gate)}{phase("180", "in", "ip", "ck180", real_gate)}
* Q: DUMMY OF THE FIRST CELL AND RETIME CONVERTER, AS IN PLL_LOOP, AND TWO OUTPUT PHASES
* The dummy cell divides by 2 (p and modin low) and its outputs go nowhere. Its bias is a
* copy of the bias cell's MMD output, as a second output of the same size would give; with
* its bias pin tied low instead, its clock pair's gates load Q less and the quadrature error
* at ss rose from 0.02 to 1.2 degrees.
Fdummy_bias vddb ibg_mmdq Vsense_mmd 1
{dummy_cell(netlist_text)}xqcvt qp qn qclkr vddm vss cml2cmos
{phase("90", "qp", "qn", "ck90", real_gate)}{phase("270", "qn", "qp", "ck270", real_gate)}
* START
* The tank starts from a small differential initial condition, about {kick * 1e3:g} mV, given
* as an 11 ps current pulse across it at the start. A forced initial voltage (.ic) instead
* charges the divider's clock coupling capacitors unequally, and that offset decays over 5 ns
* (20 kohm, 0.24 pF): it showed as a 0.34% clock duty error and 0.7 degrees of quadrature
* error in the measured window.
Ikick_tank outn outp pulse(0 {kick * KICK_CHARGE:.4g} 0 1p 1p 10p 1)
* A short current pulse into the master latch, once the clock runs, starts the divider as
* noise would; a symmetric deck without mismatch would otherwise never leave its balance.
Ikick vss xdiv.mp pulse(0 {LATCH_KICK:.4g} {KICK_TIME:.4g} 10p 10p 50p 1)
.control
set num_threads=1
save {" ".join(f"v({n})" for n in SAVED)} i(VDDD)
tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}
wrdata {name}.txt {" ".join(f"v({n})" for n in SAVED)} i(VDDD)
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
    columns = measure.read_table(path, columns=2 * (len(SAVED) + 1), stop=stop)
    t = columns[0]
    wave = {n: columns[2 * k + 1] for k, n in enumerate(SAVED)}
    current = -columns[2 * len(SAVED) + 1]
    i = wave["ip"] - wave["in"]
    q = wave["qp"] - wave["qn"]
    tank = wave["outp"] - wave["outn"]
    settled(t, tank, start, stop)
    spacings, period = quadrature(t, i, q, start, stop)
    cks = [wave[n] for n in ("ck0", "ck90", "ck180", "ck270")]
    duties = [duty(t, v, vdd / 2, start, stop) for v in cks]
    figures = {
        "quad_error_deg": quad_error(spacings),
        "div_swing_mv": 1e3 * min(least_peak(t, i, start, stop), least_peak(t, q, start, stop)),
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "cmos_quad_error_deg": quad_error(cmos_spacings(t, cks, vdd / 2, start, stop)),
        "fout_ghz": 1e-9 / period,
        "tank_swing_v": least_peak(t, tank, start, stop),
        "div_power_mw": measure.mean_power(t, current, vdd, start, stop) * 1e3,
        "spacing_mean_deg": float(np.mean(spacings)),
    }
    return figures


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
    parser = argparse.ArgumentParser(description=__doc__.partition("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR, else build/run/divider/CORNER)")
    parser.add_argument("--settle", type=float, default=SETTLE)
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--real-gate", action="store_true",
                        help="load each converter with the drawn out_gate and 40 fF instead of "
                             "its clock input (a check of the stand-in; not in the sign-off cells)")
    args = parser.parse_args()
    if not 0 < args.settle < args.stop:
        parser.error(f"the window needs 0 < settle ({args.settle}) < stop ({args.stop})")
    folder = Path(args.run or spice.ROOT / "build" / "run" / "divider" / args.corner)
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
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"run_time_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
