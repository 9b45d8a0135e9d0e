import os
import sys

import klayout.lay as lay

gds = os.environ.get("GDS", "build/layout/sb_core.gds")
png = os.environ.get("PNG", "doc/sb_core.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

if not os.path.exists(gds):
    sys.exit(f"{gds} is missing: run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 1000)
print(f"wrote {png}")
