"""Crossed corners"""

import argparse
import json
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import blocks, capture_check, liberty, rx_check, spice

BUILD = spice.ROOT / "build" / "crossed"
CONFIG = spice.ROOT / "signoff" / "kouread.toml"
BENCHES = spice.ROOT / "benches"
COMMAND = "python3 -m kouread.crossed"

# Slow process at high supply, cold and hot, and fast process hot at low supply, each with the
# passives spread against its transistors
CROSSINGS = {corner.name: corner for corner in (
    spice.Corner("ss_cold_hv", "ss", 0.735, -40, {"vddq": 0.525, "rscale": 0.8, "cscale": 0.8, "wire": 1.0}),
    spice.Corner("ss_hot_hv", "ss", 0.735, 125, {"vddq": 0.525, "rscale": 0.8, "cscale": 0.8, "wire": 1.0}),
    spice.Corner("ff_hot_lv", "ff", 0.665, 125, {"vddq": 0.475, "rscale": 1.2, "cscale": 1.2, "wire": 1.0}),
)}


def say(text):
    print(f"crossed: {text}", flush=True)


class LimitError(ValueError):
    pass


# Limits

@dataclass(frozen=True)
class Limit:
    """Bounds of a figure, inclusive, with the rows or budget they come from.

    magnitude judges the size of a signed figure. held is False for a row stated at the typical
    corner only, which no crossing is.
    """

    source: str
    low: float = None
    high: float = None
    magnitude: bool = False
    held: bool = True

    def judge(self, value):
        if not self.held:
            return "not held"
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            return "failed"
        size = abs(value) if self.magnitude else value
        if self.low is not None and size < self.low:
            return "miss"
        if self.high is not None and size > self.high:
            return "miss"
        return "pass"

    def text(self):
        words = "size " if self.magnitude else ""
        if self.low is not None and self.high is not None:
            bound = f"exactly {self.low:g}" if self.low == self.high else f"{self.low:g} to {self.high:g}"
        elif self.low is not None:
            bound = f"at least {self.low:g}"
        elif self.high is not None:
            bound = f"at most {self.high:g}"
        else:
            raise LimitError(f"{self.source} bounds nothing")
        held = "" if self.held else ", tt only, not held"
        return f"{words}{bound} ({self.source}{held})"


def load_rows(config=CONFIG):
    """Every [[spec]] of the configuration and the file it includes, by figure."""
    config = Path(config)
    try:
        table = tomllib.loads(config.read_text())
        tables = [table]
        if "include" in table:
            tables.append(tomllib.loads((spice.ROOT / table["include"]).read_text()))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LimitError(f"cannot read the rows: {error}") from None
    rows = {}
    for found in tables:
        for spec in found.get("spec", []):
            if not isinstance(spec.get("figure"), str) or not isinstance(spec.get("name"), str):
                raise LimitError(f"a row without a figure or name: {spec}")
            rows.setdefault(spec["figure"], []).append(spec)
    return rows


def row_limit(rows, figure):
    """The limit of every wire-1 row on figure, the tightest bounds of them all."""
    found = [spec for spec in rows.get(figure, []) if "at" not in spec]
    if not found:
        raise LimitError(f"no row holds {figure} at wire 1")
    low, high, names, held = None, None, [], False
    for spec in found:
        for key in ("min", "max"):
            if key in spec and (isinstance(spec[key], bool) or not isinstance(spec[key], (int, float))):
                raise LimitError(f"row {spec['name']} has a {key} of {spec[key]!r}")
        if "min" not in spec and "max" not in spec:
            raise LimitError(f"row {spec['name']} has no bound")
        if "min" in spec:
            low = spec["min"] if low is None else max(low, spec["min"])
        if "max" in spec:
            high = spec["max"] if high is None else min(high, spec["max"])
        names.append(spec["name"])
        held = held or spec.get("corners", ["any"]) != ["tt"]
    return Limit("row " + ", ".join(names), low, high, held=held)


