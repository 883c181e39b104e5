"""IBIS tables, file and comparison."""

import numpy as np
import pytest

from kouread import ibis, spice


def synthetic(vddq, scale=1.0, capacitance=200e-15):
    """A sweep whose ground current is a 40 ohm line and whose power current is a square law above vddq."""
    pin = np.round(ibis.SWEEP_START + ibis.SWEEP_STEP * np.arange(1701), 6)
    power = scale * 1e-2 * np.clip(pin - vddq, 0, None) ** 2
    ground = scale * pin / 40.0
    points = [share * vddq / 2 for share in ibis.BIAS_SHARES]
    frequency = np.linspace(ibis.AC_START, ibis.AC_STOP, ibis.AC_POINTS)
    caps = np.full((len(points), ibis.AC_POINTS), capacitance)
    return ibis.Input(pin, ground + power, power, points, frequency, caps)


def views(columns):
    """Views of both models from synthetic sweeps, one a column."""
    corners = spice.corners()
    voltages = ibis.table_voltages()
    result = []
    for name, odt_on, _ in ibis.MODELS:
        ground, power = ibis.clamp_columns(columns, [corners[c].params["vddq"] for _, c in ibis.COLUMNS], voltages)
        ground_rows, ground_fit = ibis.choose_rows(voltages, ground)
        power_rows, power_fit = ibis.choose_rows(voltages, power)
        caps = [ibis.c_comp(data, 2)[0] for data in columns]
        result.append(ibis.View(name, odt_on, caps, voltages[ground_rows], ground[:, ground_rows],
                                voltages[power_rows], power[:, power_rows], ground_fit, power_fit))
    return result


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    print("ibis: writing a file from synthetic sweeps with distinct columns")
    corners = spice.corners()
    columns = [synthetic(corners[name].params["vddq"], scale, cap)
               for (_, name), scale, cap in zip(ibis.COLUMNS, (1.0, 0.8, 1.3), (200e-15, 240e-15, 160e-15))]
    path = tmp_path_factory.mktemp("ibis") / ibis.FILE_NAME
    path.write_text(ibis.ibs_text(views(columns), corners))
    return path, columns


def test_rows_follow_a_square_law_and_stop_at_the_limit():
    print("ibis: rows of a square law within the aim, and a limit that binds")
    voltages = np.linspace(0.0, 1.0, 1001)
    columns = np.array([voltages ** 2, 2 * voltages ** 2])
    rows, worst = ibis.choose_rows(voltages, columns, limit=100, aim=0.005)
    fitted = np.interp(voltages, voltages[rows], columns[1][rows])
    assert worst <= 0.005
    assert np.max(ibis.relative_error(fitted, columns[1], 0.02)) <= 0.005
    rows, worst = ibis.choose_rows(voltages, columns, limit=4, aim=0.005)
    assert len(rows) == 4 and worst > 0.005

    # A straight line needs its two ends only
    rows, worst = ibis.choose_rows(voltages, np.array([3 * voltages - 1]))
    assert list(rows) == [0, 1000] and worst < 1e-12


def test_relative_error_uses_the_floor_only_below_it():
    print("ibis: relative error against the larger of the value and the floor")
    error = ibis.relative_error(np.array([1.1, 0.02]), np.array([1.0, 0.01]), 0.05)
    assert error == pytest.approx([0.1, 0.2])


def test_power_clamp_rows_are_vddq_less_the_pin():
    print("ibis: POWER clamp rows referred to vddq, GND clamp rows to ground")
    data = synthetic(0.5)
    voltages = np.array([-0.5, 0.0, 0.25])
    ground, power = ibis.clamp_columns([data], [0.5], voltages)
    assert ground[0] == pytest.approx(voltages / 40.0)

    # Table voltage -0.5 is the pin at 1.0 V, half a volt above the rail
    assert power[0] == pytest.approx([1e-2 * 0.25, 0.0, 0.0])


