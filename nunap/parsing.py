"""Strict number parsing"""

import re

from .errors import PostError

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
# Characters that ngspice never writes in a number, such as those of nan, inf or 1_0
FOREIGN = re.compile(r"[^0-9eE+\-.\s]")


def parse_number(token):
    if not NUMBER.fullmatch(token):
        raise ValueError(token)
    return float(token)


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
