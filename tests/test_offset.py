"""Offset bench tests."""

import numpy as np
import pytest

from kouread import blocks, offset, spice
from kouread.model import params, synthetic


def say(text):
    print(f"offset: {text}")


def unit_cell(name, fins, count):
    """A subcircuit of count devices of one fin count, named N0, N1 and so on."""
    lines = [f".subckt {name} a b vdd vss"]
    lines += [f"N{index} a b vss vss nmos_lvt l=20n nfin={fins}" for index in range(count)]
    lines.append(f".ends {name}")
    return "\n".join(lines)


# Device lines

def test_delvtrand_goes_on_a_plain_line():
    line = "N1 d g s b nmos_lvt l=20n nfin=2"
    assert offset.with_delvtrand(line, 1.5e-3) == "N1 d g s b nmos_lvt l=20n nfin=2 delvtrand=1.500000e-03"


def test_delvtrand_goes_ahead_of_a_comment():
    line = "Ninp ap inp sp vdd pmos_slvt l=20n nfin=48 asej={aj(48)} $ 48 fins: 1.8 mV"
    changed = offset.with_delvtrand(line, -2e-3)
    assert changed == "Ninp ap inp sp vdd pmos_slvt l=20n nfin=48 asej={aj(48)} delvtrand=-2.000000e-03 $ 48 fins: 1.8 mV"
    assert offset.fin_count(changed) == 48


def test_a_device_that_already_carries_delvtrand_fails():
    with pytest.raises(offset.OffsetError):
        offset.with_delvtrand("N1 d g s b nmos_lvt l=20n nfin=2 delvtrand=0.01", 1e-3)


@pytest.mark.parametrize("line", ["N1 d g s b nmos_lvt l=20n", "N1 d g s b nmos_lvt l=20n nfin=0",
                                  "N1 d g s b nmos_lvt l=20n nfin=2 nf=2", "N1 d g s b nmos_lvt l=20n nfin=2 m=4",
                                  "N1 d g s b nmos_lvt l=20n nfin={k}"])
def test_a_fin_count_that_is_missing_or_scaled_fails(line):
    with pytest.raises(offset.OffsetError):
        offset.fin_count(line)


def test_a_continued_device_takes_delvtrand_on_its_last_line():
    text = ".subckt cont a b vss\nN1 a b vss vss nmos_lvt\n+ l=20n nfin=4 $ four fins\nR1 a b 1k\n.ends cont"
    copy, draws = offset.mismatched(offset.subcircuit(text, "cont"), "cont_copy", np.random.default_rng(1))
    assert copy[0] == ".subckt cont_copy a b vss" and copy[-1] == ".ends cont_copy"
    assert copy[1] == "N1 a b vss vss nmos_lvt"
    assert copy[2].startswith("+ l=20n nfin=4 delvtrand=") and copy[2].endswith("$ four fins")
    assert copy[3] == "R1 a b 1k"
    assert [(name, fins) for name, fins, _ in draws] == [("N1", 4)]


def test_a_cell_with_an_instance_fails():
    text = ".subckt outer a vss\nXinner a vss inner\n.ends outer"
    with pytest.raises(offset.OffsetError):
        offset.mismatched(offset.subcircuit(text, "outer"), "outer_copy", np.random.default_rng(1))


def test_a_missing_or_repeated_cell_fails():
    text = unit_cell("one", 1, 2)
    with pytest.raises(offset.OffsetError):
        offset.subcircuit(text, "other")
    with pytest.raises(offset.OffsetError):
        offset.subcircuit(text + "\n" + text, "one")


# Drawn values

def test_draws_scale_with_the_inverse_square_root_of_fins():
    say("2000 devices of 1 fin and 2000 of 16 fins: sigma 10 mV and 2.5 mV")
    rng = np.random.default_rng(7)
    spreads = {}
    for fins in (1, 16):
        _, draws = offset.mismatched(offset.subcircuit(unit_cell("unit", fins, 2000), "unit"), "copy", rng)
        spreads[fins] = np.std([value for _, _, value in draws])
        say(f"{fins} fins: sigma {spreads[fins]:.3f} mV")
    assert spreads[1] == pytest.approx(10.0, rel=0.06)
    assert spreads[16] == pytest.approx(2.5, rel=0.06)


