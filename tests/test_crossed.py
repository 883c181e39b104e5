"""Crossed corner tests."""

import math

import pytest

from kouread import blocks, crossed, spice
from kouread.crossed import Limit


def say(text):
    print(f"crossed: {text}")


# Crossings

def test_crossing_table():
    say("three crossings at the ends of the supply, temperature and passive ranges")
    expected = {"ss_cold_hv": ("ss", 0.735, -40, 0.525, 0.8), "ss_hot_hv": ("ss", 0.735, 125, 0.525, 0.8),
                "ff_hot_lv": ("ff", 0.665, 125, 0.475, 1.2)}
    assert list(crossed.CROSSINGS) == list(expected)
    for name, (process, vdd, temp, vddq, scale) in expected.items():
        corner = crossed.CROSSINGS[name]
        assert (corner.name, corner.process, corner.vdd, corner.temp) == (name, process, vdd, temp)
        assert corner.params == {"vddq": vddq, "rscale": scale, "cscale": scale, "wire": 1.0}


def test_crossings_oppose_the_locked_corners():
    say("each crossing takes the supply and passive ends that the locked corners of its process do not")
    locked = spice.corners()
    for corner in crossed.CROSSINGS.values():
        same = [other for other in locked.values() if other.process == corner.process]
        assert same
        for other in same:
            assert corner.vdd == pytest.approx(2 * 0.7 - other.vdd)
            assert corner.params["vddq"] == pytest.approx(2 * 0.5 - other.params["vddq"])
            assert corner.params["rscale"] == pytest.approx(2 - other.params["rscale"])
            assert corner.params["cscale"] == pytest.approx(2 - other.params["cscale"])


def test_header_carries_the_crossing():
    text = spice.header(crossed.CROSSINGS["ss_cold_hv"])
    assert "7nm_SS.pm" in text and ".temp -40" in text and ".param vdd=0.735" in text
    assert ".param vddq=0.525" in text and ".param rscale=0.8" in text and ".param cscale=0.8" in text


# Judgement

def test_lower_bound_both_ways():
    say("at least 70: 69.9 misses, 70.1 passes")
    limit = Limit("row dqs_range", low=70)
    assert limit.judge(69.9) == "miss"
    assert limit.judge(70.1) == "pass"
    assert limit.judge(70) == "pass"


def test_upper_bound_both_ways():
    limit = Limit("row dqs_step", high=3)
    assert limit.judge(3.1) == "miss"
    assert limit.judge(2.9) == "pass"


def test_window_misses_on_either_side():
    say("-5 to 5: -5.1 and 5.1 miss, -4.9 and 4.9 pass")
    limit = Limit("row code0_offset", low=-5, high=5)
    assert [limit.judge(value) for value in (-5.1, -4.9, 4.9, 5.1)] == ["miss", "pass", "pass", "miss"]


def test_magnitude_judges_either_sign():
    say("duty error within 1 ps: -1.32 misses, +1.32 misses, -0.9 passes")
    limit = Limit("receiver budget", high=1.0, magnitude=True)
    assert limit.judge(-1.32) == "miss"
    assert limit.judge(1.32) == "miss"
    assert limit.judge(-0.9) == "pass"


def test_missing_or_garbled_value_fails():
    limit = Limit("row", low=0)
    for value in (None, math.nan, math.inf, "16"):
        assert limit.judge(value) == "failed"


def test_row_stated_at_tt_only_is_not_held():
    assert Limit("row vref_low", high=60, held=False).judge(62.7) == "not held"


# Rows from the configuration

def test_rows_from_the_configuration():
    say("limits read from signoff/kouread.toml and the limits file it includes")
    rows = crossed.load_rows()
    assert crossed.row_limit(rows, "model.dqs_range_ps") == Limit("row dqs_range", low=70)
    assert crossed.row_limit(rows, "lane.code0_offset_ps") == Limit("row code0_offset", low=-5, high=5)
    assert crossed.row_limit(rows, "gate.gate_edges1") == Limit("row gate_edges_first", low=16, high=16)
    assert not crossed.row_limit(rows, "model.vref_low_mv").held
    assert crossed.row_limit(rows, "model.vref_step_min_mv").held


