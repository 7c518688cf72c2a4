# Layout picture of power_core

# Run with: klayout -zz -r scripts/layout_png.py -rd gds=IN.gds -rd png=OUT.png [-rd size=900]
# The kit's layer properties come from KLAYOUT_PATH or PDK_ROOT.

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds", "build/layout/power_core.gds")
png = globals().get("png", "doc/power_core.png")
size = int(globals().get("size", "900"))

# Find the kit's layer colours
candidates = []
for folder in os.environ.get("KLAYOUT_PATH", "").split(":"):
    if folder:
        candidates.append(os.path.join(folder, "tech", "sg13g2.lyp"))
pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
candidates.append(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
properties = next((path for path in candidates if os.path.isfile(path)), None)
if properties is None:
    sys.exit("layout_png: sg13g2.lyp not found under KLAYOUT_PATH or PDK_ROOT")

print(f"layout_png: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# Hide fill, text and marker layers that only clutter a small picture
hidden = ("text", "pin", "fill", "nofill", "boundary", "filler", "noqrc", "dfpad", "label")
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    name = (node.name or "").lower()
    if any(word in name for word in hidden):
        node.visible = False
        view.set_layer_properties(iterator, node)
    iterator.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Keep the aspect ratio of the cell
box = view.active_cellview().cell.dbbox()
width = size
height = max(1, int(size * box.height() / box.width())) if box.width() > 0 else size
os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, width, height)
print(f"layout_png: wrote {png} ({width} x {height} px, {os.path.getsize(png)} bytes)")
