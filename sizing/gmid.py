"""gm/ID tables of one fin"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kouread import spice  # noqa: E402

MODELS = ["nmos_rvt", "nmos_lvt", "nmos_slvt", "pmos_rvt", "pmos_lvt", "pmos_slvt"]
BUILD = spice.ROOT / "build" / "sizing"


def table(model, corner_name, vds, step=0.005):
    """Sweep |VGS| of a one-fin device at |VDS| = vds; magnitudes for PMOS.

    Returns numpy arrays: vgs, id (A per fin), gm_id (1/V), ft (Hz), gds (S), cgg (F).
    """
    corner = spice.corners()[corner_name]
    sign = -1 if model.startswith("p") else 1
    deck = f"""gm/ID sweep {model}
vd d 0 {sign * vds}
vg g 0 0
Nfin d g 0 0 {model} l=20n nfin=1 asej={{aj(1)}} adej={{aj(1)}} psej={{pj(1)}} pdej={{pj(1)}}
.dc vg 0 {sign * 0.8} {sign * step}
.control
save @nfin[ids] @nfin[gm] @nfin[gds] @nfin[cgg]
run
write sweep.raw @nfin[ids] @nfin[gm] @nfin[gds] @nfin[cgg]
.endc
.end
"""
    folder = BUILD / f"gmid_{model}_{corner_name}_{int(round(vds * 1000))}mv"
    spice.run(deck, folder, corner, name="sweep")
    vectors = spice.read_raw(folder / "sweep.raw")

    # Read magnitudes so both polarities share one table
    vgs = np.abs(vectors["v(v-sweep)"])
    current = np.abs(vectors["i(@nfin[ids])"])
    gm = np.abs(vectors["@nfin[gm]"])
    gds = np.abs(vectors["@nfin[gds]"])
    cgg = np.abs(vectors["@nfin[cgg]"])
    gm_id = gm / np.maximum(current, 1e-15)
    ft = gm / (2 * np.pi * np.maximum(cgg, 1e-21))
    return {"vgs": vgs, "id": current, "gm_id": gm_id, "ft": ft, "gds": gds, "cgg": cgg}


def at_gm_id(rows, target):
    """Interpolate every column at one gm/ID on the strong-inversion side of the peak."""
    peak = int(np.argmax(rows["gm_id"]))
    gm_id = rows["gm_id"][peak:][::-1]
    return {name: float(np.interp(target, gm_id, values[peak:][::-1])) for name, values in rows.items()}


def show(model, corner_name, vds):
    rows = table(model, corner_name, vds)
    print(f"{model} at {corner_name}, |VDS| = {vds:.3f} V")
    print(f"{'|VGS| V':>8} {'ID/fin uA':>10} {'gm/ID 1/V':>10} {'ft GHz':>8} {'gds uS':>8}")
    for index in range(0, len(rows["vgs"]), 10):
        print(f"{rows['vgs'][index]:8.3f} {rows['id'][index] * 1e6:10.3f} {rows['gm_id'][index]:10.2f} "
              f"{rows['ft'][index] / 1e9:8.1f} {rows['gds'][index] * 1e6:8.2f}")
    return rows


def main():
    corner_name = sys.argv[1] if len(sys.argv) > 1 else "tt"
    vds = float(sys.argv[2]) if len(sys.argv) > 2 else 0.35
    for model in MODELS:
        print(f"sweeping {model} ...", flush=True)
        show(model, corner_name, vds)
        print()


if __name__ == "__main__":
    main()
