"""Sampler sizing table"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kouread import spice

CELL = spice.ROOT / "cells" / "sampler.sp"
FOLDER = spice.ROOT / "build" / "sizing" / "sampler"
TAILS = (8, 12, 16, 20)
PAIRS = (4, 6, 8, 10)
CORNERS = ("tt", "ss_hot")

DECK = """Sampler clock-to-q at one size
Vdd vdd 0 {vdd}
Vclk clksrc 0 pulse(0 {vdd} 94p 12p 12p 88p 200p)
Vdata datasrc 0 pwl(0 {vdd} 235p {vdd} 245p 0)
Vdatab databsrc 0 pwl(0 0 235p 0 245p {vdd})
.subckt inv4 in out vdd
Nip out in vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nin out in 0 0 nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
.ends inv4
Xck1 clksrc ckmid vdd inv4
Xck2 ckmid ckdrv vdd inv4
Vclkpin ckdrv clk 0
Xdp datasrc inp vdd inv4
Xdn databsrc inn vdd inv4
Xdut clk inp inn q qb vdd 0 sampler
Xlq q qload vdd inv4
.option rshunt=1e12
.tran 0.25p 400p
.meas tran tclk when v(clk)='vdd/2' rise=2
.meas tran tq when v(q)='vdd/2' rise=1 from=300p
.meas tran clk_q_ps param='(tq-tclk)*1e12'
.meas tran qclk integ i(vclkpin) from=280p to=360p
.meas tran clk_cin_ff param='qclk/vdd*1e15'
.end
"""


def resized(text, tail, pair):
    """Sampler netlist with the tail and input pair set to the given fins."""
    def fins(line, count):
        line = re.sub(r"nfin=\d+", f"nfin={count}", line)
        return re.sub(r"\((\d+)\)", f"({count})", line)

    lines = []
    for line in text.splitlines():
        if line.startswith("Ntail "):
            line = fins(line, tail)
        elif line.startswith(("Npairp ", "Npairn ")):
            line = fins(line, pair)
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    text = CELL.read_text()
    table = {}

    # Sweep tail and pair fins at each corner
    for corner_name in CORNERS:
        corner = spice.corners()[corner_name]
        for tail in TAILS:
            for pair in PAIRS:
                print(f"sizing: {corner_name} tail {tail} pair {pair}", flush=True)
                deck = DECK.replace(".tran", resized(text, tail, pair) + ".tran", 1)
                log = spice.run(deck, FOLDER / f"{corner_name}_t{tail}_p{pair}", corner, name="size", cells=[])
                values = spice.measures(log)
                table[corner_name, tail, pair] = (values["clk_q_ps"], values["clk_cin_ff"])

    # Print the table
    print()
    print("tail pair | " + " | ".join(f"{c} clk-q ps  cin fF" for c in CORNERS))
    for tail in TAILS:
        for pair in PAIRS:
            cells = [f"{table[c, tail, pair][0]:12.1f} {table[c, tail, pair][1]:7.3f}" for c in CORNERS]
            print(f"{tail:4d} {pair:4d} | " + " | ".join(cells))

    # Choose the smallest tail, then the smallest pair, within 1 ps of the fastest at ss_hot
    # The local clock and q buffers set most of the clock-to-q, so a picosecond is what the
    # latch's own decision still gives; the capture sweep then judges the aperture.
    slow = {key[1:]: value[0] for key, value in table.items() if key[0] == "ss_hot"}
    best = min(slow.values())
    tail = min(key[0] for key, value in slow.items() if value <= best + 1.0)
    pairs = {key[1]: value for key, value in slow.items() if key[0] == tail}
    pair = min(p for p, value in pairs.items() if value <= best + 1.0)
    print()
    print(f"fastest ss_hot clk-to-q {best:.1f} ps")
    print(f"chosen: tail {tail} fins, pair {pair} fins, ss_hot clk-to-q {slow[tail, pair]:.1f} ps")
    print(f"clock pin: the local clock buffer's input, {min(table[c, tail, pair][1] for c in CORNERS):.3f} to {max(table[c, tail, pair][1] for c in CORNERS):.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
