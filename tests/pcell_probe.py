import json
import sys

import pya


def fail(message):
    print(f"pcell_probe.py: {message}", file=sys.stderr)
    sys.exit(1)


def probe(cases_path, out_path):
    with open(cases_path) as handle:
        cases = json.load(handle)

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    if pya.Library.library_by_name("SG13_dev") is None:
        fail("library SG13_dev not found")

    results = []
    for number, case in enumerate(cases):
        cell = layout.create_cell(case["pcell"], "SG13_dev", case["parameters"])
        if cell is None:
            fail(f"no PCell {case['pcell']} in SG13_dev")

        # the instance is placed in a cell of its own, so that its shapes
        # come out in the frame of that cell
        top = layout.create_cell(f"probe{number}")
        trans = pya.DCplxTrans(1.0, float(case.get("rotation", 0)), bool(case.get("mirror", False)),
                               float(case.get("x", 0)), float(case.get("y", 0)))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))

        shapes = []
        texts = []
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            iterator = top.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                moved = iterator.dtrans()
                if shape.is_text():
                    position = moved * shape.dtext.position()
                    texts.append({"layer": info.layer, "datatype": info.datatype,
                                  "text": shape.text_string, "x": position.x, "y": position.y})
                else:
                    box = (moved * shape.dpolygon).bbox()
                    shapes.append({"layer": info.layer, "datatype": info.datatype,
                                   "box": [box.left, box.bottom, box.right, box.top],
                                   "rectangle": shape.is_box() or shape.polygon.is_box()})
                iterator.next()
        box = top.dbbox()
        results.append({"bbox": [box.left, box.bottom, box.right, box.top],
                        "shapes": shapes, "texts": texts})

    with open(out_path, "w") as handle:
        json.dump(results, handle)


# klayout -zz -r tests/pcell_probe.py -rd cases=CASES.json -rd out=SHAPES.json
probe(cases, out)
