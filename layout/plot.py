import os

import klayout.lay as lay

GDS = "build/gds/lna.gds"
PNG = "doc/plots/lna_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# contacts and vias: Cont, Via1 to Via4, TopVia1, TopVia2, Vmim
CUT_LAYERS = {6, 19, 29, 49, 66, 125, 133, 129}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the via fields fill most plates and make the picture large, so they are left out
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if properties.source_layer in CUT_LAYERS:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()
view.zoom_fit()

os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 720, 680)
print(f"wrote {PNG}")