def test_draws_land_on_the_lines_in_volts():
    copy, draws = offset.mismatched(offset.subcircuit(unit_cell("unit", 4, 3), "unit"), "copy",
                                    np.random.default_rng(3))
    for line, (_, _, value) in zip(copy[1:-1], draws):
        volts = float(line.split("delvtrand=")[1].split()[0])
        assert volts == pytest.approx(value * 1e-3, rel=1e-5)


def test_draws_repeat_for_a_seed_and_differ_between_seeds():
    netlist = spice.cell_netlist(["vref_dac", "rx_bias", "rx"])
    first, draws = offset.mismatch_netlist(netlist, 5)
    again, _ = offset.mismatch_netlist(netlist, 5)
    other, _ = offset.mismatch_netlist(netlist, 6)
    assert first == again
    assert first != other
    say(f"devices per site: {[(site, len(values)) for site, values in draws.items()]}")
    assert [len(draws[site]) for site, _, _ in offset.SITES] == [138, 6, 28, 28]


def test_every_device_of_the_front_end_cells_is_mismatched():
    netlist = spice.cell_netlist(["vref_dac", "rx_bias", "rx"])
    text, draws = offset.mismatch_netlist(netlist, 11)
    devices = [line for line in text.split("\n") if line[:1] in ("N", "n")]
    assert len(devices) == sum(len(values) for values in draws.values())
    assert all("delvtrand=" in line for line in devices)

    # Normalised by their own sigma the draws have unit spread
    normalised = [value * np.sqrt(fins) / offset.SIGMA_MV for values in draws.values() for _, fins, value in values]
    assert np.std(normalised) == pytest.approx(1.0, abs=0.15)


# Deck

def test_seed_deck_points_every_site_at_its_copy():
    deck, windows = offset.stimulus(blocks.deck(offset.DECK), 42, 140.0, False)
    deck = offset.seed_deck(deck, "/tmp/seed.spice")
    lines = deck.split("\n")
    assert lines[1] == ".include /tmp/seed.spice"
    for instance, _, copy in offset.SITES:
        found = [line for line in lines if line.split()[:1] == [instance]]
        assert len(found) == 1 and found[0].split()[-1] == copy
    sources = {line.split()[0]: " ".join(line.split()[3:]) for line in lines if line.startswith(("Vc", "Vdq", "Vt "))}
    say(f"code 42 sources: {sources}")
    assert [sources[f"Vc{bit}"] for bit in range(6)] == ["0", "{vdd}", "0", "{vdd}", "0", "{vdd}"]
    assert sources["Vt"] == "{vddq/4+0.07}"
    assert sorted(windows) == ["dq_down", "dq_up"]


def test_ramps_run_down_then_up_about_their_centres():
    say("DQ about 140 mV from 210 to 70 mV and back, DQS_t 70 mV about DQS_c, 1 ns settling and 2.8 ns ramps")
    deck, windows = offset.stimulus(blocks.deck(offset.DECK), 5, 140.0, True)
    lines = {line.split()[0]: line for line in deck.split("\n") if line.startswith(("Vdq", "Vt ", ".tran"))}
    assert lines["Vdq"] == "Vdq pad_dq 0 pwl(0n 0.210000 1n 0.210000 3.8n 0.070000 6.6n 0.210000)"
    assert lines["Vt"] == "Vt pad_dqs_t 0 pwl(0n {vddq/4+0.07} 1n {vddq/4+0.07} 3.8n {vddq/4-0.07} 6.6n {vddq/4+0.07})"
    assert lines[".tran"] == ".tran 1p 6.6n 0 5p"
    assert windows["dq_down"] == pytest.approx((1e-9, 3.8e-9)) and windows["dqs_up"] == pytest.approx((3.8e-9, 6.6e-9))


def test_operating_point_stimulus_saves_every_node():
    deck, _ = offset.stimulus(blocks.deck(offset.DECK), 5, 140.0, True, operating_point=True)
    section = deck[deck.index(offset.BEGIN):deck.index(offset.END)]
    assert ".op" in section.split("\n") and ".save" not in section and ".tran" not in section


