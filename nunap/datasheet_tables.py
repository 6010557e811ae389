"""Datasheet tables"""

from dataclasses import dataclass

import numpy as np

from .errors import PostError


@dataclass(frozen=True)
class Quantity:
    bench: str
    figure: str
    label: str
    condition: str
    unit: str
    decimals: int | None
    at: str = ""

    @property
    def key(self):
        return f"{self.bench}.{self.figure}" + (f"@{self.at}" if self.at else "")

    def point(self, corner):
        return f"{corner}_{self.at}" if self.at else corner


def range_quantities(band):
    sp, p1db, power = f"sp_{band}", f"p1db_{band}", f"pdc_{band}_mw"
    return [
        Quantity(sp, "gain_min_db", "S21, least", "3.1 to 10.6 GHz", "dB", 2),
        Quantity(sp, "flatness_db", "S21 flatness, half the range", "3.1 to 10.6 GHz", "dB", 2),
        Quantity(sp, "s11_max_db", "S11, greatest", "3.1 to 10.6 GHz", "dB", 2),
        Quantity(sp, "s22_max_db", "S22, greatest", "3.1 to 10.6 GHz", "dB", 2),
        Quantity(sp, "group_delay_ps", "Group delay of S21, mean", "3.1 to 10.6 GHz", "ps", 1),
        Quantity(sp, "group_delay_spread_ps", "Group delay spread", "3.1 to 10.6 GHz", "ps", 1),
        Quantity(sp, "k_min", "Rollett K, least", "0.1 to 30 GHz", "", 2),
        Quantity(sp, "k_above_min", "Rollett K, least", "30 to 50 GHz", "", 2),
        Quantity(sp, "delta_max", "abs(delta), greatest", "0.1 to 30 GHz", "", 3),
        Quantity(p1db, "gain_ss_db", "Gain at the lowest drive level", "6.5 GHz", "dB", 2),
        Quantity(p1db, "op1db_dbm", "Output P1dB", "6.5 GHz", "dBm", 2),
        Quantity(p1db, "ip1db_dbm", "Input P1dB, available power", "6.5 GHz", "dBm", 2),
        Quantity(p1db, "vce_peak_v", "Peak Vce of every npn13G2 at P1dB", "6.5 GHz", "V", 2),
        Quantity(p1db, "am_pm_deg", "AM-PM from the lowest drive level to P1dB", "6.5 GHz", "degrees", 2),
        Quantity("power", power, "DC power from VCC", "no drive, IREF included", "mW", 2),
    ]


