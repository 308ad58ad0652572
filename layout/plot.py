import os
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layers drawn bottom to top
STYLE = [
    ((64, 20), "#d8d2a0", "n-well"),
    ((65, 20), "#3c9a3c", "diffusion"),
    ((65, 44), "#7fbf7f", "tap"),
    ((66, 20), "#c83232", "poly"),
    ((68, 20), "#3264c8", "met1"),
    ((69, 20), "#b45ac8", "met2"),
    ((70, 20), "#32b4b4", "met3"),
    ((89, 44), "#e0a030", "capm"),
    ((71, 20), "#606060", "met4"),
]
ROWS = [["shrivo_pass", "shrivo_fb", "shrivo_track"],
        ["shrivo_ea", "shrivo_buf", "shrivo_bias", "shrivo_ilim", "shrivo_ss"]]
GAP = 15.0


def main(folder, out):
    fig, ax = plt.subplots(figsize=(7.2, 6.4), dpi=110)
    y = 0.0
    for names in reversed(ROWS):
        cells = [gdstk.read_gds(os.path.join(folder, name + ".gds")).top_level()[0] for name in names]
        height = max(c.bounding_box()[1][1] - c.bounding_box()[0][1] for c in cells)
        x = 0.0
        for name, cell in zip(names, cells):
            (x0, y0), (x1, y1) = cell.bounding_box()
            polygons = cell.get_polygons()
            for (layer, kind), colour, _ in STYLE:
                shapes = [p.points - (x0 - x, y0 - y) for p in polygons
                          if p.layer == layer and p.datatype == kind]
                alpha = 0.35 if layer in (64, 71) else 0.7
                ax.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                                 alpha=alpha))
            ax.text(x, y + y1 - y0 + 3, f"{name[7:]} {x1 - x0:.0f} x {y1 - y0:.0f}", fontsize=6)
            x += x1 - x0 + GAP
        y += height + 2 * GAP
    for _, colour, text in STYLE:
        ax.plot([], [], "s", color=colour, label=text)
    ax.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=9, frameon=False)
    ax.set_aspect("equal")
    ax.autoscale_view()
    ax.set_ylim(top=ax.get_ylim()[1] + 10)
    ax.set_xlabel("um")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
