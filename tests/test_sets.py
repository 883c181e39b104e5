"""Committed model parameter sets of the lane's corners."""

import ast
import json
import shutil
from pathlib import Path

import pytest

from kouread import lane, offset, sets, spice
from kouread.model import params


def say(text):
    print(f"test: {text}")


@pytest.mark.parametrize("name,wire", sets.POINTS)
def test_every_lane_corner_has_a_current_set(name, wire):
    say(f"the committed set of {name} at wire {wire:g} loads, names its corner and generator, and is current")
    corner = sets.point_corner(name, wire)
    path = sets.check(corner)
    loaded = params.load(path)
    assert loaded.corner.name == name and loaded.corner.wire == wire
    assert loaded.command == f"python3 -m kouread.sets --corner {name} --wire {wire:g}"
    assert not loaded.strobe.full_sweep
    assert sets.digest_path(corner).read_text().split()[0] == sets.digest()


def small_tree(root):
    (root / "cells").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "cells" / "rx.sp").write_text(".subckt rx a b\n.ends\n")
    (root / "benches" / "rx_tb.sp").write_text("* rx bench\n")
    (root / "benches" / "lane.sp").write_text("* lane\n")
    (root / "kouread" / "model").mkdir(parents=True)
    (root / "kouread" / "__init__.py").write_text("")
    (root / "kouread" / "blocks.py").write_text("import numpy as np\n")
    (root / "kouread" / "model" / "__init__.py").write_text("")
    (root / "kouread" / "model" / "params.py").write_text("import json\n")
    return root


def write_modules(root, sources):
    for name, source in sources.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(source)


def test_digest_follows_cells_and_block_decks_only(tmp_path):
    say("the digest moves with a cell or a block deck, not with the lane deck")
    root = small_tree(tmp_path)
    first = sets.digest(root)
    (root / "benches" / "lane.sp").write_text("* lane, changed\n")
    assert sets.digest(root) == first
    (root / "cells" / "rx.sp").write_text(".subckt rx a b\nR1 a b 1k\n.ends\n")
    second = sets.digest(root)
    assert second != first
    (root / "benches" / "rx_tb.sp").write_text("* rx bench, changed\n")
    assert sets.digest(root) != second


def test_digest_of_an_empty_tree_fails(tmp_path):
    say("a tree without input files has no digest")
    with pytest.raises(sets.SetError):
        sets.digest(tmp_path)
    (tmp_path / "kouread" / "model").mkdir(parents=True)
    for name in ("__init__.py", "blocks.py", "model/__init__.py", "model/params.py"):
        (tmp_path / "kouread" / name).write_text("")
    with pytest.raises(sets.SetError, match="no cells, block decks or corner table"):
        sets.digest(tmp_path)


def relative(root, files):
    return sorted(str(path.relative_to(root)) for path in files)


def test_modules_follow_every_import_of_the_block_code(tmp_path):
    say("the code of the digest is every kouread module that the block code imports, in a function or not")
    root = small_tree(tmp_path)
    write_modules(root, {
        "kouread/blocks.py": "import numpy as np\n\nfrom . import measure\nfrom .prbs import prbs7\n\n\n"
                             "def sweep():\n    from . import sweep_table\n    import kouread.deep.inner\n",
        "kouread/measure.py": "import numpy as np\n",
        "kouread/prbs.py": "from kouread import measure\n\n\ndef prbs7():\n    pass\n",
        "kouread/sweep_table.py": "def table():\n    from .model.params import load\n",
        "kouread/deep/__init__.py": "",
        "kouread/deep/inner.py": "from .. import spice\nfrom . import helper\n",
        "kouread/deep/helper.py": "",
        "kouread/spice.py": "import subprocess\n",
        "kouread/model/params.py": "import json\n\nfrom ..liberty import Flop\n",
        "kouread/liberty.py": "class Flop:\n    pass\n",
        "kouread/lane.py": "from . import blocks, spice\n",
    })
    assert relative(root, sets.modules(root)) == [
        "kouread/__init__.py", "kouread/blocks.py", "kouread/deep/__init__.py", "kouread/deep/helper.py",
        "kouread/deep/inner.py", "kouread/liberty.py", "kouread/measure.py", "kouread/model/__init__.py",
        "kouread/model/params.py", "kouread/prbs.py", "kouread/spice.py", "kouread/sweep_table.py"]
    first = sets.digest(root)
    (root / "kouread" / "lane.py").write_text("from . import blocks, spice, measure\n")
    assert sets.digest(root) == first
    (root / "kouread" / "deep" / "helper.py").write_text("STEP = 2\n")
    assert sets.digest(root) != first


