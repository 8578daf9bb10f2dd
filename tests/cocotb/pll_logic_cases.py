import json
import math
import os

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from apafrac import mash, model
from loop_plant import PS, Plant, close_time, nearest_band_ok, out_of_reach, ratio

# REGISTER MAP
FRAC0, FRAC1, FRAC2, NINT, CTRL, BAND, TRIMA, TRIMD, STATUS, TBAND = range(10)
START, BAND_FORCE, SKIP_BIAS = 1, 2, 4
LOCK, CAL_FAIL, LOR, BUSY, BAD_RATIO = 1, 2, 4, 8, 16

US = 1e-6
LOCK_WINDOW = 8 * US  # cal_fail timeout after loop close
SEED = 20240611

FIT = model.nominal()
WATCHED = ("lock", "gate_en", "cal_fail", "pfd_rst", "preset", "bias_en")


def record(case, **figures):
    path = os.environ.get("APAFRAC_RTL_RESULTS")
    if path:
        with open(path, "a") as stream:
            stream.write(json.dumps({"case": case, **figures}) + "\n")


def frac_of(n):
    nint = int(math.floor(n))
    return nint, min(int(round((n - nint) * mash.MODULUS)), mash.MASK)


class Bench:
    """Drives ref and fdiv into the logic from the plant, one event at a time."""

    def __init__(self, dut, fit=FIT, seed=SEED, divider=0):
        self.dut = dut
        self.fit = fit
        self.period = round(1e12 / fit.f_ref)  # ps
        self.half = self.period // 2
        now = self.now()
        self.origin = (now // self.period + 2) * self.period
        self.boundary = self.origin
        rng = np.random.default_rng(seed)
        self.plant = Plant(fit, now * PS, phase=float(rng.uniform(0, 64)), divider=divider)
        self.ref_level = 0
        self.ref_running = True
        self.stop_level = None
        self.last_ref_edge = None
        self.last_rise = None
        self.lag_pending = False
        self.rises = 0
        self.trace = []  # (ref rise ps, VCO phase, lag ps or nan)
        self.fdiv_rises = []  # ps
        self.tune_trace = []  # (ref boundary ps, tune_ok)
        self.history = {name: [(now, self.value(name))] for name in WATCHED}
        self.failures = []
        self.ratio = None
        for name in WATCHED:
            cocotb.start_soon(self._watch(name))

        dut.ref_clk.value = 0
        dut.fdiv.value = 0
        dut.lock_ok.value = 1
        dut.tune_ok.value = 1
        dut.we.value = 0
        dut.addr.value = STATUS
        dut.wdata.value = 0

    # SIGNALS
    @staticmethod
    def now():
        return int(get_sim_time("ps"))

    def value(self, name):
        return int(getattr(self.dut, name).value)

    async def _watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            self.history[name].append((self.now(), int(signal.value)))

    def changes(self, name, level, after=0):
        return [t for t, v in self.history[name] if v == level and t >= after]

    def level_at(self, name, t):
        level = self.history[name][0][1]
        for when, value in self.history[name]:
            if when > t:
                break
            level = value
        return level

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
            self.dut._log.error(message)
        return condition

    # EVENTS
    def _next_fdiv(self):
        t, rising = self.plant.next_fdiv()
        if math.isinf(t):
            return math.inf, rising
        return math.ceil(t / PS - 1e-6), rising

    async def run(self, duration_s=None, rises=None):
        """Run for duration_s, or until `rises` rising edges of ref have been given."""
        end = self.now() + round(duration_s / PS) if duration_s is not None else math.inf
        target = self.rises + rises if rises is not None else math.inf
        while self.rises < target:
            now = self.now()
            fall = self.boundary - self.half
            if fall < now or not self.ref_running or not self.ref_level:
                fall = math.inf
            t_fdiv, rising = self._next_fdiv()
            t_next = min(self.boundary, t_fdiv, fall)
            if t_next > end:
                if end > now:
                    await Timer(end - now, "ps")
                return
            if t_next > now:
                await Timer(t_next - now, "ps")
            now = self.now()
            if t_fdiv == t_next:
                self._fdiv_edge(now, rising)
            elif t_next == self.boundary:
                self._boundary(now)
            else:
                self._ref_fall(now)

    def _boundary(self, now):
        dut, plant = self.dut, self.plant
        t = now * PS
        plant.end_period(t, int(dut.trim.value), int(dut.preset.value))
        plant.pfd.hold(t, int(dut.pfd_rst.value))
        plant.start_period(t, int(dut.band.value), int(dut.bias_en.value))
        dut.tune_ok.value = int(plant.tune_ok)
        self.tune_trace.append((now, plant.tune_ok))
        self.boundary += self.period
        if self.ref_running and not self.ref_level:
            plant.pfd.ref_rise(t)
            dut.ref_clk.value = 1
            self.ref_level = 1
            self.last_ref_edge = now
            self.last_rise = now
            self.lag_pending = True
            self.rises += 1
            self.trace.append([now, plant.phase, math.nan])
            if self.stop_level == 1:
                self.ref_running = False

    def _ref_fall(self, now):
        dut, plant = self.dut, self.plant
        t = now * PS
        plant.pfd.hold(t, int(dut.pfd_rst.value))
        dut.lock_ok.value = int(plant.pfd.ref_fall(t))
        dut.ref_clk.value = 0
        self.ref_level = 0
        self.last_ref_edge = now
        if self.stop_level == 0:
            self.ref_running = False

    def _fdiv_edge(self, now, rising):
        dut, plant = self.dut, self.plant
        t = now * PS
        if rising:
            plant.pfd.hold(t, int(dut.pfd_rst.value))
            plant.fdiv_rise(t)
            dut.fdiv.value = 1
            self.fdiv_rises.append(now)
            if self.lag_pending and now - self.last_rise < self.period:
                self.trace[-1][2] = now - self.last_rise
            self.lag_pending = False
        else:
            plant.fdiv_fall(t, int(dut.p.value))
            dut.fdiv.value = 0

    # REFERENCE
    def stop_ref(self, level):
        """Stop ref at the next edge that leaves it at `level`."""
        self.stop_level = level

    def resume_ref(self):
        self.stop_level = None
        self.ref_running = True

    # REGISTER PORT
    async def write(self, address, value):
        self.dut.addr.value = address
        self.dut.wdata.value = value
        self.dut.we.value = 1
        await self.run(rises=1)
        await Timer(1, "ps")
        self.dut.we.value = 0
        self.dut.addr.value = STATUS

    async def read(self, address):
        self.dut.addr.value = address
        await Timer(1, "ps")
        value = int(self.dut.rdata.value)
        self.dut.addr.value = STATUS
        return value

    async def set_ratio(self, nint, frac):
        for address, shift in ((FRAC0, 0), (FRAC1, 8), (FRAC2, 16)):
            await self.write(address, (frac >> shift) & 0xFF)
        await self.write(NINT, nint)

    async def reset(self):
        self.dut.rst_n.value = 0
        await self.run(rises=4)
        self.dut.rst_n.value = 1
        await self.run(rises=4)

    async def start(self, nint, frac, ctrl=START, band=None, reset=True):
        self.ratio = ratio(nint, frac)
        if reset:
            await self.reset()
        await self.set_ratio(nint, frac)
        if band is not None:
            await self.write(BAND, band)
        started = self.now()
        await self.write(CTRL, ctrl)
        return started

    # MEASURES
    def ppm(self, since):
        """Frequency error over the ref edges after `since` from a line through the phase."""
        rows = [(t, phase) for t, phase, _ in self.trace if t >= since]
        if len(rows) < 50:
            return math.inf
        t = np.array([r[0] for r in rows], dtype=float) * PS
        phase = np.array([r[1] for r in rows])
        slope = np.polyfit(t - t[0], phase, 1)[0]
        return (slope / (2 * self.fit.f_ref * self.ratio) - 1) * 1e6

    def longest_tune_low(self, since):
        longest = run = 0
        for t, good in self.tune_trace:
            if t >= since:
                run = 0 if good else run + 1
                longest = max(longest, run)
        return longest

    def lags(self, since):
        # the last ref edge may still wait for its fdiv edge
        return np.array([lag for t, _, lag in self.trace[:-1] if t >= since]) * PS


# CASE RUNNERS

async def lock_case(dut, name, nint, frac, fit=FIT, hold=3 * US, reset=True, divider=0):
    """Cold start to lock; checks band, flag timing, cal_fail and the loop at the end."""
    bench = Bench(dut, fit, divider=divider)
    started = await bench.start(nint, frac, reset=reset)
    await bench.run(1 * US + 4 * 2.2 * US + LOCK_WINDOW + hold)

    closes = bench.changes("pfd_rst", 0, started)
    if bench.check(closes, f"{name}: the loop never closed"):
        close = closes[0]
        band = await bench.read(BAND)
        bench.check(nearest_band_ok(fit, nint, frac, band),
                    f"{name}: band {band} is not the nearest to N = {bench.ratio:.5f}")
        early = [t for t in bench.changes("lock", 1, started) if t < close]
        bench.check(not early, f"{name}: lock rose before loop close")
        locks = bench.changes("lock", 1, close)
        if bench.check(locks and (locks[0] - close) * PS <= LOCK_WINDOW,
                       f"{name}: no lock within 8 us of close"):
            lock = locks[0]
            bench.check(not bench.changes("lock", 0, lock + 1),
                        f"{name}: lock dropped after {(lock - close) * PS / US:.2f} us")
            bench.check(bench.value("gate_en") == 1, f"{name}: gate closed while locked")
            error = bench.ppm(bench.now() - round(2 * US / PS))
            bench.check(abs(error) < 100, f"{name}: frequency error {error:.1f} ppm")
            lags = bench.lags(bench.now() - round(1 * US / PS))
            bench.check(lags.size > 100 and np.all((lags > 0) & (lags < 0.5 / fit.f_ref)),
                        f"{name}: fdiv lag {np.nanmin(lags) * 1e9:.2f} to {np.nanmax(lags) * 1e9:.2f} ns, {np.count_nonzero(np.isnan(lags))} of {lags.size} missing, "
                        f"after lock, outside the lock_ok window")
            dut._log.info(f"{name}: band {band}, lock {(lock - close) * PS / US:.2f} us after "
                          f"close, {error:.2f} ppm, lag {np.nanmean(lags) * 1e9:.2f} ns")
    bench.check(not bench.changes("cal_fail", 1, started), f"{name}: cal_fail raised")
    record(name, failures=bench.failures)
    assert not bench.failures, "; ".join(bench.failures)
    return bench


async def fail_case(dut, name, margin_hz, above):
    """A target out of reach must raise cal_fail and never raise lock."""
    nint, frac = frac_of(24.6)
    fit = out_of_reach(FIT, nint, frac, margin_hz, above)
    bench = Bench(dut, fit)
    started = await bench.start(nint, frac)
    await bench.run(1 * US + 4 * 2.2 * US + LOCK_WINDOW + 4 * US)

    closes = bench.changes("pfd_rst", 0, started)
    fails = bench.changes("cal_fail", 1, started)
    if bench.check(closes, f"{name}: the loop never closed") and bench.check(
            fails, f"{name}: cal_fail never rose"):
        late = (fails[0] - closes[0]) * PS
        bench.check(late <= LOCK_WINDOW + 0.1 * US,
                    f"{name}: cal_fail {late / US:.2f} us after close")
        dut._log.info(f"{name}: cal_fail {late / US:.2f} us after close, vctrl {bench.plant.vctrl:.3f} V")
    bench.check(not bench.changes("lock", 1, started), f"{name}: lock rose")
    bench.check(not bench.changes("gate_en", 1, started), f"{name}: gate opened")
    bench.check(bench.value("cal_fail") == 1, f"{name}: cal_fail did not hold")
    record(name, failures=bench.failures)
    assert not bench.failures, "; ".join(bench.failures)


async def lor_case(dut, name, level):
    """Loss of reference from lock with ref stuck at `level`, then its return."""
    nint, frac = frac_of(24.37)
    band, _ = model.search(FIT, nint, frac)
    bench = Bench(dut)
    started = await bench.start(nint, frac, START | BAND_FORCE | SKIP_BIAS, band)
    await bench.run(LOCK_WINDOW + 2 * US)
    figure = math.nan
    if bench.check(bench.value("lock") == 1, f"{name}: no lock before the loss"):
        bench.stop_ref(level)
        await bench.run(6 * US)
        last = bench.last_ref_edge
        bench.check(bench.value("ref_clk") == level and not bench.ref_running,
                    f"{name}: ref did not stop {'high' if level else 'low'}")
        try:
            figure = close_time(last, bench.changes("lock", 0, last), bench.changes("gate_en", 0, last)) * PS
        except ValueError as error:
            bench.check(False, f"{name}: {error}")
            figure = 6 * US
        bench.check(figure <= 2 * US, f"{name}: lock and gate closed {figure / US:.3f} us after the last ref edge")
        bench.check(not bench.changes("lock", 1, last) and not bench.changes("gate_en", 1, last),
                    f"{name}: lock or gate rose while ref was stuck")
        bench.check(await bench.read(STATUS) & LOR, f"{name}: STATUS shows no loss of reference")

        bench.resume_ref()
        back = bench.now()
        await bench.run(LOCK_WINDOW + 4 * US)
        locks = bench.changes("lock", 1, back)
        bench.check(locks and (locks[0] - back) * PS <= LOCK_WINDOW,
                    f"{name}: no lock within 8 us of ref returning")
        bench.check(not await bench.read(STATUS) & LOR, f"{name}: STATUS still shows loss of reference")
        dut._log.info(f"{name}: closed {figure / US:.3f} us after the last edge, relocked "
                      f"{(locks[0] - back) * PS / US if locks else math.nan:.2f} us after return")
    bench.check(not bench.changes("cal_fail", 1, started), f"{name}: cal_fail raised")
    record(name, failures=bench.failures, lor_close_s=figure)
    assert not bench.failures, "; ".join(bench.failures)


def band_centre(band, offset_hz):
    f_mid = float(model.vco_frequency(FIT, band, FIT.vmid)) + offset_hz
    return frac_of(f_mid / (2 * FIT.f_ref))


def searchable(bands):
    """Bands whose mid-tune lies inside the 24.0 to 25.2 range with 20 MHz to spare."""
    low, high = 2 * FIT.f_ref * 24.0 + 20e6, 2 * FIT.f_ref * 25.2 - 20e6
    return [b for b in bands if low <= float(model.vco_frequency(FIT, b, FIT.vmid)) <= high]


# LOCK ACROSS THE RATIO RANGE

@cocotb.test()
async def lock_frac_037(dut):
    await lock_case(dut, "lock_frac_037", *frac_of(24.37))


@cocotb.test()
async def lock_ratio_24_0(dut):
    await lock_case(dut, "lock_ratio_24_0", 24, 0)


@cocotb.test()
async def lock_ratio_24_61(dut):
    await lock_case(dut, "lock_ratio_24_61", *frac_of(24.61))


@cocotb.test()
async def lock_ratio_24_93(dut):
    await lock_case(dut, "lock_ratio_24_93", *frac_of(24.93))


@cocotb.test()
async def lock_ratio_25_2(dut):
    await lock_case(dut, "lock_ratio_25_2", 25, 3355443)


# START PHASE

async def release_edges(dut, fit, nint, frac, divider):
    """Cold start to loop close: the fdiv edges (s) before and after the release edge, and
    the VCO Hz at release."""
    bench = Bench(dut, fit, divider=divider)
    started = await bench.start(nint, frac)
    while not bench.changes("pfd_rst", 0, started):
        await bench.run(rises=64)
    release = bench.changes("pfd_rst", 0, started)[0]
    frequency = bench.plant.frequency
    await bench.run(rises=2)
    before = [t for t in bench.fdiv_rises if t <= release][-1]
    after = [t for t in bench.fdiv_rises if t > release][0]
    return (before - release) * PS, (after - release) * PS, frequency


def flattened(fit, share):
    """The fit with every tuning curve's slope scaled by share about its frequency at vmid."""
    freq = np.asarray(fit.freq, dtype=float)
    middle = np.array([[float(model.vco_frequency(fit, band, fit.vmid))] for band in range(model.BANDS)])
    return fit._replace(freq=middle + share * (freq - middle))


# Listed miss: since the MMD takes p at the fall of fdiv, the logic's release never falls
# within 0.53 ns before the first fdiv edge (wake-up counts 0 to 63 at tt), so the case cannot
# place its first comparison and tune_ok stays low for 58 cycles, short of the long pull-in.
@cocotb.test(expect_fail=True)
async def lock_far_dn_first(dut):
    # The MMD wakes up in the count that puts its first edge after release within one VCO
    # cycle after the release edge, a first comparison nearly 4 ns DN-first. With the curves
    # at 0.6 of their slope the pull-in then holds vctrl under the tune window for well over
    # 64 cycles, which raised cal_fail before the pull-in blanking.
    name = "lock_far_dn_first"
    fit = flattened(FIT, 0.6)
    nint, frac = frac_of(24.6)
    wanted = 0.08e-9
    divider, lead = 0, math.nan
    for _ in range(6):
        before, lead, frequency = await release_edges(dut, fit, nint, frac, divider)
        if 0 < lead * frequency < 1:
            break
        # the MMD can only wake up later, so the edge before release is moved past it
        divider += round((wanted - before) * frequency)
    failures = []
    if not 0 < lead * frequency < 1:
        failures.append(f"{name}: first fdiv edge {lead * 1e9:.2f} ns after release, not within "
                        "a VCO cycle")
    try:
        bench = await lock_case(dut, name + "_lock", nint, frac, fit, divider=divider)
        low = bench.longest_tune_low(bench.changes("pfd_rst", 0)[-1])
        dut._log.info(f"{name}: divider {divider}, first edge {lead * 1e9:.2f} ns after release, "
                      f"tune_ok low for {low} cycles in a row")
        if low < model.TUNE_CYCLES:
            failures.append(f"{name}: tune_ok was low for only {low} cycles in a row, so the "
                            "case no longer reaches the long pull-in")
    except AssertionError as error:
        failures.append(str(error))
    record(name, failures=failures, release_lead_s=lead)
    assert not failures, "; ".join(failures)


# TARGETS NEAR A BAND'S MID-TUNE AND AT BAND EDGES

@cocotb.test()
async def target_2mhz_above_mid(dut):
    band = searchable(range(model.BANDS))[0]
    await lock_case(dut, "target_2mhz_above_mid", *band_centre(band, 2e6))


@cocotb.test()
async def target_15mhz_above_mid(dut):
    band = searchable(range(model.BANDS))[-1]
    await lock_case(dut, "target_15mhz_above_mid", *band_centre(band, 15e6))


@cocotb.test()
async def target_at_band_edge(dut):
    bands = searchable(range(model.BANDS))
    band = bands[len(bands) // 2]
    edge = 0.5 * (float(model.vco_frequency(FIT, band, FIT.vmid))
                  + float(model.vco_frequency(FIT, band + 1, FIT.vmid)))
    await lock_case(dut, "target_at_band_edge", *frac_of(edge / (2 * FIT.f_ref)))


@cocotb.test()
async def target_at_search_threshold(dut):
    # the target whose count plus half a step falls exactly on a band's own count
    bands = searchable(range(model.BANDS))
    band = bands[len(bands) // 2 - 1]
    count = float(model.count_of(float(model.vco_frequency(FIT, band, FIT.vmid)), FIT.f_ref))
    await lock_case(dut, "target_at_search_threshold", *frac_of((count - model.HALF_STEP) / 16))


# CALIBRATION THAT CANNOT SUCCEED

@cocotb.test()
async def cal_fail_5mhz_above_reach(dut):
    await fail_case(dut, "cal_fail_5mhz_above_reach", 5e6, True)


@cocotb.test()
async def cal_fail_50mhz_above_reach(dut):
    await fail_case(dut, "cal_fail_50mhz_above_reach", 50e6, True)


@cocotb.test()
async def cal_fail_20mhz_below_reach(dut):
    await fail_case(dut, "cal_fail_20mhz_below_reach", 20e6, False)


# LOSS OF REFERENCE

@cocotb.test()
async def lor_ref_stuck_low(dut):
    await lor_case(dut, "lor_ref_stuck_low", 0)


@cocotb.test()
async def lor_ref_stuck_high(dut):
    await lor_case(dut, "lor_ref_stuck_high", 1)


# BAND SWITCH

@cocotb.test()
async def band_switch(dut):
    name = "band_switch"
    nint, frac = frac_of(24.61)
    bench = await lock_case(dut, name + "_start", nint, frac)
    band = await bench.read(BAND)
    target = 2 * FIT.f_ref * ratio(nint, frac)
    side = 1 if float(model.vco_frequency(FIT, band, FIT.vmid)) > target else -1
    other = band + side
    switched = bench.now()
    await bench.write(BAND, other)
    await bench.write(CTRL, START | BAND_FORCE)
    await bench.run(LOCK_WINDOW + 3 * US)
    bench.check(bench.value("band") == other and await bench.read(BAND) == other,
                f"{name}: band output is not the forced band {other}")
    locks = [t for t, v in bench.history["lock"] if t >= switched and v == 1]
    bench.check(bench.value("lock") == 1 and (not locks or (locks[-1] - switched) * PS <= LOCK_WINDOW),
                f"{name}: no lock in band {other}")
    error = bench.ppm(bench.now() - round(2 * US / PS))
    bench.check(abs(error) < 100, f"{name}: frequency error {error:.1f} ppm in band {other}")
    bench.check(not bench.changes("cal_fail", 1, switched), f"{name}: cal_fail raised")
    dut._log.info(f"{name}: band {band} to {other}, {error:.2f} ppm")
    record(name, failures=bench.failures)
    assert not bench.failures, "; ".join(bench.failures)


# REGISTERS

@cocotb.test()
async def registers(dut):
    name = "registers"
    bench = Bench(dut)
    await bench.reset()

    # reset values
    status = await bench.read(STATUS)
    bench.check(status == 0, f"{name}: STATUS {status:#x} after reset")
    bench.check(await bench.read(NINT) == 24 and await bench.read(CTRL) == 0,
                f"{name}: NINT or CTRL reset value")

    # a legal ratio loads with the NINT write
    nint, frac = frac_of(25.123456)
    await bench.set_ratio(nint, frac)
    got = [await bench.read(a) for a in (FRAC0, FRAC1, FRAC2, NINT)]
    bench.check(got == [frac & 0xFF, (frac >> 8) & 0xFF, frac >> 16, nint],
                f"{name}: ratio read back as {got}")

    # refused ratios change nothing and block the start
    for bad_nint, bad_frac in ((25, 3355444), (23, 0xFFFFFF), (26, 0), (24 | 0x20, 0)):
        await bench.set_ratio(bad_nint, bad_frac)
        after = [await bench.read(a) for a in (FRAC0, FRAC1, FRAC2, NINT)]
        bench.check(after == got, f"{name}: refused ratio {bad_nint}.{bad_frac} changed the ratio to {after}")
        bench.check(await bench.read(STATUS) & BAD_RATIO, f"{name}: no bad_ratio for {bad_nint}.{bad_frac}")
    await bench.write(CTRL, START)
    await bench.run(2 * US)
    bench.check(bench.value("bias_en") == 0 and not await bench.read(STATUS) & BUSY,
                f"{name}: the sequencer started after a refused ratio")
    bench.check(await bench.read(CTRL) & START == 0, f"{name}: start held after a refused ratio")

    # a legal ratio clears the error and the start goes through
    await bench.set_ratio(24, 0)
    bench.check(not await bench.read(STATUS) & BAD_RATIO, f"{name}: bad_ratio stuck")
    await bench.write(CTRL, START)
    await bench.run(0.5 * US)
    bench.check(bench.value("bias_en") == 1 and await bench.read(STATUS) & BUSY,
                f"{name}: the sequencer did not start")

    # trim table, band and target band
    for index, code in ((0, 31), (7, 0), (15, 21)):
        await bench.write(TRIMA, index)
        await bench.write(TRIMD, code)
    for index, code in ((0, 31), (7, 0), (15, 21)):
        await bench.write(TRIMA, index)
        bench.check(await bench.read(TRIMD) == code, f"{name}: trim entry {index} read back wrong")
    await bench.write(CTRL, 0)
    await bench.write(BAND, 11)
    await bench.write(CTRL, BAND_FORCE)
    bench.check(await bench.read(BAND) == 11 and bench.value("band") == 11,
                f"{name}: forced band not on the output")
    for n in (24.0, 24.6, 25.2):
        await bench.set_ratio(*frac_of(min(n, 25 + 3355443 / mash.MODULUS)))
        index = await bench.read(TBAND)
        await bench.write(TRIMA, index)
        code = await bench.read(TRIMD)
        bench.check(bench.value("trim") == code, f"{name}: trim output is not table entry {index}")
    record(name, failures=bench.failures)
    assert not bench.failures, "; ".join(bench.failures)


# RESET AND RESTART IN MID-SEARCH

@cocotb.test()
async def reset_mid_search(dut):
    name = "reset_mid_search"
    nint, frac = frac_of(24.37)
    bench = Bench(dut)
    await bench.start(nint, frac)
    await bench.run(1 * US + 1.5 * 2.2 * US)
    bench.check(bench.value("pfd_rst") == 1 and await bench.read(STATUS) & BUSY,
                f"{name}: not searching when reset")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    idle = {n: bench.value(n) for n in ("bias_en", "pump_en", "preset", "pfd_rst", "band", "p",
                                         "lock", "gate_en", "cal_fail")}
    bench.check(idle == {"bias_en": 0, "pump_en": 0, "preset": 1, "pfd_rst": 1, "band": 8, "p": 0,
                         "lock": 0, "gate_en": 0, "cal_fail": 0},
                f"{name}: outputs in reset {idle}")
    await bench.run(rises=3)
    dut.rst_n.value = 1
    await bench.run(rises=3)
    failures = list(bench.failures)
    try:
        await lock_case(dut, name + "_after_reset", nint, frac, reset=False)
    except AssertionError as error:
        failures.append(str(error))

    # a restart through CTRL in mid-search
    bench = Bench(dut)
    await bench.start(nint, frac)
    await bench.run(1 * US + 2.5 * 2.2 * US)
    await bench.write(CTRL, 0)
    restarted = bench.now()
    await bench.write(CTRL, START)
    await bench.run(1 * US + 4 * 2.2 * US + LOCK_WINDOW)
    closes = bench.changes("pfd_rst", 0, restarted)
    band = await bench.read(BAND)
    bench.check(closes and nearest_band_ok(FIT, nint, frac, band) and bench.value("lock") == 1,
                f"{name}: restart through CTRL ended in band {band}, lock {bench.value('lock')}")
    bench.check(closes and not [t for t in bench.changes("lock", 1, restarted) if t < closes[0]],
                f"{name}: lock rose before loop close after the restart")
    failures += bench.failures
    record(name, failures=failures)
    assert not failures, "; ".join(failures)
