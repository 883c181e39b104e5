"""Deskew unit step table"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kouread import spice

FOLDER = spice.ROOT / "build" / "sizing" / "deskew"
UNITS = 31
RANGE_TARGET = 40.0
STEP_TARGET = 2.3

# Range is judged at ff with wire 1 and the step at ss with wire 2
CORNERS = [("ff_cold", 1.0), ("ff_hot", 1.0), ("tt", 1.0), ("ss_cold", 2.0), ("ss_hot", 2.0)]

# Load fins per unit, switch fins, driver N and P fins
CANDIDATES = [(4, 2, 4, 5), (12, 6, 14, 17), (9, 9, 14, 17)]
CHOSEN = (9, 9, 14, 17)


def device(name, drain, gate, source, kind, fins):
    bulk = "vdd" if kind.startswith("p") else "vss"
    return (
        f"N{name} {drain} {gate} {source} {bulk} {kind} l=20n nfin={fins} "
        f"asej={{aj({fins})}} adej={{aj({fins})}} psej={{pj({fins})}} pdej={{pj({fins})}}"
    )


def deck(load, switch, driver_n, driver_p, units_on, units=4):
    """Driver into node x with units switched loads, then the next stage."""
    lines = ["deskew unit", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vin src 0 pulse(0 {vdd} 50p 12p 12p 188p 400p)"]

    # Source shaping and the stage under test
    stages = [("a", "src", "b", 2, 2), ("b", "b", "c", driver_n, driver_p), ("d", "c", "x", driver_n, driver_p), ("e", "x", "y", driver_n, driver_p), ("f", "y", "z", driver_n, driver_p)]
    for name, node_in, node_out, fins_n, fins_p in stages:
        lines.append(device(name + "p", node_out, node_in, "vdd", "pmos_slvt", fins_p))
        lines.append(device(name + "n", node_out, node_in, "vss", "nmos_slvt", fins_n))
    for net in ("b", "c", "x", "y", "z"):
        lines.append(f"Cw_{net} {net} vss {{0.15f*wire*cscale}}")

    # Switched loads as in the cell
    for unit in range(units):
        select, selectb = ("vdd", "vss") if unit < units_on else ("vss", "vdd")
        u, o = f"u{unit}", f"o{unit}"
        lines.append(device(f"s{unit}n", "x", select, u, "nmos_slvt", switch))
        lines.append(device(f"s{unit}p", "x", selectb, u, "pmos_slvt", switch))
        lines.append(device(f"r{unit}", u, selectb, "vss", "nmos_slvt", 1))
        lines.append(device(f"l{unit}n", o, u, "vss", "nmos_slvt", load))
        lines.append(device(f"l{unit}p", o, u, "vdd", "pmos_slvt", load))
        lines.append(f"Cw_{u} {u} vss {{0.15f*wire*cscale}}")
        lines.append(f"Cw_{o} {o} vss {{0.15f*wire*cscale}}")

    lines += [
        ".meas tran rise trig v(c) val={vdd/2} fall=1 targ v(y) val={vdd/2} fall=1",
        ".meas tran fall trig v(c) val={vdd/2} rise=1 targ v(y) val={vdd/2} rise=1",
        ".control",
        "tran 0.25p 500p",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def unit_step(corner, wire, sizes):
    """Delay added by the first unit and, on average, by four units, both edges, in ps."""
    chosen = spice.corners()[corner].with_params(wire=wire)
    delays = {}
    for units_on in (0, 1, 4):
        log = spice.run(deck(*sizes, units_on), FOLDER / corner, chosen, name="unit", cells=[])
        values = spice.measures(log)
        delays[units_on] = 0.5 * (values["rise"] + values["fall"]) * 1e12
    return delays[1] - delays[0], (delays[4] - delays[0]) / 4


def main():
    print(f"unit step per switched load, {len(CORNERS)} corners, {len(CANDIDATES)} sizes", flush=True)
    print(f"{'load':>5} {'switch':>6} {'driver':>7} " + " ".join(f"{name + ' w' + format(wire, 'g'):>13}" for name, wire in CORNERS) + f" {'range':>7} {'step':>6}")
    for sizes in CANDIDATES:
        steps = {name: unit_step(name, wire, sizes) for name, wire in CORNERS}

        # Range from the mean step at the slower ff corner, step from the larger at ss
        range_ff = UNITS * min(steps[name][1] for name in ("ff_cold", "ff_hot"))
        step_ss = max(max(steps[name]) for name in ("ss_cold", "ss_hot"))
        cells = " ".join(f"{steps[name][0]:6.2f}/{steps[name][1]:<6.2f}" for name, _ in CORNERS)
        print(f"{sizes[0]:>5} {sizes[1]:>6} {sizes[2]:>3}/{sizes[3]:<3} {cells} {range_ff:7.1f} {step_ss:6.2f}", flush=True)

    print("columns: first unit / mean of four units, ps, averaged over both edges")
    print("a first unit well below the mean means the switch shields its load and the steps grow with code")
    print("range and step are single-stage estimates; the loaded chain adds slope interaction, so take the")
    print("measured figures from kouread/deskew_sweep.py")
    load, switch, driver_n, driver_p = CHOSEN
    print(f"chosen: load {load}+{load} fins, switch {switch}+{switch} fins, chain driver {driver_n}+{driver_p} fins")
    print(f"targets: range at least {RANGE_TARGET:g} ps at ff, largest step under {STEP_TARGET:g} ps at ss with wire 2")


if __name__ == "__main__":
    main()
