# Driver and termination switch sizing
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kouread import spice  # noqa: E402

TARGET = 40.0
MID = 0.125
HIGH = 0.25
SWITCH_SHARE = 0.08
LEVELS = [0.24, 0.25, 0.26, 0.27, 0.28]

# DC resistance of the DQ line, 12 sections of 0.1333 ohm in cells/channel.sp
LINE = 1.6

# The far pad sits at HIGH when the pull-up and the line together match the termination.
# The pull-up source then sits at the near pad, above HIGH by the line drop.
NEAR_HIGH = HIGH * (1 + LINE / TARGET)
UP_TARGET = TARGET - LINE
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]

# One fin of the pull-down and the switch at mid swing
DECK = f"""Per-fin on-resistance
Vg g 0 {{vdd}}
Vdn dnd 0 {MID}
Vsw swd 0 {{swv}}
.param swv={MID * SWITCH_SHARE}
Ndn dnd g 0 0 nmos_lvt l=20n nfin=1
Nsw swd g 0 0 nmos_slvt l=20n nfin=1
.control
op
let r_down = v(dnd) / -i(Vdn)
let r_switch = v(swd) / -i(Vsw)
print r_down r_switch
quit
.endc
.end
"""

# One fin of the pull-up with its source swept over the high level
UP_DECK = f"""Per-fin pull-up resistance at the high level
Vg g 0 {{vdd}}
Vup upd 0 {{vddq}}
Vpad pad 0 {HIGH}
Nup upd g pad 0 nmos_lvt l=20n nfin=1
.control
dc Vpad {LEVELS[0]} {LEVELS[-1] + 0.001} {LEVELS[1] - LEVELS[0]}
let r_up = (v(upd) - v(pad)) / -i(Vup)
write pull_up.raw v(pad) r_up
quit
.endc
.end
"""


def per_fin(corner):
    folder = ROOT / "build" / "sizing" / f"dram_tx_{corner}"
    log = spice.run(DECK, folder, spice.corners()[corner], cells=[])
    figures = spice.measures(log)
    spice.run(UP_DECK, folder, spice.corners()[corner], name="pull_up", cells=[])
    vectors = spice.read_raw(folder / "pull_up.raw")
    up = np.real(vectors["r_up"])
    return up, figures["r_down"], figures["r_switch"]


def up_at(up, level):
    return float(np.interp(level, LEVELS, up))


def main():
    # Sweep one fin at every corner
    table = {}
    for corner in CORNERS:
        print(f"running one-fin devices at {corner}", flush=True)
        table[corner] = per_fin(corner)

    print("pull-up kohm*fin against its source level")
    print(f"{'corner':<9}" + "".join(f"{level * 1e3:>9.0f}mV" for level in LEVELS))
    for corner, (up, down, switch) in table.items():
        print(f"{corner:<9}" + "".join(f"{value / 1e3:>11.2f}" for value in up))

    print(f"{'corner':<9}{'down kohm*fin':>15}{'switch kohm*fin':>17}")
    for corner, (up, down, switch) in table.items():
        print(f"{corner:<9}{down / 1e3:>15.2f}{switch / 1e3:>17.2f}")

    # Choose fins at tt
    up, down, switch = table["tt"]
    up = up_at(up, NEAR_HIGH)
    fins_up = 4 * round(up / UP_TARGET / 4)
    fins_down = 3 * round(down / TARGET / 3)
    fins_switch = 8 * round(switch / (TARGET * SWITCH_SHARE) / 8)
    resistor = TARGET - switch / fins_switch
    print(f"pull-up nmos_lvt: {fins_up} fins (4 x {fins_up // 4}), {up / fins_up:.1f} ohm at tt "
          f"with its source at {NEAR_HIGH * 1e3:.0f} mV, aiming at {UP_TARGET:.1f} ohm")
    print(f"pull-down nmos_lvt: {fins_down} fins (3 x {fins_down // 3}), {down / fins_down:.1f} ohm at tt")
    print(f"odt switch nmos_slvt: {fins_switch} fins (8 x {fins_switch // 8}), {switch / fins_switch:.2f} ohm at tt, resistor {resistor:.1f} ohm")

    # Show the spread of the chosen sizes
    print(f"{'corner':<9}{'pull-up ohm':>13}{'pull-down ohm':>15}{'switch ohm':>12}")
    for corner, (up, down, switch) in table.items():
        print(f"{corner:<9}{up_at(up, NEAR_HIGH) / fins_up:>13.1f}{down / fins_down:>15.1f}{switch / fins_switch:>12.2f}")


if __name__ == "__main__":
    main()
