"""Event-driven loop: the detector's flow table, the pump, the filter and the oscillator, edge by edge."""

import math
from dataclasses import dataclass, replace
from typing import Callable, Optional

import numpy as np

from vesra import flow_table, monitor

# Forward-sequence state of each input column (R, V), where a loop near lock sits
FORWARD_STATE = {flow_table.column_of(s): s for s in flow_table.FORWARD}

# Flow table as flat lists, indexed by state
ON_V = [0] * 13
ON_R = [0] * 13
PD = [0] * 13
LOCK = [0] * 13
for _state, _row in flow_table.TABLE.items():
    ON_V[_state], ON_R[_state], PD[_state], LOCK[_state] = _row.on_v, _row.on_r, _row.pd, _row.lock

# Grids on which the oscillator and pump are sampled and interpolated
OSCILLATOR_STEP = 2e-3
PUMP_STEP = 5e-3
TEMP_STEP = 0.01


class ModelError(ValueError):
    pass


@dataclass
class Plant:
    fref: float
    filter: tuple
    vdd: float
    oscillator: Callable
    pump: Callable
    glide: Optional[Callable] = None
    delay: float = 0.0
    fast_glide: Optional[Callable] = None


@dataclass
class Controls:
    n: int = 16
    cp_code: int = 16
    band: int = 8
    band_fast: bool = False
    preset: bool = False
    cp_en: bool = True
    div_rstb: bool = True


@dataclass
class Cycle:
    time: float
    phase_error_deg: float
    v_rises: list
    fb_mon_rises: list
    lock: bool
    lock_low: bool
    vt_hi: bool
    vt_lo: bool
    vtune: float
    slipped: bool
    band: float = 0.0
    v_in: float = 0.0
    frequency: float = 0.0
    pd_mean: float = math.nan


class Filter:
    """The third-order passive filter as C dx/dt = -G x + [I, 0, 0], with x = (IN, NZ, VTUNE)."""

    def __init__(self, r1, c1, c2, r3, c3):
        parts = np.array([r1, c1, c2, r3, c3], dtype=float)
        if parts.shape != (5,) or not np.all(np.isfinite(parts)) or np.any(parts <= 0):
            raise ModelError(f"filter parts must be five positive numbers, not {parts}")
        self.parts = tuple(parts)
        g1, g3 = 1.0 / r1, 1.0 / r3
        self.conductance = np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0.0], [-g3, 0.0, g3]])
        self.capacitance = np.array([c2, c1, c3])

        # G is symmetric and C diagonal, so C^-1/2 G C^-1/2 gives real modes
        root = np.sqrt(self.capacitance)
        rates, vectors = np.linalg.eigh(self.conductance / np.outer(root, root))
        # the common-mode rate is zero exactly: equal node voltages draw no current
        order = np.argsort(np.abs(rates))
        rates, vectors = rates[order], vectors[:, order]
        rates[0] = 0.0
        self.eigenvalues = -rates
        self.to_nodes = vectors / root[:, None]
        self.to_modes = vectors.T * root[None, :]
        self.input = self.to_modes[:, 0] / c2

    def matrices(self):
        """State matrix A and input vector B of dx/dt = A x + B I."""
        a = -self.conductance / self.capacitance[:, None]
        b = np.array([1.0 / self.capacitance[0], 0.0, 0.0])
        return a, b

    def step(self, x, current, dt):
        """Node voltages after dt with a constant current into IN."""
        z = self.to_modes @ np.asarray(x, dtype=float)
        z = np.array([math.exp(lam * dt) * zi + phi(lam, dt) * bi * current
                      for lam, zi, bi in zip(self.eigenvalues, z, self.input)])
        return self.to_nodes @ z


