"""Training steps of the logic on the bit-by-bit model."""

from dataclasses import dataclass, field

import numpy as np

from ..prbs import prbs7
from .link import DQ_COUNT, TOP_CODE

WORDS_PER_BURST = 4
BURST_BITS = 32
PRBS_PERIOD = 127

# A trial of the strobe, deskew and VREF steps takes four PRBS7 reads, 128
# bits, so that every bit of the period is sampled whatever the phase.
TRIAL_READS = 4

# The VREF search points lie these many 32nds of the strobe window from its
# centre: the quarter points first, then further out while a range is clipped.
SEARCH_REACH = (8, 12, 14, 15)

# The coarse strobe step reads the training character every 4 codes and
# needs 5 of the 8 DQ to pass somewhere.
COARSE_STEP = 4
BYTE_VOTE = 5


@dataclass(frozen=True)
class ReadTiming:
    gate_req_rise_ps: float
    gate_req_fall_ps: float
    preamble_ps: float
    idle: str = "quiet"


@dataclass
class VrefResult:
    vref: list
    causes: list
    edges: dict = field(repr=False)
    offset: int = None
    tries: list = field(default_factory=list, repr=False)


@dataclass
class CoarseResult:
    strobe: int
    run_start: int
    window: int
    counts: list
    passes: np.ndarray = field(repr=False)


@dataclass
class StrobeResult:
    strobe: int
    deskew: list
    causes: list
    edges: list
    reads: int
    window: int = None
    quarter: int = None


def training_pattern():
    """32 bits a DQ, each DQ a different stretch of one PRBS7 run."""
    return prbs7(BURST_BITS * DQ_COUNT).reshape(DQ_COUNT, BURST_BITS)


def training_reads(reads=TRIAL_READS, phases=None):
    """Bursts of one trial, shape (reads, 8, 32): PRBS7 running on from burst to burst, each DQ
    from its own phase (16 bits apart unless given)."""
    phases = 16 * np.arange(DQ_COUNT) if phases is None else np.asarray(phases, dtype=int)
    if phases.shape != (DQ_COUNT,):
        raise ValueError(f"phases need {DQ_COUNT} values, got {phases.shape}")
    period = prbs7(PRBS_PERIOD)
    index = (phases[:, None] + np.arange(BURST_BITS * reads)[None, :]) % PRBS_PERIOD
    return period[index].reshape(DQ_COUNT, reads, BURST_BITS).transpose(1, 0, 2)


def _bursts(pattern):
    """The bursts of a trial: one burst of 8 rows, or a stack of them."""
    if pattern is None:
        return training_reads()
    pattern = np.asarray(pattern)
    if pattern.ndim == 2:
        return pattern[None]
    if pattern.ndim != 3 or pattern.shape[1] != DQ_COUNT:
        raise ValueError(f"a trial is one burst of {DQ_COUNT} rows or a stack of them, got shape {pattern.shape}")
    return pattern


def _aggressor(aggressor_bits, burst, index):
    if aggressor_bits is None:
        return None
    if isinstance(aggressor_bits, str):
        if aggressor_bits != "neighbour":
            raise ValueError(f"aggressor_bits must be None, 'neighbour' or bits, got {aggressor_bits!r}")
        return np.roll(burst, -1, axis=0)
    aggressor = np.asarray(aggressor_bits)
    return aggressor[index] if aggressor.ndim == 3 else aggressor


def read_result(link, codes, timing, pattern, aggressor_bits=None):
    """Per DQ: the burst gave four words, the first flagged, carrying the pattern exactly; and the
    same with the pattern one bit late or early, which is a wrong edge index."""
    burst = link.read(codes, timing.gate_req_rise_ps, timing.gate_req_fall_ps, timing.preamble_ps, pattern,
                      aggressor_bits=aggressor_bits, idle=timing.idle)
    framed = len(burst.words) == WORDS_PER_BURST and burst.words[0].fw == 1
    if not framed:
        return np.zeros(DQ_COUNT, dtype=bool), np.zeros(DQ_COUNT, dtype=bool)
    received = burst.received()
    exact = np.all(received == pattern, axis=1)
    shifted = np.all(received[:, 1:] == pattern[:, :-1], axis=1) | np.all(received[:, :-1] == pattern[:, 1:], axis=1)
    return exact, shifted


