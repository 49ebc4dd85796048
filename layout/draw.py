import gdstk

from layout import kit


def snap(value):
    return int(round(value / kit.GRID)) * kit.GRID


class Canvas:
    def __init__(self):
        self.shapes = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        for value in (x0, y0, x1, y1):
            assert value % kit.GRID == 0, (layer, x0, y0, x1, y1)
        self.shapes.append((layer, x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        self.labels.append((kit.LABEL[layer], text, x, y))

    def cell(self, name):
        cell = gdstk.Cell(name)
        by_layer = {}
        for layer, x0, y0, x1, y1 in self.shapes:
            by_layer.setdefault(layer, []).append(
                gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))
            )
        for (number, datatype), polygons in sorted(by_layer.items()):
            # merge overlaps so that every layer is a set of clean polygons
            merged = gdstk.boolean(polygons, [], "or", precision=1e-4, layer=number, datatype=datatype)
            cell.add(*merged)
        for (number, datatype), text, x, y in self.labels:
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
        return cell


def cuts(canvas, cut, x0, y0, x1, y1, enclosure, space=None):
    """Fill a region with as many cuts as fit, centred, and return how many."""
    size, least = kit.CUTS[cut]
    space = least if space is None else space
    pitch = size + space
    width = x1 - x0 - 2 * enclosure
    height = y1 - y0 - 2 * enclosure
    columns = (width + space) // pitch
    rows = (height + space) // pitch
    assert columns >= 1 and rows >= 1, (cut, x0, y0, x1, y1)
    left = x0 + (x1 - x0 - (columns * pitch - space)) // 2 // kit.GRID * kit.GRID
    bottom = y0 + (y1 - y0 - (rows * pitch - space)) // 2 // kit.GRID * kit.GRID
    for column in range(columns):
        for row in range(rows):
            cx = left + column * pitch
            cy = bottom + row * pitch
            canvas.rect(cut, cx, cy, cx + size, cy + size)
    return columns * rows


def via(canvas, lower, upper, x0, y0, x1, y1):
    """Metal and cuts from one metal up to another over one region."""
    first = kit.METALS.index(lower)
    last = kit.METALS.index(upper)
    for below, cut, above, enclosure_below, enclosure_above in kit.STACK[first:last]:
        enclosure = max(enclosure_below, enclosure_above)
        size = kit.CUTS[cut][0]
        need = size + 2 * enclosure
        box = grow_to(x0, y0, x1, y1, need, need)
        box = grow_to(*box, *area_fit(box, max(kit.MIN_AREA[below], kit.MIN_AREA[above])))
        canvas.rect(below, *box)
        canvas.rect(above, *box)
        cuts(canvas, cut, *box, enclosure)


def grow_to(x0, y0, x1, y1, width, height):
    """Grow a box about its centre to at least this width and height."""
    if x1 - x0 < width:
        extra = snap((width - (x1 - x0)) / 2 + kit.GRID / 2)
        x0, x1 = x0 - extra, x1 + extra
    if y1 - y0 < height:
        extra = snap((height - (y1 - y0)) / 2 + kit.GRID / 2)
        y0, y1 = y0 - extra, y1 + extra
    return x0, y0, x1, y1


def area_fit(box, area):
    x0, y0, x1, y1 = box
    width, height = x1 - x0, y1 - y0
    if width * height >= area:
        return width, height
    if width >= height:
        return width, snap(area / width + kit.GRID)
    return snap(area / height + kit.GRID), height
