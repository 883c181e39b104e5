"""Capture check tests."""

import numpy as np
import pytest

from kouread.capture_check import CheckError, check, crossings, group, prbs7, pulses
from kouread.prbs import prbs7 as reference_prbs7

PS = 1e-12
PERIOD = 125 * PS
EDGE = 10 * PS
BURST_STARTS = (300 * PS, 300 * PS + 16 * PERIOD + 1500 * PS)
STOP = BURST_STARTS[1] + 16 * PERIOD + 1000 * PS


def steps(time, moments, levels):
    """Logic levels that change at the given moments through linear edges centred on them."""
    wave = np.full_like(time, float(levels[0]))
    for moment, before, after in zip(moments, levels[:-1], levels[1:]):
        wave += (after - before) * np.clip((time - moment) / EDGE + 0.5, 0, 1)
    return wave


def toggles(time, moments, start=0):
    levels = [start]
    for _ in moments:
        levels.append(1 - levels[-1])
    return steps(time, moments, levels)


def capture_run(q_lead=100 * PS, flip=None, runt=None, drop_c2=None, drop_word=None, pin_flip=None, close_delay=0.0):
    """Vectors of a clean two-burst capture, with one optional fault."""
    time = np.arange(0, STOP, 1 * PS)
    sent = prbs7(64)
    clk_r, data, c2_0, c2_1, c4 = [], [], [], [], {0: [], 1: [], 2: [], 3: []}
    wstb, q_moments, q_words, close = [], [], [], []
    for burst, start in enumerate(BURST_STARTS):
        for cycle in range(16):
            edge = start + cycle * PERIOD
            clk_r += [edge, edge + PERIOD / 2]
            if (burst, cycle) != drop_c2:
                c2_0.append(edge + 20 * PS)
            c2_1.append(edge + PERIOD / 2 + 20 * PS)
            c4[2 * (cycle % 2)].append(edge + 20 * PS)
            c4[2 * (cycle % 2) + 1].append(edge + PERIOD / 2 + 20 * PS)
        for index in range(32):
            bit = sent[32 * burst + index]
            if 32 * burst + index == pin_flip:
                bit = 1 - bit
            data.append((start + index * PERIOD / 2 - PERIOD / 4, bit))
        for word in range(4):
            if (burst, word) == drop_word:
                continue
            moment = start + (4 * word + 4) * PERIOD
            wstb += [moment, moment + 80 * PS]
            bits = sent[(4 * burst + word) * 8:(4 * burst + word + 1) * 8]
            if (burst, word) == flip:
                bits = bits[:2] + [1 - bits[2]] + bits[3:]
            q_moments.append(moment - q_lead)
            q_words.append(bits)
        close += [start + 16.5 * PERIOD + close_delay, start + 16.5 * PERIOD + close_delay + 60 * PS]

    # Shorten one c4_2 high pulse to 85 percent of its two cycles
    if runt is not None:
        c4[2][runt] -= 0.3 * PERIOD

    vectors = {
        "time": time,
        "v(open)": steps(time, [100 * PS], [1, 0]),
        "v(clk_r)": toggles(time, clk_r),
        "v(clk_f)": toggles(time, clk_r, start=1),
        "v(inp)": steps(time, [m for m, _ in data], [0] + [b for _, b in data]),
        "v(inn)": steps(time, [m for m, _ in data], [1] + [1 - b for _, b in data]),
        "v(wstb)": toggles(time, wstb),
        "v(close)": toggles(time, close),
        "v(c2_0)": toggles(time, c2_0),
        "v(c2_1)": toggles(time, c2_1),
    }
    for phase in range(4):
        vectors[f"v(c4_{phase})"] = toggles(time, c4[phase])
    for bit in range(8):
        vectors[f"v(q{bit})"] = steps(time, q_moments, [0] + [word[bit] for word in q_words])
    return vectors


# Helpers

def test_prbs7_matches_the_project_generator():
    print("capture: bench PRBS7 against kouread.prbs")
    bits = prbs7(254)
    assert bits == list(reference_prbs7(254))
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 2.0, -1.0, 1.0])
    assert crossings(time, wave, 0.5, 1) == pytest.approx([0.25, 2.75])
    assert crossings(time, wave, 0.5, -1) == pytest.approx([1.5])


def test_crossings_reject_unequal_lengths():
    print("capture: time and wave of unequal length must fail")
    with pytest.raises(ValueError):
        crossings(np.arange(3.0), np.array([0.0, 1.0]), 0.5, 1)


