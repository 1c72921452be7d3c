"""The controller's outputs as ngspice's d_cosim drove them, read back from the run's VCD file."""

import re
from pathlib import Path

import numpy as np

from vesra.measure import MeasureError

OUT_WIDTH = 39
# out_bits of vesra_ctrl_cosim: (lowest bit, width)
FIELDS = {
    "BIAS_EN": (0, 1),
    "PRESET": (1, 1),
    "CP_EN": (2, 1),
    "RSTB": (3, 1),
    "DIV_N": (4, 5),
    "CP_CODE": (9, 5),
    "BAND_T": (14, 15),
    "BAND_FAST": (29, 1),
    "reg_rdata": (30, 8),
    "DIV_RSTB": (38, 1),
}
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class CosimError(MeasureError):
    pass


def out_node(bit):
    return f"out_{bit}"


def read_vcd(path):
    """{signal name: (times in s, values)} from a VCD file of one-bit signals; a value is '0', '1', 'x' or 'z'."""
    path = Path(path)
    if not path.is_file():
        raise CosimError(f"{path} was not written")
    words = path.read_text().split()
    if "$enddefinitions" not in words:
        raise CosimError(f"{path}: no $enddefinitions, the header is cut short")
    header = words[:words.index("$enddefinitions")]
    body = words[words.index("$enddefinitions") + 2:]

    # timescale and variables
    scale = None
    names = {}
    i = 0
    while i < len(header):
        if header[i] == "$timescale":
            text = "".join(header[i + 1:header.index("$end", i)])
            found = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", text)
            if not found:
                raise CosimError(f"{path}: timescale {text!r} is not understood")
            scale = int(found[1]) * UNITS[found[2]]
        elif header[i] == "$var":
            kind, width, code, name = header[i + 1:i + 5]
            if width != "1":
                raise CosimError(f"{path}: {name} is {width} bits wide, only single bits are read")
            names[code] = name
        i += 1
    if scale is None or not names:
        raise CosimError(f"{path}: the header gives no timescale or no variables")

    # value changes
    changes = {code: ([], []) for code in names}
    now = None
    for word in body:
        if word.startswith("#"):
            try:
                now = int(word[1:]) * scale
            except ValueError:
                raise CosimError(f"{path}: {word!r} is not a time") from None
        elif word in ("$dumpvars", "$end"):
            continue
        elif word[0].lower() in "01xz" and word[1:] in changes:
            times, values = changes[word[1:]]
            times.append(0.0 if now is None else now)
            values.append(word[0].lower())
        else:
            raise CosimError(f"{path}: {word!r} is neither a time nor a change of a declared signal")
    return {names[code]: (np.array(times), values) for code, (times, values) in changes.items()}


class Outputs:
    """out_bits over time: each instant at which a bit changed and every bit's value from then on."""

    def __init__(self, signals, stop):
        missing = [bit for bit in range(OUT_WIDTH) if out_node(bit) not in signals]
        if missing:
            raise CosimError(f"the VCD file lacks out_bits {missing}")
        instants = sorted({float(t) for bit in range(OUT_WIDTH) for t in signals[out_node(bit)][0]})
        if not instants or instants[0] > 0.0:
            raise CosimError("the VCD file holds no values at the start of the run")
        if instants[-1] > stop * (1 + 1e-9):
            raise CosimError(f"the VCD file runs past the stop time {stop:g} s")
        self.stop = stop
        self.times = np.array(instants)
        self.bits = []
        for bit in range(OUT_WIDTH):
            times, values = signals[out_node(bit)]
            index = np.searchsorted(times, self.times, side="right") - 1
            self.bits.append([values[k] for k in index])

    def unknown_bits(self):
        """out_bits indices that were X or Z at some point of the run."""
        return [bit for bit in range(OUT_WIDTH) if any(value not in "01" for value in self.bits[bit])]

    def field(self, name):
        """The field's value at each instant, None where one of its bits is unknown."""
        low, width = FIELDS[name]
        result = []
        for k in range(self.times.size):
            text = "".join(self.bits[low + i][k] for i in range(width))
            result.append(None if set(text) - set("01") else sum(int(c) << i for i, c in enumerate(text)))
        return result

    def at(self, name, when):
        return self.field(name)[int(np.searchsorted(self.times, when, side="right")) - 1]


def band_code(band):
    """BAND_T for a band: the lowest `band` bits high."""
    return (1 << band) - 1


def band_changes(outputs, release, band):
    """Changes of BAND_T after the release, plus one if BAND_T was not the given band at the release."""
    values = outputs.field("BAND_T")
    changes = sum(1 for when, before, after in zip(outputs.times[1:], values[:-1], values[1:])
                  if when > release and before != after)
    return changes + int(outputs.at("BAND_T", release) != band_code(band))


def set_time(outputs, name, bit=0):
    """(level at the end, time of its last rise), of one bit of a field; the time is None unless it ends high."""
    values = [None if value is None else (value >> bit) & 1 for value in outputs.field(name)]
    if values[-1] != 1:
        return 0, None
    k = len(values) - 1
    while k > 0 and values[k - 1] == 1:
        k -= 1
    if k == 0:
        raise CosimError(f"{name} bit {bit} was high from the start, so its setting was not seen")
    return 1, float(outputs.times[k])
