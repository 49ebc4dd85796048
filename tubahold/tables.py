import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "tables"

# polarity of each swept device
DEVICES = {"nfet_01v8": 1, "pfet_01v8": -1, "pfet_01v8_lvt": -1}

# device corners: process, temperature in C
PROCESSES = {"tt": ("tt", 27), "ss_hot": ("ss", 85), "ss_cold": ("ss", -40)}

# bias corners: process, temperature in C, supply, resistor and capacitor corner
BIAS_CORNERS = {
    "tt": ("tt", 27, 1.80, "nom"),
    "ss_hot": ("ss", 85, 1.71, "high"),
    "ss_cold": ("ss", -40, 1.71, "high"),
    "ss_hot_rlow": ("ss", 85, 1.71, "low"),
}

LENGTHS = (0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0)
SOURCE_BULK = (0.0, 0.2, 0.4, 0.6, 0.8)
WIDTH = 10.0
SWEEP_TOP = 1.8
STEP_VGS = 0.02
STEP_VDS = 0.025
QUANTITIES = ("id", "gm", "gds", "cgg", "vdsat", "vth")
COLUMNS = ("l", "vsb", "vgs", "vds", "id_w", "gm_id", "gm_gds", "ft", "delay", "gm", "gds", "cgg", "vdsat", "vth")


class TableError(RuntimeError):
    pass


def kit_models():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    if not (models / "models_fet.spice").is_file():
        raise TableError(f"no combined SKY130 models under {models}")
    return models


def header(process, temperature, passives="nom"):
    models = kit_models()
    lines = [f".param {name}" for name in (
        "MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")]
    for name in (f"parameters_fet_{process}", f"parameters_res_{passives}", f"parameters_cap_{passives}",
                 "models_global", "models_fet", "models_resistors", "models_capacitors"):
        lines.append(f".include {models / name}.spice")
    lines.append(f".temp {temperature}")
    return "\n".join(lines)


def junctions(width):
    # one finger, 0.29 um of diffusion beside the gate
    area = round(width * 0.29, 4)
    perimeter = round(2 * width + 0.58, 4)
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def instance_name(length_index, bulk_index):
    return f"xm{length_index}_{bulk_index}"


