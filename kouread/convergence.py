"""Time-step convergence of the lane and the long block transients."""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import blocks, lane, liberty, spice


@dataclass(frozen=True)
class Setting:
    name: str
    max_step: str
    options: str
    note: str
    pacer: bool = False


# Settings of the study. "deck" is each deck as it stands; every other setting replaces the
# maximum step of its .tran line and its .options line, and takes out the lane deck's step pacer,
# so that the cap alone sets the step throughout.
PACER_START = "* Step pacer:"
PACER_END = "* End of step pacer"
SETTINGS = {setting.name: setting for setting in (
    Setting("step_0p5", "0.5p", "klu", "0.5 ps cap, the check that the reference has converged"),
    Setting("step_1p", "1p", "klu rshunt=1e12", "1 ps cap, the reference"),
    Setting("step_1p2", "1.2p", "klu vntol=1e-4 abstol=1e-9 rshunt=1e12",
            "1.2 ps cap with Newton tolerances, the lane deck before its step pacer"),
    Setting("step_2p", "2p", "klu", "2 ps cap, the lane's setting before the study"),
)}
DECK_SETTING = "deck"
REFERENCE = "step_1p"

LANE_FIGURES = ("margin_setup_ps", "margin_hold_ps", "eye_height_mv", "code0_offset_ps", "energy_pj_per_bit")

# Agreement with the reference that the lane's own settings must reach
LIMITS = {"margin_setup_ps": 0.5, "margin_hold_ps": 0.5, "eye_height_mv": 0.5, "code0_offset_ps": 0.5}
ENERGY_LIMIT_PCT = 2.0


class StudyError(RuntimeError):
    pass


def say(text):
    print(f"convergence: {text}", flush=True)


def with_setting(text, setting):
    """A deck with its one .tran line's maximum step and its .options line replaced.

    A deck without an .options line gets one just before its .tran line.
    """
    tran = re.findall(r"(?m)^\.tran .*$", text)
    if len(tran) != 1:
        raise StudyError(f"the deck holds {len(tran)} .tran lines, expected one")
    words = tran[0].split()
    if len(words) < 5 or words[3] != "0":
        raise StudyError(f"the .tran line does not give a start of 0 and a maximum step: {tran[0]}")
    words[4] = setting.max_step
    if not setting.pacer:
        text = without_pacer(text)
    options = re.findall(r"(?m)^\.options? .*$", text)
    if len(options) > 1:
        raise StudyError(f"the deck holds {len(options)} .options lines, expected at most one")
    if options:
        text = text.replace(options[0], f".options {setting.options}")
        return text.replace(tran[0], " ".join(words))
    return text.replace(tran[0], f".options {setting.options}\n" + " ".join(words))


def without_pacer(text):
    """A deck with its step pacer block, from its first comment line to its end line, taken out."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.startswith(PACER_START)]
    ends = [index for index, line in enumerate(lines) if line.startswith(PACER_END)]
    if not starts and not ends:
        return text
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise StudyError("the deck's step pacer block has no single start and end line")
    return "\n".join(lines[:starts[0]] + lines[ends[0] + 1:])


def deck_setting(text):
    """The maximum step and options of a deck as it stands."""
    tran = re.search(r"(?m)^\.tran \S+ \S+ 0 (\S+)", text)
    options = re.search(r"(?m)^\.options? (.*)$", text)
    if tran is None:
        raise StudyError("the deck has no '.tran STEP STOP 0 MAX' line")
    return Setting(DECK_SETTING, tran.group(1), options.group(1).strip() if options else "",
                   "the deck as it stands", pacer=PACER_START in text)


def setting_named(name, text):
    if name == DECK_SETTING:
        return deck_setting(text)
    if name not in SETTINGS:
        raise StudyError(f"no setting {name!r}; settings are {DECK_SETTING}, {', '.join(SETTINGS)}")
    return SETTINGS[name]


def run_statistics(log):
    """Time points, rejected points and Newton iterations that ngspice's rusage printed."""
    found = {}
    for key, label in (("accepted", "Accepted timepoints"), ("rejected", "Rejected timepoints"),
                       ("iterations", "Transient iterations")):
        match = re.search(rf"(?m)^{label} = (\d+)\s*$", log)
        if match is None:
            raise StudyError(f"the log has no '{label}' line")
        found[key] = int(match.group(1))
    return found


