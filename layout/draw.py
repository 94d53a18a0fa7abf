# make layout: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py
# LAYOUT_CELLS="clair_caps clair_trim" draws only those cells.
import importlib
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))

from sheet import picture

CELLS = ["clair_bias", "clair_pseudo", "clair_ota", "clair_caps", "clair_trim", "clair_divider"]

chosen = os.environ.get("LAYOUT_CELLS", "").split() or CELLS
unknown = sorted(set(chosen) - set(CELLS))
if unknown:
    raise RuntimeError(f"no drawing for {', '.join(unknown)}")
for cell in chosen:
    path = importlib.import_module(cell).draw()
    picture(path, cell)
