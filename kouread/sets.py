"""Committed model parameter sets of the lane's corners, and the check that they are current.

The lane and offset benches read their corner's parameter set from kouread/model/sets/ instead
of repeating the block simulations it came from (about 11 CPU minutes a corner, 16 with doubled
wire). `make params` writes each set with run_blocks at its corner, the same table sweeps the
lane ran, and beside it the SHA-256 digest of every file those simulations read. A set whose
corner differs from the running corner, or whose digest differs from the tree's, is refused, so
a changed cell, deck or measurement makes the lane fail until the sets are written again.
"""

import argparse
import ast
import hashlib
import json
import sys
from pathlib import Path

from . import spice

SETS = spice.ROOT / "kouread" / "model" / "sets"

# The lane's corners: every locked corner at wire 1, and the slow ones with doubled wire
POINTS = (("tt", 1.0), ("ss_hot", 1.0), ("ss_cold", 1.0), ("ff_hot", 1.0), ("ff_cold", 1.0),
          ("ss_hot", 2.0), ("ss_cold", 2.0))

# Files the block simulations read besides code: cells, block decks and the corner table
INPUTS = ("cells/*.sp", "cells/*.inc", "benches/*_tb.sp", "signoff/kouread.limits.toml")

# Modules that run the block simulations and write a set. The code of the digest is these and
# every kouread module that they import, however deep, at module level or inside a function.
MODULES = ("kouread.blocks", "kouread.model.params")
PACKAGE = "kouread"


class SetError(RuntimeError):
    pass


def say(text):
    print(f"sets: {text}", flush=True)


def module_file(root, name):
    """Source file of a module under root, or None when there is none."""
    base = Path(root).joinpath(*name.split("."))
    for path in (base.parent / f"{base.name}.py", base / "__init__.py"):
        if path.is_file():
            return path
    return None


def imports(path, name):
    """Modules that a module's import statements name, each with whether it must exist.

    Relative imports are resolved against the module's package. In `from M import a`, M must
    exist and M.a is a module only if its file does.
    """
    try:
        tree = ast.parse(path.read_bytes(), filename=str(path))
    except (SyntaxError, ValueError) as error:
        raise SetError(f"cannot read the imports of {path}: {error}") from None
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                yield alias.name, True
        elif isinstance(node, ast.ImportFrom):
            module = node.module or ""
            if node.level:
                parts = package.split(".")
                if node.level > len(parts):
                    raise SetError(f"{path} line {node.lineno} imports from beyond the {PACKAGE} package")
                base = ".".join(parts[:len(parts) - node.level + 1])
                module = f"{base}.{module}" if module else base
            yield module, True
            for alias in node.names:
                if alias.name != "*":
                    yield f"{module}.{alias.name}", False


def modules(root=None):
    """Source files of MODULES and of every kouread module and package that they import."""
    root = Path(root or spice.ROOT)
    found = {}
    pending = [(name, "the block simulations") for name in MODULES]
    while pending:
        name, importer = pending.pop()
        if name in found:
            continue
        path = module_file(root, name)
        if path is None:
            raise SetError(f"module {name}, imported by {importer}, has no source under {root}")
        found[name] = path

        # Follow the packages above it, which run first, and its own imports
        parts = name.split(".")
        pending += [(".".join(parts[:count]), name) for count in range(1, len(parts))]
        for imported, required in imports(path, name):
            if imported.split(".")[0] != PACKAGE or imported in found:
                continue
            if required or module_file(root, imported) is not None:
                pending.append((imported, name))
    return sorted(found.values())


def input_files(root=None):
    root = Path(root or spice.ROOT)
    files = sorted({path for pattern in INPUTS for path in root.glob(pattern)})
    if not files:
        raise SetError(f"no cells, block decks or corner table under {root}")
    return sorted(set(files) | set(modules(root)))


def digest(root=None):
    """SHA-256 over the relative path and bytes of every input file."""
    root = Path(root or spice.ROOT)
    hasher = hashlib.sha256()
    for path in input_files(root):
        hasher.update(str(path.relative_to(root)).encode() + b"\0")
        hasher.update(path.read_bytes() + b"\0")
    return hasher.hexdigest()


def stem(corner):
    return f"{corner.name}_wire{corner.params.get('wire', 1.0):g}"


def set_path(corner):
    return SETS / f"{stem(corner)}.json"


def digest_path(corner):
    return SETS / f"{stem(corner)}.sha256"


