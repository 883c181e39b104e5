"""Block simulation measurement tests."""

from pathlib import Path

import numpy as np
import pytest

from kouread import blocks, spice

PS = 1e-12


def say(text):
    print(f"blocks: {text}")


# Pairing events in order

def test_paired_delays_known_answer():
    say("source events paired with their arrivals in order")
    sources = np.array([100.0, 162.5, 287.5]) * PS
    arrivals = np.array([20.0, 130.0, 192.5, 317.5, 400.0]) * PS
    assert blocks.paired_delays(sources, arrivals, 10 * PS) == pytest.approx([30 * PS] * 3)


def test_paired_delays_lost_event_fails():
    say("a lost arrival shifts the pairs and must fail")
    sources = np.array([100.0, 162.5, 287.5, 350.0]) * PS
    arrivals = np.array([130.0, 317.5, 380.0, 450.0]) * PS
    with pytest.raises(blocks.BlockError):
        blocks.paired_delays(sources, arrivals, 20 * PS)


def test_paired_delays_too_few_or_no_events_fail():
    with pytest.raises(blocks.BlockError):
        blocks.paired_delays([100 * PS, 200 * PS], [150 * PS], 20 * PS)
    with pytest.raises(blocks.BlockError):
        blocks.paired_delays([], [150 * PS], 20 * PS)


# Duty error and offsets

def test_duty_error_sign_and_size():
    say("duty error of a clock high 35 ps and low 27.5 ps in each 62.5 ps half pair")
    rises = np.arange(6) * 62.5 * PS
    falls = rises + 35 * PS
    assert blocks.duty_error(rises, falls) == pytest.approx(3.75 * PS)
    falls = rises + 27.5 * PS
    assert blocks.duty_error(rises, falls) == pytest.approx(-3.75 * PS)


def test_duty_error_needs_pulses():
    with pytest.raises(blocks.BlockError):
        blocks.duty_error([0.0], [30 * PS])


def test_nearest_offsets_skip_edges_without_crossing():
    say("each edge against its nearest crossing, edges with none in reach left out")
    edges = np.array([100.0, 225.0, 350.0]) * PS
    crossings = np.array([97.0, 356.0]) * PS
    assert blocks.nearest_offsets(edges, crossings, 31.25 * PS) == pytest.approx([3 * PS, -6 * PS])
    with pytest.raises(blocks.BlockError):
        blocks.nearest_offsets(edges, [], 31.25 * PS)
    with pytest.raises(blocks.BlockError):
        blocks.nearest_offsets([0.0], [200 * PS], 31.25 * PS)


# Pulse, step and trip point

def test_response_span_finds_the_pulse():
    say("the span of a pulse between 200 and 400 samples with a tail")
    pulse = np.zeros(1000)
    pulse[200:400] = np.hanning(200)
    fext = np.zeros(1000)
    fext[250:300] = -0.1
    first, last = blocks.response_span([pulse, fext], 1e-3, 1e-4, 10)
    assert first == 193
    assert last == 408


def test_response_span_rejects_a_cut_tail_and_a_flat_record():
    pulse = np.zeros(100)
    pulse[50:] = 1.0
    with pytest.raises(blocks.BlockError):
        blocks.response_span([pulse], 1e-3, 1e-4, 10)
    with pytest.raises(blocks.BlockError):
        blocks.response_span([np.zeros(100)], 1e-3, 1e-4, 10)


def test_normalised_step_of_a_falling_exponential():
    say("a step from 0.3 to 0.1 V with a 20 ps time constant, normalised")
    time = np.arange(0, 1000) * PS
    wave = np.where(time < 200 * PS, 0.3, 0.1 + 0.2 * np.exp(-(time - 200 * PS) / (20 * PS)))
    step = blocks.normalised_step(time, wave, 200 * PS, PS, 301, (100 * PS, 190 * PS), (800 * PS, 990 * PS))
    assert step[0] == pytest.approx(0.0, abs=1e-6)
    assert step[20] == pytest.approx(1 - np.exp(-1), abs=1e-3)
    assert step[-1] == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(blocks.BlockError):
        blocks.normalised_step(time, np.full_like(time, 0.2), 200 * PS, PS, 10, (0, 100 * PS), (800 * PS, 990 * PS))


