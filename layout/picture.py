# ----------------------------------------------------------------------------
# picture.py: plot of one drawn leaf for the documents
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

if len(sys.argv) != 2:
    sys.exit("usage: python3 layout/picture.py CELL")
CELL = sys.argv[1]
GDS = Path(f"build/layout/{CELL}.gds")
PNG = Path(f"doc/{CELL}.png")

# drawing order, bottom first: layer, colour, opacity
STYLE = [
    (LAYER["nwell"], "#c8c8c8", 0.35),
    (LAYER["tap"],   "#9c8a4a", 0.55),
    (LAYER["diff"],  "#3fa34d", 0.55),
    (LAYER["poly"],  "#d23c3c", 0.60),
    (LAYER["rpm"],   "#d23c3c", 0.15),
    (LAYER["li"],    "#7f6fd6", 0.35),
    (LAYER["met1"],  "#2f7fd0", 0.35),
    (LAYER["met2"],  "#e08a2a", 0.40),
    (LAYER["met3"],  "#2aa8a8", 0.30),
    (LAYER["capm"],  "#8a2ae0", 0.30),
    (LAYER["met4"],  "#606060", 0.25),
    (LAYER["via"],   "#111111", 0.90),
]

if not GDS.is_file():
    sys.exit(f"picture.py: no layout at {GDS}: run make layout first")
library = gdstk.read_gds(GDS)
cell = next(top for top in library.top_level() if top.name == CELL)
(x0, y0), (x1, y1) = cell.bounding_box()
scale = min(8.4 / (x1 - x0), 6.0 / (y1 - y0))
figure, axes = plt.subplots(figsize=(max(4.0, (x1 - x0) * scale + 1.2),
                                     max(3.0, (y1 - y0) * scale + 1.0)), dpi=110)
for (layer, datatype), colour, alpha in STYLE:
    shapes = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
    axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))

for label in cell.get_labels():
    if label.texttype == 5:
        x, y = label.origin
        axes.text(x, y, label.text, fontsize=7, ha="center", va="center", weight="bold",
                  bbox=dict(boxstyle="round,pad=0.15", facecolor="white", edgecolor="none", alpha=0.8))

axes.set_xlim(x0 - 0.5, x1 + 0.5)
axes.set_ylim(y0 - 0.5, y1 + 0.5)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title(f"{CELL}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
figure.tight_layout()
PNG.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(PNG)
print(f"{PNG}: {PNG.stat().st_size // 1024} kB")
