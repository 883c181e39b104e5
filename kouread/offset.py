"""Receiver offset bench."""

import argparse
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, blocks, measure, spice
from .logic import cases
from .model import params as model_params
from .model import training
from .model.link import DQ_COUNT, PREAMBLE_PS, TOP_CODE, Codes, Link

# Threshold mismatch of a one-fin device, scaled by 1/sqrt(nfin)
SIGMA_MV = 10.0

# Four bytes of eight DQ, so that every model training runs a whole byte of mismatched DQ
SEEDS = tuple(range(1, 33))
BYTE = 8

DECK = "offset_tb"
BEGIN = "* stimulus begin"
END = "* stimulus end"
DAC_BITS = 6

# Front-end instances of the deck, the cell each instantiates and the mismatched copy it gets
SITES = (("Xdac", "vref_dac", "vref_dac_mismatch"), ("Xbias", "rx_bias", "rx_bias_mismatch"),
         ("Xrx_dq", "rx", "rx_dq_mismatch"), ("Xrx_dqs", "rx", "rx_dqs_mismatch"))

# Boundaries of a VREF pass range are bisected to this, in mV
AIM_TOLERANCE_MV = 0.01

# read_logic's reset codes, which training starts from
LOGIC_VREF_INIT = 31
LOGIC_STROBE_INIT = 36


class OffsetError(RuntimeError):
    pass


class TrainingError(OffsetError):
    """The logic's training on the model ended with a cause other than ok."""


def say(text):
    print(f"offset: {text}", flush=True)


# Mismatch on device lines

def fin_count(line):
    """Fins of one BSIM-CMG device line; fingers and multipliers are refused, not guessed."""
    body = line.split("$", 1)[0]
    if re.search(r"\b(nf|m)\s*=", body, re.I):
        raise OffsetError(f"a device with fingers or a multiplier is not handled: {line.strip()}")
    found = re.findall(r"\bnfin\s*=\s*(\d+)\b", body, re.I)
    if len(found) != 1 or int(found[0]) < 1:
        raise OffsetError(f"no single integer fin count on: {line.strip()}")
    return int(found[0])


def with_delvtrand(line, volts):
    """The device line with delvtrand set, ahead of any trailing $ comment."""
    body, dollar, comment = line.rstrip("\n").partition("$")
    if re.search(r"\bdelvtrand\s*=", body, re.I):
        raise OffsetError(f"the device already carries delvtrand: {line.strip()}")
    text = f"{body.rstrip()} delvtrand={volts:.6e}"
    return text + (f" ${comment}" if dollar else "")