# The lane

def lane_figures(folder):
    """Figures of one finished lane run: the study's five, bit errors and time points."""
    folder = Path(folder)
    run = lane.load_run(folder)
    from .model import params as model_params
    from .model.link import Link

    params = model_params.load(folder / "model_params.json")
    codes = lane.load_codes(folder)
    link = Link(params)
    figures = lane.lane_figures(run, params.capture.setup_ps * 1e-12, params.capture.hold_ps * 1e-12)
    figures["code0_offset_ps"] = lane.code0_offset(run, link.strobe_shift_ps(codes.strobe) * 1e-12,
                                                   link.deskew_shift_ps(codes.deskew) * 1e-12) * 1e12
    missing = [name for name in LANE_FIGURES + ("bit_errors",) if name not in figures]
    if missing:
        raise StudyError(f"{folder}: not measured: {', '.join(missing)}")
    figures["time_points"] = int(run.wave["time"].size)
    return figures


def lane_run(folder, text, setting):
    """One lane deck at one setting in its own folder beside the shared inputs; its CPU minutes."""
    folder = Path(folder)
    deck = with_setting(text, setting).replace("write lane.raw", "write lane.raw\nrusage all")
    (folder / "lane.sp").write_text(deck)
    spice.spiceinit(folder)
    before = lane.cpu_seconds()
    done = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, capture_output=True, text=True)
    cpu = (lane.cpu_seconds() - before) / 60
    log = done.stdout + done.stderr
    (folder / "lane.log").write_text(log)
    bad = spice.FAILURE.search(log)
    if done.returncode != 0 or bad:
        raise StudyError(f"{folder}: {bad.group(0).strip() if bad else f'exit code {done.returncode}'}")
    return cpu, run_statistics(log)


def lane_inputs(corner, folder):
    """Train on the corner's committed set and write the lane deck's inputs into folder/inputs.

    Every setting then runs the same stimulus, codes, FIFO loads, header and cells.
    """
    from .logic import train
    from .model import params as model_params
    from .model.link import Link

    inputs = Path(folder) / "inputs"
    inputs.mkdir(parents=True, exist_ok=True)
    params_path, committed = lane.block_parameters(corner, inputs)
    params = model_params.load(params_path)
    delay = lane.read_delay_ps(params)
    result = train.train(params_path, inputs / "train", delay, list(lane.READ_CYCLES))
    if not result.get("train_done"):
        raise StudyError(f"training failed with cause {result.get('fail_cause')}")
    codes, timing = lane.codes_of(result), lane.timing_of(result)
    link = Link(params)
    plan = lane.read_plan(timing)
    schedule = list(plan.bursts)
    reach, gate_delay = lane.word_reach(link, codes), link.gate_delay_ps(codes.gate) * 1e-12
    stop = lane.stop_time(schedule, timing, reach, gate_delay)
    lane.write_inputs(inputs, schedule, timing, codes, liberty.fifo_flop(corner.process), corner.vdd, stop,
                      lane.pace_windows(schedule, timing, reach, gate_delay, stop))
    lane.save_timing(inputs, timing, corner, codes)
    (inputs / "header.spice").write_text(spice.header(corner))
    (inputs / "cells.spice").write_text(spice.cell_netlist())
    title, body = lane.DECK.read_text().split("\n", 1)
    (inputs / "lane.sp").write_text(title + "\n.include header.spice\n.include cells.spice\n" + body)
    say(f"inputs in {inputs}: codes {codes.line()}, {stop * 1e9:.2f} ns, set {committed.relative_to(spice.ROOT)}")
    return inputs


INPUT_FILES = ("header.spice", "cells.spice", lane.STIMULUS_FILE, lane.CODES_FILE, lane.TIMING_FILE, "model_params.json")


def input_files(setting):
    """The inputs a setting's deck reads: the pacer's windows only where the pacer stays in."""
    return INPUT_FILES + ((lane.PACE_FILE,) if setting.pacer else ())


def simulated(deck):
    """A deck's lines without its comment and blank lines, which ngspice does not read."""
    return [line for line in deck.split("\n") if line.strip() and not line.startswith("*")]


