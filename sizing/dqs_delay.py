# Strobe tap delay table
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kouread import spice

TAPS = 6
TAP_FINS = 4
BUFFER_FINS = 3
LOAD_FINS = [0, 2, 4]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
FOLDER = spice.ROOT / "build" / "sizing" / "dqs_delay"


def device(name, drain, gate, source, bulk, model, fins):
    junction = f"asej={{aj({fins})}} adej={{aj({fins})}} psej={{pj({fins})}} pdej={{pj({fins})}}"
    return f"{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} {junction}"


def inverter(name, node_in, node_out, fins):
    return [device(f"N{name}p", node_out, node_in, "vdd", "vdd", "pmos_slvt", fins),
            device(f"N{name}n", node_out, node_in, "vss", "vss", "nmos_slvt", fins),
            f"Cw_{node_out} {node_out} vss {{0.15f*wire*cscale}}"]


def deck(load_fins):
    lines = ["* tap delay sweep", "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "Vin src 0 pulse(0 {vdd} 20p 12p 12p 50p 125p)", "Rsrc src drive {100*rscale}"]
    lines += inverter("d1", "drive", "dmid", TAP_FINS) + inverter("d2", "dmid", "tap0", TAP_FINS)

    # Build taps as the cell has them, each tap node also carrying its tap buffer
    for tap in range(TAPS):
        here, middle, there = f"tap{tap}", f"mid{tap}", f"tap{tap + 1}"
        lines += inverter(f"a{tap}", here, middle, TAP_FINS) + inverter(f"b{tap}", middle, there, TAP_FINS)
        lines += inverter(f"m{tap}", there, f"buffer{tap}", BUFFER_FINS)
        if load_fins:
            lines += inverter(f"l{tap}", there, f"load{tap}", load_fins)

    # Time four taps in the middle of the chain on both edges
    # Each window opens just before the third source edge, so tap 5 cannot answer an earlier one.
    half = "{vdd/2}"
    lines += [f".meas tran rise_delay trig v(tap1) val={half} rise=1 td=270p targ v(tap5) val={half} rise=1 td=270p",
              f".meas tran fall_delay trig v(tap1) val={half} fall=1 td=332p targ v(tap5) val={half} fall=1 td=332p",
              ".tran 0.25p 500p uic", ".end"]
    return "\n".join(lines) + "\n"


def tap_delay(name, wire, load_fins):
    corner = spice.corners()[name].with_params(wire=wire)
    log = spice.run(deck(load_fins), FOLDER / f"{name}_w{wire:g}_l{load_fins}", corner, name="taps", cells=[])
    values = spice.measures(log)
    return (values["rise_delay"] + values["fall_delay"]) / 2 / 4 * 1e12


def main():
    print(f"tap delay in ps: two slvt inverters of {TAP_FINS}+{TAP_FINS} fins, a tap buffer of "
          f"{BUFFER_FINS}+{BUFFER_FINS} fins and an extra gate load on every tap node")
    print(f"{'load':>8}" + "".join(f"{corner:>10}" for corner in CORNERS) + f"{'ss/ff':>8}")
    table = {}
    for wire in (1.0, 2.0):
        for load_fins in LOAD_FINS:
            row = [tap_delay(name, wire, load_fins) for name in CORNERS]
            table[wire, load_fins] = row
            ratio = max(row[1], row[2]) / min(row[3], row[4])
            print(f"{load_fins:>3} w{wire:g}  " + "".join(f"{value:10.2f}" for value in row) + f"{ratio:8.2f}", flush=True)

    # Pick the heaviest extra load that keeps a tap within 13 ps at ss with wire 2
    # Every fin of load adds range at ff, but the ss tap sets the interpolator step.
    chosen = None
    for load_fins in LOAD_FINS:
        ss_delay = max(table[2.0, load_fins][1], table[2.0, load_fins][2])
        if ss_delay <= 13.0:
            chosen = load_fins
    if chosen is None:
        print("every load puts the ss tap over 13 ps")
        return
    ff_delay = min(table[1.0, chosen][3], table[1.0, chosen][4])
    ss_delay = max(table[2.0, chosen][1], table[2.0, chosen][2])
    print(f"chosen extra load: {chosen}+{chosen} fins, ss wire 2 {ss_delay:.2f} ps a tap, "
          f"ff {ff_delay:.2f} ps a tap or {16 * ff_delay:.0f} ps over 16 taps")


if __name__ == "__main__":
    main()
