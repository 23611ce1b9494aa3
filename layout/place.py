import json
import os
import sys

import pya

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
PIN = 2
TEXT = 25


def layer(layout, name, purpose=0):
    number, _ = LAYERS[name]
    return layout.layer(number, purpose)


def place(plan_path, gds_path):
    with open(plan_path) as handle:
        plan = json.load(handle)

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(plan["cell"])

    for item in plan["instances"]:
        library = pya.Library.library_by_name(item["library"])
        if library is None:
            raise SystemExit(f"place.py: library {item['library']} not found")
        cell = layout.create_cell(item["pcell"], item["library"], item["parameters"])
        if cell is None:
            raise SystemExit(f"place.py: no PCell {item['pcell']} in {item['library']}")
        rotation = int(item.get("rotation", 0)) // 90
        mirror = bool(item.get("mirror", False))
        trans = pya.DCplxTrans(1.0, 90.0 * rotation, mirror, item["x"], item["y"])
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    for item in plan["rects"]:
        top.shapes(layer(layout, item["layer"])).insert(pya.DBox(*item["box"]))

    # pin shape and text label on the same metal, in the top cell
    for item in plan["labels"]:
        box = pya.DBox(*item["box"])
        top.shapes(layer(layout, item["layer"])).insert(box)
        top.shapes(layer(layout, item["layer"], PIN)).insert(box)
        text = pya.DText(item["text"], pya.DTrans(box.center().x, box.center().y))
        top.shapes(layer(layout, item["layer"], TEXT)).insert(text)

    os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
    partial = gds_path + ".partial.gds"
    layout.write(partial)
    os.replace(partial, gds_path)


# klayout -zz -r layout/place.py -rd plan=PLAN.json -rd gds=OUT.gds
place(plan, gds)