def test_rows_at_doubled_wire_are_left_out():
    rows = {"model.dqs_step_max_ps": [{"name": "dqs_step", "figure": "model.dqs_step_max_ps", "max": 3},
                                      {"name": "dqs_step_wire2", "figure": "model.dqs_step_max_ps", "max": 2,
                                       "at": {"wire": 2.0}}]}
    assert crossed.row_limit(rows, "model.dqs_step_max_ps") == Limit("row dqs_step", high=3)


def test_two_rows_give_the_tighter_bounds_in_either_order():
    first = {"name": "one", "figure": "x.y", "min": 2, "max": 9}
    second = {"name": "two", "figure": "x.y", "min": 4, "max": 7}
    for order in ([first, second], [second, first]):
        limit = crossed.row_limit({"x.y": order}, "x.y")
        assert (limit.low, limit.high) == (4, 7)


def test_every_held_figure_finds_its_limit():
    found = crossed.limits(crossed.load_rows())
    held = [figure for figure in crossed.FIGURES if figure.hold is not None]
    assert set(found) == {(figure.part, figure.name) for figure in held}
    assert all(figure.part in crossed.PARTS for figure in crossed.FIGURES)


def test_missing_row_fails():
    with pytest.raises(crossed.LimitError):
        crossed.row_limit(crossed.load_rows(), "model.no_such_figure")