def trial_result(link, codes, timing, pattern=None, aggressor_bits=None):
    """Per DQ: every read of the trial exact, and every read exact or one bit off."""
    exact = np.ones(DQ_COUNT, dtype=bool)
    near = np.ones(DQ_COUNT, dtype=bool)
    for index, burst in enumerate(_bursts(pattern)):
        hit, shifted = read_result(link, codes, timing, burst, _aggressor(aggressor_bits, burst, index))
        exact &= hit
        near &= hit | shifted
    return exact, near & ~exact


def pass_edges(flags):
    """First and last passing code of a sweep, None when nothing passes."""
    passing = np.flatnonzero(np.asarray(flags, dtype=bool))
    if not passing.size:
        return None
    return int(passing[0]), int(passing[-1])


def unbroken_to_top(flags):
    """Whether a sweep passes at every code from its first pass to its last code, as the logic's
    per-DQ mark of a fail after a pass tells it."""
    flags = np.asarray(flags, dtype=bool)
    passing = np.flatnonzero(flags)
    return bool(passing.size) and bool(flags[passing[0]:].all())


def run_edges(flags, reference, keep_short=False, shortest=1):
    """First and last code of the run of passes that holds the reference, None when there is none.

    As in the logic's sweep tracker, the first fail past the reference ends the search, so a DQ
    whose passes all lie past it keeps the first run there. A run that ends at or short of the
    reference is forgotten, so a DQ whose passes all lie short of it has none. With keep_short
    (the VREF sweeps) such a run is kept until a later run replaces it, so that a DQ whose eye
    lies wholly below its reference keeps the last run there. Without it, a run of fewer than
    shortest codes is a stray and is forgotten wherever it ends (the strobe sweeps give one
    coarse step).
    """
    seen = closed = stale = False
    first = last = None
    for code, flag in enumerate(np.asarray(flags, dtype=bool)):
        if closed:
            break
        if flag:
            first = code if not seen or stale else first
            last = code
            seen, stale = True, False
        elif seen and not stale:
            stray = not keep_short and last - first + 1 < shortest
            if code > reference and not stray:
                closed = True
            elif keep_short:
                stale = True
            else:
                seen = False
    return (first, last) if seen else None


def coarse_choice(counts, step=COARSE_STEP, vote=BYTE_VOTE):
    """Coarse strobe code from the count of passing DQ at codes 0, step, 2 step and so on.

    The code is the middle of the longest run of codes at the highest count, the earlier run on a
    tie, as (first + last) / 2. The strobe sweeps later keep each DQ's run from one step before
    that run's first code (run_start). The window is the byte vote's span plus one step. Returns
    None when no code reaches the vote.
    """
    counts = [int(count) for count in counts]
    voted = [index for index, count in enumerate(counts) if count >= vote]
    if not voted:
        return None
    best = max(counts)
    runs = []
    for index, count in enumerate(counts):
        if count != best:
            continue
        if runs and runs[-1][1] == index - 1:
            runs[-1][1] = index
        else:
            runs.append([index, index])
    first, last = max(runs, key=lambda run: (run[1] - run[0], -run[0]))
    return {"strobe": step * (first + last) // 2, "run_start": max(first - 1, 0) * step,
            "window": step * (voted[-1] - voted[0] + 1)}


def coarse_train(link, codes, timing, pattern, aggressor_bits=None):
    """Coarse strobe step: the training character read at every COARSE_STEP codes, exact on each
    DQ, and the code from coarse_choice. None when no code passes the byte vote."""
    grid = range(0, TOP_CODE["strobe"] + 1, COARSE_STEP)
    passes = np.array([trial_result(link, codes.replace(strobe=strobe), timing, pattern, aggressor_bits)[0]
                       for strobe in grid])
    choice = coarse_choice(passes.sum(axis=1))
    if choice is None:
        return None
    return CoarseResult(counts=passes.sum(axis=1).tolist(), passes=passes, **choice)


def vref_sweep(link, codes, timing, strobe, pattern=None, aggressor_bits=None):
    """Pass flags of every VREF code at one strobe code, one row per VREF code."""
    top = TOP_CODE["vref"]
    table = np.zeros((top + 1, DQ_COUNT), dtype=bool)
    for vref in range(top + 1):
        trial = codes.replace(strobe=strobe, vref=[vref] * DQ_COUNT)
        table[vref] = trial_result(link, trial, timing, pattern, aggressor_bits)[0]
    return table