def subcircuit(text, name):
    """Lines of one subcircuit, from its .subckt line to its .ends, exactly one definition."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise OffsetError(f"the netlist holds {len(starts)} definitions of {name}, expected one")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[index], re.I):
            return lines[starts[0]:index + 1]
        if re.match(r"\s*\.subckt\b", lines[index], re.I):
            break
    raise OffsetError(f"{name} has no .ends")


def mismatched(lines, name, rng, sigma_mv=SIGMA_MV):
    """A renamed copy of a subcircuit with a drawn delvtrand on every device, and the draws.

    Each device gets sigma_mv / sqrt(nfin), in the order of the lines. A continued device line
    takes the parameter on its last physical line. A subcircuit that instantiates another is
    refused, since its inner devices would go without mismatch.
    """
    header = lines[0].split()
    copy = [" ".join([header[0], name] + header[2:])]
    draws = []
    index = 1
    while index < len(lines) - 1:
        line = lines[index]
        if re.match(r"\s*x", line, re.I):
            raise OffsetError(f"{header[1]} instantiates another subcircuit: {line.strip()}")
        if not re.match(r"\s*n", line, re.I):
            copy.append(line)
            index += 1
            continue
        device = [line]
        while index + len(device) < len(lines) - 1 and lines[index + len(device)].lstrip().startswith("+"):
            device.append(lines[index + len(device)])
        fins = fin_count(" ".join(part.lstrip("+") for part in device))
        value = rng.normal(0.0, sigma_mv / np.sqrt(fins))
        device[-1] = with_delvtrand(device[-1], value * 1e-3)
        copy += device
        draws.append((line.split()[0], fins, float(value)))
        index += len(device)
    copy.append(f".ends {name}")
    return copy, draws


def mismatch_netlist(netlist, seed, sigma_mv=SIGMA_MV):
    """Mismatched copies of the front-end cells for one seed, drawn from numpy default_rng(seed)."""
    rng = np.random.default_rng(seed)
    text, draws = [f"* Mismatch of seed {seed}: delvtrand drawn at {sigma_mv:g} mV over sqrt(nfin)"], {}
    for instance, cell, copy in SITES:
        lines, drawn = mismatched(subcircuit(netlist, cell), copy, rng, sigma_mv)
        text += lines
        draws[instance] = drawn
    return "\n".join(text) + "\n", draws


def seed_deck(deck, *includes):
    """The deck with the files included after its title and each site on its mismatched copy."""
    lines = deck.split("\n")
    for instance, cell, copy in SITES:
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(found) != 1:
            raise OffsetError(f"the deck holds {len(found)} instances named {instance}, expected one")
        words = lines[found[0]].split()
        if words[-1].lower() != cell:
            raise OffsetError(f"{instance} instantiates {words[-1]}, expected {cell}")
        lines[found[0]] = " ".join(words[:-1] + [copy])
    return "\n".join([lines[0]] + [f".include {include}" for include in includes] + lines[1:])


# Ramps: settling, then both inputs down and up together at 50 mV/ns
# The spans hold both trip points with 50 mV of hysteresis (seen at ss_hot) and 20 mV of offset.
RAMP_SETTLE = 1e-9
RAMP_TIME = 2.8e-9
DQ_SPAN = 0.070
DQS_SPAN = 0.070
RAMP_MAX_STEP = "5p"

# Input, reference and output of each receiver
RECEIVERS = {"dq": ("v(pad_dq)", "v(vref)", "v(dq_out)"), "dqs": ("v(pad_dqs_t)", "v(pad_dqs_c)", "v(dqs_out)")}


def ramp_windows(ramp_time=RAMP_TIME):
    """Start and end of the down and up ramps of each receiver."""
    down = (RAMP_SETTLE, RAMP_SETTLE + ramp_time)
    up = (RAMP_SETTLE + ramp_time, RAMP_SETTLE + 2 * ramp_time)
    return {"dq_down": down, "dq_up": up, "dqs_down": down, "dqs_up": up}


def stimulus(deck, code, centre_mv, strobe_sweep, ramp_time=RAMP_TIME, operating_point=False):
    """The deck with its DAC code sources, input ramps and analysis replaced, and the ramps'
    windows.

    The DQ pad ramps DQ_SPAN either side of centre_mv and DQS_t DQS_SPAN either side of DQS_c,
    both down and then up together, each starting from where the operating point left it.
    Without strobe_sweep DQS_t stays high. With operating_point the analysis is the operating
    point alone, at the ramps' starting levels, with every node saved.
    """
    if not 0 <= code < 2 ** DAC_BITS:
        raise OffsetError(f"DAC code {code} out of range")
    if deck.count(BEGIN) != 1 or deck.count(END) != 1 or deck.index(BEGIN) > deck.index(END):
        raise OffsetError("the deck needs one stimulus begin and one stimulus end marker, in order")
    windows = ramp_windows(ramp_time)
    if not strobe_sweep:
        windows = {name: window for name, window in windows.items() if name.startswith("dq_")}
    corners = [0.0, RAMP_SETTLE, RAMP_SETTLE + ramp_time, RAMP_SETTLE + 2 * ramp_time]
    times = [f"{moment * 1e9:g}n" for moment in corners]

    def ramp(high, low):
        return f"pwl({times[0]} {high} {times[1]} {high} {times[2]} {low} {times[3]} {high})"

    centre = centre_mv * 1e-3
    lines = [f"* DAC code {code}; the DQ pad ramps {DQ_SPAN * 1e3:g} mV either side of {centre_mv:.3f} mV"
             + (f", DQS_t {DQS_SPAN * 1e3:g} mV either side of DQS_c" if strobe_sweep else ", DQS_t held high")]
    lines += [f"Vc{bit} c{bit}_src 0 {'{vdd}' if (code >> bit) & 1 else 0}" for bit in range(DAC_BITS)]
    lines.append(f"Vdq pad_dq 0 {ramp(f'{centre + DQ_SPAN:.6f}', f'{centre - DQ_SPAN:.6f}')}")
    high, low = f"{{vddq/4+{DQS_SPAN:g}}}", f"{{vddq/4-{DQS_SPAN:g}}}"
    lines.append(f"Vt pad_dqs_t 0 {ramp(high, low) if strobe_sweep else high}")
    if operating_point:
        lines.append(".op")
    else:
        lines.append(".save " + " ".join(sorted({name for names in RECEIVERS.values() for name in names} | {"v(vdd)"})))
        lines.append(f".tran 1p {times[3]} 0 {RAMP_MAX_STEP}")
    head, rest = deck.split(BEGIN, 1)
    return head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + rest.split(END, 1)[1], windows


# Trip points

def ramp_trips(time_, difference, output, level, windows):
    """Receiver input difference at the one crossing of level by the output inside each window."""
    time_ = np.asarray(time_, dtype=float)
    difference = np.asarray(difference, dtype=float)
    found = measure.crossings(time_, output, level)
    trips = {}
    for name, (start, stop) in windows.items():
        inside = found[(found > start) & (found < stop)]
        if inside.size != 1:
            raise OffsetError(f"the receiver output crosses {level:.3f} V {inside.size} times during the {name} "
                              "ramp, expected once")
        trips[name] = float(np.interp(inside[0], time_, difference))
    return trips


def read_ramps(path):
    """Vectors of the ramp run's raw file."""
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"{path} was not written")
    try:
        wave = spice.read_raw(path)
    except (spice.SimulationError, ValueError, IndexError, StopIteration, UnicodeDecodeError) as error:
        raise OffsetError(f"{path} is not a readable raw file: {error}") from None
    names = ["time", "v(vdd)"] + [name for names in RECEIVERS.values() for name in names]
    missing = [name for name in names if name not in wave]
    if missing:
        raise OffsetError(f"{path} lacks {', '.join(missing)}")
    wave = {name: np.real(wave[name]) for name in names}
    if not all(np.all(np.isfinite(value)) for value in wave.values()):
        raise OffsetError(f"{path} holds non-finite values")
    return wave


