import sys

import klayout.lay as lay

SHOWN = {
    (64, 20): 0x9c9c9c, (64, 18): 0x6f6f9c, (65, 20): 0x3fbf3f, (65, 44): 0x2f8f2f, (66, 20): 0xd04040,
    (67, 20): 0xb060d0, (68, 20): 0x4080ff, (69, 20): 0xff80c0, (70, 20): 0x40c0c0, (89, 44): 0xf0a030,
    (71, 20): 0xe0e040, (79, 20): 0x804020,
}

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.max_hier()
view.clear_layers()

# met5 would hide everything under the shield, so it is left out with the cuts
for (layer, datatype), colour in SHOWN.items():
    props = lay.LayerProperties()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 2
    props.transparent = False
    view.insert_layer(view.end_layers(), props)

view.zoom_fit()
view.save_image(target, 900, 900)
