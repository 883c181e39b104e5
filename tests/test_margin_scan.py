"""Margin scan tests."""

import numpy as np
import pytest

from kouread import margin_scan, spice
from kouread.lane import Codes
from kouread.margin_scan import Outcome, Point, ScanError

PS = 1e-12

# Slopes of 1.25, 1.0, 1.5 and 1.0 ps a code between the listed codes
CODES = [0, 8, 16, 24, 32]
DELAYS = [100.0, 110.0, 118.0, 130.0, 138.0]
TRAINED = 16


def picked(points):
    return {point.label: point for point in points}


def test_pick_points_moves_by_each_margin_and_one_step_beyond():
    print("scan: setup 7.6 ps on the 1 ps/code side, hold 5.2 ps on the 1.5 ps/code side")
    points, earlier = margin_scan.pick_points(CODES, DELAYS, TRAINED, 7.6, 5.2)
    found = picked(points)
    assert earlier == -1
    assert [point.label for point in points] == ["setup", "setup+1", "hold", "hold+1"]
    assert (found["setup"].code, found["setup+1"].code) == (9, 8)
    assert (found["hold"].code, found["hold+1"].code) == (19, 20)
    assert found["setup"].shift_ps == pytest.approx(-7.0)
    assert found["setup+1"].shift_ps == pytest.approx(-8.0)
    assert found["hold"].shift_ps == pytest.approx(4.5)
    assert found["hold+1"].shift_ps == pytest.approx(6.0)
    assert found["setup"].predicted_ps == pytest.approx(0.6)
    assert found["setup+1"].predicted_ps == pytest.approx(-0.4)
    assert found["hold"].predicted_ps == pytest.approx(0.7)
    assert found["hold+1"].predicted_ps == pytest.approx(-0.8)
    assert [point.inside for point in points] == [True, False, True, False]


def test_pick_points_swapped_margins_move_the_other_way():
    print("scan: setup 5.2 ps and hold 7.6 ps land on other codes")
    found = picked(margin_scan.pick_points(CODES, DELAYS, TRAINED, 5.2, 7.6)[0])
    assert (found["setup"].code, found["setup+1"].code) == (11, 10)
    assert (found["hold"].code, found["hold+1"].code) == (21, 22)


def test_pick_points_on_a_falling_table_moves_up_for_setup():
    print("scan: a table whose delay falls with the code")
    falling = [300.0 - delay for delay in DELAYS]
    points, earlier = margin_scan.pick_points(CODES, falling, TRAINED, 5.2, 7.6)
    found = picked(points)
    assert earlier == 1
    assert (found["setup"].code, found["setup+1"].code) == (19, 20)
    assert (found["hold"].code, found["hold+1"].code) == (9, 8)
    assert found["setup+1"].shift_ps == pytest.approx(-6.0)
    assert found["hold+1"].shift_ps == pytest.approx(8.0)
    assert "higher strobe code moves the sampling edge earlier" in margin_scan.direction_text(earlier)


def test_pick_points_keeps_the_trained_code_when_the_margin_is_under_a_step():
    print("scan: 0.5 ps of setup margin on a 1 ps step")
    found = picked(margin_scan.pick_points(CODES, DELAYS, TRAINED, 0.5, 5.2)[0])
    assert (found["setup"].code, found["setup+1"].code) == (16, 15)
    assert found["setup+1"].predicted_ps == pytest.approx(-0.5)


@pytest.mark.parametrize("setup, hold", [(20.0, 5.2), (18.5, 5.2), (7.6, 20.0), (7.6, 20.5)])
def test_pick_points_rejects_a_table_too_short_for_the_shift(setup, hold):
    print(f"scan: setup {setup} ps and hold {hold} ps against 18 and 20 ps of table must fail")
    with pytest.raises(ScanError, match="short of"):
        margin_scan.pick_points(CODES, DELAYS, TRAINED, setup, hold)


def test_pick_points_may_end_on_the_last_code_of_the_table():
    print("scan: hold 19.5 ps, one step short of the table's 20 ps")
    found = picked(margin_scan.pick_points(CODES, DELAYS, TRAINED, 7.6, 19.5)[0])
    assert (found["hold"].code, found["hold+1"].code) == (31, 32)


