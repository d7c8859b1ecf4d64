# Comparator layout picture

import os
import sys

import pya

source = os.environ.get("GDS", "build/layout/comparator.gds")
target = os.environ.get("PNG", "doc/comparator_layout.png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                      "sg13g2.lyp")

# Check the inputs first, since LayoutView draws an empty picture from a missing file
for path in (source, layers):
    if not os.path.isfile(path):
        print(f"snapshot: {path} is missing", file=sys.stderr)
        sys.exit(1)

# Draw every layer of the kit's palette but the text layers
view = pya.LayoutView()
view.load_layout(source, False)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Write a small picture for the docs, 1000 pixels tall at the core's own aspect ratio
extent = view.active_cellview().cell.dbbox()
width = max(200, round(1000 * extent.width() / extent.height()))
view.save_image(target, width, 1000)
print(f"snapshot: {source} drawn to {target}, {os.path.getsize(target)} bytes")