def test_seed_deck_takes_every_include_after_the_title():
    deck, _ = offset.stimulus(blocks.deck(offset.DECK), 5, 140.0, True)
    lines = offset.seed_deck(deck, "/tmp/seed.spice", "/tmp/nodesets.spice").split("\n")
    assert lines[1:3] == [".include /tmp/seed.spice", ".include /tmp/nodesets.spice"]
    assert lines[0] == blocks.deck(offset.DECK).split("\n")[0]


def test_nodesets_cover_node_voltages_only():
    wave = {"v(vref)": np.array([0.126]), "v(xrx_dq.cp)": np.array([0.6999999]), "v(n.xdac.npass1_0#dint)": np.array([0.1]),
            "i(vdd)": np.array([-1e-3])}
    assert offset.nodeset_lines(wave) == [".nodeset v(vref)=0.126", ".nodeset v(xrx_dq.cp)=0.6999999"]
    with pytest.raises(offset.OffsetError):
        offset.nodeset_lines({"i(vdd)": np.array([-1e-3])})


def test_a_deck_without_a_site_fails():
    deck = blocks.deck(offset.DECK).replace("Xrx_dqs ", "Xrx_strobe ")
    with pytest.raises(offset.OffsetError):
        offset.seed_deck(deck, "/tmp/seed.spice")


def test_a_code_out_of_range_fails():
    with pytest.raises(offset.OffsetError):
        offset.stimulus(blocks.deck(offset.DECK), 64, 126.0, True)


def test_delvtrand_moves_the_device_current(tmp_path):
    say("one-fin NMOS and PMOS at 0.35 V of gate drive, delvtrand of 0 and +-20 mV")
    deck = ["delvtrand check", "Vd d 0 0.7", "Vg g 0 0.35", "Vgp gp 0 0.35"]
    for kind, drain, gate, source in (("n", "d", "g", "0"), ("p", "0", "gp", "d")):
        for name, shift in (("0", None), ("up", 0.02), ("down", -0.02)):
            node = f"{kind}{name}"
            extra = "" if shift is None else f" delvtrand={shift}"
            model = "nmos_lvt" if kind == "n" else "pmos_lvt"
            deck += [f"V{node} {drain} {node} 0",
                     f"N{node} {node} {gate} {source} {source} {model} l=20n nfin=1{extra}"]
    deck += [".control", "op"]
    deck += [f"let current_{kind}{name} = abs(i(v{kind}{name}))" for kind in "np" for name in ("0", "up", "down")]
    deck += [f"print current_{kind}{name}" for kind in "np" for name in ("0", "up", "down")]
    deck += [".endc", ".end"]
    log = spice.run("\n".join(deck) + "\n", tmp_path, spice.corners()["tt"], name="delvtrand", cells=[])
    currents = spice.measures(log)
    say(f"currents: {currents}")

    # A positive delvtrand lowers |Vth| of either flavour, so more current flows
    for kind in "np":
        nominal = currents[f"current_{kind}0"]
        assert currents[f"current_{kind}up"] > 1.1 * nominal
        assert currents[f"current_{kind}down"] < nominal / 1.1


# Trip points

WINDOWS = {"dq_down": (1e-9, 3e-9), "dq_up": (3e-9, 5e-9), "dqs_down": (1e-9, 3e-9), "dqs_up": (3e-9, 5e-9)}


def ramp_run(reference, span, down_trip, up_trip, supply=0.7, wobble=0.0):
    """Input, reference and output of a latching receiver ramped down then up by span about
    reference. Its output crosses half the supply going down where the input is down_trip from
    the reference, and if it got there, going up again at up_trip; each switch is linear over
    1 mV of input so that the crossing lands exactly.

    wobble moves the reference during the ramps, as the kickback on vref does.
    """
    time_ = np.arange(0.0, 5e-9 + 1e-12, 5e-12)
    ramp = np.interp(time_, [0.0, 1e-9, 3e-9, 5e-9], [span, span, -span, span])
    moved = reference + wobble * np.sin(2 * np.pi * time_ / 1.3e-9) * (time_ > 1e-9)
    switch = lambda trip: np.clip(0.5 + (ramp - trip) / 0.001, 0.0, 1.0)
    went_low = -span < down_trip - 0.0005
    later = switch(up_trip) if went_low else np.ones_like(ramp)
    output = np.where(time_ <= 3e-9, switch(down_trip), later) * supply
    return time_, moved + ramp, moved, output


