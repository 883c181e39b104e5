"""Strobe path divider tests."""

import numpy as np
import pytest

from kouread import measure, strobe_path
from test_lane import PS, UI, bit_toggles, broken, square, strobe_times, synthetic_run

CLOCK_TO_Q = 30 * PS
CODE = 127
PHASE_NAMES = ["c4_0", "c4_1", "c4_2", "c4_3"]
DIVIDER = ["c2_0", "c2_1"] + PHASE_NAMES


def clock_rises(run):
    """Rising clk_r edges inside the bursts, without the stray preamble edge."""
    return np.concatenate([strobe_times(burst)[0::2] for burst in run.schedule])


def divider_toggles(run):
    """Toggle times of a clean divider that counts on through the gap between bursts."""
    rises = clock_rises(run) + CLOCK_TO_Q
    count = np.arange(len(rises))
    toggles = {}

    # Flip c2 on every clk_r rise, c2_1 as the complement
    c2 = count % 2 == 0
    toggles["c2_0"] = bit_toggles(rises, c2.astype(int), start=0)
    toggles["c2_1"] = bit_toggles(rises, (~c2).astype(int), start=1)

    # Step the four phases as a Johnson counter, each high for two cycles
    for phase, name in enumerate(PHASE_NAMES):
        start = int((-1 - phase) % 4 < 2)
        high = ((count - phase) % 4 < 2).astype(int)
        toggles[name] = bit_toggles(rises, high, start=start)
    return toggles


def starts(name):
    return 1 if name in ("c2_1", "c4_2", "c4_3") else 0


def divider_run(toggles=None, bursts=2):
    run = synthetic_run(bursts=bursts)
    toggles = toggles or divider_toggles(run)
    time = run.wave["time"]
    for name, moments in toggles.items():
        run.wave[f"v({name})"] = square(time, moments, start=starts(name))
    return run


def with_runt(run, toggles, name, rise, width):
    """Add a pulse of the given width centred on a clk_r rise at which the phase holds still."""
    centre = clock_rises(run)[rise] + CLOCK_TO_Q
    toggles[name] = sorted(toggles[name] + [centre - width / 2, centre + width / 2])
    return toggles


def quiet_rise(name, last, bursts=2):
    """First or last clk_r rise at which a c4 phase does not toggle."""
    phase = PHASE_NAMES.index(name)
    quiet = [rise for rise in range(16 * bursts) if (rise - phase) % 2 == 1]
    return quiet[-1] if last else quiet[0]


# Clean divider

