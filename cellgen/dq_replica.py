# DQ replica of the strobe path
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NOTICE = "* Written by cellgen/dq_replica.py; edit the generator, not this file"
RAILS = {"vdd", "vss"}
SOURCES = ["dqs_gate", "dqs_delay", "pi", "clk_buf"]
WIRE = "{0.15f*wire*cscale}"


def parse(path):
    devices = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("N"):
            words = line.split()
            devices.append({"name": words[0][1:], "drain": words[1], "gate": words[2], "source": words[3],
                            "bulk": words[4], "model": words[5], "rest": " ".join(words[6:])})
    return devices


def extract(devices, prefix, path, constants, ports):
    """Devices touching the path, plus the stacks that hold their side nets."""

    def rename(net):
        if net in RAILS:
            return net
        if net in constants:
            return constants[net]
        if net in ports:
            return ports[net]
        return f"{prefix}_{net}"

    def side_nets(device):
        return [net for net in (device["drain"], device["source"]) if net not in path and net not in RAILS and net not in constants]

    # Take every device with a terminal on the path
    chosen = [device for device in devices if path & {device["drain"], device["gate"], device["source"]}]
    names = {device["name"] for device in chosen}

    # Pull in the devices that hold an otherwise undriven side net, two levels deep
    for _ in range(2):
        driven = set()
        for device in chosen:
            for net, other in ((device["drain"], device["source"]), (device["source"], device["drain"])):
                if other in RAILS and device["gate"] not in constants:
                    driven.add(net)
        loose = {net for device in chosen for net in side_nets(device)} - driven
        for device in devices:
            if device["name"] not in names and loose & {device["drain"], device["source"]}:
                chosen.append(dict(device, tie=True))
                names.add(device["name"])

    # Rename the nets and write the devices
    lines, nets = [], set()
    for device in chosen:
        gate = device["gate"]
        if device.get("tie") and gate not in path and gate not in constants and gate not in RAILS:
            # Park the off-path input of a disabled branch so its stack node has a rail
            gate_net = "vss" if device["model"].startswith("pmos") else "vdd"
        else:
            gate_net = rename(gate)
        drain, source = rename(device["drain"]), rename(device["source"])
        lines.append(f"N{prefix}{device['name']} {drain} {gate_net} {source} {device['bulk']} {device['model']} {device['rest']}")
        nets |= {drain, gate_net, source} - RAILS
    return lines, nets


def load(name, drain, gate, fins):
    return [f"N{name}p {drain} {gate} vdd vdd pmos_lvt l=20n nfin={fins} asej={{aj({fins})}} adej={{aj({fins})}} psej={{pj({fins})}} pdej={{pj({fins})}}",
            f"N{name}n {drain} {gate} vss vss nmos_lvt l=20n nfin={fins} asej={{aj({fins})}} adej={{aj({fins})}} psej={{pj({fins})}} pdej={{pj({fins})}}"]


def netlist(cells):
    devices = {name: parse(cells / f"{name}.sp") for name in SOURCES}
    sections = []

    # Copy dqs_gate from in to out, held open
    path = {"in", "out_b", "pass_stack", "out"}
    notes = ["* opened is tied high, so the pass NAND and the output inverter follow in"]
    sections.append(("Strobe gate, held open", "dqs_gate", notes,
                     *extract(devices["dqs_gate"], "g", path, {"opened": "vdd"}, {"in": "in", "out": "gate_out"})))

    # Copy dqs_delay tap 0 through the even mux
    path = {"in", "inb", "tap0", "tb0", "out_even"}
    path |= {f"e{stage}{suffix}" for stage in range(4) for suffix in ("s0a_up", "s0a_dn", "_0")}
    constants = {f"t{bit}": "vss" for bit in range(4)} | {f"t{bit}b": "vdd" for bit in range(4)}
    notes = ["* The mux select lines sit at tap 0. Disabled branches keep their junctions on the",
             "* path, and their inputs are parked at the rail that turns the outer device on, so",
             "* no stack node floats."]
    sections.append(("Strobe delay, tap 0 through the even mux", "dqs_delay", notes,
                     *extract(devices["dqs_delay"], "d", path, constants, {"in": "gate_out", "out_even": "even"})))

    # Copy pi with every unit on even
    path = {"even", "mix", "out"} | {f"u{unit}e_{side}" for unit in range(4) for side in ("up", "dn")}
    constants = {"c3": "vss", "c3b": "vdd"} | {f"sel{bit}": "vss" for bit in range(3)} | {f"sel{bit}b": "vdd" for bit in range(3)}
    notes = ["* p = 0 and parity 0: every unit on even, the odd units disabled and parked"]
    sections.append(("Interpolator, all units on even", "pi", notes,
                     *extract(devices["pi"], "p", path, constants, {"even": "even", "out": "pi_out"})))

    # Copy both sides of clk_buf
    path = {"in", "r1", "r2", "f0", "f1", "r3", "f3", "clk_r", "clk_f"}
    notes = ["* Both sides are kept, because the cross-coupled pairs set the clk_r edge"]
    sections.append(("Clock buffer", "clk_buf", notes,
                     *extract(devices["clk_buf"], "c", path, {}, {"in": "pi_out", "clk_r": "out", "clk_f": "clk_f"})))

    text = ["* DQ replica of the strobe path", NOTICE, ".subckt dq_replica in out vdd vss", ""]
    for title, cell, notes, lines, _ in sections:
        text.append(f"* {title}")
        text.append(f"* Devices and fins copied from {cell}")
        text += notes
        text += lines
        text.append("")

    # Load the clocks as the samplers and divider do
    load_nets = set()
    text.append("* Sampler clock loads, eight a side, each the 4+4 fin clock input of a sampler")
    for clock, side in (("out", "r"), ("clk_f", "f")):
        for index in range(8):
            node = f"clk_{side}_load{index}"
            text += load(f"clk_{side}{index}", node, clock, 4)
            load_nets.add(node)
    text.append("")
    text.append("* Divider clock input")
    text += load("div", "div_in", "out", 2)
    load_nets.add("div_in")
    text.append("")

    # Add the wire load
    text.append("* Wire load")
    nets = sorted(set().union(*[section[4] for section in sections], load_nets) - {"in"})
    text += [f"Cw_{net} {net} vss {WIRE}" for net in nets]
    text.append("* Clock route to the eight samplers of each edge")
    text.append("Cw_out_fanout out vss {8*0.15f*wire*cscale}")
    text.append("Cw_clk_f_fanout clk_f vss {8*0.15f*wire*cscale}")
    text.append(".ends dq_replica")
    return "\n".join(text) + "\n", len(nets)


def main():
    parser = argparse.ArgumentParser(description="write cells/dq_replica.sp from the strobe path cells")
    parser.add_argument("--out", type=Path, default=ROOT, help="repository folder to write into")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells", help="folder holding the strobe path cells")
    arguments = parser.parse_args()

    # Check the strobe path cells
    missing = [name for name in SOURCES if not (arguments.cells / f"{name}.sp").is_file()]
    if missing:
        sys.exit(f"dq_replica: missing {', '.join(missing)} in {arguments.cells}")

    text, wired = netlist(arguments.cells)
    path = arguments.out / "cells" / "dq_replica.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    devices = sum(1 for line in text.splitlines() if line.startswith("N"))
    print(f"wrote {path}: {devices} devices, {wired} wired nets")


if __name__ == "__main__":
    main()
