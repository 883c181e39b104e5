"""Lane measurement tests."""

import numpy as np
import pytest

from kouread import eyes, lane, scan, stimulus

PS = 1e-12
UI = lane.UI
STEP = 0.5 * PS
RISE = 8 * PS
DELAY = 215 * PS
VDD = 0.7
VDDQ = 0.5
VREF = 0.3
PAD_LOW, PAD_HIGH = 0.1, 0.5
WORD_LAG = 100 * PS
ALTERNATING = np.array([1, 0] * 16)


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


def synthetic_run(bursts=2, pattern=None, lag=0.0, moves=None, drop=None, strobe=True, glitch=True):
    """A lane run with known answers: the sampler sees the pad pattern DELAY later, strobes sit mid-bit."""
    plan = stimulus.schedule(bursts=bursts, latency=lane.LATENCY)
    schedule = list(plan.bursts)
    stop = schedule[-1].postamble_end + 1e-9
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
        rises_f.append(schedule[-1].postamble_end + 0.6e-9)
    wave["v(clk_r)"] = square(time, pulses(rises_r))
    wave["v(clk_f)"] = square(time, pulses(rises_f))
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

    # Draw constant supply currents, negative while the sources deliver
    wave["i(vdq)"] = np.full_like(time, -1e-3)
    wave["i(vdqs)"] = np.full_like(time, -8e-3)
    wave["i(vqdac)"] = np.full_like(time, -0.1e-3)
    return lane.Run(schedule, plan.bits.copy(), wave, VDD, VDDQ)


def tables(strobe_s=None, deskew_s=None):
    return lane.Tables(strobe_s=strobe_s, deskew_s=deskew_s, setup_ps=lane.SETUP_PS, hold_ps=lane.HOLD_PS)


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
    return lane.Run(run.schedule, run.sent, wave, run.vdd, run.vddq)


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
    setup, hold = lane.edge_sides(run, tables())
    assert setup == pytest.approx(UI / 2 - lane.SETUP_PS * PS, abs=1e-3 * PS)
    assert hold == pytest.approx(UI / 2 - lane.HOLD_PS * PS, abs=1e-3 * PS)


def test_edge_sides_follow_a_later_strobe():
    print("lane: strobe 5 ps later")
    setup, hold = lane.edge_sides(synthetic_run(), tables())
    later_setup, later_hold = lane.edge_sides(synthetic_run(lag=5 * PS), tables())
    assert later_setup - setup == pytest.approx(5 * PS, abs=1e-3 * PS)
    assert later_hold - hold == pytest.approx(-5 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("first, last", [(-7, 7), (7, -7)])
def test_edge_sides_pick_the_worst_edge_in_either_order(first, last):
    print(f"lane: edge 1 moved {first} ps, edge 30 moved {last} ps")
    run = synthetic_run(pattern=ALTERNATING, moves={1: first * PS, 30: last * PS})
    setup, hold = lane.edge_sides(run, tables())
    assert setup == pytest.approx(UI / 2 - 7 * PS - lane.SETUP_PS * PS, abs=1e-3 * PS)
    assert hold == pytest.approx(UI / 2 - 7 * PS - lane.HOLD_PS * PS, abs=1e-3 * PS)


def test_edge_sides_reject_no_strobe_edge():
    print("lane: gate never opened must fail")
    run = synthetic_run(strobe=False)
    with pytest.raises(ValueError):
        lane.edge_sides(run, tables())


# Lane figures

def test_lane_figures_energy_per_bit():
    print("lane: constant supply currents")
    figures = lane.lane_figures(synthetic_run(), tables())
    expected = (0.7 * 1e-3 + 0.5 * 0.1e-3 + 0.7 * 8e-3 / 8) / 16e9 / PS
    assert figures["energy_pj_per_bit"] == pytest.approx(expected, rel=1e-6)
    assert figures["energy_pj_per_bit"] > 0


def test_lane_figures_energy_follows_each_supply():
    print("lane: strobe current shared, DAC on vddq")
    base = lane.lane_figures(synthetic_run(), tables())["energy_pj_per_bit"]
    run = synthetic_run()
    run.wave["i(vdqs)"] = run.wave["i(vdqs)"] * 2
    more_strobe = lane.lane_figures(run, tables())["energy_pj_per_bit"]
    assert more_strobe - base == pytest.approx(0.7 * 8e-3 / 8 / 16e9 / PS, rel=1e-6)
    run = synthetic_run()
    run.wave["i(vqdac)"] = run.wave["i(vqdac)"] * 2
    more_dac = lane.lane_figures(run, tables())["energy_pj_per_bit"]
    assert more_dac - base == pytest.approx(0.5 * 0.1e-3 / 16e9 / PS, rel=1e-6)


def test_lane_figures_other_figures():
    print("lane: clean run figures")
    run = synthetic_run()
    figures = lane.lane_figures(run, tables())
    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] == 64
    assert figures["bit0_edge_index"] == 0
    assert figures["words_received"] == 8
    assert figures["dq_path_delay_ps"] == pytest.approx(215, abs=1e-3)
    assert figures["vref_mv"] == pytest.approx(300, abs=1e-6)
    assert figures["eye_height_mv"] == pytest.approx(400, abs=1e-3)
    assert figures["margin_setup_ps"] == pytest.approx(UI / 2 / PS - lane.SETUP_PS, abs=1e-3)
    assert figures["margin_hold_ps"] == pytest.approx(UI / 2 / PS - lane.HOLD_PS, abs=1e-3)


