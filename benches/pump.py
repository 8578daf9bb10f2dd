#!/usr/bin/env python3
import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from apafrac import fits, measure, oscillator, spice, stress  # noqa: E402

BLOCKS = ["bias", "pfd", "pump", "loop_filter"]
F_REF = 125e6
PERIOD = 1 / F_REF
FIRST_EDGE = 1e-9  # first rising edge of the reference source
RELEASE = 10e-9  # rst falls here; the PFD lets go at the next falling edge of ref
FIRST_COMPARE = 17e-9  # rising ref edge that follows that falling edge, at the source
# The filter's fast poles (R1 with C2, R3 with C3) settle in about four cycles, so with the
# preset held until the release a 32-cycle window after 24 reads the spur as the earlier
# 160-cycle window after 40 did (design notes, pump).
CYCLES = 56
PROBE_CYCLES = 16
SETTLED = 24  # cycles left out of the spur window after the first comparison
HARMONICS = 5
TRIM_CODE = 10  # 112.5 uA, the loop's nominal charge near lock
TRIM_EXTREMES = (0, 31)
LEAD = 1.0e-9  # T/8, where the UP pulse balances an Icp/8 sink
LOCK_CHARGE = 0.2  # largest net charge a cycle, as a share of the offset's
VTUNE = 0.5  # vmid, the centre of the lock window
KVCO_POINTS = [0.45, 0.5, 0.55]
PIN_DECK_CAP = 1.4e-12  # Ctune in the oscillator deck, taken off the measured charge
RANGE_LOSS = 0.10
RANGE_STEP = 0.002
OUTPUT_DB = 20 * math.log10(2)  # the 3 GHz output carries half the VCO's phase
LOCK_SAVED = "v(vtune) v(vctrl) i(Vmeter) v(up) v(dn) v(ref) v(fdiv)"
BLOCK_INSTANCES = ("xbias ", "xpfd ", "xpump ", "xfilter ")  # the kit buffers are the bench's
MAX_STEP = 100e-12  # at 250 ps the net charge a cycle moved by 2 fC at tt
# truncation-error tolerance 1 at reltol 1e-3, as the loop's pulse and settling runs: at tt
# the spur moved by 0.007 dB from reltol 1e-4
OPTIONS = ".option rshunt=1e10 trtol=1 method=trap\n"
# HELD DN
# DN is held on from the release at the strongest trim code, into the filter and the measured
# pin load. The floor is read once the filter has settled on it, and the first approach, where
# the comparator's delay lets vctrl undershoot, is printed beside it.
HELD_CODE = 31
HELD_STOP = 3e-6
HELD_SETTLED = 2e-6  # the floor window runs from here to the stop
HELD_SAVED = "v(vctrl) v(vtune) v(tune_ok)"
# A run that stops on a time step too small at the bandgap is run again with gear, which at
# tt after the bank change stopped at 496 ns with trap and ran with gear.
HELD_OPTIONS = (".option rshunt=1e10 method=trap\n", ".option rshunt=1e10 method=gear\n")


class PumpError(RuntimeError):
    pass


# SPUR ARITHMETIC

