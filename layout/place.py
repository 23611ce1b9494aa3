import json
import os
import sys

import pya


# KLayout ends with status 0 and prints nothing on SystemExit with a message,
# so the message goes to stderr and the exit status is given as a number
def fail(message):
    print(f"place.py: {message}", file=sys.stderr)
    sys.exit(1)


def fields(item, required, optional, where):
    missing = [key for key in required if key not in item]
    unknown = [key for key in item if key not in required and key not in optional]
    if missing or unknown:
        fail(f"{where}: missing {missing}, unknown {unknown}")


def layer(layout, table, purposes, name, purpose="drawing", where=""):
    if name not in table:
        fail(f"{where}: unknown layer {name}")
    number, datatype = table[name]
    return layout.layer(number, datatype if purpose == "drawing" else purposes[purpose])


def transformation(item, where):
    rotation = item.get("rotation", 0)
    if not isinstance(rotation, int) or rotation % 90 != 0:
        fail(f"{where}: rotation {rotation} is not a multiple of 90 degrees")
    return pya.DCplxTrans(1.0, float(rotation), bool(item.get("mirror", False)), item["x"], item["y"])


def pcell(layout, item, where):
    library = pya.Library.library_by_name(item["library"])
    if library is None:
        fail(f"{where}: library {item['library']} not found")
    declaration = library.layout().pcell_declaration(item["pcell"])
    if declaration is None:
        fail(f"{where}: no PCell {item['pcell']} in {item['library']}")
    known = [parameter.name for parameter in declaration.get_parameters()]
    for name in item["parameters"]:
        if name not in known:
            fail(f"{where}: PCell {item['pcell']} has no parameter {name}")
    return layout.create_cell(item["pcell"], item["library"], item["parameters"])


# cells that the top cell reaches, each after every cell it holds
def order(cells, top):
    done = []
    path = []

    def visit(name):
        if name in path:
            fail(f"cell {name} holds itself through {' > '.join(path)}")
        if name in done:
            return
        path.append(name)
        for item in cells[name]["instances"]:
            if "cell" in item:
                if item["cell"] not in cells:
                    fail(f"cell {name}: instance {item.get('name')} of unknown cell {item['cell']}")
                visit(item["cell"])
        path.pop()
        done.append(name)

    visit(top)
    unused = [name for name in cells if name not in done]
    if unused:
        fail(f"cells {unused} are not reached from the top cell {top}")
    return done


def place(plan_path, gds_path):
    with open(plan_path) as handle:
        plan = json.load(handle)
    fields(plan, ["top", "layers", "purposes", "cells"], [], "plan")
    table = plan["layers"]
    purposes = plan["purposes"]

    cells = {}
    for item in plan["cells"]:
        fields(item, ["name", "instances", "rects", "labels"], [], "cell")
        if item["name"] in cells:
            fail(f"cell {item['name']} is given twice")
        cells[item["name"]] = item
    if plan["top"] not in cells:
        fail(f"no top cell {plan['top']}")

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    made = {}

    for name in order(cells, plan["top"]):
        cell = layout.create_cell(name)
        made[name] = cell
        for item in cells[name]["instances"]:
            where = f"cell {name}, instance {item.get('name')}"
            if "cell" in item:
                fields(item, ["name", "cell", "x", "y"], ["rotation", "mirror"], where)
                child = made[item["cell"]]
            else:
                fields(item, ["name", "library", "pcell", "parameters", "x", "y"], ["rotation", "mirror"], where)
                child = pcell(layout, item, where)
            cell.insert(pya.DCellInstArray(child.cell_index(), transformation(item, where)))

        for item in cells[name]["rects"]:
            fields(item, ["layer", "box"], [], f"cell {name}, rect")
            cell.shapes(layer(layout, table, purposes, item["layer"], where=f"cell {name}")).insert(pya.DBox(*item["box"]))

        # pin shape and text label on the same metal
        for item in cells[name]["labels"]:
            fields(item, ["layer", "text", "box"], [], f"cell {name}, label")
            where = f"cell {name}, label {item['text']}"
            box = pya.DBox(*item["box"])
            cell.shapes(layer(layout, table, purposes, item["layer"], where=where)).insert(box)
            cell.shapes(layer(layout, table, purposes, item["layer"], "pin", where)).insert(box)
            text = pya.DText(item["text"], pya.DTrans(box.center().x, box.center().y))
            cell.shapes(layer(layout, table, purposes, item["layer"], "text", where)).insert(text)

    os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
    partial = gds_path + ".partial.gds"
    layout.write(partial)
    os.replace(partial, gds_path)


# klayout -zz -r layout/place.py -rd plan=PLAN.json -rd gds=OUT.gds
place(plan, gds)
