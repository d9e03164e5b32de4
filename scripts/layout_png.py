# ============================================================================
# layout_png.py             small PNG of a drawn cell
# ============================================================================
# Run by KLayout: klayout -zz -r scripts/layout_png.py -rd gds=IN -rd png=OUT

import os

import pya

WIDTH = 1200
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# wells, devices, metals and MIM plates; implants and cuts would hide the devices
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44), (125, 44)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(LYP)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    info = view.cellview(node.cellview()).layout().get_info(node.layer_index()) \
        if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    layers.next()

box = view.cellview(0).cell.dbbox().enlarged(2, 2)
height = int(WIDTH * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, WIDTH, height)
