# Renders a cell's GDS to a small PNG for the design notes:
# klayout -zz -r doc/layout_picture.py -rd gds=build/gds/CELL.gds -rd png=doc/CELL_layout.png [-rd width=800]
import pya

# sky130 layers worth seeing, drawn bottom up: (layer, datatype, colour)
LAYERS = [
    (64, 20, 0x9ec7e8),   # nwell
    (65, 20, 0x4caf50),   # diff
    (65, 44, 0x2e7d32),   # tap
    (66, 20, 0xd32f2f),   # poly
    (67, 20, 0x8e8e8e),   # li1
    (68, 20, 0x1e4fd0),   # met1
    (69, 20, 0xc239b3),   # met2
    (70, 20, 0x00a0a0),   # met3
    (89, 44, 0xff9800),   # capm
    (71, 20, 0x7b5e00),   # met4
]

width = int(globals().get("width", "800"))
view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for layer, datatype, colour in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1
    node.transparent = False
    view.insert_layer(view.end_layers(), node)
view.max_hier()
box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
height = max(1, round(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
