"""IBIS view of the DQ input."""

import argparse
import os
import shutil
import sys
import time
from dataclasses import dataclass
from datetime import date
from pathlib import Path

import numpy as np

from . import ami, blocks, sets, spice

DECK = "ibis_input"
FILE_NAME = "kouread_dq.ibs"
COMPONENT = "kouread_dq"
SELECTOR = "DQ_IN"

# IBIS columns and the corners that fill them: slow silicon is the min column
COLUMNS = (("typ", "tt"), ("min", "ss_hot"), ("max", "ff_cold"))

# Models of the selector: name, termination enabled, what the selector line says
MODELS = (("kouread_dq_odt40", True, "ODT on, 40 ohm to ground"),
          ("kouread_dq_hiz", False, "ODT off"))

# Pin sweep in V, wide enough for -Vddq to 2 Vddq of every column referred to either rail
SWEEP_START = -0.600
SWEEP_STOP = 1.100
SWEEP_STEP = 1e-3

# IBIS allows 100 rows a table; rows are added where linear interpolation misses most
MAX_ROWS = 100
ROW_AIM = 0.005

# Currents are compared against the larger of their own size and 1 % of the table's largest
FLOOR_SHARE = 0.01

# C_comp is taken at mid-swing and 4 GHz, and judged over the swing and 0.5 to 8 GHz
AC_POINTS = 16
AC_START = 0.5e9
AC_STOP = 8e9
C_FREQUENCY = 4e9
BIAS_SHARES = (0.0, 0.25, 0.5, 0.75, 1.0)

# Receiver thresholds either side of VREF at mid-swing: the 8 mV trained offset limit
THRESHOLD_MV = 8.0


class IbisError(RuntimeError):
    pass


def say(text):
    print(f"ibis: {text}", flush=True)


# Stimulus

def dc_lines(odt_on, offset=0.0):
    """Pin sweep with the termination on or off, offset from the table grid by offset V."""
    return [f"Vodt odt_src 0 {{{'vdd' if odt_on else 0}}}",
            ".control",
            f"dc Vpin {SWEEP_START + offset:.6f} {SWEEP_STOP + offset:.6f} {SWEEP_STEP:g}",
            "write dc.raw",
            "quit",
            ".endc"]


def ac_lines(odt_on, bias, nodesets):
    """Small signal at the pin at one DC bias, Newton started from the sweep's solution there."""
    return [f"Vodt odt_src 0 {{{'vdd' if odt_on else 0}}}",
            ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in nodesets.items()),
            ".control",
            f"alter vpin dc={bias:.6f}",
            f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
            "write ac.raw v(pin) i(vpin)",
            "quit",
            ".endc"]


def swing(corner):
    """Pin voltage span of a read: the 40 ohm drive into the 40 ohm termination, or the whole rail open."""
    return corner.params["vddq"] / 2


def biases(corner, odt_on):
    top = swing(corner) if odt_on else corner.params["vddq"]
    return [share * top for share in BIAS_SHARES]


# Simulation

@dataclass
class Input:
    """One model's transistor figures at one corner."""

    pin_v: np.ndarray
    total_a: np.ndarray
    power_a: np.ndarray
    biases: list
    frequency: np.ndarray
    capacitance: np.ndarray

    @property
    def ground_a(self):
        return self.total_a - self.power_a


