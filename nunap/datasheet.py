"""Datasheet generator"""

import argparse
import os
import re
import shlex
import sys
from pathlib import Path

import matplotlib.pyplot as plt

from .datasheet_plots import PLOTS, render
from .datasheet_run import Plan, Run, model_interface
from .datasheet_tables import OVERDRIVE, QUANTITIES, TABLES, least_input, netlists, number, read_summary
from .errors import PostError
from .parsing import read_text

TEMPLATE = "doc/datasheet.template.rst"
PAGE = "doc/datasheet.rst"
PLOT_FOLDER = "doc/plots"
CONFIG = "signoff/nunap.toml"
MODEL = "model/nunap.va"
PLACEHOLDER = re.compile(r"\{\{\s*(\w+)(?:\s+([^{}]*?))?\s*\}\}")


class Filler:
    def __init__(self, run, page, plots, model):
        self.run = run
        self.page = Path(page)
        self.plots = Path(plots)
        self.model = model
        self.images = {}
        self.summaries = {}

    def __call__(self, match):
        kind, argument = match[1], (match[2] or "").strip()
        method = getattr(self, f"fill_{kind}", None)
        if method is None:
            raise PostError(f"the template holds an unknown placeholder {match[0]!r}")
        return method(argument)

    def summary(self, key):
        if key not in QUANTITIES:
            raise PostError(f"the template names {key!r}, which is no figure of the datasheet")
        if key not in self.summaries:
            self.summaries[key] = read_summary(self.run, QUANTITIES[key])
        return self.summaries[key]

    def value(self, key, pick):
        summary = self.summary(key)
        return "missing" if summary is None else number(getattr(summary, pick), QUANTITIES[key].decimals)

    def fill_least(self, key):
        return self.value(key, "least")

    def fill_typical(self, key):
        return self.value(key, "typical")

    def fill_greatest(self, key):
        return self.value(key, "greatest")

    def fill_least_corner(self, key):
        summary = self.summary(key)
        return "missing" if summary is None else summary.least_corner

    def fill_greatest_corner(self, key):
        summary = self.summary(key)
        return "missing" if summary is None else summary.greatest_corner

    def fill_least_input(self, _):
        found = least_input([self.summary(quantity.key) for quantity in OVERDRIVE])
        return "missing" if found is None else number(found[0], OVERDRIVE[0].decimals)

    def fill_least_input_corner(self, _):
        found = least_input([self.summary(quantity.key) for quantity in OVERDRIVE])
        return "missing" if found is None else f"{found[1]} at {found[2]}"

    def fill_source(self, argument):
        benches = list(dict.fromkeys(quantity.bench for quantity in QUANTITIES.values())) if argument == "all" else argument.split()
        for quantity in QUANTITIES.values():
            if quantity.bench in benches:
                for corner in self.run.plan.bench_corners(quantity.bench):
                    self.run.attempt(self.run.netlist, quantity.bench, quantity.point(corner))
        return netlists(self.run, benches)

    def fill_config(self, _):
        return self.run.plan.config.as_posix()

    def fill_run(self, _):
        return f"``{self.run.folder}``"

    def fill_verdict(self, _):
        found = self.run.attempt(self.run.verdict)
        if found is None:
            return "missing"
        verdict, failed = found
        text = f"The run ended in {verdict}"
        if failed:
            return text + f", and these items did not pass in it: {', '.join(failed)}."
        return text + ", and every item passed in it."

    def fill_table(self, name):
        if name not in TABLES:
            raise PostError(f"the template names a table {name!r}, which the generator does not write")
        return TABLES[name](self.run)

    def fill_plot(self, name):
        if name not in PLOTS:
            raise PostError(f"the template names a plot {name!r}, which the generator does not draw")
        print(f"drawing {name}")
        found = self.run.attempt(PLOTS[name], self.run)
        caption = "missing" if found is None else found[1]
        self.images[name] = found
        path = Path(os.path.relpath(self.plots / f"datasheet_{name}.png", self.page.parent)).as_posix()
        return f".. figure:: {path}\n   :width: 100%\n\n   {caption}"

    def fill_model_example(self, _):
        interface = self.run.attempt(model_interface, self.model)
        cards = self.run.attempt(self.run.model_cards, "tt")
        if interface is None or cards is None:
            return "missing"
        module, ports, _ = interface
        foreign = [name for name, card_module, _ in cards if card_module != module]
        if foreign:
            self.run.errors.append(f"model at tt: the cards {', '.join(foreign)} in model.inc are not of module {module}")
            return "missing"
        high = next((name for name, _, value in cards if value == 1), cards[0][0])
        path = self.run.where("model", "tt") / "model.inc"
        lines = [
            ".. code-block:: text",
            "",
            f"   .include {path.as_posix()}",
            f"   N1 {' '.join(ports)} {high}",
            "",
            "   .control",
            "   pre_osdi build/nunap.osdi",
            "   .endc",
        ]
        return "\n".join(lines)

    def fill_model_cards(self, _):
        cards = self.run.attempt(self.run.model_cards, "tt")
        if cards is None:
            return "missing"
        return " and ".join(f"``{name}`` (range={value})" for name, _, value in cards)

    def fill_model_ports(self, _):
        interface = self.run.attempt(model_interface, self.model)
        return "missing" if interface is None else ", ".join(interface[1])


