"""Read lane on transistors."""

import argparse
import json
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import capture_check, liberty, measure, spice, stimulus
from .prbs import prbs_bits

UI = stimulus.UI
CLOCK = stimulus.CLOCK_PERIOD
BIT_RATE = 16e9
STROBE_SHARE = 1 / 8
READS = 4
READ_CYCLES = (0, 3, 6, 9)
DECK = spice.ROOT / "benches" / "lane.sp"
STIMULUS_FILE = "lane_stimulus.sp"
CODES_FILE = "lane_codes.sp"
PACE_FILE = "lane_pace.sp"
RAW = "lane.raw"
TIMING_FILE = "lane_timing.json"
GENERATED = "* Written by kouread/lane.py for benches/lane.sp; rerun the lane bench to change it"

LOGIC_EDGE = 20e-12
DRAM_EDGE = 10e-12
AGGRESSOR_GUARD = 250e-12
AGGRESSOR_ORDER = 9
TAIL = 300e-12

# Sampling edges of a burst lie within this time after its last bit leaves the DRAM. ss_hot
# reaches 540 ps with doubled wire, and the next burst starts at least 3 ns later.
MAX_PATH = 1.0e-9

# The last word strobe falls 260 ps after the falling gate_en at tt and 450 ps at ss_hot with
# doubled wire, and its whole edge must lie in the record
FREEZE_TAIL = 1.0e-9

# The run starts from zero with phy_rst high and releases it on this clk edge, once the supplies
# and bias have settled. The lane is static while phy_rst holds, yet every ns of it costs time
# points, so the rest of the bring-up width is not simulated.
RESET_RELEASE = 2e-9

# Windows of the step pacer (benches/lane.sp): every burst from before its preamble to its last
# word strobe as the model times it, the power-up, the phy_rst release and each gate_en edge with
# what follows it. Outside them only the gate's delay line, the gate_req driver and the aggressor's
# predriver (its driver off) switch, and the deck's cap applies.
PACE_LEAD = 200e-12
PACE_TAIL = 200e-12
PACE_POWER_UP = 400e-12
PACE_RESET = (50e-12, 300e-12)
PACE_GATE_RISE = (100e-12, 300e-12)
PACE_GATE_FALL = (100e-12, 600e-12)
PACE_EDGE = 20e-12

# Sigmas of the model's noisy margin and error-rate estimate. The transistor lane is silent, so
# these are stated assumptions: 1 ps rms on every data crossing and strobe edge, 1 mV rms at the
# sampling instant.
MODEL_JITTER_PS = 1.0
MODEL_NOISE_MV = 1.0

SAMPLE_PROBES = ["q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7"]


class LaneError(RuntimeError):
    pass


