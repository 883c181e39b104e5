"""Block simulations behind the model parameters."""

import argparse
import re
import resource
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import liberty, measure, spice
from .prbs import prbs7

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 10e-12
BENCHES = spice.ROOT / "benches"
BEGIN = "* stimulus begin"
END = "* stimulus end"
GENERATED = "* Written by kouread/blocks.py (python3 -m kouread.blocks decks); edit the generator"

STROBE_CODES = 128
TAPS = 16
STEPS = 8
DESKEW_CODES = 32
DAC_CODES = 64
GATE_CODES = 16

# Slow points run the full strobe and deskew sweeps
FULL_SWEEP_CORNERS = ("ss_hot", "ss_cold")


class BlockError(RuntimeError):
    pass


def say(text):
    print(f"blocks: {text}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Waveform measurements

def paired_delays(sources, arrivals, spread):
    """Delay from each source event to its own arrival, pairing the two lists in order.

    The arrivals are taken from the first one after the first source event, one for each
    source event. A lost or extra event shifts every later pair by a whole event, so the
    delays must agree within spread.
    """
    sources = np.asarray(sources, dtype=float)
    arrivals = np.asarray(arrivals, dtype=float)
    if sources.size == 0:
        raise BlockError("no source events to pair")
    later = arrivals[arrivals > sources[0]]
    if later.size < sources.size:
        raise BlockError(f"{sources.size} source events but only {later.size} arrivals after the first")
    delays = later[:sources.size] - sources
    if np.ptp(delays) > spread:
        raise BlockError(f"paired delays spread over {np.ptp(delays) * 1e12:.1f} ps, more than {spread * 1e12:.1f} ps: "
                         "an event was lost or added")
    return delays


def inside(times, start, stop):
    times = np.asarray(times, dtype=float)
    return times[(times > start) & (times < stop)]


def duty_error(rises, falls):
    """Half the mean high time less the mean low time, over the complete pulses given."""
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    highs, lows = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            highs.append(later[0] - rise)
            again = rises[rises > later[0]]
            if again.size:
                lows.append(again[0] - later[0])
    if len(highs) < 2 or len(lows) < 2:
        raise BlockError("too few complete pulses for a duty error")
    return (np.mean(highs) - np.mean(lows)) / 2


def crossing_slopes(time, wave, start, stop, window=3e-12, grid=0.1e-12):
    """Slopes of wave at its zero crossings between start and stop, rising and falling apart.

    Each slope is a straight line fitted to the wave, interpolated on a fine grid, over window
    either side of the crossing. Falling slopes come back as positive magnitudes.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    found = measure.crossings(time, wave, 0.0)
    found = found[(found > start + window) & (found < stop - window)]
    if found.size < 2:
        raise BlockError(f"{found.size} zero crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    rising, falling = [], []
    offsets = np.arange(-window, window + grid / 2, grid)
    for moment in found:
        slope = np.polyfit(offsets, np.interp(moment + offsets, time, wave), 1)[0]
        (rising if slope > 0 else falling).append(abs(slope))
    if not rising or not falling:
        raise BlockError("the wave needs both rising and falling crossings")
    return np.array(rising), np.array(falling)


def nearest_offsets(edges, crossings, limit):
    """Each edge minus its nearest crossing, for the edges that have one within limit."""
    crossings = np.sort(np.asarray(crossings, dtype=float))
    if crossings.size == 0:
        raise BlockError("no data crossings")
    offsets = []
    for edge in np.asarray(edges, dtype=float):
        nearest = crossings[np.argmin(np.abs(crossings - edge))]
        if abs(edge - nearest) <= limit:
            offsets.append(edge - nearest)
    if not offsets:
        raise BlockError("no strobe edge has a data crossing within reach")
    return np.array(offsets)


def sampled(time, wave, start, step, count):
    """count samples of wave at start + k step, linearly interpolated; the record must cover them."""
    instants = start + step * np.arange(count)
    return measure.sample_at(time, wave, instants)


def window_level(time, wave, start, stop):
    """Median of wave over a window that must hold samples."""
    time = np.asarray(time, dtype=float)
    chosen = np.asarray(wave, dtype=float)[(time >= start) & (time <= stop)]
    if chosen.size < 3:
        raise BlockError(f"no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.median(chosen))


def response_span(responses, peak_fraction, tail_fraction, guard):
    """First and last sample index where any response is significant, widened by guard samples.

    A response that is still above the tail level at the end of its record was cut short.
    """
    responses = [np.asarray(response, dtype=float) for response in responses]
    peak = max(np.max(np.abs(response)) for response in responses)
    if not np.isfinite(peak) or peak <= 0:
        raise BlockError("the responses are flat")
    first, last = None, None
    for response in responses:
        if abs(response[-1]) > tail_fraction * peak:
            raise BlockError(f"a response is still {abs(response[-1]):.3g} at the end of its record")
        big = np.flatnonzero(np.abs(response) > peak_fraction * peak)
        tail = np.flatnonzero(np.abs(response) > tail_fraction * peak)
        if big.size:
            first = big[0] if first is None else min(first, big[0])
        if tail.size:
            last = tail[-1] if last is None else max(last, tail[-1])
    if first is None:
        raise BlockError("no response rises above the noise")
    length = min(len(response) for response in responses)
    return max(0, first - guard), min(length - 1, last + guard)


def normalised_step(time, wave, start, step, count, before, after):
    """Samples of a step response from start, scaled to run from 0 before to 1 at the end.

    before and after are (start, stop) windows of the settled levels around the step.
    """
    low = window_level(time, wave, *before)
    high = window_level(time, wave, *after)
    if abs(high - low) < 1e-6:
        raise BlockError("the step response does not move")
    return (sampled(time, wave, start, step, count) - low) / (high - low)


def trip_point(sweep, output, level):
    """Input value at which a swept output crosses level, interpolated; exactly one crossing."""
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if sweep.size != output.size or sweep.size < 2:
        raise BlockError("a swept input and its output must have equal lengths of at least two")
    if np.all(np.diff(sweep) < 0):
        sweep, output = sweep[::-1], output[::-1]
    if not np.all(np.diff(sweep) > 0):
        raise BlockError("the swept input must move one way")
    found = measure.crossings(sweep, output, level, "both")
    if found.size != 1:
        raise BlockError(f"the output crosses {level:.3f} V {found.size} times in the sweep")
    return float(found[0])


def steps(delays):
    """Largest and smallest step of a table, with the code after each."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays)):
        raise BlockError("a table needs at least two finite values")
    difference = np.diff(delays)
    return float(difference.max()), int(difference.argmax()) + 1, float(difference.min()), int(difference.argmin()) + 1


def table_error(full_codes, full_values, codes, values):
    """Largest difference between a linearly interpolated table and the full sweep, and its code."""
    full_codes = np.asarray(full_codes, dtype=float)
    full_values = np.asarray(full_values, dtype=float)
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.size < 2 or codes.size != values.size or full_codes.size != full_values.size:
        raise BlockError("a table and a sweep need matching codes and values")
    if codes[0] > full_codes[0] or codes[-1] < full_codes[-1]:
        raise BlockError("the table does not span the sweep")
    difference = np.interp(full_codes, codes, values) - full_values
    worst = int(np.argmax(np.abs(difference)))
    return float(difference[worst]), int(full_codes[worst])


# Decks and their stimulus

def pwl_text(edges, levels, rise=EDGE, high="{vdd}"):
    """PWL pairs from levels[0], stepping to levels[k + 1] at edges[k] with ramps centred there.

    Levels are 0 or 1 and come out as 0 or the high expression.
    """
    edges = np.asarray(edges, dtype=float)
    if len(levels) != edges.size + 1:
        raise BlockError(f"{edges.size} edges need {edges.size + 1} levels")
    if np.any(np.diff(edges) < rise) or (edges.size and edges[0] <= rise / 2):
        raise BlockError("edges closer than their ramps")
    text = lambda level: high if level else "0"
    points = [f"0 {text(levels[0])}"]
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        if before == after:
            continue
        points.append(f"{(edge - rise / 2) * 1e12:.4f}p {text(before)}")
        points.append(f"{(edge + rise / 2) * 1e12:.4f}p {text(after)}")
    return " ".join(points)


def voltage_source(name, node, edges, levels, rise=EDGE):
    """A PWL source from node to ground, a DC source if it never moves."""
    if len(set(levels)) == 1:
        return [f"V{name} {node} 0 {'{vdd}' if levels[0] else 0}"]
    pairs = pwl_text(edges, levels, rise).split(" ")
    pairs = [" ".join(pairs[index:index + 2]) for index in range(0, len(pairs), 2)]
    lines = [f"V{name} {node} 0 pwl("]
    for index in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[index:index + 8]))
    lines[-1] += ")"
    return lines


def source(name, node, edges, levels, resistance=50, rise=EDGE):
    """A PWL source with real edges feeding node through a resistance."""
    return voltage_source(name, f"{name}_src", edges, levels, rise) + [f"R{name} {name}_src {node} {resistance}"]