@pytest.mark.parametrize("name", ["i(vdq)", "i(vdqs)", "i(vqdac)"])
@pytest.mark.parametrize("how", ["missing", "short", "nan"])
def test_lane_figures_reject_garbled_currents(name, how):
    print(f"lane: {name} {how} must fail")
    run = broken(synthetic_run(), name, how)
    with pytest.raises((KeyError, ValueError)):
        lane.lane_figures(run, tables())


# Aggressor enable

def enable_at(text, instants):
    numbers = np.array(text.split(), dtype=float)
    return np.interp(instants, numbers[0::2], numbers[1::2])


def test_aggressor_enable_high_around_each_burst_only():
    print("lane: aggressor from 250 ps before the preamble to 250 ps after the postamble")
    schedule = list(stimulus.schedule(bursts=3, latency=lane.LATENCY).bursts)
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


# Code 0 offset

@pytest.mark.parametrize("offset", [12, -12])
def test_code0_offset_at_code_0_reads_the_placed_time(offset):
    print(f"lane: strobe {offset} ps from the nearest crossing at code 0")
    run = synthetic_run(pattern=ALTERNATING, lag=(offset - UI / 2 / PS) * PS)
    strobe_s = np.linspace(100, 227, 128) * PS
    assert lane.code0_offset(run, tables(strobe_s), lane.Codes(strobe=0)) == pytest.approx(offset * PS, abs=1e-3 * PS)


def test_code0_offset_takes_out_the_strobe_table():
    print("lane: strobe code 15 sits 15 ps later")
    strobe_s = np.linspace(100, 227, 128) * PS
    run = synthetic_run(pattern=ALTERNATING, lag=(12 + 15 - UI / 2 / PS) * PS)
    offset = lane.code0_offset(run, tables(strobe_s), lane.Codes(strobe=15))
    assert offset == pytest.approx(12 * PS, abs=1e-3 * PS)


def test_code0_offset_takes_out_the_deskew_table():
    print("lane: deskew code 3 delays DQ by 10 ps")
    strobe_s = np.linspace(100, 227, 128) * PS
    deskew_s = (50 + np.array([0, 2, 5, 10] + list(range(11, 39)))) * PS
    run = synthetic_run(pattern=ALTERNATING, lag=(12 + 15 - 10 - UI / 2 / PS) * PS)
    offset = lane.code0_offset(run, tables(strobe_s, deskew_s), lane.Codes(strobe=15, deskew=3))
    assert offset == pytest.approx(12 * PS, abs=1e-3 * PS)


def test_code0_offset_rejects_no_data_crossing():
    print("lane: flat sampler input must fail")
    run = synthetic_run(bursts=1, pattern=ALTERNATING)
    run.wave["v(dq_s)"] = np.full_like(run.wave["time"], 0.4)
    run.wave["v(dq_sb)"] = np.full_like(run.wave["time"], 0.6)
    strobe_s = np.linspace(100, 227, 128) * PS
    with pytest.raises(ValueError):
        lane.code0_offset(run, tables(strobe_s), lane.Codes(strobe=0))


# Delay unwrapping

def test_unwrap_restores_monotonic_delays():
    print("scan: delays wrapping past 125 ps, once and twice")
    period = 125 * PS
    for true in ([100, 110, 120, 130, 140, 150, 170], [100, 150, 200, 250, 300]):
        true = np.array(true) * PS
        result = scan.unwrap(np.mod(true, period), period)
        assert result == pytest.approx(true, abs=1e-18)
        assert np.all(np.diff(result) > 0)


def test_unwrap_keeps_a_real_step():
    print("scan: 40 ps step kept")
    delays = np.array([100, 140, 150, 110, 120]) * PS
    assert scan.unwrap(delays, 125 * PS) == pytest.approx(delays, abs=1e-18)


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
