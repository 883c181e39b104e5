"""Strobe sweep helper tests."""

import re

import numpy as np
import pytest

from kouread import strobe_sweep
from kouread.strobe_sweep import SweepError, code_delays, crossings, deck_timing, first_after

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
    with pytest.raises(SweepError, match="no Vp0 pulse source"):
        deck_timing(text)


# Delay per code from a synthetic wave

START, HOLD = 1095 * PS, 375 * PS
FIRST_LAUNCH = 26 * PS
PERIOD = 125 * PS
EDGE = 10 * PS
IN_HIGH = 62 * PS
CLK_R_HIGH = 58 * PS
SKEW_RISE = 3 * PS
SKEW_FALL = -2 * PS


def toggles(time, moments, supply, start=0):
    """A wave that starts at start (0 or 1) and toggles at each moment through a linear edge centred on it."""
    moments = np.asarray(moments)
    assert np.all(np.diff(moments) > EDGE), "edges of the synthetic wave overlap"
    wave = np.full_like(time, float(start))
    sign = 1.0 - 2.0 * start
    for moment in moments:
        wave += sign * np.clip((time - moment) / EDGE + 0.5, 0, 1)
        sign = -sign
    return supply * wave


def sweep_waves(steps_ps, stages_ps=(40, 55, 65), supply=1.0, clock_stop=None):
    """Raw vectors of a strobe sweep whose delay from in to clk_r is the stage sum at code 0 and
    grows by steps_ps from code to code; the code changes at START + code * HOLD, while in is low."""
    stages = np.array(stages_ps) * PS
    delays = stages.sum() + np.concatenate(([0.0], np.cumsum(steps_ps))) * PS
    codes = len(delays)
    stop = START + codes * HOLD + 500 * PS
    time = np.arange(0, stop, 1 * PS)
    launches = np.arange(FIRST_LAUNCH, stop - 400 * PS, PERIOD)
    active = np.clip(np.floor((launches - START) / HOLD), 0, codes - 1).astype(int)
    delay = delays[active]
    rises = launches + delay
    if clock_stop is not None:
        rises = rises[rises < clock_stop]
    vectors = {
        "time": time,
        "v(in)": toggles(time, np.sort(np.concatenate([launches, launches + IN_HIGH])), supply),
        "v(out_even)": toggles(time, np.sort(np.concatenate([launches + stages[0], launches + stages[0] + IN_HIGH])),
                               supply),
        "v(pi_out)": toggles(time, np.sort(np.concatenate([launches + delay - stages[2],
                                                          launches + delay - stages[2] + IN_HIGH])), supply),
        "v(clk_r)": toggles(time, np.sort(np.concatenate([rises, rises + CLK_R_HIGH])), supply),
        "v(clk_f)": toggles(time, np.sort(np.concatenate([rises + SKEW_RISE, rises + CLK_R_HIGH + SKEW_FALL])),
                            supply, start=1),
    }
    return vectors, delays / PS


@pytest.mark.parametrize("steps, largest, smallest", [
    ([12, 30, 8, 12, 12, 45, 12, 5, 12], (45, 5), (5, 7)),
    ([12, 5, 12, 45, 12, 12, 8, 30, 12], (45, 3), (5, 1)),
    ([20, -7, 33, 12, 9], (33, 2), (-7, 1)),
])
def test_code_delays_of_a_synthetic_sweep(steps, largest, smallest):
    print(f"strobe sweep: in to clk_r 160 ps at code 0 (40, 55, 65 ps stages), then steps {steps} ps")
    vectors, expected = sweep_waves(steps)
    delays, figures = code_delays(vectors, START, HOLD, len(expected), 0.5)
    assert delays == pytest.approx(expected, abs=0.01)
    assert figures["code0_delay_ps"] == pytest.approx(160, abs=0.01)
    assert figures["dqs_range_ps"] == pytest.approx(sum(steps), abs=0.01)
    assert (figures["dqs_step_max_ps"], figures["dqs_step_max_code"]) == (pytest.approx(largest[0], abs=0.01), largest[1])
    assert (figures["dqs_step_min_ps"], figures["dqs_step_min_code"]) == (pytest.approx(smallest[0], abs=0.01), smallest[1])
    assert figures["dqs_step_mean_ps"] == pytest.approx(sum(steps) / len(steps), abs=0.01)
    assert figures["stage_in_to_out_even_ps"] == pytest.approx(40, abs=0.01)
    assert figures["stage_pi_ps"] == pytest.approx(55, abs=0.01)
    assert figures["stage_clk_buf_ps"] == pytest.approx(65, abs=0.01)
    assert figures["clk_buf_skew_rise_ps"] == pytest.approx(3, abs=0.01)
    assert figures["clk_buf_skew_fall_ps"] == pytest.approx(-2, abs=0.01)
    assert figures["clk_r_high_ps"] == pytest.approx(58, abs=0.01)
    assert figures["clk_f_high_ps"] == pytest.approx(125 - 58 + 3 + 2, abs=0.01)


