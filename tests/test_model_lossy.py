"""Training and reading on a lossy channel with a peaking CTLE."""

import numpy as np
import pytest
from scipy.stats import norm

from kouread.model import bathtub, params, synthetic, training
from kouread.model.link import Codes, Link

UI = 62.5
SMEAR = 28.0


def lossy_params():
    """A one-UI pulse smeared by a 28 ps rms Gaussian and delayed 250 ps, listed on a 1 ps grid from
    100 ps on; a CTLE step that overshoots by about 10%; the pad low at 5 mV."""
    time = 100.0 + np.arange(700.0)
    pulse = 250.0 * (norm.cdf((time - 250.0) / SMEAR) - norm.cdf((time - 250.0 - UI) / SMEAR))
    rx_time = 0.5 * np.arange(400)
    step = 1.0 - np.exp(-rx_time / 5.0) + 0.2 * (np.exp(-rx_time / 40.0) - np.exp(-rx_time / 5.0))
    fext = 8.0 * (norm.cdf((time - 250.0) / SMEAR) - norm.cdf((time - 250.0 - UI) / SMEAR))
    return params.parse(synthetic.params(
        channel={"dt_ps": 1.0, "start_ps": 100.0, "pulse_mv": pulse.tolist(), "fext_mv": fext.tolist(),
                 "low_mv": 5.0, "dqs_delay_ps": 240.0},
        rx={"step": step.tolist(), "duty_error_ps": 0.8, "offset_mv": 1.5},
        chained={"dqs_pad_to_clk_ps": 335.0, "dqs_pad_to_gate_ps": 110.0, "code0_offset_ps": -4.6},
        capture={"setup_ps": 3.1, "hold_ps": 3.0}))


def test_trained_codes_read_without_errors():
    skew = [3.0, -4.0, 0.0, 6.0, -2.0, 1.0, -6.0, 2.5]
    offsets = [2.0, -3.0, 0.0, 4.0, -1.0, 0.5, -2.5, 1.0]
    link = Link(lossy_params(), skew_ps=skew, offset_mv=offsets)
    step = np.array(link.params.rx.step)
    print(f"lossy: CTLE step peaks at {step.max():.3f}, placement error {link.placement_error_ps:+.2f} ps")
    timing = training.ReadTiming(0.0, 4000.0, 1100.0)

    # Train strobe and deskew at mid VREF, then VREF at the quarter points, then the strobe again
    start = Codes(strobe=35, gate=12, vref=[32] * 8, deskew=[0] * 8)
    strobe = training.strobe_train(link, start, timing)
    codes = start.replace(strobe=strobe.strobe, deskew=strobe.deskew)
    vref = training.vref_train(link, codes, timing, quarter_codes=strobe.quarter)
    codes = codes.replace(vref=vref.vref)
    again = training.strobe_train(link, codes, timing)
    codes = codes.replace(strobe=again.strobe, deskew=again.deskew)
    print(f"lossy: strobe {codes.strobe}, deskew {list(codes.deskew)}, VREF {list(codes.vref)}, "
          f"window {again.window} codes, causes {strobe.causes + vref.causes + again.causes}")
    assert strobe.causes + vref.causes + again.causes == ["ok"] * 24

    # Read with the trained codes and the aggressor running
    pattern = training.training_pattern()
    aggressor = np.roll(pattern[0], 5)
    burst = link.read(codes, 0.0, 4000.0, 1100.0, pattern, aggressor_bits=aggressor)
    assert np.array_equal(burst.received(), pattern)
    margins = link.margins(codes, pattern, aggressor)
    residual = training.residual_skew_ps(link, codes.deskew)
    estimate = bathtub.error_rate(link, codes, pattern, jitter_ps=1.0, noise_mv=2.0, aggressor_bits=aggressor)
    print(f"lossy: margins {margins.setup_ps:.2f} / {margins.hold_ps:.2f} ps, eye {margins.eye_height_mv:.1f} mV, "
          f"residual skew {residual:.2f} ps")
    print(f"lossy: {estimate.line()}")
    assert margins.setup_ps > 10.0 and margins.hold_ps > 10.0
    assert abs(margins.setup_ps - margins.hold_ps) < 4.0
    assert residual < 3.0
    assert margins.path_delay_ps == pytest.approx(np.full(8, 330.0) + np.array(skew) + [
        link.deskew_shift_ps(code) for code in codes.deskew], abs=6.0)
