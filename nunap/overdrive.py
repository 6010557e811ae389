"""Overdrive collector-emitter scan"""

from dataclasses import dataclass

from .errors import PostError
from .rf import ghz
from .tones import available_dbm, tone, whole_periods
from .waves import peak

VCE_LIMIT_V = 1.6


@dataclass
class Reading:
    carrier: float
    index: int
    start: float
    stop: float
    pin_dbm: float
    vce_v: float
    device: str

    @property
    def over(self):
        return self.vce_v > VCE_LIMIT_V


def device_columns(table):
    devices = {name[len("vce_"):]: values for name, values in table.columns_containing("vce_").items()
               if name.startswith("vce_")}
    if not devices:
        raise PostError(f"{table.path.name}: no column vce_*")
    return devices


def check_carriers(carriers, tables):
    if not carriers:
        raise PostError("no carriers")
    if any(not freq > 0 for freq in carriers):
        raise PostError("a carrier frequency is not positive")
    if len(set(carriers)) != len(carriers):
        raise PostError("a carrier is named twice")
    if len(tables) != len(carriers):
        raise PostError(f"{len(tables)} files for {len(carriers)} carriers, one file a carrier is needed")


def read_carrier(table, freq, start, hold, window, count):
    table.check_window(start, start + count * hold, f"stepped overdrive at {ghz(freq)}")
    source = table.column("v(src)")
    devices = device_columns(table)
    length = whole_periods(freq, window, "nearest")
    if length > hold * (1 + 1e-9):
        raise PostError(f"a read window of {length:g} s does not fit in a hold of {hold:g} s")

    readings = []
    for index in range(count):
        stop = start + (index + 1) * hold
        first = stop - length
        table.check_window(first, stop, f"level {index} at {ghz(freq)}")
        pin = available_dbm(tone(table.time, source, freq, first, stop))
        peaks = {device: peak(table.time, values, first, stop) for device, values in devices.items()}
        device = max(peaks, key=peaks.get)
        readings.append(Reading(freq, index, first, stop, pin, peaks[device], device))

    # Refuse a drive that does not rise
    for earlier, later in zip(readings, readings[1:]):
        if later.pin_dbm <= earlier.pin_dbm:
            raise PostError(
                f"drive at {ghz(freq)} does not rise from level {earlier.index} to level {later.index} "
                f"({earlier.pin_dbm:.3f} dBm to {later.pin_dbm:.3f} dBm)"
            )
    return readings, set(devices)


def overdrive(tables, carriers, start, hold, window, count):
    carriers = [float(freq) for freq in carriers]
    check_carriers(carriers, tables)
    if count < 2:
        raise PostError(f"{count} drive levels, at least two are needed")
    if not hold > 0 or not window > 0:
        raise PostError("hold and read window must be positive")

    # Read every carrier over the same levels
    scans = {}
    devices = None
    for freq, table in zip(carriers, tables):
        scans[freq], found = read_carrier(table, freq, start, hold, window, count)
        if devices is None:
            devices = found
        elif found != devices:
            differing = sorted(devices ^ found)
            raise PostError(f"{table.path.name} at {ghz(freq)} lacks or adds vce columns: {' '.join(differing)}")

    # Find the first level over the limit at any carrier
    first_over = {}
    for freq, readings in scans.items():
        over = next((reading for reading in readings if reading.over), None)
        if over is not None:
            first_over[freq] = over
    if not first_over:
        highest = max(max(reading.vce_v for reading in readings) for readings in scans.values())
        raise PostError(
            f"no level takes an npn13G2 above {VCE_LIMIT_V:g} V (the most is {highest:.4g} V), "
            "the answer lies above the last level, raise the levels"
        )
    setter = min(first_over.values(), key=lambda reading: (reading.index, -reading.vce_v))
    if setter.index == 0:
        raise PostError(
            f"level 0 already takes {setter.device} to {setter.vce_v:.4g} V at {ghz(setter.carrier)}, "
            f"above {VCE_LIMIT_V:g} V, start the levels lower"
        )

    # Take the last level that passes at every carrier
    passing = [readings[setter.index - 1] for readings in scans.values()]
    figures = {"max_input_dbm": min(reading.pin_dbm for reading in passing)}
    return figures, scans, first_over, setter
