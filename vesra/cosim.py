"""The controller in ngspice's d_cosim under Icarus: its build, its deck lines, and its outputs read back."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from vesra import spice
from vesra.measure import MeasureError

RTL = ["vesra_sync.sv", "vesra_reset_sync.sv", "vesra_lock_catch.sv", "vesra_fb_domain.sv", "vesra_ctrl.sv",
       "vesra_ctrl_cosim.sv", "vesra_ctrl_ivlng.sv"]
TOP = "vesra_ctrl_ivlng"

# in_bits of vesra_ctrl_cosim: (lowest bit, width)
IN_WIDTH = 20
INPUTS = {
    "REF": (0, 1),
    "RST_N": (1, 1),
    "FB_MON": (2, 1),
    "LOCK": (3, 1),
    "VT_HI": (4, 1),
    "VT_LO": (5, 1),
    "reg_we": (6, 1),
    "reg_addr": (7, 3),
    "reg_wdata": (10, 8),
    "WIN_HI": (18, 1),
    "WIN_LO": (19, 1),
}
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


def in_node(bit):
    return f"in_{bit}"


def in_bits(name):
    """in_bits indices of an input, lowest first."""
    low, width = INPUTS[name]
    return list(range(low, low + width))


def out_bits(name):
    """out_bits indices of an output, lowest first."""
    low, width = FIELDS[name]
    return list(range(low, low + width))


def ivlng_folder():
    """ngspice's own library folder, which holds the Icarus shim (ivlng.so, ivlng.vpi) and libvvp."""
    found = shutil.which("ngspice")
    if found is None:
        raise spice.SpiceError("ngspice is not on PATH")
    folder = Path(found).resolve().parent.parent / "lib" / "ngspice"
    for name in ("ivlng.so", "ivlng.vpi", "libvvp.so"):
        if not (folder / name).is_file():
            raise spice.SpiceError(f"{folder / name} is missing, so d_cosim cannot run Icarus")
    return folder


