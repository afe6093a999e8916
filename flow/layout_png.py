# Draws the routed logic from a flow run folder into doc/logic_layout.png
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_COLOURS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
OUTPUT = os.path.join(ROOT, "doc", "logic_layout.png")
WIDTH = 1000
LIMIT = 300_000

# Routing on met2 to met5 only, because met1 rails and the cells fill every row at this scale
SHOWN = {(69, 20), (70, 20), (71, 20), (72, 20)}


def main(run):
    gds = os.path.join(run, "results", "sky130hd", "nave_tally", "base", "6_final.gds")
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: {gds} is missing; run make flow first")
    if not os.path.isfile(LAYER_COLOURS):
        sys.exit(f"layout_png: no layer colours in {LAYER_COLOURS}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_COLOURS)
    layout = view.cellview(0).layout()
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        properties.next()
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = int(WIDTH * box.height() / box.width())
    view.save_image(OUTPUT, WIDTH, height)
    size = os.path.getsize(OUTPUT)
    if size > LIMIT:
        sys.exit(f"layout_png: {OUTPUT} is {size} bytes, over {LIMIT}")
    print(f"{OUTPUT}: {size} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: layout_png.py RUN_FOLDER")
    main(sys.argv[1])
