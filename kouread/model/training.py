"""Training steps of the logic on the bit-by-bit model."""

from dataclasses import dataclass, field

import numpy as np

from ..prbs import prbs7
from .link import DQ_COUNT, TOP_CODE

WORDS_PER_BURST = 4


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
    return prbs7(32 * DQ_COUNT).reshape(DQ_COUNT, 32)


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


def pass_edges(flags):
    """First and last passing code of a sweep, None when nothing passes."""
    passing = np.flatnonzero(np.asarray(flags, dtype=bool))
    if not passing.size:
        return None
    return int(passing[0]), int(passing[-1])


def vref_train(link, codes, timing, pattern=None, quarter_codes=16, aggressor_bits=None):
    """VREF per DQ from sweeps at the strobe centre moved a quarter UI (quarter_codes) each way.

    The middle of each pass range is taken and the two are averaged, rounding half up. A range
    that touches code 0 or 63 sets the clipped cause.
    """
    pattern = training_pattern() if pattern is None else np.asarray(pattern)
    top = TOP_CODE["vref"]
    sweeps = {}
    for side in (-1, 1):
        strobe = int(np.clip(codes.strobe + side * quarter_codes, 0, TOP_CODE["strobe"]))
        table = np.zeros((top + 1, DQ_COUNT), dtype=bool)
        for vref in range(top + 1):
            trial = codes.replace(strobe=strobe, vref=[vref] * DQ_COUNT)
            table[vref] = read_result(link, trial, timing, pattern, aggressor_bits)[0]
        sweeps[side] = table

    # Average the two middles per DQ
    trained, causes, edges = [], [], {}
    for dq in range(DQ_COUNT):
        found = [pass_edges(sweeps[side][:, dq]) for side in (-1, 1)]
        edges[dq] = found
        if None in found:
            trained.append(codes.vref[dq])
            causes.append("no_window")
            continue
        total = sum(low + high for low, high in found)
        trained.append((total + 2) // 4)
        clipped = any(low == 0 or high == top for low, high in found)
        causes.append("clipped" if clipped else "ok")
    return VrefResult(vref=trained, causes=causes, edges=edges)


def strobe_sweep(link, codes, timing, pattern, aggressor_bits=None):
    """Pass and wrong-edge-index flags at every strobe code, one row per code."""
    exact = np.zeros((TOP_CODE["strobe"] + 1, DQ_COUNT), dtype=bool)
    shifted = np.zeros_like(exact)
    for strobe in range(TOP_CODE["strobe"] + 1):
        exact[strobe], shifted[strobe] = read_result(link, codes.replace(strobe=strobe), timing, pattern, aggressor_bits)
    return exact, shifted


def strobe_train(link, codes, timing, pattern=None, aggressor_bits=None):
    """Strobe code and deskew codes from strobe sweeps.

    The strobe is parked one code before the latest early (left) edge, and every DQ that still
    passes there steps its deskew until it fails. A DQ whose early edge lies below code 0 passes
    there too, so it is caught without its edge being seen. A second sweep gives the common
    window, whose centre is taken with one extra bit and rounded half up; a quarter of its width
    is the quarter-point move for the VREF search.
    """
    pattern = training_pattern() if pattern is None else np.asarray(pattern)
    reads = 0
    causes = ["ok"] * DQ_COUNT

    # Find each DQ's edges
    exact, shifted = strobe_sweep(link, codes, timing, pattern, aggressor_bits)
    reads += exact.shape[0]
    edges = [pass_edges(exact[:, dq]) for dq in range(DQ_COUNT)]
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
        exact, _ = read_result(link, codes.replace(strobe=latest - 1, deskew=deskew), timing, pattern, aggressor_bits)
        reads += 1
        early = [dq for dq in early if exact[dq]]
        for dq in list(early):
            if deskew[dq] == TOP_CODE["deskew"]:
                causes[dq] = "deskew_range"
                early.remove(dq)
            else:
                deskew[dq] += 1

    # Centre the strobe on the common window
    exact, _ = strobe_sweep(link, codes.replace(deskew=deskew), timing, pattern, aggressor_bits)
    reads += exact.shape[0]
    edges = [pass_edges(exact[:, dq]) for dq in range(DQ_COUNT)]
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
    """Spread of the DQ timing (injected skew plus deskew delay) over the eight DQ."""
    timing = link.skew_ps + np.array([link.deskew_shift_ps(code) for code in deskew])
    return float(np.ptp(timing))
