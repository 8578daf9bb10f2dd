import math

import numpy as np

from apafrac import mash, model

PS = 1e-12
BASE_MODULUS = 16
FDIV_HIGH = 16  # VCO cycles that fdiv stays high, 8 cycles of the 3 GHz clock
VCO_START = 200e-9  # bias and amplitude loop after bias_en, before the first fdiv edge
COUNT_WINDOW = 256  # reference cycles a search window


class PlantError(ValueError):
    pass


def ratio(nint, frac):
    return nint + frac / mash.MODULUS


def window_count(fit, band):
    """fdiv edges of one search window at N = 16 with vtune preset to vmid."""
    frequency = float(model.vco_frequency(fit, band, fit.vmid))
    return frequency * COUNT_WINDOW / fit.f_ref / (2 * BASE_MODULUS)


def nearest_band_ok(fit, nint, frac, band, slack=1.0):
    """True when band is the one the search must return, within `slack` counts.

    The band must not count above the target plus half a step, and the band above it must,
    so the search ends on the band nearest the target.
    """
    threshold = BASE_MODULUS * ratio(nint, frac) + model.HALF_STEP
    if window_count(fit, band) > threshold + slack:
        return False
    return band == 0 or window_count(fit, band - 1) > threshold - slack


class Pfd:
    """Tri-state phase detector with a reset pulse; UP and DN on-times add up per period."""

    def __init__(self, reset_s):
        if not reset_s > 0:
            raise PlantError(f"PFD reset pulse must be positive, got {reset_s!r}")
        self.reset_s = reset_s
        self.up_since = None
        self.dn_since = None
        self.clear_at = None
        self.up_time = 0.0
        self.dn_time = 0.0
        self.held = True
        self.dn_at_rise = False
        self.lock_ok = True

    @property
    def up(self):
        return self.up_since is not None

    @property
    def dn(self):
        return self.dn_since is not None

    def _settle(self, t):
        if self.clear_at is not None and t >= self.clear_at:
            self._off(self.clear_at)
            self.clear_at = None

    def _off(self, t):
        if self.up_since is not None:
            self.up_time += t - self.up_since
        if self.dn_since is not None:
            self.dn_time += t - self.dn_since
        self.up_since = self.dn_since = None

    def hold(self, t, held):
        self._settle(t)
        if held:
            self._off(t)
            self.clear_at = None
        self.held = bool(held)

    def ref_rise(self, t):
        self._settle(t)
        self.dn_at_rise = self.dn
        if self.held or self.clear_at is not None or self.up:
            return
        self.up_since = t
        if self.dn:
            self.clear_at = t + self.reset_s

    def ref_fall(self, t):
        """lock_ok: DN low at the rising edge of ref and UP low at its falling edge."""
        self._settle(t)
        self.lock_ok = not self.dn_at_rise and not self.up
        return self.lock_ok

    def fdiv_rise(self, t):
        self._settle(t)
        if self.held or self.clear_at is not None or self.dn:
            return
        self.dn_since = t
        if self.up:
            self.clear_at = t + self.reset_s

    def take(self, t):
        """UP and DN on-times since the last call, up to t."""
        self._settle(t)
        up, dn = self.up_time, self.dn_time
        if self.up_since is not None:
            up += t - self.up_since
            self.up_since = t
        if self.dn_since is not None:
            dn += t - self.dn_since
            self.dn_since = t
        self.up_time = self.dn_time = 0.0
        return up, dn