# Block budgets that no row carries: the capture chain's 4 ps a side, the sampler's 3 ps setup
# and the DAC's settling to half a step in 20 ns, as the pending list states them, the gate's 40
# to 60 ps open pulse of its cell, and the gate_delay's 125 ps step aim, which makes 16 steps
# cover one 2 ns clk period. The receiver's two come from its own check.
BUDGETS = {
    "dac_settle": Limit("DAC budget", high=20.0),
    "open_pulse": Limit("open pulse window", low=40.0, high=60.0),
    "capture_chain": Limit("capture chain budget", high=4.0),
    "sampler_setup": Limit("sampler budget", high=3.0),
    "gate_step": Limit("gate_delay step aim", low=125.0),
    "rx_jitter": Limit("receiver budget", high=rx_check.ADDED_JITTER_BUDGET * 1e12),
    "rx_duty": Limit("receiver budget", high=rx_check.DUTY_BUDGET * 1e12, magnitude=True),
}


@dataclass(frozen=True)
class Figure:
    part: str
    name: str
    label: str
    hold: object = None


FIGURES = [
    Figure("gate", "gate_edges1", "strobe edges passed, burst after a mid-rail idle", "gate.gate_edges1"),
    Figure("gate", "gate_edges2", "strobe edges passed, burst after a toggling idle", "gate.gate_edges2"),
    Figure("gate", "edges_after_close", "edges passed after close", "gate.edges_after_close"),
    Figure("gate", "gate_edges_short", "edges passed, 10-cycle burst", "gate.gate_edges_short"),
    Figure("gate", "edges_after_clear", "edges passed after the clear", "gate.edges_after_clear"),
    Figure("gate", "gate_edges3", "edges passed, burst after the clear", "gate.gate_edges3"),
    Figure("gate", "open_lead4_ps", "opening ahead of the first edge (ps)", "gate.open_lead4_ps"),
    Figure("gate", "open_width_ps", "open pulse width, burst A (ps)", "open_pulse"),
    Figure("capture", "bit_errors", "bit errors", "capture.bit_errors"),
    Figure("capture", "bits_compared", "bits compared", "capture.bits_compared"),
    Figure("capture", "divider_c2_edges_burst0", "divider cycles, first burst", "capture.divider_c2_edges_burst0"),
    Figure("capture", "divider_c2_edges_burst1", "divider cycles, second burst", "capture.divider_c2_edges_burst1"),
    Figure("capture", "min_phase_pulse_ratio", "narrowest phase pulse over half its period", "capture.min_phase_pulse_ratio"),
    Figure("capture", "q_setup_margin_ps", "q setup margin at the FIFO flop (ps)", "capture.q_setup_margin_ps"),
    Figure("capture", "q_hold_margin_ps", "q hold margin at the FIFO flop (ps)", "capture.q_hold_margin_ps"),
    Figure("capture", "fw_setup_margin_ps", "fw setup margin at the FIFO flop (ps)", "capture.fw_setup_margin_ps"),
    Figure("capture", "fw_hold_margin_ps", "fw hold margin at the FIFO flop (ps)", "capture.fw_hold_margin_ps"),
    Figure("capture", "fw_errors", "fw errors", "capture.fw_errors"),
    Figure("capture", "short_burst_words", "word strobes of a 10-cycle burst", "capture.short_burst_words"),
    Figure("capture", "short_burst_close_pulses", "close pulses of a 10-cycle burst", "capture.short_burst_close_pulses"),
    Figure("capture", "freeze_divider_edges", "divider edges after the freeze", "capture.freeze_divider_edges"),
    Figure("dac", "vref_low_mv", "VREF at code 0 (mV)", "model.vref_low_mv"),
    Figure("dac", "vref_high_mv", "VREF at code 63 (mV)", "model.vref_high_mv"),
    Figure("dac", "vref_step_min_mv", "smallest VREF step (mV)", "model.vref_step_min_mv"),
    Figure("dac_step", "settle_ns", "VREF settling to half a step, worst code step (ns)", "dac_settle"),
    Figure("dac_step", "ripple_mv", "VREF kickback ripple, peak to peak (mV)"),
    Figure("dac_step", "step_mv", "VREF step of the settling band (mV)"),
    Figure("strobe", "dqs_range_ps", "strobe delay range, codes 0 to 127 (ps)", "model.dqs_range_ps"),
    Figure("strobe", "dqs_table_step_max_ps", "largest strobe step, codes 24 to 40 (ps)", "model.dqs_step_max_ps"),
    Figure("strobe", "dqs_table_step_min_ps", "smallest strobe step between table codes (ps)", "model.dqs_step_min_ps"),
    Figure("deskew", "deskew_range_ps", "deskew range, codes 0 to 31 (ps)", "model.deskew_range_ps"),
    Figure("deskew", "deskew_table_step_max_ps", "largest deskew step, codes 7 to 8, 15 to 16, 23 to 24 (ps)",
           "model.deskew_step_max_ps"),
    Figure("deskew", "deskew_table_step_min_ps", "smallest deskew step between table codes (ps)", "model.deskew_step_min_ps"),
    Figure("gate_table", "gate_range_ps", "gate delay, codes 0 to 15 (ps)"),
    Figure("gate_table", "gate_step_min_ps", "smallest gate delay step (ps)", "gate_step"),
    Figure("gate_table", "gate_step_max_ps", "largest gate delay step (ps)"),
    Figure("gate_table", "gate_stray_pulses", "stray gate_en pulses after code changes"),
    Figure("gate_clear", "gate_arm_ps", "rising gate_en to the gate open (ps)"),
    Figure("gate_clear", "gate_clear_ps", "falling gate_en to the gate cleared (ps)"),
    Figure("gate_clear", "divider_clear_ps", "falling gate_en to the divider cleared (ps)"),
    Figure("capture_chain", "setup_ps", "capture chain setup (ps)", "capture_chain"),
    Figure("capture_chain", "hold_ps", "capture chain hold (ps)", "capture_chain"),
    Figure("chained", "code0_offset_ps", "code-0 offset of the chained run (ps)", "lane.code0_offset_ps"),
    Figure("chained", "dq_pad_to_sampler_ps", "DQ pad to sampler pins (ps)"),
    Figure("chained", "dqs_pad_to_clk_ps", "strobe pad to sampler clock (ps)"),
    Figure("chained", "receiver_duty_error_ps", "strobe receiver duty error (ps)"),
    Figure("chained", "clock_duty_error_ps", "duty error at the sampler clocks (ps)"),
    Figure("channel", "pulse_peak_mv", "single-bit pulse peak at the pad (mV)"),
    Figure("channel", "fext_peak_mv", "FEXT peak at the pad (mV)"),
    Figure("rx_step", "rx_step_peak", "CTLE step peak over its final value"),
    Figure("rx_offset", "rx_offset_mv", "DQ receiver systematic offset (mV)"),
    Figure("rx_offset", "dqs_offset_mv", "strobe receiver systematic offset (mV)"),
    Figure("rx_offset", "rx_hysteresis_mv", "DQ receiver DC hysteresis (mV)"),
    Figure("rx", "rx_delay_ps", "receiver delay (ps)"),
    Figure("rx", "rx_added_jitter_ps", "receiver added jitter (ps)", "rx_jitter"),
    Figure("rx", "rx_duty_error_ps", "receiver duty error on DQS (ps)", "rx_duty"),
    Figure("sampler", "sampler_setup_ps", "sampler setup (ps)", "sampler_setup"),
    Figure("sampler", "sampler_hold_ps", "sampler hold (ps)"),
    Figure("sampler", "sampler_clk_q_ps", "sampler clock to q (ps)"),
]


