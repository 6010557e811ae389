"""Touchstone views of both ranges"""

import argparse
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .errors import PostError
from .parsing import read_config, read_text
from .touchstone import read_touchstone

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/nunap.toml"
LIMITS = "signoff/nunap.limits.toml"
OUT = "build/views"
RANGES = ("high", "low")
PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance"}


def read_corners(path):
    corners = read_config(path).get("corner", [])
    if not corners:
        raise PostError(f"{path}: no [[corner]] tables")
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise PostError(f"{path}: corner {corner.get('name', '?')} lacks {', '.join(missing)}")
    return corners


def read_core(path):
    core = next((cell for cell in read_config(path).get("cell", []) if cell.get("name") == "core"), None)
    if core is None or "layout" not in core:
        raise PostError(f"{path}: the core has no layout, so no view of the extracted core can be written")
    return core


def sim_command(range_name, corner, runs):
    return ["signoff", "sim", CONFIG, f"sp_{range_name}", "--corner", corner["name"], "--samples", "0",
            "-j", "1", "--out", f"{runs}/{range_name}_{corner['name']}"]


def describe_corner(corner):
    text = f"process {corner['process']}, VCC {corner['vdd']:g} V, {corner['temp']:g} C"
    passives = [f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner]
    if passives:
        text += f", {', '.join(passives)}"
    return text


def header(range_name, corner, core, command):
    parasitics = PARASITICS.get(core.get("parasitics"), core.get("parasitics", "no parasitics named"))
    return [
        f"! Nunap {range_name} range S-parameters, port 1 RFIN, port 2 RFOUT, 50 ohm",
        f"! corner {corner['name']}: {describe_corner(corner)}",
        f"! core (bias, stage one, stage two) from its extracted layout {core['layout']}, {parasitics}",
        "! chokes, output network and pads from their SPICE netlists",
        f"! simulated by: {shlex.join(command)}",
        "! comments added by: python3 -m nunap.views",
    ]


def find_touchstone(run):
    found = sorted(Path(run).rglob("sp.s2p"))
    if not found:
        raise PostError(f"{run}: holds no sp.s2p")
    if len(found) > 1:
        raise PostError(f"{run}: holds {len(found)} files named sp.s2p, one is expected")
    return found[0]


def missed_rows(log):
    """Rows that a signoff sim log reports as missed, refusing a log where a row was not measured."""
    missed = []
    for line in log.splitlines():
        if line.startswith("row ") and ", not measured" in line:
            raise PostError(f"a row was not measured: {line}")
        if line.startswith("row ") and ", missed" in line:
            missed.append(line.split()[1].rstrip(","))
    return missed


def write_view(run, target, lines):
    source = find_touchstone(run)
    read_touchstone(source)
    text = read_text(source)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n" + text)

    # Read the view back to check that the comments left the data alone
    view, original = read_touchstone(target), read_touchstone(source)
    if not (view.f == original.f).all() or not (view.s == original.s).all():
        raise PostError(f"{target}: reads differently from {source}")
    return target


def make_view(range_name, corner, core, out):
    runs = Path(out) / "runs"
    run = ROOT / runs / f"{range_name}_{corner['name']}"
    command = sim_command(range_name, corner, runs)
    shutil.rmtree(run, ignore_errors=True)
    run.parent.mkdir(parents=True, exist_ok=True)

    # Simulate one range at one corner
    print(f"running sp_{range_name} at {corner['name']}", flush=True)
    log = run.parent / f"{range_name}_{corner['name']}.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    missed = missed_rows(read_text(log))
    if result.returncode != 0 and not missed:
        raise PostError(f"sp_{range_name} at {corner['name']} failed with exit {result.returncode}, see {log}")

    # Copy its Touchstone file under the comments, naming any row that the corner misses
    lines = header(range_name, corner, core, command)
    if missed:
        lines.append(f"! rows missed at this corner: {', '.join(missed)}")
    target = write_view(run, ROOT / out / f"nunap_{range_name}_{corner['name']}.s2p", lines)
    print(f"wrote {target.relative_to(ROOT)}", flush=True)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nunap.views",
                                     description="Write Touchstone views of both ranges at every corner.")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)

    try:
        corners = read_corners(ROOT / LIMITS)
        core = read_core(ROOT / CONFIG)
    except PostError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    if shutil.which("signoff") is None:
        print("error: signoff is not on PATH", file=sys.stderr)
        return 1

    # Run every range at every corner, a few at a time
    tasks = [(range_name, corner) for range_name in RANGES for corner in corners]
    failures = []

    def attempt(task):
        try:
            make_view(*task, core, options.out)
        except (PostError, OSError) as failure:
            failures.append(str(failure))

    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        list(pool.map(attempt, tasks))
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    if failures:
        return 1
    print(f"wrote {len(tasks)} views into {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
