# Gate delay stage sizing
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kouread.spice import corners, measures, run

BUILD = Path(__file__).resolve().parent.parent / "build" / "sizing" / "gate_delay"
LOADS = [36, 40, 44, 48]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
# Leave a few ps over 125 for the mux offsets between bits
STEP_TARGET = 128e-12


def junction(nfin):
    return f"asej={{aj({nfin})}} adej={{aj({nfin})}} psej={{pj({nfin})}} pdej={{pj({nfin})}}"


def inverter(name, out, inp, flavor, nfin):
    return (f"Np{name} {out} {inp} vdd vdd pmos_{flavor} l=20n nfin={nfin} {junction(nfin)}\n"
            f"Nn{name} {out} {inp} 0 0 nmos_{flavor} l=20n nfin={nfin} {junction(nfin)}\n"
            f"Cw{name} {out} 0 {{0.15f*wire*cscale}}\n")


def deck(load):
    # Drive three units from a buffered pulse and time the middle one
    text = "* gate delay unit\nVdd vdd 0 {vdd}\nVin source 0 pulse(0 {vdd} 1n 12p 12p 2n 6n)\nRs source a 100\n"
    text += inverter("b1", "b", "a", "lvt", 2) + inverter("b2", "u0", "b", "lvt", 2)
    for unit in range(3):
        for half in range(2):
            inp = f"u{unit}" if half == 0 else f"h{unit}"
            out = f"h{unit}" if half == 0 else f"u{unit + 1}"
            text += inverter(f"u{unit}{half}", out, inp, "rvt", 1)
            text += f"Nln{unit}{half} 0 {out} 0 0 nmos_rvt l=20n nfin={load} {junction(load)}\n"
            text += f"Nlp{unit}{half} vdd {out} vdd vdd pmos_rvt l=20n nfin={load} {junction(load)}\n"
    text += ".tran 1p 6n uic\n"
    text += ".meas tran rise trig v(u1) val={vdd/2} td=1n rise=1 targ v(u2) val={vdd/2} td=1n rise=1\n"
    text += ".meas tran fall trig v(u1) val={vdd/2} td=1n fall=1 targ v(u2) val={vdd/2} td=1n fall=1\n"
    text += ".end\n"
    return text


def main():
    table = corners()
    rows = {}
    for load in LOADS:
        rows[load] = {}
        for name in CORNERS:
            print(f"running unit with {load}-fin loads at {name}", flush=True)
            values = measures(run(deck(load), BUILD / f"c{load}_{name}", table[name]))
            rows[load][name] = (values["rise"], values["fall"])

    # Print the unit delay table
    print("\nunit delay, rising / falling edge (ps)")
    print("fins   " + "".join(f"{name:>16}" for name in CORNERS))
    for load in LOADS:
        cells = "".join(f"{rows[load][name][0] * 1e12:8.1f}/{rows[load][name][1] * 1e12:<7.1f}" for name in CORNERS)
        print(f"{load:7d} {cells}")

    # Pick the lightest load whose rising step clears the target at both ff corners
    chosen = next(load for load in LOADS if min(rows[load]["ff_hot"][0], rows[load]["ff_cold"][0]) >= STEP_TARGET)
    fastest = min(rows[chosen]["ff_hot"][0], rows[chosen]["ff_cold"][0])
    slowest = max(rows[chosen][name][0] for name in CORNERS)
    print(f"\nchosen: rvt 1-fin inverters, loaded by {chosen}-fin MOS gate pairs")
    print(f"step {fastest * 1e12:.1f} ps at the faster ff corner, {slowest * 1e12:.1f} ps at the slowest corner")
    print(f"16 steps at ff span {16 * fastest * 1e12:.0f} ps, range of 15 steps at the slowest corner {15 * slowest * 1e12:.0f} ps")


if __name__ == "__main__":
    main()
