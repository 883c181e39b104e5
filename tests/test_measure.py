"""Lane measurement tests."""

import numpy as np
import pytest

from kouread.measure import (
    average_power,
    compare_bits,
    crossings,
    energy_per_bit,
    eye_height,
    sample_at,
    sampling_margins,
    words_at_strobe,
)
from kouread.eye_width import eye_width
from kouread.prbs import prbs7

PS = 1e-12
UI = 62.5 * PS

GARBLED_RECORDS = [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
]


def triangle():
    # Rises through 0.5 at t = 0.25, falls through it at 1.5, rises again at 2.75
    return np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 2.0, -1.0, 1.0])


# Crossings

def test_crossings_by_direction():
    time, value = triangle()
    assert np.allclose(crossings(time, value, 0.5, "rise"), [0.25, 2.75])
    assert np.allclose(crossings(time, value, 0.5, "fall"), [1.5])
    assert np.allclose(crossings(time, value, 0.5), [0.25, 1.5, 2.75])


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 10 * PS, 20 * PS])
    value = np.array([0.0, 0.2, 0.7])
    # Level 0.35 lies 0.15 / 0.5 of the way into the second interval
    assert crossings(time, value, 0.35, "rise") == pytest.approx([13 * PS], abs=1e-18)
    assert crossings(time, value, 0.35, "fall").size == 0


def test_crossing_on_a_sample_counted_once():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.5, 1.0, 0.5])
    assert crossings(time, value, 0.5, "both").tolist() == [1.0]


@pytest.mark.parametrize("time, value", GARBLED_RECORDS)
def test_crossings_reject_garbled_record(time, value):
    with pytest.raises(ValueError):
        crossings(time, value, 0.5)


@pytest.mark.parametrize("level, direction", [(np.nan, "both"), (0.5, "up"), (None, "both")])
def test_crossings_reject_bad_arguments(level, direction):
    time, value = triangle()
    with pytest.raises((ValueError, TypeError)):
        crossings(time, value, level, direction)


# Sampling

def test_sample_at_interpolates():
    time, value = triangle()
    assert np.allclose(sample_at(time, value, [0.0, 0.5, 1.5, 3.0]), [0.0, 1.0, 0.5, 1.0])


@pytest.mark.parametrize("instants", [[-0.1], [3.1], [0.5, np.nan], []])
def test_sample_at_rejects_instants_outside_or_garbled(instants):
    time, value = triangle()
    with pytest.raises(ValueError):
        sample_at(time, value, instants)


@pytest.mark.parametrize("time, value", GARBLED_RECORDS)
def test_sample_at_rejects_garbled_record(time, value):
    with pytest.raises(ValueError):
        sample_at(time, value, [0.5])


# Words at the strobe

