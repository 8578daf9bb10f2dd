import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from apafrac import measure, model, oscillator, spice

F_REF = 125e6
VTUNES = [round(0.2 + 0.05 * k, 3) for k in range(17)]
PUMP_STEPS = 24  # vctrl points from 0 to vdd
PIN_VTUNES = [round(0.2 + 0.1 * k, 3) for k in range(9)]
PIN_FREQUENCY = 10e6  # near the R3-C3 pole, where C3 sets the phase margin
PIN_BAND = 8
WINDOW_STEP = 2e-3
FILTER_POINTS = (1e3, 1e9, 20)  # .ac start, stop and points a decade
PUMP_BLOCKS = ["bias", "pump"]
FILTER_BLOCKS = ["loop_filter"]


class FitError(RuntimeError):
    pass


# TUNING CURVES
ANCHOR_LIMIT = 1e-3  # a held point on the wrong band lies about 6,000 ppm off

def tuning_curves(corner, folder, bands=range(model.BANDS)):
    """Frequency (Hz) of every band over VTUNES, at most APAFRAC_JOBS oscillator runs at a
    time."""
    _, _, stop = oscillator.schedule(VTUNES)

    def one(band):
        run = Path(folder) / f"band{band:02d}"
        curve = oscillator.tune_curve(corner, band, VTUNES, run)
        measure.read_table(run / f"osc_b{band}.txt", stop=stop)
        return curve

    with ThreadPoolExecutor(max_workers=oscillator.jobs()) as pool:
        curves = np.asarray(list(pool.map(one, bands)), dtype=float)
    if np.any(np.diff(curves, axis=1) <= 0):
        worst = int(np.argmin(np.diff(curves, axis=1).min(axis=1)))
        raise FitError(f"tuning curve of band {worst} does not rise with vtune")
    return curves


def anchored_curve(vtunes, frequencies, vtune, held):
    """A staircase curve moved to pass through a held point (vtune, held); the staircase
    keeps the shape and the held point the level."""
    volts = np.asarray(vtunes, dtype=float)
    values = np.asarray(frequencies, dtype=float)
    if volts.ndim != 1 or volts.size < 2 or volts.shape != values.shape:
        raise FitError("an anchored curve needs matching vtunes and frequencies")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(values))):
        raise FitError("an anchored curve got a non-finite point")
    if np.any(np.diff(volts) <= 0):
        raise FitError("the curve's vtunes must rise")
    if not volts[0] <= vtune <= volts[-1]:
        raise FitError(f"held vtune {vtune} V lies outside the curve")
    if not (np.isfinite(held) and held > 0):
        raise FitError(f"held frequency {held} is not a positive number")
    shift = held - float(np.interp(vtune, volts, values))
    if abs(shift) > ANCHOR_LIMIT * held:
        raise FitError(f"the held point lies {shift / held * 1e6:+.0f} ppm off the staircase, "
                       f"beyond {ANCHOR_LIMIT * 1e6:.0f} ppm")
    return values + shift


# CURVES OF EVERY BAND
# Full curves of the two end bands, and every other band from its point at the lowest vtune.
# A band's bank adds a fixed capacitance, so 1/f^2 of a band lies between the end bands' by
# one share over the whole curve: at tt the share taken at one point gave the fourteen
# measured curves within 0.16 MHz and their 50 mV slopes within 0.6 %.
REFERENCE_BANDS = (0, model.BANDS - 1)
CHECK_TOLERANCE = 0.5e6  # Hz between a checked point and the interpolated curve


def interpolate_curves(references, points, vtunes=VTUNES):
    """Every band's curve over vtunes from the full curves of two reference bands and each
    other band's frequency at vtunes[0]."""
    if len(references) != 2:
        raise FitError(f"interpolation needs two reference bands, got {sorted(references)}")
    low, high = sorted(references)
    curves = {}
    for band, curve in references.items():
        curve = np.asarray(curve, dtype=float)
        if curve.shape != (len(vtunes),) or not np.all(np.isfinite(curve)) or np.any(curve <= 0):
            raise FitError(f"reference band {band} has no whole curve over {len(vtunes)} points")
        curves[band] = curve
    inverse_low, inverse_high = curves[low] ** -2, curves[high] ** -2
    if not inverse_high[0] != inverse_low[0]:
        raise FitError(f"reference bands {low} and {high} start at the same frequency")
    found = np.empty((model.BANDS, len(vtunes)))
    for band in range(model.BANDS):
        if band in curves:
            found[band] = curves[band]
            continue
        if band not in points:
            raise FitError(f"band {band} has neither a curve nor a point")
        point = float(points[band])
        if not math.isfinite(point) or point <= 0:
            raise FitError(f"band {band} has an implausible point of {point} Hz")
        share = (point ** -2 - inverse_low[0]) / (inverse_high[0] - inverse_low[0])
        found[band] = (inverse_low + share * (inverse_high - inverse_low)) ** -0.5
    return found


# BANK WEIGHTS
# The bank's bits add their capacitances, and 1/f^2 follows the bank's capacitance x with a
# small bow, (f0/f)^2 = 1 + x + q x^2. Bands 0 and 15 and the four single-bit bands fix the
# four weights and the bow, and give every other band's point at the lowest vtune. This gave
# the ten other measured points within 0.012 MHz at tt, 0.073 MHz at ss and 0.037 MHz at ff,
# where 1/f^2 straight in the bits was up to 1.5 MHz off at tt (model bench, schematic,
# development runs of commit 947602f). A band of three bits is measured at two vtunes as the
# check of both steps at every corner.
BANK_BITS = 4
BIT_BANDS = tuple(1 << bit for bit in range(BANK_BITS))
CHECK_BAND = 7
BOW_LIMIT = 0.5  # largest |q x| over the bank, far beyond the 0.005 found at tt


def bank_frequencies(points, bits=BANK_BITS):
    """Frequency of every bank code at one vtune from those of code 0, the single-bit codes
    and the code with every bit on."""
    codes = 1 << bits
    needed = [0, *(1 << bit for bit in range(bits)), codes - 1]
    missing = [code for code in needed if code not in points]
    if missing:
        raise FitError(f"the bank weights need bands {needed}, missing {missing}")
    values = {code: float(points[code]) for code in needed}
    bad = [code for code, value in values.items() if not (math.isfinite(value) and value > 0)]
    if bad:
        raise FitError(f"band {bad[0]} has an implausible point of {values[bad[0]]} Hz")
    ratio = {code: (values[0] / value) ** 2 - 1 for code, value in values.items()}
    single = np.array([ratio[1 << bit] for bit in range(bits)])
    whole = ratio[codes - 1]
    if np.any(single <= 0) or not whole > single.max():
        raise FitError("the bank's bits do not each lower the frequency, every bit on the most")

    def weights(bow):
        return 2 * single / (1 + np.sqrt(1 + 4 * bow * single))

    def error(bow):
        total = weights(bow).sum()
        return total + bow * total ** 2 - whole

    # the weights stay real down to a bow of -1/(4 r), and the bow limit bounds it above
    lowest, highest = -0.999 / (4 * single.max()), BOW_LIMIT / whole
    if error(lowest) * error(highest) > 0:
        raise FitError("no bow of the bank law joins its single bits to every bit on")
    bow = brentq(error, lowest, highest, xtol=1e-15)
    weight = weights(bow)
    if abs(bow) * weight.sum() > BOW_LIMIT:
        raise FitError(f"the bank law bows by {bow * weight.sum():+.3f}, beyond {BOW_LIMIT}")
    found = np.empty(codes)
    for code in range(codes):
        x = sum(weight[bit] for bit in range(bits) if code >> bit & 1)
        found[code] = values[0] / math.sqrt(1 + x + bow * x * x)
    return found


