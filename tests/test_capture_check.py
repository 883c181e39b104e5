"""Capture check tests."""

import numpy as np
import pytest

from kouread import capture_check
from kouread.capture_check import CheckError, check, clock_to_data, crossings, flop_margins, group, prbs7, pulses, transitions
from kouread.liberty import Flop, Table
from kouread.prbs import prbs7 as reference_prbs7

PS = 1e-12
PERIOD = 125 * PS
EDGE = 10 * PS
BURST_STARTS = (300 * PS, 300 * PS + 16 * PERIOD + 1500 * PS)
SHORT_START = BURST_STARTS[1] + 16 * PERIOD + 1500 * PS
FREEZE = SHORT_START + 10 * PERIOD + 160 * PS
AFTER_FREEZE = FREEZE + 250 * PS
STOP = AFTER_FREEZE + 4 * PERIOD + 300 * PS
SLEWS = np.array([5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0])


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


def flat(value):
    return Table(SLEWS, SLEWS, np.full((len(SLEWS), len(SLEWS)), float(value)))


def flop(setup_rise=10.0, setup_fall=6.0, hold_rise=3.0, hold_fall=5.0):
    """A flop whose setup and hold do not depend on slew, in ps."""
    return Flop("tt", 0.5, 0.5, {"rise": flat(setup_rise), "fall": flat(setup_fall)},
                {"rise": flat(hold_rise), "fall": flat(hold_fall)})


def capture_run(q_lead=100 * PS, flip=None, runt=None, drop_c2=None, drop_word=None, pin_flip=None, close_delay=0.0,
                fw_lead=100 * PS, fw_word=0, short_words=2, short_close=False, frozen=True, sampler_delay=40 * PS,
                late_delay=60 * PS):
    """Vectors of a clean capture (two full bursts and a short one), with one optional fault.

    dr and df toggle sampler_delay after every rising edge of their clock, and the late copy
    follows c4_3 by late_delay. With the defaults the closest data change comes 40 ps before a
    late edge and 20 ps after the c4_0, c4_2 and c2_1 edges.
    """
    time = np.arange(0, STOP, 1 * PS)
    sent = prbs7(64)
    clk_r, data, c2_0, c2_1, c4 = [], [], [], [], {0: [], 1: [], 2: [], 3: []}
    dr, df = [], []
    wstb, q_moments, q_words, close, fw_moments, fw_levels = [], [], [], [], [], []
    for burst, start in enumerate(BURST_STARTS):
        for cycle in range(16):
            edge = start + cycle * PERIOD
            clk_r += [edge, edge + PERIOD / 2]
            if (burst, cycle) != drop_c2:
                c2_0.append(edge + 20 * PS)
            c2_1.append(edge + PERIOD / 2 + 20 * PS)
            c4[2 * (cycle % 2)].append(edge + 20 * PS)
            c4[2 * (cycle % 2) + 1].append(edge + PERIOD / 2 + 20 * PS)
            dr.append(edge + sampler_delay)
            df.append(edge + PERIOD / 2 + sampler_delay)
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
            fw_moments.append(moment - fw_lead)
            fw_levels.append(int(word == fw_word))
        close += [start + 16.5 * PERIOD + close_delay, start + 16.5 * PERIOD + close_delay + 60 * PS]

    # Short burst of 10 cycles, then 4 cycles after the falling gate_en
    for cycle in range(10):
        edge = SHORT_START + cycle * PERIOD
        clk_r += [edge, edge + PERIOD / 2]
        c2_0.append(edge + 20 * PS)
        c2_1.append(edge + PERIOD / 2 + 20 * PS)
    for word in range(short_words):
        moment = SHORT_START + (4 * word + 4) * PERIOD
        wstb += [moment, moment + 80 * PS]
    if short_close:
        close += [SHORT_START + 11 * PERIOD, SHORT_START + 11 * PERIOD + 60 * PS]
    for cycle in range(4):
        edge = AFTER_FREEZE + cycle * PERIOD
        clk_r += [edge, edge + PERIOD / 2]
        if not frozen:
            c2_0.append(edge + 20 * PS)

    # Shorten one c4_2 high pulse to 85 percent of its two cycles
    if runt is not None:
        c4[2][runt] -= 0.3 * PERIOD

    opens = [100 * PS, BURST_STARTS[1] - 300 * PS, SHORT_START - 300 * PS]
    gate = []
    for open_end, end in zip(opens, [BURST_STARTS[0] + 16 * PERIOD + 500 * PS, BURST_STARTS[1] + 16 * PERIOD + 500 * PS, FREEZE]):
        gate += [open_end - 60 * PS, end]
    vectors = {
        "time": time,
        "v(open)": toggles(time, [t for end in opens for t in (end - 40 * PS, end)]),
        "v(gate_en)": toggles(time, gate),
        "v(clk_r)": toggles(time, clk_r),
        "v(clk_f)": toggles(time, clk_r, start=1),
        "v(inp)": steps(time, [m for m, _ in data], [0] + [b for _, b in data]),
        "v(inn)": steps(time, [m for m, _ in data], [1] + [1 - b for _, b in data]),
        "v(wstb)": toggles(time, wstb),
        "v(close)": toggles(time, close),
        "v(c2_0)": toggles(time, c2_0),
        "v(c2_1)": toggles(time, c2_1),
        "v(fw)": steps(time, fw_moments, [0] + fw_levels),
    }
    for phase in range(4):
        vectors[f"v(c4_{phase})"] = toggles(time, c4[phase])
    # The far slice's demux sees the phases through the byte's route, here with no delay
    for name in ("c2_0", "c2_1", "c4_0", "c4_1", "c4_2", "c4_3"):
        vectors[f"v({name}_far)"] = vectors[f"v({name})"]
    vectors["v(dr)"] = toggles(time, dr)
    vectors["v(df)"] = toggles(time, df)
    vectors["v(xdemux.late)"] = toggles(time, [moment + late_delay for moment in c4[3]])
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


