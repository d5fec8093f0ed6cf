# ----------------------------------------------------------------------------
# render_layout.py  PNG of each drawn cell from its built GDS
# ----------------------------------------------------------------------------
# Generated images: doc/img/chop_in.png and doc/img/gain_stage.png are written
# by this script from build/layout/*.gds (make layout-images).

import os
import sys

import klayout.lay as lay

# layer, datatype: colour
COLOURS = {
    (64, 20): 0xccccff,   # nwell
    (65, 20): 0x00aa00,   # diffusion
    (66, 20): 0xff0000,   # poly
    (67, 20): 0x9999ff,   # li
    (68, 20): 0x0000ff,   # metal1
    (69, 20): 0xff00ff,   # metal2
    (70, 20): 0x00cccc,   # metal3
    (71, 20): 0xaa5500,   # metal4
    (89, 44): 0x555555,   # MIM
}


def render(gds, png, height):
    # Very wide cells are drawn at a fixed width instead.
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in COLOURS
        if properties.visible:
            properties.fill_color = COLOURS[key]
            properties.frame_color = COLOURS[key]
            properties.dither_pattern = 1 if key[0] >= 67 else 0
        view.set_layer_properties(layer, properties)
        layer.next()
    box = view.cellview(0).layout().top_cell().dbbox()
    width = int(height * box.width() / box.height())
    if width > 900:
        width, height = 900, max(200, int(900 * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    for cell in sys.argv[1:]:
        render(os.path.join(root, "build", "layout", f"{cell}.gds"),
               os.path.join(root, "doc", "img", f"{cell}.png"), 600)