def checked_points(curves, band, vtunes, measured, tolerance=CHECK_TOLERANCE):
    """(vtune, measured, on the curve) of every measured point of a band, failing beyond
    tolerance (Hz)."""
    measured = np.asarray(measured, dtype=float)
    if measured.shape != (len(vtunes),) or not np.all(np.isfinite(measured)):
        raise FitError(f"band {band} needs a finite measured point at each of {list(vtunes)} V")
    found = []
    for vtune, value in zip(vtunes, measured):
        matches = [k for k, v in enumerate(VTUNES) if abs(v - vtune) < 1e-9]
        if not matches:
            raise FitError(f"checked vtune {vtune} V is not a curve point")
        curve = float(curves[band][matches[0]])
        if abs(value - curve) > tolerance:
            raise FitError(f"band {band} at {vtune} V measured {value / 1e6:.2f} MHz, "
                           f"{(curve - value) / 1e6:+.2f} MHz off the interpolated curve")
        found.append((float(vtune), float(value), curve))
    return found


def band_curves(corner, folder, pool=None):
    """Frequency (Hz) of every band over VTUNES, the end bands measured whole, and the checked
    points of CHECK_BAND as (vtune, measured, interpolated); the runs go to pool when given."""
    folder = Path(folder)
    check_vtunes = VTUNES[:2]
    cases = [(band, VTUNES) for band in REFERENCE_BANDS]
    cases += [(band, VTUNES[:1]) for band in BIT_BANDS]
    cases.append((CHECK_BAND, check_vtunes))

    def one(case):
        band, vtunes = case
        return oscillator.tune_curve(corner, band, vtunes, folder / f"band{band:02d}")

    if pool is None:
        with ThreadPoolExecutor(max_workers=oscillator.jobs()) as own:
            results = list(own.map(one, cases))
    else:
        results = list(pool.map(one, cases))
    measured = dict(zip([band for band, _ in cases], results))
    points = bank_frequencies({band: measured[band][0] for band in (*REFERENCE_BANDS, *BIT_BANDS)})
    curves = interpolate_curves({band: measured[band] for band in REFERENCE_BANDS},
                                {band: points[band] for band in range(model.BANDS)
                                 if band not in REFERENCE_BANDS})
    if np.any(np.diff(curves, axis=1) <= 0):
        worst = int(np.argmin(np.diff(curves, axis=1).min(axis=1)))
        raise FitError(f"tuning curve of band {worst} does not rise with vtune")
    return curves, checked_points(curves, CHECK_BAND, check_vtunes, measured[CHECK_BAND])


# PUMP

def pump_grid(vdd):
    return np.linspace(0.0, vdd, PUMP_STEPS + 1)


def _bits(code, vdd):
    return [vdd if code >> bit & 1 else 0.0 for bit in range(5)]


PUMP_STATES = ("none", "up", "dn")  # the order of the states inside each trim code


def pump_sources(vdd):
    """Sources that step one index through every trim code, each state inside a code and
    every vctrl point inside a state, so the whole table is one DC sweep that starts each
    point from the last solution rather than from a new operating point."""
    points = PUMP_STEPS + 1
    index = "(v(idx)+0.5)"
    segment = f"floor({index}/{points})"
    code = f"floor({index}/{points * len(PUMP_STATES)})"
    state = f"({segment}-{len(PUMP_STATES)}*{code})"
    step = f"(v(idx)-{points}*{segment})"
    bits = "".join(f"Bt{bit} trim{bit} 0 v = {vdd}*(floor({code}/{2 ** bit})"
                   f"-2*floor({code}/{2 ** (bit + 1)}))\n" for bit in range(5))
    return (f"Vidx idx 0 0\n"
            f"Bup up_src 0 v = {vdd}*({state} > 0.5 && {state} < 1.5 ? 1 : 0)\n"
            f"Bupb upb_src 0 v = {vdd}-v(up_src)\n"
            f"Bdn dn_src 0 v = {vdd}*({state} > 1.5 ? 1 : 0)\n"
            f"Bdnb dnb_src 0 v = {vdd}-v(dn_src)\n"
            f"{bits}"
            f"Bctrl vdrv 0 v = {vdd / PUMP_STEPS!r}*{step}\n")


def pump_index(code, state=0, step=0):
    return (code * len(PUMP_STATES) + state) * (PUMP_STEPS + 1) + step


def pump_deck(header_text, netlist_text, vdd):
    """UP, DN and neither into a held vctrl at every trim code in one DC sweep, then at trim
    code 8 the tune window and the pump disabled. vctrl is the sweep's own point plus Vctrl,
    which carries the current."""
    step = vdd / PUMP_STEPS
    last = pump_index(model.CODES) - 1
    return f"""pump currents over vctrl and trim code
{header_text}
.include {spice.STDCELL}
{netlist_text}
* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* BIAS BLOCK, enabled, its other outputs into diode-like loads
Ven_bias en 0 {vdd}
XBIAS en iref ibg_vco ibg_cml ibg_mmd vmid vvar0 vvar1 vvar2 vdd vss bias
Rload_vco ibg_vco vss 12k
Rload_cml ibg_cml vss 12k
Rload_mmd ibg_mmd vss 12k
Cload_vmid vmid vss 2p

* PUMP CONTROLS through 100 ohm, as from the PFD's drivers, with the trim bits and vctrl
* set by the sweep index
{pump_sources(vdd)}Rup up_src up 100
Rupb upb_src upb 100
Rdn dn_src dn 100
Rdnb dnb_src dnb 100
Vpen pen_src 0 {vdd}
Rpen pen_src pen 100
Vpre preset 0 0

* HELD OUTPUT
Vctrl vctrl vdrv 0
XP up upb dn dnb iref trim0 trim1 trim2 trim3 trim4 pen preset vmid vctrl tune_ok vdd vss pump

* rshunt keeps the operating point solvable through the rppd string and a disabled mirror
.options rshunt=1e12
.control
op
print v(vmid)
let vmid_v = v(vmid)
print vmid_v
dc Vidx 0 {last} 1
wrdata pump_sweep.txt i(Vctrl) v(vctrl)
alter Vidx dc = {pump_index(8)}
dc Vctrl 0 {vdd:.6g} {WINDOW_STEP:.6g}
wrdata pump_window.txt v(tune_ok)
alter Vpen dc = 0
dc Vctrl 0 {vdd:.6g} {step:.6g}
wrdata pump_off.txt i(Vctrl)
.endc
.end
"""


def pump_sweep(index, current, vctrl, grid, codes=model.CODES):
    """The swept currents as {state: rows by trim code over the vctrl grid}."""
    points = grid.size
    size = codes * len(PUMP_STATES) * points
    if index.size != size or np.any(index != np.arange(size)):
        raise FitError(f"the pump sweep holds {index.size} points, not the {size} of its index")
    if np.max(np.abs(vctrl - np.tile(grid, codes * len(PUMP_STATES)))) > 1e-6:
        raise FitError("the pump sweep's vctrl does not step over the grid")
    table = current.reshape(codes, len(PUMP_STATES), points)
    return {state: table[:, k, :].copy() for k, state in enumerate(PUMP_STATES)}


