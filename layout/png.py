# Generates doc/cmult_layout.png from build/gds/cmult.gds: klayout -zz -r layout/png.py
import klayout.lay as lay

COLOURS = {  # GDS layer: colour
    (64, 20): 0xd7ecd9,  # nwell
    (65, 20): 0x43a047,  # diffusion
    (66, 20): 0xe53935,  # poly
    (67, 20): 0x8e24aa,  # li
    (68, 20): 0x1e88e5,  # metal1
    (69, 20): 0xfb8c00,  # metal2
    (70, 20): 0x00acc1,  # metal3
    (71, 20): 0x6d4c41,  # metal4
    (89, 44): 0xfdd835,  # capm
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout("build/gds/cmult.gds", True)
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    shown = layers.current().dup()
    colour = COLOURS.get((shown.source_layer, shown.source_datatype))
    shown.visible = colour is not None
    if colour is not None:
        shown.fill_color = shown.frame_color = colour
        shown.dither_pattern = 5
    view.set_layer_properties(layers, shown)
    layers.next()
view.zoom_fit()
view.save_image("doc/cmult_layout.png", 900, 720)
