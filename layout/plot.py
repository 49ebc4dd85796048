import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, datatype, colour, opacity, drawn from the bottom up
LAYERS = [
    ((64, 20), "#b8d8b8", 0.35),  # nwell
    ((65, 20), "#2e8b57", 0.8),  # diffusion
    ((65, 44), "#7a5c2e", 0.8),  # tap
    ((66, 20), "#d62728", 0.8),  # poly
    ((67, 20), "#9467bd", 0.35),  # local interconnect
    ((68, 20), "#1f77b4", 0.35),  # metal1
    ((69, 20), "#e377c2", 0.45),  # metal2
    ((70, 20), "#17becf", 0.35),  # metal3
    ((89, 44), "#8c564b", 0.45),  # MIM
    ((71, 20), "#bcbd22", 0.3),  # metal4
    ((72, 20), "#7f7f7f", 0.3),  # metal5
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="core")
    parser.add_argument("--width", type=float, default=5.0, help="inches at 100 dpi")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    cells = {cell.name: cell for cell in library.cells}
    if args.cell not in cells:
        raise SystemExit(f"{args.gds}: no cell {args.cell}")
    cell = cells[args.cell]
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()

    figure = plt.figure(figsize=(args.width, args.width * (y1 - y0) / (x1 - x0)), dpi=100)
    axes = figure.add_axes([0, 0, 1, 1])
    for (layer, datatype), colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.axis("off")
    figure.savefig(args.png, dpi=100)


if __name__ == "__main__":
    main()