def run(text, folder, corner, from_table):
    """One deck at corner; with from_table, the header and cells come from the locked corner table
    even inside signoff, whose own header serves only its running corner."""
    saved = {key: os.environ.pop(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
             if from_table and key in os.environ}
    try:
        spice.run(text, folder, corner, name=DECK, minutes=10)
    finally:
        os.environ.update(saved)


def read(path, names):
    wave = spice.read_raw(path)
    missing = [name for name in names if name not in wave]
    if missing:
        raise IbisError(f"{path} lacks {', '.join(missing)}")
    return wave


def simulate(corner, odt_on, folder, points, offset=0.0, from_table=False):
    """Currents into the pin over the sweep, and its capacitance at each bias in points and each frequency."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    deck = blocks.deck(DECK)
    run(blocks.with_stimulus(deck, dc_lines(odt_on, offset)), folder / "dc", corner, from_table)
    wave = read(folder / "dc" / "dc.raw", ("v(pin)", "i(vpin)", "i(vqpad)"))
    pin = np.real(wave["v(pin)"])
    expected = int(round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP)) + 1
    if pin.size != expected or np.any(np.diff(pin) <= 0):
        raise IbisError(f"{folder / 'dc' / 'dc.raw'}: {pin.size} rising sweep points, expected {expected}")

    # Current into the pin, and the part that leaves through the clamps' vddq
    total = -np.real(wave["i(vpin)"])
    power = np.real(wave["i(vqpad)"])

    # Small signal at each bias, from the sweep's nearest solution
    capacitance = []
    frequency = None
    nodes = [name for name in wave if name.startswith("v(") and "#" not in name and name not in ("v(pin)", "v(v-sweep)")]
    for number, bias in enumerate(points):
        nearest = int(np.argmin(np.abs(pin - bias)))
        nodesets = {name[2:-1]: float(np.real(wave[name][nearest])) for name in nodes}
        run(blocks.with_stimulus(deck, ac_lines(odt_on, bias, nodesets)), folder / f"ac_{number}", corner, from_table)
        small = read(folder / f"ac_{number}" / "ac.raw", ("frequency", "i(vpin)"))
        frequency = np.real(small["frequency"])
        if frequency.size != AC_POINTS:
            raise IbisError(f"{folder / f'ac_{number}'}: {frequency.size} frequencies, expected {AC_POINTS}")
        capacitance.append(np.imag(-small["i(vpin)"]) / (2 * np.pi * frequency))
    return Input(pin, total, power, list(points), frequency, np.array(capacitance))


def c_comp(data, middle):
    """Capacitance at the bias numbered middle and C_FREQUENCY."""
    column = int(np.argmin(np.abs(data.frequency - C_FREQUENCY)))
    if abs(data.frequency[column] - C_FREQUENCY) > 1.0:
        raise IbisError(f"the ac sweep does not hold {C_FREQUENCY:g} Hz")
    return float(data.capacitance[middle, column]), middle, column


# Tables

def table_voltages():
    """Table grid from -Vddq to 2 Vddq of the widest column, on the sweep's points."""
    vddq = max(spice.corners()[name].params["vddq"] for _, name in COLUMNS)
    count = int(round(3 * vddq / SWEEP_STEP)) + 1
    return np.round(-vddq + SWEEP_STEP * np.arange(count), 6)


def at_pin(data, pin, current):
    """A current of the sweep at the given pin voltages, which must lie on the sweep."""
    index = np.rint((np.asarray(pin) - SWEEP_START) / SWEEP_STEP).astype(int)
    if index.min() < 0 or index.max() >= data.pin_v.size or np.max(np.abs(data.pin_v[index] - pin)) > 1e-6:
        raise IbisError("table voltages off the sweep's points")
    return current[index]


def clamp_columns(data_by_column, vddq_by_column, voltages):
    """GND and POWER clamp currents at the table voltages, one column a corner.

    A GND clamp row's voltage is the pin voltage; a POWER clamp row's is vddq less the pin
    voltage. Both carry current into the pin.
    """
    ground, power = [], []
    for data, vddq in zip(data_by_column, vddq_by_column):
        ground.append(at_pin(data, voltages, data.ground_a))
        power.append(at_pin(data, np.round(vddq - voltages, 6), data.power_a))
    return np.array(ground), np.array(power)


def relative_error(model, reference, floor):
    return np.abs(model - reference) / np.maximum(np.abs(reference), floor)


def floors(columns):
    return FLOOR_SHARE * np.max(np.abs(columns), axis=1)


def choose_rows(voltages, columns, limit=MAX_ROWS, aim=ROW_AIM):
    """Rows of the grid whose linear interpolation follows every column within aim, or as near
    as limit rows allow: the row at the worst point is added until either holds."""
    chosen = {0, len(voltages) - 1}
    floor = floors(columns)
    while True:
        rows = np.array(sorted(chosen))
        error = np.zeros(len(voltages))
        for column, low in zip(columns, floor):
            fitted = np.interp(voltages, voltages[rows], column[rows])
            error = np.maximum(error, relative_error(fitted, column, low))
        worst = int(np.argmax(error))
        if error[worst] <= aim or len(chosen) >= limit:
            return rows, float(error[worst])
        chosen.add(worst)


# File

def number(value):
    return f"{value: .4e}"


def table_lines(voltages, columns):
    lines = ["| voltage    I(typ)       I(min)       I(max)"]
    for row, volt in enumerate(voltages):
        lines.append(f"  {volt:8.4f}  " + "  ".join(number(column[row]) for column in columns))
    return lines


def ibs_text(views, corners):
    """The IBIS file: one component pin on a selector of the two models."""
    temperatures = "  ".join(f"{corners[name].temp:6.1f}" for _, name in COLUMNS)
    rails = "  ".join(f"{corners[name].params['vddq']:6.3f}" for _, name in COLUMNS)
    lines = ["[IBIS Ver]      7.0",
             f"[File Name]     {FILE_NAME}",
             "[File Rev]      1.0",
             f"[Date]          {date.today().isoformat()}",
             "[Source]        Transistor .dc and .ac of the DQ input (pad_esd, odt, rx) on the ASAP7 BSIM-CMG",
             "                models, written by python3 -m kouread.ibis (make ibis); a generated file.",
             "[Notes]         Typ, min and max are the tt, ss_hot and ff_cold corners. The package is part of",
             "                the channel model, so the package keywords are zero. The 40 ohm termination",
             "                pulls down to ground, so its current is in [GND Clamp]. Vinl and Vinh lie",
             f"                {THRESHOLD_MV:g} mV either side of VREF at mid-swing, the receiver's trained offset limit.",
             "                Both clamp tables span -Vddq to 2 Vddq, so that no simulator extrapolates them.",
             "[Disclaimer]    Pre-layout schematic figures on predictive device models.",
             f"[Component]     {COMPONENT}",
             "[Manufacturer]  kouread",
             "[Package]",
             "| variable  typ      min      max",
             "R_pkg       0        NA       NA",
             "L_pkg       0        NA       NA",
             "C_pkg       0        NA       NA",
             "[Pin]  signal_name  model_name",
             f"1      DQ           {SELECTOR}",
             f"[Model Selector] {SELECTOR}"]
    lines += [f"{name:20s} {label}" for name, _, label in MODELS]
    for view in views:
        caps = "  ".join(f"{value * 1e15:.2f}f" for value in view.c_comp)
        middle = [corners[name].params["vddq"] / 4 for _, name in COLUMNS]
        lines += ["",
                  f"[Model]         {view.name}",
                  "Model_type      Input",
                  "Polarity        Non-Inverting",
                  f"Vinl = {middle[0] - THRESHOLD_MV * 1e-3:.4f}",
                  f"Vinh = {middle[0] + THRESHOLD_MV * 1e-3:.4f}",
                  "| variable  typ      min      max",
                  f"C_comp    {caps}",
                  f"[Temperature Range]  {temperatures}",
                  f"[Voltage Range]      {rails}"]
        if view.odt_on:
            lines += ["[Algorithmic Model]",
                      f"Executable Linux_gcc_64  {ami.LIBRARY}  {ami.MODEL}.ami",
                      "[End Algorithmic Model]"]
        lines += ["[GND Clamp]"] + table_lines(view.ground_v, view.ground_a)
        lines += ["[POWER Clamp]"] + table_lines(view.power_v, view.power_a)
    lines += ["", "[End]"]
    return "\n".join(lines) + "\n"


@dataclass
class View:
    """One model's tables and C_comp, one column a corner."""

    name: str
    odt_on: bool
    c_comp: list
    ground_v: np.ndarray
    ground_a: np.ndarray
    power_v: np.ndarray
    power_a: np.ndarray
    ground_fit: float
    power_fit: float


def build(folder):
    """Simulate every column of both models from the locked corner table and write the file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corners = spice.corners()
    voltages = table_voltages()
    views = []
    for name, odt_on, _ in MODELS:
        data = []
        for column, corner_name in COLUMNS:
            corner = corners[corner_name]
            middle = biases(corner, odt_on)[BIAS_SHARES.index(0.5)]
            data.append(simulate(corner, odt_on, folder / f"{name}_{corner_name}", [middle], from_table=True))
            say(f"{name} {column} ({corner_name}): swept {data[-1].pin_v[0]:.3f} to {data[-1].pin_v[-1]:.3f} V")
        ground, power = clamp_columns(data, [corners[corner].params["vddq"] for _, corner in COLUMNS], voltages)
        ground_rows, ground_fit = choose_rows(voltages, ground)
        power_rows, power_fit = choose_rows(voltages, power)
        caps = [c_comp(item, 0)[0] for item in data]
        views.append(View(name, odt_on, caps, voltages[ground_rows], ground[:, ground_rows], voltages[power_rows],
                          power[:, power_rows], ground_fit, power_fit))
        say(f"{name}: {ground_rows.size} GND clamp rows (worst {100 * ground_fit:.2f} % on the sweep), "
            f"{power_rows.size} POWER clamp rows (worst {100 * power_fit:.2f} %), C_comp "
            + ", ".join(f"{value * 1e15:.2f} fF" for value in caps))
    path = folder / FILE_NAME
    path.write_text(ibs_text(views, corners))
    say(f"wrote {path}")
    return path


# Read back

def read_back(path):
    """Models of the file as pyibis-ami's parser reads them, by name."""
    from pyibisami.ibis.parser import parse_ibis_file

    message, parsed = parse_ibis_file(Path(path).read_text())
    if message != "Success!" or not parsed:
        raise IbisError(f"{path}: pyibisami does not read it: {message}")
    models = parsed.get("models", {})
    missing = [name for name, _, _ in MODELS if name not in models]
    if missing:
        raise IbisError(f"{path}: no model {', '.join(missing)}")
    return models, parsed.get("warnings", [])


def file_current(model, keyword, column):
    """A table of a parsed model as (voltages, currents of the column)."""
    curve = model.iv_data.curves.get(keyword) if model.iv_data else None
    if curve is None:
        raise IbisError(f"the parsed model has no {keyword} table")
    return curve.v, curve.current(column)


def executable(path):
    """The AMI library and parameter file that the terminated model names for this platform, which
    must be those that make ami writes beside the file."""
    models, _ = read_back(path)
    for name, _, _ in MODELS:
        if name != MODELS[0][0] and models[name].is_ami:
            raise IbisError(f"{name} names an AMI model, which only {MODELS[0][0]} carries")
    library, definitions = models[MODELS[0][0]].get_ami_files()
    if (Path(library).name, Path(definitions).name) != (ami.LIBRARY, f"{ami.MODEL}.ami"):
        raise IbisError(f"{MODELS[0][0]} names {library} and {definitions}, not make ami's {ami.LIBRARY} "
                        f"and {ami.MODEL}.ami")
    say(f"{MODELS[0][0]} names {library} and {definitions}")


def file_c_comp(model, column):
    values = model.c_comp
    if not isinstance(values, (list, tuple)) or len(values) != 3 or any(value is None for value in values):
        raise IbisError(f"C_comp reads back as {values!r}, not three numbers")
    return float(values[[name for name, _ in COLUMNS].index(column)])


# Comparison

def iv_error(model, column, vddq, data):
    """Worst error of both clamp tables against the transistor sweep at its own pin voltages,
    inside -vddq to 2 vddq, each against its own floor."""
    inside = (data.pin_v >= -vddq - 1e-9) & (data.pin_v <= 2 * vddq + 1e-9)
    pin = data.pin_v[inside]
    worst = 0.0
    for keyword, table_v, reference in (("gnd_clamp", pin, data.ground_a[inside]),
                                        ("power_clamp", vddq - pin, data.power_a[inside])):
        voltages, currents = file_current(model, keyword, column)
        if table_v.min() < voltages.min() - 1e-9 or table_v.max() > voltages.max() + 1e-9:
            raise IbisError(f"{keyword} spans {voltages.min():g} to {voltages.max():g} V, short of the sweep")
        fitted = np.interp(table_v, voltages, currents)
        floor = FLOOR_SHARE * np.max(np.abs(reference))
        error = relative_error(fitted, reference, floor)
        at = int(np.argmax(error))
        say(f"  {keyword}: worst {100 * error[at]:.2f} % at {pin[at]:.4f} V on the pin "
            f"({fitted[at] * 1e3:.5f} mA in the file, {reference[at] * 1e3:.5f} mA on transistors)")
        worst = max(worst, float(error[at]))
    return worst


def cin_error(model, column, data):
    """Worst C_comp error over the judged biases and frequencies, the extraction point left out."""
    value = file_c_comp(model, column)
    _, middle, at = c_comp(data, BIAS_SHARES.index(0.5))
    mask = np.ones(data.capacitance.shape, dtype=bool)
    mask[middle, at] = False
    error = np.abs(value - data.capacitance) / np.abs(data.capacitance)
    error[~mask] = 0.0
    bias, frequency = np.unravel_index(int(np.argmax(error)), error.shape)
    say(f"  C_comp {value * 1e15:.2f} fF: worst {100 * error[bias, frequency]:.2f} % against "
        f"{data.capacitance[bias, frequency] * 1e15:.2f} fF at {data.biases[bias]:.4f} V and "
        f"{data.frequency[frequency] / 1e9:g} GHz")
    return float(error.max())


def judge(path, corner, folder):
    """Errors of the file's column for this corner against transistors run at points off its tables."""
    columns = {name: column for column, name in COLUMNS}
    if corner.name not in columns:
        raise IbisError(f"no IBIS column for corner {corner.name}; the columns are "
                        + ", ".join(f"{column} ({name})" for column, name in COLUMNS))
    column = columns[corner.name]
    models, warnings = read_back(path)
    for warning in warnings:
        say(f"pyibisami: {warning}")
    cin, iv = 0.0, 0.0
    for name, odt_on, _ in MODELS:
        # Half a sweep step off the grid that built the tables
        data = simulate(corner, odt_on, Path(folder) / f"judge_{name}", biases(corner, odt_on), offset=SWEEP_STEP / 2)
        say(f"{name} {column} ({corner.name}):")
        iv = max(iv, iv_error(models[name], column, corner.params["vddq"], data))
        cin = max(cin, cin_error(models[name], column, data))
    return {"cin_error_pct": 100 * cin, "iv_error_pct": 100 * iv}


def main(argv=None):
    from . import bench

    parser = argparse.ArgumentParser(prog="python3 -m kouread.ibis",
                                     description="IBIS file of the DQ input from transistors, read back and judged")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--folder")
    arguments = parser.parse_args(argv)
    corner = bench.corner_of(arguments)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "ibis")
    started = blocks.cpu_seconds()
    wall = time.monotonic()
    try:
        path = build(folder)
        values = judge(path, corner, folder)
        executable(path)
        ami.build(folder)
        values.update(ami.eye_width_figures(corner.name, folder))
    except (IbisError, ami.AmiError, sets.SetError, blocks.BlockError, spice.SimulationError, ValueError, OSError) as error:
        print(f"ibis: failed: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}", flush=True)
    print(f"cpu_minutes_total = {(blocks.cpu_seconds() - started) / 60:.3f}")
    say(f"wall time {(time.monotonic() - wall) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
