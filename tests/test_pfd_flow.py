import numpy as np
import pytest

from benches import pfd_flow as bench
from vesra import flow_table as ft

VDD = 0.7
DELAY = 40e-12


def ideal(steps, delay=DELAY, ramp=10e-12):
    """Waveforms of a detector that follows the table with one fixed delay."""
    stop = steps[-1].start + bench.STEP
    t = np.arange(0, stop + 1e-12, 1e-12)
    levels = {name: np.zeros_like(t) for name in bench.SIGNALS}

    def put(name, when, level):
        rise = np.clip((t - when) / ramp, 0, 1)
        levels[name] = levels[name] * (1 - rise) + level * rise

    state = ft.RESET_STATE
    for name, level in zip(bench.STATE_NODES, format(ft.ASSIGNMENT[state], "03b")):
        levels[name][:] = int(level)
    for name, level in zip(bench.OUTPUT_NODES, bench.output_levels(state).values()):
        levels[name][:] = level
    r = v = 0
    for step in steps:
        if step.kind == "reset":
            if r:
                put("v(r)", step.start + 40e-12, 0)
            if v:
                put("v(v)", step.start + 40e-12, 0)
            r = v = 0
        if step.r_time is not None:
            r = 1 - r
            put("v(r)", step.r_time, r)
        if step.v_time is not None:
            v = 1 - v
            put("v(v)", step.v_time, v)
        state = min(step.states)
        for name, level in zip(bench.STATE_NODES, format(ft.ASSIGNMENT[state], "03b")):
            put(name, step.start + delay, int(level))
        for name, level in zip(bench.OUTPUT_NODES, bench.output_levels(state).values()):
            put(name, step.start + delay, level)
    waves = {"time": t}
    waves.update({name: VDD * wave for name, wave in levels.items()})
    return waves


@pytest.fixture(scope="module")
def steps():
    every = bench.plan()
    moves = [s for s in every if s.kind == "move"][:30]
    return moves


def test_plan_drives_every_transition():
    every = bench.plan()
    driven = {s.label for s in every if s.kind == "move"}
    for state, name, target, column in ft.transitions():
        assert f"{state} -{name}-> {target}" in driven
    near = [s for s in every if s.kind == "near"]
    assert len(near) == 12 * 6
    assert {round(abs(s.r_time - s.v_time) * 1e12) for s in near} == {5, 12, 20}
    assert {"1 R first by 12 ps", "1 V first by 12 ps"} <= {s.label for s in near}


def test_sources_follow_the_columns():
    every = bench.plan()
    bench.sources(every)
    broken = list(every)
    r, v = broken[3].column
    broken[3] = bench.Step("move", broken[3].start, (1 - r, 1 - v), broken[3].states, broken[3].changes,
                           broken[3].ends, r_time=broken[3].r_time, v_time=broken[3].v_time, label="bad")
    with pytest.raises(bench.FlowError):
        bench.sources(broken)


def test_known_answer(steps):
    wrong, glitches, settle, findings = bench.analyse(ideal(steps), steps, VDD)
    assert (wrong, glitches) == (0, 0), findings
    assert settle == pytest.approx(DELAY, abs=8e-12)


def test_slow_detector_settles_late(steps):
    # a detector slower than the sampling point lands every changing step in the wrong state
    wrong, _, _, _ = bench.analyse(ideal(steps, delay=bench.STEP - 5e-12), steps, VDD)
    assert wrong > 0


def test_planted_glitch_is_found(steps):
    waves = ideal(steps)
    quiet = next(s for s in steps if s.changes["LOCK"] == 0)
    t = waves["time"]
    pulse = (t > quiet.start + 100e-12) & (t < quiet.start + 130e-12)
    waves["v(lock)"] = np.where(pulse, VDD - waves["v(lock)"], waves["v(lock)"])
    wrong, glitches, _, findings = bench.analyse(waves, steps, VDD)
    assert (wrong, glitches) == (0, 1)
    assert quiet.label in findings[0]


