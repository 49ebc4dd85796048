from layout import kit

TRUNK_WIDTH = 400


def draw_tracks(canvas, row):
    """Metal2 tracks of a row, with vias down to the stripes.

    A shield runs the full width of its band.
    """
    spans = {}
    for (band, name), y in row.tracks.items():
        xs = list(row.points.get((band, name), []))
        for x in xs:
            canvas.rect(kit.VIA1, x - 75, y - 75, x + 75, y + 75)
        xs += row.reach.get((band, name), [])
        if xs:
            low, high = spans.get(band, (min(xs), max(xs)))
            spans[band] = (min(low, min(xs)), max(high, max(xs)))
    for (band, name), y in row.tracks.items():
        xs = row.points.get((band, name), []) + row.reach.get((band, name), [])
        if name.startswith("shield"):
            xs = list(spans[band]) + xs
        if not xs:
            continue
        left, right = min(xs) - 200, max(xs) + 200
        canvas.rect(kit.MET2, left, y - 150, right, y + 150)


def draw_trunk(canvas, x, ys, width=TRUNK_WIDTH):
    """A metal3 trunk joining metal2 tracks at these heights."""
    half = width // 2
    canvas.rect(kit.MET3, x - half, min(ys) - 200, x + half, max(ys) + 200)
    for y in ys:
        canvas.rect(kit.VIA2, x - 100, y - 100, x + 100, y + 100)
