"""Transistor margin scan."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import blocks, lane, liberty, spice
from .model import params as model_params
from .model.link import Link

STROBE_TOP = 127
PARALLEL_DECKS = 2
SAME_FILES = ("header.spice", "cells.spice", "lane.sp")

# Every sampling edge moves with the strobe code by the same delay, so the moves of one run
# may differ only by the simulator's time step and supply coupling.
EDGE_SPREAD_LIMIT = 5e-12


class ScanError(RuntimeError):
    pass


def say(text):
    print(f"scan: {text}", flush=True)


@dataclass
class Point:
    label: str
    side: str
    code: int
    shift_ps: float
    predicted_ps: float

    @property
    def inside(self):
        return self.predicted_ps >= 0


@dataclass
class Outcome:
    point: Point
    bit_errors: int = None
    bits_compared: int = None
    measured_shift_ps: float = None
    setup_ps: float = None
    hold_ps: float = None
    cpu_min: float = None
    problem: str = ""

    @property
    def agrees(self):
        if self.bit_errors is None:
            return False
        return (self.bit_errors == 0) == self.point.inside


# Code picking

def strobe_delays(codes, delays):
    """Delay of every code over the table's own span, interpolated, as (first code, delays in ps)."""
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if codes.ndim != 1 or delays.shape != codes.shape or codes.size < 2:
        raise ScanError(f"strobe table needs two or more code and delay pairs, got {codes.size} codes and {delays.size} delays")
    if not np.issubdtype(codes.dtype, np.integer) or np.any(np.diff(codes) <= 0):
        raise ScanError(f"strobe table codes {codes.tolist()} are not rising integers")
    if codes[0] < 0 or codes[-1] > STROBE_TOP:
        raise ScanError(f"strobe table codes {codes[0]} to {codes[-1]} lie outside 0 to {STROBE_TOP}")
    if not np.all(np.isfinite(delays)):
        raise ScanError("strobe table holds a delay that is not finite")
    steps = np.diff(delays)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ScanError("strobe table is not monotonic, so no code gives a single edge shift")
    every = np.arange(codes[0], codes[-1] + 1)
    return int(codes[0]), np.interp(every, codes, delays)


def pick_side(first, delays, trained, margin_ps, step, side):
    """The last code whose shift stays inside the margin and the code one step beyond it."""
    index = trained - first
    code = trained
    while True:
        following = code + step
        if not 0 <= following - first < len(delays):
            reach = abs(delays[code - first] - delays[index])
            raise ScanError(f"{side} side: the strobe table ends at code {code}, {reach:.2f} ps from code {trained}, "
                            f"short of the {margin_ps:.2f} ps margin and one step beyond it")
        if abs(delays[following - first] - delays[index]) > margin_ps:
            return code, following
        code = following


def pick_points(codes, delays, trained, setup_ps, hold_ps):
    """Four strobe codes: the setup margin and one step beyond, the hold margin and one step beyond.

    An earlier sampling edge moves toward the bit before it and eats the setup margin, a later one
    eats the hold margin. The code step that makes the edge earlier comes from the table's slope.
    """
    first, every = strobe_delays(codes, delays)
    if isinstance(trained, bool) or not isinstance(trained, (int, np.integer)) or not 0 <= trained - first < len(every):
        raise ScanError(f"trained strobe code {trained!r} lies outside the table's codes {first} to {first + len(every) - 1}")
    for name, value in (("setup", setup_ps), ("hold", hold_ps)):
        if not np.isfinite(value) or value <= 0:
            raise ScanError(f"{name} margin {value!r} ps is not positive, so the trained code is already outside it")
    earlier = 1 if every[-1] < every[0] else -1
    points = []
    for side, margin, step in (("setup", setup_ps, earlier), ("hold", hold_ps, -earlier)):
        at, beyond = pick_side(first, every, int(trained), margin, step, side)
        for label, code in ((side, at), (f"{side}+1", beyond)):
            shift = float(every[code - first] - every[trained - first])
            points.append(Point(label, side, int(code), shift, margin - abs(shift)))
    return points, earlier


