#!/usr/bin/env python3
import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, fill colour, frame colour, stipple
LAYERS = [
    (64, 20, 0xE4F0D8, 0xA0C080, 0),     # nwell
    (65, 20, 0x40A040, 0x207020, 0),     # diffusion
    (66, 20, 0xD03030, 0xA01010, 0),     # poly
    (68, 20, 0x4090E0, 0x2060A0, 0),     # metal1
    (69, 20, 0xE08030, 0xA05010, 0),     # metal2
    (70, 20, 0x30B8B8, 0x108080, 2),     # metal3
    (89, 44, 0xF0C020, 0xB08000, 3),     # capm
    (71, 20, 0xA050D0, 0x703090, 5),     # metal4
    (72, 20, 0x606060, 0x303030, 9),     # metal5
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
    view.set_config("default-text-size", "1.5")
    view.set_config("text-font", "1")
    index = view.load_layout(source, True)
    view.max_hier()
    for layer, datatype, fill, frame, stipple in LAYERS:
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
    view.save_image_with_options(target, WIDTH, height, 0, 0, 0, db.DBox(), False)
    if os.path.getsize(target) > 150_000:
        raise SystemExit(f"{target} is larger than 150 kB")
    print(f"{target}: {WIDTH} x {height} pixels, {os.path.getsize(target)} bytes")


if __name__ == "__main__":
    main()
