"""Read lane on transistors."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import liberty, measure, scan, spice, stimulus

UI = 62.5e-12
BIT_RATE = 16e9
STROBE_SHARE = 1 / 8
LATENCY = 1.1e-9
MAX_STEP = "2p"
GATE_LEAD = 300e-12
NOMINAL_PATH = 330e-12
MAX_PATH = 600e-12
AGGRESSOR_GUARD = 250e-12

# Sampler setup and hold at its pins, the larger of benches/sampler_tb.sp at tt (2.0 and 1.0 ps)
# and ss_cold (3.04 and 0.46 ps), rounded up.
SETUP_PS = 3.1
HOLD_PS = 3.0
SAMPLE_PROBES = ["q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7"]


@dataclass
class Codes:
    vref: int = 32
    deskew: int = 0
    strobe: int = 0
    gate: int = 8

    def line(self):
        return f"vref {self.vref}, deskew {self.deskew}, strobe {self.strobe}, gate {self.gate}"


@dataclass
class Tables:
    strobe_s: np.ndarray = None
    gate_s: np.ndarray = None
    deskew_s: np.ndarray = None
    setup_ps: float = None
    hold_ps: float = None


def say(text):
    print(f"lane: {text}", flush=True)


def bits_of(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def code_lines(prefix, value, width, vdd):
    """DC code levels behind a resistor and a code_drive pair, LSB first: prefix0 .. prefixN."""
    lines = []
    for bit, level in enumerate(bits_of(value, width)):
        lines.append(f"V{prefix}{bit} {prefix}{bit}_src 0 {level * vdd:.4f}")
        lines.append(f"R{prefix}{bit} {prefix}{bit}_src {prefix}{bit}_in 1k")
        lines.append(f"X{prefix}{bit} {prefix}{bit}_in {prefix}{bit} vdd_bench 0 code_drive")
    return lines


def source_lines(name, text, node, resistance=50):
    """A PWL source with real edges feeding node through a source resistance."""
    return [f"V{name} {name}_src 0 PWL({text})", f"R{name} {name}_src {node} {resistance}"]


def lane_deck(codes, schedule, sources, stop, vdd, vddq, probes, process):
    """The whole transistor lane: DRAM model, channel, pads, one DQ slice and the strobe path."""
    lines = ["* kouread lane"]

    # supplies: DQ slice, strobe path, other slices' samplers, bench
    lines += ["Vdq vdd_dq 0 {vdd}", "Vdqs vdd_dqs 0 {vdd}", "Vload vdd_load 0 {vdd}", "Vbench vdd_bench 0 {vdd}",
              "Vq vddq 0 {vddq}", "Vqdac vddq_dac 0 {vddq}"]

    # DRAM drivers
    for line in ("dq", "agg", "dqs_t", "dqs_c"):
        enable = "agg_oe" if line == "agg" else ("dq_oe" if line == "dq" else "dqs_oe")
        lines += source_lines(f"{line}_in", sources[f"{line}_in"], f"{line}_pre")
        lines.append(f"Xtx_{line} {line}_pre {enable} dram_{line} vddq vdd_bench 0 dram_tx")
        lines.append(f"Xesd_near_{line} dram_{line} vddq 0 pad_esd")
    lines += source_lines("dq_oe", sources["dq_oe"], "dq_oe")
    lines += source_lines("dqs_oe", sources["dqs_oe"], "dqs_oe")
    lines += source_lines("agg_oe", sources["agg_oe"], "agg_oe")

    # channel, pads and termination
    lines.append("Xchannel dram_dq pad_dq dram_agg pad_agg dram_dqs_t pad_dqs_t dram_dqs_c pad_dqs_c 0 channel")
    for line in ("dq", "agg", "dqs_t", "dqs_c"):
        lines.append(f"Xesd_{line} pad_{line} vddq 0 pad_esd")
        lines.append(f"Xodt_{line} pad_{line} odt_en 0 odt")
    lines.append("Vodt odt_en 0 {vdd}")

    # codes
    lines += code_lines("v", codes.vref, 6, vdd)
    lines += code_lines("d", codes.deskew, 5, vdd)
    lines += code_lines("s", codes.strobe, 7, vdd)
    lines += code_lines("g", codes.gate, 4, vdd)
    lines += source_lines("gate_req", sources["gate_req"], "gate_req_in", 1000)
    lines.append("Xgate_req gate_req_in gate_req vdd_bench 0 code_drive")
    lines += source_lines("rst", sources["rst"], "rst_in", 1000)
    lines.append("Xrst rst_in rst vdd_bench 0 code_drive")

    # DQ slice
    lines.append("Xbias ibias vdd_dqs 0 rx_bias")
    lines.append("Xdac v5 v4 v3 v2 v1 v0 vref vdd_dq vddq_dac 0 vref_dac")
    lines.append("Xrx_dq pad_dq vref dq_rx dq_rxb ibias vdd_dq 0 rx")
    lines.append("Xreplica dq_rx dq_rep vdd_dq 0 dq_replica")
    lines.append("Xdeskew dq_rep d4 d3 d2 d1 d0 dq_s dq_sb vdd_dq 0 deskew")
    lines.append("Xsampler_r clk_r dq_s dq_sb dr drb vdd_dq 0 sampler")
    lines.append("Xsampler_f clk_f dq_s dq_sb df dfb vdd_dq 0 sampler")
    lines.append("Xdemux dr df c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 q7 q6 q5 q4 q3 q2 q1 q0 vdd_dq 0 demux")

    # strobe path
    lines.append("Xrx_dqs pad_dqs_t pad_dqs_c dqs_rx dqs_rxb ibias vdd_dqs 0 rx")
    lines.append("Xdeskew_dqs dqs_rx 0 0 0 0 0 dqs_in dqs_inb vdd_dqs 0 deskew")
    lines.append("Xgate_delay gate_req g3 g2 g1 g0 gate_en vdd_dqs 0 gate_delay")
    lines.append("Xgate dqs_in gate_en close rst dqs_g open vdd_dqs 0 dqs_gate")
    lines.append("Xdelay dqs_g s6 s5 s4 s3 even odd vdd_dqs 0 dqs_delay")
    lines.append("Xpi even odd s3 s2 s1 s0 pi_out pi_outb vdd_dqs 0 pi")
    lines.append("Xclk_buf pi_out clk_r clk_f vdd_dqs 0 clk_buf")
    lines.append("Xdivider clk_r open gate_en rst c2_1 c2_0 c4_3 c4_2 c4_1 c4_0 wstb fw close vdd_dqs 0 clk_div")
    lines.append("Xfifo q7 q6 q5 q4 q3 q2 q1 q0 fw wstb 0 fifo_load")
    lines += liberty.fifo_load_params(liberty.fifo_flop(process))

    # other slices' samplers as clock loads
    lines.append("Xload_r clk_r vdd_load 0 clock_load")
    lines.append("Xload_f clk_f vdd_load 0 clock_load")

    # programmed DAC output at the start, since the run begins from zero
    lines.append(f".ic v(vref)={scan.vref_volts(codes.vref, vddq):.5f}")

    # run and save
    lines += [f".tran 1p {stop:.4g} 0 {MAX_STEP} uic", ".control", "save " + " ".join(probes), "run", "write lane.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


PROBES = ["v(q%d)" % bit for bit in range(8)] + [
    "v(wstb)", "v(clk_r)", "v(clk_f)", "v(dq_s)", "v(dq_sb)", "v(pad_dq)", "v(vref)", "v(dr)", "v(df)", "v(dqs_g)",
    "v(open)", "v(close)", "v(gate_en)", "v(pad_dqs_t)", "v(pad_dqs_c)", "v(dq_rx)", "v(dqs_in)",
    "v(c2_0)", "v(c2_1)", "v(c4_0)", "v(c4_1)", "v(c4_2)", "v(c4_3)",
    "v(ibias)", "i(vdq)", "i(vdqs)", "i(vqdac)"]


def aggressor_enable(schedule, vdd):
    """Aggressor driven from before each preamble to after each postamble.

    Between bursts the victim is not sampled, so a quiet aggressor there changes no figure and
    lets the simulator take long steps through the idle time.
    """
    edges = []
    for burst in schedule:
        edges += [burst.preamble_start - AGGRESSOR_GUARD, burst.postamble_end + AGGRESSOR_GUARD]
    levels = [0.0] + [vdd, 0.0] * len(schedule)
    return stimulus.pwl(edges, levels, 10e-12)


@dataclass
class Run:
    schedule: list
    sent: np.ndarray
    wave: dict
    vdd: float
    vddq: float


def simulate(corner, folder, codes, bursts, name):
    plan = stimulus.schedule(bursts=bursts, latency=LATENCY)
    sources = stimulus.lane_sources(plan, corner.vdd)
    schedule = list(plan.bursts)
    sources["agg_oe"] = aggressor_enable(schedule, corner.vdd)
    stop = schedule[-1].postamble_end + 1.0e-9
    deck = lane_deck(codes, schedule, sources, stop, corner.vdd, corner.params["vddq"], PROBES, corner.process)
    say(f"{name}: {bursts} bursts, {stop * 1e9:.1f} ns, codes {codes.line()}")
    spice.run(deck, folder / name, corner, name=name, minutes=35)
    wave = spice.read_raw(folder / name / "lane.raw")
    sent = np.concatenate([burst.bits for burst in schedule])
    wave = {name: np.real(values) for name, values in wave.items()}
    return Run(schedule, sent, wave, corner.vdd, corner.params["vddq"])


def strobe_edges(run):
    """Sampling edges at the sampler clock pins, inside the bursts: clk_r and clk_f rising."""
    time = run.wave["time"]
    edges = np.concatenate([measure.crossings(time, run.wave["v(clk_r)"], run.vdd / 2, "rise"),
                            measure.crossings(time, run.wave["v(clk_f)"], run.vdd / 2, "rise")])
    inside = [edge for edge in np.sort(edges) if any(burst.data_start < edge < burst.postamble_end + 0.3e-9 for burst in run.schedule)]
    return np.array(inside)


def data_crossings(run):
    time = run.wave["time"]
    return measure.crossings(time, run.wave["v(dq_s)"] - run.wave["v(dq_sb)"], 0.0, "both")


def received_bits(run):
    """Words at wstb rising edges after the first request, q0 first."""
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
        mine = edges[(edges > burst.data_start) & (edges < burst.postamble_end + 0.3e-9)]
        for index, edge in enumerate(mine[: len(burst.bits)]):
            bits.append(burst.bits[index])
            instants.append(edge)
    return np.array(instants), np.array(bits)


def lane_figures(run, tables):
    """Bits first, then each figure that can be measured; a figure that can't is reported and left out."""
    time = run.wave["time"]
    figures = {}
    received = received_bits(run)
    errors, compared, shift = measure.compare_bits(run.sent, received)
    figures["bit_errors"] = errors
    figures["bits_compared"] = compared
    figures["bit0_edge_index"] = shift
    figures["words_received"] = len(received) // 8

    # margins at the sampler pins
    try:
        setup, hold = edge_sides(run, tables)
        figures["margin_setup_ps"] = setup * 1e12
        figures["margin_hold_ps"] = hold * 1e12
    except ValueError as error:
        say(f"no sampling margin: {error}")

    # eye at the pad, at the sampling instants carried back through the DQ path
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

    # supply energy over the bursts
    power = 0.0
    windows = [(burst.data_start, burst.data_start + len(burst.bits) * UI) for burst in run.schedule]
    span = sum(stop - start for start, stop in windows)
    for source, volts, share in (("i(vdq)", run.vdd, 1.0), ("i(vqdac)", run.vddq, 1.0), ("i(vdqs)", run.vdd, STROBE_SHARE)):
        level = np.full_like(time, volts)
        energy = sum(measure.average_power(time, level, run.wave[source], start, stop) * (stop - start) for start, stop in windows)
        power += share * energy / span
    figures["energy_pj_per_bit"] = measure.energy_per_bit(power, BIT_RATE) * 1e12
    return figures


