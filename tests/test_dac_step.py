"""DAC step bench measurement tests."""

import re

import numpy as np
import pytest

from kouread import prbs, spice

DECK = spice.ROOT / "benches" / "dac_step_tb.sp"
NS = 1e-9
MV = 1e-3
EDGES = {"mid_up": 30.01, "mid_down": 70.01, "full_up": 150.01, "full_down": 190.01}
LEVEL31 = 117.8 * MV
LEVEL0 = 56.7 * MV
LEVEL63 = 180.8 * MV


def control_block():
    text = DECK.read_text()
    start = text.index("\n.control")
    end = text.index("\n.endc", start) + len("\n.endc")
    return text[start:end]


def vref_points(settle, level32=LEVEL31 + 2.0 * MV, ripples=None, away=3 * MV):
    """vref through the bench's code sequence: after each measured edge it sits `away` off its new level for settle ns.

    ripples maps the time of a window's end, in ns, to a triangle of that peak to peak in its last 10 ns.
    """
    windows = [(0.0, 30.0, LEVEL31, None), (30.01, 70.0, level32, "mid_up"), (70.01, 110.0, LEVEL31, "mid_down"),
               (110.01, 150.0, LEVEL0, None), (150.01, 190.0, LEVEL63, "full_up"), (190.01, 230.0, LEVEL0, "full_down")]
    times, values = [], []
    for start, end, level, name in windows:
        times.append(start)
        if name is None:
            values.append(level)
        else:
            sign = 1 if name.endswith("down") else -1
            values.append(level + sign * away)
            times += [start + settle[name], start + settle[name] + 0.01]
            values += [level + sign * away, level]
        ripple = (ripples or {}).get(end)
        if ripple:
            for k in range(20):
                times.append(end - 10.0 + 0.5 * k + 0.25)
                values.append(level + (0.5 if k % 2 else -0.5) * ripple)
        times.append(end)
        values.append(level)
    return times, values


def measure(tmp_path, settle, node="vref", **changes):
    """The deck's own .control block run on a known vref, with its printed figures."""
    times, values = vref_points(settle, **changes)
    points = " ".join(f"{t:.4f}n {v:.7f}" for t, v in zip(times, values))
    deck = ["dac step measurement on a known vref", f"Vknown {node} 0 pwl({points})", f"Rknown {node} 0 1k",
            "Vpad pad 0 0.1", "Rpad pad 0 1k", ".tran 10p 230n 0 10p"]
    deck.append(control_block())
    deck.append(".end")
    log = spice.run("\n".join(deck) + "\n", tmp_path, spice.corners()["tt"], name="measure", cells=[])
    return spice.measures(log)


SLOW = {"mid_up": 5.0, "mid_down": 8.0, "full_up": 12.0, "full_down": 3.0}


def test_settle_reads_the_known_times(tmp_path):
    print("dac_step: vref 3 mV off its new level for 5, 8, 12 and 3 ns after the four edges")
    figures = measure(tmp_path, SLOW)
    for name, value in SLOW.items():
        assert figures[f"settle_{name}_ns"] == pytest.approx(value, abs=0.03)
    assert figures["settle_ns"] == pytest.approx(12.0, abs=0.03)


@pytest.mark.parametrize("slow", ["mid_up", "full_down"])
def test_settle_takes_the_worst_step_in_either_order(tmp_path, slow):
    print(f"dac_step: {slow} settles in 17 ns, the others in 4 ns")
    settle = {name: 17.0 if name == slow else 4.0 for name in EDGES}
    figures = measure(tmp_path, settle)
    assert figures["settle_ns"] == pytest.approx(17.0, abs=0.03)


def test_settle_ignores_an_offset_inside_half_a_step(tmp_path):
    print("dac_step: vref 0.8 mV off for 15 ns stays inside half of a 1.97 mV step")
    figures = measure(tmp_path, {name: 15.0 for name in EDGES}, away=0.8 * MV)
    assert figures["settle_ns"] < 0.05


def test_settle_of_a_step_that_never_settles_is_the_whole_window(tmp_path):
    print("dac_step: full_up stays 3 mV off until its window ends")
    figures = measure(tmp_path, {**SLOW, "full_up": 39.98})
    assert figures["settle_ns"] == pytest.approx(39.98, abs=0.03)


@pytest.mark.parametrize("mid, expected", [(2.0, 1.9698), (1.9, 1.9)])
def test_step_is_the_smaller_of_the_mid_scale_and_mean_steps(tmp_path, mid, expected):
    print(f"dac_step: mid-scale step {mid} mV against a mean step of 1.970 mV")
    figures = measure(tmp_path, SLOW, level32=LEVEL31 + mid * MV)
    assert figures["step_mv"] == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("first, last", [(0.6, 0.2), (0.2, 0.6)])
def test_ripple_takes_the_largest_window_in_either_order(tmp_path, first, last):
    print(f"dac_step: {first} mV of ripple at code 32 and {last} mV at the final code 0")
    figures = measure(tmp_path, SLOW, ripples={70.0: first * MV, 230.0: last * MV})
    assert figures["ripple_mv"] == pytest.approx(0.6, abs=0.01)


def test_a_dac_that_does_not_step_prints_no_figure(tmp_path):
    print("dac_step: vref lower at code 32 than at 31 must fail")
    with pytest.raises(spice.SimulationError):
        measure(tmp_path, SLOW, level32=LEVEL31 - 2.0 * MV)


def test_a_missing_vref_fails(tmp_path):
    print("dac_step: no vref node must fail")
    with pytest.raises(spice.SimulationError):
        measure(tmp_path, SLOW, node="dac_out")


def test_pad_pattern_is_prbs7():
    print("dac_step: the pad source holds one whole PRBS7 period at 62.5 ps a bit")
    text = DECK.read_text()
    source = re.search(r"(?ms)^Vdq dq_src 0 pwl\((.*?)\) r=0", text).group(1)
    numbers = source.replace("+", " ").split()
    times = np.array([float(word.rstrip("p")) for word in numbers[0::2]])
    levels = np.array([0.0 if word == "0" else 1.0 for word in numbers[1::2]])
    assert times[-1] == pytest.approx(127 * 62.5)
    assert levels[0] == levels[-1]
    centres = (np.arange(127) + 0.5) * 62.5
    bits = np.interp(centres, times, levels).astype(int)
    expected = prbs.prbs7(127 * 2)
    text_bits = "".join(map(str, bits))
    assert text_bits in "".join(map(str, expected))
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(127))
