"""Datasheet generator tests"""

import contextlib
import io
import shutil

import pytest
from PIL import Image
from support import CASES, ROOT

from nunap import PostError, datasheet, datasheet_plots
from nunap.datasheet_run import Plan
from nunap.datasheet_tables import summarise

CASE = CASES / "datasheet_run"
PLOTS = ("sparameters_high", "sparameters_low", "compression", "amam", "am_pm")


def copy_run(tmp_path):
    # Lay the case out as a run folder here, since the project ignores every folder named spec
    run = tmp_path / "run"
    shutil.copytree(CASE / "benches", run / "spec")
    shutil.copy(CASE / "report.json", run)
    return run


def generate(tmp_path, run=None, corners="tt,slow_cold"):
    run = run or copy_run(tmp_path)
    page, plots = tmp_path / "page" / "datasheet.rst", tmp_path / "page" / "plots"
    arguments = [
        "--run", str(run), "--config", str(CASE / "nunap.toml"), "--model", str(CASE / "nunap.va"),
        "--template", str(ROOT / "doc" / "datasheet.template.rst"),
        "--corners", corners, "--samples", "2", "--out", str(page), "--plots", str(plots),
    ]
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = datasheet.main(arguments)
    print(stdout.getvalue(), end="")
    print(stderr.getvalue(), end="")
    return code, page, plots, stderr.getvalue()


def table_cells(page, title, label):
    # Every row of one table under a label, as lists of cells
    lines = page.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".. list-table:: {title}"))
    found = []
    for index in range(start, len(lines)):
        if index > start and lines[index].startswith(".. list-table::"):
            break
        if lines[index] == f"   * - {label}":
            cells = [label]
            for line in lines[index + 1:]:
                if not line.startswith("     - ") and line != "     -":
                    break
                cells.append(line[7:])
            found.append(cells)
    return found


def table_row(page, title, label):
    found = table_cells(page, title, label)
    if not found:
        raise AssertionError(f"no row {label!r} in table {title!r}")
    return found[0]


def table_rows(page, title, label):
    # Keyed by the condition, for a label that the table repeats
    return {cells[1]: cells for cells in table_cells(page, title, label)}


# Least, typical and greatest

@pytest.mark.parametrize("order", [("tt", "slow_cold", "fast_hot"), ("fast_hot", "slow_cold", "tt")])
def test_summary_picks_least_and_greatest_in_either_order(order):
    known = {"tt": 2.0, "slow_cold": 1.0, "fast_hot": 4.0}
    summary = summarise({corner: known[corner] for corner in order}, {"tt_sample_2": 2.5, "tt_sample_1": 1.5})
    print(f"corners in the order {order}: least {summary.least} at {summary.least_corner}, greatest {summary.greatest}")
    assert (summary.least, summary.typical, summary.greatest) == (1.0, 2.0, 4.0)
    assert (summary.least_corner, summary.greatest_corner) == ("slow_cold", "fast_hot")
    assert summary.spread == (1.5, 2.5)


def test_summary_needs_a_typical_value():
    with pytest.raises(PostError, match="tt"):
        summarise({"slow_cold": 1.0, "fast_hot": 2.0})


@pytest.mark.parametrize("corners", ["tt,slow_cold", "slow_cold,tt"])
def test_tables_give_least_typical_and_greatest(tmp_path, corners):
    code, page, _, _ = generate(tmp_path, corners=corners)
    assert code == 0

    # Least at slow_cold for S21, greatest at slow_cold for S22
    gain = table_row(page, "High range", "S21, least")
    assert gain[2:6] == ["14.50", "15.25", "15.25", "15.00 to 15.50 (tt, 2 samples)"]
    s22 = table_row(page, "High range", "S22, greatest")
    assert s22[2:6] == ["-12.00", "-12.00", "-11.00", "not sampled"]
    p1db = table_row(page, "High range", "Output P1dB")
    assert p1db[2:6] == ["3.00", "3.75", "3.75", "2.75 to 3.25 (slow_cold, 2 samples)"]
    assert table_row(page, "Low range", "S21, least")[2:5] == ["13.00", "13.00", "13.50"]
    assert table_row(page, "High range", "OIP3")[2:5] == ["tt only", "13.75", "tt only"]
    assert table_row(page, "Supply and bias", "Settling after IREF turns on")[2:5] == ["40.0", "40.0", "60.0"]


