"""Typical-corner results table"""

import sys
from pathlib import Path


def main(benches, folder="build/signoff"):
    header, rows, missing = None, [], []
    for bench in benches:
        table = Path(folder, f"nunap.sim.{bench}", "spec", "table.md")
        if not table.exists():
            missing.append(bench)
            continue
        lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
        header = header or lines[:2]
        rows += [f"| {bench} " + line for line in lines[2:]]

    # Fail where a bench left no table, so that a missing run never looks clean
    if not benches:
        print("error: name the benches to tabulate", file=sys.stderr)
        return 1
    if missing:
        print(f"error: no table from {', '.join(missing)}; run make typical again", file=sys.stderr)
        return 1
    print("| Bench " + header[0])
    print("|---" + header[1])
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