def test_pulses_measure_high_and_low():
    time = np.arange(0, 1000) * PS
    widths = pulses(time, toggles(time, [100 * PS, 160 * PS, 400 * PS]), 0.5)
    assert widths / PS == pytest.approx([60, 240])


def test_group_splits_at_gaps():
    edges = np.array([0, 100, 200, 700, 800, 2000]) * PS
    bursts = group(edges, gap=300 * PS)
    assert [len(burst) for burst in bursts] == [3, 2, 1]
    assert group(np.array([])) == []


# Whole check

def test_check_clean_run_passes():
    print("capture: clean synthetic run")
    figures, failures = check(capture_run())
    assert failures == []
    assert figures["bursts"] == 2
    assert figures["strobe_period_ps"] == pytest.approx(125, abs=1e-6)
    assert figures["bench_bit_errors"] == 0
    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] == 64
    assert figures["wstb_edges"] == 8
    assert figures["wstb_min_width_ps"] == pytest.approx(80, abs=1e-6)
    assert figures["q_setup_to_wstb_ps"] == pytest.approx(100, abs=1e-6)
    assert figures["q_hold_after_wstb_ps"] == pytest.approx(400, abs=1e-6)
    assert figures["close_pulses"] == 2
    assert figures["close_min_width_ps"] == pytest.approx(60, abs=1e-6)
    assert figures["min_phase_pulse_ratio"] == pytest.approx(1.0, abs=1e-6)
    for burst in range(2):
        assert figures[f"divider_c2_edges_burst{burst}"] == 16
        assert figures[f"divider_c4_edges_burst{burst}"] == 16


def test_check_flags_a_flipped_word_bit():
    print("capture: one flipped q bit")
    figures, failures = check(capture_run(flip=(1, 2)))
    assert figures["bit_errors"] == 1
    assert any("1 bit errors" in failure for failure in failures)


def test_check_flags_a_wrong_bit_at_the_sampler_pins():
    print("capture: bit 40 at the pins inverted")
    figures, failures = check(capture_run(pin_flip=40))
    assert figures["bench_bit_errors"] == 1
    assert figures["bit_errors"] == 0
    assert any("sampler pins" in failure for failure in failures)


def test_check_flags_a_late_close():
    print("capture: close three cycles after the last fall")
    figures, failures = check(capture_run(close_delay=2.5 * PERIOD))
    assert any("no close within two cycles" in failure for failure in failures)


def test_check_flags_late_word_data():
    print("capture: q settles 5 ps before wstb")
    figures, failures = check(capture_run(q_lead=5 * PS))
    assert figures["q_setup_to_wstb_ps"] == pytest.approx(5, abs=1e-6)
    assert any("before wstb" in failure for failure in failures)


def test_check_flags_a_missing_divider_edge():
    print("capture: c2_0 misses one toggle")
    figures, failures = check(capture_run(drop_c2=(0, 7)))
    assert figures["divider_c2_edges_burst0"] == 15
    assert figures["divider_c2_edges_burst1"] == 16
    assert any("burst 0" in failure and "c2" in failure for failure in failures)


def test_check_flags_a_runt_phase_pulse():
    print("capture: c4_2 pulse at 85 percent")
    figures, failures = check(capture_run(runt=3))
    assert figures["min_phase_pulse_ratio"] == pytest.approx(0.85, abs=1e-6)
    assert figures["min_phase_pulse_ps"] == pytest.approx(125, abs=1e-6)
    assert any("runt" in failure for failure in failures)


def test_check_flags_a_missing_word_strobe():
    print("capture: burst 1 loses its last wstb")
    figures, failures = check(capture_run(drop_word=(1, 3)))
    assert figures["wstb_edges"] == 7
    assert figures["bits_compared"] == 56
    assert figures["bit_errors"] == 8
    assert any("8 bits not delivered" in failure for failure in failures)
    assert any("wstb edges per burst" in failure for failure in failures)


@pytest.mark.parametrize("name", ["v(q3)", "v(wstb)", "v(c4_1)", "time"])
def test_check_missing_vector_raises(name):
    print(f"capture: {name} missing must fail")
    vectors = capture_run()
    del vectors[name]
    with pytest.raises(CheckError):
        check(vectors)


def test_check_nan_word_bit_fails():
    print("capture: q2 all NaN must fail")
    vectors = capture_run()
    vectors["v(q2)"] = np.full_like(vectors["time"], np.nan)
    try:
        figures, failures = check(vectors)
    except CheckError:
        return
    assert failures


def test_check_flat_strobe_raises():
    vectors = capture_run()
    vectors["v(clk_r)"] = np.zeros_like(vectors["time"])
    with pytest.raises(CheckError):
        check(vectors)
