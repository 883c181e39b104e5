"""DQ replica against the strobe-path stages it copies."""

import re
import shutil
from collections import Counter
from pathlib import Path

import pytest

from kouread import netlist

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"
SOURCES = ["dqs_gate", "dqs_delay", "pi", "clk_buf", "sampler", "clk_div"]
WIRE = "{0.15f*wire*cscale}"
ROUTE = "{7*0.15f*wire*cscale}"
CLOCK_PINS = 8
SIGNAL_CELLS = {"channel", "vref_dac"}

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
     {"in": "pi_out", "clk_r": "out", "clk_f": "outb"}),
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


def settings(fins):
    return tuple(sorted({"l": "20n", "nfin": str(fins), "asej": f"{{aj({fins})}}", "adej": f"{{aj({fins})}}",
                         "psej": f"{{pj({fins})}}", "pdej": f"{{pj({fins})}}"}.items()))


def pair(name, drain, gate, pmos, nmos):
    """An inverter as a gate load: pmos and nmos are (model, fins)."""
    return [netlist.Device(f"{name}p", "n", (drain, gate, "vdd", "vdd"), pmos[0], settings(pmos[1])),
            netlist.Device(f"{name}n", "n", (drain, gate, "vss", "vss"), nmos[0], settings(nmos[1]))]


def capacitor(name, net, value):
    return netlist.Device(name, "c", (net, "vss"), "", (("value", value),))


def gated(devices, net):
    """Model and total fins of the PMOS and of the NMOS devices whose gate is net."""
    found = {}
    for device in devices:
        if device.kind == "n" and device.nodes[1] == net:
            kind = device.model[:4]
            model, fins = found.get(kind, (device.model, 0))
            assert model == device.model, f"{net} drives both {model} and {device.model}"
            found[kind] = (model, fins + int(device.fins))
    assert set(found) == {"pmos", "nmos"}, f"no PMOS and NMOS gate on {net}"
    return found["pmos"], found["nmos"]


def divider_pin(devices):
    """The clk_div devices gated by clk, paired PMOS with NMOS by size, as inverters on out."""
    sizes_of = {kind: sorted(((device.model, int(device.fins)) for device in devices
                              if device.kind == "n" and device.nodes[1] == "clk" and device.model.startswith(kind)),
                             key=lambda entry: -entry[1])
                for kind in ("pmos", "nmos")}
    assert len(sizes_of["pmos"]) == len(sizes_of["nmos"]), "clk_div's clock devices no longer pair up"
    return [pair(f"div{index}", f"div{index}_out", "out", pmos, nmos)
            for index, (pmos, nmos) in enumerate(zip(sizes_of["pmos"], sizes_of["nmos"]))]


def expected_replica(folder):
    """The replica as the strobe-path cells in folder define it, with its clock loads and wires."""
    devices = []
    for cell, prefix, path, constants, ports in STAGES:
        source = netlist.flatten(netlist.read(folder / f"{cell}.sp"), cell)
        nets = {node for device in source for node in device.nodes}
        lost = (path | set(constants)) - nets
        assert not lost, f"{cell} no longer has the nets {sorted(lost)} that the replica copies"
        devices += copied([device for device in source if device.kind == "n"], prefix, path, constants, ports)

    # Eight sampler clock pins a side, less the two sampler data pins that out and outb drive
    sampler = netlist.flatten(netlist.read(folder / "sampler.sp"), "sampler")
    clock_p, clock_n = gated(sampler, "clk")
    for side, output, data in (("r", "out", "inp"), ("f", "outb", "inn")):
        data_p, data_n = gated(sampler, data)
        assert (data_p[0], data_n[0]) == (clock_p[0], clock_n[0]), "sampler data and clock pins differ in flavour"
        makeup_p = (clock_p[0], clock_p[1] - 2 * data_p[1])
        makeup_n = (clock_n[0], clock_n[1] - 2 * data_n[1])
        assert makeup_p[1] >= 0 and makeup_n[1] >= 0, "two sampler data pins outweigh a clock pin"
        for index in range(CLOCK_PINS - 1):
            devices += pair(f"clk_{side}{index}", f"clk_{side}_load{index}", output, clock_p, clock_n)
        if makeup_p[1] or makeup_n[1]:
            devices += pair(f"makeup_{side}", f"makeup_{side}", output, makeup_p, makeup_n)

    # Divider clock pin on out
    for inverter in divider_pin(netlist.flatten(netlist.read(folder / "clk_div.sp"), "clk_div")):
        devices += inverter

    # One wire load on every net but the input, and the routes to the other slices
    nets = sorted({node for device in devices for node in device.nodes} - {"in", "vdd", "vss"})
    devices += [capacitor(f"cw_{net}", net, WIRE) for net in nets]
    devices += [capacitor("cw_out_route", "out", ROUTE), capacitor("cw_outb_route", "outb", ROUTE)]
    return devices


def replica(path=CELLS / "dq_replica.sp"):
    return netlist.flatten(netlist.read(path), "dq_replica")