def test_trip_point_both_ways():
    say("trip points of an output swept up and down")
    sweep = np.linspace(0.10, 0.15, 51)
    rising = np.where(sweep > 0.1312, 0.7, 0.0)
    assert blocks.trip_point(sweep, rising, 0.35) == pytest.approx(0.1315, abs=0.0006)
    down = sweep[::-1]
    falling = np.where(down > 0.1180, 0.7, 0.0)
    assert blocks.trip_point(down, falling, 0.35) == pytest.approx(0.1185, abs=0.0006)


def test_trip_point_rejects_two_crossings_and_bad_sweeps():
    sweep = np.linspace(0.0, 1.0, 11)
    with pytest.raises(blocks.BlockError):
        blocks.trip_point(sweep, np.array([0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1.0]), 0.5)
    with pytest.raises(blocks.BlockError):
        blocks.trip_point(sweep, np.zeros(11), 0.5)
    with pytest.raises(blocks.BlockError):
        blocks.trip_point(sweep, np.zeros(10), 0.5)
    with pytest.raises(blocks.BlockError):
        blocks.trip_point(np.array([0.0, 1.0, 0.5]), np.array([0.0, 1.0, 1.0]), 0.5)


# Tables

def test_steps_in_both_orders():
    say("largest and smallest steps, whichever comes first")
    assert blocks.steps([0.0, 1.0, 4.0, 4.5]) == (3.0, 2, 0.5, 3)
    assert blocks.steps([0.0, 0.5, 3.5, 4.5]) == (3.0, 2, 0.5, 1)
    assert blocks.steps([0.0, 1.0, 0.8]) == pytest.approx((1.0, 1, -0.2, 2))
    with pytest.raises(blocks.BlockError):
        blocks.steps([1.0])
    with pytest.raises(blocks.BlockError):
        blocks.steps([0.0, np.nan])


def test_table_error_of_a_bowed_sweep():
    say("a table at codes 0, 4 and 8 against a sweep bowed by 0.5 at codes 2 and 6")
    full = np.arange(9) * 1.0
    full[2] += 0.5
    full[6] -= 0.7
    error, code = blocks.table_error(range(9), full, [0, 4, 8], [0.0, 4.0, 8.0])
    assert (error, code) == (pytest.approx(0.7), 6)
    with pytest.raises(blocks.BlockError):
        blocks.table_error(range(9), full, [0, 4], [0.0, 4.0])


# Strobe windows

def synthetic_strobe(delays, changes, settles, start=306 * PS, stop=None, lost=None, unsettled=7 * PS):
    """Launches every period and one arrival a launch. An edge takes the delay of the code in
    force when it passes the taps' mux, OUTPUT_STAGES before clk_r, and comes out unsettled ps
    late if that code changed less than its settling time before."""
    launches = start + blocks.PERIOD * np.arange(600)
    stop = stop if stop is not None else changes[-1] + 3 * blocks.PERIOD
    launches = launches[launches < stop]
    bounds = [-np.inf] + list(changes)
    arrivals = []
    for launch in launches:
        code = 0
        for index, bound in enumerate(bounds):
            if launch + delays[index] - blocks.OUTPUT_STAGES > bound:
                code = index
        arrival = launch + delays[code]
        if arrival - blocks.OUTPUT_STAGES < bounds[code] + settles[code]:
            arrival += unsettled
        arrivals.append(arrival)
    arrivals = np.array(arrivals)
    if lost is not None:
        arrivals = np.delete(arrivals, lost)
    return launches, arrivals, stop


