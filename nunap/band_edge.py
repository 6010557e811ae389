"""Band-edge compression page"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .crossings import list_table, literal, page_main
from .datasheet_tables import number
from .errors import PostError
from .parsing import ROOT, read_config, read_text
from .run_folder import MissingFile, RunFolder, run_paths

FOLDER = Path("build/band_edge")
PAGE = Path("doc/band_edge.rst")
CONFIG = "signoff/nunap.toml"
COMMIT_FILE = "commit.txt"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
CARRIERS = {"p1db_high_3g1": 3.1, "p1db_high": 6.5, "p1db_high_10g6": 10.6}
FIGURES = {"op1db_dbm": 2, "ip1db_dbm": 2, "gain_ss_db": 2, "vce_peak_v": 3, "am_pm_deg": 2}
COMMIT = re.compile(r"^([0-9a-f]{7,40})(-dirty)?$")
UNDECIDED = "no level reaches "


@dataclass
class Result:
    corner: str
    bench: str
    figures: dict = field(default_factory=dict)
    device: str = ""
    netlist: str = ""
    state: str = "read"
    reason: str = ""

    @property
    def carrier(self):
        return CARRIERS[self.bench]


def read_commit(folder):
    path = Path(folder) / COMMIT_FILE
    text = read_text(path).strip()
    match = COMMIT.match(text)
    if not match:
        raise PostError(f"{path}: {text!r} is not a commit as git describe --always --dirty writes it")
    return match[1], bool(match[2])


def failure(result, state, reason):
    result.state, result.reason = state, reason
    result.figures, result.device = {}, ""
    return result


def read_result(folder, corner, bench):
    result = Result(corner, bench)
    run = RunFolder(*run_paths(folder, corner, bench))
    try:
        run.read_log([bench])
    except MissingFile as error:
        return failure(result, "failed", f"{error}, so the run never started")
    except PostError as error:
        return failure(result, "failed", str(error))

    # An error from the post-processing says why no figure came
    errors = run.post_errors(bench, corner)
    undecided = [error for error in errors if error.startswith(UNDECIDED)]
    if undecided:
        return failure(result, "undecided", undecided[0])
    if errors:
        return failure(result, "failed", errors[0])

    try:
        result.figures = {name: run.figure(bench, corner, name) for name in FIGURES}
        result.device = run.vce_device(bench, corner)
        result.netlist = run.netlist(bench, corner)
    except PostError as error:
        return failure(result, "failed", str(error))
    return result


def cells(result):
    if result.state != "read":
        return [result.state] * (len(FIGURES) + 1)
    return [number(result.figures[name], decimals) for name, decimals in FIGURES.items()] + [literal(result.device)]


def netlist_sentence(results):
    found = sorted({result.netlist for result in results if result.state == "read"})
    if found == ["extracted layout"]:
        return ("Every figure comes from the core drawn in Magic and extracted with capacitance only, "
                "as each run's ``cells.spice`` says, with the chokes, the output network and the pads from their schematics.")
    if not found:
        return "No run gave figures, so no run says which netlist it simulated."
    return (f"The runs simulated the core from its {' and '.join(found)}, as their ``cells.spice`` files say, "
            "so their figures are not all from the extracted core.")


def carrier_sentences(results):
    sentences = []
    for carrier in sorted(set(CARRIERS.values())):
        read = [result for result in results if result.carrier == carrier and result.state == "read"]
        if not read:
            sentences.append(f"At {carrier:g} GHz no run gave figures.")
            continue
        least = min(read, key=lambda result: result.figures["op1db_dbm"])
        most = max(read, key=lambda result: result.figures["vce_peak_v"])
        turned = max(read, key=lambda result: result.figures["am_pm_deg"])
        sentence = (f"At {carrier:g} GHz the output P1dB is least at {least.corner} "
                    f"({number(least.figures['op1db_dbm'], 2)} dBm), the peak Vce is greatest at {most.corner} "
                    f"({number(most.figures['vce_peak_v'], 3)} V on {literal(most.device)}), and the AM-PM is greatest "
                    f"at {turned.corner} ({number(turned.figures['am_pm_deg'], 2)} degrees)")
        missing = len([result for result in results if result.carrier == carrier]) - len(read)
        sentences.append(sentence + (f", over {len(read)} of the {len(read) + missing} corners." if missing else "."))
    return sentences


def rows_of_edges(config):
    edges = [bench for bench in CARRIERS if bench != "p1db_high"]
    return [row["name"] for row in read_config(ROOT / config).get("spec", []) if row["figure"].split(".")[0] in edges]


def rows_sentence(rows):
    if not rows:
        return f"No row of ``{CONFIG}`` names the band-edge benches yet, so ``signoff run`` leaves them out."
    return f"The rows {', '.join(literal(row) for row in rows)} of ``{CONFIG}`` judge them in ``signoff run`` at their own corners."


def render(results, commit, dirty, folder, command, config=CONFIG):
    source = f"commit {commit}" + (" with changes that were not committed" if dirty else "")
    unread = [result for result in results if result.state != "read"]
    lines = [
        f".. Generated by {command} from the runs in {folder}.",
        "   Edit the generator or run make band-edge again, not this file.",
        "",
        "Band-edge compression",
        "=====================",
        "",
        "A ranging burst spans the whole band from 3.1 to 10.6 GHz, so the output compression point of the high range "
        "matters at the edges of the band as well as at 6.5 GHz. "
        "The sign-off judges the output P1dB, the peak Vce and the AM-PM at 6.5 GHz with ``p1db_high``. "
        "This page gives them at 3.1 and 10.6 GHz too, from ``p1db_high_3g1`` and ``p1db_high_10g6``. "
        "These benches share the stepped drive of ``bench/p1db_drive.sp`` and the post-processing of ``p1db_high``, "
        "and differ from it only in the carrier.",
        "",
        f"The figures below come from ``make band-edge`` on {source}, with the runs in ``{folder}``. "
        + netlist_sentence(results),
        "",
        "Running the benches",
        "-------------------",
        "",
        "You rerun every bench at every corner from the project root with the command below.",
        "",
        ".. code-block:: sh",
        "",
        "   make band-edge",
        "",
        f"The target draws the core, records the commit in ``{folder}/{COMMIT_FILE}`` and runs "
        f"{', '.join(literal(bench) for bench in list(CARRIERS)[:-1])} and {literal(list(CARRIERS)[-1])} "
        "at the five corners with ``--samples 0``. "
        "Three ngspice runs go at a time, each with one thread, and each run writes into its own folder "
        f"``{folder}/CORNER/BENCH`` with its log beside it as ``BENCH.log``. The target then writes this page. "
        "It is not part of CI. " + rows_sentence(rows_of_edges(config)),
        "",
        "You can rerun one bench at one corner while you work, for example:",
        "",
        ".. code-block:: sh",
        "",
        f"   signoff sim {CONFIG} p1db_high_3g1 --corner slow_cold --samples 0",
        "",
        "Results",
        "-------",
        "",
        "Each line gives one run. The input P1dB is the available power of the 50 ohm source, and the gain is the "
        "gain at the lowest level of the drive. The peak Vce is the highest collector-emitter voltage of any npn13G2 "
        "of the driver, bias devices included, over the first level that compresses 1 dB, and the device column "
        "names the device that reaches it. The AM-PM is the turn of the output phase, against the source, from the "
        "lowest level of the drive to the output P1dB. A run that gave no figure is listed as failed, or as undecided when "
        "no level reached 1 dB of compression.",
        "",
    ]
    rows = [[result.corner, f"{result.carrier:g}", *cells(result)] for result in results]
    lines += list_table(
        ["Corner", "Carrier (GHz)", "Output P1dB (dBm)", "Input P1dB (dBm)", "Gain (dB)", "Peak Vce (V)", "AM-PM (deg)", "Device"],
        rows, [12, 11, 12, 12, 9, 11, 11, 12],
    )
    lines += [" ".join(carrier_sentences(results)), ""]
    if unread:
        lines += [f"{len(unread)} of the {len(results)} runs gave no figures, and each must be read in its log:", ""]
        for result in unread:
            lines.append(f"* ``{result.bench}`` at {result.corner} {result.state}: {result.reason}.")
        lines += [""]
    else:
        lines += [f"All {len(results)} runs gave their figures.", ""]
    return "\n".join(lines).rstrip() + "\n"


def generate(folder=FOLDER, page=PAGE, command="python3 -m nunap.band_edge"):
    try:
        commit, dirty = read_commit(folder)
    except PostError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    results = []
    for corner in CORNERS:
        for bench in CARRIERS:
            result = read_result(folder, corner, bench)
            state = result.state if result.state != "read" else f"output P1dB {result.figures['op1db_dbm']:.2f} dBm"
            print(f"read {bench} at {corner}: {state}")
            results.append(result)

    # Write the page even with failed runs, so that they show as such
    Path(page).parent.mkdir(parents=True, exist_ok=True)
    Path(page).write_text(render(results, commit, dirty, folder, command))
    print(f"wrote {page}")

    unread = [result for result in results if result.state != "read"]
    for result in unread:
        print(f"error: {result.bench} at {result.corner} {result.state}: {result.reason}", file=sys.stderr)
    return 1 if unread else 0


def print_runs(folder=FOLDER):
    for corner in CORNERS:
        for bench in CARRIERS:
            out, log = run_paths(folder, corner, bench)
            print(bench, corner, out, log)


def main(argv=None):
    return page_main(argv, "nunap.band_edge", "Write the band-edge page from the signoff sim runs.", FOLDER, PAGE, print_runs, generate)


if __name__ == "__main__":
    sys.exit(main())