def receiver_trip(wave, receiver, windows):
    """Trip point of one receiver against its reference in mV, the mean of its down and up
    ramps, its hysteresis, and the reference level of the operating point."""
    driven, reference, output = (wave[name] for name in RECEIVERS[receiver])
    names = [f"{receiver}_down", f"{receiver}_up"]
    trips = ramp_trips(wave["time"], driven - reference, output, wave["v(vdd)"][0] / 2,
                       {name: windows[name] for name in names})
    down, up = trips[names[0]], trips[names[1]]
    return {"trip_mv": (down + up) / 2 * 1e3, "hysteresis_mv": (up - down) * 1e3,
            "reference_mv": float(reference[0]) * 1e3}


# Duty error

def duty_error_ps(offset_mv, rise_mv_per_ps, fall_mv_per_ps):
    """Change of the strobe's high time when the receiver trips offset_mv above the crossing.

    The rising crossing comes offset / rise later and the falling one offset / fall earlier, the
    same sense as rx.duty_error_ps (high time less half the period).
    """
    if rise_mv_per_ps <= 0 or fall_mv_per_ps <= 0:
        raise OffsetError("strobe slopes must be positive magnitudes")
    return -np.asarray(offset_mv, dtype=float) * (1.0 / rise_mv_per_ps + 1.0 / fall_mv_per_ps)


def strobe_slopes(data):
    """Median differential slope at the DQS pads over the chained run's strobe edges, rising and
    falling, in mV/ps, as the parameter set holds them."""
    chained = data["chained"]
    return float(chained["dqs_slope_rise_mv_per_ps"]), float(chained["dqs_slope_fall_mv_per_ps"])


# Model parameter set

def parameter_set(runner):
    """The corner's committed model parameter set (kouread/sets.py), checked against the tree.

    The VREF search turns on the pad pulse, the CTLE step, the DAC table and the receiver's
    systematic offset; the chained run, the strobe and deskew tables, the gate and the capture
    chain place the strobe where the model's strobe training finds the window, which the search
    points are taken from.
    """
    from . import sets

    try:
        path = sets.check(runner.corner)
    except sets.SetError as error:
        raise OffsetError(str(error)) from None
    return model_params.load(path).to_dict(), path


