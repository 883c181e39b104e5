"""Strobe sweep helper tests."""

import numpy as np
import pytest

from kouread.strobe_sweep import crossings, deck_timing, first_after

PS = 1e-12

DECK_SOURCES = """* strobe sweep excerpt
Vclk clk_src 0 pulse(0 {vdd} 20p 12p 12p 50.5p 125p)
Vp0 p0_src 0 pulse(0 {vdd} 1470p 20p 20p 355p 750p)
Vp1 p1_src 0 pulse(0 {vdd} 1845p 20p 20p 730p 1500p)
.tran 1p 49245p uic
"""


# Crossings

def test_crossings_rising_by_default():
    print("strobe sweep: rising and falling crossings of a triangle")
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 2.0, -1.0, 1.0])
    assert crossings(time, wave, 0.5) == pytest.approx([0.25, 2.75])
    assert crossings(time, wave, 0.5, rising=False) == pytest.approx([1.5])


def test_crossings_follow_the_level():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 1.0, 0.0])
    assert crossings(time, wave, 0.2) == pytest.approx([0.2])
    assert crossings(time, wave, 0.2, rising=False) == pytest.approx([1.8])


def test_crossings_reject_unequal_lengths():
    print("strobe sweep: time and wave of unequal length must fail")
    with pytest.raises(ValueError):
        crossings(np.arange(3.0), np.array([0.0, 1.0]), 0.5)


# First edge after a moment

def test_first_after_is_strictly_later():
    edges = np.array([10.0, 20.0, 30.0])
    assert first_after(edges, 15.0) == 20.0
    assert first_after(edges, 20.0) == 30.0
    assert first_after(edges, -5.0) == 10.0


def test_first_after_none_left_is_nan():
    assert np.isnan(first_after(np.array([10.0, 20.0]), 25.0))
    assert np.isnan(first_after(np.array([]), 0.0))


# Deck timing

def test_deck_timing_from_the_lsb_source():
    print("strobe sweep: code start and hold from Vp0")
    start, hold = deck_timing(DECK_SOURCES)
    assert hold == pytest.approx(375 * PS)
    assert start == pytest.approx(1095 * PS)


def test_deck_timing_agrees_with_the_next_bit():
    start, hold = deck_timing(DECK_SOURCES)
    assert start + 2 * hold == pytest.approx(1845 * PS)


def test_deck_timing_without_lsb_source_raises():
    print("strobe sweep: deck without Vp0 must fail")
    text = DECK_SOURCES.replace("Vp0 ", "Vq0 ")
    with pytest.raises((AttributeError, ValueError)):
        deck_timing(text)