def finished_run(inputs, folder, setting):
    """A run left in folder by an earlier study on the same inputs and deck: its CPU minutes and statistics.

    The inputs, the deck at this setting (comment lines aside) and a log with ngspice's rusage lines must
    all be there; the CPU minutes are then the log's own analysis time. None where anything differs or
    is missing.
    """
    folder = Path(folder)
    deck = with_setting((Path(inputs) / "lane.sp").read_text(), setting).replace("write lane.raw", "write lane.raw\nrusage all")
    paths = [folder / name for name in input_files(setting) + ("lane.sp", "lane.log", "lane.raw")]
    if not all(path.is_file() for path in paths):
        return None
    if any((folder / name).read_bytes() != (Path(inputs) / name).read_bytes() for name in input_files(setting)):
        return None
    if simulated((folder / "lane.sp").read_text()) != simulated(deck):
        return None
    log = (folder / "lane.log").read_text()
    analysis = re.search(r"(?m)^Total analysis time \(seconds\) = ([0-9.]+)\s*$", log)
    if analysis is None or spice.FAILURE.search(log):
        return None
    return float(analysis.group(1)) / 60, run_statistics(log)


def lane_point(inputs, folder, setting, reuse=False):
    """One setting's run: copy the inputs beside it, run it, measure it.

    With reuse, a finished run of the same inputs and deck in the folder is measured instead of run again.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    earlier = finished_run(inputs, folder, setting) if reuse else None
    if earlier is None:
        for name in input_files(setting):
            (folder / name).write_bytes((Path(inputs) / name).read_bytes())
        cpu, statistics = lane_run(folder, (Path(inputs) / "lane.sp").read_text(), setting)
    else:
        cpu, statistics = earlier
        say(f"{setting.name}: the earlier run in {folder} has the same inputs and deck, measured again")
    figures = lane_figures(folder)
    return {"setting": setting.name, "max_step": setting.max_step, "options": setting.options, "note": setting.note,
            "reused": earlier is not None, "cpu_minutes": cpu, **statistics,
            **{name: figures[name] for name in ("bit_errors", "time_points") + LANE_FIGURES}}


def judged(rows, reference=REFERENCE):
    """Each row's differences from the reference row and whether they lie inside the limits."""
    base = next((row for row in rows if row["setting"] == reference), None)
    if base is None:
        raise StudyError(f"no {reference} run to compare with")
    for row in rows:
        row["differences"] = {name: row[name] - base[name] for name in LIMITS}
        row["energy_difference_pct"] = (row["energy_pj_per_bit"] / base["energy_pj_per_bit"] - 1) * 100
        row["within"] = (all(abs(row["differences"][name]) <= limit for name, limit in LIMITS.items())
                         and abs(row["energy_difference_pct"]) <= ENERGY_LIMIT_PCT and row["bit_errors"] == 0)
    return rows


