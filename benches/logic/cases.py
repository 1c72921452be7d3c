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
from benches.logic.drive import ADDRESS, ENABLE, TRACK_ENABLE, band_of, outputs, status_of
from model.event import Loop

PERIOD_PS = 4000
LOCK_DIP_PS = (1000, 1300)
INPUTS_PS = 3900
ADDRESS_PS = 2500
RELEASE_PS = 500


class Closed:
    """REF, FB_MON, LOCK, VT_HI and VT_LO from a model Loop (or a stand-in), set from the RTL's outputs."""

    def __init__(self, dut, spec, case):
        self.dut = dut
        self.plant = bench.make_plant(spec, case.get("scale", 1.0))
        self.temp = 27.0
        self.ramp = 0.0              # drift coordinate per cycle
        self.events = []
        self.order = 0
        self.address = "STATUS"
        self.writes = deque()
        self.writing = False
        self.applied = "STATUS"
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
        levels = self.levels or {"DIV_N": 16, "CP_CODE": 16, "band": 8, "BAND_FAST": 0, "PRESET": 1, "CP_EN": 0}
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

        self.cycle = self.source.cycle(bench.controls(self.levels), temp=self.temp)
        self.temp += self.ramp
        for rise in self.cycle.fb_mon_rises:
            offset = min(max(round((rise - self.model_time) * 1e12), 1), PERIOD_PS - 1)
            self.fb_rise(start + offset)
        self.model_time = self.cycle.time

        self.at(start + PERIOD_PS // 2, self.set("REF", 0))
        if self.cycle.lock_low:
            self.at(start + LOCK_DIP_PS[0], self.set("LOCK", 0))
            self.at(start + LOCK_DIP_PS[1], self.set("LOCK", self.cycle.lock))
        self.at(start + INPUTS_PS, self.set("LOCK", self.cycle.lock))
        self.at(start + INPUTS_PS, self.set("VT_HI", self.cycle.vt_hi))
        self.at(start + INPUTS_PS, self.set("VT_LO", self.cycle.vt_lo))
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
        while when < start + duration_ps:
            self.fb_rise(when)
            when += period
        await self.run_events(start + duration_ps)
        self.start_model(vtune)


class Case:
    def __init__(self, dut, spec, case, parameters):
        self.dut = dut
        self.case = case
        self.parameters = parameters
        self.failures = []
        self.notes = []
        self.run = Closed(dut, spec, case)

    def check(self, condition, message):
        if not condition:
            self.dut._log.error("%s: %s", self.case["name"], message)
            self.failures.append(message)
        return condition

    @property
    def lock_limit(self):
        p = self.parameters
        return p["PRESET_CYCLES"] + 5 * (16 + p["COUNT_CYCLES"]) + p["ACQUIRE_CYCLES"] + 1000

    async def reset(self):
        dut, run = self.dut, self.run
        await Timer(1, unit="ps")
        for name in ("REF", "FB_MON", "LOCK", "VT_HI", "VT_LO", "reg_we", "reg_wdata"):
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

    async def lock(self, n, band):
        """Enable at N and wait for lock, checking the start-up on the way."""
        run = self.run
        seen = {"preset": 0, "open": True, "ever_locked": False}

        def start_up(run):
            levels = run.levels
            if levels["BIAS_EN"] and levels["PRESET"]:
                seen["preset"] += 1
                seen["open"] &= not levels["CP_EN"] and not levels["RSTB"]
        run.watchers.append(start_up)
        await self.enable(n)
        waited = await run.until(run.locked, self.lock_limit)
        run.watchers.remove(start_up)
        if not self.check(waited is not None, f"no lock within {self.lock_limit} cycles ({run.status})"):
            return False
        status, levels = run.status, run.levels
        self.notes.append(f"locked at N {n} in band {levels['band']} {waited} cycles after enable, "
                          f"VTUNE {run.cycle.vtune:.3f} V")
        self.check(seen["preset"] >= self.parameters["PRESET_CYCLES"], f"PRESET held only {seen['preset']} cycles")
        self.check(seen["open"], "pump or detector enabled while PRESET was high")
        self.check(status["cal_done"] and not status["cal_fail"] and not status["lol"], f"status at lock {status}")
        self.check(levels["band"] == band, f"locked in band {levels['band']}, expected {band}")
        self.check(levels["DIV_N"] == n and levels["CP_CODE"] == n,
                   f"DIV_N {levels['DIV_N']} and CP_CODE {levels['CP_CODE']} at N {n}")
        self.check(not levels["BAND_FAST"] and not levels["PRESET"] and levels["CP_EN"] and levels["RSTB"],
                   f"outputs at lock {levels}")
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
            if steps and run.cycles - steps[-1] == 1500 and (run.cycle.vt_hi if direction > 0 else run.cycle.vt_lo):
                problems.add(f"VTUNE not back inside the window 6 us after the step to band {band[-1]}")
        run.watchers.append(watch)
        await run.until(lambda: len(steps) >= case["steps"], case["steps"] * (holdoff + 6000))
        run.ramp = 0.0
        await run.cycles_of(1600)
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
                         ("BIAS_EN", "PRESET", "CP_EN", "RSTB", "BAND_FAST", "DIV_N", "CP_CODE", "BAND_T")})
        start = get_sim_time("ps")
        run.at(start + PERIOD_PS + LOCK_DIP_PS[1], assert_reset)
        run.at(start + PERIOD_PS + LOCK_DIP_PS[1] + 10, look)
        await run.cycles_of(5)
        expected = {"BIAS_EN": "0", "PRESET": "1", "CP_EN": "0", "RSTB": "0", "BAND_FAST": "0",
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
        entry["cycles"] = runner.run.cycles
        results.append(entry)
        with open(os.environ[RESULT_ENV], "w") as stream:
            json.dump({"cases": results}, stream, indent=1)