def ramp_wave(dq, dqs):
    time_, pad, vref, dq_out = dq
    _, pad_t, pad_c, dqs_out = dqs
    return {"time": time_, "v(vdd)": np.full_like(time_, 0.7), "v(pad_dq)": pad, "v(vref)": vref,
            "v(dq_out)": dq_out, "v(pad_dqs_t)": pad_t, "v(pad_dqs_c)": pad_c, "v(dqs_out)": dqs_out}


def test_trips_with_hysteresis():
    say("DQ about 124 mV trips at -5 mV going down and +7 mV going up: +1 mV, 12 mV of hysteresis")
    wave = ramp_wave(ramp_run(0.124, 0.05, -0.005, 0.007), ramp_run(0.125, 0.05, 0.002, 0.006))
    found = offset.receiver_trip(wave, "dq", WINDOWS)
    assert found["trip_mv"] == pytest.approx(1.0, abs=0.01)
    assert found["hysteresis_mv"] == pytest.approx(12.0, abs=0.01)
    assert found["reference_mv"] == pytest.approx(124.0, abs=1e-6)
    strobe = offset.receiver_trip(wave, "dqs", WINDOWS)
    assert strobe["trip_mv"] == pytest.approx(4.0, abs=0.01)
    assert strobe["hysteresis_mv"] == pytest.approx(4.0, abs=0.01)


def test_trips_are_read_against_the_moving_reference():
    say("vref wobbling 2 mV during the ramps leaves the trips where the receiver sees them")
    wave = ramp_wave(ramp_run(0.124, 0.05, -0.005, 0.007, wobble=0.002), ramp_run(0.125, 0.05, 0.0, 0.0))
    found = offset.receiver_trip(wave, "dq", WINDOWS)
    assert found["trip_mv"] == pytest.approx(1.0, abs=0.01)
    assert found["reference_mv"] == pytest.approx(124.0, abs=1e-6)


def test_a_receiver_that_never_trips_fails():
    wave = ramp_wave(ramp_run(0.124, 0.05, -0.06, 0.007), ramp_run(0.125, 0.05, 0.0, 0.0))
    with pytest.raises(offset.OffsetError):
        offset.receiver_trip(wave, "dq", WINDOWS)


def test_a_receiver_that_trips_twice_in_a_ramp_fails():
    time_, driven, reference, output = ramp_run(0.124, 0.05, -0.005, 0.007)
    output[(time_ > 1.5e-9) & (time_ < 1.6e-9)] = 0.0
    wave = ramp_wave((time_, driven, reference, output), ramp_run(0.125, 0.05, 0.0, 0.0))
    with pytest.raises(offset.OffsetError):
        offset.receiver_trip(wave, "dq", WINDOWS)


