"""Crossings page"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import run_folder
from .errors import PostError
from .parsing import read_config
from .run_folder import RunFolder, netlists

ROOT = Path(__file__).resolve().parents[1]
FOLDER = Path("build/crossings")
PAGE = Path("doc/crossings.rst")
CONFIG = "crossings/nunap.toml"
PROJECT = "signoff/nunap.toml"
BENCHES = ("sp_high", "sp_low", "bias_step", "power", "p1db_high", "esd_vcc", "esd_rfin", "supply_ramp")
UNPOWERED = ("esd_vcc", "esd_rfin")


@dataclass(frozen=True)
class Crossing:
    name: str
    config: str
    corner: str
    supply: str = ""

    def options(self):
        return ["--at", f"vdd={self.supply}"] if self.supply else []

    def bears_on(self, bench):
        # A discharge bench leaves the part unpowered, so a supply crossing changes nothing in it
        return not (self.supply and bench in UNPOWERED)

    def command(self, bench):
        words = ["signoff", "sim", self.config, bench, "--corner", self.corner, *self.options(), "--samples", "0"]
        return " ".join(words)


CROSSINGS = (
    Crossing("slow_cold_high_supply", PROJECT, "slow_cold", "1.89"),
    Crossing("fast_hot_low_supply", PROJECT, "fast_hot", "1.71"),
    Crossing("slow_cold_fast_passives", CONFIG, "slow_cold_fast_passives"),
    Crossing("slow_hot_fast_passives", CONFIG, "slow_hot_fast_passives"),
    Crossing("fast_cold_slow_passives", CONFIG, "fast_cold_slow_passives"),
    Crossing("fast_hot_slow_passives", CONFIG, "fast_hot_slow_passives"),
)


@dataclass
class Figure:
    row: str
    limit: str
    value: str
    unit: str
    where: str
    status: str

    @property
    def verdict(self):
        if self.value and self.status.startswith("met"):
            return "met"
        if self.value and self.status.startswith("missed"):
            return "missed"
        return "no figure"


@dataclass
class Run:
    crossing: Crossing
    bench: str
    figures: list = field(default_factory=list)
    source: str = ""
    error: str = ""


def run_paths(folder, crossing, bench):
    return run_folder.run_paths(folder, crossing.name, bench)


def read_run(folder, crossing, bench):
    run, found = Run(crossing, bench), RunFolder(*run_paths(folder, crossing, bench))
    try:
        _, rows = found.rows([bench])
        run.figures = [Figure(row.name, row.limit, row.worst, row.unit, row.where, row.status) for row in rows]
        if not run.figures:
            raise PostError(f"{found.table_path} holds no row")
    except PostError as error:
        run.figures, run.error = [], str(error)

    # Keep what a log that was read says, beside a table that was not
    if found.sim_log:
        run.source = found.sim_log.source
    return run


def read_corners(config):
    tables = read_config(ROOT / config)
    return {corner["name"]: corner for corner in tables.get("corner", [])}


def describe(crossing):
    corner = read_corners(crossing.config).get(crossing.corner)
    if corner is None:
        raise PostError(f"{crossing.config} has no corner {crossing.corner}")
    supply = crossing.supply or f"{corner['vdd']:g}"
    return [
        crossing.name,
        corner.get("process", ""),
        corner.get("hbt", ""),
        corner.get("res", ""),
        corner.get("cap", ""),
        f"{supply} V",
        f"{corner['temp']:g} C",
        f"``{crossing.corner}`` in ``{crossing.config}``" + (f" at ``vdd={crossing.supply}``" if crossing.supply else ""),
    ]


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return lines + [""]


def literal(text):
    return f"``{text}``" if text else ""


def source_sentence(runs):
    sources = sorted({run.source for run in runs if run.source})
    if not sources:
        return "No run left a log that says which netlists it simulated."
    if len(sources) == 1 and all(run.source for run in runs):
        return f"Every figure comes from {netlists(sources[0])}, as each of the {len(runs)} run logs says (\"{sources[0]}\")."
    sentences = []
    for source in sources:
        count = sum(run.source == source for run in runs)
        sentences.append(f"In {count} of {len(runs)} runs the figures come from {netlists(source)}, as the run log says (\"{source}\").")
    return " ".join(sentences)


def render(runs, crossings, benches):
    met = sum(figure.verdict == "met" for run in runs for figure in run.figures)
    missed = [(run, figure) for run in runs for figure in run.figures if figure.verdict == "missed"]
    unmeasured = [(run, figure) for run in runs for figure in run.figures if figure.verdict == "no figure"]
    failed = [run for run in runs if run.error]
    bench_list = ", ".join(f"``{bench}``" for bench in benches)

    # Opening and set-up
    lines = [
        "Crossings",
        "=========",
        "",
        "This page is generated by ``make crossings``, which runs the benches and then ``python3 -m nunap.crossings``. "
        "Change the generator or rerun the target rather than editing the page. " + source_sentence(runs),
        "",
        "Nunap is signed off at the five corners of the locked limits file, where the resistors, capacitors and HBTs "
        "follow the MOS devices and the supply follows the process (1.71 V when slow, 1.89 V when fast). "
        "The specification's ranges also allow combinations that these corners leave out, and the corners count as "
        "closed only once each block's shortest bench has run at them. "
        "These crossings are run once outside CI, and every result is kept here, misses included.",
        "",
        "The six crossings are slow and cold devices at the highest supply, fast and hot devices at the lowest, "
        "and passives at the opposite corner to the transistors at -40 C and at 85 C. "
        "The HBTs stay with the MOS devices, and the supply stays with the process where only the passives cross.",
        "",
    ]
    lines += list_table(
        ["Crossing", "MOS", "HBT", "Resistors", "Capacitors", "VCC", "Temperature", "Corner"],
        [describe(crossing) for crossing in crossings],
        [22, 6, 6, 9, 9, 7, 10, 31],
    )

    # Rerun
    lines += [
        "Running the crossings",
        "---------------------",
        "",
        "You rerun every crossing from the project root with the command below.",
        "",
        ".. code-block:: sh",
        "",
        "   make crossings",
        "",
        f"It runs {bench_list} at each crossing with ``--samples 0``, so the mismatch rows are left out. "
        + (f"The discharge benches {', '.join(f'``{bench}``' for bench in UNPOWERED if bench in benches)} leave the part "
           "unpowered, so they run at the passive crossings alone. " if any(bench in benches for bench in UNPOWERED) else "")
        +
        "Three ngspice runs go at a time, each with one thread, and each run writes into its own folder "
        f"``{FOLDER}/CROSSING/BENCH`` with its log beside it as ``BENCH.log``. The target then writes this page. "
        "The generator exits with an error when a run left no output or an output it cannot read, "
        "or when a row was not measured.",
        "",
        "The supply crossings use the project's own configuration with the supply set by ``--at``. "
        f"The passive crossings use ``{CONFIG}``, which includes ``{PROJECT}`` and adds only their corners, "
        "so the rows, limits and benches are the project's own. CI never reads that file.",
        "",
        "You can rerun one bench at one crossing while you work, for example:",
        "",
        ".. code-block:: sh",
        "",
        f"   {crossings[0].command(benches[0])}",
        f"   {crossings[-1].command(benches[-1])}",
        "",
        "Note that ``--corner`` replaces each row's own corners. Rows that the limits file holds at typical alone, "
        "such as the DC power rows, are therefore judged at the crossing too.",
        "",
    ]

    # Summary
    lines += [
        "Results",
        "-------",
        "",
        "The limits and verdicts below are the ones that ``signoff sim`` printed in each run's ``table.md``. "
        "The value is the run's figure as printed there.",
        "",
    ]
    summary = []
    for crossing in crossings:
        crossing_runs = [run for run in runs if run.crossing == crossing]
        counts = [sum(figure.verdict == verdict for run in crossing_runs for figure in run.figures) for verdict in ("met", "missed", "no figure")]
        summary.append([crossing.name, *map(str, counts), str(sum(bool(run.error) for run in crossing_runs))])
    lines += list_table(["Crossing", "Met", "Missed", "Not measured", "Runs without output"], summary, [40, 10, 10, 15, 15])
    lines += [f"Of {met + len(missed) + len(unmeasured)} figures, {met} met their row and {len(missed)} missed it."]
    if unmeasured:
        lines[-1] += f" {len(unmeasured)} were not measured, because their run failed."
    if failed:
        lines[-1] += f" {len(failed)} runs left no output that could be read."
    lines += [""]
    if missed:
        lines += ["These figures missed their row:", ""]
        for run, figure in missed:
            line = f"* ``{figure.row}`` at {run.crossing.name} in ``{run.bench}``, {figure.value} {figure.unit} against {figure.limit} {figure.unit}".rstrip() + "."
            if "stretch" in figure.status:
                line += " This is a stretch row, which gates nothing."
            lines.append(line)
        lines += [""]
    if unmeasured or failed:
        lines += ["These runs gave no figure, and each must be read in its log:", ""]
        for run, figure in unmeasured:
            lines.append(f"* ``{figure.row}`` at {run.crossing.name} in ``{run.bench}`` was {figure.status}.")
        for run in failed:
            lines.append(f"* ``{run.bench}`` at {run.crossing.name} left no readable output ({run.error}).")
        lines += [""]

    # Each crossing
    for crossing in crossings:
        lines += [crossing.name, "~" * len(crossing.name), "", f"Run as ``{crossing.command('BENCH')}``.", ""]
        rows = []
        for run in [run for run in runs if run.crossing == crossing]:
            if run.error:
                rows.append([literal(run.bench), "", "", "no output", "", "run left no readable output"])
                continue
            for figure in run.figures:
                rows.append([literal(run.bench), literal(figure.row), figure.limit, figure.value or "no figure", figure.unit, figure.status])
        lines += list_table(["Bench", "Row", "Limit", "Value", "Unit", "Verdict"], rows, [12, 20, 26, 12, 8, 22])

    return "\n".join(lines).rstrip() + "\n"


def generate(folder=FOLDER, page=PAGE, crossings=CROSSINGS, benches=BENCHES):
    runs = []
    for crossing in crossings:
        for bench in filter(crossing.bears_on, benches):
            run = read_run(folder, crossing, bench)
            state = run.error or f"{len(run.figures)} rows"
            print(f"read {bench} at {crossing.name}: {state}")
            runs.append(run)

    # Write the page even with failed runs, so that they show as such
    try:
        text = render(runs, crossings, benches)
    except PostError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(page).parent.mkdir(parents=True, exist_ok=True)
    Path(page).write_text(text)
    print(f"wrote {page}")

    # Report misses, then fail on anything unread
    for run in runs:
        for figure in run.figures:
            if figure.verdict != "met":
                value = f"{figure.value} {figure.unit}".strip() if figure.value else "no value"
                print(f"{figure.verdict}: {figure.row} at {run.crossing.name} ({run.bench}), {value} against {figure.limit}")
    failed = [run for run in runs if run.error]
    unmeasured = [figure for run in runs for figure in run.figures if figure.verdict == "no figure"]
    for run in failed:
        print(f"error: {run.bench} at {run.crossing.name}: {run.error}", file=sys.stderr)
    if unmeasured:
        print(f"error: {len(unmeasured)} rows were not measured", file=sys.stderr)
    return 1 if failed or unmeasured else 0


def print_runs(folder=FOLDER, crossings=CROSSINGS, benches=BENCHES):
    # Start the long P1dB transients first, so that the three slots stay full to the end
    for bench in reversed(benches):
        for crossing in [crossing for crossing in crossings if crossing.bears_on(bench)]:
            out, log = run_paths(folder, crossing, bench)
            print(crossing.config, bench, crossing.corner, out, log, *crossing.options())


def page_main(argv, module, description, folder, page, print_runs, generate):
    """Command line of a page writer: print its runs for the Makefile, or write its page."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}", description=description)
    parser.add_argument("--folder", default=str(folder), help="where the runs are")
    parser.add_argument("--page", default=str(page), help="the page to write")
    parser.add_argument("--runs", action="store_true", help="print one line for each run, for the Makefile, and read nothing")
    arguments = parser.parse_args(argv)
    if arguments.runs:
        print_runs(arguments.folder)
        return 0
    return generate(arguments.folder, arguments.page)


def main(argv=None):
    return page_main(argv, "nunap.crossings", "Write the crossings page from the signoff sim runs.", FOLDER, PAGE, print_runs, generate)


if __name__ == "__main__":
    sys.exit(main())
