#!/usr/bin/env python3
# Writes the layout pictures doc/CELL_layout.png, which are committed: make layout-picture renews them after a
# layout change
import argparse
import os
import sys

import klayout.lay as lay

# Layers drawn, GDS layer and datatype; implants, markers and pin shapes are left out
SHOWN = {
    (31, 0),  # NWell
    (1, 0),   # Activ
    (5, 0),   # GatPoly
    (6, 0),   # Cont
    (8, 0),   # Metal1
    (10, 0),  # Metal2
    (30, 0),  # Metal3
    (50, 0),  # Metal4
    (67, 0),  # Metal5
    (36, 0),  # MIM
    (126, 0), # TopMetal1
    (128, 0), # PolyRes
}
LABELS = {(8, 25), (30, 25), (50, 25), (67, 25), (126, 25)}
WIDTH_PX = 640
MAX_BYTES = 150_000


def main():
    parser = argparse.ArgumentParser(description="draw a GDS into a small PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH_PX)
    args = parser.parse_args()

    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")

    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN or key in LABELS
        if key in LABELS:
            node.fill_color = 0x000000
            node.frame_color = 0x000000
        layer.next()

    box = view.active_cellview().cell.dbbox().enlarged(3.0, 3.0)
    height = max(1, round(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)

    size = os.path.getsize(args.png)
    print(f"{args.png}: {args.width} x {height} px, {size} bytes")
    if size > MAX_BYTES:
        print(f"layout_picture: {args.png} is over {MAX_BYTES} bytes", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
