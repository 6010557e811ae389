"""Sign-off run folders"""

import csv
import io
import json
import re
from dataclasses import dataclass, replace
from pathlib import Path

from .errors import PostError
from .parsing import NUMBER, is_number, parse_number, read_text

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLIST_WORDS = ("layout", "schematic", "configured")
STATUS = r"(?:not measured|measured|met|missed)(?: on the schematic)?"
TABLE_STATUS = re.compile(rf"{STATUS}(?: \(stretch\))?")
ROW_LINE = re.compile(rf"^row (\S+), ({STATUS}): (.*)$")
SUMMARY_LINE = re.compile(r"^Not a sign-off\. (Schematic of .+|Extracted netlists|Configured netlists); runs in \S+$")
POINT_LINE = re.compile(r"^(\S+) (\S+(?: \w+=\S+)*)( mismatch)?: (.*)$")
FIGURE_WORD = re.compile(rf"(\w+)=(?:none|({NUMBER.pattern})(?:\.\.({NUMBER.pattern}))?(?:\(sigma [^)]*\))?)")
MORE_CELLS = re.compile(r"^(.+) and (\d+) more$")
CORE_CELLS = {"core", "bias", "stage1", "stage2"}
POINT_LOGS = ("run.log", "command.log", "post.log")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
# ngspice's meas lines carry the time of the value after it, as in 'name = 1.2e-03 at= 5e-08'
MEASURE_TAIL = re.compile(r"^(?:\s+(?:at|from|to)\s*=\s*\S+)*\s*$")
EXTRACTED_CORE = re.compile(r"(?m)^\* core, extracted by Magic\s*$")
VCE_DEVICE_LINE = re.compile(r"(?m)^vce peak (\S+) V at (\w+)\s*$")
POST_ERROR = re.compile(r"(?m)^error: (.*)$")


class MissingFile(PostError):
    pass


@dataclass(frozen=True)
class Point:
    bench: str
    where: str
    mismatch: bool
    figures: dict | None
    text: str


@dataclass(frozen=True)
class Log:
    path: Path
    points: list
    rows: list
    source: str

    @property
    def statuses(self):
        return dict(self.rows)


@dataclass(frozen=True)
class TableLine:
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str
    line: str
    name: str = ""


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Entry:
    log: str
    number: int
    line: str
    token: str
    tail: str


def run_paths(folder, group, bench):
    out = Path(folder, group, bench)
    return out, log_beside(out)


def log_beside(out):
    out = Path(out)
    return out.with_name(f"{out.name}.log")


def need(path):
    if not Path(path).is_file():
        raise MissingFile(f"{path} is missing")


def read_file(path, errors="strict"):
    need(path)
    try:
        return Path(path).read_text(errors=errors)
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"{path} cannot be read ({error})") from None


# Log of signoff sim

def read_figures(text):
    figures = {}
    for word in text.split(", "):
        match = FIGURE_WORD.fullmatch(word)
        if not match:
            return None
        figures[match[1]] = [parse_number(number) for number in match.groups()[1:] if number] or None
    return figures


def read_log(path, benches):
    path = Path(path)
    points, rows, source = [], [], None
    for line in read_file(path, errors="replace").splitlines():
        if not line.strip():
            continue
        summary, row, point = SUMMARY_LINE.match(line), ROW_LINE.match(line), POINT_LINE.match(line)
        if summary:
            if source is not None:
                raise PostError(f"{path} has two closing 'Not a sign-off.' lines")
            source = summary[1]
        elif row:
            if row[1] in dict(rows):
                raise PostError(f"{path} has two lines for row {row[1]}")
            rows.append((row[1], row[2]))
        elif point and point[1] in benches:
            found = Point(point[1], point[2], bool(point[3]), read_figures(point[4]), point[4])
            if any((known.bench, known.where, known.mismatch) == (found.bench, found.where, found.mismatch) for known in points):
                raise PostError(f"{path} has two lines for {found.bench} at {found.where}")
            points.append(found)
        else:
            raise PostError(f"{path} holds a line that is no figure, row or closing line: {line!r}")
    if source is None:
        raise PostError(f"{path} has no closing 'Not a sign-off.' line, so the run did not finish")
    return Log(path, points, rows, source)