def direction_text(earlier):
    lower, higher = ("lower", "higher") if earlier < 0 else ("higher", "lower")
    return (f"A {lower} strobe code moves the sampling edge earlier, toward the bit before it, and eats the setup "
            f"margin. A {higher} code moves it later, toward the bit after it, and eats the hold margin.")


# Deck measurements

def edge_shift(base_edges, moved_edges):
    """Median move of the sampling edges from the base run to a moved run, in s."""
    base = np.asarray(base_edges, dtype=float)
    moved = np.asarray(moved_edges, dtype=float)
    if base.ndim != 1 or moved.ndim != 1 or base.size == 0:
        raise ValueError("edge shift needs two non-empty lists of sampling edges")
    if base.size != moved.size:
        raise ValueError(f"{base.size} sampling edges in the base run but {moved.size} in the moved run")
    if not np.all(np.isfinite(base)) or not np.all(np.isfinite(moved)):
        raise ValueError("a sampling edge is not finite")
    moves = moved - base
    if np.ptp(moves) > EDGE_SPREAD_LIMIT:
        raise ValueError(f"edge moves spread over {np.ptp(moves) * 1e12:.1f} ps, so the edges do not pair up")
    return float(np.median(moves))


def direction_problem(outcome, base_setup_ps, base_hold_ps):
    """Why a run does not move the way its side says, or an empty text."""
    point = outcome.point
    if point.shift_ps == 0:
        return ""
    wanted = "earlier" if point.side == "setup" else "later"
    if np.sign(outcome.measured_shift_ps) != np.sign(point.shift_ps) or (outcome.measured_shift_ps < 0) != (wanted == "earlier"):
        return f"{point.label}: the edge moved {outcome.measured_shift_ps:+.2f} ps in the deck, not {wanted}"
    if point.side == "setup" and not outcome.setup_ps < base_setup_ps:
        return f"{point.label}: setup margin {outcome.setup_ps:.2f} ps did not shrink from {base_setup_ps:.2f} ps"
    if point.side == "hold" and not outcome.hold_ps < base_hold_ps:
        return f"{point.label}: hold margin {outcome.hold_ps:.2f} ps did not shrink from {base_hold_ps:.2f} ps"
    return ""


def measure_point(outcome, run, base_edges, setup_s, hold_s):
    figures = lane.lane_figures(run, setup_s, hold_s)
    outcome.bit_errors = int(figures["bit_errors"])
    outcome.bits_compared = int(figures["bits_compared"])
    if "margin_setup_ps" not in figures:
        raise ValueError("the deck gave no sampling margins")
    outcome.setup_ps = float(figures["margin_setup_ps"])
    outcome.hold_ps = float(figures["margin_hold_ps"])
    outcome.measured_shift_ps = edge_shift(base_edges, lane.strobe_edges(run)) * 1e12


def same_circuits(base, folder):
    """Names of the deck files that differ from the base run's."""
    return [name for name in SAME_FILES if (Path(base) / name).read_bytes() != (Path(folder) / name).read_bytes()]


def circuit_text():
    return spice.cell_netlist() + lane.DECK.read_text()


def run_deck(corner, folder, codes, timing, reach, gate_delay):
    started = lane.cpu_seconds()
    lane.simulate(corner, folder, codes, timing, reach, gate_delay)
    return (lane.cpu_seconds() - started) / 60


# Report

def number(value, digits=2, sign=False):
    if value is None:
        return "not measured"
    return f"{value:+.{digits}f}" if sign else f"{value:.{digits}f}"


