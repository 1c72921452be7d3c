"""Logic bench cases: the controller in Icarus, closed around the event-driven model one cycle at a time."""

import heapq
import json
import os
import traceback
from collections import deque

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from benches.logic import RESULT_ENV
from benches.logic import plant as bench
from benches.logic.drive import ADDRESS, ENABLE, TRACK_ENABLE, outputs, status_of
from model.event import Loop

PERIOD_PS = 4000
PERIOD = PERIOD_PS * 1e-12
LOCK_DIP_PS = (1000, 1300)
INPUTS_PS = 3900
ADDRESS_PS = 2500
RELEASE_PS = 500


class Closed:
    """REF, FB_MON, LOCK, VT_HI and VT_LO from a model Loop (or a stand-in), set from the RTL's outputs."""

    def __init__(self, dut, spec, case):
        self.dut = dut
        self.corner = case.get("corner", "tt")
        self.plant = bench.make_plant(spec, self.corner, case.get("scale", 1.0))
        self.window = bench.make_window(spec, self.corner)
        self.temp = 27.0
        self.ramp = 0.0              # drift coordinate per cycle
        self.events = []
        self.order = 0
        self.address = "STATUS"
        self.writes = deque()
        self.writing = False
        self.applied = "STATUS"
        self.written = {}
        self.levels = None
        self.status = None
        self.rdata = None
        self.cycle = None
        self.cycles = 0
        self.last_fb_rise = None
        self.fb_half = 16000
        self.source = None
        self.model_time = 0.0
        self.watchers = []
        self.before = []
        self.read_only = False

    # stimulus plumbing

    def at(self, time_ps, action):
        heapq.heappush(self.events, (int(time_ps), self.order, action))
        self.order += 1

    def set(self, name, level):
        def action():
            getattr(self.dut, name).value = int(level)
        return action

    async def run_events(self, until_ps):
        # An event due at the rise itself waits a picosecond, since the rise was read in ReadOnly
        while self.events and self.events[0][0] < until_ps:
            when, _, action = heapq.heappop(self.events)
            now = get_sim_time("ps")
            if when > now or self.read_only:
                await Timer(max(when - now, 1), unit="ps")
                self.read_only = False
            action()
        now = get_sim_time("ps")
        if until_ps > now:
            await Timer(until_ps - now, unit="ps")
            self.read_only = False

    def fb_rise(self, when):
        if self.last_fb_rise is not None and when > self.last_fb_rise:
            self.fb_half = max(1, (when - self.last_fb_rise) // 2)
        self.last_fb_rise = when
        self.at(when, self.set("FB_MON", 1))
        self.at(when + self.fb_half, self.set("FB_MON", 0))

    def start_model(self, vtune=None):
        vtune = self.plant.vdd / 2 if vtune is None else vtune
        levels = self.levels or {"DIV_N": 16, "CP_CODE": 16, "band": 8, "BAND_FAST": 0, "PRESET": 1, "CP_EN": 0,
                                 "DIV_RSTB": 0}
        self.source = Loop(self.plant, bench.controls(levels), vtune=vtune, phase_deg=0.0, temp=self.temp)
        self.model_time = 0.0

    # one reference cycle

    async def step(self):
        dut = self.dut
        start = get_sim_time("ps")
        reading = self.applied
        dut.REF.value = 1
        await ReadOnly()
        self.read_only = True
        self.levels = outputs(dut)
        rdata = dut.reg_rdata.value
        self.rdata = int(rdata) if rdata.is_resolvable else None
        if reading == "STATUS" and self.rdata is not None:
            self.status = status_of(self.rdata)

        for hook in self.before:
            hook(self)
        self.cycle = self.source.cycle(bench.controls(self.levels), temp=self.temp)
        self.temp += self.ramp
        for rise in self.cycle.fb_mon_rises:
            offset = min(max(round((rise - self.model_time) * 1e12), 1), PERIOD_PS - 1)
            self.fb_rise(start + offset)

        # The detector's reset holds PD at VDD (state 5), which the window filter sees while RSTB is low
        pd = self.cycle.pd_mean if self.levels["RSTB"] else 1.0
        self.win_hi, self.win_lo = self.window.sample(pd, self.cycle.time - self.model_time)
        self.model_time = self.cycle.time

        self.at(start + PERIOD_PS // 2, self.set("REF", 0))
        if self.cycle.lock_low:
            self.at(start + LOCK_DIP_PS[0], self.set("LOCK", 0))
            self.at(start + LOCK_DIP_PS[1], self.set("LOCK", self.cycle.lock))
        self.at(start + INPUTS_PS, self.set("LOCK", self.cycle.lock))
        self.at(start + INPUTS_PS, self.set("VT_HI", self.cycle.vt_hi))
        self.at(start + INPUTS_PS, self.set("VT_LO", self.cycle.vt_lo))
        self.at(start + INPUTS_PS, self.set("WIN_HI", self.win_hi))
        self.at(start + INPUTS_PS, self.set("WIN_LO", self.win_lo))
        self.registers(start)

        self.cycles += 1
        for watcher in self.watchers:
            watcher(self)
        await self.run_events(start + PERIOD_PS)

    def registers(self, start):
        dut = self.dut
        if self.writing:
            self.writing = False

            def release():
                dut.reg_we.value = 0
                dut.reg_addr.value = ADDRESS[self.address]
                self.applied = self.address
            self.at(start + RELEASE_PS, release)
        if self.writes:
            name, value = self.writes.popleft()
            self.writing = True
            # the write is taken by the next REF rise
            self.written[name] = self.cycles + 1

            def write():
                dut.reg_addr.value = ADDRESS[name]
                dut.reg_wdata.value = value
                dut.reg_we.value = 1
                self.applied = None
            self.at(start + ADDRESS_PS, write)
        elif not self.writing:
            def address():
                dut.reg_addr.value = ADDRESS[self.address]
                self.applied = self.address
            self.at(start + ADDRESS_PS, address)

    # case-level helpers

    async def until(self, condition, limit):
        """Cycles until condition() holds, at most limit; the cycle count, or None."""
        for count in range(1, limit + 1):
            await self.step()
            if condition():
                return count
        return None

    async def cycles_of(self, count):
        for _ in range(count):
            await self.step()

    async def write(self, name, value):
        self.writes.append((name, value))
        await self.until(lambda: not self.writes and not self.writing, 8)
        await self.cycles_of(2)

    async def read(self, name):
        self.address = name
        await self.cycles_of(3)
        value = self.rdata
        self.address = "STATUS"
        await self.cycles_of(2)
        return value

    def locked(self):
        return bool(self.status and self.status["locked"])

    async def stop_ref(self, duration_ps):
        """REF held low while FB_MON runs on at the oscillator's frequency; the model restarts after."""
        start = get_sim_time("ps")
        levels, vtune = self.levels, self.cycle.vtune
        frequency = self.plant.oscillator(levels["band"], vtune, self.temp)
        period = round(8 * levels["DIV_N"] / frequency * 1e12)
        when = (self.last_fb_rise or start) + period
        while levels["DIV_RSTB"] and when < start + duration_ps:
            self.fb_rise(when)
            when += period
        await self.run_events(start + duration_ps)
        self.start_model(vtune)


class Case:
    def __init__(self, dut, spec, case, parameters):
        self.dut = dut
        self.spec = spec
        self.case = case
        self.parameters = parameters
        self.failures = []
        self.notes = []
        self.figures = {}
        self.run = Closed(dut, spec, case)

    def check(self, condition, message):
        if not condition:
            self.dut._log.error("%s: %s", self.case["name"], message)
            self.failures.append(message)
        return condition

    @property
    def lock_limit(self):
        p = self.parameters
        return (p["PRESET_CYCLES"] + 5 * (p["SETTLE_CYCLES"] + p["COUNT_CYCLES"] + 2) + p["FAST_HOLD_CYCLES"]
                + p["ACQUIRE_CYCLES"] + 1000)

    async def reset(self):
        dut, run = self.dut, self.run
        await Timer(1, unit="ps")
        for name in ("REF", "FB_MON", "LOCK", "VT_HI", "VT_LO", "WIN_HI", "WIN_LO", "reg_we", "reg_wdata"):
            getattr(dut, name).value = 0
        dut.reg_addr.value = ADDRESS["STATUS"]
        dut.RST_N.value = 0
        await Timer(PERIOD_PS, unit="ps")
        run.start_model()
        run.levels = None
        await run.cycles_of(4)
        dut.RST_N.value = 1
        await run.cycles_of(4)

    async def enable(self, n):
        await self.run.write("DIV_N", n)
        await self.run.write("CTRL", ENABLE | TRACK_ENABLE)

    def since_enable(self):
        """Cycles from the REF rise that took the enable to the last one stepped."""
        return self.run.cycles - 1 - self.run.written["CTRL"]

    async def lock(self, n, band=None):
        """Enable at N and wait for lock, checking the start-up on the way. The band is checked unless None."""
        run = self.run
        seen = {"preset": 0, "open": True, "held": 0, "held_rises": 0, "band_change": None, "close": None,
                "gliding": 0}

        def start_up(run):
            levels = run.levels
            if levels["BIAS_EN"] and levels["PRESET"]:
                seen["preset"] += 1
                seen["open"] &= not levels["CP_EN"] and not levels["RSTB"]
            if levels["BIAS_EN"] and not levels["DIV_RSTB"]:
                seen["held"] += 1
                seen["held_rises"] += len(run.cycle.fb_mon_rises)
            if seen["close"] is None:
                if levels["band"] != seen.get("band"):
                    seen["band"], seen["band_change"] = levels["band"], run.cycles
                if levels["CP_EN"]:
                    seen["close"] = run.cycles
            if seen["close"] is not None and isinstance(run.source, Loop):
                seen["gliding"] += run.source.band_now != run.source.band_to
        run.watchers.append(start_up)
        await self.enable(n)
        waited = await run.until(run.locked, self.lock_limit)
        run.watchers.remove(start_up)
        if not self.check(waited is not None, f"no lock within {self.lock_limit} cycles ({run.status})"):
            return False
        status, levels = run.status, run.levels
        self.notes.append(f"locked at N {n} in band {levels['band']} {self.since_enable()} cycles after enable, "
                          f"VTUNE {run.cycle.vtune:.3f} V")
        self.check(seen["preset"] >= self.parameters["PRESET_CYCLES"], f"PRESET held only {seen['preset']} cycles")
        self.check(seen["open"], "pump or detector enabled while PRESET was high")
        self.check(seen["held"] == self.parameters["PRESET_CYCLES"],
                   f"DIV_RSTB low for {seen['held']} cycles of the preset, not {self.parameters['PRESET_CYCLES']}")
        self.check(seen["held_rises"] == 0, f"{seen['held_rises']} FB_MON rises while DIV_RSTB was low")
        self.check(seen["gliding"] == 0,
                   f"band still gliding in {seen['gliding']} cycles between the loop closing and lock")
        if self.case.get("decide_step") and seen["close"] is not None:
            gap = seen["close"] - seen["band_change"]
            self.check(gap < self.parameters["COUNT_CYCLES"],
                       f"the last band change came {gap} cycles before the loop closed, not in DECIDE")
        self.check(status["cal_done"] and not status["cal_fail"] and not status["lol"], f"status at lock {status}")
        if band is not None:
            self.check(levels["band"] == band, f"locked in band {levels['band']}, expected {band}")
        self.check(levels["DIV_N"] == n and levels["CP_CODE"] == n,
                   f"DIV_N {levels['DIV_N']} and CP_CODE {levels['CP_CODE']} at N {n}")
        self.check(not levels["BAND_FAST"] and not levels["PRESET"] and levels["CP_EN"] and levels["RSTB"]
                   and levels["DIV_RSTB"], f"outputs at lock {levels}")
        return True

    async def hold(self, cycles):
        """Locked stays set, lol clear, no slip and the band unchanged for a number of cycles."""
        run = self.run
        band = run.levels["band"]
        problems = set()

        def watch(run):
            if not run.locked():
                problems.add("locked cleared")
            if run.status and run.status["lol"]:
                problems.add("lol set")
            if run.cycle.slipped:
                problems.add("the model slipped a cycle")
            if run.levels["band"] != band:
                problems.add(f"band moved from {band} to {run.levels['band']}")
        run.watchers.append(watch)
        await run.cycles_of(cycles)
        run.watchers.remove(watch)
        for problem in sorted(problems):
            self.check(False, f"while holding lock: {problem}")

    # kinds

    async def kind_lock(self):
        case = self.case
        if await self.lock(case["n"], case["band"]):
            await self.hold(600)

    async def kind_cal_fail(self):
        run = self.run
        await self.enable(self.case["n"])
        waited = await run.until(lambda: run.status and (run.status["cal_fail"] or run.status["locked"]),
                                 self.lock_limit)
        if not self.check(waited is not None, f"the search never ended ({run.status})"):
            return
        self.notes.append(f"cal_fail {waited} cycles after enable, band {run.levels['band']}")
        self.check(run.status["cal_fail"] and not run.status["cal_done"] and not run.status["locked"],
                   f"status after the search {run.status}")
        closed = []

        def watch(run):
            if run.locked() or (not run.levels["PRESET"] and run.levels["CP_EN"]):
                closed.append(run.cycles)
        run.watchers.append(watch)
        await run.cycles_of(1000)
        run.watchers.remove(watch)
        self.check(not closed, f"loop closed or locked after cal_fail, from cycle {closed[:1]}")

    async def kind_v_stuck(self):
        case, run = self.case, self.run
        if not await self.lock(case["n"], case["band"]):
            return
        await self.hold(100)
        run.source = bench.StuckV(run.plant, case["level"], run.cycle.vtune, run.model_time)
        waited = await run.until(lambda: run.status["lol"] and not run.status["locked"], 64)
        self.check(waited is not None, f"V stuck {case['level']}: lock not lost within 64 cycles ({run.status})")
        self.notes.append(f"V stuck {case['level']}: lol {waited} cycles after V stopped")
        relocked = []

        def watch(run):
            if run.locked():
                relocked.append(run.cycles)
        run.watchers.append(watch)
        await run.until(lambda: run.status["cal_fail"], self.lock_limit)
        await run.cycles_of(200)
        run.watchers.remove(watch)
        self.check(not relocked, f"V stuck {case['level']}: locked again at cycle {relocked[:1]}")
        self.check(run.status["lol"] and run.status["cal_fail"] and run.levels["PRESET"],
                   f"V stuck {case['level']}: loop not left open with lol ({run.status})")

    async def kind_ref_stop(self):
        case, run = self.case, self.run
        if not await self.lock(case["n"], case["band"]):
            return
        await self.hold(100)
        await run.stop_ref(case["stop_us"] * 1e6)
        waited = await run.until(lambda: run.status["ref_lost"], 16)
        self.check(waited is not None and not run.status["locked"],
                   f"after REF returned: {run.status} within 16 cycles")
        self.notes.append(f"ref_lost {waited} cycles after REF returned")
        waited = await run.until(run.locked, self.lock_limit)
        self.check(waited is not None, f"no new lock after REF returned ({run.status})")
        self.notes.append(f"locked again {waited} cycles later")
        if waited is not None:
            self.check(run.levels["band"] == case["band"] and not run.status["cal_fail"],
                       f"relocked in band {run.levels['band']} with {run.status}")
            await self.hold(300)

    async def kind_drift(self):
        case, run = self.case, self.run
        if not await self.lock(case["n"], case["band"]):
            return
        direction = 1 if case["ramp_per_us"] > 0 else -1
        holdoff = self.parameters["HOLDOFF_CYCLES"] + self.parameters["VT_CYCLES"]
        steps, problems, band = [], set(), [run.levels["band"]]
        run.ramp = case["ramp_per_us"] * PERIOD_PS * 1e-6
        # a step glides for glide_seconds, and the loop then needs about a microsecond
        settle = round((self.spec["corner"][run.corner]["glide_seconds"] + 1e-6) / PERIOD)

        def watch(run):
            levels = run.levels
            if not run.locked():
                problems.add("locked cleared")
            if run.status["lol"]:
                problems.add("lol set")
            if run.cycle.slipped:
                problems.add("the model slipped a cycle")
            if levels["band"] != band[-1]:
                if levels["band"] - band[-1] != direction:
                    problems.add(f"band stepped from {band[-1]} to {levels['band']}")
                if levels["BAND_FAST"]:
                    problems.add("BAND_FAST high on a tracking step")
                steps.append(run.cycles)
                band.append(levels["band"])
            if steps and run.cycles - steps[-1] == settle and (run.cycle.vt_hi if direction > 0 else run.cycle.vt_lo):
                problems.add(f"VTUNE not back inside the window {settle * PERIOD * 1e6:.1f} us after the step "
                             f"to band {band[-1]}")
        run.watchers.append(watch)
        await run.until(lambda: len(steps) >= case["steps"], case["steps"] * (holdoff + 6000))
        run.ramp = 0.0
        await run.cycles_of(settle + 100)
        run.watchers.remove(watch)
        for problem in sorted(problems):
            self.check(False, problem)
        self.check(len(steps) == case["steps"], f"{len(steps)} band steps, not {case['steps']}: bands {band}")
        gaps = [b - a for a, b in zip(steps, steps[1:])]
        self.notes.append(f"bands {band}, steps {gaps} cycles apart")
        self.check(all(gap >= holdoff for gap in gaps), f"steps {gaps} cycles apart, hold-off {holdoff}")

    async def kind_reset(self):
        case, run, dut = self.case, self.run, self.dut
        if not await self.lock(case["n"], case["band"]):
            return
        seen = {}

        def assert_reset():
            dut.RST_N.value = 0

        def look():
            seen.update({name: str(getattr(dut, name).value) for name in
                         ("BIAS_EN", "PRESET", "CP_EN", "RSTB", "DIV_RSTB", "BAND_FAST", "DIV_N", "CP_CODE", "BAND_T")})
        start = get_sim_time("ps")
        run.at(start + PERIOD_PS + LOCK_DIP_PS[1], assert_reset)
        run.at(start + PERIOD_PS + LOCK_DIP_PS[1] + 10, look)
        await run.cycles_of(5)
        expected = {"BIAS_EN": "0", "PRESET": "1", "CP_EN": "0", "RSTB": "0", "DIV_RSTB": "0", "BAND_FAST": "0",
                    "DIV_N": "10000", "CP_CODE": "10000", "BAND_T": "0" * 15}
        self.check(seen == expected, f"outputs just after reset {seen}")
        dut.RST_N.value = 1
        await run.cycles_of(8)
        for name, value in (("CTRL", 0), ("DIV_N", 16), ("STATUS", 0)):
            read = await run.read(name)
            self.check(read == value, f"{name} reads {read} after reset, not {value}")
        if await self.lock(case["n_after"], case["band_after"]):
            await self.hold(300)

    async def kind_illegal_n(self):
        case, run = self.case, self.run
        if not await self.lock(case["n"], case["band"]):
            return
        for value in case["values"]:
            await run.write("DIV_N", value)
            await run.cycles_of(2)
            self.check(run.status["bad_n"] and run.locked(), f"DIV_N {value}: status {run.status}")
            self.check(run.levels["DIV_N"] == case["n"], f"DIV_N {value} drove DIV_N to {run.levels['DIV_N']}")
        read = await run.read("DIV_N")
        self.check(read == case["n"], f"DIV_N reads {read} after the refused writes")
        await run.write("DIV_N", case["n"])
        await run.cycles_of(2)
        self.check(not run.status["bad_n"], "a legal DIV_N did not clear bad_n")
        await self.hold(400)


    async def kind_power_up(self):
        case, run = self.case, self.run
        n, corner = case["n"], case["corner"]
        chosen = []

        def search_end(run):
            if not chosen and run.status and (run.status["cal_done"] or run.status["cal_fail"]):
                chosen.append(None if run.status["cal_fail"] else run.levels["band"])
        run.watchers.append(search_end)
        locked = await self.lock(n, case.get("band"))
        run.watchers.remove(search_end)
        frequency = n * run.plant.fref
        band = chosen[0] if chosen else None
        table = bench.table(self.spec, corner)
        holds = band is not None and table.holds(band, frequency)
        self.figures = {"corner": corner, "n": n, "band": band, "band_error": not holds,
                        "calibration_us": self.since_enable() * PERIOD * 1e6, "locked": locked}
        if band is not None:
            low, high = table(band, table.low) / 1e9, table(band, table.high) / 1e9
            self.notes.append(f"{corner} N {n}: band {band} ({low:.3f} to {high:.3f} GHz, target "
                              f"{frequency / 1e9:.2f} GHz), {'locked' if locked else 'no lock'} "
                              f"{self.figures['calibration_us']:.3f} us after enable")
        else:
            self.notes.append(f"{corner} N {n}: the search ended without a band ({run.status})")
        if locked:
            await self.hold(600 if "band" in case else 100)

    def held_phase(self, theta):
        run = self.run
        return bench.HeldPhase(run.plant, theta, run.cycle.vtune, run.model_time, run.levels["band"])

    async def kind_window_closed(self):
        case, run = self.case, self.run
        inside = "within" in case
        closed = []

        def swap(run):
            if not closed and run.levels["CP_EN"]:
                closed.append(run.cycles)
                run.source = self.held_phase(case["theta_deg"])
        run.before.append(swap)
        await self.enable(case["n"])
        waited = await run.until(lambda: bool(closed), self.lock_limit)
        run.before.remove(swap)
        if not self.check(waited is not None, f"the loop never closed ({run.status})"):
            return
        self.check(run.levels["band"] == case["band"], f"closed in band {run.levels['band']}, expected {case['band']}")
        locked = await run.until(run.locked, case["cycles"])
        if inside:
            self.check(locked is not None and self.parameters["LOCK_CYCLES"] <= locked <= case["within"],
                       f"{case['theta_deg']} degrees held: locked seen {locked} cycles after the loop closed, "
                       f"expected {self.parameters['LOCK_CYCLES']} to {case['within']}")
            self.notes.append(f"{case['theta_deg']} degrees held: locked seen {locked} cycles after the loop closed")
            if locked is not None:
                await self.hold(100)
        else:
            self.check(locked is None, f"{case['theta_deg']} degrees held: locked set {locked} cycles after the "
                       "loop closed")
            self.check(run.levels["CP_EN"] and not run.status["lol"],
                       f"{case['theta_deg']} degrees held: the loop was opened ({run.status})")
            self.notes.append(f"{case['theta_deg']} degrees held: no lock over {case['cycles']} cycles, "
                              f"WIN_HI {int(run.win_hi)} and WIN_LO {int(run.win_lo)} at the end")

    async def kind_window_leave(self):
        case, run = self.case, self.run
        if not await self.lock(case["n"], case["band"]):
            return
        await self.hold(100)
        held = self.held_phase(90.0)
        run.source = held
        await self.hold(50)
        band = run.levels["band"]

        held.theta = case["theta_deg"]
        cleared = await run.until(lambda: not run.locked(), case["within"] + 50)
        self.check(cleared is not None and self.parameters["WINDOW_CYCLES"] <= cleared <= case["within"],
                   f"lead of {case['theta_deg']} degrees: locked cleared {cleared} cycles after the jump, "
                   f"expected {self.parameters['WINDOW_CYCLES']} to {case['within']}")
        self.notes.append(f"lead of {case['theta_deg']} degrees: locked cleared {cleared} cycles after the jump")
        if cleared is None:
            return
        status, levels = run.status, run.levels
        self.check(not status["lol"] and status["cal_done"] and levels["CP_EN"] and not levels["PRESET"]
                   and levels["band"] == band, f"after leaving the window: {status}, band {levels['band']}, "
                   f"CP_EN {levels['CP_EN']}, PRESET {levels['PRESET']}")

        held.theta = 90.0
        again = await run.until(run.locked, self.parameters["ACQUIRE_CYCLES"])
        self.check(again is not None and run.levels["band"] == band and not run.status["lol"],
                   f"back at 90 degrees: locked again after {again} cycles in band {run.levels['band']} ({run.status})")
        self.notes.append(f"back at 90 degrees: locked again {again} cycles later")


@cocotb.test()
async def logic_cases(dut):
    spec, cases = bench.load(os.environ.get(bench.CASES_ENV, bench.CASES))
    parameters = bench.rtl_parameters()
    results = []
    for case in cases:
        runner = Case(dut, spec, case, parameters)
        entry = {"name": case["name"], "kind": case["kind"], "miss": case.get("miss"), "completed": False}
        try:
            await runner.reset()
            await getattr(runner, f"kind_{case['kind']}")()
            entry["completed"] = True
        except Exception:
            entry["error"] = traceback.format_exc()
            dut._log.error("%s crashed:\n%s", case["name"], entry["error"])
        entry["failures"] = runner.failures
        entry["notes"] = runner.notes
        entry["figures"] = runner.figures
        entry["cycles"] = runner.run.cycles
        results.append(entry)
        with open(os.environ[RESULT_ENV], "w") as stream:
            json.dump({"cases": results}, stream, indent=1)
