"""Horizontal eye opening."""

import numpy as np

from . import measure


def eye_width(time, wave, level, ui):
    """Horizontal opening at level: the UI less the peak-to-peak spread of the crossing times,
    folded modulo the UI about their circular centre."""
    time, wave = measure._record(time, wave, "wave")
    level = measure._number("level", level)
    ui = measure._number("ui", ui)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui!r}")
    found = measure.crossings(time, wave, level)
    if found.size == 0:
        raise ValueError(f"the wave never crosses {level:g}")

    # Find the circular centre of the crossing phases
    phase = np.exp(2j * np.pi * np.mod(found, ui) / ui)
    resultant = phase.mean()
    if abs(resultant) < 1e-9:
        raise ValueError("the crossings spread evenly over the UI, so they have no centre")
    centre = np.angle(resultant) / (2 * np.pi) * ui

    # Fold about the centre and take the spread
    offset = np.mod(found - centre + ui / 2, ui) - ui / 2
    return float(ui - (offset.max() - offset.min()))
