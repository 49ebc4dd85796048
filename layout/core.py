import argparse
from dataclasses import dataclass
from datetime import datetime
from pathlib import Path

import gdstk

from layout import kit, mos, netlist, route
from layout.array import Array, draw_array
from layout.draw import Canvas, cuts, snap, via
from layout.mim import PLATE_MARGIN, mim_unit, size
from layout.mos import Row, Unit

ROOT = Path(__file__).resolve().parent.parent

PORTS = "topp topn botp botn outp outn vcm ibias fold_p fold_n p1 p1b p2 p2b vdd vss".split()
PROBED = ["cmc", "vbref"]

ROW_GAP = 800
TRUNK_PITCH = 900
CHANNEL_CLEAR = 2000  # channel trunks to the outermost MIM edge
FINGER = 20  # widest finger in um; fewer fingers keep the extracted core quick to simulate
CAP_GAP = 3000  # between the CMFB capacitors
CAPS_CLEAR = 2000  # CMFB capacitors below their first track
CMFB_CAPS = ["xcrp", "xcrpb", "xcsp", "xcsn", "xcrnb", "xcrn"]


@dataclass
class Trunk:
    net: str
    x: int
    rows: list  # rows whose tracks of this net it joins
    middle: int = 0


# DEVICES FROM THE SCHEMATIC


def schematic():
    circuits = {}
    for name in ("ota", "cmfb", "sampling_caps"):
        circuits.update(netlist.read(ROOT / "cells" / f"{name}.spice"))
    return {name: {d.name: d for d in circuits[name].devices} for name in ("ota", "cmfb", "sampling_caps")}


def unit(device, most, even=True):
    drain, gate, source, body = device.nodes
    kind = "nfet" if "nfet" in device.model else "pfet"
    rail = "vss" if kind == "nfet" else "vdd"
    if body != rail:
        raise ValueError(f"{device.name}: body on {body}, the layout ties it to {rail}")
    count, width, length = mos.split(device.params["w"], device.params["l"], most, even)
    return Unit(drain, gate, source, count, width, length, kind, device.model.endswith("_lvt"), device.name)


def dummy(like):
    rail = "vss" if like.kind == "nfet" else "vdd"
    return Unit(rail, rail, rail, 2, like.width, like.length, like.kind, like.lvt, "dummy")


def interleave(first, second, pattern):
    """Units of two matched sides in the order the pattern gives."""
    sources = {"A": iter(first), "B": iter(second)}
    return [next(sources[side]) for side in pattern]


def pick(devices, *names):
    return [devices[name] for name in names]


def balance(left, right, count):
    """Space at one end of a row, so the matched units between these end groups sit on the axis."""
    slack = sum(u.span for u in left) - sum(u.span for u in right)
    return {count: slack} if slack > 0 else {0: -slack}