def test_transitions_give_slew_and_direction():
    print("capture: a 10 ps ramp has an 8 ps 10-90 slew, a 40 ps ramp 32 ps")
    time = np.arange(0, 1000) * PS
    wave = np.clip((time - 200 * PS) / (10 * PS) + 0.5, 0, 1) - np.clip((time - 600 * PS) / (40 * PS) + 0.5, 0, 1)
    found = transitions(time, wave, 1.0)
    assert [direction for _, direction, _ in found] == [1, -1]
    assert found[0][0] / PS == pytest.approx(200, abs=0.01)
    assert found[0][2] / PS == pytest.approx(8, abs=0.01)
    assert found[1][2] / PS == pytest.approx(32, abs=0.01)


def test_transitions_reject_a_runt():
    print("capture: an edge that stops at 70 percent must fail")
    time = np.arange(0, 1000) * PS
    wave = 0.7 * np.clip((time - 200 * PS) / (10 * PS) + 0.5, 0, 1)
    with pytest.raises(CheckError):
        transitions(time, wave, 1.0)


@pytest.mark.parametrize("setup_rise, setup_fall, hold_rise, hold_fall", [(10, 6, 3, 5), (6, 10, 5, 3)])
def test_flop_margins_use_the_table_of_each_edge(setup_rise, setup_fall, hold_rise, hold_fall):
    print(f"capture: setup {setup_rise}/{setup_fall} ps, hold {hold_rise}/{hold_fall} ps for rise/fall")
    model = flop(setup_rise, setup_fall, hold_rise, hold_fall)
    edges = [(100 * PS, 1, 20 * PS), (400 * PS, -1, 20 * PS), (700 * PS, 1, 20 * PS), (1300 * PS, -1, 20 * PS)]
    strobes = [(300 * PS, 20 * PS), (1000 * PS, 20 * PS)]

    # Rising data 200 ps before the first strobe, falling 100 ps after it
    setup, hold = flop_margins(edges, strobes[:1], model)
    assert setup / PS == pytest.approx(200 - setup_rise)
    assert hold / PS == pytest.approx(100 - hold_fall)

    # The worst of both strobes: rising 300 ps before the second, falling 300 ps after it
    setup, hold = flop_margins(edges, strobes, model)
    assert setup / PS == pytest.approx(min(200 - setup_rise, 300 - setup_rise))
    assert hold / PS == pytest.approx(min(100 - hold_fall, 300 - hold_fall))