def pump_tables(corner, folder):
    """(grid, up, dn, sink, leak, vmid, tune_low, tune_high) from one DC run at the corner."""
    header_text = spice.header(corner)
    vdd = oscillator.supply(header_text)
    folder = Path(folder)
    found, log = spice.run(pump_deck(header_text, spice.netlist(PUMP_BLOCKS), vdd), folder, "pump")
    if "vmid_v" not in found:
        raise FitError("pump run printed no vmid")
    grid = pump_grid(vdd)
    index, current, _, vctrl = measure.read_table(folder / "pump_sweep.txt", columns=4)
    table = pump_sweep(index, current, vctrl, grid)
    x, y = measure.read_table(folder / "pump_off.txt", columns=2, stop=vdd)
    off = _on_grid(x, y, grid, "pump_off")
    vmid = found["vmid_v"]
    leak = -float(np.interp(vmid, grid, off))
    up = table["up"] - table["none"]
    dn = table["none"] - table["dn"]
    sink = -table["none"] - leak
    x, flag = measure.read_table(folder / "pump_window.txt", columns=2, stop=vdd)
    tune_low, tune_high = window(x, flag, vdd)
    return grid, up, dn, sink, leak, vmid, tune_low, tune_high


def _on_grid(x, y, grid, name):
    if x.size != grid.size or np.max(np.abs(x - grid)) > 1e-6:
        raise FitError(f"{name}: sweep points do not match the vctrl grid")
    return y


def window(vctrl, flag, vdd):
    """Rising and falling thresholds of tune_ok over a vctrl sweep."""
    rises = measure.crossings(vctrl, flag, vdd / 2, "rise")
    falls = measure.crossings(vctrl, flag, vdd / 2, "fall")
    if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
        raise FitError(f"tune_ok does not make one window over vctrl (rises {rises}, falls {falls})")
    return float(rises[0]), float(falls[0])


# OUTPUT LIMITS
# Under its floor the pump lets go of vctrl, so a free output with DN held has no operating
# point but the one that leakage gives. The floor is read instead as the vctrl under which the
# held DN and offset sink pull less than FLOOR_SHARE of their current at vmid, and the top as
# the vctrl at which a held UP no longer outruns the offset sink.
LIMIT_CODES = (0, 31)
LIMIT_MODES = {"floor": (0, 1), "top": (1, 0)}  # (UP, DN) held
LIMIT_STEP = 2e-3
FLOOR_SHARE = 0.01


def limits_deck(header_text, netlist_text, vdd, codes=LIMIT_CODES, window=False):
    """DC sweeps of a held vctrl with DN held on and UP off, then the reverse, at each trim
    code, and with window the tune_ok flag over vctrl with neither held."""
    modes = dict(LIMIT_MODES, window=(0, 0)) if window else LIMIT_MODES
    runs = []
    for code in codes:
        runs += [f"alter Vtrim{bit} dc = {level}" for bit, level in enumerate(_bits(code, vdd))]
        for mode, (up, dn) in modes.items():
            saved = "v(tune_ok)" if mode == "window" else "i(Vctrl)"
            runs += [f"alter Vup dc = {vdd * up}", f"alter Vupb dc = {vdd * (1 - up)}",
                     f"alter Vdn dc = {vdd * dn}", f"alter Vdnb dc = {vdd * (1 - dn)}",
                     f"dc Vctrl 0 {vdd:.6g} {LIMIT_STEP:.6g}",
                     f"wrdata limit_{mode}_{code}.txt {saved}"]
    trims = "".join(f"Vtrim{bit} trimset{bit} 0 0\nRtrim{bit} trimset{bit} trim{bit} 1k\n"
                    for bit in range(5))
    newline = "\n"
    return f"""pump output limits
{header_text}
.include {spice.STDCELL}
{netlist_text}
* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* BIAS BLOCK, enabled, its other outputs into diodes as in the core
Ven en 0 {vdd}
xbias en ibg_cp ibg_vco ibg_cml ibg_mmd vmid vvar0 vvar1 vvar2 vdd vss bias
{BIAS_LOADS}
* PUMP CONTROLS through 100 ohm, as from the PFD's drivers
Vup up_src 0 0
Vupb upb_src 0 {vdd}
Vdn dn_src 0 0
Vdnb dnb_src 0 {vdd}
Rup up_src up 100
Rupb upb_src upb 100
Rdn dn_src dn 100
Rdnb dnb_src dnb 100
Vpre preset 0 0
{trims}
* HELD OUTPUT
Vctrl vctrl 0 0.5
xpump up upb dn dnb ibg_cp trim0 trim1 trim2 trim3 trim4 en preset vmid vctrl tune_ok vdd vss pump

.options rshunt=1e12
.control
set wr_singlescale
op
let limit_vmid = v(vmid)
print limit_vmid
{newline.join(runs)}
.endc
.end
"""


def floor_of(volts, current, vmid, share=FLOOR_SHARE):
    """Highest vctrl under vmid at which a held DN pulls less than share of its pull at vmid.

    current is the pump's current into vctrl, negative while it pulls."""
    volts, pull = _limit_sweep(volts, -np.asarray(current, dtype=float), vmid, "DN")
    least = share * float(np.interp(vmid, volts, pull))
    under = np.nonzero((volts < vmid) & (pull < least))[0]
    if under.size == 0:
        raise FitError(f"a held DN pulls vctrl down all the way to {volts[0]:.3f} V")
    k = int(under[-1])
    return float(volts[k] + (least - pull[k]) * (volts[k + 1] - volts[k]) / (pull[k + 1] - pull[k]))


def top_of(volts, current, vmid):
    """Lowest vctrl over vmid at which a held UP no longer pushes current into vctrl."""
    volts, push = _limit_sweep(volts, np.asarray(current, dtype=float), vmid, "UP")
    over = np.nonzero((volts > vmid) & (push <= 0))[0]
    if over.size == 0:
        raise FitError(f"a held UP still pushes vctrl at {volts[-1]:.3f} V")
    k = int(over[0])
    return float(volts[k - 1] + push[k - 1] * (volts[k] - volts[k - 1]) / (push[k - 1] - push[k]))