def limits(rows):
    """The limit of every held figure, from the rows or the budgets."""
    found = {}
    for figure in FIGURES:
        if figure.hold is None:
            continue
        found[(figure.part, figure.name)] = BUDGETS[figure.hold] if figure.hold in BUDGETS else row_limit(rows, figure.hold)
    return found


# Table steps

def table_steps(codes, delays):
    """Smallest step between neighbouring table codes, and largest step between codes one apart."""
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if codes.size < 2 or codes.size != delays.size or not np.all(np.isfinite(delays)):
        raise blocks.BlockError("a table needs at least two codes, each with a finite delay")
    if not np.all(np.diff(codes) > 0):
        raise blocks.BlockError("table codes must rise")
    differences = np.diff(delays)
    single = differences[np.diff(codes) == 1]
    if not single.size:
        raise blocks.BlockError("no two table codes lie one apart")
    return float(differences.min()), float(single.max())


def edge_steps(codes, rows):
    """table_steps of the rising and the falling delay, the worse of the two for each."""
    rise = table_steps(codes, [row["rise_ps"] for row in rows])
    fall = table_steps(codes, [row["fall_ps"] for row in rows])
    return min(rise[0], fall[0]), max(rise[1], fall[1])


# Parts: each returns its figures and the failures its own check reports

