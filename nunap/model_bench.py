"""Model against the transistors"""

import csv
import math
import os
import re
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model_fit
from .compression import compression_point, read_levels
from .datasheet_run import CURVE_HEADER
from .drive import P1DB_DRIVE, read_drive
from .errors import PostError
from .parsing import parse_number, read_text
from .post import report
from .tones import tone, whole_periods
from .touchstone import read_touchstone
from .waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"
SOURCE = ROOT / "model" / "nunap.va"
CARRIER = 6.5e9
CURVE_CARRIERS = (3.1e9, 6.5e9, 10.6e9)
RAMP = 0.2e-9

# Stepped drive that both the model and the transistors get, at the levels of the P1dB benches
# Their holds stay shorter than the P1dB benches' to keep the bench's time down.
COMPARISON_START = 5e-9
COMPARISON_HOLD = 7e-9
COMPARISON_WINDOW = 3e-9

# Stage-one base drive of the block, peak volts rising in 1 dB steps
BLOCK_VOLTS = (0.001,) + tuple(0.01 * 10 ** (k / 20) for k in range(36))
BLOCK_START = 2e-9
BLOCK_HOLD = 3e-9
BLOCK_WINDOW = 1.5e-9

# Long model curves for the datasheet, out past 6 dB of compression
# They run to +6 dBm, since the output stage at 18.8 mA reached only 5.7 dB at +2 dBm at 3.1 GHz.
CURVE_DBM = tuple(range(-30, 7))
CURVE_START = 2e-9
CURVE_HOLD = 3e-9
CURVE_WINDOW = 1e-9

BIAS_NODES = {
    "vbase1": "v(xdut.base1)",
    "vcas1": "v(xdut.xcore.vcas1)",
    "vline2": "v(xdut.xcore.line2)",
    "vcas2": "v(xdut.xcore.vcas2)",
    "vcc": "v(vcc)",
}
PRINTED = list(BIAS_NODES.values()) + ["v(vss)", "i(vsup)"]
PRINT_LINE = re.compile(r"^\s*([vi]\([\w.]+\))\s*=\s*(\S+)\s*$")


def log(message):
    print(message, flush=True)