def write_raw(path, vectors):
    names = ["time"] + [name for name in vectors if name != "time"]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    header = ["Title: offset test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    header += [f"\t{number}\t{name}\t{'time' if name == 'time' else 'voltage'}" for number, name in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(data.tobytes())


def test_trips_from_a_raw_file(tmp_path):
    wave = ramp_wave(ramp_run(0.124, 0.05, -0.005, 0.007), ramp_run(0.125, 0.05, -0.001, 0.003))
    write_raw(tmp_path / "offset_tb.raw", wave)
    read = offset.read_ramps(tmp_path / "offset_tb.raw")
    assert offset.receiver_trip(read, "dq", WINDOWS)["trip_mv"] == pytest.approx(1.0, abs=0.01)
    assert offset.receiver_trip(read, "dqs", WINDOWS)["trip_mv"] == pytest.approx(1.0, abs=0.01)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(offset.OffsetError):
        offset.read_ramps(tmp_path / "offset_tb.raw")


def test_a_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "offset_tb.raw"
    write_raw(path, ramp_wave(ramp_run(0.124, 0.05, -0.005, 0.007), ramp_run(0.125, 0.05, 0.0, 0.0)))
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(offset.OffsetError):
        offset.read_ramps(path)
    path.write_bytes(b"\x00\xff garbage \x10" * 40)
    with pytest.raises(offset.OffsetError):
        offset.read_ramps(path)


def test_a_raw_file_without_an_output_fails(tmp_path):
    wave = ramp_wave(ramp_run(0.124, 0.05, -0.005, 0.007), ramp_run(0.125, 0.05, 0.0, 0.0))
    del wave["v(dqs_out)"]
    write_raw(tmp_path / "offset_tb.raw", wave)
    with pytest.raises(offset.OffsetError):
        offset.read_ramps(tmp_path / "offset_tb.raw")


# Residual and worst

def test_residual_is_trip_less_aim():
    row = offset.Seed(seed=1, dq_offset_mv=3.0, dq_hysteresis_mv=14.0, dqs_offset_mv=-1.0, dqs_hysteresis_mv=28.0,
                      code=30, aim_mv=124.5, trip_mv=123.25)
    assert row.residual_mv == pytest.approx(-1.25)


@pytest.mark.parametrize("values", [[-5.0, 3.0], [3.0, -5.0], [0.5, -5.0, 4.9]])
def test_worst_magnitude_in_either_order(values):
    assert offset.worst_magnitude(values) == pytest.approx(5.0)


def test_worst_of_nothing_fails():
    with pytest.raises(offset.OffsetError):
        offset.worst_magnitude([])
    with pytest.raises(offset.OffsetError):
        offset.worst_magnitude([1.0, np.nan])


def test_spread_is_the_sample_sigma():
    assert offset.spread([1.0, 3.0]) == pytest.approx(np.sqrt(2.0))
    with pytest.raises(offset.OffsetError):
        offset.spread([1.0])


# Strobe slope and duty error

def test_slopes_of_a_sine():
    say("200 mV differential at 8 GHz crosses at 2 pi f A = 10.05 mV/ps")
    time_ = np.arange(0.0, 500e-12, 0.5e-12)
    wave = 0.2 * np.sin(2 * np.pi * 8e9 * time_ + 0.3)
    rising, falling = blocks.crossing_slopes(time_, wave, 0.0, 500e-12)
    assert rising.size == 4 and falling.size == 4
    assert np.all(rising * 1e-9 == pytest.approx(2 * np.pi * 8e9 * 0.2 * 1e-9, rel=0.005))
    assert np.all(falling * 1e-9 == pytest.approx(2 * np.pi * 8e9 * 0.2 * 1e-9, rel=0.005))


def test_slopes_keep_rising_and_falling_apart():
    say("a triangle rising at 20 mV/ps and falling at 10 mV/ps")
    period = 30e-12
    time_ = np.arange(0.0, 4 * period, 0.25e-12)
    phase = np.mod(time_, period)
    rise = period / 3
    wave = np.where(phase < rise, -0.1 + 0.2 * phase / rise, 0.1 - 0.2 * (phase - rise) / (period - rise))
    rising, falling = blocks.crossing_slopes(time_, wave, 0.0, 4 * period)
    assert np.median(rising) * 1e-9 == pytest.approx(20.0, rel=0.01)
    assert np.median(falling) * 1e-9 == pytest.approx(10.0, rel=0.01)


def test_slopes_need_crossings():
    time_ = np.arange(0.0, 100e-12, 1e-12)
    with pytest.raises(blocks.BlockError):
        blocks.crossing_slopes(time_, np.full_like(time_, 0.1), 0.0, 100e-12)


def test_duty_error_from_offset_and_slopes():
    say("1 mV above the crossing at 10 and 5 mV/ps shortens the high time by 0.3 ps")
    assert float(offset.duty_error_ps(1.0, 10.0, 5.0)) == pytest.approx(-0.3)
    assert float(offset.duty_error_ps(-2.0, 10.0, 5.0)) == pytest.approx(0.6)
    with pytest.raises(offset.OffsetError):
        offset.duty_error_ps(1.0, 0.0, 5.0)


# Figures

def rows(residuals, dqs_offsets):
    return [offset.Seed(seed=index + 1, dq_offset_mv=float(index), dq_hysteresis_mv=14.0, dqs_offset_mv=dqs,
                        dqs_hysteresis_mv=28.0, code=30, aim_mv=125.0, trip_mv=125.0 + residual)
            for index, (residual, dqs) in enumerate(zip(residuals, dqs_offsets))]


def test_figures_known_answer():
    values = offset.figures(rows([1.0, -3.0, 2.0], [2.0, -2.0, 0.0]), (10.0, 10.0))
    assert values["seeds"] == 3 and values["untrained_seeds"] == 0
    assert values["residual_max_mv"] == pytest.approx(3.0)
    assert values["dq_offset_sigma_mv"] == pytest.approx(1.0)
    assert values["dqs_offset_sigma_mv"] == pytest.approx(2.0)
    assert values["dqs_duty_sigma_ps"] == pytest.approx(0.4)
    assert values["dqs_duty_3sigma_ps"] == pytest.approx(1.2)


def test_untrained_seeds_leave_the_residual_but_keep_their_offsets():
    found = rows([1.0, -7.0, 2.0, 0.5], [2.0, -2.0, 0.0, 6.0])
    found[1].untrained = "VREF training on the model failed"
    found[1].trip_mv = None
    values = offset.figures(found, (10.0, 10.0))
    assert values["seeds"] == 3 and values["untrained_seeds"] == 1
    assert values["residual_max_mv"] == pytest.approx(2.0)
    assert values["dqs_offset_sigma_mv"] == pytest.approx(np.std([2.0, -2.0, 0.0, 6.0], ddof=1))


def test_figures_refuse_a_trained_seed_without_its_trip():
    found = rows([1.0, 2.0], [0.0, 1.0])
    found[1].trip_mv = None
    with pytest.raises(offset.OffsetError):
        offset.figures(found, (10.0, 10.0))


def test_figures_need_a_trained_seed():
    found = rows([1.0, 2.0], [0.0, 1.0])
    for row in found:
        row.untrained, row.trip_mv = "clipped", None
    with pytest.raises(offset.OffsetError):
        offset.figures(found, (10.0, 10.0))


def test_figure_lines():
    lines = offset.figure_lines({"seeds": 32, "residual_max_mv": 1.23456789})
    assert lines == ["seeds = 32", "residual_max_mv = 1.23457"]
    for bad in ({"Residual": 1.0}, {"residual_max_mv": float("nan")}, {"seeds": True}):
        with pytest.raises(offset.OffsetError):
            offset.figure_lines(bad)


# Aim of the VREF search on the model

def eye_params(**channel):
    """Cursors of 20, 210 and 20 mV with 60 ps ramps: a PRBS eye symmetric about 125 mV."""
    pulse = synthetic.cursor_pulse(20.0, 210.0, 20.0, 60.0).tolist()
    dac = [60.0 + 130.0 / 63 * code for code in range(64)]
    return params.parse(synthetic.params(channel={"pulse_mv": pulse, **channel}, dac={"vref_mv": dac}))


def test_aim_is_the_eye_centre_whatever_the_offset():
    offsets = np.array([-12.0, 12.0, -6.0, 6.0, -3.0, 3.0, 0.0, 9.0])
    result = offset.train_byte(eye_params(), offsets)
    trips = np.array([result.link.vref_mv(code) for code in result.codes.vref]) + offsets
    say(f"codes {list(result.codes.vref)}, aims {np.round(result.aim_mv, 2).tolist()} mV, "
        f"model residuals {np.round(trips - result.aim_mv, 2).tolist()} mV")
    assert np.all(np.abs(result.aim_mv - 125.0) < 0.5)

    # VREF moves against the offset, so the trip lands within a DAC step of the aim
    assert np.all(np.abs(trips - result.aim_mv) <= 130.0 / 63)


def test_aim_follows_the_pad_level():
    say("the same eye 5 mV higher at the pad is aimed 5 mV higher")
    low = offset.train_byte(eye_params(), np.zeros(8)).aim_mv
    high = offset.train_byte(eye_params(low_mv=5.0), np.zeros(8)).aim_mv
    assert np.all(high - low == pytest.approx(5.0, abs=0.05))


def test_a_byte_that_cannot_train_raises_its_cause():
    say("60 mV on one DQ pushes its VREF range onto code 0 at every search point")
    with pytest.raises(offset.TrainingError) as raised:
        offset.train_byte(eye_params(), [60.0] + [0.0] * 7)
    say(f"cause: {raised.value}")
    assert "clipped" in str(raised.value)
