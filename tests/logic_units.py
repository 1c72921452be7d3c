"""Unit tests of the controller in Icarus under cocotb: registers, counters, search, lock checks, watchdog."""

import json
import math
import os

import cocotb
from cocotb.handle import Force, Release
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from benches.logic import RESULT_ENV
from benches.logic.drive import (BAND_MANUAL, CP_MANUAL, ENABLE, PERIOD_PS, TRACK_ENABLE, Oscillator, Ports,
                                 band_of, start)

IDLE, START, SETTLE, COUNT, DECIDE, ACQUIRE, LOCKED, FAIL, REF_WAIT = range(9)
SETTLE_CYCLES = 128
PRESET_CYCLES, COUNT_CYCLES, HOLDOFF_CYCLES, ACQUIRE_CYCLES = 256, 256, 8192, 2048
TARGET, END_TOLERANCE = 32, 2
FAST_HOLD_CYCLES, LOCK_CYCLES, WINDOW_CYCLES = 64, 64, 4
# the FB_MON check while locked counts over 512 cycles against 64, whatever the search's count
MONITOR_CYCLES = 512
LOCKED_PERIOD_PS = 8 * PERIOD_PS
# lead of V over R at the window's edges, where PD's mean crosses 9/14 and 5/14 of VDD
WINDOW_DEG = (180 * 5 / 14, 180 * 9 / 14)
RESULTS = {}


class Checks:
    def __init__(self, dut, name):
        self.dut = dut
        self.failures = RESULTS.setdefault(name, [])

    def __call__(self, condition, message):
        if not condition:
            self.dut._log.error(message)
            self.failures.append(message)
        return condition


def save():
    with open(os.environ[RESULT_ENV], "w") as stream:
        json.dump(RESULTS, stream, indent=1)


def state(dut):
    return int(dut.state.value)


async def until(ports, condition, limit):
    """Rising edges until condition() holds, at most limit; returns the count or None."""
    for count in range(limit):
        if condition():
            return count
        await RisingEdge(ports.dut.REF)
    return count + 1 if condition() else None


def table_period(ratio=1.09, vmid_band0=1.87e9, n=16, scale=1.0):
    """FB_MON period (ps) of band b at VMID, from a geometric bank."""
    return lambda band: round(8 * n / (vmid_band0 * scale * ratio ** band) * 1e12)


def expected_count(period_ps):
    return COUNT_CYCLES * PERIOD_PS / period_ps


class Locked:
    """FB_MON at the search table until ACQUIRE, then at exactly eight reference periods, V leading R by
    theta degrees."""

    def __init__(self, dut, period_ps, theta=90.0):
        self.dut, self.period_ps, self.override, self.theta = dut, period_ps, None, theta

    def __call__(self, band):
        if self.override is not None:
            return self.override
        if state(self.dut) in (ACQUIRE, LOCKED):
            return LOCKED_PERIOD_PS
        return self.period_ps(band)


class Bench:
    """One clock, one oscillator and the window comparators for a whole cocotb test; the plant can be
    swapped."""

    def __init__(self, dut):
        self.dut = dut
        self.ports = Ports(dut)
        self.plant = lambda band: None
        self.oscillator = Oscillator(dut, lambda band: self.plant(band))
        start(self.ports.clock())
        start(self.oscillator.run())
        start(self.window())

    def window_levels(self):
        """(WIN_HI, WIN_LO) from the plant's phase, as the window detector would give them."""
        dut = self.dut
        # the detector's reset holds PD at VDD
        if not dut.RSTB.value.is_resolvable or not int(dut.RSTB.value):
            return 1, 0
        period = self.plant(band_of(dut.BAND_T.value)) if self.oscillator.running() else None
        if period is None:
            return 1, 0
        theta = getattr(self.plant, "theta", None)
        if theta is None:
            # a frequency error leaves PD at a rail: low when V runs fast, high when it runs slow
            return int(period >= LOCKED_PERIOD_PS), int(period < LOCKED_PERIOD_PS)
        return int(theta < WINDOW_DEG[0]), int(theta > WINDOW_DEG[1])

    async def window(self):
        while True:
            await FallingEdge(self.dut.REF)
            self.dut.WIN_HI.value, self.dut.WIN_LO.value = self.window_levels()

    async def bring_up(self, plant, control=ENABLE | TRACK_ENABLE, n=16):
        self.plant = lambda band: None
        await self.ports.reset()
        self.plant = plant
        self.dut.LOCK.value = 1
        await self.ports.write("DIV_N", n)
        await self.ports.write("CTRL", control)
        return self.ports


