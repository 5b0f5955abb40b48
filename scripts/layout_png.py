# Picture of the stretcher core's layout, for doc/stretcher_layout.png:
#   klayout -zz -r scripts/layout_png.py [-rd gds=build/layout/mintra_stretcher.gds] [-rd png=doc/stretcher_layout.png]
# The kit's layer colours; implants and markers are hidden so that devices and wiring show.
import os
import pya

gds = globals().get("gds", "build/layout/mintra_stretcher.gds")
png = globals().get("png", "doc/stretcher_layout.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
shown = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (70, 44), (71, 20), (89, 44), (64, 16), (65, 44), (81, 23)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    it.next()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, 900, round(900 * box.height() / box.width()))
print(f"wrote {png}")