def test_code_settle_by_the_bits_that_change():
    say("settle: short for one or two interpolator bits, long for three or t0 and t1, deep for t2 and t3")
    line = 100 * PS
    short, long, deep = (blocks.SETTLE[kind] * line for kind in ("short", "long", "deep"))
    assert short < long < deep
    assert blocks.code_settle(24, 25, line) == pytest.approx(short)
    assert blocks.code_settle(25, 26, line) == pytest.approx(short)
    assert blocks.code_settle(26, 25, line) == pytest.approx(short)
    assert blocks.code_settle(27, 28, line) == pytest.approx(long)
    assert blocks.code_settle(120, 127, line) == pytest.approx(long)
    assert blocks.code_settle(7, 8, line) == pytest.approx(long)
    assert blocks.code_settle(8, 16, line) == pytest.approx(long)
    assert blocks.code_settle(31, 32, line) == pytest.approx(deep)
    assert blocks.code_settle(32, 31, line) == pytest.approx(deep)
    assert blocks.code_settle(56, 64, line) == pytest.approx(deep)
    assert blocks.code_settle(24, 25, 2 * line) == pytest.approx(2 * short)


def test_strobe_delays_known_table():
    say("delays of four code windows of three periods, an unsettled edge left out")
    delays = np.array([150.0, 160.0, 171.0, 181.5]) * PS
    settles = [0.0, 50 * PS, 175 * PS, 50 * PS]
    changes = [800 * PS + index * 3 * blocks.PERIOD for index in range(3)]
    launches, arrivals, stop = synthetic_strobe(delays, changes, settles)
    found, timed = blocks.strobe_delays(launches, arrivals, changes, stop, settles)
    assert found == pytest.approx(delays)
    assert np.all(np.diff(timed) > 0)


def test_strobe_delays_reject_an_unsettled_window():
    say("a window too short for its settling time holds no timed edge")
    delays = np.array([150.0, 160.0, 171.0]) * PS
    changes = [800 * PS, 800 * PS + blocks.PERIOD]
    settles = [0.0, 50 * PS, 175 * PS]
    launches, arrivals, stop = synthetic_strobe(delays, changes, settles)
    with pytest.raises(blocks.BlockError):
        blocks.strobe_delays(launches, arrivals, changes, stop, settles)


def test_strobe_delays_missing_arrivals_fail():
    delays = np.array([150.0, 160.0]) * PS
    changes = [800 * PS]
    settles = [0.0, 50 * PS]
    launches, arrivals, stop = synthetic_strobe(delays, changes, settles)
    with pytest.raises(blocks.BlockError):
        blocks.strobe_delays(launches, arrivals[arrivals < changes[0] - 100 * PS], changes, stop, settles)
    with pytest.raises(blocks.BlockError):
        blocks.strobe_delays(launches[:1], arrivals, changes, stop, settles)
    with pytest.raises(blocks.BlockError):
        blocks.strobe_delays(launches, arrivals, changes, stop, settles[:1])


def test_strobe_schedule_one_period_a_step_at_a_fast_corner():
    say("schedule at a fast corner: one period a short step, two for a long settle, delays recovered")
    codes = list(range(17))
    delays = (80.0 + 1.0 * np.arange(17)) * PS
    delays[8:] += 7 * PS
    changes, stop, settles = blocks.strobe_schedule(codes, delays, 306 * PS)
    gaps = np.diff(changes) / blocks.PERIOD
    assert len(changes) == 16 and len(settles) == 17
    assert gaps == pytest.approx([1, 1, 1, 2, 1, 1, 1, 2, 1, 1, 1, 2, 1, 1, 1], abs=0.1)
    launches, arrivals, _ = synthetic_strobe(delays, changes, settles, stop=stop)
    found, _ = blocks.strobe_delays(launches, arrivals, changes, stop, settles)
    assert found == pytest.approx(delays)


