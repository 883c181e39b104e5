"""Lane measurements."""

import numpy as np

DIRECTIONS = ("rise", "fall", "both")


def _series(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _number(name, value):
    number = float(value)
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def _record(time, value, value_name="value"):
    time = _series("time", time)
    value = _series(value_name, value)
    if time.size != value.size:
        raise ValueError(f"time has {time.size} points but {value_name} has {value.size}")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must hold at least two strictly increasing points")
    return time, value


def _bits(name, values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array of bits")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.uint8)


def crossings(time, value, level, direction="both"):
    """Linearly interpolated times at which value crosses level, empty when it never does."""
    time, value = _record(time, value)
    level = _number("level", level)
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, got {direction!r}")

    # Find sample pairs that straddle the level
    high = value >= level
    rising = ~high[:-1] & high[1:]
    falling = high[:-1] & ~high[1:]
    pick = {"rise": rising, "fall": falling, "both": rising | falling}[direction]
    index = np.flatnonzero(pick)

    # Interpolate inside each pair
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_at(time, value, instants):
    """Value linearly interpolated at each instant."""
    time, value = _record(time, value)
    instants = _series("instants", np.atleast_1d(instants))
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(f"instants span {instants.min():.6g} to {instants.max():.6g} s, outside the record {time[0]:.6g} to {time[-1]:.6g} s")
    return np.interp(instants, time, value)


def words_at_strobe(time, strobe, level, bit_waves):
    """One row per rising strobe crossing, one column per bit wave, 1 where the bit is above level."""
    edges = crossings(time, strobe, level, "rise")
    if edges.size == 0:
        raise ValueError("the strobe never rises through the level")
    if len(bit_waves) == 0:
        raise ValueError("no bit waves given")

    # Sample every bit at every strobe edge
    columns = [sample_at(time, wave, edges) > level for wave in bit_waves]
    return np.column_stack(columns).astype(np.uint8)


def compare_bits(sent, received, max_shift=8):
    """Bit errors of received against sent at the best shift, as (errors, compared, shift).

    Received bit j is compared with sent bit j + shift. A sent bit with no
    received counterpart counts as an error, a received bit with no sent
    counterpart is ignored, and a tie goes to the smaller shift.
    """
    sent = _bits("sent", sent)
    received = _bits("received", received)
    if isinstance(max_shift, bool) or not isinstance(max_shift, (int, np.integer)) or max_shift < 0:
        raise ValueError(f"max_shift must be a non-negative integer, got {max_shift!r}")

    # Count errors at every shift
    results = []
    for shift in range(-max_shift, max_shift + 1):
        first = max(0, -shift)
        last = min(received.size, sent.size - shift)
        overlap = max(0, last - first)
        wrong = int(np.count_nonzero(received[first:first + overlap] != sent[first + shift:first + shift + overlap]))
        results.append((wrong + sent.size - overlap, abs(shift), shift))

    # Keep the best shift
    errors, _, shift = min(results)
    return errors, int(sent.size), shift


def sampling_margins(data_crossings, strobe_edges, setup, hold):
    """Setup and hold margins of every strobe edge, as (worst setup, worst hold, setup array, hold array).

    A side with no data crossing beyond the edge is NaN in its array and does
    not count for the worst.
    """
    data = _series("data_crossings", data_crossings)
    edges = _series("strobe_edges", strobe_edges)
    setup = _number("setup", setup)
    hold = _number("hold", hold)
    if np.any(np.diff(data) <= 0):
        raise ValueError("data crossings must be strictly increasing")

    # Count a crossing that falls exactly on an edge against both sides
    before = np.searchsorted(data, edges, side="right") - 1
    after = np.searchsorted(data, edges, side="left")
    has_before = before >= 0
    has_after = after < data.size

    # Subtract the sampler's own window
    setup_side = np.full(edges.size, np.nan)
    hold_side = np.full(edges.size, np.nan)
    setup_side[has_before] = edges[has_before] - data[before[has_before]] - setup
    hold_side[has_after] = data[after[has_after]] - edges[has_after] - hold
    if not has_before.any() or not has_after.any():
        raise ValueError("no strobe edge has data crossings on both sides somewhere in the record")
    return float(np.nanmin(setup_side)), float(np.nanmin(hold_side)), setup_side, hold_side


def eye_height(time, pad, instants, bits, vref):
    """Twice the smaller of (lowest one - vref) and (vref - highest zero), negative when closed."""
    values = sample_at(time, pad, instants)
    bits = _bits("bits", bits)
    vref = _number("vref", vref)
    if bits.size != values.size:
        raise ValueError(f"{bits.size} bits for {values.size} instants")
    ones = values[bits == 1]
    zeros = values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("eye height needs both ones and zeros")
    return 2.0 * min(ones.min() - vref, vref - zeros.max())


def average_power(time, voltage, current, start, stop):
    """Mean of -voltage * current over start to stop.

    The current is a source's branch current as ngspice reports it, which is
    negative while the source delivers power, so the power drawn from a supply
    comes out positive.
    """
    time, voltage = _record(time, voltage, "voltage")
    _, current = _record(time, current, "current")
    start = _number("start", start)
    stop = _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is empty or outside the record {time[0]:.6g} to {time[-1]:.6g} s")

    # Cut the window, with its ends interpolated
    power = -voltage * current
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_power = np.interp(window_time, time, power)

    # Integrate by trapezoids
    energy = np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time))
    return float(energy / (stop - start))


def energy_per_bit(power_watts, bit_rate):
    """Energy of one bit in joules."""
    power_watts = _number("power_watts", power_watts)
    bit_rate = _number("bit_rate", bit_rate)
    if bit_rate <= 0:
        raise ValueError(f"bit rate must be positive, got {bit_rate!r}")
    return power_watts / bit_rate


def window_power(time, supplies, windows):
    """Power drawn from several supplies, averaged over a set of windows.

    supplies holds (voltage, current, share) per supply, each current a source's branch current as
    average_power takes it and share the fraction charged to this slice. Each window counts by its
    length, so the result is the total energy inside the windows over their total length.
    """
    if len(supplies) == 0:
        raise ValueError("no supplies given")
    if len(windows) == 0:
        raise ValueError("no windows given")
    energy, span = 0.0, 0.0
    for start, stop in windows:
        start, stop = _number("start", start), _number("stop", stop)
        for voltage, current, share in supplies:
            share = _number("share", share)
            if share < 0:
                raise ValueError(f"a supply's share must not be negative, got {share!r}")
            energy += share * average_power(time, voltage, current, start, stop) * (stop - start)
        span += stop - start
    return energy / span


def margin_error_pct(model, transistor):
    """|model - transistor| / transistor in percent, each margin the worse of its (setup, hold) pair."""
    if len(model) != 2 or len(transistor) != 2:
        raise ValueError("margins come as (setup, hold) pairs")
    model_worst = min(_number("model margin", value) for value in model)
    transistor_worst = min(_number("transistor margin", value) for value in transistor)
    if transistor_worst <= 0:
        raise ValueError(f"the transistor margin {transistor_worst:g} is not positive, so no relative error exists")
    return abs(model_worst - transistor_worst) / transistor_worst * 100.0
