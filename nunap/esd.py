"""Discharge figures"""

from dataclasses import dataclass

import numpy as np

from .errors import PostError

PINS = ("vcc", "rfin", "rfout", "iref", "range")
JUNCTIONS = {"vbc": "base-collector", "veb": "reverse base-emitter"}

# Figures read as the largest value over both polarities, and those read as the largest magnitude
LARGEST = {"vcc_peak_v": "vcc_die", "clamp_gate_peak_v": "clamp_gate"}
MAGNITUDE = {
    "iref_die_v": "iref_die",
    "range_die_v": "range_die",
    "c1_peak_v": "across_c1",
    "cc_peak_v": "across_cc",
}


@dataclass
class Worst:
    value: float
    device: str
    side: str
    time: float


def junction_columns(table, prefix):
    columns = {name[len(prefix) + 1:]: values for name, values in table.columns_containing(prefix + "_").items()
               if name.startswith(prefix + "_")}
    if not columns:
        raise PostError(f"{table.path.name}: no {prefix}_ column, so no npn13G2 was scanned")
    return columns


def worst_junction(tables, prefix):
    worst = None
    for side, table in tables.items():
        for device, values in junction_columns(table, prefix).items():
            index = int(np.argmax(values))
            if worst is None or values[index] > worst.value:
                worst = Worst(float(values[index]), device, side, float(table.time[index]))
    return worst


def check_devices(tables):
    names = {side: sorted(junction_columns(table, "vbc")) for side, table in tables.items()}
    first = next(iter(names.values()))
    for side, devices in names.items():
        if devices != first:
            raise PostError(f"the {side} discharge scans other devices than the first file")
        if devices != sorted(junction_columns(tables[side], "veb")):
            raise PostError(f"the {side} discharge has vbc and veb columns of different devices")
    return first


def discharge(tables, pin):
    """Figures of a discharge into pin, from one wrdata table a polarity."""
    if pin not in PINS:
        raise PostError(f"pin {pin!r} is not one of {', '.join(PINS)}")
    if set(tables) != {"positive", "negative"}:
        raise PostError(f"both polarities are needed, got {', '.join(sorted(tables)) or 'none'}")
    devices = check_devices(tables)

    figures = {}
    notes = [f"{len(devices)} npn13G2 scanned: {' '.join(devices)}"]

    # Take each node's extreme over both polarities
    def extreme(column, magnitude):
        best = None
        for side, table in tables.items():
            values = table.column(column)
            values = np.abs(values) if magnitude else values
            index = int(np.argmax(values))
            if best is None or values[index] > best[0]:
                best = (float(values[index]), side, float(table.time[index]))
        return best

    for name, column in {**LARGEST, "pad_peak_v": f"pad_{pin}"}.items():
        value, side, time = extreme(column, name == "pad_peak_v")
        figures[name] = value
        notes.append(f"{name} {value:.4g} V in the {side} discharge at {1e9 * time:.3g} ns")
    for name, column in MAGNITUDE.items():
        value, side, time = extreme(column, True)
        figures[name] = value
        notes.append(f"{name} {value:.4g} V in the {side} discharge at {1e9 * time:.3g} ns")
    notes.append("pad_peak_v, c1_peak_v and cc_peak_v are printed for reading only, because the kit's diode models "
                 "are not characterised at amperes")

    # Scan every junction of every npn13G2
    for prefix, figure in (("vbc", "vbc_peak_v"), ("veb", "vbe_reverse_v")):
        worst = worst_junction(tables, prefix)
        figures[figure] = worst.value
        notes.append(f"{figure} {worst.value:.4g} V on {worst.device} in the {worst.side} discharge "
                     f"at {1e9 * worst.time:.3g} ns ({JUNCTIONS[prefix]})")
    return figures, notes