HIGH = range_quantities("high") + [
    Quantity("burst", "gain_db", "Burst gain from power-up", "6.5 GHz, -25 dBm", "dB", 2),
    Quantity("two_tone", "oip3_dbm", "OIP3", "6.45 and 6.55 GHz", "dBm", 2),
]
LOW = range_quantities("low")
SUPPLY = [
    Quantity("power_down", "pdc_off_uw", "DC power from VCC with IREF at zero, mean", "1 to 50 us after IREF reaches zero", "uW", None),
    Quantity("power_down", "pdc_off_peak_uw", "DC power from VCC with IREF at zero, peak", "1 to 50 us after IREF reaches zero", "uW", None),
    Quantity("power", "iref_pin_v", "IREF pin voltage", "200 uA with 100 kohm in parallel, high range", "V", 3),
    Quantity("power", "iref_headroom_v", "IREF pin below VCC, least", "both ranges", "V", 3),
    Quantity("power", "mirror_headroom_v", "Stage-one reference collector below VCC, least", "both ranges", "V", 3),
    Quantity("bias_step", "settle_iref_ns", "Settling after IREF turns on", "both stages within 1 %, no capacitance on IREF", "ns", 1),
    Quantity("bias_step", "settle_iref_ns", "Settling after IREF turns on", "both stages within 1 %, 20 pF on IREF", "ns", 1, "iref_cap_20p"),
    Quantity("bias_restart", "settle_iref_ns", "Settling after IREF turns on", "both stages within 1 %, 200 uA alone, also after 2 us at zero", "ns", 1, "iref_cap_0"),
    Quantity("bias_step", "settle_range_ns", "Settling after a RANGE change", "both stages within 1 %", "ns", 1),
    Quantity("bias_step", "overshoot_pct", "Overshoot of a stage current after a step", "IREF or RANGE step, no capacitance on IREF", "percent", 2),
    *(
        Quantity("bias_step", "overshoot_pct", "Overshoot of a stage current after a step", f"IREF or RANGE step, {picofarads} pF on IREF", "percent", 2, f"iref_cap_{picofarads}p")
        for picofarads in (2, 5, 20)
    ),
    Quantity("bias_restart", "overshoot_pct", "Overshoot of a stage current at turn-on", "200 uA alone, also after 2 us at zero, no capacitance on IREF", "percent", 2, "iref_cap_0"),
    Quantity("bias_restart", "overshoot_pct", "Overshoot of a stage current at turn-on", "200 uA alone, also after 2 us at zero, 20 pF on IREF", "percent", 2, "iref_cap_20p"),
    Quantity("bias_step", "range_ratio", "Stage-two current, low over high range", "", "", 3),
]
MODEL = [
    Quantity("model", "op1db_dbm", "Output P1dB, model", "6.5 GHz, high range", "dBm", 2),
    Quantity("model", "transistor_op1db_dbm", "Output P1dB, transistors", "6.5 GHz, high range", "dBm", 2),
    Quantity("model", "op1db_error_db", "Output P1dB error", "6.5 GHz, high range", "dB", 2),
    Quantity("model", "s21_error_db", "S21 error", "", "dB", 2),
    Quantity("model", "s11_error_db", "S11 error", "", "dB", 2),
    Quantity("model", "s22_error_db", "S22 error", "", "dB", 2),
]
PROTECTION = [
    Quantity("supply_ramp", "clamp_ramp_ua", "Rail clamp current, greatest", "from 2 us after a 1 us or 10 us ramp of VCC", "uA", None),
    Quantity("supply_ramp", "supply_settle_pct", "Supply current against its settled value", "from 2 us after the ramp", "percent", None),
    Quantity("p1db_high", "clamp_peak_ua", "Rail clamp current, greatest mean over 10 periods", "6.5 GHz stepped drive, high range", "uA", None),
    Quantity("burst", "clamp_peak_ua", "Rail clamp current, greatest mean over 10 periods", "power-up and burst", "uA", None),
    Quantity("p1db_high", "diode_mean_ua", "RF pad diode current, greatest mean", "at P1dB, 6.5 GHz, high range", "uA", None),
]
PINS = {"vcc": "VCC", "rfin": "RFIN", "rfout": "RFOUT", "iref": "IREF", "range": "RANGE"}
ESD_EXTRA = {
    "rfin": [("c1_peak_v", "Voltage across C1, greatest")],
    "rfout": [("cc_peak_v", "Voltage across CC, greatest")],
    "iref": [("iref_die_v", "Die side of IREF, greatest")],
    "range": [("range_die_v", "Die side of RANGE, greatest")],
}
ESD = [
    Quantity(f"esd_{pin}", figure, label, f"2 kV into {name}, both polarities", "V", 2)
    for pin, name in PINS.items()
    for figure, label in [
        ("vcc_peak_v", "VCC at the die, greatest"),
        ("vbc_peak_v", "Base-collector voltage of every npn13G2, greatest"),
        ("vbe_reverse_v", "Reverse base-emitter voltage of every npn13G2, greatest"),
        *ESD_EXTRA.get(pin, []),
        ("pad_peak_v", "Pad voltage, greatest magnitude, kit diode models"),
    ]
]
OVERDRIVE = [
    Quantity(f"overdrive_{name}", "max_input_dbm", "RF input, available power", f"{label} GHz", "dBm", 1)
    for name, label in [("3g1", "3.1"), ("6g5", "6.5"), ("10g6", "10.6")]
]
BAND = {"p1db_high_3g1": 3.1, "p1db_high": 6.5, "p1db_high_10g6": 10.6}
QUANTITIES = {quantity.key: quantity for quantity in [*HIGH, *LOW, *SUPPLY, *MODEL, *OVERDRIVE, *PROTECTION, *ESD]}