def test_wrong_state_is_found(steps):
    waves = ideal(steps)
    target = steps[5]
    t = waves["time"]
    late = (t > target.start + bench.STEP - 50e-12) & (t < target.start + bench.STEP)
    waves["v(xdut.f)"] = np.where(late, VDD - waves["v(xdut.f)"], waves["v(xdut.f)"])
    wrong, glitches, _, _ = bench.analyse(waves, steps, VDD)
    assert wrong == 1


def test_missing_signal_fails(steps):
    waves = ideal(steps)
    del waves["v(xdut.g)"]
    with pytest.raises(bench.FlowError):
        bench.analyse(waves, steps, VDD)


def test_short_waveform_fails(steps):
    waves = ideal(steps)
    keep = waves["time"] < steps[-1].start
    with pytest.raises(bench.FlowError):
        bench.analyse({k: w[keep] for k, w in waves.items()}, steps, VDD)


def test_stuck_input_fails(steps):
    waves = ideal(steps)
    waves["v(v)"] = np.zeros_like(waves["v(v)"])
    with pytest.raises(bench.FlowError):
        bench.analyse(waves, steps, VDD)


def test_near_step_allows_either_order():
    step = bench.near_step(5, "R", 5e-12, 0.0)
    # 5 -R-> 8 -V-> 11 or 5 -V-> 2 -R-> 7
    assert step.states == {11, 7}
    assert step.changes["PD"] == 2
    assert step.ends["LOCK"] == {0, 1}


def lock_race(pulse):
    """A walk to state 1, then R leading V by 12 ps into state 11, with LOCK pulsing high if asked."""
    every = bench.plan()
    race = next(i for i, s in enumerate(every) if s.label == "1 R first by 12 ps")
    start = max(i for i in range(race) if every[i].kind == "reset")
    steps = every[start:race + 1]
    waves = ideal(steps)
    t = waves["time"]
    step = steps[-1]
    after = t > step.start + DELAY
    for node in bench.STATE_NODES:
        waves[node] = np.where(after, VDD, waves[node])
    waves["v(lock)"] = np.where(after, 0.0, waves["v(lock)"])
    if pulse:
        high = (t > step.start + DELAY) & (t < step.start + DELAY + 20e-12)
        waves["v(lock)"] = np.where(high, VDD, waves["v(lock)"])
    return waves, steps


def test_lock_race_from_state_one_is_a_glitch():
    waves, steps = lock_race(pulse=True)
    wrong, glitches, _, findings = bench.analyse(waves, steps, VDD)
    assert (wrong, glitches) == (0, 1)
    assert findings == ["1 R first by 12 ps: LOCK crosses mid-rail 2 times, 1 allowed, ends at 0"]


def test_lock_race_from_state_one_without_pulse_passes():
    waves, steps = lock_race(pulse=False)
    assert bench.analyse(waves, steps, VDD)[:2] == (0, 0)


def test_bench_run_is_stepped_from_the_edge(monkeypatch, capsys):
    from vesra import spice

    asked = {}

    def fake_run(name, body, signals, stop, step=None, largest=None):
        asked["largest"] = largest
        return ideal(bench.plan())

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    bench.main()
    assert asked["largest"] * 1e12 == pytest.approx(5.0)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert printed["wrong_transitions"] == "0"
    assert float(printed["settle_ps"]) == pytest.approx(40.0, abs=2.0)


def test_a_quick_run_that_stops_is_made_again_at_two_and_a_half_picoseconds(monkeypatch, capsys):
    from vesra import spice

    asked = []

    def fake_run(name, body, signals, stop, step=None, largest=None):
        asked.append((largest * 1e12, "chgtol=1e-16" in body))
        if len(asked) == 1:
            raise spice.SpiceError("pfd_flow: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 1.6e-08)")
        return ideal(bench.plan())

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    bench.main()
    assert asked == [(pytest.approx(5.0), True), (pytest.approx(2.5), False)]
    assert "run again with 2.5 ps steps" in capsys.readouterr().err


def test_other_failures_of_the_quick_run_are_not_retried(monkeypatch):
    from vesra import spice

    def fake_run(name, body, signals, stop, step=None, largest=None):
        raise spice.SpiceError("pfd_flow: ngspice failed (unable to open input file)")

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(spice.SpiceError, match="unable to open"):
        bench.main()