def edge_sides(run, tables):
    """Setup and hold margins at the sampler pins for the current codes."""
    edges = strobe_edges(run)
    if not len(edges):
        raise ValueError("no strobe edge reached the samplers: the gate never opened")
    return measure.sampling_margins(data_crossings(run), edges, tables.setup_ps * 1e-12, tables.hold_ps * 1e-12)[:2]


def gate_arrival(run):
    """First strobe rising edge of the first burst at the gate input."""
    time = run.wave["time"]
    burst = run.schedule[0]
    rises = measure.crossings(time, run.wave["v(dqs_in)"], run.vdd / 2, "rise")
    rises = rises[rises > burst.data_start]
    if not len(rises):
        raise ValueError("no strobe edge reached the gate input")
    return rises[0]


def choose_codes(corner, folder, tables, first):
    """Centre the strobe, time the gate and set VREF from a one-burst run at the first codes."""
    run = simulate(corner, folder, first, 1, "scan")
    setup, hold = edge_sides(run, tables)
    move = (hold - setup) / 2
    target = tables.strobe_s[first.strobe] + move
    deskew = 0
    if target < tables.strobe_s[0]:
        tables.deskew_s = scan.deskew_table(corner, folder)
        shortfall = tables.strobe_s[0] - target
        deskew = scan.nearest_code(tables.deskew_s - tables.deskew_s[0], shortfall)
        target += tables.deskew_s[deskew] - tables.deskew_s[0]
    strobe = scan.nearest_code(tables.strobe_s, target)

    # open the gate a little after the middle of the preamble
    burst = run.schedule[0]
    arrival = gate_arrival(run)
    wanted = arrival - GATE_LEAD - burst.request
    gate = scan.nearest_code(tables.gate_s, wanted)

    # centre VREF between the lowest one and the highest zero at the sampling instants
    time = run.wave["time"]
    edges = strobe_edges(run)
    instants, bits = sampling_instants(run, edges)
    delay = path_delay(run)
    levels = measure.sample_at(time, run.wave["v(pad_dq)"], instants - delay)
    middle = (levels[bits == 1].min() + levels[bits == 0].max()) / 2
    vref = scan.vref_code(middle, corner.params["vddq"])

    say(f"scan: setup {setup * 1e12:.2f} ps, hold {hold * 1e12:.2f} ps at strobe {first.strobe}, move {move * 1e12:+.2f} ps")
    say(f"scan: strobe at the gate input {arrival * 1e9:.4f} ns, gate_en wanted {wanted * 1e12:.1f} ps after the request")
    say(f"scan: pad eye middle {middle * 1e3:.1f} mV")
    try:
        offset = code0_offset(run, tables, first)
    except ValueError as error:
        say(f"no code-0 offset: {error}")
        offset = None
    return Codes(vref=vref, deskew=deskew, strobe=strobe, gate=gate), offset


