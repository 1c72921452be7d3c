"""ramp bench: the oscillator, pump and glide measured at the corner's process and supply at -40, 27 and
125 C, then both ramps with the controller's RTL in Icarus around the model."""

import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from benches import model, pump_dc
from benches.logic import RTL, SimulationError, simulate
from benches.logic.plant import CaseError, rtl_parameters
from benches.ramp import figures, grid
from benches.ramp.plant import PlantError
from model.event import ModelError
from vesra import measure, monitor, spice

FREF = 250e6
N = 16
COLD, ROOM, HOT = -40.0, 27.0, 125.0
# The glide is measured at the cold end only, where the override steps run, to keep the bench within its
# CPU budget (60 s a temperature at tt). At tt it is the faster glide of the two ends (4.2 against 6.2 us),
# so a step that the ramps make elsewhere is judged on the harder glide.
GLIDE_TEMPS = (COLD,)
DEGREES_PER_US = 0.1
HOLD_CYCLES = 256
# tuning levels of the grid, from this far outside the window's edges
BEYOND = 0.03
LEVELS = 5
# A search decision this near the target is followed both ways, since the controller counts FB_MON
# in steps of 1.6 % of the target.
DOUBT = 0.03
# grid levels hold two periods down to this share of N fref
GRID_FLOOR = 0.75


def cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def nearest_band(frequencies, target):
    """The band that the search picks among measured ones ({band: frequency at VMID}), and whether it is
    an edge of those measured that is not an end of the bank."""
    bands = sorted(frequencies)
    if bands != list(range(bands[0], bands[-1] + 1)):
        raise model.BenchError(f"the measured bands {bands} are not contiguous")
    if any(frequencies[a] >= frequencies[b] for a, b in zip(bands, bands[1:])):
        raise model.BenchError("the bank's frequency does not rise from band to band")
    band = min(bands, key=lambda b: abs(frequencies[b] - target))
    return band, (band == bands[0] and band > 0) or (band == bands[-1] and band < 15)


def search_bands(frequency, target):
    """Every band that the controller's search can try, given frequency(band) at VMID.

    The binary search keeps a trial band that runs below the target and then tries the next bit, and at
    the end it counts the neighbour of its last trial, one up or one down. A trial within DOUBT of the
    target is followed both ways.
    """
    tried = set()

    def walk(result, bit):
        trial = result | 1 << bit
        tried.add(trial)
        f = frequency(trial)
        below, doubtful = f < target, abs(f / target - 1) < DOUBT
        if bit == 0:
            tried.update(b for b in (trial - 1, trial + 1) if 0 <= b <= 15)
            return
        if below or doubtful:
            walk(trial, bit - 1)
        if not below or doubtful:
            walk(result, bit - 1)

    walk(0, 3)
    return sorted(tried)


def fill_bank(measured):
    """All 16 bands from those measured ({band: frequency}), the others log-linear in the band number
    between and beyond their measured neighbours."""
    bands = sorted(measured)
    if len(bands) < 2:
        raise model.BenchError("the bank needs two measured bands at least")
    logs = np.log([measured[b] for b in bands])
    filled = []
    for band in range(16):
        if band in measured:
            filled.append(float(measured[band]))
            continue
        if band < bands[0]:
            a, b = 0, 1
        elif band > bands[-1]:
            a, b = -2, -1
        else:
            b = int(np.searchsorted(bands, band))
            a = b - 1
        slope = (logs[b] - logs[a]) / (bands[b] - bands[a])
        filled.append(float(np.exp(logs[a] + slope * (band - bands[a]))))
    return filled


