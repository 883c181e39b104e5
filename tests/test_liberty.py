"""Liberty reader tests."""

from pathlib import Path

import pytest

from kouread import liberty
from kouread.liberty import LibertyError

CASE = Path(__file__).resolve().parent / "cases" / "flop.lib"


@pytest.fixture(scope="module")
def library():
    return liberty.read(CASE)


def setup_table(library, edge):
    return liberty.constraint(library, "TESTDFF", "D", "CLK", "setup_rising", edge)


# Kit library

def test_kit_flop_at_tt():
    print("liberty: DFFHQNx1_ASAP7_75t_R pins and tables of the RVT TT library")
    flop = liberty.fifo_flop("tt")
    assert flop.d_cap_ff == pytest.approx(0.558822, abs=1e-9)
    assert flop.clk_cap_ff == pytest.approx(0.474736, abs=1e-9)
    assert flop.setup["rise"].at(20, 40) == pytest.approx(10.6362, abs=1e-6)
    assert flop.setup["fall"].at(5, 5) == pytest.approx(3.34519, abs=1e-6)
    assert flop.hold["fall"].at(20, 40) == pytest.approx(17.9405, abs=1e-6)
    assert flop.hold["rise"].at(5, 320) == pytest.approx(11.1162, abs=1e-6)

    # Data slew on the first axis: 20 and 40 ps rows at a 40 ps clock
    assert flop.setup["rise"].at(30, 40) == pytest.approx((10.6362 + 10.8594) / 2, abs=1e-6)


def test_kit_corners_read_their_own_library():
    print("liberty: D pin of the SS and FF libraries")
    assert liberty.library_path("ss").name == "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib"
    assert liberty.fifo_flop("ss").d_cap_ff == pytest.approx(0.524726, abs=1e-9)
    assert liberty.fifo_flop("ff").d_cap_ff == pytest.approx(0.62135, abs=1e-9)


def test_fifo_load_params():
    lines = liberty.fifo_load_params(liberty.fifo_flop("tt"))
    assert ".param fifo_d_cap=0.558822f" in lines
    assert ".param fifo_clk_cap=0.474736f" in lines


# Small library

def test_pin_capacitance(library):
    assert liberty.pin_capacitance(library, "TESTDFF", "D") == 0.25
    assert liberty.pin_capacitance(library, "TESTDFF", "CLK") == 0.125


def test_clock_first_template_is_transposed(library):
    print("liberty: a table indexed clock first reads as data by clock")
    table = setup_table(library, "rise")
    assert list(table.data_slew_ps) == [10, 20, 40]
    assert list(table.clock_slew_ps) == [10, 30]
    assert table.at(20, 10) == 2
    assert table.at(40, 30) == 14
    assert table.at(10, 30) == 11


def test_interpolation_inside_a_cell(library):
    assert setup_table(library, "rise").at(30, 20) == pytest.approx(8.0)


def test_table_index_overrides_template(library):
    table = setup_table(library, "fall")
    assert list(table.clock_slew_ps) == [10, 50]
    assert table.at(10, 30) == pytest.approx(-6.0)


def test_hold_tables(library):
    rise = liberty.constraint(library, "TESTDFF", "D", "CLK", "hold_rising", "rise")
    fall = liberty.constraint(library, "TESTDFF", "D", "CLK", "hold_rising", "fall")
    assert rise.at(15, 20) == pytest.approx(6.0)
    assert fall.at(15, 20) == pytest.approx(7.0)


# Failures

@pytest.mark.parametrize("data, clock", [(4.9, 20), (41, 20), (20, 9), (20, 31), (float("nan"), 20)])
def test_slew_outside_the_table_fails(library, data, clock):
    with pytest.raises(LibertyError):
        setup_table(library, "rise").at(data, clock)


def test_missing_cell_fails(library):
    with pytest.raises(LibertyError, match="NOSUCH"):
        liberty.pin_capacitance(library, "NOSUCH", "D")


def test_missing_pin_fails(library):
    with pytest.raises(LibertyError):
        liberty.pin_capacitance(library, "TESTDFF", "Q")


def test_missing_arc_fails(library):
    with pytest.raises(LibertyError):
        liberty.constraint(library, "TESTDFF", "D", "CLK", "recovery_rising", "rise")
    with pytest.raises(LibertyError):
        liberty.constraint(library, "TESTDFF", "D", "CLK", "setup_rising", "both")


@pytest.mark.parametrize("change", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("capacitance : 0.25;", "capacitance : ;"),
    lambda text: text.replace("capacitance : 0.25;", "capacitance : big;"),
    lambda text: text.replace('"11, 12, 14"', '"11, 12"'),
    lambda text: text.replace('"1, 2, 4", \\', '"1, 2, x4", \\'),
    lambda text: text.replace("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);"),
    lambda text: text.replace('index_2 ("10, 20, 40");', 'index_2 ("10, 40, 20");'),
    lambda text: text.replace("cell (TESTDFF) {", "cell (TESTDFF) { @"),
])
def test_garbled_file_fails(tmp_path, change):
    path = tmp_path / "garbled.lib"
    path.write_text(change(CASE.read_text()))
    with pytest.raises(LibertyError):
        library = liberty.read(path)
        liberty.pin_capacitance(library, "TESTDFF", "D")
        for edge in ("rise", "fall"):
            setup_table(library, edge).at(20, 20)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError):
        liberty.read(tmp_path / "none.lib")


def test_unknown_process_fails():
    with pytest.raises(LibertyError):
        liberty.library_path("nokit")
