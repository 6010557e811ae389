"""Datasheet run reading"""

import csv
import re
import shlex
from dataclasses import dataclass
from pathlib import Path

from .errors import PostError
from .parsing import parse_number, read_config, read_text
from .run_folder import RunFolder

ROOT = Path(__file__).resolve().parents[1]
CURVE_HEADER = ["source", "range", "freq_ghz", "pin_dbm", "pout_dbm", "gain_db"]
CURVE_SOURCES = ("model", "transistors")
RANGES = ("high", "low")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = ""
    cap: str = ""
    hbt: str = ""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    corners: tuple | None
    samples: int
    stretch: bool
    at: tuple = ()

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}"
        if self.maximum is not None:
            return f"at most {self.maximum:g}"
        return "no limit"


def at_suffixes(config, row):
    """The folder suffixes of a row's points away from the bench's defaults, as in tt_iref_cap_20p."""
    at = row.get("at", {})
    if len(at) > 1:
        raise PostError(f"{config}: row {row['name']} sets {len(at)} parameters with at, and the datasheet reads one")
    return tuple(f"{name}_{value}" for name, values in at.items() for value in values)


class Plan:
    def __init__(self, config, corners=None, samples=None):
        data = read_config(config)
        self.config = Path(config)
        every = [Corner(**{key: value for key, value in corner.items() if key in Corner.__dataclass_fields__}) for corner in data.get("corner", [])]
        names = [corner.name for corner in every]
        if corners is None:
            chosen = names
        else:
            unknown = [name for name in corners if name not in names]
            if unknown:
                raise PostError(f"{config} has no corner {', '.join(unknown)}")
            chosen = list(corners)
        if "tt" not in chosen:
            raise PostError("the corners must include tt, which gives the typical value")
        self.corners = [corner for corner in every if corner.name in chosen]
        self.samples = samples
        self.rows = []
        for row in data.get("spec", []):
            self.rows.append(Row(
                row["name"], row["figure"], row.get("min"), row.get("max"),
                tuple(row["corners"]) if "corners" in row else None, int(row.get("samples", 0)), bool(row.get("stretch", False)),
                at_suffixes(config, row),
            ))

    @property
    def corner_names(self):
        return [corner.name for corner in self.corners]

    def rows_of(self, bench, figure, at=""):
        return [
            row for row in self.rows
            if row.figure == f"{bench}.{figure}" and not row.samples and (at in row.at if at else not row.at)
        ]

    def bench_corners(self, bench):
        # Take every corner where no row names the bench, so that an absent run shows as missing folders
        rows = [row for row in self.rows if row.bench == bench and not row.samples]
        if not rows or any(row.corners is None for row in rows):
            return self.corner_names
        wanted = {corner for row in rows for corner in row.corners}
        return [name for name in self.corner_names if name in wanted]

    def sample_points(self, bench, figure):
        points = []
        for row in self.rows:
            if row.figure != f"{bench}.{figure}" or not row.samples:
                continue
            count = row.samples if self.samples is None else min(row.samples, self.samples)
            for corner in row.corners or ("tt",):
                if corner in self.corner_names:
                    points += [f"{corner}_sample_{index}" for index in range(1, count + 1)]
        return list(dict.fromkeys(points))


def post_options(folder, kind):
    """Options of the nunap.post command that a run folder's post step ran."""
    from .post import build_parser

    path = Path(folder) / "post.log.cmd"
    words = shlex.split(read_text(path))
    command = shlex.split(words[-1]) if words else []
    if "nunap.post" not in command:
        raise PostError(f"{path}: not a python3 -m nunap.post command")
    arguments = command[command.index("nunap.post") + 1:]
    try:
        options = build_parser().parse_args(arguments)
    except SystemExit:
        raise PostError(f"{path}: nunap.post does not accept {' '.join(arguments)!r}") from None
    if options.kind != kind:
        raise PostError(f"{path}: runs nunap.post {options.kind}, not {kind}")
    return options