def test_strobe_schedule_waits_longer_at_a_slow_corner():
    say("schedule at a slow corner: every window longer than at the fast one, the deep change longest")
    codes = list(range(24, 41))
    fast = (80.0 + 1.0 * np.arange(17)) * PS
    slow = 1.8 * fast
    fast_changes, _, _ = blocks.strobe_schedule(codes, fast, 306 * PS)
    slow_changes, stop, settles = blocks.strobe_schedule(codes, slow, 306 * PS)
    assert np.all(np.diff(slow_changes) > np.diff(fast_changes))
    assert np.argmax(settles) == codes.index(32)
    launches, arrivals, _ = synthetic_strobe(slow, slow_changes, settles, stop=stop)
    found, _ = blocks.strobe_delays(launches, arrivals, slow_changes, stop, settles)
    assert found == pytest.approx(slow)


def test_strobe_schedule_tolerates_estimate_errors():
    say("a straight-line estimate a few ps off still times every code")
    codes = blocks.strobe_table_codes()
    true = (104.0 + 126.0 * np.array(codes) / 127 + 1.3 * np.sin(np.array(codes) / 9)) * PS
    for offset in (-6 * PS, 0.0, 15 * PS):
        estimate = (104.0 + 126.0 * np.array(codes) / 127) * PS + offset
        changes, stop, settles = blocks.strobe_schedule(codes, estimate, 306 * PS)
        launches, arrivals, _ = synthetic_strobe(true, changes, settles, stop=stop)
        found, _ = blocks.strobe_delays(launches, arrivals, changes, stop, settles)
        assert found == pytest.approx(true)


def test_strobe_table_codes():
    codes = blocks.strobe_table_codes()
    assert codes[0] == 0 and codes[-1] == 127
    assert all(8 * tap in codes for tap in range(16))
    assert all(code in codes for code in range(24, 41))
    assert codes == sorted(set(codes))


# Capture chain

def test_threshold_setup_and_hold_in_any_order():
    say("capture thresholds from shuffled outcomes")
    times = np.array([-8, -6, -4, -3, -2, -1, 0, 1.0]) * PS
    passed = times < -2.5 * PS
    order = np.random.default_rng(1).permutation(times.size)
    setup, first_fail = blocks.threshold(times[order], passed[order], "setup")
    assert setup == pytest.approx(3 * PS) and first_fail == pytest.approx(-2 * PS)
    times = np.array([-1, 0, 1, 2, 3, 5, 7.0]) * PS
    passed = times > 1.5 * PS
    order = np.random.default_rng(2).permutation(times.size)
    hold, last_fail = blocks.threshold(times[order], passed[order], "hold")
    assert hold == pytest.approx(2 * PS) and last_fail == pytest.approx(1 * PS)


def test_threshold_takes_the_worst_position():
    say("a later failure of one position does not hide an earlier one")
    times = np.array([-6, -5, -4, -3.5, -3, -2, -1.0]) * PS
    passed = np.array([True, True, True, False, True, False, False])
    setup, _ = blocks.threshold(times, passed, "setup")
    assert setup == pytest.approx(4 * PS)


def test_threshold_range_misses_point_the_way():
    say("a range without a boundary tells which way to move")
    times = np.array([-3, -2, -1.0]) * PS
    with pytest.raises(blocks.RangeMiss) as missed:
        blocks.threshold(times, [True, True, True], "setup")
    assert missed.value.shift == 1
    with pytest.raises(blocks.RangeMiss) as missed:
        blocks.threshold(times, [False, False, True], "setup")
    assert missed.value.shift == -1
    with pytest.raises(blocks.RangeMiss) as missed:
        blocks.threshold(times, [True, True, True], "hold")
    assert missed.value.shift == -1
    with pytest.raises(blocks.RangeMiss) as missed:
        blocks.threshold(times, [True, True, False], "hold")
    assert missed.value.shift == 1
    with pytest.raises(blocks.BlockError):
        blocks.threshold(times, [True, True], "hold")