@pytest.mark.parametrize("codes, delays, trained, setup, hold", [
    ([0, 8, 16, 24, 32], [100.0, 110.0, 109.0, 130.0, 138.0], 16, 5.0, 5.0),
    ([0, 8, 16, 24, 32], [100.0, 110.0, 110.0, 130.0, 138.0], 16, 5.0, 5.0),
    ([0, 8, 16, 24], [100.0, 110.0, 118.0, 130.0, 138.0], 16, 5.0, 5.0),
    ([0, 16, 8, 24, 32], DELAYS, 16, 5.0, 5.0),
    ([0, 8, 16, 24, 140], DELAYS, 16, 5.0, 5.0),
    ([0], [100.0], 0, 5.0, 5.0),
    (CODES, [100.0, 110.0, np.nan, 130.0, 138.0], 16, 5.0, 5.0),
    (CODES, DELAYS, 40, 5.0, 5.0),
    (CODES, DELAYS, True, 5.0, 5.0),
    (CODES, DELAYS, 16, -1.0, 5.0),
    (CODES, DELAYS, 16, 5.0, 0.0),
    (CODES, DELAYS, 16, np.nan, 5.0),
])
def test_pick_points_rejects_garbled_input(codes, delays, trained, setup, hold):
    print(f"scan: codes {codes}, delays {delays}, trained {trained}, margins {setup} and {hold} must fail")
    with pytest.raises(ScanError):
        margin_scan.pick_points(codes, delays, trained, setup, hold)


def test_pick_points_on_the_ss_hot_table_shape():
    print("scan: 31-code table of the ss_hot block simulations, trained code 30")
    codes = [0, 8, 16, 24] + list(range(25, 41)) + list(range(48, 128, 8)) + [127]
    delays = np.interp(codes, [0, 24, 40, 127], [143.7, 176.4, 198.0, 316.6])
    found = picked(margin_scan.pick_points(codes, delays, 30, 22.5, 20.5)[0])
    assert found["setup+1"].code < found["setup"].code < 30 < found["hold"].code < found["hold+1"].code
    assert found["setup"].shift_ps >= -22.5 > found["setup+1"].shift_ps
    assert found["hold"].shift_ps <= 20.5 < found["hold+1"].shift_ps


# Deck measurements

EDGES = 1e-9 + 62.5 * PS * np.arange(32)


@pytest.mark.parametrize("move", [3.0, -3.0, 21.7])
def test_edge_shift_reads_the_move_with_its_sign(move):
    print(f"scan: edges moved by {move} ps")
    jitter = np.tile([0.2, -0.2], 16) * PS
    assert margin_scan.edge_shift(EDGES, EDGES + move * PS + jitter) == pytest.approx(move * PS, abs=0.21 * PS)
    assert margin_scan.edge_shift(EDGES + move * PS, EDGES) == pytest.approx(-move * PS)


@pytest.mark.parametrize("moved", [EDGES[:-1], np.concatenate([EDGES[:-1], [EDGES[-1] + 62.5 * PS]]), [], [np.nan] * 32])
def test_edge_shift_rejects_edges_that_do_not_pair(moved):
    print("scan: a lost, extra or garbled edge must fail")
    with pytest.raises(ValueError):
        margin_scan.edge_shift(EDGES if len(moved) else [], moved)


def outcome(label, side, shift, measured, setup, hold, errors=0):
    point = Point(label, side, 10, shift, 1.0 if "+1" not in label else -1.0)
    return Outcome(point, errors, 128, measured, setup, hold, 20.0)


def test_same_circuits_names_the_deck_files_that_differ(tmp_path):
    print("scan: a point deck whose cells differ from the base run's")
    for name in ("base", "point"):
        (tmp_path / name).mkdir()
        for file in margin_scan.SAME_FILES:
            (tmp_path / name / file).write_text(f"* {file}\n")
    assert margin_scan.same_circuits(tmp_path / "base", tmp_path / "point") == []
    (tmp_path / "point" / "cells.spice").write_text("* cells with a changed receiver\n")
    assert margin_scan.same_circuits(tmp_path / "base", tmp_path / "point") == ["cells.spice"]
    (tmp_path / "point" / "lane.sp").unlink()
    with pytest.raises(OSError):
        margin_scan.same_circuits(tmp_path / "base", tmp_path / "point")


