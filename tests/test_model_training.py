"""Training steps on the bit-by-bit model."""

import numpy as np
import pytest

from kouread.model import params, synthetic, training
from kouread.model.link import Codes, Link
from kouread.prbs import prbs7

NOMINAL = Codes(strobe=35, gate=10, vref=[32] * 8, deskew=[0] * 8)
TIMING = training.ReadTiming(synthetic.GATE_REQ_RISE_PS, synthetic.GATE_REQ_FALL_PS, synthetic.PREAMBLE_PS)
DAC_STEP_MV = 130.0 / 63

# Strobe window that strobe_train finds on eye_params (edges 12 and 59), and the offsets of the VREF
# search points that it gives, 8, 12, 14 and 15 32nds of it
EYE_WINDOW = 47
EYE_OFFSETS = [11, 17, 20, 22]


def eye_params():
    """Cursors of 20, 210 and 20 mV with 60 ps ramps and a DAC of 60 to 190 mV: the PRBS eye spans
    40 to 210 mV at its centre, wider than the DAC, and narrows to about 85 to 165 mV eleven strobe
    codes either side and to about 120 to 130 mV at 22 codes."""
    pulse = synthetic.cursor_pulse(20.0, 210.0, 20.0, 60.0).tolist()
    dac = [60.0 + DAC_STEP_MV * code for code in range(64)]
    return params.parse(synthetic.params(channel={"pulse_mv": pulse}, dac={"vref_mv": dac}))


def prbs_errors(stream):
    """Bits of a stream that break b[n] = b[n-6] xor b[n-7]."""
    stream = np.asarray(stream)
    return int(np.sum(stream[7:] != stream[1:-6] ^ stream[:-7]))


# Edges of a sweep

@pytest.mark.parametrize("flags, edges", [
    ([0, 1, 1, 0, 1, 0], (1, 4)),
    ([0, 0, 0], None),
    ([1, 1, 1, 1], (0, 3)),
    ([0, 0, 1, 0], (2, 2)),
])
def test_pass_edges_are_the_first_and_last_pass(flags, edges):
    assert training.pass_edges([bool(flag) for flag in flags]) == edges


@pytest.mark.parametrize("flags, reference, edges", [
    ("..PPPPP...P.P.", 4, (2, 6)),      # stray passes after the window
    ("P.P...PPPPP...", 8, (6, 10)),     # stray passes before it
    ("..PPP....PPPP.", 2, (2, 4)),      # the run that holds the reference, not the longer one
    ("..PPP....PPPP.", 10, (9, 12)),    # the same runs, the other reference
    ("..PPP....PPPP.", 6, (9, 12)),     # between the runs: the first one past the reference
    ("..PPP.........", 6, None),        # every pass short of the reference
    ("......PPP..PP.", 3, (6, 8)),      # nothing before the reference: the first run after it
    ("..............", 5, None),
    ("PPPPPPPPPPPPPP", 0, (0, 13)),
    (".......PPPPPPP", 9, (7, 13)),     # a run that reaches the last code
])
def test_run_edges_keep_the_run_of_the_reference(flags, reference, edges):
    assert training.run_edges([flag == "P" for flag in flags], reference) == edges


@pytest.mark.parametrize("flags, reference, edges", [
    ("P....PPPPP...P", 7, (5, 9)),      # stray passes at both ends
    ("..PPP.........", 6, (2, 4)),      # every pass short of the reference: that run is kept
    ("PP..PPP.......", 9, (4, 6)),      # the last run short of the reference
    ("PPP.......PP..", 6, (10, 11)),    # a run past the reference replaces the one short of it
    ("..PPP....PPPP.", 2, (2, 4)),      # the run that holds the reference
    ("PPPPPPP.....PP", 3, (0, 6)),      # a run from code 0 that holds the reference
    ("..............", 5, None),
])
def test_run_edges_keep_a_short_run_for_vref(flags, reference, edges):
    assert training.run_edges([flag == "P" for flag in flags], reference, keep_short=True) == edges


@pytest.mark.parametrize("flags, reference, edges", [
    ("....P.PPPPPPP...", 2, (6, 12)),       # one-code stray past the reference, then the eye
    ("....PPP.PPPPPPP.", 2, (8, 14)),       # three-code stray
    ("....PPPP.PPPPPP.", 2, (4, 7)),        # four codes are a run, and the fail after it closes
    ("....PPPPPP.P....", 2, (4, 9)),        # a stray after the eye changes nothing
    ("P.PP....PPPPPP..", 5, (8, 13)),       # strays short of the reference
    ("..........P.....", 5, None),          # a lone stray
])
def test_run_edges_forget_a_stray_in_the_strobe_sweeps(flags, reference, edges):
    assert training.run_edges([flag == "P" for flag in flags], reference, shortest=4) == edges