def test_garbled_rows_fail(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text('[[spec]]\nname = "x"\nfigure = "model.x"\nmin = "seventy"\n')
    with pytest.raises(crossed.LimitError):
        crossed.row_limit(crossed.load_rows(bad), "model.x")
    bad.write_text('[[spec]]\nname = "x"\nfigure = "model.x"\n')
    with pytest.raises(crossed.LimitError):
        crossed.row_limit(crossed.load_rows(bad), "model.x")
    bad.write_text("[[spec]\nname = ")
    with pytest.raises(crossed.LimitError):
        crossed.load_rows(bad)
    with pytest.raises(crossed.LimitError):
        crossed.load_rows(tmp_path / "absent.toml")


# Table steps

def test_table_steps_known_answer():
    say("codes 0, 1, 2, 4: steps 2, 3 and -1; the largest one-code step is 3, the smallest step -1")
    assert crossed.table_steps([0, 1, 2, 4], [10.0, 12.0, 15.0, 14.0]) == (-1.0, 3.0)


def test_table_steps_pick_the_worst_in_either_order():
    assert crossed.table_steps([0, 1, 2, 8], [0.0, 1.0, 3.5, 20.0]) == (1.0, 2.5)
    assert crossed.table_steps([0, 1, 2, 8], [0.0, 2.5, 3.5, 20.0]) == (1.0, 2.5)


def test_table_steps_reject_bad_tables():
    for codes, delays in (([0], [1.0]), ([0, 1], [1.0]), ([1, 0], [1.0, 2.0]), ([0, 1], [1.0, math.nan]),
                          ([0, 4], [1.0, 2.0])):
        with pytest.raises(blocks.BlockError):
            crossed.table_steps(codes, delays)


def test_edge_steps_take_the_worse_edge_in_either_order():
    say("rising and falling tables: the worse step of the two, whichever edge holds it")
    codes = [0, 1, 4]
    slow_rise = [{"rise_ps": 0.0, "fall_ps": 0.0}, {"rise_ps": 2.8, "fall_ps": 1.5}, {"rise_ps": 3.0, "fall_ps": 6.0}]
    slow_fall = [{"rise_ps": row["fall_ps"], "fall_ps": row["rise_ps"]} for row in slow_rise]
    assert crossed.edge_steps(codes, slow_rise) == pytest.approx((0.2, 2.8))
    assert crossed.edge_steps(codes, slow_fall) == pytest.approx((0.2, 2.8))


# Parts and the table

def no_simulation(*arguments, **options):
    raise AssertionError("a test started ngspice")


def fake_parts(calls):
    def gate(corner, folder):
        calls.append(("gate", corner.name))
        return spice.measures("gate_edges1 = 1.600000e+01\ngate_edges2 = 1.500000e+01\nopen_width_ps = 55\n"), []

    def capture(corner, folder):
        calls.append(("capture", corner.name))
        raise spice.SimulationError("capture_tb.sp: timestep too small; see capture_tb.log")

    def rx(corner, folder):
        calls.append(("rx", corner.name))
        return {"rx_delay_ps": 30.0, "rx_added_jitter_ps": 6.0, "rx_duty_error_ps": -0.5}, ["added jitter over budget"]

    return {"gate": (gate, "gate deck"), "capture": (capture, "capture deck"), "rx": (rx, "rx deck")}


def test_stopped_bench_is_recorded_and_the_next_runs(tmp_path, monkeypatch):
    say("a bench that stops is recorded as failed, and the parts after it still run")
    calls = []
    monkeypatch.setattr(crossed, "PARTS", fake_parts(calls))
    monkeypatch.setattr(spice, "run", no_simulation)
    counts = crossed.run(["ff_hot_lv"], ["gate", "capture", "rx"], build=tmp_path, command="test")
    assert calls == [("gate", "ff_hot_lv"), ("capture", "ff_hot_lv"), ("rx", "ff_hot_lv")]
    record = crossed.load_results(tmp_path, "ff_hot_lv")
    assert set(record) == {"gate", "capture", "rx"}
    assert record["capture"]["stopped"].startswith("SimulationError: capture_tb.sp: timestep too small")
    assert record["capture"]["figures"] == {}
    assert record["rx"]["failures"] == ["added jitter over budget"]

    text = (tmp_path / "table.md").read_text()
    row = lambda label: next(line for line in text.splitlines() if f"| {label} |" in line)
    assert row("bit errors").endswith("| not run | not run | failed |")
    assert row("strobe edges passed, burst after a mid-rail idle").endswith("| 16, pass |")
    assert row("strobe edges passed, burst after a toggling idle").endswith("| 15, miss |")
    assert row("edges passed after close").endswith("| not printed, failed |")
    assert row("receiver duty error on DQS (ps)").endswith("| -0.5, pass |")
    assert row("receiver added jitter (ps)").endswith("| 6, miss |")
    assert "- ff_hot_lv, capture: stopped, SimulationError" in text
    assert "- ff_hot_lv, rx: added jitter over budget" in text
    assert "    test" in text
    assert counts["failed"] > 0 and counts["miss"] == 2


def test_parts_recorded_apart_never_overwrite_each_other(tmp_path):
    say("two runs that record different parts of one crossing keep both")
    first = {"figures": {"gate_edges1": 16.0}, "failures": [], "stopped": None, "command": "one", "cpu_minutes": 1.0}
    second = {"figures": {}, "failures": [], "stopped": "BlockError: x", "command": "two", "cpu_minutes": 0.5}
    crossed.save_part(tmp_path, "ss_cold_hv", "gate", first)
    stale = crossed.load_results(tmp_path, "ss_cold_hv")
    crossed.save_part(tmp_path, "ss_cold_hv", "rx", second)
    assert set(stale) == {"gate"}
    found = crossed.load_results(tmp_path, "ss_cold_hv")
    assert found["gate"]["figures"] == {"gate_edges1": 16.0}
    assert found["rx"]["stopped"] == "BlockError: x"
    assert found["rx"]["corner"]["vdd"] == 0.735


def test_run_part_catches_a_missing_deck(tmp_path):
    calls = []

    def missing(corner, folder):
        calls.append(corner.name)
        raise OSError("no deck benches/absent.sp")

    record = crossed.run_part("absent", crossed.CROSSINGS["ss_hot_hv"], tmp_path, "test", {"absent": (missing, "")})
    assert calls == ["ss_hot_hv"]
    assert record["stopped"] == "OSError: no deck benches/absent.sp"
    assert record["cpu_minutes"] >= 0


def test_cell_verdicts():
    figure = crossed.Figure("strobe", "dqs_range_ps", "range", "model.dqs_range_ps")
    limit = Limit("row dqs_range", low=70)
    good = {"figures": {"dqs_range_ps": 126.2}, "failures": [], "stopped": None}
    short = {"figures": {"dqs_range_ps": 61.0}, "failures": [], "stopped": None}
    assert crossed.cell(figure, limit, good) == ("126.2, pass", "pass")
    assert crossed.cell(figure, limit, short) == ("61, miss", "miss")
    assert crossed.cell(figure, limit, {**good, "stopped": "BlockError: x"}) == ("failed", "failed")
    assert crossed.cell(figure, limit, {**good, "figures": {}}) == ("not printed, failed", "failed")
    assert crossed.cell(figure, limit, None) == ("not run", "not run")
    assert crossed.cell(figure, None, good) == ("126.2", "shown")


def test_command_line_rejects_unknown_names():
    for argv in (["--crossing", "nokit_cold"], ["--only", "no_such_bench"]):
        with pytest.raises(SystemExit):
            crossed.main(argv)
