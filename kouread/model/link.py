"""Bit-by-bit link model."""

import dataclasses
from dataclasses import dataclass, field

import numpy as np

from .. import measure

UI_PS = 62.5
STROBE_PERIOD_PS = 2 * UI_PS
PREAMBLE_PS = 4 * STROBE_PERIOD_PS
POSTAMBLE_PS = STROBE_PERIOD_PS
BURST_CYCLES = 16
DQ_COUNT = 8

# Slices on the first tap of each tee of the clock route, DQ0 being the far slice
NEAR_SLICES = (1, 2, 5, 6)
WORD_BITS = 8
TOP_CODE = {"strobe": 127, "gate": 15, "vref": 63, "deskew": 31}

# Model time grid: 125 points a UI, so every bit launch falls on a grid point
GRID_POINTS = 125
GRID_PS = UI_PS / GRID_POINTS

# Strobe at the gate input outside the read: idle before the arm, and after the
# postamble while a gate left open could still pass edges
IDLE_LEAD_PS = 4 * UI_PS
IDLE_TAIL_PS = 8 * UI_PS

# Toggling idle: intervals uniform in this range
TOGGLE_MIN_PS = UI_PS / 2
TOGGLE_MAX_PS = 3 * UI_PS / 2

CACHE_SIZE = 128


@dataclass(frozen=True)
class Codes:
    strobe: int
    gate: int
    vref: tuple
    deskew: tuple

    def __post_init__(self):
        for name in ("strobe", "gate"):
            _check_code(name, getattr(self, name))
            object.__setattr__(self, name, int(getattr(self, name)))
        for name in ("vref", "deskew"):
            values = tuple(getattr(self, name))
            if len(values) != DQ_COUNT:
                raise ValueError(f"{name} needs {DQ_COUNT} codes, got {len(values)}")
            for value in values:
                _check_code(name, value)
            object.__setattr__(self, name, tuple(int(value) for value in values))

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


