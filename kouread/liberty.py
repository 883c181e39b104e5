"""Liberty pin capacitance and constraint tables."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBRARY = "asap7sc7p5t_SEQ_RVT_{process}_nldm_220123.lib"
FLOP = "DFFHQNx1_ASAP7_75t_R"

TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.+\-!*\[\]]+)|([(){}:;,]))')


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def only(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} groups {label}, expected one")
        return found[0]


def library_path(process):
    """The RVT sequential library of a process corner (tt, ss or ff)."""
    if not isinstance(process, str) or process.lower() not in ("tt", "ss", "ff"):
        raise LibertyError(f"no RVT SEQ library for process {process!r}")
    return FLOW_HOME / "platforms" / "asap7" / "lib" / "NLDM" / LIBRARY.format(process=process.upper())


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    position, tokens = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip() == "":
                break
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"unreadable Liberty text at line {line}: {text[position:position + 30]!r}")
        position = match.end()
        quoted, word, mark = match.groups()
        tokens.append(("string", quoted[1:-1]) if quoted else ("word", word) if word else ("mark", mark))
    return tokens


def parse(text):
    """The top group of a Liberty text."""
    tokens = _tokens(text)
    index = 0

    def expect(mark):
        nonlocal index
        if index >= len(tokens) or tokens[index] != ("mark", mark):
            found = tokens[index][1] if index < len(tokens) else "end of file"
            raise LibertyError(f"expected {mark!r}, found {found!r}")
        index += 1

    def statement(parent):
        nonlocal index
        kind, name = tokens[index]
        if kind != "word":
            raise LibertyError(f"expected a name, found {name!r}")
        index += 1
        if index < len(tokens) and tokens[index] == ("mark", ":"):
            index += 1
            if index >= len(tokens) or tokens[index][0] == "mark":
                raise LibertyError(f"attribute {name} has no value")
            parent.attributes[name] = tokens[index][1]
            index += 1
            # Take a missing semicolon as the end of the line, as the kit's own files need
            if index < len(tokens) and tokens[index] == ("mark", ";"):
                index += 1
            return
        expect("(")
        arguments = []
        while index < len(tokens) and tokens[index] != ("mark", ")"):
            if tokens[index] != ("mark", ","):
                arguments.append(tokens[index][1])
            index += 1
        expect(")")
        if index < len(tokens) and tokens[index] == ("mark", "{"):
            index += 1
            group = Group(name, ",".join(arguments))
            while index < len(tokens) and tokens[index] != ("mark", "}"):
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            if index < len(tokens) and tokens[index] == ("mark", ";"):
                index += 1
            parent.complex.setdefault(name, []).append(arguments)

    top = Group("file", "")
    while index < len(tokens):
        statement(top)
    if len(top.groups) != 1 or top.groups[0].kind != "library":
        raise LibertyError("the text holds no single library group")
    return top.groups[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    library = parse(path.read_text(errors="replace"))
    if library.complex.get("capacitive_load_unit") != [["1", "ff"]]:
        raise LibertyError(f"{path.name}: capacitance unit is not 1 fF")
    if library.attributes.get("time_unit") != "1ps":
        raise LibertyError(f"{path.name}: time unit is not 1 ps")
    return library


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise LibertyError(f"{what}: {text!r} is not finite")
    return value


def _numbers(text, what):
    return np.array([_number(word, what) for word in str(text).replace(",", " ").split()])


def pin_capacitance(library, cell, pin):
    """Capacitance of an input pin in fF."""
    group = library.only("cell", cell).only("pin", pin)
    if "capacitance" not in group.attributes:
        raise LibertyError(f"{cell}/{pin} has no capacitance")
    return _number(group.attributes["capacitance"], f"{cell}/{pin} capacitance")


@dataclass(frozen=True)
class Table:
    data_slew_ps: np.ndarray
    clock_slew_ps: np.ndarray
    values_ps: np.ndarray

    def at(self, data_slew_ps, clock_slew_ps):
        """Bilinear interpolation inside the characterised slews; outside them it fails."""
        for value, axis, what in ((data_slew_ps, self.data_slew_ps, "data"), (clock_slew_ps, self.clock_slew_ps, "clock")):
            if not np.isfinite(value) or not axis[0] <= value <= axis[-1]:
                raise LibertyError(f"{what} slew {value} ps lies outside the table, {axis[0]:g} to {axis[-1]:g} ps")
        i = int(np.clip(np.searchsorted(self.data_slew_ps, data_slew_ps) - 1, 0, len(self.data_slew_ps) - 2))
        j = int(np.clip(np.searchsorted(self.clock_slew_ps, clock_slew_ps) - 1, 0, len(self.clock_slew_ps) - 2))
        u = (data_slew_ps - self.data_slew_ps[i]) / (self.data_slew_ps[i + 1] - self.data_slew_ps[i])
        v = (clock_slew_ps - self.clock_slew_ps[j]) / (self.clock_slew_ps[j + 1] - self.clock_slew_ps[j])
        corners = self.values_ps[i:i + 2, j:j + 2]
        return float((1 - u) * (1 - v) * corners[0, 0] + (1 - u) * v * corners[0, 1]
                     + u * (1 - v) * corners[1, 0] + u * v * corners[1, 1])


def constraint(library, cell, pin, related, timing_type, edge):
    """Setup or hold table of a pin against its clock, for a rising or falling data edge."""
    if edge not in ("rise", "fall"):
        raise LibertyError(f"edge must be rise or fall, got {edge!r}")
    group = library.only("cell", cell).only("pin", pin)
    arcs = [timing for timing in group.find("timing")
            if timing.attributes.get("related_pin") == related and timing.attributes.get("timing_type") == timing_type]
    if len(arcs) != 1:
        raise LibertyError(f"{cell}/{pin}: {len(arcs)} {timing_type} arcs against {related}")
    table = arcs[0].only(f"{edge}_constraint")
    template = library.only("lu_table_template", table.name)
    variables = [template.attributes.get("variable_1"), template.attributes.get("variable_2")]
    indices = []
    for number in (1, 2):
        entries = table.complex.get(f"index_{number}") or template.complex.get(f"index_{number}")
        if not entries:
            raise LibertyError(f"{cell}/{pin} {timing_type} {edge}: no index_{number}")
        indices.append(_numbers(entries[0][0], f"{cell}/{pin} index_{number}"))
    rows = table.complex.get("values")
    if not rows:
        raise LibertyError(f"{cell}/{pin} {timing_type} {edge}: no values")
    values = np.array([_numbers(row, f"{cell}/{pin} values") for row in rows[0]], dtype=object)
    if any(len(row) != len(indices[1]) for row in values) or len(values) != len(indices[0]):
        raise LibertyError(f"{cell}/{pin} {timing_type} {edge}: values do not fit the {len(indices[0])}x{len(indices[1])} index")
    values = np.array([list(row) for row in values], dtype=float)
    for axis in indices:
        if len(axis) < 2 or np.any(np.diff(axis) <= 0):
            raise LibertyError(f"{cell}/{pin} {timing_type} {edge}: index is not rising")
    if variables == ["constrained_pin_transition", "related_pin_transition"]:
        return Table(indices[0], indices[1], values)
    if variables == ["related_pin_transition", "constrained_pin_transition"]:
        return Table(indices[1], indices[0], values.T)
    raise LibertyError(f"template {table.name} has variables {variables}")


@dataclass(frozen=True)
class Flop:
    process: str
    d_cap_ff: float
    clk_cap_ff: float
    setup: dict
    hold: dict


def fifo_flop(process, path=None):
    """Pin capacitances and setup and hold tables of the FIFO's flop at a process corner."""
    library = read(path or library_path(process))
    setup = {edge: constraint(library, FLOP, "D", "CLK", "setup_rising", edge) for edge in ("rise", "fall")}
    hold = {edge: constraint(library, FLOP, "D", "CLK", "hold_rising", edge) for edge in ("rise", "fall")}
    return Flop(process, pin_capacitance(library, FLOP, "D"), pin_capacitance(library, FLOP, "CLK"), setup, hold)


def fifo_load_params(flop):
    """The .param lines that cells/fifo_load.sp reads."""
    return [f"* FIFO flop pins of {FLOP}, {flop.process.upper()} RVT Liberty",
            f".param fifo_d_cap={flop.d_cap_ff:.6g}f",
            f".param fifo_clk_cap={flop.clk_cap_ff:.6g}f"]
