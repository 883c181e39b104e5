# Deskew cell netlist
import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NOTICE = "* Written by cellgen/deskew.py; edit the generator, not this file"
DRIVER_N, DRIVER_P = 14, 17
SWITCH, LOAD = 9, 9

# Loads switched in per code, by select line
UNITS = {
    "t0": ("Thermometer unit 1", ["n1"] * 4 + ["n2"] * 4),
    "t1": ("Thermometer unit 2", ["n3"] * 4 + ["n4"] * 4),
    "t2": ("Thermometer unit 3", ["n5"] * 4 + ["n6"] * 4),
    "c2": ("Binary weight 4", ["n7", "n7", "n8", "n8"]),
    "c1": ("Binary weight 2", ["n7", "n8"]),
    "c0": ("Binary weight 1", ["n7"]),
}


def device(name, drain, gate, source, model, fins, note=None):
    bulk = "vdd" if model.startswith("p") else "vss"
    line = (f"N{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} "
            f"asej={{aj({fins})}} adej={{aj({fins})}} psej={{pj({fins})}} pdej={{pj({fins})}}")
    return line + (f" $ {note}" if note else "")


def inverter(name, net_in, net_out, n_fins, p_fins, note=None):
    return [device(name + "p", net_out, net_in, "vdd", "pmos_slvt", p_fins, note),
            device(name + "n", net_out, net_in, "vss", "nmos_slvt", n_fins)]


def netlist():
    lines = ["* Per-bit deskew", NOTICE, ".subckt deskew in code4 code3 code2 code1 code0 out outb vdd vss", ""]
    wired = []

    # Buffer the binary code bits
    lines.append("* Code buffers")
    for bit in range(3):
        first = bit == 0
        lines += inverter(f"ca{bit}", f"code{bit}", f"c{bit}n", 3, 3, "3 fins: light load on the code line" if first else None)
        lines += inverter(f"cs{bit}", f"c{bit}n", f"c{bit}", 8, 8,
                          "8 fins: settles 64 fins of switch gate well inside a slot" if first else None)
        lines += inverter(f"cb{bit}", f"c{bit}", f"c{bit}b", 8, 8)
        wired += [f"c{bit}n", f"c{bit}", f"c{bit}b"]
    lines.append("")

    # Decode code4 and code3 to a thermometer
    lines.append("* Thermometer decode of code4 and code3")
    lines += inverter("ca4", "code4", "t1n", 3, 3)
    lines.append(device("nor4p", "nor4", "code4", "vdd", "pmos_slvt", 3))
    lines.append(device("nor3p", "t0n", "code3", "nor4", "pmos_slvt", 3))
    lines.append(device("nor4n", "t0n", "code4", "vss", "nmos_slvt", 3))
    lines.append(device("nor3n", "t0n", "code3", "vss", "nmos_slvt", 3))
    lines.append(device("nand4p", "t2n", "code4", "vdd", "pmos_slvt", 3))
    lines.append(device("nand3p", "t2n", "code3", "vdd", "pmos_slvt", 3))
    lines.append(device("nand4n", "t2n", "code4", "nand3", "nmos_slvt", 3))
    lines.append(device("nand3n", "nand3", "code3", "vss", "nmos_slvt", 3))
    for line in ("t0", "t1", "t2"):
        lines += inverter(f"cs{line}", f"{line}n", line, 8, 8)
        lines += inverter(f"cb{line}", line, f"{line}b", 8, 8)
    wired += ["t0n", "t1n", "t2n", "nor4", "nand3", "t0", "t1", "t2", "t0b", "t1b", "t2b"]
    lines.append("")

    # Drive the loaded chain
    lines.append("* Input and pre-driver")
    lines += inverter("in", "in", "m0", 4, 4, "4+4 fins: input load limit")
    lines += inverter("pre", "m0", "m1", 8, 10, "8+10 fins: fan-out 4 into the loaded chain")
    wired += ["m0", "m1"]
    lines.append("")

    # Build the chain, restoring the edge after each load pair
    lines.append("* Loaded chain")
    previous = "m1"
    for stage in range(1, 10):
        note = f"{DRIVER_N}+{DRIVER_P} fins: sets the unit step, P wider for rise and fall balance at ss"
        lines += inverter(f"d{stage}", previous, f"n{stage}", DRIVER_N, DRIVER_P, note if stage == 1 else None)
        wired.append(f"n{stage}")
        previous = f"n{stage}"
        if stage in (2, 4, 6):
            if stage == 2:
                lines.append("* Restore the edge between load pairs so that each pair sees the same input slope")
            lines += inverter(f"r{stage}", previous, f"r{stage}", DRIVER_N, DRIVER_P)
            wired.append(f"r{stage}")
            previous = f"r{stage}"
    lines.append("")

    # Add the switched loads
    first = True
    for select, (title, nodes) in UNITS.items():
        lines.append(f"* {title}")
        for index, node in enumerate(nodes):
            name, switched, load = f"{select}_{index}", f"u{select}_{index}", f"o{select}_{index}"
            lines.append(device(f"{name}sn", node, select, switched, "nmos_slvt", SWITCH,
                                "9 fins: a strong switch keeps the step linear in load count" if first else None))
            lines.append(device(f"{name}sp", node, select + "b", switched, "pmos_slvt", SWITCH))
            lines.append(device(f"{name}r", switched, select + "b", "vss", "nmos_slvt", 1,
                                "1 fin: parks the load low when off" if first else None))
            lines.append(device(f"{name}ln", load, switched, "vss", "nmos_slvt", LOAD,
                                "9+9 fins: gate cap large against wire" if first else None))
            lines.append(device(f"{name}lp", load, switched, "vdd", "pmos_slvt", LOAD))
            wired += [switched, load]
            first = False
        lines.append("")

    # Balance the junction load on n8
    lines.append("* Dummy switch on n8 for equal junction load")
    lines.append(device("dumsn", "n8", "vss", "udum", "nmos_slvt", SWITCH))
    lines.append(device("dumsp", "n8", "vdd", "udum", "pmos_slvt", SWITCH))
    lines.append(device("dumr", "udum", "vdd", "vss", "nmos_slvt", 1))
    wired.append("udum")
    lines.append("")

    # Split into complementary outputs
    lines.append("* Complementary outputs")
    lines += inverter("oa", "n9", "p", 4, 5, "4+5 fins: drives the inputs of both samplers")
    lines += inverter("ob", "p", "out", 4, 5)
    lines.append(device("tgn", "n9", "vdd", "q", "nmos_slvt", 4, "always-on pass gate: matches one inverter delay"))
    lines.append(device("tgp", "n9", "vss", "q", "pmos_slvt", 4))
    lines += inverter("oc", "q", "outb", 4, 5)
    lines += inverter("kf", "out", "outb", 1, 1, "1 fin: cross-coupled pair aligns the crossings")
    lines += inverter("kr", "outb", "out", 1, 1)
    wired += ["p", "q", "out", "outb"]
    lines.append("")

    # Add the wire load
    lines.append("* Wire load")
    lines += [f"Cw_{net} {net} vss {{0.15f*wire*cscale}}" for net in wired]
    lines.append(".ends deskew")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write cells/deskew.sp")
    parser.add_argument("--out", type=Path, default=ROOT, help="repository folder to write into")
    arguments = parser.parse_args()

    path = arguments.out / "cells" / "deskew.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist())
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