async def to_locked(ports, check, limit=8000):
    waited = await until(ports, lambda: state(ports.dut) == LOCKED, limit)
    check(waited is not None, f"no lock within {limit} cycles")
    await ports.wait(4)


@cocotb.test()
async def registers(dut):
    check = Checks(dut, "registers")
    ports = Bench(dut).ports
    await ports.reset()

    # reset values
    for name, value in (("CTRL", 0), ("DIV_N", 16), ("CP_CODE", 16), ("BAND", 8), ("STATUS", 0), ("COUNT", 0)):
        read = await ports.read(name)
        check(read == value, f"{name} reads {read} after reset, not {value}")
    for address in (6, 7):
        await FallingEdge(dut.REF)
        dut.reg_addr.value = address
        await ports.wait(2)
        check(int(dut.reg_rdata.value) == 0, f"address {address} reads {int(dut.reg_rdata.value)}")

    # CTRL without enable stays idle
    await ports.write("CTRL", BAND_MANUAL | CP_MANUAL | TRACK_ENABLE)
    check(await ports.read("CTRL") == 14, "CTRL does not read back 14")
    await ports.wait(4)
    check(int(dut.BIAS_EN.value) == 0 and int(dut.PRESET.value) == 1, "outputs left idle without enable")
    await ports.write("CTRL", 0)

    # DIV_N: legal values kept, others refused with bad_n
    for value in (12, 20, 13):
        await ports.write("DIV_N", value)
        read = await ports.read("DIV_N")
        check(read == value and int(dut.DIV_N.value) == value, f"DIV_N {value} reads {read}")
    for value in (0, 11, 21, 31, 44, 255):
        await ports.write("DIV_N", value)
        status = await ports.status()
        read = await ports.read("DIV_N")
        check(status["bad_n"], f"DIV_N {value} does not set bad_n")
        check(read == 13 and int(dut.DIV_N.value) == 13, f"DIV_N {value} replaced 13 with {read}")
    await ports.write("DIV_N", 18)
    check(not (await ports.status())["bad_n"], "a legal DIV_N does not clear bad_n")

    # CP_CODE follows N unless cp_manual, and a manual value is clamped
    await ports.write("CP_CODE", 5)
    await ports.wait(2)
    check(int(dut.CP_CODE.value) == 18, f"CP_CODE {int(dut.CP_CODE.value)} without cp_manual, N = 18")
    await ports.write("CTRL", CP_MANUAL)
    for value, clamped in ((5, 12), (0, 12), (25, 20), (255, 20), (17, 17), (12, 12), (20, 20)):
        await ports.write("CP_CODE", value)
        await ports.wait(2)
        read = await ports.read("CP_CODE")
        check(int(dut.CP_CODE.value) == clamped and read == clamped,
              f"manual CP_CODE {value} gives {int(dut.CP_CODE.value)} (reads {read}), not {clamped}")

    # BAND: the override only with band_manual
    await ports.write("BAND", 11)
    await ports.wait(2)
    check(band_of(dut.BAND_T.value) == 8 and await ports.read("BAND") == 8, "BAND override used without band_manual")
    await ports.write("CTRL", BAND_MANUAL)
    await ports.wait(2)
    check(band_of(dut.BAND_T.value) == 11 and await ports.read("BAND") == 11, "BAND override not used")
    for band in (0, 15, 3):
        await ports.write("BAND", band)
        await ports.wait(2)
        check(band_of(dut.BAND_T.value) == band, f"BAND_T decodes {band_of(dut.BAND_T.value)}, not {band}")

    # STATUS and COUNT are read only
    await ports.write("STATUS", 0x3F)
    check(await ports.read("STATUS") == 0, "STATUS took a write")
    await ports.write("COUNT", 0x55)
    check(await ports.read("COUNT") == 0, "COUNT took a write")
    save()


