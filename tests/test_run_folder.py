"""Run folder reader tests"""

import pytest

from nunap import PostError
from nunap.run_folder import MissingFile, RunFolder, core_extracted, netlists, read_log, schematic_cells

LOG = """\
power tt: pdc_high_mw=44.47, pdc_low_mw=26.8, iref_pin_v=none
row pdc_high, met on the schematic: 44.47 mW (at most 50) at tt
row iref_headroom, missed on the schematic: 0.2702802 V (at least 0.3) at slow_cold
Not a sign-off. Schematic of pad, choke; runs in build/signoff/nunap.sim.power/spec
"""
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
TABLE = [
    "| DC power, high range | at most 50 | 44.47 | mW | tt | 44.47 | 44.47 | met on the schematic |",
    "| IREF pin below VCC | at least 0.3 | 0.27028 | V | slow_cold | 0.27028 | 0.27028 | missed on the schematic |",
]
VALUES = ["pdc_high,tt,44.47,mW,schematic", "iref_headroom,slow_cold,0.2702802,V,schematic"]


def write_run(tmp_path, log=LOG, table=TABLE, values=VALUES):
    out = tmp_path / "power"
    (out / "spec").mkdir(parents=True)
    (tmp_path / "power.log").write_text(log)
    (out / "spec" / "table.md").write_text(HEADER + "\n".join(table) + "\n")
    (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(values) + "\n")
    return RunFolder(out)


def write_point(tmp_path, logs):
    point = tmp_path / "run" / "spec" / "sp_high" / "tt"
    point.mkdir(parents=True)
    for name, text in logs.items():
        (point / name).write_text(text)
    return RunFolder(tmp_path / "run")


# Known answers

def test_rows_are_named_from_the_log(tmp_path):
    log, rows = write_run(tmp_path).rows(["power"])
    print(f"read {len(rows)} rows, closing line {log.source!r}")

    assert [(row.name, row.worst, row.where, row.status) for row in rows] == [
        ("pdc_high", "44.47", "tt", "met on the schematic"),
        ("iref_headroom", "0.27028", "slow_cold", "missed on the schematic"),
    ]
    assert log.points[0].figures == {"pdc_high_mw": [44.47], "pdc_low_mw": [26.8], "iref_pin_v": None}
    assert log.statuses["iref_headroom"] == "missed on the schematic"
    assert core_extracted(log.source)
    assert netlists(log.source) == "the extracted core, with pad, choke from the schematic"


def test_values_are_numbers(tmp_path):
    values = write_run(tmp_path).values()
    print(f"read {len(values)} values")
    assert [(value.row, value.where, value.value, value.netlist) for value in values] == [
        ("pdc_high", "tt", 44.47, "schematic"),
        ("iref_headroom", "slow_cold", 0.2702802, "schematic"),
    ]


@pytest.mark.parametrize("order", ["as the log", "reversed"])
def test_values_in_either_order(tmp_path, order):
    print(f"values.csv lists the rows {order}")
    values = VALUES if order == "as the log" else VALUES[::-1]
    _, rows = write_run(tmp_path, values=values).rows(["power"])
    assert [row.name for row in rows] == ["pdc_high", "iref_headroom"]


def test_table_in_another_order_than_the_log_fails(tmp_path):
    print("table.md lists the rows in the reverse order of the log")
    with pytest.raises(PostError, match="says row pdc_high is 'met on the schematic' but .* says 'missed on the schematic'"):
        write_run(tmp_path, table=TABLE[::-1]).rows(["power"])


def test_status_that_only_begins_like_the_log_fails(tmp_path):
    print("the log says met where table.md says met on the schematic")
    log = LOG.replace("row pdc_high, met on the schematic:", "row pdc_high, met:")
    with pytest.raises(PostError, match="says row pdc_high is 'met' but .* says 'met on the schematic'"):
        write_run(tmp_path, log=log).rows(["power"])