def square_record(bits, period=UI):
    """A rail-level strobe rising mid-bit and bit waves holding each bit for one period."""
    time = np.arange(0, len(bits) * period, period / 50)
    strobe = np.where((time / period) % 1.0 >= 0.5, 0.7, 0.0)
    slot = np.minimum((time // period).astype(int), len(bits) - 1)
    return time, strobe, slot


def test_words_at_strobe_rows_and_column_order():
    words = np.array([[1, 0, 0], [0, 1, 1], [1, 1, 0], [0, 0, 1]])
    time, strobe, slot = square_record(words)
    waves = [0.7 * words[slot, column] for column in range(3)]
    result = words_at_strobe(time, strobe, 0.35, waves)
    assert result.shape == (4, 3)
    assert np.array_equal(result, words)
    assert np.array_equal(words_at_strobe(time, strobe, 0.35, waves[::-1]), words[:, ::-1])


def test_words_at_strobe_needs_a_strobe_edge_and_bits():
    time, strobe, slot = square_record(np.zeros((3, 2)))
    with pytest.raises(ValueError):
        words_at_strobe(time, np.zeros_like(time), 0.35, [strobe])
    with pytest.raises(ValueError):
        words_at_strobe(time, strobe, 0.35, [])
    with pytest.raises(ValueError):
        words_at_strobe(time, strobe, 0.35, [strobe[:-1]])
    with pytest.raises(ValueError):
        words_at_strobe(time, strobe, 0.35, [np.full_like(time, np.nan)])


# Bit comparison

def test_identical_streams():
    sent = prbs7(128)
    assert compare_bits(sent, sent.copy()) == (0, 128, 0)


def test_one_flipped_bit():
    sent = prbs7(128)
    received = sent.copy()
    received[77] ^= 1
    assert compare_bits(sent, received) == (1, 128, 0)


def test_late_record_found_at_shift_three():
    sent = prbs7(128)
    # The record starts three bits late, so sent bits 0 to 2 are never received
    received = np.concatenate((sent[3:], [1, 1, 1]))
    assert compare_bits(sent, received) == (3, 128, 3)


def test_early_record_found_at_negative_shift():
    sent = prbs7(128)
    # Two extra bits lead the record, so sent bits 126 and 127 fall off the end
    received = np.concatenate(([0, 1], sent))[:128]
    assert compare_bits(sent, received) == (2, 128, -2)


def test_one_word_short():
    sent = prbs7(128)
    assert compare_bits(sent, sent[:-8]) == (8, 128, 0)


def test_shift_beyond_reach_counts_errors():
    sent = prbs7(128)
    errors, compared, shift = compare_bits(sent, sent[10:], max_shift=8)
    assert compared == 128
    assert errors > 30


@pytest.mark.parametrize(
    "sent, received, max_shift",
    [
        ([], [0, 1], 8),
        ([0, 1], [], 8),
        ([0, 1, 2], [0, 1, 0], 8),
        ([0, 1, np.nan], [0, 1, 0], 8),
        ([0, 1], [0, 1], -1),
        ([0, 1], [0, 1], 1.5),
        ([[0, 1]], [[0, 1]], 8),
    ],
)
def test_compare_bits_rejects_bad_input(sent, received, max_shift):
    with pytest.raises(ValueError):
        compare_bits(sent, received, max_shift)


# Sampling margins

SETUP = 3 * PS
HOLD = 2 * PS


def test_centred_edges():
    data = np.arange(12) * UI
    edges = data[:-1] + UI / 2
    worst_setup, worst_hold, setup, hold = sampling_margins(data, edges, SETUP, HOLD)
    assert worst_setup == pytest.approx(31.25 * PS - SETUP, abs=1e-18)
    assert worst_hold == pytest.approx(31.25 * PS - HOLD, abs=1e-18)
    assert np.allclose(setup, 28.25 * PS, rtol=0, atol=1e-18)
    assert np.allclose(hold, 29.25 * PS, rtol=0, atol=1e-18)


def test_late_edges_move_margin_from_hold_to_setup():
    data = np.arange(12) * UI
    edges = data[:-1] + UI / 2 + 5 * PS
    worst_setup, worst_hold, _, _ = sampling_margins(data, edges, SETUP, HOLD)
    assert worst_setup == pytest.approx(36.25 * PS - SETUP, abs=1e-18)
    assert worst_hold == pytest.approx(26.25 * PS - HOLD, abs=1e-18)


def test_worst_edge_first():
    data = np.arange(4) * UI
    # Edge 0 sits 30 ps after its crossing, edges 1 and 2 sit later
    edges = data[:3] + np.array([30, 33, 35]) * PS
    worst_setup, worst_hold, setup, hold = sampling_margins(data, edges, SETUP, HOLD)
    assert np.allclose(setup, np.array([27, 30, 32]) * PS, rtol=0, atol=1e-18)
    assert np.allclose(hold, np.array([30.5, 27.5, 25.5]) * PS, rtol=0, atol=1e-18)
    assert worst_setup == pytest.approx(27 * PS, abs=1e-18)
    assert worst_hold == pytest.approx(25.5 * PS, abs=1e-18)


def test_worst_edge_last():
    data = np.arange(4) * UI
    edges = data[:3] + np.array([35, 33, 30]) * PS
    worst_setup, worst_hold, setup, hold = sampling_margins(data, edges, SETUP, HOLD)
    assert np.allclose(setup, np.array([32, 30, 27]) * PS, rtol=0, atol=1e-18)
    assert worst_setup == pytest.approx(27 * PS, abs=1e-18)
    assert worst_hold == pytest.approx(25.5 * PS, abs=1e-18)
    assert np.argmin(hold) == 0


def test_widely_spaced_crossings_give_wide_margins():
    # A run of equal bits leaves no crossing for three UI after the edge
    data = np.array([0, 1, 4]) * UI
    edges = np.array([0.5, 1.5]) * UI
    _, _, setup, hold = sampling_margins(data, edges, 0.0, 0.0)
    assert np.allclose(setup, np.array([31.25, 31.25]) * PS, rtol=0, atol=1e-18)
    assert np.allclose(hold, np.array([31.25, 156.25]) * PS, rtol=0, atol=1e-18)


def test_crossing_on_an_edge_counts_on_both_sides():
    data = np.array([0, 1, 2]) * UI
    worst_setup, worst_hold, _, _ = sampling_margins(data, [UI], SETUP, HOLD)
    assert worst_setup == pytest.approx(-SETUP, abs=1e-18)
    assert worst_hold == pytest.approx(-HOLD, abs=1e-18)


def test_edges_beyond_the_record_skip_one_side():
    data = np.array([1, 2, 3]) * UI
    edges = np.array([0.5, 1.5, 3.5]) * UI
    worst_setup, worst_hold, setup, hold = sampling_margins(data, edges, SETUP, HOLD)
    assert np.isnan(setup[0]) and np.isnan(hold[2])
    assert setup[1:] == pytest.approx(np.array([31.25, 31.25]) * PS - SETUP, abs=1e-18)
    assert hold[:2] == pytest.approx(np.array([31.25, 31.25]) * PS - HOLD, abs=1e-18)
    assert worst_setup == pytest.approx(31.25 * PS - SETUP, abs=1e-18)


@pytest.mark.parametrize(
    "data, edges, setup, hold",
    [
        ([], [UI], SETUP, HOLD),
        ([0.0, UI], [], SETUP, HOLD),
        ([0.0, UI], [UI / 2, np.nan], SETUP, HOLD),
        ([UI, 0.0], [UI / 2], SETUP, HOLD),
        ([0.0, UI], [UI / 2], np.nan, HOLD),
        ([UI, 2 * UI], [UI / 2], SETUP, HOLD),
        ([0.0, UI], [2 * UI], SETUP, HOLD),
    ],
)
def test_sampling_margins_reject_bad_input(data, edges, setup, hold):
    with pytest.raises(ValueError):
        sampling_margins(data, edges, setup, hold)


# Eye height

def two_level(levels):
    """One sample per bit at integer times."""
    time = np.arange(len(levels), dtype=float)
    return time, np.asarray(levels, dtype=float)


def test_eye_height_of_two_levels():
    time, pad = two_level([0.06, 0.19, 0.19, 0.06, 0.19, 0.06])
    bits = [0, 1, 1, 0, 1, 0]
    assert eye_height(time, pad, time, bits, 0.125) == pytest.approx(0.130)


def test_eye_height_off_centre_vref():
    time, pad = two_level([0.06, 0.19, 0.19, 0.06])
    bits = [0, 1, 1, 0]
    # Moving vref 32.5 mV up halves the upper half-eye
    assert eye_height(time, pad, time, bits, 0.1575) == pytest.approx(0.065)
    assert eye_height(time, pad, time, bits, 0.0925) == pytest.approx(0.065)


def test_eye_height_worst_one_either_order():
    bits = [1, 0, 1, 0]
    first = two_level([0.17, 0.0, 0.20, 0.0])
    last = two_level([0.20, 0.0, 0.17, 0.0])
    for time, pad in (first, last):
        assert eye_height(time, pad, time, bits, 0.1) == pytest.approx(0.14)


def test_eye_height_worst_zero_either_order():
    bits = [0, 1, 0, 1]
    first = two_level([0.08, 0.30, 0.02, 0.30])
    last = two_level([0.02, 0.30, 0.08, 0.30])
    for time, pad in (first, last):
        assert eye_height(time, pad, time, bits, 0.1) == pytest.approx(0.04)


def test_closed_eye_is_negative():
    time, pad = two_level([0.14, 0.12, 0.20, 0.05])
    assert eye_height(time, pad, time, [0, 1, 1, 0], 0.125) == pytest.approx(-0.03)


def test_eye_height_samples_between_points():
    time = np.array([0.0, 1.0])
    pad = np.array([0.0, 0.2])
    assert eye_height(time, pad, [0.25, 0.75], [0, 1], 0.1) == pytest.approx(0.1)


@pytest.mark.parametrize(
    "bits, vref, instants",
    [
        ([1, 1, 1, 1], 0.1, [0, 1, 2, 3]),
        ([0, 0, 0, 0], 0.1, [0, 1, 2, 3]),
        ([0, 1, 0], 0.1, [0, 1, 2, 3]),
        ([0, 1, 2, 1], 0.1, [0, 1, 2, 3]),
        ([0, 1, 0, 1], np.nan, [0, 1, 2, 3]),
        ([0, 1, 0, 1], 0.1, [0, 1, 2, 4]),
        ([], 0.1, []),
    ],
)
def test_eye_height_rejects_bad_input(bits, vref, instants):
    time, pad = two_level([0.05, 0.2, 0.05, 0.2])
    with pytest.raises(ValueError):
        eye_height(time, pad, instants, bits, vref)


# Power and energy

def constant_supply(current=-1e-3):
    time = np.linspace(0.0, 10e-9, 101)
    return time, np.full_like(time, 0.7), np.full_like(time, current)


def test_constant_draw():
    time, voltage, current = constant_supply()
    power = average_power(time, voltage, current, 2e-9, 7.05e-9)
    assert power == pytest.approx(0.7e-3, rel=1e-12, abs=0)
    assert energy_per_bit(power, 16e9) == pytest.approx(43.75e-15, rel=1e-12, abs=0)


def test_source_absorbing_power_reads_negative():
    time, voltage, current = constant_supply(current=+1e-3)
    assert average_power(time, voltage, current, 2e-9, 7e-9) == pytest.approx(-0.7e-3, rel=1e-12, abs=0)


def test_window_average_ignores_outside():
    time = np.linspace(0.0, 10e-9, 11)
    voltage = np.full_like(time, 0.7)
    # 2 mA up to 4 ns, then 1 mA, with a linear step between 4 and 5 ns
    current = np.where(time <= 4e-9, -2e-3, -1e-3)
    assert average_power(time, voltage, current, 5e-9, 10e-9) == pytest.approx(0.7e-3, rel=1e-12, abs=0)
    assert average_power(time, voltage, current, 0.0, 4e-9) == pytest.approx(1.4e-3, rel=1e-12, abs=0)
    # 0 to 6 ns: 4 ns at 1.4 mW, 1 ns ramp averaging 1.05 mW, 1 ns at 0.7 mW
    assert average_power(time, voltage, current, 0.0, 6e-9) == pytest.approx((5.6 + 1.05 + 0.7) / 6 * 1e-3, rel=1e-12, abs=0)


def test_window_ends_between_samples():
    time = np.array([0.0, 10e-9])
    voltage = np.array([0.7, 0.7])
    current = np.array([0.0, -2e-3])
    # Power ramps from 0 to 1.4 mW, so the mean over 5 to 10 ns is 1.05 mW
    assert average_power(time, voltage, current, 5e-9, 10e-9) == pytest.approx(1.05e-3, rel=1e-12, abs=0)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 6e-9), (7e-9, 3e-9), (np.nan, 5e-9)])
