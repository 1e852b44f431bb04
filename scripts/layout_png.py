# renders a drawn cell's GDS to a small PNG for the documents; KLayout's scripting has no Tcl
# usage: python3 scripts/layout_png.py CELL.gds OUT.png
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 740)
