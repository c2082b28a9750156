# ----------------------------------------------------------------------------
# hm_core_png.py: plot of the drawn core for the documents
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sky130 import LAYER  # noqa: E402

GDS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/hm_core.gds")
PNG = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/hm_core.png")

# drawing order, bottom first: layer, colour, opacity
STYLE = [
    (LAYER["tap"],  "#9c8a4a", 0.55),
    (LAYER["diff"], "#3fa34d", 0.55),
    (LAYER["poly"], "#d23c3c", 0.60),
    (LAYER["li"],   "#7f6fd6", 0.35),
    (LAYER["met1"], "#2f7fd0", 0.35),
    (LAYER["met2"], "#e08a2a", 0.40),
    (LAYER["via"],  "#111111", 0.90),
]

library = gdstk.read_gds(GDS)
cell = library.top_level()[0]
figure, axes = plt.subplots(figsize=(8.4, 4.8), dpi=110)
for (layer, datatype), colour, alpha in STYLE:
    shapes = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
    axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))

for label in cell.get_labels():
    if label.layer in (LAYER["met1"][0], LAYER["met2"][0]):
        x, y = label.origin
        axes.text(x, y, label.text, fontsize=7, ha="center", va="center", weight="bold",
                  bbox=dict(boxstyle="round,pad=0.15", facecolor="white", edgecolor="none", alpha=0.8))

(x0, y0), (x1, y1) = cell.bounding_box()
axes.set_xlim(x0 - 0.5, x1 + 0.5)
axes.set_ylim(y0 - 0.5, y1 + 0.5)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title(f"hm_core, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
figure.tight_layout()
PNG.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(PNG)
print(f"{PNG}: {PNG.stat().st_size // 1024} kB")