def deck(name):
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise BlockError(f"no deck {path}")
    return path.read_text()


def with_stimulus(text, lines):
    """The deck with the lines between its stimulus markers replaced."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise BlockError("a deck needs one stimulus begin and one stimulus end marker, in order")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n" + "\n".join([GENERATED] + list(lines)) + "\n" + END + tail


def stimulus_of(text):
    """The lines between the stimulus markers of a deck."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise BlockError("a deck needs one stimulus begin and one stimulus end marker")
    return text.split(BEGIN, 1)[1].split(END, 1)[0].strip("\n").split("\n")


def with_fifo(text, process):
    """The deck with the FIFO flop pin capacitances of the process after its title."""
    title, body = text.split("\n", 1)
    return "\n".join([title] + liberty.fifo_load_params(liberty.fifo_flop(process))) + "\n" + body


@dataclass
class Runner:
    """Runs block decks at one corner in one folder and keeps the CPU time of each."""

    corner: spice.Corner
    folder: Path
    cpu: dict = field(default_factory=dict)

    def run(self, name, text, minutes=30):
        run_folder = self.folder / name
        shutil.rmtree(run_folder, ignore_errors=True)
        run_folder.mkdir(parents=True)
        before = cpu_seconds()
        try:
            output = spice.run(text, run_folder, self.corner, name=name, minutes=minutes)
        finally:
            self.cpu[name] = cpu_seconds() - before
            say(f"{name}: {self.cpu[name] / 60:.2f} CPU minutes")
        return output

    def raw(self, name, file=None):
        path = self.folder / name / (file or f"{name}.raw")
        if not path.is_file():
            raise BlockError(f"{path} was not written")
        vectors = spice.read_raw(path)
        return {key: np.real(value) for key, value in vectors.items()}


def need(wave, *names):
    missing = [name for name in names if name not in wave]
    if missing:
        raise BlockError(f"the raw file lacks {', '.join(missing)}")
    return [wave[name] for name in names]


# VREF DAC

def dac_block(runner):
    """DC level of every code with the DQ receiver on vref."""
    log = runner.run("dac_dc_tb", deck("dac_dc_tb"))
    found = {int(code): float(value) for code, value in re.findall(r"(?m)^dac_code (\d+) vref_mv ([-+0-9.eE]+)\s*$", log)}
    missing = [code for code in range(DAC_CODES) if code not in found]
    if missing:
        raise BlockError(f"DAC codes {missing} printed no level")
    levels = [found[code] for code in range(DAC_CODES)]
    step_max, _, step_min, at = steps(levels)
    figures = {"vref_low_mv": levels[0], "vref_high_mv": levels[-1], "vref_step_min_mv": step_min, "vref_step_max_mv": step_max}
    say(f"DAC {levels[0]:.2f} to {levels[-1]:.2f} mV, smallest step {step_min:.3f} mV into code {at}")
    return {"codes": list(range(DAC_CODES)), "vref_mv": levels}, figures


# Receivers

def offset_block(runner):
    """Systematic input offsets and DC hysteresis of the DQ and strobe receivers."""
    runner.run("rx_offset_tb", deck("rx_offset_tb"))
    results = {}
    for receiver, swept, reference, output in (("dq", "v(pad_dq)", "v(vref)", "v(dq_out)"),
                                               ("dqs", "v(pad_dqs_t)", "v(pad_dqs_c)", "v(dqs_out)")):
        trips = []
        for direction in ("up", "down"):
            wave = runner.raw("rx_offset_tb", f"rx_offset_{receiver}_{direction}.raw")
            sweep, level, out, supply = need(wave, swept, reference, output, "v(vdd)")
            if np.ptp(level) > 1e-6:
                raise BlockError(f"the {receiver} reference moved during the sweep")
            trips.append(trip_point(sweep, out, supply[0] / 2) - level[0])
        results[receiver] = ((trips[0] + trips[1]) / 2 * 1e3, (trips[0] - trips[1]) * 1e3)
    say(f"offsets: DQ {results['dq'][0]:+.2f} mV, strobe {results['dqs'][0]:+.2f} mV; "
        f"hysteresis {results['dq'][1]:.2f} and {results['dqs'][1]:.2f} mV")
    figures = {"rx_offset_mv": results["dq"][0], "rx_hysteresis_mv": results["dq"][1],
               "dqs_offset_mv": results["dqs"][0], "dqs_hysteresis_mv": results["dqs"][1]}
    return results["dq"][0], results["dqs"][0], figures


STEP_DT = 1e-12
STEP_SAMPLES = 501


def step_block(runner):
    """CTLE step response, the mean of a rising and a falling step normalised to 1."""
    runner.run("rx_step_tb", deck("rx_step_tb"))
    wave = runner.raw("rx_step_tb")
    time_, pad, vref, ap, an, out = need(wave, "time", "v(pad)", "v(vref)", "v(xrx.ap)", "v(xrx.an)", "v(rx_out)")
    edges = inside(measure.crossings(time_, pad - vref, 0.0), 0.5e-9, np.inf)
    if edges.size != 2:
        raise BlockError(f"expected a rising and a falling pad step, found {edges.size} crossings")
    difference = ap - an
    shapes = []
    for edge in edges:
        shapes.append(normalised_step(time_, difference, edge, STEP_DT, STEP_SAMPLES,
                                      (edge - 200e-12, edge - 10e-12), (edge + 550e-12, edge + 690e-12)))
    step = (shapes[0] + shapes[1]) / 2
    delays = []
    half = runner.corner.vdd / 2
    for edge in edges:
        later = inside(measure.crossings(time_, out, half), edge, edge + 200e-12)
        if not later.size:
            raise BlockError("the receiver output did not follow a pad step")
        delays.append(later[0] - edge)
    figures = {"rx_step_peak": float(step.max()), "rx_step_asymmetry": float(np.max(np.abs(shapes[0] - shapes[1]))),
               "rx_step_delay_ps": float(np.mean(delays)) * 1e12}
    say(f"CTLE step peaks at {step.max():.3f}, rising and falling shapes differ by up to {figures['rx_step_asymmetry']:.3f}")
    return step, figures


# Channel

CHANNEL_DT = 1e-12
CHANNEL_RECORD = 2500


def channel_block(runner):
    """Pulse and FEXT responses at the DQ pad and its low level."""
    runner.run("pulse_tb", deck("pulse_tb"))
    wave = runner.raw("pulse_tb")
    time_, pad, dq, aggressor = need(wave, "time", "v(pad_dq)", "v(dq_src)", "v(agg_src)")
    supply = runner.corner.vdd
    launches = []
    for name, line in (("DQ", dq), ("aggressor", aggressor)):
        rises = measure.crossings(time_, line, supply / 2, "rise")
        if rises.size != 1:
            raise BlockError(f"the {name} source should rise once, rose {rises.size} times")
        launches.append(rises[0])
    low = window_level(time_, pad, launches[0] - 300e-12, launches[0] - 50e-12)
    quiet = window_level(time_, pad, launches[1] - 300e-12, launches[1] - 50e-12)
    pulse = sampled(time_, pad, launches[0], CHANNEL_DT, CHANNEL_RECORD) - low
    fext = sampled(time_, pad, launches[1], CHANNEL_DT, CHANNEL_RECORD) - quiet
    first, last = response_span([pulse, fext], 1e-3, 1e-4, 20)
    figures = {"pulse_peak_mv": float(pulse.max()) * 1e3, "fext_peak_mv": float(np.max(np.abs(fext))) * 1e3,
               "pulse_sum_mv": float(pulse.sum()) * CHANNEL_DT / UI * 1e3}
    say(f"pulse peak {figures['pulse_peak_mv']:.1f} mV, FEXT peak {figures['fext_peak_mv']:.2f} mV, "
        f"low level {low * 1e3:.2f} mV, samples {first} to {last} ps")
    channel = {"dt_ps": CHANNEL_DT * 1e12, "start_ps": first * CHANNEL_DT * 1e12,
               "pulse_mv": list(pulse[first:last + 1] * 1e3), "fext_mv": list(fext[first:last + 1] * 1e3),
               "low_mv": low * 1e3}
    return channel, figures


# Chained run

CHAIN_RESET_END = 75e-12
CHAIN_PREAMBLE = 75e-12
CHAIN_REQUEST = 0.35e-9
CHAIN_DATA = 0.85e-9
CHAIN_FIRST_BIT = 26
CHAIN_BITS = 20
CHAIN_RELEASE = CHAIN_DATA + CHAIN_BITS * UI + PERIOD
CHAIN_STOP = CHAIN_RELEASE + 0.5e-9
CHAIN_MAX_STEP = "2p"


def chain_bits():
    """Twenty PRBS7 bits with runs of one to three, ending low so that the release adds no edge."""
    return [int(bit) for bit in prbs7(CHAIN_FIRST_BIT + CHAIN_BITS)[CHAIN_FIRST_BIT:]]