def test_threshold_finds_a_group_whose_boundary_lies_beyond_the_range():
    say("a position that fails at every hold time tried moves the range, whatever the others do")
    times = np.array([-1, 0, 1, 2, 3, 5, 7, 8.0, 0.5, 2.5, 4.5, 6.5]) * PS
    groups = np.array([0] * 8 + [2] * 4)
    passed = np.concatenate([times[:8] > 1.5 * PS, [False] * 4])
    hold, _ = blocks.threshold(times, passed, "hold")
    assert hold == pytest.approx(7 * PS)
    for order in (np.arange(12), np.arange(12)[::-1]):
        with pytest.raises(blocks.RangeMiss) as missed:
            blocks.threshold(times[order], passed[order], "hold", groups[order])
        assert missed.value.shift == 1
    passed[8:] = times[8:] > 5 * PS
    hold, _ = blocks.threshold(times, passed, "hold", groups)
    assert hold == pytest.approx(5 * PS)
    setup_times = -times
    with pytest.raises(blocks.RangeMiss) as missed:
        blocks.threshold(setup_times, np.concatenate([setup_times[:8] < -1.5 * PS, [False] * 4]), "setup", groups)
    assert missed.value.shift == -1
    with pytest.raises(blocks.BlockError):
        blocks.threshold(times, passed, "hold", groups[:-1])


def test_capture_block_moves_both_missed_ranges_in_one_rerun(monkeypatch):
    say("a setup range all failing and a hold group all failing move both ranges before the next run")
    seen = []

    def run(runner, name, ranges, clock, data, bursts):
        seen.append((name, dict(ranges)))
        if len(seen) == 1:
            raise blocks.RangesMissed({"setup": blocks.RangeMiss("setup: all failed", -1),
                                       "hold": blocks.RangeMiss("hold: group 2 failed", 1)})
        return "capture", "figures"

    monkeypatch.setattr(blocks, "calibrate_block", lambda runner: ({}, {}))
    monkeypatch.setattr(blocks, "capture_run", run)
    assert blocks.capture_block(None) == ("capture", "figures")
    (_, first), (name, second) = seen
    assert name == "capture_sweep_tb_2"
    assert second["setup"] == pytest.approx(tuple(value - blocks.RANGE_SHIFT for value in first["setup"]))
    assert second["hold"] == pytest.approx(tuple(value + blocks.RANGE_SHIFT for value in first["hold"]))

    def never(runner, name, ranges, clock, data, bursts):
        raise blocks.RangesMissed({"hold": blocks.RangeMiss("hold: group 2 failed", 1)})

    monkeypatch.setattr(blocks, "capture_run", never)
    with pytest.raises(blocks.BlockError, match="no boundary"):
        blocks.capture_block(None)


def test_capture_plan_covers_every_position_and_keeps_tests_visible():
    say("capture plan: both sides of every word position, each test seen by its sampler")
    plans, tests = blocks.capture_plan(1)
    sides = {(test.bit % blocks.WORD_BITS, test.side) for test in tests}
    assert sides == {(position, side) for position in range(8) for side in ("setup", "hold")}
    for plan in plans:
        bits = plan.bits
        kinds = {}
        for k, kind, test in plan.transitions:
            assert bits[k] != (plan.before if k == 0 else bits[k - 1])
            if test is not None:
                assert test.bit >= 2
                assert bits[test.bit] != bits[test.bit - 2]
                kinds[test.bit] = kind
        # Between two tests on one sampler lies a bit with no transition near its edge
        tested = sorted(kinds)
        for first, second in zip(tested, tested[1:]):
            assert not (second - first == 2)


def test_capture_plan_spreads_targets_over_the_range():
    plans, tests = blocks.capture_plan(1, (-8 * PS, 1 * PS), (-1 * PS, 8 * PS))
    for side, (low, high) in (("setup", (-8, 1)), ("hold", (-1, 8))):
        targets = np.array([test.target for test in tests if test.side == side and test.bit % 8 == 4]) / PS
        assert targets.size >= 6
        assert targets.min() < low + 1 and targets.max() > high - 2


# Decks

def test_with_stimulus_needs_its_markers():
    text = "title\n* stimulus begin\nold\n* stimulus end\nrest\n"
    result = blocks.with_stimulus(text, ["new"])
    assert "new" in result and "old" not in result and result.endswith("rest\n")
    with pytest.raises(blocks.BlockError):
        blocks.with_stimulus("title\nrest\n", ["new"])
    with pytest.raises(blocks.BlockError):
        blocks.with_stimulus("title\n* stimulus end\n* stimulus begin\n", ["new"])