@cocotb.test()
async def fb_count(dut):
    check = Checks(dut, "fb_count")
    bench = Bench(dut)
    for counts in (20.0, 31.7, 32.0, 50.0):
        period = round(COUNT_CYCLES * PERIOD_PS / counts)
        ports = await bench.bring_up(lambda band: period)
        seen = []
        while len(seen) < 3:
            await FallingEdge(dut.REF)
            if state(dut) == COUNT and int(dut.timer.value) == COUNT_CYCLES - 1:
                seen.append(int(dut.count_final.value))
        low, high = int(counts), int(counts) + (counts != int(counts))
        check(all(low - 1 <= count <= high + 1 for count in seen) and max(seen) - min(seen) <= 1,
              f"FB_MON at {counts} per window counted {seen}")
    save()


def measured(count):
    return {math.floor(count), math.ceil(count)}


def certain_choice(counts):
    """The band that every count the search can measure leads to, or None where a count's resolution decides."""
    best = min(counts, key=lambda band: abs(counts[band] - TARGET))
    worst = max(abs(c - TARGET) for c in measured(counts[best]))
    for other in (best - 1, best + 1):
        if other in counts and min(abs(c - TARGET) for c in measured(counts[other])) <= worst:
            return None
    distances = {abs(c - TARGET) for c in measured(counts[best])}
    if min(distances) <= END_TOLERANCE < max(distances):
        return None
    return best


@cocotb.test()
async def band_search(dut):
    check = Checks(dut, "band_search")
    bench = Bench(dut)
    bands = range(16)
    searches = decide_steps = 0
    for scale in (1.0, 0.97, 1.03, 1.06, 0.91, 0.62, 0.58, 0.55, 0.45, 1.62, 1.75, 1.95, 2.2, 0.985, 1.045):
        for n in (12, 16, 20):
            period = table_period(n=n, scale=scale)
            counts = {band: expected_count(period(band)) for band in bands}
            best = certain_choice(counts)
            if best is None:
                continue
            ports = await bench.bring_up(period, n=n)
            searches += 1
            windows = 0
            band, counted, fast = None, None, 0
            for _ in range(8000):
                await FallingEdge(dut.REF)
                windows += state(dut) == COUNT and int(dut.timer.value) == 0
                if state(dut) == COUNT and int(dut.timer.value) == COUNT_CYCLES - 1:
                    counted = band_of(dut.BAND_T.value)
                if band_of(dut.BAND_T.value) != band:
                    band, fast = band_of(dut.BAND_T.value), 0
                fast += int(dut.BAND_FAST.value)
                if state(dut) in (ACQUIRE, FAIL):
                    break
            for _ in range(3):
                await FallingEdge(dut.REF)
                fast += int(dut.BAND_FAST.value)
            status = await ports.status()
            label = f"N = {n}, scale {scale}"
            if abs(counts[best] - TARGET) > END_TOLERANCE:
                check(status["cal_fail"] and not status["cal_done"], f"{label}: no cal_fail ({status})")
                check(int(dut.PRESET.value) == 1 and int(dut.CP_EN.value) == 0, f"{label}: loop closed after cal_fail")
            else:
                check(status["cal_done"] and not status["cal_fail"], f"{label}: search ended with {status}")
                check(band == best, f"{label}: band {band}, nearest is {best}")
                # BAND_FAST stays high for the hold after the last band change, exactly so when DECIDE made it
                check(fast == FAST_HOLD_CYCLES or fast == FAST_HOLD_CYCLES + SETTLE_CYCLES + COUNT_CYCLES + 1,
                      f"{label}: BAND_FAST high {fast} cycles after the last band change")
                decide_steps += fast == FAST_HOLD_CYCLES
            # band 15 kept ends the search without a neighbour count
            allowed = {4 if count < TARGET else 5 for count in measured(counts[15])}
            check(windows in allowed, f"{label}: {windows} count windows")
            # COUNT holds the search's last count, which was made in the band then in use
            count = await ports.read("COUNT")
            check(count == int(dut.last_count.value) and count in measured(counts[counted]),
                  f"{label}: COUNT reads {count} for band {counted}, which counts {counts[counted]:.2f}")
    check(searches == 30, f"{searches} searches ran, not 30")
    check(decide_steps >= 3, f"only {decide_steps} searches changed the band in DECIDE")
    save()