class Plant:
    """Oscillator, feedback divider, PFD and filter around the logic, on the model's fit.

    Time is in seconds. The oscillator runs at the frequency of the band and vtune at the
    start of each reference period; the divider counts 2 (16 + p) VCO cycles a cycle and stays
    high for FDIV_HIGH VCO cycles. As the MMD's p register, p is taken at the fall of fdiv and
    sets the cycle after the one under way.
    """

    def __init__(self, fit, t_start, phase=0.0, divider=0):
        self.fit = model.check(fit)
        self.period = 1.0 / self.fit.f_ref
        self.state = np.full(3, self.fit.vmid)
        self.pfd = Pfd(self.fit.reset_s)
        self.phase = float(phase)  # VCO cycles at self.t
        self.t = float(t_start)
        self.frequency = 0.0
        # the MMD wakes up `divider` VCO cycles short of its first edge
        self.rise_at = math.floor(self.phase) + 1.0 + int(divider)  # VCO phase of the next rise
        self.fall_at = None
        self.p_held = 0  # the register's power-up value, modulus 16
        self.running_since = None
        self.vco_on = False
        self.tune_ok = True

    @property
    def vctrl(self):
        return float(self.state[1])

    @property
    def vtune(self):
        return float(self.state[2])

    def _advance(self, t):
        if t < self.t - 1e-18:
            raise PlantError(f"time ran backwards from {self.t} to {t}")
        self.phase += self.frequency * (t - self.t)
        self.t = t

    def start_period(self, t, band, bias_en):
        """Set the oscillator for the period that starts at t."""
        self._advance(t)
        if not bias_en:
            self.running_since = None
        elif self.running_since is None:
            self.running_since = t
        self.vco_on = self.running_since is not None and t - self.running_since >= VCO_START
        if self.vco_on:
            self.frequency = float(model.vco_frequency(self.fit, band, self.vtune))
        else:
            self.frequency = 0.0
            self.rise_at = max(self.rise_at, math.floor(self.phase) + 1.0)

    def end_period(self, t, trim, preset):
        """Close the period at t: charge the filter, or hold it at vmid while preset."""
        self._advance(t)
        up_s, dn_s = self.pfd.take(t)
        up_s, dn_s = min(up_s, self.period), min(dn_s, self.period)
        if preset:
            self.state = np.full(3, self.fit.vmid)
        else:
            self.state = np.asarray(model.filter_step(self.fit, self.state, up_s, dn_s, trim,
                                                      self.period), dtype=float)
        self.tune_ok = self.fit.tune_low <= self.vctrl <= self.fit.tune_high
        return up_s, dn_s

    def next_fdiv(self):
        """Time of the next fdiv edge at the present frequency and whether it rises."""
        if self.frequency <= 0:
            return math.inf, True
        if self.fall_at is not None:
            return self.t + (self.fall_at - self.phase) / self.frequency, False
        return self.t + (self.rise_at - self.phase) / self.frequency, True

    def fdiv_rise(self, t):
        self._advance(t)
        self.phase = max(self.phase, self.rise_at)
        self.fall_at = self.rise_at + FDIV_HIGH
        self.pfd.fdiv_rise(t)

    def fdiv_fall(self, t, p):
        """fdiv falls; the p held since the last fall gives the next rise, and p is taken."""
        self._advance(t)
        if not 0 <= p <= 15:
            raise PlantError(f"modulus code {p} outside 0..15")
        self.phase = max(self.phase, self.fall_at)
        self.rise_at += 2 * (BASE_MODULUS + self.p_held)
        self.p_held = p
        self.fall_at = None


def shifted(fit, shift_hz):
    """The fit with every band moved by shift_hz."""
    return fit._replace(freq=np.asarray(fit.freq, dtype=float) + shift_hz)


def out_of_reach(fit, nint, frac, margin_hz, above=True):
    """The fit moved so the target lies margin_hz above the top of reach, or below its bottom.

    Reach is the tune window: band 0 at tune_high, band 15 at tune_low.
    """
    target = 2 * fit.f_ref * ratio(nint, frac)
    if above:
        top = float(model.vco_frequency(fit, 0, fit.tune_high))
        return shifted(fit, target - margin_hz - top)
    bottom = float(model.vco_frequency(fit, model.BANDS - 1, fit.tune_low))
    return shifted(fit, target + margin_hz - bottom)


def close_time(last_edge, lock_falls, gate_falls):
    """Time from the last ref edge until both the lock flag and the gate enable are low.

    Each list holds the times the signal went low after last_edge; an empty list means the
    signal never went low, which raises.
    """
    times = []
    for name, falls in (("lock", lock_falls), ("gate_en", gate_falls)):
        after = [t for t in falls if t >= last_edge]
        if not after:
            raise PlantError(f"{name} never went low after the last ref edge")
        times.append(min(after))
    return max(times) - last_edge


def worst(values):
    if not values:
        raise PlantError("no value to take the worst of")
    return max(values)
