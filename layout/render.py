import sys

import pya

gds, png = sys.argv[1], sys.argv[2]
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()

# routing layers above metal2 hide the devices, so they are drawn faint
faint = {"69/20", "70/20", "71/20", "72/20", "68/44", "69/44", "70/44", "71/44"}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if "%d/%d" % (props.source_layer, props.source_datatype) in faint:
        props.transparent = True
        props.dither_pattern = 1
        view.set_layer_properties(it, props)
    it.next()

view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 700, 1400)
