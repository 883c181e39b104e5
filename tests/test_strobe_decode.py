# Strobe code decode table
UNIT_GROUPS = (1, 1, 2, 4)


def split(code):
    return code >> 3, code & 7


def reference(code, reflect=True):
    """Taps on out_even and out_odd and the weight each input gets."""
    tap, step = split(code)
    parity = tap & 1
    even_tap = tap + parity
    odd_tap = tap + 1 - parity
    odd_weight = 8 - step if (reflect and parity) else step
    return even_tap, odd_tap, 8 - odd_weight, odd_weight


def circuit(code):
    """The same table as the cells build it: mux tree on the tap bits, unit groups on xor selects."""
    tap, step = split(code)
    parity = tap & 1
    pair = tap >> 1
    even_tap = 2 * pair + 2 * parity
    odd_tap = 2 * pair + 1
    selects = (parity, (step & 1) ^ parity, ((step >> 1) & 1) ^ parity, ((step >> 2) & 1) ^ parity)
    odd_weight = sum(units for units, select in zip(UNIT_GROUPS, selects) if select)
    return even_tap, odd_tap, 8 - odd_weight, odd_weight


def ideal_delay(code, reflect=True):
    even_tap, odd_tap, even_weight, odd_weight = reference(code, reflect)
    return (even_weight * even_tap + odd_weight * odd_tap) / 8


def test_circuit_matches_reference():
    print("comparing the cell decode with the reference for 128 codes")
    for code in range(128):
        assert circuit(code) == reference(code), code


def test_delay_order_is_monotonic():
    print("checking the weighted tap delay over 128 codes")
    delays = [ideal_delay(code) for code in range(128)]
    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    assert all(abs(step - 1 / 8) < 1e-12 for step in steps)
    assert delays[-1] - delays[0] == 15 + 7 / 8


def test_mux_changes_at_zero_weight():
    print("checking that a mux only moves while its input has zero weight")
    for code in range(127):
        before, after = reference(code), reference(code + 1)
        if before[0] != after[0]:
            assert after[2] == 0, code
        if before[1] != after[1]:
            assert after[3] == 0, code


def test_swapped_parity_breaks_order():
    print("checking that weights without the parity reflection lose monotonicity")
    delays = [ideal_delay(code, reflect=False) for code in range(128)]
    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    assert min(steps) < 0
    assert max(steps) > 1
