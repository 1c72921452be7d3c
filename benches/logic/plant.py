"""The logic bench's fixed plant and cases, read from the case file, and a detector with V stuck."""

import math
import re
import tomllib
from pathlib import Path

from model.event import Controls, Cycle, Plant, Window, pd_share
from vesra import flow_table, monitor

from . import ROOT

CASES = ROOT / "tests/cases/logic_bench.toml"
CASES_ENV = "VESRA_LOGIC_CASES"
KINDS = {
    "lock": {"n", "band"},
    "cal_fail": {"n"},
    "v_stuck": {"n", "band", "level"},
    "ref_stop": {"n", "band", "stop_us"},
    "drift": {"n", "band", "ramp_per_us", "steps"},
    "reset": {"n", "band", "n_after", "band_after"},
    "illegal_n": {"n", "band", "values"},
    "power_up": {"n", "corner"},
    "window_closed": {"n", "band", "theta_deg", "cycles"},
    "window_leave": {"n", "band", "theta_deg", "within"},
}
OPTIONAL = {"name", "kind", "scale", "neighbour", "miss", "corner", "within", "decide_step", "band"}
COMMON = {"fref_hz", "pump_amps_per_code", "drift_per_degree", "window_shares"}
CORNER = {"vdd", "filter", "vtune_points", "bands_ghz", "glide_seconds", "fast_glide_seconds", "window_tau_seconds"}
CORNERS = ("tt", "ss", "ff")
BANDS = 16


class CaseError(ValueError):
    pass


def rtl_parameters(path=ROOT / "rtl/vesra_ctrl.sv"):
    """Default values of the controller's integer parameters, read from its source."""
    text = Path(path).read_text()
    found = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text))
    needed = ("PRESET_CYCLES", "SETTLE_CYCLES", "COUNT_CYCLES", "END_TOLERANCE", "FAST_HOLD_CYCLES", "LOCK_CYCLES",
              "WINDOW_CYCLES", "ACQUIRE_CYCLES", "VT_CYCLES", "HOLDOFF_CYCLES")
    missing = [name for name in needed if name not in found]
    if missing:
        raise CaseError(f"{path} has no default for {', '.join(missing)}")
    return {name: int(value) for name, value in found.items()}


def target(parameters):
    """FB_MON rises that a band on target gives in one search count."""
    return parameters["COUNT_CYCLES"] / 8


class Table:
    """Oscillator frequency by band and VTUNE, linear in VTUNE through two points a band."""

    def __init__(self, points, bands_ghz, scale=1.0, drift_per_degree=0.0):
        self.low, self.high = (float(v) for v in points)
        self.bands = [(float(a) * 1e9, float(b) * 1e9) for a, b in bands_ghz]
        self.scale = float(scale)
        self.drift = float(drift_per_degree)

    def __call__(self, band, vtune, temp=27.0):
        if not 0 <= band < len(self.bands) or int(band) != band:
            raise CaseError(f"band {band} is not in the table")
        f_low, f_high = self.bands[int(band)]
        share = (vtune - self.low) / (self.high - self.low)
        f = f_low + share * (f_high - f_low)
        return self.scale * f * math.exp(self.drift * (temp - 27.0))

    def count(self, band, n, vdd, fref, cycles):
        """FB_MON rises over `cycles` reference cycles with VTUNE at VMID."""
        return self(band, monitor.middle(vdd)) * cycles / (fref * n * 8)

    def holds(self, band, frequency):
        """Whether the band reaches frequency between the table's two points (VT_LO and VT_HI)."""
        return self(band, self.low) <= frequency <= self(band, self.high)


def _positive(values, count, name, where):
    if (not isinstance(values, list) or len(values) != count
            or not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in values)):
        raise CaseError(f"{where}: {name} needs {count} positive numbers, not {values!r}")


