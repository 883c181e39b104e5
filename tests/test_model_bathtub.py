"""Bathtub and error-rate estimate tests."""

import numpy as np
import pytest
from scipy.special import erfc

from kouread.model import bathtub, params, synthetic
from kouread.model.link import Codes, Link
from kouread.prbs import prbs7

NOMINAL = Codes(strobe=35, gate=10, vref=[32] * 8, deskew=[0] * 8)
PATTERN = prbs7(256).reshape(8, 32)

# Ideal synthetic channel at strobe code 35: every transition leaves 27 ps of setup and 27.5 ps of
# hold margin, and every bit sits 126 mV from VREF
SETUP, HOLD, HALF_SWING = 27.0, 27.5, 126.0


def q(x):
    return 0.5 * erfc(x / np.sqrt(2.0))


def ideal():
    return Link(params.parse(synthetic.params()))


def after_transition():
    """Bits whose edge follows a crossing (setup side) and precedes one (hold side)."""
    padded = np.concatenate((np.zeros((8, 1), dtype=int), PATTERN, np.zeros((8, 1), dtype=int)), axis=1)
    change = np.diff(padded, axis=1) != 0
    return int(change[:, :-1].sum()), int(change[:, 1:].sum())


def test_tail_values():
    assert bathtub.tail(0.0, 1.0) == pytest.approx(0.5)
    assert bathtub.tail(1.0, 1.0) == pytest.approx(0.158655, rel=1e-5)
    assert bathtub.tail(2.0, 2.0) == pytest.approx(0.158655, rel=1e-5)
    assert bathtub.tail(-1.0, 1.0) == pytest.approx(0.841345, rel=1e-5)
    assert bathtub.tail([0.5, 0.0, -0.5], 0.0).tolist() == [0.0, 1.0, 1.0]


def test_bathtub_without_jitter_is_the_deterministic_window():
    print("bathtub: no jitter or noise, ideal channel")
    setup_bits, hold_bits = after_transition()
    offsets = [-27.25, -26.75, 0.0, 27.25, 27.75]
    tub = bathtub.bathtub(ideal(), NOMINAL, PATTERN, offsets, jitter_ps=0.0, noise_mv=0.0)
    assert tub.rate.tolist() == pytest.approx([setup_bits / 256, 0.0, 0.0, 0.0, hold_bits / 256])
    assert (tub.setup_ps, tub.hold_ps) == (pytest.approx(SETUP), pytest.approx(HOLD))


def test_bathtub_with_jitter_follows_the_gaussian_tails():
    print("bathtub: 1 ps rms on each edge and crossing, so sqrt(2) ps on their difference")
    setup_bits, hold_bits = after_transition()
    tub = bathtub.bathtub(ideal(), NOMINAL, PATTERN, [-20.0, 0.0, 20.0], jitter_ps=1.0, noise_mv=0.0)
    sigma = np.sqrt(2.0)
    expected = [(setup_bits * q((SETUP + offset) / sigma) + hold_bits * q((HOLD - offset) / sigma)) / 256
                for offset in (-20.0, 0.0, 20.0)]
    assert tub.rate == pytest.approx(expected, rel=1e-6)
    assert tub.rate[0] > tub.rate[2] > 0


def test_error_rate_with_noise_is_the_voltage_tail():
    estimate = bathtub.error_rate(ideal(), NOMINAL, PATTERN, jitter_ps=0.0, noise_mv=50.0)
    assert estimate.rate == pytest.approx(q(HALF_SWING / 50.0), rel=1e-6)
    line = estimate.line()
    print(f"bathtub: {line}")
    assert "estimate" in line and "50 mV rms" in line and "0 ps rms" in line and "256 bits" in line


def test_link_sigmas_are_used_unless_given():
    link = Link(params.parse(synthetic.params()), jitter_ps=2.0, noise_mv=5.0)
    estimate = bathtub.error_rate(link, NOMINAL, PATTERN)
    assert (estimate.jitter_ps, estimate.noise_mv) == (2.0, 5.0)


def test_opening_at_a_rate():
    tub = bathtub.bathtub(ideal(), NOMINAL, PATTERN, jitter_ps=0.0, noise_mv=0.0)
    assert tub.opening_ps(1e-12) == pytest.approx(SETUP + HOLD - 0.5, abs=0.25)
    shifted = bathtub.bathtub(ideal(), NOMINAL.replace(strobe=70), PATTERN, jitter_ps=0.0, noise_mv=0.0)
    assert shifted.opening_ps(1e-12) == 0.0


def test_plot_writes_a_png(tmp_path):
    tub = bathtub.bathtub(ideal(), NOMINAL, PATTERN, jitter_ps=1.0, noise_mv=2.0)
    path = bathtub.plot(tub, tmp_path / "bathtub_synthetic.png", marks={"setup": 25.0, "hold": 24.0})
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_bathtub_refuses_bad_bits():
    with pytest.raises(ValueError):
        bathtub.bathtub(ideal(), NOMINAL, PATTERN[:, :31])