def test_run_edges_forget_the_stray_at_the_eye_edge():
    """Strobe sweep with a pass at code 9, a fail at 10 and the eye from 11 to 67, against a
    reference of 8."""
    flags = [code == 9 or 11 <= code <= 67 for code in range(128)]
    assert training.run_edges(flags, 8, shortest=4) == (11, 67)
    assert training.run_edges(flags, 8) == (9, 9)


@pytest.mark.parametrize("flags, reference, edges", [
    ("....P.PPPPPPP...", 2, (4, 4)),
    ("....PPP.PPPPPPP.", 2, (4, 6)),
    ("P....PPPPP...P", 7, (5, 9)),
    ("PPP.......PP..", 6, (10, 11)),
])
def test_run_edges_shortest_leaves_the_vref_sweeps_alone(flags, reference, edges):
    flags = [flag == "P" for flag in flags]
    assert training.run_edges(flags, reference, keep_short=True, shortest=4) == edges
    assert training.run_edges(flags, reference, keep_short=True) == edges


@pytest.mark.parametrize("flags, reference, edges", [
    ("....P.PPPPPPP...", 2, (4, 4)),
    ("....PPP.PPPPPPP.", 2, (4, 6)),
])
def test_run_edges_close_on_a_stray_without_shortest(flags, reference, edges):
    flags = [flag == "P" for flag in flags]
    assert training.run_edges(flags, reference, shortest=1) == edges
    assert training.run_edges(flags, reference) == edges


# Bits of a trial

def test_trial_reads_run_on_from_burst_to_burst():
    period = prbs7(127)
    bursts = training.training_reads()
    assert bursts.shape == (4, 8, 32)
    streams = bursts.transpose(1, 0, 2).reshape(8, 128)
    for dq in range(8):
        assert prbs_errors(streams[dq]) == 0

        # The first 127 bits are the whole period from the DQ's own phase
        assert np.array_equal(streams[dq][:127], np.roll(period, -16 * dq))
    with pytest.raises(ValueError):
        training.training_reads(phases=[0] * 7)


def test_trial_fails_on_any_read():
    link = Link(eye_params())
    bursts = training.training_reads()
    exact, shifted = training.trial_result(link, NOMINAL, TIMING, bursts)
    assert exact.all() and not shifted.any()

    # A DQ stuck at zero fails, the others pass
    stuck = Link(eye_params(), stuck=[None, None, 0, None, None, None, None, None])
    exact, _ = training.trial_result(stuck, NOMINAL, TIMING, bursts)
    assert exact.tolist() == [True, True, False, True, True, True, True, True]
    with pytest.raises(ValueError):
        training.trial_result(link, NOMINAL, TIMING, np.zeros((4, 7, 32), dtype=np.uint8))


# VREF

def ideal_vref_mv(link, codes, offset):
    """VREF midway in the eyes at the two search points, averaged, from the levels the samplers see
    over every read of a trial."""
    middles = []
    for side in (-1, 1):
        lowest_one = np.full(8, np.inf)
        highest_zero = np.full(8, -np.inf)
        for bits in training.training_reads():
            levels = link.sampled_levels_mv(codes.replace(strobe=codes.strobe + side * offset), bits)
            for dq in range(8):
                lowest_one[dq] = min(lowest_one[dq], levels[dq][bits[dq] == 1].min())
                highest_zero[dq] = max(highest_zero[dq], levels[dq][bits[dq] == 0].max())
        middles.append((lowest_one + highest_zero) / 2)
    return np.mean(middles, axis=0) - link.params.rx.offset_mv - link.offset_mv


def test_strobe_window_of_the_eye():
    result = training.strobe_train(Link(eye_params()), NOMINAL, TIMING)
    print(f"training: strobe {result.strobe}, window {result.window} codes, edges {result.edges[0]}")
    assert result.window == EYE_WINDOW
    assert result.edges == [(12, 59)] * 8
    assert training.search_offsets(EYE_WINDOW) == EYE_OFFSETS
    assert training.search_offsets(64) == [16, 24, 28, 30]


