# Picture of the drawn pixel for doc/pixel_layout.png
import os

import klayout.lay as lay

source = os.environ.get("PIXEL_GDS", "build/gds/pixel.gds")
target = os.environ.get("PIXEL_PNG", "doc/pixel_layout.png")
width = int(os.environ.get("PIXEL_PNG_WIDTH", "1400"))
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(source)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# write the picture
cell = view.active_cellview().cell
box = cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image(target, width, height)
print("wrote %s (%d x %d) from %s" % (target, width, height, source))
