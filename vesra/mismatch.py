"""Threshold mismatch for every transistor instance, drawn by seed and written through delvtrand."""

import hashlib
import re

import numpy as np

SIGMA = 0.020
PARAMETER = "delvtrand"


class MismatchError(ValueError):
    pass


def draw(seed, path, sigma=SIGMA):
    """Threshold shift (V) of the transistor at a hierarchical path, e.g. xpump.xsteer.nmup.

    Each path has its own generator, seeded from the seed and a hash of the path, so a value does not
    depend on which other devices are drawn or in what order.
    """
    if int(seed) != seed or seed < 0:
        raise MismatchError(f"the seed must be a whole number of 0 or more, not {seed!r}")
    key = int.from_bytes(hashlib.sha256(path.lower().encode()).digest()[:8], "little")
    return float(sigma * np.random.default_rng([int(seed), key]).standard_normal())


def draw_units(seed, path, count, sigma=SIGMA):
    """Mean threshold shift (V) of count unit devices written as one line of m=count.

    The units are keyed as the array's own lines were (nmup_0 to nmup_63 for nmup with m=64), so a seed
    gives the same mean shift as when each unit was a line of its own, at a sigma of sigma/sqrt(count).
    """
    if count == 1:
        return draw(seed, path, sigma)
    return float(np.mean([draw(seed, f"{path}_{i}", sigma) for i in range(count)]))


def units(words, path):
    """How many unit devices a transistor line stands for: its m, 1 when it has none."""
    found = [word.split("=", 1)[1] for word in words[1:] if word.lower().startswith("m=")]
    if not found:
        return 1
    if len(found) > 1 or not re.fullmatch(r"[1-9]\d*", found[0]):
        raise MismatchError(f"{path} has m={'/'.join(found)}, which is not a whole count of 1 or more")
    return int(found[0])


def joined(text):
    """Netlist lines with continuations joined and blank lines dropped."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+"):
            if not lines:
                raise MismatchError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.rstrip())
    return lines


def library(*texts):
    """Subcircuits of one or more netlists, as {name: (header words after the name, body lines)}.

    A subcircuit defined twice must be defined the same way both times.
    """
    found = {}
    for text in texts:
        inside = None
        for line in joined(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if inside is not None or len(words) < 2:
                    raise MismatchError(f"a .subckt line out of place: {line[:60]!r}")
                inside = (words[1].lower(), words[2:], [])
            elif keyword == ".ends":
                if inside is None:
                    raise MismatchError(".ends without a .subckt")
                name, header, body = inside
                if name in found and found[name] != (header, body):
                    raise MismatchError(f"subcircuit {name} is defined twice, differently")
                found[name] = (header, body)
                inside = None
            elif inside is not None:
                inside[2].append(line)
        if inside is not None:
            raise MismatchError(f"subcircuit {inside[0]} has no .ends")
    return found


def _subcircuit_word(words):
    """Index of the subcircuit name in an instance line: the last word that is not a parameter."""
    plain = [i for i, word in enumerate(words) if "=" not in word and not word.startswith("{")]
    if len(plain) < 2:
        raise MismatchError(f"an instance line names no subcircuit: {' '.join(words)[:60]!r}")
    return plain[-1]


def uniquify(top, subcircuits, seed, sigma=SIGMA):
    """Give every instance under the top-level lines its own copy of its subcircuit, and every
    transistor (an N element) its own delvtrand, the mean of M unit draws on a line of m=M.

    Returns (definitions, top lines). Transistors written at the top level are the bench's own and are
    left alone; instances of subcircuits not in the library are an error.
    """
    definitions, counter = [], [0]

    def place(name, path):
        if name not in subcircuits:
            raise MismatchError(f"{path} is an instance of {name}, which no netlist defines")
        header, body = subcircuits[name]
        counter[0] += 1
        unique = f"{name}__{counter[0]}"
        lines = [f".subckt {unique} {' '.join(header)}".rstrip()]
        for line in body:
            words = line.split()
            head = words[0].lower()
            if head.startswith("n"):
                if any(word.lower().startswith(PARAMETER + "=") for word in words):
                    raise MismatchError(f"{path}.{head} already carries {PARAMETER}")
                # delvtrand moves all M units of an m = M line together, so it takes their mean
                shift = draw_units(seed, f"{path}.{head}", units(words, f"{path}.{head}"), sigma)
                lines.append(f"{line} {PARAMETER}={shift:.6e}")
            elif head.startswith("x"):
                index = _subcircuit_word(words)
                words[index] = place(words[index].lower(), f"{path}.{head}")
                lines.append(" ".join(words))
            else:
                lines.append(line)
        lines.append(".ends")
        definitions.append("\n".join(lines))
        return unique

    rewritten = []
    for line in joined("\n".join(top)):
        words = line.split()
        if words[0].lower().startswith("x"):
            index = _subcircuit_word(words)
            words[index] = place(words[index].lower(), words[0].lower())
            rewritten.append(" ".join(words))
        else:
            rewritten.append(line)
    return definitions, rewritten


def shifts(definitions):
    """{transistor path within its unique subcircuit: delvtrand} from uniquified definitions, for checks."""
    values = {}
    for block in definitions:
        lines = block.split("\n")
        name = lines[0].split()[1]
        for line in lines[1:]:
            match = re.search(rf"\b{PARAMETER}=(\S+)", line)
            if match:
                values[f"{name}.{line.split()[0].lower()}"] = float(match.group(1))
    return values
