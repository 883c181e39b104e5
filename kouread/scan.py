"""Code scan for the lane until the training logic exists."""

import numpy as np

from . import measure, spice

STROBE_PERIOD = 125e-12
TAPS = 16
STEPS = 8
CODE_HOLD = 3 * STROBE_PERIOD
SWEEP_START = 1.0e-9
GATE_CODES = (0, 5, 10, 15)
GATE_REQUEST = 1.0e-9
GATE_WINDOW = 5.0e-9
SETTLE = 0.4e-9

# DAC ladder of cells/vref_dac.sp: bottom 1433, 63 steps of 49.75, top 7433 ohm
LADDER_BOTTOM = 1433.0
LADDER_STEP = 49.75
LADDER_TOTAL = 7433.0 + 63 * 49.75 + 1433.0


def say(text):
    print(f"scan: {text}", flush=True)


def code_sources(prefix, values, width, start, hold, vdd, rise=20e-12):
    """One PWL source a bit, stepping through values, each held for hold seconds from start."""
    lines = []
    for bit in range(width):
        levels = [(value >> bit) & 1 for value in values]
        points = [f"0 {levels[0] * vdd:.4f}"]
        for index in range(1, len(values)):
            if levels[index] != levels[index - 1]:
                moment = start + index * hold
                points.append(f"{moment - rise:.6e} {levels[index - 1] * vdd:.4f}")
                points.append(f"{moment:.6e} {levels[index] * vdd:.4f}")
        lines.append(f"V{prefix}{bit} {prefix}{bit}_src 0 PWL({' '.join(points)})")
        lines.append(f"R{prefix}{bit} {prefix}{bit}_src {prefix}{bit}_in 1k")
        lines.append(f"X{prefix}{bit} {prefix}{bit}_in {prefix}{bit} vdd 0 code_drive")
    return lines


def strobe_codes():
    """Tap codes at p = 0 and the last code: enough to interpolate every code."""
    return [STEPS * tap for tap in range(TAPS)] + [TAPS * STEPS - 1]