# Training on the model

@dataclass
class ByteResult:
    link: object
    codes: object
    timing: object
    vref: object
    strobe: object
    aim_mv: np.ndarray


def middle_code(data):
    """DAC code nearest the pad's mid-swing, where the offsets are taken."""
    channel = data["channel"]
    middle = channel["low_mv"] + float(np.sum(channel["pulse_mv"])) * channel["dt_ps"] / (blocks.UI * 1e12) / 2
    return int(np.argmin(np.abs(np.array(data["dac"]["vref_mv"]) - middle)))


def training_frame(params):
    """Codes and read timing that training starts from: read_logic's reset codes, and reads timed
    so that gate code 0 arms the gate in the middle of the preamble, as gate training leaves it."""
    link = Link(params)
    preamble = link.gate_delay_ps(0) + params.gate.arm_ps - link.gate_lag_ps + PREAMBLE_PS / 2
    codes = Codes(strobe=LOGIC_STROBE_INIT, gate=0, vref=[LOGIC_VREF_INIT] * DQ_COUNT, deskew=[0] * DQ_COUNT)
    return codes, training.ReadTiming(gate_req_rise_ps=0.0, gate_req_fall_ps=4000.0, preamble_ps=preamble)


def trial_patterns():
    """The logic's training character and PRBS7 trial, DQ i+1 the aggressor of DQ i."""
    return cases.character_bits(), cases.prbs_reads(), "neighbour"


def train_byte(params, offsets_mv, skew_ps=None):
    """The logic's training sequence on the model for one byte with its own DQ offsets (and DQ
    skews, none when not given).

    Coarse strobe, the first VREF search, strobe and deskew, then the final VREF search, as
    read_logic runs them. Any cause other than ok fails, since the residual of a DQ that did not
    train is not an offset.
    """
    link = Link(params, offset_mv=list(offsets_mv), skew_ps=None if skew_ps is None else list(skew_ps))
    codes, timing = training_frame(params)
    character, reads, aggressor = trial_patterns()
    coarse = training.coarse_train(link, codes, timing, character, aggressor)
    if coarse is None:
        raise TrainingError("the coarse strobe step found no code that five DQ pass")
    codes = codes.replace(strobe=coarse.strobe)
    first = training.vref_train(link, codes, timing, pattern=reads, window_codes=coarse.window,
                                aggressor_bits=aggressor, final=False)
    codes = codes.replace(vref=first.vref)
    strobe = training.strobe_train(link, codes, timing, pattern=reads, aggressor_bits=aggressor,
                                   reference=coarse.run_start)
    if any(cause != "ok" for cause in strobe.causes) or not strobe.window:
        raise TrainingError(f"strobe training on the model failed: {strobe.causes}")
    codes = codes.replace(strobe=strobe.strobe, deskew=strobe.deskew)
    final = training.vref_train(link, codes, timing, pattern=reads, window_codes=strobe.window,
                                aggressor_bits=aggressor)
    if any(cause != "ok" for cause in final.causes):
        raise TrainingError(f"VREF training on the model failed: {final.causes}")
    codes = codes.replace(vref=final.vref)
    aim = aim_levels(link, codes, timing, final, reads, aggressor)
    return ByteResult(link=link, codes=codes, timing=timing, vref=final, strobe=strobe, aim_mv=aim)


def passing(link, codes, timing, levels_mv, pattern, aggressor):
    """Per DQ, whether a trial passes with the receiver tripping at levels_mv at the pad."""
    vref = np.array([link.vref_mv(code) for code in codes.vref])
    probe = Link(link.params, skew_ps=link.skew_ps, offset_mv=np.asarray(levels_mv) - vref - link.params.rx.offset_mv)
    return training.trial_result(probe, codes, timing, pattern, aggressor)[0]


