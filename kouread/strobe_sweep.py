"""Strobe delay over all 128 strobe codes at one corner."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from kouread import measure, spice

DECK = spice.ROOT / "benches" / "strobe_sweep_tb.sp"
PERIOD = 125e-12
CODES = 128


class SweepError(ValueError):
    pass


def deck_timing(text):
    """First code change and code hold time, read from the deck's own sources."""
    low = re.search(r"(?m)^Vp0 \S+ 0 pulse\(0 \{vdd\} ([\d.]+)p 20p 20p ([\d.]+)p", text)
    if low is None:
        raise SweepError("the deck has no Vp0 pulse source for the code LSB")
    first_one, width = float(low.group(1)) * 1e-12, float(low.group(2)) * 1e-12
    hold = width + 20e-12
    return first_one - hold, hold


def crossings(time, wave, level, rising=True):
    return measure.crossings(time, wave, level, "rise" if rising else "fall")


def first_after(edges, moment):
    later = edges[edges > moment]
    return later[0] if len(later) else np.nan


def median_ps(name, values):
    values = np.asarray(values, dtype=float)
    if not len(values) or not np.all(np.isfinite(values)):
        raise SweepError(f"{name} has no complete edge pair ahead of the first code change")
    return float(np.median(values)) * 1e12


def code_delays(waves, start, hold, codes, level):
    """Delay from the launching in edge to clk_r at every code (ps), and the sweep's figures.

    waves holds the raw vectors time, v(in), v(out_even), v(pi_out), v(clk_r) and v(clk_f).
    Code 0 holds until start and code i from start + i * hold for hold.
    """
    names = ("in", "out_even", "pi_out", "clk_r", "clk_f")
    missing = [f"v({name})" for name in names if f"v({name})" not in waves] + (["time"] if "time" not in waves else [])
    if missing:
        raise SweepError(f"raw file lacks {', '.join(missing)}")
    if codes < 2:
        raise SweepError(f"a sweep needs at least two codes, not {codes}")
    time = np.real(waves["time"])
    edges, falls = {}, {}
    for name in names:
        try:
            wave = np.real(waves[f"v({name})"])
            edges[name] = crossings(time, wave, level)
            falls[name] = crossings(time, wave, level, rising=False)
        except ValueError as error:
            raise SweepError(f"v({name}): {error}") from None
    rises_f = edges["clk_f"]

    # Pick the last clk_r edge of each code
    # An edge may still leave the clock buffer just after the next code arrives, since the code
    # lines lag their sources by two inverters.
    late = 15e-12
    launch = edges["in"]
    delays = np.full(codes, np.nan)
    for code in range(codes):
        begin, end = start + code * hold, start + (code + 1) * hold + late
        if code == 0:
            begin = 400e-12
        candidates = edges["clk_r"][(edges["clk_r"] > begin) & (edges["clk_r"] <= end)]
        if len(candidates):
            delays[code] = candidates[-1]
    if np.isnan(delays).any():
        raise SweepError(f"missing clk_r edge at codes {np.nonzero(np.isnan(delays))[0].tolist()}")

    # Time each stage at code 0
    ahead = launch[(launch > 400e-12) & (launch < start - 2 * PERIOD)]
    if not len(ahead):
        raise SweepError("no in edge between 400 ps and two periods before the first code change")
    settled = ahead[-1]
    tap0 = first_after(edges["out_even"], settled)
    mixed = first_after(edges["pi_out"], tap0)
    clock = first_after(edges["clk_r"], mixed)
    if np.isnan(clock):
        raise SweepError("the last in edge ahead of the first code change does not reach out_even, pi_out and clk_r")
    skew_rise = [first_after(falls["clk_f"], edge - 20e-12) - edge for edge in edges["clk_r"] if 400e-12 < edge < start]
    skew_fall = [first_after(rises_f, edge - 20e-12) - edge for edge in falls["clk_r"] if 400e-12 < edge < start]
    high_r = [first_after(falls["clk_r"], edge) - edge for edge in edges["clk_r"] if 400e-12 < edge < start - PERIOD]
    high_f = [first_after(falls["clk_f"], edge) - edge for edge in rises_f if 400e-12 < edge < start - PERIOD]

    # Unwrap against the launching in edge
    # Each stage is shorter than a period, so their sum fixes the whole periods in the code-0 delay.
    reference = clock - settled
    if (delays < launch[0]).any():
        raise SweepError("a clk_r edge comes ahead of the first in edge")
    residue = np.array([(edge - launch[launch < edge][-1]) % PERIOD for edge in delays])
    residue = residue + np.round((reference - residue[0]) / PERIOD) * PERIOD
    unwrapped = residue[0] + np.concatenate(([0.0], np.cumsum(np.mod(np.diff(residue) + PERIOD / 2, PERIOD) - PERIOD / 2)))
    delays_ps = unwrapped * 1e12

    steps = np.diff(delays_ps)
    figures = {
        "code0_delay_ps": delays_ps[0],
        "dqs_range_ps": delays_ps[-1] - delays_ps[0],
        "dqs_step_max_ps": steps.max(),
        "dqs_step_max_code": int(steps.argmax()),
        "dqs_step_min_ps": steps.min(),
        "dqs_step_min_code": int(steps.argmin()),
        "dqs_step_mean_ps": steps.mean(),
        "stage_in_to_out_even_ps": (tap0 - settled) * 1e12,
        "stage_pi_ps": (mixed - tap0) * 1e12,
        "stage_clk_buf_ps": (clock - mixed) * 1e12,
        "clk_buf_skew_rise_ps": median_ps("clk_f against the rising clk_r", skew_rise),
        "clk_buf_skew_fall_ps": median_ps("clk_f against the falling clk_r", skew_fall),
        "clk_r_high_ps": median_ps("clk_r", high_r),
        "clk_f_high_ps": median_ps("clk_f", high_f),
    }
    return delays_ps, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep the strobe code and time in to clk_r")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--codes", type=int, default=CODES, help="stop after this many codes (quick checks only)")
    parser.add_argument("--folder")
    parser.add_argument("--reuse", action="store_true", help="read the raw file of an earlier run in the folder")
    arguments = parser.parse_args(argv)

    corner = spice.corners()[arguments.corner]
    if arguments.wire is not None:
        corner = corner.with_params(wire=arguments.wire)
    wire = corner.params.get("wire", 1.0)
    folder = Path(arguments.folder or spice.ROOT / "build" / "bench" / f"strobe_sweep_{corner.name}_w{wire:g}")
    text = DECK.read_text()
    try:
        start, hold = deck_timing(text)
    except SweepError as error:
        print(f"strobe sweep: FAIL {error}")
        return 1

    # Shorten the run for a partial sweep
    if arguments.codes < CODES:
        stop = start + arguments.codes * hold + 150e-12
        text = re.sub(r"(?m)^\.tran (\S+) \S+", lambda match: f".tran {match.group(1)} {stop * 1e12:.0f}p", text)

    # Run the deck, or read an earlier run, and measure its waves
    try:
        if arguments.reuse:
            print(f"reading the earlier {DECK.name} run in {folder}", flush=True)
        else:
            print(f"running {DECK.name} at {corner.name}, wire {wire:g}, {arguments.codes} codes in {folder}", flush=True)
            spice.run(text, folder, corner, name=DECK.stem, minutes=40)
        waves = spice.read_raw(folder / f"{DECK.stem}.raw")
        delays_ps, figures = code_delays(waves, start, hold, arguments.codes, corner.vdd / 2)
    except (SweepError, spice.SimulationError, OSError) as error:
        print(f"strobe sweep: FAIL {error}")
        return 1

    table = folder / "strobe_sweep.csv"
    with table.open("w") as handle:
        handle.write("code,delay_ps\n")
        for code, value in enumerate(delays_ps):
            handle.write(f"{code},{value:.3f}\n")

    for name, value in figures.items():
        if name.endswith("_code"):
            continue
        code = figures.get(name.replace("_ps", "_code"))
        print(f"{name} = {value:.3f}" + (f" (code {code} to {code + 1})" if code is not None else ""))
    print(f"table written to {table}")

    steps = np.diff(delays_ps)
    if not (steps > 0).all():
        print(f"not monotonic: {int((steps <= 0).sum())} steps at or below zero")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
