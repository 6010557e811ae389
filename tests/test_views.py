"""Touchstone view tests"""

import shutil

import numpy as np
import pytest
from support import CASES, ROOT

from nunap import PostError
from nunap.touchstone import read_touchstone
from nunap.views import LIMITS, header, missed_rows, read_core, read_corners, sim_command, write_view

PAD = CASES / "attenuator_pad.s2p"


def test_corners_from_limits():
    corners = read_corners(ROOT / LIMITS)
    print(f"corners {' '.join(corner['name'] for corner in corners)}")

    assert [corner["name"] for corner in corners][0] == "tt"
    assert len(corners) == 5
    assert {corner["temp"] for corner in corners} == {27, -40, 85}


def test_view_keeps_data(tmp_path):
    run = tmp_path / "runs" / "high_tt"
    (run / "spec" / "sp_high" / "tt").mkdir(parents=True)
    shutil.copy(PAD, run / "spec" / "sp_high" / "tt" / "sp.s2p")
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
    core = {"name": "core", "layout": "build/layout/core.gds", "parasitics": "c"}
    command = sim_command("high", corner, "build/views/runs")
    print("pad file copied as a high-range view at tt")

    target = write_view(run, tmp_path / "nunap_high_tt.s2p", header("high", corner, core, command))
    lines = target.read_text().splitlines()
    assert all(line.startswith("!") for line in lines[:6])
    assert "corner tt: process tt, VCC 1.8 V, 27 C" in lines[1]
    assert "extracted layout build/layout/core.gds, capacitance only" in lines[2]
    assert "signoff sim signoff/nunap.toml sp_high --corner tt --samples 0 -j 1" in lines[4]
    view, original = read_touchstone(target), read_touchstone(PAD)
    assert np.array_equal(view.s, original.s)


def test_run_without_touchstone(tmp_path):
    run = tmp_path / "runs" / "low_tt"
    (run / "spec" / "sp_low" / "tt").mkdir(parents=True)
    (run / "spec" / "sp_low" / "tt" / "run.log").write_text("ngspice stopped\n")
    with pytest.raises(PostError, match="holds no sp.s2p"):
        write_view(run, tmp_path / "nunap_low_tt.s2p", ["! none"])
    assert not (tmp_path / "nunap_low_tt.s2p").exists()


def test_core_without_layout(tmp_path):
    config = tmp_path / "nunap.toml"
    config.write_text('[[cell]]\nname = "core"\nschematic = ["ip/core.sp"]\n')
    with pytest.raises(PostError, match="no layout"):
        read_core(config)


def test_missed_rows_are_named_and_unmeasured_rows_refused():
    log = "\n".join([
        "sp_high tt: gain_min_db=16.6, k_min=-2.8",
        "row gain_high, met on the schematic: 16.6 dB (at least 9) at tt",
        "row k_high, missed on the schematic: -2.8 (at least 1.001) at tt",
        "row s22_high, missed on the schematic: -3.5 dB (at most -7) at tt",
    ])
    assert missed_rows(log) == ["k_high", "s22_high"]
    assert missed_rows("row gain_high, met on the schematic: 16.6 dB") == []
    with pytest.raises(PostError, match="not measured"):
        missed_rows("row gain_high, not measured: 1 of 1 runs gave no value")
