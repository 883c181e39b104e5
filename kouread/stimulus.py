"""Read-burst stimulus."""

from dataclasses import dataclass

import numpy as np

from kouread.prbs import prbs7, prbs_bits

UI = 62.5e-12
STROBE_PERIOD = 125e-12
CLOCK_PERIOD = 2e-9
BURST_LENGTH = 32
PREAMBLE = 4 * STROBE_PERIOD
POSTAMBLE = STROBE_PERIOD
BURST_SPACING = 3 * CLOCK_PERIOD
REQUEST_WIDTH = 2 * CLOCK_PERIOD
POWER_UP_RESET = 1e-9

AGGRESSOR_SEED = 1

# Times closer than this are taken as equal
TOLERANCE = 1e-15


@dataclass(frozen=True, eq=False)
class Burst:
    index: int
    request: float
    preamble_start: float
    data_start: float
    data_end: float
    postamble_end: float
    bits: np.ndarray


@dataclass(frozen=True, eq=False)
class Schedule:
    bursts: tuple
    bits: np.ndarray

    @property
    def stop(self):
        """End of the run, one burst spacing after the last request."""
        return self.bursts[-1].request + BURST_SPACING


def _on_grid(time, period):
    return abs(time / period - round(time / period)) * period < TOLERANCE


def schedule(bursts=4, first_request=2e-9, latency=1e-9):
    """Four BL32 reads by default, one every 6 ns, with PRBS7 running on across bursts."""
    if isinstance(bursts, bool) or not isinstance(bursts, (int, np.integer)) or bursts < 1:
        raise ValueError(f"burst count must be a positive integer, got {bursts!r}")
    if not np.isfinite(first_request) or not _on_grid(first_request, CLOCK_PERIOD) or first_request < POWER_UP_RESET:
        raise ValueError(f"first request {first_request!r} s must fall on the {CLOCK_PERIOD:g} s grid after power-up reset")
    if not np.isfinite(latency) or latency < 0:
        raise ValueError(f"latency must be finite and non-negative, got {latency!r}")

    # Check that each burst ends before the next read is requested
    burst_end = latency + PREAMBLE + BURST_LENGTH * UI + POSTAMBLE
    if burst_end > BURST_SPACING - TOLERANCE:
        raise ValueError(f"latency {latency:g} s runs each burst into the next read")

    # Lay out every burst
    bits = prbs7(BURST_LENGTH * bursts)
    layout = []
    for index in range(bursts):
        request = first_request + index * BURST_SPACING
        preamble_start = request + latency
        data_start = preamble_start + PREAMBLE
        data_end = data_start + BURST_LENGTH * UI
        burst_bits = bits[index * BURST_LENGTH:(index + 1) * BURST_LENGTH]
        layout.append(Burst(index, request, preamble_start, data_start, data_end, data_end + POSTAMBLE, burst_bits))
    return Schedule(tuple(layout), bits)


def pwl(edges, levels, rise):
    """ngspice PWL pairs starting at levels[0], moving to levels[k + 1] at edges[k].

    Each edge is a linear ramp of rise seconds centred on its time, so the
    mid-level crossing falls exactly on the edge.
    """
    edges = np.asarray(edges, dtype=float).reshape(-1)
    levels = np.asarray(levels, dtype=float).reshape(-1)
    rise = float(rise)
    if levels.size != edges.size + 1:
        raise ValueError(f"{edges.size} edges need {edges.size + 1} levels, got {levels.size}")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(levels)) and np.isfinite(rise)) or rise <= 0:
        raise ValueError("edges, levels and a positive rise time must all be finite")
    if edges.size and edges[0] - rise / 2 <= 0:
        raise ValueError(f"first edge at {edges[0]:.6g} s starts its ramp before t = 0")
    if np.any(np.diff(edges) < rise - TOLERANCE):
        raise ValueError(f"edges closer than the rise time {rise:g} s")

    # Put a point at each end of every ramp
    points = [(0.0, levels[0])]
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        if edge - rise / 2 > points[-1][0] + TOLERANCE:
            points.append((edge - rise / 2, before))
        points.append((edge + rise / 2, after))
    return " ".join(f"{time:.12g} {level:.9g}" for time, level in points)


def _changes(times, values, start_value):
    """Edges and levels of a stepped waveform, leaving out steps that change nothing."""
    edges, levels = [], [start_value]
    for time, value in zip(times, values):
        if value != levels[-1]:
            edges.append(time)
            levels.append(value)
    return edges, levels


def lane_sources(schedule, vdd, rise=10e-12, aggressor_order=9):
    """PWL pairs of the DRAM predriver inputs and the lane controls, all at 0 or vdd."""
    if not isinstance(schedule, Schedule) or not schedule.bursts:
        raise ValueError("lane sources need a schedule with at least one burst")
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd!r}")
    if not np.isfinite(rise) or not 0 < rise < UI:
        raise ValueError(f"rise time must lie between 0 and one UI, got {rise!r}")
    bursts = schedule.bursts
    stop = schedule.stop

    # Step DQ through each burst, then drop it as the driver lets go
    times, values = [], []
    for burst in bursts:
        times += list(burst.data_start + UI * np.arange(BURST_LENGTH)) + [burst.postamble_end]
        values += list(burst.bits) + [0]
    dq_in = _changes(times, values, 0)

    # Enable the drivers from preamble start to postamble end
    times = [t for burst in bursts for t in (burst.preamble_start, burst.postamble_end)]
    enable = _changes(times, [1, 0] * len(bursts), 0)

    # Toggle the strobe once per UI, low in the preamble and postamble
    times, true_values, complement_values = [], [], []
    for burst in bursts:
        times += [burst.preamble_start] + list(burst.data_start + UI * np.arange(BURST_LENGTH)) + [burst.postamble_end]
        true_values += [0] + [1, 0] * (BURST_LENGTH // 2) + [0]
        complement_values += [1] + [0, 1] * (BURST_LENGTH // 2) + [0]
    dqs_t_in = _changes(times, true_values, 0)
    dqs_c_in = _changes(times, complement_values, 0)

    # Run the aggressor on the DQ bit grid for the whole run
    first = int(np.ceil((rise - bursts[0].data_start) / UI))
    last = int(np.floor((stop - rise - bursts[0].data_start) / UI))
    times = bursts[0].data_start + UI * np.arange(first, last + 1)
    aggressor = prbs_bits(times.size + 1, aggressor_order, AGGRESSOR_SEED)
    agg_in = _changes(times, aggressor[1:], aggressor[0])

    # Request each read for two clock periods
    times = [t for burst in bursts for t in (burst.request, burst.request + REQUEST_WIDTH)]
    gate_req = _changes(times, [1, 0] * len(bursts), 0)

    # Reset at power-up only, since the falling gate_en clears the gate after every burst
    rst = _changes([POWER_UP_RESET], [0], 1)

    # Scale to the rail
    waves = {
        "dq_in": dq_in,
        "dq_oe": enable,
        "dqs_t_in": dqs_t_in,
        "dqs_c_in": dqs_c_in,
        "dqs_oe": enable,
        "agg_in": agg_in,
        "agg_oe": ([], [1]),
        "gate_req": gate_req,
        "rst": rst,
    }
    return {name: pwl(edges, vdd * np.asarray(levels, dtype=float), rise) for name, (edges, levels) in waves.items()}
