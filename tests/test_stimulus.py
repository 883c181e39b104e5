"""Read-burst stimulus tests."""

import numpy as np
import pytest

from kouread.measure import crossings, sample_at
from kouread.prbs import prbs7, prbs_bits
from kouread.stimulus import (
    BURST_LENGTH,
    BURST_SPACING,
    CLOCK_PERIOD,
    UI,
    lane_sources,
    pwl,
    schedule,
)

VDD = 0.7
RISE = 10e-12
LATENCY = 1.3e-9


@pytest.fixture(scope="module")
def plan():
    return schedule(bursts=4, first_request=2e-9, latency=LATENCY)


@pytest.fixture(scope="module")
def waves(plan):
    sources = lane_sources(plan, VDD, rise=RISE, aggressor_order=9)
    return {name: parse(text) for name, text in sources.items()}


def parse(text):
    numbers = np.array(text.split(), dtype=float)
    return numbers[0::2], numbers[1::2]


def level_at(wave, instants):
    time, value = wave
    # Hold the last point, as ngspice does past the end of a PWL
    return np.interp(instants, time, value)


def edges(wave, direction):
    time, value = wave
    return crossings(time, value, VDD / 2, direction)


def test_burst_timing(plan):
    assert len(plan.bursts) == 4
    for burst in plan.bursts:
        assert burst.preamble_start - burst.request == pytest.approx(LATENCY, abs=1e-15)
        assert burst.data_start - burst.preamble_start == pytest.approx(500e-12, abs=1e-15)
        assert burst.data_end - burst.data_start == pytest.approx(2e-9, abs=1e-15)
        assert burst.postamble_end - burst.data_end == pytest.approx(125e-12, abs=1e-15)
    for earlier, later in zip(plan.bursts, plan.bursts[1:]):
        assert later.request - earlier.request == pytest.approx(6e-9, abs=1e-15)
        assert later.preamble_start - earlier.postamble_end == pytest.approx(3.375e-9, abs=1e-15)


def test_requests_on_clock_grid(plan, waves):
    requests = np.array([burst.request for burst in plan.bursts])
    assert np.allclose(requests / CLOCK_PERIOD, np.round(requests / CLOCK_PERIOD), rtol=0, atol=1e-6)
    assert np.allclose(edges(waves["gate_req"], "rise"), requests, rtol=0, atol=1e-15)
    assert np.allclose(edges(waves["gate_req"], "fall"), requests + 4e-9, rtol=0, atol=1e-15)


def test_bit_stream_continues_across_bursts(plan):
    assert plan.bits.size == 128
    assert np.array_equal(plan.bits, prbs7(128))
    for burst in plan.bursts:
        assert np.array_equal(burst.bits, prbs7(128)[32 * burst.index:32 * burst.index + 32])


def test_dq_at_ui_centres_equals_prbs(plan, waves):
    received = []
    for burst in plan.bursts:
        centres = burst.data_start + (np.arange(BURST_LENGTH) + 0.5) * UI
        received.append(level_at(waves["dq_in"], centres) > VDD / 2)
    received = np.concatenate(received).astype(np.uint8)
    assert received.size == 128
    assert np.array_equal(received, prbs7(128))
    # A stream one UI late or early would fail the line above
    assert not np.array_equal(received[1:], prbs7(128)[:-1])


def test_dq_changes_only_on_bit_boundaries(plan, waves):
    for burst in plan.bursts:
        inside = edges(waves["dq_in"], "both")
        inside = inside[(inside >= burst.data_start - 1e-15) & (inside < burst.data_end)]
        slots = (inside - burst.data_start) / UI
        assert np.allclose(slots, np.round(slots), rtol=0, atol=1e-4)