def gate_part(corner, folder):
    log = spice.run((BENCHES / "dqs_gate_tb.sp").read_text(), folder / "dqs_gate_tb", corner, name="dqs_gate_tb")
    return spice.measures(log), []


def capture_part(corner, folder):
    flop = liberty.fifo_flop(corner.process)
    title, body = capture_check.BENCH.read_text().split("\n", 1)
    deck = "\n".join([title] + liberty.fifo_load_params(flop)) + "\n" + body
    run_folder = folder / capture_check.BENCH.stem
    spice.run(deck, run_folder, corner, name=capture_check.BENCH.stem)
    return capture_check.check(spice.read_raw(run_folder / capture_check.RAW), flop)


def rx_part(corner, folder):
    run_folder = folder / rx_check.BENCH.stem
    spice.run(rx_check.BENCH.read_text(), run_folder, corner, name=rx_check.BENCH.stem)
    return rx_check.check(spice.read_raw(run_folder / rx_check.RAW))


def sampler_part(corner, folder):
    log = spice.run((BENCHES / "sampler_tb.sp").read_text(), folder / "sampler_tb", corner, name="sampler_tb")
    return spice.measures(log), []


def dac_step_part(corner, folder):
    path = BENCHES / "dac_step_tb.sp"
    if not path.is_file():
        raise blocks.BlockError(f"no deck {path.relative_to(spice.ROOT)}")
    log = spice.run(path.read_text(), folder / "dac_step_tb", corner, name="dac_step_tb")
    return spice.measures(log), []


def dac_part(corner, folder):
    _, figures = blocks.dac_block(blocks.Runner(corner, folder))
    return figures, []


def strobe_part(corner, folder):
    # Schedule the code changes from a short run held at code 0, since the chained run that gives
    # the model bench this delay belongs to the later parts
    runner = blocks.Runner(corner, folder)
    codes, delays = blocks.strobe_block(runner, False, blocks.held_strobe_delay(runner, 0))
    delays = delays * 1e12
    smallest, largest = table_steps(codes, delays)
    return {"dqs_range_ps": float(delays[-1] - delays[0]), "dqs_table_step_min_ps": smallest,
            "dqs_table_step_max_ps": largest, "dqs_code0_ps": float(delays[0]), "table_codes": len(codes)}, []


def deskew_part(corner, folder):
    codes = list(blocks.DESKEW_TABLE_CODES)
    rows = blocks.deskew_block(blocks.Runner(corner, folder), codes)
    smallest, largest = edge_steps(codes, rows)
    return {"deskew_range_ps": float(blocks.deskew_summary(rows)["deskew_range_ps"]),
            "deskew_table_step_min_ps": smallest, "deskew_table_step_max_ps": largest}, []


def gate_table_part(corner, folder):
    table, figures = blocks.gate_block(blocks.Runner(corner, folder))
    return {**figures, "gate_code0_ps": table["delay_ps"][0]}, []


def gate_clear_part(corner, folder):
    _, _, figures = blocks.clear_block(blocks.Runner(corner, folder))
    return figures, []


def capture_chain_part(corner, folder):
    _, figures = blocks.capture_block(blocks.Runner(corner, folder))
    return figures, []


def chained_part(corner, folder):
    _, timing, figures = blocks.chain_block(blocks.Runner(corner, folder))
    return {**figures, "rx_delay_ps": timing["delay_ps"], "line_delay_ps": timing["line_delay_ps"]}, []


def channel_part(corner, folder):
    _, figures = blocks.channel_block(blocks.Runner(corner, folder))
    return figures, []


def rx_step_part(corner, folder):
    _, figures = blocks.step_block(blocks.Runner(corner, folder))
    return figures, []


def rx_offset_part(corner, folder):
    _, _, figures = blocks.offset_block(blocks.Runner(corner, folder))
    return figures, []