def number(value, decimals):
    if value is None:
        return "missing"
    if decimals is None:
        return np.format_float_positional(value, precision=3, unique=False, fractional=False, trim="-")
    text = f"{value:.{decimals}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


@dataclass
class Summary:
    values: dict
    typical: float
    least: float
    greatest: float
    least_corner: str
    greatest_corner: str
    spread: tuple | None
    samples: list


def summarise(values, samples=None):
    """Least, typical and greatest of {corner: value}, with the least and greatest of the sampled values."""
    if "tt" not in values:
        raise PostError("no value at tt, so there is no typical value")
    least_corner = min(values, key=values.get)
    greatest_corner = max(values, key=values.get)
    sampled = list((samples or {}).values())
    spread = (min(sampled), max(sampled)) if sampled else None
    return Summary(
        values, values["tt"], values[least_corner], values[greatest_corner],
        least_corner, greatest_corner, spread, list(samples or {}),
    )


def read_summary(run, quantity):
    corners = run.plan.bench_corners(quantity.bench)
    values = {corner: run.attempt(run.figure, quantity.bench, quantity.point(corner), quantity.figure) for corner in corners}
    points = [] if quantity.at else run.plan.sample_points(quantity.bench, quantity.figure)
    samples = {point: run.attempt(run.figure, quantity.bench, point, quantity.figure) for point in points}
    for point in [*map(quantity.point, corners), *points]:
        run.attempt(run.netlist, quantity.bench, point)
    if None in values.values() or None in samples.values():
        return None
    return summarise(values, samples)


def netlists(run, benches):
    # Take every point of the benches that was read, with or without a parameter set by a row's at
    found = []
    for bench in benches:
        for (name, _), netlist in run.netlists.items():
            if name == bench and netlist not in found:
                found.append(netlist)
    return " and ".join(found) or "unknown netlist"


def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return "\n".join(lines)


def limits(run, quantity):
    texts = []
    for row in run.plan.rows_of(quantity.bench, quantity.figure, quantity.at):
        text = row.limit()
        if row.corners is not None and len(row.corners) < len(run.plan.corner_names):
            text += f" at {' and '.join(row.corners)}"
        notes = [f"``{row.name}``"] + (["stretch"] if row.stretch else [])
        texts.append(f"{text} ({', '.join(notes)})")
    return ", ".join(dict.fromkeys(texts)) or "none"


def spread_text(run, quantity, summary):
    if summary is None:
        return "missing"
    if summary.spread is None:
        return "not sampled"
    corners = list(dict.fromkeys(point.split("_sample_")[0] for point in summary.samples))
    low, high = (number(value, quantity.decimals) for value in summary.spread)
    return f"{low} to {high} ({' and '.join(corners)}, {len(summary.samples)} samples)"


def characteristics(run, quantities, title):
    rows = []
    for quantity in quantities:
        summary = read_summary(run, quantity)
        if summary is not None and len(summary.values) == 1:
            least = greatest = "tt only"
        elif summary is not None:
            least, greatest = number(summary.least, quantity.decimals), number(summary.greatest, quantity.decimals)
        else:
            least = greatest = "missing"
        typical = number(summary.typical, quantity.decimals) if summary else "missing"
        rows.append([
            quantity.label, quantity.condition, least, typical, greatest,
            spread_text(run, quantity, summary), quantity.unit, limits(run, quantity),
        ])
    source = netlists(run, dict.fromkeys(quantity.bench for quantity in quantities))
    return list_table(
        f"{title} ({source}, run ``{run.folder}``)",
        ["Parameter", "Condition", "Least", "Typical", "Greatest", "Mismatch", "Unit", "Limit"],
        rows,
        [22, 16, 8, 8, 8, 16, 5, 17],
    )


def bench_corners(run, bench):
    corners = [corner for corner in run.plan.corners if corner.name in run.plan.bench_corners(bench)]
    for corner in corners:
        run.attempt(run.netlist, bench, corner.name)
    return corners


