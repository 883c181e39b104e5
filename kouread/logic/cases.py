"""Cases of the logic bench, their references and the list of known misses."""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..model.link import DQ_COUNT, TOP_CODE, Codes
from ..model.training import TRIAL_READS, training_reads
from .harness import CHARACTER, Dram, HarnessError, bits_of


@dataclass(frozen=True)
class Case:
    name: str
    review: str
    corner: str
    summary: str


CASES = [
    Case("nominal_training_tt", "", "tt",
         "training at tt passes, VREF at the model's eye centre, deskew leaves one step, PRBS7 reads are exact"),
    Case("no_eye_fails_with_cause", "", "tt",
         "a DQ whose pad is stuck has no eye, so training fails with its cause inside the step's time-out"),
    Case("s1_t3_toggling_idle_gate_in_preamble", "S1 T3", "ss_hot_wire2",
         "with the idle strobe toggling, the gate opens in the preamble and every read keeps bit 0"),
    Case("s2_short_count_dropped", "S2", "tt",
         "a burst of 15 strobe cycles is dropped and counted, and the reads after it are intact"),
    Case("s3_stuck_after_alignment_named", "S3", "tt",
         "a DQ stuck at zero from the VREF step on fails training with its cause and is named"),
    Case("s3_stuck_in_prbs_check_counted", "S3", "tt",
         "a DQ stuck at zero in the PRBS step is counted by the checker, which fails training and names it"),
    Case("r1_last_word_without_strobe", "R1", "tt",
         "with the strobe stopped after each postamble, every word of every burst reaches rd_data"),
    Case("r4_t1_phase_sweep_ss_hot_wire2", "R4 T1", "ss_hot_wire2",
         "training passes at 16 round-trip phases over 2 ns, the gate opens in the preamble, reads are exact"),
    Case("r8_clipped_eye_cause", "R8", "tt",
         "an offset that pushes a VREF pass range to code 0 sets the clipped cause and flag"),
    Case("t2_three_word_burst_framing", "T2", "tt",
         "gate training meets a three-word burst, and later every rd_data word comes from one burst"),
    Case("w7_settle_floor", "W7", "tt",
         "a TRIAL.settle written below the floor of the codes' multicycle holds and reads back the floor"),
]

# Cases that fail for a reason outside the bench, by name. A listed case that passes counts as a
# failure, so that the list is kept honest.
MISSES = {
    "nominal_training_tt": "on the tt set with the byte's routes and bias line, training passes and the PRBS7 reads are exact, "
                           "but DQ5's VREF lands 2.09 codes from the model's eye centre against 2, and DQ2's deskew stops "
                           "one step short, which leaves 3.13 ps of residual skew against one deskew and one strobe step "
                           "(2.99 ps)",
}

CASE_NAMES = [case.name for case in CASES]


def case_named(name):
    for case in CASES:
        if case.name == name:
            return case
    raise HarnessError(f"no case named {name!r}")


def tally(results, misses=None, names=None):
    """Verdict of each case run (all when names is None) from its result, which is None when the
    case left none: rows and the failure count.

    A case passes when its own checks passed and the simulator reported its test as passed.
    """
    misses = MISSES if misses is None else misses
    unknown = sorted(set(misses) - set(CASE_NAMES))
    if unknown:
        raise HarnessError(f"listed misses name no case: {', '.join(unknown)}")
    rows = []
    failures = 0
    for case in CASES:
        if names is not None and case.name not in names:
            continue
        result = results.get(case.name)
        passed = bool(result and result.get("passed") is True and result.get("simulator") == "pass")
        if case.name in misses:
            verdict = "listed miss passes, take it off the list" if passed else "listed miss"
            failed = passed
        else:
            verdict = "pass" if passed else "FAIL"
            failed = not passed
        failures += int(failed)
        rows.append({"name": case.name, "verdict": verdict, "counted": failed,
                     "reason": misses.get(case.name, "")})
    return rows, failures


def load_result(path):
    """A case's result file; a missing or garbled one is None."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError:
        return None
    if not isinstance(data, dict) or not isinstance(data.get("checks"), list):
        return None
    return data


# References from the model

def dq_spread(seed=1, skew_ps=15.0, offset_mv=12.0):
    """Skew and receiver offset of each DQ, uniform within the given spans, from a fixed seed."""
    rng = np.random.default_rng(seed)
    skew = rng.uniform(-skew_ps, skew_ps, DQ_COUNT)
    offset = rng.uniform(-offset_mv, offset_mv, DQ_COUNT)
    return [round(float(value), 2) for value in skew], [round(float(value), 2) for value in offset]


def character_bits(character=CHARACTER):
    return np.tile(bits_of(character), (DQ_COUNT, 1))


def prbs_reads(reads=TRIAL_READS, seed=1):
    """The bursts of one PRBS7 trial, shape (reads, 8, 32), each DQ at the bench DRAM's own phase."""
    return training_reads(reads, Dram(seed=seed).prbs_phase)


