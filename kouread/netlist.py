"""Flattened SPICE subcircuits."""

import hashlib
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

RAILS = ("vdd", "vss")
EXPRESSION = re.compile(r"\{([^{}]*)\}")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nodes: tuple
    model: str = ""
    params: tuple = ()

    @property
    def fins(self):
        return dict(self.params).get("nfin")


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict = field(default_factory=dict)
    lines: list = field(default_factory=list)


def _logical_lines(text):
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def _split_params(words):
    plain, params = [], {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
        else:
            plain.append(word)
    return plain, params


def subcircuits(*texts):
    """Every .subckt of the texts by name."""
    found, current = {}, None
    for text in texts:
        for line in _logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f".subckt {words[1]} opens inside {current.name}")
                ports, defaults = _split_params(words[2:])
                current = Subcircuit(words[1], ports, defaults)
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError(".ends without .subckt")
                if current.name in found:
                    raise NetlistError(f"subcircuit {current.name} is defined twice")
                found[current.name] = current
                current = None
            elif current is not None:
                current.lines.append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return found


def read(*paths):
    return subcircuits(*[Path(path).read_text() for path in paths])


def _substitute(value, params):
    """Replace subcircuit parameters inside {...} by their values."""
    def replace(match):
        body = match.group(1)
        for key, given in params.items():
            body = re.sub(rf"\b{re.escape(key)}\b", given.strip("{}"), body)
        return "{" + body + "}"
    value = EXPRESSION.sub(replace, value)
    plain = re.fullmatch(r"\{\s*([-+0-9.e]+)\s*\}", value)
    return plain.group(1) if plain else value


def _normal(value):
    try:
        number = float(value)
    except ValueError:
        return value.replace(" ", "")
    return str(int(number)) if number == int(number) else repr(number)


def flatten(definitions, top):
    """Devices of one subcircuit with every instance expanded; inner nets as path.net."""
    if top not in definitions:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def expand(name, mapping, prefix, params, depth):
        if depth > 20:
            raise NetlistError(f"subcircuits nest too deep at {name}")
        cell = definitions[name]

        def net(node):
            if node in mapping:
                return mapping[node]
            if node in RAILS or node == "0":
                return node
            return prefix + node

        for line in cell.lines:
            words = line.split()
            head = words[0]
            if head.startswith("."):
                continue
            kind = head[0]
            if kind == "x":
                plain, given = _split_params(words[1:])
                child = plain[-1]
                if child not in definitions:
                    raise NetlistError(f"{name}: instance {head} of unknown subcircuit {child}")
                ports = definitions[child].ports
                if len(plain) - 1 != len(ports):
                    raise NetlistError(f"{name}: instance {head} has {len(plain) - 1} nodes, {child} has {len(ports)} ports")
                values = {**definitions[child].defaults, **{key: _substitute(value, params) for key, value in given.items()}}
                expand(child, {port: net(node) for port, node in zip(ports, plain[:-1])}, f"{prefix}{head}.", values, depth + 1)
            elif kind == "n":
                plain, given = _split_params(words[1:])
                if len(plain) != 5:
                    raise NetlistError(f"{name}: device {head} needs four nodes and a model")
                settings = tuple(sorted((key, _normal(_substitute(value, params))) for key, value in given.items()))
                devices.append(Device(prefix + head, "n", tuple(net(node) for node in plain[:4]), plain[4], settings))
            elif kind in "cr":
                if len(words) < 4:
                    raise NetlistError(f"{name}: {head} needs two nodes and a value")
                value = _normal(_substitute(" ".join(words[3:]), params))
                devices.append(Device(prefix + head, kind, (net(words[1]), net(words[2])), "", (("value", value),)))
            else:
                raise NetlistError(f"{name}: unknown element {head}")

    expand(top, {port: port for port in definitions[top].ports}, "", dict(definitions[top].defaults), 0)
    return devices


def _hash(*parts):
    return hashlib.sha1(repr(parts).encode()).hexdigest()[:16]


def signature(devices, fixed):
    """Colours of every device after refinement over the net graph, as a Counter.

    Nets named in fixed keep their names; every other net is anonymous, so two netlists with
    the same signature match up to renaming. Drain and source count as one role, and the two
    ends of a capacitor or resistor likewise.
    """
    colours = {}
    nets = {}
    for index, device in enumerate(devices):
        if device.kind == "n":
            drain, gate, source, bulk = device.nodes
            roles = [("g", gate), ("b", bulk), ("ds", drain), ("ds", source)]
        else:
            roles = [("end", node) for node in device.nodes]
        colours[("d", index)] = _hash(device.kind, device.model, device.params)
        for role, node in roles:
            nets.setdefault(node, []).append((role, ("d", index)))
    for node in nets:
        colours[("n", node)] = _hash("fixed", node) if node in fixed or node in RAILS or node == "0" else _hash("net")
    links = {key: [] for key in colours}
    for node, members in nets.items():
        for role, device in members:
            links[("n", node)].append((role, device))
            links[device].append((role, ("n", node)))
    classes = len(set(colours.values()))
    for _ in range(len(colours)):
        colours = {key: _hash(colour, sorted((role, colours[other]) for role, other in links[key]))
                   for key, colour in colours.items()}
        now = len(set(colours.values()))
        if now == classes:
            break
        classes = now
    return Counter(colour for key, colour in colours.items() if key[0] == "d")
