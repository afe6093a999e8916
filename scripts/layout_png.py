# Writes the layout PNGs: build/gds/NAME.gds to doc/NAME_layout.png, for each NAME given
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_COLOURS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1600

# drawing layers only: wells, diffusion, poly, contacts, metals up to met3 and the MIM plate
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
         (69, 44), (70, 20), (89, 44)}


def render(name):
    gds = os.path.join(ROOT, "build", "gds", name + ".gds")
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.isfile(LAYER_COLOURS):
        view.load_layer_props(LAYER_COLOURS)
    layout = view.cellview(0).layout()
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        properties.next()
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = int(WIDTH * box.height() / box.width())
    output = os.path.join(ROOT, "doc", name + "_layout.png")
    view.save_image(output, WIDTH, height)
    print(f"{output}: {os.path.getsize(output)} bytes")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: layout_png.py NAME ...")
    for name in sys.argv[1:]:
        render(name)
