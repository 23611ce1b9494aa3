import json

import pya


def probe(gds_path, out_path):
    layout = pya.Layout()
    layout.read(gds_path)
    cells = {}
    for cell in layout.each_cell():
        instances = []
        for instance in cell.each_inst():
            trans = instance.dcplx_trans
            instances.append({"cell": layout.cell(instance.cell_index).name,
                              "x": trans.disp.x, "y": trans.disp.y,
                              "rotation": trans.angle, "mirror": trans.is_mirror()})
        shapes = []
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                item = {"layer": info.layer, "datatype": info.datatype}
                if shape.is_text():
                    item["text"] = shape.text_string
                else:
                    box = shape.dbbox()
                    item["box"] = [box.left, box.bottom, box.right, box.top]
                shapes.append(item)
        cells[cell.name] = {"instances": instances, "shapes": shapes}
    tops = [cell.name for cell in layout.top_cells()]
    with open(out_path, "w") as handle:
        json.dump({"tops": tops, "cells": cells}, handle)


# klayout -zz -r tests/gds_probe.py -rd gds=IN.gds -rd out=CELLS.json
probe(gds, out)
