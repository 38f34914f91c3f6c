#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/comparator_layout.png"

# layer, datatype, colour; drawn bottom to top
LAYERS = [(31, 0, 0xc8e6c8), (1, 0, 0x2e9e2e), (5, 0, 0xd02020), (8, 0, 0x2040d0),
          (10, 0, 0xd0a000), (30, 0, 0x8030c0), (50, 0, 0x00a0a0), (67, 0, 0x909090),
          (36, 0, 0xe07030), (126, 0, 0xb05050), (134, 0, 0x505090)]

view = lay.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
for layer, datatype, colour in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = "%d/%d@1" % (layer, datatype)
    node.fill_color = node.frame_color = 0xff000000 | colour
    node.dither_pattern = 1 if layer in (126, 134) else 5
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image_with_options(png, 820, 720, 0, 0, 0, view.box(), False)
