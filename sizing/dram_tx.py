# Driver and termination switch sizing
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kouread import spice  # noqa: E402

TARGET = 40.0
MID = 0.125
SWITCH_SHARE = 0.08
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]

# One fin of each candidate: the pull-up source sits at the pad, the others at ground
DECK = f"""Per-fin on-resistance
Vg g 0 {{vdd}}
Vpad pad 0 {MID}
Vup upd 0 {{vddq}}
Vdn dnd 0 {MID}
Vsw swd 0 {{swv}}
.param swv={MID * SWITCH_SHARE}
Nup upd g pad 0 nmos_lvt l=20n nfin=1
Ndn dnd g 0 0 nmos_lvt l=20n nfin=1
Nsw swd g 0 0 nmos_slvt l=20n nfin=1
.control
op
let r_up = (v(upd) - v(pad)) / -i(Vup)
let r_down = v(dnd) / -i(Vdn)
let r_switch = v(swd) / -i(Vsw)
print r_up r_down r_switch
quit
.endc
.end
"""


def per_fin(corner):
    log = spice.run(DECK, ROOT / "build" / "sizing" / f"dram_tx_{corner}", spice.corners()[corner], cells=[])
    figures = spice.measures(log)
    return figures["r_up"], figures["r_down"], figures["r_switch"]


def main():
    # Sweep one fin at every corner
    table = {}
    for corner in CORNERS:
        print(f"running one-fin devices at {corner}", flush=True)
        table[corner] = per_fin(corner)

    print(f"{'corner':<9}{'up kohm*fin':>13}{'down kohm*fin':>15}{'switch kohm*fin':>17}")
    for corner, (up, down, switch) in table.items():
        print(f"{corner:<9}{up / 1e3:>13.2f}{down / 1e3:>15.2f}{switch / 1e3:>17.2f}")

    # Choose fins at tt
    up, down, switch = table["tt"]
    fins_up = 4 * round(up / TARGET / 4)
    fins_down = 3 * round(down / TARGET / 3)
    fins_switch = 8 * round(switch / (TARGET * SWITCH_SHARE) / 8)
    resistor = TARGET - switch / fins_switch
    print(f"pull-up nmos_lvt: {fins_up} fins (4 x {fins_up // 4}), {up / fins_up:.1f} ohm at tt")
    print(f"pull-down nmos_lvt: {fins_down} fins (3 x {fins_down // 3}), {down / fins_down:.1f} ohm at tt")
    print(f"odt switch nmos_slvt: {fins_switch} fins (8 x {fins_switch // 8}), {switch / fins_switch:.2f} ohm at tt, resistor {resistor:.1f} ohm")

    # Show the spread of the chosen sizes
    print(f"{'corner':<9}{'pull-up ohm':>13}{'pull-down ohm':>15}{'switch ohm':>12}")
    for corner, (up, down, switch) in table.items():
        print(f"{corner:<9}{up / fins_up:>13.1f}{down / fins_down:>15.1f}{switch / fins_switch:>12.2f}")


if __name__ == "__main__":
    main()