@cocotb.test()
async def start_up(dut):
    check = Checks(dut, "start_up")
    bench = Bench(dut)
    ports = await bench.bring_up(Locked(dut, table_period()))
    history = []
    for _ in range(4000):
        await FallingEdge(dut.REF)
        history.append({name: int(getattr(dut, name).value)
                        for name in ("BIAS_EN", "PRESET", "CP_EN", "RSTB", "DIV_RSTB", "BAND_FAST")})
        if state(dut) == LOCKED:
            break
    preset_cycles = sum(1 for levels in history if levels["BIAS_EN"] and levels["PRESET"])
    held = [i for i, levels in enumerate(history) if levels["BIAS_EN"] and not levels["DIV_RSTB"]]
    check(len(held) == PRESET_CYCLES and held == list(range(held[0], held[0] + PRESET_CYCLES)),
          f"DIV_RSTB low for {len(held)} cycles after BIAS_EN rose, not the preset's {PRESET_CYCLES}")
    check(all(levels["DIV_RSTB"] for levels in history[held[-1] + 1:]), "DIV_RSTB fell again after the preset")
    release = next((i for i, levels in enumerate(history) if levels["BIAS_EN"] and not levels["PRESET"]), None)
    check(release is not None, "PRESET never released")
    check(preset_cycles >= PRESET_CYCLES + 4 * (SETTLE_CYCLES + COUNT_CYCLES), f"PRESET held {preset_cycles} cycles")
    before = history[:release]
    check(all(not levels["CP_EN"] and not levels["RSTB"] for levels in before), "pump or detector on before release")
    check(sum(levels["BAND_FAST"] for levels in before) >= len(before) - 4, "BAND_FAST low during the search")
    after = history[release:]
    check(all(levels["CP_EN"] and levels["RSTB"] and not levels["BAND_FAST"] for levels in after),
          "pump, detector or BAND_FAST wrong after release")
    await ports.wait(4)
    check((await ports.status())["locked"], "not locked with LOCK high")

    # Lock needs 64 clean cycles, so a dip every 40 ends in the acquisition time-out
    await ports.write("CTRL", 0)
    await ports.write("CTRL", BAND_MANUAL | ENABLE)
    await until(ports, lambda: state(dut) == ACQUIRE, 400)

    async def dips():
        while True:
            await ports.wait(40)
            await Timer(1500, unit="ps")
            dut.LOCK.value = 0
            await Timer(200, unit="ps")
            dut.LOCK.value = 1
    task = start(dips())
    waited = await until(ports, lambda: state(dut) != ACQUIRE, ACQUIRE_CYCLES + 10)
    task.cancel()
    status = await ports.status()
    check(waited is not None and waited >= ACQUIRE_CYCLES - 10, f"acquisition left after {waited} cycles")
    check(state(dut) == START and status["lol"] and not status["locked"], f"time-out gave {status}")

    # band_manual locks straight from the preset, without a search
    waited = await until(ports, lambda: state(dut) == LOCKED, PRESET_CYCLES + 100)
    check(waited is not None and not (await ports.status())["cal_done"], "band_manual did not lock without a search")

    # enable low returns to idle and clears the sticky bits
    await ports.write("CTRL", 0)
    await ports.wait(4)
    check(int(dut.BIAS_EN.value) == 0 and int(dut.PRESET.value) == 1 and int(dut.CP_EN.value) == 0,
          "outputs not idle after enable low")
    check(await ports.read("STATUS") == 0, "STATUS not cleared by enable low")
    save()