def say(text):
    print(f"lane: {text}", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@dataclass
class Codes:
    vref: int = 32
    deskew: int = 0
    strobe: int = 0
    gate: int = 8

    def line(self):
        return f"vref {self.vref}, deskew {self.deskew}, strobe {self.strobe}, gate {self.gate}"


@dataclass
class Timing:
    """Read timing as the logic drives it, in seconds: rd_cmd to preamble, gate_req per read, phy_rst width."""

    read_delay: float
    gate_rise: list
    gate_fall: list
    reset_width: float
    cycles: tuple = READ_CYCLES


@dataclass
class Run:
    schedule: list
    sent: np.ndarray
    wave: dict
    vdd: float
    vddq: float
    timing: Timing = None


# Stimulus and codes

def bits_of(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def check_codes(codes):
    for name, width in (("vref", 6), ("deskew", 5), ("strobe", 7), ("gate", 4)):
        value = getattr(codes, name)
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 1 << width:
            raise LaneError(f"{name} code {value!r} does not fit {width} bits")


def codes_text(codes, flop):
    """Code bits as parameters of the deck's DC sources, and the FIFO pin loads of the corner."""
    check_codes(codes)
    lines = [GENERATED, f"* Codes: {codes.line()}", f".param vref_code={codes.vref}"]
    for name, width in (("vref", 6), ("deskew", 5), ("strobe", 7), ("gate", 4)):
        values = bits_of(getattr(codes, name), width)
        lines.append(".param " + " ".join(f"{name}_b{bit}={level}" for bit, level in enumerate(values)))
    lines += liberty.fifo_load_params(flop)
    return "\n".join(lines) + "\n"


def read_plan(timing, bursts=READS):
    """Bursts at the rd_cmd edges of the reads, the first on the clk edge that releases phy_rst."""
    if len(timing.gate_rise) != bursts or len(timing.gate_fall) != bursts or len(timing.cycles) != bursts:
        raise LaneError(f"{bursts} reads need {bursts} gate_req rises, falls and cycles")
    if any(later - earlier != 3 for earlier, later in zip(timing.cycles, timing.cycles[1:])):
        raise LaneError(f"reads at cycles {timing.cycles} are not one every 3 clk cycles")
    if timing.reset_width <= 0:
        raise LaneError(f"phy_rst bring-up width {timing.reset_width!r} s must be positive")
    for rise, fall in zip(timing.gate_rise, timing.gate_fall):
        if not 0 <= rise < fall:
            raise LaneError(f"gate_req from {rise!r} to {fall!r} s after rd_cmd is not a pulse after it")
    return stimulus.schedule(bursts=bursts, first_request=RESET_RELEASE, latency=timing.read_delay)


def aggressor_enable(schedule, vdd):
    """Aggressor driven from before each preamble to after each postamble.

    Between bursts the victim is not sampled, so a quiet aggressor there changes no figure.
    """
    edges = []
    for burst in schedule:
        edges += [burst.preamble_start - AGGRESSOR_GUARD, burst.postamble_end + AGGRESSOR_GUARD]
    levels = [0.0] + [vdd, 0.0] * len(schedule)
    return stimulus.pwl(edges, levels, DRAM_EDGE)


def aggressor_input(schedule, vdd, rise=DRAM_EDGE):
    """The aggressor's PRBS on the DQ bit grid while its driver is on, held while it is off.

    The bits inside each driven window are those of the whole-run pattern, and the level for the
    next window is set once, halfway between windows. Edges between bursts would drive nothing
    and only cost time steps.
    """
    bursts = list(schedule)
    first = int(np.ceil((rise - bursts[0].data_start) / UI))
    stop = bursts[-1].request + stimulus.BURST_SPACING
    last = int(np.floor((stop - rise - bursts[0].data_start) / UI))
    times = bursts[0].data_start + UI * np.arange(first, last + 1)
    pattern = prbs_bits(times.size + 1, AGGRESSOR_ORDER, stimulus.AGGRESSOR_SEED)

    def level_at(moment):
        return int(pattern[np.searchsorted(times, moment, side="right")])

    windows = [(burst.preamble_start - AGGRESSOR_GUARD, burst.postamble_end + AGGRESSOR_GUARD) for burst in bursts]
    edges, levels = [], [level_at(windows[0][0])]
    for index, (start, end) in enumerate(windows):
        for moment in times[(times > start) & (times < end)]:
            if level_at(moment) != levels[-1]:
                edges.append(moment)
                levels.append(level_at(moment))
        if index + 1 < len(windows):
            following = level_at(windows[index + 1][0])
            if following != levels[-1]:
                edges.append((end + windows[index + 1][0]) / 2)
                levels.append(following)
    return stimulus.pwl(edges, vdd * np.asarray(levels, dtype=float), rise)


def logic_sources(schedule, timing, vdd):
    """gate_req at the logic's times after each rd_cmd, and phy_rst high from the start until its release."""
    edges, levels = [], [0.0]
    for burst, rise, fall in zip(schedule, timing.gate_rise, timing.gate_fall):
        edges += [burst.request + rise, burst.request + fall]
        levels += [vdd, 0.0]
    if np.any(np.diff(edges) <= LOGIC_EDGE):
        raise LaneError("gate_req pulses of successive reads overlap")
    gate_req = stimulus.pwl(edges, levels, LOGIC_EDGE)
    reset = stimulus.pwl([RESET_RELEASE], [vdd, 0.0], LOGIC_EDGE)
    return gate_req, reset


def word_reach(link, codes):
    """Time from a burst's first bit at the DRAM to its last word strobe's fall as the model times it, in s."""
    capture = link.params.capture
    edges, _ = link.strobe_edges_ps(model_codes(codes))
    return float(edges[-1] + capture.wstb_delay_ps + capture.wstb_width_ps) * 1e-12


def stop_time(schedule, timing, reach, gate_delay):
    """End of the run: after the last burst's last word strobe has risen and fallen.

    The word strobe of a burst's last word falls only when the falling gate_en freezes the
    divider, so the run goes on past the last read's falling gate_en.
    """
    last = schedule[-1]
    for name, value in (("word strobe reach", reach), ("gate delay", gate_delay)):
        if not np.isfinite(value) or value <= 0:
            raise LaneError(f"{name} {value!r} s must be positive")
    freeze = last.request + timing.gate_fall[-1] + gate_delay
    return max(max(last.postamble_end, last.data_start + reach) + TAIL, freeze + FREEZE_TAIL)


def pace_windows(schedule, timing, reach, gate_delay, stop):
    """Merged (start, end) windows in s where the lane's edges need the pacer's small steps."""
    for name, value in (("word strobe reach", reach), ("gate delay", gate_delay), ("stop", stop)):
        if not np.isfinite(value) or value <= 0:
            raise LaneError(f"{name} {value!r} s must be positive")
    spans = [(0.0, PACE_POWER_UP), (RESET_RELEASE - PACE_RESET[0], RESET_RELEASE + PACE_RESET[1])]
    for burst, rise, fall in zip(schedule, timing.gate_rise, timing.gate_fall):
        spans.append((burst.preamble_start - PACE_LEAD, max(burst.postamble_end, burst.data_start + reach) + PACE_TAIL))
        gate_rise = burst.request + rise + gate_delay
        gate_fall = burst.request + fall + gate_delay
        spans.append((gate_rise - PACE_GATE_RISE[0], gate_rise + PACE_GATE_RISE[1]))
        spans.append((gate_fall - PACE_GATE_FALL[0], gate_fall + PACE_GATE_FALL[1]))
    merged = []
    for start, end in sorted((max(start, 0.0), min(end, stop)) for start, end in spans):
        if merged and start <= merged[-1][1] + 2 * PACE_EDGE:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def pace_text(windows):
    """The pacer's window as a PWL source: 1 inside each window, 0 outside, 20 ps ramps."""
    times, levels = [0.0], [1.0 if windows[0][0] <= 0 else 0.0]
    for start, end in windows:
        if start > 0:
            times += [start, start + PACE_EDGE]
            levels += [0.0, 1.0]
        times += [end, end + PACE_EDGE]
        levels += [1.0, 0.0]
    pairs = " ".join(f"{time:.6g} {level:g}" for time, level in zip(times, levels))
    lines = [GENERATED, f"* Step pacer windows: {len(windows)}, {sum(end - start for start, end in windows) * 1e9:.2f} ns in all"]
    lines += pwl_source("pace_win", pairs)
    return "\n".join(lines) + "\n"


def pwl_source(name, text, per_line=6):
    numbers = text.split()
    pairs = [f"{float(numbers[index]) * 1e12:.4f}p {float(numbers[index + 1]):.6g}" for index in range(0, len(numbers), 2)]
    lines = [f"V{name} {name}_src 0 pwl("]
    for index in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[index:index + per_line]))
    lines[-1] += ")"
    return lines