@pytest.mark.parametrize("first, second", [("run.log", "post.log"), ("post.log", "run.log")])
def test_figure_printed_twice_agrees(tmp_path, first, second):
    print(f"k_min in {first} and then {second}")
    run = write_point(tmp_path, {first: "k_min = 1.25\n", second: "k_min = 1.25 at= 5e-08\n"})
    assert run.figure("sp_high", "tt", "k_min") == 1.25


@pytest.mark.parametrize("first, second", [("1.25", "1.5"), ("1.5", "1.25")])
def test_figure_printed_twice_with_two_values_fails(tmp_path, first, second):
    print(f"k_min of {first} in run.log and {second} in post.log")
    run = write_point(tmp_path, {"run.log": f"k_min = {first}\n", "post.log": f"k_min = {second}\n"})
    with pytest.raises(PostError, match="figure k_min is printed with 2 different values"):
        run.figure("sp_high", "tt", "k_min")


@pytest.mark.parametrize("source, cells, extracted", [
    ("Schematic of pad, choke", ["pad", "choke"], True),
    ("Schematic of pad, core, choke", ["pad", "core", "choke"], False),
    ("Extracted netlists", [], True),
])
def test_closing_line_names_the_schematic_cells(source, cells, extracted):
    print(f"closing line {source!r}")
    assert schematic_cells(source) == (cells, 0)
    assert core_extracted(source) is extracted


# Inputs that must fail

def test_truncated_table_fails(tmp_path):
    print("table.md stops in the middle of its last line")
    with pytest.raises(PostError, match="has a line of 3 cells"):
        write_run(tmp_path, table=[TABLE[0], "| IREF pin below VCC | at least 0.3 | 0.27028 |"]).table()


def test_table_short_of_the_log_fails(tmp_path):
    print("table.md lacks the log's second row")
    with pytest.raises(PostError, match="names 2 rows but .* has 1"):
        write_run(tmp_path, table=TABLE[:1]).rows(["power"])


@pytest.mark.parametrize("garbled", ["44.4.7", "nan", ""])
def test_garbled_value_fails(tmp_path, garbled):
    print(f"values.csv holds {garbled!r} for pdc_high")
    with pytest.raises(PostError, match="for row pdc_high, which is not a number"):
        write_run(tmp_path, values=[f"pdc_high,tt,{garbled},mW,schematic", VALUES[1]]).values()


def test_garbled_table_figure_fails(tmp_path):
    print("table.md gives the worst value as 44,47")
    with pytest.raises(PostError, match="holds '44,47' as the worst value of DC power, high range"):
        write_run(tmp_path, table=[TABLE[0].replace("| 44.47 | mW", "| 44,47 | mW"), TABLE[1]]).table()


def test_unparsed_log_line_fails(tmp_path):
    print("the log holds a line from outside signoff sim")
    with pytest.raises(PostError, match="holds a line that is no figure, row or closing line: 'Traceback"):
        read_log(write_run(tmp_path, log="Traceback (most recent call last):\n" + LOG).log, ["power"])


def test_unfinished_log_fails(tmp_path):
    print("the log stops before its closing line")
    with pytest.raises(PostError, match="has no closing 'Not a sign-off.' line"):
        write_run(tmp_path, log=LOG.rsplit("Not a sign-off.", 1)[0]).read_log(["power"])


@pytest.mark.parametrize("name", ["power.log", "power/spec/table.md", "power/spec/values.csv"])
def test_missing_file_fails(tmp_path, name):
    run = write_run(tmp_path)
    (tmp_path / name).unlink()
    print(f"{name} is missing")
    with pytest.raises(MissingFile, match=f"{name} is missing"):
        run.rows(["power"])


def test_closing_line_that_leaves_cells_out_fails():
    source = "Schematic of pad, choke, esd_pin, esd_bias_pin, rail_clamp and 1 more"
    print(f"closing line {source!r}")
    assert schematic_cells(source) == (["pad", "choke", "esd_pin", "esd_bias_pin", "rail_clamp"], 1)
    with pytest.raises(PostError, match="leaves out 1 of the cells"):
        core_extracted(source)