def _limit_sweep(volts, current, vmid, name):
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or volts.size < 3 or volts.shape != current.shape:
        raise FitError(f"the held {name} sweep needs matching vctrl and current points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(current))):
        raise FitError(f"the held {name} sweep holds non-finite values")
    if np.any(np.diff(volts) <= 0) or not volts[0] < vmid < volts[-1]:
        raise FitError(f"the held {name} sweep must rise through vmid {vmid:.3f} V")
    if not float(np.interp(vmid, volts, current)) > 0:
        raise FitError(f"a held {name} moves no current the right way at vmid")
    return volts, current


def read_limits(folder, found, vdd, codes=LIMIT_CODES):
    """Lowest floor and highest top over the trim codes, each with its code, and vmid."""
    vmid = found.get("limit_vmid")
    if vmid is None or not math.isfinite(vmid) or not 0 < vmid < vdd:
        raise FitError(f"pump limits run gave no plausible vmid ({vmid})")
    floors, tops = {}, {}
    for code in codes:
        volts, current = measure.read_table(Path(folder) / f"limit_floor_{code}.txt", columns=2,
                                            stop=vdd - LIMIT_STEP / 2)
        floors[code] = floor_of(volts, current, vmid)
        volts, current = measure.read_table(Path(folder) / f"limit_top_{code}.txt", columns=2,
                                            stop=vdd - LIMIT_STEP / 2)
        tops[code] = top_of(volts, current, vmid)
    floor_code = min(codes, key=floors.get)
    top_code = max(codes, key=tops.get)
    return {"floor": floors[floor_code], "floor_code": floor_code, "top": tops[top_code],
            "top_code": top_code, "vmid": vmid}


def read_window(folder, vdd, codes=LIMIT_CODES):
    """Highest low and lowest high tune_ok threshold over the trim codes, each with its
    code."""
    lows, highs = {}, {}
    for code in codes:
        volts, flag = measure.read_table(Path(folder) / f"limit_window_{code}.txt", columns=2,
                                         stop=vdd - LIMIT_STEP / 2)
        lows[code], highs[code] = window(volts, flag, vdd)
    low_code = max(codes, key=lows.get)
    high_code = min(codes, key=highs.get)
    return {"tune_low": lows[low_code], "tune_low_code": low_code, "tune_high": highs[high_code],
            "tune_high_code": high_code}


def pump_limits(corner, folder, window=False):
    """The pump's output limits at the corner from DC sweeps of bias and pump, and with window
    the tune_ok thresholds that bound the vtune the loop can hold."""
    header_text = spice.header(corner)
    vdd = oscillator.supply(header_text)
    deck = limits_deck(header_text, spice.netlist(PUMP_BLOCKS), vdd, window=window)
    found, _ = spice.run(deck, folder, "limits")
    limits = read_limits(folder, found, vdd)
    if window:
        limits.update(read_window(folder, vdd))
    return limits


# VTUNE PIN

def pin_deck(header_text, netlist_text, vdd):
    bits = "".join(f"Vband{b} band{b} 0 {vdd if (PIN_BAND >> b) & 1 else 0}\n" for b in range(4))
    points = []
    for k, vtune in enumerate(PIN_VTUNES):
        points += [f"alter Vtune dc = {vtune}", "op",
                   f"ac lin 1 {PIN_FREQUENCY:.6g} {PIN_FREQUENCY:.6g}",
                   f"let pin{k} = -imag(i(Vtune)) / (2 * pi * {PIN_FREQUENCY:.6g})",
                   f"print pin{k}"]
    return f"""vtune pin capacitance of the biased tank
{header_text}
{netlist_text}
VDD vdd 0 {vdd}
VSS vss 0 0
Ren vdd en 10k
{bits}Vtune vtune 0 dc 0.6 ac 1
{oscillator.oscillator()}
.control
{chr(10).join(points)}
.endc
.end
"""


def pin_capacitance(corner, folder):
    header_text = spice.header(corner)
    vdd = oscillator.supply(header_text)
    found, _ = spice.run(pin_deck(header_text, spice.netlist(oscillator.BLOCKS), vdd), folder, "pin")
    values = []
    for k in range(len(PIN_VTUNES)):
        name = f"pin{k}"
        if name not in found:
            raise FitError(f"pin run printed no {name}")
        values.append(found[name])
    values = np.array(values)
    if np.any(values <= 0) or np.any(values > 20e-12):
        raise FitError(f"implausible vtune pin capacitance {values}")
    return np.array(PIN_VTUNES), values


# LOOP FILTER

def filter_deck(header_text, netlist_text, vdd, vmid=0.6):
    start, stop, points = FILTER_POINTS
    return f"""loop filter admittance and transfer
{header_text}
{netlist_text}
VDD vdd 0 {vdd}
VSS vss 0 0
Vdrive vctrl 0 dc {vmid} ac 1
XF vctrl vtune vdd vss loop_filter
.control
ac dec {points} {start:.6g} {stop:.6g}
wrdata filter.txt v(vtune) v(xf.nz) i(Vdrive)
.endc
.end
"""


def filter_values(corner, folder):
    """R1, C1, C2, R3, C3 fitted to the filter's own .ac at the corner."""
    header_text = spice.header(corner)
    vdd = oscillator.supply(header_text)
    folder = Path(folder)
    spice.run(filter_deck(header_text, spice.netlist(FILTER_BLOCKS), vdd), folder, "filter")
    return fit_filter(*_complex_columns(folder / "filter.txt"))


def _complex_columns(path):
    """Frequency and the three complex vectors of an .ac wrdata file (x, re, im per vector)."""
    columns = measure.read_table(path, columns=9, stop=FILTER_POINTS[1])
    frequency = columns[0]
    vtune = columns[1] + 1j * columns[2]
    nz = columns[4] + 1j * columns[5]
    current = columns[7] + 1j * columns[8]
    return frequency, vtune, nz, current


def fit_filter(frequency, vtune, nz, current):
    """Element values from the .ac of the filter driven at vctrl by 1 V.

    The two internal ratios give the time constants R1 C1 and R3 C3, and with those fixed the
    input admittance is linear in C1, C2 and C3.
    """
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    admittance = -np.asarray(current)
    tau1 = _time_constant(omega, np.asarray(nz), "R1 C1")
    tau3 = _time_constant(omega, np.asarray(vtune), "R3 C3")
    s = 1j * omega
    basis = np.stack([s / (1 + s * tau1), s, s / (1 + s * tau3)], axis=1)
    weight = 1 / np.abs(admittance)
    matrix = np.concatenate([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    rhs = np.concatenate([(admittance * weight).real, (admittance * weight).imag])
    (c1, c2, c3), *_ = np.linalg.lstsq(matrix, rhs, rcond=None)
    if min(c1, c2, c3) <= 0:
        raise FitError(f"filter fit gave a non-positive capacitance: {c1}, {c2}, {c3}")
    model_y = basis @ np.array([c1, c2, c3])
    misfit = float(np.max(np.abs(model_y / admittance - 1)))
    if misfit > 0.05:
        raise FitError(f"filter admittance departs from the R1-C1, C2, R3-C3 network by {misfit:.1%}")
    return {"r1": tau1 / c1, "c1": c1, "c2": c2, "r3": tau3 / c3, "c3": c3}


def _time_constant(omega, ratio, name):
    """tau of a first-order low pass from the points near its pole."""
    magnitude = np.abs(ratio)
    inside = (magnitude > 0.2) & (magnitude < 0.95)
    if np.count_nonzero(inside) < 3:
        raise FitError(f"the {name} pole lies outside the .ac sweep")
    values = np.sqrt(1 / magnitude[inside] ** 2 - 1) / omega[inside]
    return float(np.median(values))


# PUMP PULSES
# In a comparison the pump delivers less UP charge per unit of lead than its DC current, and
# the switching adds a charge of its own. The PFD drives the pump into the real filter at two
# fixed leads, and the charge per comparison gives the UP share and that added charge.
PULSE_LEADS = (0.8e-9, 1.3e-9)  # fdiv behind ref at the sources, around the equilibrium lead
PULSE_CYCLES = 30
PULSE_SETTLED = 10  # comparisons left out while the ripple and the drain nodes settle
PULSE_FIRST = 1e-9  # first rising edge of ref at its source
PULSE_RELEASE = 18e-9  # rst falls here; the PFD lets go at the next falling edge of ref
PULSE_COMPARE = 25e-9  # first rising edge of ref after the release
PULSE_EDGE = 60e-12
# the bias outputs that the pump and filter decks leave unused, each into a diode as in the core
BIAS_LOADS = "".join(f"xload_{name} ibg_{name} ibg_{name} vss vss sg13_lv_nmos w=4u l=0.5u as=2e-12 "
                     "ad=2e-12 ps=9u pd=9u\n" for name in ("vco", "cml", "mmd"))
PULSE_BLOCKS = ["bias", "pfd", "pump", "loop_filter"]
# The pulse runs set the truncation-error tolerance to 1, because at the default 7 a
# comparison at ff lost about 5 fC; at ff with a 1.3 ns lead, 1 gave the charge of reltol
# 1e-4 within 0.1 fC.
PULSE_OPTIONS = ".option rshunt=1e10 trtol=1 method=trap\n"


def fdiv_source(vdd, leads):
    """fdiv at its source, each rising edge its own lead behind that of ref."""
    period = 1 / F_REF
    high = period / 2 - PULSE_EDGE
    points = [(0.0, 0.0)]
    for cycle, lead in enumerate(leads):
        rise = PULSE_FIRST + cycle * period + lead
        points += [(rise, 0.0), (rise + PULSE_EDGE, vdd), (rise + PULSE_EDGE + high, vdd),
                   (rise + 2 * PULSE_EDGE + high, 0.0)]
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def pulse_deck(header_text, netlist_text, vdd, trim, lead, vstart, pin, name,
               cycles=PULSE_CYCLES):
    """PFD, pump and filter with fdiv a lead behind ref, the vtune pin on the filter; lead is
    one value for every cycle or a value for each cycle of ref from the first."""
    period = 1 / F_REF
    stop = PULSE_COMPARE + cycles * period
    high = period / 2 - PULSE_EDGE
    shape = f"{PULSE_EDGE} {PULSE_EDGE} {high:.6g} {period:.6g}"
    if np.ndim(lead) == 0:
        fdiv = f"pulse(0 {vdd} {PULSE_FIRST + lead:.6g} {shape})"
    else:
        fdiv = fdiv_source(vdd, lead)
    trims = "".join(f"Vtrim{bit} trimset{bit} 0 {level}\nRtrim{bit} trimset{bit} trim{bit} 1k\n"
                    for bit, level in enumerate(_bits(trim, vdd)))
    return f"""{name}
{header_text}
.include {spice.STDCELL}
{netlist_text}
* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0
Ven en 0 {vdd}
Vpre preset 0 0

* CLOCKS AND RESET through 200 ohm and a kit buffer each, as from the logic
Vref ref_src 0 pulse(0 {vdd} {PULSE_FIRST:.6g} {shape})
Vfdiv fdiv_src 0 {fdiv}
Vrst rst_src 0 pwl(0 {vdd} {PULSE_RELEASE:.6g} {vdd} {PULSE_RELEASE + PULSE_EDGE:.6g} 0)
Rref ref_src ref_in 200
Rfdiv fdiv_src fdiv_in 200
Rrst rst_src rst_in 200
xbref ref ref_in vdd vss sg13g2_buf_2
xbfdiv fdiv fdiv_in vdd vss sg13g2_buf_2
xbrst rst rst_in vdd vss sg13g2_buf_1

* BLOCKS
xbias en ibg_cp ibg_vco ibg_cml ibg_mmd vmid vvar0 vvar1 vvar2 vdd vss bias
{BIAS_LOADS}{trims}xpfd ref fdiv rst up upb dn dnb lock_ok vdd vss pfd
xpump up upb dn dnb ibg_cp trim0 trim1 trim2 trim3 trim4 en preset vmid vcp tune_ok vdd vss pump
Vmeter vcp vctrl 0
xfilter vctrl vtune vdd vss loop_filter
Cpin vtune vss {pin:.4e}
.ic v(vctrl)={vstart:.5f} v(xfilter.nz)={vstart:.5f} v(vtune)={vstart:.5f}
{PULSE_OPTIONS}.control
tran 10p {stop:.9e} 0 100p
set wr_singlescale
wrdata {name}.txt i(Vmeter) v(vctrl) v(ref) v(fdiv) v(dn)
quit
.endc
.end
"""


def _comparisons(path, t, ref, fdiv, dn, vdd, start, stop, count, period):
    """Ref edges, DN rises and falls with each rise's following fall, and each ref edge's fdiv
    edge, of the count comparisons between start and stop of a pulse run."""
    refs = measure.crossings(t, ref, vdd / 2, "rise")
    refs = refs[(refs >= start) & (refs < stop)]
    fdivs = measure.crossings(t, fdiv, vdd / 2, "rise")
    rises = measure.crossings(t, dn, vdd / 2, "rise")
    falls = measure.crossings(t, dn, vdd / 2, "fall")
    rises = rises[(rises >= start) & (rises < stop)]
    if refs.size != count or rises.size != count:
        raise FitError(f"{path}: {refs.size} ref edges and {rises.size} DN pulses in {count} "
                       "comparisons")
    following = np.searchsorted(falls, rises)
    if following[-1] >= falls.size:
        raise FitError(f"{path}: the last DN pulse does not end")
    index = np.searchsorted(fdivs, refs - period / 4)
    if index[-1] >= fdivs.size:
        raise FitError(f"{path}: the last comparison has no fdiv edge")
    return refs, rises, falls[following], fdivs[index]


def pulse_figures(path, vdd):
    """Charge into the filter per comparison (C), lead of fdiv at the PFD (s), DN width (s)
    and mean vctrl (V) over the settled comparisons of a pulse run."""
    period = 1 / F_REF
    stop = PULSE_COMPARE + PULSE_CYCLES * period
    t, current, vctrl, ref, fdiv, dn = measure.read_table(path, columns=6, stop=stop)
    count = PULSE_CYCLES - PULSE_SETTLED
    start = PULSE_COMPARE - period / 4 + PULSE_SETTLED * period
    inside = (t >= start) & (t <= start + count * period)
    refs, rises, ends, paired = _comparisons(path, t, ref, fdiv, dn, vdd, start,
                                             start + count * period, count, period)
    return {"charge": float(np.trapezoid(current[inside], t[inside])) / count,
            "lead": float(np.mean(paired - refs)),
            "reset": float(np.mean(ends - rises)),
            "vctrl": float(np.mean(vctrl[inside]))}


def pulse_share(runs, grid, up, dn, sink, leak, f_ref=F_REF):
    """UP share, charge per comparison (C) and reset pulse (s) that make the DC currents of
    one trim code give the charges of the pulse runs.

    A comparison with fdiv a lead L behind ref delivers share up (L + reset) - dn reset
    - (sink + leak) T + charge, the currents taken at the run's mean vctrl.
    """
    if len(runs) < 2:
        raise FitError("the pulse fit needs two runs or more")
    leads = np.array([run["lead"] for run in runs], dtype=float)
    if np.ptp(leads) < 0.2e-9:
        raise FitError(f"pulse runs at leads {leads} spread too little for a slope")
    reset = float(np.mean([run["reset"] for run in runs]))
    if not 0 < reset < 2e-9:
        raise FitError(f"implausible PFD reset pulse of {reset:.3g} s")
    rows, rhs = [], []
    for run in runs:
        v = run["vctrl"]
        i_up, i_dn, i_sink = (float(np.interp(v, grid, table)) for table in (up, dn, sink))
        rows.append([i_up * (run["lead"] + reset), 1.0])
        rhs.append(run["charge"] + i_dn * reset + (i_sink + leak) / f_ref)
    (share, charge), *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    if not 0.5 < share < 1.5:
        raise FitError(f"UP share {share:.3f} of the DC current is implausible")
    return float(share), float(charge), reset


def pulse_fit(corner, folder, trim, vstart, pin, pump):
    """(up_share, pulse_charge, reset_s) at a trim code from two pulse runs at the corner;
    pump is pump_tables' result at the same corner."""
    header_text = spice.header(corner)
    vdd = oscillator.supply(header_text)
    netlist_text = spice.netlist(PULSE_BLOCKS)
    runs = []
    for lead in PULSE_LEADS:
        name = f"pulse_{round(lead * 1e12)}ps"
        run = Path(folder) / name
        spice.run(pulse_deck(header_text, netlist_text, vdd, trim, lead, vstart, pin, name), run,
                  name)
        runs.append(pulse_figures(run / f"{name}.txt", vdd))
    grid, up, dn, sink, leak = pump[:5]
    return pulse_share(runs, grid, up[trim], dn[trim], sink[trim], leak)


# CHARGE TABLE
# One pulse run steps fdiv through CHARGE_LEADS a comparison at a time, after CHARGE_SETTLED
# comparisons at the middle lead. A comparison's charge moved by up to 2 fC with the lead
# before it (tt, trim code 6, leads stepped up against down), so the rounds go up and down
# in turn. The charge beyond the DC currents is carried from the two end codes of the trim
# table to the codes between in units of the DC UP current, which gave code 7 from codes 6
# and 9 within 0.1 fC at tt. Seven settling comparisons gave the table of ten within 0.04 fC
# and five within 0.12 fC (tt, trim code 8).
CHARGE_LEADS = tuple(round((0.3 + 0.28 * k) * 1e-9, 15) for k in range(6))  # 0.3 to 1.7 ns
CHARGE_ROUNDS = 4
CHARGE_SETTLED = 7
CHARGE_BEFORE = round((PULSE_COMPARE - PULSE_FIRST) * F_REF)  # ref cycles before comparing


def charge_schedule(leads=CHARGE_LEADS, rounds=CHARGE_ROUNDS, settled=CHARGE_SETTLED):
    """fdiv's lead in every cycle of ref from the first, and the index into leads of every
    comparison (-1 while settling); the rounds step up and down the leads in turn."""
    middle = float(np.median(leads))
    order = list(range(len(leads)))
    index = [-1] * settled
    for round_ in range(rounds):
        index += order if round_ % 2 == 0 else order[::-1]
    cycles = [middle] * CHARGE_BEFORE + [middle if k < 0 else leads[k] for k in index]
    return cycles, index


def comparison_figures(path, vdd, count):
    """Charge into the filter (C), lead of fdiv at the PFD (s), DN width (s) and mean vctrl (V)
    of each of count comparisons of a pulse run."""
    period = 1 / F_REF
    stop = PULSE_COMPARE + count * period
    t, current, vctrl, ref, fdiv, dn = measure.read_table(path, columns=6, stop=stop)
    start = PULSE_COMPARE - period / 4
    bounds = start + period * np.arange(count + 1)
    refs, rises, ends, paired = _comparisons(path, t, ref, fdiv, dn, vdd, start, bounds[-1],
                                             count, period)
    steps = np.diff(t)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * steps)))
    area = np.concatenate(([0.0], np.cumsum(0.5 * (vctrl[1:] + vctrl[:-1]) * steps)))
    return {"charge": np.diff(np.interp(bounds, t, charge)),
            "lead": paired - refs,
            "reset": ends - rises,
            "vctrl": np.diff(np.interp(bounds, t, area)) / period}


