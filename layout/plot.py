# Wilrot core layout picture

import pya

gds = globals().get("gds", "build/layout/wilrot_core.gds")
png = globals().get("png", "doc/layout.png")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
colours = {(64, 20): 0xc0c0c0, (65, 20): 0x00a000, (66, 20): 0xd00000, (68, 20): 0x3050ff,
           (69, 20): 0xd000d0, (70, 20): 0x00b0b0, (71, 20): 0xe08000, (89, 44): 0x804000}
layout = view.active_cellview().layout()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    key = (info.layer, info.datatype) if info else None
    if key in colours:
        node.fill_color = node.frame_color = colours[key]
        node.dither_pattern = 5
        node.visible = True
    else:
        node.visible = False
    view.set_layer_properties(it, node)
    it.next()
view.zoom_fit()
view.save_image(png, 1200, 640)
