"""Stepped-drive compression"""

import math
from dataclasses import dataclass

import numpy as np

from .errors import PostError
from .tones import available_dbm, load_dbm, tone, whole_periods
from .waves import mean, peak, running_mean_peak

COMPRESSION_DB = 1.0
REFERENCE_LIMIT_DB = 0.2
PHASE_STEP_LIMIT_DEG = 90.0
CLAMP_PERIODS = 10


@dataclass
class Level:
    index: int
    start: float
    stop: float
    pin_dbm: float
    pout_dbm: float
    settle_db: float
    compression_db: float = np.nan
    phase_deg: float = np.nan

    @property
    def gain_db(self):
        return self.pout_dbm - self.pin_dbm


def read_levels(table, freq, start, hold, window, count):
    if count < 2:
        raise PostError(f"{count} drive levels, at least two are needed")
    if not hold > 0:
        raise PostError(f"hold of {hold:g} s is not positive")
    table.check_window(start, start + count * hold, "stepped drive")

    length = whole_periods(freq, window, "nearest")
    if 2 * length > hold * (1 + 1e-9):
        raise PostError(f"two windows of {length:g} s do not fit in a hold of {hold:g} s")

    source = table.column("v(src)")
    output = table.column("v(out)")
    levels = []
    for index in range(count):
        stop = start + (index + 1) * hold
        last = (stop - length, stop)
        before = (stop - 2 * length, stop - length)
        drive = tone(table.time, source, freq, *last)
        response = tone(table.time, output, freq, *last)
        pin = available_dbm(drive)
        pout = load_dbm(response)
        earlier = load_dbm(tone(table.time, output, freq, *before))
        phase = math.degrees(np.angle(response / drive))
        levels.append(Level(index, stop - hold, stop, pin, pout, abs(pout - earlier), phase_deg=phase))
    return levels, length


def check_reference(levels):
    # Estimate level 0's own compression from levels 0 and 1, since level 0 is the gain reference and
    # cannot be measured against itself. To third order, compression in dB grows with input power in watts.
    first, second = levels[0], levels[1]
    ratio = 10 ** ((second.pin_dbm - first.pin_dbm) / 10)
    if ratio <= 1:
        raise PostError("drive does not rise from level 0 to level 1")
    estimate = second.compression_db / (ratio - 1)
    if estimate > REFERENCE_LIMIT_DB:
        raise PostError(
            f"level 0 is already compressed by about {estimate:.3g} dB, more than {REFERENCE_LIMIT_DB} dB, "
            "start the drive lower"
        )
    return estimate


def compression_point(levels):
    gain_ss = levels[0].gain_db
    for level in levels:
        level.compression_db = gain_ss - level.gain_db
    reference = check_reference(levels)

    # First crossing of 1 dB
    crossing = next((level for level in levels[1:] if level.compression_db >= COMPRESSION_DB), None)
    if crossing is None:
        most = max(level.compression_db for level in levels)
        raise PostError(f"no level reaches {COMPRESSION_DB:g} dB compression, the most is {most:.3g} dB")
    if crossing.index == 1:
        raise PostError(
            f"level 1 already compresses {crossing.compression_db:.3g} dB, so the point would be interpolated "
            "from the gain reference, add a level below it"
        )
    below, share = crossing_share(levels, crossing)

    # Interpolate in output power
    op1db = below.pout_dbm + share * (crossing.pout_dbm - below.pout_dbm)
    figures = {
        "op1db_dbm": op1db,
        "ip1db_dbm": op1db - gain_ss + COMPRESSION_DB,
        "gain_ss_db": gain_ss,
        "settle_db": max(level.settle_db for level in levels),
    }
    return figures, crossing, reference


def crossing_share(levels, crossing):
    """Level below the crossing, and the share of the step from it at which compression reaches 1 dB."""
    below = levels[crossing.index - 1]
    share = (COMPRESSION_DB - below.compression_db) / (crossing.compression_db - below.compression_db)
    return below, share


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def relative_phases(levels):
    # Follow the shorter turn from each level to the next, so that a phase near 180 degrees does not jump
    turns = [wrap_deg(later.phase_deg - earlier.phase_deg) for earlier, later in zip(levels, levels[1:])]
    return [0.0, *np.cumsum(turns).tolist()]


def am_pm_curve(levels):
    """Input available power in dBm, output power in dBm and output phase in degrees against level 0, a level each."""
    phases = relative_phases(levels)
    return [(level.pin_dbm, level.pout_dbm, phase) for level, phase in zip(levels, phases)]


def am_pm_point(levels, crossing):
    """Output phase at the 1 dB compression point less that at level 0, in degrees from -180 to 180."""
    phases = relative_phases(levels)
    below, share = crossing_share(levels, crossing)
    turn = phases[crossing.index] - phases[below.index]
    if abs(turn) > PHASE_STEP_LIMIT_DEG:
        raise PostError(
            f"the output phase turns {turn:.4g} degrees from level {below.index} to level {crossing.index}, "
            f"more than {PHASE_STEP_LIMIT_DEG:g} degrees, so its direction between them is not known"
        )
    return wrap_deg(phases[below.index] + share * turn)


def device_name(column):
    return column.split("vce_", 1)[-1].rstrip(")")


def vce_peak(table, level):
    """Highest collector-emitter voltage over a level, with the device that reaches it."""
    columns = table.columns_containing("vce")
    if not columns:
        raise PostError(f"{table.path.name}: no column whose name holds vce")
    peaks = {name: peak(table.time, values, level.start, level.stop) for name, values in columns.items()}
    highest = max(peaks, key=peaks.get)
    return peaks[highest], device_name(highest)


def diode_current(table, level, length):
    """Largest mean current of any RF pad diode over a level's read window, with its diode.

    The mean leaves out the junction's charging current, which flows every period and averages out, so
    what remains is the current that the diode conducts and rectifies.
    """
    columns = table.columns_containing("idiode_")
    if not columns:
        raise PostError(f"{table.path.name}: no column whose name holds idiode_")
    means = {name: abs(mean(table.time, values, level.stop - length, level.stop)) for name, values in columns.items()}
    highest = max(means, key=means.get)
    return means[highest], highest.split("idiode_", 1)[-1]


def clamp_current(table, freq, periods=CLAMP_PERIODS):
    """Largest mean clamp current over any run of whole carrier periods, with the window's start."""
    width = periods / freq
    return running_mean_peak(table.time, table.column("iclamp"), width)


def stepped_drive(table, freq, start, hold, window, count):
    levels, length = read_levels(table, freq, start, hold, window, count)
    figures, crossing, reference = compression_point(levels)
    figures["vce_peak_v"], device = vce_peak(table, crossing)
    am_pm = am_pm_point(levels, crossing)
    figures["am_pm_deg"] = abs(am_pm)
    figures["am_pm_signed_deg"] = am_pm
    return figures, levels, crossing, length, reference, device
