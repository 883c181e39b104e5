"""PRBS bit streams."""

import numpy as np

# Feedback taps of x^N + x^M + 1, as (N, M)
TAPS = {7: (7, 6), 9: (9, 5), 15: (15, 14)}


def prbs_bits(count, order, seed):
    """Bits b[n] = b[n-M] xor b[n-N] of the polynomial x^N + x^M + 1.

    The seed holds the N bits that precede b[0], with b[-1] in bit 0 and b[-N]
    in bit N-1.
    """
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order!r}; orders are {sorted(TAPS)}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"bit count must be a positive integer, got {count!r}")
    length, tap = TAPS[order]
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < (1 << length):
        raise ValueError(f"seed of a PRBS{order} must be 1 to {(1 << length) - 1}, got {seed!r}")

    # Unpack the seed, oldest bit first
    history = [(int(seed) >> (length - 1 - k)) & 1 for k in range(length)]

    # Run the recurrence
    for _ in range(count):
        history.append(history[-tap] ^ history[-length])
    return np.array(history[length:], dtype=np.uint8)


def prbs7(count, seed=0x7F):
    """PRBS7 of x^7 + x^6 + 1, so b[n] = b[n-6] xor b[n-7]."""
    return prbs_bits(count, 7, seed)
