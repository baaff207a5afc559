import sys

import pya

gds, png = sys.argv[1], sys.argv[2]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# metal and via layers in the kit's gds numbers, drawn from the bottom up
shown = {(64, 20): "#b0b0b0", (68, 20): "#3050c0", (69, 20): "#c03070", (70, 20): "#30a050",
         (71, 20): "#e0a020", (72, 20): "#8040c0", (89, 44): "#40c0c0", (65, 20): "#808080",
         (66, 20): "#c06020", (64, 16): "#f0e0a0"}
properties = view.begin_layers()
while not properties.at_end():
    layer = properties.current()
    key = (layer.source_layer, layer.source_datatype)
    if key in shown:
        layer.visible = True
        layer.fill_color = int(shown[key][1:], 16)
        layer.frame_color = int(shown[key][1:], 16)
        layer.dither_pattern = 5
    else:
        layer.visible = False
    view.set_layer_properties(properties, layer)
    properties.next()

view.zoom_fit()
view.save_image(png, 900, 900)
