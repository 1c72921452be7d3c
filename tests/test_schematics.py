import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
NOT_DEVICES = {"devices/lab_pin.sym", "devices/lab_wire.sym", "devices/ipin.sym", "devices/opin.sym", "devices/iopin.sym",
               "devices/noconn.sym"}
REASON_DISTANCE = 150

COMPONENT = re.compile(r"^C \{(\S+)\} (\S+) (\S+) \S+ \S+ \{(.*)\}$")
TEXT = re.compile(r"^T \{(.*)\} (\S+) (\S+) \S+ \S+ \S+ \S+ \{.*\}$")


def devices_without_reason(text):
    """Names of devices that lack their own size reason.

    A device is every component except labels and ports. Its reason is a non-empty text object
    within REASON_DISTANCE of the device origin, nearer to that device than to any other, and
    the nearest such text to the device.
    """
    devices, texts = [], []
    for line in text.split("\n"):
        if line[:2] in ("C ", "T ") and not (COMPONENT.match(line) or TEXT.match(line)):
            raise ValueError(f"unparsed schematic line: {line}")
        if match := COMPONENT.match(line):
            symbol, x, y, attributes = match.groups()
            if symbol not in NOT_DEVICES:
                name = re.search(r"name=(\S+)", attributes)
                devices.append((name.group(1) if name else f"unnamed at {x} {y}", float(x), float(y)))
        elif match := TEXT.match(line):
            words, x, y = match.groups()
            if words.strip():
                texts.append((float(x), float(y)))
    if not devices:
        raise ValueError("no devices in the schematic")

    def nearest(x, y, points):
        return min(points, key=lambda point: math.dist((x, y), point[-2:]), default=None)

    missing = []
    for name, x, y in devices:
        text = nearest(x, y, texts)
        if text is None or math.dist((x, y), text) > REASON_DISTANCE or nearest(*text, devices)[0] != name:
            missing.append(name)
    return missing


@pytest.mark.parametrize("cell", CELLS)
def test_every_device_has_a_size_reason(cell):
    assert devices_without_reason((ROOT / "cells" / f"{cell}.sch").read_text()) == []


def reason_line(text, words):
    return next(line for line in text.split("\n") if line.startswith(f"T {{{words}}}"))


def test_reason_check_catches_a_missing_moved_or_empty_reason():
    text = (ROOT / "cells/ring_receiver.sch").read_text()
    assert devices_without_reason(text) == []

    dropped = text.replace(reason_line(text, "matches MSENSEP") + "\n", "")
    assert devices_without_reason(dropped) == ["MSENSEN"]

    line = reason_line(text, "drives about 2 fF")
    words, x, y, rest = re.match(r"(T \{.*\}) (\S+) (\S+) (.*)", line).groups()
    moved = text.replace(line, f"{words} {x} {float(y) + 1000} {rest}")
    assert devices_without_reason(moved) == ["MDRIVEP"]

    emptied = text.replace("T {AC coupling, 20x the input gate}", "T { }")
    assert devices_without_reason(emptied) == ["CCOUPLE"]


def test_reason_check_refuses_garbled_or_empty_input():
    with pytest.raises(ValueError, match="unparsed"):
        devices_without_reason("C {asap7/nfet.sym} 0 0 {name=M1}\n")
    with pytest.raises(ValueError, match="no devices"):
        devices_without_reason("v {xschem version=3.4.7 file_version=1.2}\nG {}\n")
