"""DQ replica against the strobe-path stages it copies."""

import re
import shutil
from collections import Counter
from pathlib import Path

import pytest

from kouread import netlist

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
SOURCES = ["dqs_gate", "dqs_delay", "pi", "clk_buf", "clock_load", "sampler"]
WIRE = "{0.15f*wire*cscale}"
TAPS = 8

# Nets on the copied path of each stage, the nets held at a rail, and the stage's ports
STAGES = [
    ("dqs_gate", "g", {"in", "out_b", "pass_stack", "out"}, {"opened": "vdd"}, {"in": "in", "out": "gate_out"}),
    ("dqs_delay", "d",
     {"in", "inb", "tap0", "tb0", "out_even"} | {f"e{stage}{suffix}" for stage in range(4) for suffix in ("s0a_up", "s0a_dn", "_0")},
     {f"t{bit}": "vss" for bit in range(4)} | {f"t{bit}b": "vdd" for bit in range(4)},
     {"in": "gate_out", "out_even": "even"}),
    ("pi", "p",
     {"even", "mix", "out"} | {f"u{unit}e_{side}" for unit in range(4) for side in ("up", "dn")},
     {"c3": "vss", "c3b": "vdd"} | {f"sel{bit}": "vss" for bit in range(3)} | {f"sel{bit}b": "vdd" for bit in range(3)},
     {"even": "even", "out": "pi_out"}),
    ("clk_buf", "c", {"in", "r1", "r2", "f0", "f1", "r3", "f3", "clk_r", "clk_f"}, {},
     {"in": "pi_out", "clk_r": "clk_r", "clk_f": "clk_f"}),
]


def copied(devices, prefix, path, constants, ports):
    """Devices of a stage that touch its path, and the devices that hold their side nets."""
    rails = set(netlist.RAILS)

    def rename(net):
        if net in rails:
            return net
        return constants.get(net) or ports.get(net) or f"{prefix}_{net}"

    # Take every device with a drain, gate or source on the path
    chosen = [(device, False) for device in devices if path & {device.nodes[0], device.nodes[1], device.nodes[2]}]
    names = {device.name for device, _ in chosen}

    # Pull in the devices that hold an otherwise undriven side net, two levels deep
    for _ in range(2):
        driven, loose = set(), set()
        for device, _ in chosen:
            drain, gate, source, _ = device.nodes
            for net, other in ((drain, source), (source, drain)):
                if other in rails and gate not in constants:
                    driven.add(net)
            loose |= {net for net in (drain, source) if net not in path | rails | set(constants)}
        for device in devices:
            if device.name not in names and (loose - driven) & {device.nodes[0], device.nodes[2]}:
                chosen.append((device, True))
                names.add(device.name)

    # Park the off-path input of a held branch at the rail that turns it on
    result = []
    for device, held in chosen:
        drain, gate, source, bulk = device.nodes
        if held and gate not in path | rails | set(constants):
            gate_net = "vss" if device.model.startswith("pmos") else "vdd"
        else:
            gate_net = rename(gate)
        nodes = (rename(drain), gate_net, rename(source), bulk)
        result.append(netlist.Device(f"{prefix}.{device.name}", "n", nodes, device.model, device.params))
    return result


def pair(name, drain, gate, fins):
    settings = tuple(sorted({"l": "20n", "nfin": str(fins), "asej": f"{{aj({fins})}}", "adej": f"{{aj({fins})}}",
                             "psej": f"{{pj({fins})}}", "pdej": f"{{pj({fins})}}"}.items()))
    return [netlist.Device(f"{name}p", "n", (drain, gate, "vdd", "vdd"), "pmos_lvt", settings),
            netlist.Device(f"{name}n", "n", (drain, gate, "vss", "vss"), "nmos_lvt", settings)]


def capacitor(name, net, value):
    return netlist.Device(name, "c", (net, "vss"), "", (("value", value),))


def renamed(devices, ports, prefix):
    """Devices with their port nets renamed and every other net but the rails under prefix."""
    def rename(net):
        if net in netlist.RAILS:
            return net
        return ports.get(net, f"{prefix}_{net}")

    return [netlist.Device(f"{prefix}.{device.name}", device.kind, tuple(rename(node) for node in device.nodes),
                           device.model, device.params) for device in devices]


