"""IBIS-AMI receiver model tests."""

import importlib.util

import numpy as np
import pytest
from scipy import signal

from kouread import ami, spice
from kouread.model import params

SAMPLE_PS = 0.5
ROW = 4000
KNOWN = {"zero_ghz": 3.0, "pole1_ghz": 5.0, "pole2_ghz": 20.0}


def configurator():
    path = spice.ROOT / "ami" / "kouread_rx.py"
    spec = importlib.util.spec_from_file_location("kouread_rx", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def reference(values):
    """H(s) of the named zero and poles as a scipy system, independent of the model's own formulas."""
    zero, pole1, pole2 = (2e9 * np.pi * values[name] for name in ami.PARAMETERS)
    return signal.lti([1 / zero, 1.0], np.polymul([1 / pole1, 1.0], [1 / pole2, 1.0]))


def unit_impulse(rows=1):
    """Rows of one sample of unit area at time 0, in 1/s, scaled 1, 2, ... by row."""
    matrix = np.zeros((rows, ROW))
    matrix[:, 0] = np.arange(1, rows + 1) / (SAMPLE_PS * 1e-12)
    return matrix


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ami")
    print(f"ami: make ami into {folder}")
    library, definitions = ami.build(folder)
    return folder, library, definitions


# CTLE fit

def test_fit_returns_known_zero_poles_and_delay():
    print("ami: fit to a step of zero 2.5 GHz, poles 4 and 25 GHz, 3 ps late, on 1 ps samples")
    known = {"zero_ghz": 2.5, "pole1_ghz": 4.0, "pole2_ghz": 25.0}
    time_ps = np.arange(501.0)
    step = np.zeros(time_ps.size)
    _, step[3:] = signal.step(reference(known), T=(time_ps[3:] - 3.0) * 1e-12)
    zero, pole1, pole2, delay, worst = configurator().fit_ctle(time_ps, step)
    print(f"ami: fitted zero {zero:.4f}, poles {pole1:.4f} and {pole2:.4f} GHz, delay {delay:.3f} ps, worst {worst:.2e}")
    assert zero == pytest.approx(2.5, rel=0.01)
    assert pole1 == pytest.approx(4.0, rel=0.01)
    assert pole2 == pytest.approx(25.0, rel=0.01)
    assert delay == pytest.approx(3.0, abs=0.05)
    assert worst < 1e-3


def test_fit_rejects_a_garbled_step():
    fit = configurator().fit_ctle
    with pytest.raises(ValueError):
        fit(np.arange(100.0), np.full(100, np.nan))
    with pytest.raises(ValueError):
        fit(np.arange(100.0), np.ones(99))


# C++ model

def test_impulse_matches_h_of_s(model):
    _, library, _ = model
    print(f"ami: unit impulse through AMI_Init at zero 3, poles 5 and 20 GHz, {SAMPLE_PS} ps samples")
    out, message = ami.run_init(library, KNOWN, unit_impulse(), sample_interval=SAMPLE_PS * 1e-12)
    _, expected = signal.impulse(reference(KNOWN), T=SAMPLE_PS * 1e-12 * np.arange(ROW))
    peak = expected.max()
    error = np.abs(out[0, 1:] - expected[1:]).max() / peak
    print(f"ami: {message}; worst error {100 * error:.3f} % of the peak {peak:.4g} 1/s")

    # Skip sample 0: the bilinear transform sees the impulse as a step at t = 0 and gives about half of h(0+) there
    assert error < 0.01
    assert out[0].sum() * SAMPLE_PS * 1e-12 == pytest.approx(1.0, rel=0.01)


def test_swapped_zero_and_pole_does_not_match(model):
    _, library, _ = model
    swapped = dict(KNOWN, zero_ghz=KNOWN["pole1_ghz"], pole1_ghz=KNOWN["zero_ghz"])
    print("ami: zero and lower pole swapped against the unswapped H(s)")
    out, _ = ami.run_init(library, swapped, unit_impulse(), sample_interval=SAMPLE_PS * 1e-12)
    _, expected = signal.impulse(reference(KNOWN), T=SAMPLE_PS * 1e-12 * np.arange(ROW))
    assert np.abs(out[0, 1:] - expected[1:]).max() / expected.max() > 0.2


def test_every_aggressor_row_is_filtered(model):
    _, library, _ = model
    print("ami: three rows of impulses scaled 1, 2 and 3")
    out, _ = ami.run_init(library, KNOWN, unit_impulse(3), sample_interval=SAMPLE_PS * 1e-12)
    assert out[0].max() > 0
    assert np.allclose(out[1], 2 * out[0], rtol=1e-12, atol=0)
    assert np.allclose(out[2], 3 * out[0], rtol=1e-12, atol=0)


@pytest.mark.parametrize("values, name", [
    ({"zero_ghz": 3.0, "pole1_ghz": 5.0}, "pole2_ghz"),
    ({"pole1_ghz": 5.0, "pole2_ghz": 20.0}, "zero_ghz"),
    ({"zero_ghz": "fast", "pole1_ghz": 5.0, "pole2_ghz": 20.0}, "zero_ghz"),
    ({"zero_ghz": 3.0, "pole1_ghz": -5.0, "pole2_ghz": 20.0}, "pole1_ghz"),
    ({"zero_ghz": 3.0, "pole1_ghz_trim": 5.0, "pole2_ghz": 20.0}, "pole1_ghz"),
])
def test_missing_or_bad_parameter_fails_init(model, values, name):
    _, library, _ = model
    print(f"ami: AMI_Init with {values}")
    with pytest.raises(ami.AmiError, match=name):
        ami.run_init(library, values, unit_impulse(), sample_interval=SAMPLE_PS * 1e-12)


# Parameter file

def test_corner_columns_hold_each_corners_fit(model):
    _, _, definitions = model
    fit = configurator()
    for corner, column in ami.COLUMNS.items():
        rx = params.load(spice.ROOT / "kouread" / "model" / "sets" / f"{corner}_wire1.json").rx
        zero, pole1, pole2, _, _ = fit.fit_ctle(rx.dt_ps * np.arange(len(rx.step)), np.array(rx.step))
        values, reserved = ami.corner_values(definitions, corner)
        print(f"ami: {corner} ({column}): {values}")
        assert values["zero_ghz"] == pytest.approx(zero, rel=1e-5)
        assert values["pole1_ghz"] == pytest.approx(pole1, rel=1e-5)
        assert values["pole2_ghz"] == pytest.approx(pole2, rel=1e-5)
    assert reserved["Init_Returns_Impulse"].pvalue is True
    assert reserved["GetWave_Exists"].pvalue is False
    assert not (definitions.parent / "kouread_rx.ibs").exists()


def test_unknown_corner_is_refused(model):
    _, _, definitions = model
    with pytest.raises(ValueError):
        ami.corner_values(definitions, "ss_cold")


# Eye width against the link model

def test_eye_width_figures_at_tt(model):
    folder, _, _ = model
    figures = ami.eye_width_figures("tt", folder)
    for name, value in figures.items():
        print(f"ami: {name} = {value:.4f}")
    assert np.isfinite(figures["ami_eye_width_error_pct"])
    assert 20.0 < figures["ami_eye_width_ps"] < 62.5
    assert 20.0 < figures["model_eye_width_ps"] < 62.5
