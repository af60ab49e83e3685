# Draws the layout's picture for the README and the datasheet (docs/figures/bg_core_layout.png):
#   klayout -zz -r layout/bg_core_png.py [-rd gds=build/gds/bg_core.gds] [-rd png=...]
# The kit's layer colours; the HBT block on the left, the rhigh string on the right.
import os
import pya

GDS = globals().get("gds", "build/gds/bg_core.gds")
PNG = globals().get("png", "docs/figures/bg_core_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(GDS):
    raise SystemExit(f"bg_core_png.py: no layout at {GDS} (make layout)")
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 720, 560)
print(f"bg_core_png.py: {PNG}")
