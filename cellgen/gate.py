# Strobe gate and gate delay netlists
import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NOTICE = "* Written by cellgen/gate.py; edit the generator, not this file"
DELAY_LOAD_FINS = 44
OPEN_RESISTOR = 46000
OPEN_CAP_FINS = 4
DETECTOR_FINS = 8


def junction(fins):
    return f"asej={{aj({fins})}} adej={{aj({fins})}} psej={{pj({fins})}} pdej={{pj({fins})}}"


def nmos(name, drain, gate, source, flavor, fins, note=""):
    tail = f" $ {note}" if note else ""
    return f"N{name} {drain} {gate} {source} vss nmos_{flavor} l=20n nfin={fins} {junction(fins)}{tail}"


def pmos(name, drain, gate, source, flavor, fins, note=""):
    tail = f" $ {note}" if note else ""
    return f"N{name} {drain} {gate} {source} vdd pmos_{flavor} l=20n nfin={fins} {junction(fins)}{tail}"


def inverter(name, out, net_in, flavor, fins, note=""):
    return [pmos(f"p_{name}", out, net_in, "vdd", flavor, fins, note), nmos(f"n_{name}", out, net_in, "vss", flavor, fins)]


def nand2(name, out, a, b, flavor, fins, note=""):
    # Input a drives the NMOS next to the output
    stack = f"{name}_stack"
    return [pmos(f"pa_{name}", out, a, "vdd", flavor, fins, note), pmos(f"pb_{name}", out, b, "vdd", flavor, fins),
            nmos(f"na_{name}", out, a, stack, flavor, fins), nmos(f"nb_{name}", stack, b, "vss", flavor, fins)], [stack]


def nor2(name, out, a, b, flavor, fins, note=""):
    stack = f"{name}_stack"
    return [pmos(f"pa_{name}", out, a, stack, flavor, fins, note), pmos(f"pb_{name}", stack, b, "vdd", flavor, fins),
            nmos(f"na_{name}", out, a, "vss", flavor, fins), nmos(f"nb_{name}", out, b, "vss", flavor, fins)], [stack]


def aoi22(name, out, a1, b1, a2, b2, flavor, fins, note=""):
    upper, left, right = f"{name}_upper", f"{name}_left", f"{name}_right"
    return [pmos(f"pa1_{name}", upper, a1, "vdd", flavor, fins, note), pmos(f"pb1_{name}", upper, b1, "vdd", flavor, fins),
            pmos(f"pa2_{name}", out, a2, upper, flavor, fins), pmos(f"pb2_{name}", out, b2, upper, flavor, fins),
            nmos(f"na1_{name}", out, a1, left, flavor, fins), nmos(f"nb1_{name}", left, b1, "vss", flavor, fins),
            nmos(f"na2_{name}", out, a2, right, flavor, fins), nmos(f"nb2_{name}", right, b2, "vss", flavor, fins)], [upper, left, right]


def wires(nets):
    return [f"Cw_{net} {net} vss {{0.15f*wire*cscale}}" for net in nets]


def gate_delay():
    lines = ["* Gate request delay", NOTICE, ".subckt gate_delay in code3 code2 code1 code0 out vdd vss", ""]
    nets = []

    # Buffer the request
    lines.append("* Buffer the request")
    lines += inverter("in1", "request_b", "in", "lvt", 2, "2 fins: sharp edge into the first tap")
    lines += inverter("in2", "stage0", "request_b", "lvt", 2)
    nets += ["request_b", "stage0"]
    lines.append("")

    # Build one binary-weighted delay and bypass mux per code bit
    for bit in range(4):
        lines.append(f"* Bit {bit}: {2 ** bit} unit{'s' if bit else ''} of two loaded inverters")
        previous = f"stage{bit}"
        for unit in range(2 ** bit):
            half = f"delay{bit}_{unit}_half"
            whole = f"delay{bit}_{unit + 1}" if unit < 2 ** bit - 1 else f"tap{bit}"
            for stage, (out, net_in) in enumerate([(half, previous), (whole, half)]):
                tag = f"{bit}_{unit}_{stage}"
                first = bit == 0 and unit == 0 and stage == 0
                lines += inverter(f"u{tag}", out, net_in, "rvt", 1, "1 fin: weakest drive for a long step" if first else "")
                lines.append(nmos(f"ln{tag}", "vss", out, "vss", "rvt", DELAY_LOAD_FINS,
                                  f"{DELAY_LOAD_FINS} fins: sets the step, from sizing/gate_delay.py" if first else ""))
                lines.append(pmos(f"lp{tag}", "vdd", out, "vdd", "rvt", DELAY_LOAD_FINS))
                nets.append(out)
            previous = whole

        lines.append(f"* Select bit {bit}")
        lines += inverter(f"s{bit}", f"code{bit}_b", f"code{bit}", "rvt", 1, "1 fin: static code line" if bit == 0 else "")
        devices, inner = aoi22(f"mux{bit}", f"mux{bit}_b", f"tap{bit}", f"code{bit}", f"stage{bit}", f"code{bit}_b", "lvt", 2,
                               "2 fins: both paths see the same mux" if bit == 0 else "")
        lines += devices
        target = f"stage{bit + 1}" if bit < 3 else "out"
        lines += inverter(f"m{bit}", target, f"mux{bit}_b", "lvt", 2 if bit < 3 else 3,
                          "3 fins: drives the gate arming input" if bit == 3 else "")
        nets += [f"code{bit}_b", f"mux{bit}_b", target] + inner
        lines.append("")

    # Add the wire load
    lines.append("* Wire load")
    lines += wires(nets)
    lines.append(".ends gate_delay")
    return "\n".join(lines) + "\n"


