from dataclasses import dataclass, field

from layout import kit
from layout.draw import cuts
from layout.mim import CONTACT_INSET, PLATE_MARGIN, mim_unit

GAP = 5400  # between MIM edges, two metal3 tracks and their clearance
TRACK = 1000
CLEAR = 1400  # metal3 to a MIM edge of another plate
STRAP = 800  # metal4 strap of a top plate across the other side's units
STRAP_SPACE = 1000
BRIDGE = 4000

# Units A (botp, topp) and B (botn, topn) in rows 1 and 2, dummies round them.
# The plate routing below is drawn for exactly this pattern.
PATTERN = ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]


@dataclass
class Array:
    unit: int
    x: int = 0  # lower left MIM corner of row 3, column 0
    y: int = 0
    ports: dict = field(default_factory=dict)  # net -> (layer, x, y)
    exits: dict = field(default_factory=dict)  # topp, topn -> (x centre, top y) on metal4
    taps: list = field(default_factory=list)  # vss metal3 boxes at the bottom edge

    @property
    def pitch(self):
        return self.unit + GAP

    def left(self, column):
        return self.x + column * self.pitch

    def bottom(self, row):
        return self.y + (3 - row) * self.pitch

    def centre_x(self, column):
        return self.left(column) + self.unit // 2

    def centre_y(self, row):
        return self.bottom(row) + self.unit // 2

    def channel_x(self, index):
        """Centre of the vertical channel left of column index."""
        return self.left(index) - GAP // 2

    def channel_y(self, index):
        """Centre of the horizontal channel below row index - 1."""
        return self.bottom(index - 1) - GAP // 2

    def extent(self):
        width = 6 * self.unit + 5 * GAP
        height = 4 * self.unit + 3 * GAP
        return self.x, self.y, self.x + width, self.y + height

    def bounds(self):
        """Everything drawn, the bottom plate exits beside the array included."""
        x0, y0, x1, y1 = self.extent()
        return x0 - GAP - PLATE_MARGIN, y0 - PLATE_MARGIN, x1 + GAP + PLATE_MARGIN, y1 + PLATE_MARGIN


