import pytest

from kouread import convergence, lane

DECK = """Title line
.include lane_stimulus.sp
* cap comment
.options klu vntol=1e-4
.tran 1p {lane_stop} 0 1.2p uic

.control
run
write lane.raw
.endc
.end
"""

SETTING = convergence.Setting("test", "0.5p", "klu rshunt=1e12", "a test")


def say(text):
    print(f"test: {text}", flush=True)


def row(name, setup, hold, eye, code0, energy, errors=0):
    return {"setting": name, "margin_setup_ps": setup, "margin_hold_ps": hold, "eye_height_mv": eye,
            "code0_offset_ps": code0, "energy_pj_per_bit": energy, "bit_errors": errors}


def test_setting_replaces_the_maximum_step_and_options():
    say("a setting rewrites the .tran maximum step and the .options line, nothing else")
    text = convergence.with_setting(DECK, SETTING)
    assert ".tran 1p {lane_stop} 0 0.5p uic" in text
    assert ".options klu rshunt=1e12\n" in text
    assert "vntol" not in text and "1.2p" not in text
    assert text.replace(".tran 1p {lane_stop} 0 0.5p uic", "").replace(".options klu rshunt=1e12", "") == \
        DECK.replace(".tran 1p {lane_stop} 0 1.2p uic", "").replace(".options klu vntol=1e-4", "")


def test_setting_adds_options_where_the_deck_has_none():
    text = convergence.with_setting(DECK.replace(".options klu vntol=1e-4\n", ""), SETTING)
    assert ".options klu rshunt=1e12\n.tran 1p {lane_stop} 0 0.5p uic" in text


def test_setting_refuses_a_deck_it_cannot_read():
    say("no .tran, two .tran, a .tran without start and cap, or two .options lines fail")
    with pytest.raises(convergence.StudyError):
        convergence.with_setting(DECK.replace(".tran", "* tran"), SETTING)
    with pytest.raises(convergence.StudyError):
        convergence.with_setting(DECK + ".tran 1p 2n 0 1p\n", SETTING)
    with pytest.raises(convergence.StudyError):
        convergence.with_setting(DECK.replace(" 0 1.2p uic", " uic"), SETTING)
    with pytest.raises(convergence.StudyError):
        convergence.with_setting(DECK + ".option gmin=1e-12\n", SETTING)


def test_deck_setting_reads_the_lane_deck():
    setting = convergence.deck_setting(lane.DECK.read_text())
    assert setting.max_step.endswith("p") and "klu" in setting.options
    assert convergence.deck_setting(DECK).max_step == "1.2p"


def test_statistics_from_the_rusage_lines():
    log = "Transient iterations = 64833\nTransient timepoints = 25087\nAccepted timepoints = 25086\nRejected timepoints = 1\n"
    assert convergence.run_statistics(log) == {"accepted": 25086, "rejected": 1, "iterations": 64833}
    with pytest.raises(convergence.StudyError):
        convergence.run_statistics(log.replace("Rejected", "Refused"))


def test_rows_are_judged_against_the_reference():
    say("differences are the row less the reference, and 0.5 ps, 0.5 mV and 2 % bound them")
    rows = convergence.judged([row("step_1p", 25.68, 25.29, 131.97, -3.24, 0.0900),
                               row("close", 25.78, 25.20, 132.29, -3.13, 0.0901),
                               row("far", 26.46, 24.68, 134.85, -2.29, 0.0902),
                               row("errors", 25.68, 25.29, 131.97, -3.24, 0.0900, errors=1),
                               row("hungry", 25.68, 25.29, 131.97, -3.24, 0.0930)])
    by = {entry["setting"]: entry for entry in rows}
    assert by["step_1p"]["within"] and by["close"]["within"]
    assert by["close"]["differences"]["margin_setup_ps"] == pytest.approx(0.10)
    assert by["close"]["differences"]["margin_hold_ps"] == pytest.approx(-0.09)
    assert by["far"]["differences"]["eye_height_mv"] == pytest.approx(2.88)
    assert not by["far"]["within"] and not by["errors"]["within"] and not by["hungry"]["within"]
    assert by["hungry"]["energy_difference_pct"] == pytest.approx(100 / 30)


def test_judging_needs_the_reference():
    with pytest.raises(convergence.StudyError):
        convergence.judged([row("step_2p", 26.46, 24.68, 134.85, -2.29, 0.0902)])


def test_unknown_setting_is_refused():
    with pytest.raises(convergence.StudyError):
        convergence.setting_named("step_3p", DECK)
    assert convergence.setting_named("deck", DECK).max_step == "1.2p"
    assert convergence.setting_named("step_1p", DECK).max_step == "1p"