@cocotb.test()
async def loss_of_lock(dut):
    check = Checks(dut, "loss_of_lock")
    bench = Bench(dut)
    plant = Locked(dut, table_period())
    ports = await bench.bring_up(plant, control=ENABLE | BAND_MANUAL)
    await to_locked(ports, check)

    async def dips(count, spacing):
        for _ in range(count):
            await RisingEdge(dut.REF)
            await Timer(1700, unit="ps")
            dut.LOCK.value = 0
            await Timer(150, unit="ps")
            dut.LOCK.value = 1
            await ports.wait(spacing - 1)

    await dips(3, 5)
    await ports.wait(24)
    check(state(dut) == LOCKED, "three short dips in 16 cycles broke lock")
    await dips(4, 7)
    await ports.wait(24)
    check(state(dut) == LOCKED, "four dips spread over 22 cycles broke lock")
    await dips(4, 4)
    await ports.wait(4)
    status = await ports.status()
    check(state(dut) != LOCKED and status["lol"] and not status["locked"], f"four dips in 16 cycles gave {status}")

    # FB_MON count more than one away from 64
    for counts, lost in ((64.6, False), (63.4, False), (66.4, True), (61.6, True)):
        await ports.write("CTRL", 0)
        await ports.write("CTRL", ENABLE | BAND_MANUAL)
        plant.override = None
        await to_locked(ports, check)
        plant.override = round(MONITOR_CYCLES * PERIOD_PS / counts)
        waited = await until(ports, lambda: state(dut) != LOCKED, 3 * MONITOR_CYCLES)
        check((waited is not None) == lost, f"FB_MON at {counts} per window: lock lost {waited is not None}")
        if lost:
            check((await ports.status())["lol"], f"FB_MON at {counts}: lol not set")
    save()


@cocotb.test()
async def drift_tracking(dut):
    check = Checks(dut, "drift_tracking")
    bench = Bench(dut)
    plant = Locked(dut, table_period())
    ports = await bench.bring_up(plant)
    await to_locked(ports, check)
    band = band_of(dut.BAND_T.value)

    async def hold(name, cycles):
        await FallingEdge(dut.REF)
        getattr(dut, name).value = 1
        await ports.wait(cycles)
        await FallingEdge(dut.REF)
        getattr(dut, name).value = 0

    await hold("VT_HI", 15)
    await ports.wait(8)
    check(band_of(dut.BAND_T.value) == band, "VT_HI for 15 cycles stepped the band")

    for name, step in (("VT_HI", 1), ("VT_LO", -1)):
        steps = []
        start_band = band_of(dut.BAND_T.value)
        await FallingEdge(dut.REF)
        getattr(dut, name).value = 1
        for cycle in range(2 * HOLDOFF_CYCLES + 100):
            await FallingEdge(dut.REF)
            if band_of(dut.BAND_T.value) != start_band + step * len(steps):
                steps.append(cycle)
                check(int(dut.BAND_FAST.value) == 0, f"{name}: BAND_FAST high on a tracking step")
        getattr(dut, name).value = 0
        check(len(steps) == 3 and band_of(dut.BAND_T.value) == start_band + 3 * step,
              f"{name}: steps at {steps}, band {start_band} to {band_of(dut.BAND_T.value)}")
        if len(steps) == 3:
            check(16 <= steps[0] <= 22, f"{name}: first step after {steps[0]} cycles")
            for first, second in zip(steps, steps[1:]):
                check(HOLDOFF_CYCLES + 16 <= second - first <= HOLDOFF_CYCLES + 22,
                      f"{name}: steps {second - first} cycles apart")
        check(state(dut) == LOCKED, f"{name}: lock lost while tracking")
        await ports.wait(HOLDOFF_CYCLES + 10)

    # no steps with tracking off or a manual band
    for control in (ENABLE, ENABLE | TRACK_ENABLE | BAND_MANUAL):
        await ports.write("CTRL", 0)
        await ports.write("CTRL", control)
        plant.override = None
        await to_locked(ports, check)
        band = band_of(dut.BAND_T.value)
        await hold("VT_HI", 64)
        await ports.wait(8)
        check(band_of(dut.BAND_T.value) == band, f"CTRL {control:#x}: VT_HI stepped the band")
    save()


