# Routed sequencer as a small PNG: klayout -zz -r flow/png.py -rd gds=FILE -rd png=FILE
import pya

# Routing layers of sky130
LAYERS = [
    ("met1", 68, 20, "#3060d0"),
    ("met2", 69, 20, "#d04040"),
    ("met3", 70, 20, "#30a050"),
    ("met4", 71, 20, "#c08020"),
    ("met5", 72, 20, "#8040a0"),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for name, layer, datatype, color in LAYERS:
    props = pya.LayerPropertiesNode()
    props.name = name
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = 0
    props.width = 0
    view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
view.zoom_fit()
view.save_image(png, 640, 640)
