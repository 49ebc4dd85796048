from dataclasses import dataclass, field

from layout import kit
from layout.draw import cuts, snap

SOURCE_DRAIN = 300  # diffusion between gates and at both ends
ENDCAP = 150
BAR_GAP = 260  # gate contact to diffusion, the kit asks 235 nm on P-diffusion
LICON_EDGE = 60
TAP_WIDTH = 410
STRIPE = 260  # metal1 over each source or drain
UNIT_GAP = 500
RING_GAP = 500
TRACK_WIDTH = 300
TRACK_PITCH = 600
BAND_GAP = 450  # ring to the first track centre


@dataclass
class Unit:
    """One diffusion island of fingers, starting with a source."""

    drain: str
    gate: str
    source: str
    fingers: int
    width: int  # one finger, nm
    length: int
    kind: str  # nfet or pfet
    lvt: bool = False
    tag: str = ""
    x: int = 0
    y: int = 0  # bottom of the diffusion
    columns: list = field(default_factory=list)  # x centre, net and extent of each stripe
    bar: tuple = ()

    @property
    def span(self):
        return self.fingers * self.length + (self.fingers + 1) * SOURCE_DRAIN

    def net(self, column):
        return self.source if column % 2 == 0 else self.drain


def split(width_um, length_um, most_um, even=True):
    """Finger count and finger width for a device of this total width."""
    width = width_um * 1000
    fingers = max(1, -(-int(round(width)) // int(most_um * 1000)))
    # a device that fits one finger keeps its own width, which sets its model bin
    if even and fingers % 2 and fingers > 1:
        fingers += 1
    finger = snap(width / fingers)
    if finger < 420:
        fingers = max(1, int(width // 420))
        finger = snap(width / fingers)
    return fingers, finger, snap(length_um * 1000)


def draw_unit(canvas, unit):
    x, y = unit.x, unit.y
    length, width = unit.length, unit.width
    right = x + unit.span
    top = y + width
    canvas.rect(kit.DIFF, x, y, right, top)

    # SOURCE AND DRAIN CONTACTS
    licon_count = max(1, (width - 2 * LICON_EDGE + 170) // 340)
    licon_first = y + (width - (licon_count * 340 - 170)) // 2 // kit.GRID * kit.GRID
    mcon_count = max(1, (width - 2 * LICON_EDGE + 190) // 360)
    mcon_first = y + (width - (mcon_count * 360 - 190)) // 2 // kit.GRID * kit.GRID
    unit.columns = []
    for column in range(unit.fingers + 1):
        centre = x + SOURCE_DRAIN // 2 + column * (length + SOURCE_DRAIN)
        for index in range(licon_count):
            bottom = licon_first + index * 340
            canvas.rect(kit.LICON, centre - 85, bottom, centre + 85, bottom + 170)
        li_bottom = min(licon_first, mcon_first) - 80
        li_top = max(licon_first + licon_count * 340 - 170, mcon_first + mcon_count * 360 - 190) + 80
        canvas.rect(kit.LI, centre - 85, li_bottom, centre + 85, li_top)
        for index in range(mcon_count):
            bottom = mcon_first + index * 360
            canvas.rect(kit.MCON, centre - 85, bottom, centre + 85, bottom + 170)
        stripe_bottom = mcon_first - 60
        stripe_top = mcon_first + mcon_count * 360 - 190 + 60
        canvas.rect(kit.MET1, centre - STRIPE // 2, stripe_bottom, centre + STRIPE // 2, stripe_top)
        unit.columns.append((centre, unit.net(column), stripe_bottom, stripe_top))

    # GATES AND THEIR BAR
    licon_top = y - BAR_GAP
    licon_bottom = licon_top - 170
    bar_top = licon_top + 80
    bar_bottom = licon_bottom - 80
    first_gate = x + SOURCE_DRAIN
    last_gate = x + SOURCE_DRAIN + (unit.fingers - 1) * (length + SOURCE_DRAIN) + length
    for finger in range(unit.fingers):
        left = first_gate + finger * (length + SOURCE_DRAIN)
        canvas.rect(kit.POLY, left, bar_top - 10, left + length, top + ENDCAP)
    bar_left, bar_right = first_gate, last_gate
    if bar_right - bar_left < 370:
        middle = (bar_left + bar_right) // 2
        bar_left, bar_right = snap(middle - 185), snap(middle + 185)
    canvas.rect(kit.POLY, bar_left, bar_bottom, bar_right, bar_top)
    count = cuts(canvas, kit.LICON, bar_left, licon_bottom - 100, bar_right, licon_top + 100, 100)
    assert count >= 1
    canvas.rect(kit.NPC, bar_left - 50, licon_bottom - 100, bar_right + 50, licon_top + 100)
    canvas.rect(kit.LI, bar_left, licon_bottom, bar_right, licon_top)
    cuts(canvas, kit.MCON, bar_left, licon_bottom - 95, bar_right, licon_top + 95, 95)
    unit.bar = canvas.rect(kit.MET1, bar_left, licon_bottom - 60, bar_right, licon_top + 60)
    return unit


def number_shields(order):
    """Each "shield" in a track order becomes a track of its own name."""
    count = 0
    named = []
    for name in order:
        if name == "shield":
            count += 1
            name = f"shield{count}"
        named.append(name)
    return named


def net_of(name, shield):
    return shield if name.startswith("shield") else name


@dataclass
class Row:
    """Units side by side in one tap ring, with track bands above and below."""

    units: list
    kind: str
    rail: str
    above: list  # track order of the source and drain band, rail first
    below: list  # track order of the gate band, rail first
    gaps: dict = field(default_factory=dict)  # extra space before a unit index
    shield: str = ""  # net of the shield tracks, the rail by default
    closed: bool = False  # the gate band stays inside the row's own width
    x: int = 0
    y: int = 0  # bottom of the lowest gate track
    tracks: dict = field(default_factory=dict)  # (band, net) -> y
    points: dict = field(default_factory=dict)  # (band, net) -> [x] of vias down to metal1
    reach: dict = field(default_factory=dict)  # (band, net) -> [x] the track must also cover
    ring: tuple = ()

    def __post_init__(self):
        self.above = number_shields(self.above)
        self.below = number_shields(self.below)

    def net(self, name):
        return net_of(name, self.shield or self.rail)

    def inner_width(self):
        total = sum(unit.span for unit in self.units) + UNIT_GAP * (len(self.units) - 1)
        return total + sum(self.gaps.values())

    def tallest(self):
        return max(unit.width for unit in self.units)

    def height(self):
        inside = self.tallest() + 530 + 2 * RING_GAP
        return (
            2 * (BAND_GAP + TAP_WIDTH)
            + inside
            + TRACK_PITCH * (len(self.above) + len(self.below) - 2)
            + TRACK_WIDTH
        )

    def width(self):
        return self.inner_width() + 2 * (RING_GAP + TAP_WIDTH)

    def band_offset(self):
        """Height from the bottom of the row to its first source and drain track."""
        return self.height() - TRACK_WIDTH // 2 - TRACK_PITCH * (len(self.above) - 1)


def column_x(unit, column):
    return unit.x + SOURCE_DRAIN // 2 + column * (unit.length + SOURCE_DRAIN)


def bar_x(unit):
    return snap(unit.x + unit.span / 2)


def place_row(row, x):
    """Horizontal placement, which fixes where every stripe meets its track."""
    row.x = x
    inner_left = x + TAP_WIDTH
    cursor = inner_left + RING_GAP
    row.points = {}
    for index, unit in enumerate(row.units):
        cursor += row.gaps.get(index, 0)
        unit.x = cursor
        cursor += unit.span + UNIT_GAP
        for column in range(unit.fingers + 1):
            row.points.setdefault(("above", unit.net(column)), []).append(column_x(unit, column))
        row.points.setdefault(("below", unit.gate), []).append(bar_x(unit))
    right = inner_left + row.inner_width() + 2 * RING_GAP
    for side in (x, right):
        for band in ("above", "below"):
            row.points.setdefault((band, row.rail), []).append(side + TAP_WIDTH // 2)
    for band, order in (("above", row.above), ("below", row.below)):
        for net in order:
            row.reach.setdefault((band, net), [])
    for band, net in row.points:
        order = row.above if band == "above" else row.below
        assert net in order, f"{net} has no track {band} the row"


def draw_row(canvas, row, y):
    row.y = y
    gate_top = y + TRACK_WIDTH // 2 + TRACK_PITCH * (len(row.below) - 1)
    for index, net in enumerate(row.below):
        row.tracks[("below", net)] = gate_top - index * TRACK_PITCH
    ring_bottom = gate_top + BAND_GAP
    inner_bottom = ring_bottom + TAP_WIDTH
    diffusion_top = inner_bottom + RING_GAP + 530 + row.tallest()
    inner_top = diffusion_top + RING_GAP
    ring_top = inner_top + TAP_WIDTH
    for index, net in enumerate(row.above):
        row.tracks[("above", net)] = ring_top + BAND_GAP + index * TRACK_PITCH

    for unit in row.units:
        unit.y = diffusion_top - unit.width
        draw_unit(canvas, unit)
        for centre, net, bottom, top in unit.columns:
            track = row.tracks[("above", net)]
            canvas.rect(kit.MET1, centre - STRIPE // 2, bottom, centre + STRIPE // 2, track + 160)
        centre = bar_x(unit)
        track = row.tracks[("below", unit.gate)]
        canvas.rect(kit.MET1, centre - STRIPE // 2, track - 160, centre + STRIPE // 2, unit.bar[3])

    implant = kit.NSDM if row.kind == "nfet" else kit.PSDM
    first, last = row.units[0], row.units[-1]
    low = min(unit.y for unit in row.units)
    canvas.rect(implant, first.x - 125, low - 125, last.x + last.span + 125, diffusion_top + 125)

    # LVT IMPLANT OVER RUNS OF LVT UNITS
    run = []
    for unit in row.units + [None]:
        if unit is not None and unit.lvt:
            run.append(unit)
            continue
        if run:
            canvas.rect(
                kit.LVTN,
                run[0].x - 180,
                min(u.y for u in run) - 530 - 180,
                run[-1].x + run[-1].span + 180,
                diffusion_top + ENDCAP + 180,
            )
        run = []

    inner_right = row.x + TAP_WIDTH + row.inner_width() + 2 * RING_GAP
    row.ring = (row.x, ring_bottom, inner_right + TAP_WIDTH, ring_top)
    tap_ring(canvas, row.kind, *row.ring)
    for side in (row.ring[0], row.ring[2] - TAP_WIDTH):
        centre = side + TAP_WIDTH // 2
        low = row.tracks[("below", row.rail)]
        high = row.tracks[("above", row.rail)]
        canvas.rect(kit.MET1, centre - 165, low - 160, centre + 165, high + 160)
    return row


def tap_ring(canvas, kind, x0, y0, x1, y1):
    """Tap ring with local interconnect all round and metal1 on its two sides."""
    tap = kit.PSDM if kind == "nfet" else kit.NSDM
    w = TAP_WIDTH
    sides = [
        (x0, y0, x1, y0 + w),
        (x0, y1 - w, x1, y1),
        (x0, y0, x0 + w, y1),
        (x1 - w, y0, x1, y1),
    ]
    for box in sides:
        canvas.rect(kit.TAP, *box)
    canvas.rect(tap, x0 - 125, y0 - 125, x1 + 125, y0 + w + 125)
    canvas.rect(tap, x0 - 125, y1 - w - 125, x1 + 125, y1 + 125)
    canvas.rect(tap, x0 - 125, y0 - 125, x0 + w + 125, y1 + 125)
    canvas.rect(tap, x1 - w - 125, y0 - 125, x1 + 125, y1 + 125)
    inset = (w - 330) // 2
    for bx0, by0, bx1, by1 in sides:
        canvas.rect(kit.LI, bx0 + inset, by0 + inset, bx1 - inset, by1 - inset)
    # contacts along each side, kept clear of the corners
    cuts(canvas, kit.LICON, x0 + w, y0, x1 - w, y0 + w, 120)
    cuts(canvas, kit.LICON, x0 + w, y1 - w, x1 - w, y1, 120)
    cuts(canvas, kit.LICON, x0, y0, x0 + w, y1, 120)
    cuts(canvas, kit.LICON, x1 - w, y0, x1, y1, 120)
    for bx0 in (x0, x1 - w):
        canvas.rect(kit.MET1, bx0 + inset, y0 + inset, bx0 + w - inset, y1 - inset)
        cuts(canvas, kit.MCON, bx0 + inset, y0 + inset, bx0 + w - inset, y1 - inset, 80)