@pytest.mark.parametrize("source, reason", [
    ("from .gone import thing\n", "module kouread.gone, imported by kouread.blocks, has no source"),
    ("def run():\n    import kouread.gone\n", "module kouread.gone, imported by kouread.blocks, has no source"),
    ("from ... import spice\n", "imports from beyond the kouread package"),
    ("def run(:\n", "cannot read the imports of"),
])
def test_an_import_that_cannot_be_followed_fails(tmp_path, source, reason):
    say(f"the digest fails when the block code's imports cannot be followed: {reason}")
    root = small_tree(tmp_path)
    (root / "kouread" / "blocks.py").write_text(source)
    with pytest.raises(sets.SetError, match=reason):
        sets.digest(root)


def test_digest_needs_the_block_code(tmp_path):
    say("a tree without kouread/blocks.py has no digest")
    root = small_tree(tmp_path)
    (root / "kouread" / "blocks.py").unlink()
    with pytest.raises(sets.SetError, match="module kouread.blocks, imported by the block simulations"):
        sets.digest(root)


def tree_copy(root):
    """The cells, decks, corner table and kouread package of the tree, under root."""
    source = spice.ROOT
    for pattern in sets.INPUTS:
        for path in source.glob(pattern):
            target = root / path.relative_to(source)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(path, target)
    shutil.copytree(source / "kouread", root / "kouread", ignore=shutil.ignore_patterns("__pycache__", "*.json",
                                                                                          "*.sha256"))
    return root


def function_imports(path):
    tree = ast.parse(path.read_text())
    top = {alias.name for node in tree.body if isinstance(node, ast.ImportFrom) for alias in node.names}
    inner = {alias.name for node in ast.walk(tree) if isinstance(node, ast.ImportFrom) for alias in node.names}
    return inner - top


def test_a_set_is_refused_when_code_imported_in_a_function_changes(tmp_path, monkeypatch):
    say("changing kouread/deskew_sweep.py, which blocks imports only inside a function, makes the set stale")
    root = tree_copy(tmp_path / "tree")
    assert "deskew_sweep" in function_imports(root / "kouread" / "blocks.py")
    files = relative(root, sets.input_files(root))
    assert "kouread/deskew_sweep.py" in files and "kouread/lane.py" not in files
    assert files == relative(spice.ROOT, sets.input_files())

    # Write the set's digest against the copy
    corner = committed_copy(tmp_path / "sets", monkeypatch)
    stored = tmp_path / "sets" / "tt_wire1.sha256"
    stored.write_text(f"{sets.digest(root)}  written by the test\n")
    assert sets.check(corner, root) == tmp_path / "sets" / "tt_wire1.json"

    # An unrelated module leaves the digest alone
    first = sets.digest(root)
    with (root / "kouread" / "lane.py").open("a") as handle:
        handle.write("\n# changed\n")
    assert sets.digest(root) == first
    assert sets.check(corner, root) == tmp_path / "sets" / "tt_wire1.json"

    # The deskew sweep does not
    with (root / "kouread" / "deskew_sweep.py").open("a") as handle:
        handle.write("\n# changed\n")
    assert sets.digest(root) != first
    with pytest.raises(sets.SetError, match=rf"digest {first[:12]}, tree {sets.digest(root)[:12]} over "
                                            rf"{len(files)} files\); run make params"):
        sets.check(corner, root)


def committed_copy(tmp_path, monkeypatch, name="tt", wire=1.0):
    """A copy of a committed set in tmp_path, with the tree's digest whether or not the committed one is current."""
    corner = sets.point_corner(name, wire)
    tmp_path.mkdir(parents=True, exist_ok=True)
    monkeypatch.setattr(sets, "SETS", tmp_path)
    source = spice.ROOT / "kouread" / "model" / "sets"
    shutil.copy(source / f"{sets.stem(corner)}.json", tmp_path)
    (tmp_path / f"{sets.stem(corner)}.sha256").write_text(f"{sets.digest()}  copied for the test\n")
    return corner


