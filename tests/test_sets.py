"""Committed model parameter sets of the lane's corners."""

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
    return root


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


def committed_copy(tmp_path, monkeypatch, name="tt", wire=1.0):
    corner = sets.point_corner(name, wire)
    tmp_path.mkdir(parents=True, exist_ok=True)
    monkeypatch.setattr(sets, "SETS", tmp_path)
    source = spice.ROOT / "kouread" / "model" / "sets"
    shutil.copy(source / f"{sets.stem(corner)}.json", tmp_path)
    shutil.copy(source / f"{sets.stem(corner)}.sha256", tmp_path)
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
