"""Gate, divider and word handover tests of the link model."""

import numpy as np
import pytest

from kouread.model import params, synthetic
from kouread.model.link import Codes, Link
from kouread.prbs import prbs7

UI = 62.5
SPACING = 6000.0
NOMINAL = Codes(strobe=35, gate=synthetic.NOMINAL_GATE, vref=[32] * 8, deskew=[0] * 8)
PATTERN = prbs7(256).reshape(8, 32)

# Synthetic timing: gate_en 200 ps + 125 ps a code after gate_req, armed 30 ps later; the strobe
# reaches the gate input 111 ps after the DRAM edge, so the preamble there spans 1211 to 1711 ps
# and strobe edge k arrives at 1711 + 62.5 k ps.
PREAMBLE_AT_GATE = synthetic.PREAMBLE_PS + 111.0
FIRST_EDGE_AT_GATE = PREAMBLE_AT_GATE + 500.0


def model(**arguments):
    return Link(params.parse(synthetic.params()), **arguments)


def read(link, codes=NOMINAL, offset=0.0, bits=PATTERN, fall=synthetic.GATE_REQ_FALL_PS, **arguments):
    return link.read(codes, synthetic.GATE_REQ_RISE_PS + offset, None if fall is None else fall + offset,
                     synthetic.PREAMBLE_PS + offset, bits, **arguments)


def arm_time(gate):
    return 200.0 + 125.0 * gate + 30.0


# Normal reads

def test_nominal_read_hands_over_four_words():
    print("gate: one read at the nominal codes")
    burst = read(model())
    assert burst.open_ps == pytest.approx(arm_time(10))
    assert PREAMBLE_AT_GATE < burst.open_ps < FIRST_EDGE_AT_GATE
    assert burst.close_cause == "count"
    assert burst.close_ps == pytest.approx(FIRST_EDGE_AT_GATE + 31 * UI)
    assert [word.fw for word in burst.words] == [1, 0, 0, 0]
    assert np.array_equal(burst.received(), PATTERN)

    # Hand each word over on its fourth falling edge
    assert burst.edges_ps.size == 32
    assert burst.edges_ps[0] == pytest.approx(synthetic.PREAMBLE_PS + 500.0 + 331.0 + 35.0)
    for index, word in enumerate(burst.words):
        edge = burst.edges_ps[8 * index + 7]
        assert burst.falling[8 * index + 7]
        assert word.q_ps == pytest.approx(edge + 60.0)
        assert word.wstb_rise_ps == pytest.approx(edge + 90.0)
        assert word.wstb_fall_ps == pytest.approx(edge + 240.0)
        assert word.fw_ps == pytest.approx(edge + 60.0)
        assert word.q == tuple(int(sum(PATTERN[dq, 8 * index + bit] << bit for bit in range(8))) for dq in range(8))


def test_bit_0_of_every_burst_lands_on_sampler_r():
    print("gate: five reads 6 ns apart, each with its own bits")
    link = model()
    bits = prbs7(5 * 256).reshape(5, 8, 32)
    for index in range(5):
        burst = read(link, offset=index * SPACING, bits=bits[index])
        assert not burst.falling[0]
        assert np.array_equal(burst.bits[:, 0], bits[index][:, 0])
        assert np.array_equal(burst.received(), bits[index])
        assert burst.words[0].fw == 1


# Late gates

@pytest.mark.parametrize("gate, first_bit", [(12, 2), (14, 6), (15, 8)])
def test_late_gate_gives_a_shifted_three_word_burst(gate, first_bit):
    print(f"gate: code {gate} arms at {arm_time(gate):.0f} ps, after the first strobe edge at {FIRST_EDGE_AT_GATE:.0f} ps")
    burst = read(model(), NOMINAL.replace(gate=gate))
    assert burst.open_ps > FIRST_EDGE_AT_GATE
    assert len(burst.words) == 3
    assert [word.fw for word in burst.words] == [1, 0, 0]
    assert np.array_equal(burst.received(), PATTERN[:, first_bit:first_bit + 24])
    assert burst.close_cause == "gate_en"


def test_late_gate_with_toggling_idle_still_counts_four_words():
    print("gate: code 12 with the strobe toggling after the postamble")
    for seed in range(1, 6):
        burst = read(model(seed=seed), NOMINAL.replace(gate=12), idle="toggle")
        assert len(burst.words) == 4
        assert burst.close_cause == "count"
        assert not np.array_equal(burst.received(), PATTERN)


# Idle strobe before the preamble

def test_gate_opened_in_a_toggling_idle_gives_wrong_words():
    print(f"gate: code 2 arms at {arm_time(2):.0f} ps, before the preamble at {PREAMBLE_AT_GATE:.0f} ps")
    early = NOMINAL.replace(gate=2)
    for seed in range(1, 6):
        burst = read(model(seed=seed), early, idle="toggle")
        assert burst.open_ps < PREAMBLE_AT_GATE
        assert len(burst.words) != 4 or not np.array_equal(burst.received(), PATTERN)

    # The same opening in a quiet idle, low or high, keeps every bit
    for level in (0, 1):
        burst = read(model(), early, idle_level=level)
        assert np.array_equal(burst.received(), PATTERN)
    assert read(model(), early, idle_level=1).open_ps == pytest.approx(PREAMBLE_AT_GATE)


def test_nominal_gate_ignores_a_toggling_idle():
    for seed in range(1, 6):
        burst = read(model(seed=seed), idle="toggle")
        assert np.array_equal(burst.received(), PATTERN)


# Short bursts and clears

def test_short_burst_cleared_by_gate_en_leaves_the_next_read_intact():
    print("gate: a 15-cycle burst, then a full one 6 ns later")
    link = model()
    short = read(link, bits=PATTERN[:, :30], strobe_cycles=15)
    assert len(short.words) == 3
    assert short.close_cause == "gate_en"
    assert short.close_ps == pytest.approx(synthetic.GATE_REQ_FALL_PS + 200.0 + 125.0 * 10 + 40.0)
    burst = read(link, offset=SPACING)
    assert [word.fw for word in burst.words] == [1, 0, 0, 0]
    assert np.array_equal(burst.received(), PATTERN)


def test_short_burst_left_open_breaks_the_next_read():
    print("gate: a 15-cycle burst with gate_req held, so nothing clears the gate")
    link = model()
    short = read(link, bits=PATTERN[:, :30], strobe_cycles=15, fall=None)
    assert short.close_ps is None
    burst = read(link, offset=SPACING)
    assert burst.open_ps is None
    assert burst.close_cause == "count"
    assert len(burst.words) < 4


def test_phy_rst_clears_the_gate():
    print("gate: phy_rst held, mid-burst and before the arm")
    assert read(model(), phy_rst=True).words == []
    cut = read(model(), phy_rst=(2500.0, 3000.0))
    assert cut.close_cause == "phy_rst"
    assert len(cut.words) < 4
    early = read(model(), phy_rst=(100.0, 400.0))
    assert np.array_equal(early.received(), PATTERN)

    # A reset between arm and opening clears the arm
    late = read(model(), NOMINAL.replace(gate=12), phy_rst=(1740.0, 1760.0))
    assert late.open_ps is None and late.words == []
