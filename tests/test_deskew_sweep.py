"""Deskew sweep measurement tests."""

import numpy as np
import pytest

from kouread.deskew_sweep import CODES, SLOT, SweepError, crossings, slot_figures, summary

PS = 1e-12
EDGE = 10 * PS
WIDE = (50 * PS, 300 * PS)
NARROW = (350 * PS, 412.5 * PS)


def ramp_wave(time, rises, falls):
    """Unit-high pulses whose linear edges cross 0.5 at the given times."""
    wave = np.zeros_like(time)
    for moment in rises:
        wave += np.clip((time - moment) / EDGE + 0.5, 0, 1)
    for moment in falls:
        wave -= np.clip((time - moment) / EDGE + 0.5, 0, 1)
    return wave


def rise_delay(code):
    return (20 + 2 * code) * PS


def fall_delay(code):
    return (25 + 3 * code) * PS


def skew_at_rise(code):
    return (1 + 0.1 * code) * PS


def skew_at_fall(code):
    return (4 - 0.1 * code) * PS


def sweep_waves(codes=CODES, drop_narrow=None, drop_output=None):
    """Two input pulses a slot, out delayed per code, outb its complement with a small skew."""
    time = np.arange(0, codes * SLOT + 50 * PS, 1 * PS)
    in_rise, in_fall, out_rise, out_fall, outb_rise, outb_fall = ([] for _ in range(6))
    for code in range(codes):
        base = code * SLOT
        pulses = [WIDE] if code == drop_narrow else [WIDE, NARROW]
        for rise, fall in pulses:
            in_rise.append(base + rise)
            in_fall.append(base + fall)
            if code == drop_output:
                continue
            out_rise.append(base + rise + rise_delay(code))
            out_fall.append(base + fall + fall_delay(code))
            outb_fall.append(out_rise[-1] + skew_at_rise(code))
            outb_rise.append(out_fall[-1] - skew_at_fall(code))
    return {
        "time": time,
        "in": ramp_wave(time, in_rise, in_fall),
        "out": ramp_wave(time, out_rise, out_fall),
        "outb": 1 - ramp_wave(time, outb_fall, outb_rise),
    }


# Crossings

def test_crossings_split_rising_and_falling():
    print("deskew: rising and falling crossings of a triangle")
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 2.0, -1.0, 1.0])
    rising, falling = crossings(time, wave, 0.5)
    assert rising == pytest.approx([0.25, 2.75])
    assert falling == pytest.approx([1.5])


def test_crossings_follow_the_level():
    time = np.array([0.0, 1.0])
    rising, falling = crossings(time, np.array([0.0, 1.0]), 0.8)
    assert rising == pytest.approx([0.8])
    assert falling.size == 0


def test_crossings_reject_unequal_lengths():
    print("deskew: time and wave of unequal length must fail")
    with pytest.raises(ValueError):
        crossings(np.arange(3.0), np.array([0.0, 1.0]), 0.5)


# Slot figures

def test_slot_figures_recover_every_figure():
    print("deskew: synthetic 32-slot sweep")
    rows = slot_figures(sweep_waves(), 0.5)
    assert [row["code"] for row in rows] == list(range(CODES))
    for code, row in enumerate(rows):
        rise, fall = rise_delay(code) / PS, fall_delay(code) / PS
        assert row["rise_ps"] == pytest.approx(rise, abs=1e-3)
        assert row["fall_ps"] == pytest.approx(fall, abs=1e-3)
        assert row["delay_ps"] == pytest.approx(0.5 * (rise + fall), abs=1e-3)
        assert row["width_in_ps"] == pytest.approx(62.5, abs=1e-3)
        assert row["width_out_ps"] == pytest.approx(62.5 + fall - rise, abs=1e-3)
        skew = max(skew_at_rise(code), skew_at_fall(code)) / PS
        assert row["skew_ps"] == pytest.approx(skew, abs=1e-3)


def test_slot_figures_missing_input_pulse_raises():
    print("deskew: slot 3 without its narrow pulse must fail")
    with pytest.raises(SweepError, match="code 3"):
        slot_figures(sweep_waves(codes=6, drop_narrow=3), 0.5, codes=6)


