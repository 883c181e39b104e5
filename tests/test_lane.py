"""Lane measurement tests."""

import json
import re
import subprocess

import numpy as np
import pytest

from kouread import eyes, lane, measure, spice, stimulus
from kouread.liberty import Flop, Table
from kouread.model import params as model_params
from kouread.model import synthetic
from kouread.model.link import Link

PS = 1e-12
UI = lane.UI
STEP = 0.5 * PS
RISE = 8 * PS
DELAY = 215 * PS
LATENCY = 1.1e-9
VDD = 0.7
VDDQ = 0.5
VREF = 0.3
PAD_LOW, PAD_HIGH = 0.1, 0.5
WORD_LAG = 100 * PS
ALTERNATING = np.array([1, 0] * 16)
SETUP = 4.5 * PS
HOLD = 2.5 * PS
AGGRESSOR_SEED = 0x5A
NEAR_LEAD = 1.5 * PS


def square(time, toggles, start=0, low=0.0, high=VDD):
    """Two-level wave that toggles at each time, with ramps centred on the toggles."""
    toggles = np.sort(np.asarray(toggles, dtype=float))
    points_time, points_value = [0.0], [start]
    level = start
    for moment in toggles:
        points_time += [moment - RISE / 2, moment + RISE / 2]
        points_value += [level, 1 - level]
        level = 1 - level
    fraction = np.interp(time, points_time, points_value)
    return low + (high - low) * fraction


def bit_toggles(times, values, start=0):
    """Times at which a stepped bit sequence changes."""
    toggles, level = [], start
    for moment, value in zip(times, values):
        if value != level:
            toggles.append(moment)
            level = value
    return toggles


def data_toggles(schedule, pattern=None):
    times, values = [], []
    for burst in schedule:
        bits = burst.bits if pattern is None else pattern
        times += list(burst.data_start + UI * np.arange(len(bits))) + [burst.postamble_end]
        values += list(bits) + [0]
    return bit_toggles(times, values)


def strobe_times(burst, lag=0.0, moves=None):
    """Sampling edges at the middle of each bit at the sampler, k-th edge on bit k."""
    edges = burst.data_start + DELAY + lag + (np.arange(stimulus.BURST_LENGTH) + 0.5) * UI
    for index, move in (moves or {}).items():
        edges[index] += move
    return edges


def pulses(rises, width=UI / 2):
    return [moment for rise in rises for moment in (rise, rise + width)]


