#!/usr/bin/env python3
# ==============================================================================
# routed_png.py  Picture of the routed sequencer for the docs
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK_ROOT   = os.environ.get("PDK_ROOT", "/opt/pdk")
PROPERTIES = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH      = 760
MARGIN_UM  = 2.0

# Drawn layers as GDS layer/datatype: diffusion, poly, li1, met1 to met5
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main():
    if len(sys.argv) != 3:
        print("usage: routed_png.py FINAL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        print(f"routed_png: no layout at {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    for key, value in (("background-color", "#ffffff"),
                       ("grid-visible", "false"),
                       ("text-visible", "false")):
        view.set_config(key, value)

    entry = view.begin_layers()
    while not entry.at_end():
        layer = entry.current()
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
        view.set_layer_properties(entry, layer)
        entry.next()

    box = view.cellview(0).cell.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    view.zoom_box(db.DBox(box))
    height = int(WIDTH * box.height() / box.width()) + 1
    view.save_image(png, WIDTH, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