def test_clean_divider_counts_sixteen_per_burst():
    print("strobe path: clean divider, two bursts of 16 strobe cycles")
    figures = strobe_path.divider_figures(divider_run(), CODE)
    for burst in (0, 1):
        assert figures[f"code{CODE}_strobe_cycles_burst{burst}"] == 16
        assert figures[f"code{CODE}_c2_edges_burst{burst}"] == 16
        assert figures[f"code{CODE}_c4_edges_burst{burst}"] == 16
    assert figures[f"code{CODE}_min_phase_pulse_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert len(figures) == 7


def test_clean_divider_keys_carry_the_code():
    print("strobe path: figure names follow the code")
    figures = strobe_path.divider_figures(divider_run(), 0)
    assert figures["code0_strobe_cycles_burst1"] == 16
    assert not any("127" in name for name in figures)


def test_clean_divider_ignores_the_stray_preamble_edge():
    print("strobe path: clk_r edge in the preamble is not a strobe cycle")
    run = divider_run()
    assert len(measure.crossings(run.wave["time"], run.wave["v(clk_r)"], run.vdd / 2, "rise")) == 33
    figures = strobe_path.divider_figures(run, CODE)
    assert figures[f"code{CODE}_strobe_cycles_burst0"] == 16


# Dropped c2 toggle

@pytest.mark.parametrize("burst", [0, 1])
def test_dropped_c2_toggle_shows_in_its_own_burst(burst):
    print(f"strobe path: one c2 toggle dropped in burst {burst}")
    run = synthetic_run()
    toggles = divider_toggles(run)
    del toggles["c2_0"][16 * burst + 5]
    figures = strobe_path.divider_figures(divider_run(toggles), CODE)
    other = 1 - burst
    assert figures[f"code{CODE}_c2_edges_burst{burst}"] == 15
    assert figures[f"code{CODE}_c2_edges_burst{other}"] == 16
    assert figures[f"code{CODE}_strobe_cycles_burst{burst}"] == 16
    assert figures[f"code{CODE}_c4_edges_burst{burst}"] == 16


# Runt phase pulses

@pytest.mark.parametrize("last", [False, True], ids=["first", "last"])
@pytest.mark.parametrize("name", PHASE_NAMES)
def test_runt_c4_pulse_gives_its_ratio(name, last):
    print(f"strobe path: 40 ps runt on {name}, {'last' if last else 'first'} in time")
    run = synthetic_run()
    toggles = with_runt(run, divider_toggles(run), name, quiet_rise(name, last), 40 * PS)
    figures = strobe_path.divider_figures(divider_run(toggles), CODE)
    assert figures[f"code{CODE}_min_phase_pulse_ratio"] == pytest.approx(40 / 250, abs=1e-3)


@pytest.mark.parametrize("name", ["c2_0", "c2_1"])
def test_runt_c2_pulse_is_against_one_strobe_cycle(name):
    print(f"strobe path: 20 ps runt on {name} between two clk_r rises")
    run = synthetic_run()
    toggles = divider_toggles(run)
    centre = clock_rises(run)[20] + CLOCK_TO_Q + UI
    toggles[name] = sorted(toggles[name] + [centre - 10 * PS, centre + 10 * PS])
    figures = strobe_path.divider_figures(divider_run(toggles), CODE)
    assert figures[f"code{CODE}_min_phase_pulse_ratio"] == pytest.approx(20 / 125, abs=1e-3)


@pytest.mark.parametrize("early, late", [(40, 60), (60, 40)])
def test_narrowest_runt_wins_in_either_order(early, late):
    print(f"strobe path: {early} ps runt on c4_2 first, {late} ps on c4_1 last")
    run = synthetic_run()
    toggles = with_runt(run, divider_toggles(run), "c4_2", quiet_rise("c4_2", False), early * PS)
    toggles = with_runt(run, toggles, "c4_1", quiet_rise("c4_1", True), late * PS)
    figures = strobe_path.divider_figures(divider_run(toggles), CODE)
    assert figures[f"code{CODE}_min_phase_pulse_ratio"] == pytest.approx(40 / 250, abs=1e-3)


def test_runt_before_the_request_is_ignored():
    print("strobe path: 40 ps runt on c4_2 before the first request")
    run = synthetic_run()
    toggles = divider_toggles(run)
    moment = run.schedule[0].request - 0.5e-9
    toggles["c4_2"] = sorted(toggles["c4_2"] + [moment, moment + 40 * PS])
    figures = strobe_path.divider_figures(divider_run(toggles), CODE)
    assert figures[f"code{CODE}_min_phase_pulse_ratio"] == pytest.approx(1.0, abs=1e-3)


# Missing or garbled input

@pytest.mark.parametrize("level", [0.0, 1.0], ids=["low", "high"])
@pytest.mark.parametrize("name", DIVIDER)
def test_phase_that_never_toggles_fails(name, level):
    print(f"strobe path: {name} stuck {'high' if level else 'low'} must fail")
    run = divider_run()
    run.wave[f"v({name})"] = np.full_like(run.wave["time"], level * run.vdd)
    with pytest.raises(ValueError, match=f"{name} never toggles"):
        strobe_path.divider_figures(run, CODE)


@pytest.mark.parametrize("name", ["v(clk_r)"] + [f"v({name})" for name in DIVIDER])
@pytest.mark.parametrize("how", ["missing", "short", "nan"])
def test_garbled_vector_fails(name, how):
    print(f"strobe path: {name} {how} must fail")
    run = broken(divider_run(), name, how)
    with pytest.raises((KeyError, ValueError)):
        strobe_path.divider_figures(run, CODE)


def test_phase_with_one_edge_fails():
    print("strobe path: c4_3 falling once and then stuck must fail")
    run = synthetic_run()
    toggles = divider_toggles(run)
    toggles["c4_3"] = toggles["c4_3"][:1]
    with pytest.raises(ValueError, match="c4_3 never toggles"):
        strobe_path.divider_figures(divider_run(toggles), CODE)


def test_missing_time_fails():
    print("strobe path: no time vector must fail")
    run = divider_run()
    del run.wave["time"]
    with pytest.raises(KeyError):
        strobe_path.divider_figures(run, CODE)
