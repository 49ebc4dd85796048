import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from tubahold.tables import OUTPUT, DeviceTable, TableError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "ota.spice"

# OPERATING RANGE
VCM = 0.85
SWING = 0.4  # per side, from vcm
VCMI = 0.5  # input common mode in hold

# corner: device table, bias current, supply
CORNERS = {
    "tt": ("tt", "tt", 1.80),
    "ss_hot": ("ss_hot", "ss_hot", 1.71),
    "ss_cold": ("ss_cold", "ss_cold", 1.71),
    "ss_hot_rlow": ("ss_hot", "ss_hot_rlow", 1.71),
}
GBW_CORNERS = ("ss_hot", "ss_cold")
HEADROOM_CORNER = "ss_hot_rlow"

# Part of gm1 is lost to the folding-node pole before the output at the GBW
# (the OTA bench reads 87 % at ss_cold), so gm1 is sized this much above
# 2 pi GBW CL, which also leaves room for the drawn core's wiring.
GM_AT_GBW = 0.8

# CHOICES
INPUT_LENGTH = 0.5
INPUT_GM_ID = 18.0  # at most, at the slowest corner; beyond it width and input capacitance grow faster than gm
CASCODE_GM_ID = {"nmos": 16.0, "pmos": 14.0}  # at the headroom corner, so vdsat stays small
CASCODE_GAIN = 40.0  # least gm/gds of a cascode with its output at the swing's end
SOURCE_GAIN = 30.0  # least gm/gds of a sink or load at its fixed drain voltage
REFERENCE_GM_ID = 16.0  # at tt
BIAS_LENGTHS = (0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0)
BIAS_WIDTH = 2.0  # narrower devices read 10 to 25 % below the tables, which are swept at 10 um
CASCODE_BIAS = 2.0  # current of each cascode bias diode, in units of ibias
TAIL_LEAST = 15.0  # in units of ibias
TAIL_MOST = 25.0
SINK_REFERENCE = 4.0  # current of the vbref branch, in units of ibias; it restores vbref after each CMFB refresh
CMC_SHARE = 1.025  # cmc half against the vbref half; centres cmc - vbref over the corners on the extracted core


@dataclass(frozen=True)
class Role:
    device: str
    length: float


ROLES = {
    "input": Role("pfet_01v8_lvt", INPUT_LENGTH),
    "sink": Role("nfet_01v8", 1.5),
    "nmos_cascode": Role("nfet_01v8", 1.0),
    "pmos_cascode": Role("pfet_01v8", 0.5),
    "load": Role("pfet_01v8", 1.0),
    "reference": Role("nfet_01v8", 1.0),
    "nmos_cascode_bias": Role("nfet_01v8", None),
    "pmos_cascode_bias": Role("pfet_01v8", None),
}



def instances(tail, load):
    """Role and drain current, in units of ibias, of every MOS in the cell."""
    table = {
        "xmref": ("reference", 1.0),
        "xmbp": ("reference", 1.0),
        "xmpcn": ("reference", CASCODE_BIAS),
        "xmdp": ("load", 1.0),
        "xmrefp": ("load", SINK_REFERENCE),
        "xmncp": ("load", CASCODE_BIAS),
        "xmdpc": ("pmos_cascode", 1.0),
        "xmrefpc": ("pmos_cascode", SINK_REFERENCE),
        "xmrefnc": ("nmos_cascode", SINK_REFERENCE),
        "xmrefd": ("sink", SINK_REFERENCE),
        "xmncd": ("nmos_cascode_bias", CASCODE_BIAS),
        "xmpcd": ("pmos_cascode_bias", CASCODE_BIAS),
    }
    for index in range(1, 5):
        table[f"xmt{index}"] = ("load", tail / 4)
        for side in "pn":
            table[f"xmi{side}{index}"] = ("input", tail / 8)
            table[f"xms{side}{index}"] = ("sink", tail / 8)
            table[f"xms{side}{index + 4}"] = ("sink", tail / 8 * CMC_SHARE)
            table[f"xmq{side}{index}"] = ("pmos_cascode", load / 4)
            table[f"xml{side}{index}"] = ("load", load / 4)
    for index in range(1, 3):
        for side in "pn":
            table[f"xmc{side}{index}"] = ("nmos_cascode", load / 2)
    return table


