# ------------------------------------------------------------------------------------------------------------
# detector.py   Layout of the detector and its input buffers
# ------------------------------------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KLAYOUT, os.path.join(KLAYOUT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

OUT = "build/layout/detector.gds"

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("detector")


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})


def place(cell, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


place(pcell("npn13G2", Nx=1), 0, 0)
place(pcell("nmos", w="8u", l="0.5u", ng="8"), 10, 0)
place(pcell("rsil", w="1u", l="53.3u"), 25, 0)
place(pcell("cmim", w="11.5u", l="11.5u"), 30, 0)
place(pcell("ptap1", w="1u", l="1u"), 0, 8)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
