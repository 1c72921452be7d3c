"""Register access, port decoding and a simple stimulus for the controller under cocotb."""

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

PERIOD_PS = 4000
ADDRESS = {"CTRL": 0, "DIV_N": 1, "CP_CODE": 2, "BAND": 3, "STATUS": 4, "COUNT": 5}
ENABLE, BAND_MANUAL, CP_MANUAL, TRACK_ENABLE = 1, 2, 4, 8
STATUS_BITS = ("locked", "lol", "ref_lost", "cal_done", "cal_fail", "bad_n")
OUTPUTS = ("BIAS_EN", "PRESET", "CP_EN", "RSTB", "DIV_RSTB", "DIV_N", "CP_CODE", "BAND_T", "BAND_FAST")


class PortError(ValueError):
    pass


def band_of(band_t):
    """Band number from the 15-bit thermometer BAND_T (bit i high for every i below the band)."""
    band_t = int(band_t)
    if not 0 <= band_t < 1 << 15:
        raise PortError(f"BAND_T {band_t:#x} is wider than 15 bits")
    band = bin(band_t).count("1")
    if band_t != (1 << band) - 1:
        raise PortError(f"BAND_T {band_t:015b} is not a thermometer code")
    return band


def status_of(value):
    value = int(value)
    if value >> len(STATUS_BITS):
        raise PortError(f"STATUS {value:#x} has bits above bad_n")
    return {name: bool((value >> i) & 1) for i, name in enumerate(STATUS_BITS)}


def outputs(dut):
    """The analog-facing outputs as integers; raises on an X or Z."""
    levels = {}
    for name in OUTPUTS:
        value = getattr(dut, name).value
        if not value.is_resolvable:
            raise PortError(f"{name} is {value}")
        levels[name] = int(value)
    levels["band"] = band_of(levels["BAND_T"])
    return levels


class Ports:
    """The named-port top with REF driven from Python, so REF can be stopped."""

    def __init__(self, dut):
        self.dut = dut
        self.running = True
        self.cycles = 0

    def quiet(self):
        dut = self.dut
        for name in ("REF", "FB_MON", "LOCK", "VT_HI", "VT_LO", "WIN_HI", "WIN_LO", "reg_we"):
            getattr(dut, name).value = 0
        dut.reg_addr.value = ADDRESS["STATUS"]
        dut.reg_wdata.value = 0

    async def clock(self):
        while True:
            if self.running:
                self.dut.REF.value = 1
                self.cycles += 1
            await Timer(PERIOD_PS // 2, unit="ps")
            self.dut.REF.value = 0
            await Timer(PERIOD_PS // 2, unit="ps")

    async def reset(self, cycles=4):
        self.quiet()
        self.dut.RST_N.value = 0
        await Timer(PERIOD_PS, unit="ps")
        await self.wait(cycles)
        self.dut.RST_N.value = 1
        await self.wait(4)

    async def wait(self, cycles):
        for _ in range(cycles):
            await RisingEdge(self.dut.REF)

    async def write(self, name, value):
        dut = self.dut
        await FallingEdge(dut.REF)
        dut.reg_addr.value = ADDRESS[name]
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await FallingEdge(dut.REF)
        dut.reg_we.value = 0
        dut.reg_addr.value = ADDRESS["STATUS"]

    async def read(self, name):
        dut = self.dut
        await FallingEdge(dut.REF)
        dut.reg_addr.value = ADDRESS[name]
        await RisingEdge(dut.REF)
        await FallingEdge(dut.REF)
        value = dut.reg_rdata.value
        dut.reg_addr.value = ADDRESS["STATUS"]
        if not value.is_resolvable:
            raise PortError(f"{name} reads {value}")
        return int(value)

    async def status(self):
        return status_of(await self.read("STATUS"))


class Oscillator:
    """FB_MON from a free-running oscillator: period_ps(band) in picoseconds, or None for a still FB_MON.

    FB_MON holds its level while DIV_RSTB is low, as the divider does, and toggles again half a period
    after the release.
    """

    def __init__(self, dut, period_ps):
        self.dut = dut
        self.period_ps = period_ps
        self.edges = 0
        self.level = 0

    def running(self):
        value = self.dut.DIV_RSTB.value
        return value.is_resolvable and int(value) == 1

    async def run(self):
        dut = self.dut
        while True:
            band = band_of(dut.BAND_T.value) if dut.BAND_T.value.is_resolvable else 0
            period = self.period_ps(band)
            if period is None or not self.running():
                await Timer(PERIOD_PS // 4, unit="ps")
                continue
            await Timer(period // 2 if self.level else period - period // 2, unit="ps")
            if not self.running():
                continue
            self.level ^= 1
            dut.FB_MON.value = self.level
            self.edges += self.level


def start(coroutine):
    return cocotb.start_soon(coroutine)
