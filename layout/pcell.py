# ==============================================================================
# pcell.py  writes one kit PCell to GDS, run by klayout -zz
# ==============================================================================
import json
import os

import pya

spec = json.loads(os.environ["PCELL_SPEC"])
layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell(spec["pcell"], "SG13_dev", spec["params"])
if variant is None:
    raise SystemExit(f"pcell.py: the kit has no PCell {spec['pcell']}")
top = layout.create_cell(spec["name"])
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)

# drawing layers only
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 0 or info.layer == 63:
        top.shapes(index).clear()

options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(spec["out"], options)
