# Picture of a drawn cell

# Run by KLayout: klayout -zz -r scripts/plot_layout.py -rd gds=FILE -rd png=FILE [-rd width=800]
import os
import sys

import pya

gds = globals().get("gds")
png = globals().get("png")
width = int(globals().get("width", "800"))
if not gds or not png:
    print("plot_layout: error: give -rd gds=FILE -rd png=FILE")
    sys.exit(1)
if not os.path.isfile(gds):
    print(f"plot_layout: error: {gds}: no such file")
    sys.exit(1)

# view with the kit's layer colours
print(f"plot_layout: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
else:
    print(f"plot_layout: {properties} not found, default colours")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# picture at the cell's aspect ratio, with a small margin
box = view.active_cellview().layout().top_cell().dbbox()
margin = 0.02 * max(box.width(), box.height())
box = box.enlarged(margin, margin)
height = max(int(width * box.height() / max(box.width(), 1e-9)), 100)
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"plot_layout: wrote {png}, {width} x {height} pixels, cell {box.width():.1f} x {box.height():.1f} um")