def strip_template_comment(text):
    # Drop the template's own opening comment, which speaks of the template rather than the page
    lines = text.splitlines()
    if lines and lines[0].startswith(".."):
        while lines and lines[0].strip():
            lines.pop(0)
    return "\n".join(lines).lstrip("\n")


def generate(options, command):
    plan = Plan(options.config, options.corners, options.samples)
    run = Run(options.run, plan)
    if not run.folder.is_dir():
        raise PostError(f"the run folder {run.folder} does not exist")
    print(f"reading run {run.folder} at {', '.join(plan.corner_names)}")

    # Fill the template
    filler = Filler(run, options.out, options.plots, options.model)
    template = strip_template_comment(read_text(Path(options.template)))
    body = PLACEHOLDER.sub(filler, template)
    if "{{" in body or "}}" in body:
        raise PostError(f"{options.template} holds a placeholder that the generator cannot read")
    if run.errors:
        for found in filler.images.values():
            if found is not None:
                plt.close(found[0])
        for error in sorted(run.errors):
            print(f"error: {error}", file=sys.stderr)
        raise PostError(f"the run lacks {len(run.errors)} items that the datasheet needs, nothing was written")

    # Render the plots before writing anything
    origin = f"Generated by {command} from the template {options.template} and the run folder {run.folder}."
    images = {}
    for name, (figure, caption) in filler.images.items():
        images[name] = render(figure, {"Title": f"Nunap datasheet, {name}", "Description": caption, "Comment": origin, "Source": str(run.folder)})

    # Write the plots and the page
    Path(options.plots).mkdir(parents=True, exist_ok=True)
    for name, data in images.items():
        path = Path(options.plots) / f"datasheet_{name}.png"
        path.write_bytes(data)
        print(f"wrote {path}, {len(data)} bytes")
    header = f".. {origin}\n   Edit the template or the generator and run it again, not this file.\n\n"
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(header + body.rstrip() + "\n")
    print(f"wrote {options.out}")


def corner_list(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        raise argparse.ArgumentTypeError("name at least one corner")
    return names


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m nunap.datasheet", description="Write the datasheet from one signoff run.")
    parser.add_argument("--run", required=True, help="the run folder, such as build/signoff/nunap")
    parser.add_argument("--config", default=CONFIG, help="the configuration that the run used")
    parser.add_argument("--template", default=TEMPLATE)
    parser.add_argument("--out", default=PAGE, help="the page to write")
    parser.add_argument("--plots", default=PLOT_FOLDER, help="the folder for the plots")
    parser.add_argument("--model", default=MODEL, help="the Verilog-A model")
    parser.add_argument("--corners", type=corner_list, help="corners to read, separated by commas (default: every corner)")
    parser.add_argument("--samples", type=int, help="at most this many mismatch samples of each sampled row")
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    options = build_parser().parse_args(argv)
    command = "python3 -m nunap.datasheet " + shlex.join(argv)
    try:
        generate(options, command)
    except PostError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
