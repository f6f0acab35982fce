import json
import math
import sys
from pathlib import Path

import numpy as np

DEVICES = {
    "nmos": {"transconductance": 300e-6, "vth": 0.50},
    "pmos": {"transconductance": 100e-6, "vth": 0.55},
}
GAMMA = 0.4
PHI = 0.8
OXIDE = 8e-15
JUNCTION = 1e-15
GRID = {
    "l": [0.5, 1.0, 2.0],
    "w": [1.0, 2.0],
    "vgs": [round(index * 0.02, 6) for index in range(91)],
    "vds": [0.0, 0.05, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8],
    "vsb": [0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8],
}
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdg", "cdd", "cdb")
AXES = ("l", "w", "vgs", "vds", "vsb")


def quantities(device, l, w, vgs, vds, vsb):
    """I = (beta/2)(VGS - Vth)^2 in saturation, its triode branch below VDS = VGS - Vth, nothing below Vth."""
    beta = DEVICES[device]["transconductance"] * w / l
    vth = DEVICES[device]["vth"] + GAMMA * (math.sqrt(PHI + vsb) - math.sqrt(PHI))
    overdrive = vgs - vth
    if overdrive <= 0:
        current = gm = gds = 0.0
    elif vds >= overdrive:
        current, gm, gds = beta / 2 * overdrive ** 2, beta * overdrive, 0.0
    else:
        current, gm, gds = beta * (overdrive * vds - vds ** 2 / 2), beta * vds, beta * (overdrive - vds)
    gate = OXIDE * w * l
    return {
        "id": current,
        "gm": gm,
        "gds": gds,
        "gmb": gm * GAMMA / (2 * math.sqrt(PHI + vsb)),
        "vth": vth,
        "cgg": gate,
        "cgs": gate * 2 / 3,
        "cgd": gate / 6,
        "cdg": gate / 6,
        "cdd": gate / 6 + JUNCTION * w,
        "cdb": JUNCTION * w,
    }


def arrays():
    shape = tuple(len(GRID[axis]) for axis in AXES)
    found = {}
    for device in DEVICES:
        tables = {quantity: np.zeros(shape) for quantity in QUANTITIES}
        for index in np.ndindex(shape):
            point = [GRID[axis][position] for axis, position in zip(AXES, index)]
            for quantity, value in quantities(device, *point).items():
                tables[quantity][index] = value
        found.update({f"{device}_{quantity}": table for quantity, table in tables.items()})
    return found


def write(path):
    header = {
        "format": 3,
        "kit": "synthetic",
        "corner": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
        "generated": "by tests/cases/tables/square_law.py; rerun it instead of editing the table",
        "models": [],
        "devices": {"nmos": "square-law nmos", "pmos": "square-law pmos"},
        "quantities": list(QUANTITIES),
        "axes": list(AXES),
        "grid": GRID,
        "finger": 1.0,
        "note": "magnitudes for both devices, one finger of width w, source at 0 V",
    }
    np.savez_compressed(path, header=np.array(json.dumps(header)), **arrays())


if __name__ == "__main__":
    write(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("square_law.npz"))
