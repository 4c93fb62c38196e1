#!/usr/bin/env python3
# Layout plot from a GDS

import argparse

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour and whether the shape is drawn as an outline only,
# from the bottom of the stack to the top
LAYERS = [
    ("NWell", (31, 0), 0xE8E0F0, False),
    ("Activ", (1, 0), 0x3CB043, False),
    ("GatPoly", (5, 0), 0xD03020, False),
    ("Metal1", (8, 0), 0x6080C0, False),
    ("Metal3", (30, 0), 0x2040E0, False),
    ("Metal4", (50, 0), 0x9030B0, False),
    ("MIM", (36, 0), 0xF0A020, False),
    ("TopMetal1", (126, 0), 0x805010, True),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", help="layout to draw")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--width", type=int, default=600, help="image width in pixels")
    arguments = parser.parse_args()

    # read the layout
    print(f"plot: reading {arguments.gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(arguments.gds)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # keep a few layers in flat colours; a layer inserted later is drawn over the earlier ones
    view.clear_layers()
    for name, (layer, datatype), colour, outline in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if outline else 0
        view.insert_layer(view.end_layers(), node)

    # size the image to the cell's aspect ratio
    box = view.active_cellview().layout().top_cell().dbbox()
    height = round(arguments.width * box.height() / box.width())
    view.zoom_box(box.enlarged(db.DVector(2, 2)))
    view.save_image(arguments.output, arguments.width, height)
    print(f"plot: wrote {arguments.output} ({arguments.width} x {height} px)", flush=True)


if __name__ == "__main__":
    main()
