"""The ramp in cocotb: the controller acquires at the cold end, then the model is taken to the hot end
and back while the controller tracks, one model cycle per reference cycle. Last, the band override
steps the band up and back at the cold end."""

import json
import os
import time
import traceback

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge, Timer

from benches.logic import RESULT_ENV
from benches.logic.drive import ADDRESS, BAND_MANUAL, ENABLE, TRACK_ENABLE, band_of
from benches.ramp import plant as plants
from model.event import Controls, Loop

SETTINGS_ENV = "VESRA_RAMP_SETTINGS"
PERIOD_PS = 4000
RESET_CYCLES = 8
LOCK_LIMIT = 12000
STATUS_LOCKED = 1
FB_EARLIEST_PS = 3
# one cycle in this many has its model step timed
SAMPLE = 64


def controls_of(word):
    """Model controls from ramp_top's out_word (vesra_ctrl_cosim's packing, DIV_RSTB at bit 3).

    A band change while PRESET holds the loop open is taken at once. The model glides only on a change
    of band, so the band 0 of reset would otherwise still be gliding when the search raises BAND_FAST.
    """
    preset = bool((word >> 1) & 1)
    return Controls(n=(word >> 4) & 31, cp_code=(word >> 9) & 31, band=band_of((word >> 14) & 0x7FFF),
                    band_fast=bool((word >> 29) & 1) or preset, preset=preset, cp_en=bool((word >> 2) & 1),
                    div_rstb=bool((word >> 3) & 1))