def _check_code(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= TOP_CODE[name]:
        raise ValueError(f"{name} code must be an integer 0 to {TOP_CODE[name]}, got {value!r}")


@dataclass
class Word:
    q_ps: float
    wstb_rise_ps: float
    wstb_fall_ps: float
    fw: int
    q: tuple
    fw_ps: float = None


@dataclass
class Burst:
    words: list
    open_ps: float
    gate_en_rise_ps: float
    gate_en_fall_ps: float
    close_ps: float
    close_cause: str
    edges_ps: np.ndarray
    falling: np.ndarray
    bits: np.ndarray

    def received(self):
        """Bits of the words in order, one row per DQ."""
        if not self.words:
            return np.zeros((DQ_COUNT, 0), dtype=np.uint8)
        rows = [[(word.q[dq] >> bit) & 1 for word in self.words for bit in range(WORD_BITS)] for dq in range(DQ_COUNT)]
        return np.array(rows, dtype=np.uint8)


@dataclass
class Margins:
    setup_ps: float
    hold_ps: float
    setup_per_dq: np.ndarray
    hold_per_dq: np.ndarray
    eye_height_mv: float
    eye_per_dq: np.ndarray
    path_delay_ps: np.ndarray
    setup_sides: list = field(repr=False)
    hold_sides: list = field(repr=False)
    edges_ps: np.ndarray = field(repr=False)


@dataclass
class _State:
    gate_en_high: bool = False
    open: bool = False
    falls: int = 0
    words: int = 0
    pending: list = field(default_factory=list)


# Tables and waveform steps

def table(codes, values, code):
    """Linear interpolation between listed codes, extrapolated from the last two above the last."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if code > codes[-1]:
        slope = (values[-1] - values[-2]) / (codes[-1] - codes[-2])
        return float(values[-1] + slope * (code - codes[-1]))
    return float(np.interp(code, codes, values))


def resample(samples, dt_ps, start_ps, grid_ps, length):
    """Samples on their own time base (start_ps + k dt_ps) at grid times m grid_ps, zero outside."""
    times = start_ps + dt_ps * np.arange(len(samples))
    return np.interp(grid_ps * np.arange(length), times, samples, left=0.0, right=0.0)


def step_on_grid(step, dt_ps, grid_ps):
    """CTLE step response on the model grid, held at its last value."""
    length = int(np.ceil(len(step) * dt_ps / grid_ps)) + 1
    times = dt_ps * np.arange(len(step))
    return np.interp(grid_ps * np.arange(length), times, step, left=0.0, right=step[-1])


def ctle_impulse(step):
    """Impulse response whose running sum is the step response."""
    return np.diff(np.asarray(step, dtype=float), prepend=0.0)


def ui_blocks(pulse):
    """A pulse on the grid cut into one row per UI."""
    rows = int(np.ceil(len(pulse) / GRID_POINTS))
    padded = np.zeros(rows * GRID_POINTS)
    padded[:len(pulse)] = pulse
    return padded.reshape(rows, GRID_POINTS)


def superpose(bits, blocks):
    """Sum of bit[j] * pulse(t - j UI) on the grid, one row per line, from the first launch on."""
    bits = np.atleast_2d(np.asarray(bits, dtype=float))
    length = blocks.shape[0]
    padded = np.pad(bits, ((0, 0), (length - 1, length - 1)))
    windows = np.lib.stride_tricks.sliding_window_view(padded, length, axis=1)[..., ::-1]
    return (windows @ blocks).reshape(bits.shape[0], -1)


def first_rise(wave, level):
    """Grid time of the first upward crossing of level, linearly interpolated."""
    above = np.flatnonzero(wave >= level)
    if not above.size or above[0] == 0:
        raise ValueError("the reference step never rises through mid-swing")
    index = above[0]
    fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
    return (index - 1 + fraction) * GRID_PS


def level_crossings(wave, level, start_ps):
    """Crossing times of level in each row, and each row's level before the first; the rows start
    and end at zero outside the grid."""
    offset = np.pad(wave, ((0, 0), (1, 1))) - np.asarray(level, dtype=float)[:, None]
    high = offset >= 0
    rows, index = np.nonzero(high[:, 1:] != high[:, :-1])
    fraction = offset[rows, index] / (offset[rows, index] - offset[rows, index + 1])
    times = start_ps + (index - 1 + fraction) * GRID_PS
    return [times[rows == row] for row in range(wave.shape[0])], high[:, 0].astype(np.uint8)


def decide(crossings, initial, edges, setup_ps, hold_ps):
    """Bit taken at each edge from the data crossings at the sampler pins.

    A crossing inside [edge - setup, edge + hold] leaves the decision unsettled, and the sampler
    takes the bit on the far side of that crossing from the edge: a crossing at or before the
    edge leaves the earlier bit, one after it lets the later bit through, so either violation
    gives the neighbouring bit. A strobe a whole bit off can then pass only where every crossing
    of the burst falls within the hold time of its edge, which a channel with ISI never gives.
    """
    before = np.searchsorted(crossings, edges - setup_ps, side="left")
    through = np.searchsorted(crossings, edges + hold_ps, side="right")
    unsettled = through > before
    first = crossings[np.minimum(before, len(crossings) - 1)] if len(crossings) else edges
    later = unsettled & (first > edges)
    return (initial ^ ((before + later) & 1)).astype(np.uint8)


class Link:
    """Eight DQ and the strobe path of one corner, built from its parameter set."""

    def __init__(self, params, skew_ps=None, offset_mv=None, stuck=None, jitter_ps=0.0, noise_mv=0.0, seed=1):
        self.params = params
        self.skew_ps = self._per_dq("skew_ps", skew_ps)
        self.offset_mv = self._per_dq("offset_mv", offset_mv)
        self.stuck = [None] * DQ_COUNT if stuck is None else list(stuck)
        if len(self.stuck) != DQ_COUNT or any(value not in (None, 0, 1) for value in self.stuck):
            raise ValueError(f"stuck needs {DQ_COUNT} values of None, 0 or 1")
        self.jitter_ps = self._sigma("jitter_ps", jitter_ps)
        self.noise_mv = self._sigma("noise_mv", noise_mv)
        self.seed = seed
        self.rng = np.random.default_rng(seed)
        self.state = _State()
        self._cache = {}

        # Put pad and FEXT pulses on the grid, then through the CTLE
        channel, rx = params.channel, params.rx
        length = int(np.ceil((len(channel.pulse_mv) * channel.dt_ps) / GRID_PS)) + 1
        pad = resample(channel.pulse_mv, channel.dt_ps, 0.0, GRID_PS, length)
        length = int(np.ceil((len(channel.fext_mv) * channel.dt_ps) / GRID_PS)) + 1
        fext = resample(channel.fext_mv, channel.dt_ps, 0.0, GRID_PS, length)
        impulse = ctle_impulse(step_on_grid(rx.step, rx.dt_ps, GRID_PS))
        self.start_ps = float(channel.start_ps)
        self.pad_blocks = ui_blocks(pad)
        self.fext_blocks = ui_blocks(fext)
        self.rx_blocks = ui_blocks(np.convolve(pad, impulse))
        self.rx_fext_blocks = ui_blocks(np.convolve(fext, impulse))

        # Find the ISI-free mid-swing crossing at the pad and at the CTLE output
        run = np.ones((1, self.rx_blocks.shape[0] + 2))
        pad_step = superpose(run, self.pad_blocks)[0]
        rx_step = superpose(run, self.rx_blocks)[0]
        plateau = (run.shape[1] - 1) * GRID_POINTS
        middle = pad_step[plateau:plateau + GRID_POINTS].mean() / 2
        self.pad_reference_ps = self.start_ps + first_rise(pad_step, middle)
        rx_reference_ps = self.start_ps + first_rise(rx_step, middle)

        # Place the sampler data pins and the strobe edges from the chained run
        chained = params.chained
        self.rx_to_sampler_ps = chained.dq_pad_to_sampler_ps - (rx_reference_ps - self.pad_reference_ps)
        self.clock_lag_ps = self.pad_reference_ps + chained.dq_pad_to_sampler_ps + chained.code0_offset_ps
        self.gate_lag_ps = self.clock_lag_ps - chained.dqs_pad_to_clk_ps + chained.dqs_pad_to_gate_ps
        self.gate_to_clock_ps = chained.dqs_pad_to_clk_ps - chained.dqs_pad_to_gate_ps
        self.placement_error_ps = channel.dqs_delay_ps + chained.dqs_pad_to_clk_ps - self.clock_lag_ps

        # The chained run times the far slice (DQ0); the first slice of each tee sees its clock earlier
        self.clock_early_ps = np.array([chained.far_slice_lag_ps if dq in NEAR_SLICES else 0.0 for dq in range(DQ_COUNT)])

    @staticmethod
    def _per_dq(name, values):
        array = np.zeros(DQ_COUNT) if values is None else np.asarray(values, dtype=float)
        if array.shape != (DQ_COUNT,) or not np.all(np.isfinite(array)):
            raise ValueError(f"{name} needs {DQ_COUNT} finite values")
        return array

    @staticmethod
    def _sigma(name, value):
        value = float(value)
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} must be finite and not negative, got {value!r}")
        return value

    # Code tables

    def strobe_shift_ps(self, code):
        strobe = self.params.strobe
        return table(strobe.codes, strobe.delay_ps, code) - table(strobe.codes, strobe.delay_ps, 0)

    def deskew_shift_ps(self, code):
        deskew = self.params.deskew
        return table(deskew.codes, deskew.delay_ps, code) - table(deskew.codes, deskew.delay_ps, 0)

    def vref_mv(self, code):
        return table(self.params.dac.codes, self.params.dac.vref_mv, code)

    def gate_delay_ps(self, code):
        return table(self.params.gate.codes, self.params.gate.delay_ps, code)

    # Data path

    def thresholds_mv(self, codes):
        """Level of the CTLE's channel sum at which each DQ's receiver trips."""
        vref = np.array([self.vref_mv(code) for code in codes.vref])
        return vref + self.params.rx.offset_mv + self.offset_mv - self.params.channel.low_mv

    def sampler_delays_ps(self, codes):
        """CTLE output to the sampler data pins, per DQ."""
        deskew = np.array([self.deskew_shift_ps(code) for code in codes.deskew])
        return self.rx_to_sampler_ps + deskew + self.skew_ps + self.clock_early_ps

    def _bit_rows(self, bits, name="bits"):
        bits = np.asarray(bits)
        if bits.ndim != 2 or bits.shape[0] != DQ_COUNT or bits.shape[1] < 1:
            raise ValueError(f"{name} must be an array of {DQ_COUNT} rows of bits, got shape {bits.shape}")
        if not np.all((bits == 0) | (bits == 1)):
            raise ValueError(f"{name} holds values other than 0 and 1")
        return bits.astype(np.uint8)

    def _aggressor_rows(self, aggressor_bits, count):
        if aggressor_bits is None:
            return None
        aggressor = np.asarray(aggressor_bits)
        if aggressor.ndim == 1:
            aggressor = np.broadcast_to(aggressor, (DQ_COUNT, aggressor.size))
        aggressor = self._bit_rows(aggressor, "aggressor_bits")
        if aggressor.shape[1] != count:
            raise ValueError(f"aggressor_bits need {count} bits a row, aligned with the DQ bits, got {aggressor.shape[1]}")
        return aggressor

    def receiver_waves(self, bits, aggressor):
        """CTLE output less low_mv on the grid, one row per DQ, starting start_ps after the first launch."""
        wave = superpose(bits, self.rx_blocks)
        if aggressor is not None:
            extra = superpose(aggressor, self.rx_fext_blocks)
            width = max(wave.shape[1], extra.shape[1])
            wave = np.pad(wave, ((0, 0), (0, width - wave.shape[1])))
            wave[:, :extra.shape[1]] += extra
        return wave

    def pad_waves(self, bits, aggressor):
        """DQ pad voltage on the grid, one row per DQ, starting start_ps after the first launch."""
        wave = superpose(bits, self.pad_blocks)
        if aggressor is not None:
            extra = superpose(aggressor, self.fext_blocks)
            width = max(wave.shape[1], extra.shape[1])
            wave = np.pad(wave, ((0, 0), (0, width - wave.shape[1])))
            wave[:, :extra.shape[1]] += extra
        return wave + self.params.channel.low_mv

    def _receiver(self, codes, bits, aggressor):
        """CTLE waves and their crossings relative to the first launch, cached on bits and thresholds."""
        levels = self.thresholds_mv(codes)
        key = (bits.tobytes(), bits.shape, None if aggressor is None else aggressor.tobytes(), levels.tobytes())
        hit = self._cache.get(key)
        if hit is None:
            wave = self.receiver_waves(bits, aggressor)
            crossings, initial = level_crossings(wave, levels, self.start_ps)
            if len(self._cache) >= CACHE_SIZE:
                self._cache.clear()
            hit = self._cache[key] = (wave, levels, crossings, initial)
        return hit

    def data_crossings_ps(self, codes, bits, aggressor_bits=None, first_bit_ps=0.0, jitter=False):
        """Data crossings at each DQ's sampler pins, with bit 0 launched at first_bit_ps."""
        bits = self._bit_rows(bits)
        aggressor = self._aggressor_rows(aggressor_bits, bits.shape[1])
        _, _, crossings, initial = self._receiver(codes, bits, aggressor)
        delays = self.sampler_delays_ps(codes)
        result = []
        for dq in range(DQ_COUNT):
            if self.stuck[dq] is not None:
                result.append(np.zeros(0))
                continue
            times = crossings[dq] + delays[dq] + first_bit_ps
            if jitter and self.jitter_ps > 0:
                times = np.sort(times + self.rng.normal(0.0, self.jitter_ps, times.size))
            result.append(times)
        return result, initial

    def sampled_levels_mv(self, codes, bits, aggressor_bits=None, offset_ps=0.0):
        """Level at the receiver input that each sampler sees at each edge of a whole burst, with the
        edges moved by offset_ps: the CTLE output at the sampling instant plus low_mv."""
        bits = self._bit_rows(bits)
        aggressor = self._aggressor_rows(aggressor_bits, bits.shape[1])
        edges, _ = self.strobe_edges_ps(codes, bits.shape[1] // 2)
        wave, _, _, _ = self._receiver(codes, bits, aggressor)
        delays = self.sampler_delays_ps(codes)
        levels = np.empty((DQ_COUNT, edges.size))
        for dq in range(DQ_COUNT):
            grid = (edges + offset_ps - delays[dq] - self.start_ps) / GRID_PS
            levels[dq] = np.interp(grid, np.arange(wave.shape[1]), wave[dq], left=0.0, right=0.0)
        return levels + self.params.channel.low_mv

    # Strobe path

    def strobe_edges_ps(self, codes, cycles=BURST_CYCLES, first_bit_ps=0.0, jitter=False):
        """Sampling edges at the sampler clock pins of a whole burst and whether each is falling."""
        count = 2 * cycles
        falling = np.arange(count) % 2 == 1
        edges = first_bit_ps + UI_PS * np.arange(count) + self.clock_lag_ps + self.strobe_shift_ps(codes.strobe)
        edges = edges + falling * self.params.rx.duty_error_ps
        if jitter and self.jitter_ps > 0:
            edges = edges + self.rng.normal(0.0, self.jitter_ps, count)
        return edges, falling

    def _strobe_at_gate(self, data_start, cycles, idle, idle_level, window):
        """Strobe at the gate input as (time, level after) events, and its level at window start."""
        duty = self.params.rx.duty_error_ps
        preamble = data_start - PREAMBLE_PS + self.gate_lag_ps
        release = data_start + 2 * cycles * UI_PS + POSTAMBLE_PS + self.gate_lag_ps
        times, levels = [], []

        # Idle before the preamble, then the preamble itself
        if idle == "toggle":
            level = int(self.rng.integers(0, 2))
            start_level = level
            moment = window[0] + self.rng.uniform(0.0, TOGGLE_MAX_PS)
            while moment < preamble:
                level ^= 1
                times.append(moment + (duty if level == 0 else 0.0))
                levels.append(level)
                moment += self.rng.uniform(TOGGLE_MIN_PS, TOGGLE_MAX_PS)
        else:
            level = start_level = idle_level
        if level:
            times.append(preamble + duty)
            levels.append(0)

        # Burst edges, rising first
        count = 2 * cycles
        edges = data_start + UI_PS * np.arange(count) + self.gate_lag_ps + (np.arange(count) % 2) * duty
        if self.jitter_ps > 0:
            edges = edges + self.rng.normal(0.0, self.jitter_ps, count)
        times += list(edges)
        levels += [1 - index % 2 for index in range(count)]

        # Idle after the postamble
        if idle == "toggle":
            level = 0
            moment = release
            while moment < window[1]:
                level ^= 1
                times.append(moment + (duty if level == 0 else 0.0))
                levels.append(level)
                moment += self.rng.uniform(TOGGLE_MIN_PS, TOGGLE_MAX_PS)
        elif idle_level:
            times.append(release)
            levels.append(1)
        return np.array(times), np.array(levels, dtype=int), start_level

    # Reads

    def read(self, codes, gate_req_rise_ps, gate_req_fall_ps, preamble_ps, bits, aggressor_bits=None,
             idle="quiet", strobe_cycles=BURST_CYCLES, phy_rst=False, idle_level=0):
        """One read: the words, fw and wstb edges that the lane hands to the logic.

        gate_req_fall_ps None leaves gate_req high past this read. phy_rst is False, True (held
        through the read) or a (start, stop) pair in ps. With idle "quiet" the strobe at the
        receiver output sits at idle_level outside the burst; with "toggle" it toggles at seeded
        random times. A gate left open carries its divider state into the next read.
        """
        bits, aggressor = self._read_inputs(codes, gate_req_rise_ps, gate_req_fall_ps, preamble_ps, bits,
                                            aggressor_bits, idle, strobe_cycles, idle_level)
        reset_span = self._reset_span(phy_rst)
        state = self.state
        data_start = preamble_ps + PREAMBLE_PS

        # Delay gate_req to gate_en, then arm and clear times
        delay = self.gate_delay_ps(codes.gate)
        en_rise = None if gate_req_rise_ps is None or state.gate_en_high else gate_req_rise_ps + delay
        en_fall = None if gate_req_fall_ps is None else gate_req_fall_ps + delay
        if en_rise is not None and en_fall is not None and en_fall <= en_rise:
            raise ValueError("gate_req must fall after it rises")
        arm = None if en_rise is None else en_rise + self.params.gate.arm_ps
        clear = np.inf if en_fall is None else en_fall + self.params.gate.clear_ps

        # Build the strobe at the gate input over the read's window
        preamble_gate = preamble_ps + self.gate_lag_ps
        release = data_start + 2 * strobe_cycles * UI_PS + POSTAMBLE_PS + self.gate_lag_ps
        first = preamble_gate if arm is None else min(arm, preamble_gate)
        last = release if not np.isfinite(clear) else max(release, clear)
        window = (first - IDLE_LEAD_PS, last + IDLE_TAIL_PS)
        times, levels, start_level = self._strobe_at_gate(data_start, strobe_cycles, idle, idle_level, window)

        # Open the gate, or keep it open from the last read
        opened, pulse = self._open(arm, clear, reset_span, window, times, levels, start_level)
        if pulse:
            state.falls, state.words, state.pending = 0, 0, []

        # Pass edges until the count, the clear or the reset closes the gate
        stop = clear
        if reset_span is not None and opened is not None and reset_span[0] > opened:
            stop = min(stop, reset_span[0])
        passed, close, cause = self._pass(opened, stop, clear, times, levels)
        state.open = opened is not None and close is None
        state.gate_en_high = en_fall is None and (state.gate_en_high or en_rise is not None)

        # Keep the clock edges that reach the divider before it freezes
        shift = self.gate_to_clock_ps + self.strobe_shift_ps(codes.strobe)
        edges = np.array([moment + shift for moment, _ in passed])
        falling = np.array([level == 0 for _, level in passed], dtype=bool)
        if edges.size:
            keep = edges < stop
            edges, falling = edges[keep], falling[keep]

        taken = self._sample(codes, bits, aggressor, data_start, edges)
        words = self._hand_over(edges, taken)
        return Burst(words=words, open_ps=opened if pulse else None, gate_en_rise_ps=en_rise, gate_en_fall_ps=en_fall,
                     close_ps=close, close_cause=cause, edges_ps=edges, falling=falling, bits=taken)

    def _read_inputs(self, codes, gate_req_rise_ps, gate_req_fall_ps, preamble_ps, bits, aggressor_bits, idle,
                     strobe_cycles, idle_level):
        if not isinstance(codes, Codes):
            raise TypeError("codes must be a Codes")
        if idle not in ("quiet", "toggle"):
            raise ValueError(f"idle must be 'quiet' or 'toggle', got {idle!r}")
        if idle_level not in (0, 1):
            raise ValueError(f"idle_level must be 0 or 1, got {idle_level!r}")
        if isinstance(strobe_cycles, bool) or not isinstance(strobe_cycles, (int, np.integer)) \
                or not 1 <= strobe_cycles <= BURST_CYCLES:
            raise ValueError(f"strobe_cycles must be 1 to {BURST_CYCLES}, got {strobe_cycles!r}")
        if preamble_ps is None or not np.isfinite(preamble_ps):
            raise ValueError(f"preamble_ps must be a finite time, got {preamble_ps!r}")
        for name, value in (("gate_req_rise_ps", gate_req_rise_ps), ("gate_req_fall_ps", gate_req_fall_ps)):
            if value is not None and not np.isfinite(value):
                raise ValueError(f"{name} must be finite or None, got {value!r}")
        bits = self._bit_rows(bits)
        if bits.shape[1] != 2 * strobe_cycles:
            raise ValueError(f"{strobe_cycles} strobe cycles carry {2 * strobe_cycles} bits a DQ, got {bits.shape[1]}")
        return bits, self._aggressor_rows(aggressor_bits, bits.shape[1])

    @staticmethod
    def _reset_span(phy_rst):
        if phy_rst is True:
            return (-np.inf, np.inf)
        if phy_rst is False or phy_rst is None:
            return None
        span = tuple(float(value) for value in phy_rst)
        if len(span) != 2 or not span[0] < span[1]:
            raise ValueError(f"phy_rst must be True, False or a (start, stop) pair in ps, got {phy_rst!r}")
        return span

    def _open(self, arm, clear, reset_span, window, times, levels, start_level):
        """Opening time and whether an open pulse resets the divider; a reset clears the arm and
        an open gate."""
        if self.state.open:
            if reset_span is None or reset_span[0] > window[0]:
                return window[0], False
            return None, False
        if arm is None:
            return None, False

        # Pass the arm through the latch only while the strobe is low
        before = np.searchsorted(times, arm, side="right")
        level = levels[before - 1] if before else start_level
        moment = arm
        if level:
            later = np.flatnonzero((times > arm) & (levels == 0))
            moment = times[later[0]] if later.size else None
        if moment is None or moment >= clear:
            return None, False
        if reset_span is not None and not (arm > reset_span[1] or moment < reset_span[0]):
            return None, False
        return moment, True

    def _pass(self, opened, stop, clear, times, levels):
        """Edges through the open gate as (time, level after), and when and why it closed."""
        passed = []
        if opened is None:
            return passed, None, None
        for moment, level in zip(times, levels):
            if moment <= opened:
                continue
            if moment >= stop:
                break
            passed.append((moment, level))
            if level == 0:
                self.state.falls += 1
                if self.state.falls >= BURST_CYCLES:
                    return passed, moment, "count"
        if np.isfinite(stop):
            return passed, stop, "gate_en" if stop == clear else "phy_rst"
        return passed, None, None

    def _sample(self, codes, bits, aggressor, data_start, edges):
        """Bit taken by every DQ's sampler at every clock edge."""
        taken = np.zeros((DQ_COUNT, edges.size), dtype=np.uint8)
        if not edges.size:
            return taken
        capture = self.params.capture
        crossings, initial = self.data_crossings_ps(codes, bits, aggressor, first_bit_ps=data_start, jitter=True)
        wave, thresholds, _, _ = self._receiver(codes, bits, aggressor)
        delays = self.sampler_delays_ps(codes)
        for dq in range(DQ_COUNT):
            if self.stuck[dq] is not None:
                taken[dq] = self.stuck[dq]
                continue
            taken[dq] = decide(crossings[dq], initial[dq], edges, capture.setup_ps, capture.hold_ps)

            # Add noise to the settled level at the sampling instant
            if self.noise_mv > 0:
                grid = (edges - delays[dq] - data_start - self.start_ps) / GRID_PS
                level = np.interp(grid, np.arange(wave.shape[1]), wave[dq], left=0.0, right=0.0) - thresholds[dq]
                sign = np.where(taken[dq] == 1, 1.0, -1.0)
                value = sign * np.abs(level) + self.rng.normal(0.0, self.noise_mv, edges.size)
                taken[dq] = (value > 0).astype(np.uint8)
        return taken

    def _hand_over(self, edges, taken):
        """A word on every eighth bit since the open pulse, q0 first in time."""
        capture = self.params.capture
        state = self.state
        weights = 1 << np.arange(WORD_BITS)
        words = []
        for index, moment in enumerate(edges):
            state.pending.append(taken[:, index])
            if len(state.pending) < WORD_BITS:
                continue
            q = tuple(int(value) for value in np.array(state.pending).T @ weights)
            words.append(Word(q_ps=moment + capture.q_delay_ps, wstb_rise_ps=moment + capture.wstb_delay_ps,
                              wstb_fall_ps=moment + capture.wstb_delay_ps + capture.wstb_width_ps,
                              fw=int(state.words == 0), q=q, fw_ps=moment + capture.fw_delay_ps))
            state.words += 1
            state.pending = []
        return words

    def reset(self):
        """Clear the gate and divider state, as phy_rst does at bring-up."""
        self.state = _State()

    # Margins

    def margins(self, codes, bits, aggressor_bits=None, noisy=False):
        """Setup and hold margins at the sampler pins and eye height at the pad, worst over every bit.

        Every bit of bits is taken by its own edge of a whole burst. With noisy False the jitter is
        off, as for the comparison with transistors; with noisy True the Link's jitter moves every
        crossing and edge. The eye height never carries noise.
        """
        bits = self._bit_rows(bits)
        if bits.shape[1] % 2:
            raise ValueError("a burst carries an even number of bits")
        aggressor = self._aggressor_rows(aggressor_bits, bits.shape[1])
        capture = self.params.capture
        edges, _ = self.strobe_edges_ps(codes, bits.shape[1] // 2, jitter=noisy)
        crossings, _ = self.data_crossings_ps(codes, bits, aggressor, jitter=noisy)
        quiet, _ = self.data_crossings_ps(codes, bits, aggressor) if noisy else (crossings, None)
        pad = self.pad_waves(bits, aggressor)
        grid = self.start_ps + GRID_PS * np.arange(pad.shape[1])

        setup = np.full(DQ_COUNT, np.nan)
        hold = np.full(DQ_COUNT, np.nan)
        eye = np.full(DQ_COUNT, np.nan)
        path = np.full(DQ_COUNT, np.nan)
        setup_sides, hold_sides = [], []
        for dq in range(DQ_COUNT):
            if self.stuck[dq] is not None:
                setup_sides.append(None)
                hold_sides.append(None)
                continue

            # Timing at the sampler pins
            setup[dq], hold[dq], setup_side, hold_side = measure.sampling_margins(
                crossings[dq], edges, capture.setup_ps, capture.hold_ps)
            setup_sides.append(setup_side)
            hold_sides.append(hold_side)

            # Eye at the pad at the sampling instants carried back through the DQ path
            vref = self.vref_mv(codes.vref[dq])
            pad_crossings = measure.crossings(grid, pad[dq], vref)
            if pad_crossings.size != quiet[dq].size:
                raise ValueError(f"DQ {dq}: {pad_crossings.size} pad crossings of VREF but {quiet[dq].size} at the sampler pins")
            path[dq] = float(np.median(quiet[dq] - pad_crossings))
            eye[dq] = measure.eye_height(grid, pad[dq], edges - path[dq], bits[dq], vref)
        if np.all(np.isnan(setup)):
            raise ValueError("every DQ is stuck, so no margin can be measured")
        return Margins(setup_ps=float(np.nanmin(setup)), hold_ps=float(np.nanmin(hold)), setup_per_dq=setup,
                       hold_per_dq=hold, eye_height_mv=float(np.nanmin(eye)), eye_per_dq=eye, path_delay_ps=path,
                       setup_sides=setup_sides, hold_sides=hold_sides, edges_ps=edges)