def sampler_clock_pin(folder, clock, prefix):
    """The sampler's clock input: the devices gated by clk, and the next stage as a gate load."""
    devices = [device for device in netlist.flatten(netlist.read(folder / "sampler.sp"), "sampler") if device.kind == "n"]
    inputs = [device for device in devices if device.nodes[1] == "clk"]
    stage = {device.nodes[0] for device in inputs} - set(netlist.RAILS)
    assert inputs and len(stage) == 1, "the sampler's clk should drive one inverter"
    loads = [device for device in devices if device.nodes[1] in stage]
    inner = f"{prefix}_{stage.pop()}"
    pin = [netlist.Device(f"{prefix}.{device.name}", "n", (inner, clock, device.nodes[2], device.nodes[3]), device.model, device.params)
           for device in inputs]
    pin += [netlist.Device(f"{prefix}.{device.name}", "n", (device.nodes[3], inner, device.nodes[3], device.nodes[3]), device.model, device.params)
            for device in loads]
    return pin + [capacitor(f"{prefix}.cw", inner, WIRE)]


def route(folder, prefix, trunk, far):
    """The byte's clock route on trunk with a sampler clock pin on every tap, far at the far tap."""
    ports = {"trunk": trunk, "t0": far} | {f"t{tap}": f"{prefix}_t{tap}" for tap in range(1, TAPS)}
    devices = renamed(netlist.flatten(netlist.read(folder / "clock_load.sp"), "clock_route"), ports, prefix)
    for tap in range(TAPS):
        devices += sampler_clock_pin(folder, ports[f"t{tap}"], f"{prefix}_pin{tap}")
    return devices


def expected_replica(folder):
    """The replica as the strobe-path cells in folder define it, with its clock routes and wires."""
    devices = []
    for cell, prefix, path, constants, ports in STAGES:
        source = netlist.flatten(netlist.read(folder / f"{cell}.sp"), cell)
        nets = {node for device in source for node in device.nodes}
        lost = (path | set(constants)) - nets
        assert not lost, f"{cell} no longer has the nets {sorted(lost)} that the replica copies"
        devices += copied([device for device in source if device.kind == "n"], prefix, path, constants, ports)
    devices += pair("div", "div_in", "clk_r", 2)

    # One wire load on every net but the input
    nets = sorted({node for device in devices for node in device.nodes} - {"in", "vdd", "vss"})
    devices += [capacitor(f"cw_{net}", net, WIRE) for net in nets]

    # Both routes; the far slice's clk_r comes off the clk_f trunk through a repeater
    devices += route(folder, "route_r", "clk_f", "out") + route(folder, "route_f", "clk_r", "route_f_t0")
    return devices


def replica(path=CELLS / "dq_replica.sp"):
    return netlist.flatten(netlist.read(path), "dq_replica")


def sizes(devices):
    return Counter((device.kind, device.model, device.fins) for device in devices)


def fin_settings(fins):
    return f"nfin={fins} asej={{aj({fins})}} adej={{aj({fins})}} psej={{pj({fins})}} pdej={{pj({fins})}}"


def copy_cells(folder):
    folder.mkdir()
    for name in SOURCES:
        shutil.copy(CELLS / f"{name}.sp", folder)
    return folder


def test_replica_devices_and_fins_match_the_strobe_path():
    built, wanted = replica(), expected_replica(CELLS)
    print(f"replica: {len(built)} elements, strobe-path copy {len(wanted)}")
    assert sizes(built) == sizes(wanted)


def test_replica_connectivity_matches_the_strobe_path():
    print("replica: nets compared up to renaming, ports fixed")
    fixed = {"in", "out"}
    assert netlist.signature(replica(), fixed) == netlist.signature(expected_replica(CELLS), fixed)


def test_a_widened_strobe_stage_breaks_the_match(tmp_path):
    folder = copy_cells(tmp_path / "cells")

    # Widen the largest interpolator unit, a stage the replica copies
    text = (folder / "pi.sp").read_text()
    widened, count = re.subn(r"^(N\S*u3e\S* .*?)nfin=8 (.*)$", lambda m: m.group(1) + "nfin=10 " + m.group(2).replace("(8)", "(10)"),
                             text, flags=re.MULTILINE)
    print(f"replica: {count} pi devices of unit 3 widened from 8 to 10 fins")
    assert count > 0
    (folder / "pi.sp").write_text(widened)
    assert sizes(replica()) != sizes(expected_replica(folder))


def test_a_rewired_strobe_stage_breaks_the_match(tmp_path):
    folder = copy_cells(tmp_path / "cells")

    # Swap the clk_buf cross-coupled pair for a one-sided one: same devices, other nets
    text = (folder / "clk_buf.sp").read_text()
    rewired, count = re.subn(r"^(Nx1frp) r2 f1 ", r"\1 f1 r2 ", text, flags=re.MULTILINE)
    print(f"replica: {count} clk_buf device rewired")
    assert count == 1
    (folder / "clk_buf.sp").write_text(rewired)
    fixed = {"in", "out"}
    assert sizes(replica()) == sizes(expected_replica(folder))
    assert netlist.signature(replica(), fixed) != netlist.signature(expected_replica(folder), fixed)