def point_corner(name, wire):
    return spice.corners()[name].with_params(wire=wire)


def same_corner(recorded, corner):
    """True when a set's corner section names the running corner's process, supplies, temperature and parameters."""
    wanted = {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp, **corner.params}
    return set(recorded) == set(wanted) and all(
        recorded[key] == value if isinstance(value, str) else abs(float(recorded[key]) - float(value)) <= 1e-9
        for key, value in wanted.items())


def check(corner, root=None):
    """The committed set's path for this corner, after its corner and its digest against the
    tree at root are checked."""
    path, stored = set_path(corner), digest_path(corner)
    if not path.is_file() or not stored.is_file():
        raise SetError(f"no committed parameter set for {stem(corner)} in {SETS}; run make params")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SetError(f"{path} is not JSON: {error}; run make params") from None
    if not isinstance(data, dict) or not isinstance(data.get("corner"), dict):
        raise SetError(f"{path} names no corner; run make params")
    if not same_corner(data["corner"], corner):
        raise SetError(f"{path} was written at corner {data['corner']}, not at {corner}")
    recorded = stored.read_text().split()
    written, current = (recorded[0] if recorded else "none"), digest(root)
    if written != current:
        count = len(input_files(root))
        raise SetError(f"{path} was written from other cells, decks or code (digest {written[:12]}, tree "
                       f"{current[:12]} over {count} files); run make params")
    return path


def leaves(data, where=""):
    """Every number of a parameter set by its path, the command left out."""
    if isinstance(data, dict):
        return {key: value for name, part in data.items() if name != "command"
                for key, value in leaves(part, f"{where}.{name}" if where else name).items()}
    if isinstance(data, list):
        return {key: value for index, part in enumerate(data) for key, value in leaves(part, f"{where}[{index}]").items()}
    if isinstance(data, bool) or not isinstance(data, (int, float)):
        return {}
    return {where: float(data)}


def difference_pct(fresh, committed):
    """Largest difference between two parameter sets' numbers, in percent of the larger of the
    committed value and 1 % of that field's largest magnitude (so that near-zero entries of a
    table or pulse are judged on the table's scale); the field and its two values."""
    a, b = leaves(fresh), leaves(committed)
    if set(a) != set(b):
        missing = sorted(set(a) ^ set(b))
        raise SetError(f"the two sets differ in their fields: {', '.join(missing[:5])}")
    scale = {}
    for key, value in b.items():
        field = key.split("[", 1)[0]
        scale[field] = max(scale.get(field, 0.0), abs(value))
    worst = (0.0, "", 0.0, 0.0)
    for key, value in b.items():
        floor = max(abs(value), 0.01 * scale[key.split("[", 1)[0]], 1e-12)
        pct = abs(a[key] - value) / floor * 100
        if pct > worst[0]:
            worst = (pct, key, a[key], value)
    return worst


def write(corner, folder):
    """Run the block simulations at the corner and write its set and digest."""
    from . import blocks
    from .model import params

    command = f"python3 -m kouread.sets --corner {corner.name} --wire {corner.params.get('wire', 1.0):g}"
    before = digest()
    result = blocks.run_blocks(corner, Path(folder), False, command)
    if digest() != before:
        raise SetError("an input file changed while the block simulations ran")
    params.write(result.params, set_path(corner))
    digest_path(corner).write_text(f"{before}  written by {command}\n")
    cpu = sum(result.cpu.values()) / 60
    say(f"wrote {set_path(corner).relative_to(spice.ROOT)} in {cpu:.2f} CPU minutes")
    return set_path(corner)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kouread.sets",
                                     description="write one corner's committed model parameter set, or check them all")
    parser.add_argument("--corner")
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--check", action="store_true", help="check every committed set against the tree")
    arguments = parser.parse_args(argv)
    if arguments.check:
        stale = []
        for name, wire in POINTS:
            try:
                check(point_corner(name, wire))
            except SetError as error:
                stale.append(str(error))
        for line in stale:
            say(line)
        say(f"{len(POINTS) - len(stale)} of {len(POINTS)} sets current")
        return 1 if stale else 0
    if not arguments.corner:
        parser.error("give --corner, or --check")
    from . import blocks
    from .model import params

    corner = point_corner(arguments.corner, arguments.wire)
    try:
        write(corner, spice.ROOT / "build" / "sets" / stem(corner))
    except (SetError, blocks.BlockError, spice.SimulationError, params.ParamError, ValueError) as error:
        say(f"FAIL {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
