# npn13G2 cells for the core
import os
import shutil
import sys
import tempfile

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.append(kit)
sys.path.append(os.path.join(kit, "pycell4klayout-api", "source", "python"))

# The kit's PCell library writes its preprocessed modules under fixed names in the
# temporary folder and deletes them after import, so two drawings at once race.
# Give it a folder of its own.
private = tempfile.mkdtemp(prefix="npn-")
tempfile.tempdir = private
try:
    import sg13g2_pycell_lib  # noqa: E402,F401
finally:
    tempfile.tempdir = None
    shutil.rmtree(private, ignore_errors=True)

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    sys.exit("error: the SG13_dev library did not load")

# one PCell at a time, each into its own file
for nx in (1, 8):
    name = f"npn13G2_{nx}"
    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    if variant is None:
        sys.exit(f"error: SG13_dev drew no npn13G2 with Nx {nx}")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    path = os.path.join(out, name + ".gds")
    layout.write(path)
    box = top.dbbox()
    print(f"wrote {path}, {box.width():.2f} by {box.height():.2f} um")
