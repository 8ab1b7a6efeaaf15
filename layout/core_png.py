# core_png: draws doc/core_layout.png from the built GDS with the kit's layer colours
# klayout -zz -rd gds=build/layout/core.gds -rd png=doc/core_layout.png -r layout/core_png.py
import os

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, 1000, 560)
