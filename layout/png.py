# halver core picture

import os

import pya

GDS = "build/gds/core.gds"
PNG = "doc/core_layout.png"
LAYER_PROPERTIES = os.environ["PDK_ROOT"] + "/sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Draw the core with the PDK's layer colours, devices shown flat
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Save it with the name of this script as its generator
image = view.get_image(1200, 640)
image.setText("Software", "layout/png.py (KLayout)")
image.setText("Source", GDS)
image.save(PNG, "PNG")
print(f"png: wrote {PNG}")