def load(path=CASES):
    """The plant's settings ({"plant": ..., "corner": {name: ...}}) and the list of cases, checked."""
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{path}: {error}") from error
    plant, corners, cases = data.get("plant"), data.get("corner"), data.get("case")
    if not isinstance(plant, dict) or not isinstance(corners, dict) or not isinstance(cases, list) or not cases:
        raise CaseError(f"{path} needs a [plant] table, [corner.NAME] tables and [[case]] entries")
    if set(plant) != COMMON:
        raise CaseError(f"[plant] has {sorted(plant)}, not {sorted(COMMON)}")
    shares = plant["window_shares"]
    if not (isinstance(shares, list) and len(shares) == 2 and 0 < shares[0] < shares[1] < 1):
        raise CaseError(f"window_shares {shares!r} must be two rising shares of VDD")
    if sorted(corners) != sorted(CORNERS):
        raise CaseError(f"the corners are {sorted(corners)}, not {sorted(CORNERS)}")
    for name, corner in corners.items():
        where = f"[corner.{name}]"
        if set(corner) != CORNER:
            raise CaseError(f"{where} has {sorted(corner)}, not {sorted(CORNER)}")
        rows = corner["bands_ghz"]
        if len(rows) != BANDS or any(len(row) != 2 or not 0 < row[0] < row[1] for row in rows):
            raise CaseError(f"{where}: bands_ghz needs 16 rows of two rising frequencies")
        if any(a[0] >= b[0] or a[1] >= b[1] for a, b in zip(rows, rows[1:])):
            raise CaseError(f"{where}: bands_ghz must rise from band to band")
        _positive(corner["filter"], 5, "filter", where)
        _positive(corner["window_tau_seconds"], 2, "window_tau_seconds", where)
        _positive([corner["vdd"], corner["glide_seconds"], corner["fast_glide_seconds"]], 3,
                  "vdd and the glides", where)
        window = monitor.window(corner["vdd"])
        if len(corner["vtune_points"]) != 2 or any(abs(a - b) > 1e-4 for a, b in zip(corner["vtune_points"], window)):
            raise CaseError(f"{where}: vtune_points {corner['vtune_points']} are not VT_LO and VT_HI "
                            f"({window[0]:.4f} and {window[1]:.4f} V)")
    names = set()
    for case in cases:
        kind = case.get("kind")
        if kind not in KINDS or "name" not in case:
            raise CaseError(f"case {case.get('name')!r} has an unknown kind {kind!r}")
        if case["name"] in names:
            raise CaseError(f"case {case['name']} appears twice")
        names.add(case["name"])
        missing, extra = KINDS[kind] - set(case), set(case) - KINDS[kind] - OPTIONAL
        if missing or extra:
            raise CaseError(f"case {case['name']}: missing {sorted(missing)}, unknown {sorted(extra)}")
        for key in ("n", "n_after"):
            if key in case and case[key] not in range(12, 21):
                raise CaseError(f"case {case['name']}: {key} = {case[key]} is outside 12 to 20")
        for key in ("band", "band_after"):
            if key in case and case[key] not in range(BANDS):
                raise CaseError(f"case {case['name']}: {key} = {case[key]} is outside 0 to 15")
        if case.get("corner", "tt") not in CORNERS:
            raise CaseError(f"case {case['name']}: corner {case['corner']!r} is not one of {', '.join(CORNERS)}")
        if not case.get("scale", 1.0) > 0:
            raise CaseError(f"case {case['name']}: scale must be positive")
        if "theta_deg" in case and not 0 < case["theta_deg"] < 180:
            raise CaseError(f"case {case['name']}: theta_deg must lie inside the forward sequence, 0 to 180")
    return {"plant": plant, "corner": corners}, cases


def table(spec, corner="tt", scale=1.0):
    settings = spec["corner"][corner]
    return Table(settings["vtune_points"], settings["bands_ghz"], scale, spec["plant"]["drift_per_degree"])


def linear_glide(length):
    return lambda t: min(1.0, max(0.0, t / length))


def make_plant(spec, corner="tt", scale=1.0):
    amps = float(spec["plant"]["pump_amps_per_code"])
    settings = spec["corner"][corner]
    return Plant(
        fref=float(spec["plant"]["fref_hz"]),
        filter=tuple(float(x) for x in settings["filter"]),
        vdd=float(settings["vdd"]),
        oscillator=table(spec, corner, scale),
        pump=lambda code, vtune, temp: (code * amps, code * amps),
        glide=linear_glide(float(settings["glide_seconds"])),
        delay=0.0,
        fast_glide=linear_glide(float(settings["fast_glide_seconds"])),
    )


