"""Link model known-answer tests."""

import numpy as np
import pytest
from scipy.special import erfc

from kouread.model import link, params, synthetic
from kouread.model.link import Codes, Link
from kouread.prbs import prbs7

UI = 62.5
RAMP = synthetic.RAMP_PS
SWING = synthetic.SWING_MV
PATH = 330.0
PATTERN = prbs7(256).reshape(8, 32)
NOMINAL = Codes(strobe=35, gate=10, vref=[32] * 8, deskew=[0] * 8)
READ = (synthetic.GATE_REQ_RISE_PS, synthetic.GATE_REQ_FALL_PS, synthetic.PREAMBLE_PS)


def make(**sections):
    return params.parse(synthetic.params(**sections))


def transitions(bits):
    """Launch index and direction (+1 rising, -1 falling) of every transition from and to idle zeros."""
    padded = np.concatenate(([0], bits, [0]))
    change = np.diff(padded.astype(int))
    index = np.flatnonzero(change)
    return index, change[index]


# Pad, CTLE and sampler data pins

def test_crossings_of_an_ideal_pulse_at_a_low_vref():
    print("link: trapezoid pad, identity CTLE, VREF 62 mV of a 252 mV swing")
    model = Link(make())
    codes = NOMINAL.replace(vref=[0] * 8)
    crossings, initial = model.data_crossings_ps(codes, PATTERN)
    fraction = 62.0 / SWING

    # A rising ramp passes 62 mV early in its 10 ps, a falling one late
    for dq in range(8):
        index, direction = transitions(PATTERN[dq])
        expected = index * UI + PATH + np.where(direction > 0, RAMP * fraction, RAMP * (1 - fraction))
        assert crossings[dq] == pytest.approx(expected, abs=1e-6)
        assert initial[dq] == 0


def test_ctle_step_shapes_the_crossings():
    print("link: a 40 ps ramp as CTLE step moves quarter-swing crossings by a quarter of it")
    swing, ramp = 248.0, 40.0
    pulse = synthetic.trapezoid(swing_mv=swing).tolist()
    step = np.clip(np.arange(0.0, 100.0, 0.5) / ramp, 0.0, 1.0).tolist()
    shifts = {}
    for name, rx in (("identity", {"step": [1.0]}), ("ramp", {"step": step})):
        model = Link(make(channel={"pulse_mv": pulse}, rx=rx))
        middle, _ = model.data_crossings_ps(NOMINAL.replace(vref=[31] * 8), PATTERN)
        quarter, _ = model.data_crossings_ps(NOMINAL.replace(vref=[0] * 8), PATTERN)
        index, direction = transitions(PATTERN[0])
        shifts[name] = (quarter[0] - middle[0]) * direction
        assert middle[0] == pytest.approx(index * UI + RAMP / 2 + PATH, abs=1e-6)

    # Two uniform spreads (10 and 40 ps) add: the quarter point lies T/4 before the middle
    assert shifts["identity"] == pytest.approx(np.full_like(shifts["identity"], -RAMP / 4), abs=1e-6)
    assert shifts["ramp"] == pytest.approx(np.full_like(shifts["ramp"], -ramp / 4), abs=0.02)


def test_ctle_impulse_sums_back_to_the_step():
    step = np.array([0.2, 0.7, 1.3, 1.1, 1.0])
    assert np.cumsum(link.ctle_impulse(step)) == pytest.approx(step)


def test_offset_raises_the_trip_level():
    print("link: +12.6 mV offset on DQ 2 (5% of the swing) at mid VREF")
    quiet, _ = Link(make()).data_crossings_ps(NOMINAL, PATTERN)
    offset = np.zeros(8)
    offset[2] = 0.05 * SWING
    moved, _ = Link(make(), offset_mv=offset).data_crossings_ps(NOMINAL, PATTERN)
    _, direction = transitions(PATTERN[2])
    assert (moved[2] - quiet[2]) == pytest.approx(0.05 * RAMP * direction, abs=1e-6)
    for dq in (0, 1, 3, 7):
        assert np.array_equal(moved[dq], quiet[dq])

    # The corner's own offset moves every DQ the same way
    corner, _ = Link(make(rx={"offset_mv": -0.05 * SWING})).data_crossings_ps(NOMINAL, PATTERN)
    _, direction = transitions(PATTERN[6])
    assert (corner[6] - quiet[6]) == pytest.approx(-0.05 * RAMP * direction, abs=1e-6)


