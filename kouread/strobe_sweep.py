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


def deck_timing(text):
    """First code change and code hold time, read from the deck's own sources."""
    low = re.search(r"(?m)^Vp0 \S+ 0 pulse\(0 \{vdd\} ([\d.]+)p 20p 20p ([\d.]+)p", text)
    first_one, width = float(low.group(1)) * 1e-12, float(low.group(2)) * 1e-12
    hold = width + 20e-12
    return first_one - hold, hold


def crossings(time, wave, level, rising=True):
    return measure.crossings(time, wave, level, "rise" if rising else "fall")


def first_after(edges, moment):
    later = edges[edges > moment]
    return later[0] if len(later) else np.nan


def main():
    parser = argparse.ArgumentParser(description="sweep the strobe code and time in to clk_r")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--codes", type=int, default=CODES, help="stop after this many codes (quick checks only)")
    parser.add_argument("--folder")
    parser.add_argument("--reuse", action="store_true", help="read the raw file of an earlier run in the folder")
    arguments = parser.parse_args()

    corner = spice.corners()[arguments.corner]
    if arguments.wire is not None:
        corner = corner.with_params(wire=arguments.wire)
    wire = corner.params.get("wire", 1.0)
    folder = Path(arguments.folder or spice.ROOT / "build" / "bench" / f"strobe_sweep_{corner.name}_w{wire:g}")
    text = DECK.read_text()
    start, hold = deck_timing(text)

    # Shorten the run for a partial sweep
    if arguments.codes < CODES:
        stop = start + arguments.codes * hold + 150e-12
        text = re.sub(r"(?m)^\.tran (\S+) \S+", lambda match: f".tran {match.group(1)} {stop * 1e12:.0f}p", text)

    if arguments.reuse:
        print(f"reading the earlier {DECK.name} run in {folder}", flush=True)
    else:
        print(f"running {DECK.name} at {corner.name}, wire {wire:g}, {arguments.codes} codes in {folder}", flush=True)
        spice.run(text, folder, corner, name=DECK.stem, minutes=40)
    waves = spice.read_raw(folder / f"{DECK.stem}.raw")
    time = np.real(waves["time"])
    half = corner.vdd / 2
    edges = {name: crossings(time, np.real(waves[f"v({name})"]), half) for name in ("in", "out_even", "out_odd", "pi_out", "clk_r")}
    falls = {name: crossings(time, np.real(waves[f"v({name})"]), half, rising=False) for name in ("clk_r", "clk_f")}
    rises_f = crossings(time, np.real(waves["v(clk_f)"]), half)

    # Pick the last clk_r edge of each code
    # An edge may still leave the clock buffer just after the next code arrives, since the code
    # lines lag their sources by two inverters.
    late = 15e-12
    launch = edges["in"]
    delays = np.full(arguments.codes, np.nan)
    for code in range(arguments.codes):
        begin, end = start + code * hold, start + (code + 1) * hold + late
        if code == 0:
            begin = 400e-12
        candidates = edges["clk_r"][(edges["clk_r"] > begin) & (edges["clk_r"] <= end)]
        if len(candidates):
            delays[code] = candidates[-1]
    if np.isnan(delays).any():
        print(f"missing clk_r edge at codes {np.nonzero(np.isnan(delays))[0].tolist()}")
        return 1

    # Time each stage at code 0
    settled = launch[(launch > 400e-12) & (launch < start - 2 * PERIOD)][-1]
    tap0 = first_after(edges["out_even"], settled)
    mixed = first_after(edges["pi_out"], tap0)
    clock = first_after(edges["clk_r"], mixed)
    skew_rise = [first_after(falls["clk_f"], edge - 20e-12) - edge for edge in edges["clk_r"] if 400e-12 < edge < start]
    skew_fall = [first_after(rises_f, edge - 20e-12) - edge for edge in falls["clk_r"] if 400e-12 < edge < start]
    high_r = [first_after(falls["clk_r"], edge) - edge for edge in edges["clk_r"] if 400e-12 < edge < start - PERIOD]
    high_f = [first_after(falls["clk_f"], edge) - edge for edge in rises_f if 400e-12 < edge < start - PERIOD]

    # Unwrap against the launching in edge
    # Each stage is shorter than a period, so their sum fixes the whole periods in the code-0 delay.
    reference = clock - settled
    residue = np.array([(edge - launch[launch < edge][-1]) % PERIOD for edge in delays])
    residue = residue + np.round((reference - residue[0]) / PERIOD) * PERIOD
    unwrapped = residue[0] + np.concatenate(([0.0], np.cumsum(np.mod(np.diff(residue) + PERIOD / 2, PERIOD) - PERIOD / 2)))
    delays_ps = unwrapped * 1e12

    steps = np.diff(delays_ps)
    table = folder / "strobe_sweep.csv"
    with table.open("w") as handle:
        handle.write("code,delay_ps\n")
        for code, value in enumerate(delays_ps):
            handle.write(f"{code},{value:.3f}\n")

    print(f"code0_delay_ps = {delays_ps[0]:.3f}")
    print(f"dqs_range_ps = {delays_ps[-1] - delays_ps[0]:.3f}")
    print(f"dqs_step_max_ps = {steps.max():.3f} (code {int(steps.argmax())} to {int(steps.argmax()) + 1})")
    print(f"dqs_step_min_ps = {steps.min():.3f} (code {int(steps.argmin())} to {int(steps.argmin()) + 1})")
    print(f"dqs_step_mean_ps = {steps.mean():.3f}")
    print(f"stage_in_to_out_even_ps = {(tap0 - settled) * 1e12:.3f}")
    print(f"stage_pi_ps = {(mixed - tap0) * 1e12:.3f}")
    print(f"stage_clk_buf_ps = {(clock - mixed) * 1e12:.3f}")
    print(f"clk_buf_skew_rise_ps = {np.median(skew_rise) * 1e12:.3f}")
    print(f"clk_buf_skew_fall_ps = {np.median(skew_fall) * 1e12:.3f}")
    print(f"clk_r_high_ps = {np.median(high_r) * 1e12:.3f}")
    print(f"clk_f_high_ps = {np.median(high_f) * 1e12:.3f}")
    print(f"table written to {table}")

    if not (steps > 0).all():
        print(f"not monotonic: {int((steps <= 0).sum())} steps at or below zero")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
