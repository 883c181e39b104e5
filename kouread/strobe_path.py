"""Divider edges against strobe edges at the ends of the strobe code."""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from . import lane, measure, spice

CODES = (0, 127)
PHASES = {"c2_0": 1, "c2_1": 1, "c4_0": 2, "c4_1": 2, "c4_2": 2, "c4_3": 2}
RUNT = 0.9


def say(text):
    print(f"strobe path: {text}", flush=True)


def divider_figures(run, code):
    """Strobe cycles, divider edges and the narrowest phase pulse per burst, from one lane run."""
    time = run.wave["time"]
    half = run.vdd / 2
    figures = {}
    rising = measure.crossings(time, run.wave["v(clk_r)"], half, "rise")
    period = lane.UI * 2
    narrowest = np.inf
    for burst in run.schedule:
        start, stop = burst.data_start, burst.postamble_end + 1e-9
        cycles = int(np.sum((rising > start) & (rising < stop)))
        toggles = measure.crossings(time, run.wave["v(c2_0)"], half, "both")
        quarter = np.concatenate([measure.crossings(time, run.wave[f"v({name})"], half, "both") for name in ("c4_0", "c4_1")])
        figures[f"code{code}_strobe_cycles_burst{burst.index}"] = cycles
        figures[f"code{code}_c2_edges_burst{burst.index}"] = int(np.sum((toggles > start) & (toggles < stop)))
        figures[f"code{code}_c4_edges_burst{burst.index}"] = int(np.sum((quarter > start) & (quarter < stop)))

    # narrowest high or low pulse of every phase, against half its period
    for name, cycles in PHASES.items():
        edges = measure.crossings(time, run.wave[f"v({name})"], half, "both")
        edges = edges[edges > run.schedule[0].request]
        if len(edges) < 2:
            raise ValueError(f"{name} never toggles at code {code}")
        narrowest = min(narrowest, float(np.min(np.diff(edges))) / (cycles * period))
    figures[f"code{code}_min_phase_pulse_ratio"] = narrowest
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="count divider edges against strobe edges at strobe codes 0 and 127")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--lane", help="finished lane run whose codes and read timing are kept (default: the corner's)")
    arguments = parser.parse_args(argv)
    corner, lane_folder = lane.corner_and_folder(arguments.corner, arguments.wire)
    lane_folder = Path(arguments.lane or lane_folder)
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "strobe_path" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)

    # Keep the trained gate timing, VREF and deskew of the lane run; move only the strobe code
    from .model import params as model_params
    from .model.link import Link

    try:
        timing, trained = lane.load_timing(lane_folder), lane.load_codes(lane_folder)
        params = model_params.load(lane_folder / "model_params.json")
    except (lane.LaneError, model_params.ParamError, OSError) as error:
        say(f"FAIL no finished lane run in {lane_folder}: {error}")
        return 1
    say(f"lane run {lane_folder}: codes {trained.line()}")

    figures, failures = {}, []
    for code in CODES:
        codes = dataclasses.replace(trained, strobe=code)
        link = Link(params)
        run = lane.simulate(corner, folder / f"code{code}", codes, timing, lane.word_reach(link, codes),
                            link.gate_delay_ps(codes.gate) * 1e-12)
        found = divider_figures(run, code)
        figures.update(found)
        for burst in run.schedule:
            cycles = found[f"code{code}_strobe_cycles_burst{burst.index}"]
            for kind in ("c2", "c4"):
                edges = found[f"code{code}_{kind}_edges_burst{burst.index}"]
                if cycles != 16 or edges != cycles:
                    failures.append(f"code {code} burst {burst.index}: {edges} {kind} edges for {cycles} strobe cycles")
        if found[f"code{code}_min_phase_pulse_ratio"] < RUNT:
            failures.append(f"code {code}: a phase pulse of {found[f'code{code}_min_phase_pulse_ratio']:.3f} of half its period")
    figures["divider_failures"] = len(failures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for failure in failures:
        say(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