def test_deskew_moves_only_its_own_dq():
    print("link: deskew code 7 on DQ 3 with an uneven table")
    table = [20.0 + 1.5 * code + 0.2 * (code % 2) for code in range(32)]
    model = Link(make(deskew={"delay_ps": table}))
    quiet, _ = model.data_crossings_ps(NOMINAL, PATTERN)
    moved, _ = model.data_crossings_ps(NOMINAL.replace(deskew=[0, 0, 0, 7, 0, 0, 0, 0]), PATTERN)
    assert moved[3] - quiet[3] == pytest.approx(np.full(quiet[3].size, table[7] - table[0]), abs=1e-9)
    for dq in (0, 1, 2, 4, 5, 6, 7):
        assert np.array_equal(moved[dq], quiet[dq])


def test_injected_skew_moves_only_its_own_dq():
    skew = np.zeros(8)
    skew[5] = 4.25
    quiet, _ = Link(make()).data_crossings_ps(NOMINAL, PATTERN)
    moved, _ = Link(make(), skew_ps=skew).data_crossings_ps(NOMINAL, PATTERN)
    assert moved[5] - quiet[5] == pytest.approx(np.full(quiet[5].size, 4.25))
    assert np.array_equal(moved[4], quiet[4])


def test_clock_route_moves_the_near_slices_late_against_their_clocks():
    print("link: a far-slice lag of 2.5 ps makes DQ1, DQ2, DQ5 and DQ6 later against their own clock")
    quiet, _ = Link(make(chained={"far_slice_lag_ps": 0.0})).data_crossings_ps(NOMINAL, PATTERN)
    moved, _ = Link(make(chained={"far_slice_lag_ps": 2.5})).data_crossings_ps(NOMINAL, PATTERN)
    for dq in range(8):
        expected = 2.5 if dq in (1, 2, 5, 6) else 0.0
        assert moved[dq] - quiet[dq] == pytest.approx(np.full(quiet[dq].size, expected), abs=1e-9)


def test_fext_adds_the_aggressor_pulse_at_the_pad():
    fext = synthetic.trapezoid(swing_mv=10.0).tolist()
    model = Link(make(channel={"fext_mv": fext}))
    aggressor = np.zeros(32, dtype=int)
    aggressor[3] = 1
    pad = model.pad_waves(np.zeros((8, 32), dtype=int), aggressor)
    middle = int((3 * UI + 30.0) / link.GRID_PS)
    assert pad[:, middle] == pytest.approx(np.full(8, 10.0))
    assert pad[:, int(2 * UI / link.GRID_PS)] == pytest.approx(np.zeros(8))


# Strobe edges and margins

def test_timing_references_of_the_synthetic_set():
    model = Link(make())
    assert model.pad_reference_ps == pytest.approx(RAMP / 2)
    assert model.clock_lag_ps == pytest.approx(RAMP / 2 + PATH - 4.0)
    assert model.gate_lag_ps == pytest.approx(RAMP / 2 + PATH - 4.0 - 320.0 + 100.0)
    assert model.placement_error_ps == pytest.approx(0.0)


def test_margins_of_the_ideal_channel():
    print("link: strobe code 35 puts the edge 35 ps after the crossing less the 4 ps code-0 offset")
    margins = Link(make()).margins(NOMINAL, PATTERN)
    assert margins.setup_ps == pytest.approx(35 - 4 - 4.0)
    assert margins.hold_ps == pytest.approx(UI - 35 + 4 - 4.0)
    assert margins.eye_height_mv == pytest.approx(SWING)
    assert margins.path_delay_ps == pytest.approx(np.full(8, PATH))