# Parts in the order they run: the receiver, chained and sampler parts last, since their cells
# may still change
PARTS = {
    "gate": (gate_part, "benches/dqs_gate_tb.sp"),
    "capture": (capture_part, "benches/capture_tb.sp, kouread/capture_check.py"),
    "dac": (dac_part, "benches/dac_dc_tb.sp, blocks.dac_block"),
    "dac_step": (dac_step_part, "benches/dac_step_tb.sp"),
    "strobe": (strobe_part, "benches/strobe_table_tb.sp, blocks.strobe_block"),
    "deskew": (deskew_part, "benches/deskew_tb.sp, blocks.deskew_block"),
    "gate_table": (gate_table_part, "benches/gate_table_tb.sp, blocks.gate_block"),
    "gate_clear": (gate_clear_part, "benches/gate_clear_tb.sp, blocks.clear_block"),
    "capture_chain": (capture_chain_part, "benches/capture_sweep_tb.sp, blocks.capture_block"),
    "channel": (channel_part, "benches/pulse_tb.sp, blocks.channel_block"),
    "chained": (chained_part, "benches/chain_tb.sp, blocks.chain_block"),
    "rx_step": (rx_step_part, "benches/rx_step_tb.sp, blocks.step_block"),
    "rx_offset": (rx_offset_part, "benches/rx_offset_tb.sp, blocks.offset_block"),
    "rx": (rx_part, "benches/rx_tb.sp, kouread/rx_check.py"),
    "sampler": (sampler_part, "benches/sampler_tb.sp"),
}

# A part stops on any of these, and the stop is recorded as its finding
STOPS = (blocks.BlockError, spice.SimulationError, capture_check.CheckError, rx_check.CheckError,
         liberty.LibertyError, ValueError, OSError)


def run_part(name, corner, folder, command, parts=None):
    """One part at one crossing: its figures, its check's own failures, or the reason it stopped."""
    function, _ = (parts or PARTS)[name]
    started = blocks.cpu_seconds()
    record = {"figures": {}, "failures": [], "stopped": None, "command": command}
    try:
        figures, failures = function(corner, Path(folder))
        record["figures"] = {key: float(value) for key, value in figures.items() if isinstance(value, (int, float, np.number))}
        record["failures"] = list(failures)
    except STOPS as error:
        record["stopped"] = f"{type(error).__name__}: {error}"
    record["cpu_minutes"] = (blocks.cpu_seconds() - started) / 60
    return record


# Results and the table

def results_folder(build, crossing):
    return Path(build) / crossing / "results"


def load_results(build, crossing):
    """The recorded parts of a crossing, one file a part, so that runs of other parts never clash."""
    folder = results_folder(build, crossing)
    if not folder.is_dir():
        return {}
    return {path.stem: json.loads(path.read_text()) for path in sorted(folder.glob("*.json"))}


def save_part(build, crossing, part, record):
    folder = results_folder(build, crossing)
    folder.mkdir(parents=True, exist_ok=True)
    corner = CROSSINGS[crossing]
    record = {**record, "corner": {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp, **corner.params}}
    temporary = folder / f"{part}.tmp"
    temporary.write_text(json.dumps(record, indent=1))
    temporary.replace(folder / f"{part}.json")


def number(value):
    return f"{value:.4g}"


def cell(figure, limit, record):
    """Table cell of one figure at one crossing, and its verdict."""
    if record is None:
        return "not run", "not run"
    if record["stopped"]:
        return "failed", "failed"
    value = record["figures"].get(figure.name)
    if value is None:
        return "not printed, failed", "failed"
    if limit is None:
        return number(value), "shown"
    verdict = limit.judge(value)
    return f"{number(value)}, {verdict}", verdict