def lane_table(rows):
    head = ["setting", "max step", "options", "setup (ps)", "hold (ps)", "eye (mV)", "code-0 offset (ps)",
            "energy (pJ/bit)", "time points", "rejected", "Newton iterations", "CPU minutes", "within limits"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        cells = [row["setting"], row["max_step"], row["options"]]
        for name, digits in (("margin_setup_ps", 2), ("margin_hold_ps", 2), ("eye_height_mv", 1), ("code0_offset_ps", 2)):
            cells.append(f"{row[name]:.{digits}f} ({row['differences'][name]:+.{digits}f})")
        cells.append(f"{row['energy_pj_per_bit']:.4f} ({row['energy_difference_pct']:+.1f} %)")
        cells += [str(row["accepted"]), str(row["rejected"]), str(row["iterations"]), f"{row['cpu_minutes']:.1f}",
                  "yes" if row["within"] else "no"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def lane_study(corner, folder, names, jobs, reuse=False):
    folder = Path(folder)
    inputs = lane_inputs(corner, folder)
    text = (inputs / "lane.sp").read_text()
    settings = [setting_named(name, lane.DECK.read_text()) for name in names]
    rows, problems = [], []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {setting.name: pool.submit(lane_point, inputs, folder / setting.name, setting, reuse) for setting in settings}
        for name, future in futures.items():
            try:
                rows.append(future.result())
                say(f"{name}: done")
            except (StudyError, lane.LaneError, spice.SimulationError, ValueError, OSError) as error:
                problems.append(f"{name}: {error}")
                say(f"{name}: FAIL {error}")
    return rows, problems, text


# Block transients

class SettingRunner(blocks.Runner):
    """A block runner whose decks all take one setting's maximum step and options."""

    def __init__(self, corner, folder, setting):
        super().__init__(corner, Path(folder))
        self.setting = setting

    def run(self, name, text, minutes=120):
        return super().run(name, text.replace("\n.endc", "\nrusage all\n.endc", 1) if self.setting is None
                           else with_setting(text, self.setting).replace("\n.endc", "\nrusage all\n.endc", 1), minutes)


def chain_figures(runner):
    chained, timing, figures = blocks.chain_block(runner)
    return {"code0_offset_ps": chained["code0_offset_ps"], "dq_pad_to_sampler_ps": chained["dq_pad_to_sampler_ps"],
            "dqs_pad_to_clk_ps": chained["dqs_pad_to_clk_ps"], "line_delay_ps": timing["line_delay_ps"],
            "clock_duty_error_ps": figures["clock_duty_error_ps"]}


def sweep_figures(runner, line_delay_ps):
    codes, delays = blocks.strobe_block(runner, True, line_delay_ps * 1e-12)
    step_max, _, step_min, _ = blocks.steps(delays)
    rows = blocks.deskew_block(runner, list(range(blocks.DESKEW_CODES)), blocks.SWEEP_MAX_STEP)
    deskew = blocks.deskew_summary(rows)
    return {"dqs_range_ps": (delays[-1] - delays[0]) * 1e12, "dqs_step_max_ps": step_max * 1e12,
            "dqs_step_min_ps": step_min * 1e12, "dqs_code0_delay_ps": delays[0] * 1e12,
            "deskew_range_ps": deskew["deskew_range_ps"], "deskew_step_max_ps": deskew["deskew_step_max_ps"],
            "deskew_step_min_ps": deskew["deskew_step_min_ps"]}


def block_point(corner, folder, setting, which):
    runner = SettingRunner(corner, folder, setting)
    figures = {}
    if "chain" in which:
        figures.update(chain_figures(runner))
    if "sweeps" in which:
        figures.update(sweep_figures(runner, figures.get("line_delay_ps") or blocks.held_strobe_delay(runner, 0) * 1e12))
    cpu = {name: seconds / 60 for name, seconds in runner.cpu.items()}
    return {"setting": "deck" if setting is None else setting.name, "cpu_minutes": cpu, **figures}


def block_study(corner, folder, names, which, jobs):
    folder = Path(folder)
    rows, problems = [], []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for name in names:
            setting = None if name == DECK_SETTING else setting_named(name, "")
            futures[name] = pool.submit(block_point, corner, folder / name, setting, which)
        for name, future in futures.items():
            try:
                rows.append(future.result())
                say(f"{name}: done")
            except (StudyError, blocks.BlockError, spice.SimulationError, ValueError, OSError) as error:
                problems.append(f"{name}: {error}")
                say(f"{name}: FAIL {error}")
    return rows, problems


def rst_rows(head, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [head] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def lane_rst(study):
    head = ["Setting", "Max step", "Options", "Setup (ps)", "Hold (ps)", "Eye (mV)", "Code-0 offset (ps)",
            "Energy (pJ/bit)", "Time points", "Newton iterations", "CPU minutes", "Within limits"]
    rows = []
    for row in study["rows"]:
        cells = [row["setting"], row["max_step"], row["options"]]
        for name, digits in (("margin_setup_ps", 2), ("margin_hold_ps", 2), ("eye_height_mv", 2), ("code0_offset_ps", 2)):
            cells.append(f"{row[name]:.{digits}f} ({row['differences'][name]:+.{digits}f})")
        cells.append(f"{row['energy_pj_per_bit']:.4f} ({row['energy_difference_pct']:+.2f} %)")
        cells += [f"{row['accepted']:,}", f"{row['iterations']:,}", f"{row['cpu_minutes']:.1f}",
                  "yes" if row["within"] else "no"]
        rows.append(cells)
    return rst_rows(head, rows)


BLOCK_FIGURES = (("code0_offset_ps", "Code-0 offset (ps)"), ("dq_pad_to_sampler_ps", "DQ pad to sampler (ps)"),
                 ("dqs_pad_to_clk_ps", "Strobe pad to clock (ps)"), ("dqs_range_ps", "Strobe range (ps)"),
                 ("dqs_step_max_ps", "Largest strobe step (ps)"), ("dqs_step_min_ps", "Smallest strobe step (ps)"),
                 ("deskew_range_ps", "Deskew range (ps)"), ("deskew_step_max_ps", "Largest deskew step (ps)"),
                 ("deskew_step_min_ps", "Smallest deskew step (ps)"))


def block_rst(study):
    rows = study["rows"]
    shown = [(name, label) for name, label in BLOCK_FIGURES if all(name in row for row in rows)]
    head = ["Setting"] + [label for _, label in shown] + ["CPU minutes"]
    body = [[row["setting"]] + [f"{row[name]:.3f}" for name, _ in shown] + [f"{sum(row['cpu_minutes'].values()):.1f}"]
            for row in rows]
    return rst_rows(head, body)


def table(folders):
    """RST tables of finished studies, each under the command and commit that made it."""
    for folder in folders:
        path = Path(folder) / "study.json"
        if not path.is_file():
            raise StudyError(f"{path} was not written")
        study = json.loads(path.read_text())
        if study["problems"]:
            raise StudyError(f"{path} records failed runs: {'; '.join(study['problems'])}")
        print(f"``{study['command']}`` at commit {study['commit']}{' with local changes' if study['local_changes'] else ''}, "
              f"{study['corner']}:\n")
        print(lane_rst(study) if "margin_setup_ps" in study["rows"][0] else block_rst(study))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kouread.convergence",
                                     description="run the lane deck or the long block transients at several time-step settings")
    parser.add_argument("study", choices=["lane", "blocks", "table"])
    parser.add_argument("folders", nargs="*", help="table: study folders to print")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--settings", default=",".join([DECK_SETTING, REFERENCE, "step_2p"]))
    parser.add_argument("--which", default="chain,sweeps", help="blocks: chain, sweeps or both")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--folder")
    parser.add_argument("--reuse", action="store_true",
                        help="lane: measure a finished run of the same inputs and deck instead of running it again")
    arguments = parser.parse_args(argv)
    if arguments.study == "table":
        try:
            table(arguments.folders)
        except (StudyError, KeyError, ValueError) as error:
            say(f"FAIL {error}")
            return 1
        return 0
    corner = spice.corners()[arguments.corner].with_params(wire=arguments.wire)
    names = [name.strip() for name in arguments.settings.split(",") if name.strip()]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT, capture_output=True,
                             text=True).stdout.strip()
    stem = f"{corner.name}_wire{arguments.wire:g}"
    folder = Path(arguments.folder or spice.ROOT / "build" / "convergence" / arguments.study / stem)
    folder.mkdir(parents=True, exist_ok=True)
    say(f"{arguments.study} at {corner.name}, wire {arguments.wire:g}, settings {', '.join(names)}, in {folder}")
    if arguments.study == "lane":
        rows, problems, _ = lane_study(corner, folder, names, arguments.jobs, arguments.reuse)
        if rows:
            rows = judged(rows, REFERENCE if any(row["setting"] == REFERENCE for row in rows) else rows[0]["setting"])
            print(lane_table(rows), end="")
    else:
        rows, problems = block_study(corner, folder, names, arguments.which.split(","), arguments.jobs)
        for row in rows:
            print(json.dumps(row))
    say(f"tree at commit {commit or 'unknown'}{', with local changes' if changed else ''}")
    (folder / "study.json").write_text(json.dumps({"corner": stem, "commit": commit, "local_changes": bool(changed),
                                                   "command": " ".join(["python3", "-m", "kouread.convergence"] + list(argv or sys.argv[1:])),
                                                   "rows": rows, "problems": problems}, indent=1) + "\n")
    say(f"results in {folder / 'study.json'}")
    for problem in problems:
        say(f"FAIL {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
