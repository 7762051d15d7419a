# Core layout picture

# Usage: $PYTHON_EXE scripts/layout_view.py GDS PNG
# Draws the core's GDS with the kit's layer colours, 1000 pixels wide, for the README.
import os
import sys
import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_view.py GDS PNG")
source, target = sys.argv[1:]
if not os.path.isfile(source):
    sys.exit(f"layout_view: no GDS {source}")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    sys.exit(f"layout_view: no layer properties {properties}")

# Load the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(source)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Write the picture
box = view.active_cellview().cell.dbbox()
width = 1000
height = int(width * box.height() / box.width())
view.save_image(target, width, height)
print(f"layout_view: wrote {target} ({width} x {height}) from {source}")
