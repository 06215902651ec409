# Kit PCells that Magic's own generators do not draw cleanly, written as
# static cells for layout/mixer_core.tcl. KLayout runs its PCells only from
# Python, so this one step is not Tcl.
import os
import sys

import pya

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # registers the SG13_dev library

# CELLS
cells = [
    ("tail_npn", "npn13G2", {"Nx": 2}),
    ("load_res", "rppd", {"w": "10u", "l": "3.58u", "b": 0}),
    ("bias_res", "rppd", {"w": "1u", "l": "3.58u", "b": 0}),
    ("gm_res", "rppd", {"w": "2u", "l": "1.27u", "b": 0}),
    ("tail_res", "rppd", {"w": "4u", "l": "1.27u", "b": 0}),
]

layout = pya.Layout()
layout.dbu = 0.001
for name, device, parameters in cells:
    variant = layout.create_cell(device, "SG13_dev", parameters)
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)

layout.write(output)
