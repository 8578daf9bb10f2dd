import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from apafrac import measure, spice

BLOCKS = ["vco_tank", "vco_amp", "coil", "bias", "div2_quad"]
THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
BANDS = 16
MID_BAND = 8
# Lock window. Above 0.75 V the top group runs out of gate drive at ss and Kvco falls away.
VTUNE_LOW, VTUNE_MID, VTUNE_HIGH = 0.25, 0.5, 0.75
COUNT_HZ = 15.625e6  # one calibration count of VCO frequency
TANK_NETS = ["outp", "outn", "vtune", "band0", "band1", "band2", "band3", "itail", "vvar0", "vvar1",
             "vvar2", "vdd", "vss"]

STEP = 3.03e-12  # 50 steps a cycle at 6.6 GHz
# The bias point is solved with the kick held, so the coil also starts with the matching DC
# current (20 mV over about 3 ohm), which is worth roughly ten times the kick in stored energy.
KICK = 0.02  # differential initial condition, V
SETTLE = 8e-9  # start-up and amplitude loop before the first window
# The varactor gates follow a vtune step through their bias resistors (about 1 ns), and a
# 2 ns step read their tail as a change of Kvco.
DWELL = 3e-9  # time at each later vtune step
WINDOW = 1.2e-9  # measured tail of every step
EDGE = 50e-12  # vtune step edge
START_AC, STOP_AC = 4.5e9, 8e9  # tank admittance sweep
# The resonance is interpolated between points, so 201 points give the loop gain of 801 within
# 1e-5 of it.
AC_POINTS = 201


class OscillatorError(RuntimeError):
    pass


def oscillator(bias_supply="vdd", divider_supply="vdd"):
    """Bias, amplitude loop, tank, coil and the divider with its estimated next stages."""
    return f"""* OSCILLATOR
XBIAS en ibg_cp ibg_vco ibg_cml ibg_mmd vmid vvar0 vvar1 vvar2 {bias_supply} vss bias
XAMP outp outn ibg_vco itail vdd vss vco_amp
XTANK outp outn vtune band0 band1 band2 band3 itail vvar0 vvar1 vvar2 vdd vss vco_tank
XCOIL vdd outp outn vdd vss coil

* NEXT STAGE
XDIV outp outn ibg_cml div_ip div_in div_qp div_qn {divider_supply} vss div2_quad
* Estimated inputs beyond the divider. The I pair clocks the first MMD cell (four 10 um
* gates a side) and the retime converter, and every phase feeds two output converters
* (cml2cmos, 6 um MIM in series with its self-biased inverter). The real cells in their
* place moved a band by under 9 ppm at 2.4 times the run time.
Cmmd_ip div_ip vss 25f
Cmmd_in div_in vss 25f
Cretime_ip div_ip vss 15f
Cretime_in div_in vss 15f
Ccvt_ip div_ip vss 30f
Ccvt_in div_in vss 30f
Ccvt_qp div_qp vss 30f
Ccvt_qn div_qn vss 30f

* OTHER BIAS OUTPUTS: stand-ins for the mirror inputs they feed
Rload_cp ibg_cp vss 12k
Rload_mmd ibg_mmd vss 12k
Cload_vmid vmid vss 2p
"""


def jobs():
    return max(1, int(os.environ.get("APAFRAC_JOBS", "2")))


def supply(header_text):
    """The vdd parameter of a corner header."""
    match = re.search(r"^\s*\.param\s+.*\bvdd\s*=\s*\{?\s*([0-9.eE+-]+)", header_text,
                      re.I | re.M)
    if not match:
        raise OscillatorError("corner header sets no vdd parameter")
    value = float(match.group(1))
    if not 0.5 < value < 2.0:
        raise OscillatorError(f"corner header gives an implausible vdd of {value} V")
    return value


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def devices(netlist_text, subckt):
    """Thin-oxide transistors of one subcircuit as (name, drain, gate, source)."""
    inside = False
    found = []
    for line in _logical_lines(netlist_text):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            continue
        if words[0].startswith(".ends"):
            inside = False
            continue
        if inside and words[0][0] in "xm" and len(words) > 5 and words[5] in THIN_OXIDE:
            found.append((words[0], words[1], words[2], words[3]))
    if not found:
        raise OscillatorError(f"no thin-oxide transistors found in subcircuit {subckt}")
    return found