class Ramp:
    def __init__(self, dut, settings):
        self.dut = dut
        self.settings = settings
        self.plant, self.glide = plants.make_plant(settings)
        self.window = plants.make_window(settings)
        ramp = settings["ramp"]
        self.cold, self.hot = float(ramp["cold"]), float(ramp["hot"])
        self.per_cycle = float(ramp["degrees_per_us"]) * PERIOD_PS * 1e-6
        self.hold = int(ramp["hold_cycles"])
        self.n = int(ramp["n"])
        self.step_wait = int(ramp["step_wait_cycles"])
        self.each_way = int(round((self.hot - self.cold) / self.per_cycle))
        size = LOCK_LIMIT + self.hold + 2 * self.each_way + 2 * self.step_wait + 64
        self.record = {
            "temp": np.zeros(size), "error": np.zeros(size, dtype=np.float32), "rises": np.zeros(size, dtype=np.int8),
            "locked": np.zeros(size, dtype=np.int8), "band": np.zeros(size, dtype=np.int8),
            "vtune": np.zeros(size, dtype=np.float32), "lol": np.zeros(size, dtype=np.int8),
        }
        self.count = 0
        self.temp = self.cold
        self.loop = Loop(self.plant, Controls(n=self.n, cp_code=self.n, band=8, preset=True, cp_en=False),
                         vtune=float(settings["vmid"]), temp=self.temp)
        self.word = None
        self.controls = None
        self.band = None
        self.status = 0
        self.last_fb = None
        self.fb_high = 4000
        self.model_time = 0.0
        self.model_cpu = 0.0
        self.sampled = 0
        self.cycles = 0

    async def cycle(self, recording=True):
        """One reference cycle from just after a REF rise to just after the next."""
        dut = self.dut
        word = dut.out_word.value & 0xFFFFFFFF
        self.status = word >> 30
        if word & ((1 << 30) - 1) != self.word:
            self.word = word & ((1 << 30) - 1)
            controls = controls_of(word)
            if self.band is not None and controls.band != self.band:
                self.glide.direction = 1 if controls.band > self.band else -1
                self.glide.temp = self.temp
            self.band = controls.band
            self.controls = controls

        self.cycles += 1
        if self.cycles % SAMPLE:
            cycle = self.loop.cycle(self.controls, temp=self.temp)
        else:
            start = time.process_time()
            cycle = self.loop.cycle(self.controls, temp=self.temp)
            self.model_cpu += time.process_time() - start
            self.sampled += 1
        # RSTB equals CP_EN, and the detector's reset holds PD at VDD
        pd = cycle.pd_mean if self.controls.cp_en else 1.0
        win_hi, win_lo = self.window.sample(pd, cycle.time - self.model_time)
        bits = (int(cycle.lock) | int(cycle.lock_low) << 1 | int(cycle.vt_hi) << 2 | int(cycle.vt_lo) << 3
                | int(win_hi) << 30 | int(win_lo) << 31)
        for rise in cycle.fb_mon_rises:
            offset = min(max(round((rise - self.model_time) * 1e12), FB_EARLIEST_PS), PERIOD_PS - 1)
            when = self.model_time + offset * 1e-12
            if self.last_fb is not None:
                self.fb_high = min(max(round((when - self.last_fb) * 0.125e12), 1), 0x3FFF)
            self.last_fb = when
            bits |= offset << 4 | self.fb_high << 16
        self.model_time = cycle.time
        # cycle_in is a signed 32-bit integer
        dut.cycle_in.value = bits - (1 << 32) if bits >> 31 else bits

        if recording:
            k = self.count
            record = self.record
            record["temp"][k] = self.temp
            record["error"][k] = cycle.phase_error_deg
            record["rises"][k] = len(cycle.v_rises)
            record["locked"][k] = self.status & STATUS_LOCKED
            record["lol"][k] = (self.status >> 1) & 1
            record["band"][k] = self.band
            record["vtune"][k] = cycle.vtune
            self.count += 1
        await Timer(PERIOD_PS, unit="ps")

    async def write(self, name, value, recording=False):
        dut = self.dut
        dut.reg_addr.value = ADDRESS[name]
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await self.cycle(recording)
        dut.reg_we.value = 0
        dut.reg_addr.value = ADDRESS["STATUS"]
        await self.cycle(recording)
        await self.cycle(recording)

    async def steps(self, wait):
        """The band one up (one down from band 15) and back by the override, wait cycles after each."""
        band = self.band
        other = band + 1 if band < 15 else band - 1
        await self.write("BAND", band, True)
        await self.write("CTRL", ENABLE | BAND_MANUAL | TRACK_ENABLE, True)
        for target in (other, band):
            await self.write("BAND", target, True)
            for _ in range(wait):
                await self.cycle()
        await self.write("CTRL", ENABLE | TRACK_ENABLE, True)

    async def run(self):
        dut = self.dut
        dut.cycle_in.value = 0
        dut.RST_N.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = ADDRESS["STATUS"]
        dut.reg_wdata.value = 0
        await RisingEdge(dut.REF)
        await Timer(1, unit="ps")
        for _ in range(RESET_CYCLES):
            await self.cycle(False)
        dut.RST_N.value = 1
        for _ in range(RESET_CYCLES):
            await self.cycle(False)
        await self.write("DIV_N", self.n)
        await self.write("CTRL", ENABLE | TRACK_ENABLE)

        # acquire at the cold end
        start = self.count
        while not self.status & STATUS_LOCKED:
            if self.count - start >= LOCK_LIMIT:
                return {"locked": False, "cycles": self.count, "band": self.band}
            await self.cycle()
        lock_cycle = self.count - 1
        lock_band = self.band
        for _ in range(self.hold):
            await self.cycle()

        # up and back
        rise = self.count
        for k in range(self.each_way):
            self.temp = self.cold + (k + 1) * self.per_cycle
            await self.cycle()
        self.temp = self.hot
        fall = self.count
        for k in range(self.each_way):
            self.temp = self.hot - (k + 1) * self.per_cycle
            await self.cycle()
        self.temp = self.cold
        end = self.count
        end_band = self.band

        # one step each way at the cold end
        await self.steps(self.step_wait)
        return {"locked": True, "estimated": sorted(self.plant.oscillator.estimates), "cold": self.cold, "hot": self.hot,
                "lock_cycle": lock_cycle, "lock_band": lock_band, "rise_cycle": rise,
                "fall_cycle": fall, "hot_band": int(self.record["band"][fall - 1]), "end_cycle": end,
                "end_band": end_band, "cycles": self.count}


@cocotb.test()
async def ramp(dut):
    result_file = os.environ[RESULT_ENV]
    with open(os.environ[SETTINGS_ENV]) as stream:
        settings = json.load(stream)
    bench = Ramp(dut, settings)
    start = time.process_time()
    try:
        summary = await bench.run()
        summary["completed"] = True
        total = time.process_time() - start
        model = bench.model_cpu / max(bench.sampled, 1)
        summary["model_us_per_cycle"] = model * 1e6
        summary["other_us_per_cycle"] = (total / max(bench.cycles, 1) - model) * 1e6
    except Exception:
        summary = {"completed": False, "error": traceback.format_exc(), "cycles": bench.count}
    np.savez(settings["record"], **{name: values[:bench.count] for name, values in bench.record.items()})
    with open(result_file, "w") as stream:
        json.dump(summary, stream, indent=1)