def scan_table(base, outcomes):
    """Markdown table: the trained code first, then each moved code."""
    head = ["point", "strobe code", "shift from table (ps)", "shift in deck (ps)", "predicted", "predicted margin (ps)",
            "bit errors", "bits compared", "setup margin (ps)", "hold margin (ps)", "result", "deck CPU (min)"]
    rows = [["trained", str(base.point.code), number(0.0, sign=True), number(0.0, sign=True), "inside", "",
             str(base.bit_errors), str(base.bits_compared), number(base.setup_ps), number(base.hold_ps),
             "base", number(base.cpu_min, 1)]]
    for outcome in outcomes:
        point = outcome.point
        if outcome.bit_errors is None:
            result = "not measured"
        else:
            result = "agrees" if outcome.agrees else "disagrees"
        rows.append([point.label, str(point.code), number(point.shift_ps, sign=True),
                     number(outcome.measured_shift_ps, sign=True), "inside" if point.inside else "outside",
                     number(point.predicted_ps, sign=True),
                     "not measured" if outcome.bit_errors is None else str(outcome.bit_errors),
                     "not measured" if outcome.bits_compared is None else str(outcome.bits_compared),
                     number(outcome.setup_ps), number(outcome.hold_ps), result, number(outcome.cpu_min, 1)])
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def report_text(corner, command, codes, capture, earlier, base, outcomes, problems):
    wire = corner.params.get("wire", 1.0)
    text = [f"# Margin scan at {corner.name}, wire {wire:g}", "",
            f"Written by `{command}`.", "",
            direction_text(earlier), "",
            f"The lane was trained on the model to {codes.line()}. On transistors the trained code leaves "
            f"{base.setup_ps:.2f} ps of setup and {base.hold_ps:.2f} ps of hold margin at the sampler pins, after "
            f"the capture chain's {capture.setup_ps:.2f} ps setup and {capture.hold_ps:.2f} ps hold. On each side the "
            "scan runs the last code whose shift from the strobe table stays inside the margin, predicted to pass, and "
            "the code one step beyond it, predicted to fail. Every other code and time is the trained run's.", "",
            scan_table(base, outcomes)]
    if problems:
        text += ["Misses:", ""] + [f"- {problem}" for problem in problems] + [""]
    else:
        text += ["Errors begin exactly where the margins say on both sides.", ""]
    return "\n".join(text)


# The scan

def corner_folder(corner):
    wire = corner.params.get("wire", 1.0)
    name = corner.name if wire == 1 else f"{corner.name}_wire{wire:g}"
    return spice.ROOT / "build" / "scan" / name