def test_flop_margins_fail_outside_the_tables():
    print("capture: a 400 ps data slew lies outside the Liberty table")
    with pytest.raises(CheckError):
        flop_margins([(100 * PS, 1, 400 * PS)], [(300 * PS, 20 * PS)], flop())


# Whole check

def test_check_clean_run_passes():
    print("capture: clean synthetic run")
    figures, failures = check(capture_run(), flop())
    assert failures == []
    assert figures["bursts"] == 2
    assert figures["strobe_period_ps"] == pytest.approx(125, abs=1e-6)
    assert figures["bench_bit_errors"] == 0
    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] == 64
    assert figures["fw_errors"] == 0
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


def test_check_margins_against_the_flop():
    print("capture: q and fw lead wstb by 100 ps and change again 400 ps after it")
    figures, _ = check(capture_run(), flop(setup_rise=10, setup_fall=6, hold_rise=3, hold_fall=5))
    assert figures["q_setup_margin_ps"] == pytest.approx(90, abs=0.01)
    assert figures["q_hold_margin_ps"] == pytest.approx(395, abs=0.01)
    assert figures["fw_setup_margin_ps"] == pytest.approx(90, abs=0.01)
    assert figures["fw_hold_margin_ps"] == pytest.approx(395, abs=0.01)
    assert figures["wstb_slew_ps"] == pytest.approx(8, abs=0.01)
    assert figures["q_slew_ps"] == pytest.approx(8, abs=0.01)

    # Swap the rise and fall figures: fw's hold now follows the falling edge after word 0
    figures, _ = check(capture_run(), flop(setup_rise=6, setup_fall=10, hold_rise=5, hold_fall=3))
    assert figures["q_setup_margin_ps"] == pytest.approx(90, abs=0.01)
    assert figures["fw_setup_margin_ps"] == pytest.approx(90, abs=0.01)
    assert figures["fw_hold_margin_ps"] == pytest.approx(397, abs=0.01)


def test_check_flags_a_setup_miss():
    print("capture: q settles 8 ps before wstb against a 10 ps setup")
    figures, failures = check(capture_run(q_lead=8 * PS), flop())
    assert figures["q_setup_margin_ps"] == pytest.approx(-2, abs=0.01)
    assert any("q misses the FIFO flop" in failure for failure in failures)


def test_check_flags_a_late_first_word_flag():
    print("capture: fw settles 4 ps before wstb")
    figures, failures = check(capture_run(fw_lead=4 * PS), flop())
    assert figures["fw_setup_margin_ps"] < 0
    assert figures["q_setup_margin_ps"] > 0
    assert any("fw misses the FIFO flop" in failure for failure in failures)


def test_check_flags_a_flag_on_the_wrong_word():
    print("capture: fw high beside the third word")
    figures, failures = check(capture_run(fw_word=2), flop())
    assert figures["fw_errors"] == 4
    assert any("fw wrong" in failure for failure in failures)


def test_check_flags_a_flipped_word_bit():
    print("capture: one flipped q bit")
    figures, failures = check(capture_run(flip=(1, 2)), flop())
    assert figures["bit_errors"] == 1
    assert any("1 bit errors" in failure for failure in failures)


def test_check_flags_a_wrong_bit_at_the_sampler_pins():
    print("capture: bit 40 at the pins inverted")
    figures, failures = check(capture_run(pin_flip=40), flop())
    assert figures["bench_bit_errors"] == 1
    assert figures["bit_errors"] == 0
    assert any("sampler pins" in failure for failure in failures)


def test_check_flags_a_late_close():
    print("capture: close three cycles after the last fall")
    figures, failures = check(capture_run(close_delay=2.5 * PERIOD), flop())
    assert any("no close within two cycles" in failure for failure in failures)


def test_check_flags_late_word_data():
    print("capture: q settles 5 ps before wstb")
    figures, failures = check(capture_run(q_lead=5 * PS), flop())
    assert figures["q_setup_to_wstb_ps"] == pytest.approx(5, abs=1e-6)
    assert any("before wstb" in failure for failure in failures)


def test_check_flags_a_missing_divider_edge():
    print("capture: c2_0 misses one toggle")
    figures, failures = check(capture_run(drop_c2=(0, 7)), flop())
    assert figures["divider_c2_edges_burst0"] == 15
    assert figures["divider_c2_edges_burst1"] == 16
    assert any("burst 0" in failure and "c2" in failure for failure in failures)


