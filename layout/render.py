# Layout picture

import pya

# Draw every level with the kit's layer colours on white
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Save at the asked size
view.save_image(png, int(width), int(height))
print("render: wrote " + png)
