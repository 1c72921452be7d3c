"""Band search counts: the controller's RTL in d_cosim around the transistor oscillator and divider of the top level."""

import re
import sys

import numpy as np

from benches import common, vco
from vesra import cosim, measure, monitor, spice

N = 12
# the controller starts its search in band 8, so the bank starts there
FIRST_TRIAL = 8
TRIALS = 2
# Shortened search. FB_MON's reset synchroniser takes the first two FB_MON rises after the divider leaves
# reset, and those must fall in the first SETTLE, or the first count comes out short.
PRESET_CYCLES = 1
SETTLE_CYCLES = 12
COUNT_CYCLES = 16
T_COUNT = COUNT_CYCLES * common.PERIOD
COUNT_ADDRESS = 5
ENABLE = 0b0001

REF_DELAY = 2.5e-9
RESET_RISE = 4.5e-9
EDGE = 20e-12
OUTPUT_DELAY = 20e-12
INPUT_DELAY = 10e-12
# 50 steps a cycle of the first trial's band, the fastest of the run. At ff a 5 ps step stopped with a
# timestep too small at a reference edge; a run that stops so is made again at SAFE_SHARE of the step.
POINTS_PER_CYCLE = 50
SAFE_SHARE = 0.6
# Each controller output drives the top level through 1 kOhm, about a small flop's output stage. Driven
# straight from the ideal sources, the ss run stopped at 26.5 ns with trouble at BAND_FAST's source.
DRIVE_RESISTANCE = 1e3
KEEP = ("xvco", "xdiv", "xout")
# controller outputs that are ports of the top level
PORTS = ("BIAS_EN", "PRESET", "CP_EN", "RSTB", "DIV_RSTB", "DIV_N", "CP_CODE", "BAND_T", "BAND_FAST")
SIGNALS = ["v(xpll.ck0)", "v(fb_mon)"]


