"""Cell count of the synthesis report and the Liberty unpacking."""

import gzip

import pytest

from kouread.logic import synth

REPORT = """
=== read_logic ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
     6011        - wires
       23        - ports
       12    1.2E+00 cells
        9    0.919   AND4x1_ASAP7_75t_R
        3    1.137   DFFASRHQNx1_ASAP7_75t_R
"""


def test_counts_the_total_and_each_type():
    total, types = synth.cell_counts(REPORT)
    assert total == 12
    assert types == {"AND4x1_ASAP7_75t_R": 9, "DFFASRHQNx1_ASAP7_75t_R": 3}


def test_report_without_total_fails():
    with pytest.raises(ValueError, match="no cell total"):
        synth.cell_counts(REPORT.replace("cells", "things"))


def test_types_that_miss_the_total_fail():
    with pytest.raises(ValueError, match="add up"):
        synth.cell_counts(REPORT.replace("        3    1.137", "        4    1.137"))


def test_unpacks_compressed_and_plain_files(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    for name, file_name in synth.LIBRARIES.items():
        text = f"library ({name}) {{ }}\n".encode()
        if file_name.endswith(".gz"):
            with gzip.open(kit / file_name, "wb") as packed:
                packed.write(text)
        else:
            (kit / file_name).write_bytes(text)
    synth.unpack(kit, tmp_path / "lib")
    for name in synth.LIBRARIES:
        assert (tmp_path / "lib" / f"{name}.lib").read_text() == f"library ({name}) {{ }}\n"


def test_missing_library_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        synth.unpack(tmp_path, tmp_path / "lib")
