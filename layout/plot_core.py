"""Plot build/layout/navmdac_core.gds into doc/navmdac_core_layout.png (a generated file)."""

from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent

# drawn bottom up
STYLE = [((64, 20), "nwell", "#c8c8a0"), ((65, 20), "diff", "#4a9c4a"), ((65, 44), "tap", "#2f6f2f"),
         ((66, 20), "poly", "#c03030"), ((68, 20), "met1", "#3060c0"), ((69, 20), "met2", "#c060c0"),
         ((70, 20), "met3", "#40a0a0"), ((89, 44), "capm", "#e0a040"), ((71, 20), "met4", "#806040")]

library = gdstk.read_gds(ROOT / "build/layout/navmdac_core.gds")
cell = library.top_level()[0]
(x0, y0), (x1, y1) = cell.bounding_box()
figure, axes = plt.subplots(figsize=(12, 12 * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)
for layer, name, color in STYLE:
    shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
    axes.add_collection(PolyCollection(shapes, facecolors=color, edgecolors="none", alpha=0.45, label=name))
axes.set_xlim(x0, x1)
axes.set_ylim(y0, y1)
axes.set_aspect("equal")
axes.set_xlabel("um")
axes.legend(loc="upper left", ncol=len(STYLE), fontsize=7, framealpha=0.8)
axes.set_title("navmdac_core, drawn by layout/navmdac_core.py", fontsize=9)
figure.tight_layout()
output = ROOT / "doc/navmdac_core_layout.png"
figure.savefig(output)
print(f"{output}: {output.stat().st_size // 1024} kB")
