"""Divider edges against strobe edges at the ends of the strobe code."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import lane, measure, scan, spice

BURSTS = 2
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
    arguments = parser.parse_args(argv)
    corner = spice.corner_from_environment() or spice.corners()[arguments.corner]
    if arguments.wire is not None and "SIGNOFF_CORNER" not in os.environ:
        corner = corner.with_params(wire=arguments.wire)
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "strobe_path" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)

    # gate timing as the lane's first run sets it
    tables = lane.Tables()
    tables.gate_s = scan.gate_table(corner, folder)
    tables.strobe_s = np.zeros(128)
    first = lane.first_codes(corner, tables)

    figures, failures = {}, []
    for code in CODES:
        codes = lane.Codes(vref=first.vref, deskew=0, strobe=code, gate=first.gate)
        run = lane.simulate(corner, folder, codes, BURSTS, f"code{code}")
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
