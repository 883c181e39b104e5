"""Synthesis of read_logic and its cell count."""

import argparse
import gzip
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIBRARIES = {
    "SIMPLE": "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
    "AO": "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz",
    "OA": "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz",
    "INVBUF": "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
    "SEQ": "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
}
CELL_LIMIT = 10000  # the architecture's limit on the logic


def unpack(kit_lib, out):
    """Copy the kit's Liberty files into out, decompressed."""
    out.mkdir(parents=True, exist_ok=True)
    for name, file_name in LIBRARIES.items():
        source = kit_lib / file_name
        target = out / f"{name}.lib"
        if not source.is_file():
            raise FileNotFoundError(f"Liberty file {source} is missing")
        if target.is_file() and target.stat().st_mtime >= source.stat().st_mtime:
            continue
        print(f"synth: unpacking {source.name}")
        opener = gzip.open if source.suffix == ".gz" else open
        with opener(source, "rb") as raw, open(target, "wb") as copy:
            shutil.copyfileobj(raw, copy)


def cell_counts(stat_text):
    """Total cells and the count of each cell type from a Yosys stat report."""
    total = None
    types = {}
    for line in stat_text.splitlines():
        found = re.match(r"\s*(\d+)\s+(?:[\d.eE+-]+\s+)?cells\s*$", line)
        if found and total is None:
            total = int(found.group(1))
            continue
        found = re.match(r"\s*(\d+)\s+(?:[\d.eE+-]+\s+)?(\w+_ASAP7_75t_R)\s*$", line)
        if found:
            types[found.group(2)] = int(found.group(1))
    if total is None:
        raise ValueError("no cell total in the Yosys stat report")
    if sum(types.values()) != total:
        raise ValueError(f"cell types add up to {sum(types.values())}, not the total {total}")
    return total, types


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "rtl"))
    parser.add_argument("--limit", type=int, default=CELL_LIMIT)
    args = parser.parse_args(argv)

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("synth: FLOW_HOME is not set, so the ASAP7 Liberty files cannot be found")
        return 2
    if shutil.which("yosys") is None:
        print("synth: yosys is not installed")
        return 2

    work = Path(args.work)
    unpack(Path(flow_home) / "platforms" / "asap7" / "lib" / "NLDM", work / "lib")
    stat = work / "stat.txt"
    if stat.exists():
        stat.unlink()

    print("synth: running yosys on rtl/synth.ys")
    env = dict(os.environ, TMPDIR="/tmp")
    done = subprocess.run(["yosys", "-q", "-l", str(work / "yosys.log"), "-s", "rtl/synth.ys"],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    if done.returncode != 0 or not stat.is_file():
        print(done.stdout[-2000:] + done.stderr[-2000:])
        print(f"synth: yosys failed, see {work / 'yosys.log'}")
        return 1

    total, types = cell_counts(stat.read_text())
    flops = sum(count for name, count in types.items() if name.startswith("DFF"))
    latches = sum(count for name, count in types.items() if name.startswith(("DLL", "DHL")))
    print(f"synth: {flops} flops, {latches} latches, {total - flops - latches} logic cells")
    print(f"cell_count = {total}")
    if total > args.limit:
        print(f"synth: {total} cells exceed the limit of {args.limit}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