def test_points_with_capacitance_on_iref(tmp_path):
    code, page, _, _ = generate(tmp_path)
    assert code == 0
    print("settling and overshoot read from the points that a row's at puts beside each corner")

    settling = table_rows(page, "Supply and bias", "Settling after IREF turns on")
    assert settling["both stages within 1 %, no capacitance on IREF"][2:5] == ["40.0", "40.0", "60.0"]
    assert settling["both stages within 1 %, 20 pF on IREF"][2:5] == ["140.0", "140.0", "160.0"]
    assert settling["both stages within 1 %, 200 uA alone, also after 2 us at zero"][2:5] == ["45.0", "45.0", "65.0"]

    # Least at slow_cold with 2 pF, at tt with 5 pF
    overshoot = table_rows(page, "Supply and bias", "Overshoot of a stage current after a step")
    assert overshoot["IREF or RANGE step, 2 pF on IREF"][2:5] == ["3.00", "4.00", "4.00"]
    assert overshoot["IREF or RANGE step, 5 pF on IREF"][2:5] == ["3.50", "3.50", "4.50"]
    assert overshoot["IREF or RANGE step, 20 pF on IREF"][2:5] == ["1.50", "2.50", "2.50"]
    assert overshoot["IREF or RANGE step, 20 pF on IREF"][7] == "at most 10 (``bias_overshoot_pin``)"
    assert overshoot["IREF or RANGE step, no capacitance on IREF"][7] == "at most 10 (``bias_overshoot``)"
    restart = table_rows(page, "Supply and bias", "Overshoot of a stage current at turn-on")
    assert restart["200 uA alone, also after 2 us at zero, 20 pF on IREF"][2:5] == ["1.80", "1.80", "2.80"]


def test_missing_point_with_capacitance_is_named(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec" / "bias_step" / "slow_cold_iref_cap_20p")
    code, page, _, stderr = generate(tmp_path, run)
    assert code == 1
    folder = run / "spec" / "bias_step" / "slow_cold_iref_cap_20p"
    assert f"bias_step at slow_cold_iref_cap_20p: the run holds no folder {folder}" in stderr
    assert not page.exists()


def band_rows(page):
    lines = page.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".. list-table:: High-range output P1dB and peak Vce across the band"))
    rows, row = [], None
    for line in lines[start + 4:]:
        if line.startswith("   * - "):
            row = [line[7:]]
            rows.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:])
        elif not line.strip():
            break
    return rows[1:]


def test_band_table_lists_the_corners_that_the_run_holds(tmp_path):
    code, page, _, _ = generate(tmp_path)
    assert code == 0
    rows = band_rows(page)
    for row in rows:
        print(" | ".join(row))

    # Both corners at 3.1 and 6.5 GHz, and no run at 10.6 GHz
    assert rows == [
        ["3.1", "tt", "4.25", "1.38", "``qk2a``"],
        ["3.1", "slow_cold", "3.50", "1.25", "``q2b_2``"],
        ["6.5", "tt", "3.75", "1.25", "``q2b_1``"],
        ["6.5", "slow_cold", "3.00", "1.12", "``q2b_3``"],
        ["10.6", "not run", "not run", "not run", "not run"],
    ]


def test_band_table_without_the_device_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec" / "p1db_high_3g1" / "slow_cold" / "post.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("vce peak 1")))
    code, page, _, stderr = generate(tmp_path, run)
    assert code == 1
    assert "p1db_high_3g1 at slow_cold: post.log names the device of the peak Vce 0 times, not once" in stderr
    assert not page.exists()