def test_window_outside_record_raises(start, stop):
    time, voltage, current = constant_supply()
    with pytest.raises(ValueError):
        average_power(time, voltage, current, start, stop)


@pytest.mark.parametrize("time, value", GARBLED_RECORDS)
def test_average_power_rejects_garbled_record(time, value):
    with pytest.raises(ValueError):
        average_power(time, value, value, 0.0, 1.0)


def test_average_power_rejects_mismatched_current():
    time, voltage, current = constant_supply()
    with pytest.raises(ValueError):
        average_power(time, voltage, current[:-1], 2e-9, 7e-9)


@pytest.mark.parametrize("power, rate", [(np.nan, 16e9), (1e-3, 0.0), (1e-3, -16e9), (1e-3, np.inf)])
def test_energy_per_bit_rejects_bad_input(power, rate):
    with pytest.raises(ValueError):
        energy_per_bit(power, rate)


# Eye width

def edges_at(times, ui=UI, low=0.0, high=1.0):
    """A wave that alternates between low and high with 2 ps linear edges, each centred on one of times."""
    points, values = [0.0], [low]
    level = low
    for moment in times:
        points += [moment - 1 * PS, moment + 1 * PS]
        level = high if level == low else low
        values += [values[-1], level]
    points.append(times[-1] + ui)
    values.append(level)
    return np.array(points), np.array(values)


