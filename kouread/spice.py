"""ngspice runs at a corner."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kouread.limits.toml"
CELLS = ROOT / "cells"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"

# ngspice exits 0 on most of these, so the log is the verdict
FAILURE = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
    r"no such command|unable to open|undefined parameter|could not find a valid modelname|"
    r"is not a valid .* line|doanalyses: .*failed|gmin stepping failed|source stepping failed",
    re.I | re.M,
)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    def with_params(self, **changes):
        return Corner(self.name, self.process, self.vdd, self.temp, {**self.params, **changes})


def corners():
    table = tomllib.loads(LIMITS.read_text())["corner"]
    return {row["name"]: Corner(row["name"], row["process"], row["vdd"], row["temp"], dict(row["params"])) for row in table}


def corner_from_environment():
    """The corner that signoff names in SIGNOFF_*, or None outside signoff."""
    if "SIGNOFF_CORNER" not in os.environ:
        return None
    base = corners()[os.environ["SIGNOFF_CORNER"]]
    params = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in base.params if f"SIGNOFF_{name.upper()}" in os.environ}
    return Corner(base.name, os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), params)


def header(corner):
    """Models, temperature and corner parameters, as signoff writes them."""
    lines = [f".include {MODELS}/ngspice/7nm_{corner.process.upper()}.pm", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    lines += [f".param {name}={value}" for name, value in corner.params.items()]
    lines.append(f".include {CELLS / 'junction.inc'}")
    return "\n".join(lines) + "\n"


def cell_netlist(names=None):
    """Every cell file, or the named ones, as one text."""
    files = sorted(CELLS.glob("*.sp")) if names is None else [CELLS / f"{name}.sp" for name in names]
    return "\n".join(path.read_text() for path in files)


def sources():
    """Header and netlist files: signoff's inside a sign-off run, else None."""
    if "SIGNOFF_HEADER" in os.environ and "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    return None


def spiceinit(folder):
    # signoff points SPICE_USERINIT_DIR at its own start-up file with the OSDI model
    if "SPICE_USERINIT_DIR" in os.environ:
        return
    text = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", f"osdi {MODELS}/osdi/bsimcmg.osdi"]
    (Path(folder) / ".spiceinit").write_text("\n".join(text) + "\n")


def run(deck, folder, corner=None, name="run", minutes=30, cells=None):
    """Run one deck body in folder at corner, with the header and cells in front.

    Inside signoff the header and netlist are signoff's own files; outside it they are
    written here from the locked corner table. Returns the log text.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    given = sources()
    if given:
        front = f".include {given[0]}\n.include {given[1]}\n"
    else:
        if corner is None:
            raise SimulationError("no corner given outside signoff")
        (folder / "header.spice").write_text(header(corner))
        (folder / "cells.spice").write_text(cell_netlist(cells))
        front = ".include header.spice\n.include cells.spice\n"
    lines = deck.split("\n", 1)
    text = lines[0] + "\n" + front + (lines[1] if len(lines) > 1 else "")
    path = folder / f"{name}.sp"
    path.write_text(text)
    spiceinit(folder)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} ran over {minutes} minutes") from error
    log.write_text(done.stdout + done.stderr)
    output = done.stdout + done.stderr
    bad = FAILURE.search(output)
    if done.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {done.returncode}"
        raise SimulationError(f"{path}: {reason}; see {log}")
    return output


def measures(log):
    """Every 'name = value' that .meas printed, last value kept."""
    values = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", log):
        values[name.lower()] = float(value)
    failed = re.findall(r"(?mi)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", log)
    for pair in failed:
        values.pop((pair[0] or pair[1]).lower(), None)
    return values


def read_raw(path):
    """Vectors of an ngspice binary or ascii raw file, by lower-case name."""
    data = Path(path).read_bytes()
    names, variables, points, flags, index = [], 0, 0, "", 0
    lines = iter(data.split(b"\n"))
    offset = 0
    for raw_line in lines:
        offset += len(raw_line) + 1
        line = raw_line.decode("latin-1").strip()
        if line.lower().startswith("flags:"):
            flags = line.split(":", 1)[1].strip().lower()
        elif line.lower().startswith("no. variables:"):
            variables = int(line.split(":", 1)[1])
        elif line.lower().startswith("no. points:"):
            points = int(line.split(":", 1)[1])
        elif line.lower().startswith("variables:"):
            for _ in range(variables):
                entry = next(lines)
                offset += len(entry) + 1
                names.append(entry.decode("latin-1").split()[1].lower())
        elif line.lower().startswith("binary:"):
            complex_data = "complex" in flags
            width = 2 if complex_data else 1
            array = np.frombuffer(data, dtype="<f8", count=points * variables * width, offset=offset)
            array = array.reshape(points, variables * width)
            if complex_data:
                array = array[:, 0::2] + 1j * array[:, 1::2]
            return {name: array[:, number] for number, name in enumerate(names)}
        elif line.lower().startswith("values:"):
            numbers = []
            for entry in lines:
                for word in entry.decode("latin-1").split():
                    try:
                        numbers.append(float(word.split(",")[0]))
                    except ValueError:
                        pass
            array = np.array(numbers)
            size = len(array) // (variables + 1)
            array = array[: size * (variables + 1)].reshape(size, variables + 1)[:, 1:]
            return {name: array[:, number] for number, name in enumerate(names)}
    raise SimulationError(f"{path} holds no data")


def main():
    import argparse

    parser = argparse.ArgumentParser(description="run a bench deck at one corner with every cell")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--folder")
    arguments = parser.parse_args()
    corner = corners()[arguments.corner]
    if arguments.wire is not None:
        corner = corner.with_params(wire=arguments.wire)
    deck = Path(arguments.deck)
    folder = Path(arguments.folder or ROOT / "build" / "bench" / f"{deck.stem}_{corner.name}")
    log = run(deck.read_text(), folder, corner, name=deck.stem)
    for name, value in measures(log).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
