"""The ramp's plant from block measurements: f(band, VTUNE, T), Icp(T) and the glide of a band step."""

import json
import math

import numpy as np

from benches.model import PumpTable, Tuning
from model.event import ModelError, Plant, Window

# Bands measured only at VMID serve the band search, which holds VTUNE there
SEARCH_REACH = 0.005
# Temperatures a little outside the measured ones are allowed for rounding of the ramp
TEMP_SLACK = 0.5
# The lock-window detector's two RC sections and thresholds at tt, for settings that give none
WINDOW = {"taus": [10e-9, 10e-9], "shares": [5 / 14, 9 / 14]}


class PlantError(ValueError):
    pass


def lagrange(temps, temp):
    """Weights of quadratic (or linear, for two points) interpolation at temp through temps."""
    weights = []
    for i, ti in enumerate(temps):
        w = 1.0
        for j, tj in enumerate(temps):
            if j != i:
                w *= (temp - tj) / (ti - tj)
        weights.append(w)
    return weights


class Oscillator:
    """f(band, VTUNE, T): a tuning curve for each grid band at each temperature, interpolated in VTUNE as
    the model bench does and quadratically in temperature.

    Bands outside the grid are measured at VMID only, at the temperatures of the bank (the cold end),
    for the band search, and only those that the search can try (measured). Anywhere else, which only
    a loss of lock leads to, they are taken from the bank scaled by the nearest grid band's drift and
    relative gain, and estimated is set, as it is for a band of the bank that was not measured. The
    reasons go in estimates.
    """

    def __init__(self, temps, levels, curves, bank, vmid, measured=None):
        self.temps = [float(t) for t in temps]
        if len(self.temps) < 2 or sorted(set(self.temps)) != self.temps:
            raise PlantError(f"temperatures {temps} must rise, two at least")
        self.levels = np.asarray(levels, dtype=float)
        self.vmid = float(vmid)
        self.grid = sorted(int(b) for b in curves)
        self.tunings = []
        for temp in self.temps:
            table = {}
            for band in self.grid:
                curve = np.asarray(curves[band][self.temps.index(temp)], dtype=float)
                if curve.shape != self.levels.shape or not np.all(np.isfinite(curve)) or np.any(np.diff(curve) <= 0):
                    raise PlantError(f"band {band} at {temp:g} C: the curve {curve} does not rise with VTUNE")
                table[band] = curve
            self.tunings.append(Tuning(self.levels, table))
        self.bank_temps = sorted(float(t) for t in bank)
        if not self.bank_temps or any(len(bank[t]) != 16 for t in self.bank_temps):
            raise PlantError("the bank needs 16 bands at each of its temperatures")
        self.bank = {band: [float(bank[t][band]) for t in self.bank_temps] for band in range(16)}
        if any(not all(f > 0 for f in fs) for fs in self.bank.values()):
            raise PlantError("the bank needs a positive frequency for every band at each temperature")
        self.measured = set(range(16)) if measured is None else {int(b) for b in measured}
        self.estimates = set()

    def _weights(self, temps, temp):
        if not temps[0] - TEMP_SLACK <= temp <= temps[-1] + TEMP_SLACK:
            raise ModelError(f"{temp:g} C lies outside the measured {temps[0]:g} to {temps[-1]:g} C")
        return lagrange(temps, temp) if len(temps) > 1 else [1.0]

    def __call__(self, band, vtune, temp):
        band = int(band)
        if band in self.grid:
            weights = self._weights(self.temps, temp)
            return sum(w * t.frequency(band, vtune) for w, t in zip(weights, self.tunings))
        if abs(vtune - self.vmid) > SEARCH_REACH:
            self.estimates.add(f"band {band} away from VMID")
        near = min(self.grid, key=lambda b: abs(b - band))
        if band not in self.measured:
            self.estimates.add(f"band {band}, which was not measured")
        if self.bank_temps[0] - TEMP_SLACK <= temp <= self.bank_temps[-1] + TEMP_SLACK:
            weights = self._weights(self.bank_temps, temp)
            f = sum(w * b for w, b in zip(weights, self.bank[band]))
        else:
            closest = min(self.bank_temps, key=lambda t: abs(t - temp))
            drift = self(near, self.vmid, temp) / self(near, self.vmid, closest)
            f = self.bank[band][self.bank_temps.index(closest)] * drift
            self.estimates.add(f"band {band} away from {closest:g} C")
        # the relative gain of the nearest grid band, at the nearest measured temperature
        tuning = self.tunings[int(np.argmin([abs(t - temp) for t in self.temps]))]
        relative = tuning.gain(near, self.vmid) / tuning.frequency(near, self.vmid)
        return f * (1.0 + relative * (vtune - self.vmid))


    @property
    def estimated(self):
        return bool(self.estimates)


