"""Training steps on the bit-by-bit model."""

import numpy as np
import pytest

from kouread.model import params, synthetic, training
from kouread.model.link import Codes, Link

NOMINAL = Codes(strobe=35, gate=10, vref=[32] * 8, deskew=[0] * 8)
TIMING = training.ReadTiming(synthetic.GATE_REQ_RISE_PS, synthetic.GATE_REQ_FALL_PS, synthetic.PREAMBLE_PS)
DAC_STEP_MV = 130.0 / 63


def eye_params():
    """Cursors of 20, 210 and 20 mV with 60 ps ramps and a DAC of 60 to 190 mV: the PRBS eye spans
    40 to 210 mV at its centre, wider than the DAC, and narrows to about 80 to 165 mV at the
    quarter points."""
    pulse = synthetic.cursor_pulse(20.0, 210.0, 20.0, 60.0).tolist()
    dac = [60.0 + DAC_STEP_MV * code for code in range(64)]
    return params.parse(synthetic.params(channel={"pulse_mv": pulse}, dac={"vref_mv": dac}))


# Pass edges

@pytest.mark.parametrize("flags, edges", [
    ([0, 1, 1, 0, 1, 0], (1, 4)),
    ([0, 0, 0], None),
    ([1, 1, 1, 1], (0, 3)),
    ([0, 0, 1, 0], (2, 2)),
])
def test_pass_edges_are_the_first_and_last_pass(flags, edges):
    assert training.pass_edges([bool(flag) for flag in flags]) == edges


# VREF

def ideal_vref_mv(link, codes, quarter_codes=16):
    """VREF midway in the quarter-point eyes, averaged, from the levels the samplers see."""
    pattern = training.training_pattern()
    middles = []
    for side in (-1, 1):
        levels = link.sampled_levels_mv(codes.replace(strobe=codes.strobe + side * quarter_codes), pattern)
        middles.append([(levels[dq][pattern[dq] == 0].max() + levels[dq][pattern[dq] == 1].min()) / 2 for dq in range(8)])
    return np.mean(middles, axis=0) - link.params.rx.offset_mv - link.offset_mv


def test_vref_follows_the_receiver_offset():
    offsets = np.array([-12.0, 12.0, -12.0, 12.0, -12.0, 12.0, -5.0, 5.0])
    plain = Link(eye_params())
    eye = plain.margins(NOMINAL, training.training_pattern()).eye_height_mv
    print(f"training: eye height {eye:.1f} mV about VREF {plain.vref_mv(32):.1f} mV at strobe code 35")
    assert 165.0 < eye < 171.0

    # Train each DQ with no offset, then with its offset
    for link in (plain, Link(eye_params(), offset_mv=offsets)):
        result = training.vref_train(link, NOMINAL, TIMING)
        trained = np.array([link.vref_mv(code) for code in result.vref])
        ideal = ideal_vref_mv(link, NOMINAL)
        print(f"training: offsets {link.offset_mv.tolist()} mV, VREF codes {result.vref}, causes {result.causes}, "
              f"error against the quarter-point middles {np.round(trained - ideal, 2).tolist()} mV")
        assert result.causes == ["ok"] * 8

        # The threshold at the pad is VREF plus the offset, so VREF moves against the offset
        assert np.all(np.abs(trained - ideal) <= DAC_STEP_MV)


def test_vref_search_at_the_centre_alone_misses_the_offset():
    print("training: the same sweep with no quarter-UI move returns the middle code whatever the offset")
    for offset in (-12.0, 12.0):
        link = Link(eye_params(), offset_mv=[offset] * 8)
        result = training.vref_train(link, NOMINAL, TIMING, quarter_codes=0)
        assert result.causes == ["clipped"] * 8
        assert set(result.vref) <= {31, 32}
    assert Link(eye_params()).vref_mv(0) == pytest.approx(60.0)


def test_vref_clipped_cause_when_a_range_touches_the_dac_end():
    link = Link(eye_params(), offset_mv=[40.0] + [0.0] * 7)
    result = training.vref_train(link, NOMINAL, TIMING)
    assert result.causes[0] == "clipped"
    assert result.causes[1:] == ["ok"] * 7


# Strobe and deskew

def test_deskew_removes_injected_skew():
    skew = [-15.0, 15.0, -10.0, 10.0, -5.0, 5.0, 0.0, -12.0]
    link = Link(eye_params(), skew_ps=skew)
    before = training.residual_skew_ps(link, NOMINAL.deskew)
    result = training.strobe_train(link, NOMINAL, TIMING)
    after = training.residual_skew_ps(link, result.deskew)
    margins = link.margins(NOMINAL.replace(strobe=result.strobe, deskew=result.deskew), training.training_pattern())
    print(f"training: residual skew {before:.1f} -> {after:.2f} ps, strobe {result.strobe}, deskew {result.deskew}, "
          f"{result.reads} reads; margins {margins.setup_ps:.2f} / {margins.hold_ps:.2f} ps")
    assert result.causes == ["ok"] * 8
    assert result.deskew[1] == 0

    # The late edges meet within one deskew step (1.5 ps) and one strobe step (1 ps)
    assert after < 2.5
    assert abs(margins.setup_ps - margins.hold_ps) <= 2.5 + 1.0


def test_strobe_train_flags_a_dq_a_whole_bit_early():
    skew = [0.0] * 8
    skew[4] = -62.5
    result = training.strobe_train(Link(eye_params(), skew_ps=skew), NOMINAL, TIMING)
    assert result.causes[4] == "edge_index"
    assert result.causes[:4] + result.causes[5:] == ["ok"] * 7


def test_strobe_train_flags_a_stuck_dq():
    link = Link(eye_params(), stuck=[None, None, None, 0, None, None, None, None])
    result = training.strobe_train(link, NOMINAL, TIMING)
    assert result.causes[3] == "no_window"
    assert result.causes.count("ok") == 7