def charge_table(figures, index, grid, up, dn, sink, leak, f_ref=F_REF):
    """Leads (s) and the charge a comparison delivers beyond the DC currents of one trim code
    (C), averaged over the comparisons at each lead, with the reset pulse (s) and the DC UP
    current (A) at the run's vctrl.

    The DC currents give up (L + reset) - dn reset - (sink + leak) T at the comparison's own
    mean vctrl, with the reset pulse the run's mean, as the model takes it.
    """
    index = np.asarray(index)
    used = index >= 0
    if index.size != figures["charge"].size or np.count_nonzero(used) == 0:
        raise FitError("the comparisons do not match the lead schedule")
    reset = float(np.mean(figures["reset"][used]))
    if not 0 < reset < 2e-9:
        raise FitError(f"implausible PFD reset pulse of {reset:.3g} s")
    v = figures["vctrl"]
    i_up, i_dn, i_sink = (np.interp(v, grid, table) for table in (up, dn, sink))
    excess = (figures["charge"] - i_up * (figures["lead"] + reset) + i_dn * reset
              + (i_sink + leak) / f_ref)
    count = int(index.max()) + 1
    leads = np.array([figures["lead"][index == k].mean() for k in range(count)])
    table = np.array([excess[index == k].mean() for k in range(count)])
    spread = max(float(np.ptp(excess[index == k])) for k in range(count))
    if count < 2 or np.any(np.diff(leads) <= 0):
        raise FitError(f"the measured leads {leads} do not rise with the schedule")
    vctrl = float(np.mean(v[used]))
    return {"lead": leads, "excess": table, "spread": spread, "reset": reset, "vctrl": vctrl,
            "up": float(np.interp(vctrl, grid, up))}


