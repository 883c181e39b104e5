"""PRBS generator tests."""

import numpy as np
import pytest

from kouread.prbs import prbs7, prbs_bits


def recurrence(count, order, tap, seed):
    """Reference form b[n] = b[n-tap] xor b[n-order], seed bit 0 being b[-1]."""
    bits = [(seed >> (order - 1 - k)) & 1 for k in range(order)]
    for _ in range(count):
        bits.append(bits[-tap] ^ bits[-order])
    return bits[order:]


def windows(bits, width):
    """Every width-bit pattern of one cyclic period, as integers."""
    cyclic = np.concatenate((bits, bits[: width - 1])).astype(np.int64)
    weights = 1 << np.arange(width - 1, -1, -1)
    return np.array([cyclic[k:k + width] @ weights for k in range(bits.size)])


def longest_run(bits, value):
    cyclic = np.concatenate((bits, bits))
    best = run = 0
    for bit in cyclic:
        run = run + 1 if bit == value else 0
        best = max(best, run)
    return best


def test_prbs7_period_is_127():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    # 127 is prime, so the only shorter period would be a constant stream
    assert 0 < bits[:127].sum() < 127


def test_prbs7_holds_every_nonzero_pattern_once():
    patterns = windows(prbs7(127), 7)
    assert sorted(patterns) == list(range(1, 128))


def test_prbs7_balance():
    assert int(prbs7(127).sum()) == 64


def test_prbs7_runs():
    bits = prbs7(127)
    assert longest_run(bits, 0) == 6
    assert longest_run(bits, 1) == 7


def test_prbs7_first_bits_by_hand():
    # b[n] = b[n-6] xor b[n-7] with b[-7..-1] all ones (seed 0x7F) gives
    # six zeros, then b6 = b0 ^ b[-1] = 1, b12 = b6 ^ b5 = 1, b13 = b7 ^ b6 = 1
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert prbs7(16).tolist() == expected
    assert recurrence(16, 7, 6, 0x7F) == expected


def test_prbs7_seed_order():
    # Seed 0x01 sets only b[-1], so b5 = b[-1] ^ b[-2] is the first one
    assert prbs7(8, seed=0x01).tolist() == [0, 0, 0, 0, 0, 1, 1, 0]
    assert prbs7(300, seed=0x35).tolist() == recurrence(300, 7, 6, 0x35)


@pytest.mark.parametrize("order, tap", [(9, 5), (15, 14)])
def test_long_orders_follow_their_polynomial(order, tap):
    assert prbs_bits(500, order, 0x5A).tolist() == recurrence(500, order, tap, 0x5A)


@pytest.mark.parametrize("order", [7, 9, 15])
def test_orders_are_maximal_length(order):
    period = 2**order - 1
    bits = prbs_bits(2 * period, order, 1)
    assert np.array_equal(bits[:period], bits[period:])
    assert np.unique(windows(bits[:period], order)).size == period
    assert int(bits[:period].sum()) == 2 ** (order - 1)


@pytest.mark.parametrize("order", [7, 9, 15])
def test_seed_zero_raises(order):
    with pytest.raises(ValueError):
        prbs_bits(10, order, 0)


def test_prbs7_seed_zero_raises():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


@pytest.mark.parametrize("seed", [-1, 0x80, 1.5, None])
def test_prbs7_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


@pytest.mark.parametrize("count", [0, -3, 2.0, None])
def test_bad_count_raises(count):
    with pytest.raises(ValueError):
        prbs7(count)


@pytest.mark.parametrize("order", [8, 23, None])
def test_unknown_order_raises(order):
    with pytest.raises(ValueError):
        prbs_bits(10, order, 1)
