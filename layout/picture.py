# Rigtap core: a PNG of build/layout/core.gds for the documentation.
# Run from the project root: klayout -zz -r layout/picture.py (writes doc/layout.png)
import pya

view = pya.LayoutView()
view.load_layout("build/layout/core.gds", 0)
view.max_hier()
colors = {(64, 20): 0xc0c0c0, (65, 20): 0x00a000, (65, 44): 0x60c060, (66, 20): 0xd02020,
          (67, 20): 0x8060c0, (68, 20): 0x3070ff, (69, 20): 0xe0a000, (70, 20): 0x00c0c0,
          (125, 44): 0x000000, (86, 20): 0xffa0a0}
it = view.begin_layers()
while not it.at_end():
    lp = it.current().dup()
    key = (lp.source_layer, lp.source_datatype)
    lp.visible = key in colors
    if key in colors:
        lp.fill_color = lp.frame_color = colors[key]
        lp.dither_pattern = 5 if key in ((68, 20), (69, 20), (70, 20)) else 2
    view.set_layer_properties(it, lp)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image("doc/layout.png", 900, 920)