@cocotb.test()
async def watchdog(dut):
    check = Checks(dut, "watchdog")
    bench = Bench(dut)
    plant = Locked(dut, table_period())
    ports = await bench.bring_up(plant, control=ENABLE | BAND_MANUAL)
    await to_locked(ports, check)

    # no false alarm at the slowest and fastest FB_MON while REF runs
    for period in (106000, 10400):
        plant.override = period
        for _ in range(40):
            await ports.wait(100)
            check(int(dut.fb_domain.ref_lost.value) == 0, f"ref_lost with REF running, FB_MON period {period} ps")
    plant.override = None
    await ports.write("CTRL", 0)
    await ports.write("CTRL", ENABLE | BAND_MANUAL)
    await to_locked(ports, check)

    # REF stopped for 10 us while FB_MON runs on
    ports.running = False
    await Timer(10, unit="us")
    check(int(dut.fb_domain.ref_lost.value) == 1, "REF stopped 10 us without ref_lost")
    ports.running = True
    await ports.wait(8)
    status = await ports.status()
    check(status["ref_lost"] and not status["locked"] and state(dut) == REF_WAIT,
          f"after REF returns: {status}, state {state(dut)}")
    waited = await until(ports, lambda: state(dut) == LOCKED, 1000)
    check(waited is not None, "no new lock after REF returned")
    check(int(dut.fb_domain.ref_lost.value) == 0, "watchdog still set after lock")
    save()


@cocotb.test()
async def new_n(dut):
    check = Checks(dut, "new_n")
    bench = Bench(dut)
    plant = Locked(dut, table_period())
    ports = await bench.bring_up(plant, control=ENABLE | BAND_MANUAL)
    await to_locked(ports, check)
    await ports.write("DIV_N", 16)
    await ports.wait(4)
    check(state(dut) == LOCKED, "rewriting the same N broke lock")
    await ports.write("DIV_N", 21)
    await ports.wait(4)
    check(state(dut) == LOCKED and int(dut.DIV_N.value) == 16, "an illegal N broke lock or changed DIV_N")
    await ports.write("DIV_N", 17)
    await ports.wait(4)
    check(state(dut) == START and int(dut.PRESET.value) == 1, "a new N did not restart from the preset")
    check(int(dut.CP_CODE.value) == 17, f"CP_CODE {int(dut.CP_CODE.value)} after N = 17")
    save()