def test_slot_figures_dead_output_raises():
    print("deskew: slot 2 with no output must fail")
    with pytest.raises(SweepError):
        slot_figures(sweep_waves(codes=4, drop_output=2), 0.5, codes=4)


def test_slot_figures_short_record_raises():
    waves = sweep_waves(codes=4)
    with pytest.raises(SweepError):
        slot_figures(waves, 0.5, codes=5)


def test_slot_figures_nan_samples_raise():
    print("deskew: NaN samples on out must fail")
    waves = sweep_waves(codes=4)
    waves["out"][700:720] = np.nan
    with pytest.raises(SweepError):
        slot_figures(waves, 0.5, codes=4)


def test_slot_figures_missing_net_raises():
    waves = sweep_waves(codes=2)
    del waves["outb"]
    with pytest.raises(KeyError):
        slot_figures(waves, 0.5, codes=2)


# Summary

def make_rows(rise, fall, width_out, skew=None):
    skew = skew or [1.0] * len(rise)
    return [
        {
            "code": code,
            "rise_ps": rise[code],
            "fall_ps": fall[code],
            "delay_ps": 0.5 * (rise[code] + fall[code]),
            "width_in_ps": 60.0,
            "width_out_ps": width_out[code],
            "skew_ps": skew[code],
        }
        for code in range(len(rise))
    ]


def test_summary_picks_worst_with_rise_worse():
    print("deskew: summary with the rise edge worse")
    rows = make_rows([10, 12, 19, 20], [11, 14, 17, 25], [61, 56, 62, 63], [1, 3, 2, 1])
    figures = summary(rows)
    assert figures["deskew_range_ps"] == pytest.approx(10)
    assert figures["deskew_step_max_ps"] == pytest.approx(8)
    assert figures["deskew_step_min_ps"] == pytest.approx(1)
    assert figures["deskew_code0_delay_ps"] == pytest.approx(10.5)
    assert figures["deskew_code31_delay_ps"] == pytest.approx(22.5)
    assert figures["deskew_pulse_distortion_max_ps"] == pytest.approx(-4)
    assert figures["deskew_pulse_distortion_code31_ps"] == pytest.approx(3)
    assert figures["deskew_skew_max_ps"] == pytest.approx(3)


def test_summary_picks_worst_with_fall_worse():
    print("deskew: summary with the fall edge worse")
    rows = make_rows([11, 14, 17, 25], [10, 12, 19, 20], [61, 64, 58, 62], [2, 1, 1, 4])
    figures = summary(rows)
    assert figures["deskew_range_ps"] == pytest.approx(10)
    assert figures["deskew_step_max_ps"] == pytest.approx(8)
    assert figures["deskew_step_min_ps"] == pytest.approx(1)
    assert figures["deskew_pulse_distortion_max_ps"] == pytest.approx(4)
    assert figures["deskew_pulse_distortion_code31_ps"] == pytest.approx(2)
    assert figures["deskew_skew_max_ps"] == pytest.approx(4)


def test_summary_negative_step_shows_as_minimum():
    rows = make_rows([10, 15, 14], [10, 16, 20], [60, 60, 60])
    assert summary(rows)["deskew_step_min_ps"] == pytest.approx(-1)


def test_summary_empty_rows_raise():
    with pytest.raises((IndexError, ValueError)):
        summary([])


# Committed deck's slots

def test_sweep_rows_skip_the_settling_slot():
    print("deskew: the committed deck's first slot settles the bench and is left out")
    from kouread.deskew_sweep import sweep_rows

    waves = sweep_waves(codes=CODES + 1)
    rows = sweep_rows(waves, 0.5)
    assert len(rows) == CODES
    assert [row["code"] for row in rows] == list(range(CODES))
    assert rows[0]["rise_ps"] == pytest.approx(rise_delay(1) / PS, abs=0.01)
    assert rows[-1]["fall_ps"] == pytest.approx(fall_delay(CODES) / PS, abs=0.01)


def test_sweep_rows_fail_without_the_last_slot():
    from kouread.deskew_sweep import sweep_rows

    with pytest.raises(SweepError):
        sweep_rows(sweep_waves(codes=CODES), 0.5)