class Run(RunFolder):
    def __init__(self, folder, plan):
        super().__init__(folder)
        self.plan = plan
        self.errors = []
        self.model_curves = {}

    def attempt(self, function, *arguments):
        # Keep reading after a failure, so that one pass lists everything that the run lacks
        try:
            return function(*arguments)
        except PostError as error:
            if str(error) not in self.errors:
                self.errors.append(str(error))
            return None

    def post_options(self, bench, point, kind):
        return post_options(self.where(bench, point), kind)

    def drive_levels(self, bench, point):
        from .compression import read_levels
        from .waves import read_wrdata

        options = self.post_options(bench, point, "p1db")
        try:
            table = read_wrdata(self.where(bench, point) / options.file, ("time", "v(src)", "v(out)"))
            levels, _ = read_levels(table, options.freq, options.start, options.hold, options.window, options.levels)
        except PostError as error:
            raise PostError(f"{bench} at {point}: {error}") from None
        return options.freq, levels

    def transistor_levels(self, bench, point):
        freq, levels = self.drive_levels(bench, point)
        return freq, [(level.pin_dbm, level.pout_dbm, level.gain_db) for level in levels]

    def am_pm_levels(self, bench, point):
        from .compression import am_pm_curve

        freq, levels = self.drive_levels(bench, point)
        return freq, am_pm_curve(levels)

    def curves(self, point):
        if point not in self.model_curves:
            self.model_curves[point] = self.read_curves(point)
        return self.model_curves[point]

    def read_curves(self, point):
        path = self.existing("model", point) / "curves.csv"
        lines = read_text(path).splitlines()
        reader = csv.reader(lines)
        if next(reader, None) != CURVE_HEADER:
            raise PostError(f"{path}: does not start with the header {','.join(CURVE_HEADER)}")

        # Group the points by source, range and frequency
        curves = {}
        for number, cells in enumerate(reader, start=2):
            if len(cells) != len(CURVE_HEADER):
                raise PostError(f"{path} line {number}: {len(cells)} cells for {len(CURVE_HEADER)} columns")
            source, band, *numbers = cells
            if source not in CURVE_SOURCES or band not in RANGES:
                raise PostError(f"{path} line {number}: source {source!r} or range {band!r} is unknown")
            try:
                freq, pin, pout, gain = (parse_number(cell.strip()) for cell in numbers)
            except ValueError as error:
                raise PostError(f"{path} line {number}: {error.args[0]!r} is not a number") from None
            curves.setdefault((source, band, round(freq, 3)), []).append((pin, pout, gain))
        return curves

    def curve(self, point, source, band, freq_ghz):
        path = self.where("model", point) / "curves.csv"
        found = self.curves(point).get((source, band, round(freq_ghz, 3)))
        if not found or len(found) < 2:
            raise PostError(f"{path}: no {source} curve of the {band} range at {freq_ghz:g} GHz")
        found = sorted(found)
        if any(later[0] == earlier[0] for earlier, later in zip(found, found[1:])):
            raise PostError(f"{path}: the {source} curve of the {band} range at {freq_ghz:g} GHz repeats an input power")
        return found

    def model_cards(self, point):
        path = self.existing("model", point) / "model.inc"
        cards = re.findall(r"(?m)^\.model\s+(\S+)\s+(\S+)\s+range\s*=\s*(\d+)", read_text(path))
        if not cards:
            raise PostError(f"{path}: holds no .model card with a range parameter")
        return [(name, module, int(value)) for name, module, value in cards]


def model_interface(path):
    text = read_text(Path(path))
    module = re.search(r"(?m)^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;", text)
    if not module:
        raise PostError(f"{path}: no module declaration")
    ports = [port.strip() for port in module[2].split(",") if port.strip()]
    parameters = dict(re.findall(r"(?m)^\s*parameter\s+(?:real|integer)\s+(\w+)\s*=\s*([^\s;]+)", text))
    if "range" not in parameters:
        raise PostError(f"{path}: module {module[1]} has no parameter range")
    return module[1], ports, parameters