class SizerError(RuntimeError):
    pass


class Tables:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.devices = {}
        for corner in CORNERS:
            for role in ROLES.values():
                self.device(role.device, corner)
        path = self.folder / "bias.csv"
        if not path.is_file():
            raise TableError(f"missing table {path}; run make tables")
        self.ibias = {}
        lines = path.read_text().split()
        if not lines or lines[0] != "corner,ibias":
            raise TableError(f"{path} is garbled: expected the heading corner,ibias")
        for line in lines[1:]:
            try:
                corner, value = line.split(",")
                self.ibias[corner] = float(value)
            except ValueError:
                raise TableError(f"{path} is garbled at '{line}'") from None
            if not 1e-6 < self.ibias[corner] < 1e-4:
                raise TableError(f"{path} gives {value} A at {corner}, not a bias current")
        missing = {bias for _, bias, _ in CORNERS.values()} - set(self.ibias)
        if missing:
            raise TableError(f"{path} has no bias current at {', '.join(sorted(missing))}")

    def device(self, device, corner):
        name = f"{device}_{CORNERS[corner][0]}"
        if name not in self.devices:
            self.devices[name] = DeviceTable(self.folder / f"{name}.csv")
        return self.devices[name]

    def current(self, corner, units=1.0):
        return units * self.ibias[CORNERS[corner][1]]


# DEVICE EQUATIONS

def gate_for_density(table, length, density, vds, vsb=0.0):
    return table.vgs_for("id_w", density, length, vds, vsb, low=0.2, high=table.vgs[-1])


def peak_gate(table, length, vds, vsb=0.0):
    """Gate voltage of the highest gm/ID, where weak inversion begins."""
    gates = [vgs for vgs in table.vgs if vgs >= 0.2]
    return max(gates, key=lambda vgs: table.at("gm_id", length, vgs, vds, vsb))


def gate_for_gm_id(table, length, gm_id, vds, vsb=0.0):
    peak = peak_gate(table, length, vds, vsb)
    best = table.at("gm_id", length, peak, vds, vsb)
    if gm_id > best:
        raise SizerError(f"gm/ID {gm_id:.1f} is beyond the {best:.1f} that {table.path.stem} "
                         f"reaches at L {length} um")
    return table.vgs_for("gm_id", gm_id, length, vds, vsb, low=peak, high=table.vgs[-1])


def drain_for_gain(table, length, vgs, gain, vsb=0.0):
    """Least drain voltage at which gm/gds reaches gain."""
    def excess(vds):
        return table.at("gm_gds", length, vgs, vds, vsb) - gain
    low, high = table.vds[1], table.vds[-1]
    if excess(high) < 0:
        raise SizerError(f"{table.path.stem} at L {length} um never reaches gm/gds {gain:.0f}")
    if excess(low) >= 0:
        return low
    return brentq(excess, low, high, xtol=1e-5)


def gate_for_gain(table, length, gain, vds, vsb=0.0):
    """Gate voltage at which gm/gds falls to gain at this drain voltage."""
    def excess(vgs):
        return table.at("gm_gds", length, vgs, vds, vsb) - gain
    low = peak_gate(table, length, vds, vsb)
    high = table.vgs[-1]
    if excess(low) < 0:
        raise SizerError(f"{table.path.stem} at L {length} um has gm/gds below {gain:.0f} at {vds:.3f} V")
    if excess(high) > 0:
        return high
    return brentq(excess, low, high, xtol=1e-5)


def diode_gate(table, length, width, current):
    """Gate voltage of a diode-connected device carrying current."""
    density = current / width

    def excess(vgs):
        return table.at("id_w", length, vgs, vgs) - density
    low, high = 0.3, table.vgs[-1]
    if excess(high) < 0:
        raise SizerError(f"{table.path.stem} diode of {width:.2f}/{length} um cannot carry {current * 1e6:.1f} uA")
    return brentq(excess, low, high, xtol=1e-6)


# DESIGN