def chain_stimulus():
    bits = chain_bits()
    data = list(CHAIN_DATA + UI * np.arange(CHAIN_BITS))
    toggles = [1 - index % 2 for index in range(CHAIN_BITS)]
    lines = ["* DRAM predriver inputs and enables through 50 ohm, the aggressor held low",
             f"* The preamble is {(CHAIN_DATA - CHAIN_PREAMBLE) * 1e12:.0f} ps long, so that gate code 0 opens the gate "
             "inside it at every corner."]
    lines += source("dq_in", "dq_pre", data + [CHAIN_RELEASE], [0] + bits + [0])
    lines += source("dqs_t_in", "dqs_t_pre", data, [0] + toggles)
    lines += source("dqs_c_in", "dqs_c_pre", [CHAIN_PREAMBLE] + data + [CHAIN_RELEASE],
                    [0, 1] + [1 - level for level in toggles] + [0])
    lines += source("agg_in", "agg_pre", [], [0])
    lines += source("dq_oe", "dq_oe", [CHAIN_PREAMBLE, CHAIN_RELEASE], [0, 1, 0])
    lines += source("dqs_oe", "dqs_oe", [CHAIN_PREAMBLE, CHAIN_RELEASE], [0, 1, 0])
    lines += source("agg_oe", "agg_oe", [CHAIN_PREAMBLE], [0, 1])
    lines += ["", "* Logic: reset at power-up, then one read request held past the end of the run"]
    lines += source("rst_in", "rst_in_node", [CHAIN_RESET_END], [1, 0], resistance=1000)
    lines += source("gate_req_in", "gate_req_in_node", [CHAIN_REQUEST], [0, 1], resistance=1000)
    lines.append(f".tran 1p {CHAIN_STOP * 1e12:.0f}p 0 {CHAIN_MAX_STEP} uic")
    return lines


def chain_block(runner):
    """Pad-to-pin delays of the DQ and strobe paths at code 0, from one short burst."""
    text = with_fifo(with_stimulus(deck("chain_tb"), chain_stimulus()), runner.corner.process)
    runner.run("chain_tb", text)
    wave = runner.raw("chain_tb")
    time_ = wave["time"]
    half = runner.corner.vdd / 2
    (pad_dq, vref, dq_rx, dq_s, dq_sb, pad_t, pad_c, dqs_rx, dqs_in, open_, gated, clk_r, clk_f, strobe_source) = need(
        wave, "v(pad_dq)", "v(vref)", "v(dq_rx)", "v(dq_s)", "v(dq_sb)", "v(pad_dqs_t)", "v(pad_dqs_c)",
        "v(dqs_rx)", "v(dqs_in)", "v(open)", "v(dqs_g)", "v(clk_r)", "v(clk_f)", "v(dqs_t_in_src)")
    burst_end = CHAIN_DATA + CHAIN_BITS * UI + 250e-12

    # DQ: pad crossings of VREF to the receiver output and the sampler pins
    pad_crossings = inside(measure.crossings(time_, pad_dq - vref, 0.0), CHAIN_DATA, burst_end)
    expected = int(np.sum(np.diff([0] + chain_bits()) != 0))
    if pad_crossings.size != expected:
        raise BlockError(f"{pad_crossings.size} DQ pad crossings of VREF, expected {expected}")
    sampler_crossings = measure.crossings(time_, dq_s - dq_sb, 0.0)
    to_sampler = paired_delays(pad_crossings, sampler_crossings, UI / 2)
    to_receiver = paired_delays(pad_crossings, measure.crossings(time_, dq_rx, half), UI / 2)

    # Strobe: DRAM edges to the pads, then to the gate input and the sampler clocks
    launches = inside(measure.crossings(time_, strobe_source, half), CHAIN_PREAMBLE, burst_end)
    pad_edges = inside(measure.crossings(time_, pad_t - pad_c, 0.0), CHAIN_DATA, burst_end)
    if launches.size != CHAIN_BITS or pad_edges.size != CHAIN_BITS:
        raise BlockError(f"{launches.size} strobe launches and {pad_edges.size} pad crossings, expected {CHAIN_BITS} each")
    to_pads = paired_delays(launches, pad_edges, UI / 2)
    to_gate = paired_delays(pad_edges, measure.crossings(time_, dqs_in, half), UI / 2)
    gate_rises = inside(measure.crossings(time_, dqs_in, half, "rise"), pad_edges[0], np.inf)
    opens = measure.crossings(time_, open_, half, "rise")
    if not opens.size or opens[0] > gate_rises[0]:
        raise BlockError("the gate did not open before the first strobe edge reached it")
    rises_r = measure.crossings(time_, clk_r, half, "rise")
    rises_f = measure.crossings(time_, clk_f, half, "rise")
    edges = np.sort(np.concatenate([rises_r, rises_f]))
    to_clock = paired_delays(pad_edges, edges, UI / 2)

    # This slice sits at the far end of the clock route; the near slice's edges come first
    near_r, near_f = need(wave, "v(clk_r_near)", "v(clk_f_near)")
    near_edges = np.sort(np.concatenate([measure.crossings(time_, near_r, half, "rise"),
                                         measure.crossings(time_, near_f, half, "rise")]))
    far_lag = paired_delays(inside(near_edges, pad_edges[0], burst_end), edges, UI / 2)
    line_inputs = inside(measure.crossings(time_, gated, half, "rise"), CHAIN_DATA, burst_end)
    through_line = paired_delays(line_inputs, rises_r, UI / 2)
    sampling = inside(edges, pad_edges[0], np.inf)[:CHAIN_BITS]
    if not np.isin(sampling[0], rises_r):
        raise BlockError("the first sampling edge of the burst is not on clk_r")

    # Offset of the rising edges at the sampler pins, and the lateness of the falling ones
    # The model places rising edges by the code-0 offset and moves falling edges by the duty
    # error, so both are taken where the samplers see them. The receiver's own duty error is a
    # figure beside them.
    offsets = nearest_offsets(sampling[0::2], sampler_crossings, UI / 2)
    inner = (pad_edges[2] + to_gate[0], pad_edges[-3] + to_gate[0])
    receiver_duty = duty_error(inside(measure.crossings(time_, dqs_rx, half, "rise"), *inner),
                               inside(measure.crossings(time_, dqs_rx, half, "fall"), *inner))
    pairs = sampling.reshape(-1, 2)
    clock_duty = float(np.mean(pairs[:, 1] - pairs[:, 0] - UI))

    # Differential slope at the DQS pads, which turns a strobe receiver offset into duty error
    rising, falling = crossing_slopes(time_, pad_t - pad_c, CHAIN_DATA, burst_end)
    if rising.size + falling.size != CHAIN_BITS:
        raise BlockError(f"{rising.size + falling.size} strobe crossings at the pads for their slope, expected {CHAIN_BITS}")

    chained = {"bits": CHAIN_BITS, "dq_pad_to_sampler_ps": float(np.median(to_sampler)) * 1e12,
               "dqs_pad_to_clk_ps": float(np.median(to_clock)) * 1e12,
               "dqs_pad_to_gate_ps": float(np.median(to_gate)) * 1e12,
               "code0_offset_ps": float(np.median(offsets)) * 1e12,
               "far_slice_lag_ps": float(np.median(far_lag)) * 1e12,
               "dqs_slope_rise_mv_per_ps": float(np.median(rising)) * 1e-9,
               "dqs_slope_fall_mv_per_ps": float(np.median(falling)) * 1e-9}
    figures = {"code0_offset_ps": chained["code0_offset_ps"], "code0_offset_spread_ps": float(np.ptp(offsets)) * 1e12,
               "dq_pad_to_sampler_ps": chained["dq_pad_to_sampler_ps"], "dqs_pad_to_clk_ps": chained["dqs_pad_to_clk_ps"],
               "clock_duty_error_ps": clock_duty * 1e12, "receiver_duty_error_ps": receiver_duty * 1e12,
               "code0_offsets_counted": int(offsets.size), "far_slice_lag_ps": chained["far_slice_lag_ps"]}
    say(f"chained: DQ pad to sampler {chained['dq_pad_to_sampler_ps']:.1f} ps, strobe pad to clock "
        f"{chained['dqs_pad_to_clk_ps']:.1f} ps, code-0 offset {chained['code0_offset_ps']:+.2f} ps over {offsets.size} edges")
    return chained, {"delay_ps": float(np.median(to_receiver)) * 1e12, "duty_error_ps": clock_duty * 1e12,
                     "dqs_delay_ps": float(np.median(to_pads)) * 1e12,
                     "line_delay_ps": float(np.median(through_line)) * 1e12}, figures


# Strobe delay tables

STROBE_START = 300e-12
FIRST_EDGES = 3
OUTPUT_STAGES = 60e-12
SETTLE = {"short": 0.5, "long": 1.7, "deep": 2.7}
SETTLE_MARGIN = 8e-12
CHANGE_GUARD = 5e-12
LATE = 20e-12
TOP_STOP = STROBE_START + 2 * PERIOD + 400e-12
STROBE_MAX_STEP = "1p"

