"""Bias line check tests."""

import numpy as np
import pytest

from kouread import bias_check
from kouread.bias_check import CheckError, check, main, quiet_deck

PS = 1e-12
UI = bias_check.UI
STOP = 3000 * PS
FIRST_EDGE = 207.5 * PS
SWITCHES = (1510 * PS, 2320 * PS)
DELAY = 28 * PS
VDD = 0.7
VDDQ = 0.5
BIAS = 0.3


def edge_index(time):
    """Index of the strobe edge each instant belongs to, changing halfway between edges."""
    return np.floor((time - FIRST_EDGE) / UI + 0.5).astype(int)


def run(changes=None, switching=True, dip=0.0, drop=None):
    """Vectors of a synthetic bench run.

    The strobe pads cross at FIRST_EDGE + k UI, and the receiver output follows each edge k by
    DELAY plus changes[k] (in s). With switching, the DQ pad crosses VREF at SWITCHES and every
    bias node dips by dip (in V) at the first switch, decaying over 1 ns. With drop, the output
    skips the pulse that starts at that edge.
    """
    time = np.arange(0, STOP, 0.25 * PS)
    shift = np.full_like(time, DELAY)
    for edge, change in (changes or {}).items():
        shift[edge_index(time) == edge] += change
    pad = 0.1 * np.sin(np.pi * (time - FIRST_EDGE) / UI)
    out = VDD / 2 * (1 + np.sin(np.pi * (time - FIRST_EDGE - shift) / UI))
    if drop is not None:
        start = FIRST_EDGE + (drop - 0.5) * UI + DELAY
        out[(time > start) & (time < start + 2 * UI)] = VDD if drop % 2 else 0.0

    data = np.full_like(time, VDDQ / 2)
    bias = np.full_like(time, BIAS)
    if switching:
        data[(time > SWITCHES[0]) & (time < SWITCHES[1])] = 0.0
        after = time >= SWITCHES[0]
        bias[after] -= dip * np.exp(-(time[after] - SWITCHES[0]) / 1e-9)

    vectors = {"time": time, "v(pad_dqs_t)": VDDQ / 4 + pad / 2, "v(pad_dqs_c)": VDDQ / 4 - pad / 2,
               "v(dqs_out)": out, "v(vdd)": np.full_like(time, VDD), "v(pad_dq0)": data,
               "v(vref)": np.full_like(time, VDDQ / 4)}
    vectors.update({name: bias.copy() for name in bias_check.BIAS_NODES})
    return vectors


def quiet():
    return run(switching=False)


