"""IBIS-AMI receiver model against the link model."""

import argparse
import copy
import ctypes
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import prbs, sets, spice
from .eye_width import eye_width
from .model import params as model_params
from .model.link import DQ_COUNT, GRID_POINTS, GRID_PS, UI_PS, Link, first_rise, resample, superpose, ui_blocks

MODEL = "kouread_rx"
LIBRARY = f"{MODEL}_x86_amd64.so"
PARAMETERS = ("zero_ghz", "pole1_ghz", "pole2_ghz")

# IBIS column of each corner's Corner values
COLUMNS = {"tt": "typ", "ss_hot": "min", "ff_cold": "max"}

SAMPLE_INTERVAL_S = GRID_PS * 1e-12
BIT_TIME_S = UI_PS * 1e-12

# PRBS7 twice over after the bits that the eye leaves out
SETTLE_BITS = 16
PATTERN_BITS = SETTLE_BITS + 2 * 127
AGGRESSOR_SEED = 0x2A


class AmiError(RuntimeError):
    pass


def say(text):
    print(f"ami: {text}", flush=True)


def build(folder):
    """Build the model into folder with make ami; the .so and .ami paths."""
    folder = Path(folder).resolve()
    result = subprocess.run(["make", "-s", "ami", f"AMI_DIR={folder}"], cwd=spice.ROOT, capture_output=True, text=True)
    if result.returncode:
        raise AmiError(f"make ami into {folder} failed:\n{result.stdout}{result.stderr}")
    for line in result.stdout.splitlines():
        say(line)
    library, definitions = folder / LIBRARY, folder / f"{MODEL}.ami"
    for path in (library, definitions):
        if not path.is_file():
            raise AmiError(f"make ami left no {path}")
    return library, definitions


def corner_values(definitions, corner):
    """One corner's column of the model's Corner parameters and the reserved parameters, read
    back with pyibis-ami's parser."""
    from pyibisami.ami.parameter import AMIParameter
    from pyibisami.ami.parser import parse_ami_file_contents

    if corner not in COLUMNS:
        raise ValueError(f"the model has corners {', '.join(COLUMNS)}, not {corner!r}")
    errors, warnings, root, _, reserved, specific = parse_ami_file_contents(Path(definitions).read_text())
    if errors or warnings:
        raise AmiError(f"{definitions} does not parse cleanly: {'; '.join(errors + warnings)}")
    if root != MODEL:
        raise AmiError(f"{definitions} has root {root}, not {MODEL}")
    values = {}
    for name in PARAMETERS:
        parameter = specific.get(name)
        if not isinstance(parameter, AMIParameter) or parameter.pformat != "Corner":
            raise AmiError(f"{definitions} has no Corner parameter {name}")
        values[name] = float(parameter.pcorners[COLUMNS[corner]])
    return values, reserved


def run_init(library, values, rows, reserved=None, sample_interval=SAMPLE_INTERVAL_S):
    """Impulse rows (through first, then aggressors) after AMI_Init, through pyibis-ami's AMIModel."""
    from pyibisami.ami.model import AMIModel, AMIModelInitializer

    rows = np.atleast_2d(np.asarray(rows, dtype=float))
    matrix = (ctypes.c_double * rows.size)(*rows.ravel())
    initializer = AMIModelInitializer({"root_name": MODEL, **values}, reserved, channel_response=matrix,
                                      row_size=rows.shape[1], num_aggressors=rows.shape[0] - 1,
                                      sample_interval=ctypes.c_double(sample_interval),
                                      bit_time=ctypes.c_double(BIT_TIME_S))
    model = AMIModel(str(library))

    # Wrap the bound AMI_Init to keep its return value, which AMIModel.initialize drops
    status = []
    bound = model._amiInit

    def checked(*arguments):
        status.append(bound(*arguments))
        return status[-1]

    model._amiInit = checked
    model.initialize(initializer)
    message = (model.msg or b"").decode(errors="replace")
    if status != [1]:
        raise AmiError(f"AMI_Init returned {status[0] if status else 'nothing'}: {message}")
    return np.array(model.initOut).reshape(rows.shape), message