def test_strobe_code_moves_margins_by_the_table_difference():
    print("link: strobe codes 30 and 41 on an uneven table")
    table = [40.0 + code + 0.4 * (code % 3) for code in range(128)]
    model = Link(make(strobe={"delay_ps": table}))
    early = model.margins(NOMINAL.replace(strobe=30), PATTERN)
    late = model.margins(NOMINAL.replace(strobe=41), PATTERN)
    move = table[41] - table[30]
    assert move == pytest.approx(11.8)
    assert late.setup_ps - early.setup_ps == pytest.approx(move, abs=1e-9)
    assert late.hold_ps - early.hold_ps == pytest.approx(-move, abs=1e-9)


@pytest.mark.parametrize("duty", [3.0, -3.0])
def test_duty_error_lands_on_falling_edges_only(duty):
    print(f"link: duty error {duty:+} ps")
    plain = Link(make())
    skewed = Link(make(rx={"duty_error_ps": duty}))
    edges, falling = plain.strobe_edges_ps(NOMINAL)
    moved, _ = skewed.strobe_edges_ps(NOMINAL)
    assert np.array_equal(moved[~falling], edges[~falling])
    assert moved[falling] - edges[falling] == pytest.approx(np.full(falling.sum(), duty))

    # A late falling edge gains setup and loses hold on its own side only
    quiet = plain.margins(NOMINAL, PATTERN)
    margins = skewed.margins(NOMINAL, PATTERN)
    assert margins.setup_ps == pytest.approx(quiet.setup_ps + min(duty, 0.0))
    assert margins.hold_ps == pytest.approx(quiet.hold_ps - max(duty, 0.0))


@pytest.mark.parametrize("early, late", [(0, 7), (7, 0)])
def test_worst_margin_is_picked_in_either_order(early, late):
    print(f"link: DQ {early} 3 ps early, DQ {late} 2 ps late")
    skew = np.zeros(8)
    skew[early] = -3.0
    skew[late] = 2.0
    margins = Link(make(), skew_ps=skew).margins(NOMINAL, PATTERN)
    assert margins.setup_ps == pytest.approx(27.0 - 2.0)
    assert margins.hold_ps == pytest.approx(27.5 - 3.0)
    assert margins.setup_per_dq[late] == pytest.approx(25.0)
    assert margins.hold_per_dq[early] == pytest.approx(24.5)
    assert margins.setup_per_dq[early] == pytest.approx(30.0)


@pytest.mark.parametrize("vref, height", [(32, 252.0), (40, 220.0), (20, 204.0)])
def test_eye_height_about_vref(vref, height):
    margins = Link(make()).margins(NOMINAL.replace(vref=[vref] * 8), PATTERN)
    assert margins.eye_per_dq == pytest.approx(np.full(8, height))


def test_table_is_extrapolated_above_the_last_code():
    codes = list(range(0, 121, 8))
    delays = [40.0 + 1.1 * code for code in codes]
    model = Link(make(strobe={"codes": codes, "delay_ps": delays, "full_sweep": False}))
    assert model.strobe_shift_ps(4) == pytest.approx(4.4)
    assert model.strobe_shift_ps(127) == pytest.approx(1.1 * 127)


# Sampler decisions

def test_decision_outside_the_aperture_is_the_settled_level():
    crossings = np.array([10.0, 70.0])
    edges = np.array([5.0, 20.0, 60.0, 80.0])
    assert link.decide(crossings, 0, edges, 4.0, 4.0).tolist() == [0, 1, 1, 0]
    assert link.decide(crossings, 1, edges, 4.0, 4.0).tolist() == [1, 0, 0, 1]


@pytest.mark.parametrize("setup, hold", [(4.0, 4.0), (6.0, 1.0), (1.0, 6.0)])
def test_decision_inside_the_aperture_takes_the_neighbouring_bit(setup, hold):
    print(f"link: crossing at 10 ps, edges 0.5 ps inside each side of a {setup} / {hold} ps aperture")
    crossings = np.array([10.0])
    edges = np.array([10.0 - hold + 0.5, 10.0, 10.0 + setup - 0.5, 10.0 - hold - 0.5, 10.0 + setup + 0.5])
    assert link.decide(crossings, 0, edges, setup, hold).tolist() == [1, 0, 0, 0, 1]