def stimulus_text(schedule, timing, vdd, stop):
    """The DRAM inputs, gate_req and phy_rst as PWL sources, and the end of the run."""
    sources = stimulus.lane_sources(stimulus.Schedule(tuple(schedule), np.concatenate([b.bits for b in schedule])), vdd,
                                    rise=DRAM_EDGE)
    sources["agg_in"] = aggressor_input(schedule, vdd)
    sources["agg_oe"] = aggressor_enable(schedule, vdd)
    sources["gate_req"], sources["rst"] = logic_sources(schedule, timing, vdd)
    lines = [GENERATED]
    lines.append(f"* {len(schedule)} BL32 reads, rd_cmd at " + ", ".join(f"{b.request * 1e9:g}" for b in schedule)
                 + f" ns, read delay {timing.read_delay * 1e12:.1f} ps")
    lines.append(f".param lane_stop={stop * 1e12:.1f}p")
    lines.append("* DRAM predriver inputs and enables")
    for name in ("dq_in", "dq_oe", "dqs_t_in", "dqs_c_in", "dqs_oe", "agg_in", "agg_oe"):
        lines += pwl_source(name, sources[name])
    lines.append(f"* Logic: gate_req per read; phy_rst at bring-up only, {timing.reset_width * 1e9:g} ns wide, "
                 f"released at {RESET_RELEASE * 1e9:g} ns")
    lines += pwl_source("gate_req", sources["gate_req"])
    lines += pwl_source("rst", sources["rst"])
    return "\n".join(lines) + "\n"


def write_inputs(folder, schedule, timing, codes, flop, vdd, stop, windows):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / STIMULUS_FILE).write_text(stimulus_text(schedule, timing, vdd, stop))
    (folder / CODES_FILE).write_text(codes_text(codes, flop))
    (folder / PACE_FILE).write_text(pace_text(windows))


def save_timing(folder, timing, corner, codes):
    data = {"corner": corner.name, "vdd": corner.vdd, "vddq": corner.params["vddq"], "read_delay": timing.read_delay,
            "gate_rise": list(timing.gate_rise), "gate_fall": list(timing.gate_fall), "reset_width": timing.reset_width,
            "cycles": list(timing.cycles), "codes": {"vref": codes.vref, "deskew": codes.deskew, "strobe": codes.strobe,
                                                    "gate": codes.gate}}
    (Path(folder) / TIMING_FILE).write_text(json.dumps(data, indent=1) + "\n")


