"""Channel S-parameters and pulse response."""

import argparse
from pathlib import Path

import numpy as np

from kouread import spice

ROOT = Path(__file__).resolve().parent.parent
AC_BENCH = ROOT / "benches" / "channel_ac.sp"
PLOT = ROOT / "doc" / "plots" / "channel.png"
CELLS = ["channel"]

UI = 62.5e-12
EDGE = 12e-12
START = 100e-12
SOURCE = 0.5
PEAK_TOLERANCE = 0.03
RMS_TOLERANCE = 0.03
WINDOW = (-200e-12, 800e-12)
AC_VECTORS = {"s21": "v(dqf1)", "s21_dqs": "v(dqstf1)", "fext": "v(dqf2)", "next": "v(dqn2)"}


class ChannelError(RuntimeError):
    pass


def read_ac(path):
    """Frequency and S-parameters from the bench raw file, checked."""
    path = Path(path)
    if not path.exists():
        raise ChannelError(f"{path}: no .ac result")
    try:
        vectors = spice.read_raw(path)
    except (spice.SimulationError, ValueError) as error:
        raise ChannelError(f"{path}: unreadable .ac result") from error
    missing = [name for name in ["frequency", *AC_VECTORS.values()] if name not in vectors]
    if missing:
        raise ChannelError(f"{path}: missing {', '.join(missing)}")
    result = {"frequency": np.real(vectors["frequency"])}
    result.update({key: np.asarray(vectors[name], dtype=complex) for key, name in AC_VECTORS.items()})
    f = result["frequency"]
    if len(f) < 1000 or not np.all(np.isfinite(np.abs(np.concatenate(list(result.values()))))):
        raise ChannelError(f"{path}: garbled .ac result")
    step = np.diff(f)
    if f[-1] < 100e9 or not np.allclose(step, f[0], rtol=1e-6):
        raise ChannelError(f"{path}: the grid must be linear from one step up to 100 GHz")
    return result


def run_ac(corner, folder):
    """Run the .ac bench and return its S-parameters and measures."""
    folder = Path(folder)
    log = spice.run(AC_BENCH.read_text(), folder, corner, name="channel_ac", cells=CELLS)
    figures = spice.measures(log)
    for name in ["s21_8g_db", "fext_8g_db"]:
        if name not in figures:
            raise ChannelError(f"{folder}: .meas {name} missing")
    result = read_ac(folder / "channel_ac.raw")
    result.update(figures)
    return result


def pulse_deck(stop=2e-9):
    """Transient deck of one UI pulse through dq, 40 ohm at both ends."""
    flat = UI - EDGE
    return f"""Channel pulse response
Vpulse src 0 pulse(0 {SOURCE} {START * 1e12:g}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p {flat * 1e12:g}p 10n)
Rsource src dqn 40
Xline dqn dqf aggn aggf dqstn dqstf dqscn dqscf 0 channel
Rdqf dqf 0 40
Raggn aggn 0 40
Raggf aggf 0 40
Rdqstn dqstn 0 40
Rdqstf dqstf 0 40
Rdqscn dqscn 0 40
Rdqscf dqscf 0 40
.tran 0.25p {stop * 1e12:g}p
.control
run
write channel_pulse.raw v(dqf)
quit
.endc
.end
"""


def run_pulse(corner, folder):
    """Far-end voltage of the transient pulse, as time and volts."""
    folder = Path(folder)
    spice.run(pulse_deck(), folder, corner, name="channel_pulse", cells=CELLS)
    vectors = spice.read_raw(folder / "channel_pulse.raw")
    if "time" not in vectors or "v(dqf)" not in vectors:
        raise ChannelError(f"{folder}: transient result lacks time or v(dqf)")
    return np.real(vectors["time"]), np.real(vectors["v(dqf)"])


def pulse_spectrum(f):
    """Spectrum of the incident trapezoid, half the source swing."""
    width = UI
    centre = START + EDGE / 2 + width / 2
    return SOURCE / 2 * width * np.sinc(f * width) * np.sinc(f * EDGE) * np.exp(-2j * np.pi * f * centre)


def pulse_from_s21(f, s21, points=1 << 15):
    """Far-end pulse from an inverse FFT of S21 on a linear grid without DC."""
    step = f[0]
    grid = np.concatenate([[0.0], f])
    response = np.concatenate([[np.real(s21[0])], s21]) * pulse_spectrum(grid)
    wave = points * step * np.fft.irfft(response, n=points)
    time = np.arange(points) / (points * step)
    return time, wave


