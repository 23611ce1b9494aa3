import os
import sys

import pya


def fail(message):
    print(f"picture.py: {message}", file=sys.stderr)
    sys.exit(1)


# metals and the MIM from Metal1 up; the layers below them would hide the wiring
SHOWN = {
    "Activ": (1, 0), "GatPoly": (5, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "MIM": (36, 0), "TopMetal1": (126, 0),
}


def picture(gds_path, png_path, width):
    if not os.path.exists(gds_path):
        fail(f"no GDS {gds_path}")
    view = pya.LayoutView()
    view.load_layout(gds_path, True)
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if not os.path.exists(lyp):
        fail(f"no layer properties {lyp}")
    view.load_layer_props(lyp)
    view.max_hier()
    shown = set(SHOWN.values())
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        iterator.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = view.cellview(0).cell.dbbox()
    height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
    os.makedirs(os.path.dirname(png_path) or ".", exist_ok=True)
    view.save_image(png_path, width, height)
    if layout is None or not os.path.exists(png_path):
        fail(f"no picture written to {png_path}")


# klayout -zz -r layout/picture.py -rd gds=IN.gds -rd png=OUT.png [-rd width=PIXELS]
picture(gds, png, int(globals().get("width", "2400")))
