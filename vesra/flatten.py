"""Flat views of the leaf netlists: gate instances expanded at their own sizes, and the devices that drive a net."""

import re
from pathlib import Path

SUPPLIES = ("vdd", "vss", "0")


class NetlistError(RuntimeError):
    pass


def subcircuits(text):
    """{name: (ports, defaults, body lines)} of a netlist whose continuations are joined.

    A gate cell's subcircuit comes once with every leaf that places it, so a name may be defined more than
    once, but only the same way each time (ngspice keeps the first).
    """
    found, inside, name = {}, None, None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            name, inside = words[1].lower(), (ports, defaults, [])
        elif words[0].lower() == ".ends":
            if inside is not None:
                if name in found and found[name] != inside:
                    raise NetlistError(f"subcircuit {name} is defined twice, differently")
                found.setdefault(name, inside)
            inside = None
        elif inside is not None:
            inside[2].append(words)
    return found


def flatten(text, cell):
    """The cell of a netlist text as one flat .subckt: every instance of a subcircuit in the text expanded,
    its nets named by path and its parameters (a bare name, or one in braces) replaced by the instance's values.
    """
    library = subcircuits(text)
    cell = cell.lower()
    if cell not in library:
        raise NetlistError(f"the netlist defines no subcircuit {cell}")

    def expand(name, nets, values, prefix, depth=0):
        if depth > 20:
            raise NetlistError(f"{name} is nested too deep")
        ports, defaults, body = library[name]
        values = {**defaults, **values}
        lines = []
        for words in body:
            def net(word):
                return nets.get(word, f"{prefix}{word}")
            plain = [word for word in words if "=" not in word]
            given = dict(word.split("=", 1) for word in words if "=" in word)
            given = {key: values.get(re.sub(r"^\{(\w+)\}$", r"\1", value), value) for key, value in given.items()}
            kind = words[0][0].upper()
            if kind == "X":
                child = plain[-1].lower()
                if child not in library:
                    raise NetlistError(f"{words[0]} in {name} places {child}, which the netlist does not define")
                inner = dict(zip(library[child][0], (net(word) for word in plain[1:-1])))
                lines += expand(child, inner, given, f"{prefix}{words[0]}/", depth + 1)
                continue
            count = 4 if kind in "MN" else 2
            terminals = [net(word) for word in plain[1:1 + count]]
            # the element letter stays first, so netgen still knows the device
            lines.append(" ".join([f"{words[0][0]}{prefix}{words[0]}".replace("/", "_"), *terminals, *plain[1 + count:],
                                   *(f"{key}={value}" for key, value in given.items())]))
        return lines

    ports = library[cell][0]
    body = expand(cell, {port: port for port in ports}, {}, "")
    return "\n".join([f".subckt {cell} {' '.join(ports)}", *body, ".ends", ".end"]) + "\n"


def flattened(path, cell):
    """flatten() of a netlist file."""
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"{path} does not exist")
    return flatten(path.read_text(), cell)


def elements(flat):
    """Ports and elements of a flat .subckt: (ports, [(name, kind, terminals, rest)]), nets in lower case."""
    lines = [line.split() for line in flat.split("\n") if line.strip() and not line.startswith("*")]
    if not lines or lines[0][0].lower() != ".subckt":
        raise NetlistError("not a flat .subckt")
    ports = [word.lower() for word in lines[0][2:] if "=" not in word]
    found = []
    for words in lines[1:]:
        if words[0].startswith("."):
            continue
        kind = words[0][0].upper()
        count = 4 if kind in "MN" else 2
        if len(words) < 1 + count + 1:
            raise NetlistError(f"element {words[0]} is cut short")
        found.append((words[0], kind, [word.lower() for word in words[1:1 + count]], words[1 + count:]))
    return ports, found


def driving_group(flat, output):
    """The devices that drive a net: every transistor and resistor reached from it through channels and
    through nets that no gate reads and no port brings out, and the capacitors on those inner nets.

    Returns (chosen, inputs, inner): the group's elements as elements() gives them, the nets it reads
    (gates and channel ends outside the group, supplies left out) and its inner nets.
    """
    ports, found = elements(flat)
    output = output.lower()
    gates = {terminals[1] for _, kind, terminals, _ in found if kind in "MN"}
    nets = {net for _, _, terminals, _ in found for net in terminals}
    if output not in nets:
        raise NetlistError(f"no element connects to {output}")
    channel = {}
    for index, (_, kind, terminals, _) in enumerate(found):
        ends = [terminals[0], terminals[2]] if kind in "MN" else terminals if kind == "R" else []
        for net in ends:
            channel.setdefault(net, set()).add(index)

    def inner(net):
        return net not in SUPPLIES and net not in ports and net not in gates

    group, reached, queue = set(), {output}, [output]
    while queue:
        net = queue.pop()
        for index in channel.get(net, ()):
            if index in group:
                continue
            group.add(index)
            _, kind, terminals, _ = found[index]
            ends = [terminals[0], terminals[2]] if kind in "MN" else terminals
            for other in ends:
                if other not in reached and inner(other):
                    reached.add(other)
                    queue.append(other)
    if not group:
        raise NetlistError(f"no transistor or resistor drives {output}")
    inner_nets = reached - {output}
    for index, (_, kind, terminals, _) in enumerate(found):
        if kind == "C" and set(terminals) & inner_nets:
            group.add(index)
    chosen = [found[index] for index in sorted(group)]
    read = set()
    for _, kind, terminals, _ in chosen:
        read.update(terminals)
    inputs = sorted(read - inner_nets - {output} - set(SUPPLIES))
    return chosen, inputs, sorted(inner_nets)
