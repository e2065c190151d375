#------------------------------------------------------------------------------
# plot.py            picture of the drawn VDTA for the datasheet
#------------------------------------------------------------------------------
import os

import pya

ROOT    = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
LAYOUT  = os.path.join(ROOT, "build", "gds", "vdta.gds")
PICTURE = os.path.join(ROOT, "doc", "layout.png")
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                       "tech", "sg13g2.lyp")
WIDTH   = 600

# markers and text that only clutter a small picture
HIDDEN = {(51, 0), (52, 0), (63, 0), (40, 0), (128, 0), (111, 0), (44, 0), (14, 0), (7, 0)}

if not os.path.exists(LAYOUT):
    # klayout exits with 0 on SystemExit, so the script raises instead
    raise FileNotFoundError("plot: %s is missing, run make layout first" % os.path.relpath(LAYOUT))

view = pya.LayoutView()
view.load_layout(LAYOUT, True)
view.load_layer_props(COLOURS)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in HIDDEN:
        node.visible = False
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

frame = view.active_cellview().cell.bbox()
height = round(WIDTH * frame.height() / frame.width())
view.save_image(PICTURE, WIDTH, height)
print("plot: wrote %s, %d x %d pixels" % (os.path.relpath(PICTURE), WIDTH, height))
