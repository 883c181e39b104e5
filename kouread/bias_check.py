"""Byte bias line check"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from kouread import spice
from kouread.rx_check import edges

BENCH = spice.ROOT / "benches" / "bias_tb.sp"
RAW = "bias_tb.raw"
SWITCHING = re.compile(r"(?m)^\.param switching=1[ \t]*$")

UI = 62.5e-12
DELAY_CHANGE_BUDGET = 1e-12

# Strobe edges of the two runs must line up to this before their delays are compared
PAD_TOLERANCE = 1e-12

# A strobe output crossing further than this from its pad crossing belongs to another edge
LONGEST_DELAY = 2 * UI

# Strobe edges closer than this to the record's end may lack their output crossing
END_MARGIN = 2 * UI

STROBE_PAD = ("v(pad_dqs_t)", "v(pad_dqs_c)")
STROBE_OUT = "v(dqs_out)"
DATA_PAD = ("v(pad_dq0)", "v(vref)")
BIAS_NODES = ("v(ibias)", "v(left3)", "v(left5)", "v(left7)", "v(far)",
              "v(right3)", "v(right5)", "v(right7)", "v(right9)")


class CheckError(ValueError):
    pass


def say(text):
    print(f"bias_check: {text}", flush=True)


def vector(vectors, name):
    if name not in vectors:
        raise CheckError(f"raw file lacks {name}")
    wave = np.real(np.asarray(vectors[name]))
    if wave.ndim != 1 or wave.size < 2 or not np.all(np.isfinite(wave)):
        raise CheckError(f"{name} is not a finite record")
    return wave


def record_time(vectors):
    time = vector(vectors, "time")
    if np.any(np.diff(time) <= 0):
        raise CheckError("time does not increase")
    return time


def data_switches(vectors):
    """DQ pad crossings of VREF in one run."""
    time = record_time(vectors)
    pad, reference = (vector(vectors, name) for name in DATA_PAD)
    times, _ = edges(time, pad - reference, 0.0)
    return times


def strobe_delays(vectors):
    """Every DQS pad crossing and the receiver's delay from it to its own output crossing."""
    time = record_time(vectors)
    true, complement = (vector(vectors, name) for name in STROBE_PAD)
    out = vector(vectors, STROBE_OUT)
    level = float(np.median(vector(vectors, "v(vdd)"))) / 2
    pad_times, pad_directions = edges(time, true - complement, 0.0)
    out_times, out_directions = edges(time, out, level)

    # Leave out the edges whose output may fall past the end
    keep = pad_times < time[-1] - END_MARGIN
    pad_times, pad_directions = pad_times[keep], pad_directions[keep]
    if pad_times.size < 2:
        raise CheckError(f"the strobe pads cross {pad_times.size} times")

    # Pair each pad crossing with the first output crossing after it
    index = np.searchsorted(out_times, pad_times, side="right")
    if np.any(index >= out_times.size):
        missing = pad_times[np.argmax(index >= out_times.size)]
        raise CheckError(f"the strobe edge at {missing * 1e12:.1f} ps has no output crossing")
    if np.any(np.diff(index) != 1):
        at = pad_times[1:][np.argmax(np.diff(index) != 1)]
        raise CheckError(f"the strobe output crossings do not follow the pad edges one for one near {at * 1e12:.1f} ps")
    wrong = np.flatnonzero(out_directions[index] != pad_directions)
    if wrong.size:
        raise CheckError(f"the strobe output crossing after {pad_times[wrong[0]] * 1e12:.1f} ps goes the other way")
    delays = out_times[index] - pad_times
    if np.any(delays > LONGEST_DELAY):
        at = pad_times[np.argmax(delays > LONGEST_DELAY)]
        raise CheckError(f"the strobe edge at {at * 1e12:.1f} ps has no output crossing within {LONGEST_DELAY * 1e12:g} ps")
    return pad_times, delays


def delay_changes(quiet, switching):
    """Delay of every strobe edge in the switching run less that of the quiet run's same edge."""
    quiet_times, quiet_delays = quiet
    switching_times, switching_delays = switching
    if quiet_times.size != switching_times.size:
        raise CheckError(f"{quiet_times.size} strobe edges in the quiet run but {switching_times.size} in the switching run")
    apart = np.abs(quiet_times - switching_times)
    if np.max(apart) > PAD_TOLERANCE:
        raise CheckError(f"the strobe pad edges of the two runs lie up to {np.max(apart) * 1e12:.2f} ps apart")
    return switching_times, switching_delays - quiet_delays