def search_points(codes, offset):
    """Strobe codes of the two VREF search points, held inside the code range."""
    return {side: int(np.clip(codes.strobe + side * offset, 0, TOP_CODE["strobe"])) for side in (-1, 1)}


def vref_sweeps(link, codes, timing, offset, pattern=None, aggressor_bits=None):
    """Pass flags of every VREF code at the strobe centre moved offset codes each way."""
    return {side: vref_sweep(link, codes, timing, strobe, pattern, aggressor_bits)
            for side, strobe in search_points(codes, offset).items()}


def search_offsets(window_codes):
    """Offsets of the VREF search points from the strobe centre, in strobe codes, for a strobe
    window of window_codes: 8, 12, 14 and 15 32nds of it, rounded down."""
    return [(int(window_codes) * reach) >> 5 for reach in SEARCH_REACH]


def vref_train(link, codes, timing, pattern=None, quarter_codes=16, aggressor_bits=None, window_codes=None,
               final=True):
    """VREF per DQ from sweeps at the strobe centre moved each way, as the logic runs it.

    The points start a quarter of the strobe window (window_codes, four times quarter_codes when
    not given) from the centre, below it first. At each point a DQ keeps the run of passes that
    holds its current VREF code (run_edges with keep_short), and the middle of the lower run
    becomes its code at once, so that it is the reference of the upper point. The first search
    (final False) takes the first and last pass instead, since its points can lie outside a
    skewed DQ's eye, where the passes are strays on both sides of mid-swing. Such a range can
    end at code 63 on a lone stray, and moving out on it takes the points past the eyes, so it
    counts as touching 63 only when the DQ passes at every code from its first pass up
    (unbroken_to_top). The two middles are then averaged, rounding half up. While a run touches
    code 0 or 63, the points move out, to 12, 14 and then 15 32nds of the window, and the search
    runs again. A try before the last stops at its first trial when a DQ passes at code 0, since
    that range is clipped. A run still touching an end at the last points sets the clipped cause,
    and a DQ without a run at one of them the no_window cause. With final False (the first
    search) such a DQ takes the middle of the run it has. An empty window gives one search at
    the centre.
    """
    top = TOP_CODE["vref"]
    window = 4 * quarter_codes if window_codes is None else window_codes
    offsets = search_offsets(window) if window else [0]
    current = list(codes.vref)
    tries = []
    for index, offset in enumerate(offsets):
        may_stop = index < len(SEARCH_REACH) - 1
        clipped = [False] * DQ_COUNT
        edges = {dq: [None, None] for dq in range(DQ_COUNT)}
        stopped = None
        for column, (side, strobe) in enumerate(search_points(codes, offset).items()):
            table = vref_sweep(link, codes, timing, strobe, pattern, aggressor_bits)
            if may_stop and table[0].any():
                stopped = side
                clipped = [old or bool(new) for old, new in zip(clipped, table[0])]
                break
            for dq in range(DQ_COUNT):
                if final:
                    found = run_edges(table[:, dq], current[dq], keep_short=True)
                else:
                    found = pass_edges(table[:, dq])
                edges[dq][column] = found
                if found is None:
                    continue
                top_clipped = found[1] == top and (final or unbroken_to_top(table[:, dq]))
                clipped[dq] = clipped[dq] or found[0] == 0 or top_clipped
                if side == -1:
                    current[dq] = (found[0] + found[1]) >> 1
        tries.append({"offset": offset, "edges": edges, "stopped": stopped})

        # Average the two middles per DQ
        if stopped is None:
            for dq in range(DQ_COUNT):
                found = [edge for edge in edges[dq] if edge is not None]
                if len(found) == 2:
                    current[dq] = (sum(found[0]) + sum(found[1]) + 2) >> 2
                elif found and not final:
                    current[dq] = (sum(found[0]) + 1) >> 1
        if not any(clipped):
            break

    # Only a completed try names a DQ without a run
    missing = [stopped is None and None in edges[dq] for dq in range(DQ_COUNT)]
    causes = ["no_window" if missing[dq] else "clipped" if clipped[dq] else "ok" for dq in range(DQ_COUNT)]
    return VrefResult(vref=current, causes=causes, edges=edges, offset=offset, tries=tries)


