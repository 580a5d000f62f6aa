# Layout picture

import pya

# Draw every level with the kit's layer colours on white
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# Fit the whole cell, or the window given as x1 and x2 in um
try:
    view.zoom_box(pya.DBox(float(x1), -2.0, float(x2), 35.0))
except NameError:
    view.zoom_fit()

# Save at the asked size
view.save_image(png, int(width), int(height))
print("render: wrote " + png)