def schematic_cells(source):
    if not source.startswith("Schematic of "):
        return [], 0
    cells = [cell.strip() for cell in source.removeprefix("Schematic of ").split(",")]
    more = MORE_CELLS.match(cells[-1])
    if more:
        return cells[:-1] + [more[1]], int(more[2])
    return cells, 0


def core_extracted(source):
    cells, more = schematic_cells(source)
    if CORE_CELLS & set(cells):
        return False
    if more:
        raise PostError(f"\"{source}\" leaves out {more} of the cells from the schematic, so whether the core was extracted is unknown")
    return True


def netlists(source):
    if not source.startswith("Schematic of "):
        return "the extracted core"
    cells = source.removeprefix("Schematic of ")
    if not core_extracted(source):
        return f"the schematic of {cells}, with no layout extracted"
    return f"the extracted core, with {cells} from the schematic"


# Table and values

def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0].strip() or cells[-1].strip():
        raise PostError(f"not a table line: {line!r}")
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def table_line(path, line):
    cells = split_cells(line)
    if len(cells) != len(TABLE_HEADER):
        raise PostError(f"{path} has a line of {len(cells)} cells: {line!r}")
    found = TableLine(*cells, line)

    # Check the figures, all given or none
    numbers = {"worst": found.worst, "least": found.least, "greatest": found.greatest}
    for name, cell in numbers.items():
        if cell and not is_number(cell):
            raise PostError(f"{path} holds {cell!r} as the {name} value of {found.about}, which is not a number")
    if len({bool(cell) for cell in [*numbers.values(), found.where]}) != 1:
        raise PostError(f"{path} gives only some of the figures of {found.about}: {line!r}")
    if not TABLE_STATUS.fullmatch(found.status):
        raise PostError(f"{path} gives {found.about} the status {found.status!r}, which signoff does not write")
    return found


