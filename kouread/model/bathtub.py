"""Timing bathtub and error-rate estimate."""

from dataclasses import dataclass

import numpy as np
from scipy.special import erfc

from .link import UI_PS

RATE_FLOOR = 1e-18


@dataclass
class Bathtub:
    offsets_ps: np.ndarray
    rate: np.ndarray
    jitter_ps: float
    noise_mv: float
    bits: int
    corner: str
    strobe: int
    setup_ps: float
    hold_ps: float

    def opening_ps(self, rate):
        """Width of the contiguous span of strobe offsets around 0 whose rate is at most rate."""
        good = self.rate <= rate
        centre = int(np.argmin(np.abs(self.offsets_ps)))
        if not good[centre]:
            return 0.0
        low = high = centre
        while low > 0 and good[low - 1]:
            low -= 1
        while high < good.size - 1 and good[high + 1]:
            high += 1
        return float(self.offsets_ps[high] - self.offsets_ps[low])

    def settings(self):
        return (f"model estimate, {self.bits} bits, jitter {self.jitter_ps:g} ps rms on each data crossing "
                f"and strobe edge, noise {self.noise_mv:g} mV rms at the sampling instant")


@dataclass
class Estimate:
    rate: float
    jitter_ps: float
    noise_mv: float
    bits: int
    corner: str
    strobe: int

    def line(self):
        return (f"error rate estimate {self.rate:.3g} at {self.corner}, strobe code {self.strobe} (model, "
                f"{self.bits} bits, jitter {self.jitter_ps:g} ps rms on each data crossing and strobe edge, "
                f"noise {self.noise_mv:g} mV rms at the sampling instant)")


def tail(margin, sigma):
    """Probability that a Gaussian of this sigma exceeds margin; a step when sigma is 0."""
    margin = np.asarray(margin, dtype=float)
    if sigma == 0:
        return (margin <= 0).astype(float)
    return 0.5 * erfc(margin / (sigma * np.sqrt(2.0)))


def bit_error_rates(link, codes, bits, offsets_ps, jitter_ps, noise_mv, aggressor_bits=None):
    """Error probability of every sampled bit at every strobe offset, one row per offset.

    Each side's deterministic margin takes a Gaussian tail. Jitter sits on both the crossing and
    the edge, so the timing sigma is sqrt(2) times jitter_ps. The noise term uses the signed
    distance of the CTLE output from the threshold at the moved sampling instant.
    """
    offsets = np.atleast_1d(np.asarray(offsets_ps, dtype=float))
    margins = link.margins(codes, bits, aggressor_bits)
    bits = np.asarray(bits, dtype=np.uint8)
    trip = link.thresholds_mv(codes) + link.params.channel.low_mv
    levels = np.array([link.sampled_levels_mv(codes, bits, aggressor_bits, offset) for offset in offsets])
    timing_sigma = np.sqrt(2.0) * jitter_ps
    rows = []
    for dq in range(bits.shape[0]):
        if margins.setup_sides[dq] is None:
            continue
        setup = np.nan_to_num(margins.setup_sides[dq], nan=np.inf)[None, :]
        hold = np.nan_to_num(margins.hold_sides[dq], nan=np.inf)[None, :]
        signed = np.where(bits[dq] == 1, 1.0, -1.0)[None, :] * (levels[:, dq, :] - trip[dq])
        rate = (tail(setup + offsets[:, None], timing_sigma) + tail(hold - offsets[:, None], timing_sigma)
                + tail(signed, noise_mv))
        rows.append(np.minimum(rate, 1.0))
    return np.concatenate(rows, axis=1)


def bathtub(link, codes, bits, offsets_ps=None, jitter_ps=None, noise_mv=None, aggressor_bits=None):
    """Error rate against strobe offset from the codes, with the Link's jitter and noise unless given."""
    jitter_ps = link.jitter_ps if jitter_ps is None else float(jitter_ps)
    noise_mv = link.noise_mv if noise_mv is None else float(noise_mv)
    if offsets_ps is None:
        offsets_ps = np.arange(-UI_PS / 2, UI_PS / 2 + 0.125, 0.25)
    offsets = np.asarray(offsets_ps, dtype=float)
    rates = bit_error_rates(link, codes, bits, offsets, jitter_ps, noise_mv, aggressor_bits)
    margins = link.margins(codes, bits, aggressor_bits)
    return Bathtub(offsets_ps=offsets, rate=rates.mean(axis=1), jitter_ps=jitter_ps, noise_mv=noise_mv,
                   bits=rates.shape[1], corner=link.params.corner.name, strobe=codes.strobe,
                   setup_ps=margins.setup_ps, hold_ps=margins.hold_ps)


def error_rate(link, codes, bits, jitter_ps=None, noise_mv=None, aggressor_bits=None):
    """Error-rate estimate at the codes themselves."""
    tub = bathtub(link, codes, bits, [0.0], jitter_ps, noise_mv, aggressor_bits)
    return Estimate(rate=float(tub.rate[0]), jitter_ps=tub.jitter_ps, noise_mv=tub.noise_mv, bits=tub.bits,
                    corner=tub.corner, strobe=tub.strobe)


def plot(tub, path, marks=None):
    """Draw the bathtub; marks holds transistor setup and hold margins as {"setup": ps, "hold": ps}."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    axes.semilogy(tub.offsets_ps, np.maximum(tub.rate, RATE_FLOOR), color="C0", label="model")

    # Mark where the noise-free model and the transistors say errors begin
    axes.axvline(-tub.setup_ps, color="C0", linestyle=":", label="model margins, no jitter or noise")
    axes.axvline(tub.hold_ps, color="C0", linestyle=":")
    if marks:
        axes.axvline(-marks["setup"], color="C3", linestyle="--", label="transistor margins")
        axes.axvline(marks["hold"], color="C3", linestyle="--")

    axes.set_ylim(RATE_FLOOR, 1.0)
    axes.set_xlabel("strobe offset from the trained code (ps)")
    axes.set_ylabel("error rate estimate")
    axes.set_title(f"{tub.corner}, strobe code {tub.strobe}, model estimate over {tub.bits} bits\n"
                   f"jitter {tub.jitter_ps:g} ps rms on each crossing and edge, noise {tub.noise_mv:g} mV rms", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper center", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path