@pytest.mark.parametrize("strobe, errors", [(7, True), (9, False), (62, False), (63, True)])
def test_errors_begin_where_the_margin_says(strobe, errors):
    print(f"link: read at strobe code {strobe}, setup margin {strobe - 8} ps, hold margin {UI - strobe:.1f} ps")
    model = Link(make())
    burst = model.read(NOMINAL.replace(strobe=strobe), *READ, PATTERN)
    assert len(burst.words) == 4
    assert bool(np.any(burst.received() != PATTERN)) == errors


def test_noise_error_rate_matches_the_gaussian_tail():
    print("link: 50 mV rms noise against a 126 mV half swing over 200 reads")
    model = Link(make(), noise_mv=50.0, seed=3)
    errors = 0
    for _ in range(200):
        errors += int(np.count_nonzero(model.read(NOMINAL, *READ, PATTERN).received() != PATTERN))
    bits = 200 * PATTERN.size
    expected = bits * 0.5 * erfc(126.0 / 50.0 / np.sqrt(2.0))
    print(f"link: {errors} errors in {bits} bits, {expected:.0f} expected")
    assert abs(errors - expected) < 5 * np.sqrt(expected)


def test_stuck_dq_reads_its_level():
    model = Link(make(), stuck=[None, None, 1, None, None, None, 0, None])
    received = model.read(NOMINAL, *READ, PATTERN).received()
    assert np.all(received[2] == 1) and np.all(received[6] == 0)
    assert np.array_equal(received[[0, 1, 3, 4, 5, 7]], PATTERN[[0, 1, 3, 4, 5, 7]])
    margins = model.margins(NOMINAL, PATTERN)
    assert np.isnan(margins.setup_per_dq[2]) and margins.setup_ps == pytest.approx(27.0)


# Bad inputs

@pytest.mark.parametrize("fields", [
    {"strobe": 128}, {"strobe": -1}, {"gate": 16}, {"strobe": 3.0}, {"strobe": True},
    {"vref": [64] * 8}, {"vref": [32] * 7}, {"deskew": [32] * 8}, {"deskew": [0] * 9},
])
def test_codes_out_of_range_fail(fields):
    with pytest.raises(ValueError):
        NOMINAL.replace(**fields)


@pytest.mark.parametrize("arguments", [
    {"skew_ps": [0.0] * 7}, {"offset_mv": [np.nan] + [0.0] * 7}, {"stuck": [2] + [None] * 7},
    {"stuck": [None] * 7}, {"jitter_ps": -1.0}, {"noise_mv": np.inf},
])
def test_link_arguments_are_checked(arguments):
    with pytest.raises(ValueError):
        Link(make(), **arguments)


@pytest.mark.parametrize("bits", [
    PATTERN[:7], PATTERN[:, :31], PATTERN * 2, np.zeros((8, 0)), PATTERN.reshape(-1),
])
def test_read_refuses_bad_bits(bits):
    with pytest.raises(ValueError):
        Link(make()).read(NOMINAL, *READ, bits)


def test_read_refuses_bad_arguments():
    model = Link(make())
    with pytest.raises(ValueError):
        model.read(NOMINAL, *READ, PATTERN, aggressor_bits=np.zeros(31, dtype=int))
    with pytest.raises(ValueError):
        model.read(NOMINAL, *READ, PATTERN, idle="noisy")
    with pytest.raises(ValueError):
        model.read(NOMINAL, 0.0, 4000.0, np.nan, PATTERN)
    with pytest.raises(ValueError):
        model.read(NOMINAL, 4000.0, 0.0, 1100.0, PATTERN)
    with pytest.raises(ValueError):
        model.read(NOMINAL, *READ, PATTERN, phy_rst=(10.0, 5.0))
    with pytest.raises(TypeError):
        model.read({"strobe": 35}, *READ, PATTERN)
    with pytest.raises(ValueError):
        model.margins(NOMINAL, PATTERN[:, :31])