def sizes(devices):
    return Counter((device.kind, device.model, device.fins) for device in devices)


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
    fixed = {"in", "out", "outb"}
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
    fixed = {"in", "out", "outb"}
    assert sizes(replica()) == sizes(expected_replica(folder))
    assert netlist.signature(replica(), fixed) != netlist.signature(expected_replica(folder), fixed)


def test_a_change_off_the_copied_path_keeps_the_match(tmp_path):
    folder = copy_cells(tmp_path / "cells")

    # Widen the gate's open-pulse output, which the replica does not copy
    text = (folder / "dqs_gate.sp").read_text()
    changed, count = re.subn(r"^(Nn_open .*?)nfin=2 ", r"\1nfin=3 ", text, flags=re.MULTILINE)
    assert count == 1
    (folder / "dqs_gate.sp").write_text(changed)
    fixed = {"in", "out", "outb"}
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
    trimmed = text.replace("Xclk_f6 outb vdd vss dq_replica_clock_pin\n", "")
    assert trimmed != text
    (tmp_path / "dq_replica.sp").write_text(trimmed)
    assert sizes(replica(tmp_path / "dq_replica.sp")) != sizes(expected_replica(CELLS))


def test_a_wider_sampler_data_pin_breaks_the_match(tmp_path):
    folder = copy_cells(tmp_path / "cells")

    # Widen the sampler's first data buffer, which out drives in place of part of a clock pin
    text = (folder / "sampler.sp").read_text()
    widened, count = re.subn(r"^(Nbufp1[pn] .*?)nfin=1 (.*)$", lambda m: m.group(1) + "nfin=2 " + m.group(2).replace("(1)", "(2)"),
                             text, flags=re.MULTILINE)
    print(f"replica: {count} sampler data-pin devices widened from 1 to 2 fins")
    assert count == 2
    (folder / "sampler.sp").write_text(widened)
    assert sizes(replica()) != sizes(expected_replica(folder))


def test_a_wider_divider_clock_pin_breaks_the_match(tmp_path):
    folder = copy_cells(tmp_path / "cells")
    text = (folder / "clk_div.sp").read_text()
    widened, count = re.subn(r"^(Nckf[pn] .*?)nfin=3 (.*)$", lambda m: m.group(1) + "nfin=4 " + m.group(2).replace("(3)", "(4)"),
                             text, flags=re.MULTILINE)
    print(f"replica: {count} divider clock devices widened from 3 to 4 fins")
    assert count == 2
    (folder / "clk_div.sp").write_text(widened)
    assert sizes(replica()) != sizes(expected_replica(folder))


# Order of the two paths in the decks

def instances(text):
    """Top-level instances of a deck: name, nodes and subcircuit, lower case."""
    found = []
    for line in text.lower().splitlines():
        words = line.split("$", 1)[0].split()
        if words and words[0].startswith("x") and "=" not in line:
            found.append((words[0], words[1:-1], words[-1]))
    return found


def path_loads(text):
    """What hangs on each net of the DQ and strobe paths from the receiver output on.

    Returns the loads on the receiver output, the deskew outputs and the replica outputs of the DQ
    path, and those on the receiver output and the deskew outputs of the strobe path, each a sorted
    list of (cell, port) other than the net's own driver. Under "inputs" each receiver's inp and
    inn give the net and the channel or DAC ports on it.
    """
    ports = {name: cell.ports for name, cell in netlist.read(*sorted(CELLS.glob("*.sp"))).items()}
    placed = instances(text)
    on_net = {}
    for name, nodes, cell in placed:
        assert cell in ports, f"{name} is an instance of unknown cell {cell}"
        for port, node in zip(ports[cell], nodes):
            on_net.setdefault(node, []).append((name, cell, port))

    def pins(cell, name, port):
        return [node for instance, nodes, kind in placed if instance == name for node in
                [dict(zip(ports[kind], nodes))[port]]]

    def loads(net, driver):
        return sorted((cell, port) for name, cell, port in on_net[net] if name != driver)

    def follow(net, driver):
        """The single cell that net feeds, and its instance name."""
        after = [(name, cell) for name, cell, port in on_net[net] if name != driver]
        assert len(after) == 1, f"{net} feeds {after}"
        return after[0]

    receivers = {nodes[0]: (name, nodes) for name, nodes, cell in placed if cell == "rx"}
    assert {"pad_dq", "pad_dqs_t"} <= set(receivers), "no DQ or DQS receiver on its pad"
    result = {}
    for side, pad in (("dq", "pad_dq"), ("dqs", "pad_dqs_t")):
        receiver, nodes = receivers[pad]
        output = dict(zip(ports["rx"], nodes))["out"]
        inputs = dict(zip(ports["rx"], nodes))
        result.setdefault("inputs", {})[side] = {
            port: (inputs[port], sorted((cell, pin) for name, cell, pin in on_net[inputs[port]] if cell in SIGNAL_CELLS))
            for port in ("inp", "inn")}
        deskew, cell = follow(output, receiver)
        assert cell == "deskew", f"the {side} receiver drives {cell}, not a deskew"
        out, outb = pins("deskew", deskew, "out")[0], pins("deskew", deskew, "outb")[0]
        result[side] = {"receiver": loads(output, receiver), "deskew out": loads(out, deskew),
                        "deskew outb": loads(outb, deskew)}
        if side == "dq":
            replica, cell = follow(out, deskew)
            assert cell == "dq_replica", f"the DQ deskew drives {cell}, not the replica"
            result[side]["replica out"] = loads(pins("dq_replica", replica, "out")[0], replica)
            result[side]["replica outb"] = loads(pins("dq_replica", replica, "outb")[0], replica)
    return result


