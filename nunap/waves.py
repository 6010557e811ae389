"""ngspice wrdata tables"""

from pathlib import Path

import numpy as np

from .errors import PostError
from .parsing import foreign, is_number, read_text

# Accept vsrc and vout too, since the benches copy v(source) and v(rfout) into vectors of those names.
ALIASES = {"v(src)": ("v(src)", "vsrc"), "v(out)": ("v(out)", "vout")}


def find_column(names, name, path):
    present = [alias for alias in ALIASES.get(name, (name,)) if alias in names]
    if not present:
        raise PostError(f"{path.name}: no column {name} (columns are {' '.join(names)})")
    if len(present) > 1:
        raise PostError(f"{path.name}: columns {' and '.join(present)} both stand for {name}")
    return names.index(present[0])


class Table:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = names
        self.data = data
        self.time = data[:, 0]
        self.tolerance = 1e-9 * (self.time[-1] - self.time[0])

    def column(self, name):
        return self.data[:, find_column(self.names, name, self.path)]

    def columns_containing(self, fragment):
        return {name: self.data[:, index] for index, name in enumerate(self.names) if fragment in name}

    def check_window(self, start, stop, what="window"):
        if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
            raise PostError(f"{what} from {start:g} s to {stop:g} s is empty")
        if start < self.time[0] - self.tolerance or stop > self.time[-1] + self.tolerance:
            raise PostError(
                f"{what} from {start:g} s to {stop:g} s lies outside the data, "
                f"which run from {self.time[0]:g} s to {self.time[-1]:g} s"
            )


def bad_number(path, number, tokens):
    for token in tokens:
        if not is_number(token):
            raise PostError(f"{path.name} line {number}: {token!r} is not a number")


def read_wrdata(path, required=("time",)):
    path = Path(path)
    lines = [(number, line) for number, line in enumerate(read_text(path).splitlines(), start=1) if line.strip()]
    if not lines:
        raise PostError(f"{path.name}: empty file")

    # Header of vector names
    names = lines[0][1].lower().split()
    if all(is_number(name) for name in names):
        raise PostError(f"{path.name}: first line holds numbers, not vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise PostError(f"{path.name}: a vector name appears twice in the header")
    if names[0] != "time":
        raise PostError(f"{path.name}: first column is {names[0]}, not time (set wr_singlescale)")
    for name in required:
        find_column(names, name, path)

    # Rows of numbers
    rows = []
    numbers = []
    for number, line in lines[1:]:
        tokens = line.split()
        if foreign(line):
            bad_number(path, number, tokens)
        if len(tokens) != len(names):
            raise PostError(f"{path.name} line {number}: {len(tokens)} numbers for {len(names)} columns")
        rows.append(tokens)
        numbers.append(number)
    if len(rows) < 2:
        raise PostError(f"{path.name}: fewer than two rows of data")

    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, tokens in zip(numbers, rows):
            bad_number(path, number, tokens)
        raise
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path.name}: a number is out of range")
    stalled = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if stalled.size:
        raise PostError(f"{path.name} line {numbers[stalled[0] + 1]}: time does not increase")
    return Table(path, names, data)


def segment(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return t, v


def mean(time, values, start, stop):
    t, v = segment(time, values, start, stop)
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start))


def peak(time, values, start, stop, pick=max):
    _, v = segment(time, values, start, stop)
    return float(v.max() if pick is max else v.min())


def running_mean_peak(time, values, width):
    """Largest magnitude of the mean over any window of the given width, with the window's start."""
    if not width > 0:
        raise PostError(f"averaging window of {width:g} s is not positive")
    if time[-1] - time[0] < width:
        raise PostError(f"record of {time[-1] - time[0]:g} s is shorter than the {width:g} s window")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    starts = time[time <= time[-1] - width]
    means = (np.interp(starts + width, time, integral) - np.interp(starts, time, integral)) / width
    index = int(np.argmax(np.abs(means)))
    return float(abs(means[index])), float(starts[index])