def sweep_deck(device, process, temperature, data_path):
    sign = DEVICES[device]
    lines = [f"gm/id sweep of {device} at {process}, {temperature} C", header(process, temperature)]
    lines.append("vg g 0 0")
    lines.append("vd d 0 0")
    saves = []
    for i, length in enumerate(LENGTHS):
        for j, bulk in enumerate(SOURCE_BULK):
            name = instance_name(i, j)
            lines.append(f"vs{i}_{j} s{i}_{j} 0 {sign * bulk}")
            lines.append(f"eg{i}_{j} g{i}_{j} s{i}_{j} g 0 1")
            lines.append(f"ed{i}_{j} d{i}_{j} s{i}_{j} d 0 1")
            lines.append(f"{name} d{i}_{j} g{i}_{j} s{i}_{j} 0 sky130_fd_pr__{device} "
                         f"w={WIDTH} l={length} {junctions(WIDTH)}")
            saves += [f"@m.{name}.msky130_fd_pr__{device}[{quantity}]" for quantity in QUANTITIES]
    top = sign * SWEEP_TOP
    lines += [
        ".control",
        "save v(g) v(d) " + " ".join(saves),
        f"dc vg 0 {top} {sign * STEP_VGS} vd 0 {top} {sign * STEP_VDS}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {data_path} v(g) v(d) " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_deck(process, temperature, supply, passives):
    return "\n".join([
        f"bias reference current at {process}, {temperature} C, {supply} V, passives {passives}",
        header(process, temperature, passives),
        f".include {ROOT / 'cells' / 'bias.spice'}",
        f"vsupply vdd 0 {supply}",
        "vref vcm 0 0.85",
        "xbias vcm vcmi iota vdd 0 bias",
        "vmeter iota load 0",
        "xload load load 0 0 sky130_fd_pr__nfet_01v8 w=15 l=1 " + junctions(15),
        ".control",
        "op",
        "print i(vmeter)",
        ".endc",
        ".end",
    ]) + "\n"


def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or failed:
        raise TableError(f"ngspice failed on {name}: {failed[0] if failed else 'exit ' + str(result.returncode)}")
    return log


def reduce_sweep(device, data_path):
    with open(data_path) as stream:
        names = stream.readline().split()
    try:
        raw = np.loadtxt(data_path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise TableError(f"{data_path} is garbled: {error}") from None
    column = {name: index for index, name in enumerate(names)}
    wanted = ["v(g)", "v(d)"] + [f"@m.{instance_name(i, j)}.msky130_fd_pr__{device}[{quantity}]"
                                 for i in range(len(LENGTHS)) for j in range(len(SOURCE_BULK)) for quantity in QUANTITIES]
    missing = [name for name in wanted if name not in column]
    if missing or raw.shape[1] != len(names) or not np.all(np.isfinite(raw)):
        raise TableError(f"{data_path} is garbled: {missing[0] + ' is missing' if missing else 'bad values'}")
    vgs = np.abs(raw[:, column["v(g)"]])
    vds = np.abs(raw[:, column["v(d)"]])
    rows = []
    for i, length in enumerate(LENGTHS):
        for j, bulk in enumerate(SOURCE_BULK):
            prefix = f"@m.{instance_name(i, j)}.msky130_fd_pr__{device}"
            value = {quantity: raw[:, column[f"{prefix}[{quantity}]"]] for quantity in QUANTITIES}
            current = np.maximum(np.abs(value["id"]), 1e-18)
            gm = np.maximum(value["gm"], 1e-18)
            gds = np.maximum(value["gds"], 1e-18)
            cgg = np.maximum(value["cgg"], 1e-21)
            # delay is the time the drain current takes to move the gate charge of a full swing
            rows.append(np.column_stack([
                np.full_like(vgs, length), np.full_like(vgs, bulk), vgs, vds,
                current / WIDTH, gm / current, gm / gds, gm / (2 * np.pi * cgg), cgg * SWEEP_TOP / current,
                gm / WIDTH, gds / WIDTH, cgg / WIDTH, np.abs(value["vdsat"]), np.abs(value["vth"]),
            ]))
    return np.vstack(rows)


def write_table(path, table):
    np.savetxt(path, table, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.7g")


def build(output=OUTPUT):
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="tables") as folder:
        for corner, (process, temperature) in PROCESSES.items():
            for device in DEVICES:
                name = f"{device}_{corner}"
                data = Path(folder) / f"{name}.txt"
                run_ngspice(sweep_deck(device, process, temperature, data.name), folder, name)
                write_table(output / f"{name}.csv", reduce_sweep(device, data))
                print(f"{name}.csv")
        lines = ["corner,ibias"]
        for corner, (process, temperature, supply, passives) in BIAS_CORNERS.items():
            log = run_ngspice(bias_deck(process, temperature, supply, passives), folder, f"bias_{corner}")
            current = [line for line in log.splitlines() if line.strip().startswith("i(vmeter)")]
            if not current:
                raise TableError(f"no bias current at {corner}")
            ibias = float(current[-1].split("=")[1])
            if not 5e-6 < ibias < 60e-6:
                raise TableError(f"bias cell at {corner} reads {ibias * 1e6:.2f} uA: not started")
            lines.append(f"{corner},{ibias:.6g}")
        (output / "bias.csv").write_text("\n".join(lines) + "\n")
        print("bias.csv")


# LOOKUP

class DeviceTable:
    """One device at one corner, every quantity on a grid of length, vsb, vgs and vds."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"missing table {path}; run make tables")
        with open(path) as stream:
            names = stream.readline().strip().split(",")
        if tuple(names) != COLUMNS:
            raise TableError(f"{path} has columns {names}, expected {list(COLUMNS)}")
        try:
            data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
        except ValueError as error:
            raise TableError(f"{path} is garbled: {error}") from None
        if data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
            raise TableError(f"{path} is garbled: rows of the wrong length or values that are not numbers")
        column = {name: index for index, name in enumerate(COLUMNS)}
        axes = [np.unique(data[:, column[name]]) for name in ("l", "vsb", "vgs", "vds")]
        shape = tuple(len(axis) for axis in axes)
        if data.shape[0] != np.prod(shape) or min(shape[2:]) < 2:
            raise TableError(f"{path} is garbled: {data.shape[0]} rows do not fill a {shape} grid")
        order = np.lexsort([data[:, column[name]] for name in ("vds", "vgs", "vsb", "l")])
        data = data[order]
        self.path = path
        self.lengths, self.source_bulk, self.vgs, self.vds = axes
        self.grids = {}
        for name in COLUMNS[4:]:
            values = data[:, column[name]].reshape(shape)
            for index, length in enumerate(self.lengths):
                grid_axes = (self.source_bulk, self.vgs, self.vds) if shape[1] > 1 else (self.vgs, self.vds)
                grid = values[index] if shape[1] > 1 else values[index, 0]
                self.grids[name, length] = RegularGridInterpolator(grid_axes, grid)

    def length(self, length):
        match = [value for value in self.lengths if abs(value - length) < 1e-9]
        if not match:
            raise TableError(f"{self.path.name} has no length {length} um (has {list(self.lengths)})")
        return match[0]

    def at(self, name, length, vgs, vds, vsb=0.0):
        length = self.length(length)
        point = [vsb, vgs, vds] if len(self.source_bulk) > 1 else [vgs, vds]
        try:
            return float(self.grids[name, length](point)[0])
        except ValueError:
            raise TableError(f"{self.path.name} has no point at vgs {vgs:.3f}, vds {vds:.3f}, vsb {vsb:.3f} V") from None

    def curve(self, name, length, gates, vds, vsb=0.0):
        """A quantity along a list of gate voltages, in one call of the interpolant."""
        length = self.length(length)
        gates = np.asarray(gates, dtype=float)
        columns = [gates, np.full_like(gates, vds)]
        if len(self.source_bulk) > 1:
            columns.insert(0, np.full_like(gates, vsb))
        try:
            return self.grids[name, length](np.column_stack(columns))
        except ValueError:
            raise TableError(f"{self.path.name} has no point at vds {vds:.3f}, vsb {vsb:.3f} V") from None

    def vgs_for(self, name, target, length, vds, vsb=0.0, low=None, high=None):
        """Gate voltage at which a quantity that is monotonic between low and high reaches target."""
        low = self.vgs[0] if low is None else low
        high = self.vgs[-1] if high is None else high
        gates = np.concatenate([[low], self.vgs[(self.vgs > low) & (self.vgs < high)], [high]])
        values = self.curve(name, length, gates, vds, vsb)
        if not min(values[0], values[-1]) <= target <= max(values[0], values[-1]):
            raise TableError(f"{name} = {target:.4g} lies outside {min(values[0], values[-1]):.4g} to "
                             f"{max(values[0], values[-1]):.4g} in {self.path.name} at L = {length} um")
        # the interpolant is linear in vgs between grid points, so the crossing is found exactly
        above = (values - target) * np.sign(values[-1] - values[0]) >= 0
        index = max(int(np.argmax(above)), 1)
        fraction = (target - values[index - 1]) / (values[index] - values[index - 1])
        return float(gates[index - 1] + fraction * (gates[index] - gates[index - 1]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tubahold.tables")
    parser.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args(argv)
    try:
        build(arguments.output)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
