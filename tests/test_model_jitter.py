"""Jitter on the model's margins."""

import numpy as np
import pytest
from scipy.stats import norm

from kouread.model import params, synthetic
from kouread.model.link import Codes, Link
from kouread.prbs import prbs7

NOMINAL = Codes(strobe=35, gate=10, vref=[32] * 8, deskew=[0] * 8)
SEEDS = 25

# 128 bits a DQ (a whole PRBS7 period and one more), each DQ from its own point of the sequence
BITS = np.array([prbs7(127 * 2)[16 * dq:16 * dq + 128] for dq in range(8)])


def expected_maximum(count):
    """Mean of the largest of count independent standard normal draws."""
    x = np.linspace(-8.0, 8.0, 16001)
    density = count * norm.pdf(x) * norm.cdf(x) ** (count - 1)
    return float(np.trapezoid(x * density, x))


def side_counts(bits):
    """Crossings with a sampling edge after them (setup side) and before them (hold side)."""
    padded = np.concatenate(([0], bits, [0]))
    changes = np.flatnonzero(np.diff(padded.astype(int)))
    return int(np.count_nonzero(changes < bits.size)), int(np.count_nonzero(changes > 0))


def test_zero_jitter_leaves_the_margins_alone():
    link = Link(params.parse(synthetic.params()), jitter_ps=0.0)
    quiet = link.margins(NOMINAL, BITS)
    noisy = link.margins(NOMINAL, BITS, noisy=True)
    assert np.array_equal(quiet.setup_per_dq, noisy.setup_per_dq)
    assert np.array_equal(quiet.hold_per_dq, noisy.hold_per_dq)


def test_one_ps_of_jitter_costs_about_three_sigma_over_127_bits():
    """On the ideal synthetic channel every transition has the same margin, so the worst margin
    with jitter is that margin less the largest of n draws of the edge-minus-crossing jitter,
    whose sigma is sqrt(2) ps with 1 ps on each. For the 63 to 65 transitions of a side the
    expected loss is sqrt(2) x 2.4 = 3.4 ps, about 3 sigma. The mean over 25 seeds, 8 DQ and both
    sides is held to 0.25 ps, about five standard errors, which still tells sqrt(2) sigma from
    sigma (2.4 ps) or 2 sigma (4.8 ps)."""
    parameters = params.parse(synthetic.params())
    quiet = Link(parameters).margins(NOMINAL, BITS)
    losses, expected = [], []
    for seed in range(SEEDS):
        noisy = Link(parameters, jitter_ps=1.0, seed=seed).margins(NOMINAL, BITS, noisy=True)
        losses += list(quiet.setup_per_dq - noisy.setup_per_dq) + list(quiet.hold_per_dq - noisy.hold_per_dq)
        if seed == 0:
            print(f"jitter: seed 0, DQ 0: setup {quiet.setup_per_dq[0]:.2f} -> {noisy.setup_per_dq[0]:.2f} ps, "
                  f"hold {quiet.hold_per_dq[0]:.2f} -> {noisy.hold_per_dq[0]:.2f} ps")
    for dq in range(8):
        setup_count, hold_count = side_counts(BITS[dq])
        expected += [np.sqrt(2.0) * expected_maximum(setup_count), np.sqrt(2.0) * expected_maximum(hold_count)]
    mean, target = float(np.mean(losses)), float(np.mean(expected))
    print(f"jitter: mean loss {mean:.3f} ps over {len(losses)} worst margins, {target:.3f} ps expected")
    assert 3.0 < target < 3.8
    assert mean == pytest.approx(target, abs=0.25)
