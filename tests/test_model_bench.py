import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from model.event import Cycle

ROOT = Path(__file__).resolve().parent.parent

FILTER = """
* loop_filter: a netlist as the netlister writes it
.subckt other A B
R1 A B 1k
.ends
.subckt loop_filter VDD VSS IN VTUNE VMID PRESET
C2 IN VSS {1.45p*cfac}
R1 IN NZ {2.45k*rfac}
C1 NZ VSS {70p*cfac}
R3 IN VTUNE {17k*rfac}
C3 VTUNE VSS {0.104p*cfac}
NMNZ NZ PRESET VMID VSS nmos_lvt l=20n nfin=64
Cw_IN IN VSS {cwire}
Cw_NZ NZ VSS {cwire}
Cw_VTUNE VTUNE VSS {cwire}
.ends
"""


# Netlist values

@pytest.mark.parametrize("text, value", [("2.45k", 2450.0), ("70p", 70e-12), ("1e-12", 1e-12), ("3meg", 3e6),
                                         ("0.15f", 0.15e-15), ("5", 5.0), ("-2m", -2e-3)])
def test_spice_numbers(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "k", "1.2.3", "p70"])
def test_garbled_number_fails(text):
    with pytest.raises(bench.BenchError):
        bench.spice_number(text)


def test_filter_parts_at_a_corner():
    values = {"rfac": 1.2, "cfac": 0.8, "cwire": 0.15e-15}
    r1, c1, c2, r3, c3 = bench.filter_parts(FILTER, values)
    assert r1 == pytest.approx(2450 * 1.2)
    assert r3 == pytest.approx(17e3 * 1.2)
    assert c1 == pytest.approx(70e-12 * 0.8 + 0.15e-15)
    assert c2 == pytest.approx(1.45e-12 * 0.8 + 0.15e-15)
    assert c3 == pytest.approx(0.104e-12 * 0.8 + 0.15e-15)


def test_filter_parts_follow_the_netlist():
    changed = FILTER.replace("{2.45k*rfac}", "{4.9k*rfac}")
    assert bench.filter_parts(changed, {"rfac": 1, "cfac": 1, "cwire": 0})[0] == pytest.approx(4900)


@pytest.mark.parametrize("netlist, values", [
    (FILTER.replace("C3 VTUNE VSS {0.104p*cfac}\n", ""), {"rfac": 1, "cfac": 1, "cwire": 0}),
    (FILTER.replace(".subckt loop_filter", ".subckt loop_filter_old"), {"rfac": 1, "cfac": 1, "cwire": 0}),
    (FILTER, {"cfac": 1, "cwire": 0}),
])
def test_filter_parts_fail_when_something_is_missing(netlist, values):
    with pytest.raises(bench.BenchError):
        bench.filter_parts(netlist, values)


def test_parameters_come_from_the_header_and_its_includes(tmp_path):
    globals_file = tmp_path / "globals.spice"
    globals_file.write_text("* wires\n.param cwire=0.3f\n")
    (tmp_path / "models.pm").write_text(".param ignored=1\n")
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path / 'models.pm'}\n.param vdd=0.7\n.param rfac=1.2\n"
                      f'.include "{globals_file}"\n')
    found = bench.parameters(header)
    assert found["cwire"] == pytest.approx(0.3e-15)
    assert found["vdd"] == pytest.approx(0.7) and found["rfac"] == pytest.approx(1.2)
    assert "ignored" not in found


# Staircases and frequencies

def test_staircase_holds_each_level():
    text = bench.staircase([0.2, 0.3, "{vdd}"], 2e-9, 1e-9)
    assert text == "PWL(0 0.2 2e-09 0.2 2.02e-09 0.3 3e-09 0.3 3.02e-09 {vdd})"
    spans = bench.windows(3, 2e-9, 1e-9)
    assert spans[0] == pytest.approx((2e-9 - 1e-9 + bench.SKIP, 2e-9))
    assert spans[1] == pytest.approx((2e-9 + bench.SKIP, 3e-9))
    assert spans[2] == pytest.approx((3e-9 + bench.SKIP, 4e-9))
    # a long first level is counted from FIRST, once the ring runs
    assert bench.windows(2, 2.4e-9, 2e-9)[0] == pytest.approx((bench.FIRST, 2.4e-9))


def stepped_clock(frequencies, start, hold, step=1e-12):
    """A clock whose frequency changes at start and every hold after it, phase continuous."""
    time = np.arange(0.0, start + (len(frequencies) - 1) * hold, step)
    edges = np.concatenate([[0.0], start + hold * np.arange(len(frequencies) - 1)])
    index = np.searchsorted(edges, time, side="right") - 1
    rate = np.asarray(frequencies)[index]
    phase = np.cumsum(rate) * step
    return time, 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * phase) + 1e-9)