def strobe_deck(vdd, stop):
    codes = strobe_codes()
    lines = ["* strobe tap sweep", "Vdd vdd 0 {vdd}"]

    # clock through an inverter pair, as the gate drives the delay line
    lines += ["Vclk clk_src 0 PULSE(0 {vdd} 20p 12p 12p 50.5p 125p)", "Rclk clk_src clk_in 100",
              "Xclk clk_in clk vdd 0 code_drive"]
    lines += code_sources("s", codes, 7, SWEEP_START, CODE_HOLD, vdd)
    lines += ["Xdelay clk s6 s5 s4 s3 even odd vdd 0 dqs_delay",
              "Xpi even odd s3 s2 s1 s0 pi_out pi_outb vdd 0 pi",
              "Xclk_buf pi_out clk_r clk_f vdd 0 clk_buf"]

    # sampler clock pins as in the lane
    lines += ["Xsampler_r clk_r vdd 0 sample_r sample_rb vdd 0 sampler", "Xsampler_f clk_f vdd 0 sample_f sample_fb vdd 0 sampler",
              "Xload_r clk_r vdd 0 clock_load", "Xload_f clk_f vdd 0 clock_load"]
    lines += [f".tran 1p {stop:.4e} 0 1p uic", ".control", "save v(clk) v(clk_r)", "run", "write strobe.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def strobe_table(corner, folder):
    """Delay from the delay-line input to clk_r at every strobe code, interpolated between taps."""
    codes = strobe_codes()
    stop = SWEEP_START + len(codes) * CODE_HOLD + 0.2e-9
    say(f"strobe taps at {corner.name}: {len(codes)} codes")
    spice.run(strobe_deck(corner.vdd, stop), folder / "strobe", corner, name="strobe")
    wave = spice.read_raw(folder / "strobe" / "strobe.raw")
    time = np.real(wave["time"])
    launches = measure.crossings(time, np.real(wave["v(clk)"]), corner.vdd / 2, "rise")
    arrivals = measure.crossings(time, np.real(wave["v(clk_r)"]), corner.vdd / 2, "rise")

    # time the last edge launched in each code's window
    delays = []
    for index in range(len(codes)):
        begin = SWEEP_START + index * CODE_HOLD
        launched = launches[(launches > begin + STROBE_PERIOD / 2) & (launches < begin + CODE_HOLD - STROBE_PERIOD / 2)]
        if not len(launched):
            raise ValueError(f"no launch edge in the window of code {codes[index]}")
        launch = launched[-1]
        later = arrivals[arrivals > launch + 5e-12]
        if not len(later):
            raise ValueError(f"no clk_r edge after code {codes[index]}")
        delays.append(later[0] - launch)
    delays = unwrap(np.array(delays), STROBE_PERIOD)
    if np.any(np.diff(delays) <= 0):
        raise ValueError(f"tap delays are not monotonic: {np.round(delays * 1e12, 2).tolist()}")
    return interpolate_strobe(delays)


def unwrap(delays, period):
    """Add whole periods where a delay falls back by more than half a period.

    A clk_r edge is paired with the last launch before it, so a path longer than a period
    reads one period short. Only differences between codes are used, so the first code's
    whole periods do not matter.
    """
    steps = np.diff(delays)
    steps = steps - period * np.round(steps / period)
    return delays[0] + np.concatenate(([0.0], np.cumsum(steps)))


def interpolate_strobe(tap_delays):
    """All 128 codes from the 16 tap codes and code 127, linear in the interpolator step."""
    tap_delays = np.asarray(tap_delays, dtype=float)
    if tap_delays.shape != (TAPS + 1,) or not np.all(np.isfinite(tap_delays)):
        raise ValueError("need 17 finite tap delays")
    table = np.empty(TAPS * STEPS)
    for tap in range(TAPS):
        start, stop = tap_delays[tap], tap_delays[tap + 1]
        span = STEPS if tap < TAPS - 1 else STEPS - 1
        for step in range(STEPS):
            table[tap * STEPS + step] = start + (stop - start) * step / span
    return table


def gate_deck(stop):
    lines = ["* gate delay sweep", "Vdd vdd 0 {vdd}",
             f"Vreq req_src 0 PULSE(0 {{vdd}} {GATE_REQUEST:.4e} 10p 10p 2n 8n)", "Rreq req_src req_in 1k",
             "Xreq req_in req vdd 0 code_drive"]
    for code in GATE_CODES:
        bits = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in (3, 2, 1, 0))
        lines.append(f"Xgate{code} req {bits} gate_en{code} vdd 0 gate_delay")
        lines.append(f"Xload{code} gate_en{code} gate_load{code} vdd 0 code_drive")
    saved = " ".join(f"v(gate_en{code})" for code in GATE_CODES)
    lines += [f".tran 2p {stop:.4e} 0 2p uic", ".control", f"save v(req) {saved}", "run", "write gate.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_table(corner, folder):
    """Delay from gate_req at the gate_delay input to gate_en at every gate code, interpolated."""
    stop = GATE_REQUEST + GATE_WINDOW
    say(f"gate delay at {corner.name}: codes {list(GATE_CODES)}")
    spice.run(gate_deck(stop), folder / "gate", corner, name="gate")
    wave = spice.read_raw(folder / "gate" / "gate.raw")
    time = np.real(wave["time"])
    request = measure.crossings(time, np.real(wave["v(req)"]), corner.vdd / 2, "rise")
    request = request[request > SETTLE]
    if not len(request):
        raise ValueError("gate_req never rose")
    delays = []
    for code in GATE_CODES:
        rises = measure.crossings(time, np.real(wave[f"v(gate_en{code})"]), corner.vdd / 2, "rise")
        rises = rises[rises > request[0]]
        if not len(rises):
            raise ValueError(f"gate_en never rose at code {code}")
        delays.append(rises[0] - request[0])
    return np.interp(np.arange(16), GATE_CODES, delays)


def vref_volts(code, vddq):
    return vddq * (LADDER_BOTTOM + LADDER_STEP * code) / LADDER_TOTAL


def vref_code(target, vddq):
    """The DAC code nearest a target voltage."""
    if not (np.isfinite(target) and np.isfinite(vddq) and vddq > 0):
        raise ValueError(f"no VREF code for target {target!r} at vddq {vddq!r}")
    codes = np.arange(64)
    return int(codes[np.argmin(np.abs(vref_volts(codes, vddq) - target))])


def nearest_code(table, target):
    table = np.asarray(table, dtype=float)
    if not (table.size and np.all(np.isfinite(table)) and np.isfinite(target)):
        raise ValueError("a code table and its target must be finite")
    return int(np.argmin(np.abs(table - target)))


def deskew_table(corner, folder):
    """Deskew delay at every code from the block sweep."""
    from . import deskew_sweep

    say(f"deskew sweep at {corner.name}")
    spice.run(deskew_sweep.DECK.read_text(), folder / "deskew", corner, name="deskew_tb")
    raw = spice.read_raw(folder / "deskew" / "deskew_tb.raw")
    waves = {"time": np.real(raw["time"])} | {net: np.real(raw[f"v({net})"]) for net in ("in", "out", "outb")}
    rows = deskew_sweep.slot_figures(waves, corner.vdd / 2)
    return np.array([row["delay_ps"] for row in rows]) * 1e-12