@pytest.mark.parametrize("case, problem", [
    (outcome("setup", "setup", -20.0, -19.6, 2.9, 40.0), ""),
    (outcome("hold", "hold", 18.0, 18.3, 40.1, 2.2), ""),
    (outcome("setup", "setup", -20.0, 19.6, 42.1, 0.9), "not earlier"),
    (outcome("hold", "hold", 18.0, -18.3, 2.0, 38.8), "not later"),
    (outcome("setup", "setup", -20.0, -19.6, 22.5, 40.0), "did not shrink"),
    (outcome("hold", "hold", 18.0, 18.3, 40.1, 21.0), "did not shrink"),
])
def test_direction_problem_checks_the_side_against_the_deck(case, problem):
    print(f"scan: {case.point.label} moved {case.measured_shift_ps} ps, margins {case.setup_ps} and {case.hold_ps}")
    found = margin_scan.direction_problem(case, 22.5, 20.5)
    assert (problem in found) if problem else found == ""
    assert bool(found) == bool(problem)


@pytest.mark.parametrize("label, errors, agrees", [("setup", 0, True), ("setup", 1, False), ("setup+1", 3, True),
                                                   ("setup+1", 0, False), ("hold+1", None, False)])
def test_outcome_agrees_only_when_errors_follow_the_prediction(label, errors, agrees):
    print(f"scan: {label} with {errors} bit errors")
    assert outcome(label, label.split("+")[0], -1.0, -1.0, 1.0, 1.0, errors).agrees is agrees


# Table

def table_rows():
    base = Outcome(Point("trained", "", 30, 0.0, 0.0), 0, 128, 0.0, 22.53, 20.50, 18.6)
    rows = [Outcome(Point("setup", "setup", 14, -22.1, 0.43), 0, 128, -21.96, 0.52, 43.1, 20.2),
            Outcome(Point("setup+1", "setup", 13, -23.4, -0.87), 2, 128, -23.31, -0.81, 44.4, 20.9),
            Outcome(Point("hold", "hold", 45, 20.3, 0.2), 1, 128, 20.41, 42.9, 0.09, 21.3),
            Outcome(Point("hold+1", "hold", 46, 21.6, -1.1), problem="hold+1: deck failed")]
    return base, rows


def test_scan_table_text():
    print("scan: table of the trained code and four points")
    base, rows = table_rows()
    lines = margin_scan.scan_table(base, rows).splitlines()
    assert lines[0] == ("| point | strobe code | shift from table (ps) | shift in deck (ps) | predicted | "
                        "predicted margin (ps) | bit errors | bits compared | setup margin (ps) | hold margin (ps) | "
                        "result | deck CPU (min) |")
    assert lines[1] == "|" + "---|" * 12
    assert lines[2] == "| trained | 30 | +0.00 | +0.00 | inside |  | 0 | 128 | 22.53 | 20.50 | base | 18.6 |"
    assert lines[3] == "| setup | 14 | -22.10 | -21.96 | inside | +0.43 | 0 | 128 | 0.52 | 43.10 | agrees | 20.2 |"
    assert lines[4] == "| setup+1 | 13 | -23.40 | -23.31 | outside | -0.87 | 2 | 128 | -0.81 | 44.40 | agrees | 20.9 |"
    assert lines[5] == "| hold | 45 | +20.30 | +20.41 | inside | +0.20 | 1 | 128 | 42.90 | 0.09 | disagrees | 21.3 |"
    assert lines[6] == ("| hold+1 | 46 | +21.60 | not measured | outside | -1.10 | not measured | not measured | "
                        "not measured | not measured | not measured | not measured |")
    assert len(lines) == 7


def test_report_text_names_the_direction_and_the_misses():
    print("scan: report with two misses")
    base, rows = table_rows()
    corner = spice.Corner("ss_hot", "ss", 0.665, 125, {"wire": 1.0})
    capture = type("Capture", (), {"setup_ps": 4.6, "hold_ps": 6.07})()
    problems = ["hold: 1 bit errors at strobe code 45, none predicted", "hold+1: deck failed"]
    text = margin_scan.report_text(corner, "python3 -m kouread.margin_scan --corner ss_hot --wire 1",
                                   Codes(29, 0, 30, 6), capture, -1, base, rows, problems)
    assert text.startswith("# Margin scan at ss_hot, wire 1\n")
    assert "A lower strobe code moves the sampling edge earlier" in text
    assert "22.53 ps of setup and 20.50 ps of hold" in text
    assert "- hold: 1 bit errors at strobe code 45, none predicted" in text
    assert "- hold+1: deck failed" in text
    assert "where the margins say" not in text
    assert margin_scan.scan_table(base, rows) in text


def test_unknown_corner_fails(capsys):
    print("scan: corner nokit must fail")
    assert margin_scan.main(["--corner", "nokit", "--folder", "/tmp/scan/nokit"]) == 1
    assert "FAIL no corner 'nokit'" in capsys.readouterr().out