def test_page_and_plots_say_how_they_were_made(tmp_path):
    code, page, plots, _ = generate(tmp_path)
    assert code == 0
    text = page.read_text()
    assert text.startswith(".. Generated by python3 -m nunap.datasheet --run ")
    header = text.split("\n\n", 1)[0]
    assert "datasheet.template.rst" in header and str(tmp_path / "run") in header
    assert "{{" not in text and "missing" not in text

    # Mark every table and the model's plots
    titles = [line for line in text.splitlines() if line.startswith(".. list-table:: ") and "run ``" in line]
    assert len(titles) == 8 and all("extracted layout" in title for title in titles)
    assert ".. list-table:: Verilog-A model against the transistors of the extracted layout" in text
    assert "Keep the available RF input at or under -5.0 dBm" in text
    assert "the least over the corners and the three carriers (slow_cold at 10.6 GHz)" in text

    for name in PLOTS:
        path = plots / f"datasheet_{name}.png"
        image = Image.open(path)
        print(f"{path.name}: {image.size[0]} by {image.size[1]} pixels, {path.stat().st_size} bytes")
        assert image.size[0] == 800 and path.stat().st_size < 150_000
        assert image.text["Comment"] == header.splitlines()[0][3:]
        assert image.text["Description"] in text
    assert "come from the model alone" in Image.open(plots / "datasheet_amam.png").text["Description"]


def test_overdrive_table_gives_every_carrier(tmp_path):
    code, page, _, _ = generate(tmp_path)
    assert code == 0
    title = "Largest RF input with every npn13G2 at or under 1.6 V"
    header = table_row(page, title, "Corner")
    print(f"overdrive table header: {header}")
    assert header[4:] == [f"RF input at {carrier} GHz (dBm)" for carrier in ("3.1", "6.5", "10.6")]
    assert table_row(page, title, "tt")[4:] == ["1.0", "-2.0", "0.0"]
    assert table_row(page, title, "slow_cold")[4:] == ["-1.0", "-4.0", "-5.0"]


def test_schematic_run_is_marked_as_such(tmp_path):
    run = copy_run(tmp_path)
    for point in ("tt", "slow_cold"):
        (run / "spec" / "burst" / point / "cells.spice").write_text("* The cells of bench burst\n* core\n")
    code, page, _, _ = generate(tmp_path, run)
    assert code == 0
    assert ".. list-table:: High range (extracted layout and schematic, run" in page.read_text()


# Missing and garbled input

def test_missing_figure_is_named(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec" / "sp_low" / "slow_cold" / "post.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("group_delay_ps")))
    code, page, plots, stderr = generate(tmp_path, run)
    assert code == 1
    assert "sp_low at slow_cold: the logs print no figure group_delay_ps" in stderr
    assert not page.exists() and not plots.exists()