def build_rows(ota, cmfb):
    rows = {}

    # INPUT PAIR AND TAIL
    pair_a = [unit(d, FINGER) for d in pick(ota, "xmip1", "xmip2", "xmip3", "xmip4")]
    pair_b = [unit(d, FINGER) for d in pick(ota, "xmin1", "xmin2", "xmin3", "xmin4")]
    tail = [unit(d, FINGER) for d in pick(ota, "xmt1", "xmt2", "xmt3", "xmt4")]
    pair = interleave(pair_a, pair_b, "ABBABAAB")
    rows["p1"] = Row(
        tail[:2] + [dummy(pair[0])] + pair + [dummy(pair[0])] + tail[2:],
        "pfet", "vdd",
        ["vdd", "tail", "shield", "fold_p", "fold_n", "shield"],
        ["vdd", "vbp", "shield", "inn", "shield", "inp", "shield"],
    )

    # LOADS, CASCODES AND BIAS
    load = interleave(
        [unit(d, FINGER) for d in pick(ota, "xmlp1", "xmlp2", "xmlp3", "xmlp4")],
        [unit(d, FINGER) for d in pick(ota, "xmln1", "xmln2", "xmln3", "xmln4")],
        "ABBABAAB",
    )
    cascode = interleave(
        [unit(d, FINGER) for d in pick(ota, "xmqp1", "xmqp2", "xmqp3", "xmqp4")],
        [unit(d, FINGER) for d in pick(ota, "xmqn1", "xmqn2", "xmqn3", "xmqn4")],
        "ABBABAAB",
    )
    # PMOS bias at both ends, with the slack on the shorter side
    bias_left = [unit(d, FINGER) for d in pick(ota, "xmdp", "xmdpc", "xmpcd")]
    bias_right = [unit(d, FINGER) for d in pick(ota, "xmncp", "xmrefp", "xmrefpc")]
    p2_units = bias_left + [dummy(cascode[0])] + cascode[:4] + [dummy(load[0])] + load
    p2_units += [dummy(load[0])] + cascode[4:] + [dummy(cascode[0])] + bias_right
    rows["p2"] = Row(
        p2_units,
        "pfet", "vdd",
        ["vdd", "loadp", "loadn", "shield", "outp", "outn", "shield", "vbp", "vbpx", "refx", "vbref", "vbnc", "vbpc"],
        ["vdd", "vbp", "vbpc"],
        balance(bias_left, bias_right, len(p2_units)),
    )

    # FOLDING SINKS
    sink_ref = interleave(
        [unit(d, FINGER) for d in pick(ota, "xmsp1", "xmsp2", "xmsp3", "xmsp4")],
        [unit(d, FINGER) for d in pick(ota, "xmsn1", "xmsn2", "xmsn3", "xmsn4")],
        "ABBABAAB",
    )
    sink_cmc = interleave(
        [unit(d, FINGER) for d in pick(ota, "xmsp5", "xmsp6", "xmsp7", "xmsp8")],
        [unit(d, FINGER) for d in pick(ota, "xmsn5", "xmsn6", "xmsn7", "xmsn8")],
        "ABBABAAB",
    )
    rows["n1"] = Row(
        [dummy(sink_cmc[0])] + sink_cmc[:4] + [dummy(sink_ref[0])] + sink_ref + [dummy(sink_ref[0])] + sink_cmc[4:] + [dummy(sink_cmc[0])],
        "nfet", "vss",
        ["vss", "fold_p", "fold_n", "shield"],
        ["vss", "vbref", "cmc"],
    )

    # NMOS CASCODES AND BIAS
    cascode_n = interleave(
        [unit(d, FINGER) for d in pick(ota, "xmcp1", "xmcp2")],
        [unit(d, FINGER) for d in pick(ota, "xmcn1", "xmcn2")],
        "ABBA",
    )
    bias_left = [unit(d, FINGER) for d in pick(ota, "xmref", "xmbp", "xmpcn")]
    bias_right = [unit(d, FINGER) for d in pick(ota, "xmrefd", "xmrefnc", "xmncd")]
    n2_units = bias_left + [dummy(cascode_n[0])] + cascode_n + [dummy(cascode_n[0])] + bias_right
    rows["n2"] = Row(
        n2_units,
        "nfet", "vss",
        ["vss", "fold_p", "fold_n", "shield", "outp", "outn", "shield", "ibias", "vbp", "vbpc", "refy", "vbref", "vbnc"],
        ["vss", "vbnc", "ibias", "vbref"],
        balance(bias_left, bias_right, len(n2_units)),
    )

    # CMFB SWITCHES
    # refresh pair A outside, pair B inside, the n side mirrored
    left = [f"{name}{{}}{pair}" for pair in ("", "b") for name in ("vcmp", "refp", "outp", "cmcp")]
    right = [f"{name}{{}}{pair}" for pair in ("b", "") for name in ("cmcn", "outn", "refn", "vcmn")]
    # switches are single fingers, the fewest devices to simulate
    switch_n = [unit(cmfb["x" + name.format("n")], 8, even=False) for name in left + right]
    switch_p = [unit(cmfb["x" + name.format("p")], 8, even=False) for name in left + right]
    # both rows and the CMFB capacitors share one band of tracks
    band = ["vss", "vdd", "refoutp", "refoutn", "shield", "refcmcp", "refcmcn", "shield"]
    band += ["refoutpb", "refoutnb", "shield", "refcmcpb", "refcmcnb", "shield"]
    band += ["outp", "outn", "shield", "vcm", "vbref", "cmc"]
    rows["n3"] = Row(
        [dummy(switch_n[0])] + switch_n + [dummy(switch_n[0])],
        "nfet", "vss",
        band,
        ["vss", "p1", "p2"],
        closed=True,
    )
    rows["p4"] = Row(
        [dummy(switch_p[0])] + switch_p + [dummy(switch_p[0])],
        "pfet", "vdd",
        band,
        ["vdd", "p1b", "p2b"],
        shield="vss",
        closed=True,
    )
    return rows


