"""Typical results table tests"""

import pytest

from nunap import results

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
LINES = {
    "power": "| DC power, high range | at most 50 | 44.47 | mW | tt | 44.47 | 44.47 | met on the schematic |",
    "sp_high": "| S21, high range | at least 9 | 13.17 | dB | tt | 13.17 | 13.17 | met on the schematic |",
}
ROWS = {"power": "pdc_high", "sp_high": "gain_high"}
CLOSING = "Not a sign-off. {source}; runs in build/signoff/nunap.sim.{bench}/spec\n"


def write_runs(tmp_path, sources):
    folder, logs = tmp_path / "signoff", tmp_path
    for bench, source in sources.items():
        spec = folder / f"nunap.sim.{bench}" / "spec"
        spec.mkdir(parents=True)
        (spec / "table.md").write_text(HEADER + LINES[bench] + "\n")
        log = f"{bench} tt: figure=1\nrow {ROWS[bench]}, met on the schematic: 1 (at least 0) at tt\n"
        (logs / f"typical.{bench}.log").write_text(log + CLOSING.format(source=source, bench=bench))
    return folder, logs


def tabulate(capsys, folder, logs, benches=("power", "sp_high")):
    # Keep the test's own progress lines out of the output under test
    earlier = capsys.readouterr().out
    code = results.main(list(benches), folder, logs)
    printed = capsys.readouterr()
    print(earlier + printed.out, end="")
    print(printed.err, end="")
    return code, printed.out, printed.err


def test_note_names_the_schematic_cells(tmp_path, capsys):
    print("both benches ran on the extracted core with the pad and choke from their schematics")
    folder, logs = write_runs(tmp_path, {"power": "Schematic of pad, choke", "sp_high": "Schematic of choke, pad"})
    code, out, _ = tabulate(capsys, folder, logs)

    assert code == 0
    lines = out.splitlines()
    assert lines[0] == "| Bench | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    assert lines[2] == "| power " + LINES["power"]
    assert lines[3] == "| sp_high " + LINES["sp_high"]
    assert lines[4] == ""
    assert lines[5].startswith('A row marked "on the schematic" had some cells of its bench simulated from their schematic')
    assert lines[6] == f"Every bench ran on the extracted core, with pad, choke from the schematic, as the closing line of each {logs}/typical.BENCH.log says."


def test_note_names_each_group_of_benches(tmp_path, capsys):
    print("sp_high ran with the core from its schematic too")
    folder, logs = write_runs(tmp_path, {"power": "Schematic of pad, choke", "sp_high": "Schematic of pad, core, choke"})
    code, out, _ = tabulate(capsys, folder, logs)

    assert code == 0
    assert "power ran on the extracted core, with pad, choke from the schematic" in out
    assert "sp_high ran on the schematic of pad, core, choke, with no layout extracted" in out


@pytest.mark.parametrize("log, words", [
    (None, "no table or log from sp_high"),
    ("sp_high tt: figure=1\n", "has no closing 'Not a sign-off.' line"),
    (CLOSING.format(source="Schematic of pad, choke, esd_pin, esd_bias_pin, rail_clamp and 1 more", bench="sp_high"), "leaves out 1 of the cells"),
    ("warning: a line from elsewhere\n" + CLOSING.format(source="Schematic of pad, choke", bench="sp_high"), "holds a line that is no figure"),
])
def test_unread_note_fails(tmp_path, capsys, log, words):
    folder, logs = write_runs(tmp_path, {"power": "Schematic of pad, choke", "sp_high": "Schematic of pad, choke"})
    path = logs / "typical.sp_high.log"
    if log is None:
        path.unlink()
    else:
        path.write_text(log)
    print(f"the log of sp_high should fail with {words!r}")
    code, out, err = tabulate(capsys, folder, logs)

    assert code == 1
    assert out == ""
    assert err.startswith("error:") and words in err
