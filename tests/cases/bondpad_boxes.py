# Bond pad boxes
# Run with klayout -zz -rd params=JSON -r; prints each drawn layer's box of the kit's bondpad PCell.
import json

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("no SG13_dev library; set KLAYOUT_PATH to the kit's klayout folder")
cell = layout.create_cell("bondpad", "SG13_dev", json.loads(params))
if cell is None:
    raise RuntimeError("the bondpad PCell was not drawn")
for index in layout.layer_indexes():
    box = cell.bbox_per_layer(index)
    if not box.empty():
        info = layout.get_info(index)
        print(f"box {info.layer}/{info.datatype} {box.left} {box.bottom} {box.right} {box.top}")
