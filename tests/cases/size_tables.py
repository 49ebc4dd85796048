import sys
from pathlib import Path

import numpy as np

from tubahold.tables import COLUMNS

LENGTHS = (0.5, 1.0, 1.5, 4.0)
SOURCE_BULK = (0.0, 0.8)
GATES = np.round(np.arange(0.0, 1.81, 0.2), 3)
DRAINS = np.round(np.arange(0.0, 1.81, 0.2), 3)
DEVICES = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")
CORNERS = ("tt", "ss_hot", "ss_cold")
BIAS = {"tt": 20e-6, "ss_hot": 20e-6, "ss_cold": 20e-6, "ss_hot_rlow": 30e-6}


def row(device, length, vsb, vgs, vds):
    # The input device depends on vgs alone, so a grid point is read back exactly.
    gm_id = 24 - 12 * vgs
    id_w = 2.5e-5 * vgs ** 2 + 1e-12
    if device != "pfet_01v8_lvt":
        id_w = 0.1 * id_w / length * (1 + 0.05 * vds)
    gm_gds = 80 * (vds + 0.01) / (vds + 0.3 * vgs ** 2 + 0.01)
    gm = gm_id * id_w
    cgg = 1e-14 * length
    return (length, vsb, vgs, vds, id_w, gm_id, gm_gds, gm / (2 * np.pi * cgg), cgg * 1.8 / id_w,
            gm, gm / gm_gds, cgg, 2 / gm_id, 0.45)


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        rows = [row(device, length, vsb, vgs, vds)
                for length in LENGTHS for vsb in SOURCE_BULK for vgs in GATES for vds in DRAINS]
        for corner in CORNERS:
            np.savetxt(folder / f"{device}_{corner}.csv", rows, delimiter=",", header=",".join(COLUMNS),
                       comments="", fmt="%.7g")
    lines = ["corner,ibias"] + [f"{corner},{current:g}" for corner, current in BIAS.items()]
    (folder / "bias.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("size_tables"))