def test_sixteen_strobe_cycles_per_burst(plan, waves):
    rising = edges(waves["dqs_t_in"], "rise")
    falling = edges(waves["dqs_t_in"], "fall")
    assert rising.size == 64
    assert falling.size == 64
    for burst in plan.bursts:
        mine = (rising > burst.preamble_start) & (rising < burst.postamble_end)
        assert np.allclose(rising[mine], burst.data_start + 2 * np.arange(16) * UI, rtol=0, atol=1e-15)
        mine = (falling > burst.preamble_start) & (falling < burst.postamble_end)
        assert np.allclose(falling[mine], burst.data_start + (2 * np.arange(16) + 1) * UI, rtol=0, atol=1e-15)


def test_strobe_edge_aligned_with_dq(plan, waves):
    dq = edges(waves["dq_in"], "both")
    strobe = edges(waves["dqs_t_in"], "both")
    burst = plan.bursts[0]
    dq = dq[(dq > burst.data_start - UI / 2) & (dq < burst.data_end)]
    # Every DQ change lands on a strobe edge
    assert all(np.min(np.abs(strobe - time)) < 1e-15 for time in dq)


def test_strobe_static_in_preamble_and_postamble(plan, waves):
    for burst in plan.bursts:
        preamble = np.linspace(burst.preamble_start + RISE, burst.data_start - RISE, 20)
        postamble = np.linspace(burst.data_end + RISE, burst.postamble_end - RISE, 5)
        for instants in (preamble, postamble):
            true = level_at(waves["dqs_t_in"], instants)
            complement = level_at(waves["dqs_c_in"], instants)
            assert np.allclose(true, 0.0)
            assert np.allclose(complement, VDD)


def test_strobe_pair_complementary_while_driven(plan, waves):
    for burst in plan.bursts:
        # Take instants half a UI off every edge
        instants = np.linspace(burst.preamble_start + UI / 4, burst.postamble_end - UI / 4, 200)
        true = level_at(waves["dqs_t_in"], instants)
        complement = level_at(waves["dqs_c_in"], instants)
        settled = np.abs(true - VDD / 2) > VDD / 4
        assert settled.sum() > 150
        assert np.allclose(true[settled] + complement[settled], VDD)


def test_output_enables_cover_each_burst(plan, waves):
    starts = [burst.preamble_start for burst in plan.bursts]
    ends = [burst.postamble_end for burst in plan.bursts]
    for name in ("dq_oe", "dqs_oe"):
        assert np.allclose(edges(waves[name], "rise"), starts, rtol=0, atol=1e-15)
        assert np.allclose(edges(waves[name], "fall"), ends, rtol=0, atol=1e-15)


def test_strobe_released_between_bursts(plan, waves):
    for earlier, later in zip(plan.bursts, plan.bursts[1:]):
        instants = np.linspace(earlier.postamble_end + RISE, later.preamble_start - RISE, 50)
        for name in ("dqs_t_in", "dqs_c_in", "dqs_oe", "dq_oe"):
            assert np.allclose(level_at(waves[name], instants), 0.0)


def test_reset_only_at_power_up(plan, waves):
    print("stimulus: rst high from the start, low from 1 ns on, never pulsed between bursts")
    assert level_at(waves["rst"], [0.0])[0] == VDD
    assert edges(waves["rst"], "fall") == pytest.approx([1e-9], abs=1e-15)
    assert len(edges(waves["rst"], "rise")) == 0
    instants = np.linspace(1e-9 + RISE, plan.stop, 200)
    assert np.allclose(level_at(waves["rst"], instants), 0.0)
    assert plan.bursts[0].request > 1e-9
    assert plan.bursts[1].request - plan.bursts[0].request == pytest.approx(BURST_SPACING, abs=1e-15)


def test_gate_request_covers_each_burst(plan, waves):
    print("stimulus: gate_req high for two clk cycles around each burst, low 2 ns between reads")
    for burst in plan.bursts:
        inside = np.linspace(burst.request + RISE, burst.request + 4e-9 - RISE, 50)
        assert np.allclose(level_at(waves["gate_req"], inside), VDD)
        assert burst.postamble_end < burst.request + 4e-9
    for earlier, later in zip(plan.bursts, plan.bursts[1:]):
        gap = np.linspace(earlier.request + 4e-9 + RISE, later.request - RISE, 20)
        assert np.allclose(level_at(waves["gate_req"], gap), 0.0)


