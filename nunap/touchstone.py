"""Two-port Touchstone reader"""

import io
from pathlib import Path

import numpy as np
import skrf

from .errors import PostError
from .parsing import parse_numbers, read_text

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")
REFERENCE_OHMS = 50.0


def parse_option_line(line, where):
    unit, parameter, form, resistance = "ghz", "s", "ma", 50.0
    tokens = line[1:].lower().split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token in UNITS:
            unit = token
        elif token in FORMATS:
            form = token
        elif token in ("s", "y", "z", "h", "g"):
            parameter = token
        elif token == "r" and index + 1 < len(tokens):
            index += 1
            try:
                (resistance,) = parse_numbers([tokens[index]])
            except ValueError:
                raise PostError(f"{where}: reference resistance {tokens[index]!r} is not a number") from None
        else:
            raise PostError(f"{where}: option line holds {token!r}, which Touchstone v1 does not define")
        index += 1

    if parameter != "s":
        raise PostError(f"{where}: holds {parameter.upper()}-parameters, S-parameters are needed")
    if resistance != REFERENCE_OHMS:
        raise PostError(f"{where}: reference is {resistance:g} ohm, the figures are defined in 50 ohm")
    return UNITS[unit], form


def check_two_port(text, path):
    option = None
    rows = []
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("!", 1)[0].strip()
        where = f"{path.name} line {number}"
        if not line:
            continue

        if line.startswith("#"):
            if option is not None:
                raise PostError(f"{where}: a second option line")
            if rows:
                raise PostError(f"{where}: option line after the data")
            option = parse_option_line(line, where)
            continue

        if line.startswith("["):
            raise PostError(f"{where}: Touchstone v2 keyword, a v1 file is expected")
        if option is None:
            raise PostError(f"{where}: data before the option line")
        try:
            values = parse_numbers(line.split())
        except ValueError as error:
            raise PostError(f"{where}: {error.args[0]!r} is not a number") from None
        if len(values) != 9:
            raise PostError(f"{where}: {len(values)} numbers, a two-port point needs 9, the file may be cut short")
        rows.append(values)
        lines.append(number)

    if option is None:
        raise PostError(f"{path.name}: no option line (# Hz S RI R 50)")
    if not rows:
        raise PostError(f"{path.name}: no data lines")

    scale, form = option
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path.name}: a number is out of range")
    freq = data[:, 0] * scale
    falling = np.flatnonzero(np.diff(freq) <= 0)
    if falling.size:
        raise PostError(f"{path.name} line {lines[falling[0] + 1]}: frequency does not increase")
    if freq[0] < 0:
        raise PostError(f"{path.name}: negative frequency")

    # Convert pairs to complex
    first, second = data[:, 1::2], data[:, 2::2]
    if form == "ri":
        pairs = first + 1j * second
    elif form == "ma":
        pairs = first * np.exp(1j * np.radians(second))
    else:
        pairs = 10 ** (first / 20) * np.exp(1j * np.radians(second))

    # Place S11 S21 S12 S22
    s = np.empty((len(freq), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = pairs.T
    return freq, s


def read_touchstone(path):
    path = Path(path)
    text = read_text(path)
    freq, s = check_two_port(text, path)

    # Hand scikit-rf the checked text under a .s2p name, since it picks the reader by extension.
    buffer = io.StringIO(text)
    buffer.name = path.stem + ".s2p"
    try:
        network = skrf.Network(buffer)
    except Exception as error:
        raise PostError(f"{path.name}: scikit-rf cannot read it ({error})") from None

    # Cross-check scikit-rf
    if network.nports != 2 or network.f.shape != freq.shape:
        raise PostError(f"{path.name}: scikit-rf reads a different shape than the file holds")
    if not np.allclose(network.f, freq, rtol=1e-12, atol=0):
        raise PostError(f"{path.name}: scikit-rf reads different frequencies than the file holds")
    if not np.allclose(network.s, s, rtol=1e-9, atol=1e-12):
        raise PostError(f"{path.name}: scikit-rf reads different S-parameters than the file holds")
    return network