def test_file_reads_back_with_its_columns_in_order(written):
    print("ibis: C_comp and clamp columns as pyibis-ami reads them")
    path, columns = written
    models, _ = ibis.read_back(path)
    model = models[ibis.MODELS[0][0]]
    assert [ibis.file_c_comp(model, column) for column, _ in ibis.COLUMNS] == pytest.approx(
        [200e-15, 240e-15, 160e-15], rel=1e-3)
    for (column, name), data in zip(ibis.COLUMNS, columns):
        voltages, currents = ibis.file_current(model, "gnd_clamp", column)
        assert np.interp(0.25, voltages, currents) == pytest.approx(
            0.25 / 40.0 * {"typ": 1.0, "min": 0.8, "max": 1.3}[column], rel=1e-3)
    assert model.mtype.lower() == "input"


def test_file_names_the_ami_model(written):
    print("ibis: the terminated model names make ami's files")
    path, _ = written
    ibis.executable(path)


def test_iv_error_is_the_interpolation_error_off_the_rows(written):
    print("ibis: a sweep off the rows sees the table's own interpolation error, and a 5 % shift")
    path, columns = written
    models, _ = ibis.read_back(path)
    model = models[ibis.MODELS[0][0]]
    assert ibis.iv_error(model, "typ", 0.5, columns[0]) < 0.01

    # Scale the transistors' power clamp: the error is 1 - 1 / 1.05 there
    shifted = synthetic(0.5)
    ground = shifted.ground_a
    shifted.power_a = shifted.power_a * 1.05
    shifted.total_a = ground + shifted.power_a
    assert ibis.iv_error(model, "typ", 0.5, shifted) == pytest.approx(1 - 1 / 1.05, abs=0.006)

    # The min column against typ transistors is 20 % off on the ground clamp
    assert ibis.iv_error(model, "min", 0.5, columns[0]) == pytest.approx(0.2, abs=0.01)


def test_cin_error_leaves_out_the_extraction_point(written):
    print("ibis: C_comp against each bias and frequency but its own")
    path, _ = written
    models, _ = ibis.read_back(path)
    model = models[ibis.MODELS[0][0]]
    data = synthetic(0.5, capacitance=200e-15)
    assert ibis.cin_error(model, "typ", data) == pytest.approx(0.0, abs=1e-3)
    column = int(np.argmin(np.abs(data.frequency - ibis.C_FREQUENCY)))
    data.capacitance[2, column] = 100e-15
    assert ibis.cin_error(model, "typ", data) == pytest.approx(0.0, abs=1e-3)
    data.capacitance[0, 0] = 250e-15
    assert ibis.cin_error(model, "typ", data) == pytest.approx(0.2, rel=1e-3)


def test_garbled_file_and_unknown_corner_fail(tmp_path, written):
    print("ibis: a garbled file and a corner with no column must fail")
    bad = tmp_path / "bad.ibs"
    bad.write_text("[IBIS Ver] 7.0\n[Model] x\nModel_type\n")
    with pytest.raises(ibis.IbisError):
        ibis.read_back(bad)
    path, _ = written
    with pytest.raises(ibis.IbisError, match="no IBIS column"):
        ibis.judge(path, spice.corners()["ss_cold"], tmp_path)
    with pytest.raises(ibis.IbisError, match="not three numbers"):
        models, _ = ibis.read_back(path)
        model = models[ibis.MODELS[0][0]]
        model.c_comp = [1e-13]
        ibis.file_c_comp(model, "typ")


def test_deck_lines_offset_the_sweep_and_start_from_the_sweep():
    print("ibis: the judged sweep sits half a step off, and the ac deck carries nodesets")
    lines = ibis.dc_lines(True, ibis.SWEEP_STEP / 2)
    assert f"dc Vpin {ibis.SWEEP_START + 0.0005:.6f}" in "\n".join(lines)
    assert lines[0].endswith("{vdd}") and ibis.dc_lines(False)[0].endswith("{0}")
    lines = ibis.ac_lines(True, 0.125, {"vref": 0.124, "xrx.ap": 0.18})
    assert ".nodeset v(vref)=0.124 v(xrx.ap)=0.18" in lines
    assert "alter vpin dc=0.125000" in lines
