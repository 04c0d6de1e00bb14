# Renders a drawn cell to a PNG for the README and the datasheet, in KLayout batch mode:
#   klayout -zz -r layout/layout_png.py -rd cell=CELL -rd gds=GDS -rd lyp=LYP -rd png=PNG
import sys

import pya

WIDTH = 900
HEIGHT = 700

# LAYERS SHOWN
# diffusion, tap, poly, poly resistor, contacts, li1, met1 to met4 with their vias, labels
SHOWN = {(65, 20), (65, 44), (66, 20), (66, 13), (86, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20),
         (67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.load_layer_props(lyp)

layout = view.cellview(0).layout()
if layout.top_cell() is None or layout.top_cell().name != cell:
    sys.exit("no " + cell + " top cell in " + gds)

# hide what is not in the list, so the devices and wires stay readable
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if node.has_children():
        iterator.next()
        continue
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    iterator.next()

view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