def word_times(burst):
    return burst.data_start + DELAY + WORD_LAG + UI * 8 * (np.arange(stimulus.BURST_LENGTH // 8) + 1)


def aggressor_pattern(count):
    return np.array([(AGGRESSOR_SEED >> (index % 8)) & 1 for index in range(count)], dtype=np.uint8)


def synthetic_timing(bursts):
    return lane.Timing(read_delay=LATENCY, gate_rise=[0.5e-9] * bursts, gate_fall=[4.5e-9] * bursts, reset_width=1e-9,
                       cycles=tuple(3 * index for index in range(bursts)))


def synthetic_run(bursts=2, pattern=None, lag=0.0, moves=None, drop=None, strobe=True, glitch=True, latency=LATENCY):
    """A lane run with known answers: the sampler sees the pad pattern DELAY later, strobes sit mid-bit."""
    plan = stimulus.schedule(bursts=bursts, latency=latency)
    schedule = list(plan.bursts)
    stop = schedule[-1].postamble_end + 2e-9
    time = STEP * np.arange(int(round(stop / STEP)) + 1)
    wave = {"time": time}

    # Build the pad and the sampler input
    pad = data_toggles(schedule, pattern)
    wave["v(pad_dq)"] = square(time, pad, low=PAD_LOW, high=PAD_HIGH)
    sampler = [moment + DELAY for moment in pad]
    if drop is not None:
        del sampler[drop]
    level = square(time, sampler, low=0.0, high=1.0)
    wave["v(dq_s)"] = 0.4 + 0.2 * level
    wave["v(dq_sb)"] = 0.6 - 0.2 * level
    wave["v(vref)"] = np.full_like(time, VREF)

    # Clock the samplers, with stray edges in the preamble and well after the last burst
    rises_r, rises_f = [], []
    if strobe:
        for burst in schedule:
            edges = strobe_times(burst, lag, moves)
            rises_r += list(edges[0::2])
            rises_f += list(edges[1::2])
        rises_r.append(schedule[0].preamble_start + 100 * PS)
        rises_f.append(schedule[-1].postamble_end + 1.5e-9)
    wave["v(clk_r)"] = square(time, pulses(rises_r))
    wave["v(clk_f)"] = square(time, pulses(rises_f))
    wave["v(clk_r_near)"] = square(time, pulses([rise - NEAR_LEAD for rise in rises_r]))
    wave["v(clk_f_near)"] = square(time, pulses([rise - NEAR_LEAD for rise in rises_f]))
    wave["v(dqs_in)"] = wave["v(clk_r)"].copy()

    # Latch the words, with q starting high so a glitch before the request reads ones
    strobes = [moment for burst in schedule for moment in word_times(burst)]
    if glitch:
        strobes = [1.0e-9] + strobes
    wave["v(wstb)"] = square(time, pulses(strobes, 50 * PS))
    for bit in range(8):
        times, values = [], []
        for burst in schedule:
            bits = burst.bits if pattern is None else pattern
            for word, moment in enumerate(word_times(burst)):
                times.append(moment - 40 * PS)
                values.append(bits[8 * word + bit])
        wave[f"v(q{bit})"] = square(time, bit_toggles(times, values, start=1), start=1)

    # Flag the first word of each burst
    flags = [moment for burst in schedule for moment in (word_times(burst)[0] - 40 * PS, word_times(burst)[1] - 40 * PS)]
    wave["v(fw)"] = square(time, flags)

    # Run the aggressor on the bit grid of the first burst
    slots = schedule[0].data_start + UI * np.arange(int((stop - schedule[0].data_start) / UI))
    wave["v(agg_in_src)"] = square(time, bit_toggles(slots, aggressor_pattern(len(slots))))

    # Draw constant supply currents, negative while the sources deliver
    wave["i(vdq)"] = np.full_like(time, -1e-3)
    wave["i(vdqs)"] = np.full_like(time, -8e-3)
    wave["i(vqdac)"] = np.full_like(time, -0.1e-3)
    timing = synthetic_timing(bursts)
    timing.read_delay = latency
    return lane.Run(schedule, plan.bits.copy(), wave, VDD, VDDQ, timing)


def broken(run, name, how):
    """The same run with one wave removed, shortened or holding a NaN."""
    wave = dict(run.wave)
    if how == "missing":
        del wave[name]
    elif how == "short":
        wave[name] = wave[name][:-10]
    else:
        wave[name] = wave[name].copy()
        wave[name][len(wave[name]) // 2] = np.nan
    return lane.Run(run.schedule, run.sent, wave, run.vdd, run.vddq, run.timing)


# Received words

def test_received_bits_match_sent_q0_first():
    print("lane: words at wstb, q0 first, glitch before the request ignored")
    run = synthetic_run()
    received = lane.received_bits(run)
    assert received.tolist() == run.sent.tolist()


def test_received_bits_count_a_strobe_after_the_last_burst():
    print("lane: last word strobe after the postamble is counted")
    run = synthetic_run()
    assert word_times(run.schedule[-1])[-1] > run.schedule[-1].postamble_end
    received = lane.received_bits(run)
    assert len(received) == 32 * len(run.schedule)
    assert received[-8:].tolist() == run.sent[-8:].tolist()


def test_received_bits_see_the_glitch_only_after_the_request():
    print("lane: glitch before the request reads ones when counted")
    with_glitch = synthetic_run()
    without = synthetic_run(glitch=False)
    assert lane.received_bits(with_glitch).tolist() == lane.received_bits(without).tolist()

    # Move the glitch after the request, where it must add a word
    wave = dict(with_glitch.wave)
    time = wave["time"]
    late = with_glitch.schedule[0].request + 0.2e-9
    wave["v(wstb)"] = np.maximum(wave["v(wstb)"], square(time, pulses([late], 50 * PS)))
    run = lane.Run(with_glitch.schedule, with_glitch.sent, wave, VDD, VDDQ)
    received = lane.received_bits(run)
    assert len(received) == 32 * len(run.schedule) + 8
    assert received[:8].tolist() == [1] * 8


def test_received_bits_order_is_not_reversed():
    print("lane: q7 first would differ")
    run = synthetic_run()
    words = lane.received_bits(run).reshape(-1, 8)
    sent = run.sent.reshape(-1, 8)
    assert words.tolist() == sent.tolist()
    assert words[:, ::-1].tolist() != sent.tolist()


@pytest.mark.parametrize("name", ["v(wstb)", "v(q0)", "v(q7)"])
@pytest.mark.parametrize("how", ["missing", "short", "nan"])
def test_received_bits_reject_garbled_waves(name, how):
    print(f"lane: {name} {how} must fail")
    run = broken(synthetic_run(bursts=1), name, how)
    with pytest.raises((KeyError, ValueError, IndexError)):
        lane.received_bits(run)


def test_received_bits_reject_a_flat_word_strobe():
    print("lane: wstb never rising must fail")
    run = synthetic_run(bursts=1)
    run.wave["v(wstb)"] = np.zeros_like(run.wave["time"])
    with pytest.raises(ValueError):
        lane.received_bits(run)


# Strobe edges and sampling instants

def test_strobe_edges_inside_bursts_in_time_order():
    print("lane: clk_r and clk_f rising edges inside bursts only")
    run = synthetic_run()
    edges = lane.strobe_edges(run)
    expected = np.concatenate([strobe_times(burst) for burst in run.schedule])
    assert len(edges) == 64
    assert edges == pytest.approx(expected, abs=1e-3 * PS)
    assert np.all(np.diff(edges) > 0)


def test_strobe_edges_take_rising_not_falling():
    print("lane: falling clock edges would sit a quarter UI later")
    run = synthetic_run(bursts=1)
    edges = lane.strobe_edges(run)
    assert edges[0] == pytest.approx(run.schedule[0].data_start + DELAY + UI / 2, abs=1e-3 * PS)


def test_sampling_instants_give_bit_k_to_edge_k():
    print("lane: k-th edge of a burst takes bit k")
    run = synthetic_run()
    edges = lane.strobe_edges(run)
    instants, bits = lane.sampling_instants(run, edges)
    assert instants == pytest.approx(edges, abs=1e-18)
    assert bits.tolist() == run.sent.tolist()

    # Check that clk_r takes the even bits and clk_f the odd ones
    rises_f = [edge for burst in run.schedule for edge in strobe_times(burst)[1::2]]
    odd = np.isin(np.round(instants / PS, 3), np.round(np.array(rises_f) / PS, 3))
    assert np.flatnonzero(odd).tolist() == list(range(1, 64, 2))


def test_sampling_instants_drop_edges_outside_bursts():
    print("lane: stray edges earn no bit")
    run = synthetic_run(bursts=1)
    stray = np.array([run.schedule[0].data_start - 50 * PS, run.schedule[0].postamble_end + 0.5e-9])
    edges = np.sort(np.concatenate([lane.strobe_edges(run), stray]))
    instants, bits = lane.sampling_instants(run, edges)
    assert len(instants) == 32
    assert bits.tolist() == run.sent.tolist()


@pytest.mark.parametrize("name", ["v(clk_r)", "v(clk_f)"])
@pytest.mark.parametrize("how", ["missing", "short", "nan"])
def test_strobe_edges_reject_garbled_clocks(name, how):
    print(f"lane: {name} {how} must fail")
    run = broken(synthetic_run(bursts=1), name, how)
    with pytest.raises((KeyError, ValueError)):
        lane.strobe_edges(run)


# Data crossings and path delay

def test_data_crossings_are_the_delayed_pad_transitions():
    print("lane: sampler crossings at pad transitions plus 215 ps")
    run = synthetic_run()
    expected = np.array(data_toggles(run.schedule)) + DELAY
    assert lane.data_crossings(run) == pytest.approx(expected, abs=1e-3 * PS)


@pytest.mark.parametrize("pattern", [None, ALTERNATING], ids=["prbs", "alternating"])
def test_path_delay_reads_215_ps_not_an_alias(pattern):
    print("lane: 215 ps path, longer than 3 UI")
    run = synthetic_run(pattern=pattern)
    assert DELAY > 3 * UI
    assert lane.path_delay(run) == pytest.approx(DELAY, abs=1e-3 * PS)


def test_path_delay_ignores_the_idle_drop_after_a_burst():
    print("lane: burst ending on a one")
    pattern = ALTERNATING[::-1]
    run = synthetic_run(pattern=pattern)
    assert lane.path_delay(run) == pytest.approx(DELAY, abs=1e-3 * PS)


@pytest.mark.parametrize("drop", [3, 10])
def test_path_delay_rejects_a_missing_transition(drop):
    print(f"lane: sampler transition {drop} missing must fail")
    run = synthetic_run(drop=drop)
    with pytest.raises(ValueError):
        lane.path_delay(run)


@pytest.mark.parametrize("drop", [3, 10])
def test_path_delay_rejects_a_missing_transition_before_a_one_at_the_end(drop):
    print(f"lane: sampler transition {drop} missing, burst ending on a one, must fail")
    run = synthetic_run(pattern=ALTERNATING[::-1], drop=drop)
    with pytest.raises(ValueError):
        lane.path_delay(run)


def test_path_delay_rejects_a_sampler_with_no_crossing():
    print("lane: flat sampler input must fail")
    run = synthetic_run(bursts=1)
    run.wave["v(dq_s)"] = np.full_like(run.wave["time"], 0.4)
    run.wave["v(dq_sb)"] = np.full_like(run.wave["time"], 0.6)
    with pytest.raises(ValueError):
        lane.path_delay(run)


@pytest.mark.parametrize("name", ["v(pad_dq)", "v(dq_s)", "v(dq_sb)", "v(vref)"])
@pytest.mark.parametrize("how", ["missing", "short", "nan"])
def test_path_delay_rejects_garbled_waves(name, how):
    print(f"lane: {name} {how} must fail")
    run = broken(synthetic_run(bursts=1), name, how)
    with pytest.raises((KeyError, ValueError)):
        lane.path_delay(run)


# Setup and hold sides

def test_edge_sides_subtract_the_sampler_window():
    print("lane: mid-bit strobe gives half a UI less setup and hold")
    run = synthetic_run()
    setup, hold = lane.edge_sides(run, SETUP, HOLD)
    assert setup == pytest.approx(UI / 2 - SETUP, abs=1e-3 * PS)
    assert hold == pytest.approx(UI / 2 - HOLD, abs=1e-3 * PS)


def test_edge_sides_follow_a_later_strobe():
    print("lane: strobe 5 ps later")
    setup, hold = lane.edge_sides(synthetic_run(), SETUP, HOLD)
    later_setup, later_hold = lane.edge_sides(synthetic_run(lag=5 * PS), SETUP, HOLD)
    assert later_setup - setup == pytest.approx(5 * PS, abs=1e-3 * PS)
    assert later_hold - hold == pytest.approx(-5 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("first, last", [(-7, 7), (7, -7)])
def test_edge_sides_pick_the_worst_edge_in_either_order(first, last):
    print(f"lane: edge 1 moved {first} ps, edge 30 moved {last} ps")
    run = synthetic_run(pattern=ALTERNATING, moves={1: first * PS, 30: last * PS})
    setup, hold = lane.edge_sides(run, SETUP, HOLD)
    assert setup == pytest.approx(UI / 2 - 7 * PS - SETUP, abs=1e-3 * PS)
    assert hold == pytest.approx(UI / 2 - 7 * PS - HOLD, abs=1e-3 * PS)


def test_edge_sides_reject_no_strobe_edge():
    print("lane: gate never opened must fail")
    run = synthetic_run(strobe=False)
    with pytest.raises(ValueError):
        lane.edge_sides(run, SETUP, HOLD)


# Lane figures

def test_lane_figures_energy_per_bit():
    print("lane: constant supply currents")
    figures = lane.lane_figures(synthetic_run(), SETUP, HOLD)
    expected = (0.7 * 1e-3 + 0.5 * 0.1e-3 + 0.7 * 8e-3 / 8) / 16e9 / PS
    assert figures["energy_pj_per_bit"] == pytest.approx(expected, rel=1e-6)
    assert figures["energy_pj_per_bit"] > 0


def test_lane_figures_energy_follows_each_supply():
    print("lane: strobe current shared, DAC on vddq")
    base = lane.lane_figures(synthetic_run(), SETUP, HOLD)["energy_pj_per_bit"]
    run = synthetic_run()
    run.wave["i(vdqs)"] = run.wave["i(vdqs)"] * 2
    more_strobe = lane.lane_figures(run, SETUP, HOLD)["energy_pj_per_bit"]
    assert more_strobe - base == pytest.approx(0.7 * 8e-3 / 8 / 16e9 / PS, rel=1e-6)
    run = synthetic_run()
    run.wave["i(vqdac)"] = run.wave["i(vqdac)"] * 2
    more_dac = lane.lane_figures(run, SETUP, HOLD)["energy_pj_per_bit"]
    assert more_dac - base == pytest.approx(0.5 * 0.1e-3 / 16e9 / PS, rel=1e-6)


def test_lane_figures_other_figures():
    print("lane: clean run figures")
    run = synthetic_run()
    figures = lane.lane_figures(run, SETUP, HOLD)
    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] == 64
    assert figures["bit0_edge_index"] == 0
    assert figures["words_received"] == 8
    assert figures["dq_path_delay_ps"] == pytest.approx(215, abs=1e-3)
    assert figures["vref_mv"] == pytest.approx(300, abs=1e-6)
    assert figures["eye_height_mv"] == pytest.approx(400, abs=1e-3)
    assert figures["margin_setup_ps"] == pytest.approx((UI / 2 - SETUP) / PS, abs=1e-3)
    assert figures["margin_hold_ps"] == pytest.approx((UI / 2 - HOLD) / PS, abs=1e-3)


def test_clock_route_reads_the_far_lag_and_both_rises():
    print("lane: far slice 1.5 ps behind the near one, 8 ps linear edges")
    lag, far_rise, near_rise = lane.clock_route(synthetic_run())
    assert lag == pytest.approx(NEAR_LEAD, abs=1e-15)
    assert far_rise == pytest.approx(0.8 * RISE, abs=1e-15)
    assert near_rise == pytest.approx(0.8 * RISE, abs=1e-15)


def test_clock_route_reads_a_slower_far_edge():
    print("lane: a far edge smoothed over 12 ps reads slower than the near one")
    run = synthetic_run()
    kernel = np.ones(int(round(12 * PS / STEP)))
    run.wave["v(clk_r)"] = np.convolve(run.wave["v(clk_r)"], kernel / kernel.size, mode="same")
    run.wave["v(clk_f)"] = np.convolve(run.wave["v(clk_f)"], kernel / kernel.size, mode="same")
    _, far_rise, near_rise = lane.clock_route(run)
    assert far_rise > near_rise + 4 * PS


def test_clock_route_rejects_a_missing_far_edge():
    print("lane: a far clock stuck low has no edge to pair")
    run = synthetic_run()
    run.wave["v(clk_r)"] = np.zeros_like(run.wave["v(clk_r)"])
    with pytest.raises(ValueError):
        lane.clock_route(run)


def test_clock_route_rejects_a_partial_swing():
    print("lane: a far clock that never reaches 90 % has no rise time")
    run = synthetic_run()
    run.wave["v(clk_r)"] = 0.85 * run.wave["v(clk_r)"]
    with pytest.raises(ValueError):
        lane.clock_route(run)


def test_lane_figures_count_a_flipped_word_bit():
    print("lane: q3 of the second word inverted gives one bit error")
    run = synthetic_run()
    moment = word_times(run.schedule[0])[1]
    wrong = run.sent[8 + 3]
    run.wave["v(q3)"] = np.where(np.abs(run.wave["time"] - moment) < 10 * PS, (1 - wrong) * VDD, run.wave["v(q3)"])
    figures = lane.lane_figures(run, SETUP, HOLD)
    assert figures["bit_errors"] == 1
    assert figures["bits_compared"] == 64


@pytest.mark.parametrize("name", ["i(vdq)", "i(vdqs)", "i(vqdac)"])
@pytest.mark.parametrize("how", ["missing", "short", "nan"])
def test_lane_figures_reject_garbled_currents(name, how):
    print(f"lane: {name} {how} must fail")
    run = broken(synthetic_run(), name, how)
    if how == "missing":
        with pytest.raises(KeyError):
            lane.lane_figures(run, SETUP, HOLD)
        return
    figures = lane.lane_figures(run, SETUP, HOLD)
    assert "energy_pj_per_bit" not in figures
    assert "energy_pj_per_bit" in lane.missing_figures(figures, flop=False)


# Energy windows

def followed(burst):
    """Bit 0 at the pad to the burst's fourth word strobe, from the synthetic run's own construction."""
    return burst.data_start, word_times(burst)[-1]


def test_burst_windows_run_from_bit0_at_the_pad_to_the_last_word_strobe():
    print("lane: windows from bit 0 at the pad to the fourth wstb")
    run = synthetic_run()
    windows = lane.burst_windows(run)
    assert len(windows) == 2
    for window, burst in zip(windows, run.schedule):
        assert window == pytest.approx(followed(burst), abs=1e-3 * PS)
        assert window[1] - window[0] == pytest.approx(DELAY + WORD_LAG + 32 * UI, abs=1e-3 * PS)


def test_energy_window_shifted_by_the_path_delay_changes_the_figure():
    print("lane: 10 mA inside the followed windows, 1 mA outside")
    run = synthetic_run()
    time = run.wave["time"]
    inside = np.zeros_like(time, dtype=bool)
    for burst in run.schedule:
        start, stop = followed(burst)
        inside |= (time >= start) & (time <= stop)
    run.wave["i(vdq)"] = np.where(inside, -10e-3, -1e-3)
    shared = 0.5 * 0.1e-3 + 0.7 * 8e-3 / 8

    # The followed windows see the burst current all through
    windows = lane.burst_windows(run)
    assert lane.supply_power(run, windows) == pytest.approx(0.7 * 10e-3 + shared, rel=1e-3)

    # Windows timed a path delay earlier lose 215 of 2315 ps of it
    early = [(start - DELAY, stop - DELAY) for start, stop in windows]
    length = DELAY + WORD_LAG + 32 * UI
    expected = 0.7 * (10e-3 * (length - DELAY) + 1e-3 * DELAY) / length + shared
    assert lane.supply_power(run, early) == pytest.approx(expected, rel=1e-3)
    assert lane.supply_power(run, windows) - lane.supply_power(run, early) > 0.05 * lane.supply_power(run, early)


def test_burst_windows_reject_a_missing_word_strobe():
    print("lane: three word strobes in the last burst must fail")
    run = synthetic_run()
    last = word_times(run.schedule[-1])[-1]
    run.wave["v(wstb)"] = np.where(np.abs(run.wave["time"] - last - 25 * PS) < 40 * PS, 0.0, run.wave["v(wstb)"])
    with pytest.raises(ValueError, match="word strobes"):
        lane.burst_windows(run)


def test_window_power_weights_windows_by_length():
    print("measure: 1 W over 1 ns and 3 W over 3 ns average 2.5 W")
    time = np.linspace(0, 10e-9, 10001)
    current = np.where(time < 5e-9, -1.0, -3.0)
    supplies = [(np.ones_like(time), current, 1.0)]
    power = measure.window_power(time, supplies, [(1e-9, 2e-9), (6e-9, 9e-9)])
    assert power == pytest.approx(2.5, rel=1e-3)
    assert measure.window_power(time, [(np.ones_like(time), current, 0.5)], [(6e-9, 9e-9)]) == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("windows", [[], [(2e-9, 1e-9)], [(1e-9, 20e-9)], [(np.nan, 1e-9)]])
def test_window_power_rejects_bad_windows(windows):
    print(f"measure: windows {windows} must fail")
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.window_power(time, [(np.ones_like(time), -np.ones_like(time), 1.0)], windows)


# Word handover into the FIFO flops

def flat(value):
    axis = np.array([1.0, 100.0])
    return Table(axis, axis, np.full((2, 2), float(value)))


def fifo_flop():
    """Setup 10 ps rising, 6 ps falling; hold 3 ps rising, 5 ps falling; no slew dependence."""
    return Flop("tt", 0.5, 0.5, {"rise": flat(10.0), "fall": flat(6.0)}, {"rise": flat(3.0), "fall": flat(5.0)})


def handover_run(moves=None, fw_move=0.0):
    """Four words 500 ps apart, every q bit toggling 40 ps before each wstb (rising on words 0 and 2).

    moves maps (bit, word) to a shift of that bit's edge at that word; fw_move shifts fw's rise.
    """
    plan = stimulus.schedule(bursts=1, latency=LATENCY)
    burst = plan.bursts[0]
    strobes = burst.data_start + 0.5e-9 * (np.arange(4) + 1)
    time = STEP * np.arange(int(round((strobes[-1] + 1e-9) / STEP)) + 1)
    wave = {"time": time, "v(wstb)": square(time, pulses(strobes, 50 * PS))}
    for bit in range(8):
        edges = [moment - 40 * PS + (moves or {}).get((bit, word), 0.0) for word, moment in enumerate(strobes)]
        wave[f"v(q{bit})"] = square(time, edges)
    wave["v(fw)"] = square(time, [strobes[0] - 40 * PS + fw_move, strobes[1] - 40 * PS])
    return lane.Run([burst], burst.bits, wave, VDD, VDDQ)


def test_word_handover_reads_the_known_margins():
    print("lane: q and fw 40 ps ahead of wstb, next change 460 ps after")
    worst = lane.word_handover(handover_run(), fifo_flop())
    assert worst["q"][0] == pytest.approx(40 * PS - 10 * PS, abs=0.05 * PS)
    assert worst["q"][1] == pytest.approx(460 * PS - 5 * PS, abs=0.05 * PS)
    assert worst["fw"][0] == pytest.approx(30 * PS, abs=0.05 * PS)
    assert worst["fw"][1] == pytest.approx(455 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("first, second", [(25, 10), (10, 25)])
def test_word_handover_picks_the_worst_setup_in_either_order(first, second):
    print(f"lane: q2 falling {first} ps late at word 1, q6 falling {second} ps late at word 3")
    run = handover_run({(2, 1): first * PS, (6, 3): second * PS})
    setup, _ = lane.word_handover(run, fifo_flop())["q"]
    assert setup == pytest.approx((40 - 25 - 6) * PS, abs=0.05 * PS)


@pytest.mark.parametrize("first, second", [(400, 380), (380, 400)])
def test_word_handover_picks_the_worst_hold_in_either_order(first, second):
    print(f"lane: q5 rising {first} ps early at word 2, q1 rising {second} ps early")
    run = handover_run({(5, 2): -first * PS, (1, 2): -second * PS})
    _, hold = lane.word_handover(run, fifo_flop())["q"]
    assert hold == pytest.approx((460 - 400 - 3) * PS, abs=0.05 * PS)


def test_word_handover_keeps_fw_apart_from_q():
    print("lane: fw rising 30 ps late touches only the fw margin")
    worst = lane.word_handover(handover_run(fw_move=30 * PS), fifo_flop())
    assert worst["fw"][0] == pytest.approx((10 - 10) * PS, abs=0.05 * PS)
    assert worst["q"][0] == pytest.approx(30 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("name, how", [("v(wstb)", "missing"), ("v(wstb)", "nan"), ("v(q3)", "short"),
                                       ("v(fw)", "missing"), ("v(q0)", "nan")])
def test_word_handover_rejects_garbled_waves(name, how):
    print(f"lane: {name} {how} must fail")
    with pytest.raises((KeyError, ValueError)):
        lane.word_handover(broken(handover_run(), name, how), fifo_flop())


@pytest.mark.parametrize("name", ["v(wstb)", "v(fw)"])
def test_word_handover_rejects_a_flat_line(name):
    print(f"lane: {name} flat must fail")
    run = handover_run()
    run.wave[name] = np.zeros_like(run.wave["time"])
    with pytest.raises(ValueError):
        lane.word_handover(run, fifo_flop())


def test_word_handover_rejects_a_slew_outside_the_liberty_table():
    print("lane: a 200 ps q edge lies outside the table")
    run = handover_run()
    time = run.wave["time"]
    edge = run.schedule[0].data_start + 0.5e-9 - 40 * PS
    run.wave["v(q4)"] = VDD * np.clip((time - edge) / (250 * PS) + 0.5, 0, 1)
    with pytest.raises(ValueError):
        lane.word_handover(run, fifo_flop())


# Stimulus and code files

def ngspice_levels(folder, codes):
    """DC level of every code source of benches/lane.sp with the code file written for codes."""
    (folder / lane.CODES_FILE).write_text(lane.codes_text(codes, fifo_flop()))
    sources = [line for line in lane.DECK.read_text().splitlines() if re.match(r"^V[vdsg]\d ", line)]
    nodes = [line.split()[1] for line in sources]
    deck = ["code levels", ".param vdd=0.7", f".include {lane.CODES_FILE}"] + sources
    deck += [f"R{node} {node} 0 1k" for node in nodes]
    deck += [".control", "op", "print " + " ".join(f"v({node})" for node in nodes), "quit", ".endc", ".end"]
    (folder / "levels.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "levels.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    found = {name: float(value) for name, value in re.findall(r"(?m)^v\((\w+)\)\s*=\s*([-+0-9.eE]+)", done.stdout)}
    missing = [node for node in nodes if node not in found]
    assert not missing, done.stdout + done.stderr
    return found


def test_code_file_sets_the_dc_level_of_every_code_bit(tmp_path):
    print("lane: vref 37, deskew 18, strobe 83, gate 6 through the deck's sources in ngspice")
    levels = ngspice_levels(tmp_path, lane.Codes(vref=37, deskew=18, strobe=83, gate=6))
    expected = {"v": 0b100101, "d": 0b10010, "s": 0b1010011, "g": 0b0110}
    widths = {"v": 6, "d": 5, "s": 7, "g": 4}
    assert len(levels) == sum(widths.values())
    for prefix, value in expected.items():
        for bit in range(widths[prefix]):
            assert levels[f"{prefix}{bit}_src"] == pytest.approx(0.7 * ((value >> bit) & 1), abs=1e-9), (prefix, bit)


def test_code_file_carries_the_vref_code_and_the_fifo_loads():
    print("lane: vref_code and the flop pin loads in the code file")
    text = lane.codes_text(lane.Codes(vref=42, deskew=0, strobe=1, gate=15), fifo_flop())
    assert ".param vref_code=42" in text
    assert ".param fifo_d_cap=0.5f" in text
    assert ".param fifo_clk_cap=0.5f" in text
    assert ".param gate_b0=1 gate_b1=1 gate_b2=1 gate_b3=1" in text
    assert "pwl" not in text.lower()


@pytest.mark.parametrize("name, value", [("vref", 64), ("deskew", 32), ("strobe", 128), ("gate", -1), ("gate", 2.0)])
def test_code_file_rejects_codes_out_of_range(name, value):
    print(f"lane: {name} {value} must fail")
    codes = lane.Codes(vref=31, deskew=0, strobe=36, gate=9)
    setattr(codes, name, value)
    with pytest.raises(lane.LaneError):
        lane.codes_text(codes, fifo_flop())


LOGIC_TIMING = lane.Timing(read_delay=3.15e-9, gate_rise=[2.0e-9, 2.125e-9, 1.875e-9, 2.25e-9],
                           gate_fall=[6.0e-9, 6.125e-9, 5.875e-9, 6.25e-9], reset_width=36e-9, cycles=(0, 3, 6, 9))


def pwl_of(text, name):
    """Times and levels of one PWL source in a stimulus text."""
    block = re.search(rf"(?ms)^V{name} {name}_src 0 pwl\((.*?)\)", text)
    assert block, f"no source V{name}"
    numbers = block.group(1).replace("+", " ").replace("p", "e-12").split()
    values = np.array(numbers, dtype=float)
    return values[0::2], values[1::2]


def pwl_crossings(text, name, direction):
    times, levels = pwl_of(text, name)
    grid = np.linspace(0, times[-1] + 1e-9, 400001)
    return measure.crossings(grid, np.interp(grid, times, levels), VDD / 2, direction)


def stimulus_for(timing):
    schedule = list(lane.read_plan(timing).bursts)
    stop = lane.stop_time(schedule, timing, 3.0e-9, 1.5e-9)
    return schedule, stop, lane.stimulus_text(schedule, timing, VDD, stop)


def test_read_plan_puts_reads_on_the_clk_grid_from_the_phy_rst_release():
    print("lane: phy_rst released at 2 ns, first rd_cmd on that edge, one every 6 ns")
    schedule = list(lane.read_plan(LOGIC_TIMING).bursts)
    assert [burst.request for burst in schedule] == pytest.approx([2e-9, 8e-9, 14e-9, 20e-9], abs=1e-15)
    assert [burst.preamble_start - burst.request for burst in schedule] == pytest.approx([3.15e-9] * 4, abs=1e-15)


def test_stimulus_drives_gate_req_at_the_logic_times():
    print("lane: gate_req rises and falls at each read's own times after its rd_cmd")
    schedule, _, text = stimulus_for(LOGIC_TIMING)
    rises = pwl_crossings(text, "gate_req", "rise")
    falls = pwl_crossings(text, "gate_req", "fall")
    requests = np.array([burst.request for burst in schedule])
    assert rises - requests == pytest.approx(LOGIC_TIMING.gate_rise, abs=0.01 * PS)
    assert falls - requests == pytest.approx(LOGIC_TIMING.gate_fall, abs=0.01 * PS)


def test_stimulus_holds_phy_rst_from_the_start_to_its_release_only():
    print("lane: phy_rst high from the operating point, released at 2 ns, then low for good")
    schedule, _, text = stimulus_for(LOGIC_TIMING)
    times, levels = pwl_of(text, "rst")
    assert levels[0] == pytest.approx(VDD)
    assert pwl_crossings(text, "rst", "fall") == pytest.approx([2e-9], abs=0.01 * PS)
    assert len(pwl_crossings(text, "rst", "rise")) == 0
    assert pwl_crossings(text, "gate_req", "rise")[0] > 2e-9 + 1e-9
    assert "36 ns wide" in text


def test_stimulus_starts_each_preamble_a_read_delay_after_rd_cmd():
    print("lane: DRAM enables rise 3.15 ns after each rd_cmd, data 500 ps later")
    schedule, stop, text = stimulus_for(LOGIC_TIMING)
    enables = pwl_crossings(text, "dq_oe", "rise")
    assert enables == pytest.approx([burst.request + 3.15e-9 for burst in schedule], abs=0.01 * PS)
    strobe = pwl_crossings(text, "dqs_t_in", "rise")
    assert len(strobe) == 4 * 16
    assert strobe[0] == pytest.approx(schedule[0].request + 3.65e-9, abs=0.01 * PS)
    assert f".param lane_stop={stop * 1e12:.1f}p" in text


def test_stimulus_gives_the_gate_req_edges_a_real_ramp():
    print("lane: gate_req ramps over 20 ps")
    _, _, text = stimulus_for(LOGIC_TIMING)
    times, levels = pwl_of(text, "gate_req")
    ramps = np.diff(times)[np.abs(np.diff(levels)) > 0]
    assert ramps == pytest.approx([20 * PS] * 8, abs=1e-3 * PS)


@pytest.mark.parametrize("reach, gate_delay, after", [(4.0e-9, 0.1e-9, "wstb"), (2.5e-9, 1.5e-9, "freeze")])
def test_stop_time_covers_the_last_word_strobe_and_the_freeze(reach, gate_delay, after):
    print(f"lane: reach {reach * 1e9:g} ns, gate delay {gate_delay * 1e9:g} ns: run ends after the {after}")
    schedule = list(lane.read_plan(LOGIC_TIMING).bursts)
    stop = lane.stop_time(schedule, LOGIC_TIMING, reach, gate_delay)
    last = schedule[-1]
    expected = {"wstb": last.data_start + reach + 0.3e-9, "freeze": last.request + 6.25e-9 + gate_delay + 1.0e-9}[after]
    assert stop == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("reach, gate_delay", [(0.0, 1e-9), (-1e-9, 1e-9), (float("nan"), 1e-9), (2e-9, 0.0),
                                               (2e-9, float("inf"))])
def test_stop_time_rejects_a_bad_reach_or_gate_delay(reach, gate_delay):
    print(f"lane: reach {reach}, gate delay {gate_delay} must fail")
    with pytest.raises(lane.LaneError):
        lane.stop_time(list(lane.read_plan(LOGIC_TIMING).bursts), LOGIC_TIMING, reach, gate_delay)


def test_word_reach_is_the_model_last_wstb_fall():
    print("lane: synthetic set, last edge 31 UI after the first, plus wstb delay and width")
    link = Link(model_params.parse(synthetic.params()))
    codes = lane.Codes(vref=32, deskew=0, strobe=40, gate=10)
    first = link.clock_lag_ps + link.strobe_shift_ps(40)
    capture = link.params.capture
    expected = first + 31 * 62.5 + link.params.rx.duty_error_ps + capture.wstb_delay_ps + capture.wstb_width_ps
    assert lane.word_reach(link, codes) == pytest.approx(expected * PS, abs=1e-3 * PS)
    later = lane.word_reach(link, lane.Codes(vref=32, deskew=0, strobe=80, gate=10))
    assert later - lane.word_reach(link, codes) == pytest.approx((link.strobe_shift_ps(80) - link.strobe_shift_ps(40)) * PS,
                                                                   abs=1e-3 * PS)


@pytest.mark.parametrize("change", ["three rises", "fall before rise", "cycles 4 apart", "no reset", "overlap"])
def test_read_plan_rejects_bad_timing(change):
    print(f"lane: {change} must fail")
    timing = lane.Timing(read_delay=3.15e-9, gate_rise=[2e-9] * 4, gate_fall=[6e-9] * 4, reset_width=36e-9)
    if change == "three rises":
        timing.gate_rise = [2e-9] * 3
    elif change == "fall before rise":
        timing.gate_fall = [6e-9, 1e-9, 6e-9, 6e-9]
    elif change == "cycles 4 apart":
        timing.cycles = (0, 4, 8, 12)
    elif change == "no reset":
        timing.reset_width = 0.0
    else:
        timing.gate_fall = [8.5e-9] * 4
    with pytest.raises(lane.LaneError):
        stimulus_for(timing)


# Training result

def training_result(**changes):
    reads = [{"cycle": 3 * index, "gate_req_rise_ps": 2000.0 + 125 * index, "gate_req_fall_ps": 6000.0 + 125 * index}
             for index in range(4)]
    result = {"train_done": True, "read_delay_ps": 3150.0, "phy_rst_bringup_cycles": 18, "reads": reads,
              "codes": {"strobe": 37, "gate_code": 9, "coarse": 1, "vref": [30, 31, 32, 33, 34, 35, 36, 37],
                        "deskew": [2, 0, 0, 0, 0, 0, 0, 0]}}
    result.update(changes)
    return result


def test_timing_and_codes_come_from_the_training_result():
    print("lane: gate_req times in s, phy_rst 18 cycles, DQ 0's VREF and deskew")
    timing = lane.timing_of(training_result())
    assert timing.gate_rise == pytest.approx([2.0e-9, 2.125e-9, 2.25e-9, 2.375e-9], abs=1e-15)
    assert timing.gate_fall == pytest.approx([6.0e-9, 6.125e-9, 6.25e-9, 6.375e-9], abs=1e-15)
    assert timing.reset_width == pytest.approx(36e-9, abs=1e-15)
    assert timing.read_delay == pytest.approx(3.15e-9, abs=1e-15)
    assert timing.cycles == (0, 3, 6, 9)
    codes = lane.codes_of(training_result())
    assert (codes.vref, codes.deskew, codes.strobe, codes.gate) == (30, 2, 37, 9)


@pytest.mark.parametrize("changes", [{"reads": []}, {"phy_rst_bringup_cycles": None}, {"phy_rst_bringup_cycles": 0}])
def test_timing_rejects_an_incomplete_result(changes):
    print(f"lane: {changes} must fail")
    with pytest.raises(lane.LaneError):
        lane.timing_of(training_result(**changes))


@pytest.mark.parametrize("field, value", [("gate_req_rise_ps", None), ("gate_req_fall_ps", "late"),
                                          ("gate_req_rise_ps", float("nan")), ("cycle", None)])
def test_timing_rejects_a_garbled_read(field, value):
    print(f"lane: read 2 with {field} = {value!r} must fail")
    result = training_result()
    result["reads"][2][field] = value
    with pytest.raises(lane.LaneError):
        lane.timing_of(result)


@pytest.mark.parametrize("codes", [{}, {"strobe": 37, "gate_code": 9, "vref": [], "deskew": [0]},
                                   {"strobe": 128, "gate_code": 9, "vref": [30], "deskew": [0]}])
def test_codes_reject_a_garbled_result(codes):
    print(f"lane: codes {codes} must fail")
    with pytest.raises(lane.LaneError):
        lane.codes_of(training_result(codes=codes))


def test_saved_timing_and_codes_read_back(tmp_path):
    print("lane: timing and codes saved beside the deck come back unchanged")
    corner = spice.corners()["tt"]
    codes = lane.Codes(vref=41, deskew=3, strobe=77, gate=12)
    lane.save_timing(tmp_path, LOGIC_TIMING, corner, codes)
    timing = lane.load_timing(tmp_path)
    assert timing.gate_rise == pytest.approx(LOGIC_TIMING.gate_rise, abs=1e-18)
    assert timing.gate_fall == pytest.approx(LOGIC_TIMING.gate_fall, abs=1e-18)
    assert (timing.read_delay, timing.reset_width, timing.cycles) == (3.15e-9, 36e-9, (0, 3, 6, 9))
    assert lane.load_codes(tmp_path) == codes


@pytest.mark.parametrize("how", ["missing", "not json", "no codes", "code too wide", "no timing"])
def test_saved_timing_rejects_a_garbled_file(tmp_path, how):
    print(f"lane: timing file {how} must fail")
    lane.save_timing(tmp_path, LOGIC_TIMING, spice.corners()["tt"], lane.Codes(vref=41, deskew=3, strobe=77, gate=12))
    path = tmp_path / lane.TIMING_FILE
    data = json.loads(path.read_text())
    if how == "missing":
        path.unlink()
    elif how == "not json":
        path.write_text(path.read_text()[:-20])
    elif how == "no codes":
        del data["codes"]
    elif how == "code too wide":
        data["codes"]["deskew"] = 32
    else:
        del data["gate_fall"]
    if how in ("no codes", "code too wide", "no timing"):
        path.write_text(json.dumps(data))
    with pytest.raises(lane.LaneError):
        lane.load_codes(tmp_path) if how in ("no codes", "code too wide") else lane.load_timing(tmp_path)


# Replay of the transistor words

@pytest.mark.parametrize("latency", [LATENCY, 3.2e-9], ids=["short", "last word after the next rd_cmd"])
def test_burst_words_read_each_word_at_its_wstb(latency):
    print(f"lane: bytes q0 first, fw on the first word, times of q and wstb, read delay {latency * 1e9:g} ns")
    run = synthetic_run(latency=latency)
    assert (word_times(run.schedule[0])[-1] > run.schedule[1].request) == (latency > 3e-9)
    reads = lane.burst_words(run)
    assert [len(words) for words in reads] == [4, 4]
    for burst, words in zip(run.schedule, reads):
        for index, word in enumerate(words):
            bits = burst.bits[8 * index:8 * index + 8]
            assert word["q"] == sum(int(bit) << position for position, bit in enumerate(bits))
            assert word["fw"] == int(index == 0)
            assert word["wstb_rise_s"] == pytest.approx(word_times(burst)[index], abs=0.01 * PS)
            assert word["wstb_fall_s"] - word["wstb_rise_s"] == pytest.approx(50 * PS, abs=0.01 * PS)
            assert word["wstb_rise_s"] - word["q_s"] == pytest.approx(40 * PS, abs=0.01 * PS)


def test_replay_words_are_timed_from_each_rd_cmd():
    print("lane: replay times in ps after the read's rd_cmd")
    run = synthetic_run()
    entries = lane.replay_words(run)
    assert [entry["cycle"] for entry in entries] == [0, 3]
    for burst, entry in zip(run.schedule, entries):
        first = entry["words"][0]
        expected = (word_times(burst)[0] - burst.request) / PS
        assert first["wstb_rise_ps"] == pytest.approx(expected, abs=0.01)
        assert first["q_ps"] == pytest.approx(expected - 40, abs=0.01)


def rd_data_result(run, flip=None, reads=None):
    words = []
    for index, burst in enumerate(run.schedule):
        value = sum(int(bit) << position for position, bit in enumerate(burst.bits))
        if flip is not None and flip[0] == index:
            value ^= 1 << flip[1]
        words.append([f"{value:08x}"] + ["00000000"] * 7)
    return {"rd_data_dq": words[:reads]}


def test_rd_data_errors_known_answers():
    print("lane: rd_data DQ 0 against the bits sent")
    run = synthetic_run()
    assert lane.rd_data_errors(rd_data_result(run), run) == (0, 64)
    assert lane.rd_data_errors(rd_data_result(run, flip=(1, 5)), run) == (1, 64)
    assert lane.rd_data_errors(rd_data_result(run, reads=1), run) == (32, 64)


def test_rd_data_errors_see_a_reversed_word():
    print("lane: bit 31 first in time would differ")
    run = synthetic_run()
    result = rd_data_result(run)
    result["rd_data_dq"][0][0] = f"{int(format(int(result['rd_data_dq'][0][0], 16), '032b')[::-1], 2):08x}"
    errors, _ = lane.rd_data_errors(result, run)
    assert errors > 0


# Model on the same bits and codes

def test_aggressor_bits_are_read_at_the_slot_centres():
    print("lane: aggressor bits of each burst from its source")
    run = synthetic_run()
    rows = lane.aggressor_bits(run)
    pattern = aggressor_pattern(200)
    assert rows[0].tolist() == pattern[:32].tolist()
    assert rows[1].tolist() == pattern[96:128].tolist()


@pytest.mark.parametrize("strobe, setup, hold", [(35, 27.0, 27.5), (40, 32.0, 22.5)])
def test_model_margins_known_answer(strobe, setup, hold):
    print(f"lane: synthetic model at strobe {strobe}")
    params = model_params.parse(synthetic.params())
    codes = lane.Codes(vref=32, deskew=0, strobe=strobe, gate=10)
    assert lane.model_margins(params, codes, synthetic_run()) == pytest.approx((setup, hold), abs=1e-6)


@pytest.mark.parametrize("model, transistor, expected", [
    ((20.0, 18.0), (22.0, 20.0), 10.0),
    ((18.0, 20.0), (20.0, 22.0), 10.0),
    ((15.0, 25.0), (24.0, 20.0), 25.0),
    ((25.0, 15.0), (20.0, 24.0), 25.0),
    ((24.0, 30.0), (20.0, 26.0), 20.0),
])
def test_margin_error_pct_takes_the_worse_side_in_either_order(model, transistor, expected):
    print(f"measure: model {model}, transistor {transistor}")
    assert measure.margin_error_pct(model, transistor) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("model, transistor", [((20.0, 18.0), (0.0, 20.0)), ((20.0, 18.0), (-3.0, 20.0)),
                                               ((np.nan, 18.0), (22.0, 20.0)), ((20.0,), (22.0, 20.0))])
def test_margin_error_pct_rejects_bad_margins(model, transistor):
    print(f"measure: model {model}, transistor {transistor} must fail")
    with pytest.raises(ValueError):
        measure.margin_error_pct(model, transistor)


# Aggressor enable

def enable_at(text, instants):
    numbers = np.array(text.split(), dtype=float)
    return np.interp(instants, numbers[0::2], numbers[1::2])


def test_aggressor_enable_high_around_each_burst_only():
    print("lane: aggressor from 250 ps before the preamble to 250 ps after the postamble")
    schedule = list(stimulus.schedule(bursts=3, latency=LATENCY).bursts)
    text = lane.aggressor_enable(schedule, VDD)
    guard = 250 * PS
    for burst in schedule:
        start = burst.preamble_start - guard
        stop = burst.postamble_end + guard
        assert enable_at(text, [start, stop]) == pytest.approx([VDD / 2, VDD / 2], abs=1e-9)
        assert enable_at(text, [start - 10 * PS, stop + 10 * PS]) == pytest.approx([0, 0], abs=1e-9)
        assert enable_at(text, [start + 10 * PS, burst.data_start, stop - 10 * PS]) == pytest.approx([VDD] * 3, abs=1e-9)
        assert enable_at(text, [burst.request]) == pytest.approx([0], abs=1e-9)
    assert enable_at(text, [0.0, schedule[-1].postamble_end + 1e-9]) == pytest.approx([0, 0], abs=1e-9)


def test_aggressor_input_toggles_only_while_driven():
    print("lane: aggressor PRBS of the whole run inside each driven window, one level change between windows")
    schedule = list(stimulus.schedule(bursts=3, latency=LATENCY).bursts)
    whole = stimulus.lane_sources(stimulus.Schedule(tuple(schedule), np.concatenate([b.bits for b in schedule])), VDD,
                                  rise=lane.DRAM_EDGE)["agg_in"]
    quiet = lane.aggressor_input(schedule, VDD)
    guard = lane.AGGRESSOR_GUARD
    windows = [(burst.preamble_start - guard, burst.postamble_end + guard) for burst in schedule]
    grid = np.arange(0.0, schedule[-1].postamble_end + guard, 0.5 * PS)
    inside = np.zeros_like(grid, dtype=bool)
    for start, stop in windows:
        inside |= (grid > start + lane.DRAM_EDGE) & (grid < stop - lane.DRAM_EDGE)
    assert enable_at(quiet, grid[inside]) == pytest.approx(enable_at(whole, grid[inside]), abs=1e-9)
    numbers = np.array(quiet.split(), dtype=float)
    times = numbers[0::2]
    for (_, end), (start, _) in zip(windows, windows[1:]):
        between = times[(times > end) & (times < start)]
        assert between.size in (0, 2)
        if between.size:
            assert np.mean(between) == pytest.approx((end + start) / 2, abs=1e-15)
    assert times.size < np.array(whole.split()).size / 2


# Code 0 offset

STROBE_TABLE = np.linspace(100, 227, 128) * PS
DESKEW_TABLE = (50 + np.array([0, 2, 5, 10] + list(range(11, 39)))) * PS


@pytest.mark.parametrize("offset", [12, -12])
def test_code0_offset_at_code_0_reads_the_placed_time(offset):
    print(f"lane: strobe {offset} ps from the nearest crossing at code 0")
    run = synthetic_run(pattern=ALTERNATING, lag=(offset - UI / 2 / PS) * PS)
    assert lane.code0_offset(run, 0.0, 0.0) == pytest.approx(offset * PS, abs=1e-3 * PS)


def test_code0_offset_takes_out_the_strobe_shift():
    print("lane: strobe code 15 sits 15 ps later")
    run = synthetic_run(pattern=ALTERNATING, lag=(12 + 15 - UI / 2 / PS) * PS)
    offset = lane.code0_offset(run, STROBE_TABLE[15] - STROBE_TABLE[0], 0.0)
    assert offset == pytest.approx(12 * PS, abs=1e-3 * PS)


def test_code0_offset_takes_out_the_deskew_shift():
    print("lane: deskew code 3 delays DQ by 10 ps")
    run = synthetic_run(pattern=ALTERNATING, lag=(12 + 15 - 10 - UI / 2 / PS) * PS)
    offset = lane.code0_offset(run, STROBE_TABLE[15] - STROBE_TABLE[0], DESKEW_TABLE[3] - DESKEW_TABLE[0])
    assert offset == pytest.approx(12 * PS, abs=1e-3 * PS)


def test_code0_offset_rejects_no_data_crossing():
    print("lane: flat sampler input must fail")
    run = synthetic_run(bursts=1, pattern=ALTERNATING)
    run.wave["v(dq_s)"] = np.full_like(run.wave["time"], 0.4)
    run.wave["v(dq_sb)"] = np.full_like(run.wave["time"], 0.6)
    with pytest.raises(ValueError):
        lane.code0_offset(run, 0.0, 0.0)


# Eye folding

def test_folded_centres_traces_on_each_instant():
    print("eyes: ramp folded on two instants")
    time = np.linspace(0, 2e-9, 4001)
    value = 3.0 * time
    instants = np.array([0.5e-9, 1.25e-9])
    grid, traces = eyes.folded(time, value, instants, span=100 * PS, points=11)
    assert grid == pytest.approx(np.linspace(-50, 50, 11) * PS, abs=1e-18)
    assert traces.shape == (2, 11)
    assert traces == pytest.approx(3.0 * (instants[:, None] + grid[None, :]), abs=1e-12)


def test_folded_drops_instants_near_the_ends():
    print("eyes: instants without a whole span are left out")
    time = np.linspace(0, 2e-9, 4001)
    instants = np.array([20 * PS, 1e-9, 2e-9 - 20 * PS])
    _, traces = eyes.folded(time, time, instants, span=100 * PS, points=11)
    assert traces.shape == (1, 11)
    assert traces[0, 5] == pytest.approx(1e-9, abs=1e-18)


def test_folded_rejects_no_whole_span():
    print("eyes: no whole span must fail")
    time = np.linspace(0, 2e-9, 4001)
    with pytest.raises(ValueError):
        eyes.folded(time, time, np.array([10 * PS, 2e-9 - 10 * PS]), span=100 * PS)


# Read delay

def test_read_delay_puts_the_first_strobe_edge_at_the_gate_4_ns_after_rd_cmd():
    print("lane: synthetic set, gate lag 5 + 330 - 4 - 320 + 100 = 111 ps")
    params = model_params.parse(synthetic.params())
    assert lane.read_delay_ps(params) == pytest.approx(4000 - 500 - 111, abs=0.05)
    later = model_params.parse(synthetic.params(chained={"dqs_pad_to_gate_ps": 150.0}))
    assert lane.read_delay_ps(later) == pytest.approx(4000 - 500 - 161, abs=0.05)


# Close against the falling gate_en

GATE_LAG = 0.8e-9
GATE_WIDTH = 4e-9
CLOSE_LAG = 100 * PS
CLOSE_WIDTH = 60 * PS


def close_run(moves=None, drop=(), extra=(), bursts=3):
    """A run whose gate_en follows each rd_cmd by GATE_LAG for GATE_WIDTH and whose close fires after each 16th edge.

    moves maps a read to a shift of its close, drop lists reads without a close, extra adds
    close pulses at the times given. A close glitch before the first rd_cmd must not count.
    """
    run = synthetic_run(bursts=bursts)
    time = run.wave["time"]
    gate = [moment for burst in run.schedule for moment in (burst.request + GATE_LAG, burst.request + GATE_LAG + GATE_WIDTH)]
    run.wave["v(gate_en)"] = square(time, gate)
    closes = [0.5e-9] + list(extra)
    for burst in run.schedule:
        if burst.index not in drop:
            closes.append(burst.data_end + DELAY + CLOSE_LAG + (moves or {}).get(burst.index, 0.0))
    run.wave["v(close)"] = square(time, pulses(sorted(closes), CLOSE_WIDTH))
    return run


def expected_lead(burst, move=0.0):
    return burst.request + GATE_LAG + GATE_WIDTH - (burst.data_end + DELAY + CLOSE_LAG + move)


def test_close_figures_known_answer():
    print("lane: close 100 ps after the last sampling edge, gate_en falling 4.8 ns after rd_cmd")
    run = close_run()
    figures = lane.lane_figures(run, SETUP, HOLD)
    assert figures["close_pulses"] == 3
    assert figures["close_lead_ps"] == pytest.approx(expected_lead(run.schedule[0]) / PS, abs=0.5)
    leads = lane.close_leads(run)
    assert leads == pytest.approx([expected_lead(burst) for burst in run.schedule], abs=0.5 * PS)


@pytest.mark.parametrize("late", [0, 2])
def test_close_lead_takes_the_smallest_in_either_order(late):
    print(f"lane: read {late} closes 300 ps later than the others")
    run = close_run(moves={late: 300 * PS, 1: 100 * PS})
    figures = lane.lane_figures(run, SETUP, HOLD)
    assert figures["close_lead_ps"] == pytest.approx(expected_lead(run.schedule[late], 300 * PS) / PS, abs=0.5)


def test_close_after_the_falling_gate_en_gives_a_negative_lead():
    print("lane: read 1 closes 150 ps after its falling gate_en")
    run = close_run()
    burst = run.schedule[1]
    run = close_run(moves={1: expected_lead(burst) + 150 * PS})
    figures = lane.lane_figures(run, SETUP, HOLD)
    assert figures["close_pulses"] == 3
    assert figures["close_lead_ps"] == pytest.approx(-150, abs=0.5)


@pytest.mark.parametrize("missing", [0, 1, 2])
def test_missing_close_leaves_the_lead_out(missing):
    print(f"lane: read {missing} has no close, cleared only by its falling gate_en")
    run = close_run(drop=(missing,))
    figures = lane.lane_figures(run, SETUP, HOLD)
    assert figures["close_pulses"] == 2
    assert "close_lead_ps" not in figures
    assert lane.close_leads(run)[missing] is None


def test_close_after_the_next_rising_gate_en_is_not_the_reads_own():
    print("lane: read 0 closes after read 1's gate_en rose, so read 0 has no close of its own")
    run = close_run()
    late = run.schedule[1].request + GATE_LAG + 200 * PS
    run = close_run(drop=(0,), extra=(late,))
    figures = lane.lane_figures(run, SETUP, HOLD)
    assert figures["close_pulses"] == 3
    assert "close_lead_ps" not in figures


def test_close_pulses_count_an_extra_close():
    print("lane: a stray close between reads is counted")
    run = close_run()
    stray = run.schedule[0].request + GATE_LAG + GATE_WIDTH + 300 * PS
    run = close_run(extra=(stray,))
    assert lane.lane_figures(run, SETUP, HOLD)["close_pulses"] == 4


@pytest.mark.parametrize("name, how", [("v(close)", "missing"), ("v(gate_en)", "missing"), ("v(close)", "nan"),
                                       ("v(gate_en)", "short")])
def test_close_figures_reject_garbled_waves(name, how):
    print(f"lane: {name} {how} must leave the close lead out")
    run = broken(close_run(), name, how)
    figures = lane.lane_figures(run, SETUP, HOLD)
    assert "close_lead_ps" not in figures
    with pytest.raises((KeyError, ValueError)):
        lane.close_leads(run)


def test_close_figures_reject_a_missing_gate_en_pulse():
    print("lane: gate_en pulsing for two reads of three must fail")
    run = close_run()
    time = run.wave["time"]
    run.wave["v(gate_en)"] = np.where(time > run.schedule[2].request, 0.0, run.wave["v(gate_en)"])
    with pytest.raises(ValueError):
        lane.gate_pulses(run)
    assert "close_lead_ps" not in lane.lane_figures(run, SETUP, HOLD)


def test_pace_windows_cover_every_burst_and_gate_en_edge():
    print("lane: the step pacer's windows hold each burst, the power-up, the phy_rst release and each gate_en edge")
    schedule, stop, _ = stimulus_for(LOGIC_TIMING)
    reach, gate_delay = 3.0e-9, 1.5e-9
    windows = lane.pace_windows(schedule, LOGIC_TIMING, reach, gate_delay, stop)

    def inside(moment):
        return any(start <= moment <= end for start, end in windows)

    assert windows[0][0] == 0.0 and all(end <= stop for _, end in windows)
    assert all(earlier[1] < later[0] for earlier, later in zip(windows, windows[1:]))
    assert inside(lane.RESET_RELEASE) and inside(lane.PACE_POWER_UP / 2)
    for burst, rise, fall in zip(schedule, LOGIC_TIMING.gate_rise, LOGIC_TIMING.gate_fall):
        for moment in np.linspace(burst.preamble_start - lane.PACE_LEAD, burst.data_start + reach, 50):
            assert inside(moment)
        assert inside(burst.request + rise + gate_delay) and inside(burst.request + fall + gate_delay + 500e-12)
    assert not inside(schedule[1].request + 1e-9)
    with pytest.raises(lane.LaneError):
        lane.pace_windows(schedule, LOGIC_TIMING, float("nan"), gate_delay, stop)


def test_pace_source_is_high_inside_its_windows_only():
    windows = [(0.0, 400e-12), (2e-9, 3e-9), (5e-9, 6e-9)]
    text = lane.pace_text(windows)
    times, levels = pwl_of(text, "pace_win")
    level = lambda moment: np.interp(moment, times, levels)
    assert [level(moment) for moment in (200e-12, 1e-9, 2.5e-9, 4e-9, 5.5e-9, 7e-9)] == pytest.approx([1, 0, 1, 0, 1, 0])
    assert "windows: 3, 2.40 ns in all" in text
