#!/usr/bin/env python3
"""Render a GDS to a small PNG in the kit's layer colours, under a title line that names the run."""

import argparse
import os
import pathlib
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("plot_layout: the klayout module is missing, run this script with $PYTHON_EXE")

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Drawn layers that stay readable at a few hundred pixels; vias, implants and markers are hidden
SHOWN = {
    (64, 20),  # nwell
    (65, 20),  # diff
    (65, 44),  # tap
    (66, 20),  # poly
    (66, 13),  # poly resistor
    (67, 20),  # li1
    (68, 20),  # met1
    (69, 20),  # met2
    (70, 20),  # met3
    (89, 44),  # capm
    (71, 20),  # met4
    (72, 20),  # met5
}
TITLE_LAYER = (1000, 0)


def read_layout(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    if tops[0].bbox().empty():
        raise ValueError(f"{path}: the top cell {tops[0].name} is empty")
    return layout, tops[0]


def view_box(top, width):
    """The drawn area with a margin and room for the title, and the image height."""
    box = top.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    box = db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + 4 * margin)
    height = min(int(round(width * box.height() / box.width())), int(1.5 * width))
    # A tall cell is widened to the image, so that the title line still fits
    extra = (box.height() * width / height - box.width()) / 2
    if extra > 0:
        box = box.enlarged(extra, 0)
    return box, height


def add_title(layout, top, title, box, height):
    """Places the title as a text at the top left. The view draws it in its own font, 18 pixels down."""
    pixel = box.height() / height
    layer = layout.layer(db.LayerInfo(*TITLE_LAYER))
    top.shapes(layer).insert(db.DText(title, box.left + 6 * pixel, box.top - 18 * pixel))


def render(gds, png, title, width):
    layout, top = read_layout(gds)
    box, height = view_box(top, width)
    add_title(layout, top, title, box, height)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("cell-box-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.cellview(index).cell = top
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    else:
        view.add_missing_layers()

    shown = set()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN and key not in shown
        shown.add(key)
        iterator.next()

    title_node = lay.LayerProperties()
    title_node.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}@1"
    title_node.fill_color = 0x000000
    title_node.frame_color = 0x000000
    title_node.dither_pattern = 0
    view.insert_layer(view.end_layers(), title_node)

    view.max_hier()
    view.save_image_with_options(str(png), width, height, 0, 1, 0, box, False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--title", required=True, help="names the run that made the GDS")
    parser.add_argument("--width", type=int, default=800, help="image width in pixels")
    args = parser.parse_args()
    try:
        render(args.gds, args.png, args.title, args.width)
    except ValueError as error:
        sys.exit(f"plot_layout: {error}")


if __name__ == "__main__":
    main()
