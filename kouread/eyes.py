"""Eye plots of a lane run."""

import argparse
from pathlib import Path

import numpy as np

from . import lane, spice

UI = lane.UI


def folded(time, value, instants, span=2 * UI, points=200):
    """Traces of value over span, centred on each instant, on a common time grid."""
    grid = np.linspace(-span / 2, span / 2, points)
    traces = [np.interp(instant + grid, time, value) for instant in instants if time[0] <= instant - span / 2 and instant + span / 2 <= time[-1]]
    if not traces:
        raise ValueError("no sampling instant has a whole span of waveform around it")
    return grid, np.array(traces)


def plot(folder, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = lane.load_run(folder)
    wave = run.wave
    time = wave["time"]
    edges = lane.strobe_edges(run)
    instants, _ = lane.sampling_instants(run, edges)
    delay = lane.path_delay(run)

    # Fold the pad and the sampler input on the sampling instants
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=80)
    grid, traces = folded(time, wave["v(pad_dq)"], instants - delay)
    axes[0].plot(grid * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.5, alpha=0.4)
    axes[0].axhline(lane.vref_level(run) * 1e3, color="tab:red", linewidth=1)
    axes[0].set(title="DQ pad", xlabel="time from sampling instant (ps)", ylabel="mV")
    grid, traces = folded(time, wave["v(dq_s)"] - wave["v(dq_sb)"], instants)
    axes[1].plot(grid * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.5, alpha=0.4)
    axes[1].axvline(0, color="tab:red", linewidth=1)
    axes[1].set(title="sampler input (out - outb)", xlabel="time from strobe edge (ps)", ylabel="mV")
    figure.tight_layout()
    figure.savefig(output)
    print(f"eyes: wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the pad and sampler eyes of a lane run")
    parser.add_argument("folder", help="run folder of the lane bench, holding lane.raw and lane_timing.json")
    parser.add_argument("--output", default=str(spice.ROOT / "doc" / "plots" / "eye_tt.png"))
    arguments = parser.parse_args(argv)
    plot(Path(arguments.folder), arguments.output)


if __name__ == "__main__":
    main()
