"""Typical-corner results table"""

import sys
from pathlib import Path

from .errors import PostError
from .run_folder import MissingFile, RunFolder, netlists, schematic_cells


def read_bench(bench, folder, logs):
    run = RunFolder(Path(folder, f"nunap.sim.{bench}"), Path(logs, f"typical.{bench}.log"))
    return run.table(), run.read_log([bench]).source


def source_sentences(sources, logs):
    groups = {}
    for bench, source in sources.items():
        cells, _ = schematic_cells(source)
        groups.setdefault(tuple(sorted(cells)), []).append((bench, netlists(source)))
    where = f"as the closing line of each {Path(logs, 'typical.BENCH.log')} says"
    if len(groups) == 1:
        return [f"Every bench ran on {next(iter(groups.values()))[0][1]}, {where}."]
    return [f"{', '.join(bench for bench, _ in group)} ran on {group[0][1]}, {where}." for group in groups.values()]


def main(benches, folder="build/signoff", logs="build"):
    if not benches:
        print("error: name the benches to tabulate", file=sys.stderr)
        return 1

    # Read every table and log first, so that a missing run never looks clean
    tables, sources, missing = {}, {}, []
    try:
        for bench in benches:
            try:
                tables[bench], sources[bench] = read_bench(bench, folder, logs)
            except MissingFile:
                missing.append(bench)
        if missing:
            raise PostError(f"no table or log from {', '.join(missing)}; run make typical again")
        notes = source_sentences(sources, logs)
    except PostError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print the table, then what its rows' wording means
    print("| Bench | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |")
    print("|---" * 9 + "|")
    for bench, lines in tables.items():
        for line in lines:
            print(f"| {bench} {line.line}")
    print()
    if any("on the schematic" in line.status for lines in tables.values() for line in lines):
        print('A row marked "on the schematic" had some cells of its bench simulated from their schematic, not from a layout.')
    print(" ".join(notes))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
