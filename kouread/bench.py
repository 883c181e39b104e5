"""Model and lane command benches."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import blocks, spice

# Skew injected per DQ for the residual skew figure, 15 ps either way
INJECTED_SKEW_PS = (-15.0, 15.0, -10.7, 10.7, -6.4, 6.4, -2.1, 2.1)

# Corners where the model itself is judged (residual skew); elsewhere the model bench's rows
# hold only the delay tables and the DAC, so it runs those alone
MODEL_CORNERS = ("tt",)


def say(text):
    print(f"model: {text}", flush=True)


def corner_of(arguments):
    """The corner signoff names, or the one given on the command line."""
    corner = spice.corner_from_environment()
    if corner is None:
        corner = spice.corners()[arguments.corner]
        if arguments.wire is not None:
            corner = corner.with_params(wire=arguments.wire)
    return corner


def command_line(corner, written):
    line = f"python3 -m kouread.bench model --corner {corner.name} --wire {corner.params.get('wire', 1.0):g}"
    return line + (f" --write {written}" if written else "")


def residual_skew(data, injected=INJECTED_SKEW_PS):
    """Spread of the DQ timing after the model's strobe training with skew injected per DQ."""
    from .model import params, training
    from .model.link import DQ_COUNT, PREAMBLE_PS, Codes, Link

    link = Link(params.parse(data), skew_ps=list(injected))

    # Open the gate at code 0 in the middle of the preamble, VREF at the pad's mid-swing
    preamble = link.gate_delay_ps(0) + data["gate"]["arm_ps"] - link.gate_lag_ps + PREAMBLE_PS / 2
    middle = data["channel"]["low_mv"] + float(np.sum(data["channel"]["pulse_mv"])) * data["channel"]["dt_ps"] / 62.5 / 2
    vref = int(np.argmin(np.abs(np.array(data["dac"]["vref_mv"]) - middle)))

    # Start the sweep half a UI past code 0, as the logic does for gate training. Code 0 can
    # lie inside the capture chain's aperture (ss_hot with doubled wire), and the window that
    # holds it is then a sliver of a few codes with no common window after deskew.
    delays = np.interp(np.arange(blocks.STROBE_CODES), data["strobe"]["codes"], data["strobe"]["delay_ps"])
    start = int(np.argmin(np.abs(delays - delays[0] - blocks.UI * 1e12 / 2)))
    codes = Codes(strobe=start, gate=0, vref=[vref] * DQ_COUNT, deskew=[0] * DQ_COUNT)
    timing = training.ReadTiming(gate_req_rise_ps=0.0, gate_req_fall_ps=4000.0, preamble_ps=preamble)
    result = training.strobe_train(link, codes, timing)
    if any(cause != "ok" for cause in result.causes):
        raise blocks.BlockError(f"strobe training on the model failed: {result.causes}")
    return training.residual_skew_ps(link, result.deskew), result


def compared_path(corner):
    from . import sets

    return sets.set_path(corner).relative_to(spice.ROOT)


def committed_difference(corner, full, fresh):
    """This run's parameter set against the corner's committed one, which the lane and offset
    benches read, where one is committed and this run made the same table sweeps; else None."""
    from . import sets

    if full or (corner.name, corner.params.get("wire", 1.0)) not in sets.POINTS:
        return None
    try:
        committed = sets.check(corner)
    except sets.SetError as error:
        raise blocks.BlockError(str(error)) from None
    return sets.difference_pct(fresh, json.loads(committed.read_text()))


def model(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kouread.bench model",
                                     description="block simulations of one corner, the model parameters and their figures")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--write", help="also write the parameter set here")
    parser.add_argument("--folder")
    arguments = parser.parse_args(argv)
    corner = corner_of(arguments)
    wire = corner.params.get("wire", 1.0)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "model" / f"{corner.name}_wire{wire:g}")
    folder.mkdir(parents=True, exist_ok=True)
    full = corner.name in blocks.FULL_SWEEP_CORNERS
    whole = bool(arguments.write) or corner.name in MODEL_CORNERS
    dac = wire == 1
    if whole:
        plan = "every block and the model, the strobe and deskew tables"
    else:
        plan = "full strobe and deskew sweeps" if full else "strobe and deskew end codes"
        plan += ", the DAC" if dac else ", no DAC (its rows are judged at wire 1)"
    say(f"corner {corner.name}, wire {wire:g}, {plan}, in {folder}")

    # Simulate the blocks, then check a whole set against the model's schema
    from .model import params

    started = blocks.cpu_seconds()
    wall = time.monotonic()
    try:
        if whole:
            result = blocks.run_blocks(corner, folder, full, command_line(corner, arguments.write))
            params.write(result.params, folder / "model_params.json")
            if arguments.write:
                params.write(result.params, arguments.write)
                say(f"parameter set written to {arguments.write}")
            skew, training = residual_skew(result.params)
            compared = committed_difference(corner, full, result.params)
        else:
            result = blocks.run_tables(corner, folder, full, dac)
    except (blocks.BlockError, spice.SimulationError, params.ParamError, ValueError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        say(f"{(blocks.cpu_seconds() - started) / 60:.3f} CPU minutes of ngspice before the failure")
        return 1

    # Print the figures, naming the table behind the delay figures
    figures = dict(result.figures)
    if whole:
        say(f"trained strobe code {training.strobe}, deskew codes {training.deskew}")
        figures["residual_skew_ps"] = skew
        if compared:
            pct, field, fresh, committed = compared
            say(f"committed set {compared_path(corner)}: largest difference {pct:.3g} % at {field} "
                f"({fresh:.6g} here, {committed:.6g} committed)")
            figures["committed_set_difference_pct"] = pct
    say(f"dqs_range_ps from {result.sources['strobe']}, codes 0 and 127")
    if full:
        say(f"dqs_step_max_ps, dqs_step_min_ps from the 128-code sweep; strobe_table_error_ps is the largest "
            f"difference from it of its own {len(blocks.strobe_table_codes())} table codes, interpolated")
    say(f"deskew_range_ps from {result.sources['deskew']}, codes 0 and 31, the worse of rising and falling edges")
    if full:
        say("deskew_step_max_ps, deskew_step_min_ps from the 32-code sweep, both edges")
    if whole or dac:
        say("vref figures from the DAC at every code")
    if whole:
        say("setup_ps and hold_ps of the capture chain at the sampler pins")
        say(f"residual_skew_ps on the model after strobe training with {list(INJECTED_SKEW_PS)} ps injected")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, (float, np.floating)) else f"{name} = {value}", flush=True)

    # CPU time of every block and of the whole bench
    for name, seconds in result.cpu.items():
        print(f"cpu_minutes_{name} = {seconds / 60:.3f}")
    print(f"cpu_minutes_total = {(blocks.cpu_seconds() - started) / 60:.3f}")
    say(f"wall time {(time.monotonic() - wall) / 60:.1f} minutes")
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in ("model", "lane"):
        print("usage: python3 -m kouread.bench {model,lane} [options]", file=sys.stderr)
        return 2
    if argv[0] == "lane":
        from . import lane

        return lane.main(argv[1:])
    return model(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
