"""pfd_flow: every flow-graph transition of pfd_kikkert on transistors, plus near-coincident edges."""

import sys
from collections import deque
from dataclasses import dataclass, field

import numpy as np

from vesra import flow_table as ft
from vesra.measure import crossings

STEP = 300e-12
EDGE = 20e-12
RESET_LOW = 150e-12
SAMPLE_BEFORE = 10e-12
# 12 ps from state 1 with R first is where G only just latches at ff, and LOCK once pulsed there
NEAR = (5e-12, 12e-12, 20e-12)
LOAD_PD = "3f"
LOAD_LOCK = "1f"
SOURCE_OHMS = 1000
# An eighth of an input edge, 2.5 ps. The 1 ps runs gave the same states and settling times, for over twice
# the CPU. 5 ps stopped with a timestep too small at ff.
LARGEST_STEP = EDGE / 8
# First attempt: a quarter of an edge with chgtol 1e-16, so the truncation error control shortens the
# steps at every switching edge and the stretches between take 5 ps. Against the 2.5 ps runs at cdcfa0e it
# gave the same states, no glitches, the worst settling within 0.4 ps at tt, ss and ff, and about a third
# less CPU (doc/notes/pfd_flow-cpu.md). It stopped on the planted fault's deck at ff, so a run that stops
# is made again as above.
QUICK_STEP = EDGE / 4
QUICK_CHARGE_TOLERANCE = 1e-16
STATE_NODES = ("v(xdut.f)", "v(xdut.g)", "v(xdut.h)")
OUTPUT_NODES = ("v(pd)", "v(pdb)", "v(lock)")
INPUT_NODES = ("v(r)", "v(v)")
SIGNALS = INPUT_NODES + STATE_NODES + OUTPUT_NODES


class FlowError(ValueError):
    pass


@dataclass
class Step:
    kind: str                      # move, near or reset
    start: float
    column: tuple                  # (R, V) after the step
    states: set                    # states it may end in
    changes: dict = field(default_factory=dict)   # output name: mid-rail crossings allowed
    ends: dict = field(default_factory=dict)      # output name: {level at the end}
    r_time: float = None
    v_time: float = None
    label: str = ""


# Test plan

def path_between(start, goal):
    """Shortest list of (input, state) moves from start to goal through the table."""
    seen, queue = {start: []}, deque([start])
    while queue:
        here = queue.popleft()
        if here == goal:
            return seen[here]
        for name, there in ft.exits(here):
            if there not in seen:
                seen[there] = seen[here] + [(name, there)]
                queue.append(there)
    raise FlowError(f"state {goal} can't be reached from {start}")


def output_levels(state):
    row = ft.TABLE[state]
    return {"PD": row.pd, "PDB": 1 - row.pd, "LOCK": row.lock}


def move_step(state, name, target, start, kind="move"):
    column = ft.column_of(target)
    before, after = output_levels(state), output_levels(target)
    step = Step(kind, start, column, {target}, {k: int(before[k] != after[k]) for k in before},
                {k: {after[k]} for k in after}, label=f"{state} -{name}-> {target}")
    if name == "R":
        step.r_time = start
    else:
        step.v_time = start
    return step


def near_step(state, first, gap, start):
    """R and V both change, first leading by gap. Either order of the table is accepted."""
    row = ft.TABLE[state]
    v_first, r_first = row.on_v, row.on_r
    outcomes = {ft.TABLE[v_first].on_r: v_first, ft.TABLE[r_first].on_v: r_first}
    before = output_levels(state)
    changes, ends = {}, {}
    for final, middle in outcomes.items():
        levels = [before, output_levels(middle), output_levels(final)]
        for k in before:
            count = sum(a[k] != b[k] for a, b in zip(levels, levels[1:]))
            changes[k] = max(changes.get(k, 0), count)
            ends.setdefault(k, set()).add(levels[-1][k])
    column = (1 - row.column[0], 1 - row.column[1])
    step = Step("near", start, column, set(outcomes), changes, ends,
                label=f"{state} {first} first by {gap * 1e12:.0f} ps")
    step.r_time, step.v_time = (start, start + gap) if first == "R" else (start + gap, start)
    return step


