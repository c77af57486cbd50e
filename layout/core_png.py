# The picture of the drawn core in the docs (docs/img/core_layout.png): KLayout in batch mode renders
# the GDS that layout/core.tcl writes, with the kit's layer colours, drawing layers and port names only.
#   klayout -zz -r layout/core_png.py -rd gds=build/layout/core.gds -rd lyp=<kit>/sky130A.lyp -rd png=OUT
# (`make layout-png`)
import pya

SHOWN = ("nwell", "diff", "tap", "poly", "li1", "licon1", "mcon", "met1", "via", "met2", "via2", "met3")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.2")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    layer, _, purpose = (lp.name or "").partition(".")
    purpose = purpose.split(" ")[0]
    lp.visible = layer in SHOWN and (purpose == "drawing" or (purpose == "label" and layer.startswith("met")))
    view.set_layer_properties(it, lp)
    it.next()
view.zoom_fit()
view.save_image(png, 1000, 760)