def pulse_table(corner, folder, trim, vstart, pin, pump):
    """The charge table of one trim code from one pulse run at the corner; pump is
    pump_tables' result at the same corner."""
    header_text = spice.header(corner)
    vdd = oscillator.supply(header_text)
    leads, index = charge_schedule()
    name = f"charge_{trim:02d}"
    folder = Path(folder) / name
    spice.run(pulse_deck(header_text, spice.netlist(PULSE_BLOCKS), vdd, trim, leads, vstart, pin,
                         name, cycles=len(index)), folder, name)
    figures = comparison_figures(folder / f"{name}.txt", vdd, len(index))
    grid, up, dn, sink, leak = pump[:5]
    return charge_table(figures, index, grid, up[trim], dn[trim], sink[trim], leak)


def scaled_excess(tables, icp_up):
    """Common leads (s) and the charge beyond the DC currents for every trim code (C), from
    tables at one or two codes, carried between codes in units of the DC UP current."""
    codes = sorted(tables)
    if not 1 <= len(codes) <= 2:
        raise FitError(f"the charge table needs one or two codes, got {codes}")
    leads = np.mean([tables[code]["lead"] for code in codes], axis=0)
    units = [np.interp(leads, tables[code]["lead"], tables[code]["excess"]) / tables[code]["up"]
             for code in codes]
    excess = []
    for code in range(model.CODES):
        if len(codes) == 1:
            share = 0.0
        else:
            share = min(max((code - codes[0]) / (codes[1] - codes[0]), 0.0), 1.0)
        excess.append(((1 - share) * units[0] + share * units[-1]) * icp_up[code])
    return leads, np.array(excess)


# THE WHOLE FIT

def block_fit(corner, folder, codes, power=None):
    """Every block measurement at the corner, as a model.Fit, with the charge table at the
    least and greatest of the trim codes; power is power_up's result when already run.
    Returns the fit, the charge tables by code and the checked points of the band curves."""
    folder = Path(folder)
    if power is None:
        power = power_up(corner, folder / "power")
    pump = pump_tables(corner, folder / "pump")
    grid, up, dn, sink, leak, vmid, tune_low, tune_high = pump
    limits = pump_limits(corner, folder / "limits")
    pin_vtune, pin_c = pin_capacitance(corner, folder / "pin")
    elements = filter_values(corner, folder / "filter")
    pin = float(np.interp(vmid, pin_vtune, pin_c))
    ends = sorted({min(codes), max(codes)})
    with ThreadPoolExecutor(max_workers=oscillator.jobs()) as pool:
        runs = [pool.submit(pulse_table, corner, folder / "charge", code, vmid, pin, pump)
                for code in ends]
        curves, checked = band_curves(corner, folder / "vco", pool)
        tables = dict(zip(ends, [run.result() for run in runs]))
    c3 = elements["c3"] + pin
    icp_up = np.array([np.interp(vmid, grid, row) for row in up])
    icp_dn = np.array([np.interp(vmid, grid, row) for row in dn])
    icp_sink = np.array([np.interp(vmid, grid, row) for row in sink])
    offset = float(np.median(icp_sink / (0.5 * (icp_up + icp_dn))))
    leads, excess = scaled_excess(tables, icp_up)
    reset = float(np.mean([table["reset"] for table in tables.values()]))
    fit = model.check(model.Fit(
        vtune=np.array(VTUNES), freq=curves, icp_up=icp_up, icp_dn=icp_dn, offset=offset,
        leak=leak, r1=elements["r1"], c1=elements["c1"], c2=elements["c2"], r3=elements["r3"],
        c3=c3, vmid=vmid, tune_low=tune_low, tune_high=tune_high, f_ref=F_REF, vctrl=grid,
        up=up, dn=dn, sink=sink, pin_vtune=pin_vtune, pin_c=pin_c, corner=corner,
        bias_settle_s=bias_settle(power), osc_settle_s=power["osc_s"],
        search_offset_hz=power["group_error_hz"], reset_s=reset, pulse_lead=leads,
        pulse_excess=excess, floor=limits["floor"]))
    return fit, tables, checked