def test_pwl_text_levels_and_edges():
    text = blocks.pwl_text([100 * PS, 200 * PS], [0, 1, 0])
    assert text == "0 0 95.0000p 0 105.0000p {vdd} 195.0000p {vdd} 205.0000p 0"
    with pytest.raises(blocks.BlockError):
        blocks.pwl_text([100 * PS], [0, 1, 0])
    with pytest.raises(blocks.BlockError):
        blocks.pwl_text([100 * PS, 104 * PS], [0, 1, 0])


def test_committed_decks_carry_the_generated_stimulus():
    say("every committed deck's stimulus matches its generator")
    for name, lines in blocks.default_stimuli().items():
        committed = blocks.stimulus_of(blocks.deck(name))
        assert committed == [blocks.GENERATED] + lines, name


def test_chain_bits_end_low_and_vary():
    bits = blocks.chain_bits()
    assert len(bits) == blocks.CHAIN_BITS and bits[-1] == 0
    runs = np.diff(np.flatnonzero(np.diff([2] + bits + [2]) != 0))
    assert runs.min() == 1 and runs.max() >= 3


# DAC log

class FakeRunner:
    def __init__(self, log):
        self.log = log

    def run(self, name, text, minutes=30):
        return self.log


def test_dac_block_reads_every_code():
    say("DAC levels read from the deck's log")
    log = "\n".join(f"dac_code {code} vref_mv {60 + 2.07 * code:.4f}" for code in range(64))
    dac, figures = blocks.dac_block(FakeRunner(log))
    assert dac["vref_mv"][63] == pytest.approx(60 + 2.07 * 63)
    assert figures["vref_step_min_mv"] == pytest.approx(2.07, abs=1e-3)


def test_dac_block_fails_on_a_missing_code():
    log = "\n".join(f"dac_code {code} vref_mv {60 + 2.07 * code:.4f}" for code in range(64) if code != 17)
    with pytest.raises(blocks.BlockError):
        blocks.dac_block(FakeRunner(log))
    with pytest.raises(blocks.BlockError):
        blocks.dac_block(FakeRunner("dac_code 0 vref_mv garbled\n"))


# Model bench

def test_bench_corner_from_arguments_and_signoff(monkeypatch):
    say("the bench takes signoff's corner, else the command line's")
    from kouread import bench

    for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_WIRE"):
        monkeypatch.delenv(name, raising=False)
    arguments = type("Arguments", (), {"corner": "ss_hot", "wire": 2.0})()
    corner = bench.corner_of(arguments)
    assert (corner.name, corner.process, corner.params["wire"]) == ("ss_hot", "ss", 2.0)
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_cold")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    monkeypatch.setenv("SIGNOFF_VDD", "0.735")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_WIRE", "2")
    corner = bench.corner_of(arguments)
    assert (corner.name, corner.temp, corner.params["wire"]) == ("ff_cold", -40.0, 2.0)


def test_bench_command_line_regenerates_the_file():
    from kouread import bench, spice

    corner = spice.corners()["ss_hot"].with_params(wire=2.0)
    assert bench.command_line(corner, "build/model_ss_hot_wire2.json") == \
        "python3 -m kouread.bench model --corner ss_hot --wire 2 --write build/model_ss_hot_wire2.json"
    assert bench.command_line(corner, None) == "python3 -m kouread.bench model --corner ss_hot --wire 2"