def draw_array(canvas, array):
    a = array.unit
    half = TRACK // 2

    # UNITS AND TOP PLATE CONTACTS
    for row, line in enumerate(PATTERN):
        for column, side in enumerate(line):
            x, y = array.left(column), array.bottom(row)
            inner = (x + CONTACT_INSET, y + CONTACT_INSET, x + a - CONTACT_INSET, y + a - CONTACT_INSET)
            if side == "D":
                mim_unit(canvas, x, y, a, a)
                continue
            upper_strap = y + a - CONTACT_INSET - STRAP
            lower_strap = y + CONTACT_INSET + STRAP
            if side == "A":
                region = (inner[0], lower_strap + STRAP_SPACE, inner[2], inner[3])
            else:
                region = (inner[0], inner[1], inner[2], upper_strap - STRAP_SPACE)
            mim_unit(canvas, x, y, a, a, [region])

    # TOP PLATE STRAPS, A ABOVE AND B BELOW IN EACH ROW
    v0, v4 = array.channel_x(1), array.channel_x(5)
    for row in (1, 2):
        y = array.bottom(row)
        canvas.rect(kit.MET4, v0 - half, y + a - CONTACT_INSET - STRAP, array.left(4) + a - CONTACT_INSET, y + a - CONTACT_INSET)
        canvas.rect(kit.MET4, array.left(1) + CONTACT_INSET, y + CONTACT_INSET, v4 + half, y + CONTACT_INSET + STRAP)
    top = array.extent()[3] + PLATE_MARGIN
    canvas.rect(kit.MET4, v0 - half, array.bottom(2) + a - CONTACT_INSET - STRAP, v0 + half, top)
    canvas.rect(kit.MET4, v4 - half, array.bottom(2) + CONTACT_INSET, v4 + half, top)
    array.exits = {"topp": (v0, top), "topn": (v4, top)}

    # BOTTOM PLATES
    h1, h3 = array.channel_y(1), array.channel_y(3)
    v1, v3 = array.channel_x(2), array.channel_x(4)
    h2_upper = array.bottom(1) - CLEAR - half
    h2_lower = array.bottom(2) + a + CLEAR + half
    exit_left = array.extent()[0] - GAP // 2
    exit_right = array.extent()[2] + GAP // 2
    tracks = [
        (exit_left, h1, array.centre_x(4), h1),  # A of row 1
        (v1, h1, v1, h2_lower),
        (v1, h2_lower, array.centre_x(3), h2_lower),  # A of row 2
        (array.centre_x(2), h2_upper, v3, h2_upper),  # B of row 1
        (v3, h2_upper, v3, h3),
        (array.centre_x(1), h3, exit_right, h3),  # B of row 2
    ]
    for x0, y0, x1, y1 in tracks:
        canvas.rect(kit.MET3, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
    stubs = [
        (1, 1, h1), (1, 4, h1),
        (1, 2, h2_upper), (1, 3, h2_upper),
        (2, 2, h2_lower), (2, 3, h2_lower),
        (2, 1, h3), (2, 4, h3),
    ]
    for row, column, y in stubs:
        x = array.centre_x(column)
        edge = array.bottom(row) + (a if y > array.bottom(row) else 0)
        canvas.rect(kit.MET3, x - half, min(edge, y - half), x + half, max(edge, y + half))
    array.ports["botp"] = (kit.MET3, exit_left, h1)
    array.ports["botn"] = (kit.MET3, exit_right, h3)

    # DUMMY RING ON VSS
    # Metal3 bridges stay out of the bottom plate exits and metal4 bridges out of
    # the top plate exits. Via3 joins the two where both cross a channel.
    metal3 = set()
    metal4 = set()
    for column in range(5):
        metal3.add(((0, column), (0, column + 1)))
        metal3.add(((3, column), (3, column + 1)))
        metal4.add(((3, column), (3, column + 1)))
        if 1 <= column <= 3:
            metal4.add(((0, column), (0, column + 1)))
    for row in range(3):
        metal4.add(((row, 0), (row + 1, 0)))
        metal4.add(((row, 5), (row + 1, 5)))
    metal3 |= {((1, 0), (2, 0)), ((2, 0), (3, 0)), ((0, 5), (1, 5)), ((1, 5), (2, 5))}
    for layer, pairs in ((kit.MET3, metal3), (kit.MET4, metal4)):
        for (row0, column0), (row1, column1) in pairs:
            reach = CONTACT_INSET + 500 if layer == kit.MET4 else 0
            box = bridge(array, row0, column0, row1, column1, reach)
            canvas.rect(layer, *box)
            if layer == kit.MET4 and ((row0, column0), (row1, column1)) in metal3:
                x0, y0, x1, y1 = box
                if row0 == row1:
                    x0, x1 = array.left(column0) + a + 500, array.left(column1) - 500
                else:
                    y0, y1 = array.bottom(row1) + a + 500, array.bottom(row0) - 500
                cuts(canvas, kit.VIA3, x0, y0, x1, y1, 90)
    array.taps = [
        (array.centre_x(column) - BRIDGE // 2, array.y - PLATE_MARGIN, array.centre_x(column) + BRIDGE // 2)
        for column in (0, 5)
    ]

    return array


def bridge(array, row0, column0, row1, column1, reach):
    a = array.unit
    half = BRIDGE // 2
    if row0 == row1:
        y = array.centre_y(row0)
        return (array.left(column0) + a - reach, y - half, array.left(column1) + reach, y + half)
    x = array.centre_x(column0)
    return (x - half, array.bottom(row1) + a - reach, x + half, array.bottom(row0) + reach)
