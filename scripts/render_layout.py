# Layout picture for the datasheet
import os

import klayout.db as db
import klayout.lay as lay

gds = os.environ["GDS"]
png = os.environ["PNG"]
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# Load the cell with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Hide the marker layers that cover the drawing
for node in view.each_layer():
    if node.source_layer in (51, 63, 235):
        node.visible = False

view.save_image_with_options(png, 900, 600, 0, 0, 0, db.DBox(), False)
print(f"render_layout: {png} written")
