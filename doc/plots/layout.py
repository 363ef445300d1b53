#!/usr/bin/env python3
# Picture of the drawn beta stage: $PYTHON_EXE doc/plots/layout.py [GDS [PNG]]
# KLayout in batch, with the kit's layer colours; make layout writes the GDS.
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bl_beta.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/bl_beta_layout.png"
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(gds):
    sys.exit(f"layout.py: no layout {gds}; run make layout")

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
cell = view.cellview(0).layout().top_cell()
view.zoom_box(cell.dbbox().enlarged(2.0, 2.0))
view.save_image(png, 880, 790)
print(f"{png}: {os.path.getsize(png)} bytes")