def dqs_gate():
    lines = ["* Strobe gate", NOTICE, ".subckt dqs_gate in gate_en close rst out open vdd vss", ""]
    nets = []

    def add(parts):
        devices, inner = parts
        lines.extend(devices)
        nets.extend(inner)

    # Clear on close or rst
    lines.append("* Clear on close or rst")
    add(nor2("clear", "clear_b", "close", "rst", "lvt", 2, "2 fins: latch gates"))
    lines += inverter("clear", "clear", "clear_b", "lvt", 2)
    nets += ["clear_b", "clear"]
    lines.append("")

    # Arm on the gate_en edge
    lines.append("* Arm on the rising edge of gate_en")
    lines += inverter("en1", "enable1", "gate_en", "rvt", 1, "1 fin: three delays set the arm pulse")
    lines += inverter("en2", "enable2", "enable1", "rvt", 1)
    lines += inverter("en3", "enable3", "enable2", "rvt", 1)
    add(nand2("arm", "arm_b", "gate_en", "enable3", "lvt", 2))
    lines += inverter("arm", "arm", "arm_b", "lvt", 2)
    nets += ["enable1", "enable2", "enable3", "arm_b", "arm"]
    lines.append("")

    # Hold the arm state
    lines.append("* Arm latch, clear wins")
    add(nor2("armed", "armed", "clear", "armed_b", "lvt", 2))
    add(nor2("armed_b", "armed_b", "arm", "armed", "lvt", 2))
    nets += ["armed", "armed_b"]
    lines.append("")

    # Open while in is low
    lines.append("* Open latch, set only while in is low")
    add(nor2("set", "set", "in", "armed_b", "lvt", 2))
    add(nor2("opened", "opened", "clear", "opened_b", "lvt", 2))
    add(nor2("opened_b", "opened_b", "set", "opened", "lvt", 2))
    nets += ["set", "opened", "opened_b"]
    lines.append("")

    # Pass the strobe
    lines.append("* Pass the strobe while open")
    add(nand2("pass", "out_b", "in", "opened", "lvt", 3, "3 fins: short in to out delay"))
    lines += inverter("out", "out", "out_b", "lvt", 4, "4 fins: drives the strobe delay line")
    nets += ["out_b", "out"]
    lines.append("")

    # Shape the open pulse
    lines.append("* Open pulse")
    lines.append("* The pulse ends when the RC node reaches the high trip point of a PMOS-heavy")
    lines.append("* detector and starts two slow inverters after the latch. The trip point falls")
    lines.append("* and the start delay grows at ss, so the width holds within 40 to 60 ps.")
    lines += inverter("op", "open_drive", "opened_b", "lvt", 2)
    lines.append(f"Rtime open_drive ramp {{{OPEN_RESISTOR}*rscale}} $ {OPEN_RESISTOR // 1000}k: about 50 ps wide at tt")
    lines.append(pmos("cap_p", "vdd", "ramp", "vdd", "lvt", OPEN_CAP_FINS, f"{OPEN_CAP_FINS} fins: MOS gate cap, does not follow cscale"))
    lines.append(nmos("cap_n", "vss", "ramp", "vss", "lvt", OPEN_CAP_FINS))
    lines.append(pmos("det_p", "late_b", "ramp", "vdd", "rvt", DETECTOR_FINS,
                      f"{DETECTOR_FINS} fins against 1: trip near vdd minus the PMOS threshold"))
    lines.append(nmos("det_n", "late_b", "ramp", "vss", "rvt", 1))
    for index, (out, net_in) in enumerate([("start1", "open_drive"), ("start2", "start1")]):
        lines += inverter(f"st{index}", out, net_in, "rvt", 1, "1 fin with a 2-fin gate load: start delay" if index == 0 else "")
        lines.append(pmos(f"stl_p{index}", "vdd", out, "vdd", "rvt", 2))
        lines.append(nmos(f"stl_n{index}", "vss", out, "vss", "rvt", 2))
    add(nand2("pulse", "open_b", "start2", "late_b", "lvt", 2))
    lines += inverter("open", "open", "open_b", "lvt", 2, "2 fins: drives the divider reset")
    nets += ["open_drive", "ramp", "late_b", "start1", "start2", "open_b", "open"]
    lines.append("")

    # Add the wire load
    lines.append("* Wire load")
    lines += wires(nets)
    lines.append(".ends dqs_gate")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write cells/dqs_gate.sp and cells/gate_delay.sp")
    parser.add_argument("--out", type=Path, default=ROOT, help="repository folder to write into")
    arguments = parser.parse_args()

    folder = arguments.out / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    for name, netlist in (("dqs_gate", dqs_gate), ("gate_delay", gate_delay)):
        path = folder / f"{name}.sp"
        path.write_text(netlist())
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