def channel_rows(channel, length):
    """Through and FEXT impulse responses in V/s on the grid. The step is the sum of pulses one UI
    apart and the impulse its difference over a grid interval."""
    rows = []
    for pulse_mv in (channel.pulse_mv, channel.fext_mv):
        pulse = resample(pulse_mv, channel.dt_ps, 0.0, GRID_PS, length) * 1e-3
        step = superpose(np.ones((1, length // GRID_POINTS + 1)), ui_blocks(pulse))[0][:length]
        rows.append(np.diff(step, prepend=0.0) / SAMPLE_INTERVAL_S)
    return np.array(rows)


def pulse_blocks(impulse):
    """UI blocks of the pulse response in mV from an impulse response in V/s on the grid."""
    step = np.cumsum(impulse) * SAMPLE_INTERVAL_S * 1e3
    pulse = step - np.concatenate((np.zeros(GRID_POINTS), step[:-GRID_POINTS]))
    return ui_blocks(pulse)


def step_middle(blocks):
    """Mid-swing of the ISI-free step of a pulse, and the grid time of its first rise through it."""
    run = np.ones((1, blocks.shape[0] + 2))
    step = superpose(run, blocks)[0]
    plateau = (run.shape[1] - 1) * GRID_POINTS
    middle = step[plateau:plateau + GRID_POINTS].mean() / 2
    return middle, first_rise(step, middle)


def width_ps(link, wave, level, reference_ps):
    """Smallest eye width over the rows, from the crossing after the settling bits to the last bit's."""
    time = link.start_ps + GRID_PS * np.arange(wave.shape[1])
    keep = (time >= reference_ps + (SETTLE_BITS - 0.5) * UI_PS) & (time <= reference_ps + (PATTERN_BITS - 0.5) * UI_PS)
    return min(eye_width(time[keep], row[keep], level, UI_PS) for row in wave)


def eye_width_figures(corner, folder):
    """Eye widths of the AMI model and the link model at one corner for the same PRBS7 and aggressor."""
    folder = Path(folder)
    library, definitions = folder / LIBRARY, folder / f"{MODEL}.ami"
    for path in (library, definitions):
        if not path.is_file():
            raise AmiError(f"no {path}; build the model with make ami AMI_DIR={folder}")
    values, reserved = corner_values(definitions, corner)
    say(f"{corner} ({COLUMNS[corner]} column): zero {values['zero_ghz']:g} GHz, poles {values['pole1_ghz']:g} "
        f"and {values['pole2_ghz']:g} GHz")

    params = model_params.load(sets.check(spice.corners()[corner]))
    link = Link(params)

    # Make each row long enough for the pulse and the CTLE to settle
    channel, rx = params.channel, params.rx
    span = int(np.ceil(len(channel.pulse_mv) * channel.dt_ps / GRID_PS)) + int(np.ceil(len(rx.step) * rx.dt_ps / GRID_PS))
    length = GRID_POINTS * int(np.ceil(span / GRID_POINTS))

    # Run the channel through AMI_Init and rebuild the pulses
    filtered, message = run_init(library, values, channel_rows(channel, length), reserved)
    say(f"AMI_Init: {message}")
    ami = copy.copy(link)
    ami.rx_blocks = pulse_blocks(filtered[0])
    ami.rx_fext_blocks = pulse_blocks(filtered[1])

    # Apply the same bits to both, with the model's mid-swing as the one threshold
    bits = np.tile(prbs.prbs7(PATTERN_BITS), (DQ_COUNT, 1))
    aggressor = np.tile(prbs.prbs7(PATTERN_BITS, seed=AGGRESSOR_SEED), (DQ_COUNT, 1))
    level, model_rise = step_middle(link.rx_blocks)
    _, ami_rise = step_middle(ami.rx_blocks)
    say(f"threshold {level:.2f} mV above the low level; ISI-free mid-swing {link.start_ps + model_rise:.2f} ps after "
        f"the launch in the model, {link.start_ps + ami_rise:.2f} ps through the AMI model")
    model_width = width_ps(link, link.receiver_waves(bits, aggressor), level, link.start_ps + model_rise)
    ami_width = width_ps(ami, ami.receiver_waves(bits, aggressor), level, link.start_ps + ami_rise)
    return {"ami_eye_width_ps": ami_width, "model_eye_width_ps": model_width,
            "ami_eye_width_error_pct": 100.0 * abs(ami_width - model_width) / model_width}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kouread.ami",
                                     description="eye width of the IBIS-AMI receiver model against the link model")
    parser.add_argument("--corner", default="tt", choices=list(COLUMNS))
    parser.add_argument("--work", default=str(spice.ROOT / "build" / "ibis"))
    arguments = parser.parse_args(argv)
    started = os.times()
    try:
        say(f"building the model into {arguments.work}")
        build(arguments.work)
        figures = eye_width_figures(arguments.corner, arguments.work)
    except (AmiError, sets.SetError, model_params.ParamError, ValueError, OSError) as error:
        print(f"ami: failed: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    ended = os.times()
    cpu = sum(getattr(ended, field) - getattr(started, field) for field in ("user", "system", "children_user", "children_system"))
    say(f"{cpu / 60:.3f} CPU minutes, make and g++ included")
    return 0


if __name__ == "__main__":
    sys.exit(main())