def emf(dbm):
    """Peak EMF of a 50 ohm source of the given available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def envelope(amplitudes, start, hold):
    points = [(0.0, 0.0), (start, 0.0)]
    for k, amplitude in enumerate(amplitudes):
        begin = start + k * hold
        points += [(begin + RAMP, amplitude), (begin + hold, amplitude)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points), start + len(amplitudes) * hold


def comparison_levels():
    return read_drive(P1DB_DRIVE).levels_dbm


# Decks and runs

class Bench:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise PostError(f"{', '.join(missing)} not set; run this bench through signoff")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = parse_number(os.environ["SIGNOFF_VDD"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise PostError(f"{path}: no such file")

    def deck(self, template, name, **values):
        text = read_text(DECKS / template)
        values.update(header=self.header, netlist=self.netlist, root=ROOT, vdd=f"{self.vdd:g}")
        try:
            text = string.Template(text).substitute(values)
        except KeyError as missing:
            raise PostError(f"{template}: no value for {missing}") from None
        path = self.folder / name
        path.write_text(text)
        return path

    def simulate(self, deck, *outputs):
        log_path = deck.with_suffix(".log")
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        with open(log_path, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        text = log_path.read_text(errors="replace")
        errors = [line for line in text.splitlines() if line.lower().startswith("error")]
        if result.returncode != 0 or errors:
            detail = errors[0] if errors else f"exit status {result.returncode}"
            raise PostError(f"ngspice failed on {deck.name} ({detail}), see {log_path.name}")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise PostError(f"{deck.name} wrote no {output}, see {log_path.name}")
        return text

    def compile(self):
        target = self.folder / "nunap.osdi"
        target.unlink(missing_ok=True)
        result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
        if result.returncode != 0 or not target.is_file():
            raise PostError(f"openvaf could not compile {SOURCE.name}: {result.stdout}{result.stderr}")
        return target


# Transistor runs

def read_bias(text):
    found = [(match.group(1), parse_number(match.group(2)))
             for match in map(PRINT_LINE.match, text.splitlines()) if match]
    if [name for name, _ in found] != PRINTED * 2:
        raise PostError("the operating points of both ranges were not printed in full")
    bias = {}
    count = len(PRINTED)
    for k, range_name in enumerate(model_fit.RANGES):
        value = dict(found[k * count:(k + 1) * count])
        ground = value["v(vss)"]
        bias[range_name] = {key: value[node] - ground for key, node in BIAS_NODES.items()}
        bias[range_name]["idc"] = -value["i(vsup)"]
    return bias


def read_sparameters(path):
    network = read_touchstone(path)
    s = network.s
    return model_fit.Sparameters(network.f, s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1])


def block_compression(bench, range_name, bias):
    """Peak load voltage at the 1 dB compression point of the amplifier stages run as a block."""
    pwl, stop = envelope(BLOCK_VOLTS, BLOCK_START, BLOCK_HOLD)
    values = {key: f"{bias[key]:.6f}" for key in BIAS_NODES}
    deck = bench.deck("stages_block.sp", f"block_{range_name}.sp", envelope=pwl, stop=f"{stop:.6g}", **values)
    bench.simulate(deck, "block.txt")
    path = bench.folder / f"block_{range_name}.txt"
    (bench.folder / "block.txt").replace(path)
    table = read_wrdata(path, ("time", "vdrive", "vout"))

    # Fundamentals over the end of each level
    length = whole_periods(CARRIER, BLOCK_WINDOW, "nearest")
    drive, output = [], []
    for k in range(len(BLOCK_VOLTS)):
        end = BLOCK_START + (k + 1) * BLOCK_HOLD
        drive.append(abs(tone(table.time, table.column("vdrive"), CARRIER, end - length, end)))
        output.append(abs(tone(table.time, table.column("vout"), CARRIER, end - length, end)))
    return model_fit.compression_output(drive, output)


def stepped_levels(path, levels, start, hold, window, freq):
    table = read_wrdata(path, ("time", "v(src)", "v(out)"))
    found, _ = read_levels(table, freq, start, hold, window, len(levels))
    return found


# Figures

def worst_errors(model, transistors):
    low, high = model_fit.BAND
    inside = (transistors.freq >= low) & (transistors.freq <= high)
    if model.freq.shape != transistors.freq.shape or not np.allclose(model.freq, transistors.freq):
        raise PostError("the model and the transistors were swept on different frequency grids")
    s21 = np.abs(20 * np.log10(np.abs(model.s21[inside]) / np.abs(transistors.s21[inside])))
    s11 = np.abs(model.s11[inside] - transistors.s11[inside])
    s22 = np.abs(model.s22[inside] - transistors.s22[inside])
    return float(s21.max()), float(20 * np.log10(s11.max())), float(20 * np.log10(s22.max()))


def check_passive(data, name):
    largest = max(np.abs(data.s11).max(), np.abs(data.s22).max())
    if not largest < 1:
        raise PostError(f"the {name}-range model reflects {largest:.4g} somewhere from 0.1 to 30 GHz, more than it receives")
    return float(20 * np.log10(largest))


def write_curves(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CURVE_HEADER)
        for source, range_name, freq, level in rows:
            writer.writerow([source, range_name, f"{freq / 1e9:g}", f"{level.pin_dbm:.4f}",
                             f"{level.pout_dbm:.4f}", f"{level.gain_db:.4f}"])


def run():
    bench = Bench()
    figures = {}

    # Simulate the transistors' S-parameters and bias
    log("simulating the transistors' S-parameters of both ranges")
    deck = bench.deck("transistors_sp.sp", "transistors_sp.sp")
    bias = read_bias(bench.simulate(deck, "high.s2p", "low.s2p"))
    transistors = {name: read_sparameters(bench.folder / f"{name}.s2p") for name in model_fit.RANGES}
    for name in model_fit.RANGES:
        log(f"{name} range: base1 {bias[name]['vbase1']:.4f} V, line2 {bias[name]['vline2']:.4f} V, "
            f"supply {1e3 * bias[name]['idc']:.3f} mA")

    # Fit the small-signal parameters
    log("fitting the input and output networks and the transconductance")
    params = model_fit.fit_small_signal(transistors)

    # Simulate the amplifier stages as a block for the compression parameter
    for name in model_fit.RANGES:
        log(f"simulating the amplifier stages as a block at the {name}-range bias")
        load = block_compression(bench, name, bias[name])
        params[f"isat_{name}"] = model_fit.compression_current(params, name, load, CARRIER)
        params[f"idc_{name}"] = bias[name]["idc"]
        log(f"{name} range: {1e3 * load:.1f} mV on 50 ohm at 1 dB compression, "
            f"limit current {1e3 * params[f'isat_{name}']:.3f} mA")

    # Write the model cards and compile
    cards = "".join(model_fit.model_card(params, f"nunap_{name}", int(name == "high"))
                    for name in model_fit.RANGES)
    card = bench.folder / "model.inc"
    card.write_text(f"* Nunap model cards fitted at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}\n" + cards)
    log("compiling model/nunap.va with openvaf")
    osdi = bench.compile()

    # Compare the model's S-parameters
    worst = {"s21": 0.0, "s11": -math.inf, "s22": -math.inf}
    reflection = -math.inf
    for name in model_fit.RANGES:
        log(f"simulating the {name}-range model's S-parameters")
        deck = bench.deck("model_sp.sp", f"model_sp_{name}.sp", card=card, osdi=osdi,
                          model=f"nunap_{name}", touchstone=f"model_{name}.s2p")
        bench.simulate(deck, f"model_{name}.s2p")
        model = read_sparameters(bench.folder / f"model_{name}.s2p")
        reflection = max(reflection, check_passive(model, name))
        errors = worst_errors(model, transistors[name])
        log(f"{name} range: S21 within {errors[0]:.3f} dB, S11 and S22 vector errors "
            f"{errors[1]:.1f} dB and {errors[2]:.1f} dB")
        for key, value in zip(("s21", "s11", "s22"), errors):
            worst[key] = max(worst[key], value)

    # Drive the model at 6.5 GHz
    comparison_dbm = comparison_levels()
    pwl, stop = envelope([emf(level) for level in comparison_dbm], COMPARISON_START, COMPARISON_HOLD)
    log(f"driving the high-range model at 6.5 GHz, {len(comparison_dbm)} levels from {comparison_dbm[0]:g} "
        f"to {comparison_dbm[-1]:g} dBm as in {P1DB_DRIVE.relative_to(ROOT)}")
    deck = bench.deck("model_drive.sp", "model_drive.sp", card=card, osdi=osdi, model="nunap_high",
                      envelope=pwl, stop=f"{stop:.6g}", freq="6.5g", step="2p", waves="model_drive.txt")
    bench.simulate(deck, "model_drive.txt")
    model_levels = stepped_levels(bench.folder / "model_drive.txt", comparison_dbm, COMPARISON_START,
                                  COMPARISON_HOLD, COMPARISON_WINDOW, CARRIER)
    model_figures, _, _ = compression_point(model_levels)

    # Drive the model along the band for the datasheet's curves
    rows = []
    curve_pwl, curve_stop = envelope([emf(level) for level in CURVE_DBM], CURVE_START, CURVE_HOLD)
    for name in model_fit.RANGES:
        for freq in CURVE_CARRIERS:
            log(f"driving the {name}-range model at {freq / 1e9:g} GHz out past 6 dB of compression")
            deck = bench.deck("model_drive.sp", "model_curve.sp", card=card, osdi=osdi, model=f"nunap_{name}",
                              envelope=curve_pwl, stop=f"{curve_stop:.6g}", freq=f"{freq:g}", step="2p",
                              waves="model_curve.txt")
            bench.simulate(deck, "model_curve.txt")
            levels = stepped_levels(bench.folder / "model_curve.txt", CURVE_DBM, CURVE_START, CURVE_HOLD,
                                    CURVE_WINDOW, freq)
            rows += [("model", name, freq, level) for level in levels]

    # Drive the transistors at 6.5 GHz
    log("driving the high-range transistors at 6.5 GHz, the longest run")
    deck = bench.deck("transistors_drive.sp", "transistors_drive.sp", envelope=pwl, stop=f"{stop:.6g}")
    bench.simulate(deck, "drive.txt")
    transistor_levels = stepped_levels(bench.folder / "drive.txt", comparison_dbm, COMPARISON_START,
                                       COMPARISON_HOLD, COMPARISON_WINDOW, CARRIER)
    transistor_figures, _, _ = compression_point(transistor_levels)
    rows += [("transistors", "high", CARRIER, level) for level in transistor_levels]
    write_curves(bench.folder / "curves.csv", rows)

    for model_level, transistor_level in zip(model_levels, transistor_levels):
        log(f"input {transistor_level.pin_dbm:.2f} dBm: output {model_level.pout_dbm:.3f} dBm from the model, "
            f"{transistor_level.pout_dbm:.3f} dBm from the transistors")

    figures["op1db_error_db"] = abs(model_figures["op1db_dbm"] - transistor_figures["op1db_dbm"])
    figures["op1db_dbm"] = model_figures["op1db_dbm"]
    figures["transistor_op1db_dbm"] = transistor_figures["op1db_dbm"]
    figures["transistor_settle_db"] = transistor_figures["settle_db"]
    figures["s21_error_db"] = worst["s21"]
    figures["s11_error_db"] = worst["s11"]
    figures["s22_error_db"] = worst["s22"]
    figures["reflection_max_db"] = reflection
    figures["isat_high_ma"] = 1e3 * params["isat_high"]
    figures["isat_low_ma"] = 1e3 * params["isat_low"]
    return figures


def main():
    return report(run, "the model bench")


if __name__ == "__main__":
    sys.exit(main())
