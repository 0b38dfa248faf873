"""Small PNG of a built GDS cell with its main IHP SG13G2 layers."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# DRAWN LAYERS
# Bottom to top, so upper metals are drawn over the devices.
LAYERS = [
    ("NWell", 31, 0, "#c8e6c9", 0.5),
    ("Activ", 1, 0, "#2e7d32", 0.6),
    ("GatPoly", 5, 0, "#c62828", 0.7),
    ("PolyRes", 128, 0, "#8d6e63", 0.4),
    ("Metal1", 8, 0, "#1565c0", 0.35),
    ("Metal2", 10, 0, "#7b1fa2", 0.35),
    ("Metal3", 30, 0, "#00838f", 0.35),
    ("Metal4", 50, 0, "#ef6c00", 0.35),
    ("Metal5", 67, 0, "#6d4c41", 0.35),
    ("MIM", 36, 0, "#f9a825", 0.45),
    ("TopMetal1", 126, 0, "#424242", 0.3),
]

MAX_BYTES = 150_000


class GdsError(Exception):
    pass


def read_cell(path, cell_name=None):
    """Layout and top cell of a GDS file; the cell is the one named after the file when there are several."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{path}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    wanted = cell_name or path.stem
    named = [cell for cell in tops if cell.name == wanted]
    if named:
        return layout, named[0]
    if cell_name is None and len(tops) == 1:
        return layout, tops[0]
    raise GdsError(f"{path}: no top cell {wanted} among {[cell.name for cell in tops]}")


def layer_polygons(path, cell_name=None):
    """Merged polygons of every main layer in um, as {name: [[(x, y), ...], ...]}, and the cell's box."""
    layout, cell = read_cell(path, cell_name)
    shapes = {}
    for name, layer, datatype, _, _ in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        polygons = []
        for polygon in region.each():
            outline = polygon.to_simple_polygon()
            polygons.append([(point.x * layout.dbu, point.y * layout.dbu) for point in outline.each_point()])
        if polygons:
            shapes[name] = polygons
    if not shapes:
        raise GdsError(f"{path}: cell {cell.name} has no shape on the main layers")
    box = cell.dbbox()
    return shapes, (box.left, box.bottom, box.right, box.top), cell.name


def area_um2(polygon):
    total = 0.0
    for (x0, y0), (x1, y1) in zip(polygon, polygon[1:] + polygon[:1]):
        total += x0 * y1 - x1 * y0
    return abs(total) / 2


def plot(path, out, cell_name=None, width_in=6.0):
    shapes, (left, bottom, right, top), name = layer_polygons(path, cell_name)
    aspect = (top - bottom) / max(right - left, 1e-3)
    height_in = min(max(width_in * aspect, 2.0), 9.0)

    # Dense layouts can exceed the size limit, so the resolution steps down.
    for dpi in (110, 80, 60):
        figure, axes = plt.subplots(figsize=(width_in, height_in + 0.6), dpi=dpi)
        handles = []
        for layer_name, _, _, colour, alpha in LAYERS:
            if layer_name not in shapes:
                continue
            axes.add_collection(PolyCollection(shapes[layer_name], facecolors=colour, edgecolors="none",
                                               alpha=alpha))
            handles.append(Patch(facecolor=colour, alpha=alpha, label=layer_name))
        axes.set_xlim(left, right)
        axes.set_ylim(bottom, top)
        axes.set_aspect("equal")
        axes.set_xlabel("um")
        axes.set_title(f"{name}  {right - left:.1f} x {top - bottom:.1f} um", fontsize=9)
        axes.tick_params(labelsize=7)
        axes.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
        figure.tight_layout()
        figure.savefig(out, dpi=dpi)
        plt.close(figure)
        if Path(out).stat().st_size <= MAX_BYTES:
            return
    raise GdsError(f"{out}: over {MAX_BYTES} bytes at the lowest resolution")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell, default the file's name")
    args = parser.parse_args(argv)
    try:
        plot(args.gds, args.png, args.cell)
    except GdsError as error:
        print(f"plot_gds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
