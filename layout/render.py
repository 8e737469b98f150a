# Layout picture

import os

import pya

# Draw the whole hierarchy with the kit's layer colours
# KLayout's -rd options define gds and png.
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# Save a small colour image
view.save_image_with_options(png, 1000, 700, 0, 0, 0, pya.DBox(), False)
print(f"wrote {png}")
