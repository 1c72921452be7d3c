"""The logic bench's fixed plant and cases, read from the case file, and a detector with V stuck."""

import math
import re
import tomllib
from pathlib import Path

from model.event import Controls, Cycle, Plant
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
}
OPTIONAL = {"name", "kind", "scale", "neighbour", "miss"}
BANDS = 16


class CaseError(ValueError):
    pass


def rtl_parameters(path=ROOT / "rtl/vesra_ctrl.sv"):
    """Default values of the controller's integer parameters, read from its source."""
    text = Path(path).read_text()
    found = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text))
    needed = ("PRESET_CYCLES", "COUNT_CYCLES", "END_TOLERANCE", "LOCK_CYCLES", "ACQUIRE_CYCLES", "VT_CYCLES",
              "HOLDOFF_CYCLES")
    missing = [name for name in needed if name not in found]
    if missing:
        raise CaseError(f"{path} has no default for {', '.join(missing)}")
    return {name: int(value) for name, value in found.items()}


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


def load(path=CASES):
    """The plant's settings and the list of cases, checked."""
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{path}: {error}") from error
    plant, cases = data.get("plant"), data.get("case")
    if not isinstance(plant, dict) or not isinstance(cases, list) or not cases:
        raise CaseError(f"{path} needs a [plant] table and [[case]] entries")
    needed = {"fref_hz", "vdd", "filter", "pump_amps_per_code", "glide_seconds", "drift_per_degree",
              "vtune_points", "bands_ghz"}
    if set(plant) != needed:
        raise CaseError(f"[plant] has {sorted(plant)}, not {sorted(needed)}")
    rows = plant["bands_ghz"]
    if len(rows) != BANDS or any(len(row) != 2 or not 0 < row[0] < row[1] for row in rows):
        raise CaseError("bands_ghz needs 16 rows of two rising frequencies")
    if any(a[0] >= b[0] or a[1] >= b[1] for a, b in zip(rows, rows[1:])):
        raise CaseError("bands_ghz must rise from band to band")
    if len(plant["filter"]) != 5 or len(plant["vtune_points"]) != 2:
        raise CaseError("filter needs five parts and vtune_points two voltages")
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
        if not case.get("scale", 1.0) > 0:
            raise CaseError(f"case {case['name']}: scale must be positive")
    return plant, cases


def table(plant, scale=1.0):
    return Table(plant["vtune_points"], plant["bands_ghz"], scale, plant["drift_per_degree"])


def make_plant(plant, scale=1.0):
    amps = float(plant["pump_amps_per_code"])
    glide = float(plant["glide_seconds"])
    return Plant(
        fref=float(plant["fref_hz"]),
        filter=tuple(float(x) for x in plant["filter"]),
        vdd=float(plant["vdd"]),
        oscillator=table(plant, scale),
        pump=lambda code, vtune, temp: (code * amps, code * amps),
        glide=lambda t: min(1.0, max(0.0, t / glide)),
        delay=0.0,
    )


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
                    cp_en=bool(levels["CP_EN"]))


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
        return Cycle(time=self.time, phase_error_deg=math.nan, v_rises=[], fb_mon_rises=[], lock=lock,
                     lock_low=bool(lows), vt_hi=self.vtune > self.high, vt_lo=self.vtune < self.low,
                     vtune=self.vtune, slipped=True)
