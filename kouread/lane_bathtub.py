"""Timing bathtub of a finished lane run."""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import lane
from .model import bathtub
from .model import params as model_params
from .model.link import DQ_COUNT, Link


def lane_bathtub(folder):
    """The model's bathtub at the run's codes over its bursts and aggressor bits, and the transistor margins."""
    folder = Path(folder)
    params = model_params.load(folder / "model_params.json")
    codes = lane.load_codes(folder)
    run = lane.load_run(folder)

    # Transistor margins, measured again from the run
    figures = lane.lane_figures(run, params.capture.setup_ps * 1e-12, params.capture.hold_ps * 1e-12)
    missing = [name for name in ("margin_setup_ps", "margin_hold_ps") if name not in figures]
    if missing:
        raise lane.LaneError(f"the run in {folder} gives no {', '.join(missing)}")

    # Model with the lane's stated jitter and noise, burst by burst
    link = Link(params, jitter_ps=lane.MODEL_JITTER_PS, noise_mv=lane.MODEL_NOISE_MV, seed=1)
    tubs = []
    for burst, aggressor in zip(run.schedule, lane.aggressor_bits(run)):
        bits = np.tile(np.asarray(burst.bits, dtype=np.uint8), (DQ_COUNT, 1))
        tubs.append(bathtub.bathtub(link, lane.model_codes(codes), bits, aggressor_bits=aggressor))
    weights = np.array([tub.bits for tub in tubs], dtype=float)
    rate = np.sum([tub.rate * weight for tub, weight in zip(tubs, weights)], axis=0) / weights.sum()
    tub = replace(tubs[0], rate=rate, bits=int(weights.sum()), setup_ps=min(tub.setup_ps for tub in tubs),
                  hold_ps=min(tub.hold_ps for tub in tubs))
    return tub, {"setup": figures["margin_setup_ps"], "hold": figures["margin_hold_ps"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kouread.lane_bathtub",
                                     description="draw the model's timing bathtub of a lane run, transistor margins marked")
    parser.add_argument("folder", help="a lane run folder (python3 -m kouread.bench lane)")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)
    try:
        tub, marks = lane_bathtub(arguments.folder)
    except (lane.LaneError, model_params.ParamError, OSError) as error:
        print(f"bathtub: FAIL {error}")
        return 1
    bathtub.plot(tub, arguments.png, marks)
    print(f"bathtub: {arguments.png} from {arguments.folder}: model margins {tub.setup_ps:.2f} / {tub.hold_ps:.2f} ps "
          f"without jitter or noise, transistor margins {marks['setup']:.2f} / {marks['hold']:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
