# Generated cell and bench checks
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
OUTPUTS = {
    "deskew": ["cells/deskew.sp"],
    "dq_replica": ["cells/dq_replica.sp"],
    "gate": ["cells/dqs_gate.sp", "cells/gate_delay.sp"],
    "gate_benches": ["benches/dqs_gate_tb.sp", "benches/gate_delay_tb.sp"],
}
STROBE_CELLS = ["dqs_gate", "dqs_delay", "pi", "clk_buf"]


def generate(name, *options):
    print(f"running cellgen/{name}.py {' '.join(options)}")
    return subprocess.run([sys.executable, str(ROOT / "cellgen" / f"{name}.py"), *options],
                          capture_output=True, text=True, timeout=60)


def copy_cells(folder, names):
    folder.mkdir()
    for name in names:
        shutil.copy(ROOT / "cells" / f"{name}.sp", folder)


@pytest.mark.parametrize("name", OUTPUTS)
def test_generator_matches_committed(name, tmp_path):
    done = generate(name, "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr

    # Compare every output byte for byte
    for relative in OUTPUTS[name]:
        print(f"comparing {relative}")
        assert (tmp_path / relative).read_bytes() == (ROOT / relative).read_bytes(), \
            f"{relative} does not match cellgen/{name}.py, so edit the generator and rerun it"


def test_replica_fails_on_missing_cell(tmp_path):
    cells = tmp_path / "cells_in"
    copy_cells(cells, STROBE_CELLS[:-1])

    done = generate("dq_replica", "--cells", str(cells), "--out", str(tmp_path / "out"))
    print(done.stderr.strip())
    assert done.returncode != 0
    assert "clk_buf" in done.stderr
    assert not (tmp_path / "out" / "cells" / "dq_replica.sp").exists()


def test_replica_follows_strobe_cells(tmp_path):
    cells = tmp_path / "cells_in"
    copy_cells(cells, STROBE_CELLS)

    # Widen the first clock buffer device that the replica copies
    replica = (ROOT / "cells" / "dq_replica.sp").read_text()
    match = re.search(r"^Nc(\S+) .* nfin=(\d+)", replica, re.MULTILINE)
    device, fins = match.group(1), int(match.group(2))
    buffer = cells / "clk_buf.sp"
    text, count = re.subn(rf"^(N{device} .* nfin=){fins}\b", rf"\g<1>{fins + 1}", buffer.read_text(), flags=re.MULTILINE)
    assert count == 1
    buffer.write_text(text)
    print(f"clk_buf device {device} widened from {fins} to {fins + 1} fins")

    done = generate("dq_replica", "--cells", str(cells), "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    regenerated = (tmp_path / "cells" / "dq_replica.sp").read_text()
    assert re.search(rf"^Nc{device} .* nfin={fins + 1} ", regenerated, re.MULTILINE)
    assert regenerated != replica