def bias_settle(power):
    """Latest of the bias currents and vmid, from en."""
    return max(power["bias_s"].values())


# POWER-UP FROM ZERO
# The bias comes up from zero with the tank held still, so that run steps in nanoseconds and
# reaches past the last search window. The oscillator then starts from the settled bias in
# two runs of 14 ns, one with the group biases at their final values and one with them moved
# by GROUP_STEP, which gives the VCO's sensitivity to them.
RAMP = 50e-9  # supply rise
EN_AT = RAMP + 8e-9  # one ref period after the supply is up, the earliest the logic can act
EN_EDGE = 50e-12
DRAIN_CYCLES = 5  # between a window's end and the next SETTLE, as the sequencer drains
BIAS_STEP = 2e-9  # largest step of the bias run
BIAS_CURRENTS = ["cp", "vco", "cml", "mmd"]
GROUPS = 3
FINAL_SPAN = 50e-9  # end of the bias record taken as the final bias currents and vmid
TANK_STOP = 14e-9  # gave the group-bias sensitivity of 20 ns runs within 0.13 % at tt, ss and ff
SWING_SPAN = 3.5e-9  # end of the tank record taken as the final swing
FREQUENCY_WINDOW = 7e-9  # end of the tank record over which the frequency is read
ENVELOPE_PERIOD = 1 / 5.4e9  # longer than any band's period, so every window holds a peak
GROUP_STEP = -0.02  # common share by which the second tank run moves the group biases
# The operating point is solved with the kick held, so the coil starts with the matching DC
# current. A 20 mV kick starts the swing at 0.5 V at once, which would hide the growth.
TANK_KICK = 1e-3


def search_windows(f_ref=F_REF):
    """(open, close) of the four search windows, s after en."""
    period = 1 / f_ref
    windows = []
    for step in range(model.SEARCH_STEPS):
        opens = (model.BIAS_WAIT + model.SETTLE_CYCLES
                 + step * (model.SETTLE_CYCLES + model.SEARCH_WINDOW + DRAIN_CYCLES)) * period
        windows.append((opens, opens + model.SEARCH_WINDOW * period))
    return windows


POWER_STOP = EN_AT + search_windows()[-1][1] + 0.1e-6


def _band_bits(band):
    return "".join(f"Rband{b} {'vdd' if (band >> b) & 1 else 'vss'} band{b} 1k\n"
                   for b in range(4))


def _supply_and_enable(vdd, ramp):
    supply = f"dc {vdd} pwl(0 0 {RAMP:.6g} {vdd})" if ramp else f"dc {vdd}"
    enable = (f"dc {vdd} pwl(0 0 {EN_AT:.6g} 0 {EN_AT + EN_EDGE:.6g} {vdd})" if ramp
              else f"dc {vdd}")
    return f"""* SUPPLY with a real source impedance
Vsupply supply 0 {supply}
Rsupply supply vdd 0.2
VSS vss 0 0

* ENABLE as the sequencer's flop drives it, band 8 held by the logic in reset
Vseq seq 0 {enable}
XENBUF en seq vdd vss sg13g2_buf_2
Cw_en en vss 20f
"""


def _split(core):
    marks = ["* NEXT STAGE", "* OTHER BIAS OUTPUTS"]
    if any(core.count(mark) != 1 for mark in marks):
        raise FitError("oscillator netlist has no divider section to replace")
    before, rest = core.split(marks[0])
    _, after = rest.split(marks[1])
    return before, marks[1] + after


def bias_deck(header_text, netlist_text, vdd, band=oscillator.MID_BAND, name="power"):
    """Supply ramp and en from zero, the bias into its real loads with the tank held still."""
    core = oscillator.oscillator()
    plain = "XBIAS en ibg_cp ibg_vco ibg_cml ibg_mmd vmid vvar0 vvar1 vvar2 vdd vss bias"
    if plain not in core:
        raise FitError("oscillator netlist has no bias instance to measure")
    metered = "XBIAS en " + " ".join(f"meter_{n}" for n in BIAS_CURRENTS) + \
        " vmid vvar0 vvar1 vvar2 vdd vss bias\n" + \
        "".join(f"Vmeter_{n} meter_{n} ibg_{n} 0\n" for n in BIAS_CURRENTS)
    before, after = _split(core.replace(plain, metered))
    saved = (" ".join(f"i(Vmeter_{n})" for n in BIAS_CURRENTS) + " v(vmid) "
             + " ".join(f"v(vvar{k})" for k in range(GROUPS)) + " v(en) v(vdd)")
    return f"""{name}
{header_text}
.include {spice.STDCELL}
{netlist_text}

{_supply_and_enable(vdd, ramp=True)}{_band_bits(band)}
* TUNING INPUT at vmid's nominal value through the loop filter's R3 side, C3 on the pin
Vtune tuneset 0 dc 0.5 pwl(0 0 {EN_AT:.6g} 0 {EN_AT + EN_EDGE + 50e-9:.6g} 0.5)
Rtune tuneset vtune 200
Ctune vtune vss 1.4p

{before}* The tank is held still by a short across it, which carries no DC, so the run needs no
* picosecond steps. The divider's bias goes into a diode-like load in its place.
Rhold outp outn 1
Rload_cml ibg_cml vss 12k

{after}
.option method=trap
.control
set num_threads=1
* The group biases creep on through megohms for some 0.3 ms after the fast-start pulse, and the
* tuning curves start from the operating point, so that is their final value. It is solved
* before the transient, because started from the transient's last point at ff and -40 C it
* converged to a false point with every group bias below ground.
op
{chr(10).join(f"let vvar{k}_dc = v(vvar{k}){chr(10)}print vvar{k}_dc" for k in range(GROUPS))}
tran {BIAS_STEP:.4g} {POWER_STOP:.6g} 0 {BIAS_STEP:.4g} uic
wrdata {name}.txt {saved}
.endc
.end
"""