class Design:
    def __init__(self, tables, gbw, load):
        self.tables = tables
        self.gbw = gbw
        self.load = load
        self.density = {}  # drain current per um of width, per ampere of ibias
        self.length = {role: spec.length for role, spec in ROLES.items()}
        self.notes = []

    def table(self, role, corner):
        return self.tables.device(ROLES[role].device, corner)

    def width(self, role, units):
        return units / self.density[role]

    # INPUT PAIR
    def input_gate(self, corner, density, fold=0.25):
        table = self.table("input", corner)
        supply = CORNERS[corner][2]
        vsg = 0.6
        for _ in range(4):
            vsb = supply - (VCMI + vsg)
            vsd = VCMI + vsg - fold
            vsg = gate_for_density(table, INPUT_LENGTH, density, vsd, vsb)
        return vsg, vsd, vsb

    def size_input(self):
        gm1 = 2 * math.pi * self.gbw * self.load / GM_AT_GBW
        tail = max(2 * gm1 / (INPUT_GM_ID * self.tables.current(corner)) for corner in GBW_CORNERS)
        self.tail = max(TAIL_LEAST, math.ceil(tail - 1e-6))
        if self.tail > TAIL_MOST:
            raise SizerError(f"GBW {self.gbw / 1e6:.0f} MHz into {self.load * 1e12:.2f} pF needs gm1 "
                             f"{gm1 * 1e3:.2f} mS, so a tail of {tail:.1f} times ibias at gm/ID {INPUT_GM_ID:.0f}; "
                             f"the bias allows {TAIL_MOST:.0f}")
        self.load_current = self.tail / 2 + 0.5  # the cascodes stay on while the tail slews one side
        needed = []
        for corner in GBW_CORNERS:
            table = self.table("input", corner)
            current = self.tables.current(corner, self.tail / 2)
            gm_id = gm1 / current
            supply = CORNERS[corner][2]
            vsg = 0.6
            try:
                for _ in range(4):
                    vsb = supply - (VCMI + vsg)
                    vsd = VCMI + vsg - 0.25
                    vsg = gate_for_gm_id(table, INPUT_LENGTH, gm_id, vsd, vsb)
            except SizerError as error:
                raise SizerError(f"GBW {self.gbw / 1e6:.0f} MHz into {self.load * 1e12:.2f} pF needs gm1 "
                                 f"{gm1 * 1e3:.2f} mS at {corner}, so gm/ID {gm_id:.1f} from the input pair: "
                                 f"{error}") from None
            width = current / table.at("id_w", INPUT_LENGTH, vsg, vsd, vsb)
            needed.append((width, corner, gm_id))
        width, corner, gm_id = max(needed)
        self.density["input"] = self.tail / 2 / width
        self.notes.append(f"input pair: gm1 {gm1 * 1e3:.2f} mS at {corner}, gm/ID {gm_id:.1f} on a tail of "
                          f"{self.tail:.0f} times ibias")

    # OUTPUT STACK
    def size_stack(self):
        corner = HEADROOM_CORNER
        supply = CORNERS[corner][2]
        unit = self.tables.current(corner)

        # The folding node sits where the NMOS cascode keeps its gain with the output at its lowest.
        cascode = self.table("nmos_cascode", corner)
        length = self.length["nmos_cascode"]
        fold = 0.25
        for _ in range(4):
            vgs = gate_for_gm_id(cascode, length, CASCODE_GM_ID["nmos"], VCM - fold, fold)
            fold = VCM - SWING - drain_for_gain(cascode, length, vgs, CASCODE_GAIN, fold)
        if fold < 0.1:
            raise SizerError(f"the NMOS cascode needs {VCM - SWING - fold:.3f} V at {corner}, "
                             f"which leaves {fold:.3f} V for the sinks")
        self.density["nmos_cascode"] = cascode.at("id_w", length, vgs, VCM - fold, fold) / unit
        sink = self.table("sink", corner)
        gate = gate_for_gain(sink, self.length["sink"], SOURCE_GAIN, fold)
        self.density["sink"] = sink.at("id_w", self.length["sink"], gate, fold) / unit
        self.target = {"fold": fold, "vbnc": fold + vgs}

        # PMOS side, mirrored about the output
        cascode = self.table("pmos_cascode", corner)
        length = self.length["pmos_cascode"]
        drop = 0.25
        for _ in range(4):
            vsg = gate_for_gm_id(cascode, length, CASCODE_GM_ID["pmos"], supply - drop - VCM, drop)
            drop = supply - (VCM + SWING) - drain_for_gain(cascode, length, vsg, CASCODE_GAIN, drop)
        if drop < 0.1:
            raise SizerError(f"the PMOS cascode needs {supply - drop - VCM - SWING:.3f} V at {corner}, "
                             f"which leaves {drop:.3f} V for the loads")
        self.density["pmos_cascode"] = cascode.at("id_w", length, vsg, supply - drop - VCM, drop) / unit
        load = self.table("load", corner)
        gate = gate_for_gain(load, self.length["load"], SOURCE_GAIN, drop)
        self.density["load"] = load.at("id_w", self.length["load"], gate, drop) / unit
        self.target.update(drop=drop, vsgd=drop + vsg)

    def size_reference(self):
        table = self.table("reference", "tt")
        length = self.length["reference"]
        vgs = 0.7
        for _ in range(4):
            vgs = gate_for_gm_id(table, length, REFERENCE_GM_ID, vgs)
        self.density["reference"] = table.at("id_w", length, vgs, vgs) / self.tables.current("tt")

    # CASCODE BIAS
    def branch_currents(self, corner, vbnc, vbpc, drop):
        """Currents of the cascode bias branches, whose sources are not cascoded."""
        supply = CORNERS[corner][2]
        unit = self.tables.current(corner)
        reference = self.table("reference", corner)
        length = self.length["reference"]
        vgs = diode_gate(reference, length, self.width("reference", 1.0), unit)
        pmos_branch = self.width("reference", CASCODE_BIAS) * reference.at("id_w", length, vgs, vbpc)
        load = self.table("load", corner)
        length = self.length["load"]
        vsg = gate_for_density(load, length, self.density["load"] * unit, drop)
        nmos_branch = self.width("load", CASCODE_BIAS) * load.at("id_w", length, vsg, supply - vbnc)
        return nmos_branch, pmos_branch

    def levels(self, corner, bias):
        """Folding node, load drop and cascode gates at a corner, for bias diodes given as (L, W)."""
        supply = CORNERS[corner][2]
        unit = self.tables.current(corner)
        nmos_cascode = self.table("nmos_cascode", corner)
        pmos_cascode = self.table("pmos_cascode", corner)
        nmos_density = self.density["nmos_cascode"] * unit
        pmos_density = self.density["pmos_cascode"] * unit
        vbnc, vbpc, drop = 1.0, supply - 1.2, 0.25
        for _ in range(5):
            nmos_branch, pmos_branch = self.branch_currents(corner, vbnc, vbpc, drop)
            vsgd = diode_gate(self.table("pmos_cascode_bias", corner), *bias["pmos"], pmos_branch)
            vbpc = supply - vsgd

            def pmos_balance(level):
                vds = supply - level - VCM
                return level + gate_for_density(pmos_cascode, self.length["pmos_cascode"], pmos_density, vds, level) - vsgd
            drop = brentq(pmos_balance, 0.0, min(vsgd - 0.2, pmos_cascode.source_bulk[-1]))
            vbnc = diode_gate(self.table("nmos_cascode_bias", corner), *bias["nmos"], nmos_branch)

            def nmos_balance(level):
                return level + gate_for_density(nmos_cascode, self.length["nmos_cascode"], nmos_density, VCM - level, level) - vbnc
            fold = brentq(nmos_balance, 0.0, min(vbnc - 0.2, nmos_cascode.source_bulk[-1]))
        return {"fold": fold, "drop": drop, "vbnc": vbnc, "vbpc": vbpc}

    def size_bias_diodes(self):
        corner = HEADROOM_CORNER
        target = self.target
        supply = CORNERS[corner][2]
        branch = dict(zip(("nmos", "pmos"), self.branch_currents(
            corner, target["vbnc"], supply - target["vsgd"], target["drop"])))
        gate = {"nmos": target["vbnc"], "pmos": target["vsgd"]}
        candidates = {}
        for side in ("nmos", "pmos"):
            table = self.table(f"{side}_cascode_bias", corner)
            candidates[side] = [
                (length, branch[side] / table.at("id_w", length, gate[side], gate[side]))
                for length in BIAS_LENGTHS if any(abs(length - value) < 1e-9 for value in table.lengths)]
            candidates[side] = [(length, width) for length, width in candidates[side] if width >= BIAS_WIDTH]
            if not candidates[side]:
                raise SizerError(f"no {side} cascode bias diode of {BIAS_LENGTHS[0]} to {BIAS_LENGTHS[-1]} um "
                                 f"is {BIAS_WIDTH} um wide or more at {corner}")

        # Each side is chosen for its best worst-corner margin, the other side held.
        bias = {side: options[0] for side, options in candidates.items()}
        for side in ("nmos", "pmos"):
            scored = []
            for option in candidates[side]:
                trial = dict(bias, **{side: option})
                try:
                    scored.append((min(self.stack(name, trial)[f"{side}_margin"] for name in CORNERS), option))
                except (SizerError, TableError, ValueError):
                    continue
            if not scored:
                raise SizerError(f"no {side} cascode bias diode holds the stack at every corner")
            bias[side] = max(scored)[1]
        self.bias = {side: (length, round_width(width)) for side, (length, width) in bias.items()}
        self.length["nmos_cascode_bias"] = self.bias["nmos"][0]
        self.length["pmos_cascode_bias"] = self.bias["pmos"][0]

    # SMALL SIGNAL
    def stack(self, corner, bias):
        """Levels of the output stack and gm/gds of its devices at the swing's ends."""
        supply = CORNERS[corner][2]
        unit = self.tables.current(corner)
        point = self.levels(corner, bias)
        fold, drop = point["fold"], point["drop"]
        for role, vds in (("sink", fold), ("load", drop)):
            table = self.table(role, corner)
            gate = gate_for_density(table, self.length[role], self.density[role] * unit, vds)
            point[f"{role}_gm_id"] = table.at("gm_id", self.length[role], gate, vds)
            point[f"{role}_gain"] = table.at("gm_gds", self.length[role], gate, vds)
        point["nmos_cascode_gain"] = self.cascode(corner, "nmos_cascode", VCM - SWING - fold, fold)[1]
        point["pmos_cascode_gain"] = self.cascode(corner, "pmos_cascode", supply - drop - VCM - SWING, drop)[1]
        point["nmos_margin"] = min(point["sink_gain"] / SOURCE_GAIN, point["nmos_cascode_gain"] / CASCODE_GAIN)
        point["pmos_margin"] = min(point["load_gain"] / SOURCE_GAIN, point["pmos_cascode_gain"] / CASCODE_GAIN)
        return point

    def cascode(self, corner, role, vds, vsb):
        """gm per side and gm/gds of a cascode at this drain and source voltage."""
        table = self.table(role, corner)
        unit = self.tables.current(corner)
        gate = gate_for_density(table, self.length[role], self.density[role] * unit, vds, vsb)
        gm = table.at("gm_id", self.length[role], gate, vds, vsb) * self.load_current * unit
        return gm, table.at("gm_gds", self.length[role], gate, vds, vsb)

    def operating_point(self, corner):
        supply = CORNERS[corner][2]
        unit = self.tables.current(corner)
        point = self.stack(corner, self.bias)
        fold, drop = point["fold"], point["drop"]

        vsg, vsd, vsb = self.input_gate(corner, self.density["input"] * unit, fold)
        table = self.table("input", corner)
        gm1 = table.at("gm_id", INPUT_LENGTH, vsg, vsd, vsb) * self.tail / 2 * unit
        input_gds = gm1 / table.at("gm_gds", INPUT_LENGTH, vsg, vsd, vsb)
        sink_gm = point["sink_gm_id"] * (self.tail / 2 + self.load_current) * unit
        load_gm = point["load_gm_id"] * self.load_current * unit
        fold_resistance = 1 / (sink_gm / point["sink_gain"] + input_gds)
        load_resistance = point["load_gain"] / load_gm

        # gain per side, folding node against load
        def gain(output):
            gm, intrinsic = self.cascode(corner, "nmos_cascode", output - fold, fold)
            down = (intrinsic + 1) * fold_resistance + intrinsic / gm
            gm, intrinsic = self.cascode(corner, "pmos_cascode", supply - drop - output, drop)
            up = (intrinsic + 1) * load_resistance + intrinsic / gm
            return gm1 * down * up / (down + up)

        point.update(
            gm1=gm1,
            gain_mid=20 * math.log10(gain(VCM)),
            gain_swing=20 * math.log10(0.5 * (gain(VCM - SWING) + gain(VCM + SWING))),
            noise_ratio=(sink_gm + load_gm) / gm1,
        )
        return point

    def run(self):
        self.size_input()
        self.size_stack()
        self.size_reference()
        self.size_bias_diodes()
        sizes = {}
        for name, (role, units) in instances(self.tail, self.load_current).items():
            if role == "nmos_cascode_bias":
                sizes[name] = self.bias["nmos"][::-1]
            elif role == "pmos_cascode_bias":
                sizes[name] = self.bias["pmos"][::-1]
            else:
                sizes[name] = (round_width(self.width(role, units)), self.length[role])
        return sizes

    def report(self):
        lines = list(self.notes)
        lines.append(f"cascode bias diodes: nmos {self.bias['nmos'][1]}/{self.bias['nmos'][0]} um, "
                     f"pmos {self.bias['pmos'][1]}/{self.bias['pmos'][0]} um")
        lines.append("corner       fold V  drop V  gm1 mS  gain dB (mid, swing)  (gm_s + gm_l)/gm1  "
                     "gm/gds: sink, load, ncascode, pcascode at the swing")
        for corner in CORNERS:
            point = self.operating_point(corner)
            lines.append(
                f"{corner:12s} {point['fold']:.3f}   {point['drop']:.3f}   {point['gm1'] * 1e3:.2f}    "
                f"{point['gain_mid']:.1f} {point['gain_swing']:.1f}            {point['noise_ratio']:.2f}"
                f"               {point['sink_gain']:.0f} {point['load_gain']:.0f} "
                f"{point['nmos_cascode_gain']:.0f} {point['pmos_cascode_gain']:.0f}")
        return "\n".join(lines)