def part_of_top(text, keep, name="vesra_pll"):
    """The top level with only the instances in keep, as NAME_part.

    A net that a kept instance shares with a dropped one becomes a port after the top level's own ports.
    Returns (subcircuit text, those added ports).
    """
    lines = re.sub(r"\n\+", " ", text).split("\n")
    start = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.IGNORECASE)]
    if len(start) != 1:
        raise measure.MeasureError(f"{len(start)} definitions of {name}")
    end = next((k for k in range(start[0], len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise measure.MeasureError(f"{name} has no .ends")
    header = lines[start[0]].split()
    instances = {}
    for line in lines[start[0] + 1:end]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] not in "xX":
            raise measure.MeasureError(f"{words[0]} is not an instance, which the part cannot follow")
        if any("=" in word for word in words):
            raise measure.MeasureError(f"{words[0]} has parameters, which the part cannot carry")
        instances[words[0].lower()] = words
    missing = [instance for instance in keep if instance not in instances]
    if missing:
        raise measure.MeasureError(f"{name} places no {', '.join(missing)}")

    kept = {net for instance in keep for net in instances[instance][1:-1]}
    dropped = {net for instance, words in instances.items() if instance not in keep for net in words[1:-1]}
    added = sorted(kept & dropped - set(header[2:]))
    body = [" ".join(instances[instance]) for instance in keep]
    return "\n".join([" ".join([header[0], f"{name}_part", *header[2:], *added]), *body,
                      f".ends {name}_part"]), added


TOP, ADDED = part_of_top((spice.ROOT / "spice" / "vesra_pll.spice").read_text(), KEEP)


def top_ports():
    words = re.sub(r"\n\+", " ", (spice.ROOT / "spice" / "vesra_pll.spice").read_text()).split("\n")
    header = next(line for line in words if line.lower().startswith(".subckt vesra_pll "))
    return header.split()[2:]


def edges():
    """Reference rises as the controller takes them, at mid-swing."""
    return REF_DELAY + EDGE / 2 + common.PERIOD * np.arange(2000)


def schedule():
    """Reference edge indices of the run: the divider's release and each trial's count window and read.

    The reset synchroniser releases on the second edge after RST_N rises, and the next edge leaves IDLE.
    The counts reach the sequencer through FB_MON's Gray synchroniser, two edges late, so the rises
    counted in a trial are those between its first and last edge less two.
    """
    first = int(np.searchsorted(edges(), RESET_RISE))
    start = first + 2
    settle = start + PRESET_CYCLES
    trials = []
    for k in range(TRIALS):
        count = settle + SETTLE_CYCLES + k * (SETTLE_CYCLES + COUNT_CYCLES)
        trials.append({"window": (count - 2, count - 2 + COUNT_CYCLES), "read": count + COUNT_CYCLES + 1})
    return {"divider": settle + 1, "trials": trials}


def controller_lines(vvp, library, vdd):
    ports = set(top_ports())
    outputs = {}
    for name in PORTS:
        bits = cosim.out_bits(name)
        names = [name] if len(bits) == 1 else [f"{name}_{i}" for i in range(len(bits))]
        if not set(names) <= ports:
            raise measure.MeasureError(f"the top level has no port {names[0]}")
        outputs |= dict(zip(bits, names))

    # the register port reads COUNT; nothing else of the analog blocks reaches the controller
    fixed = dict(zip(cosim.in_bits("reg_addr"), ((COUNT_ADDRESS >> i) & 1 for i in range(3))))
    for name in ("reg_we", "reg_wdata", "LOCK", "VT_HI", "VT_LO", "WIN_HI", "WIN_LO"):
        fixed |= {bit: 0 for bit in cosim.in_bits(name)}
    return [
        f"VRSTN RST_N 0 PWL(0 0 {RESET_RISE:.6g} 0 {RESET_RISE + EDGE:.6g} {vdd})",
        *cosim.sensed({"REF": cosim.INPUTS["REF"][0], "RST_N": cosim.INPUTS["RST_N"][0],
                       "FB_MON": cosim.INPUTS["FB_MON"][0]}, vdd, INPUT_DELAY),
        *cosim.ties(fixed),
        *cosim.controller_instance(vvp, library, OUTPUT_DELAY),
        *cosim.driven(outputs, vdd, EDGE, resistance=DRIVE_RESISTANCE),
    ]


def deck(vvp, library):
    vdd = common.vdd()
    ports = " ".join(["VDD", "0", *top_ports()[2:], *ADDED])
    return "\n".join([
        spice.levels("vco", "divider"),
        TOP,
        f"VDD VDD 0 PWL(0 0 {common.SUPPLY_RAMP:.6g} {{vdd}})",
        f"VREF REF 0 PULSE(0 {vdd} {REF_DELAY:.6g} {EDGE} {EDGE} {common.PERIOD / 2 - EDGE:.6g} {common.PERIOD:.6g})",
        # the search holds VTUNE at VMID through PRESET
        f"VVTUNE VTUNE 0 {monitor.middle(vdd):.6g}",
        *controller_lines(vvp, library, vdd),
        f"Xpll {ports} vesra_pll_part",
        "Cout CLKOUT 0 20f",
        # stands for the detector's inputs, which the count does not depend on
        "CV V 0 1f",
        ".ic v(xpll.xvco.p1)=0.3",
        vco.bank_levels(FIRST_TRIAL, vdd, ring="xpll.xvco.xring"),
        ".option rshunt=1e9",
        # A looser reltol takes a fifth off the CPU, and the counts are judged against the same run's CK0
        ".option reltol=3e-3",
    ])


def cycles_between(rises, first, last):
    """CK0 cycles from first to last, with the part cycles at both ends interpolated."""
    rises = np.asarray(rises, dtype=float)
    if rises.size < 2 or rises[0] > first or rises[-1] < last:
        raise measure.MeasureError(f"CK0 does not run from {first * 1e9:.2f} to {last * 1e9:.2f} ns")
    index = np.arange(rises.size, dtype=float)
    return float(np.interp(last, rises, index) - np.interp(first, rises, index))


def trials(outputs, ck0_rises, fb_rises, plan, stop):
    """Each trial seen: its band, CK0's mean frequency over its count window, its count and the expected one.

    seen is the number of FB_MON rises in the window, for the log.
    """
    times = edges()
    release = times[plan["divider"]] + OUTPUT_DELAY
    rises = [when for when, before, after in zip(outputs.times[1:], outputs.field("DIV_RSTB")[:-1],
                                                 outputs.field("DIV_RSTB")[1:]) if before == 0 and after == 1]
    if len(rises) != 1 or abs(rises[0] - release) > common.PERIOD / 4:
        raise measure.MeasureError(f"DIV_RSTB rose at {[f'{t * 1e9:.2f}' for t in rises]} ns, "
                                   f"once at {release * 1e9:.2f} ns expected")
    found = []
    for trial in plan["trials"]:
        read = times[trial["read"]] + common.PERIOD / 2
        if read > stop:
            break
        first, last = (times[k] for k in trial["window"])
        band = outputs.at("BAND_T", (first + last) / 2)
        if band is None or band & (band + 1) or outputs.at("BAND_T", first) != band:
            raise measure.MeasureError(f"BAND_T is not one band over the count window from {first * 1e9:.1f} ns")
        count = outputs.at("reg_rdata", read)
        if count is None:
            raise measure.MeasureError(f"the COUNT register is unknown at {read * 1e9:.1f} ns")
        cycles = cycles_between(ck0_rises, first, last)
        seen = int(np.count_nonzero((fb_rises > first) & (fb_rises <= last)))
        found.append({"band": band.bit_length(), "f": cycles / (last - first), "count": count,
                      "expected": cycles / (8 * N), "seen": seen})
    return found


def judge(found):
    """Trials outside one count of the expected, and one error for each trial short of TRIALS."""
    wrong = [trial for trial in found if abs(trial["count"] - trial["expected"]) > 1.0]
    return len(wrong) + max(0, TRIALS - len(found))


def simulate(body, stop, largest, hold=None):
    digital = [cosim.out_node(bit) for bit in range(cosim.OUT_WIDTH)]
    try:
        return spice.run("search_count", body, SIGNALS, stop, step=1e-12, largest=largest, digital=digital, hold=hold)
    except spice.SpiceError as error:
        if not spice.stopped_short(error):
            raise
    # signoff takes the simulator's failure text in a bench's output for a failed bench, so it is not echoed
    print(f"search_count: the {largest * 1e12:.2f} ps run stopped short, run again with "
          f"{largest * SAFE_SHARE * 1e12:.2f} ps steps", file=sys.stderr)
    return spice.run("search_count", body, SIGNALS, stop, step=1e-12, largest=largest * SAFE_SHARE, digital=digital,
                     hold=hold)


def first_read(plan):
    """Where a run may end once the first trial's count is read."""
    return edges()[plan["trials"][0]["read"]] + 0.6 * common.PERIOD


def measured(folder, waves, plan, stop):
    outputs = cosim.Outputs(cosim.read_vcd(folder / "search_count.vcd"), stop)
    level = common.vdd() / 2
    ck0_rises = measure.crossings(waves["time"], waves["v(xpll.ck0)"], level, "rise")
    fb_rises = measure.crossings(waves["time"], waves["v(fb_mon)"], level, "rise")
    return outputs, fb_rises, trials(outputs, ck0_rises, fb_rises, plan, stop)


def main():
    _, _, folder = spice.environment()
    parameters = {"RESET_CTRL": ENABLE, "RESET_DIV_N": N, "PRESET_CYCLES": PRESET_CYCLES,
                  "SETTLE_CYCLES": SETTLE_CYCLES, "COUNT_CYCLES": COUNT_CYCLES}
    vvp = cosim.build_controller(folder, parameters)
    library = cosim.ivlng_folder()
    print(f"search_count: N = {N}, controller built with PRESET_CYCLES {PRESET_CYCLES}, SETTLE_CYCLES "
          f"{SETTLE_CYCLES} and COUNT_CYCLES {COUNT_CYCLES} (search target {COUNT_CYCLES // 8} counts), "
          f"enabled from reset with the band left to the search", file=sys.stderr)

    plan = schedule()
    stop = edges()[plan["trials"][-1]["read"]] + 0.6 * common.PERIOD
    fastest = common.oscillator_frequency(monitor.middle(common.vdd()), FIRST_TRIAL)
    body, largest = deck(vvp, library), 1.0 / (POINTS_PER_CYCLE * fastest)
    # A run whose FB_MON has not risen between the divider's release and the first read ends there, because
    # its first count is 0 and the row fails whatever the second trial shows. A divider that never starts
    # so costs half a run. FB_MON peaks at 0.40 to 0.45 V in the supply ramp, hence the release as start.
    hold = (first_read(plan), "v(fb_mon)", common.vdd() / 2, edges()[plan["divider"]])
    waves = simulate(body, stop, largest, hold=hold)
    end = stop if waves["time"][-1] >= stop * 0.999 else waves["time"][-1]
    cosim.check_log(folder, "search_count")
    outputs, fb_rises, found = measured(folder, waves, plan, end)
    if end < stop:
        print(f"search_count: FB_MON did not rise by {end * 1e9:.1f} ns, so the run ended after the first read",
              file=sys.stderr)
    if end < stop and judge(found) <= TRIALS - 1:
        # a count of 0 that is right (CK0 below 8 N counts a window) needs the second trial seen
        print("search_count: the first count of 0 is within one count of CK0, run again to the end", file=sys.stderr)
        waves, end = simulate(body, stop, largest), stop
        cosim.check_log(folder, "search_count")
        outputs, fb_rises, found = measured(folder, waves, plan, end)

    release = edges()[plan["divider"]]
    early = fb_rises[(fb_rises > release) & (fb_rises <= edges()[plan["trials"][0]["window"][0]])]
    if early.size < 2:
        print(f"search_count: FB_MON rose {early.size} times between the divider's release and the first count "
              "window, fewer than the two that its reset synchroniser takes, so the first count may come out short",
              file=sys.stderr)
    for k, trial in enumerate(found):
        print(f"search_count: trial {k + 1} band {trial['band']}, CK0 {trial['f'] / 1e9:.4f} GHz over "
              f"{T_COUNT * 1e9:g} ns, count {trial['count']}, expected {trial['expected']:.3f} "
              f"(FB_MON rose {trial['seen']} times)", file=sys.stderr)
    common.report({"count_errors": judge(found), "trials": len(found),
                   "unknown_outputs": len(outputs.unknown_bits())})


if __name__ == "__main__":
    common.guarded(main, "search_count")