def tank_deck(header_text, netlist_text, vdd, groups=None, band=oscillator.MID_BAND,
              name="tank", kick=TANK_KICK):
    """The oscillator from a small kick on the settled bias, the group biases at `groups`
    (V) when given."""
    held = ""
    if groups is not None:
        held = " " + " ".join(f"v(vvar{k})={v:.6g}" for k, v in enumerate(groups))
    return f"""{name}
{header_text}
.include {spice.STDCELL}
{netlist_text}

{_supply_and_enable(vdd, ramp=False)}{_band_bits(band)}
* TUNING INPUT at vmid's nominal value through the loop filter's R3 side, C3 on the pin
Vtune tuneset 0 dc 0.5
Rtune tuneset vtune 200
Ctune vtune vss 1.4p

{oscillator.oscillator()}
.ic v(outp)={vdd + kick / 2:.6g} v(outn)={vdd - kick / 2:.6g}{held}
.option method=trap
.control
set num_threads=1
tran {oscillator.STEP:.4g} {TANK_STOP:.6g} 0 {oscillator.STEP:.4g}
wrdata {name}.txt v(outp) v(outn)
.endc
.end
"""


def final_value(time, value, span=FINAL_SPAN, share=0.01):
    """Mean over the last span of a record, which must hold still there."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 4 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise FitError("a final value needs matching, finite samples")
    last = time >= time[-1] - span
    before = (time >= time[-1] - 2 * span) & ~last
    if np.count_nonzero(last) < 2 or np.count_nonzero(before) < 2:
        raise FitError(f"the record is shorter than two spans of {span:.3g} s")
    final = float(value[last].mean())
    drift = abs(float(value[before].mean()) - final)
    if not final != 0 or drift > share / 4 * abs(final):
        raise FitError(f"the record still moves by {drift:.3g} over its last {span:.3g} s "
                       f"(final {final:.4g}), so it has not settled")
    return final


def settle_time(time, value, final, share=0.01, start=0.0, below_only=False):
    """Time after start from which value stays within share of final to the end of the record.

    With below_only, only a shortfall counts, as for a swing that may overshoot.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise FitError("settling needs matching, finite samples")
    if not math.isfinite(final) or final == 0:
        raise FitError(f"cannot settle towards a final value of {final}")
    error = value / final - 1
    outside = error < -share if below_only else np.abs(error) > share
    if outside[-1]:
        raise FitError(f"the record ends {error[-1]:+.2%} from its final value, outside "
                       f"{share:.0%}, so it never settles")
    late = np.nonzero(outside)[0]
    if late.size == 0:
        return max(0.0, float(time[0]) - start)
    k = int(late[-1])
    level = -share if below_only or error[k] < 0 else share
    crossing = time[k] + (level - error[k]) / (error[k + 1] - error[k]) * (time[k + 1] - time[k])
    return max(0.0, float(crossing) - start)


def group_sensitivity(error, frequency):
    """Hz per unit of common relative group-bias error, by a straight-line fit."""
    error = np.asarray(error, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if error.size < 2 or error.shape != frequency.shape or not np.all(np.isfinite(frequency)):
        raise FitError("a sensitivity needs two or more matching, finite points")
    if np.ptp(error) < 1e-3:
        raise FitError(f"the group biases moved only {np.ptp(error):.2%} in the fit range")
    slope, _ = np.polyfit(error, frequency, 1)
    return float(slope)


def window_means(time, value, windows, start=0.0):
    """Mean of a record over each (open, close) window, counted from start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    means = []
    for opens, closes in windows:
        inside = (time >= start + opens) & (time <= start + closes)
        if np.count_nonzero(inside) < 2:
            raise FitError(f"the record holds no samples in the window {opens:.3g} to "
                           f"{closes:.3g} s after {start:.3g} s")
        means.append(float(np.trapezoid(value[inside], time[inside])
                           / (time[inside][-1] - time[inside][0])))
    return np.array(means)


def bias_figures(path, vdd, group_finals):
    """Settling from en of the bias currents, vmid and the group biases, and the group biases'
    common error over each search window."""
    columns = measure.read_table(path, columns=20, stop=POWER_STOP)
    time = columns[0]
    trace = columns[1::2]
    currents = trace[:4]
    vmid = trace[4]
    groups = trace[5:5 + GROUPS]
    en = trace[8]

    rises = measure.crossings(time, en, vdd / 2, "rise")
    if rises.size != 1:
        raise FitError(f"en rose {rises.size} times in the power-up run")
    en_up = float(rises[0])

    # BIAS CURRENTS AND VMID
    finals, bias = {}, {}
    for name, trace_of in zip(BIAS_CURRENTS + ["vmid"], currents + [vmid]):
        finals[name] = final_value(time, trace_of)
        bias[name] = settle_time(time, trace_of, finals[name], start=en_up)

    # GROUP BIASES
    # One still outside 1 % at the end of the record counts as never settled.
    targets = [float(v) for v in group_finals]
    if len(targets) != GROUPS or not all(math.isfinite(v) and v > 0 for v in targets):
        raise FitError(f"group bias finals {group_finals} are not {GROUPS} positive values")
    groups_settle = []
    for group, target in zip(groups, targets):
        try:
            groups_settle.append(settle_time(time, group, target, start=en_up))
        except FitError:
            groups_settle.append(math.inf)
    windows = search_windows()
    means = np.array([window_means(time, group, windows, en_up) for group in groups])
    errors = np.mean(means / np.array(targets)[:, None] - 1, axis=0)
    worst = int(np.argmax(np.abs(errors)))
    return {"en_s": en_up, "bias_s": bias, "groups_s": groups_settle, "finals": finals,
            "group_finals": targets, "window_errors": errors, "worst_window": worst,
            "group_error": float(errors[worst]), "worst_groups": means[:, worst]}


def tank_figures(path):
    """Swing start from the kick (s, to 90 % held), final swing and frequency of a tank run."""
    columns = measure.read_table(path, columns=4, stop=TANK_STOP)
    time = columns[0]
    differential = columns[1] - columns[3]
    ends, peaks = oscillator.envelope(time, differential, ENVELOPE_PERIOD)
    swing = final_value(ends, peaks, span=SWING_SPAN)
    start = settle_time(ends, peaks, swing, share=0.1, below_only=True)
    frequency = measure.frequency(time, differential, 0.0, time[-1] - FREQUENCY_WINDOW, time[-1])
    return start, swing, frequency


def power_up(corner, folder):
    """Settling times (s, from en) of the bias, the group biases and the swing at the corner,
    and the VCO error (Hz) from the group biases during the search."""
    header_text = spice.header(corner)
    vdd = oscillator.supply(header_text)
    netlist_text = spice.netlist(oscillator.BLOCKS)
    folder = Path(folder)
    found, _ = spice.run(bias_deck(header_text, netlist_text, vdd), folder / "bias", "power")
    missing = [k for k in range(GROUPS) if f"vvar{k}_dc" not in found]
    if missing:
        raise FitError(f"power-up run printed no operating point for groups {missing}")
    finals = [found[f"vvar{k}_dc"] for k in range(GROUPS)]
    result = bias_figures(folder / "bias" / "power.txt", vdd, finals)

    spice.run(tank_deck(header_text, netlist_text, vdd), folder / "tank", "tank")
    start, swing, frequency = tank_figures(folder / "tank" / "tank.txt")
    moved = [v * (1 + GROUP_STEP) for v in finals]
    spice.run(tank_deck(header_text, netlist_text, vdd, moved, name="moved"), folder / "moved",
              "moved")
    _, _, frequency_moved = tank_figures(folder / "moved" / "moved.txt")
    slope = group_sensitivity([0.0, GROUP_STEP], [frequency, frequency_moved])

    # the tank cannot start before its bias, so its start counts from the bias settled
    settled = max(result["bias_s"].values())
    result.update(osc_s=settled + start, swing_start_s=start, swing=swing,
                  frequency_end=frequency, group_hz=slope,
                  group_error_hz=slope * result["group_error"])
    return result
