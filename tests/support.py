"""Test helpers"""

import contextlib
import io
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from nunap import post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def jittered_time(stop, step, seed=1):
    # Draw each step between half and one and a half times the nominal one, so the grid is not uniform.
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], float) for name in names])
    with open(path, "w") as file:
        file.write(" ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(file, data, fmt="% .8e")
    return path


def read_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return figures


def run_post(*arguments, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    result = subprocess.run(
        [sys.executable, "-m", "nunap.post", *map(str, arguments)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )
    print(result.stdout, end="")
    print(result.stderr, end="")
    return result, read_figures(result.stdout)


def call_post(*arguments):
    # Same entry as run_post, called in this process to save the interpreter start
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            code = post.main([str(argument) for argument in arguments])
        except SystemExit as exit:
            code = exit.code
    result = SimpleNamespace(returncode=code, stdout=stdout.getvalue(), stderr=stderr.getvalue())
    print(result.stdout, end="")
    print(result.stderr, end="")
    return result, read_figures(result.stdout)


def assert_failed(result, figures):
    assert result.returncode != 0
    assert not figures
    assert any(line.startswith("error:") for line in result.stderr.splitlines())