def test_missing_bench_and_corner_folders_are_named(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec" / "overdrive_10g6")
    shutil.rmtree(run / "spec" / "burst" / "slow_cold")
    code, page, _, stderr = generate(tmp_path, run)
    assert code == 1
    assert f"overdrive_10g6: the run holds no folder {run / 'spec' / 'overdrive_10g6'}" in stderr
    assert f"burst at slow_cold: the run holds no folder {run / 'spec' / 'burst' / 'slow_cold'}" in stderr
    assert not page.exists()


@pytest.mark.parametrize("line", ["k_min = 2O", "k_min = nan", "k_min = 20 dB", "k_min = failed"])
def test_garbled_figure_fails(tmp_path, line):
    run = copy_run(tmp_path)
    log = run / "spec" / "sp_high" / "tt" / "post.log"
    log.write_text(log.read_text().replace("k_min = 20\n", line + "\n"))
    code, page, _, stderr = generate(tmp_path, run)
    assert code == 1
    assert f"sp_high at tt: figure k_min is garbled in post.log line 4 ('{line}')" in stderr
    assert not page.exists()


def test_figure_printed_twice_with_different_values_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec" / "power_down" / "slow_cold" / "run.log"
    log.write_text(log.read_text() + "pdc_off_uw = 0.125\n")
    code, _, _, stderr = generate(tmp_path, run)
    assert code == 1
    assert "power_down at slow_cold: figure pdc_off_uw is printed with 2 different values" in stderr


def test_missing_model_curve_is_named(tmp_path):
    run = copy_run(tmp_path)
    curves = run / "spec" / "model" / "tt" / "curves.csv"
    curves.write_text("".join(line for line in curves.read_text().splitlines(True) if not line.startswith("transistors")))
    code, _, _, stderr = generate(tmp_path, run)
    assert code == 1
    assert "no transistors curve of the high range at 6.5 GHz" in stderr


def test_truncated_stepped_drive_fails(tmp_path):
    run = copy_run(tmp_path)
    drive = run / "spec" / "p1db_low" / "tt" / "p1db.txt"
    drive.write_text("".join(drive.read_text().splitlines(True)[:100]))
    code, _, _, stderr = generate(tmp_path, run)
    assert code == 1
    assert "p1db_low at tt: stepped drive" in stderr


def test_unknown_corner_fails(tmp_path):
    code, _, _, stderr = generate(tmp_path, corners="tt,nokit_corner")
    assert code == 1
    assert "no corner nokit_corner" in stderr


def test_model_curve_short_of_six_db_fails(tmp_path):
    run = copy_run(tmp_path)
    curves = run / "spec" / "model" / "tt" / "curves.csv"
    curves.write_text("".join(line for line in curves.read_text().splitlines(True) if not line.startswith("model,low,10.6,-5")))
    code, _, _, stderr = generate(tmp_path, run)
    assert code == 1
    assert "the low-range curve at 10.6 GHz reaches 2.00 dB of compression, not 6 dB" in stderr


# AM-PM plot

def test_am_pm_plot_draws_both_ranges():
    high = [(-28.0, -14.8, 0.0), (-13.0, 0.1, -0.4), (-11.0, 2.0, -0.9)]
    low = [(-28.0, -16.7, 0.0), (-13.0, -1.8, 0.6), (-11.0, 0.0, 1.3)]
    figure, caption = datasheet_plots.am_pm(high, low, "build/release", "extracted layout")
    lines = [axis.get_lines()[0] for axis in figure.axes]
    print(f"plot of {len(figure.axes)} panels, caption {caption!r}")

    assert [axis.get_title() for axis in figure.axes] == ["High range at 6.5 GHz, tt", "Low range at 6.5 GHz, tt"]
    assert [list(line.get_xdata()) for line in lines] == [[-28.0, -13.0, -11.0]] * 2
    assert [list(line.get_ydata()) for line in lines] == [[0.0, -0.4, -0.9], [0.0, 0.6, 1.3]]
    assert "transistors of the extracted layout" in caption and "run ``build/release``" in caption
    assert "(-28.0 dBm in the high range, -28.0 dBm in the low range)" in caption

    data = datasheet_plots.render(figure, {"Title": "datasheet_am_pm", "Description": caption})
    image = Image.open(io.BytesIO(data))
    assert image.size[0] == 800 and len(data) < 150_000


def test_am_pm_plot_needs_two_levels():
    curve = [(-28.0, -14.8, 0.0), (-13.0, 0.1, -0.4)]
    with pytest.raises(PostError, match="low-range AM-PM curve holds 1 levels"):
        datasheet_plots.am_pm(curve, curve[:1], "build/release", "schematic")


def test_row_with_two_parameters_fails(tmp_path):
    config = tmp_path / "nunap.toml"
    config.write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n'
        '[[spec]]\nname = "bias_overshoot_pin"\nfigure = "bias_step.overshoot_pct"\nmax = 10\n'
        'at = {iref_cap = ["2p"], vdd = [1.71]}\n'
    )
    with pytest.raises(PostError, match="sets 2 parameters with at"):
        Plan(config)