def test_level_frequencies_known_answer():
    truth = [3.0e9, 4.0e9, 4.5e9]
    time, clock = stepped_clock(truth, 2e-9, 1.2e-9)
    found = bench.level_frequencies(time, clock, bench.windows(3, 2e-9, 1.2e-9))
    assert found == pytest.approx(truth, rel=2e-3)


def test_level_frequencies_fail_without_edges_or_swing():
    time, clock = stepped_clock([1.0e9, 1.0e9], 2e-9, 1.2e-9)
    with pytest.raises(bench.BenchError):
        bench.level_frequencies(time, clock, [(2.45e-9, 2.9e-9)])
    with pytest.raises(bench.BenchError):
        bench.level_frequencies(time, np.full_like(time, 0.35), bench.windows(2, 2e-9, 1.2e-9))
    with pytest.raises(bench.BenchError):
        bench.level_frequencies(time, clock[:-1], bench.windows(2, 2e-9, 1.2e-9))


# Bank

def band_of(deck):
    """The band a deck sets, read from its .ic of the unit nodes (not their slices' HOLD), after checking its
    BAND_T sources agree."""
    ic = next(line for line in deck.split("\n") if line.startswith(".ic") and "xring.x" in line)
    units = [float(word.split("=")[1]) > 0.35 for word in ic.split()[1:] if ".hold)=" not in word]
    sources = [line.split()[3] == "{vdd}" for line in deck.split("\n") if line.startswith("VBAND")]
    assert len(units) == 15 and units == sources
    assert "VFAST BAND_FAST 0 0" in deck
    return sum(units)


def steady_clock(frequency, stop, step=1e-12):
    time = np.arange(0.0, stop, step)
    return {"time": time, "v(CK0)": 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * frequency * time) + 1e-9)}