def ripple_harmonics(t, v, f_ref, start, cycles, count=HARMONICS, points=256):
    """Peak amplitude (V) of the ripple at k*f_ref, k = 1..count, over whole cycles from start.

    A straight line fitted over the window is taken off first, so a slow drift of the filter
    does not leak into the harmonics.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if cycles < 2 or count < 1 or not f_ref > 0:
        raise PumpError("ripple needs two or more cycles, one or more harmonics and f_ref > 0")
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise PumpError("ripple needs matching time and value vectors with rising time")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise PumpError("ripple waveform holds non-finite values")
    stop = start + cycles / f_ref
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise PumpError(f"ripple window {start:.4g} to {stop:.4g} s lies outside the record "
                        f"{t[0]:.4g} to {t[-1]:.4g} s")
    grid = start + np.arange(cycles * points) / (points * f_ref)
    wave = np.interp(grid, t, v)
    slope, offset = np.polyfit(grid - start, wave, 1)
    wave = wave - (offset + slope * (grid - start))
    spectrum = np.fft.rfft(wave) / wave.size
    return np.array([2 * abs(spectrum[k * cycles]) for k in range(1, count + 1)])


def spur_dbc(kvco, amplitudes, f_ref):
    """Sideband of each harmonic under narrowband FM, in dBc at the oscillator."""
    if not kvco > 0 or not f_ref > 0:
        raise PumpError(f"spur needs positive Kvco and f_ref, got {kvco} and {f_ref}")
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size == 0 or not np.all(np.isfinite(amplitudes)) or np.any(amplitudes < 0):
        raise PumpError("spur needs finite, non-negative ripple amplitudes")
    k = np.arange(1, amplitudes.size + 1)
    beta = kvco * amplitudes / (k * f_ref)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(beta / 2)


def loss_edge(volts, current, reference_v, loss=RANGE_LOSS, side="high"):
    """Nearest vctrl beyond reference_v at which the current falls below (1 - loss) of its value there."""
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if volts.size < 3 or volts.shape != current.shape or np.any(np.diff(volts) <= 0):
        raise PumpError("loss edge needs a rising vctrl sweep with matching currents")
    nominal = float(np.interp(reference_v, volts, current))
    if not nominal > 0:
        raise PumpError(f"current at {reference_v} V is {nominal}, not positive")
    floor = (1 - loss) * nominal
    if side == "high":
        index = np.nonzero((volts > reference_v) & (current < floor))[0]
        if index.size == 0:
            return float(volts[-1])
        inner, outer = index[0] - 1, index[0]
    elif side == "low":
        index = np.nonzero((volts < reference_v) & (current < floor))[0]
        if index.size == 0:
            return float(volts[0])
        inner, outer = index[-1] + 1, index[-1]
    else:
        raise PumpError(f"side must be 'high' or 'low', not {side!r}")
    share = (current[inner] - floor) / (current[inner] - current[outer])
    return float(volts[inner] + share * (volts[outer] - volts[inner]))


# DECKS

def vdd_of(header_text):
    return oscillator.supply(header_text)


def trim_lines(code, vdd):
    if not 0 <= code < 32:
        raise PumpError(f"trim code {code} outside 0..31")
    return "".join(f"Vtrim{b} trimset{b} 0 {vdd if (code >> b) & 1 else 0}\n"
                   f"Rtrim{b} trimset{b} trim{b} 1k\n" for b in range(5))


def bias_lines():
    return ("xbias en ibg_cp ibg_vco ibg_cml ibg_mmd vmid vvar0 vvar1 vvar2 vdd vss bias\n"
            "* the other bias outputs feed diode loads like their own inputs\n"
            + fits.BIAS_LOADS)


def range_deck(header_text, netlist_text, vdd):
    """DC sweeps of a held vctrl with UP, DN or neither steered to it, at three trim codes."""
    sweeps = []
    for code in TRIM_EXTREMES + (TRIM_CODE,):
        bits = "".join(f"alter Vtrim{b} dc = {vdd if (code >> b) & 1 else 0}\n" for b in range(5))
        for mode, (up, dn) in {"none": (0, 0), "up": (1, 0), "dn": (0, 1)}.items():
            sweeps.append(
                bits
                + f"alter Vup dc = {vdd * up}\nalter Vupb dc = {vdd * (1 - up)}\n"
                f"alter Vdn dc = {vdd * dn}\nalter Vdnb dc = {vdd * (1 - dn)}\n"
                f"dc Vctrl 0 {vdd:.4f} {RANGE_STEP}\n"
                f"wrdata range_c{code}_{mode}.txt i(Vctrl) v(tune_ok)\n")
    return (f"pump output range and tuning window\n{header_text}.include {spice.STDCELL}\n"
            f"{netlist_text}\n"
            f"VDD vdd 0 {vdd}\nVSS vss 0 0\nVen en 0 {vdd}\nVpre preset 0 0\n"
            + bias_lines() + trim_lines(TRIM_CODE, vdd)
            + f"Vup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n"
            "xpump up upb dn dnb ibg_cp trim0 trim1 trim2 trim3 trim4 en preset vmid vctrl tune_ok "
            "vdd vss pump\n"
            "Vctrl vctrl 0 0.6\n" + OPTIONS
            + ".control\nset wr_singlescale\n" + "".join(sweeps) + "quit\n.endc\n.end\n")


def lock_deck(header_text, netlist_text, vdd, lead, cycles, cpin, name, checked=None):
    """PFD, pump and filter in lock: fdiv trails ref by lead at the sources.

    checked, the thin-oxide devices from block_devices, adds their terminals to the record
    and their voltages after the release to the log.
    """
    stop = FIRST_COMPARE + cycles * PERIOD
    edge = 60e-12
    high = PERIOD / 2 - edge
    return (
        f"{name}\n{header_text}.include {spice.STDCELL}\n{netlist_text}\n"
        f"VDD vdd 0 {vdd}\nVSS vss 0 0\nVen en 0 {vdd}\n"
        "* CLOCKS, RESET AND PRESET\n"
        "* Each comes from a source through 200 ohm and a kit buffer, as from the logic. The\n"
        "* preset holds vctrl at vmid until the PFD reset lets go, so the offset sink cannot pull\n"
        "* the filter away from lock before the first comparison.\n"
        f"Vref ref_src 0 pulse(0 {vdd} {FIRST_EDGE:.6g} {edge} {edge} {high:.6g} {PERIOD:.6g})\n"
        f"Vfdiv fdiv_src 0 pulse(0 {vdd} {FIRST_EDGE + lead:.6g} {edge} {edge} {high:.6g} "
        f"{PERIOD:.6g})\n"
        f"Vrst rst_src 0 pwl(0 {vdd} {RELEASE:.6g} {vdd} {RELEASE + edge:.6g} 0)\n"
        f"Vpre preset_src 0 pwl(0 {vdd} {RELEASE:.6g} {vdd} {RELEASE + edge:.6g} 0)\n"
        "Rref ref_src ref_in 200\nRfdiv fdiv_src fdiv_in 200\nRrst rst_src rst_in 200\n"
        "Rpre preset_src preset_in 200\n"
        "xbref ref ref_in vdd vss sg13g2_buf_2\nxbfdiv fdiv fdiv_in vdd vss sg13g2_buf_2\n"
        "xbrst rst rst_in vdd vss sg13g2_buf_1\nxbpre preset preset_in vdd vss sg13g2_buf_1\n"
        "* BLOCKS\n" + bias_lines() + trim_lines(TRIM_CODE, vdd)
        + "xpfd ref fdiv rst up upb dn dnb lock_ok vdd vss pfd\n"
        "xpump up upb dn dnb ibg_cp trim0 trim1 trim2 trim3 trim4 en preset vmid vcp tune_ok "
        "vdd vss pump\n"
        "Vmeter vcp vctrl 0\n"
        "xfilter vctrl vtune vdd vss loop_filter\n"
        f"Cpin vtune vss {cpin:.4e}\n"
        f".ic v(vctrl)={VTUNE} v(xfilter.nz)={VTUNE} v(vtune)={VTUNE}\n"
        + OPTIONS
        + ".control\n"
        f"save {LOCK_SAVED}\n"
        + ("" if checked is None else f"save {' '.join(terminals(checked))}\n")
        + f"tran 10p {stop:.9e} 0 {MAX_STEP:.3g}\n"
        "set wr_singlescale\n"
        f"wrdata {name}.txt {LOCK_SAVED}\n"
        + ("" if checked is None else "".join(line + "\n" for line in
                                              stress.control_lines(checked, RELEASE)))
        + "quit\n.endc\n.end\n")


def block_devices(deck_text, netlist_text):
    """Thin-oxide devices of the deck's own blocks, the pump's kit NOR included."""
    lines = [line for line in deck_text.splitlines() if line.lower().startswith(BLOCK_INSTANCES)]
    if len(lines) != len(BLOCK_INSTANCES):
        raise PumpError(f"the lock deck holds {len(lines)} block instances, not "
                        f"{len(BLOCK_INSTANCES)}")
    return stress.flatten(netlist_text + "\n" + Path(spice.STDCELL).read_text(), lines)


def terminals(devices):
    """Every drain, gate and source node of the devices, once, as vectors to save."""
    nodes = sorted({node for _, drain, gate, source, _ in devices
                    for node in (drain, gate, source) if node != "0"})
    return [f"v({node})" for node in nodes]


def held_deck(header_text, netlist_text, vdd, cpin, options=HELD_OPTIONS[0]):
    """Pump and filter with DN held on and UP off from the release."""
    on, off = f"{RELEASE:.6g}", f"{RELEASE + 60e-12:.6g}"
    return (
        f"pump with dn held on\n{header_text}.include {spice.STDCELL}\n{netlist_text}\n"
        f"VDD vdd 0 {vdd}\nVSS vss 0 0\nVen en 0 {vdd}\n"
        f"Vpre preset 0 pwl(0 {vdd} {on} {vdd} {off} 0)\n"
        + bias_lines() + trim_lines(HELD_CODE, vdd)
        + f"Vup up 0 0\nVupb upb 0 {vdd}\n"
        f"Vdn dn 0 pwl(0 0 {on} 0 {off} {vdd})\n"
        f"Vdnb dnb 0 pwl(0 {vdd} {on} {vdd} {off} 0)\n"
        "xpump up upb dn dnb ibg_cp trim0 trim1 trim2 trim3 trim4 en preset vmid vctrl tune_ok "
        "vdd vss pump\n"
        "xfilter vctrl vtune vdd vss loop_filter\n"
        f"Cpin vtune vss {cpin:.4e}\n"
        f".ic v(vctrl)={VTUNE} v(xfilter.nz)={VTUNE} v(vtune)={VTUNE}\n"
        + options
        + ".control\n"
        f"save {HELD_SAVED}\n"
        f"tran 1n {HELD_STOP:.6g} 0 2n\n"
        "set wr_singlescale\n"
        f"wrdata held.txt {HELD_SAVED}\n"
        "quit\n.endc\n.end\n")


def analyse_held(path, vdd):
    """Floor and first dip of vctrl, lowest vtune, and tune_ok on the floor."""
    t, vctrl, vtune, tune_ok = measure.read_table(path, columns=4, stop=HELD_STOP)
    down = t > RELEASE
    floor = t >= HELD_SETTLED
    if np.count_nonzero(floor) < 10:
        raise PumpError(f"{path}: {np.count_nonzero(floor)} points on the floor")
    return {"vctrl_floor_v": float(np.min(vctrl[floor])),
            "vctrl_dip_v": float(np.min(vctrl[down])),
            "vtune_floor_v": float(np.min(vtune[down])),
            "tune_ok_on_floor": float(np.max(tune_ok[floor]) / vdd)}


def output_top(volts, current):
    """vctrl at which a held UP source no longer outruns the offset sink (the current's fall
    through zero)."""
    falling = measure.crossings(volts, current, 0.0, "fall")
    if falling.size != 1:
        raise PumpError(f"UP current crosses zero {falling.size} times over vctrl, not once")
    return float(falling[0])


def held_run(header_text, netlist_text, vdd, cpin, folder):
    for tries, options in enumerate(HELD_OPTIONS, 1):
        try:
            spice.run(held_deck(header_text, netlist_text, vdd, cpin, options), folder, "held")
            break
        except spice.SimError as error:
            if "Timestep too small" not in str(error) or tries == len(HELD_OPTIONS):
                raise
    found = analyse_held(Path(folder) / "held.txt", vdd)
    found["held_tries"] = float(tries)
    return found


# RUNS

def pump_range(header_text, netlist_text, vdd, folder):
    spice.run(range_deck(header_text, netlist_text, vdd), folder, "range")
    sweeps = {}
    for code in TRIM_EXTREMES + (TRIM_CODE,):
        for mode in ("none", "up", "dn"):
            volts, current, tune_ok = measure.read_table(
                Path(folder) / f"range_c{code}_{mode}.txt", columns=3, stop=vdd - RANGE_STEP / 2)
            sweeps[code, mode] = (volts, current, tune_ok)
    found = {}
    highs, lows, tops = [], [], []
    for code in TRIM_EXTREMES + (TRIM_CODE,):
        volts, idle, _ = sweeps[code, "none"]
        tops.append(output_top(volts, sweeps[code, "up"][1]))
        up = sweeps[code, "up"][1] - idle
        dn = idle - sweeps[code, "dn"][1]
        found[code] = (volts, up, dn, -idle)
        if code in TRIM_EXTREMES:
            highs.append(loss_edge(volts, up, VTUNE, side="high"))
            lows.append(loss_edge(volts, dn, VTUNE, side="low"))
    volts, _, tune_ok = sweeps[TRIM_CODE, "none"]
    rising = measure.crossings(volts, tune_ok, vdd / 2, "rise")
    falling = measure.crossings(volts, tune_ok, vdd / 2, "fall")
    if rising.size != 1 or falling.size != 1 or not rising[0] < falling[0]:
        raise PumpError(f"tune_ok is not one window over vctrl: rises at {rising}, falls at {falling}")
    figures = {"pump_out_low_v": max(lows), "pump_out_high_v": min(highs),
               "tune_low_v": float(rising[0]), "tune_high_v": float(falling[0]),
               "vctrl_top_v": max(tops)}
    if not figures["pump_out_low_v"] < figures["tune_low_v"] < figures["tune_high_v"] \
            < figures["pump_out_high_v"]:
        raise PumpError("the tune_ok window does not lie inside the pump's output range: "
                        + ", ".join(f"{k} {v:.4f} V" for k, v in figures.items()))
    return figures, found


def oscillator_load(corner, folder):
    """Kvco (Hz/V) and vtune pin capacitance (F) of the mid band around the operating point."""
    header_text = spice.header(corner)
    text = oscillator.deck(header_text, spice.netlist(oscillator.BLOCKS), oscillator.MID_BAND,
                           KVCO_POINTS)[0]
    if text.count(f"Ctune vtune vss {PIN_DECK_CAP * 1e12:g}p\n") != 1:
        raise PumpError("oscillator deck no longer loads vtune with the expected capacitor")
    result = oscillator.run_band(corner, oscillator.MID_BAND, KVCO_POINTS, folder)
    frequencies = result["frequencies"]
    kvco = (frequencies[-1] - frequencies[0]) / (KVCO_POINTS[-1] - KVCO_POINTS[0])
    pins = oscillator.pin_capacitance(KVCO_POINTS, result["tune_charges"], PIN_DECK_CAP)
    return kvco, float(np.mean(pins))


def lock_run(header_text, netlist_text, vdd, lead, cycles, cpin, folder, name, settled,
             check=False):
    checked = None
    if check:
        checked = block_devices(lock_deck(header_text, netlist_text, vdd, lead, cycles, cpin,
                                          name), netlist_text)
    _, log = spice.run(lock_deck(header_text, netlist_text, vdd, lead, cycles, cpin, name,
                                 checked), folder, name)
    found = analyse_lock(Path(folder) / f"{name}.txt", vdd, cycles, settled)
    if check:
        found["stress"] = stress.worst(log, checked)
    return found


def analyse_lock(path, vdd, cycles, settled):
    """Ripple record, net charge per cycle and pulse widths over the cycles after settled."""
    stop = FIRST_COMPARE + cycles * PERIOD
    t, vtune, vctrl, current, up, dn, _, _ = measure.read_table(path, columns=8, stop=stop)
    start = FIRST_COMPARE - PERIOD / 4 + settled * PERIOD
    count = cycles - settled
    inside = (t >= start) & (t <= start + count * PERIOD)
    charge = float(np.trapezoid(current[inside], t[inside])) / count
    widths = []
    for wave in (up, dn):
        rises = measure.crossings(t, wave, vdd / 2, "rise")
        falls = measure.crossings(t, wave, vdd / 2, "fall")
        rises = rises[(rises >= start) & (rises < start + count * PERIOD)]
        if rises.size != count:
            raise PumpError(f"{path}: {rises.size} pulses in {count} cycles")
        following = np.searchsorted(falls, rises)
        if following[-1] >= falls.size:
            raise PumpError(f"{path}: the last pulse does not end")
        widths.append(falls[following] - rises)
    return {"t": t, "vtune": vtune, "start": start, "count": count, "charge": charge,
            "lead": float(np.mean(widths[0] - widths[1])), "width_up": float(np.mean(widths[0])),
            "width_dn": float(np.mean(widths[1])), "vctrl": float(np.mean(vctrl[inside]))}


def reference_spur(kvco, amplitudes, f_ref):
    """Worst sideband at the oscillator (dBc) and its harmonic number."""
    spurs = spur_dbc(kvco, amplitudes, f_ref)
    worst = int(np.argmax(spurs))
    return float(spurs[worst]), worst + 1


def main():
    parser = argparse.ArgumentParser(description="PFD, pump and filter in lock: reference spur")
    args = spice.bench_arguments(parser, "pump")
    folder = args.run
    started = time.time()
    try:
        header_text = spice.header(args.corner)
        netlist_text = spice.netlist(BLOCKS)
        vdd = vdd_of(header_text)
        figures, currents = pump_range(header_text, netlist_text, vdd, folder / "range")
        kvco, cpin = oscillator_load(args.corner, folder / "oscillator")
        if not 0 < cpin < 5e-12:
            raise PumpError(f"vtune pin capacitance {cpin:.3e} F is implausible")
        figures.update(held_run(header_text, netlist_text, vdd, cpin, folder / "held"))

        # equilibrium lead from a short run, corrected by the measured UP current
        volts, up, dn, offset = currents[TRIM_CODE]
        probe = lock_run(header_text, netlist_text, vdd, LEAD, PROBE_CYCLES, cpin,
                         folder / "probe", "probe", PROBE_CYCLES // 2)
        i_up = float(np.interp(probe["vctrl"], volts, up))
        lead = LEAD - probe["charge"] / i_up
        if not 0.2e-9 < lead < 3e-9:
            raise PumpError(f"equilibrium lead {lead * 1e9:.3f} ns is outside 0.2 to 3 ns")

        run = lock_run(header_text, netlist_text, vdd, lead, CYCLES, cpin, folder / "lock",
                       "lock", SETTLED, check=True)
        # a pump that cannot balance its offset within a few percent is not in lock
        i_offset = float(np.interp(run["vctrl"], volts, offset))
        if abs(run["charge"]) > LOCK_CHARGE * i_offset * PERIOD:
            raise PumpError(f"net charge {run['charge'] * 1e15:.1f} fC a cycle at lead "
                            f"{lead * 1e9:.3f} ns: the loop is not at equilibrium")
        amplitudes = ripple_harmonics(run["t"], run["vtune"], F_REF, run["start"], run["count"])
        spurs = spur_dbc(kvco, amplitudes, F_REF)
        spur, harmonic = reference_spur(kvco, amplitudes, F_REF)
    except (spice.SimError, measure.MeasureError, oscillator.OscillatorError, PumpError,
            stress.StressError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1

    i_up = float(np.interp(run["vctrl"], volts, up))
    i_dn = float(np.interp(run["vctrl"], volts, dn))
    for k, (amplitude, level) in enumerate(zip(amplitudes, spurs), start=1):
        print(f"# harmonic {k}: vtune ripple {amplitude * 1e6:.3f} uV peak, {level - OUTPUT_DB:.1f} dBc at 3 GHz")
    for line in stress.report("bias, PFD, pump and filter in lock", run["stress"]):
        print(line)
    figures.update({
        "ref_spur_dbc": spur - OUTPUT_DB,
        "ref_spur_vco_dbc": spur,
        "ref_spur_harmonic": harmonic,
        "kvco_mhz_v": kvco / 1e6,
        "vtune_pin_ff": cpin * 1e15,
        "lead_source_ns": lead * 1e9,
        "lead_pfd_ns": run["lead"] * 1e9,
        "width_up_ns": run["width_up"] * 1e9,
        "width_dn_ns": run["width_dn"] * 1e9,
        "net_charge_fc": run["charge"] * 1e15,
        "vctrl_v": run["vctrl"],
        "iup_ua": i_up * 1e6,
        "idn_ua": i_dn * 1e6,
        "mismatch_pct": 100 * (i_up - i_dn) / ((i_up + i_dn) / 2),
        "ioffset_ua": i_offset * 1e6,
        "offset_ratio": i_offset / ((i_up + i_dn) / 2),
        "block_device_v": run["stress"][0],
    })
    # charge per unit lead between the probe and the run, the UP current the filter really gets
    if abs(lead - LEAD) > 50e-12:
        figures["icp_delivered_ua"] = (run["charge"] - probe["charge"]) / (lead - LEAD) * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"run_time_s = {time.time() - started:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