# CMFB CAPACITOR ARRAY


def cmfb_caps(canvas, cmfb, row, top):
    """Refresh and sense capacitors in one row, mirrored about the axis, below the switch band."""
    order = CMFB_CAPS
    widths = [size(cmfb[name])[0] for name in order]
    total = sum(widths) + CAP_GAP * (len(order) - 1)
    x = snap(-total / 2)
    for name, width in zip(order, widths):
        length = size(cmfb[name])[1]
        top_net, bottom_net = cmfb[name].nodes
        mim_unit(canvas, x, top - length, width, length)
        mirrored = x > 0
        quarter = snap(width / 4)
        bottom_x = x + (width - quarter if mirrored else quarter)
        top_x = x + (quarter if mirrored else width - quarter)

        # bottom plate straight up to its track
        track = row.tracks[("above", bottom_net)]
        canvas.rect(kit.MET3, bottom_x - 300, top, bottom_x + 300, track + 200)
        canvas.rect(kit.VIA2, bottom_x - 100, track - 100, bottom_x + 100, track + 100)
        row.reach[("above", bottom_net)].append(bottom_x)

        # top plate up on metal4, down to metal2 clear of the MIM edge
        track = row.tracks[("above", top_net)]
        canvas.rect(kit.MET4, top_x - 400, top - 1000, top_x + 400, track + 400)
        via(canvas, kit.MET2, kit.MET4, top_x - 250, track - 150, top_x + 250, track + 150)
        row.reach[("above", top_net)].append(top_x)
        x += width + CAP_GAP


def share_band(rows):
    """Rows side by side whose source and drain bands are one set of tracks."""
    for name in rows[0].above:
        xs = [x for row in rows for x in row.points.get(("above", name), [])]
        for row in rows:
            row.reach[("above", name)] += xs


# FLOORPLAN