def tuning_levels(vt_lo, vmid, vt_hi):
    """LEVELS evenly spaced from BEYOND below the window to BEYOND above it, VMID exactly in the middle."""
    step = (vt_hi - vt_lo + 2 * BEYOND) / (LEVELS - 1)
    return [vmid + (k - LEVELS // 2) * step for k in range(LEVELS)]


def grid_bands(cold_band, hot_band):
    """The bands the ramps can reach: both calibrated bands and all between, with one more each side."""
    low, high = sorted((cold_band, hot_band))
    return list(range(max(0, low - 1), min(15, high + 1) + 1))


def glide_shapes(temps):
    """Measured glide of one band step at the corner's process and supply, each direction at each of temps."""
    try:
        from benches import glide
    except ImportError as error:
        raise model.BenchError(f"the glide of a band step cannot be measured: {error}") from None
    entries = []
    for temp in temps:
        found = glide.glide_shape(temp)
        entries.append({"temp": temp, **{name: [[float(x) for x in found[name][0]], [float(x) for x in found[name][1]]]
                                         for name in ("up", "down")}})
        for name in ("up", "down"):
            times, shares = entries[-1][name]
            print(f"glide {name} at {temp:+.0f} C: 10 to 90 % in {glide_span(times, shares) * 1e6:.3f} us, "
                  f"over by {times[-1] * 1e6:.3f} us", file=sys.stderr)
    return entries


def glide_span(times, shares):
    """Time from the share's first rise through 0.1 to its last rise through 0.9."""
    times, shares = np.asarray(times, dtype=float), np.asarray(shares, dtype=float)
    low = measure.crossings(times, shares, 0.1, "rise")
    high = measure.crossings(times, shares, 0.9, "rise")
    if low.size == 0 or high.size == 0:
        raise model.BenchError("the glide does not rise through 10 and 90 % of the step")
    return float(high[-1] - low[0])


def measure_plant(vdd, work):
    """Settings of the ramp's plant, all from transistor runs at this corner."""
    header, netlist, _ = spice.environment()
    vt_lo, vt_hi = monitor.window(vdd)
    vmid = monitor.middle(vdd)
    values = model.parameters(header)
    values.update({"rfac": float(os.environ["SIGNOFF_RFAC"]), "cfac": float(os.environ["SIGNOFF_CFAC"])})
    parts = model.filter_parts(Path(netlist).read_text(), values)
    times = {}

    # glide of a band step
    start = cpu()
    shapes = glide_shapes(GLIDE_TEMPS)
    times["glide"] = cpu() - start

    # the bands the search can try at the cold end, where it runs, and the bank's reach there
    target = N * FREF
    start = cpu()
    measured = {}

    def at_vmid(band):
        if band not in measured:
            measured[band] = grid.measure(f"ramp_bank_b{band:02d}_t{COLD:+.0f}", band, [vmid], COLD)[vmid]
        return measured[band]

    # band 0 is also the band that reset leaves
    reach = {}
    for temp in (COLD, HOT):
        ends = []
        for band, edge in ((0, vt_lo), (15, vt_hi)):
            found = grid.measure(f"ramp_reach_b{band:02d}_t{temp:+.0f}", band, [vmid, edge], temp)
            ends.append(found[edge])
            if temp == COLD:
                measured[band] = found[vmid]
        reach[temp] = tuple(ends)
    tried = search_bands(at_vmid, target)
    bank = fill_bank(measured)
    print(f"bank at {COLD:+.0f} C, VMID {vmid:.4f} V, bands the search can try and the ends: " +
          ", ".join(f"{band} {measured[band] / 1e9:.4f}" for band in sorted(measured)) + " GHz", file=sys.stderr)
    calibrated = {COLD: model.calibrated_band(bank, target)}
    times["cold bank and reach"] = cpu() - start

    # bands about it at the hot end, until the nearest is inside those measured
    start = cpu()
    levels = tuning_levels(vt_lo, vmid, vt_hi)
    slowest = GRID_FLOOR * target
    runs = {temp: {} for temp in (COLD, ROOM, HOT)}
    near = [band for band in (calibrated[COLD] - 1, calibrated[COLD], calibrated[COLD] + 1) if 0 <= band <= 15]
    while True:
        for band in near:
            if band not in runs[HOT]:
                runs[HOT][band] = grid.measure(f"ramp_grid_b{band:02d}_t{HOT:+.0f}", band, levels, HOT, slowest)
        band, edge = nearest_band({b: runs[HOT][b][vmid] for b in near}, target)
        if not edge:
            break
        near = sorted(set(near) | {band - 1 if band == near[0] else band + 1})
    calibrated[HOT] = band
    times["hot grid"] = cpu() - start

    # the bands in reach at the cold end and at room temperature
    start = cpu()
    bands = grid_bands(calibrated[COLD], calibrated[HOT])
    for temp in (COLD, ROOM):
        for band in bands:
            runs[temp][band] = grid.measure(f"ramp_grid_b{band:02d}_t{temp:+.0f}", band, levels, temp, slowest)
    missing = [band for band in bands if band not in runs[HOT]]
    if missing:
        raise model.BenchError(f"bands {missing} were not measured at {HOT:+.0f} C")
    curves = {band: [] for band in bands}
    for temp in (COLD, ROOM, HOT):
        for band in bands:
            curve = [runs[temp][band][v] for v in levels]
            curves[band].append(curve)
            print(f"band {band:2d} at {temp:+4.0f} C: " + ", ".join(f"{v:.4f} V {f / 1e9:.4f} GHz"
                                                                   for v, f in zip(levels, curve)), file=sys.stderr)
    times["cold and room grid"] = cpu() - start

    # pump at each temperature
    start = cpu()
    outputs = [vt_lo - 0.05, vt_lo, vmid, vt_hi, vt_hi + 0.05]
    pairs = []
    for temp in (COLD, ROOM, HOT):
        pairs.append(pump_dc.currents(N, outputs, temp=temp))
        print(f"CP_CODE {N} at {temp:+.0f} C: " + ", ".join(f"{v:.4f} V UP {u * 1e6:.3f} DN {d * 1e6:.3f} uA"
                                                          for v, (u, d) in zip(outputs, pairs[-1])), file=sys.stderr)
    times["pump"] = cpu() - start

    settings = {
        "fref": FREF, "vdd": vdd, "vmid": vmid, "filter": list(parts),
        "oscillator": {"temps": [COLD, ROOM, HOT], "levels": levels, "curves": {str(b): c for b, c in curves.items()},
                       "bank": {str(COLD): bank}, "bank_measured": sorted(measured)},
        "pump": {"code": N, "temps": [COLD, ROOM, HOT], "levels": outputs, "pairs": pairs},
        "glide": shapes,
        "ramp": {"cold": COLD, "hot": HOT, "degrees_per_us": DEGREES_PER_US, "hold_cycles": HOLD_CYCLES, "n": N,
                 "step_wait_cycles": rtl_parameters()["HOLDOFF_CYCLES"]},
        "record": str(work / "ramp_record.npz"),
    }
    return settings, calibrated, reach, times


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/ramp")).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    settings, calibrated, reach, times = measure_plant(vdd, work)
    for temp in (COLD, HOT):
        print(f"at {temp:+.0f} C the bank reaches {reach[temp][0] / 1e9:.4f} to {reach[temp][1] / 1e9:.4f} GHz, "
              f"and the search picks band {calibrated[temp]} at N = {N}", file=sys.stderr)
    print(f"reach_low_cold_ghz = {reach[COLD][0] / 1e9:.4f}")
    print(f"reach_high_cold_ghz = {reach[COLD][1] / 1e9:.4f}")
    print(f"reach_low_hot_ghz = {reach[HOT][0] / 1e9:.4f}")
    print(f"reach_high_hot_ghz = {reach[HOT][1] / 1e9:.4f}")

    # both ramps with the controller
    path = work / "ramp_settings.json"
    path.write_text(json.dumps(settings))
    start = cpu()
    result = simulate("benches.ramp.run", "ramp_top", work / "cocotb", sources=RTL + ["benches/ramp/ramp_top.sv"],
                      env={"VESRA_RAMP_SETTINGS": str(path)})
    times["ramps"] = cpu() - start
    print("CPU: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in times.items()), file=sys.stderr)
    if not result.get("completed"):
        raise SimulationError(f"the ramp run stopped at cycle {result.get('cycles')}: {result.get('error')}")
    if not result.get("locked"):
        raise figures.FigureError(f"no lock at {COLD:+.0f} C within the run's limit, band {result.get('band')}")
    print(f"model: {result['model_us_per_cycle']:.1f} us a cycle of CPU, controller and harness "
          f"{result['other_us_per_cycle']:.1f} us", file=sys.stderr)

    if result["estimated"]:
        print("ramp: the model estimated from the nearest measured band: " + ", ".join(result["estimated"]),
              file=sys.stderr)
    found = report(result, np.load(settings["record"]), rtl_parameters()["HOLDOFF_CYCLES"])
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def report(result, record, window):
    """Print the figures of a run from its summary and per-cycle record; window is the hold-off."""
    lock, end, total = result["lock_cycle"], result["end_cycle"], result["cycles"]
    if any(np.asarray(record[name]).size != total for name in ("temp", "error", "rises", "locked", "band")):
        raise figures.FigureError(f"the record does not hold the run's {total} cycles")
    if not 0 <= lock < result["fall_cycle"] < end < total:
        raise figures.FigureError(f"the run's marks {lock}, {result['fall_cycle']}, {end}, {total} are out of order")
    temps, cold, hot = record["temp"], result["cold"], result["hot"]
    if abs(temps[result["fall_cycle"] - 1] - hot) > 0.01 or abs(temps[end - 1] - cold) > 0.01:
        raise figures.FigureError(f"the ramps reached {temps[result['fall_cycle'] - 1]:g} C and came back to "
                                  f"{temps[end - 1]:g} C, not {hot:g} and {cold:g} C")
    ramps, override = slice(lock, end), slice(end, total)
    errors, rises = record["error"], record["rises"]
    slips = figures.slips(errors[ramps], rises[ramps])
    unlocked = figures.unlocked_us(record["locked"][ramps])
    step_slips = figures.slips(errors[override], rises[override])
    step_unlocked = float(np.count_nonzero(~np.asarray(record["locked"][override]).astype(bool)) * figures.PERIOD * 1e6)

    phase = figures.unwrapped(errors[lock:], rises[lock:])
    steps = figures.band_steps(record["band"][lock:], phase, record["temp"][lock:], window)
    ramp_steps = [step for step in steps if step["cycle"] < end - lock]
    print(f"locked at {cold:+.0f} C in band {result['lock_band']}, band {result['hot_band']} at {hot:+.0f} C, "
          f"band {result['end_band']} back at {cold:+.0f} C", file=sys.stderr)
    print(f"{len(ramp_steps)} band re-selections in the ramps, then {len(steps) - len(ramp_steps)} steps by the "
          "band override at the cold end:", file=sys.stderr)
    for step in steps:
        if step["cycle"] >= end - lock:
            leg = "override"
        else:
            leg = "rising" if step["cycle"] < result["fall_cycle"] - lock else "falling"
        print(f"  {step['from']:2d} -> {step['to']:2d} at {step['temp']:+7.2f} C ({leg}), peak error "
              f"{step['peak_deg']:.2f} deg, {step['excursion_deg']:.2f} deg from the error before it", file=sys.stderr)
    print(f"largest phase error in the ramps {np.max(np.abs(phase[:end - lock])):.2f} deg", file=sys.stderr)
    worst = figures.worst_step(steps)
    return {
        "slips": slips,
        "unlocked_us": unlocked,
        "band_step_error_deg": worst["peak_deg"],
        "band_steps": len(ramp_steps),
        "band_cold": result["lock_band"],
        "band_hot": result["hot_band"],
        "step_slips": step_slips,
        "step_unlocked_us": step_unlocked,
    }


if __name__ == "__main__":
    try:
        main()
    except (model.BenchError, ModelError, PlantError, CaseError, figures.FigureError, measure.MeasureError,
            spice.SpiceError, pump_dc.RunError, SimulationError, KeyError) as error:
        sys.exit(f"ramp: {error}")
