#!/usr/bin/env python3
"""Renders the drawn stage from its GDS into a small PNG."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, fill colour, frame colour, stipple, drawing order
LAYERS = [
    (64, 20, 0xD8E8C8, 0x90B070, 1, 0),     # nwell
    (65, 20, 0x40A040, 0x207020, 0, 1),     # diffusion
    (66, 20, 0xC03030, 0x901010, 0, 2),     # poly
    (67, 20, 0x6060E0, 0x3030B0, 1, 3),     # li
    (68, 20, 0x2080D0, 0x105090, 2, 4),     # metal1
    (69, 20, 0xD07020, 0x904010, 3, 5),     # metal2
    (70, 20, 0x20B0B0, 0x107070, 4, 6),     # metal3
    (89, 44, 0xE8C020, 0xA08000, 5, 7),     # capm
    (71, 20, 0xA040C0, 0x702090, 6, 8),     # metal4
    (72, 20, 0x808080, 0x404040, 7, 9),     # metal5
]
WIDTH = 900


def main():
    source, target = sys.argv[1], sys.argv[2]
    if not os.path.isfile(source):
        raise SystemExit(f"no layout at {source}")
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    box = top.dbbox()
    height = int(WIDTH * box.height() / box.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "2")
    index = view.load_layout(source, True)
    view.max_hier()
    for layer, datatype, fill, frame, stipple, order in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = fill
        properties.frame_color = frame
        properties.dither_pattern = stipple
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    labels = lay.LayerPropertiesNode()
    labels.source = f"*/16@{index + 1}"
    view.insert_layer(view.end_layers(), labels)
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image_with_options(target, WIDTH, height, 0, 0, 0, db.DBox(), True)
    if os.path.getsize(target) > 150_000:
        raise SystemExit(f"{target} is larger than 150 kB")
    print(f"{target}: {WIDTH} x {height} pixels, {os.path.getsize(target)} bytes")


if __name__ == "__main__":
    main()