def aim_levels(link, codes, timing, result, pattern, aggressor, tolerance=AIM_TOLERANCE_MV):
    """Pad level the final VREF search centres each DQ on, in mV.

    At each of its two strobe points the search keeps a run of passing VREF codes, whose first
    code passes and the one below fails (likewise at the top). The pad level at which the
    receiver trips is moved continuously between those two codes' levels, with the DQ's own
    offset, and bisected to the pass boundary. The aim is the mean of the two points' middles,
    which the search's code would reach with a DAC of infinitely fine steps.
    """
    top = TOP_CODE["vref"]
    trip = lambda code, dq: link.vref_mv(code) + link.params.rx.offset_mv + link.offset_mv[dq]
    middles = []
    for column, strobe in enumerate(training.search_points(codes, result.offset).values()):
        moved = codes.replace(strobe=strobe)
        bounds = []
        for end in (0, 1):
            edges = [result.edges[dq][column] for dq in range(DQ_COUNT)]
            if any(edge is None for edge in edges):
                raise OffsetError("a DQ has no VREF run at a search point")
            inner_codes = [edge[end] for edge in edges]
            outer_codes = [code - 1 if end == 0 else code + 1 for code in inner_codes]
            if any(not 0 <= code <= top for code in outer_codes):
                raise OffsetError("a VREF run reaches the end of the DAC, so its boundary lies outside")
            probe = moved.replace(vref=inner_codes)
            inner = np.array([trip(code, dq) for dq, code in enumerate(inner_codes)])
            outer = np.array([trip(code, dq) for dq, code in enumerate(outer_codes)])
            if not np.all(passing(link, probe, timing, inner, pattern, aggressor)):
                raise OffsetError(f"the model does not pass at the ends of its own VREF runs at strobe {strobe}")
            if np.any(passing(link, probe, timing, outer, pattern, aggressor)):
                raise OffsetError(f"the model passes beyond the ends of its own VREF runs at strobe {strobe}")
            while np.max(np.abs(outer - inner)) > tolerance:
                middle = (inner + outer) / 2
                passed = passing(link, probe, timing, middle, pattern, aggressor)
                inner = np.where(passed, middle, inner)
                outer = np.where(passed, outer, middle)
            bounds.append((inner + outer) / 2)
        middles.append((bounds[0] + bounds[1]) / 2)
    return np.mean(middles, axis=0)


# Figures

def spread(values):
    """Sample standard deviation; at least two values."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise OffsetError("a spread needs at least two finite values")
    return float(np.std(values, ddof=1))


def worst_magnitude(values):
    """Largest magnitude of a list, whatever its sign or order."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise OffsetError("no finite values to take the worst of")
    return float(np.max(np.abs(values)))


@dataclass
class Seed:
    seed: int
    dq_offset_mv: float
    dq_hysteresis_mv: float
    dqs_offset_mv: float
    dqs_hysteresis_mv: float
    code: int = None
    aim_mv: float = None
    trip_mv: float = None
    untrained: str = None

    @property
    def residual_mv(self):
        return self.trip_mv - self.aim_mv


def figures(rows, slopes):
    """The bench's figures. Offsets and duty error cover every seed, the residual only the seeds
    that trained and ran to their trip point, which seeds counts."""
    done = [row for row in rows if row.untrained is None]
    if any(row.trip_mv is None for row in done):
        raise OffsetError("a trained seed has no trip point at its code")
    if not done:
        raise OffsetError("no seed trained, so there is no residual")
    duty = duty_error_ps([row.dqs_offset_mv for row in rows], *slopes)
    return {"seeds": len(done),
            "untrained_seeds": len(rows) - len(done),
            "residual_max_mv": worst_magnitude([row.residual_mv for row in done]),
            "residual_mean_mv": float(np.mean([row.residual_mv for row in done])),
            "dq_offset_mean_mv": float(np.mean([row.dq_offset_mv for row in rows])),
            "dq_offset_sigma_mv": spread([row.dq_offset_mv for row in rows]),
            "dqs_offset_mean_mv": float(np.mean([row.dqs_offset_mv for row in rows])),
            "dqs_offset_sigma_mv": spread([row.dqs_offset_mv for row in rows]),
            "dqs_slope_rise_mv_per_ps": slopes[0],
            "dqs_slope_fall_mv_per_ps": slopes[1],
            "dqs_duty_sigma_ps": spread(duty),
            "dqs_duty_3sigma_ps": 3 * spread(duty)}


def figure_lines(values):
    """One 'name = value' line a figure, integers as integers."""
    lines = []
    for name, value in values.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise OffsetError(f"figure name {name!r} is not a plain lower-case name")
        if isinstance(value, (bool, np.bool_)):
            raise OffsetError(f"figure {name} is a flag, not a number")
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        elif np.isfinite(value):
            lines.append(f"{name} = {float(value):.6g}")
        else:
            raise OffsetError(f"figure {name} is not finite")
    return lines