@pytest.mark.parametrize("deck", ["lane.sp", "chain_tb.sp", "replica_tb.sp"])
def test_both_paths_carry_the_same_loads_in_the_same_order(deck):
    loads = path_loads((BENCHES / deck).read_text())
    print(f"{deck}: DQ {loads['dq']}, strobe {loads['dqs']}")

    # Receiver, then deskew, then the gate or its copy
    assert loads["dq"]["receiver"] == loads["dqs"]["receiver"] == [("deskew", "in")]
    assert loads["dq"]["deskew out"] == [("dq_replica", "in")]
    assert loads["dqs"]["deskew out"] == [("dqs_gate", "in")]
    assert loads["dq"]["deskew outb"] == loads["dqs"]["deskew outb"] == []

    # The replica ends on the data pins of both samplers and nothing else
    assert loads["dq"]["replica out"] == [("sampler", "inp"), ("sampler", "inp")]
    assert loads["dq"]["replica outb"] == [("sampler", "inn"), ("sampler", "inn")]


def test_the_old_order_fails_the_path_check():
    text = (BENCHES / "lane.sp").read_text()
    old = text.replace("Xdeskew dq_rx d4 d3 d2 d1 d0 dq_d dq_db vdd_dq 0 deskew\nXreplica dq_d dq_s dq_sb vdd_dq 0 dq_replica",
                       "Xreplica dq_rx dq_rep dq_repb vdd_dq 0 dq_replica\nXdeskew dq_rep d4 d3 d2 d1 d0 dq_s dq_sb vdd_dq 0 deskew")
    assert old != text
    with pytest.raises(AssertionError, match="drives dq_replica"):
        path_loads(old)


# Receiver references

def check_references(inputs):
    """DQ against its DAC, DQS_t against DQS_c, each from the far end of its own channel line."""
    assert inputs["dq"]["inp"] == ("pad_dq", [("channel", "dq_far")]), f"DQ receiver input {inputs['dq']['inp']}"
    assert [cell for cell, _ in inputs["dq"]["inn"][1]] == ["vref_dac"], f"DQ receiver reference {inputs['dq']['inn']}"
    assert inputs["dqs"]["inp"] == ("pad_dqs_t", [("channel", "dqs_t_far")]), f"strobe receiver input {inputs['dqs']['inp']}"
    assert inputs["dqs"]["inn"] == ("pad_dqs_c", [("channel", "dqs_c_far")]), f"strobe receiver reference {inputs['dqs']['inn']}"


@pytest.mark.parametrize("deck", ["lane.sp", "chain_tb.sp"])
def test_the_strobe_receiver_takes_dqs_c_as_its_reference(deck):
    inputs = path_loads((BENCHES / deck).read_text())["inputs"]
    print(f"{deck}: DQ receiver {inputs['dq']}, strobe receiver {inputs['dqs']}")
    check_references(inputs)


def test_the_replica_bench_strobe_receiver_takes_dqs_c():
    # The replica bench has pads but no channel, so its nets are compared by name
    inputs = path_loads((BENCHES / "replica_tb.sp").read_text())["inputs"]
    print(f"replica_tb.sp: strobe receiver on {inputs['dqs']['inp'][0]} and {inputs['dqs']['inn'][0]}")
    assert (inputs["dqs"]["inp"][0], inputs["dqs"]["inn"][0]) == ("pad_dqs_t", "pad_dqs_c")
    assert (inputs["dq"]["inp"][0], inputs["dq"]["inn"][0]) == ("pad_dq", "vref")


@pytest.mark.parametrize("reference", ["vref", "pad_dqs_t", "dqs_mid", "pad_agg"])
def test_a_strobe_receiver_on_another_reference_fails_the_check(reference):
    text = (BENCHES / "lane.sp").read_text()
    wired = text.replace("Xrx_dqs pad_dqs_t pad_dqs_c dqs_rx", f"Xrx_dqs pad_dqs_t {reference} dqs_rx")
    assert wired != text
    if reference == "dqs_mid":
        wired = wired.replace("Xrx_dqs ", "Rmid_t pad_dqs_t dqs_mid 2k\nRmid_c pad_dqs_c dqs_mid 2k\nXrx_dqs ")
    print(f"lane.sp: strobe receiver rewired to {reference}")
    with pytest.raises(AssertionError, match="strobe receiver reference"):
        check_references(path_loads(wired)["inputs"])
