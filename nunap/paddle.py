"""Paddle inductance page"""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import run_folder
from .crossings import list_table
from .errors import PostError
from .parsing import parse_value, read_config, read_text
from .run_folder import netlists

ROOT = Path(__file__).resolve().parents[1]
FOLDER = Path("build/paddle")
PAGE = Path("doc/paddle.rst")
CONFIG = "signoff/nunap.toml"
FIXTURE = "bench/fixture.sp"
BENCHES = ("sp_high", "sp_low")
RANGES = {"sp_high": "High range", "sp_low": "Low range"}
PARAMETER = "paddle_inductance"
INDUCTANCES = ("0", "2p", "5p", "10p", "20p")
JOBS = 3
COUNTS = {2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight", 9: "nine"}
DEFAULT_LINE = re.compile(rf"^\.param\s+{PARAMETER}\s*=\s*(\S+)\s*$", re.I | re.M)


@dataclass(frozen=True)
class Column:
    figure: str
    heading: str
    worst: str
    decimals: int


COLUMNS = (
    Column("gain_min_db", "S21 (dB)", "least", 2),
    Column("s11_max_db", "S11 (dB)", "greatest", 2),
    Column("s22_max_db", "S22 (dB)", "greatest", 2),
    Column("k_min", "K to 30 GHz", "least", 3),
    Column("delta_max", "abs(delta) to 30 GHz", "greatest", 3),
    Column("k_above_min", "K 30 to 50 GHz", "least", 3),
    Column("flatness_db", "Flatness (dB)", "greatest", 2),
)


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    own: bool = False

    @property
    def limit(self):
        words = []
        if self.minimum is not None:
            words.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            words.append(f"at most {self.maximum:g}")
        return ", ".join(words)

    def within(self, value):
        return (self.minimum is None or value >= self.minimum) and (self.maximum is None or value <= self.maximum)


@dataclass(frozen=True)
class Inductance:
    text: str
    henry: float

    @property
    def key(self):
        return round(self.henry / 1e-15)

    @property
    def picohenry(self):
        return f"{self.henry / 1e-12:g}"


@dataclass
class Cell:
    value: float
    rows: tuple

    @property
    def missed(self):
        return [row for row in self.rows if not row.within(self.value)]


@dataclass
class Sweep:
    source: str
    netlist: str
    corners: dict
    inductances: list
    rows: list
    cells: dict


def inductance(text):
    try:
        return Inductance(text, parse_value(text))
    except ValueError:
        raise PostError(f"{text!r} is not an inductance") from None


def pick_worst(numbers, column):
    return min(numbers) if column.worst == "least" else max(numbers)


def column_of(figure):
    for column in COLUMNS:
        if column.figure == figure:
            return column
    return None


def read_rows(config):
    tables = read_config(ROOT / config)
    own = {entry.get("name") for entry in tomllib.loads(read_text(ROOT / config)).get("spec", [])}
    corners = {corner["name"]: f"{corner['vdd']:g} V, {corner['temp']:g} C" for corner in tables.get("corner", [])}
    if not corners:
        raise PostError(f"{config} names no corner")

    # Keep the rows of both benches that a run with --samples 0 judges
    rows = []
    for entry in tables.get("spec", []):
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if bench not in BENCHES or entry.get("samples"):
            continue
        column = column_of(figure)
        if column is None:
            raise PostError(f"row {entry['name']} reads {bench}.{figure}, which has no column on the page")
        side = "min" if column.worst == "least" else "max"
        if side not in entry:
            raise PostError(f"row {entry['name']} has no {side} limit, so the worst {figure} does not decide it")
        rows.append(Row(entry["name"], bench, figure, entry.get("min"), entry.get("max"), bool(entry.get("stretch")), entry["name"] in own))
    if not rows:
        raise PostError(f"{config} has no row on {' or '.join(BENCHES)}")
    return corners, rows


def read_default(fixture):
    match = DEFAULT_LINE.search(read_text(ROOT / fixture))
    if not match:
        raise PostError(f"{fixture} sets no .param {PARAMETER}")
    return inductance(match[1])


def parse_where(where, corners, inductances, path):
    match = re.fullmatch(rf"(\S+) {PARAMETER}=(\S+)", where)
    if not match:
        raise PostError(f"{path} holds a point {where!r} that is not a corner and a {PARAMETER}")
    corner, value = match[1], inductance(match[2])
    if corner not in corners or value.key not in {known.key for known in inductances}:
        raise PostError(f"{path} holds the point {where!r}, which the sweep does not have")
    return corner, value.key


def read_log(path, corners, inductances, rows):
    log = run_folder.read_log(path, BENCHES)
    points = {}
    for point in log.points:
        if point.mismatch:
            raise PostError(f"{path} holds mismatch samples of {point.bench} at {point.where}, which a sweep with --samples 0 does not run")
        key = (point.bench, *parse_where(point.where, corners, inductances, path))
        if point.figures is None:
            raise PostError(f"signoff reports {point.bench} at {point.where} as failed: {point.text}")
        if key in points:
            raise PostError(f"{path} has two lines for {point.bench} at {point.where}")
        points[key] = point.figures

    # Every point of both benches ran, and every row was measured
    for bench in BENCHES:
        for corner in corners:
            for value in inductances:
                if (bench, corner, value.key) not in points:
                    raise PostError(f"{path} has no line for {bench} at {corner} {PARAMETER}={value.text}")
    statuses = log.statuses
    for row in rows:
        status = statuses.get(row.name)
        if status is None:
            raise PostError(f"{path} has no line for row {row.name}")
        if not status.startswith(("met", "missed")):
            raise PostError(f"{path} says row {row.name} is {status}")
    return log.source, points, statuses


def read_sweep(folder, config=CONFIG, inductances=INDUCTANCES):
    folder = Path(folder)
    corners, rows = read_rows(config)
    swept = [inductance(text) for text in inductances]
    run = run_folder.RunFolder(folder / "sweep")
    log, values_path = run.log, run.values_path
    source, points, statuses = read_log(log, corners, swept, rows)
    values = run.values()

    # Gather the values of each row at each point
    known = {row.name: row for row in rows}
    measured, kinds = {}, set()
    for value in values:
        row = known.get(value.row)
        if row is None:
            raise PostError(f"{values_path} holds row {value.row}, which is not a row of {' or '.join(BENCHES)}")
        corner, key = parse_where(value.where, corners, swept, values_path)
        measured.setdefault((row.name, corner, key), []).append(value.value)
        kinds.add(value.netlist)
    if len(kinds) != 1:
        raise PostError(f"{values_path} gives the netlists {', '.join(sorted(kinds)) or 'of no value'}, not one")
    netlist = kinds.pop()
    if source.startswith("Schematic of ") != (netlist == "schematic"):
        raise PostError(f"{log} says \"{source}\" but {values_path} gives the netlist {netlist}")

    # Take each figure from its row, or from the log where it has no row
    cells = {}
    for bench in BENCHES:
        for column in COLUMNS:
            judged = tuple(row for row in rows if row.bench == bench and row.figure == column.figure)
            for corner in corners:
                for value in swept:
                    where = f"{corner} {PARAMETER}={value.text}"
                    if judged:
                        numbers = measured.get((judged[0].name, corner, value.key))
                        if not numbers:
                            raise PostError(f"{values_path} has no value of row {judged[0].name} at {where}")
                    else:
                        numbers = points[(bench, corner, value.key)].get(column.figure)
                        if not numbers:
                            raise PostError(f"{log} gives no value of {bench}.{column.figure} at {where}")
                    cells[(bench, column.figure, corner, value.key)] = Cell(pick_worst(numbers, column), judged)

    # Judge each row over the sweep as signoff did
    for row in rows:
        met = all(row.within(cell.value) for cell in cells.values() if row in cell.rows)
        if statuses[row.name].startswith("met") != met:
            raise PostError(f"{log} says row {row.name} is {statuses[row.name]}, but its values in {values_path} are {'all within' if met else 'not all within'} {row.limit}")
    return Sweep(source, netlist, corners, swept, rows, cells)


def misses(sweep, value, stretch=False):
    found = []
    for (_, _, corner, key), cell in sweep.cells.items():
        if key == value.key:
            found += [(row, corner) for row in cell.missed if row.stretch == stretch]
    return found


def largest(sweep):
    ordered = sorted(sweep.inductances, key=lambda value: value.henry)
    met = [value for value in ordered if not misses(sweep, value)]
    held = None
    for value in ordered:
        if value not in met:
            break
        held = value
    return held, [value for value in met if held is None or value.henry > held.henry]


def verdict_sentences(sweep):
    held, later = largest(sweep)
    counted = f"at each of the {count(len(sweep.corners))} corners in both ranges"
    ordered = sorted(sweep.inductances, key=lambda value: value.henry)
    if held is None:
        text = f"No swept shared inductance, not even {ordered[0].picohenry} pH, meets every binding S-parameter row {counted}."
    elif held == ordered[-1]:
        text = f"Every binding S-parameter row is met {counted} up to {held.picohenry} pH, the largest shared inductance swept."
    else:
        text = f"The largest shared inductance at which every binding S-parameter row is met {counted} is {held.picohenry} pH."
    if later:
        listed = " and ".join(f"{value.picohenry} pH" for value in later)
        text += f" Every binding row is met at {listed}, but a smaller swept value misses one, so {'it is' if len(later) == 1 else 'they are'} not counted."
    return text


def number(value, decimals):
    text = f"{value:.{decimals}f}"
    return text[1:] if re.fullmatch(r"-0\.0*", text) else text


def shown(cell, column):
    text = number(cell.value, column.decimals)
    missed = cell.missed
    if missed:
        text += " (missed, stretch)" if all(row.stretch for row in missed) else " (missed)"
    return text


def limit_cell(sweep, bench, column):
    judged = [row for row in sweep.rows if row.bench == bench and row.figure == column.figure]
    if not judged:
        return "no row"
    return "; ".join(f"{row.limit}, stretch" if row.stretch else row.limit for row in judged)


def range_table(sweep, bench):
    body = [["Limit", "", *(limit_cell(sweep, bench, column) for column in COLUMNS)]]
    for corner in sweep.corners:
        for value in sweep.inductances:
            body.append([corner, value.picohenry, *(shown(sweep.cells[(bench, column.figure, corner, value.key)], column) for column in COLUMNS)])
    return list_table(["Corner", "Paddle (pH)", *(column.heading for column in COLUMNS)], body, [12, 9, 9, 9, 9, 9, 11, 9, 9])


def names(rows):
    listed = [f"``{row.name}``" for row in rows]
    return ", ".join(listed[:-1]) + f" and {listed[-1]}" if len(listed) > 1 else "".join(listed)


def rows_sentence(sweep):
    locked = [row for row in sweep.rows if not row.stretch and not row.own]
    own = [row for row in sweep.rows if not row.stretch and row.own]
    stretch = [row for row in sweep.rows if row.stretch]
    groups = [f"the locked rows {names(locked)}"] * bool(locked) + [f"the project's own rows {names(own)}"] * bool(own)
    text = f"The binding rows are {' and '.join(groups)}. A figure marked missed is outside its row's limit at that corner and inductance."
    if stretch:
        text += f" {names(stretch)} {'is a stretch row' if len(stretch) == 1 else 'are stretch rows'}, printed but not counted."
    return text + " A figure whose limit reads no row is printed as the bench reports it and judged against nothing."


def source_sentence(sweep):
    text = f"Every figure comes from {netlists(sweep.source)}, as the closing line of the run's log says (\"{sweep.source}\")."
    text += f" The ``netlist`` column of the run's ``values.csv`` reads ``{sweep.netlist}`` for every figure"
    if sweep.netlist == "schematic" and "no layout extracted" not in netlists(sweep.source):
        return text + ", because signoff writes that whenever a cell of the bench comes from its schematic."
    return text + "."


def command(sweep, folder, config):
    words = ["signoff", "sim", config, *BENCHES, "--corner", ",".join(sweep.corners),
             "--at", f"{PARAMETER}={','.join(value.text for value in sweep.inductances)}",
             "--samples", "0", "-j", str(JOBS), "--out", f"{folder}/sweep"]
    if "no layout extracted" in netlists(sweep.source):
        words.append("--schematic")
    return " ".join(words)


def count(number):
    return COUNTS.get(number, str(number))


def describe_corners(corners):
    listed = [f"{name} ({conditions})" for name, conditions in corners.items()]
    return ", ".join(listed[:-1]) + f" and {listed[-1]}" if len(listed) > 1 else "".join(listed)


def render(sweep, folder=FOLDER, config=CONFIG, default=None):
    swept = ", ".join(value.picohenry for value in sweep.inductances[:-1]) + f" and {sweep.inductances[-1].picohenry} pH"
    carried = f" The benches carry {default.picohenry} pH for it." if default else ""

    # Opening
    lines = [
        "Paddle inductance",
        "=================",
        "",
        "Nunap sits on an exposed paddle. The die's ground reaches the paddle through 16 down-bonds of 0.25 nH, "
        "four on each side of the die and coupled as their bonding diagram sets them, and one path through the paddle "
        "and its vias takes it on to the board plane. Every ground current of the driver shares that last path, so its "
        "inductance decides how much of the output current's return reaches stage one as input signal." + carried + " "
        "This page shows how the S-parameter figures move as that shared inductance grows, so that you can judge a mounting by it.",
        "",
        f"Both S-parameter benches, ``{BENCHES[0]}`` and ``{BENCHES[1]}``, ran on the coupled package of ``{FIXTURE}`` "
        f"with ``{PARAMETER}`` set to {swept} at each of the {count(len(sweep.corners))} corners, "
        f"{describe_corners(sweep.corners)}. " + source_sentence(sweep) + " "
        f"The run folder is ``{folder}/sweep``, and the log of ``signoff sim`` is ``{folder}/sweep.log``.",
        "",
        "This page is generated by ``make paddle``, which runs the sweep below and then ``python3 -m nunap.paddle``. "
        "It must not be edited by hand. Change the generator or rerun the target instead.",
        "",
    ]

    # Rerun
    lines += [
        "Running the sweep",
        "-----------------",
        "",
        "You rerun the sweep from the project root with the command below.",
        "",
        ".. code-block:: sh",
        "",
        "   make paddle",
        "",
        "It runs the command below and then writes this page. Three ngspice runs go at a time, each with one thread. "
        "With ``make paddle SCHEMATIC=1`` the core is simulated from its schematic in place of the drawn layout.",
        "",
        ".. code-block:: sh",
        "",
        f"   {command(sweep, folder, config)}",
        "",
        "The generator writes no page and exits with an error when the log or ``values.csv`` is missing or cannot be read, "
        "when signoff reports a run as failed, or when a figure is missing at any corner and inductance.",
        "",
    ]

    # Verdict
    lines += [
        "Results",
        "-------",
        "",
        verdict_sentences(sweep),
        "",
        rows_sentence(sweep),
        "",
    ]
    summary = []
    for value in sweep.inductances:
        missed = misses(sweep, value)
        stretched = misses(sweep, value, stretch=True)
        summary.append([
            value.picohenry,
            "; ".join(f"``{row.name}`` at {corner}" for row, corner in missed) or "none",
            "; ".join(f"``{row.name}`` at {corner}" for row, corner in stretched) or "none",
        ])
    lines += list_table(["Paddle (pH)", "Binding rows missed", "Stretch rows missed"], summary, [12, 58, 30])

    # Each range
    for bench in BENCHES:
        title = f"{RANGES[bench]}, ``{bench}``"
        lines += [title, "~" * len(title), ""]
        lines += range_table(sweep, bench)
    return "\n".join(lines).rstrip() + "\n"


def generate(folder=FOLDER, page=PAGE, config=CONFIG, inductances=INDUCTANCES, fixture=FIXTURE):
    try:
        sweep = read_sweep(folder, config, inductances)
        print(f"read {len(sweep.cells)} figures of {len(sweep.rows)} rows from {folder}")
        text = render(sweep, Path(folder).as_posix(), Path(config).as_posix(), read_default(fixture))
    except PostError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(page).parent.mkdir(parents=True, exist_ok=True)
    Path(page).write_text(text)
    print(f"wrote {page}")

    # Report the verdict and every miss
    print(verdict_sentences(sweep))
    for value in sweep.inductances:
        for row, corner in misses(sweep, value) + misses(sweep, value, stretch=True):
            print(f"missed: {row.name} at {corner} {PARAMETER}={value.text}" + " (stretch)" * row.stretch)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nunap.paddle", description="Write the paddle inductance page from the signoff sim sweep.")
    parser.add_argument("--folder", default=str(FOLDER), help="the folder that holds sweep.log and the run folder sweep")
    parser.add_argument("--page", default=str(PAGE), help="the page to write")
    parser.add_argument("--config", default=CONFIG, help="the configuration that the sweep ran")
    parser.add_argument("--inductances", default=",".join(INDUCTANCES), help="the swept values, with commas between them")
    parser.add_argument("--fixture", default=FIXTURE, help="the bench package that sets the default")
    arguments = parser.parse_args(argv)
    return generate(arguments.folder, arguments.page, arguments.config, arguments.inductances.split(","), arguments.fixture)


if __name__ == "__main__":
    sys.exit(main())
