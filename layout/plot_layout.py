# Generates doc/jd_array.png from build/layout/jd_array.gds (run make layout first).

import os

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "jd_array.gds")
PNG = os.path.join(ROOT, "doc", "jd_array.png")

# drawn bottom to top
LAYERS = [
    ("diffusion", (65, 20), "#3a9a3a", 0.5),
    ("poly", (66, 20), "#c83232", 0.5),
    ("metal 1", (68, 20), "#3a64e6", 0.3),
    ("metal 2", (69, 20), "#b43cb4", 0.3),
    ("metal 3", (70, 20), "#2aa0a0", 0.3),
    ("MIM", (89, 44), "#e07000", 0.5),
    ("metal 4", (71, 20), "#e6b400", 0.3),
    ("metal 5", (72, 20), "#707070", 0.35),
]


def main():
    library = gdstk.read_gds(GDS)
    top = [cell for cell in library.cells if cell.name == "jd_array"][0]
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(8, 6.4))
    for name, layer, color, alpha in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolor=color, edgecolor="none", alpha=alpha))
    for label in top.labels:
        if "/" in label.text:
            continue
        axes.annotate(label.text, label.origin, fontsize=8, weight="bold",
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "black", "lw": 0.5})
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"jd_array, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    handles = [Patch(facecolor=color, alpha=min(1.0, 2 * alpha), label=name) for name, _, color, alpha in LAYERS]
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.savefig(PNG, dpi=100, bbox_inches="tight")
    print(f"wrote {os.path.relpath(PNG, ROOT)}")


if __name__ == "__main__":
    main()