def test_vref_follows_the_receiver_offset():
    offsets = np.array([-12.0, 12.0, -12.0, 12.0, -12.0, 12.0, -5.0, 5.0])
    plain = Link(eye_params())
    eye = plain.margins(NOMINAL, training.training_pattern()).eye_height_mv
    print(f"training: eye height {eye:.1f} mV about VREF {plain.vref_mv(32):.1f} mV at strobe code 35")
    assert 165.0 < eye < 171.0

    # Train each DQ with no offset, then with its offset
    for link in (plain, Link(eye_params(), offset_mv=offsets)):
        result = training.vref_train(link, NOMINAL, TIMING, window_codes=EYE_WINDOW)
        trained = np.array([link.vref_mv(code) for code in result.vref])
        ideal = ideal_vref_mv(link, NOMINAL, result.offset)
        print(f"training: offsets {link.offset_mv.tolist()} mV, VREF codes {result.vref}, causes {result.causes}, "
              f"offset {result.offset}, error against the middles {np.round(trained - ideal, 2).tolist()} mV")
        assert result.causes == ["ok"] * 8
        assert result.offset == EYE_OFFSETS[0] and len(result.tries) == 1

        # The threshold at the pad is VREF plus the offset, so VREF moves against the offset
        assert np.all(np.abs(trained - ideal) <= DAC_STEP_MV)


def test_vref_search_moves_out_while_a_range_is_clipped():
    # 30 mV puts DQ 0's lower range on code 0 at the quarter points and off it one move out
    link = Link(eye_params(), offset_mv=[30.0] + [0.0] * 7)
    result = training.vref_train(link, NOMINAL, TIMING, window_codes=EYE_WINDOW)
    moves = [(found["offset"], found["edges"][0]) for found in result.tries]
    print(f"training: DQ 0 at +30 mV, tries {moves}, VREF {result.vref}")
    assert [found["offset"] for found in result.tries] == EYE_OFFSETS[:2]
    assert result.tries[0]["stopped"] == -1 and result.tries[1]["stopped"] is None
    assert result.offset == EYE_OFFSETS[1] and result.causes == ["ok"] * 8
    ideal = ideal_vref_mv(link, NOMINAL, result.offset)
    assert abs(link.vref_mv(result.vref[0]) - ideal[0]) <= DAC_STEP_MV


def test_vref_search_at_the_centre_alone_misses_the_offset():
    print("training: a search at the centre alone stops clipped and keeps the code whatever the offset")
    for offset in (-12.0, 12.0):
        link = Link(eye_params(), offset_mv=[offset] * 8)
        result = training.vref_train(link, NOMINAL, TIMING, window_codes=0)
        assert result.causes == ["clipped"] * 8
        assert len(result.tries) == 1
        assert set(result.vref) <= {31, 32}
    assert Link(eye_params()).vref_mv(0) == pytest.approx(60.0)


@pytest.mark.parametrize("dq, offset", [(0, 60.0), (5, -60.0)])
def test_vref_clipped_cause_only_at_the_outermost_points(dq, offset):
    offsets = [0.0] * 8
    offsets[dq] = offset
    result = training.vref_train(Link(eye_params(), offset_mv=offsets), NOMINAL, TIMING, window_codes=EYE_WINDOW)
    print(f"training: DQ {dq} at {offset:+.0f} mV, offsets tried {[found['offset'] for found in result.tries]}, "
          f"edges {result.edges[dq]}, causes {result.causes}")
    assert [found["offset"] for found in result.tries] == EYE_OFFSETS
    end = 0 if offset > 0 else 63
    assert all(found is not None and end in found for found in result.edges[dq])
    assert result.causes[dq] == "clipped"
    assert result.causes[:dq] + result.causes[dq + 1:] == ["ok"] * 7


# VREF search on given pass flags

SEARCH_CENTRE = 64
SEARCH_WINDOW = 32


def flags_of(text):
    """Pass flags of a VREF sweep from 64 characters, P for a pass."""
    assert len(text) == 64
    return np.array([flag == "P" for flag in text])


def given_sweeps(monkeypatch, rows):
    """Make vref_sweep return, at each strobe code, the rows given for it (DQ 0 first, the
    others passing from code 20 to 40), and record the strobe codes swept."""
    plain = flags_of("." * 20 + "P" * 21 + "." * 23)
    swept = []

    def sweep(link, codes, timing, strobe, pattern=None, aggressor_bits=None):
        swept.append(strobe)
        columns = list(rows.get(strobe, [])) + [plain] * (8 - len(rows.get(strobe, [])))
        return np.stack(columns, axis=1)

    monkeypatch.setattr(training, "vref_sweep", sweep)
    return swept


def given_search(final=True):
    codes = Codes(strobe=SEARCH_CENTRE, gate=10, vref=[28] * 8, deskew=[0] * 8)
    return training.vref_train(None, codes, TIMING, window_codes=SEARCH_WINDOW, final=final)


