"""Receiver sizing from gm/ID tables"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import at_gm_id, table  # noqa: E402

CORNER = "tt"
OFFSET_SIGMA_ONE_FIN = 10e-3
OFFSET_TARGET = 2e-3
PEAKING_DB = 4.0
ZERO_HZ = 3.0e9
LOAD_DROP = 0.17
TRIP_SWING = 0.15

# Values in cells/rx.sp after the simulation trims
CELL = {
    "input fins": 48, "stage-one tail fins": 20, "Rload": 1400, "Rdegen": 1500, "Cdegen": 35e-15,
    "gain pair fins": 24, "gain tail fins": 36, "mirror fins": 12, "Rtrip": 1800,
    "first inverter n:p fins": "3:4", "output inverter n:p fins": "3:8",
}


def main():
    # Size the input pair for offset
    fins = math.ceil((OFFSET_SIGMA_ONE_FIN / OFFSET_TARGET) ** 2)
    print(f"offset: {fins} fins give {OFFSET_SIGMA_ONE_FIN / math.sqrt(fins) * 1e3:.2f} mV sigma, "
          f"{CELL['input fins']} fins give {OFFSET_SIGMA_ONE_FIN / math.sqrt(CELL['input fins']) * 1e3:.2f} mV")

    # Read the input device table near its operating drain-source voltage
    print("sweeping pmos_slvt, pmos_lvt and nmos_slvt ...", flush=True)
    slvt = table("pmos_slvt", CORNER, 0.25)
    lvt = table("pmos_lvt", CORNER, 0.2)
    nmos = table("nmos_slvt", CORNER, 0.3)
    print(f"\npmos_slvt at {CORNER}, |VDS| = 0.25 V")
    print(f"{'gm/ID':>6} {'ID/fin uA':>10} {'|VGS| V':>8} {'ft GHz':>7}")
    for gm_id in (8, 10, 12, 14, 16, 18, 20):
        values = at_gm_id(slvt, gm_id)
        print(f"{gm_id:6.0f} {values['id'] * 1e6:10.2f} {values['vgs']:8.3f} {values['ft'] / 1e9:7.1f}")

    # Pick the stage-one bias
    # gm/ID of 15 keeps |VGS| low enough for a 190 mV common mode with the tail in saturation at 0.665 V.
    gm_id = 15.0
    values = at_gm_id(slvt, gm_id)
    current = values["id"] * CELL["input fins"]
    gm = gm_id * current
    print(f"\nstage one: gm/ID {gm_id:.0f}, {values['id'] * 1e6:.2f} uA a fin, {current * 1e6:.0f} uA a side, "
          f"gm {gm * 1e3:.2f} mS, |VGS| {values['vgs']:.3f} V")

    # Derive the CTLE network
    load = LOAD_DROP / current
    boost = 10 ** (PEAKING_DB / 20)
    degen = 2 * (boost - 1) / gm
    capacitor = 1 / (2 * math.pi * degen * ZERO_HZ)
    dc_gain = gm * load / boost
    print(f"Rload {load:.0f} ohm for {LOAD_DROP * 1e3:.0f} mV drop, Rdegen {degen:.0f} ohm for "
          f"{PEAKING_DB:.0f} dB, Cdegen {capacitor * 1e15:.0f} fF for a {ZERO_HZ / 1e9:.0f} GHz zero, DC gain {dc_gain:.2f}")

    # Size the tails against the bias diode
    bias = at_gm_id(lvt, 12.0)
    tail_fins = current / bias["id"]
    print(f"tail: pmos_lvt at gm/ID 12 carries {bias['id'] * 1e6:.2f} uA a fin, {tail_fins:.1f} fins a side")

    # Size the gain stage and its trip-point return
    gain_current = 1.5 * current
    gain_values = at_gm_id(slvt, 12.0)
    gain_fins = gain_current / 2 / gain_values["id"]
    mirror = at_gm_id(nmos, 12.0)
    mirror_fins = gain_current / 2 / mirror["id"]
    trip = TRIP_SWING / (gain_current / 2)
    print(f"gain stage: {gain_current * 1e6:.0f} uA a tail, pairs at gm/ID 12 need {gain_fins:.1f} fins, "
          f"mirror at gm/ID 12 needs {mirror_fins:.1f} fins, Rtrip {trip:.0f} ohm for {TRIP_SWING * 1e3:.0f} mV")

    print("\nchosen sizes in cells/rx.sp, after the transient and ac trims:")
    for name, value in CELL.items():
        print(f"  {name:26s} {value if isinstance(value, str) else format(value, 'g')}")


if __name__ == "__main__":
    main()