def ports(netlist_text, subckt):
    for line in _logical_lines(netlist_text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == subckt:
            return [w for w in words[2:] if "=" not in w]
    raise OscillatorError(f"subcircuit {subckt} missing from the netlist")


def probes(netlist_text):
    """Per transistor of tank and amplifier, its three top-level node names."""
    connections = {
        "vco_tank": ("xtank", TANK_NETS),
        "vco_amp": ("xamp", ["outp", "outn", "ibg_vco", "itail", "vdd", "vss"]),
    }
    found = []
    for subckt, (instance, nets) in connections.items():
        names = ports(netlist_text, subckt)
        if len(names) != len(nets):
            raise OscillatorError(f"{subckt} has {len(names)} ports, expected {len(nets)}")
        outside = dict(zip(names, nets))
        for name, *nodes in devices(netlist_text, subckt):
            mapped = [outside.get(n, f"{instance}.{n}") for n in nodes]
            found.append((f"{instance}.{name}", *mapped))
    return found


def schedule(vtunes, settle=SETTLE, dwell=DWELL, edge=EDGE):
    """PWL points of a vtune staircase and the measuring window of every step."""
    if not vtunes:
        raise OscillatorError("no vtune points given")
    points = [(0.0, vtunes[0])]
    windows = [(settle - WINDOW, settle)]
    time = settle
    for previous, value in zip(vtunes[:-1], vtunes[1:]):
        points += [(time, previous), (time + edge, value)]
        time += dwell
        windows.append((time - WINDOW, time))
    return points, windows, time


def deck(header_text, netlist_text, band, vtunes, temp=None, name="osc", kick=KICK,
         settle=SETTLE):
    if not 0 <= band < BANDS:
        raise OscillatorError(f"band {band} outside 0..{BANDS - 1}")
    vdd = supply(header_text)
    points, windows, stop = schedule(vtunes, settle)
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    bits = "".join(f"Vband{b} bandset{b} 0 {vdd if (band >> b) & 1 else 0}\n"
                   f"Rband{b} bandset{b} band{b} 1k\n" for b in range(4))
    nodes = sorted({n for probe in probes(netlist_text) for n in probe[1:]} - {"vss", "0"})
    saved = ["outp", "outn"] + [n for n in nodes if n not in ("outp", "outn")]
    text = f"""{name}
{header_text}
{netlist_text}

* SUPPLY, ENABLE AND BAND
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}
VSS vss 0 0
Ren vddb en 10k
{bits}
* TUNING INPUT: staircase through the loop filter's R3 side, C3 on the pin
Vtune tuneset 0 pwl({pwl})
Rtune tuneset vtune 200
Ctune vtune vss 1.4p

* Bias and divider run from their own sources of the same voltage, so the core's power reads apart.
{oscillator(bias_supply='vddb', divider_supply='vddd')}
.ic v(outp)={vdd + kick / 2:.6g} v(outn)={vdd - kick / 2:.6g}
.option method=trap
.control
set num_threads=1
{f"set temp={temp}" if temp is not None else ""}
tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}
wrdata {name}.txt {" ".join(f"v({n})" for n in saved)} i(VDD) i(VDDB) i(VDDD) i(Vtune)
.endc
.end
"""
    return text, saved, windows


def analyse(path, saved, windows, vtunes, device_nodes, gates=()):
    """Frequencies, swings and the worst thin-oxide voltage from one staircase run."""
    columns = measure.read_table(path, columns=2 * (len(saved) + 4), stop=windows[-1][1])
    time = columns[0]
    wave = {name: columns[2 * k + 1] for k, name in enumerate(saved)}
    wave["vss"] = np.zeros_like(time)
    supply_current = -columns[2 * len(saved) + 1]
    bias_current = -columns[2 * len(saved) + 3]
    divider_current = -columns[2 * len(saved) + 5]
    tune_current = -columns[2 * len(saved) + 7]
    differential = wave["outp"] - wave["outn"]
    frequencies, swings = [], []
    for start, stop in windows:
        frequencies.append(measure.frequency(time, differential, 0.0, start, stop))
        inside = (time >= start) & (time <= stop)
        swings.append(0.5 * (differential[inside].max() - differential[inside].min()))
    steady = time >= windows[0][0]
    worst = device_voltage(wave, device_nodes)
    worst_steady = device_voltage({k: v[steady] for k, v in wave.items()}, device_nodes)
    start, stop = windows[0]
    first = (time >= start) & (time <= stop)
    result = {"vtunes": list(vtunes), "frequencies": frequencies, "swings": swings,
              "device_v": worst[0], "device": worst[1], "device_v_steady": worst_steady[0],
              "device_steady": worst_steady[1],
              "supply_current": float(np.mean(supply_current[first])),
              "bias_current": float(np.mean(bias_current[first])),
              "divider_current": float(np.mean(divider_current[first])),
              "tune_charges": step_charges(time, tune_current, windows)}
    spans = step_spans(time, windows)
    measured = [(time >= start) & (time <= stop) for start, stop in windows]
    result["step_device"] = [_masked(device_voltage, wave, span, device_nodes) for span in spans]
    result["window_device"] = [_masked(device_voltage, wave, span, device_nodes)
                               for span in measured]
    if gates:
        result["gate_bulk_v"] = gate_bulk_voltage(wave, gates)
        result["step_gate_bulk"] = [_masked(gate_bulk_voltage, wave, span, gates) for span in spans]
        result["window_gate_bulk"] = [_masked(gate_bulk_voltage, wave, span, gates)
                                      for span in measured]
    return result


def _masked(function, wave, mask, nodes):
    return function({name: values[mask] for name, values in wave.items()}, nodes)


def step_spans(time, windows):
    """Sample masks of each staircase step, from the end of the previous window (the start of
    the record for the first, so start-up is counted there) to the end of its own."""
    time = np.asarray(time, dtype=float)
    spans, start = [], time[0]
    for _, stop in windows:
        span = (time >= start) & (time <= stop)
        if np.count_nonzero(span) < 2:
            raise OscillatorError(f"no samples between {start:.3g} and {stop:.3g} s")
        spans.append(span)
        start = stop
    return spans


def device_voltage(wave, device_nodes):
    """Largest |Vgs|, |Vgd| or |Vds| over time and transistors, with its device and pair."""
    best = (-1.0, "")
    for name, drain, gate, source in device_nodes:
        for label, (a, b) in (("gs", (gate, source)), ("gd", (gate, drain)), ("ds", (drain, source))):
            if a not in wave or b not in wave:
                raise OscillatorError(f"node {a if a not in wave else b} of {name} was not saved")
            value = float(np.max(np.abs(wave[a] - wave[b])))
            if value > best[0]:
                best = (value, f"{name} {label}")
    if best[0] < 0:
        raise OscillatorError("no device voltages to check")
    return best


def varactor_gates(netlist_text):
    """Gate and bulk of every varactor (rfmode=1) in the tank, as top-level node names."""
    outside = dict(zip(ports(netlist_text, "vco_tank"), TANK_NETS))
    inside, found = False, []
    for line in _logical_lines(netlist_text):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "vco_tank"
            continue
        if words[0].startswith(".ends"):
            inside = False
            continue
        if inside and len(words) > 5 and words[5] == "sg13_lv_nmos" and "rfmode=1" in words:
            gate, bulk = (outside.get(n, f"xtank.{n}") for n in (words[2], words[4]))
            found.append((f"xtank.{words[0]}", gate, bulk))
    if not found:
        raise OscillatorError("no varactors (rfmode=1) found in vco_tank")
    return found


def gate_bulk_voltage(wave, gates):
    """Largest |Vgb| of the varactors over time, for information beside the device check."""
    if not gates:
        raise OscillatorError("no varactors to check")
    values = []
    for name, gate, bulk in gates:
        if gate not in wave or bulk not in wave:
            raise OscillatorError(f"node of varactor {name} was not saved")
        values.append(float(np.max(np.abs(wave[gate] - wave[bulk]))))
    return max(values)


def step_charges(time, current, windows):
    """Charge through the vtune source from each step's edge to the end of its window."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    starts = [windows[0][0]] + [stop for _, stop in windows[:-1]]
    charges = []
    for start, (_, stop) in zip(starts, windows):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise OscillatorError(f"no samples between {start:.3g} and {stop:.3g} s")
        charges.append(float(np.trapezoid(current[inside], time[inside])))
    return charges


def pin_capacitance(vtunes, charges, outside=0.0):
    """vtune pin capacitance of each step from the charge the step took, less what is outside."""
    volts = np.asarray(vtunes, dtype=float)
    if volts.size < 2 or len(charges) != volts.size:
        raise OscillatorError("pin capacitance needs a charge for every vtune point")
    steps = np.diff(volts)
    if np.any(np.abs(steps) < 1e-3):
        raise OscillatorError("pin capacitance needs a vtune change at every step")
    return np.asarray(charges[1:], dtype=float) / steps - outside


def run_band(corner, band, vtunes, folder, temp=None):
    header_text = spice.header(corner)
    netlist_text = spice.netlist(BLOCKS)
    name = f"osc_b{band}"
    text, saved, windows = deck(header_text, netlist_text, band, vtunes, temp, name)
    spice.run(text, folder, name)
    result = analyse(Path(folder) / f"{name}.txt", saved, windows, vtunes, probes(netlist_text),
                     varactor_gates(netlist_text))
    result.update(band=band, corner=corner, vdd=supply(header_text))
    return result


# START-UP TRANSIENT

def envelope(time, differential, period):
    """Peak |differential| in consecutive windows of one period, with each window's end time."""
    time = np.asarray(time, dtype=float)
    wave = np.abs(np.asarray(differential, dtype=float))
    if time.size < 2 or time.shape != wave.shape or not np.all(np.isfinite(wave)):
        raise OscillatorError("envelope needs matching, finite time and waveform samples")
    if not 0 < period < time[-1] - time[0]:
        raise OscillatorError(f"envelope period {period} does not fit the run")
    edges = np.arange(time[0], time[-1], period)
    index = np.searchsorted(time, edges)
    ends, peaks = [], []
    for first, last, edge in zip(index[:-1], index[1:], edges[1:]):
        if last > first:
            ends.append(edge)
            peaks.append(wave[first:last].max())
    return np.asarray(ends), np.asarray(peaks)


def startup_time(ends, peaks, final, share=0.9):
    """First window end at which the envelope reaches share of its final value."""
    if not final > 0:
        raise OscillatorError(f"final swing {final} is not positive")
    reached = np.nonzero(np.asarray(peaks) >= share * final)[0]
    if reached.size == 0:
        raise OscillatorError(f"swing never reached {share:.0%} of {final:.3f} V")
    return float(np.asarray(ends)[reached[0]])


def run_startup(corner, band, vtune, folder, temp=None, kick=KICK, stop=10e-9, period=1 / 5.4e9):
    """Transient from a small differential kick; start-up time, final swing and device voltage."""
    header_text = spice.header(corner)
    netlist_text = spice.netlist(BLOCKS)
    name = f"start_b{band}"
    text, saved, windows = deck(header_text, netlist_text, band, [vtune], temp, name, kick, stop)
    spice.run(text, folder, name)
    path = Path(folder) / f"{name}.txt"
    result = analyse(path, saved, windows, [vtune], probes(netlist_text))
    columns = measure.read_table(path, columns=4, stop=windows[-1][1])
    ends, peaks = envelope(columns[0], columns[1] - columns[3], period)
    result["final_swing"] = result["swings"][0]
    result["growth"] = float(peaks[0])
    result["startup_s"] = startup_time(ends, peaks, result["final_swing"])
    result.update(band=band, vtune=vtune, corner=corner, vdd=supply(header_text))
    return result


def sweep(corner, cases, folder, temp=None):
    """Run (band, vtunes) cases, at most APAFRAC_JOBS ngspice processes at a time."""
    folder = Path(folder)

    def one(case):
        band, vtunes = case
        return run_band(corner, band, vtunes, folder / f"band{band:02d}", temp)

    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        return list(pool.map(one, cases))


# HELD POINT
# The varactor group biases sit on 8 pF behind megohms and follow vtune over microseconds, so
# a staircase reads them off their DC values. A held point is solved at its own vtune.
HELD_STOP = 30e-9
HELD_WINDOW = 12e-9


def held_frequency(corner, band, vtune, folder, stop=HELD_STOP, window=HELD_WINDOW):
    """Tank frequency (Hz) at one vtune from its own operating point, over the window that
    ends at stop."""
    header_text = spice.header(corner)
    netlist_text = spice.netlist(BLOCKS)
    name = f"held_b{band}"
    text, _, _ = deck(header_text, netlist_text, band, [vtune], None, name, settle=stop)
    spice.run(text, folder, name)
    return read_held(Path(folder) / f"{name}.txt", stop, window)


def read_held(path, stop=HELD_STOP, window=HELD_WINDOW):
    if not 0 < window < stop:
        raise OscillatorError(f"held window {window} does not fit a run of {stop} s")
    columns = measure.read_table(path, columns=4, stop=stop)
    return measure.frequency(columns[0], columns[1] - columns[3], 0.0, stop - window, stop)


def tune_curve(corner, band, vtunes, folder=None):
    """Steady frequencies (Hz) of one band at the given vtunes."""
    folder = folder or spice.ROOT / "build" / "run" / "tune_curve" / corner
    return run_band(corner, band, list(vtunes), folder)["frequencies"]


# BAND AND GAIN FIGURES

def band_edges(frequencies):
    values = np.asarray(frequencies, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise OscillatorError(f"a band needs two or more positive frequencies, got {frequencies}")
    return float(values.min()), float(values.max())


def overlap_pct(curves):
    """Least overlap of adjacent bands as a share of the smaller of the two spans, in %."""
    if len(curves) < 2:
        raise OscillatorError("overlap needs two or more bands")
    codes = sorted(curves)
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise OscillatorError(f"band codes are not consecutive: {codes}")
    least = None
    for lower_code, upper_code in zip(codes[:-1], codes[1:]):
        low_a, high_a = band_edges(curves[lower_code])
        low_b, high_b = band_edges(curves[upper_code])
        shared = min(high_a, high_b) - max(low_a, low_b)
        span = min(high_a - low_a, high_b - low_b)
        if span <= 0:
            raise OscillatorError(f"band {lower_code} or {upper_code} does not tune")
        share = 100.0 * shared / span
        least = share if least is None else min(least, share)
    return least


def slopes(vtunes, frequencies):
    """Local tuning gain between neighbouring points, MHz/V."""
    volts = np.asarray(vtunes, dtype=float)
    values = np.asarray(frequencies, dtype=float)
    if volts.size < 2 or volts.shape != values.shape:
        raise OscillatorError("slopes need two or more matching vtune and frequency points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(values))):
        raise OscillatorError("slopes got a non-finite point")
    steps = np.diff(volts)
    if np.any(steps <= 0):
        raise OscillatorError("vtune points must rise")
    return np.diff(values) / steps / 1e6


def flatness(vtunes, frequencies, low=VTUNE_LOW, high=VTUNE_HIGH):
    """Local Kvco between low and high against the curve's own average there, as (min, max) in %."""
    volts = np.asarray(vtunes, dtype=float)
    inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    local = slopes(volts[inside], np.asarray(frequencies, dtype=float)[inside])
    mean = average_gain(vtunes, frequencies, low, high)
    if mean <= 0:
        raise OscillatorError(f"average Kvco {mean:.1f} MHz/V does not rise with vtune")
    share = 100.0 * (local / mean - 1.0)
    return float(share.min()), float(share.max())


def window_slopes(vtunes, frequencies, low=VTUNE_LOW, high=VTUNE_HIGH):
    """Local Kvco (MHz/V) between neighbouring points inside the lock window."""
    volts = np.asarray(vtunes, dtype=float)
    inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise OscillatorError(f"no two vtune points between {low} and {high} V")
    return slopes(volts[inside], np.asarray(frequencies, dtype=float)[inside])


def band_steps(mid_frequencies):
    """Frequency steps (Hz) between neighbouring bands at one vtune, band 0 first."""
    values = np.asarray(mid_frequencies, dtype=float)
    if values.size != BANDS or not np.all(np.isfinite(values)):
        raise OscillatorError(f"band steps need {BANDS} finite frequencies")
    steps = values[:-1] - values[1:]
    if np.any(steps <= 0):
        raise OscillatorError("band frequency does not fall with every code")
    return steps


def reach_margin(kvco_least, step_largest, low=VTUNE_LOW, high=VTUNE_HIGH, count=COUNT_HZ):
    """Margin (%) of the half window times the least Kvco over the search residual.

    The nearest-band search leaves the target within half the largest step plus one count of
    the chosen band's frequency at mid-window.
    """
    if not kvco_least > 0 or not step_largest > 0:
        raise OscillatorError(f"reach needs a positive Kvco and step, got {kvco_least}, "
                              f"{step_largest}")
    reach = 0.5 * (high - low) * kvco_least * 1e6
    return 100.0 * (reach / (0.5 * step_largest + count) - 1.0)


def average_gain(vtunes, frequencies, low=VTUNE_LOW, high=VTUNE_HIGH):
    """Average Kvco (MHz/V) between two vtunes of a curve."""
    volts = list(np.round(np.asarray(vtunes, dtype=float), 6))
    if round(low, 6) not in volts or round(high, 6) not in volts:
        raise OscillatorError(f"curve lacks vtune {low} or {high}")
    f_low = frequencies[volts.index(round(low, 6))]
    f_high = frequencies[volts.index(round(high, 6))]
    return float(slopes([low, high], [f_low, f_high])[0])


# START-UP LOOP GAIN

def loop_gain_deck(header_text, netlist_text, band, vtune, temp=None, name="gain", cases=None):
    """Bias point with no swing (full tail), then the differential tank admittance, for band
    and vtune or for each (band, vtune) of cases in turn, written to name_0.txt onwards."""
    vdd = supply(header_text)
    pair = [d for d in devices(netlist_text, "vco_tank")
            if {d[1], d[2]} == {"outp", "outn"}]
    if len(pair) != 2:
        raise OscillatorError("cross-coupled pair not found in vco_tank")
    kind = "nsg13_lv_nmos"
    gm = " + ".join(f"@n.xtank.{d[0]}.{kind}[gm]" for d in pair)
    bits = "".join(f"Vband{b} band{b} 0 {vdd if (band >> b) & 1 else 0}\n" for b in range(4))
    runs = []
    for index, (case_band, case_vtune) in enumerate(cases or [(band, vtune)]):
        if not 0 <= case_band < BANDS:
            raise OscillatorError(f"band {case_band} outside 0..{BANDS - 1}")
        label, gm_name = f"{name}_{index}", f"gm_pair_{index}"
        runs += [f"alter Vband{b} dc = {vdd if (case_band >> b) & 1 else 0}" for b in range(4)]
        runs += [f"alter Vtune dc = {case_vtune}",
                 f"ac lin {AC_POINTS} {START_AC:.6g} {STOP_AC:.6g}",
                 f"let {gm_name} = ({gm}) / 2",
                 f"print {gm_name}",
                 "let zd = v(outp) - v(outn)",
                 f"wrdata {label}.txt real(zd) imag(zd)"]
    newline = "\n"
    text = f"""{name}
{header_text}
{netlist_text}
VDD vdd 0 {vdd}
VSS vss 0 0
Ren vdd en 10k
{bits}Vtune vtune 0 {vtune}
{oscillator()}
Iinp 0 outp dc 0 ac 1
Iinn outn 0 dc 0 ac 1
.control
set num_threads=1
{f"set temp={temp}" if temp is not None else ""}
* Every sweep solves its own bias point, and the pair's gm is read from it afterwards.
{newline.join(runs)}
.endc
.end
"""
    return text


def loop_gain_figure(path, gm_pair):
    """(gm/2)/G_tank at the frequency where the tank admittance is real."""
    columns = measure.read_table(path, columns=4, stop=STOP_AC)
    frequency, real, imag = columns[0], columns[1], columns[3]
    admittance = 1.0 / (real + 1j * imag)
    susceptance = admittance.imag
    index = np.nonzero(np.sign(susceptance[:-1]) != np.sign(susceptance[1:]))[0]
    if index.size == 0:
        raise OscillatorError("tank shows no resonance in the analysed range")
    k = index[0]
    share = susceptance[k] / (susceptance[k] - susceptance[k + 1])
    net = admittance.real[k] + share * (admittance.real[k + 1] - admittance.real[k])
    resonance = frequency[k] + share * (frequency[k + 1] - frequency[k])
    tank = net + gm_pair / 2
    if tank <= 0 or gm_pair <= 0:
        raise OscillatorError(f"implausible tank conductance {tank} or gm {gm_pair}")
    return gm_pair / 2 / tank, 1.0 / tank, resonance


def loop_gain(corner, band, vtune, folder, temp=None):
    return loop_gains(corner, [(band, vtune)], folder, temp)[0]


def loop_gains(corner, cases, folder, temp=None):
    """Start-up loop gain of every (band, vtune) case, from one ngspice run."""
    if not cases:
        raise OscillatorError("no loop gain cases given")
    header_text = spice.header(corner)
    netlist_text = spice.netlist(BLOCKS)
    name = f"gain_{'corner' if temp is None else format(temp, 'g')}".replace("-", "m")
    band, vtune = cases[0]
    text = loop_gain_deck(header_text, netlist_text, band, vtune, temp, name, cases)
    found, _ = spice.run(text, folder, name)
    results = []
    for index in range(len(cases)):
        gm = found.get(f"gm_pair_{index}")
        if gm is None:
            raise OscillatorError(f"{name}: the pair's gm of case {index} was not printed")
        gain, rp, resonance = loop_gain_figure(Path(folder) / f"{name}_{index}.txt", gm)
        results.append({"gain": gain, "rp": rp, "resonance": resonance, "gm": gm})
    return results
