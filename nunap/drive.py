"""Stepped drive levels"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import PostError
from .parsing import parse_value, read_text
from .tones import available_dbm

ROOT = Path(__file__).resolve().parents[1]
P1DB_DRIVE = ROOT / "bench" / "p1db_drive.sp"
ENVELOPE_LINE = re.compile(r"(?im)^Venvelope\s+envelope\s+0\s+pwl\(([^)]*)\)\s*$")


@dataclass(frozen=True)
class Drive:
    start: float
    hold: float
    ramp: float
    levels_dbm: tuple

    @property
    def stop(self):
        return self.start + len(self.levels_dbm) * self.hold


def close(one, other):
    return math.isclose(one, other, rel_tol=1e-6, abs_tol=1e-15)


def read_drive(path=P1DB_DRIVE):
    """Start, hold, ramp and available levels of a deck's envelope of equal steps from zero."""
    path = Path(path)
    found = ENVELOPE_LINE.findall(read_text(path))
    if len(found) != 1:
        raise PostError(f"{path}: {len(found)} Venvelope pwl lines, one is needed")
    try:
        values = [parse_value(word) for word in found[0].split()]
    except ValueError as error:
        raise PostError(f"{path}: the envelope holds {error.args[0]!r}, which is not a number") from None
    if len(values) % 2 or len(values) < 8:
        raise PostError(f"{path}: the envelope is not pairs of time and value for at least two levels")
    points = list(zip(values[0::2], values[1::2]))

    # Zero until the start, then a ramp and a flat top for each level
    (zero, first), (start, lead) = points[:2]
    if zero != 0 or first != 0 or lead != 0:
        raise PostError(f"{path}: the envelope does not start at zero")
    steps = points[2:]
    if len(steps) % 2:
        raise PostError(f"{path}: the envelope ends between the ramp and the top of a level")
    hold = steps[1][0] - start
    ramp = steps[0][0] - start
    if not 0 < ramp < hold:
        raise PostError(f"{path}: the first level's ramp of {ramp:g} s does not fit in its hold of {hold:g} s")
    levels = []
    for index in range(len(steps) // 2):
        (top, amplitude), (end, held) = steps[2 * index:2 * index + 2]
        begin = start + index * hold
        if not (close(top, begin + ramp) and close(end, begin + hold) and close(amplitude, held)):
            raise PostError(f"{path}: level {index} of the envelope is not a ramp of {ramp:g} s and a flat top "
                            f"to {begin + hold:g} s")
        if not amplitude > 0:
            raise PostError(f"{path}: level {index} of the envelope is not positive")
        levels.append(round(available_dbm(amplitude), 2))
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise PostError(f"{path}: the envelope's levels do not rise")
    return Drive(start, hold, ramp, tuple(levels))