def strobe_sweep(link, codes, timing, pattern, aggressor_bits=None):
    """Pass and wrong-edge-index flags at every strobe code, one row per code."""
    exact = np.zeros((TOP_CODE["strobe"] + 1, DQ_COUNT), dtype=bool)
    shifted = np.zeros_like(exact)
    for strobe in range(TOP_CODE["strobe"] + 1):
        exact[strobe], shifted[strobe] = trial_result(link, codes.replace(strobe=strobe), timing, pattern,
                                                      aggressor_bits)
    return exact, shifted


def strobe_train(link, codes, timing, pattern=None, aggressor_bits=None, reference=None):
    """Strobe code and deskew codes from strobe sweeps.

    Each DQ's window is the run of passing codes that holds the reference (the starting strobe
    code when not given; the logic gives the coarse step's run_start). The strobe
    is parked one code before the latest early (left) edge, and every DQ that still passes there
    steps its deskew until it fails. A DQ whose early edge lies below code 0 passes there too, so
    it is caught without its edge being seen. A second sweep gives the common window, whose
    centre is taken with one extra bit and rounded half up; a quarter of its width is the
    quarter-point move for the VREF search.
    """
    bursts = _bursts(pattern)
    reference = codes.strobe if reference is None else reference
    reads = 0
    causes = ["ok"] * DQ_COUNT

    # Find each DQ's edges
    exact, shifted = strobe_sweep(link, codes, timing, bursts, aggressor_bits)
    reads += exact.shape[0] * len(bursts)
    edges = [run_edges(exact[:, dq], reference, shortest=COARSE_STEP) for dq in range(DQ_COUNT)]
    for dq, found in enumerate(edges):
        if found is None:
            causes[dq] = "edge_index" if shifted[:, dq].any() else "no_window"
    seen = [dq for dq in range(DQ_COUNT) if edges[dq] is not None]
    if not seen:
        return StrobeResult(strobe=codes.strobe, deskew=list(codes.deskew), causes=causes, edges=edges, reads=reads)

    # Delay every DQ that passes just before the latest early edge
    latest = max(edges[dq][0] for dq in seen)
    deskew = list(codes.deskew)
    early = list(seen) if latest > 0 else []
    while early:
        exact, _ = trial_result(link, codes.replace(strobe=latest - 1, deskew=deskew), timing, bursts, aggressor_bits)
        reads += len(bursts)
        early = [dq for dq in early if exact[dq]]
        for dq in list(early):
            if deskew[dq] == TOP_CODE["deskew"]:
                causes[dq] = "deskew_range"
                early.remove(dq)
            else:
                deskew[dq] += 1

    # Centre the strobe on the common window
    exact, _ = strobe_sweep(link, codes.replace(deskew=deskew), timing, bursts, aggressor_bits)
    reads += exact.shape[0] * len(bursts)
    edges = [run_edges(exact[:, dq], reference, shortest=COARSE_STEP) for dq in range(DQ_COUNT)]
    for dq in seen:
        if edges[dq] is None and causes[dq] == "ok":
            causes[dq] = "no_window"
    found = [edges[dq] for dq in seen if edges[dq] is not None]
    if not found:
        return StrobeResult(strobe=codes.strobe, deskew=deskew, causes=causes, edges=edges, reads=reads)
    left = max(edge[0] for edge in found)
    right = min(edge[1] for edge in found)
    if left > right:
        causes = [cause if cause != "ok" else "no_common" for cause in causes]
        return StrobeResult(strobe=codes.strobe, deskew=deskew, causes=causes, edges=edges, reads=reads)
    span = right - left
    return StrobeResult(strobe=(left + right + 1) >> 1, deskew=deskew, causes=causes, edges=edges, reads=reads,
                        window=span, quarter=span >> 2)


def residual_skew_ps(link, deskew):
    """Spread of the DQ timing (injected skew, clock route and deskew delay) over the eight DQ."""
    timing = link.skew_ps + link.clock_early_ps + np.array([link.deskew_shift_ps(code) for code in deskew])
    return float(np.ptp(timing))