class Window:
    """The lock-window detector: PD through two RC sections, compared with two thresholds at each R rise.

    Levels are shares of VDD. WIN_HI is high above the upper threshold (V leads R by too little) and
    WIN_LO below the lower one. The sections are taken as unloaded, each its own first-order lag.
    """

    def __init__(self, taus, shares, level=1.0):
        taus = tuple(float(t) for t in taus)
        shares = tuple(float(x) for x in shares)
        if len(taus) != 2 or not all(math.isfinite(t) and t > 0 for t in taus):
            raise ModelError(f"the window needs two positive time constants, not {taus}")
        if len(shares) != 2 or not 0.0 < shares[0] < shares[1] < 1.0:
            raise ModelError(f"the window's thresholds {shares} must rise within 0 to 1 of VDD")
        self.taus = taus
        self.low, self.high = shares
        self.first = self.second = float(level)

    def step(self, pd_share, dt):
        """Advance dt seconds with PD's mean held at pd_share, and return the second section's level."""
        if not (math.isfinite(pd_share) and 0.0 <= pd_share <= 1.0) or not dt > 0:
            raise ModelError(f"PD's mean {pd_share} over {dt} s is not a share of VDD over a time")
        t1, t2 = self.taus
        y1, y2 = self.first - pd_share, self.second - pd_share
        e1, e2 = math.exp(-dt / t1), math.exp(-dt / t2)
        if abs(t1 - t2) < 1e-6 * t1:
            cross = dt / t1 * e1
        else:
            cross = t1 * (e1 - e2) / (t1 - t2)
        self.first = pd_share + y1 * e1
        self.second = pd_share + y2 * e2 + y1 * cross
        return self.second

    def sample(self, pd_share, dt):
        """(WIN_HI, WIN_LO) at the R rise that ends a cycle of dt seconds with PD's mean at pd_share."""
        level = self.step(pd_share, dt)
        return level > self.high, level < self.low

    def cycles_to_cross(self, pd_share, period, limit=10000):
        """Cycles until the output of a window at rest changes, with PD's mean held, or None."""
        start = self.flags()
        for count in range(1, limit + 1):
            if self.sample(pd_share, period) != start:
                return count
        return None

    def flags(self):
        return self.second > self.high, self.second < self.low


def pd_share(theta_deg):
    """PD's mean over a cycle of the forward sequence, V leading R by theta_deg."""
    if not 0.0 <= theta_deg <= 180.0:
        raise ModelError(f"a lead of {theta_deg} degrees is outside the forward sequence")
    return 1.0 - theta_deg / 180.0


def phi(lam, dt):
    """(exp(lam dt) - 1) / lam, which is dt at lam = 0."""
    x = lam * dt
    if abs(x) < 1e-9:
        return dt * (1.0 + 0.5 * x)
    return math.expm1(x) / lam


def elapsed_at(curve, share, longest=1e-3):
    """Time after a band step at which curve(t) first reaches share, by bisection."""
    if share <= curve(0.0):
        return 0.0
    high = 1e-9
    while curve(high) < share:
        high *= 2.0
        if high > longest:
            raise ModelError(f"the glide never reaches {share:.3f} of its step")
    low = 0.0
    for _ in range(50):
        middle = 0.5 * (low + high)
        if curve(middle) < share:
            low = middle
        else:
            high = middle
    return high


def _cycles(step, l1, l2, c0, c1, c2, z0, z1, z2, u0, u1, u2, base, slope):
    """Oscillator cycles over step, and the frequency at its end. Mode 0 is the common mode."""
    x1, x2 = l1 * step, l2 * step
    m1, m2 = math.expm1(x1), math.expm1(x2)
    p1, p2 = m1 / l1, m2 / l2
    # the integral of p, (p - step) / l, loses its digits for a short step
    q1 = step * step * (0.5 + x1 / 6.0 + x1 * x1 / 24.0) if -1e-4 < x1 else (p1 - step) / l1
    q2 = step * step * (0.5 + x2 / 6.0 + x2 * x2 / 24.0) if -1e-4 < x2 else (p2 - step) / l2
    area = (c0 * (step * z0 + 0.5 * step * step * u0) + c1 * (p1 * z1 + q1 * u1)
            + c2 * (p2 * z2 + q2 * u2))
    v = c0 * (z0 + step * u0) + c1 * (z1 + m1 * z1 + p1 * u1) + c2 * (z2 + m2 * z2 + p2 * u2)
    return base * step + slope * area, base + slope * v


