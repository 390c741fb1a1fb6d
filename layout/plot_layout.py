#!/usr/bin/env python3
"""Draw a drawn block's GDS as a small PNG: usage plot_layout.py GDS PNG [WIDTH_PX].

Runs under the Python that has KLayout's module ($PYTHON_EXE). Draws the layers that show the floor plan
(well, diffusion, poly, local interconnect, metal 1 to 3, resistor body) of the GDS's top cell, its
hierarchy flattened, in fixed colours; exits non-zero on a missing or empty GDS or a file it can't write.
"""
import sys

import klayout.lay as lay
import klayout.db as db

# SKY130 GDS layer/datatype, fill colour, drawn in this order (lowest first)
LAYERS = [
    ((64, 20), 0xc8e6c9, "nwell"),
    ((65, 20), 0x81c784, "diff"),
    ((66, 20), 0xe53935, "poly"),
    ((66, 13), 0x6a1b9a, "poly resistor"),
    ((67, 20), 0x8d6e63, "li"),
    ((68, 20), 0x1e88e5, "met1"),
    ((69, 20), 0xfb8c00, "met2"),
    ((70, 20), 0x00acc1, "met3"),
    ((71, 20), 0x7cb342, "met4"),
    ((89, 44), 0xffd54f, "mim top plate"),
]


def plot(gds, png, width=1600):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as e:
        raise SystemExit(f"plot_layout: {gds}: {e}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"plot_layout: {gds}: {len(tops)} top cells, expected one")
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0:
        raise SystemExit(f"plot_layout: {gds}: the top cell is empty")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    drawn = 0
    for (layer, datatype), colour, name in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if name == "nwell" else 5
        props.name = name
        view.insert_layer(view.end_layers(), props)
        drawn += 1
    if drawn == 0:
        raise SystemExit(f"plot_layout: {gds}: none of the plotted layers is drawn")
    margin = 0.02 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))
    height = max(1, int(round(width * (box.height() + 2 * margin) / (box.width() + 2 * margin))))
    view.save_image(png, width, height)


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: plot_layout.py GDS PNG [WIDTH_PX]")
    width = int(argv[3]) if len(argv) == 4 else 1600
    plot(argv[1], argv[2], width)


if __name__ == "__main__":
    main(sys.argv)
