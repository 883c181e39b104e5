"""Receiver check tests."""

import numpy as np
import pytest

from kouread import rx_check
from kouread.prbs import prbs7
from kouread.rx_check import CheckError, check, data_timing, duty_error, main, pair_delays

PS = 1e-12
UI = rx_check.UI
EDGE = 10 * PS
STOP = 10000 * PS
VDD = 0.7
VDDQ = 0.5
BITS = [int(bit) for bit in prbs7(150)]
WINDOW = range(rx_check.SETTLE_BITS, rx_check.SETTLE_BITS + rx_check.PATTERN_BITS)


def steps(time, moments, levels):
    """Levels that change at the given moments through linear edges centred on them."""
    wave = np.full_like(time, float(levels[0]))
    for moment, before, after in zip(moments, levels[:-1], levels[1:]):
        wave += (after - before) * np.clip((time - moment) / EDGE + 0.5, 0, 1)
    return wave


def transitions(bits=BITS):
    """Boundary index and new bit of every transition in bits."""
    return [(k, bits[k]) for k in range(1, len(bits)) if bits[k] != bits[k - 1]]


def run_length(k):
    run = 1
    while k - 1 - run >= 0 and BITS[k - 1 - run] == BITS[k - 1]:
        run += 1
    return run


def receiver_run(lag=lambda k, bit: 20 * PS, delay=lambda k, bit: 25 * PS, high=62.5 * PS, drop=None, invert=False, bits=BITS):
    """Vectors of a synthetic receiver run with the given input lag and delay of each transition."""
    time = np.arange(0, STOP, 0.25 * PS)
    edges = transitions(bits)
    in_moments = [rx_check.FIRST_BOUNDARY + k * UI + lag(k, bit) for k, bit in edges]
    out_moments = [moment + delay(k, bit) for moment, (k, bit) in zip(in_moments, edges)]
    levels = [0] + [bit for _, bit in edges]
    out_levels = [1 - level for level in levels] if invert else list(levels)
    if drop is not None:
        del out_moments[drop:drop + 2]
        del out_levels[drop + 1:drop + 3]

    # Strobe from 500 ps, output high for the given time in each 125 ps cycle
    cycles = np.arange(500 * PS, STOP, 2 * UI)
    strobe_in = np.sort(np.concatenate([cycles, cycles + UI]))
    strobe_out = np.sort(np.concatenate([cycles + 30 * PS, cycles + 30 * PS + high]))

    return {
        "time": time,
        "v(dq)": VDDQ / 2 * steps(time, in_moments, levels),
        "v(vref)": np.full_like(time, VDDQ / 4),
        "v(out)": VDD * steps(time, out_moments, out_levels),
        "v(dqst)": VDDQ / 2 * steps(time, strobe_in, [0, 1] * (len(strobe_in) // 2) + [0]),
        "v(dqsc)": VDDQ / 2 * steps(time, strobe_in, [1, 0] * (len(strobe_in) // 2) + [1]),
        "v(sout)": VDD * steps(time, strobe_out, [0, 1] * (len(strobe_out) // 2) + [0]),
        "v(vdd)": np.full_like(time, VDD),
        "v(vddrx)": np.full_like(time, VDD),
        "i(vreceiver)": np.full_like(time, -1.2e-3),
    }


def write_raw(path, vectors):
    """An ngspice raw file holding the vectors, time first."""
    names = ["time"] + [name for name in vectors if name != "time"]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    header = ["Title: rx test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    header += [f"\t{number}\t{name}\t{'time' if name == 'time' else 'voltage'}" for number, name in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(data.tobytes())


# Known answers

def test_known_delay_spread_rising_and_falling():
    print("rx: rising 24 ps and falling 21 ps delay give 3 ps of added jitter")
    figures, failures = check(receiver_run(delay=lambda k, bit: (24 if bit else 21) * PS))
    assert failures == []
    assert figures["rx_transitions"] == 64
    assert figures["rx_delay_ps"] == pytest.approx(22.5, abs=1e-3)
    assert figures["rx_added_jitter_ps"] == pytest.approx(3.0, abs=1e-3)
    assert figures["rx_delay_min_ps"] == pytest.approx(21.0, abs=1e-3)
    assert figures["rx_delay_max_ps"] == pytest.approx(24.0, abs=1e-3)
    assert figures["rx_in_ddj_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["rx_out_ddj_ps"] == pytest.approx(3.0, abs=1e-3)


def test_constant_delay_adds_no_jitter():
    print("rx: a fixed 30 ps delay behind input ISI adds nothing")
    figures, _ = check(receiver_run(lag=lambda k, bit: (17 if run_length(k) == 1 else 21) * PS, delay=lambda k, bit: 30 * PS))
    assert figures["rx_added_jitter_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["rx_delay_ps"] == pytest.approx(30.0, abs=1e-3)
    assert figures["rx_in_ddj_ps"] == pytest.approx(4.0, abs=1e-3)
    assert figures["rx_out_ddj_ps"] == pytest.approx(4.0, abs=1e-3)


def test_equalizing_receiver_old_figure_negative_new_positive():
    print("rx: output spread below input spread, delay spread still positive")

    # Input crossings 4 ps early after a single bit, and the receiver takes back half of it
    figures, _ = check(receiver_run(lag=lambda k, bit: (17 if run_length(k) == 1 else 21) * PS,
                                    delay=lambda k, bit: (27 if run_length(k) == 1 else 25) * PS))
    assert figures["rx_in_ddj_ps"] == pytest.approx(4.0, abs=1e-3)
    assert figures["rx_out_ddj_ps"] == pytest.approx(2.0, abs=1e-3)
    assert figures["rx_out_ddj_ps"] - figures["rx_in_ddj_ps"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["rx_added_jitter_ps"] == pytest.approx(2.0, abs=1e-3)


def test_window_holds_exactly_one_pattern():
    print("rx: slow transitions just before and after the PRBS7 window")
    last = max(k for k, _ in transitions() if k < WINDOW.stop)
    after = min(k for k, _ in transitions() if k >= WINDOW.stop)
    before = max(k for k, _ in transitions() if k < WINDOW.start)
    slow = {after: 40 * PS, before: 40 * PS, last: 26 * PS}
    figures, _ = check(receiver_run(delay=lambda k, bit: slow.get(k, 25 * PS)))
    assert figures["rx_added_jitter_ps"] == pytest.approx(1.0, abs=1e-3)
    assert figures["rx_delay_max_ps"] == pytest.approx(26.0, abs=1e-3)


# Worst picks in both orders

@pytest.mark.parametrize("rise, fall", [(28, 22), (22, 28)])
def test_spread_same_whichever_edge_is_slower(rise, fall):
    print(f"rx: rising {rise} ps, falling {fall} ps")
    figures, _ = check(receiver_run(delay=lambda k, bit: (rise if bit else fall) * PS))
    assert figures["rx_added_jitter_ps"] == pytest.approx(6.0, abs=1e-3)
    assert figures["rx_delay_min_ps"] == pytest.approx(22.0, abs=1e-3)
    assert figures["rx_delay_max_ps"] == pytest.approx(28.0, abs=1e-3)


@pytest.mark.parametrize("first, last", [(31, 23), (23, 31)])
def test_extremes_found_at_either_end_of_the_window(first, last):
    print(f"rx: first transition {first} ps, last {last} ps")
    inside = [k for k, _ in transitions() if k in WINDOW]
    special = {inside[0]: first * PS, inside[-1]: last * PS}
    figures, _ = check(receiver_run(delay=lambda k, bit: special.get(k, 25 * PS)))
    assert figures["rx_delay_min_ps"] == pytest.approx(23.0, abs=1e-3)
    assert figures["rx_delay_max_ps"] == pytest.approx(31.0, abs=1e-3)
    assert figures["rx_added_jitter_ps"] == pytest.approx(8.0, abs=1e-3)


# Duty error and power

@pytest.mark.parametrize("high, expected", [(65.0, 2.5), (60.0, -2.5)])
def test_duty_error_sign(high, expected):
    print(f"rx: strobe output high {high} ps of 125 ps")
    figures, failures = check(receiver_run(high=high * PS))
    assert figures["rx_duty_error_ps"] == pytest.approx(expected, abs=1e-3)
    assert figures["rx_in_duty_error_ps"] == pytest.approx(0.0, abs=1e-3)
    assert any("duty error" in failure for failure in failures)


def test_duty_error_needs_whole_cycles():
    time = np.arange(0, 3000 * PS, 1 * PS)
    wave = steps(time, [2100 * PS, 2160 * PS, 2225 * PS], [0, 1, 0, 1])
    with pytest.raises(CheckError):
        duty_error(time, wave, 0.5, start=2000 * PS, cycles=2)


def test_power_is_averaged_over_the_pattern_only():
    print("rx: 1 mA inside the PRBS7 period, 5 mA outside")
    run = receiver_run()
    start = rx_check.FIRST_BOUNDARY + rx_check.SETTLE_BITS * UI
    stop = start + rx_check.PATTERN_BITS * UI
    inside = (run["time"] >= start) & (run["time"] <= stop)
    run["i(vreceiver)"] = np.where(inside, -1e-3, -5e-3)
    figures, _ = check(run)
    assert figures["rx_power_mw"] == pytest.approx(0.7, rel=1e-3)


# Pairing

def test_pairing_in_order():
    delays = pair_delays(np.array([1.0, 2.0, 3.0]), np.array([1, -1, 1]), np.array([1.5, 2.2, 3.9]), np.array([1, -1, 1]))
    assert delays == pytest.approx([0.5, 0.2, 0.9])


@pytest.mark.parametrize("outputs, directions", [
    ([1.5, 2.2], [1, -1]),
    ([1.5, 2.2, 3.9], [1, 1, 1]),
    ([0.5, 2.2, 3.9], [1, -1, 1]),
])
def test_pairing_rejects_mismatch(outputs, directions):
    with pytest.raises(CheckError):
        pair_delays(np.array([1.0, 2.0, 3.0]), np.array([1, -1, 1]), np.array(outputs), np.array(directions))


def test_dropped_output_pulse_fails():
    print("rx: receiver swallows one pulse")
    with pytest.raises(CheckError):
        check(receiver_run(drop=30))


def test_inverted_output_fails():
    print("rx: output inverted against the input")
    with pytest.raises(CheckError):
        check(receiver_run(invert=True))


def test_stimulus_off_the_pattern_fails():
    print("rx: one bit flipped inside a run of the input")
    middle = next(k for k in WINDOW if BITS[k - 1] == BITS[k] == BITS[k + 1])
    bits = list(BITS)
    bits[middle] = 1 - bits[middle]
    run = receiver_run(bits=bits)
    with pytest.raises(CheckError):
        data_timing(run["time"], run["v(dq)"], run["v(vref)"], run["v(out)"], VDD / 2, BITS)


def test_input_lagging_half_a_ui_fails():
    print("rx: input 35 ps behind the driver lands on the wrong boundary")
    with pytest.raises(CheckError):
        check(receiver_run(lag=lambda k, bit: 35 * PS))


def test_budgets_flag_large_jitter():
    figures, failures = check(receiver_run(delay=lambda k, bit: (30 if bit else 24) * PS))
    assert figures["rx_added_jitter_ps"] == pytest.approx(6.0, abs=1e-3)
    assert any("added jitter" in failure for failure in failures)


# Raw files

def test_raw_file_round_trip(tmp_path, capsys):
    print("rx: synthetic raw file through the command")
    path = tmp_path / "rx_tb.raw"
    write_raw(path, receiver_run(delay=lambda k, bit: (24 if bit else 21) * PS))
    assert main(["--raw", str(path)]) == 0
    output = capsys.readouterr().out
    assert "rx_added_jitter_ps = 3" in output
    assert "rx_check: PASS" in output


def test_missing_raw_file_fails(tmp_path, capsys):
    assert main(["--raw", str(tmp_path / "absent.raw")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_truncated_raw_file_fails(tmp_path, capsys):
    path = tmp_path / "rx_tb.raw"
    write_raw(path, receiver_run())
    path.write_bytes(path.read_bytes()[:-100000])
    assert main(["--raw", str(path)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_raw_file_without_header_fails(tmp_path, capsys):
    path = tmp_path / "rx_tb.raw"
    path.write_bytes(b"rx_delay_ps = 24.7\nrx_added_jitter_ps = 0.8\n")
    assert main(["--raw", str(path)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_raw_file_lacking_a_vector_fails(tmp_path, capsys):
    path = tmp_path / "rx_tb.raw"
    run = receiver_run()
    del run["i(vreceiver)"]
    write_raw(path, run)
    assert main(["--raw", str(path)]) == 1
    assert "i(vreceiver)" in capsys.readouterr().out


def test_raw_file_with_nan_fails(tmp_path, capsys):
    path = tmp_path / "rx_tb.raw"
    run = receiver_run()
    run["v(out)"][5000] = np.nan
    write_raw(path, run)
    assert main(["--raw", str(path)]) == 1
    assert "FAIL" in capsys.readouterr().out
