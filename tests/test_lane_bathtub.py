"""Bathtub of a lane run: a folder without a finished run is refused."""

from kouread import lane_bathtub


def test_bathtub_of_a_missing_run_fails(tmp_path, capsys):
    print("bathtub: an empty folder holds no run")
    assert lane_bathtub.main([str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert "FAIL" in capsys.readouterr().out
    assert not (tmp_path / "out.png").exists()