def test_check_flags_a_runt_phase_pulse():
    print("capture: c4_2 pulse at 85 percent")
    figures, failures = check(capture_run(runt=3), flop())
    assert figures["min_phase_pulse_ratio"] == pytest.approx(0.85, abs=1e-6)
    assert figures["min_phase_pulse_ps"] == pytest.approx(125, abs=1e-6)
    assert any("runt" in failure for failure in failures)


def test_check_flags_a_missing_word_strobe():
    print("capture: burst 1 loses its last wstb")
    figures, failures = check(capture_run(drop_word=(1, 3)), flop())
    assert figures["wstb_edges"] == 7
    assert figures["bits_compared"] == 56
    assert figures["bit_errors"] == 8
    assert figures["fw_errors"] == 1
    assert any("8 bits not delivered" in failure for failure in failures)
    assert any("wstb edges per burst" in failure for failure in failures)


# Demux clock placement

def test_clock_to_data_takes_the_closest_change_each_side():
    print("capture: changes at 0, 100 and 300 ps, clock edges at 60 and 290 ps")
    before, after = clock_to_data(np.array([60, 290]) * PS, np.array([0, 100, 300]) * PS)
    assert before / PS == pytest.approx(60)
    assert after / PS == pytest.approx(10)
    before, after = clock_to_data(np.array([10]) * PS, np.array([]))
    assert before == np.inf and after == np.inf


def test_check_places_the_demux_clocks():
    print("capture: data 40 ps before the late edge and 20 ps after c4_0, c4_2 and c2_1")
    figures, failures = check(capture_run(), flop())
    assert figures["demux_data_before_ps"] == pytest.approx(40, abs=0.01)
    assert figures["demux_data_after_ps"] == pytest.approx(20, abs=0.01)
    assert failures == []


def test_check_flags_a_late_copy_on_the_next_bit():
    print("capture: the late copy 140 ps after c4_3 rises 5 ps before df changes")
    figures, failures = check(capture_run(late_delay=140 * PS), flop())
    assert figures["demux_data_after_ps"] == pytest.approx(5, abs=0.01)
    assert figures["demux_data_before_ps"] == pytest.approx(42.5, abs=0.01)
    assert any("xdemux.late rises 5.0 ps before" in failure for failure in failures)


def test_check_flags_a_phase_on_a_slow_sampler():
    print("capture: dr and df 75 ps after their clocks, so c4_1, c4_3 and c2_0 rise 7.5 ps after they change")
    figures, failures = check(capture_run(sampler_delay=75 * PS, late_delay=100 * PS), flop())
    assert figures["demux_data_before_ps"] == pytest.approx(7.5, abs=0.01)
    assert figures["demux_data_after_ps"] == pytest.approx(55, abs=0.01)
    assert any("c4_1_far rises 7.5 ps after" in failure for failure in failures)
    assert not any("xdemux.late" in failure for failure in failures)


def test_check_fails_when_the_samplers_never_switch():
    print("capture: dr and df flat, so no demux clock edge can be placed")
    vectors = capture_run()
    vectors["v(dr)"] = np.zeros_like(vectors["time"])
    vectors["v(df)"] = np.zeros_like(vectors["time"])
    figures, failures = check(vectors, flop())
    assert figures["demux_data_before_ps"] == 0.0
    assert any("demux timing is not measured" in failure for failure in failures)


# Short burst and freeze

def test_check_short_burst_and_freeze():
    print("capture: a 10-cycle burst gives two words, no close, and nothing moves after the freeze")
    figures, failures = check(capture_run(), flop())
    assert figures["short_burst_words"] == 2
    assert figures["short_burst_close_pulses"] == 0
    assert figures["freeze_strobe_cycles"] == 4
    assert figures["freeze_divider_edges"] == 0
    assert failures == []


def test_check_flags_a_word_strobe_from_the_freeze():
    print("capture: a third word strobe in the short burst")
    figures, failures = check(capture_run(short_words=3), flop())
    assert figures["short_burst_words"] == 3
    assert any("short burst gives 3" in failure for failure in failures)


def test_check_flags_a_close_in_the_short_burst():
    figures, failures = check(capture_run(short_close=True), flop())
    assert figures["short_burst_close_pulses"] == 1
    assert figures["close_pulses"] == 2
    assert any("close fires" in failure for failure in failures)