def vref_centre_codes(link, codes, offset, bits=None):
    """VREF code at the vertical centre of each DQ's eye at the two search points, from the model.

    The search points lie offset strobe codes either side of the strobe code. At each the centre
    is midway between the lowest one and the highest zero that the sampler sees over every burst
    of bits (one burst, or a stack of them; the four PRBS7 bursts of a trial by default), with
    DQ i+1 as the aggressor of DQ i. The two centres are averaged, less the receiver's corner and
    own offset, and turned into a code through the DAC table.
    """
    bursts = prbs_reads() if bits is None else np.asarray(bits)
    if bursts.ndim == 2:
        bursts = bursts[None]
    if bursts.ndim != 3 or bursts.shape[1] != DQ_COUNT:
        raise HarnessError(f"bits must be one burst of {DQ_COUNT} rows or a stack of them, got {bursts.shape}")
    centres = np.zeros(DQ_COUNT)
    for side in (-1, 1):
        strobe = int(np.clip(codes.strobe + side * offset, 0, TOP_CODE["strobe"]))
        lowest_one = np.full(DQ_COUNT, np.inf)
        highest_zero = np.full(DQ_COUNT, -np.inf)
        for burst in bursts:
            levels = link.sampled_levels_mv(codes.replace(strobe=strobe), burst, np.roll(burst, -1, axis=0))
            for dq in range(DQ_COUNT):
                ones = levels[dq][burst[dq] == 1]
                zeros = levels[dq][burst[dq] == 0]
                if ones.size:
                    lowest_one[dq] = min(lowest_one[dq], ones.min())
                if zeros.size:
                    highest_zero[dq] = max(highest_zero[dq], zeros.max())
        if not np.all(np.isfinite(lowest_one) & np.isfinite(highest_zero)):
            raise HarnessError("the pattern needs both ones and zeros on every DQ")
        centres += (lowest_one + highest_zero) / 4
    vref_mv = centres - link.params.rx.offset_mv - link.offset_mv
    table = np.array([link.vref_mv(code) for code in range(TOP_CODE["vref"] + 1)])
    if np.any(np.diff(table) <= 0):
        raise HarnessError("the DAC table does not rise")
    return np.interp(vref_mv, table, np.arange(table.size))


def strobe_placement(link, codes, bits=None):
    """Setup and hold margins from the model at the codes, jitter and noise off, over the bursts of
    a PRBS7 trial taken as one run (DQ i+1 the aggressor of DQ i); and the strobe code, found by
    bisection and interpolated, at which the two margins would be equal."""
    bursts = prbs_reads() if bits is None else np.asarray(bits)
    pattern = np.concatenate(list(bursts), axis=1) if bursts.ndim == 3 else bursts
    aggressor = np.roll(pattern, -1, axis=0)

    def imbalance(strobe):
        margins = link.margins(codes.replace(strobe=strobe), pattern, aggressor)
        return margins.setup_ps - margins.hold_ps, margins

    # Walk from the trained code to the other sign, then bisect
    here, margins = imbalance(codes.strobe)
    direction = 1 if here < 0 else -1
    near, near_value = codes.strobe, here
    far = None
    for step in range(1, 9):
        code = codes.strobe + 4 * step * direction
        if not 0 <= code <= TOP_CODE["strobe"]:
            break
        value = imbalance(code)[0]
        if (value < 0) != (here < 0):
            far, far_value = code, value
            break
        near, near_value = code, value
    if far is None:
        raise HarnessError(f"setup and hold margins do not meet within 32 strobe codes of code {codes.strobe}")
    (low, low_value), (high, high_value) = sorted([(near, near_value), (far, far_value)])
    while high - low > 1:
        middle = (low + high) // 2
        value = imbalance(middle)[0]
        if (value < 0) == (low_value < 0):
            low, low_value = middle, value
        else:
            high, high_value = middle, value
    balanced = low + low_value / (low_value - high_value)
    return {"strobe": codes.strobe, "setup_ps": round(margins.setup_ps, 2), "hold_ps": round(margins.hold_ps, 2),
            "balanced_strobe": round(float(balanced), 2)}


def largest_step_ps(link, kind):
    """Largest step of the strobe or deskew delay over every code."""
    shift = link.strobe_shift_ps if kind == "strobe" else link.deskew_shift_ps
    delays = np.array([shift(code) for code in range(TOP_CODE[kind] + 1)])
    return float(np.max(np.diff(delays)))


def opens_in_preamble(trial):
    """Whether the model opened the gate of this read between the preamble and the first strobe edge."""
    if trial.open_ps is None:
        return False
    return trial.preamble_gate_ps <= trial.open_ps < trial.first_edge_gate_ps


def model_codes(found):
    """Codes of the model from the trained registers."""
    return Codes(strobe=found["strobe"], gate=found["gate_code"], vref=found["vref"], deskew=found["deskew"])
