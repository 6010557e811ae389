"""Strict parsing of numbers, text and configurations"""

import re
import tomllib
from pathlib import Path

from .errors import PostError

ROOT = Path(__file__).resolve().parents[1]
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
# Characters that ngspice never writes in a number, such as those of nan, inf or 1_0
FOREIGN = re.compile(r"[^0-9eE+\-.\s]")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def parse_number(token):
    if not NUMBER.fullmatch(token):
        raise ValueError(token)
    return float(token)


def parse_value(text):
    """A SPICE number, with or without a scale suffix such as n or meg."""
    match = re.fullmatch(r"(.+?)(meg|[tgkmunpf])?", text, re.I)
    if not match:
        raise ValueError(text)
    return parse_number(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def parse_numbers(tokens):
    return [parse_number(token) for token in tokens]


def read_text(path):
    try:
        return path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise PostError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise PostError(f"{path}: is a folder, not a file") from None
    except UnicodeDecodeError:
        raise PostError(f"{path}: holds bytes that are not plain text") from None
    except OSError as error:
        raise PostError(f"{path}: cannot be read ({error.strerror})") from None


def is_number(token):
    return NUMBER.fullmatch(token) is not None


def foreign(line):
    return FOREIGN.search(line) is not None


def read_config(path, seen=()):
    """A sign-off configuration with the files it includes, the tables of each name joined in order."""
    path = Path(path).resolve()
    if path in seen:
        raise PostError(f"{path} includes itself")
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise PostError(f"{path}: not valid TOML ({error})") from None

    # Join the included files' tables first, their paths taken from the project root
    tables = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, found in read_config(ROOT / name, (*seen, path)).items():
            tables.setdefault(key, []).extend(found)
    for key, value in data.items():
        if isinstance(value, list) and all(isinstance(item, dict) for item in value):
            tables.setdefault(key, []).extend(value)
    return tables
