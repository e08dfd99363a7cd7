"""Draws a PNG of the DAC layout from its GDS: klayout -zz -r layout/plot.py -rd gds=... -rd png=..."""
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)  # noqa: F821 (given with -rd)
view.max_hier()
# the layers that show the plan: wells, diffusion, poly, metals, MIM
colours = {
    (64, 20): 0xc0c0ff, (65, 20): 0x40c040, (66, 20): 0xd04040, (68, 20): 0x4060ff,
    (69, 20): 0xff40ff, (70, 20): 0x20c0c0, (71, 20): 0xb08000, (89, 44): 0x808080,
}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in colours
    if key in colours:
        props.fill_color = colours[key]
        props.frame_color = colours[key]
        props.dither_pattern = 0 if key == (64, 20) else 5
    view.set_layer_properties(it, props)
    it.next()
view.zoom_fit()
view.save_image(png, 1600, 620)  # noqa: F821
