"""Receiver bench check"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from kouread import measure, spice
from kouread.prbs import prbs7

BENCH = spice.ROOT / "benches" / "rx_tb.sp"
RAW = "rx_tb.raw"

UI = 62.5e-12
FIRST_BOUNDARY = 507.5e-12
SETTLE_BITS = 16
PATTERN_BITS = 127
STROBE_START = 2e-9
STROBE_CYCLES = 48

ADDED_JITTER_BUDGET = 5e-12
DUTY_BUDGET = 1e-12

NEEDED = ("v(dq)", "v(vref)", "v(out)", "v(dqst)", "v(dqsc)", "v(sout)", "v(vdd)", "v(vddrx)", "i(vreceiver)")


class CheckError(ValueError):
    pass


def edges(time, wave, level):
    """Crossing times of wave through level in time order, with +1 for rising and -1 for falling."""
    rising = measure.crossings(time, wave, level, "rise")
    falling = measure.crossings(time, wave, level, "fall")
    times = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(rising.size, dtype=int), -np.ones(falling.size, dtype=int)])
    order = np.argsort(times, kind="stable")
    return times[order], directions[order]


def pair_delays(in_times, in_directions, out_times, out_directions):
    """Delay from every input crossing to its own output crossing, paired in order over the record."""
    if in_times.size == 0:
        raise CheckError("the input never crosses its threshold")
    if in_times.size != out_times.size:
        raise CheckError(f"{in_times.size} input crossings but {out_times.size} output crossings")
    wrong = np.flatnonzero(in_directions != out_directions)
    if wrong.size:
        raise CheckError(f"output crossing {wrong[0]} at {out_times[wrong[0]] * 1e12:.1f} ps goes the other way from its input")
    delays = out_times - in_times
    if np.any(delays <= 0):
        raise CheckError(f"an output crossing comes {-delays.min() * 1e12:.1f} ps before its input crossing")
    return delays


def spread(values):
    return float(np.max(values) - np.min(values))


def data_timing(time, dq, vref, out, level, bits, first_boundary=FIRST_BOUNDARY, ui=UI, settle=SETTLE_BITS, pattern=PATTERN_BITS):
    """Delays and bit-grid lateness of every DQ transition in the pattern window.

    Boundary k lies between bit k - 1 and bit k, and the window holds boundaries settle to
    settle + pattern - 1. Returns (delays, input lateness, output lateness), one entry a transition.
    """
    in_times, in_directions = edges(time, dq - vref, 0.0)
    out_times, out_directions = edges(time, out, level)
    delays = pair_delays(in_times, in_directions, out_times, out_directions)

    # Place each input crossing on the nearest bit boundary
    # A channel that lags the driver by half a UI or more lands on the wrong boundary and fails the pattern test below.
    boundary = np.rint((in_times - first_boundary) / ui).astype(int)
    inside = (boundary >= settle) & (boundary < settle + pattern)

    # Compare the window with the pattern sent
    bits = np.asarray(bits, dtype=int)
    if bits.size < settle + pattern:
        raise CheckError(f"{bits.size} bits sent for a window ending at bit {settle + pattern - 1}")
    expected = [k for k in range(settle, settle + pattern) if bits[k] != bits[k - 1]]
    expected_directions = [1 if bits[k] else -1 for k in expected]
    if boundary[inside].tolist() != expected or in_directions[inside].tolist() != expected_directions:
        raise CheckError(f"{np.count_nonzero(inside)} input crossings in the window do not follow the {len(expected)} transitions sent")

    grid = first_boundary + boundary[inside] * ui
    return delays[inside], in_times[inside] - grid, out_times[inside] - grid


def duty_error(time, wave, level, start=STROBE_START, cycles=STROBE_CYCLES):
    """Half of (mean high time less mean low time) over whole cycles from the first rise after start."""
    rising = measure.crossings(time, wave, level, "rise")
    falling = measure.crossings(time, wave, level, "fall")
    rising = rising[rising >= start]
    if rising.size < cycles + 1:
        raise CheckError(f"{rising.size} rising crossings after {start * 1e12:.0f} ps for {cycles} cycles")

    # Split each cycle at its one falling crossing
    high, low = [], []
    for cycle in range(cycles):
        fall = falling[(falling > rising[cycle]) & (falling < rising[cycle + 1])]
        if fall.size != 1:
            raise CheckError(f"cycle {cycle} from {rising[cycle] * 1e12:.1f} ps has {fall.size} falling crossings")
        high.append(fall[0] - rising[cycle])
        low.append(rising[cycle + 1] - fall[0])
    return (sum(high) - sum(low)) / 2 / cycles


def vector(vectors, name):
    if name not in vectors:
        raise CheckError(f"raw file lacks {name}")
    return np.real(np.asarray(vectors[name]))


def supply_level(wave, name):
    volts = float(np.median(wave))
    if not 0.3 < volts < 1.5:
        raise CheckError(f"{name} sits at {volts:.3f} V")
    return volts


def check(vectors):
    """Figures and failures of one receiver run."""
    time = vector(vectors, "time")
    wave = {name: vector(vectors, name) for name in NEEDED}
    vdd = supply_level(wave["v(vdd)"], "vdd")
    vddrx = supply_level(wave["v(vddrx)"], "vddrx")
    figures, failures = {}, []

    # Time every DQ transition of one PRBS7 period
    bits = prbs7(SETTLE_BITS + PATTERN_BITS)
    delays, in_late, out_late = data_timing(time, wave["v(dq)"], wave["v(vref)"], wave["v(out)"], vddrx / 2, bits)
    print(f"rx_check: {delays.size} DQ transitions paired in the PRBS7 window")
    figures["rx_transitions"] = delays.size
    figures["rx_delay_ps"] = float(np.mean(delays)) * 1e12
    figures["rx_added_jitter_ps"] = spread(delays) * 1e12
    figures["rx_delay_min_ps"] = float(np.min(delays)) * 1e12
    figures["rx_delay_max_ps"] = float(np.max(delays)) * 1e12
    figures["rx_in_ddj_ps"] = spread(in_late) * 1e12
    figures["rx_out_ddj_ps"] = spread(out_late) * 1e12

    # Measure duty error at the DQS receiver and at its input
    figures["rx_duty_error_ps"] = duty_error(time, wave["v(sout)"], vdd / 2) * 1e12
    figures["rx_in_duty_error_ps"] = duty_error(time, wave["v(dqst)"] - wave["v(dqsc)"], 0.0) * 1e12
    print(f"rx_check: duty error over {STROBE_CYCLES} strobe cycles from {STROBE_START * 1e9:g} ns")

    # Average the DQ receiver's power over the same PRBS7 period
    start = FIRST_BOUNDARY + SETTLE_BITS * UI
    stop = start + PATTERN_BITS * UI
    try:
        power = measure.average_power(time, wave["v(vddrx)"], wave["i(vreceiver)"], start, stop)
    except ValueError as error:
        raise CheckError(str(error)) from None
    figures["rx_power_mw"] = power * 1e3

    # Hold the block budgets
    if figures["rx_added_jitter_ps"] > ADDED_JITTER_BUDGET * 1e12:
        failures.append(f"added jitter {figures['rx_added_jitter_ps']:.2f} ps over the {ADDED_JITTER_BUDGET * 1e12:g} ps budget")
    if abs(figures["rx_duty_error_ps"]) > DUTY_BUDGET * 1e12:
        failures.append(f"duty error {figures['rx_duty_error_ps']:+.2f} ps beyond the {DUTY_BUDGET * 1e12:g} ps budget")
    return figures, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="run benches/rx_tb.sp and measure the receiver")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--raw", help="check this raw file instead of running the bench")
    arguments = parser.parse_args(argv)

    # Run the bench unless a raw file is given
    if arguments.raw:
        raw = Path(arguments.raw)
    else:
        corner = spice.corner_from_environment() or spice.corners()[arguments.corner]
        if arguments.wire is not None:
            corner = corner.with_params(wire=arguments.wire)
        folder = spice.ROOT / "build" / "bench" / f"rx_tb_{corner.name}"
        if arguments.wire is not None:
            folder = folder.with_name(folder.name + f"_wire{arguments.wire:g}")
        if "SIGNOFF_DIR" in os.environ:
            folder = Path(os.environ["SIGNOFF_DIR"])
        print(f"rx_check: running {BENCH.name} at {corner.name} in {folder}")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            spice.run(BENCH.read_text(), folder, corner, name=BENCH.stem)
        except spice.SimulationError as error:
            print(f"rx_check: FAIL {error}")
            return 1
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        print(f"rx_check: ngspice took {seconds:.1f} CPU seconds")
        raw = folder / RAW

    # Measure the waveforms
    print(f"rx_check: reading {raw}")
    try:
        figures, failures = check(spice.read_raw(raw))
    except (spice.SimulationError, OSError, ValueError) as error:
        print(f"rx_check: FAIL {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"rx_check: FAIL {failure}")
    print("rx_check: PASS" if not failures else f"rx_check: {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
