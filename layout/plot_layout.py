#!/usr/bin/env python3
# ============================================================================
# plot_layout.py   writes the core's layout as a PNG for the notes
# ============================================================================

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vco_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/vco_core_layout.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.isfile(gds):
    sys.exit(f"plot_layout.py: no layout {gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
if os.path.isfile(layers):
    view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 640)
print(f"plot_layout.py: wrote {png}")