def test_bank_runs_each_band_with_its_units_set(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    seen = []

    def fake_run(name, deck, stop):
        band = band_of(deck)
        seen.append(band)
        return steady_clock(BANK[band], stop)

    monkeypatch.setattr(bench, "oscillator_run", fake_run)
    found = bench.bank_at(0.35)
    assert seen == list(range(16))
    assert found == pytest.approx(BANK, rel=2e-3)


def test_bank_fails_on_a_dead_band(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")

    def fake_run(name, deck, stop):
        waves = steady_clock(3e9, stop)
        if band_of(deck) == 7:
            waves["v(CK0)"] = np.full_like(waves["time"], 0.35)
        return waves

    monkeypatch.setattr(bench, "oscillator_run", fake_run)
    with pytest.raises(bench.BenchError):
        bench.bank_at(0.35)


# Band search

BANK = 2.0e9 * 1.09 ** np.arange(16)


@pytest.mark.parametrize("target", [3.0e9, 3.5e9, 4.0e9, 4.4e9, 5.0e9])
def test_calibrated_band_is_the_nearest(target):
    band = bench.calibrated_band(BANK, target)
    assert band == int(np.argmin(np.abs(BANK - target)))


def test_neighbour_check_both_ways():
    # just above band 8, and just below band 9, of the same gap
    assert bench.calibrated_band(BANK, BANK[8] * 1.01) == 8
    assert bench.calibrated_band(BANK, BANK[9] * 0.99) == 9


def test_search_ends_at_the_bank_ends():
    assert bench.calibrated_band(BANK, 1e9) == 0
    assert bench.calibrated_band(BANK, 1e11) == 15


@pytest.mark.parametrize("bank", [BANK[:15], np.where(np.arange(16) == 3, np.nan, BANK), -BANK])
def test_garbled_bank_fails(bank):
    with pytest.raises(bench.BenchError):
        bench.calibrated_band(bank, 4e9)


# Tuning and pump tables

def test_tuning_gain_and_ends():
    levels = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]
    curve = [4e9 + 5e9 * (v - 0.35) for v in levels]
    tuning = bench.Tuning(levels, {9: curve})
    assert tuning.gain(9, 0.25) == pytest.approx(5e9)
    assert tuning.frequency(9, 0.37) == pytest.approx(4.1e9)
    assert tuning.frequency(9, 0.1) == pytest.approx(4e9 - 5e9 * 0.25)
    assert tuning.frequency(9, 0.6) == pytest.approx(4e9 + 5e9 * 0.25)
    with pytest.raises(Exception):
        tuning.frequency(8, 0.35)


def test_tuning_gain_sees_a_bend():
    levels = np.array([0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5])
    tuning = bench.Tuning(levels, {9: 4e9 + 2e10 * (levels - 0.2) ** 2})
    assert tuning.gain(9, 0.25) == pytest.approx(2e9, rel=0.05)
    assert tuning.gain(9, 0.45) == pytest.approx(10e9, rel=0.05)


def test_pump_table_keeps_up_and_down_apart():
    pump = bench.PumpTable([0.25, 0.45], {16: [(17e-6, 15e-6), (15e-6, 16e-6)]})
    assert pump.current(16, 0.25) == pytest.approx((17e-6, 15e-6))
    assert pump.current(16, 0.35) == pytest.approx((16e-6, 15.5e-6))
    assert pump.current(16, 0.6) == pytest.approx((15e-6, 16e-6))
    assert pump.icp(16, 0.25) == pytest.approx(16e-6)


# Lock and figures

def cycles_from(errors, lock_low=None, slipped=None, period=4e-9):
    count = len(errors)
    lock_low = lock_low or [False] * count
    slipped = slipped or [False] * count
    return [Cycle(time=(k + 1) * period, phase_error_deg=e, v_rises=[], fb_mon_rises=[], lock=not low,
                  lock_low=low, vt_hi=False, vt_lo=False, vtune=0.35, slipped=s)
            for k, (e, low, s) in enumerate(zip(errors, lock_low, slipped))]


def test_lock_time_known_answer():
    errors = [90.0 * 0.97 ** k for k in range(400)]
    locked, when, slips = bench.lock_figures(cycles_from(errors))
    first = next(k for k in range(400) if all(abs(e - errors[-1]) <= 5 for e in errors[k:]))
    assert locked and slips == 0
    assert when == pytest.approx((first + 1) * 4e-9)


def test_slips_on_the_way_are_counted_and_late_ones_bar_lock():
    errors = [90.0 * 0.97 ** k for k in range(400)]
    early = [k in (3, 5) for k in range(400)]
    locked, when, slips = bench.lock_figures(cycles_from(errors, slipped=early))
    assert locked and slips == 2
    late = [k == 390 for k in range(400)]
    assert not bench.lock_figures(cycles_from(errors, slipped=late))[0]


def test_lock_needs_the_flag_and_a_still_error():
    errors = [90.0 * 0.97 ** k for k in range(400)]
    low = [k == 395 for k in range(400)]
    locked, when, _ = bench.lock_figures(cycles_from(errors, lock_low=low))
    assert not locked and when == pytest.approx(400 * 4e-9)
    moving = [90.0 * 0.97 ** k + 0.002 * k for k in range(400)]
    assert not bench.lock_figures(cycles_from(moving))[0]


def row(bandwidth, margin):
    return {"bandwidth": bandwidth, "margin": margin, "kvco": 4e9, "icp": 16e-6}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_the_worst_in_either_order(order):
    table = {}
    for n, margin in zip((12, 16, 20)[::order], (55.0, 60.0, 65.0)):
        for name, bandwidth in zip(("vt_lo", "vmid", "vt_hi"), (5e6, 8e6, 6e6)):
            table[(n, name)] = row(bandwidth * (n / 16), margin + (name == "vmid"))
    found = bench.figures(table, [0.5, 1.5, 0.7][::order], 9)
    assert [v for k, v in found if k == "bw_mhz"] == pytest.approx([5.0, 8.0, 6.0])
    margins = [v for k, v in found if k == "pm_deg"]
    assert min(margins) == pytest.approx(55.0) and margins[1] == pytest.approx(56.0)
    assert dict(found)["lock_us"] == pytest.approx(1.5)


def test_figures_fail_without_n16():
    with pytest.raises(bench.BenchError):
        bench.figures({(12, "vmid"): row(5e6, 60)}, [1.0], 9)


# Planted fault

def test_code_fault_patch_applies_and_says_what_it_is():
    patch = ROOT / "tests/faults/pump_code_reversed.patch"
    head = patch.read_text().split("\n")[:3]
    assert any("deliberate test bug" in line for line in head)
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_oscillator_run_retries_only_a_timestep_failure(monkeypatch):
    calls = []

    def fake_run(name, deck, signals, stop, step=None, largest=None):
        calls.append(largest)
        if largest > bench.SAFE_STEP:
            raise bench.spice.SpiceError(f"{name}: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 1e-9)")
        return {"time": np.array([0.0, stop])}

    monkeypatch.setattr(bench.spice, "run", fake_run)
    assert bench.oscillator_run("probe", "deck", 1e-9)["time"][-1] == 1e-9
    assert calls == [bench.LARGEST_STEP, bench.SAFE_STEP]

    def broken(*args, **kwargs):
        raise bench.spice.SpiceError("probe: ngspice failed (could not find model)")

    monkeypatch.setattr(bench.spice, "run", broken)
    with pytest.raises(bench.spice.SpiceError):
        bench.oscillator_run("probe", "deck", 1e-9)


# Supply pushing and ripple

def test_supply_pushing_sign_and_step():
    assert bench.supply_pushing(3.93e9, 4.07e9) == pytest.approx(7.0e9)
    assert bench.supply_pushing(4.07e9, 3.93e9) == pytest.approx(-7.0e9)
    assert bench.supply_pushing(3.93e9, 4.07e9, step=0.02) == pytest.approx(3.5e9)


@pytest.mark.parametrize("lower, upper, step", [(np.nan, 4e9, 0.01), (0.0, 4e9, 0.01), (4e9, 4.1e9, 0.0),
                                                (4e9, np.inf, 0.01)])
def test_supply_pushing_fails_on_garbled_input(lower, upper, step):
    with pytest.raises(bench.BenchError):
        bench.supply_pushing(lower, upper, step)


def test_pushing_runs_move_the_supply_both_ways(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    seen = []

    def fake_run(name, deck, stop):
        supply = next(line for line in deck.split("\n") if line.startswith("VDD "))
        assert "VTUNE VTUNE 0 0.35" in deck
        assert band_of(deck.replace("{vdd-0.01}", "{vdd}").replace("{vdd+0.01}", "{vdd}")) == 9
        seen.append(name)
        return steady_clock(4.0e9 + (70e6 if "{vdd+0.01}" in supply else -70e6 if "{vdd-0.01}" in supply else 1e9),
                            stop)

    monkeypatch.setattr(bench, "oscillator_run", fake_run)
    assert bench.pushing_at(9, 0.35) == pytest.approx(7.0e9, rel=0.02)
    assert len(seen) == 2 and seen[0] != seen[1]


def test_pushing_fails_on_a_dead_supply_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")

    def fake_run(name, deck, stop):
        waves = steady_clock(4e9, stop)
        if "{vdd+0.01}" in deck:
            waves["v(CK0)"] = np.full_like(waves["time"], 0.35)
        return waves

    monkeypatch.setattr(bench, "oscillator_run", fake_run)
    with pytest.raises(bench.BenchError):
        bench.pushing_at(9, 0.35)


def test_ripple_jitter_through_the_loop():
    parts = bench.linear.place(16e-6, 4e9, 16, 6e6)
    slow, middle, fast = bench.ripple_jitter(row(8e6, 65.0), 16, parts, 8e9)
    # with no loop, 2 * 8e9 * 0.01 / 4e9^2 = 10 ps at any slow ripple, and the loop leaves |1 - H| of it
    gain = bench.linear.open_loop(1e6, 16e-6, 4e9, 16, parts)
    assert slow == pytest.approx(10e-12 / abs(1 + gain), rel=1e-4)
    assert slow < 0.3 * fast
    # far above the loop the oscillator is on its own, less the sin(x)/x of 100 MHz over a 250 ps period
    assert fast == pytest.approx(10e-12 * np.sin(np.pi / 40) / (np.pi / 40), rel=0.03)


def test_ripple_figures_names_and_units():
    found = dict(bench.ripple_figures(7.5e9, [0.1e-12, 1.2e-12, 9.8e-12]))
    assert found == pytest.approx({"kpush_n16_vmid_ghz_per_v": 7.5, "ripple_jitter_1mhz_ps": 0.1,
                                   "ripple_jitter_10mhz_ps": 1.2, "ripple_jitter_100mhz_ps": 9.8})


@pytest.mark.parametrize("kpush, jitter", [(7.5e9, [1e-12, 2e-12]), (7.5e9, [1e-12, np.nan, 2e-12]),
                                           (np.nan, [1e-12, 2e-12, 3e-12]), (7.5e9, [1e-12, -2e-12, 3e-12])])
def test_ripple_figures_fail_on_garbled_input(kpush, jitter):
    with pytest.raises(bench.BenchError):
        bench.ripple_figures(kpush, jitter)


# Gate delays

DELAY_PERIOD = 4e-9


def traced(delays, nets, stop=12e-9):
    """Waves for nets in one path, each inverting, the first rising at 1 ns and every period after it."""
    time = np.arange(0.0, stop, 1e-12)
    waves = {"time": time}
    at = 0.0
    for k, net in enumerate(nets):
        at += delays[k - 1] if k else 0.0
        first = 1e-9 + at + (DELAY_PERIOD / 2 if k % 2 else 0.0)
        phase = ((time - first) % DELAY_PERIOD) < DELAY_PERIOD / 2
        waves[f"v({net})"] = np.where(phase & (time >= first - DELAY_PERIOD / 2 * (k % 2)), 0.7, 0.0)
    return waves


def test_path_delay_adds_the_stages():
    waves = traced([15e-12, 25e-12, 30e-12], ["a", "b", "c", "d"])
    assert bench.path_delay(waves, ["a", "b", "c", "d"], "rise", 0.5e-9) == pytest.approx(70e-12, abs=2e-12)
    assert bench.path_delay(waves, ["a", "b"], "rise", 0.5e-9) == pytest.approx(15e-12, abs=2e-12)


def test_path_without_edges_fails():
    waves = traced([15e-12], ["a", "b"])
    waves["v(b)"] = np.zeros(waves["time"].size)
    with pytest.raises(Exception):
        bench.path_delay(waves, ["a", "b"], "rise", 0.5e-9)


PATHS = (
    ("detector", ("R rise",), "rise", ("r", "x1", "pd")),
    ("detector", ("V rise",), "rise", ("v", "y1", "y2", "pdv")),
    ("detector", ("V fall",), "rise", ("vb", "z1", "pdz")),
    ("divider", ("V rise",), "rise", ("ck0", "p1", "p2", "vp")),
    ("divider", ("V fall",), "rise", ("cq", "q1", "vq")),
)
STAGE = {"y1": 20e-12, "y2": 30e-12, "z1": 40e-12, "pdv": 10e-12, "pdz": 20e-12, "p1": 30e-12, "p2": 40e-12,
         "vp": 50e-12, "q1": 60e-12, "vq": 20e-12, "xrec.b": 15e-12, "ck0": 25e-12, "x1": 90e-12, "pd": 90e-12}


def fake_runs(monkeypatch, paths=PATHS):
    """Every net of the paths on one timeline: each stage inverts and adds its own delay."""
    offsets = {}
    for nets in [bench.RECEIVER_PATH[3]] + [p[3] for p in paths]:
        offsets.setdefault(nets[0], (0.0, 0))
        for before, net in zip(nets[:-1], nets[1:]):
            at, flips = offsets[before]
            offsets.setdefault(net, (at + STAGE[net], flips + 1))

    def waves_for(signals):
        found = {}
        for net in signals:
            at, flips = offsets[net]
            found.update({k: v for k, v in traced([at], ["x", net]).items() if k != "v(x)"} if flips % 2 else
                         {k: v for k, v in traced([at, 0.0], ["x", "y", net]).items() if k not in ("v(x)", "v(y)")})
        return found

    monkeypatch.setattr(bench.noise, "divider_run", lambda f0, signals: waves_for(signals))
    monkeypatch.setattr(bench.noise, "reference_run", lambda signals: waves_for(signals))


def test_gate_delays_take_v_paths_alone(monkeypatch):
    fake_runs(monkeypatch)
    found = bench.gate_delays(4e9, PATHS)
    assert found["receiver"] == pytest.approx(40e-12, abs=2e-12)
    # V rise 20 + 30 + 10 ps and V fall 40 + 20 ps; R's 180 ps is left out
    assert found["detector"] == pytest.approx(60e-12, abs=2e-12)
    assert found["divider"] == pytest.approx((120e-12 + 80e-12) / 2, abs=2e-12)


def test_gate_delays_need_both_edges_of_v(monkeypatch):
    fake_runs(monkeypatch)
    with pytest.raises(bench.BenchError):
        bench.gate_delays(4e9, PATHS[:2] + PATHS[3:])
    with pytest.raises(bench.BenchError):
        bench.gate_delays(4e9, PATHS[:4])


def test_loop_point_takes_the_delay():
    from model import linear

    parts = linear.place(16e-6, 4e9, 16, 8e6)
    tuning = bench.Tuning([0.2, 0.3, 0.4, 0.5], {7: [3.6e9, 4.0e9, 4.4e9, 4.8e9]})
    pump = bench.PumpTable([0.2, 0.5], {16: [(16e-6, 16e-6), (16e-6, 16e-6)]})
    plain = bench.loop_point(parts, tuning, pump, 16, 7, 0.35)
    delayed = bench.loop_point(parts, tuning, pump, 16, 7, 0.35, 1.3e-9)
    assert delayed["margin_without_delay"] == pytest.approx(plain["margin"])
    assert plain["margin"] - delayed["margin"] == pytest.approx(360 * plain["fc"] * 1.3e-9, abs=1e-3)
