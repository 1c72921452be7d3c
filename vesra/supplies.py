"""The top level with a supply pin for each block, so a bench can measure power by block."""

import re


class SupplyError(ValueError):
    pass


def split_supplies(text, name="vesra_pll", supply="VDD"):
    """Return (subcircuit text named NAME_split, {instance: its supply pin}).

    Every instance inside NAME must take SUPPLY as its first port. In the copy, each takes its own pin
    SUPPLY_instance instead, and those pins replace SUPPLY in the header, in instance order.
    """
    lines = re.sub(r"\n\+", " ", text).split("\n")
    start = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.IGNORECASE)]
    if len(start) != 1:
        raise SupplyError(f"{len(start)} definitions of {name}")
    end = next((k for k in range(start[0], len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise SupplyError(f"{name} has no .ends")
    header = lines[start[0]].split()
    if header.count(supply) != 1:
        raise SupplyError(f"{name} does not have exactly one {supply} port")
    pins = {}
    body = []
    for line in lines[start[0] + 1:end]:
        words = line.split()
        if words and words[0][0] in "xX":
            if len(words) < 3 or words[1] != supply:
                raise SupplyError(f"{words[0]} does not take {supply} as its first port")
            pins[words[0]] = f"{supply}_{words[0][1:]}"
            words[1] = pins[words[0]]
            line = " ".join(words)
        elif supply in line.split():
            raise SupplyError(f"{supply} is used outside an instance's first port: {line!r}")
        body.append(line)
    if not pins:
        raise SupplyError(f"{name} places no instance")
    at = header.index(supply)
    header = [header[0], f"{name}_split", *header[2:at], *pins.values(), *header[at + 1:]]
    return "\n".join([" ".join(header), *body, f".ends {name}_split"]), pins
