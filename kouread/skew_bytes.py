"""Bytes with per-DQ skew and receiver offset trained on the link model, at the lane's seven points.

Each byte draws, from its own seed, a skew evenly within SKEW_PS and an offset evenly within
OFFSET_MV for each of its eight DQ (the logic bench's cases.dq_spread), and runs the logic's
training sequence on the model with the point's committed parameter set (offset.train_byte).
Prints, per point, how many bytes trained, the residual skew after deskew (the spread of skew
plus deskew delay over the eight DQ) and the CPU minutes. Model only, no transistors.
"""

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import offset, sets
from .logic import cases
from .model import params as model_params
from .model import training

SKEW_PS = 15.0
OFFSET_MV = 12.0
SEEDS = 24


def train_point(point, seeds):
    """Residual skews, the misses with their reasons and the CPU seconds at one (corner, wire)."""
    started = time.process_time()
    name, wire = point
    params = model_params.load(sets.check(sets.point_corner(name, wire)))
    residuals, misses = [], []
    for seed in seeds:
        skew, offsets = cases.dq_spread(seed, SKEW_PS, OFFSET_MV)
        try:
            result = offset.train_byte(params, offsets, skew_ps=skew)
        except offset.TrainingError as error:
            misses.append((seed, str(error)))
            continue
        residuals.append(training.residual_skew_ps(result.link, result.codes.deskew))
    return point, residuals, misses, time.process_time() - started


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--seeds", type=int, default=SEEDS, help="bytes a point, seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=len(sets.POINTS), help="points trained side by side")
    arguments = parser.parse_args(argv)
    seeds = range(1, arguments.seeds + 1)
    print(f"skew bytes: seeds 1 to {arguments.seeds}, skew within {SKEW_PS:g} ps and offset within "
          f"{OFFSET_MV:g} mV per DQ, model with the committed parameter sets", flush=True)
    missed = 0
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        for (name, wire), residuals, misses, cpu in pool.map(train_point, sets.POINTS,
                                                              [seeds] * len(sets.POINTS)):
            label = f"{name}_wire{wire:g}"
            line = f"{label}: {len(residuals)} of {len(seeds)} bytes trained"
            if residuals:
                line += f", residual skew median {np.median(residuals):.2f} ps, largest {max(residuals):.2f} ps"
            print(line + f", {cpu / 60:.1f} CPU minutes", flush=True)
            for seed, reason in misses:
                print(f"{label}: seed {seed} did not train: {reason}", flush=True)
            missed += len(misses)
    print(f"bytes_missed = {missed}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
