"""Picture of a drawn cell: python -m ldopy.layout_plot GDS CELL PNG."""
import sys

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# LAYERS, BOTTOM FIRST
LAYERS = [
    ((31, 0), "NWell", "#d9ead3"),
    ((1, 0), "Activ", "#6aa84f"),
    ((5, 0), "GatPoly", "#cc0000"),
    ((8, 0), "Metal1", "#3d85c6"),
    ((10, 0), "Metal2", "#e69138"),
    ((30, 0), "Metal3", "#8e7cc3"),
    ((50, 0), "Metal4", "#c27ba0"),
    ((67, 0), "Metal5", "#76a5af"),
    ((36, 0), "MIM", "#f1c232"),
    ((126, 0), "TopMetal1", "#999999"),
]


def main(gds, cell_name, png):
    library = gdstk.read_gds(gds)
    cells = [cell for cell in library.cells if cell.name == cell_name]
    if not cells:
        sys.exit(f"{gds}: no cell {cell_name}")
    cell = cells[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(6, 6 * (y1 - y0) / (x1 - x0)), dpi=150)
    for (layer, datatype), name, colour in LAYERS:
        shapes = cell.get_polygons(layer=layer, datatype=datatype)
        if shapes:
            axes.add_collection(PolyCollection([shape.points for shape in shapes], facecolor=colour,
                                               edgecolor="none", alpha=0.55, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell_name}, {x1 - x0:.0f} um by {y1 - y0:.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=6, frameon=False)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python -m ldopy.layout_plot GDS CELL PNG")
    main(*sys.argv[1:])