def code0_offset(run, tables, codes):
    """Strobe edge minus the nearest DQ crossing at the sampler pins, at strobe and deskew code 0.

    Each edge is first moved back by the strobe delay that the code adds (and forward by the
    deskew's), so the nearest crossing is the one that the edge would meet at code 0.
    """
    edges = strobe_edges(run)
    crossings = data_crossings(run)
    if not len(edges) or not len(crossings):
        raise ValueError("no strobe edge or DQ crossing at the sampler pins")
    shift = tables.strobe_s[codes.strobe] - tables.strobe_s[0]
    if codes.deskew:
        shift -= tables.deskew_s[codes.deskew] - tables.deskew_s[0]
    offsets = []
    for edge in edges - shift:
        offsets.append(edge - crossings[np.argmin(np.abs(crossings - edge))])
    return float(np.median(offsets))


def first_codes(corner, tables):
    """Codes for the scan run: half a UI of strobe delay, the gate from the nominal path, VREF at half the swing."""
    strobe = scan.nearest_code(tables.strobe_s - tables.strobe_s[0], UI / 2)
    wanted = LATENCY + stimulus.PREAMBLE + NOMINAL_PATH - GATE_LEAD
    gate = scan.nearest_code(tables.gate_s, wanted)
    vref = scan.vref_code(0.45 * corner.params["vddq"] / 2, corner.params["vddq"])
    return Codes(vref=vref, deskew=0, strobe=strobe, gate=gate)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the transistor lane at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--bursts", type=int, default=4)
    arguments = parser.parse_args(argv)
    corner = spice.corner_from_environment() or spice.corners()[arguments.corner]
    if arguments.wire is not None and "SIGNOFF_CORNER" not in os.environ:
        corner = corner.with_params(wire=arguments.wire)
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "lane" / f"{corner.name}_wire{corner.params.get('wire', 1.0):g}")
    folder.mkdir(parents=True, exist_ok=True)
    say(f"corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C, {corner.params}")

    # block tables at this corner
    tables = Tables()
    tables.strobe_s = scan.strobe_table(corner, folder)
    tables.gate_s = scan.gate_table(corner, folder)
    tables.setup_ps, tables.hold_ps = SETUP_PS, HOLD_PS

    # scan, then the whole lane
    first = first_codes(corner, tables)
    codes, offset = choose_codes(corner, folder, tables, first)
    say(f"codes chosen by the scan: {codes.line()}")
    run = simulate(corner, folder, codes, arguments.bursts, "lane")
    figures = lane_figures(run, tables)
    if offset is not None:
        figures["code0_offset_ps"] = offset * 1e12
    figures.update({"vref_code": codes.vref, "deskew_code": codes.deskew, "strobe_code": codes.strobe, "gate_code": codes.gate})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
