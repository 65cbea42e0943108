# Kit device cells

import json
import os
import sys

import klayout.db as db

# load the kit's PCell library
KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KLAYOUT, "python"))
sys.path.insert(0, os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))
import pya  # noqa: F401,E402
import sg13g2_pycell_lib  # noqa: F401,E402

request, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.dbu = 0.001
scratch = db.Layout()
scratch.dbu = 0.001

# draw each variant alone and keep it as a flat static cell
for name, pcell, params in json.load(open(request)):
    print(f"pcell {name}: {pcell} {params}", flush=True)
    variant = scratch.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.exit(f"no PCell {pcell} in SG13_dev")
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    cell.flatten(True)

layout.write(target)
print(f"wrote {target} with {layout.cells()} cells")