# The full sweeps judge steps between neighbouring codes, which a 2 ps cap moves by under 0.07 ps
# (ranges by under 0.7 %) against a 1 ps cap at ss_hot, at half the CPU; the tables keep 1 ps
# for the model's absolute delays
SWEEP_MAX_STEP = "2p"


def strobe_table_codes():
    """The 16 tap codes, every code across taps 3 and 4 (where the trained codes fall), and code 127."""
    taps = [STEPS * tap for tap in range(TAPS)]
    return sorted(set(taps + list(range(3 * STEPS, 5 * STEPS + 1)) + [STROBE_CODES - 1]))


STROBE_BITS = ("p0", "p1", "p2", "t0", "t1", "t2", "t3")


def code_settle(previous, code, line_delay):
    """Time a code change needs before the timed edge passes the taps' mux.

    The settling scales with the corner's gate delay, so it is a fraction of code 0's delay.
    One or two interpolator bits take the short settle, three bits or a tap change in t0 and
    t1 the long one, and a change of t2 or t3, which switches a whole subtree of the mux, the
    deep one. With 50 ps for every interpolator step, codes 28 and 36 came out 0.1 ps early at
    tt and up to 0.86 ps early at ss_hot, and 175 ps left taps 32, 64 and 96 up to 0.62 ps late
    there.
    """
    changed = previous ^ code
    if changed >> 5:
        kind = "deep"
    elif changed >> 3 or bin(changed).count("1") >= 3:
        kind = "long"
    else:
        kind = "short"
    return SETTLE[kind] * line_delay


def strobe_stimulus(codes, changes, stop, max_step=STROBE_MAX_STEP):
    """Clock and code sources of strobe_table_tb.sp: codes[i] from changes[i - 1] on."""
    lines = ["* Strobe from 300 ps on, codes stepped while it runs",
             f"Vclk clk_src 0 pulse(0 {{vdd}} {STROBE_START * 1e12:.0f}p 12p 12p 50.5p {PERIOD * 1e12:.0f}p)"]
    for bit, name in enumerate(STROBE_BITS):
        levels = [(code >> bit) & 1 for code in codes]
        lines += voltage_source(name, f"{name}_src", changes, levels, rise=20e-12)
    lines.append(f".tran 1p {stop * 1e12:.0f}p 0 {max_step} uic")
    return lines


def strobe_delays(launches, arrivals, changes, stop, settles):
    """Delay of the timed edge of every code window, and that edge's launch.

    Code i holds from changes[i - 1] (the start for i = 0) to changes[i] (stop for the last). Its
    timed edge is the last launch whose clk_r edge came no later than LATE after the window's
    end and passed the taps' mux, OUTPUT_STAGES before clk_r, at least settles[i] after the
    window began. Each arrival is looked for within half a period of the previous code's delay,
    starting from the first edge after the quiet start, whose path holds no other edge.
    """
    launches = np.sort(np.asarray(launches, dtype=float))
    arrivals = np.sort(np.asarray(arrivals, dtype=float))
    if len(settles) != len(changes) + 1:
        raise BlockError(f"{len(changes) + 1} code windows need as many settling times, got {len(settles)}")
    if launches.size < 2 or arrivals.size < 2:
        raise BlockError("the strobe never ran through the delay line")
    first = arrivals[arrivals > launches[0]]
    if not first.size:
        raise BlockError("no clk_r edge followed the first launch")
    guess = first[0] - launches[0]
    bounds = [-np.inf] + list(changes) + [stop]
    delays, timed = [], []
    previous = -np.inf
    for index in range(len(bounds) - 1):
        start, end = bounds[index], bounds[index + 1]
        chosen = None
        for launch in launches[(launches > previous) & (launches < end)]:
            near = arrivals[(arrivals > launch + guess - PERIOD / 2) & (arrivals <= launch + guess + PERIOD / 2)]
            if near.size != 1 or near[0] > end + LATE:
                continue
            if near[0] - OUTPUT_STAGES >= start + settles[index]:
                chosen = (launch, near[0])
        if chosen is None:
            raise BlockError(f"code window {index} holds no edge that saw its code settle and arrived before the next")
        launch, arrival = chosen
        delays.append(arrival - launch)
        timed.append(launch)
        guess = arrival - launch
        previous = launch
    return np.array(delays), np.array(timed)


def strobe_schedule(codes, estimate, launch):
    """Code changes, stop and settling times that time one edge a code, as early as it can be.

    launch is the first rising edge at the delay line input and estimate the expected delay of
    every code, codes[0] being code 0. The first code holds for FIRST_EDGES periods while the
    line starts. Each later change follows the expected clk_r edge of the code before by
    CHANGE_GUARD, and the next timed edge is the first that passes the mux SETTLE_MARGIN after
    its code has settled.
    """
    launches = launch + PERIOD * np.arange(FIRST_EDGES + 3 * len(codes) + 8)
    ready = launches[FIRST_EDGES]
    changes, settles = [], [0.0]
    for index in range(1, len(codes)):
        start = ready + estimate[index - 1] + CHANGE_GUARD
        settle = code_settle(codes[index - 1], codes[index], estimate[0])
        ready = launches[launches + estimate[index] - OUTPUT_STAGES >= start + settle + SETTLE_MARGIN][0]
        changes.append(start)
        settles.append(settle)
    return changes, ready + estimate[-1] + 100e-12, settles


def strobe_run(runner, name, codes, changes, stop, settles, max_step=STROBE_MAX_STEP):
    text = with_stimulus(deck("strobe_table_tb"), strobe_stimulus(codes, changes, stop, max_step))
    runner.run(name, text.replace("write strobe_table_tb.raw", f"write {name}.raw"))
    wave = runner.raw(name)
    time_, clock_in, clock_r = need(wave, "time", "v(in)", "v(clk_r)")
    half = runner.corner.vdd / 2
    launches = inside(measure.crossings(time_, clock_in, half, "rise"), STROBE_START, stop)
    arrivals = measure.crossings(time_, clock_r, half, "rise")
    delays, _ = strobe_delays(launches, arrivals, changes, stop, settles)
    return delays, launches


def strobe_top(runner):
    """Delay at code 127 from a short run held there, and the launches at the line input.

    The first edge after the quiet start can only pair with its own launch, so this delay
    needs no estimate, however far it lies from code 0's.
    """
    delays, launches = strobe_run(runner, "strobe_top_tb", [STROBE_CODES - 1], [], TOP_STOP, [0.0])
    return delays[0], launches


def strobe_block(runner, full, line_delay):
    """Delay at the table codes, or at every code where the steps are judged.

    line_delay is code 0's delay from the line input to clk_r in the chained run. With the
    short run at code 127 it gives the straight line from which the changes are scheduled.
    """
    top, launches = strobe_top(runner)
    codes = list(range(STROBE_CODES)) if full else strobe_table_codes()
    estimate = line_delay + (top - line_delay) * np.array(codes) / (STROBE_CODES - 1)
    changes, stop, settles = strobe_schedule(codes, estimate, launches[0])
    name = "strobe_sweep_tb" if full else "strobe_table_tb"
    delays, _ = strobe_run(runner, name, codes, changes, stop, settles, SWEEP_MAX_STEP if full else STROBE_MAX_STEP)
    say(f"strobe delay {delays[0] * 1e12:.2f} ps at code 0 and {delays[-1] * 1e12:.2f} ps at code 127, "
        f"{stop * 1e9:.2f} ns for {len(codes)} codes")
    return codes, delays


# Deskew tables

DESKEW_SLOT = 580e-12

# Codes 0 and 31 give the range. The thermometer MSBs swap loads at 7 to 8, 15 to 16 and 23 to 24,
# where a straight line between codes would be worst, and the codes halfway along each group of
# eight carry the binary LSBs' bow.
DESKEW_TABLE_CODES = (0, 4, 7, 8, 12, 15, 16, 20, 23, 24, 28, 31)


def deskew_stimulus(codes, max_step="1p"):
    """Code sources with a first slot at the first code, left unmeasured while the bench settles."""
    named = f"0 to {codes[-1]}" if list(codes) == list(range(len(codes))) else ", ".join(str(code) for code in codes)
    lines = [f"* Codes {named}, one a slot, after a settling slot",
             "* The run starts from zero, since the operating point of the samplers needs gmin stepping."]
    changes = [index * DESKEW_SLOT for index in range(2, len(codes) + 1)]
    for bit in range(5):
        levels = [(code >> bit) & 1 for code in codes]
        lines += voltage_source(f"b{bit}", f"b{bit}", changes, levels)
    lines.append(f".tran 1p {(len(codes) + 1) * DESKEW_SLOT * 1e12:.0f}p 0 {max_step} uic")
    return lines