def study_file(tmp_path, rows, problems=()):
    import json

    (tmp_path / "study.json").write_text(json.dumps({"corner": "tt_wire1", "commit": "abc1234", "local_changes": False,
                                                     "command": "python3 -m kouread.convergence lane", "rows": rows,
                                                     "problems": list(problems)}))
    return tmp_path


def test_table_prints_each_study_under_its_command(tmp_path, capsys):
    say("a finished study prints as a table under its command and commit")
    rows = convergence.judged([row("step_1p", 25.68, 25.29, 131.97, -3.24, 0.0900),
                               row("deck", 25.78, 25.20, 132.29, -3.13, 0.0901)])
    for entry in rows:
        entry.update({"max_step": "1p", "options": "klu", "accepted": 25086, "iterations": 64833, "cpu_minutes": 33.9})
    convergence.table([study_file(tmp_path, rows)])
    out = capsys.readouterr().out
    assert "python3 -m kouread.convergence lane`` at commit abc1234, tt_wire1" in out
    assert "25.78 (+0.10)" in out and "25.20 (-0.09)" in out and "64,833" in out and "     - yes" in out


def test_table_refuses_a_study_with_failed_runs(tmp_path):
    with pytest.raises(convergence.StudyError):
        convergence.table([study_file(tmp_path, [], problems=["step_1p: timestep too small"])])
    with pytest.raises(convergence.StudyError):
        convergence.table([tmp_path / "missing"])


def finished(tmp_path, deck_text=DECK, log_extra=""):
    inputs, folder = tmp_path / "inputs", tmp_path / "run"
    inputs.mkdir(parents=True)
    folder.mkdir(parents=True)
    for name in convergence.INPUT_FILES:
        (inputs / name).write_text(f"* {name}\n")
        (folder / name).write_text(f"* {name}\n")
    (inputs / "lane.sp").write_text(DECK)
    (folder / "lane.sp").write_text(convergence.with_setting(deck_text, SETTING).replace(
        "write lane.raw", "write lane.raw\nrusage all"))
    (folder / "lane.raw").write_text("raw")
    (folder / "lane.log").write_text("Transient iterations = 300\nAccepted timepoints = 100\nRejected timepoints = 2\n"
                                     "Total analysis time (seconds) = 90.0\n" + log_extra)
    return inputs, folder


def test_finished_run_is_taken_only_on_the_same_inputs_and_deck(tmp_path):
    say("an earlier run is measured again only where its inputs, deck and rusage log are all there and equal")
    inputs, folder = finished(tmp_path / "same")
    assert convergence.finished_run(inputs, folder, SETTING) == (1.5, {"accepted": 100, "rejected": 2, "iterations": 300})
    inputs, folder = finished(tmp_path / "deck", DECK.replace("1p {lane_stop}", "2p {lane_stop}"))
    assert convergence.finished_run(inputs, folder, SETTING) is None
    inputs, folder = finished(tmp_path / "input")
    (folder / convergence.INPUT_FILES[0]).write_text("* changed\n")
    assert convergence.finished_run(inputs, folder, SETTING) is None
    inputs, folder = finished(tmp_path / "failed", log_extra="Error: timestep too small\n")
    assert convergence.finished_run(inputs, folder, SETTING) is None
    inputs, folder = finished(tmp_path / "raw")
    (folder / "lane.raw").unlink()
    assert convergence.finished_run(inputs, folder, SETTING) is None


PACED = DECK.replace(".options", "* Step pacer: test\n.include lane_pace.sp\nCpace_s pace_s 0 1p\n* End of step pacer\n.options")


def test_fixed_cap_settings_take_the_pacer_out():
    say("every setting but the deck's own takes out the step pacer, so that its cap alone sets the step")
    text = convergence.with_setting(PACED, SETTING)
    assert "pace" not in text and ".tran 1p {lane_stop} 0 0.5p uic" in text
    assert convergence.deck_setting(PACED).pacer and not convergence.deck_setting(DECK).pacer
    kept = convergence.with_setting(PACED, convergence.deck_setting(PACED))
    assert "Cpace_s pace_s 0 1p" in kept
    with pytest.raises(convergence.StudyError):
        convergence.without_pacer(PACED.replace("* End of step pacer", "* end"))
    assert convergence.deck_setting(lane.DECK.read_text()).pacer
    assert lane.PACE_FILE in convergence.input_files(convergence.deck_setting(PACED))
    assert lane.PACE_FILE not in convergence.input_files(SETTING)


def test_comment_lines_do_not_count_in_a_finished_deck():
    assert convergence.simulated("t\n* a\n\nR1 a 0 1\n") == convergence.simulated("t\n* b\nR1 a 0 1\n\n")
    assert convergence.simulated("t\nR1 a 0 1\n") != convergence.simulated("t\nR1 a 0 2\n")
