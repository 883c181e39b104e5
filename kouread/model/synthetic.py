"""Synthetic parameter set for model tests."""

import copy

import numpy as np

UI_PS = 62.5
DT_PS = 0.5

# Pad swing and the ramp of every pad transition
SWING_MV = 252.0
RAMP_PS = 10.0

# Nominal codes and read timing of this set: the strobe edge lies 35 ps after the DQ
# crossing at code 35 (centre of a 62.5 ps bit with 4 ps setup and hold), VREF 32 is
# 126 mV (half the swing) and gate code 10 arms the gate in the middle of the preamble.
NOMINAL_STROBE = 35
NOMINAL_VREF = 32
NOMINAL_GATE = 10
GATE_REQ_RISE_PS = 0.0
GATE_REQ_FALL_PS = 4000.0
PREAMBLE_PS = 1100.0


def trapezoid(ramp_ps=RAMP_PS, swing_mv=SWING_MV, dt_ps=DT_PS, ui_ps=UI_PS, tail_ps=100.0):
    """One-UI pulse: linear rise over ramp_ps from 0, flat, linear fall over ramp_ps from one UI."""
    time = np.arange(0.0, ui_ps + ramp_ps + tail_ps, dt_ps)
    rise = np.clip(time / ramp_ps, 0.0, 1.0)
    fall = np.clip((time - ui_ps) / ramp_ps, 0.0, 1.0)
    return swing_mv * (rise - fall)


def cursor_pulse(pre_mv, main_mv, post_mv, ramp_ps, dt_ps=DT_PS, ui_ps=UI_PS, tail_ps=200.0):
    """Pulse with a pre-cursor, a main cursor and a post-cursor, each one UI apart, joined by linear
    ramps of ramp_ps.

    With ramps longer than half a UI the levels at the bit centre stay those of the cursors, so
    the PRBS eye there spans pre + post to main, while the ramps close it away from the centre.
    """
    time = np.arange(0.0, 3 * ui_ps + ramp_ps + tail_ps, dt_ps)

    def step(start):
        return np.clip((time - start) / ramp_ps, 0.0, 1.0)

    cursors = (pre_mv, main_mv, post_mv)
    return sum(level * (step(index * ui_ps) - step((index + 1) * ui_ps)) for index, level in enumerate(cursors))


def params(**sections):
    """The synthetic set as a dict; keyword sections update fields, as in channel={"low_mv": 5.0}.

    Values: an ideal trapezoid pad pulse (252 mV, 10 ps ramps, so an isolated transition crosses
    mid-swing 5 ps after launch), an identity CTLE (unit step), no FEXT, a strobe of exactly 1 ps
    a code, a deskew of 1.5 ps a code, a DAC of 62 mV plus 2 mV a code, a gate delay of 200 ps
    plus 125 ps a code, and capture setup and hold of 4 ps each.
    """
    data = {
        "format": 1,
        "corner": {"name": "synthetic", "process": "tt", "vdd": 0.7, "temp": 25.0, "vddq": 0.5,
                   "rscale": 1.0, "cscale": 1.0, "wire": 1.0},
        "command": "python3 -m kouread.model.synthetic",
        "channel": {"dt_ps": DT_PS, "start_ps": 0.0, "pulse_mv": trapezoid().tolist(), "fext_mv": [0.0],
                    "low_mv": 0.0, "dqs_delay_ps": 11.0},
        "rx": {"dt_ps": DT_PS, "step": [1.0], "delay_ps": 20.0, "offset_mv": 0.0, "dqs_offset_mv": 0.0,
               "duty_error_ps": 0.0},
        "chained": {"bits": 20, "dq_pad_to_sampler_ps": 330.0, "dqs_pad_to_clk_ps": 320.0,
                    "dqs_pad_to_gate_ps": 100.0, "code0_offset_ps": -4.0, "far_slice_lag_ps": 0.0, "dqs_slope_rise_mv_per_ps": 10.0,
                    "dqs_slope_fall_mv_per_ps": 10.0},
        "strobe": {"codes": list(range(128)), "delay_ps": [40.0 + code for code in range(128)], "full_sweep": True},
        "deskew": {"codes": list(range(32)), "delay_ps": [20.0 + 1.5 * code for code in range(32)]},
        "dac": {"codes": list(range(64)), "vref_mv": [62.0 + 2.0 * code for code in range(64)]},
        "gate": {"codes": list(range(16)), "delay_ps": [200.0 + 125.0 * code for code in range(16)],
                 "arm_ps": 30.0, "clear_ps": 40.0},
        "capture": {"setup_ps": 4.0, "hold_ps": 4.0, "q_delay_ps": 60.0, "wstb_delay_ps": 90.0,
                    "wstb_width_ps": 150.0, "fw_delay_ps": 60.0},
    }
    data = copy.deepcopy(data)
    for name, fields in sections.items():
        if name not in data or not isinstance(data[name], dict):
            raise KeyError(f"no section {name!r} in the parameter set")
        data[name].update(fields)
    return data


if __name__ == "__main__":
    import sys

    from . import params as model_params

    target = sys.argv[1] if len(sys.argv) > 1 else "synthetic.json"
    print(f"synthetic: writing {model_params.write(params(), target)}")