def plan():
    """Every transition from every stable state, then near-coincident edges from every state."""
    steps, state, clock = [], ft.RESET_STATE, STEP
    todo = set((s, name) for s in ft.TABLE for name in ("R", "V"))
    while todo:
        # nearest state with an exit not yet driven
        choices = sorted(todo, key=lambda sn: (len(path_between(state, sn[0])), sn))
        source, name = choices[0]
        for move_name, target in path_between(state, source):
            steps.append(move_step(state, move_name, target, clock))
            todo.discard((state, move_name))
            state, clock = target, clock + STEP
        target = dict(ft.exits(source))[name]
        steps.append(move_step(source, name, target, clock))
        todo.discard((source, name))
        state, clock = target, clock + STEP
    for gap in NEAR:
        for first in ("R", "V"):
            for source in sorted(ft.TABLE):
                steps.append(Step("reset", clock, (0, 0), {ft.RESET_STATE}, label="reset"))
                state, clock = ft.RESET_STATE, clock + STEP
                for move_name, target in path_between(state, source):
                    steps.append(move_step(state, move_name, target, clock))
                    state, clock = target, clock + STEP
                steps.append(near_step(source, first, gap, clock))
                clock += STEP
    return steps


# Stimulus

def pwl(points):
    """PWL text from (time, level) corners, in volts of {vdd}."""
    return " ".join(f"{t:.7e} {{{level}*vdd}}" for t, level in points)


def sources(steps):
    """Input levels as PWL corners: (ref, v, rstb)."""
    r_points, v_points, reset_points = [(0, 0)], [(0, 0)], [(0, 0), (RESET_LOW, 0), (RESET_LOW + EDGE, 1)]
    r_level = v_level = 0
    for step in steps:
        if step.kind == "reset":
            reset_points += [(step.start, 1), (step.start + EDGE, 0),
                             (step.start + RESET_LOW, 0), (step.start + RESET_LOW + EDGE, 1)]
            drop = step.start + 2 * EDGE
            if r_level:
                r_points += [(drop, 1), (drop + EDGE, 0)]
            if v_level:
                v_points += [(drop, 1), (drop + EDGE, 0)]
            r_level = v_level = 0
            continue
        if step.r_time is not None:
            r_points += [(step.r_time, r_level), (step.r_time + EDGE, 1 - r_level)]
            r_level = 1 - r_level
        if step.v_time is not None:
            v_points += [(step.v_time, v_level), (step.v_time + EDGE, 1 - v_level)]
            v_level = 1 - v_level
        if (r_level, v_level) != step.column:
            raise FlowError(f"step {step.label}: inputs {(r_level, v_level)}, column {step.column}")
    return r_points, v_points, reset_points


def deck(steps, chgtol=None):
    r_points, v_points, reset_points = sources(steps)
    return "\n".join([
        *([f".option chgtol={chgtol:g}"] if chgtol else []),
        "Vdd vdd 0 {vdd}",
        f"Vref refs 0 PWL({pwl(r_points)})",
        f"Vfb fbs 0 PWL({pwl(v_points)})",
        f"Vrst rstb 0 PWL({pwl(reset_points)})",
        f"Rref refs ref {SOURCE_OHMS}",
        f"Rfb fbs fb {SOURCE_OHMS}",
        "* V through the same buffer as R, so both reach the detector alike",
        "xref vdd 0 ref r ref_buffer",
        "xfb vdd 0 fb v ref_buffer",
        "xdut vdd 0 r v rstb pd pdb lock pfd_kikkert",
        f"Cpd pd 0 {LOAD_PD}",
        f"Cpdb pdb 0 {LOAD_PD}",
        "* the lock window's inverters load PD and PDB as in the top level",
        "xwindow vdd 0 pd pdb pd_mean lock_window",
        f"Clock lock 0 {LOAD_LOCK}",
        "* The operating point fails at ff and -40 C without this: the floating nodes inside off",
        "* stacks get no conductance from the OSDI devices. 10 GOhm a node is far below any leakage here.",
        ".option rshunt=1e10",
    ])


# Analysis

def _level(samples, vdd, name):
    value = float(samples)
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    raise FlowError(f"{name} sits at {value:.3f} V, between the rails")


def code_at(waves, time, vdd):
    """FGH read from the state nodes just before a time; None when a node is between the rails."""
    t = waves["time"]
    code = 0
    for node in STATE_NODES:
        try:
            code = (code << 1) | _level(np.interp(time, t, waves[node]), vdd, node)
        except FlowError:
            return None
    return code


