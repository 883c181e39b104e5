#!/usr/bin/env python3
"""DQ receiver CTLE as an IBIS-AMI model."""

import argparse
import shutil
import sys
from pathlib import Path

import numpy as np
from pyibisami.ami.config import mk_model
from scipy.optimize import least_squares

# Put the project root on the path, since make runs this file as a script from ami/
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kouread import sets, spice  # noqa: E402
from kouread.model import params as model_params  # noqa: E402

MODEL = "kouread_rx"
TEMPLATE = Path(__file__).resolve().with_name(f"{MODEL}.cpp.em")
DESCRIPTION = "DQ receiver CTLE of kouread, one zero and two poles fitted to the transistor step response"

# Set corner and the key that print_param writes into its column of (Corner typ slow fast)
CORNERS = (("tt", "default"), ("ss_hot", "min"), ("ff_cold", "max"))
PARAMETERS = {"zero_ghz": "CTLE zero frequency in GHz",
              "pole1_ghz": "CTLE lower pole frequency in GHz",
              "pole2_ghz": "CTLE upper pole frequency in GHz"}

# Starting points of the fit as (zero, pole 1, pole 2) in GHz
STARTS = [(zero, pole, 8 * pole) for zero in (1.0, 3.0, 10.0) for pole in (2.0, 5.0, 15.0)]
DELAY_LIMIT_PS = 25.0

# Values for pyibis-ami's generic .ibs template, whose output is deleted after mk_model
IBIS_PLACEHOLDERS = {
    "version": "7.1", "file_name": f"{MODEL}.ibs", "file_rev": "0", "copyright": "placeholder",
    "source": "placeholder", "component": MODEL, "manufacturer": "placeholder", "r_pkg": [0.0] * 3,
    "l_pkg": [0.0] * 3, "c_pkg": [0.0] * 3, "model_name": MODEL, "model_type": "Input", "c_comp": [1e-12] * 3,
    "c_ref": 0.0, "v_ref": 0.0, "v_meas": 0.25, "r_ref": 50.0, "temperature_range": [25.0, 100.0, 0.0],
    "voltage_range": [0.5, 0.45, 0.55], "impedance": [50.0] * 3, "slew_rate": [1e9] * 3,
}


def say(text):
    print(f"{MODEL}: {text}", flush=True)


def ctle_step(time_ps, zero_ghz, pole1_ghz, pole2_ghz, delay_ps=0.0):
    """Step response of (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) after a pure delay; the two poles must differ."""
    wz, wp1, wp2 = (2e-3 * np.pi * value for value in (zero_ghz, pole1_ghz, pole2_ghz))
    time = np.maximum(np.asarray(time_ps, dtype=float) - delay_ps, 0.0)
    first = wp2 * (wp1 - wz) / (wz * (wp2 - wp1))
    second = -wp1 * (wp2 - wz) / (wz * (wp2 - wp1))
    return 1.0 + first * np.exp(-wp1 * time) + second * np.exp(-wp2 * time)


def fit_ctle(time_ps, step):
    """Zero and poles (GHz), delay (ps) and worst step error (fraction of the final value) of the
    least-squares fit to a normalised step response."""
    time_ps = np.asarray(time_ps, dtype=float)
    step = np.asarray(step, dtype=float)
    if time_ps.shape != step.shape or step.ndim != 1 or step.size < 8 or not np.all(np.isfinite(step)):
        raise ValueError("the step needs at least 8 finite samples, one per time")

    # Keep pole 2 above pole 1, so that the two never meet
    def unpack(x):
        pole1 = np.exp(x[1])
        return np.exp(x[0]), pole1, pole1 * (1.0 + np.exp(x[2])), x[3]

    def residual(x):
        return ctle_step(time_ps, *unpack(x)) - step

    # Fit from every start and keep the best
    best = None
    for zero, pole1, pole2 in STARTS:
        start = [np.log(zero), np.log(pole1), np.log(pole2 / pole1 - 1.0), 0.0]
        result = least_squares(residual, start, bounds=([-np.inf] * 3 + [-DELAY_LIMIT_PS], [np.inf] * 3 + [DELAY_LIMIT_PS]),
                               xtol=1e-12, ftol=1e-12, gtol=1e-12)
        if best is None or result.cost < best.cost:
            best = result
    zero, pole1, pole2, delay = unpack(best.x)
    worst = float(np.max(np.abs(best.fun)))
    return float(zero), float(pole1), float(pole2), float(delay), worst


def corner_step(name):
    """Time (ps) and CTLE step of one corner's committed set, after the set is checked against the tree."""
    path = sets.check(spice.corners()[name])
    rx = model_params.load(path).rx
    return rx.dt_ps * np.arange(len(rx.step)), np.array(rx.step)


def parameter_tree(fits):
    """pyibis-ami parameter definitions: the reserved ones, then the fits in Corner format."""
    def info(kind, value, text):
        return {"usage": "Info", "type": kind, "format": "Value", "default": value, "description": f'"{text}"'}

    reserved = {
        "AMI_Version": info("STRING", '"7.1"', "IBIS-AMI version of this file"),
        "Init_Returns_Impulse": info("BOOL", "True", "AMI_Init filters the impulse matrix"),
        "GetWave_Exists": info("BOOL", "False", "no AMI_GetWave"),
    }
    model = {}
    for index, (name, text) in enumerate(PARAMETERS.items()):
        model[name] = {"usage": "In", "type": "FLOAT", "format": "Corner", "description": f'"{text}"'}
        for corner, column in CORNERS:
            model[name][column] = fits[corner][index]
    return {"reserved": reserved, "model": model}


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the DQ receiver CTLE at tt, ss_hot and ff_cold and write its IBIS-AMI model")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "ibis"))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Fit each corner's committed step
    fits = {}
    for corner, _ in CORNERS:
        try:
            time_ps, step = corner_step(corner)
        except (sets.SetError, model_params.ParamError) as error:
            say(f"FAIL {error}")
            return 1
        zero, pole1, pole2, delay, worst = fit_ctle(time_ps, step)

        # Leave the delay out of the model. It only shifts every crossing alike, which no eye width sees.
        fits[corner] = tuple(float(f"{value:.6g}") for value in (zero, pole1, pole2))
        say(f"{corner}: zero {zero:.4g} GHz, poles {pole1:.4g} and {pole2:.4g} GHz, delay {delay:+.3f} ps, "
            f"worst step error {100 * worst:.2f} % of the final value")

    # pyibis-ami reads the C++ template from beside its outputs, so copy it into the folder first.
    # A failed render removes every output, so that make cannot take a stale one for current.
    copy = folder / TEMPLATE.name
    shutil.copyfile(TEMPLATE, copy)
    try:
        mk_model(IBIS_PLACEHOLDERS, parameter_tree(fits), MODEL, DESCRIPTION, out_dir=str(folder))
    except RuntimeError as error:
        for suffix in (".cpp", ".ami", ".ibs"):
            (folder / MODEL).with_suffix(suffix).unlink(missing_ok=True)
        say(f"FAIL {error}")
        return 1
    finally:
        copy.unlink()

    # Delete the generic .ibs, whose I-V tables are template placeholders. The receiver's IBIS file
    # is written from the transistor runs by kouread/ibis.py.
    (folder / f"{MODEL}.ibs").unlink()
    say(f"wrote {folder / f'{MODEL}.ami'} and {folder / f'{MODEL}.cpp'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
