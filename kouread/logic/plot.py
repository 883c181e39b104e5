"""Training plot from the trials the bench recorded."""

from pathlib import Path

import numpy as np

from ..model.link import DQ_COUNT
from .harness import HarnessError

VOTE = 5


def trials_of(records):
    """Group gate records into trials: consecutive records of one step with the same codes.

    Each trial has its step, codes, coarse cycle, read count and per-DQ pass (every read matched).
    """
    trials = []
    for record in records:
        key = (record["step"], record["coarse"], _codes_key(record["codes"]))
        if trials and trials[-1]["key"] == key:
            trial = trials[-1]
            trial["reads"] += 1
            trial["pass"] = [a and b for a, b in zip(trial["pass"], record["match"])]
            continue
        trials.append({"key": key, "step": record["step"], "coarse": record["coarse"], "codes": record["codes"],
                       "reads": 1, "pass": list(record["match"])})
    return trials


def _codes_key(codes):
    return (codes["strobe"], codes["gate"], tuple(codes["vref"]), tuple(codes["deskew"]))


def gate_map(trials, coarse_cycles):
    """Byte vote over coarse cycle and gate code: 1 pass, 0 fail, nan not tried."""
    grid = np.full((len(coarse_cycles), 16), np.nan)
    for trial in trials:
        if trial["step"] != 3 or trial["coarse"] not in coarse_cycles:
            continue
        grid[coarse_cycles.index(trial["coarse"]), trial["codes"]["gate"]] = float(sum(trial["pass"]) >= VOTE)
    return grid


def vref_ranges(trials, step):
    """First and last passing VREF code of each DQ at each strobe point of one VREF search."""
    points = {}
    for trial in trials:
        if trial["step"] != step:
            continue
        strobe = trial["codes"]["strobe"]
        table = points.setdefault(strobe, np.zeros((64, DQ_COUNT), dtype=bool))
        table[trial["codes"]["vref"][0]] = trial["pass"]
    ranges = {}
    for strobe, table in sorted(points.items()):
        ranges[strobe] = []
        for dq in range(DQ_COUNT):
            passing = np.flatnonzero(table[:, dq])
            ranges[strobe].append(None if not passing.size else (int(passing[0]), int(passing[-1])))
    return ranges


def search_points(trials, step):
    """Strobe points of one VREF search in the order swept, a point for each run of trials at one
    strobe code. A try that met a clipped range at VREF code 0 holds one trial at that point."""
    points = []
    for trial in trials:
        if trial["step"] != step:
            continue
        if not points or points[-1] != trial["codes"]["strobe"]:
            points.append(trial["codes"]["strobe"])
    return points


def strobe_sweeps(trials):
    """Pass over strobe code per DQ in the strobe step's first and last sweeps (before and after deskew)."""
    step = [trial for trial in trials if trial["step"] == 7]
    sweeps = []
    run = []
    for trial in step:
        code = trial["codes"]["strobe"]
        if run and code != run[-1]["codes"]["strobe"] + 1:
            if len(run) == 128:
                sweeps.append(run)
            run = []
        if run or code == 0:
            run.append(trial)
    if len(run) == 128:
        sweeps.append(run)
    if len(sweeps) < 2:
        raise HarnessError(f"the strobe step holds {len(sweeps)} whole sweeps, not two")
    tables = []
    for sweep in (sweeps[0], sweeps[-1]):
        tables.append(np.array([trial["pass"] for trial in sweep], dtype=float).T)
    return tables


def training_plot(result, path):
    """Gate window, VREF ranges and strobe sweeps of a training run, with the trained codes."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import ListedColormap

    records = result.get("trials")
    trained = result.get("trained")
    if not records or not trained:
        raise HarnessError("the result holds no trials or trained codes")
    trials = trials_of(records)
    colours = ListedColormap(["#d9534f", "#5cb85c"])

    figure = plt.figure(figsize=(10, 7.6), dpi=72)
    grid = figure.add_gridspec(2, 6, height_ratios=[1, 1.3])

    # Gate window
    axis = figure.add_subplot(grid[0, 0:2])
    coarse_cycles = sorted({trial["coarse"] for trial in trials if trial["step"] == 3})
    table = gate_map(trials, coarse_cycles)
    axis.imshow(np.ma.masked_invalid(table), cmap=colours, vmin=0, vmax=1, aspect="auto",
                extent=(-0.5, 15.5, len(coarse_cycles) - 0.5, -0.5))
    axis.set_yticks(range(len(coarse_cycles)), [str(cycle) for cycle in coarse_cycles])
    if trained["coarse"] in coarse_cycles:
        axis.plot(trained["gate_code"], coarse_cycles.index(trained["coarse"]), "k*", markersize=12)
    axis.set_xlabel("gate code")
    axis.set_ylabel("coarse cycle (gate_req after rd_cmd)")
    axis.set_title("gate window, byte vote", fontsize=10)

    # VREF ranges of the two searches
    for column, (step, title) in enumerate(((6, "first VREF search"), (8, "second VREF search")), start=1):
        axis = figure.add_subplot(grid[0, 2 * column:2 * column + 2])
        ranges = vref_ranges(trials, step)
        points = search_points(trials, step)
        last = sorted(points[-2:])
        earlier = sorted(set(points[:-2]) - set(last))
        for strobe in earlier:
            label = f"earlier points {', '.join(str(point) for point in earlier)}" if strobe == earlier[0] else None
            shift = -0.1 if strobe < last[0] else 0.1
            for dq, found in enumerate(ranges[strobe]):
                if found is not None:
                    axis.plot([found[0], found[1]], [dq + shift] * 2, lw=1, color="0.6", label=label)
                    label = None
        for side, strobe in enumerate(last):
            label = f"strobe {strobe}"
            for dq, found in enumerate(ranges[strobe]):
                if found is not None:
                    axis.plot([found[0], found[1]], [dq + (0.25 if side else -0.25)] * 2, lw=3, color=f"C{side}",
                              label=label)
                    label = None
        if step == 8:
            axis.plot(trained["vref"], range(DQ_COUNT), "k*", markersize=9, label="trained")
        axis.set_xlim(-1, 64)
        axis.set_yticks(range(DQ_COUNT))
        axis.invert_yaxis()
        axis.set_xlabel("VREF code")
        axis.set_ylabel("DQ")
        axis.set_title(f"{title}, pass range", fontsize=10)
        handles, labels = axis.get_legend_handles_labels()
        axis.legend(handles, labels, fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.22), ncol=2,
                    frameon=False)

    # Strobe sweeps before and after deskew
    before, after = strobe_sweeps(trials)
    for column, (table, title) in enumerate(((before, "strobe sweep before deskew"),
                                             (after, "strobe sweep after deskew"))):
        axis = figure.add_subplot(grid[1, 3 * column:3 * column + 3])
        axis.imshow(table, cmap=colours, vmin=0, vmax=1, aspect="auto", interpolation="nearest",
                    extent=(-0.5, 127.5, DQ_COUNT - 0.5, -0.5))
        axis.set_yticks(range(DQ_COUNT),
                        [f"{dq} (deskew {trained['deskew'][dq]})" if column else str(dq) for dq in range(DQ_COUNT)])
        axis.axvline(trained["strobe"], color="k", lw=2, label=f"trained {trained['strobe']}")
        axis.set_xlabel("strobe code")
        axis.set_ylabel("DQ")
        axis.set_title(title, fontsize=10)
        axis.legend(fontsize=7, loc="lower right")

    figure.suptitle(f"{result.get('title', 'training on the model')}; green pass, red fail", fontsize=10)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=72)
    plt.close(figure)
    return path