def make_window(spec, corner="tt"):
    """The lock-window detector at rest with PD at VDD, as the detector's reset leaves it."""
    return Window(spec["corner"][corner]["window_tau_seconds"], spec["plant"]["window_shares"], level=1.0)


def nearest_band(counts, target):
    return min(range(len(counts)), key=lambda band: abs(counts[band] - target))


def search_band(counts, target):
    """Where the binary search alone ends: the fastest band counting below the target, else band 0."""
    below = [band for band, count in enumerate(counts) if count < target]
    return max(below, default=0)


def controls(levels):
    """Model controls from the controller's outputs (drive.outputs)."""
    return Controls(n=levels["DIV_N"], cp_code=levels["CP_CODE"], band=levels["band"],
                    band_fast=bool(levels["BAND_FAST"]), preset=bool(levels["PRESET"]),
                    cp_en=bool(levels["CP_EN"]), div_rstb=bool(levels["DIV_RSTB"]))


class StuckV:
    """The detector's flow table with V held at one level, R running, and the pump into the filter's total
    capacitance. It stands in for the model, which needs a running oscillator, and returns its Cycle."""

    def __init__(self, plant, level, vtune, time):
        self.level = int(level)
        self.vdd = float(plant.vdd)
        self.period = 1.0 / plant.fref
        self.capacitance = sum(plant.filter[i] for i in (1, 2, 4))
        self.pump = plant.pump
        self.low, self.high = monitor.window(self.vdd)
        self.vtune = float(vtune)
        self.time = float(time)
        self.state = next(s for s in flow_table.FORWARD if flow_table.column_of(s) == (1, self.level))

    def cycle(self, controls, temp=27.0):
        high = self.state
        low = flow_table.TABLE[high].on_r
        lows = not flow_table.TABLE[high].lock or not flow_table.TABLE[low].lock
        lock = bool(flow_table.TABLE[low].lock)
        if controls.preset:
            self.vtune = monitor.middle(self.vdd)
        elif controls.cp_en:
            for state in (high, low):
                up, down = self.pump(controls.cp_code, self.vtune, temp)
                current = up if flow_table.TABLE[state].pd else -down
                self.vtune += current * 0.5 * self.period / self.capacitance
            self.vtune = min(max(self.vtune, 0.0), self.vdd)
        self.state = flow_table.TABLE[low].on_r
        self.time += self.period
        pd_mean = 0.5 * (flow_table.TABLE[high].pd + flow_table.TABLE[low].pd)
        return Cycle(time=self.time, phase_error_deg=math.nan, v_rises=[], fb_mon_rises=[], lock=lock,
                     lock_low=bool(lows), vt_hi=self.vtune > self.high, vt_lo=self.vtune < self.low,
                     vtune=self.vtune, slipped=True, pd_mean=pd_mean)


class HeldPhase:
    """V at exactly the reference frequency, leading R by theta_deg, with VTUNE held where the loop left it.

    It stands in for the model where a case needs a phase error that the loop would otherwise correct,
    as a leak into the filter or a pump imbalance would hold it. The detector then walks the forward
    sequence, so LOCK stays high and PD's mean is 1 - theta/180. FB_MON rises on every eighth V rise, and
    V stops while DIV_RSTB is low.
    """

    def __init__(self, plant, theta_deg, vtune, time, band=0.0):
        self.period = 1.0 / plant.fref
        self.low, self.high = monitor.window(plant.vdd)
        self.theta = float(theta_deg)
        self.vtune = float(vtune)
        self.time = float(time)
        self.band = float(band)
        self.v_count = 0

    def cycle(self, controls, temp=27.0):
        pd_mean = pd_share(self.theta)
        self.time += self.period
        rises, monitor_rises = [], []
        if controls.div_rstb:
            rise = self.time - self.theta / 360.0 * self.period
            rises.append(rise)
            self.v_count += 1
            if self.v_count % 8 == 0:
                monitor_rises.append(rise)
        return Cycle(time=self.time, phase_error_deg=self.theta - 90.0, v_rises=rises, fb_mon_rises=monitor_rises,
                     lock=True, lock_low=False, vt_hi=self.vtune > self.high, vt_lo=self.vtune < self.low,
                     vtune=self.vtune, slipped=len(rises) != 1, band=self.band, pd_mean=pd_mean)