# Bench

def netlist_text():
    """The netlist that the bench simulates: signoff's inside a sign-off run, else every cell."""
    given = spice.sources()
    if given:
        return given[1].read_text()
    return spice.cell_netlist()


def nodeset_lines(wave):
    """A .nodeset for every node voltage of an operating point, internal device nodes left out."""
    lines = []
    for name, value in sorted(wave.items()):
        if name.startswith("v(") and "#" not in name:
            lines.append(f".nodeset {name}={float(np.real(value[0])):.9g}")
    if not lines:
        raise OffsetError("the operating point holds no node voltages")
    return lines


def nominal_nodesets(runner, deck, code, centre_mv, strobe_sweep):
    """Nodesets from the operating point of the nominal front end at the ramps' starting levels.

    Newton then starts each seed's operating point next to its solution. From zero, gmin stepping
    fails on some seeds and source stepping on others.
    """
    path = runner.folder / "nodesets" / f"code_{code:02d}{'_strobe' if strobe_sweep else ''}.spice"
    if not path.is_file():
        name = f"nominal_code_{code:02d}{'_strobe' if strobe_sweep else ''}"
        text, _ = stimulus(deck, code, centre_mv, strobe_sweep, operating_point=True)
        runner.run(name, text, minutes=5)
        try:
            wave = spice.read_raw(runner.folder / name / f"{DECK}.raw")
        except (spice.SimulationError, ValueError, IndexError, StopIteration) as error:
            raise OffsetError(f"the nominal operating point of code {code} is unreadable: {error}") from None
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(nodeset_lines(wave)) + "\n")
    return path


def front_end(runner, deck, netlist, seed, code, centre_mv, strobe_sweep, name, ramp_time=RAMP_TIME):
    """One session of the deck on the seed's mismatched front end at a DAC code: the DQ trip at
    the pad in mV, and with strobe_sweep the strobe receiver's offset on DQS_t - DQS_c."""
    nodesets = nominal_nodesets(runner, deck, code, centre_mv, strobe_sweep)
    mismatch_folder = runner.folder / "mismatch"
    mismatch_folder.mkdir(parents=True, exist_ok=True)
    include = mismatch_folder / f"seed_{seed:02d}.spice"
    text, _ = mismatch_netlist(netlist, seed)
    include.write_text(text)
    ramped, windows = stimulus(deck, code, centre_mv, strobe_sweep, ramp_time)
    runner.run(name, seed_deck(ramped, include.resolve(), nodesets.resolve()), minutes=5)
    wave = read_ramps(runner.folder / name / f"{DECK}.raw")
    found = {"dq": receiver_trip(wave, "dq", windows)}
    found["dq"]["pad_mv"] = found["dq"]["reference_mv"] + found["dq"]["trip_mv"]
    if strobe_sweep:
        found["dqs"] = receiver_trip(wave, "dqs", windows)
    return found


