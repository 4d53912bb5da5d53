# ----------------------------------------------------------------------------
# plot_layout.py   PNG view of a drawn GDS with the PDK colours
# ----------------------------------------------------------------------------
import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=800)
args = parser.parse_args()

properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(args.gds)
view.load_layer_props(properties)
view.max_hier()
view.set_config("grid-visible", "false")

# margin of 2 um around the cell, height from its aspect ratio
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
height = round(args.width * box.height() / box.width())
view.save_image(args.png, args.width, height)