def deskew_block(runner, codes, max_step="1p"):
    """Rise, fall and mean delay of the deskew at the given codes, from one transient."""
    from . import deskew_sweep

    runner.run("deskew_tb", with_stimulus(deck("deskew_tb"), deskew_stimulus(codes, max_step)))
    wave = runner.raw("deskew_tb")
    time_, data_in, out, outb = need(wave, "time", "v(in)", "v(out)", "v(outb)")
    try:
        rows = deskew_sweep.slot_figures({"time": time_, "in": data_in, "out": out, "outb": outb},
                                         runner.corner.vdd / 2, DESKEW_SLOT, len(codes) + 1)[1:]
    except deskew_sweep.SweepError as error:
        raise BlockError(f"deskew: {error}") from None
    for row, code in zip(rows, codes):
        row["code"] = code
    return rows


# Gate delay, arm and clear

GATE_SETTLE = 300e-12
GATE_REQUEST = 400e-12
GATE_GAP = 200e-12
GATE_RESET_END = 200e-12
GATE_MAX_STEP = "5p"


def gate_slowest(code):
    """A delay no corner reaches at this code, which spaces the requests."""
    return 150e-12 + 260e-12 * code


def gate_schedule():
    """Code change, request rise and request fall of every code window, in order of code."""
    windows = []
    start = GATE_RESET_END + 100e-12
    for code in range(GATE_CODES):
        rise = start + GATE_SETTLE
        fall = rise + GATE_REQUEST
        windows.append((start, rise, fall))
        start = fall + gate_slowest(code) + GATE_GAP
    return windows, start


def gate_stimulus():
    windows, stop = gate_schedule()
    starts = [window[0] for window in windows]
    lines = ["* One request a code, the next code set once the falling request has left the delay"]
    edges = [moment for _, rise, fall in windows for moment in (rise, fall)]
    lines += source("req", "req_in", edges, [0] + [1, 0] * GATE_CODES, resistance=1000)
    for bit in range(4):
        levels = [(code >> bit) & 1 for code in range(GATE_CODES)]
        lines += source(f"g{bit}", f"g{bit}_in", starts[1:], levels, resistance=1000)
    lines += source("rst", "rst_in", [GATE_RESET_END], [1, 0], resistance=1000)
    lines.append(f".tran 1p {stop * 1e12:.0f}p 0 {GATE_MAX_STEP} uic")
    return lines


CLEAR_REQUEST = 300e-12
CLEAR_STROBE = (650e-12, 1250e-12)
CLEAR_FALL = 900e-12
CLEAR_STOP = 1450e-12


def clear_stimulus():
    lines = ["* A request at code 0 with the strobe low, then high until after gate_en has fallen",
             "* A gate left open passes the high strobe, so its output falls when the gate clears."]
    lines += source("req", "req_in", [CLEAR_REQUEST, CLEAR_FALL], [0, 1, 0], resistance=1000)
    lines += source("rst", "rst_in", [GATE_RESET_END], [1, 0], resistance=1000)
    lines += source("strobe", "strobe_in", list(CLEAR_STROBE), [0, 1, 0], resistance=1000)
    lines.append(f".tran 1p {CLEAR_STOP * 1e12:.0f}p 0 2p uic")
    return lines


def gate_edges(request_rises, request_falls, en_rises, en_falls, windows, stop):
    """Rise and fall delay of gate_en at every code, and the count of stray gate_en pulses.

    A request also runs through the units of every bypassed section, so a pulse still inside
    one of them comes out when a code change selects that section. Such a stray pulse always
    leaves before the request that follows the change, so each code's own pulse is the last
    one in its window, and it must be as wide as the request.
    """
    if request_rises.size != GATE_CODES or request_falls.size != GATE_CODES:
        raise BlockError("the request source does not pulse once a code")
    rise_delays, fall_delays, strays = [], [], 0
    for code in range(GATE_CODES):
        end = windows[code + 1][0] if code + 1 < GATE_CODES else stop
        rises = inside(en_rises, windows[code][0], end)
        own = rises[rises > request_rises[code]]
        if not own.size:
            raise BlockError(f"gate code {code}: gate_en never rose after the request")
        falls = inside(en_falls, own[-1], end)
        if not falls.size:
            raise BlockError(f"gate code {code}: gate_en did not fall before the next code")
        width = falls[0] - own[-1]
        requested = request_falls[code] - request_rises[code]
        if abs(width - requested) > 100e-12:
            raise BlockError(f"gate code {code}: gate_en was high {width * 1e12:.0f} ps for a {requested * 1e12:.0f} ps request")
        strays += rises.size - 1
        rise_delays.append(own[-1] - request_rises[code])
        fall_delays.append(falls[0] - request_falls[code])
    return np.array(rise_delays), np.array(fall_delays), strays


def gate_block(runner):
    """gate_req at its source to gate_en at every code."""
    runner.run("gate_table_tb", with_stimulus(deck("gate_table_tb"), gate_stimulus()))
    wave = runner.raw("gate_table_tb")
    time_, request, gate_en = need(wave, "time", "v(req_src)", "v(gate_en)")
    half = runner.corner.vdd / 2
    windows, stop = gate_schedule()
    rise_delays, fall_delays, strays = gate_edges(
        measure.crossings(time_, request, half, "rise"), measure.crossings(time_, request, half, "fall"),
        measure.crossings(time_, gate_en, half, "rise"), measure.crossings(time_, gate_en, half, "fall"), windows, stop)
    step_max, _, step_min, _ = steps(rise_delays)
    figures = {"gate_range_ps": float(rise_delays[-1] - rise_delays[0]) * 1e12, "gate_step_min_ps": step_min * 1e12,
               "gate_step_max_ps": step_max * 1e12,
               "gate_fall_minus_rise_max_ps": float(np.max(np.abs(fall_delays - rise_delays))) * 1e12,
               "gate_stray_pulses": strays}
    say(f"gate delay {rise_delays[0] * 1e12:.1f} to {rise_delays[-1] * 1e12:.1f} ps, steps {step_min * 1e12:.1f} to "
        f"{step_max * 1e12:.1f} ps; {strays} stray gate_en pulses after code changes")
    return {"codes": list(range(GATE_CODES)), "delay_ps": list(rise_delays * 1e12)}, figures


def clear_block(runner):
    """Rising gate_en to the gate open, and falling gate_en to the gate and divider cleared."""
    runner.run("gate_clear_tb", with_stimulus(deck("gate_clear_tb"), clear_stimulus()))
    wave = runner.raw("gate_clear_tb")
    time_, gate_en, gated, opened, cleared = need(wave, "time", "v(gate_en)", "v(gated)", "v(xgate.opened)",
                                                  "v(xdivider.clear)")
    half = runner.corner.vdd / 2
    rises = inside(measure.crossings(time_, gate_en, half, "rise"), CLEAR_REQUEST, CLEAR_FALL)
    falls = inside(measure.crossings(time_, gate_en, half, "fall"), CLEAR_FALL, CLEAR_STOP)
    if rises.size != 1 or falls.size != 1:
        raise BlockError("gate_en did not rise and fall once with the request")
    opens = inside(measure.crossings(time_, opened, half, "rise"), rises[0], CLEAR_STROBE[0])
    gate_clear = inside(measure.crossings(time_, gated, half, "fall"), falls[0], CLEAR_STOP)
    divider_clear = inside(measure.crossings(time_, cleared, half, "rise"), falls[0], CLEAR_STOP)
    if not opens.size:
        raise BlockError("the gate did not open while the strobe was low")
    if not gate_clear.size or not divider_clear.size:
        raise BlockError("the falling gate_en cleared neither the gate nor the divider")
    arm = opens[0] - rises[0]
    clear = max(gate_clear[0], divider_clear[0]) - falls[0]
    figures = {"gate_arm_ps": arm * 1e12, "gate_clear_ps": float(gate_clear[0] - falls[0]) * 1e12,
               "divider_clear_ps": float(divider_clear[0] - falls[0]) * 1e12}
    say(f"gate arms in {arm * 1e12:.1f} ps; gate clears in {figures['gate_clear_ps']:.1f} ps, "
        f"divider in {figures['divider_clear_ps']:.1f} ps")
    return arm * 1e12, clear * 1e12, figures


# Capture chain

CAPTURE_RESET_END = 100e-12
CAPTURE_GATE_EN = 150e-12
CAPTURE_OPEN = (200e-12, 150e-12)
CAPTURE_FIRST = 400e-12
CAPTURE_TAIL = 550e-12
CAPTURE_CYCLES = 16
CAPTURE_SLICES = 8
WORD_BITS = 8

# Data-to-clock times tried at the sampler pins, negative when the data leads. A range that
# misses its side's boundary is moved by RANGE_SHIFT and run again.
SETUP_RANGE = (-8e-12, 1e-12)
HOLD_RANGE = (-1e-12, 8e-12)
RANGE_SHIFT = 7e-12
RANGE_TRIES = 3