def compare(time, reference, candidate_time, candidate):
    """Peak error and RMS difference of candidate against reference, both as fractions of the peak."""
    peak_index = np.argmax(np.abs(reference))
    peak = reference[peak_index]
    lower, upper = time[peak_index] + WINDOW[0], time[peak_index] + WINDOW[1]
    inside = (time >= lower) & (time <= upper)
    if candidate_time[0] > lower or candidate_time[-1] < upper:
        raise ChannelError("the waveforms do not cover the comparison window")
    other = np.interp(time[inside], candidate_time, candidate)
    peak_error = (np.max(np.abs(other)) - abs(peak)) / abs(peak)
    rms = np.sqrt(np.mean((other - reference[inside]) ** 2)) / abs(peak)
    return {"peak": peak, "peak_time": time[peak_index], "peak_error": peak_error, "rms_error": rms}


def agrees(figures):
    return abs(figures["peak_error"]) <= PEAK_TOLERANCE and figures["rms_error"] <= RMS_TOLERANCE


def prbs7(count, seed=0x7F):
    """PRBS7 bits (x^7 + x^6 + 1), starting from seed."""
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits)


def pwl(bits, level="{vdd}"):
    """Rail-level PWL of a bit sequence with EDGE transitions from START."""
    value = lambda bit: level if bit else "0"
    points = ["0 0"]
    previous = 0
    for k, bit in enumerate(bits):
        if bit != previous:
            t = START + k * UI
            points.append(f"{t * 1e12:.3f}p {value(previous)}")
            points.append(f"{(t + EDGE) * 1e12:.3f}p {value(bit)}")
            previous = bit
    rows = [" ".join(points[i : i + 8]) for i in range(0, len(points), 8)]
    return "pwl(\n+ " + "\n+ ".join(rows) + ")"


def junctions(fins):
    return f"asej={{aj({fins})}} adej={{aj({fins})}} psej={{pj({fins})}} pdej={{pj({fins})}}"


def driver(name, bits, pad):
    """Bench source, inverter pair and dram_tx for one line."""
    return f"""V{name} {name}0 0 {pwl(bits)}
N{name}p1 {name}1 {name}0 vd vd pmos_lvt l=20n nfin=4 {junctions(4)}
N{name}n1 {name}1 {name}0 0 0 nmos_lvt l=20n nfin=3 {junctions(3)}
N{name}p2 {name}2 {name}1 vd vd pmos_lvt l=20n nfin=10 {junctions(10)}
N{name}n2 {name}2 {name}1 0 0 nmos_lvt l=20n nfin=8 {junctions(8)}
X{name}tx {name}2 vd {pad} vq vd 0 dram_tx
"""


def eye_deck(bits, aggressor_bits=None):
    """PRBS through dram_tx, near pad, channel, far pad and ODT."""
    stop = START + len(bits) * UI + 400e-12
    aggressor = driver("agg", aggressor_bits, "aggn") if aggressor_bits is not None else "Raggn aggn 0 40\n"
    return f"""Channel eye at 16 Gb/s
Vdd vd 0 {{vdd}}
Vq vq 0 {{vddq}}
{driver("dat", bits, "dqn")}{aggressor}Xdqnpad dqn vq 0 pad_esd
Xaggnpad aggn vq 0 pad_esd
Xline dqn dqf aggn aggf dqstn dqstf dqscn dqscf 0 channel
Xdqfpad dqf vq 0 pad_esd
Xdqfodt dqf vd 0 odt
Xaggfpad aggf vq 0 pad_esd
Xaggfodt aggf vd 0 odt
Rdqstn dqstn 0 40
Rdqstf dqstf 0 40
Rdqscn dqscn 0 40
Rdqscf dqscf 0 40
.tran 0.25p {stop * 1e12:.0f}p
.control
run
write channel_eye.raw v(dqf) v(dqn)
quit
.endc
.end
"""