def model_table(run):
    header = ["Corner", "Model P1dB (dBm)", "Transistor P1dB (dBm)", "P1dB error (dB)", "S21 error (dB)", "S11 error (dB)", "S22 error (dB)"]
    rows = []
    for corner in bench_corners(run, "model"):
        values = [run.attempt(run.figure, "model", corner.name, quantity.figure) for quantity in MODEL]
        rows.append([corner.name, *(number(value, quantity.decimals) for value, quantity in zip(values, MODEL))])
    title = f"Verilog-A model against the transistors of the {netlists(run, ['model'])}, run ``{run.folder}``"
    return list_table(title, header, rows, [16] + [12] * len(MODEL))


def overdrive_table(run):
    benches = [quantity.bench for quantity in OVERDRIVE]
    corners = [corner for corner in run.plan.corners if any(corner.name in run.plan.bench_corners(bench) for bench in benches)]
    rows = []
    for corner in corners:
        values = []
        for quantity in OVERDRIVE:
            run.attempt(run.netlist, quantity.bench, corner.name)
            values.append(run.attempt(run.figure, quantity.bench, corner.name, quantity.figure))
        cells = [number(value, quantity.decimals) for value, quantity in zip(values, OVERDRIVE)]
        rows.append([corner.name, corner.process, f"{corner.vdd:g} V", f"{corner.temp:g} C", *cells])
    source = netlists(run, benches)
    return list_table(
        f"Largest RF input with every npn13G2 at or under 1.6 V ({source}, run ``{run.folder}``)",
        ["Corner", "Process", "VCC", "Temperature", *(f"RF input at {quantity.condition} (dBm)" for quantity in OVERDRIVE)],
        rows,
        [16, 10, 10, 12, 14, 14, 14],
    )


def least_input(summaries):
    """The least of the largest RF inputs over carriers and corners, with its corner and carrier."""
    found = [(summary.least, summary.least_corner, quantity.condition)
             for quantity, summary in zip(OVERDRIVE, summaries) if summary is not None]
    if len(found) < len(OVERDRIVE):
        return None
    return min(found)


def band_table(run):
    rows = []
    for bench, carrier in BAND.items():
        corners = [corner for corner in run.plan.corner_names if run.where(bench, corner).is_dir()]
        if not corners:
            rows.append([f"{carrier:g}", "not run", "not run", "not run", "not run"])
            continue
        for corner in corners:
            op1db = run.attempt(run.figure, bench, corner, "op1db_dbm")
            vce = run.attempt(run.figure, bench, corner, "vce_peak_v")
            device = run.attempt(run.vce_device, bench, corner)
            run.attempt(run.netlist, bench, corner)
            rows.append([f"{carrier:g}", corner, number(op1db, 2), number(vce, 2), f"``{device}``" if device else "missing"])
    return list_table(
        f"High-range output P1dB and peak Vce across the band ({netlists(run, BAND)}, run ``{run.folder}``)",
        ["Carrier (GHz)", "Corner", "Output P1dB (dBm)", "Peak Vce at P1dB (V)", "Device of the peak Vce"],
        rows,
        [14, 16, 18, 18, 20],
    )


def corner_table(plan):
    rows = [
        [corner.name, corner.process, corner.hbt or "typical", corner.res or "typical", corner.cap or "typical", f"{corner.vdd:g} V", f"{corner.temp:g} C"]
        for corner in plan.corners
    ]
    return list_table(
        f"Corners of ``{plan.config}``",
        ["Corner", "MOS", "HBT", "Resistors", "Capacitors", "VCC", "Temperature"],
        rows,
        [16, 8, 8, 10, 10, 8, 12],
    )


TABLES = {
    "high": lambda run: characteristics(run, HIGH, "High range"),
    "low": lambda run: characteristics(run, LOW, "Low range"),
    "supply": lambda run: characteristics(run, SUPPLY, "Supply and bias"),
    "protection": lambda run: characteristics(run, PROTECTION, "Rail clamp and pad diodes in use"),
    "esd": lambda run: characteristics(run, ESD, "Human-body discharges"),
    "model": model_table,
    "overdrive": overdrive_table,
    "band": band_table,
    "corners": lambda run: corner_table(run.plan),
}
