from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

from dac_array import AXIS, COLUMNS, PITCH_X, PITCH_Y, RAIL, ROWS

ROOT = Path(__file__).parent.parent
SOURCE = ROOT / "build" / "gds" / "dac_array.gds"
TARGET = ROOT / "doc" / "dac_array.png"

# (GDS layer, colour, opacity), drawn bottom up; the Metal3 VDD plane is kept faint
STYLE = [
    ((31, 0), "#c8e6c9", 1.0),    # NWell
    ((1, 0), "#2e7d32", 0.8),     # Activ
    ((5, 0), "#d32f2f", 0.8),     # GatPoly
    ((8, 0), "#1565c0", 0.45),    # Metal1
    ((10, 0), "#ef6c00", 0.45),   # Metal2
    ((30, 0), "#9e9e9e", 0.15),   # Metal3
    ((50, 0), "#6a1b9a", 0.6),    # Metal4
    ((67, 0), "#00838f", 0.6),    # Metal5
]


def draw(axes, polygons, window=None):
    for layer, colour, alpha in STYLE:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    axes.set_aspect("equal")
    axes.autoscale_view()
    if window:
        axes.set_xlim(window[0], window[2])
        axes.set_ylim(window[1], window[3])
    axes.tick_params(labelsize=7)
    axes.set_xlabel("um", fontsize=7)


def main():
    cell = gdstk.read_gds(SOURCE).top_level()[0]
    polygons = cell.get_polygons()
    labels = cell.get_labels(depth=0)
    figure, (whole, unit, foot) = plt.subplots(1, 3, figsize=(9.0, 7.0), gridspec_kw={"width_ratios": [1.5, 0.6, 1]})
    draw(whole, polygons)
    for label in labels:
        whole.annotate(label.text, label.origin, fontsize=4, ha="center", va="center")
    whole.set_title("dac_array", fontsize=9)

    # BIT-0 UNIT, WHOLE AND ITS FOOT
    left, base = (COLUMNS // 2) * PITCH_X, (ROWS // 2) * PITCH_Y
    draw(unit, polygons, (left - 0.6, base + RAIL[0] - 0.3, left + PITCH_X + 0.6, base + PITCH_Y + RAIL[0] + 0.3))
    unit.set_title("centre unit (bit 0)", fontsize=9)
    draw(foot, polygons, (left + AXIS - 2.4, base + RAIL[0] - 0.3, left + AXIS + 2.4, base + 4.6))
    foot.set_title("its cascode and steering pair", fontsize=9)

    figure.tight_layout()
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(TARGET, dpi=110, metadata={"Software": "layout/plot_dac_array.py"})
    print(f"wrote {TARGET}")


if __name__ == "__main__":
    main()
