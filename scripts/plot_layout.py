#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py      PNG of a GDS with the kit's layer colours
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"plot_layout.py: no layout {gds}")

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 1000)
print(f"plot_layout.py: wrote {png}")