def test_bench_runs_the_tables_alone_where_the_model_is_not_judged(monkeypatch, tmp_path, capsys):
    say("the model bench runs every block at tt or when it writes a set, else the delays, and the DAC at wire 1")
    from kouread import bench

    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    called = []

    def tables(corner, folder, full, dac):
        called.append(("tables", corner.name, full, dac))
        return blocks.Result(None, {"dqs_range_ps": 80.0, "deskew_range_ps": 45.0}, {"strobe": "t", "deskew": "t"}, {})

    def whole(corner, folder, full, command):
        called.append(("whole", corner.name, full))
        raise blocks.BlockError("stop here")

    monkeypatch.setattr(blocks, "run_tables", tables)
    monkeypatch.setattr(blocks, "run_blocks", whole)
    assert bench.main(["model", "--corner", "ff_hot", "--folder", str(tmp_path / "a")]) == 0
    assert "dqs_range_ps = 80" in capsys.readouterr().out
    assert bench.main(["model", "--corner", "ss_cold", "--wire", "2", "--folder", str(tmp_path / "b")]) == 0
    assert bench.main(["model", "--corner", "tt", "--folder", str(tmp_path / "c")]) == 1
    assert bench.main(["model", "--corner", "ff_hot", "--folder", str(tmp_path / "d"),
                       "--write", str(tmp_path / "set.json")]) == 1
    assert called == [("tables", "ff_hot", False, True), ("tables", "ss_cold", True, False), ("whole", "tt", False),
                      ("whole", "ff_hot", False)]


def test_bench_rejects_an_unknown_bench():
    from kouread import bench

    assert bench.main(["offset"]) == 2
    assert bench.main([]) == 2


# Committed parameter sets of the logic bench

CASES = {"tt_wire1": ("tt", 1.0), "ss_hot_wire2": ("ss_hot", 2.0)}


def committed_set(name):
    from kouread import sets

    path = sets.set_path(sets.point_corner(*CASES[name]))
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


@pytest.mark.parametrize("name", sorted(CASES))
def test_committed_parameter_set_loads_and_names_its_command(name):
    say(f"kouread/model/sets/{name}.json is a valid set of the lane's strobe table that names its command")
    from kouread.model import params

    loaded = params.load(committed_set(name))
    corner, wire = CASES[name]
    assert loaded.corner.name == corner and loaded.corner.wire == wire
    assert loaded.command == f"python3 -m kouread.sets --corner {corner} --wire {wire:g}"
    assert not loaded.strobe.full_sweep
    assert list(loaded.strobe.codes) == list(blocks.strobe_table_codes())


@pytest.mark.parametrize("name", sorted(CASES))
def test_residual_skew_on_the_model(name):
    say(f"model training on {name} delays the early DQ most and removes most of the injected skew")
    import json

    from kouread import bench

    data = json.loads(committed_set(name).read_text())
    skew, result = bench.residual_skew(data)
    assert 0 < skew < 30 / 4
    assert result.deskew[1] == 0 and result.deskew[0] > result.deskew[2] > result.deskew[4] > result.deskew[6]
    skew, result = bench.residual_skew(data, injected=[0.0] * 8)
    assert skew < 3 and max(result.deskew) <= 2


# Gate table

def gate_windows():
    windows = [(code * 3000 * PS, code * 3000 * PS + 300 * PS, code * 3000 * PS + 700 * PS) for code in range(16)]
    return windows, 16 * 3000 * PS


def test_gate_edges_take_each_code_own_pulse():
    say("gate delays from the last pulse of each window, a stray pulse before it counted")
    windows, stop = gate_windows()
    request_rises = np.array([window[1] for window in windows])
    request_falls = np.array([window[2] for window in windows])
    delays = (100 + 100 * np.arange(16)) * PS
    en_rises = list(request_rises + delays)
    en_falls = list(request_falls + delays + 5 * PS)
    en_rises.append(windows[8][0] + 350 * PS)
    en_falls.append(windows[8][0] + 750 * PS)
    rises, falls, strays = blocks.gate_edges(request_rises, request_falls, np.sort(en_rises), np.sort(en_falls), windows, stop)
    assert rises == pytest.approx(delays)
    assert falls == pytest.approx(delays + 5 * PS)
    assert strays == 1