def write_raw(path, vectors):
    """An ngspice raw file holding the vectors, time first."""
    names = ["time"] + [name for name in vectors if name != "time"]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    header = ["Title: bias test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    header += [f"\t{number}\t{name}\t{'time' if name == 'time' else 'voltage'}" for number, name in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(data.tobytes())


# Known answers

def test_small_change_after_the_switching():
    print("bias: 0.3 ps later on the two edges after the first switch, 2 mV dip")
    figures, failures = check(quiet(), run({21: 0.3 * PS, 22: 0.2 * PS}, dip=2e-3))
    assert failures == []
    assert figures["dqs_delay_change_ps"] == pytest.approx(0.3, abs=0.01)
    assert figures["dqs_delay_change_floor_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["dqs_delay_ps"] == pytest.approx(28.0, abs=0.01)
    assert figures["bias_excursion_mv"] == pytest.approx(2.0, abs=0.01)

    # Edges 20 to 42: from one UI before the first switch to two UI before the end
    assert figures["dqs_edges_compared"] == 23


def test_large_change_is_reported_and_fails():
    print("bias: 5 ps earlier on the edge at the second switch")
    figures, failures = check(quiet(), run({34: -5 * PS}))
    assert figures["dqs_delay_change_ps"] == pytest.approx(5.0, abs=0.01)
    assert len(failures) == 1 and "budget" in failures[0]


def test_worst_change_is_the_largest_either_way():
    figures, _ = check(quiet(), run({23: 0.4 * PS, 36: -0.7 * PS}))
    assert figures["dqs_delay_change_ps"] == pytest.approx(0.7, abs=0.01)


def test_change_before_the_switching_is_the_floor():
    print("bias: a change well before the first switch is not counted as the DQ's")
    figures, failures = check(quiet(), run({5: 2 * PS, 30: 0.1 * PS}))
    assert failures == []
    assert figures["dqs_delay_change_ps"] == pytest.approx(0.1, abs=0.01)
    assert figures["dqs_delay_change_floor_ps"] == pytest.approx(2.0, abs=0.01)


def test_identical_runs_give_no_change():
    figures, _ = check(quiet(), run())
    assert figures["dqs_delay_change_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["bias_excursion_mv"] == pytest.approx(0.0, abs=1e-6)


# Missing edges and waves

@pytest.mark.parametrize("edge", [10, 25, 40])
def test_missing_output_edge_raises(edge):
    print(f"bias: the output misses edge {edge} in the switching run")
    with pytest.raises(CheckError):
        check(quiet(), run(drop=edge))


def test_missing_output_edge_in_the_quiet_run_raises():
    with pytest.raises(CheckError):
        check(run(switching=False, drop=30), run())


def test_output_the_other_way_raises():
    vectors = run()
    vectors["v(dqs_out)"] = VDD - vectors["v(dqs_out)"]
    with pytest.raises(CheckError):
        check(quiet(), vectors)


def test_strobe_edges_apart_between_runs_raise():
    vectors = run()
    vectors["time"] = vectors["time"] + 3 * PS
    with pytest.raises(CheckError, match="apart"):
        check(quiet(), vectors)


def test_quiet_run_that_switches_raises():
    with pytest.raises(CheckError, match="quiet run"):
        check(run(), run())


def test_switching_run_that_stays_quiet_raises():
    with pytest.raises(CheckError, match="both directions"):
        check(quiet(), quiet())


@pytest.mark.parametrize("name", ["v(dqs_out)", "v(pad_dqs_c)", "v(pad_dq0)", "v(far)", "time"])
def test_missing_vector_raises(name):
    vectors = run()
    del vectors[name]
    with pytest.raises(CheckError):
        check(quiet(), vectors)


def test_nan_in_a_wave_raises():
    vectors = run()
    vectors["v(ibias)"][4000] = np.nan
    with pytest.raises(CheckError, match="finite"):
        check(quiet(), vectors)


# Command and deck

def test_raw_files_through_the_command(tmp_path, capsys):
    print("bias: synthetic raw files through the command")
    write_raw(tmp_path / "quiet.raw", quiet())
    write_raw(tmp_path / "switching.raw", run({22: 0.5 * PS}, dip=1e-3))
    assert main(["--raw", str(tmp_path / "quiet.raw"), str(tmp_path / "switching.raw")]) == 0
    output = capsys.readouterr().out
    assert "dqs_delay_change_ps = 0.5" in output
    assert "bias_excursion_mv = 1" in output
    assert "bias_check: PASS" in output


def test_large_change_through_the_command_exits_non_zero(tmp_path, capsys):
    write_raw(tmp_path / "quiet.raw", quiet())
    write_raw(tmp_path / "switching.raw", run({22: 3 * PS}))
    assert main(["--raw", str(tmp_path / "quiet.raw"), str(tmp_path / "switching.raw")]) == 1
    output = capsys.readouterr().out
    assert "dqs_delay_change_ps = 3" in output
    assert "FAIL" in output


@pytest.mark.parametrize("content", [b"", b"dqs_delay_change_ps = 0.1\n", None])
def test_unreadable_raw_file_fails(tmp_path, capsys, content):
    write_raw(tmp_path / "quiet.raw", quiet())
    switching = tmp_path / "switching.raw"
    if content is None:
        write_raw(switching, run())
        switching.write_bytes(switching.read_bytes()[:-50000])
    else:
        switching.write_bytes(content)
    assert main(["--raw", str(tmp_path / "quiet.raw"), str(switching)]) == 1
    output = capsys.readouterr().out
    assert "FAIL" in output
    assert "dqs_delay_change_ps" not in output


def test_missing_raw_file_fails(tmp_path, capsys):
    assert main(["--raw", str(tmp_path / "absent.raw"), str(tmp_path / "absent.raw")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_quiet_deck_holds_the_data_still():
    text = bias_check.BENCH.read_text()
    held = quiet_deck(text)
    assert ".param switching=0" in held and ".param switching=1" not in held
    assert held.replace(".param switching=0", ".param switching=1") == text
    with pytest.raises(CheckError):
        quiet_deck(held)