def table(results, limits_found):
    """The crossing table in Markdown, and the count of each verdict."""
    names = list(CROSSINGS)
    counts = {}
    lines = ["# Crossed corners", "",
             "Each block's shortest bench at the supply, temperature and passive spreads that the locked corners do not "
             "pair, on the schematic. A figure is held to the row or block budget that holds it at the locked corners, "
             "except rows stated at tt only.", "",
             "| crossing | process | vdd (V) | temp (C) | VDDQ (V) | rscale | cscale | wire |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CROSSINGS.values():
        params = corner.params
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | {params['vddq']:g} | "
                     f"{params['rscale']:g} | {params['cscale']:g} | {params['wire']:g} |")
    lines += ["", "| part | figure | limit | " + " | ".join(names) + " |", "|---" * (3 + len(names)) + "|"]
    for figure in FIGURES:
        limit = limits_found.get((figure.part, figure.name))
        cells = []
        for name in names:
            text, verdict = cell(figure, limit, results.get(name, {}).get(figure.part))
            counts[verdict] = counts.get(verdict, 0) + 1
            cells.append(text)
        lines.append(f"| {figure.part} | {figure.label} | {limit.text() if limit else ''} | " + " | ".join(cells) + " |")

    # Stops and the checks' own failures
    findings = []
    for name in names:
        for part in PARTS:
            record = results.get(name, {}).get(part)
            if record is None:
                continue
            if record["stopped"]:
                findings.append(f"- {name}, {part}: stopped, {record['stopped']}")
            findings += [f"- {name}, {part}: {failure}" for failure in record["failures"]]
    if findings:
        lines += ["", "## Findings", ""] + findings

    # CPU minutes and the commands behind the table
    lines += ["", "## CPU minutes of ngspice", "", "| part | bench | " + " | ".join(names) + " |",
              "|---" * (2 + len(names)) + "|"]
    for part, (_, bench) in PARTS.items():
        minutes = [results.get(name, {}).get(part) for name in names]
        lines.append(f"| {part} | {bench} | " + " | ".join(f"{record['cpu_minutes']:.2f}" if record else "" for record in minutes) + " |")
    commands = sorted({record["command"] for name in names for record in results.get(name, {}).values()})
    lines += ["", "Made by:", ""] + [f"    {command}" for command in commands]
    return "\n".join(lines) + "\n", counts


def write_table(build, limits_found):
    results = {name: load_results(build, name) for name in CROSSINGS}
    text, counts = table(results, limits_found)
    path = Path(build) / "table.md"
    temporary = path.with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(path)
    return path, counts


def run(crossings, parts, build=BUILD, command=COMMAND):
    """Every chosen part at every chosen crossing, part by part, the table rewritten after each."""
    limits_found = limits(load_rows())
    path = Path(build) / "table.md"
    for part in parts:
        for name in crossings:
            folder = Path(build) / name
            say(f"{part} at {name} ({PARTS[part][1]}), in {folder}")
            record = run_part(part, CROSSINGS[name], folder, command)
            save_part(build, name, part, record)
            state = f"stopped: {record['stopped']}" if record["stopped"] else f"{len(record['figures'])} figures"
            say(f"{part} at {name}: {state}, {record['cpu_minutes']:.2f} CPU minutes")
            for failure in record["failures"]:
                say(f"{part} at {name}: {failure}")
            path, _ = write_table(build, limits_found)
    path, counts = write_table(build, limits_found)
    say(f"table in {path}: " + ", ".join(f"{count} {verdict}" for verdict, count in sorted(counts.items())))
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="block benches at the crossed corners, and their table")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="one crossing (repeatable); all by default")
    parser.add_argument("--only", action="append", choices=list(PARTS), help="one part (repeatable); all by default")
    parser.add_argument("--table", action="store_true", help="rewrite the table from the recorded results and run nothing")
    arguments = parser.parse_args(argv)
    if "SIGNOFF_HEADER" in os.environ:
        parser.error("the crossings carry their own corner header, so run this outside signoff")
    crossings = arguments.crossing or list(CROSSINGS)
    parts = [part for part in PARTS if part in (arguments.only or PARTS)]
    command = " ".join([COMMAND] + [f"--crossing {name}" for name in arguments.crossing or []]
                       + [f"--only {part}" for part in arguments.only or []])
    try:
        if arguments.table:
            path, counts = write_table(BUILD, limits(load_rows()))
            say(f"table in {path}")
        else:
            counts = run(crossings, parts, command=command)
    except LimitError as error:
        say(f"failed: {error}")
        return 1
    return 1 if counts.get("miss") or counts.get("failed") else 0


if __name__ == "__main__":
    sys.exit(main())