def test_vref_stray_pass_at_code_63_is_ignored(monkeypatch):
    stray = flags_of("." * 24 + "P" * 15 + "." * 23 + ".P")
    swept = given_sweeps(monkeypatch, {56: [stray], 72: [stray]})
    result = given_search()
    print(f"training: stray at code 63, swept at {swept}, edges {result.edges[0]}, VREF {result.vref[:2]}")
    assert swept == [56, 72]
    assert result.edges[0] == [(24, 38), (24, 38)]
    assert result.causes == ["ok"] * 8
    assert result.vref[:2] == [31, 30]

    # The first search takes the first and last pass, but the fails below the stray keep it from
    # clipping, so it stays at its first points
    first = given_search(final=False)
    print(f"training: first search offsets {[found['offset'] for found in first.tries]}, VREF {first.vref[:2]}")
    assert [found["offset"] for found in first.tries] == [8]
    assert first.edges[0] == [(24, 63), (24, 63)]
    assert first.causes == ["ok"] * 8
    assert first.vref[:2] == [(24 + 63 + 24 + 63 + 2) // 4, 30]


def test_first_vref_search_moves_out_on_passes_unbroken_to_code_63(monkeypatch):
    clipped = flags_of("." * 30 + "P" * 34)
    rows = {}
    for offset in (8, 12, 14, 15):
        rows[SEARCH_CENTRE - offset] = [clipped]
        rows[SEARCH_CENTRE + offset] = [clipped]
    swept = given_sweeps(monkeypatch, rows)
    first = given_search(final=False)
    print(f"training: first search on a range clipped at 63, swept at {swept}, VREF {first.vref[:2]}")
    assert swept == [56, 72, 52, 76, 50, 78, 49, 79]
    assert [found["offset"] for found in first.tries] == [8, 12, 14, 15]
    assert first.edges[0] == [(30, 63), (30, 63)]
    assert first.causes == ["clipped"] + ["ok"] * 7
    assert first.vref[:2] == [47, 30]


@pytest.mark.parametrize("flags, unbroken", [
    ("....PPPP", True),
    ("PPPPPPPP", True),
    (".......P", True),         # a lone pass at the last code, nothing below it
    ("..PP.PPP", False),        # a fail inside the passes
    ("..PPPP..", False),        # passes that stop short of the last code
    ("P......P", False),        # passes at both ends only
    ("........", False),
])
def test_unbroken_to_top(flags, unbroken):
    assert training.unbroken_to_top([flag == "P" for flag in flags]) is unbroken


def test_vref_stray_pass_at_code_0_moves_out_then_is_ignored(monkeypatch):
    stray = flags_of("P" + "." * 25 + "P" * 15 + "." * 23)
    rows = {strobe: [stray] for strobe in (56, 52, 50, 49)}
    rows[79] = [flags_of("P." + "." * 20 + "P" * 23 + "." * 19)]
    swept = given_sweeps(monkeypatch, rows)
    result = given_search()
    print(f"training: stray at code 0, swept at {swept}, edges {result.edges[0]}, VREF {result.vref[:2]}")

    # Each try before the last stops at its first trial, as in the logic
    assert swept == [56, 52, 50, 49, 79]
    assert [found["stopped"] for found in result.tries] == [-1, -1, -1, None]
    assert result.offset == 15
    assert result.edges[0] == [(26, 40), (22, 44)]
    assert result.causes == ["ok"] * 8
    assert result.vref[0] == (26 + 40 + 22 + 44 + 2) // 4


@pytest.mark.parametrize("low, high, edges", [
    ("P" * 18 + "." * 46, "P" * 22 + "." * 42, [(0, 17), (0, 21)]),            # wholly below VREF 28
    ("." * 36 + "P" * 28, "." * 40 + "P" * 24, [(36, 63), (40, 63)]),          # wholly above it
    ("P" * 35 + "." * 26 + "P.P", "P" * 33 + "." * 31, [(0, 34), (0, 32)]),    # holds it, a stray past it
])
def test_vref_true_clipped_run_sets_the_cause(monkeypatch, low, high, edges):
    rows = {}
    for offset in (8, 12, 14, 15):
        rows[SEARCH_CENTRE - offset] = [flags_of(low)]
        rows[SEARCH_CENTRE + offset] = [flags_of(high)]
    given_sweeps(monkeypatch, rows)
    result = given_search()
    print(f"training: DQ 0 edges {result.edges[0]}, causes {result.causes}, offset {result.offset}")
    assert result.offset == 15
    assert result.edges[0] == edges
    assert result.causes == ["clipped"] + ["ok"] * 7


def test_vref_dq_without_a_run_at_one_point(monkeypatch):
    rows = {56: [flags_of("." * 20 + "P" * 22 + "." * 22)], 72: [flags_of("." * 64)]}
    given_sweeps(monkeypatch, rows)

    # The second search names it and leaves the lower middle in its register
    result = given_search()
    print(f"training: DQ 0 edges {result.edges[0]}, causes {result.causes}, VREF {result.vref[:2]}")
    assert result.edges[0] == [(20, 41), None]
    assert result.causes == ["no_window"] + ["ok"] * 7
    assert result.vref[:2] == [30, 30]

    # The first search takes the middle of the one run, rounding half up
    first = given_search(final=False)
    assert first.causes[0] == "no_window"
    assert first.vref[:2] == [31, 30]


# Coarse strobe step

@pytest.mark.parametrize("counts, strobe, run_start, window", [
    ([0, 3, 5, 5, 7, 8, 8, 7, 3, 0], 22, 16, 24),       # one run at the top count
    ([8, 8, 6, 8, 8, 8, 2, 0], 16, 8, 24),              # the longer of two runs, found second
    ([8, 8, 8, 6, 8, 8, 2, 0], 4, 0, 24),               # the same runs, the longer first
    ([2, 7, 7, 4, 7, 7, 1], 6, 0, 20),                  # equal runs: the earlier one
    ([5, 5, 5, 5, 5, 6, 5, 5], 20, 16, 32),             # a higher count beats a longer run
    ([8, 8, 8, 0], 4, 0, 12),                           # a run from code 0
])
def test_coarse_choice_takes_the_longest_run_at_the_top_count(counts, strobe, run_start, window):
    assert training.coarse_choice(counts) == {"strobe": strobe, "run_start": run_start, "window": window}


def test_coarse_choice_needs_the_byte_vote():
    assert training.coarse_choice([0, 4, 4, 3, 0]) is None
    assert training.coarse_choice([0, 4, 5, 3, 0]) == {"strobe": 8, "run_start": 4, "window": 4}


def test_coarse_strobe_lies_in_every_dq_eye_when_the_vote_centre_does_not():
    """Five DQ 20 ps early and three 20 ps late on the ideal eye: the byte vote passes from code 0
    to 48, and its middle (24) misses the late DQ. Every DQ passes at codes 32 to 40, and at 20
    and 48 as well, where the late or early DQ pass a whole bit off by chance."""
    skew = [-20.0] * 5 + [20.0] * 3
    link = Link(params.parse(synthetic.params()), skew_ps=skew)
    character = np.tile([(0x526EB523 >> bit) & 1 for bit in range(32)], (8, 1))
    result = training.coarse_train(link, NOMINAL, TIMING, character)
    print(f"coarse: counts {result.counts}, strobe {result.strobe}, run from {result.run_start}")
    voted = [4 * index for index, count in enumerate(result.counts) if count >= 5]
    middle = (voted[0] + voted[-1]) // 2
    assert training.trial_result(link, NOMINAL.replace(strobe=middle), TIMING, character)[0].tolist() \
        == [True] * 5 + [False] * 3
    assert middle == 24
    assert result.strobe == 36 and result.run_start == 28
    assert result.passes[result.strobe // 4].all()
    assert training.trial_result(link, NOMINAL.replace(strobe=result.strobe), TIMING, character)[0].all()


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


def test_strobe_train_forgets_a_stray_at_the_eye_edge(monkeypatch):
    """Both sweeps pass every DQ from code 11 to 67, and DQ 0 at code 9 as well, with the coarse
    run starting at 8. No DQ passes at code 10, where the deskew probe is parked."""
    exact = np.zeros((128, 8), dtype=bool)
    exact[11:68] = True
    exact[9, 0] = True
    parked = []

    def sweep(link, codes, timing, pattern, aggressor_bits=None):
        return exact, np.zeros_like(exact)

    def trial(link, codes, timing, pattern=None, aggressor_bits=None):
        parked.append(codes.strobe)
        return np.zeros(8, dtype=bool), np.zeros(8, dtype=bool)

    monkeypatch.setattr(training, "strobe_sweep", sweep)
    monkeypatch.setattr(training, "trial_result", trial)
    result = training.strobe_train(None, NOMINAL, TIMING, reference=8)
    print(f"strobe {result.strobe}, window {result.window}, edges {result.edges[:2]}, probe at {parked}")
    assert result.causes == ["ok"] * 8
    assert result.edges == [(11, 67)] * 8
    assert parked == [10]
    assert result.strobe == 39 and result.window == 56
    assert result.deskew == [0] * 8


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