def eye(time, wave, bits, first=8, step=0.25e-12, latest=600e-12):
    """Eye height and width at the best sampling phase of a known bit sequence."""
    known = np.asarray(bits)[first:]
    index = np.arange(first, len(bits))
    best = None
    for offset in np.arange(0, latest, step):
        samples = np.interp(START + index * UI + offset, time, wave)
        ones, zeros = samples[known == 1], samples[known == 0]
        if len(ones) == 0 or len(zeros) == 0:
            raise ChannelError("the sequence needs ones and zeros")
        height = ones.min() - zeros.max()
        if best is None or height > best[0]:
            best = (height, offset, (ones.min() + zeros.max()) / 2)
    height, centre, vref = best

    # Walk out from the centre at the fixed VREF
    def open_at(offset):
        samples = np.interp(START + index * UI + offset, time, wave)
        return samples[known == 1].min() > vref and samples[known == 0].max() < vref

    left = right = centre
    while open_at(left - step) and centre - left < UI:
        left -= step
    while open_at(right + step) and right - centre < UI:
        right += step
    mid = (left + right) / 2
    samples = np.interp(START + index * UI + mid, time, wave)
    return {
        "eye_height": samples[known == 1].min() - samples[known == 0].max(),
        "eye_width": right - left,
        "vref": vref,
        "sample_offset": mid,
        "bits_compared": len(known),
        "high_level": np.median(samples[known == 1]),
        "low_level": np.median(samples[known == 0]),
    }


def plot(result, path=PLOT):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = result["frequency"]
    keep = f <= 20e9
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(f[keep] / 1e9, 20 * np.log10(np.abs(result["s21"][keep])), label="S21 (dq)")
    axis.plot(f[keep] / 1e9, 20 * np.log10(np.abs(result["fext"][keep])), label="FEXT (agg to dq)")
    axis.axvline(8, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlim(0, 20)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB, 40 ohm reference")
    axis.grid(True, linewidth=0.4)
    axis.legend(loc="lower left")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def run_eye(corner, folder):
    """PRBS7 on dq with a shifted PRBS7 on the aggressor, eye at the far pad."""
    bits = prbs7(127 + 20)
    aggressor = np.roll(bits, 37)
    for name, other in (("quiet", None), ("active", aggressor)):
        print(f"running channel eye at {corner.name}, {name} aggressor", flush=True)
        spice.run(eye_deck(bits, other), folder / name, corner, name="channel_eye", cells=["channel", "dram_tx", "pad_esd", "odt"])
        vectors = spice.read_raw(folder / name / "channel_eye.raw")
        figures = eye(np.real(vectors["time"]), np.real(vectors["v(dqf)"]), bits)
        print(f"eye_{name}_bits_compared = {figures['bits_compared']}")
        for key in ("eye_height", "vref", "high_level", "low_level"):
            print(f"eye_{name}_{key.removeprefix('eye_')}_mv = {figures[key] * 1e3:.2f}")
        for key in ("eye_width", "sample_offset"):
            print(f"eye_{name}_{key.removeprefix('eye_')}_ps = {figures[key] * 1e12:.2f}")


def main():
    parser = argparse.ArgumentParser(description="channel loss, crosstalk and pulse check")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", action="store_true")
    parser.add_argument("--eye", action="store_true", help="also run the PRBS7 eye with drivers and pads")
    arguments = parser.parse_args()
    corner = spice.corner_from_environment() or spice.corners()[arguments.corner]
    folder = ROOT / "build" / "channel" / corner.name

    # Run the .ac bench
    print(f"running channel .ac at {corner.name}", flush=True)
    result = run_ac(corner, folder / "ac")
    for name in ["s21_8g_db", "s21_dqs_8g_db", "fext_8g_db", "next_8g_db"]:
        print(f"{name} = {result[name]:.4f}")

    # Run the transient pulse
    print(f"running channel pulse at {corner.name}", flush=True)
    time, wave = run_pulse(corner, folder / "pulse")

    # Compare with the inverse FFT
    ifft_time, ifft_wave = pulse_from_s21(result["frequency"], result["s21"])
    figures = compare(ifft_time, ifft_wave, time, wave)
    print(f"pulse_peak_v = {figures['peak']:.5f}")
    print(f"pulse_peak_time_ps = {figures['peak_time'] * 1e12:.2f}")
    print(f"pulse_peak_error = {figures['peak_error']:.5f}")
    print(f"pulse_rms_error = {figures['rms_error']:.5f}")
    print(f"pulse_match = {int(agrees(figures))}")

    if arguments.eye:
        run_eye(corner, folder / "eye")

    if arguments.plot:
        plot(result)
        print(f"wrote {PLOT}")


if __name__ == "__main__":
    main()