class Pump:
    """UP and DN currents at one code, linear in the output level and quadratic in temperature."""

    def __init__(self, code, temps, levels, tables):
        self.code = int(code)
        self.temps = [float(t) for t in temps]
        if len(tables) != len(self.temps) or any(len(pairs) != len(levels) for pairs in tables):
            raise PlantError(f"the pump needs a current pair at each of {len(levels)} levels and {len(self.temps)} "
                             "temperatures")
        if any(not (up > 0 and down > 0) for pairs in tables for up, down in pairs):
            raise PlantError("the pump's currents must all be positive")
        self.tables = [PumpTable(levels, {self.code: pairs}) for pairs in tables]

    def __call__(self, code, vout, temp):
        if code != self.code:
            raise ModelError(f"CP_CODE {code} was not measured, only {self.code}")
        if not self.temps[0] - TEMP_SLACK <= temp <= self.temps[-1] + TEMP_SLACK:
            raise ModelError(f"{temp:g} C lies outside the pump's {self.temps[0]:g} to {self.temps[-1]:g} C")
        weights = lagrange(self.temps, temp)
        pairs = [table.current(code, vout) for table in self.tables]
        return (sum(w * p[0] for w, p in zip(weights, pairs)), sum(w * p[1] for w, p in zip(weights, pairs)))


class Glide:
    """Share of a band step's frequency change against time since the step, one shape for each direction,
    measured at one or more temperatures.

    The model calls it with the time alone, so the bench sets direction and temp before the band
    changes, and the shape measured nearest that temperature is used.
    """

    def __init__(self, entries):
        self.shapes = {}
        for entry in entries:
            temp = float(entry["temp"])
            for name, direction in (("up", 1), ("down", -1)):
                times, shares = (np.asarray(a, dtype=float) for a in entry[name])
                if (times.ndim != 1 or times.shape != shares.shape or times.size < 2 or np.any(np.diff(times) <= 0)
                        or not np.all(np.isfinite(shares)) or abs(shares[0]) > 0.05 or abs(shares[-1] - 1) > 1e-3):
                    raise PlantError(f"the {name} glide at {temp:g} C must run from 0 to 1 over rising times")
                self.shapes[temp, direction] = (times, shares)
        if not self.shapes:
            raise PlantError("no glide was given")
        self.temps = sorted({temp for temp, _ in self.shapes})
        self.direction = 1
        self.temp = self.temps[0]

    def _shape(self, direction, temp):
        nearest = min(self.temps, key=lambda t: abs(t - temp))
        return self.shapes[nearest, direction]

    def __call__(self, elapsed):
        times, shares = self._shape(self.direction, self.temp)
        if elapsed >= times[-1]:
            return 1.0
        return float(np.interp(elapsed, times, shares))

    def length(self, direction, temp):
        return float(self._shape(direction, temp)[0][-1])


def make_plant(settings):
    """(Plant, Glide) from the settings that the bench writes for the cocotb run."""
    try:
        osc = settings["oscillator"]
        oscillator = Oscillator(osc["temps"], osc["levels"], {int(b): c for b, c in osc["curves"].items()},
                                {float(t): v for t, v in osc["bank"].items()}, settings["vmid"],
                                osc.get("bank_measured"))
        pump_data = settings["pump"]
        pump = Pump(pump_data["code"], pump_data["temps"], pump_data["levels"], pump_data["pairs"])
        glide = Glide(settings["glide"])
        plant = Plant(fref=float(settings["fref"]), filter=tuple(float(x) for x in settings["filter"]),
                      vdd=float(settings["vdd"]), oscillator=oscillator, pump=pump, glide=glide,
                      delay=float(settings.get("delay", 0.0)))
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise PlantError(f"the plant settings are incomplete or garbled: {error!r}") from error
    if not math.isfinite(plant.fref) or plant.fref <= 0:
        raise PlantError(f"fref {plant.fref} must be positive")
    return plant, glide


def make_window(settings):
    """The lock-window detector at rest with PD at VDD, as the detector's reset leaves it."""
    window = settings.get("window", WINDOW)
    try:
        return Window(window["taus"], window["shares"], level=1.0)
    except (KeyError, TypeError) as error:
        raise PlantError(f"the window settings are incomplete or garbled: {error!r}") from error


def load(path):
    try:
        with open(path) as stream:
            return make_plant(json.load(stream))
    except (OSError, ValueError) as error:
        raise PlantError(f"{path}: {error}") from error