def _toggle_step(dt, remaining, *mode):
    """Step at which the oscillator completes the cycles still left, by Newton's method."""
    for _ in range(30):
        done, rate = _cycles(dt, *mode)
        if not rate > 0:
            raise ModelError(f"the oscillator stops ({rate:g} Hz) before the divider toggles")
        correction = (done - remaining) / rate
        dt -= correction
        if abs(correction) < 1e-17:
            return dt
    raise ModelError("the divider toggle was not found")


class Loop:
    """One loop at one corner, advanced a reference cycle at a time.

    The state is the filter's three modes, the oscillator cycles left before the divider output
    toggles, the detector's flow-table state and R's half-period count. t = 0 is an R rise. The
    plant's delay is placed between the divider and the detector, so V's edges reach the detector
    that long after the oscillator completes its cycles.
    """

    def __init__(self, plant, controls, vtune, phase_deg=0.0, temp=27.0):
        self.plant = plant
        self.filter = Filter(*plant.filter)
        self.period = 1.0 / plant.fref
        self.half = 0.5 * self.period
        self.vt_lo_level, self.vt_hi_level = monitor.window(plant.vdd)
        self.vmid = monitor.middle(plant.vdd)
        self.delay = float(plant.delay)
        if not 0.0 <= self.delay < 0.25 * self.period:
            raise ModelError(f"a delay of {self.delay:g} s is outside 0 to a quarter period")

        f = self.filter
        (self.l0, self.l1, self.l2) = (float(x) for x in f.eigenvalues)
        (self.b0, self.b1, self.b2) = (float(x) for x in f.input)
        self.node_in = [float(x) for x in f.to_nodes[0]]
        self.node_tune = [float(x) for x in f.to_nodes[2]]
        self.preset_modes = self._modes(self.vmid)

        self.controls = replace(controls)
        self._check(controls)
        self.settings = (controls.n, controls.cp_code, controls.band, controls.band_fast, controls.preset,
                         controls.cp_en, controls.div_rstb)
        self.temp = float(temp)
        self.temp_key = None
        self.band_from = self.band_to = self.band_now = float(controls.band)
        self.band_changed = 0.0
        self.glide_curve = plant.glide
        self._point_cache = {}
        self._segment_cache = {}
        self._pump_cache = {}
        self._tune_temperature(self.temp)

        self.z0, self.z1, self.z2 = self._modes(vtune)
        self.t = 0.0
        self.h = 0
        self.h_offset = 0.0

        # V's last rise sits lead of a period before R's rise at t = 0
        f0 = plant.oscillator(controls.band, vtune, self.temp)
        if not f0 > 0:
            raise ModelError(f"the oscillator gives {f0} Hz at {vtune} V")
        lead = (0.25 + phase_deg / 360.0) % 1.0
        elapsed = (lead * self.period * f0) % controls.n
        self.last_v_rise = -elapsed / f0
        if elapsed < controls.n / 2:
            self.v, to_edge = 1, controls.n / 2 - elapsed
        else:
            self.v, to_edge = 0, controls.n - elapsed
        self.state = FORWARD_STATE[(1, self.v)]
        self.pending = []
        self.v_count = 0

        # the divider toggles delay before the detector sees the edge
        self.remaining = to_edge - self.delay * f0
        if self.remaining < 0:
            self.pending.append((to_edge / f0, 1 - self.v))
            self.remaining += controls.n / 2

    # Setup

    def _check(self, controls):
        if not 1 <= controls.n <= 63 or int(controls.n) != controls.n:
            raise ModelError(f"N = {controls.n} is not a divider setting")
        if not 0 <= controls.band <= 15 or int(controls.band) != controls.band:
            raise ModelError(f"band {controls.band} is outside 0 to 15")

    def _modes(self, voltage):
        z = self.filter.to_modes @ np.full(3, float(voltage))
        return tuple(float(x) for x in z)

    def _tune_temperature(self, temp):
        key = round(temp / TEMP_STEP)
        if key != self.temp_key:
            self.temp_key = key
            self._point_cache.clear()
            self._segment_cache.clear()
            self._pump_cache.clear()
        self.temp = temp

    def _apply(self, controls, temp):
        if temp != self.temp:
            self._tune_temperature(float(temp))
        settings = (controls.n, controls.cp_code, controls.band, controls.band_fast, controls.preset,
                    controls.cp_en, controls.div_rstb)
        if settings == self.settings:
            return
        self.settings = settings
        self._check(controls)
        old = self.controls
        if controls.n != old.n:
            self.remaining = max(0.0, self.remaining + (controls.n - old.n) / 2)
        if controls.div_rstb and not old.div_rstb:
            # We assume that the chain restarts from its reset state and gives its first toggle a whole
            # half period (N/2 cycles) after the release.
            self.remaining = controls.n / 2
        curve = self._curve(controls.band_fast)
        if controls.band != self.band_to:
            if curve is None:
                self.band_from = self.band_to = self.band_now = float(controls.band)
            else:
                self.band_from, self.band_to = self.band_now, float(controls.band)
                self.band_changed = self.t
                self.glide_curve = curve
            self._segment_cache.clear()
        elif curve is not self.glide_curve and self.band_now != self.band_to:
            self._switch_curve(curve)
        self.controls = replace(controls)

    def _curve(self, band_fast):
        """The glide that a band step follows with BAND_FAST at this level, None for an instant step."""
        if self.plant.glide is None:
            return None
        return self.plant.fast_glide if band_fast else self.plant.glide

    def _switch_curve(self, curve):
        """Go on with a glide under way along another curve, from the share it has reached."""
        share = float(self.glide_curve(self.t - self.band_changed))
        if curve is None or share >= 1.0:
            self.band_now = self.band_from = self.band_to
        else:
            self.band_now = self.band_from + max(0.0, share) * (self.band_to - self.band_from)
            self.band_changed = self.t - elapsed_at(curve, share)
            self.glide_curve = curve
        self._segment_cache.clear()

    # Node voltages

    @property
    def vtune(self):
        c = self.node_tune
        return c[0] * self.z0 + c[1] * self.z1 + c[2] * self.z2

    @property
    def v_in(self):
        c = self.node_in
        return c[0] * self.z0 + c[1] * self.z1 + c[2] * self.z2

    @property
    def nodes(self):
        return self.filter.to_nodes @ np.array([self.z0, self.z1, self.z2])

    # Oscillator and pump lookups

    def _point(self, band, index):
        key = (band, index)
        f = self._point_cache.get(key)
        if f is None:
            f = float(self.plant.oscillator(band, index * OSCILLATOR_STEP, self.temp))
            self._point_cache[key] = f
        return f

    def _segment(self, v):
        """(va, f at va, df/dv) of the oscillator's linear piece that holds v, in the band in force."""
        index = math.floor(v / OSCILLATOR_STEP)
        found = self._segment_cache.get(index)
        if found is None:
            low = math.floor(self.band_now)
            share = self.band_now - low
            fa, fb = self._point(low, index), self._point(low, index + 1)
            if share > 0.0:
                fa += share * (self._point(low + 1, index) - fa)
                fb += share * (self._point(low + 1, index + 1) - fb)
            found = (index * OSCILLATOR_STEP, fa, (fb - fa) / OSCILLATOR_STEP)
            self._segment_cache[index] = found
        return found

    def _pump_piece(self, code, v):
        """(start, i_up, its slope, i_dn, its slope) of the pump's linear piece on a fixed grid that holds v."""
        index = math.floor(v / PUMP_STEP)
        key = (code, index)
        piece = self._pump_cache.get(key)
        if piece is None:
            ends = []
            for i in (index, index + 1):
                up, down = self.plant.pump(code, i * PUMP_STEP, self.temp)
                if not (up >= 0 and down >= 0):
                    raise ModelError(f"the pump gives UP {up} A and DN {down} A at code {code}")
                ends.append((float(up), float(down)))
            (u0, d0), (u1, d1) = ends
            piece = self._pump_cache[key] = (index * PUMP_STEP, u0, (u1 - u0) / PUMP_STEP, d0,
                                             (d1 - d0) / PUMP_STEP)
        return piece

    def _glide(self):
        if self.band_now == self.band_to:
            return
        share = float(self.glide_curve(self.t + self.half - self.band_changed))
        if share >= 1.0:
            self.band_now = self.band_from = self.band_to
        else:
            self.band_now = self.band_from + max(0.0, share) * (self.band_to - self.band_from)
        self._segment_cache.clear()

    # Time steps

    def _advance(self, target):
        """Advance to target, or to the oscillator's next divider toggle if that comes first.

        Returns True when it stopped at a toggle. The pump current and the oscillator's linear piece
        are taken at the start of the step, since they change little within a quarter period.
        """
        dt = target - self.t
        if dt <= 0:
            if dt < 0:
                raise ModelError(f"time would run back by {-dt:g} s")
            return False
        controls = self.controls
        if controls.preset:
            self.z0, self.z1, self.z2 = self.preset_modes
        z0, z1, z2 = self.z0, self.z1, self.z2
        if controls.preset or not controls.cp_en:
            current = 0.0
        else:
            n0, n1, n2 = self.node_in
            v_in = n0 * z0 + n1 * z1 + n2 * z2
            start, up, up_slope, down, down_slope = self._pump_piece(controls.cp_code, v_in)
            current = up + up_slope * (v_in - start) if PD[self.state] else -(down + down_slope * (v_in - start))
        l1, l2 = self.l1, self.l2
        u0, u1, u2 = self.b0 * current, self.b1 * current, self.b2 * current
        c0, c1, c2 = self.node_tune
        v0 = c0 * z0 + c1 * z1 + c2 * z2
        va, fa, slope = self._segment(v0)
        base = fa - slope * va
        remaining = self.remaining
        stopped = False

        # A held divider (DIV_RSTB low) never toggles, whatever the oscillator does
        if not controls.div_rstb:
            m1, m2 = math.expm1(l1 * dt), math.expm1(l2 * dt)
            self.z0 = z0 + dt * u0
            self.z1 = z1 + m1 * z1 + m1 / l1 * u1
            self.z2 = z2 + m2 * z2 + m2 / l2 * u2
            self.t += dt
            return False

        # second-order guess at the toggle, then Newton's method on the exact phase
        f0 = base + slope * v0
        if not f0 > 0:
            raise ModelError(f"the oscillator runs at {f0:g} Hz (VTUNE {v0:.4f} V)")
        rise = slope * (c0 * u0 + c1 * (l1 * z1 + u1) + c2 * (l2 * z2 + u2))
        root = f0 * f0 + 2.0 * rise * remaining
        guess = 2.0 * remaining / (f0 + math.sqrt(root)) if root > 0 else remaining / f0
        mode = (l1, l2, c0, c1, c2, z0, z1, z2, u0, u1, u2, base, slope)
        if guess <= dt:
            when = _toggle_step(guess, remaining, *mode)
            if when <= dt:
                dt, stopped = when, True
            else:
                total = _cycles(dt, *mode)[0]
                if total >= remaining:
                    # Newton's method from the same guess ends where it did above
                    dt, stopped = when, True
        else:
            total = _cycles(dt, *mode)[0]
            if total >= remaining:
                dt, stopped = _toggle_step(dt, remaining, *mode), True

        # exact update of the modes
        m1, m2 = math.expm1(l1 * dt), math.expm1(l2 * dt)
        self.z0 = z0 + dt * u0
        self.z1 = z1 + m1 * z1 + m1 / l1 * u1
        self.z2 = z2 + m2 * z2 + m2 / l2 * u2
        self.t += dt
        if stopped:
            self._toggle()
        else:
            self.remaining = remaining - total
        return stopped

    def _toggle(self):
        self.remaining = self.controls.n / 2
        level = 1 - (self.pending[-1][1] if self.pending else self.v)
        self.pending.append((self.t + self.delay, level))

    def shift(self, phase_deg):
        """Delay R by phase_deg of a reference period from the next R fall on, as a reference phase step.

        Called between cycles. A positive step leaves V further ahead of its lock point.
        """
        moved = phase_deg / 360.0 * self.period
        if not abs(moved) < 0.5 * self.half:
            raise ModelError(f"a step of {phase_deg} degrees is more than an eighth of a period")
        self.h_offset += moved

    # Edges

    def _v_edge(self, cycle_rises, monitor_rises):
        when, level = self.pending.pop(0)
        self.v = level
        self.state = ON_V[self.state]
        if level:
            self.last_v_rise = when
            cycle_rises.append(when)
            self.v_count += 1
            if self.v_count % 8 == 0:
                monitor_rises.append(when)

    def cycle(self, controls, temp=None):
        """Advance one reference period, from this R rise to the next."""
        self._apply(controls, self.temp if temp is None else temp)
        if self.band_now != self.band_to:
            self._glide()
        end = self.h + 2
        v_rises, monitor_rises = [], []
        lock_low = not LOCK[self.state]
        pending, half, advance = self.pending, self.half, self._advance

        # PD's time high in the cycle, added up at every change of the detector's state
        start = since = self.t
        high = 0.0
        while True:
            r_next = (self.h + 1) * half + self.h_offset
            if pending and pending[0][0] < r_next:
                # an edge due now needs no step
                if pending[0][0] != self.t and advance(pending[0][0]):
                    continue
                if PD[self.state]:
                    high += self.t - since
                since = self.t
                self._v_edge(v_rises, monitor_rises)
            else:
                if r_next != self.t and advance(r_next):
                    continue
                self.h += 1
                if PD[self.state]:
                    high += self.t - since
                since = self.t
                if self.h == end:
                    break
                self.state = ON_R[self.state]
            lock_low = lock_low or not LOCK[self.state]

        # samples at the R rise, before the detector sees it
        lock = bool(LOCK[self.state])
        c = self.node_tune
        vtune = c[0] * self.z0 + c[1] * self.z1 + c[2] * self.z2
        frequency = self._segment(vtune)
        self.state = ON_R[self.state]
        self.t = self.h * self.half + self.h_offset
        pd_mean = high / (self.t - start) if self.t > start else float(PD[self.state])
        return Cycle(
            time=self.t,
            phase_error_deg=((self.t - self.last_v_rise) / self.period - 0.25) * 360.0,
            v_rises=v_rises,
            fb_mon_rises=monitor_rises,
            lock=lock,
            lock_low=bool(lock_low),
            vt_hi=vtune > self.vt_hi_level,
            vt_lo=vtune < self.vt_lo_level,
            vtune=vtune,
            slipped=len(v_rises) != 1,
            band=self.band_now,
            v_in=self.node_in[0] * self.z0 + self.node_in[1] * self.z1 + self.node_in[2] * self.z2,
            frequency=frequency[1] + frequency[2] * (vtune - frequency[0]),
            pd_mean=pd_mean,
        )