# Test slots of each pattern variant: the transition into bit k of a word is either a setup test
# of k (placed just before k's edge) or a hold test of k - 1 (placed just after k - 1's edge).
# Tests alternate between the two kinds, so each sampler takes a bit far from any transition
# between two tests and a missed decision cannot hide behind the one before.
VARIANTS = {"A1": (0, ("setup", "hold")), "A2": (0, ("hold", "setup")),
            "B1": (1, ("setup", "hold")), "B2": (1, ("hold", "setup"))}


@dataclass
class Test:
    slice: int
    burst: int
    bit: int
    side: str
    target: float = 0.0


@dataclass
class SlicePlan:
    variant: str
    before: int
    bits: list
    transitions: list = field(default_factory=list)


def capture_plan(bursts, setup_range=SETUP_RANGE, hold_range=HOLD_RANGE):
    """Bits and transitions of every slice and burst, and the tests among the transitions.

    Phase 0 patterns change into even bits (1100 1100 ...), phase 1 into odd bits (0110 0110 ...),
    so that every bit differs from the one its sampler took before it. The tests of each
    (position, side) are spread evenly over its range in time order. The first bit of each
    sampler in a burst is never a test, since its sampler has no known state before it.
    """
    count = CAPTURE_CYCLES * 2
    plans, tests = [], []
    for number in range(CAPTURE_SLICES):
        phase, kinds = VARIANTS[list(VARIANTS)[number % len(VARIANTS)]]
        bits = [((k + phase) // 2) % 2 if phase else 1 - (k // 2) % 2 for k in range(count)]
        before = 1 - bits[0] if phase == 0 else bits[0]
        for burst in range(bursts):
            plan = SlicePlan(list(VARIANTS)[number % len(VARIANTS)], before, bits)
            index = 0
            for k in range(count):
                previous = before if k == 0 else bits[k - 1]
                if previous == bits[k]:
                    continue
                kind = kinds[index % 2]
                index += 1
                tested = k if kind == "setup" else k - 1
                if tested < 2:
                    plan.transitions.append([k, "centre", None])
                    continue
                test = Test(number, burst, tested, kind)
                plan.transitions.append([k, kind, test])
                tests.append(test)
            plans.append(plan)

    # Spread each group's targets over its range, earliest test first, and stagger the positions
    # by an eighth of the spacing so that the tests of a side together cover it finely
    groups = {}
    for test in tests:
        groups.setdefault((test.bit % WORD_BITS, test.side), []).append(test)
    for (position, side), members in groups.items():
        low, high = setup_range if side == "setup" else hold_range
        spacing = (high - low) / (len(members) - 1)
        members.sort(key=lambda test: (test.burst, test.bit, test.slice))
        for rank, test in enumerate(members):
            test.target = low + spacing * (rank + position / WORD_BITS - 0.5)
    return plans, tests


CAPTURE_BURSTS = 1
CAPTURE_BURST_SPACING = 3.5e-9
CAPTURE_MAX_STEP = "2p"
CAPTURE_EDGE = 12e-12


def burst_start(burst):
    return CAPTURE_FIRST + burst * CAPTURE_BURST_SPACING


def calibrate_stimulus():
    lines = ["* Four strobe cycles from 200 ps, and one data pulse between them",
             f"Vstrobe strobe_src 0 pulse(0 {{vdd}} 200p 12p 12p 50.5p {PERIOD * 1e12:.0f}p 4)",
             "Rstrobe strobe_src strobe_in 50"]
    lines += source("inp_b", "inp_b", [420e-12, 580e-12], [1, 0, 1], rise=CAPTURE_EDGE)
    lines += source("inn_b", "inn_b", [420e-12, 580e-12], [0, 1, 0], rise=CAPTURE_EDGE)
    lines.append(".tran 1p 900p 0 1p uic")
    return lines


def calibrate_block(runner):
    """Delays from the sources to the pins of the capture sweep's clock and data drivers."""
    runner.run("capture_calibrate_tb", with_stimulus(deck("capture_calibrate_tb"), calibrate_stimulus()))
    wave = runner.raw("capture_calibrate_tb")
    time_, strobe, inp_b, clock_r, clock_f, inp, inn = need(
        wave, "time", "v(strobe_src)", "v(inp_b_src)", "v(clk_r0)", "v(clk_f0)", "v(inp)", "v(inn)")
    half = runner.corner.vdd / 2
    rises = measure.crossings(time_, strobe, half, "rise")
    falls = measure.crossings(time_, strobe, half, "fall")
    if rises.size != 4 or falls.size != 4:
        raise BlockError("the calibration strobe should run four cycles")
    clock = {"rise": paired_delays(rises[2:3], measure.crossings(time_, clock_r, half, "rise"), UI / 2)[0],
             "fall": paired_delays(falls[2:3], measure.crossings(time_, clock_f, half, "rise"), UI / 2)[0]}
    pins = measure.crossings(time_, inp - inn, 0.0)
    data = paired_delays(measure.crossings(time_, inp_b, half), pins[pins > 400e-12], UI / 2)
    if data.size != 2:
        raise BlockError("the calibration data pulse did not reach the pins")
    return clock, {"rise": data[0], "fall": data[1]}


def capture_stimulus(plans, clock, data, bursts):
    """Strobe, controls and every slice's data, placed from the calibrated source-to-pin delays."""
    count = CAPTURE_CYCLES * 2
    lines = ["* Strobe bursts, each after an open pulse; gate_en falls between bursts to freeze the divider"]
    strobe_edges, strobe_levels = [], [0]
    enable_edges, enable_levels = [CAPTURE_GATE_EN], [0, 1]
    open_edges, open_levels = [], [0]
    for burst in range(bursts):
        first = burst_start(burst)
        strobe_edges += list(first + UI * np.arange(count))
        strobe_levels += [1 - k % 2 for k in range(count)]
        open_edges += [first - CAPTURE_OPEN[0], first - CAPTURE_OPEN[1]]
        open_levels += [1, 0]
        if burst + 1 < bursts:
            enable_edges += [first + count * UI + 900e-12, first + count * UI + 1100e-12]
            enable_levels += [0, 1]
    lines += source("strobe", "strobe_in", strobe_edges, strobe_levels, rise=CAPTURE_EDGE)
    lines += source("rst", "rst_in", [CAPTURE_RESET_END], [1, 0], resistance=1000)
    lines += source("gate_en", "gate_en_in", enable_edges, enable_levels, resistance=1000)
    lines += source("open", "open_in", open_edges, open_levels, resistance=1000)

    # Data: each transition placed at its pin time less the driver's delay
    lines += ["", "* Data of every slice, each pin from its own source, tests placed across the sampling edges"]
    for number in range(CAPTURE_SLICES):
        edges, levels = [], None
        for burst in range(bursts):
            plan = plans[number * bursts + burst]
            first = burst_start(burst)
            pin = [first + k * UI + clock["rise" if k % 2 == 0 else "fall"] for k in range(count)]
            if levels is None:
                levels = [plan.before]
            elif levels[-1] != plan.before:
                edges.append(first - PERIOD)
                levels.append(plan.before)
            for k, kind, test in plan.transitions:
                moment = pin[k] - UI / 2 if kind == "centre" else pin[test.bit] + test.target
                edges.append(moment - data["rise" if plan.bits[k] else "fall"])
                levels.append(plan.bits[k])
        lines += source(f"inp_b{number}", f"inp_b{number}", edges, [1 - level for level in levels], rise=CAPTURE_EDGE)
        lines += source(f"inn_b{number}", f"inn_b{number}", edges, levels, rise=CAPTURE_EDGE)
    stop = burst_start(bursts - 1) + count * UI + CAPTURE_TAIL
    lines.append(f".tran 1p {stop * 1e12:.0f}p 0 {CAPTURE_MAX_STEP} uic")
    return lines


class RangeMiss(BlockError):
    """A side's tests all passed or already failed at their first time; shift moves the range."""

    def __init__(self, text, shift):
        super().__init__(text)
        self.shift = shift


class RangesMissed(BlockError):
    """The sides whose range missed its boundary, each with its RangeMiss."""

    def __init__(self, missed):
        super().__init__("; ".join(str(miss) for miss in missed.values()))
        self.missed = missed


def threshold(times, passed, side, groups=None):
    """The data-to-clock time beyond which every test of a side passes, and the first failure.

    Setup tests pass at the early (negative) end, so the setup time is minus the last passing
    time before the first failure. Hold tests pass at the late end, so the hold time is the first
    passing time after the last failure. Both ends of the range must hold a pass and a failure,
    and so must the passing end of every group (a word position) given.
    """
    times = np.asarray(times, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if times.size != passed.size or times.size < 2:
        raise BlockError(f"{side}: tests and outcomes differ in number or are too few")
    late = 1 if side == "setup" else -1
    order = np.argsort(late * times)
    times, passed = times[order], passed[order]
    failures = np.flatnonzero(~passed)
    if not failures.size:
        raise RangeMiss(f"{side}: every test passed, so the range never reached a failure", late)
    if failures[0] == 0:
        raise RangeMiss(f"{side}: the first test of the range already failed", -late)

    # A group whose last test still fails has its boundary beyond the range, where a pass of
    # another group must not hide it
    if groups is not None:
        groups = np.asarray(groups)
        if groups.size != order.size:
            raise BlockError(f"{side}: tests and groups differ in number")
        groups = groups[order]
        for group in sorted(set(groups.tolist())):
            if not passed[np.flatnonzero(groups == group)[0]]:
                raise RangeMiss(f"{side}: every test of group {group} up to the passing end of the range failed", -late)
    last = times[failures[0] - 1]
    return (-last if side == "setup" else last), times[failures[0]]


def capture_block(runner, bursts=CAPTURE_BURSTS):
    """Setup and hold of the capture chain where the word goes wrong, and its output timing.

    A side whose range misses its boundary is moved and the sweep runs again.
    """
    clock, data = calibrate_block(runner)
    ranges = {"setup": SETUP_RANGE, "hold": HOLD_RANGE}
    for attempt in range(RANGE_TRIES):
        name = "capture_sweep_tb" if attempt == 0 else f"capture_sweep_tb_{attempt + 1}"
        try:
            return capture_run(runner, name, ranges, clock, data, bursts)
        except RangesMissed as missed:
            for side, miss in missed.missed.items():
                low, high = ranges[side]
                ranges[side] = (low + miss.shift * RANGE_SHIFT, high + miss.shift * RANGE_SHIFT)
                say(f"{miss}; moving the {side} range to {ranges[side][0] * 1e12:.1f} to {ranges[side][1] * 1e12:.1f} ps")
    raise BlockError(f"the capture sweep found no boundary in {RANGE_TRIES} ranges")


def capture_run(runner, name, ranges, clock, data, bursts):
    plans, tests = capture_plan(bursts, ranges["setup"], ranges["hold"])
    text = with_fifo(with_stimulus(deck("capture_sweep_tb"), capture_stimulus(plans, clock, data, bursts)), runner.corner.process)
    runner.run(name, text.replace("write capture_sweep_tb.raw", f"write {name}.raw"))
    wave = runner.raw(name)
    time_, clock_r, clock_f, wstb, flag = need(wave, "time", "v(clk_r)", "v(clk_f)", "v(wstb)", "v(fw)")
    half = runner.corner.vdd / 2
    count = CAPTURE_CYCLES * 2
    rises_r = measure.crossings(time_, clock_r, half, "rise")
    rises_f = measure.crossings(time_, clock_f, half, "rise")
    strobes = measure.crossings(time_, wstb, half, "rise")
    strobe_falls = measure.crossings(time_, wstb, half, "fall")
    flag_rises = measure.crossings(time_, flag, half, "rise")

    # Sampling edges and word strobes of each burst
    edges, words = [], []
    for burst in range(bursts):
        start, stop = burst_start(burst) - 50e-12, burst_start(burst) + count * UI + 350e-12
        mine = np.sort(np.concatenate([inside(rises_r, start, stop), inside(rises_f, start, stop)]))
        if mine.size != count or not np.all(np.isin(mine[0::2], rises_r)):
            raise BlockError(f"burst {burst}: {mine.size} sampling edges, expected {count} starting on clk_r")
        own = inside(strobes, mine[WORD_BITS - 1], stop + 200e-12)
        if own.size != count // WORD_BITS:
            raise BlockError(f"burst {burst}: {own.size} word strobes, expected {count // WORD_BITS}")
        edges.append(mine)
        words.append(own)

    # Each slice's own sampling edges, at its taps on the byte's clock routes
    slice_edges = {}
    for number in range(CAPTURE_SLICES):
        own_r = measure.crossings(time_, need(wave, f"v(clk_r{number})")[0], half, "rise")
        own_f = measure.crossings(time_, need(wave, f"v(clk_f{number})")[0], half, "rise")
        for burst in range(bursts):
            start, stop = burst_start(burst) - 50e-12, burst_start(burst) + count * UI + 350e-12
            mine = np.sort(np.concatenate([inside(own_r, start, stop), inside(own_f, start, stop)]))
            if mine.size != count or not np.all(np.isin(mine[0::2], own_r)):
                raise BlockError(f"slice {number} burst {burst}: {mine.size} sampling edges at its taps, expected {count}")
            slice_edges[(number, burst)] = mine

    # Decode every slice's words at the word strobes
    outcome = {}
    for number in range(CAPTURE_SLICES):
        for burst in range(bursts):
            plan = plans[number * bursts + burst]
            for word, moment in enumerate(words[burst]):
                for position in range(WORD_BITS):
                    level = np.interp(moment, time_, wave[f"v(q{number}_{position})"]) > half
                    outcome[(number, burst, word * WORD_BITS + position)] = int(level) == plan.bits[word * WORD_BITS + position]
    tested = {(test.slice, test.burst, test.bit) for test in tests}
    wrong = [key for key, right in outcome.items() if not right and key not in tested]
    if wrong:
        raise BlockError(f"{len(wrong)} bits far from any transition came out wrong, first slice {wrong[0][0]} "
                         f"burst {wrong[0][1]} bit {wrong[0][2]}")

    # Data-to-clock time of every test at the pins
    results = {"setup": ([], [], []), "hold": ([], [], [])}
    for test in tests:
        pins = measure.crossings(time_, wave[f"v(inp{test.slice})"] - wave[f"v(inn{test.slice})"], 0.0)
        edge = slice_edges[(test.slice, test.burst)][test.bit]
        crossing = pins[np.argmin(np.abs(pins - edge - test.target))]
        if abs(crossing - edge - test.target) > 5e-12:
            raise BlockError(f"slice {test.slice} bit {test.bit}: the data crossing is {(crossing - edge) * 1e12:.1f} ps "
                             f"from its edge, {test.target * 1e12:.1f} ps was placed")
        results[test.side][0].append(crossing - edge)
        results[test.side][1].append(outcome[(test.slice, test.burst, test.bit)])
        results[test.side][2].append(test.bit % WORD_BITS)
    # Judge both sides before moving either range, so that one rerun serves both
    found, missed = {}, {}
    for side, (times, passed, groups) in results.items():
        try:
            found[side] = threshold(times, passed, side, groups)
        except RangeMiss as miss:
            missed[side] = miss
    if missed:
        raise RangesMissed(missed)
    (setup, setup_fail), (hold, hold_fail) = found["setup"], found["hold"]
    spacing = []
    for side, (low, high) in ranges.items():
        members = {}
        for test in tests:
            if test.side == side:
                members.setdefault(test.bit % WORD_BITS, []).append(test.target)
        spacing += [(high - low) / (len(values) - 1) for values in members.values()]

    # Word strobe, q and flag timing against the completing edge of each word
    q_delays, strobe_delays_, widths, flag_delays = [], [], [], []
    q_names = [f"v(q{number}_{position})" for number in range(CAPTURE_SLICES) for position in range(WORD_BITS)]
    q_changes = np.sort(np.concatenate([measure.crossings(time_, wave[name], half) for name in q_names]))
    for burst in range(bursts):
        for word, moment in enumerate(words[burst]):
            complete = edges[burst][word * WORD_BITS + WORD_BITS - 1]
            changes = inside(q_changes, complete, complete + 4 * PERIOD)
            if changes.size:
                q_delays.append(changes[-1] - complete)
            strobe_delays_.append(moment - complete)

            # The last word strobe of a burst stays high until the falling gate_en freezes the divider
            if word + 1 < len(words[burst]):
                falls = inside(strobe_falls, moment, words[burst][word + 1])
                if not falls.size:
                    raise BlockError(f"burst {burst}: word strobe {word} did not fall before the next")
                widths.append(falls[0] - moment)
            if word == 0:
                raised = inside(flag_rises, complete, complete + 4 * PERIOD)
                if not raised.size:
                    raise BlockError(f"burst {burst}: fw did not rise with the first word")
                flag_delays.append(raised[0] - complete)
            elif np.interp(moment, time_, flag) > half:
                raise BlockError(f"burst {burst}: fw still high at word {word}")
    if not q_delays:
        raise BlockError("q never changed after a completing edge")
    capture = {"setup_ps": setup * 1e12, "hold_ps": hold * 1e12, "q_delay_ps": max(q_delays) * 1e12,
               "wstb_delay_ps": float(np.mean(strobe_delays_)) * 1e12, "wstb_width_ps": float(np.mean(widths)) * 1e12,
               "fw_delay_ps": max(flag_delays) * 1e12}
    figures = {"setup_ps": capture["setup_ps"], "hold_ps": capture["hold_ps"], "capture_resolution_ps": max(spacing) * 1e12,
               "setup_first_fail_ps": setup_fail * 1e12, "hold_last_fail_ps": hold_fail * 1e12,
               "wstb_delay_spread_ps": float(np.ptp(strobe_delays_)) * 1e12, "capture_tests": len(tests)}
    say(f"capture chain setup {capture['setup_ps']:.2f} ps, hold {capture['hold_ps']:.2f} ps, "
        f"{len(tests)} tests, resolution {figures['capture_resolution_ps']:.2f} ps")
    return capture, figures


# All blocks of a corner

@dataclass
class Result:
    params: dict
    figures: dict
    sources: dict
    cpu: dict


def corner_section(corner):
    return {"name": corner.name, "process": corner.process, "vdd": float(corner.vdd), "temp": float(corner.temp),
            "vddq": float(corner.params["vddq"]), "rscale": float(corner.params["rscale"]),
            "cscale": float(corner.params["cscale"]), "wire": float(corner.params.get("wire", 1.0))}


def deskew_summary(rows):
    from . import deskew_sweep

    return deskew_sweep.summary(rows)


def delay_tables(runner, full, line_delay, parts, figures, sources):
    """Strobe and deskew delays into parts, their range and step figures into figures."""
    # Strobe table, or the full sweep with the table codes taken from it
    codes, delays = strobe_block(runner, full, line_delay)
    parts["strobe"] = {"codes": list(codes), "delay_ps": list(delays * 1e12), "full_sweep": bool(full)}
    sources["strobe"] = f"the {len(codes)}-code sweep" if full else f"the {len(codes)}-code table"
    if full:
        table_codes = strobe_table_codes()
        error, at = table_error(codes, delays, table_codes, delays[table_codes])
        step_max, step_max_at, step_min, step_min_at = steps(delays)
        figures.update({"dqs_step_max_ps": step_max * 1e12, "dqs_step_min_ps": step_min * 1e12,
                        "strobe_table_error_ps": error * 1e12})
        say(f"strobe steps {step_min * 1e12:.3f} ps into code {step_min_at} to {step_max * 1e12:.3f} ps into code "
            f"{step_max_at}; the {len(table_codes)}-code table is off by {error * 1e12:+.3f} ps at code {at}")
    figures["dqs_range_ps"] = parts["strobe"]["delay_ps"][-1] - parts["strobe"]["delay_ps"][0]

    # Deskew at every code where its steps are judged, else at the table codes
    codes = list(range(DESKEW_CODES)) if full else list(DESKEW_TABLE_CODES)
    rows = deskew_block(runner, codes, SWEEP_MAX_STEP if full else "1p")
    summary = deskew_summary(rows)
    parts["deskew"] = {"codes": codes, "delay_ps": [row["delay_ps"] for row in rows]}
    figures["deskew_range_ps"] = summary["deskew_range_ps"]
    sources["deskew"] = "the 32-code sweep" if full else f"the {len(codes)}-code table"
    if full:
        figures["deskew_step_max_ps"] = summary["deskew_step_max_ps"]
        figures["deskew_step_min_ps"] = summary["deskew_step_min_ps"]
        error, at = table_error(codes, parts["deskew"]["delay_ps"], list(DESKEW_TABLE_CODES),
                                [parts["deskew"]["delay_ps"][code] for code in DESKEW_TABLE_CODES])
        figures["deskew_table_error_ps"] = error
        say(f"the {len(DESKEW_TABLE_CODES)}-code deskew table is off by {error:+.3f} ps at code {at}")


def parameter_set(corner, command, parts):
    """The model's parameter set from the parts of the block simulations, as run_blocks names them."""
    timing = parts["timing"]
    return {"format": 1, "corner": corner_section(corner), "command": command,
            "channel": {**parts["channel"], "dqs_delay_ps": timing["dqs_delay_ps"]},
            "rx": {"dt_ps": STEP_DT * 1e12, "step": list(parts["step"]), "delay_ps": timing["delay_ps"],
                   "offset_mv": parts["offset"], "dqs_offset_mv": parts["dqs_offset"],
                   "duty_error_ps": timing["duty_error_ps"]},
            "chained": parts["chained"], "strobe": parts["strobe"], "deskew": parts["deskew"], "dac": parts["dac"],
            "gate": {**parts["gate"], "arm_ps": parts["arm_ps"], "clear_ps": parts["clear_ps"]},
            "capture": parts["capture"]}


def held_strobe_delay(runner, code):
    """Delay-line input to clk_r at one strobe code, held through a short run."""
    delays, _ = strobe_run(runner, f"strobe_{code}_tb", [code], [], TOP_STOP, [0.0])
    return float(delays[0])


def run_blocks(corner, folder, full, command):
    """Every block simulation of one corner, as a model parameter set with figures and CPU times.

    full runs the 128-code strobe sweep and the 32-code deskew sweep, and checks the table codes
    of each against its own sweep; otherwise the strobe table and the deskew table codes serve.
    sources names the table behind each figure.
    """
    runner = Runner(corner, Path(folder))
    figures, sources, parts = {}, {}, {}
    for name, block in (("channel", channel_block), ("step", step_block)):
        parts[name], found = block(runner)
        figures.update(found)
    parts["offset"], parts["dqs_offset"], found = offset_block(runner)
    figures.update(found)
    parts["chained"], parts["timing"], found = chain_block(runner)
    figures.update(found)

    delay_tables(runner, full, parts["timing"]["line_delay_ps"] * 1e-12, parts, figures, sources)

    # DAC, gate delay, gate clear and capture chain
    for name, block in (("dac", dac_block), ("gate", gate_block)):
        parts[name], found = block(runner)
        figures.update(found)
    parts["arm_ps"], parts["clear_ps"], found = clear_block(runner)
    figures.update(found)
    parts["capture"], found = capture_block(runner)
    figures.update(found)

    params = parameter_set(corner, command, parts)
    return Result(params, figures, sources, dict(runner.cpu))


def delay_ranges(runner, figures, sources):
    """Strobe range from short runs held at codes 0 and 127, deskew range from codes 0 and 31."""
    bottom = held_strobe_delay(runner, 0)
    top, _ = strobe_top(runner)
    figures["dqs_range_ps"] = (top - bottom) * 1e12
    sources["strobe"] = "short runs held at each end code"
    rows = deskew_block(runner, [0, DESKEW_CODES - 1])
    figures["deskew_range_ps"] = deskew_summary(rows)["deskew_range_ps"]
    sources["deskew"] = "one run at both end codes"
    say(f"strobe range {figures['dqs_range_ps']:.2f} ps, deskew range {figures['deskew_range_ps']:.2f} ps")


def run_tables(corner, folder, full, dac=True):
    """The strobe and deskew delays and the DAC alone, for the rows that hold only them.

    full runs the 128-code strobe and 32-code deskew sweeps whose steps the slow points judge,
    with code 0's delay from a short run held there standing in for the chained run's line delay
    in scheduling the strobe codes. Otherwise only the end codes of each line run, which give the
    ranges. dac adds the DAC levels where the VREF rows are judged.
    """
    runner = Runner(corner, Path(folder))
    figures, sources, parts = {}, {}, {}
    if full:
        delay_tables(runner, full, held_strobe_delay(runner, 0), parts, figures, sources)
    else:
        delay_ranges(runner, figures, sources)
    if dac:
        parts["dac"], found = dac_block(runner)
        figures.update(found)
    return Result(None, figures, sources, dict(runner.cpu))


# Committed decks

# Source-to-pin delays of the capture drivers, strobe delays at codes 0 and 127 and the first
# launch at the line input, all at tt, for the committed decks only
NOMINAL_CLOCK = {"rise": 41e-12, "fall": 41e-12}
NOMINAL_DATA = {"rise": 4.6e-12, "fall": 4.6e-12}
NOMINAL_STROBE = (104.3e-12, 230.5e-12)
NOMINAL_LAUNCH = 313.5e-12


def default_stimuli():
    """The stimulus each committed deck carries, so that it runs as it stands."""
    codes = strobe_table_codes()
    estimate = NOMINAL_STROBE[0] + (NOMINAL_STROBE[1] - NOMINAL_STROBE[0]) * np.array(codes) / (STROBE_CODES - 1)
    changes, stop, _ = strobe_schedule(codes, estimate, NOMINAL_LAUNCH)
    plans, _ = capture_plan(CAPTURE_BURSTS)
    return {"chain_tb": chain_stimulus(),
            "strobe_table_tb": strobe_stimulus(codes, changes, stop),
            "deskew_tb": deskew_stimulus(list(range(DESKEW_CODES))),
            "gate_table_tb": gate_stimulus(),
            "gate_clear_tb": clear_stimulus(),
            "capture_calibrate_tb": calibrate_stimulus(),
            "capture_sweep_tb": capture_stimulus(plans, NOMINAL_CLOCK, NOMINAL_DATA, CAPTURE_BURSTS)}


def write_decks():
    for name, lines in default_stimuli().items():
        path = BENCHES / f"{name}.sp"
        path.write_text(with_stimulus(path.read_text(), lines))
        say(f"wrote the stimulus of {path.relative_to(spice.ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the committed decks' stimulus")
    parser.add_argument("action", choices=["decks"])
    parser.parse_args(argv)
    write_decks()
    return 0


if __name__ == "__main__":
    sys.exit(main())