def read_table(path):
    lines = [line for line in read_file(path).splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise PostError(f"{path} does not start with the header {' | '.join(TABLE_HEADER)}")
    if split_cells(lines[1]) != ["---"] * len(TABLE_HEADER):
        raise PostError(f"{path} has no line of dashes under its header")
    return [table_line(path, line) for line in lines[2:]]


def read_values(path):
    reader = csv.reader(io.StringIO(read_file(path), newline=""))
    try:
        if next(reader, None) != VALUES_HEADER:
            raise PostError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
        values = []
        for number, cells in enumerate(reader, start=2):
            if len(cells) != len(VALUES_HEADER):
                raise PostError(f"{path} line {number} has {len(cells)} cells for {len(VALUES_HEADER)} columns")
            row, where, value, unit, netlist = cells
            if not is_number(value):
                raise PostError(f"{path} holds {value!r} for row {row}, which is not a number")
            if netlist not in NETLIST_WORDS:
                raise PostError(f"{path} line {number} gives the netlist {netlist!r}, which signoff does not write")
            values.append(Value(row, where, parse_number(value), unit, netlist))
    except csv.Error as error:
        raise PostError(f"{path} cannot be read ({error})") from None
    return values


# Folder of one run

class RunFolder:
    def __init__(self, folder, log=None):
        self.folder = Path(folder)
        self.given_log = Path(log) if log is not None else None
        self.table_path = self.folder / "spec" / "table.md"
        self.values_path = self.folder / "spec" / "values.csv"
        self.sim_log = None
        self.logs = {}
        self.netlists = {}

    @property
    def log(self):
        return self.given_log or log_beside(self.folder)

    def read_log(self, benches):
        self.sim_log = read_log(self.log, benches)
        return self.sim_log

    def table(self):
        return read_table(self.table_path)

    def values(self):
        return read_values(self.values_path)

    def rows(self, benches):
        for path in (self.log, self.table_path, self.values_path):
            need(path)
        log, table, values = self.read_log(benches), self.table(), self.values()

        # Name each table line from the log, which lists the rows in the same order
        if len(log.rows) != len(table):
            raise PostError(f"{self.log} names {len(log.rows)} rows but {self.table_path} has {len(table)}")
        named = []
        for (name, status), line in zip(log.rows, table):
            if line.status not in (status, f"{status} (stretch)"):
                raise PostError(f"{self.log} says row {name} is {status!r} but {self.table_path} says {line.status!r}")
            if line.worst and not any(value.row == name and value.where == line.where for value in values):
                raise PostError(f"{self.values_path} has no value of row {name} at {line.where}")
            named.append(replace(line, name=name))
        unknown = sorted({value.row for value in values} - {name for name, _ in log.rows})
        if unknown:
            raise PostError(f"{self.values_path} holds values of {', '.join(unknown)}, which {self.log} does not name")
        return log, named

    # Folder of each bench at each point

    def where(self, bench, point):
        return self.folder / "spec" / bench / point

    def existing(self, bench, point):
        folder = self.where(bench, point)
        if not folder.parent.is_dir():
            raise PostError(f"{bench}: the run holds no folder {folder.parent}")
        if not folder.is_dir():
            raise PostError(f"{bench} at {point}: the run holds no folder {folder}")
        return folder

    def entries(self, bench, point):
        key = (bench, point)
        if key not in self.logs:
            self.logs[key] = self.read_logs(bench, point)
        return self.logs[key]

    def read_logs(self, bench, point):
        folder = self.existing(bench, point)
        print(f"reading {bench} at {point}")
        present = [name for name in POINT_LOGS if (folder / name).is_file()]
        if not {"run.log", "command.log"} & set(present):
            raise PostError(f"{bench} at {point}: {folder} holds neither run.log nor command.log")

        # Collect every line of the form name = value
        entries = {}
        for name in present:
            for number, line in enumerate(read_text(folder / name).splitlines(), start=1):
                match = FIGURE_LINE.match(line)
                if match:
                    entries.setdefault(match[1].lower(), []).append(Entry(name, number, line.strip(), match[2], match[3]))
        return entries

    def figure(self, bench, point, name):
        entries = self.entries(bench, point).get(name)
        if not entries:
            raise PostError(f"{bench} at {point}: the logs print no figure {name}")
        values = set()
        for entry in entries:
            if not is_number(entry.token) or not MEASURE_TAIL.match(entry.tail):
                raise PostError(
                    f"{bench} at {point}: figure {name} is garbled in {entry.log} line {entry.number} ({entry.line!r})"
                )
            values.add(parse_number(entry.token))
        if len(values) > 1:
            raise PostError(f"{bench} at {point}: figure {name} is printed with {len(values)} different values")
        return values.pop()

    def post_errors(self, bench, point):
        path = self.where(bench, point) / "post.log"
        return POST_ERROR.findall(path.read_text(errors="replace")) if path.is_file() else []

    def vce_device(self, bench, point):
        path = self.existing(bench, point) / "post.log"
        found = VCE_DEVICE_LINE.findall(read_text(path))
        if len(found) != 1:
            raise PostError(f"{bench} at {point}: post.log names the device of the peak Vce {len(found)} times, not once")
        return found[0][1]

    def netlist(self, bench, point):
        key = (bench, point)
        if key not in self.netlists:
            path = self.existing(bench, point) / "cells.spice"
            if not path.is_file():
                raise PostError(f"{bench} at {point}: no cells.spice, so the netlist it simulated is unknown")
            self.netlists[key] = "extracted layout" if EXTRACTED_CORE.search(read_text(path)) else "schematic"
        return self.netlists[key]

    def verdict(self):
        path = self.folder / "report.json"
        try:
            report = json.loads(read_text(path))
            verdict = report["verdict"]
            checks = report.get("checks", {})
        except (json.JSONDecodeError, KeyError, TypeError):
            raise PostError(f"{path}: not a signoff report with a verdict") from None
        failed = [
            f"{check} {item['name']} ({item['status']})"
            for check, body in checks.items()
            for item in body.get("items", [])
            if item.get("status") not in ("pass", "n/a")
        ]
        return f"SIGNOFF {verdict}", failed