def build_controller(folder, parameters):
    """Compile the controller with the given top-level parameters into folder/controller.vvp."""
    if shutil.which("iverilog") is None:
        raise spice.SpiceError("iverilog is not on PATH")
    rtl = spice.ROOT / "rtl"
    sources = [rtl / name for name in RTL]
    for source in sources:
        if not source.is_file():
            raise spice.SpiceError(f"{source} is missing")

    # Icarus takes 1 s as its unit without a timescale, and the shim advances in whole units
    commands = Path(folder) / "controller.f"
    commands.write_text("+timescale+1ps/1ps\n")
    output = Path(folder) / "controller.vvp"
    output.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-c", str(commands), "-s", TOP, "-o", str(output),
               *[f"-P{TOP}.{key}={value}" for key, value in parameters.items()], *map(str, sources)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (Path(folder) / "controller_build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not output.is_file():
        raise spice.SpiceError(f"iverilog failed on the controller (exit code {done.returncode}): "
                               f"{(done.stderr or done.stdout).strip()[:200]}")
    return output


def controller_instance(vvp, library, delay):
    """The d_cosim instance, in_bits and out_bits each as one vector from the highest bit down."""
    inputs = " ".join(in_node(bit) for bit in range(IN_WIDTH - 1, -1, -1))
    outputs = " ".join(out_node(bit) for bit in range(OUT_WIDTH - 1, -1, -1))
    return [
        f"Actrl [{inputs}] [{outputs}] controller",
        f'.model controller d_cosim(simulation="{library / "ivlng.so"}" sim_args=["{vvp}"] '
        f'lib_args=["{library / "libvvp.so"}" "{library / "ivlng"}"] delay={delay})',
    ]


def sensed(nodes, vdd, delay, model="sense"):
    """adc_bridges from analog nodes to in_bits: {node: in_bits index}."""
    names = list(nodes)
    return [
        f"A{model} [{' '.join(names)}] [{' '.join(in_node(nodes[name]) for name in names)}] {model}",
        f".model {model} adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay={delay} fall_delay={delay})",
    ]


def ties(levels, model="tie"):
    """in_bits held at a level: {in_bits index: 0 or 1}. model names the pull-up and pull-down models."""
    used = sorted(set(levels.values()))
    return [*[f"A{model}{bit} {in_node(bit)} {model}_{'high' if level else 'low'}"
              for bit, level in sorted(levels.items())],
            *([f".model {model}_low d_pulldown"] if 0 in used else []),
            *([f".model {model}_high d_pullup"] if 1 in used else [])]


def register_writes(writes, period, vdd, edge, delay, idle_address):
    """Bench sources and bridges for the register port, from writes [(REF rise, address, data)].

    Each write is set up on the falling REF edge before its rise and taken away on the one after, as the
    cocotb drive does; between writes reg_we is low, reg_addr holds idle_address and reg_wdata is 0.
    Returns the deck lines and the in_bits that they drive.
    """
    idle = {"reg_we": 0, "reg_addr": idle_address, "reg_wdata": 0}
    times = sorted(when for when, _, _ in writes)
    if any(later - earlier < period * (1 - 1e-9) for earlier, later in zip(times, times[1:])):
        raise ValueError("two register writes fall in one reference period")
    steps = []
    for when, address, data in sorted(writes):
        # back-to-back writes go from one to the next without the idle values between
        if steps and abs(steps[-1][0] - (when - period / 2)) < 1e-15:
            steps.pop()
        steps.append((when - period / 2, {"reg_we": 1, "reg_addr": address, "reg_wdata": data}))
        steps.append((when + period / 2, idle))

    lines, sensed_bits, fixed = [], {}, {}
    for name in ("reg_we", "reg_addr", "reg_wdata"):
        for i, bit in enumerate(in_bits(name)):
            level = (idle[name] >> i) & 1
            points = [(0.0, level)]
            for when, values in steps:
                new = (values[name] >> i) & 1
                if new != points[-1][1]:
                    points += [(when, points[-1][1]), (when + edge, new)]
            if len(points) == 1:
                fixed[bit] = level
                continue
            node = f"{name}_{i}"
            lines.append(f"V{node} {node} 0 PWL(" + " ".join(f"{t:.6g} {v * vdd:.6g}" for t, v in points) + ")")
            sensed_bits[node] = bit
    if sensed_bits:
        lines += sensed(sensed_bits, vdd, delay, model="write")
    return lines + ties(fixed, model="port"), sorted([*sensed_bits.values(), *fixed])


def driven(nodes, vdd, edge, supply="VDD", model="drive", resistance=None):
    """Controller outputs onto analog nodes: {out_bits index: node}.

    Each dac_bridge level is scaled by the supply, so a high output follows VDD while it ramps as a flop on
    VDD would. With PRESET at the full level from 20 ps and the bias still off, the settle run at ss
    stopped at 0.34 ns with a timestep too small. With resistance (Ohm), each output drives its node
    through that resistance, as a flop's output stage would.
    """
    bits = sorted(nodes)
    lines = [
        f"A{model} [{' '.join(out_node(bit) for bit in bits)}] [{' '.join(nodes[bit] + '_D' for bit in bits)}] "
        f"{model}",
        f".model {model} dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})",
    ]
    for bit in bits:
        node = nodes[bit]
        if resistance is None:
            lines.append(f"B{node} {node} 0 V=v({node}_D)*v({supply})/{vdd}")
        else:
            lines += [f"B{node} {node}_S 0 V=v({node}_D)*v({supply})/{vdd}", f"R{node} {node}_S {node} {resistance:g}"]
    return lines


def check_log(folder, name):
    """d_cosim reports a failed load or a port count mismatch only as a warning."""
    log = (Path(folder) / f"{name}.log").read_text()
    for text in ("d_cosim failed", "mismatched XSPICE/co-simulator", "Icarus shim failed", "no entry function",
                 "time reversal", "requested output in the past"):
        if text in log:
            raise spice.SpiceError(f"{name}: the controller's co-simulation failed ({text})")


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