def test_gate_edges_reject_a_merged_or_missing_pulse():
    windows, stop = gate_windows()
    request_rises = np.array([window[1] for window in windows])
    request_falls = np.array([window[2] for window in windows])
    delays = (100 + 100 * np.arange(16)) * PS
    falls = request_falls + delays
    falls[3] += 300 * PS
    with pytest.raises(blocks.BlockError):
        blocks.gate_edges(request_rises, request_falls, request_rises + delays, falls, windows, stop)
    with pytest.raises(blocks.BlockError):
        blocks.gate_edges(request_rises, request_falls, (request_rises + delays)[:-1], request_falls + delays, windows, stop)
    with pytest.raises(blocks.BlockError):
        blocks.gate_edges(request_rises[:-1], request_falls, request_rises + delays, request_falls + delays, windows, stop)


# Assembly of the parameter set

def test_run_blocks_assembles_every_section(tmp_path, monkeypatch):
    say("run_blocks: each block once, chain before strobe, every section of the set filled")
    called = []

    def stub(name, value):
        def block(runner, *args):
            called.append(name)
            return value
        return block

    timing = {"delay_ps": 20.0, "duty_error_ps": 0.1, "dqs_delay_ps": 50.0, "line_delay_ps": 100.0}
    monkeypatch.setattr(blocks, "channel_block", stub("channel", ({"pulse_mv": [1.0]}, {"pulse_peak_mv": 1.0})))
    monkeypatch.setattr(blocks, "step_block", stub("step", ([0.5, 1.0], {})))
    monkeypatch.setattr(blocks, "offset_block", stub("offset", (0.1, 0.2, {})))
    monkeypatch.setattr(blocks, "chain_block", stub("chain", ({"code0_offset_ps": -3.0}, timing, {})))

    def strobe(runner, full, line_delay):
        called.append("strobe")
        assert line_delay == pytest.approx(100e-12)
        codes = list(range(blocks.STROBE_CODES))
        return codes, (100.0 + np.arange(blocks.STROBE_CODES)) * PS

    def deskew(runner, codes, max_step):
        called.append("deskew")
        assert max_step == (blocks.SWEEP_MAX_STEP if len(codes) == blocks.DESKEW_CODES else "1p")
        return [{"code": code, "delay_ps": 10.0 + 2 * code, "rise_ps": 10.0 + 2 * code, "fall_ps": 10.0 + 2 * code,
                 "width_in_ps": 62.5, "width_out_ps": 62.5, "skew_ps": 0.0} for code in codes]

    monkeypatch.setattr(blocks, "strobe_block", strobe)
    monkeypatch.setattr(blocks, "deskew_block", deskew)
    monkeypatch.setattr(blocks, "dac_block", stub("dac", ({"codes": [0], "vref_mv": [60.0]}, {})))
    monkeypatch.setattr(blocks, "gate_block", stub("gate", ({"codes": [0], "delay_ps": [90.0]}, {})))
    monkeypatch.setattr(blocks, "clear_block", stub("clear", (58.0, 47.0, {})))
    monkeypatch.setattr(blocks, "capture_block", stub("capture", ({"setup_ps": 2.0, "hold_ps": 1.9}, {})))
    corner = spice.corners()["tt"]
    result = blocks.run_blocks(corner, tmp_path, True, "a command")
    assert called == ["channel", "step", "offset", "chain", "strobe", "deskew", "dac", "gate", "clear", "capture"]
    params = result.params
    assert params["channel"]["dqs_delay_ps"] == 50.0
    assert params["rx"]["offset_mv"] == 0.1 and params["rx"]["dqs_offset_mv"] == 0.2
    assert params["gate"]["arm_ps"] == 58.0 and params["gate"]["clear_ps"] == 47.0
    assert params["strobe"]["full_sweep"] is True and len(params["deskew"]["codes"]) == blocks.DESKEW_CODES
    assert result.figures["dqs_range_ps"] == pytest.approx(127.0)
    assert result.figures["dqs_step_max_ps"] == pytest.approx(1.0)
    assert result.figures["deskew_step_min_ps"] == pytest.approx(2.0)