def window_crossings(waves, node, start, stop, vdd):
    t = waves["time"]
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise FlowError(f"{node}: no samples between {start:g} and {stop:g} s")
    return crossings(t[keep], waves[node][keep], vdd / 2, "both")


def analyse(waves, steps, vdd, assignment=ft.ASSIGNMENT):
    """(wrong transitions, glitches, worst settling in s, list of findings) over the plan.

    A step's window runs from its first input edge to the next step. A glitch is a mid-rail crossing of
    PD, PDB or LOCK beyond the number the table calls for, or an output that ends on the wrong side.
    Settling runs from the last input edge at the detector pins to the last crossing of F, G, H, PD,
    PDB or LOCK in the window.
    """
    for name in ("time",) + SIGNALS:
        if name not in waves:
            raise FlowError(f"the waveform has no {name}")
    if not steps:
        raise FlowError("the plan is empty")
    t = waves["time"]
    if t[-1] < steps[-1].start + STEP - SAMPLE_BEFORE:
        raise FlowError(f"the waveform ends at {t[-1]:g} s, before the last step")
    wrong, glitches, settle, findings = 0, 0, 0.0, []
    outputs = dict(zip(("PD", "PDB", "LOCK"), OUTPUT_NODES))
    for step in steps:
        stop = step.start + STEP
        code = code_at(waves, stop - SAMPLE_BEFORE, vdd)
        if code is None or code not in {assignment[s] for s in step.states}:
            wrong += 1
            found = "undecided" if code is None else f"{code:03b}"
            findings.append(f"{step.label}: state {found}, expected {sorted(step.states)}")
        if step.kind == "reset":
            continue
        last_crossing = step.start
        for name, node in outputs.items():
            times = window_crossings(waves, node, step.start, stop, vdd)
            try:
                end = _level(np.interp(stop - SAMPLE_BEFORE, t, waves[node]), vdd, node)
            except FlowError:
                end = None
            if times.size > step.changes[name] or end not in step.ends[name]:
                glitches += 1
                findings.append(f"{step.label}: {name} crosses mid-rail {times.size} times, {step.changes[name]} allowed, ends at {end}")
            if times.size:
                last_crossing = max(last_crossing, times[-1])
        for node in STATE_NODES:
            times = window_crossings(waves, node, step.start, stop, vdd)
            if times.size:
                last_crossing = max(last_crossing, times[-1])
        edges = []
        for node, when in zip(INPUT_NODES, (step.r_time, step.v_time)):
            if when is not None:
                found = window_crossings(waves, node, step.start, stop, vdd)
                if found.size != 1:
                    raise FlowError(f"{step.label}: {node} crosses mid-rail {found.size} times, one expected")
                edges.append(found[0])
        settle = max(settle, last_crossing - max(edges))
    return wrong, glitches, settle, findings


def simulate(steps, stop):
    """The quick run, or the 2.5 ps run where the quick one stops with a timestep too small."""
    from vesra import spice

    try:
        return spice.run("pfd_flow", deck(steps, QUICK_CHARGE_TOLERANCE), list(SIGNALS), stop, step=1e-12,
                         largest=QUICK_STEP)
    except spice.SpiceError as error:
        if not spice.stopped_short(error):
            raise
    # signoff takes the simulator's failure text in a bench's output for a failed bench, so it is not echoed
    print(f"pfd_flow: the {QUICK_STEP * 1e12:g} ps run stopped short, run again with {LARGEST_STEP * 1e12:g} ps steps",
          file=sys.stderr)
    return spice.run("pfd_flow", deck(steps), list(SIGNALS), stop, step=1e-12, largest=LARGEST_STEP)


def main():
    import os

    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise FlowError("SIGNOFF_VDD is not set")
    steps = plan()
    stop = steps[-1].start + STEP
    waves = simulate(steps, stop)
    wrong, glitches, settle, findings = analyse(waves, steps, vdd)
    for line in findings:
        print(line, file=sys.stderr)
    print(f"{len(steps)} steps, {sum(s.kind == 'near' for s in steps)} near-coincident", file=sys.stderr)
    print(f"wrong_transitions = {wrong}")
    print(f"glitches = {glitches}")
    print(f"settle_ps = {settle * 1e12:.1f}")


if __name__ == "__main__":
    main()
