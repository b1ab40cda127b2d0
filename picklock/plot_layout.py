"""Draw the vco_core layout from its GDS: KLayout renders it, matplotlib adds axes and a legend.

KLayout's Python and matplotlib live in different interpreters here, so the
render and the figure are two commands.
"""

import json
import sys

# SKY130 GDS layers drawn, bottom to top: (layer, datatype), colour, name, KLayout
# stipple (0 solid, 1 hollow, others hatched)
LAYERS = [
    ((64, 20), "#dcdcdc", "n-well", 0),
    ((65, 20), "#2e8b57", "diffusion", 0),
    ((65, 44), "#7fbf7f", "tap", 0),
    ((66, 20), "#d62728", "poly", 0),
    ((67, 20), "#9467bd", "local interconnect", 1),
    ((68, 20), "#1f77b4", "metal 1", 5),
    ((69, 20), "#e377c2", "metal 2", 9),
    ((70, 20), "#17becf", "metal 3", 13),
    ((89, 44), "#bcbd22", "MIM", 0),
    ((71, 20), "#ff7f0e", "metal 4", 1),
]


def render(gds, png, width=2400):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), colour, _, stipple in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    box = view.cellview(index).cell.dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)
    with open(png + ".json", "w") as extent:
        json.dump([box.left, box.bottom, box.right, box.top], extent)


def figure(raw, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image as mpimg
    import matplotlib.patches as mpatches
    import matplotlib.pyplot as plt

    image = mpimg.imread(raw)
    with open(raw + ".json") as extent:
        left, bottom, right, top = json.load(extent)
    aspect = (top - bottom) / (right - left)
    figure, axes = plt.subplots(figsize=(12, 12 * aspect + 1.2), dpi=100)
    axes.imshow(image, extent=(left, right, bottom, top), interpolation="antialiased")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("vco_core, drawn: three ring stages under their banks, band drivers, tap and bias at the right")
    handles = [mpatches.Patch(color=colour, label=name) for _, colour, name, _ in LAYERS]
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.18), ncol=len(LAYERS), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png, pil_kwargs={"optimize": True})


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("render", "figure"):
        sys.exit("usage: plot_layout.py render LAYOUT.gds RAW.png | figure RAW.png PLOT.png")
    if sys.argv[1] == "render":
        render(sys.argv[2], sys.argv[3])
    else:
        figure(sys.argv[2], sys.argv[3])