def test_aggressor_runs_on_dq_grid(plan, waves):
    changes = edges(waves["agg_in"], "both")
    slots = (changes - plan.bursts[0].data_start) / UI
    assert np.allclose(slots, np.round(slots), rtol=0, atol=1e-4)
    assert changes[0] < 1e-9
    assert changes[-1] > plan.stop - 1e-9
    assert np.allclose(level_at(waves["agg_oe"], np.linspace(0, plan.stop, 30)), VDD)

    # Find the run of UI-centre bits exactly once in a PRBS9 period
    first = int(np.floor(slots[0]))
    centres = plan.bursts[0].data_start + (np.arange(first, first + 300) + 0.5) * UI
    bits = (level_at(waves["agg_in"], centres) > VDD / 2).astype(np.uint8)
    stream = prbs_bits(511 + bits.size, 9, 1)
    offsets = [k for k in range(511) if np.array_equal(stream[k:k + bits.size], bits)]
    assert len(offsets) == 1


def test_stop_one_spacing_after_last_request(plan):
    assert plan.stop == pytest.approx(plan.bursts[-1].request + 6e-9, abs=1e-15)


def test_pwl_edge_centred_on_time():
    text = pwl([100e-12, 200e-12], [0.0, VDD, 0.0], RISE)
    time, value = parse(text)
    assert time[0] == 0.0
    assert np.all(np.diff(time) > 0)
    assert np.allclose(crossings(time, value, VDD / 2), [100e-12, 200e-12], rtol=0, atol=1e-18)
    assert np.allclose(sample_at(time, value, [95e-12, 105e-12, 195e-12]), [0.0, VDD, VDD])


def test_pwl_edges_one_rise_apart_share_a_point():
    time, value = parse(pwl([100e-12, 110e-12], [0.0, VDD, 0.0], RISE))
    assert np.all(np.diff(time) > 0)
    assert np.allclose(crossings(time, value, VDD / 2), [100e-12, 110e-12], rtol=0, atol=1e-18)


def test_pwl_without_edges_holds_level():
    assert parse(pwl([], [VDD], RISE))[1].tolist() == [VDD]


@pytest.mark.parametrize(
    "edges_given, levels, rise",
    [
        ([100e-12, 105e-12], [0, VDD, 0], RISE),
        ([200e-12, 100e-12], [0, VDD, 0], RISE),
        ([100e-12], [0, VDD, 0], RISE),
        ([100e-12], [0, np.nan], RISE),
        ([np.nan], [0, VDD], RISE),
        ([100e-12], [0, VDD], 0.0),
        ([3e-12], [0, VDD], RISE),
    ],
)
def test_pwl_rejects_bad_input(edges_given, levels, rise):
    with pytest.raises(ValueError):
        pwl(edges_given, levels, rise)


@pytest.mark.parametrize(
    "arguments",
    [
        {"bursts": 0},
        {"bursts": 2.5},
        {"first_request": 2.5e-9},
        {"first_request": 0.0},
        {"first_request": np.nan},
        {"latency": -1e-12},
        {"latency": 3.5e-9},
    ],
)
def test_schedule_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        schedule(**arguments)


@pytest.mark.parametrize("vdd, rise", [(np.nan, RISE), (0.0, RISE), (VDD, UI), (VDD, 0.0)])
def test_lane_sources_rejects_bad_input(plan, vdd, rise):
    with pytest.raises(ValueError):
        lane_sources(plan, vdd, rise=rise)


def test_lane_sources_need_a_schedule():
    with pytest.raises(ValueError):
        lane_sources(None, VDD)