def test_check_flags_a_divider_that_runs_after_the_freeze():
    print("capture: c2_0 keeps toggling after the falling gate_en")
    figures, failures = check(capture_run(frozen=False), flop())
    assert figures["freeze_divider_edges"] == 4
    assert any("after the falling gate_en" in failure for failure in failures)


# Bad input

@pytest.mark.parametrize("name", ["v(q3)", "v(wstb)", "v(c4_1)", "v(fw)", "v(gate_en)", "v(dr)", "v(xdemux.late)", "time"])
def test_check_missing_vector_raises(name):
    print(f"capture: {name} missing must fail")
    vectors = capture_run()
    del vectors[name]
    with pytest.raises(CheckError):
        check(vectors, flop())


def test_check_nan_word_bit_fails():
    print("capture: q2 all NaN must fail, naming q2")
    vectors = capture_run()
    vectors["v(q2)"] = np.full_like(vectors["time"], np.nan)
    with pytest.raises(CheckError, match=r"^v\(q2\) holds NaN or infinite values$"):
        check(vectors, flop())
    vectors["v(fw)"] = np.where(vectors["time"] > 900 * PS, np.inf, vectors["v(fw)"])
    with pytest.raises(CheckError, match=r"^v\(fw\), v\(q2\) hold NaN or infinite values$"):
        check(vectors, flop())


def flat_q():
    vectors = capture_run()
    for bit in range(8):
        vectors[f"v(q{bit})"] = np.zeros_like(vectors["time"])
    return vectors


def test_check_leaves_out_the_margins_of_a_flat_q(capsys):
    print("capture: q never switches, so its margins and settling are left out and the run fails")
    figures, failures = check(flat_q(), flop())
    printed = capsys.readouterr().out
    for name in ("q_setup_margin_ps", "q_hold_margin_ps", "q_slew_ps", "q_setup_to_wstb_ps"):
        assert name not in figures
        assert f"capture_check: {name} not measured" in printed
    assert figures["fw_setup_margin_ps"] == pytest.approx(90, abs=0.01)
    assert figures["fw_hold_margin_ps"] == pytest.approx(395, abs=0.01)
    assert "q has no edge before a word strobe, so its setup margin is not measured" in failures
    assert "q has no edge after a word strobe, so its hold margin is not measured" in failures
    assert "q7..q0 never change before a word strobe, so their settling is not measured" in failures


def test_main_prints_no_figure_for_an_unmeasured_margin(monkeypatch, capsys, tmp_path):
    print("capture: the command line prints no margin of a flat q and exits 1")
    vectors = flat_q()
    raw = tmp_path / "capture_tb.raw"
    monkeypatch.setattr(capture_check.liberty, "fifo_flop", lambda process: flop())
    monkeypatch.setattr(capture_check.liberty, "library_path", lambda process: tmp_path / f"flop_{process}.lib")
    monkeypatch.setattr(capture_check.spice, "read_raw", lambda path: vectors if path == raw else {})
    assert capture_check.main(["--raw", str(raw), "--process", "tt"]) == 1
    printed = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in printed if " = " in line]
    assert "fw_setup_margin_ps" in names and "fw_hold_margin_ps" in names and "bit_errors" in names
    assert not {"q_setup_margin_ps", "q_hold_margin_ps", "q_slew_ps", "q_setup_to_wstb_ps"} & set(names)
    assert "capture_check: FAIL q has no edge before a word strobe, so its setup margin is not measured" in printed
    assert "capture_check: FAIL q has no edge after a word strobe, so its hold margin is not measured" in printed
    assert printed[-1] == "capture_check: 4 failures"


def test_check_flat_strobe_raises():
    vectors = capture_run()
    vectors["v(clk_r)"] = np.zeros_like(vectors["time"])
    with pytest.raises(CheckError):
        check(vectors, flop())


def test_check_needs_three_open_pulses():
    print("capture: a run with only two open pulses must fail")
    vectors = capture_run()
    time = vectors["time"]
    vectors["v(open)"] = np.where(time < SHORT_START - 500 * PS, vectors["v(open)"], 0.0)
    with pytest.raises(CheckError):
        check(vectors, flop())