def test_eye_width_of_a_jitter_free_wave():
    time, wave = edges_at(10 * PS + UI * np.arange(12))
    assert eye_width(time, wave, 0.5, UI) == pytest.approx(UI, abs=1e-18)


@pytest.mark.parametrize("jitter_ps", [[0, 2, -3, 1, 0, 0, 0, 0], [0, 0, 0, 0, 1, -3, 2, 0], [-3, 0, 0, 0, 0, 1, 0, 2]])
def test_eye_width_takes_the_peak_to_peak_spread(jitter_ps):
    # Crossings 3 ps early to 2 ps late give 5 ps of spread in every order
    times = 20 * PS + UI * np.arange(8) + np.array(jitter_ps) * PS
    time, wave = edges_at(times)
    assert eye_width(time, wave, 0.5, UI) == pytest.approx(UI - 5 * PS, abs=1e-16)


def test_eye_width_folds_about_a_centre_near_the_ui_boundary():
    # Crossings 2 ps either side of whole UIs fold to 60.5 and 2 ps, which are 4 ps apart, not 58.5
    times = 3 * UI + UI * np.arange(8) + np.array([-2, 2, 0, -1, 1, 2, -2, 0]) * PS
    time, wave = edges_at(times)
    assert eye_width(time, wave, 0.5, UI) == pytest.approx(UI - 4 * PS, abs=1e-16)


def test_eye_width_uses_the_given_level():
    # Edges from 0 to 1 over 2 ps cross 0.25 half a picosecond before their centres, rising, and after, falling
    times = 10 * PS + UI * np.arange(8)
    time, wave = edges_at(times)
    assert eye_width(time, wave, 0.25, UI) == pytest.approx(UI - 1 * PS, abs=1e-16)


@pytest.mark.parametrize("time, wave", GARBLED_RECORDS)
def test_eye_width_rejects_garbled_record(time, wave):
    with pytest.raises(ValueError):
        eye_width(time, wave, 0.5, UI)


@pytest.mark.parametrize("level, ui", [(2.0, UI), (np.nan, UI), (0.5, 0.0), (0.5, -UI), (0.5, np.inf)])
def test_eye_width_rejects_no_crossing_or_bad_arguments(level, ui):
    time, wave = edges_at(10 * PS + UI * np.arange(4))
    with pytest.raises(ValueError):
        eye_width(time, wave, level, ui)
