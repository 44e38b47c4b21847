"""Finishes `make layout`: removes the chip-level LOWTAPDENSITY marker (81/14) that Magic's GDS
style adds to any top cell over 500 um, since db_bridge is a block and not a chip (the marker
would relax the latch-up tap distance inside it), and renders the picture layout/db_bridge.png
with the kit's KLayout layer colours (generated; committed with this script).
Usage: python3 layout/finish.py GDS PNG"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(gds)
marker = layout.find_layer(81, 14)
if marker is not None:
    for cell in layout.each_cell():
        cell.shapes(marker).clear()
    layout.write(gds)
view = lay.LayoutView()
view.load_layout(gds, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
print(f"wrote {png}")