def round_width(width):
    return round(width * 20) / 20


# NETLIST

DEVICE_LINE = re.compile(r"^(?P<name>x\w+)(?P<nodes>(?: \S+){4}) (?P<model>sky130_fd_pr__[np]fet_01v8\w*) "
                         r"(?P<sizes>w=\S+ l=\S+ ad=\S+ as=\S+ pd=\S+ ps=\S+)(?P<rest>.*)$")


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def device_sizes(width, length):
    area = width * 0.29
    perimeter = 2 * width + 0.58
    return (f"w={number(width)} l={number(length)} ad={number(area)} as={number(area)} "
            f"pd={number(perimeter)} ps={number(perimeter)}")


def rewrite(text, sizes):
    """The netlist with new sizes on every listed instance, and the names whose line changed."""
    seen = set()
    changed = []
    lines = []
    for line in text.splitlines(keepends=True):
        body = line.rstrip("\n")
        match = DEVICE_LINE.match(body)
        if match and match["name"] in sizes:
            width, length = sizes[match["name"]]
            body = f"{match['name']}{match['nodes']} {match['model']} {device_sizes(width, length)}{match['rest']}"
            seen.add(match["name"])
            if match["sizes"] != device_sizes(width, length):
                changed.append(match["name"])
            line = body + ("\n" if line.endswith("\n") else "")
        lines.append(line)
    missing = set(sizes) - seen
    if missing:
        raise SizerError(f"the netlist has no instance {', '.join(sorted(missing))}")
    return "".join(lines), changed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tubahold.size")
    parser.add_argument("--gbw", type=float, required=True, help="gain-bandwidth in Hz at the slowest corner")
    parser.add_argument("--cl", type=float, required=True, help="load per side in F")
    parser.add_argument("--tables", default=str(OUTPUT))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--check", action="store_true", help="fail if the netlist differs from the sizes")
    arguments = parser.parse_args(argv)

    netlist = Path(arguments.netlist)
    try:
        text = netlist.read_text()
        design = Design(Tables(arguments.tables), arguments.gbw, arguments.cl)
        sizes = design.run()
        print(design.report())
        updated, changed = rewrite(text, sizes)
    except (SizerError, TableError, OSError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1

    if arguments.check:
        if changed:
            print(f"size: {netlist} differs from the sizer at {', '.join(changed)}", file=sys.stderr)
            return 1
        print(f"{netlist} matches")
        return 0
    if changed:
        temporary = netlist.with_name(netlist.name + ".new")
        temporary.write_text(updated)
        os.replace(temporary, netlist)
        print(f"wrote {netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