@cocotb.test()
async def divider_reset(dut):
    check = Checks(dut, "divider_reset")
    bench = Bench(dut)
    plant = Locked(dut, table_period())
    ports = await bench.bring_up(plant, control=ENABLE | BAND_MANUAL)

    # the preset holds the divider, so FB_MON stays still
    await until(ports, lambda: int(dut.BIAS_EN.value) == 1, 10)
    edges, level = bench.oscillator.edges, int(dut.FB_MON.value)
    for _ in range(PRESET_CYCLES - 2):
        await FallingEdge(dut.REF)
        check(int(dut.DIV_RSTB.value) == 0, "DIV_RSTB high during the preset")
    check(bench.oscillator.edges == edges and int(dut.FB_MON.value) == level, "FB_MON moved during the preset")
    await until(ports, lambda: state(dut) == SETTLE, 8)
    await ports.wait(SETTLE_CYCLES)
    check(bench.oscillator.edges > edges + 5, "FB_MON did not start after the preset")
    await to_locked(ports, check)

    # DIV_RSTB held low while locked stops FB_MON, and releasing it starts it again
    await FallingEdge(dut.REF)
    dut.DIV_RSTB.value = Force(0)
    await ports.wait(2)
    edges, level = bench.oscillator.edges, int(dut.FB_MON.value)
    await ports.wait(200)
    check(bench.oscillator.edges == edges and int(dut.FB_MON.value) == level, "FB_MON moved with DIV_RSTB held low")
    dut.DIV_RSTB.value = Release()
    await ports.wait(40)
    check(int(dut.DIV_RSTB.value) == 1 and bench.oscillator.edges >= edges + 4,
          f"FB_MON gave {bench.oscillator.edges - edges} rises in 40 cycles after the release")
    save()


@cocotb.test()
async def lock_window(dut):
    check = Checks(dut, "lock_window")
    bench = Bench(dut)
    plant = Locked(dut, table_period(), theta=60.0)
    ports = await bench.bring_up(plant, control=ENABLE | BAND_MANUAL)

    # outside the window lock never counts, and ACQUIRE ends in its time-out
    await until(ports, lambda: state(dut) == ACQUIRE, PRESET_CYCLES + 10)
    waited = await until(ports, lambda: state(dut) != ACQUIRE, ACQUIRE_CYCLES + 10)
    status = await ports.status()
    check(waited is not None and waited >= ACQUIRE_CYCLES - 10 and not status["locked"] and status["lol"],
          f"60 degrees: left ACQUIRE after {waited} cycles with {status}")

    # inside, lock comes after the lock count and the synchroniser
    for theta in (70.0, 110.0):
        plant.theta = theta
        await ports.write("CTRL", 0)
        await ports.write("CTRL", ENABLE | BAND_MANUAL)
        await until(ports, lambda: state(dut) == ACQUIRE, PRESET_CYCLES + 10)
        waited = await until(ports, lambda: state(dut) == LOCKED, ACQUIRE_CYCLES)
        check(waited is not None and LOCK_CYCLES <= waited <= LOCK_CYCLES + 4,
              f"{theta} degrees: locked {waited} cycles into ACQUIRE")

    # outside for WINDOW_CYCLES - 1 cycles keeps lock, for WINDOW_CYCLES clears it and keeps the band
    plant.theta = 90.0
    band = band_of(dut.BAND_T.value)
    for theta in (130.0, 50.0):
        for cycles, lost in ((WINDOW_CYCLES - 1, False), (WINDOW_CYCLES, True)):
            await to_locked(ports, check)
            await ports.wait(8)
            plant.theta = theta
            await ports.wait(cycles)
            plant.theta = 90.0
            left = await until(ports, lambda: state(dut) != LOCKED, 8)
            status = await ports.status()
            label = f"{theta} degrees for {cycles} cycles"
            check((left is not None) == lost, f"{label}: lock lost {left is not None}")
            if lost:
                check(state(dut) == ACQUIRE and not status["locked"] and not status["lol"]
                      and band_of(dut.BAND_T.value) == band and int(dut.CP_EN.value) == 1,
                      f"{label}: state {state(dut)}, {status}, band {band_of(dut.BAND_T.value)}")
    save()

