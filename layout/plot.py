# Picture of the drawn core for the docs: klayout -zz -r layout/plot.py -rd gds=FILE [-rd png=FILE]
import os
import pya

png = globals().get("png") or "doc/layout_core.png"
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# the layers a reader needs to see the floorplan: wells, diffusion, poly, metals, MIM
shown = {(31, 0), (1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (36, 0), (126, 0), (134, 0), (26, 0)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(kit)
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layers, props)
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = 900
view.save_image(png, int(round(height * box.width() / box.height())), height)
print(f"wrote {png}")