def scan(corner, folder, command):
    folder = Path(folder)
    base_folder = folder / "base"

    # Lane at the trained codes, on the circuits as they stand now
    circuits = circuit_text()
    figures = lane.bench(corner, base_folder)
    missing = [name for name in ("bit_errors", "margin_setup_ps", "margin_hold_ps") if name not in figures]
    if missing:
        raise ScanError(f"the base run did not measure {', '.join(missing)}")
    codes = lane.load_codes(base_folder)
    timing = lane.load_timing(base_folder)
    params = model_params.load(base_folder / "model_params.json")
    base_run = lane.load_run(base_folder)
    base = Outcome(Point("trained", "", codes.strobe, 0.0, 0.0), int(figures["bit_errors"]), int(figures["bits_compared"]),
                   0.0, float(figures["margin_setup_ps"]), float(figures["margin_hold_ps"]), float(figures["cpu_deck_min"]))
    if base.bit_errors:
        raise ScanError(f"the base run has {base.bit_errors} bit errors at the trained codes")
    say(f"base: strobe code {codes.strobe}, setup margin {base.setup_ps:.2f} ps, hold margin {base.hold_ps:.2f} ps")

    # Codes from the strobe table of the same block simulations
    points, earlier = pick_points(params.strobe.codes, params.strobe.delay_ps, codes.strobe, base.setup_ps, base.hold_ps)
    say(direction_text(earlier))
    for point in points:
        say(f"{point.label}: strobe code {point.code}, table shift {point.shift_ps:+.2f} ps, "
            f"predicted {'inside' if point.inside else 'outside'} by {point.predicted_ps:+.2f} ps")

    # Decks at the moved codes, two at a time
    link = Link(params)
    gate_delay = link.gate_delay_ps(codes.gate) * 1e-12
    outcomes = [Outcome(point) for point in points]
    with ProcessPoolExecutor(max_workers=PARALLEL_DECKS) as pool:
        jobs = []
        for outcome in outcomes:
            moved = lane.Codes(vref=codes.vref, deskew=codes.deskew, strobe=outcome.point.code, gate=codes.gate)
            reach = lane.word_reach(link, moved)
            jobs.append(pool.submit(run_deck, corner, folder / outcome.point.label, moved, timing, reach, gate_delay))
        for outcome, job in zip(outcomes, jobs):
            try:
                outcome.cpu_min = job.result()
            except (lane.LaneError, spice.SimulationError, liberty.LibertyError, OSError) as error:
                outcome.problem = f"{outcome.point.label}: deck failed: {error}"

    # Measure each run against the base run
    base_edges = lane.strobe_edges(base_run)
    setup_s, hold_s = params.capture.setup_ps * 1e-12, params.capture.hold_ps * 1e-12
    problems = []
    if circuit_text() != circuits or (base_folder / "cells.spice").read_text() != spice.cell_netlist():
        problems.append("cells/ or benches/lane.sp changed during the scan, so its runs are not on one circuit")
    for outcome in outcomes:
        point_folder = folder / outcome.point.label
        if not outcome.problem:
            try:
                changed = same_circuits(base_folder, point_folder)
                if changed:
                    raise ValueError(f"{', '.join(changed)} differ from the base run's")
                measure_point(outcome, lane.load_run(point_folder), base_edges, setup_s, hold_s)
                outcome.problem = direction_problem(outcome, base.setup_ps, base.hold_ps)
            except (ValueError, KeyError, OSError, lane.LaneError, spice.SimulationError) as error:
                outcome.problem = f"{outcome.point.label}: not measured: {error}"
        if outcome.problem:
            problems.append(outcome.problem)
        elif not outcome.agrees:
            expected = "none" if outcome.point.inside else "some"
            problems.append(f"{outcome.point.label}: {outcome.bit_errors} bit errors at strobe code {outcome.point.code}, "
                            f"{expected} predicted ({outcome.point.predicted_ps:+.2f} ps by the table)")

    # Table and figures
    text = report_text(corner, command, codes, params.capture, earlier, base, outcomes, problems)
    (folder / "scan.md").write_text(text)
    print(scan_table(base, outcomes), end="", flush=True)
    for outcome in outcomes:
        name = outcome.point.label.replace("+1", "_beyond")
        values = {"code": outcome.point.code, "shift_table_ps": outcome.point.shift_ps,
                  "shift_deck_ps": outcome.measured_shift_ps, "bit_errors": outcome.bit_errors,
                  "margin_setup_ps": outcome.setup_ps, "margin_hold_ps": outcome.hold_ps, "cpu_deck_min": outcome.cpu_min}
        for key, value in values.items():
            if value is not None:
                print(f"{name}_{key} = {value:.6g}" if isinstance(value, float) else f"{name}_{key} = {value}", flush=True)
    say(f"table in {folder / 'scan.md'}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kouread.margin_scan",
                                     description="move the trained strobe code by each printed margin and one step beyond, on transistors")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--folder")
    arguments = parser.parse_args(argv)
    table = spice.corners()
    if arguments.corner not in table:
        say(f"FAIL no corner {arguments.corner!r}; corners are {', '.join(table)}")
        return 1
    corner = table[arguments.corner].with_params(wire=arguments.wire)
    folder = Path(arguments.folder) if arguments.folder else corner_folder(corner)
    folder.mkdir(parents=True, exist_ok=True)
    command = f"python3 -m kouread.margin_scan --corner {corner.name} --wire {arguments.wire:g}"
    say(f"corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C, {corner.params}, in {folder}")
    try:
        problems = scan(corner, folder, command)
    except (ScanError, lane.LaneError, blocks.BlockError, spice.SimulationError, model_params.ParamError,
            liberty.LibertyError, ValueError, OSError) as error:
        say(f"FAIL {error}")
        return 1
    if problems:
        for problem in problems:
            say(f"MISS {problem}")
        return 1
    say("errors begin where the margins say on both sides")
    return 0


if __name__ == "__main__":
    sys.exit(main())