def build():
    devices = schematic()
    ota, cmfb, caps = devices["ota"], devices["cmfb"], devices["sampling_caps"]
    rows = build_rows(ota, cmfb)
    canvas = Canvas()

    units = {size(d) for d in caps.values()}
    if len(units) != 1 or len({*next(iter(units))}) != 1:
        raise ValueError(f"sampling capacitor units differ or are not square: {units}")
    array = Array(next(iter(units))[0])
    x0, _, x1, _ = array.extent()
    array.x = snap(-(x1 - x0) / 2)

    # CMFB SWITCHES BESIDE ITS CAPACITORS
    caps_width = sum(size(cmfb[name])[0] for name in CMFB_CAPS) + (len(CMFB_CAPS) - 1) * CAP_GAP
    n3, p4 = rows["n3"], rows["p4"]
    mos.place_row(n3, snap(-caps_width / 2) - CAP_GAP - n3.width())
    mos.place_row(p4, snap(caps_width / 2) + CAP_GAP)
    for name in ("p1", "p2", "n1", "n2"):
        mos.place_row(rows[name], snap(-rows[name].width() / 2))
    share_band([n3, p4])

    # CHANNELS BESIDE THE ARRAY
    left_edge, _, right_edge, _ = array.bounds()
    left = ["fold_p", "outp", "vbp", "vbnc", "vss", "vdd"]
    right = ["fold_n", "outn", "vbpc", "vbref", "cmc", "vss", "vdd"]
    channel = {}
    for index, net in enumerate(left):
        channel.setdefault(net, []).append(left_edge - CHANNEL_CLEAR - index * TRUNK_PITCH)
    for index, net in enumerate(right):
        channel.setdefault(net, []).append(right_edge + CHANNEL_CLEAR + index * TRUNK_PITCH)

    # HEIGHTS, FROM THE BOTTOM UP
    band = max(row.band_offset() for row in (n3, p4))
    for row in (n3, p4):
        mos.draw_row(canvas, row, band - row.band_offset())
    cmfb_caps(canvas, cmfb, n3, band - CAPS_CLEAR)
    cursor = max(row.y + row.height() for row in (n3, p4)) + ROW_GAP
    for name in ("n2", "n1"):
        mos.draw_row(canvas, rows[name], cursor)
        cursor += rows[name].height() + ROW_GAP
    array.y = cursor + 2000 + PLATE_MARGIN
    draw_array(canvas, array)
    cursor = array.extent()[3] + PLATE_MARGIN + 2500
    for name in ("p1", "p2"):
        mos.draw_row(canvas, rows[name], cursor)
        cursor += rows[name].height() + ROW_GAP

    # TOP PLATES TO THE INPUT PAIR
    p1 = rows["p1"]
    for net, gate in (("topp", "inn"), ("topn", "inp")):
        x, top = array.exits[net]
        track = p1.tracks[("below", gate)]
        canvas.rect(kit.MET4, x - 500, top - 100, x + 500, track + 300)
        via(canvas, kit.MET2, kit.MET4, x - 400, track - 150, x + 400, track + 150)
        p1.reach[("below", gate)].append(x)

    # DUMMY RING DOWN TO VSS
    n1 = rows["n1"]
    track = n1.tracks[("above", "vss")]
    for tap_left, tap_top, tap_right in array.taps:
        canvas.rect(kit.MET3, tap_left, track - 300, tap_right, tap_top + 100)
        cuts(canvas, kit.VIA2, tap_left, track - 150, tap_right, track + 150, 50)
        n1.reach[("above", "vss")] += [tap_left, tap_right]
        canvas.rect(kit.MET2, tap_left, track - 150, tap_right, track + 150)

    # TRUNKS
    everything = list(rows.values())
    trunks = []
    for net, xs in channel.items():
        for x in xs:
            trunks.append(Trunk(net, x, everything))
    n2 = rows["n2"]
    trunks.append(Trunk("ibias", n2.x - 1500, [n2]))
    for trunk in trunks:
        heights = []
        for row in trunk.rows:
            for (kind, name), y in row.tracks.items():
                if row.net(name) == trunk.net and not (kind == "below" and row.closed):
                    heights.append(y)
                    row.reach[(kind, name)].append(trunk.x)
        if not heights:
            raise ValueError(f"trunk {trunk.net} at {trunk.x} joins nothing")
        route.draw_trunk(canvas, trunk.x, heights)
        trunk.middle = snap((min(heights) + max(heights)) / 2)

    for row in everything:
        route.draw_tracks(canvas, row)

    # WELLS
    for names in (("p1", "p2"), ("p4",)):
        rings = [rows[name].ring for name in names]
        canvas.rect(
            kit.NWELL,
            min(r[0] for r in rings) - 400,
            min(r[1] for r in rings) - 400,
            max(r[2] for r in rings) + 400,
            max(r[3] for r in rings) + 400,
        )

    # LABELS
    labels = dict(array.ports)
    for net, (x, top) in array.exits.items():
        labels[net] = (kit.MET4, x, top)
    for trunk in trunks:
        if trunk.net not in labels:
            labels[trunk.net] = (kit.MET3, trunk.x, trunk.middle)
    for row in everything:
        for (kind, name), y in row.tracks.items():
            if name not in labels and not name.startswith("shield"):
                xs = row.points.get((kind, name), []) + row.reach.get((kind, name), [])
                labels[name] = (kit.MET2, min(xs), y)
    for net in PORTS + PROBED:
        if net not in labels:
            raise ValueError(f"no metal to label {net} on")
        layer, x, y = labels[net]
        canvas.label(layer, net, x, y)
    return canvas


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "core.gds"))
    args = parser.parse_args()
    canvas = build()
    library = gdstk.Library()
    library.add(canvas.cell("core"))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    # The epoch as write time, so the same drawing gives the same bytes and the
    # GDS hash that a sign-off run records still holds after make gds.
    library.write_gds(args.out, timestamp=datetime(1970, 1, 1))


if __name__ == "__main__":
    main()