def test_a_change_off_the_copied_path_keeps_the_match(tmp_path):
    folder = copy_cells(tmp_path / "cells")

    # Widen the gate's open-pulse output, which the replica does not copy
    text = (folder / "dqs_gate.sp").read_text()
    changed, count = re.subn(r"^(Nn_open .*?)nfin=2 ", r"\1nfin=3 ", text, flags=re.MULTILINE)
    assert count == 1
    (folder / "dqs_gate.sp").write_text(changed)
    fixed = {"in", "out"}
    assert netlist.signature(replica(), fixed) == netlist.signature(expected_replica(folder), fixed)


def test_a_lost_path_net_fails(tmp_path):
    folder = copy_cells(tmp_path / "cells")
    text = (folder / "clk_buf.sp").read_text()
    (folder / "clk_buf.sp").write_text(re.sub(r"\bf0\b", "fz", text))
    with pytest.raises(AssertionError, match="clk_buf"):
        expected_replica(folder)


def test_a_missing_strobe_cell_fails(tmp_path):
    folder = copy_cells(tmp_path / "cells")
    (folder / "pi.sp").unlink()
    with pytest.raises(OSError):
        expected_replica(folder)


def test_a_replica_short_of_a_clock_pin_fails(tmp_path):
    text = (CELLS / "dq_replica.sp").read_text()
    trimmed = text.replace("Xpin7 t7 vdd vss dq_replica_clock_pin\n", "")
    assert trimmed != text
    (tmp_path / "dq_replica.sp").write_text(trimmed)
    assert sizes(replica(tmp_path / "dq_replica.sp")) != sizes(expected_replica(CELLS))


def test_clock_pin_is_the_sampler_clock_input():
    print("clock_load: clock_pin against the sampler's clock input")
    pin = netlist.flatten(netlist.read(CELLS / "clock_load.sp"), "clock_pin")
    wanted = sampler_clock_pin(CELLS, "clk", "pin")
    assert sizes(pin) == sizes(wanted)
    assert netlist.signature(pin, {"clk"}) == netlist.signature(wanted, {"clk"})


def test_a_resized_repeater_breaks_the_match(tmp_path):
    folder = copy_cells(tmp_path / "cells")

    # Widen the tee repeater of the route by 8 fins
    text = (folder / "clock_load.sp").read_text()
    widened, count = re.subn(r"^(N[pn] out in \S+ \S+ \S+ l=20n )nfin=(\d+) .*$",
                             lambda m: m.group(1) + fin_settings(int(m.group(2)) + 8), text, flags=re.MULTILINE)
    print(f"replica: {count} repeater devices widened by 8 fins")
    assert count == 2
    (folder / "clock_load.sp").write_text(widened)
    assert sizes(replica()) != sizes(expected_replica(folder))


def test_a_resized_sampler_clock_input_breaks_the_match(tmp_path):
    folder = copy_cells(tmp_path / "cells")

    # Widen the input inverter of the sampler's local clock buffer by 2 fins
    text = (folder / "sampler.sp").read_text()
    widened, count = re.subn(r"^(Nck1[pn] clkb clk \S+ \S+ \S+ l=20n )nfin=(\d+) .*$",
                             lambda m: m.group(1) + fin_settings(int(m.group(2)) + 2), text, flags=re.MULTILINE)
    print(f"replica: {count} sampler clock input devices widened by 2 fins")
    assert count == 2
    (folder / "sampler.sp").write_text(widened)
    assert sizes(replica()) != sizes(expected_replica(folder))


def test_a_replica_output_on_the_other_route_fails(tmp_path):
    print("replica: output moved to the far tap of the clk_r route")

    # Swap the two routes' far taps, so the output no longer follows the repeated clk_f trunk
    text = (CELLS / "dq_replica.sp").read_text()
    swapped = text.replace("Xroute_r clk_f out ", "Xroute_r clk_f clk_f0 ").replace("Xroute_f clk_r clk_f0 ", "Xroute_f clk_r out ")
    assert swapped.count("clk_r out ") == 1
    (tmp_path / "dq_replica.sp").write_text(swapped)
    fixed = {"in", "out"}
    assert sizes(replica(tmp_path / "dq_replica.sp")) == sizes(expected_replica(CELLS))
    assert netlist.signature(replica(tmp_path / "dq_replica.sp"), fixed) != netlist.signature(expected_replica(CELLS), fixed)
