"""Scan table tests."""

import numpy as np
import pytest

from kouread.scan import interpolate_strobe, nearest_code, vref_code, vref_volts

PS = 1e-12


def tap_delays():
    # Unequal tap spans so a swapped or shifted tap shows
    return np.cumsum(np.arange(17) + 20.0) * PS


# Strobe interpolation

def test_interpolate_strobe_hits_every_tap():
    print("scan: strobe taps at codes 8t")
    taps = tap_delays()
    table = interpolate_strobe(taps)
    assert table.shape == (128,)
    assert table[0::8] == pytest.approx(taps[:16], abs=1e-18)


def test_interpolate_strobe_steps_linear_within_a_tap():
    print("scan: code 8t+p lies p/8 along the tap")
    taps = tap_delays()
    table = interpolate_strobe(taps)
    for tap in (0, 7, 14):
        for step in range(8):
            expected = taps[tap] + (taps[tap + 1] - taps[tap]) * step / 8
            assert table[8 * tap + step] == pytest.approx(expected, abs=1e-18)


def test_interpolate_strobe_last_span_ends_at_code_127():
    print("scan: last tap spans 7 steps")
    taps = tap_delays()
    table = interpolate_strobe(taps)
    assert table[127] == pytest.approx(taps[16], abs=1e-18)
    assert table[123] == pytest.approx(taps[15] + (taps[16] - taps[15]) * 3 / 7, abs=1e-18)
    assert np.all(np.diff(table) > 0)


@pytest.mark.parametrize("count", [0, 16, 18, 128])
def test_interpolate_strobe_rejects_wrong_length(count):
    print(f"scan: {count} tap delays must fail")
    with pytest.raises(ValueError):
        interpolate_strobe(np.linspace(100, 200, count) * PS)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_interpolate_strobe_rejects_non_finite(bad):
    print(f"scan: tap delay {bad} must fail")
    taps = tap_delays()
    taps[5] = bad
    with pytest.raises(ValueError):
        interpolate_strobe(taps)


def test_interpolate_strobe_rejects_two_dimensional():
    with pytest.raises(ValueError):
        interpolate_strobe(tap_delays().reshape(1, 17))


# Reference ladder

def test_vref_volts_ends_of_the_ladder():
    print("scan: vref code 0 and 63 at vddq 0.5")
    assert vref_volts(0, 0.5) == pytest.approx(0.5 * 1433 / 12000.25, rel=1e-9)
    assert vref_volts(0, 0.5) == pytest.approx(59.7e-3, abs=0.1e-3)
    assert vref_volts(63, 0.5) == pytest.approx(190.3e-3, abs=0.1e-3)


def test_vref_volts_step_and_supply_scaling():
    step = vref_volts(1, 0.5) - vref_volts(0, 0.5)
    assert step == pytest.approx(0.5 * 49.75 / 12000.25, rel=1e-9)
    assert vref_volts(40, 1.0) == pytest.approx(2 * vref_volts(40, 0.5), rel=1e-12)


def test_vref_code_round_trip():
    print("scan: every vref code maps back to itself")
    for code in range(64):
        assert vref_code(vref_volts(code, 0.5), 0.5) == code


def test_vref_code_nearest_on_either_side_of_a_midpoint():
    middle = 0.5 * (vref_volts(20, 0.5) + vref_volts(21, 0.5))
    assert vref_code(middle - 1e-6, 0.5) == 20
    assert vref_code(middle + 1e-6, 0.5) == 21
    assert vref_code(middle, 0.5) in (20, 21)


@pytest.mark.parametrize("target, code", [(0.0, 0), (-0.1, 0), (0.3, 63), (0.5, 63)])
def test_vref_code_clamps_out_of_range(target, code):
    print(f"scan: vref target {target} V clamps to {code}")
    assert vref_code(target, 0.5) == code


def test_vref_code_rejects_nan_target():
    print("scan: NaN vref target must fail")
    with pytest.raises(ValueError):
        vref_code(np.nan, 0.5)


# Nearest table code

def test_nearest_code_picks_closest_entry():
    table = [10.0, 20.0, 35.0, 50.0]
    assert nearest_code(table, 34.0) == 2
    assert nearest_code(table, 26.0) == 1
    assert nearest_code(table, -5.0) == 0
    assert nearest_code(table, 90.0) == 3


def test_nearest_code_rejects_empty_table():
    with pytest.raises(ValueError):
        nearest_code([], 1.0)


def test_nearest_code_rejects_nan():
    print("scan: NaN in table or target must fail")
    with pytest.raises(ValueError):
        nearest_code([10.0, np.nan, 30.0], 29.0)
    with pytest.raises(ValueError):
        nearest_code([10.0, 20.0, 30.0], np.nan)