def excursion(quiet, switching, start):
    """Largest departure of any bias node from the quiet run's same node and time after start, and the node."""
    quiet_time, switching_time = record_time(quiet), record_time(switching)
    inside = switching_time >= start
    if not np.any(inside):
        raise CheckError(f"the switching run ends before {start * 1e12:.1f} ps")
    worst, node = -1.0, None
    for name in BIAS_NODES:
        reference = np.interp(switching_time[inside], quiet_time, vector(quiet, name))
        departure = float(np.max(np.abs(vector(switching, name)[inside] - reference)))
        if departure > worst:
            worst, node = departure, name
    return worst, node


def check(quiet, switching):
    """Figures and failures of a quiet and a switching run."""
    figures, failures = {}, []

    # Find the DQ switching, both ways, and none in the quiet run
    switches = data_switches(switching)
    if switches.size < 2:
        raise CheckError(f"the DQ pad crosses VREF {switches.size} times in the switching run, so both directions are not seen")
    if data_switches(quiet).size:
        raise CheckError("the DQ pad crosses VREF in the quiet run")
    say(f"{switches.size} DQ switches from {switches[0] * 1e9:.3f} to {switches[-1] * 1e9:.3f} ns")

    # Compare strobe delays edge by edge
    quiet_edges = strobe_delays(quiet)
    times, changes = delay_changes(quiet_edges, strobe_delays(switching))
    near = times >= switches[0] - UI
    if not np.any(near):
        raise CheckError("no strobe edge follows the DQ switching")
    worst = np.argmax(np.abs(changes) * near)
    figures["dqs_delay_ps"] = float(np.mean(quiet_edges[1])) * 1e12
    figures["dqs_edges_compared"] = int(np.count_nonzero(near))
    figures["dqs_delay_change_ps"] = float(abs(changes[worst])) * 1e12
    if np.any(~near):
        figures["dqs_delay_change_floor_ps"] = float(np.max(np.abs(changes[~near]))) * 1e12
    say(f"worst strobe edge at {times[worst] * 1e9:.4f} ns, {changes[worst] * 1e12:+.3f} ps against the quiet run")

    # Measure the bias line against the quiet run
    departure, node = excursion(quiet, switching, switches[0] - UI)
    figures["bias_excursion_mv"] = departure * 1e3
    say(f"largest bias excursion on {node}")

    if figures["dqs_delay_change_ps"] > DELAY_CHANGE_BUDGET * 1e12:
        failures.append(f"strobe delay change {figures['dqs_delay_change_ps']:.3f} ps over the {DELAY_CHANGE_BUDGET * 1e12:g} ps budget")
    return figures, failures


def quiet_deck(text):
    """The bench with its DQ held at ones."""
    if len(SWITCHING.findall(text)) != 1:
        raise CheckError(f"{BENCH.name} needs exactly one '.param switching=1' line")
    return SWITCHING.sub(".param switching=0", text)


def run_bench(folder, corner):
    """Quiet and switching runs of the bench in their own folders, each one ngspice thread."""
    text = BENCH.read_text()
    decks = {"quiet": quiet_deck(text), "switching": text}
    raws = {}
    for name, deck in decks.items():
        say(f"running {BENCH.name} {name} at {corner.name}, wire {corner.params.get('wire', 1.0):g}, in {folder / name}")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.run(deck, folder / name, corner, name=BENCH.stem, minutes=10)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        say(f"{name} run took {seconds:.1f} CPU seconds")
        raws[name] = folder / name / RAW
    return raws["quiet"], raws["switching"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="run benches/bias_tb.sp quiet and switching and compare the strobe delays")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--raw", nargs=2, metavar=("QUIET", "SWITCHING"), help="check these raw files instead of running the bench")
    arguments = parser.parse_args(argv)

    # Run the bench unless raw files are given
    if arguments.raw:
        quiet_raw, switching_raw = (Path(path) for path in arguments.raw)
    else:
        corner = spice.corner_from_environment() or spice.corners()[arguments.corner]
        if arguments.wire is not None:
            corner = corner.with_params(wire=arguments.wire)
        folder = spice.ROOT / "build" / "bench" / f"bias_tb_{corner.name}"
        if arguments.wire is not None:
            folder = folder.with_name(folder.name + f"_wire{arguments.wire:g}")
        if "SIGNOFF_DIR" in os.environ:
            folder = Path(os.environ["SIGNOFF_DIR"])
        try:
            quiet_raw, switching_raw = run_bench(folder, corner)
        except (spice.SimulationError, CheckError) as error:
            say(f"FAIL {error}")
            return 1

    # Measure the waveforms
    say(f"reading {quiet_raw} and {switching_raw}")
    try:
        figures, failures = check(spice.read_raw(quiet_raw), spice.read_raw(switching_raw))
    except (spice.SimulationError, OSError, ValueError) as error:
        say(f"FAIL {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        say(f"FAIL {failure}")
    say("PASS" if not failures else f"{len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
