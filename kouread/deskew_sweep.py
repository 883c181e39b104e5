"""Deskew code sweep"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from kouread import measure, spice

DECK = spice.ROOT / "benches" / "deskew_tb.sp"
SLOT = 580e-12
CODES = 32


class SweepError(ValueError):
    pass


def crossings(time, wave, level):
    """Rising and falling crossing times of wave through level, interpolated."""
    try:
        return measure.crossings(time, wave, level, "rise"), measure.crossings(time, wave, level, "fall")
    except ValueError as error:
        raise SweepError(str(error)) from None


def first_after(times, start, stop):
    found = times[(times > start) & (times < stop)]
    if found.size == 0:
        raise SweepError(f"no crossing between {start * 1e12:.1f} ps and {stop * 1e12:.1f} ps")
    return found[0]


def nearest(times, moment):
    if times.size == 0:
        raise SweepError("no crossing on the complement")
    return times[np.argmin(np.abs(times - moment))]


def slot_figures(waves, level, slot=SLOT, codes=CODES):
    """Per code: rise and fall delay, 1-UI pulse width at in and out, and the out/outb skew.

    Every slot holds two rising and two falling input edges: the wide pulse gives the
    delays and the narrow one the pulse width.
    """
    time = waves["time"]
    in_rise, in_fall = crossings(time, waves["in"], level)
    out_rise, out_fall = crossings(time, waves["out"], level)
    outb_rise, outb_fall = crossings(time, waves["outb"], level)
    rows = []
    for code in range(codes):
        start, stop = code * slot, (code + 1) * slot
        rises = in_rise[(in_rise > start) & (in_rise < stop)]
        falls = in_fall[(in_fall > start) & (in_fall < stop)]
        if rises.size != 2 or falls.size != 2:
            raise SweepError(f"code {code}: expected two input pulses, found {rises.size} rising and {falls.size} falling edges")

        # Delays of the wide pulse
        rise_out = first_after(out_rise, rises[0], stop)
        fall_out = first_after(out_fall, falls[0], stop)

        # Narrow pulse width, searched after the wide pulse has left the output
        narrow_rise = first_after(out_rise, max(rises[1], fall_out), stop)
        narrow_fall = first_after(out_fall, narrow_rise, stop)

        # Crossing skew, outb against out
        skew = max(abs(nearest(outb_fall, rise_out) - rise_out), abs(nearest(outb_rise, fall_out) - fall_out))
        rows.append(
            {
                "code": code,
                "rise_ps": (rise_out - rises[0]) * 1e12,
                "fall_ps": (fall_out - falls[0]) * 1e12,
                "width_in_ps": (falls[1] - rises[1]) * 1e12,
                "width_out_ps": (narrow_fall - narrow_rise) * 1e12,
                "skew_ps": skew * 1e12,
            }
        )
    for row in rows:
        row["delay_ps"] = 0.5 * (row["rise_ps"] + row["fall_ps"])
    return rows


def sweep_rows(waves, level):
    """Rows of the committed deck's 32 codes, after its first slot, which only settles the bench."""
    rows = slot_figures(waves, level, codes=CODES + 1)[1:]
    for code, row in enumerate(rows):
        row["code"] = code
    return rows


def summary(rows):
    """Range, steps and distortion; every figure takes the worse of the two edges."""
    rise = np.array([row["rise_ps"] for row in rows])
    fall = np.array([row["fall_ps"] for row in rows])
    steps = np.concatenate([np.diff(rise), np.diff(fall)])
    distortion = np.array([row["width_out_ps"] - row["width_in_ps"] for row in rows])
    return {
        "deskew_range_ps": min(rise[-1] - rise[0], fall[-1] - fall[0]),
        "deskew_step_max_ps": steps.max(),
        "deskew_step_min_ps": steps.min(),
        "deskew_code0_delay_ps": rows[0]["delay_ps"],
        "deskew_code31_delay_ps": rows[-1]["delay_ps"],
        "deskew_pulse_distortion_max_ps": distortion[np.argmax(np.abs(distortion))],
        "deskew_pulse_distortion_code31_ps": distortion[-1],
        "deskew_skew_max_ps": max(row["skew_ps"] for row in rows),
    }


def write_table(rows, path):
    names = ["code", "delay_ps", "rise_ps", "fall_ps", "width_out_ps", "skew_ps"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in rows:
            writer.writerow([row["code"]] + [f"{row[name]:.3f}" for name in names[1:]])


def main():
    parser = argparse.ArgumentParser(description="step all 32 deskew codes in one transient")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--folder")
    arguments = parser.parse_args()

    corner = spice.corner_from_environment() or spice.corners()[arguments.corner]
    if arguments.wire is not None:
        corner = corner.with_params(wire=arguments.wire)
    wire = corner.params.get("wire", 1.0)
    folder = Path(arguments.folder or spice.ROOT / "build" / "bench" / f"deskew_sweep_{corner.name}_wire{wire:g}")

    # Run the deck
    print(f"deskew sweep: {corner.name}, wire {wire:g}, in {folder}", flush=True)
    spice.run(DECK.read_text(), folder, corner, name="deskew_tb")
    raw = spice.read_raw(folder / "deskew_tb.raw")
    waves = {"time": raw["time"]}
    for net in ("in", "out", "outb"):
        waves[net] = raw.get(f"v({net})", raw.get(net))
        if waves[net] is None:
            print(f"deskew sweep failed: {net} is missing from the raw file", file=sys.stderr)
            return 1

    # Measure every code
    level = 0.5 * corner.vdd
    try:
        rows = sweep_rows(waves, level)
    except SweepError as error:
        print(f"deskew sweep failed: {error}", file=sys.stderr)
        return 1
    write_table(rows, folder / "deskew_delay.csv")
    print(f"table: {folder / 'deskew_delay.csv'}")

    figures = summary(rows)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")

    if figures["deskew_step_min_ps"] <= 0:
        print("deskew sweep failed: a step is not positive", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
