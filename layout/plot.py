import os

import klayout.lay as lay

GDS = "build/gds/lna.gds"
PNG = "doc/plots/lna_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 720, 800)
print(f"wrote {PNG}")
