"""Capture path check"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from kouread import liberty, measure, spice

BENCH = spice.ROOT / "benches" / "capture_tb.sp"
RAW = "capture_tb.raw"

CYCLES_PER_BURST = 16
WORDS_PER_BURST = 4
BITS_PER_WORD = 8
BURSTS = 2
SHORT_WORDS = 2
BURST_GAP = 300e-12
Q_SETUP = 10e-12
Q_HOLD = 150e-12
WSTB_WIDTH = 60e-12
CLOSE_WIDTH = 40e-12

# A phase's high and low pulses add up to its period, so any rise and fall skew makes one of
# them shorter than half. A pulse below 90 percent of half its period is counted as a runt.
RUNT = 0.9

PHASES = {"c2_1": 1, "c2_0": 1, "c4_3": 2, "c4_2": 2, "c4_1": 2, "c4_0": 2}

# Demux clocks at the far slice's taps and the sampler output that each one takes
DEMUX_CLOCKS = {"c4_0_far": "dr", "c4_1_far": "dr", "c4_2_far": "dr", "c4_3_far": "dr", "c2_1_far": "df", "c2_0_far": "df",
                "xdemux.late": "df"}

# The demux flops are not characterised. Their master shuts one 1-fin clock inverter after the
# clock edge, 10 ps at ss_hot and 13 ps there with doubled wire, so an edge closer than 13 ps to a
# change of its data is taken as a race.
DEMUX_GUARD = 13e-12


class CheckError(ValueError):
    pass


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) from an all-ones seed, as the bench sends it."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def crossings(time, wave, level, direction):
    """Interpolated times where wave crosses level, rising for +1 and falling for -1."""
    try:
        return measure.crossings(time, wave, level, "rise" if direction > 0 else "fall")
    except ValueError as error:
        raise CheckError(str(error)) from None


def pulses(time, wave, level):
    """Widths of every complete high and low pulse."""
    edges = np.sort(np.concatenate([crossings(time, wave, level, 1), crossings(time, wave, level, -1)]))
    return np.diff(edges)


def group(edges, gap=BURST_GAP):
    """Split sorted edge times into bursts wherever they are further apart than gap."""
    if len(edges) == 0:
        return []
    breaks = np.nonzero(np.diff(edges) > gap)[0] + 1
    return np.split(edges, breaks)


def level_at(time, wave, when):
    return np.interp(when, time, wave)


def transitions(time, wave, supply):
    """Mid-rail times, directions (+1, -1) and 10 to 90 percent slews of every full edge."""
    edges = []
    for direction in (1, -1):
        low, high = (0.1 * supply, 0.9 * supply) if direction > 0 else (0.9 * supply, 0.1 * supply)
        starts = crossings(time, wave, low, direction)
        ends = crossings(time, wave, high, direction)
        for middle in crossings(time, wave, supply / 2, direction):
            before, after = starts[starts <= middle], ends[ends >= middle]
            if not len(before) or not len(after):
                raise CheckError(f"edge at {middle * 1e9:.4f} ns does not swing from 10 to 90 percent")
            edges.append((middle, direction, after[0] - before[-1]))
    edges.sort()
    return edges


def flop_margins(edges, strobes, flop):
    """Worst setup and hold margins (s) of one flop input against rising clock edges.

    strobes holds (time, slew) pairs of the clock. Setup is taken from the last data edge before
    each clock edge and hold from the first one after it, each against the Liberty table of its
    direction at the measured data and clock slews. With no such edge there is nothing to check.
    """
    setup, hold = np.inf, np.inf
    for when, clock_slew in strobes:
        earlier = [edge for edge in edges if edge[0] <= when]
        later = [edge for edge in edges if edge[0] > when]
        try:
            if earlier:
                moment, direction, slew = earlier[-1]
                table = flop.setup["rise" if direction > 0 else "fall"]
                setup = min(setup, when - moment - 1e-12 * table.at(slew * 1e12, clock_slew * 1e12))
            if later:
                moment, direction, slew = later[0]
                table = flop.hold["rise" if direction > 0 else "fall"]
                hold = min(hold, moment - when - 1e-12 * table.at(slew * 1e12, clock_slew * 1e12))
        except liberty.LibertyError as error:
            raise CheckError(str(error)) from None
    return setup, hold


def clock_to_data(clock_rises, data_changes):
    """Least time from a data change to the next clock edge, and from a clock edge to the next data change."""
    before, after = np.inf, np.inf
    for when in clock_rises:
        earlier = data_changes[data_changes <= when]
        later = data_changes[data_changes > when]
        if len(earlier):
            before = min(before, when - earlier[-1])
        if len(later):
            after = min(after, later[0] - when)
    return before, after


def clock_edges(time, wave, supply):
    """Rising edges of a clock with their slews."""
    return [(when, slew) for when, direction, slew in transitions(time, wave, supply) if direction > 0]


def check(vectors, flop):
    """Figures and failures of one capture run, against the FIFO flop's setup and hold."""
    needed = ["v(clk_r)", "v(clk_f)", "v(inp)", "v(inn)", "v(open)", "v(gate_en)", "v(wstb)", "v(fw)", "v(close)"]
    needed += [f"v({name})" for name in PHASES] + [f"v(q{bit})" for bit in range(BITS_PER_WORD)]
    needed += ["v(dr)", "v(df)", "v(xdemux.late)"] + [f"v({name})" for name in DEMUX_CLOCKS if name.endswith("_far")]
    missing = [name for name in needed if name not in vectors]
    if missing or "time" not in vectors:
        raise CheckError(f"raw file lacks {', '.join(missing) or 'time'}")
    unusable = [name for name in ["time"] + needed if not np.all(np.isfinite(np.real(vectors[name])))]
    if unusable:
        raise CheckError(f"{', '.join(unusable)} {'holds' if len(unusable) == 1 else 'hold'} NaN or infinite values")
    time = np.real(vectors["time"])
    wave = {name[2:-1]: np.real(vectors[name]) for name in needed}
    supply = float(np.max(wave["clk_r"]))
    if supply < 0.5:
        raise CheckError(f"strobe never rises above {supply:.3f} V")
    half = supply / 2
    figures, failures = {}, []

    # Split the run at the open pulses: full bursts first, then the short burst
    opens = crossings(time, wave["open"], half, -1)
    if len(opens) != BURSTS + 1:
        raise CheckError(f"{len(opens)} open pulses, expected {BURSTS + 1}")
    full = (time >= opens[0]) & (time < opens[BURSTS])
    short = time >= opens[BURSTS]
    short_wave = {name: values[short] for name, values in wave.items()}
    short_time = time[short]
    run_time, run_wave = time, wave
    time = time[full]
    wave = {name: values[full] for name, values in wave.items()}

    # Find strobe cycles per burst
    rising = crossings(time, wave["clk_r"], half, 1)
    falling = crossings(time, wave["clk_r"], half, -1)
    strobe = group(rising)
    print(f"capture_check: {len(strobe)} bursts, {[len(b) for b in strobe]} strobe cycles")
    figures["bursts"] = len(strobe)
    if len(strobe) != BURSTS or any(len(b) != CYCLES_PER_BURST for b in strobe):
        failures.append(f"expected {BURSTS} bursts of {CYCLES_PER_BURST} strobe cycles")
    period = float(np.mean(np.concatenate([np.diff(b) for b in strobe if len(b) > 1])))
    figures["strobe_period_ps"] = period * 1e12

    # Check the data at the sampler pins against PRBS7
    sent = prbs7(BURSTS * CYCLES_PER_BURST * 2)
    sample_r = rising
    sample_f = crossings(time, wave["clk_f"], half, 1)
    pins = []
    for burst in group(np.sort(np.concatenate([sample_r, sample_f]))):
        pins += [int(level_at(time, wave["inp"], t) > level_at(time, wave["inn"], t)) for t in burst]
    bench_errors = sum(a != b for a, b in zip(pins, sent)) + abs(len(pins) - len(sent))
    figures["bench_bit_errors"] = bench_errors
    if bench_errors:
        failures.append(f"data at the sampler pins differs from PRBS7 in {bench_errors} bits")

    # Count divider edges against strobe edges
    for burst, edges in enumerate(strobe):
        start, stop = edges[0] - 30e-12, edges[-1] + 2 * period
        c2 = [t for name in ("c2_0",) for d in (1, -1) for t in crossings(time, wave[name], half, d)]
        c4 = [t for name in ("c4_0", "c4_1") for d in (1, -1) for t in crossings(time, wave[name], half, d)]
        count2 = sum(start < t < stop for t in c2)
        count4 = sum(start < t < stop for t in c4)
        figures[f"divider_c2_edges_burst{burst}"] = count2
        figures[f"divider_c4_edges_burst{burst}"] = count4
        if count2 != len(edges) or count4 != len(edges):
            failures.append(f"burst {burst}: {count2} c2 and {count4} c4 edges for {len(edges)} strobe cycles")

    # Place every demux clock edge against the changes of the sampler output it takes
    worst = {"before": (np.inf, ""), "after": (np.inf, "")}
    for name, data in DEMUX_CLOCKS.items():
        changes = np.sort(np.concatenate([crossings(time, wave[data], half, d) for d in (1, -1)]))
        rises = crossings(time, wave[name], half, 1)
        rises = [rises[(rises > edges[0]) & (rises < edges[-1] + 2 * period)] for edges in strobe]
        before, after = clock_to_data(np.concatenate(rises) if rises else np.array([]), changes)
        for side, value in (("before", before), ("after", after)):
            if value < worst[side][0]:
                worst[side] = (value, name)
    for side, (value, name) in worst.items():
        if not np.isfinite(value):
            failures.append(f"no demux clock edge has a data change {side} it, so the demux timing is not measured")
            figures[f"demux_data_{side}_ps"] = 0.0
            continue
        figures[f"demux_data_{side}_ps"] = value * 1e12
        if value < DEMUX_GUARD:
            failures.append(f"{name} rises {value * 1e12:.1f} ps {'after' if side == 'before' else 'before'} a change of its data")
    print(f"capture_check: closest data change {worst['before'][0] * 1e12:.1f} ps before {worst['before'][1] or 'any clock'}, "
          f"{worst['after'][0] * 1e12:.1f} ps after {worst['after'][1] or 'any clock'}")

    # Measure phase pulses against half their period, at the divider and at the far slice
    worst_width, worst_ratio = np.inf, np.inf
    for name, cycles in [item for phase, cycles in PHASES.items() for item in ((phase, cycles), (f"{phase}_far", cycles))]:
        widths = pulses(time, wave[name], half)
        if len(widths) == 0:
            failures.append(f"{name} never toggles")
            continue
        worst_width = min(worst_width, float(np.min(widths)))
        worst_ratio = min(worst_ratio, float(np.min(widths)) / (cycles * period))
    figures["min_phase_pulse_ps"] = worst_width * 1e12
    figures["min_phase_pulse_ratio"] = worst_ratio
    if worst_ratio < RUNT:
        failures.append(f"runt phase pulse, {worst_ratio:.3f} of half its period")

    # Find word strobes and close pulses
    wstb = crossings(time, wave["wstb"], half, 1)
    words = group(wstb, gap=1e-9)
    figures["wstb_edges"] = len(wstb)
    if [len(w) for w in words] != [WORDS_PER_BURST] * BURSTS:
        failures.append(f"wstb edges per burst {[len(w) for w in words]}, expected {WORDS_PER_BURST}")
    widths = pulses(time, wave["wstb"], half)
    high = widths[0::2] if wave["wstb"][0] < half else widths[1::2]
    figures["wstb_min_width_ps"] = float(np.min(high)) * 1e12 if len(high) else 0.0
    if figures["wstb_min_width_ps"] < WSTB_WIDTH * 1e12:
        failures.append("wstb pulse narrower than 60 ps")
    close_up = crossings(time, wave["close"], half, 1)
    close_down = crossings(time, wave["close"], half, -1)
    figures["close_pulses"] = len(close_up)
    close_widths = [min([d for d in close_down if d > u], default=time[-1]) - u for u in close_up]
    figures["close_min_width_ps"] = min(close_widths, default=0.0) * 1e12
    if len(close_up) != BURSTS or figures["close_min_width_ps"] < CLOSE_WIDTH * 1e12:
        failures.append(f"{len(close_up)} close pulses, narrowest {figures['close_min_width_ps']:.1f} ps")
    for burst, edges in enumerate(strobe):
        last_fall = max([t for t in falling if edges[0] < t < edges[-1] + period], default=np.inf)
        if not any(last_fall < u < last_fall + 2 * period for u in close_up):
            failures.append(f"burst {burst}: no close within two cycles of the last falling edge")

    # Compare each word and its first-word flag at its wstb rising edge
    q_edges = np.sort(np.concatenate([crossings(time, wave[f"q{bit}"], half, d)
                                      for bit in range(BITS_PER_WORD) for d in (1, -1)]))
    errors, compared, flags, before, after = 0, 0, 0, np.inf, np.inf
    for burst, edges in enumerate(words[:BURSTS]):
        for word, when in enumerate(edges[:WORDS_PER_BURST]):
            for bit in range(BITS_PER_WORD):
                index = (burst * WORDS_PER_BURST + word) * BITS_PER_WORD + bit
                got = int(level_at(time, wave[f"q{bit}"], when) > half)
                errors += got != sent[index]
                compared += 1
            flags += int(level_at(time, wave["fw"], when) > half) != (word == 0)
            earlier = q_edges[q_edges <= when]
            later = q_edges[q_edges > when]
            if len(earlier):
                before = min(before, when - earlier[-1])
            if len(later):
                after = min(after, later[0] - when)
    missing_bits = len(sent) - compared
    figures["bit_errors"] = errors + missing_bits
    figures["bits_compared"] = compared
    figures["fw_errors"] = flags + WORDS_PER_BURST * BURSTS - sum(len(w[:WORDS_PER_BURST]) for w in words[:BURSTS])
    if np.isfinite(before):
        figures["q_setup_to_wstb_ps"] = before * 1e12
    else:
        print("capture_check: q_setup_to_wstb_ps not measured, no q edge before any word strobe")
        failures.append("q7..q0 never change before a word strobe, so their settling is not measured")
    figures["q_hold_after_wstb_ps"] = min(after, time[-1] - words[-1][-1]) * 1e12 if words else 0.0
    print(f"capture_check: compared {compared} bits in {sum(len(w) for w in words)} words")
    if figures["bit_errors"]:
        failures.append(f"{errors} bit errors and {missing_bits} bits not delivered")
    if figures["fw_errors"]:
        failures.append(f"fw wrong or missing at {figures['fw_errors']} word strobes")
    if before < Q_SETUP:
        failures.append(f"q7..q0 settle only {before * 1e12:.1f} ps before wstb")
    if figures["q_hold_after_wstb_ps"] < Q_HOLD * 1e12:
        failures.append(f"q7..q0 hold only {figures['q_hold_after_wstb_ps']:.1f} ps after wstb")

    # Hold q and fw against the FIFO flop's setup and hold at the measured slews
    # The last word strobe of a burst falls with the freeze, which may straddle the split, so its
    # edges are found over the whole run and kept where they rise inside the full bursts
    strobes = [edge for edge in clock_edges(run_time, run_wave["wstb"], supply) if time[0] <= edge[0] <= time[-1]]
    figures["wstb_slew_ps"] = max(slew for _, slew in strobes) * 1e12 if strobes else 0.0
    worst = {"q": [np.inf, np.inf, -np.inf], "fw": [np.inf, np.inf, -np.inf]}
    for name in [f"q{bit}" for bit in range(BITS_PER_WORD)] + ["fw"]:
        edges = transitions(time, wave[name], supply)
        setup, hold = flop_margins(edges, strobes, flop)
        entry = worst["fw" if name == "fw" else "q"]
        entry[0], entry[1] = min(entry[0], setup), min(entry[1], hold)
        entry[2] = max([entry[2]] + [slew for _, _, slew in edges])
    # Leave out a figure without an edge to measure it from, rather than print a number for it
    for name, (setup, hold, slew) in worst.items():
        for side, value, where in (("setup", setup, "before"), ("hold", hold, "after")):
            if np.isfinite(value):
                figures[f"{name}_{side}_margin_ps"] = value * 1e12
            else:
                print(f"capture_check: {name}_{side}_margin_ps not measured, no {name} edge {where} any word strobe")
                failures.append(f"{name} has no edge {where} a word strobe, so its {side} margin is not measured")
        if np.isfinite(slew):
            figures[f"{name}_slew_ps"] = slew * 1e12
        else:
            print(f"capture_check: {name}_slew_ps not measured, {name} never switches")
        if setup < 0 or hold < 0:
            failures.append(f"{name} misses the FIFO flop's setup or hold: margins {setup * 1e12:.1f} and {hold * 1e12:.1f} ps")
    print(f"capture_check: FIFO flop at {flop.process}, D {flop.d_cap_ff:.4g} fF, CLK {flop.clk_cap_ff:.4g} fF")

    # Short burst: words that it completes, no close, and a frozen divider after the falling gate_en
    time, wave = short_time, short_wave
    freeze = crossings(time, wave["gate_en"], half, -1)
    if not len(freeze):
        raise CheckError("gate_en never falls after the short burst")
    figures["short_burst_words"] = len(crossings(time, wave["wstb"], half, 1))
    figures["short_burst_close_pulses"] = len(crossings(time, wave["close"], half, 1))
    after_freeze = crossings(time, wave["clk_r"], half, 1)
    after_freeze = after_freeze[after_freeze > freeze[-1]]
    figures["freeze_strobe_cycles"] = len(after_freeze)
    moved = 0
    if len(after_freeze):
        for name in PHASES:
            for direction in (1, -1):
                moved += int(np.sum(crossings(time, wave[name], half, direction) > after_freeze[0]))
    figures["freeze_divider_edges"] = moved
    if figures["short_burst_words"] != SHORT_WORDS:
        failures.append(f"short burst gives {figures['short_burst_words']} word strobes, expected {SHORT_WORDS}")
    if figures["short_burst_close_pulses"]:
        failures.append("close fires in a burst that never reaches its 16th falling edge")
    if not len(after_freeze):
        failures.append("no strobe cycle after the falling gate_en, so the freeze is not exercised")
    if moved:
        failures.append(f"divider phases move {moved} times after the falling gate_en")
    return figures, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="run benches/capture_tb.sp and check the captured words")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--raw", help="check this raw file instead of running the bench")
    parser.add_argument("--process", help="process of the FIFO flop's Liberty with --raw (tt, ss or ff)")
    parser.add_argument("--cells", help="comma-separated cells to include instead of every cell")
    arguments = parser.parse_args(argv)
    corner = spice.corner_from_environment() or spice.corners()[arguments.corner]
    if arguments.wire is not None:
        corner = corner.with_params(wire=arguments.wire)

    # Read the FIFO flop at the corner's process
    process = arguments.process or corner.process
    try:
        flop = liberty.fifo_flop(process)
    except liberty.LibertyError as error:
        print(f"capture_check: FAIL {error}")
        return 1
    print(f"capture_check: {liberty.FLOP} from {liberty.library_path(process).name}")

    # Run the bench unless a raw file is given
    if arguments.raw:
        raw = Path(arguments.raw)
    else:
        folder = spice.ROOT / "build" / "bench" / f"capture_tb_{corner.name}"
        if arguments.wire is not None:
            folder = folder.with_name(folder.name + f"_wire{arguments.wire:g}")
        if "SIGNOFF_DIR" in os.environ:
            folder = Path(os.environ["SIGNOFF_DIR"])
        print(f"capture_check: running {BENCH.name} at {corner.name} in {folder}")
        cells = arguments.cells.split(",") if arguments.cells else None
        title, body = BENCH.read_text().split("\n", 1)
        deck = "\n".join([title] + liberty.fifo_load_params(flop)) + "\n" + body
        try:
            spice.run(deck, folder, corner, name=BENCH.stem, cells=cells)
        except spice.SimulationError as error:
            print(f"capture_check: FAIL {error}")
            return 1
        raw = folder / RAW

    # Check the waveforms
    print(f"capture_check: reading {raw}")
    try:
        figures, failures = check(spice.read_raw(raw), flop)
    except (CheckError, spice.SimulationError, OSError) as error:
        print(f"capture_check: FAIL {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"capture_check: FAIL {failure}")
    print("capture_check: PASS" if not failures else f"capture_check: {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