def test_a_stale_set_is_refused(tmp_path, monkeypatch):
    say("a set whose digest is not the tree's is refused, and the lane and offset benches fail on it")
    corner = committed_copy(tmp_path, monkeypatch)
    assert sets.check(corner) == tmp_path / "tt_wire1.json"
    (tmp_path / "tt_wire1.sha256").write_text("0" * 64 + "  written by hand\n")
    with pytest.raises(sets.SetError, match="make params"):
        sets.check(corner)
    with pytest.raises(lane.LaneError, match="make params"):
        lane.block_parameters(corner, tmp_path / "run")
    runner = type("Runner", (), {"corner": corner})()
    with pytest.raises(offset.OffsetError, match="make params"):
        offset.parameter_set(runner)


def test_a_missing_set_is_refused(tmp_path, monkeypatch):
    say("a corner without a committed set is refused")
    monkeypatch.setattr(sets, "SETS", tmp_path)
    with pytest.raises(sets.SetError, match="no committed parameter set"):
        sets.check(sets.point_corner("ff_hot", 2.0))


def test_a_set_of_another_corner_is_refused(tmp_path, monkeypatch):
    say("a set is refused at a corner other than its own: temperature, supply or wire")
    corner = committed_copy(tmp_path, monkeypatch)
    hotter = spice.Corner(corner.name, corner.process, corner.vdd, corner.temp + 1, corner.params)
    with pytest.raises(sets.SetError, match="was written at corner"):
        sets.check(hotter)
    data = json.loads((tmp_path / "tt_wire1.json").read_text())
    assert sets.same_corner(data["corner"], corner)
    assert not sets.same_corner(data["corner"], corner.with_params(wire=2.0))
    assert not sets.same_corner(data["corner"], spice.Corner(corner.name, corner.process, 0.63, corner.temp,
                                                             corner.params))


def test_lane_copies_the_set_into_its_folder(tmp_path, monkeypatch):
    say("the lane's run folder gets the committed set as model_params.json, unchanged")
    corner = committed_copy(tmp_path / "sets", monkeypatch)
    written, committed = lane.block_parameters(corner, tmp_path / "run")
    assert written == tmp_path / "run" / "model_params.json"
    assert json.loads(written.read_text()) == json.loads(committed.read_text())


def test_difference_of_two_sets():
    say("the difference names the field that moved most, relative to its value or 1 % of its table's scale")
    data = json.loads((spice.ROOT / "kouread" / "model" / "sets" / "tt_wire1.json").read_text())
    assert sets.difference_pct(data, data)[0] == 0
    moved = json.loads(json.dumps(data))
    moved["capture"]["setup_ps"] = data["capture"]["setup_ps"] * 1.02
    moved["command"] = "another command"
    pct, field, fresh, committed = sets.difference_pct(moved, data)
    assert field == "capture.setup_ps" and pct == pytest.approx(2.0)
    assert fresh == pytest.approx(1.02 * committed)
    small = json.loads(json.dumps(data))
    largest = max(abs(value) for value in data["channel"]["pulse_mv"])
    small["channel"]["pulse_mv"][0] = data["channel"]["pulse_mv"][0] + 0.001 * largest
    pct, field, _, _ = sets.difference_pct(small, data)
    assert field == "channel.pulse_mv[0]" and pct == pytest.approx(10.0, rel=1e-3)
    fewer = json.loads(json.dumps(data))
    del fewer["capture"]["fw_delay_ps"]
    with pytest.raises(sets.SetError, match="differ in their fields"):
        sets.difference_pct(fewer, data)


def test_model_bench_compares_only_like_sweeps(tmp_path, monkeypatch):
    say("the model bench compares its set with the committed one only where it made the lane's sweeps")
    from kouread import bench

    corner = committed_copy(tmp_path, monkeypatch)
    data = json.loads((tmp_path / "tt_wire1.json").read_text())
    assert bench.committed_difference(corner, False, data)[0] == 0
    moved = json.loads(json.dumps(data))
    moved["gate"]["arm_ps"] = data["gate"]["arm_ps"] * 0.95
    pct, field, _, _ = bench.committed_difference(corner, False, moved)
    assert field == "gate.arm_ps" and pct == pytest.approx(5.0)
    assert bench.committed_difference(corner, True, data) is None
    assert bench.committed_difference(sets.point_corner("ff_hot", 2.0), False, data) is None
    (tmp_path / "tt_wire1.sha256").write_text("0" * 64 + "\n")
    with pytest.raises(bench.blocks.BlockError, match="make params"):
        bench.committed_difference(corner, False, data)