def test_code_delays_past_two_periods():
    print("strobe sweep: a 270 ps path at code 0, more than two periods, unwraps to its whole delay")
    vectors, expected = sweep_waves([6, 14, 4, 6], stages_ps=(90, 100, 80))
    delays, figures = code_delays(vectors, START, HOLD, len(expected), 0.5)
    assert expected[0] == pytest.approx(270)
    assert delays == pytest.approx(expected, abs=0.01)
    assert figures["stage_clk_buf_ps"] == pytest.approx(80, abs=0.01)


def test_code_delays_at_the_supply_midpoint():
    print("strobe sweep: waves between 0 and 0.7 V measured at 0.35 V give the same delays")
    vectors, expected = sweep_waves([12, 30, 8], supply=0.7)
    delays, figures = code_delays(vectors, START, HOLD, len(expected), 0.35)
    assert delays == pytest.approx(expected, abs=0.01)
    assert figures["clk_r_high_ps"] == pytest.approx(58, abs=0.01)


def test_code_delays_missing_or_garbled_input_fails():
    print("strobe sweep: a missing vector, a NaN, a short vector, a stopped clock or a late first code must fail")
    vectors, expected = sweep_waves([12, 30, 8, 12])
    codes = len(expected)
    for name in ("v(clk_f)", "v(pi_out)", "time"):
        garbled = dict(vectors)
        del garbled[name]
        with pytest.raises(SweepError, match=rf"raw file lacks {re.escape(name)}$"):
            code_delays(garbled, START, HOLD, codes, 0.5)
    garbled = dict(vectors, **{"v(pi_out)": np.where(vectors["time"] > 2000 * PS, np.nan, vectors["v(pi_out)"])})
    with pytest.raises(SweepError, match=r"v\(pi_out\): value holds NaN"):
        code_delays(garbled, START, HOLD, codes, 0.5)
    garbled = dict(vectors, **{"v(in)": vectors["v(in)"][:-5]})
    with pytest.raises(SweepError, match=r"v\(in\): time has"):
        code_delays(garbled, START, HOLD, codes, 0.5)
    stopped, _ = sweep_waves([12, 30, 8, 12], clock_stop=START + 3 * HOLD)
    with pytest.raises(SweepError, match=r"missing clk_r edge at codes \[3, 4\]$"):
        code_delays(stopped, START, HOLD, codes, 0.5)
    with pytest.raises(SweepError, match="no in edge between 400 ps"):
        code_delays(vectors, 600 * PS, HOLD, codes, 0.5)
    with pytest.raises(SweepError, match="at least two codes"):
        code_delays(vectors, START, HOLD, 1, 0.5)


def test_main_prints_and_tables_the_sweep(tmp_path, monkeypatch, capsys):
    print("strobe sweep: the command line on an earlier run prints the figures, writes the table, fails a negative step")
    vectors, expected = sweep_waves([12, 30, 8, 12, 12, 45, 12, 5, 12], supply=0.7)
    monkeypatch.setattr(strobe_sweep.spice, "read_raw", lambda path: vectors)
    assert strobe_sweep.main(["--reuse", "--folder", str(tmp_path), "--codes", str(len(expected))]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "code0_delay_ps = 160.000" in printed
    assert "dqs_step_max_ps = 45.000 (code 5 to 6)" in printed
    assert "dqs_step_min_ps = 5.000 (code 7 to 8)" in printed
    assert "clk_buf_skew_fall_ps = -2.000" in printed
    rows = (tmp_path / "strobe_sweep.csv").read_text().splitlines()
    assert rows[0] == "code,delay_ps" and len(rows) == len(expected) + 1
    assert [float(row.split(",")[1]) for row in rows[1:]] == pytest.approx(expected, abs=0.01)

    vectors, expected = sweep_waves([20, -7, 33], supply=0.7)
    assert strobe_sweep.main(["--reuse", "--folder", str(tmp_path), "--codes", str(len(expected))]) == 1
    assert "not monotonic: 1 steps at or below zero" in capsys.readouterr().out
    monkeypatch.setattr(strobe_sweep.spice, "read_raw", lambda path: {"time": vectors["time"]})
    assert strobe_sweep.main(["--reuse", "--folder", str(tmp_path), "--codes", str(len(expected))]) == 1
    assert "strobe sweep: FAIL raw file lacks" in capsys.readouterr().out
