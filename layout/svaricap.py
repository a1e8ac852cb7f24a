# ============================================================================
# svaricap.py   kit SVaricap cell for the core, written to GDS
# ============================================================================
# Magic's own SVaricap generator draws contacts on gate poly over Activ, so
# the core takes the kit's KLayout cell and reads it into Magic read-only.

import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/svaricap.gds"
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("SVaricap", "SG13_dev", {"w": "9.74u", "l": "0.8u", "Nx": 10})
if cell is None:
    sys.exit("svaricap.py: the kit's SG13_dev library has no SVaricap cell")
static = layout.convert_cell_to_static(cell.cell_index())
layout.delete_cell(cell.cell_index())
layout.rename_cell(static, "svaricap")
layout.write(out)
print(f"svaricap.py: wrote {out}")