def run(corner, folder, seeds=SEEDS):
    runner = blocks.Runner(corner, Path(folder))
    for stale in ("nodesets", "mismatch"):
        shutil.rmtree(runner.folder / stale, ignore_errors=True)
    deck = blocks.deck(DECK)
    netlist = netlist_text()
    say(f"corner {corner.name}, wire {corner.params.get('wire', 1.0):g}, in {folder}")
    say(f"mismatch: delvtrand of {SIGMA_MV:g} mV sigma over sqrt(nfin) on every device of "
        f"{', '.join(sorted({cell for _, cell, _ in SITES}))}, numpy default_rng(seed), seeds {seeds[0]} to {seeds[-1]}")

    # The corner's committed parameter set, with the strobe's slope from its chained run
    data, committed = parameter_set(runner)
    params = model_params.parse(data)
    model_params.write(data, runner.folder / "model_params.json")
    slopes = strobe_slopes(data)
    code = middle_code(data)
    table = data["dac"]["vref_mv"]
    say(f"parameter set from {committed.relative_to(spice.ROOT)} ({params.command}); DAC code {code} ({table[code]:.2f} mV) "
        f"for the offsets; strobe slope at the pads {slopes[0]:.2f} mV/ps rising and {slopes[1]:.2f} mV/ps "
        f"falling over the {blocks.CHAIN_BITS} edges of the set's chained run")

    # Offsets of every seed's front end at the middle code
    rows = []
    for seed in seeds:
        found = front_end(runner, deck, netlist, seed, code, table[code], True, f"seed_{seed:02d}_offset")
        rows.append(Seed(seed=seed, dq_offset_mv=found["dq"]["pad_mv"] - table[code],
                         dq_hysteresis_mv=found["dq"]["hysteresis_mv"], dqs_offset_mv=found["dqs"]["trip_mv"],
                         dqs_hysteresis_mv=found["dqs"]["hysteresis_mv"]))

    # Train a byte of eight seeds at a time on the model with those offsets
    for first in range(0, len(rows), BYTE):
        group = rows[first:first + BYTE]
        if len(group) != BYTE:
            raise OffsetError(f"{len(rows)} seeds do not fill whole bytes of {BYTE}")
        offsets = [row.dq_offset_mv - data["rx"]["offset_mv"] for row in group]
        try:
            result = train_byte(params, offsets)
        except TrainingError as error:
            say(f"seeds {group[0].seed} to {group[-1].seed}: {error}; these seeds count as not trained")
            for row in group:
                row.untrained = str(error)
            continue
        say(f"seeds {group[0].seed} to {group[-1].seed}: strobe {result.codes.strobe}, window {result.strobe.window}, "
            f"deskew {list(result.codes.deskew)}, VREF {list(result.codes.vref)}, search points "
            f"{result.vref.offset} codes from the centre")
        for row, trained, aim in zip(group, result.codes.vref, result.aim_mv):
            row.code, row.aim_mv = int(trained), float(aim)

    # Trip point of each seed's front end at its trained code
    for row in rows:
        if row.untrained:
            say(f"seed {row.seed}: DQ offset {row.dq_offset_mv:+.2f} mV, not trained, "
                f"DQS offset {row.dqs_offset_mv:+.2f} mV")
            continue
        found = front_end(runner, deck, netlist, row.seed, row.code, table[row.code], False,
                          f"seed_{row.seed:02d}_trained")
        row.trip_mv = found["dq"]["pad_mv"]
        say(f"seed {row.seed}: DQ offset {row.dq_offset_mv:+.2f} mV, trained code {row.code}, "
            f"residual {row.residual_mv:+.2f} mV (trip {row.trip_mv:.2f}, aim {row.aim_mv:.2f} mV), "
            f"DQS offset {row.dqs_offset_mv:+.2f} mV")
    widest = max(max(row.dq_hysteresis_mv, row.dqs_hysteresis_mv) for row in rows)
    say(f"widest hysteresis {widest:.1f} mV at {2 * DQ_SPAN / RAMP_TIME * 1e-9 * 1e3:g} mV/ns, inside ramps of "
        f"+-{DQ_SPAN * 1e3:g} mV on DQ and +-{DQS_SPAN * 1e3:g} mV on DQS_t")
    return rows, slopes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kouread.offset",
                                     description="receiver offsets under mismatch and the residual after VREF training")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--folder")
    arguments = parser.parse_args(argv)
    corner = bench.corner_of(arguments)
    wire = corner.params.get("wire", 1.0)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR")
                  or spice.ROOT / "build" / "offset" / f"{corner.name}_wire{wire:g}")
    started = blocks.cpu_seconds()
    wall = time.monotonic()
    try:
        rows, slopes = run(corner, folder)
        values = figures(rows, slopes)
    except (OffsetError, blocks.BlockError, spice.SimulationError, ValueError) as error:
        print(f"offset: failed: {error}", file=sys.stderr, flush=True)
        say(f"{(blocks.cpu_seconds() - started) / 60:.3f} CPU minutes of ngspice before the failure")
        return 1

    # Print the figures and the CPU time
    say("residual: trip point at the trained code less the model's aim; offsets: trip point at the middle code "
        "less the DAC table; duty error: DQS offset over the pad slopes, sample sigma over the seeds")
    for line in figure_lines(values):
        print(line, flush=True)
    total = blocks.cpu_seconds() - started
    print(f"cpu_minutes_seeds = {total / 60:.3f}")
    print(f"cpu_minutes_total = {total / 60:.3f}")
    say(f"wall time {(time.monotonic() - wall) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
