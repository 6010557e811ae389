"""Layout script checks"""

import os
import subprocess

from support import ROOT


def test_cells_draw_side_by_side(tmp_path):
    # The sign-off builds each planted fault in its own copy at the same time, so the
    # cell script must not share temporary files with another run of itself.
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE does not name a Python with the klayout module"

    # start eight drawings at once
    runs = []
    for index in range(8):
        out = tmp_path / f"run{index}"
        out.mkdir()
        process = subprocess.Popen(
            [python, str(ROOT / "layout" / "npn.py"), str(out)],
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
        )
        runs.append((out, process))

    # check each exit and cell
    for out, process in runs:
        output, _ = process.communicate(timeout=120)
        print(f"{out.name}: exit {process.returncode}")
        assert process.returncode == 0, output
        for nx in (1, 8):
            assert (out / f"npn13G2_{nx}.gds").stat().st_size > 0