def _saved(folder):
    path = Path(folder) / TIMING_FILE
    if not path.is_file():
        raise LaneError(f"no {TIMING_FILE} in {folder}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LaneError(f"{path}: {error}") from None


def load_timing(folder):
    data = _saved(folder)
    try:
        return Timing(read_delay=float(data["read_delay"]), gate_rise=[float(value) for value in data["gate_rise"]],
                      gate_fall=[float(value) for value in data["gate_fall"]], reset_width=float(data["reset_width"]),
                      cycles=tuple(int(value) for value in data["cycles"]))
    except (KeyError, TypeError, ValueError) as error:
        raise LaneError(f"{Path(folder) / TIMING_FILE} holds no read timing: {error!r}") from None


def load_codes(folder):
    data = _saved(folder)
    try:
        codes = Codes(**{name: data["codes"][name] for name in ("vref", "deskew", "strobe", "gate")})
    except (KeyError, TypeError) as error:
        raise LaneError(f"{Path(folder) / TIMING_FILE} holds no codes: {error!r}") from None
    check_codes(codes)
    return codes


def load_run(folder):
    """A finished lane run from its folder: the raw file and the read timing saved beside it."""
    folder = Path(folder)
    data = _saved(folder)
    timing = load_timing(folder)
    schedule = list(read_plan(timing).bursts)
    wave = {key: np.real(values) for key, values in spice.read_raw(folder / RAW).items()}
    sent = np.concatenate([burst.bits for burst in schedule])
    return Run(schedule, sent, wave, data["vdd"], data["vddq"], timing)


def simulate(corner, folder, codes, timing, reach, gate_delay, name="lane"):
    """Run benches/lane.sp at corner in folder with the codes and read timing given."""
    folder = Path(folder)
    plan = read_plan(timing)
    schedule = list(plan.bursts)
    stop = stop_time(schedule, timing, reach, gate_delay)
    flop = liberty.fifo_flop(corner.process)
    write_inputs(folder, schedule, timing, codes, flop, corner.vdd, stop,
                 pace_windows(schedule, timing, reach, gate_delay, stop))
    save_timing(folder, timing, corner, codes)
    say(f"deck {DECK.relative_to(spice.ROOT)} in {folder}: {len(schedule)} bursts, {stop * 1e9:.2f} ns, codes {codes.line()}")
    spice.run(DECK.read_text(), folder, corner, name=name, minutes=60)
    wave = spice.read_raw(folder / RAW)
    wave = {key: np.real(values) for key, values in wave.items()}
    sent = np.concatenate([burst.bits for burst in schedule])
    return Run(schedule, sent, wave, corner.vdd, corner.params["vddq"], timing)


# Waveform measurements

def strobe_edges(run):
    """Sampling edges at the sampler clock pins, inside the bursts: clk_r and clk_f rising."""
    time = run.wave["time"]
    edges = np.concatenate([measure.crossings(time, run.wave["v(clk_r)"], run.vdd / 2, "rise"),
                            measure.crossings(time, run.wave["v(clk_f)"], run.vdd / 2, "rise")])
    inside = [edge for edge in np.sort(edges) if any(burst.data_start < edge < burst.data_end + MAX_PATH for burst in run.schedule)]
    return np.array(inside)


def clock_route(run):
    """Far-slice clock lag behind the near slice, and the 10-90 % rise of each, inside the bursts."""
    time = run.wave["time"]
    lags, rises = [], {"far": [], "near": []}
    for side in ("r", "f"):
        far, near = run.wave[f"v(clk_{side})"], run.wave[f"v(clk_{side}_near)"]
        far_edges = measure.crossings(time, far, run.vdd / 2, "rise")
        near_edges = measure.crossings(time, near, run.vdd / 2, "rise")
        for edge in near_edges:
            if not any(burst.data_start < edge < burst.data_end + MAX_PATH for burst in run.schedule):
                continue
            later = far_edges[(far_edges > edge - UI / 2) & (far_edges < edge + UI / 2)]
            if later.size != 1:
                raise ValueError(f"clk_{side} at the near slice at {edge * 1e12:.1f} ps has {later.size} far edges within half a UI")
            lags.append(later[0] - edge)
            for name, wave, moment in (("far", far, later[0]), ("near", near, edge)):
                rises[name].append(rise_time(time, wave, moment, run.vdd))
    if not lags:
        raise ValueError("no sampling edges inside the bursts")
    return float(np.median(lags)), float(np.median(rises["far"])), float(np.median(rises["near"]))


def rise_time(time, wave, moment, vdd):
    """10-90 % rise of the edge that crosses mid-rail at moment."""
    low = measure.crossings(time, wave, 0.1 * vdd, "rise")
    high = measure.crossings(time, wave, 0.9 * vdd, "rise")
    low, high = low[low <= moment], high[high >= moment]
    if not low.size or not high.size or high[0] - low[-1] > UI:
        raise ValueError(f"the edge at {moment * 1e12:.1f} ps does not swing from 10 to 90 % within a UI")
    return float(high[0] - low[-1])


def data_crossings(run):
    time = run.wave["time"]
    return measure.crossings(time, run.wave["v(dq_s)"] - run.wave["v(dq_sb)"], 0.0, "both")


def rises_after_request(run, probe):
    """Rising mid-rail crossings of a saved node after the first rd_cmd."""
    rises = measure.crossings(run.wave["time"], run.wave[f"v({probe})"], run.vdd / 2, "rise")
    return rises[rises >= run.schedule[0].request]


def word_strobes(run):
    """Rising wstb crossings after the first rd_cmd."""
    return rises_after_request(run, "wstb")


def received_bits(run):
    """Words at wstb rising edges after the first rd_cmd, q0 first."""
    time = run.wave["time"]
    after = time >= run.schedule[0].request
    strobe = run.wave["v(wstb)"][after]
    words = measure.words_at_strobe(time[after], strobe, run.vdd / 2, [run.wave[f"v({name})"][after] for name in SAMPLE_PROBES])
    return words.reshape(-1)


def vref_level(run):
    """The trained VREF, as the median of the DAC output over the run."""
    time, vref = measure._record(run.wave["time"], run.wave["v(vref)"], "v(vref)")
    return float(np.median(vref))


def path_delay(run):
    """Median delay from the DQ pad crossing of VREF to the same transition at the sampler input.

    The pad crossings of a burst, with the drop to idle after it, are paired in order with the
    sampler crossings from the first one on, so the delay may be several UI long. The counts must
    agree and every pair must give the same delay within half a UI.
    """
    time = run.wave["time"]
    pad = measure.crossings(time, run.wave["v(pad_dq)"], vref_level(run), "both")
    sampler = data_crossings(run)
    delays = []
    for burst in run.schedule:
        mine = pad[(pad > burst.data_start - UI / 2) & (pad < burst.postamble_end + UI)]
        if not len(mine):
            continue
        theirs = sampler[(sampler > mine[0]) & (sampler < mine[-1] + MAX_PATH)]
        if len(theirs) != len(mine):
            raise ValueError(f"burst {burst.index}: {len(mine)} pad crossings but {len(theirs)} at the sampler input")
        delays += list(theirs - mine)
    if not delays:
        raise ValueError("no DQ crossing reached the sampler input")
    if np.ptp(delays) > UI / 2:
        raise ValueError(f"pad to sampler delays spread over {np.ptp(delays) * 1e12:.1f} ps, so a transition was lost")
    return float(np.median(delays))


def sampling_instants(run, edges):
    """The bit that each sampling edge takes, from the edge order inside its burst."""
    bits, instants = [], []
    for burst in run.schedule:
        mine = edges[(edges > burst.data_start) & (edges < burst.data_end + MAX_PATH)]
        for index, edge in enumerate(mine[: len(burst.bits)]):
            bits.append(burst.bits[index])
            instants.append(edge)
    return np.array(instants), np.array(bits)


def edge_sides(run, setup, hold):
    """Setup and hold margins at the sampler pins, worst over every edge, with the capture chain's own times."""
    edges = strobe_edges(run)
    if not len(edges):
        raise ValueError("no strobe edge reached the samplers: the gate never opened")
    return measure.sampling_margins(data_crossings(run), edges, setup, hold)[:2]


def burst_windows(run):
    """Energy windows: from bit 0 at the DQ pad to the burst's last word strobe.

    Bit 0 reaches the pad half a UI before its sampling instant carried back through the DQ path.
    The last word strobe is the fourth rising wstb after the burst's first sampling edge.
    """
    edges = strobe_edges(run)
    delay = path_delay(run)
    strobes = word_strobes(run)
    windows = []
    for burst in run.schedule:
        mine = edges[(edges > burst.data_start) & (edges < burst.data_end + MAX_PATH)]
        if not len(mine):
            raise ValueError(f"burst {burst.index}: no sampling edge")
        words = strobes[strobes > mine[0]][:stimulus.BURST_LENGTH // 8]
        if len(words) < stimulus.BURST_LENGTH // 8:
            raise ValueError(f"burst {burst.index}: only {len(words)} word strobes after its first sampling edge")
        windows.append((mine[0] - delay - UI / 2, words[-1]))
    return windows


def supply_power(run, windows):
    """Power of one DQ slice and an eighth of the strobe path, averaged over the windows."""
    time = run.wave["time"]
    supplies = [(np.full_like(time, run.vdd), run.wave["i(vdq)"], 1.0),
                (np.full_like(time, run.vddq), run.wave["i(vqdac)"], 1.0),
                (np.full_like(time, run.vdd), run.wave["i(vdqs)"], STROBE_SHARE)]
    return measure.window_power(time, supplies, windows)


def word_handover(run, flop):
    """Worst q-to-wstb and fw-to-wstb setup and hold margins against the FIFO flop's Liberty figures, in s.

    Only the record after the first rd_cmd counts, so the power-up ramp of q is not an edge.
    """
    waves = {}
    for name in ["wstb", "fw"] + SAMPLE_PROBES:
        time, waves[name] = measure._record(run.wave["time"], run.wave[f"v({name})"], f"v({name})")
    after = time >= run.schedule[0].request
    time = time[after]
    supply = run.vdd
    try:
        strobes = capture_check.clock_edges(time, waves["wstb"][after], supply)
        if not strobes:
            raise ValueError("wstb never rises after the first rd_cmd")
        worst = {}
        for group, names in (("q", SAMPLE_PROBES), ("fw", ["fw"])):
            setup, hold = np.inf, np.inf
            for name in names:
                edges = capture_check.transitions(time, waves[name][after], supply)
                one_setup, one_hold = capture_check.flop_margins(edges, strobes, flop)
                setup, hold = min(setup, one_setup), min(hold, one_hold)
            if not np.isfinite(setup) or not np.isfinite(hold):
                raise ValueError(f"{group} has no edge on both sides of a word strobe")
            worst[group] = (setup, hold)
    except capture_check.CheckError as error:
        raise ValueError(str(error)) from None
    return worst


def code0_offset(run, strobe_shift, deskew_shift):
    """Strobe edge minus the nearest DQ crossing at the sampler pins, at strobe and deskew code 0.

    Each edge is first moved back by the strobe delay that its code adds over code 0 and forward
    by the deskew's, so the nearest crossing is the one that the edge would meet at code 0.
    """
    edges = strobe_edges(run)
    crossings = data_crossings(run)
    if not len(edges) or not len(crossings):
        raise ValueError("no strobe edge or DQ crossing at the sampler pins")
    offsets = []
    for edge in edges - strobe_shift + deskew_shift:
        offsets.append(edge - crossings[np.argmin(np.abs(crossings - edge))])
    return float(np.median(offsets))


def close_pulses(run):
    """Rising close crossings after the first rd_cmd."""
    return rises_after_request(run, "close")


def gate_pulses(run):
    """Rising and falling gate_en crossings of each read, one pair a read."""
    rises = rises_after_request(run, "gate_en")
    falls = measure.crossings(run.wave["time"], run.wave["v(gate_en)"], run.vdd / 2, "fall")
    if len(rises) != len(run.schedule):
        raise ValueError(f"gate_en rises {len(rises)} times for {len(run.schedule)} reads")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            raise ValueError(f"gate_en rising at {rise * 1e9:.4f} ns never falls in the record")
        pairs.append((float(rise), float(later[0])))
    return pairs


def close_leads(run):
    """Each read's falling gate_en minus its own close, in s, or None for a read without one.

    A read's own close is the first close rising between its rising gate_en and the next read's.
    A close that comes after the falling gate_en gives a negative lead.
    """
    closes = close_pulses(run)
    pairs = gate_pulses(run)
    leads = []
    for index, (rise, fall) in enumerate(pairs):
        end = pairs[index + 1][0] if index + 1 < len(pairs) else np.inf
        mine = closes[(closes > rise) & (closes < end)]
        leads.append(fall - float(mine[0]) if len(mine) else None)
    return leads


def burst_words(run):
    """Each burst's words at its wstb rises: q byte (q0 in bit 0), fw, and q, wstb rise and fall times in s."""
    time = run.wave["time"]
    half = run.vdd / 2
    rises = word_strobes(run)
    falls = measure.crossings(time, run.wave["v(wstb)"], half, "fall")
    changes = np.sort(np.concatenate([measure.crossings(time, run.wave[f"v({name})"], half, "both")
                                      for name in SAMPLE_PROBES + ["fw"]]))
    reads = []
    for index, burst in enumerate(run.schedule):
        end = run.schedule[index + 1].data_start if index + 1 < len(run.schedule) else np.inf
        words = []
        for rise in rises[(rises > burst.data_start) & (rises < end)]:
            later = falls[falls > rise]
            if not len(later):
                raise ValueError(f"burst {burst.index}: wstb rising at {rise * 1e9:.4f} ns never falls in the record")
            byte = sum(int(measure.sample_at(time, run.wave[f"v({name})"], [rise])[0] > half) << bit
                       for bit, name in enumerate(SAMPLE_PROBES))
            flag = int(measure.sample_at(time, run.wave["v(fw)"], [rise])[0] > half)
            before = changes[changes < rise]
            moment = before[-1] if len(before) and before[-1] > burst.data_start else burst.data_start
            words.append({"q": byte, "fw": flag, "q_s": float(moment), "wstb_rise_s": float(rise), "wstb_fall_s": float(later[0])})
        reads.append(words)
    return reads


# Figures of a run

REQUIRED = ("bit_errors", "bits_compared", "bit0_edge_index", "margin_setup_ps", "margin_hold_ps", "eye_height_mv",
            "energy_pj_per_bit", "far_slice_lag_ps", "far_clock_edge_ps", "near_clock_edge_ps")
HANDOVER = ("q_setup_margin_ps", "q_hold_margin_ps", "fw_setup_margin_ps", "fw_hold_margin_ps")


def missing_figures(figures, flop=True):
    """Names of the figures a lane run must print and did not measure."""
    return [name for name in REQUIRED + (HANDOVER if flop else ()) if name not in figures]


def lane_figures(run, setup, hold, flop=None):
    """Bits first, then each figure that can be measured; a figure that can't is reported and left out."""
    time = run.wave["time"]
    figures = {}
    received = received_bits(run)
    errors, compared, shift = measure.compare_bits(run.sent, received)
    figures["bit_errors"] = errors
    figures["bits_compared"] = compared
    figures["bit0_edge_index"] = shift
    figures["words_received"] = len(received) // 8

    # Margins at the sampler pins
    try:
        setup_margin, hold_margin = edge_sides(run, setup, hold)
        figures["margin_setup_ps"] = setup_margin * 1e12
        figures["margin_hold_ps"] = hold_margin * 1e12
    except ValueError as error:
        say(f"no sampling margin: {error}")

    # Eye at the pad, at the sampling instants carried back through the DQ path
    try:
        edges = strobe_edges(run)
        instants, bits = sampling_instants(run, edges)
        delay = path_delay(run)
        vref = vref_level(run)
        figures["eye_height_mv"] = measure.eye_height(time, run.wave["v(pad_dq)"], instants - delay, bits, vref) * 1e3
        figures["dq_path_delay_ps"] = delay * 1e12
        figures["vref_mv"] = vref * 1e3
    except ValueError as error:
        say(f"no eye height: {error}")

    # Clock route: the far slice's edges against the near slice's
    try:
        lag, far_edge, near_edge = clock_route(run)
        figures["far_slice_lag_ps"] = lag * 1e12
        figures["far_clock_edge_ps"] = far_edge * 1e12
        figures["near_clock_edge_ps"] = near_edge * 1e12
    except (KeyError, ValueError) as error:
        say(f"no clock route figures: {error!r}")

    # Supply energy over windows that follow each burst through the slice
    try:
        power = supply_power(run, burst_windows(run))
        figures["energy_pj_per_bit"] = measure.energy_per_bit(power, BIT_RATE) * 1e12
    except ValueError as error:
        say(f"no energy: {error}")

    # Close of each burst ahead of its falling gate_en
    # A read without its own close leaves close_lead_ps out, so that the falling gate_en's clear
    # never passes for a close.
    try:
        figures["close_pulses"] = len(close_pulses(run))
        leads = close_leads(run)
        say("close ahead of the falling gate_en by " + ", ".join("none" if lead is None else f"{lead * 1e12:.1f}"
                                                                for lead in leads) + " ps")
        if None in leads:
            say(f"no close lead: read {leads.index(None)} has no close of its own")
        else:
            figures["close_lead_ps"] = min(leads) * 1e12
    except (KeyError, ValueError) as error:
        say(f"no close figures: {error!r}")

    # Word handover into the FIFO flops
    if flop is not None:
        try:
            for group, (setup_margin, hold_margin) in word_handover(run, flop).items():
                figures[f"{group}_setup_margin_ps"] = setup_margin * 1e12
                figures[f"{group}_hold_margin_ps"] = hold_margin * 1e12
        except ValueError as error:
            say(f"no q-to-wstb margins: {error}")
    return figures


# Model on the same bits and codes

def aggressor_bits(run):
    """The aggressor's bit in every data slot of every burst, read at the slot centres from its source."""
    rows = []
    for burst in run.schedule:
        centres = burst.data_start + UI * (np.arange(len(burst.bits)) + 0.5)
        levels = measure.sample_at(run.wave["time"], run.wave["v(agg_in_src)"], centres)
        rows.append((levels > run.vdd / 2).astype(np.uint8))
    return rows


def model_codes(codes):
    from .model.link import DQ_COUNT, Codes as ModelCodes

    return ModelCodes(strobe=codes.strobe, gate=codes.gate, vref=[codes.vref] * DQ_COUNT, deskew=[codes.deskew] * DQ_COUNT)


def model_margins(params, codes, run, noisy=False):
    """Worst setup and hold of DQ 0 in the model over the run's bursts, with their aggressor bits, in ps."""
    from .model.link import DQ_COUNT, Link

    if noisy:
        link = Link(params, jitter_ps=MODEL_JITTER_PS, noise_mv=MODEL_NOISE_MV, seed=1)
    else:
        link = Link(params)
    setups, holds = [], []
    for burst, aggressor in zip(run.schedule, aggressor_bits(run)):
        bits = np.tile(np.asarray(burst.bits, dtype=np.uint8), (DQ_COUNT, 1))
        margins = link.margins(model_codes(codes), bits, aggressor, noisy=noisy)
        setups.append(margins.setup_per_dq[0])
        holds.append(margins.hold_per_dq[0])
    return float(np.min(setups)), float(np.min(holds))


def model_error_rate(params, codes, run):
    from .model import bathtub
    from .model.link import DQ_COUNT, Link

    link = Link(params, jitter_ps=MODEL_JITTER_PS, noise_mv=MODEL_NOISE_MV, seed=1)
    rates, estimate = [], None
    for burst, aggressor in zip(run.schedule, aggressor_bits(run)):
        bits = np.tile(np.asarray(burst.bits, dtype=np.uint8), (DQ_COUNT, 1))
        estimate = bathtub.error_rate(link, model_codes(codes), bits, aggressor_bits=aggressor)
        rates.append(estimate.rate)
    return float(np.mean(rates)), estimate


# The bench

def read_delay_ps(params):
    """rd_cmd to preamble by the logic bench's rule."""
    from .logic.harness import read_delay_for
    from .model.link import Link

    return read_delay_for(Link(params))


def timing_of(result):
    """Read timing from the training result: gate_req per lane read and phy_rst's bring-up width."""
    reads = result.get("reads") or []
    if len(reads) != READS:
        raise LaneError(f"training returned {len(reads)} lane reads, not {READS}")
    width = result.get("phy_rst_bringup_cycles")
    if isinstance(width, bool) or not isinstance(width, int) or width <= 0:
        raise LaneError(f"training returned no phy_rst bring-up width ({width!r})")
    try:
        cycles = tuple(int(entry["cycle"]) for entry in reads)
        rises = [float(entry["gate_req_rise_ps"]) * 1e-12 for entry in reads]
        falls = [float(entry["gate_req_fall_ps"]) * 1e-12 for entry in reads]
        delay = float(result["read_delay_ps"]) * 1e-12
    except (KeyError, TypeError, ValueError) as error:
        raise LaneError(f"training returned a lane read without its timing: {error!r}") from None
    if not all(np.isfinite(rises + falls + [delay])):
        raise LaneError("training returned a gate_req or read delay that is not finite")
    return Timing(read_delay=delay, gate_rise=rises, gate_fall=falls, reset_width=width * CLOCK, cycles=cycles)


def codes_of(result):
    try:
        found = result["codes"]
        codes = Codes(vref=int(found["vref"][0]), deskew=int(found["deskew"][0]), strobe=int(found["strobe"]),
                      gate=int(found["gate_code"]))
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise LaneError(f"training returned no codes: {error!r}") from None
    check_codes(codes)
    return codes


def replay_words(run):
    """The transistor run's words as the logic's replay takes them, times after each read's rd_cmd in ps."""
    entries = []
    for burst, cycle, words in zip(run.schedule, run.timing.cycles, burst_words(run)):
        entries.append({"cycle": int(cycle), "words": [
            {"q": word["q"], "fw": word["fw"], "q_ps": (word["q_s"] - burst.request) * 1e12,
             "wstb_rise_ps": (word["wstb_rise_s"] - burst.request) * 1e12,
             "wstb_fall_ps": (word["wstb_fall_s"] - burst.request) * 1e12} for word in words]})
    return entries


def rd_data_errors(result, run):
    """DQ 0 of each read's rd_data against the bits sent, as (errors, bits); a missing read counts whole."""
    words = result.get("rd_data_dq") or []
    errors, compared = 0, 0
    for index, burst in enumerate(run.schedule):
        sent = np.asarray(burst.bits, dtype=np.uint8)
        compared += sent.size
        if index >= len(words):
            errors += sent.size
            continue
        value = int(words[index][0], 16)
        got = np.array([(value >> bit) & 1 for bit in range(sent.size)], dtype=np.uint8)
        errors += int(np.count_nonzero(got != sent))
    return errors, compared


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def block_parameters(corner, folder):
    """This corner's committed model parameter set (kouread/sets.py), checked against the tree and
    copied into the run's folder."""
    from . import sets
    from .model import params as model_params

    try:
        committed = sets.check(corner)
    except sets.SetError as error:
        raise LaneError(str(error)) from None
    return model_params.write(model_params.load(committed), Path(folder) / "model_params.json"), committed


def bench(corner, folder):
    """The committed parameter set, training on the model, the transistor deck and the replay, at one corner."""
    from .logic import train
    from .model import params as model_params
    from .model.link import Link

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu, figures = {}, {}

    # The corner's committed parameter set, from the block simulations without the full sweeps
    params_path, committed = block_parameters(corner, folder)
    params = model_params.load(params_path)
    capture = params.capture
    say(f"parameters from {committed.relative_to(spice.ROOT)} ({params.command}), capture chain setup "
        f"{capture.setup_ps:.2f} ps and hold {capture.hold_ps:.2f} ps")

    # Training in Icarus on the model at this corner
    started = cpu_seconds()
    delay = read_delay_ps(params)
    try:
        result = train.train(params_path, folder / "train", delay, list(READ_CYCLES))
    except (RuntimeError, ValueError, OSError) as error:
        raise LaneError(f"training on the model: {error}") from None
    cpu["training"] = cpu_seconds() - started
    if not result.get("train_done"):
        raise LaneError(f"training failed with cause {result.get('fail_cause')} ({result.get('cause_name')}), "
                        f"status {result.get('status')}")
    codes = codes_of(result)
    timing = timing_of(result)
    say(f"trained codes {codes.line()}, coarse cycle {result['codes']['coarse']}, read delay {delay} ps; gate_req "
        + ", ".join(f"{rise * 1e12:.0f} to {fall * 1e12:.0f}" for rise, fall in zip(timing.gate_rise, timing.gate_fall))
        + f" ps after rd_cmd; phy_rst {timing.reset_width * 1e9:g} ns at bring-up; {cpu['training'] / 60:.2f} CPU minutes")

    # The transistor deck at the trained codes and the logic's times
    started = cpu_seconds()
    link = Link(params)
    run = simulate(corner, folder, codes, timing, word_reach(link, codes), link.gate_delay_ps(codes.gate) * 1e-12)
    cpu["deck"] = cpu_seconds() - started
    say(f"deck {cpu['deck'] / 60:.2f} CPU minutes")
    flop = liberty.fifo_flop(corner.process)
    figures.update(lane_figures(run, capture.setup_ps * 1e-12, capture.hold_ps * 1e-12, flop))
    try:
        figures["code0_offset_ps"] = code0_offset(run, link.strobe_shift_ps(codes.strobe) * 1e-12,
                                                  link.deskew_shift_ps(codes.deskew) * 1e-12) * 1e12
    except ValueError as error:
        say(f"no code-0 offset: {error}")

    # The model on the same bits, aggressor bits and codes, jitter and noise off
    try:
        model_setup, model_hold = model_margins(params, codes, run)
        figures["model_margin_setup_ps"] = model_setup
        figures["model_margin_hold_ps"] = model_hold
        figures["model_margin_error_pct"] = measure.margin_error_pct(
            (model_setup, model_hold), (figures["margin_setup_ps"], figures["margin_hold_ps"]))
    except (KeyError, ValueError) as error:
        say(f"no model agreement: {error!r}")

    # The transistor words through the logic's FIFO, widening and alignment
    started = cpu_seconds()
    try:
        words = replay_words(run)
        (folder / "replay_words.json").write_text(json.dumps(words, indent=1))
        replayed = train.replay(params_path, folder / "replay", delay, words)
        figures["rd_data_errors"], figures["rd_data_bits"] = rd_data_errors(replayed, run)
    except (RuntimeError, ValueError, OSError) as error:
        say(f"no replay: {error}")
    cpu["replay"] = cpu_seconds() - started

    # Codes, timing and CPU
    figures.update({"vref_code": codes.vref, "deskew_code": codes.deskew, "strobe_code": codes.strobe,
                    "gate_code": codes.gate, "coarse_cycle": int(result["codes"]["coarse"]), "read_delay_ps": delay,
                    "phy_rst_bringup_cycles": int(result["phy_rst_bringup_cycles"]),
                    "capture_setup_ps": float(capture.setup_ps), "capture_hold_ps": float(capture.hold_ps)})
    for stage, seconds in cpu.items():
        figures[f"cpu_{stage}_min"] = seconds / 60
    figures["cpu_total_min"] = sum(cpu.values()) / 60
    say(f"margins at the sampler pins less the capture chain's setup and hold from this corner's block simulation; "
        f"q and fw margins against {liberty.FLOP} at {corner.process}")
    print_figures(figures)

    # The noisy model apart, with its sigmas
    try:
        noisy_setup, noisy_hold = model_margins(params, codes, run, noisy=True)
        rate, _ = model_error_rate(params, codes, run)
        say(f"model estimate, not a transistor figure: jitter {MODEL_JITTER_PS:g} ps rms on each data crossing and "
            f"strobe edge, noise {MODEL_NOISE_MV:g} mV rms at the sampling instant, the lane's {run.sent.size} bits")
        print_figures({"model_noisy_margin_setup_ps": noisy_setup, "model_noisy_margin_hold_ps": noisy_hold,
                       "model_error_rate_estimate": rate})
    except ValueError as error:
        say(f"no noisy model estimate: {error}")
    say(f"deck: {folder / (DECK.stem + '.sp')} with {STIMULUS_FILE}, {CODES_FILE} and {PACE_FILE} beside it; "
        f"the plain deck is {DECK.relative_to(spice.ROOT)}")
    return figures


def corner_and_folder(name, wire):
    corner = spice.corner_from_environment() or spice.corners()[name]
    if wire is not None and "SIGNOFF_CORNER" not in os.environ:
        corner = corner.with_params(wire=wire)
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "lane" / f"{corner.name}_wire{corner.params.get('wire', 1.0):g}")
    return corner, folder


def main(argv=None):
    from . import blocks
    from .model import params as model_params

    parser = argparse.ArgumentParser(prog="python3 -m kouread.bench lane",
                                     description="train on the model, then run the transistor lane at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--folder")
    arguments = parser.parse_args(argv)
    corner, folder = corner_and_folder(arguments.corner, arguments.wire)
    if arguments.folder:
        folder = Path(arguments.folder)
    say(f"corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C, {corner.params}, in {folder}")
    try:
        figures = bench(corner, folder)
    except (LaneError, blocks.BlockError, spice.SimulationError, model_params.ParamError, liberty.LibertyError) as error:
        say(f"FAIL {error}")
        return 1
    missing = missing_figures(figures) + [name for name in ("code0_offset_ps", "model_margin_error_pct", "rd_data_errors")
                                          if name not in figures]
    if missing:
        say(f"FAIL not measured: {', '.join(missing)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
