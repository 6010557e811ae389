"""Bench post-processing entry"""

import argparse
import math
import os
import sys
import traceback
from pathlib import Path

from .errors import PostError
from .rf import BAND, STABILITY_BAND, ghz


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"error: {message}", file=sys.stderr)
        sys.exit(2)


def frequency_pair(text):
    try:
        low, high = (float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not two frequencies separated by a comma") from None
    return low, high


def time_list(text):
    try:
        times = [float(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of times separated by commas") from None
    if not all(math.isfinite(value) for value in times):
        raise argparse.ArgumentTypeError(f"{text!r} holds a time that is not finite")
    return times


def frequency_list(text):
    try:
        freqs = [float(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of frequencies separated by commas") from None
    if not all(math.isfinite(value) and value > 0 for value in freqs):
        raise argparse.ArgumentTypeError(f"{text!r} holds a frequency that is not a positive number")
    return freqs


def time_pair(text):
    times = time_list(text)
    if len(times) != 2:
        raise argparse.ArgumentTypeError(f"{text!r} is not two times separated by a comma")
    return tuple(times)


def build_parser():
    parser = Parser(prog="python3 -m nunap.post", description="Turn a Nunap bench output into figures.")
    kinds = parser.add_subparsers(dest="kind", required=True, parser_class=Parser)

    sp = kinds.add_parser("sp", help="S-parameter figures from a two-port Touchstone file")
    sp.add_argument("file")
    sp.add_argument("--band", type=frequency_pair, default=BAND)
    sp.add_argument("--stability-band", type=frequency_pair, default=STABILITY_BAND)
    sp.add_argument("--above-band", type=frequency_pair, help="a second band for K, k_above_min")

    p1db = kinds.add_parser("p1db", help="compression point from a stepped-drive transient")
    p1db.add_argument("file")
    p1db.add_argument("--freq", type=float, default=6.5e9)
    p1db.add_argument("--start", type=float, required=True)
    p1db.add_argument("--hold", type=float, default=30e-9)
    p1db.add_argument("--window", type=float, default=3e-9)
    p1db.add_argument("--levels", type=int, required=True)
    p1db.add_argument("--protection", action="store_true",
                      help="also read the rail clamp's current and the RF pad diodes' current at the P1dB level")

    esd = kinds.add_parser("esd", help="junction and node peaks of a discharge in both polarities")
    esd.add_argument("positive", help="wrdata file of the positive discharge")
    esd.add_argument("negative", help="wrdata file of the negative discharge")
    esd.add_argument("--pin", required=True, help="the pin discharged: vcc, rfin, rfout, iref or range")

    overdrive = kinds.add_parser("overdrive", help="highest input that keeps every npn13G2 under its Vce limit")
    overdrive.add_argument("files", nargs="+", help="one wrdata file a carrier, in the order of --carriers")
    overdrive.add_argument("--carriers", type=frequency_list, required=True)
    overdrive.add_argument("--start", type=float, required=True)
    overdrive.add_argument("--hold", type=float, required=True)
    overdrive.add_argument("--window", type=float, default=2e-9)
    overdrive.add_argument("--levels", type=int, required=True)

    burst = kinds.add_parser("burst", help="fundamental gain of a burst")
    burst.add_argument("file")
    burst.add_argument("--freq", type=float, default=6.5e9)
    burst.add_argument("--from", dest="start", type=float, required=True)
    burst.add_argument("--to", dest="stop", type=float, required=True)
    burst.add_argument("--protection", action="store_true", help="also read the rail clamp's current")

    two_tone = kinds.add_parser("two_tone", help="third-order intercept from a two-tone transient")
    two_tone.add_argument("file")
    two_tone.add_argument("--f1", type=float, default=6.45e9)
    two_tone.add_argument("--f2", type=float, default=6.55e9)
    two_tone.add_argument("--from", dest="start", type=float, required=True)
    two_tone.add_argument("--to", dest="stop", type=float, required=True)

    bias = kinds.add_parser("bias_step", help="bias loop overshoot and range ratio")
    bias.add_argument("file")
    bias.add_argument("--steps", type=time_list, required=True)
    bias.add_argument("--average", type=float, default=5e-9)
    bias.add_argument("--high", type=time_pair, help="high-range window of the range ratio, with --low")
    bias.add_argument("--low", type=time_pair, help="low-range window of the range ratio, with --high")
    bias.add_argument("--iref-on", type=time_list, default=[], help="the steps at which IREF turns on")
    bias.add_argument("--range-steps", type=time_list, default=[])
    return parser


def resolve(file):
    path = Path(file)
    base = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and base:
        path = Path(base) / path
    return path


def check_finite(options):
    for name, value in vars(options).items():
        values = value if isinstance(value, (tuple, list)) else [value]
        if any(isinstance(item, float) and not math.isfinite(item) for item in values):
            raise PostError(f"option {name} is not a finite number")


def run_sp(options, path):
    from .rf import group_delay, sp_figures
    from .touchstone import read_touchstone

    network = read_touchstone(path)
    print(f"reading {path.name}, {len(network.f)} points from {ghz(network.f[0])} to {ghz(network.f[-1])}")
    print(f"band from {ghz(min(options.band))} to {ghz(max(options.band))}, "
          f"stability band from {ghz(min(options.stability_band))} to {ghz(max(options.stability_band))}")
    if options.above_band:
        print(f"band above from {ghz(min(options.above_band))} to {ghz(max(options.above_band))}")
    found = sp_figures(network.f, network.s, options.band, options.stability_band, options.above_band)
    for name, (value, where) in found.items():
        if where is not None:
            print(f"{name} found at {ghz(where)}")
    _, least, most = group_delay(network.f, network.s[:, 1, 0], options.band)
    print(f"group delay from {1e12 * least[0]:.4g} ps near {ghz(least[1])} "
          f"to {1e12 * most[0]:.4g} ps near {ghz(most[1])}")
    return {name: value for name, (value, _) in found.items()}


def run_p1db(options, path):
    from .compression import am_pm_curve, crossing_share, diode_current, stepped_drive
    from .waves import read_wrdata

    table = read_wrdata(path, ("time", "v(src)", "v(out)"))
    print(f"reading {path.name}, {len(table.time)} time points, {options.levels} levels of {options.hold:g} s")
    figures, levels, crossing, length, reference, device = stepped_drive(
        table, options.freq, options.start, options.hold, options.window, options.levels
    )
    print(f"reading the last {length * options.freq:.0f} periods of each level, {length:g} s")
    curve = am_pm_curve(levels)
    for level, (_, _, phase) in zip(levels, curve):
        print(
            f"level {level.index} input {level.pin_dbm:.3f} dBm, output {level.pout_dbm:.3f} dBm, "
            f"compression {level.compression_db:.3f} dB, settling {level.settle_db:.3g} dB, "
            f"phase {phase:+.3f} degrees against level 0"
        )
    print(f"level 0 estimated compression {reference:.3g} dB from the cubic law")
    below, share = crossing_share(levels, crossing)
    point_dbm = below.pin_dbm + share * (crossing.pin_dbm - below.pin_dbm)
    print(
        f"am-pm read at {point_dbm:.3f} dBm input, {share:.3f} of the way from level {below.index} "
        f"({below.pin_dbm:.3f} dBm, {curve[below.index][2]:+.3f} degrees) to level {crossing.index} "
        f"({crossing.pin_dbm:.3f} dBm, {curve[crossing.index][2]:+.3f} degrees), "
        f"against level 0 at {levels[0].pin_dbm:.3f} dBm"
    )
    print(f"vce peak read over level {crossing.index}, from {crossing.start:g} s to {crossing.stop:g} s")
    print(f"vce peak {figures['vce_peak_v']:.4f} V at {device}")
    if options.protection:
        current, diode = diode_current(table, crossing, length)
        figures["diode_mean_ua"] = 1e6 * current
        print(f"pad diode current over the read window of level {crossing.index}, largest mean "
              f"{1e6 * current:.4g} uA in {diode}")
        figures["clamp_peak_ua"] = report_clamp(table, options.freq)
    return figures


def report_clamp(table, freq):
    from .compression import CLAMP_PERIODS, clamp_current

    current, start = clamp_current(table, freq)
    print(f"clamp current, largest mean over {CLAMP_PERIODS} carrier periods {1e6 * current:.4g} uA "
          f"from {start:g} s")
    return 1e6 * current


def run_overdrive(options, path):
    from .overdrive import VCE_LIMIT_V, overdrive
    from .waves import read_wrdata

    if len(options.files) != len(options.carriers):
        raise PostError(
            f"{len(options.files)} files for {len(options.carriers)} carriers, one file a carrier is needed"
        )
    tables = []
    for file, freq in zip(options.files, options.carriers):
        tables.append(read_wrdata(resolve(file), ("time", "v(src)")))
        print(f"reading {tables[-1].path.name} at {ghz(freq)}, {len(tables[-1].time)} time points, "
              f"{options.levels} levels of {options.hold:g} s")
    figures, scans, first_over, setter = overdrive(
        tables, options.carriers, options.start, options.hold, options.window, options.levels
    )
    for freq, readings in scans.items():
        print(f"carrier {ghz(freq)}, read over the last {readings[0].stop - readings[0].start:g} s of each level")
        for reading in readings:
            print(f"  level {reading.index} input {reading.pin_dbm:.3f} dBm, "
                  f"peak vce {reading.vce_v:.4f} V at {reading.device}")
    for freq in scans:
        over = first_over.get(freq)
        if over is None:
            print(f"{ghz(freq)} stays at or under {VCE_LIMIT_V:g} V at every level")
        else:
            print(f"{ghz(freq)} first exceeds {VCE_LIMIT_V:g} V at level {over.index}, "
                  f"input {over.pin_dbm:.3f} dBm, {over.device} at {over.vce_v:.4f} V")
    print(f"limit set by {setter.device} at {ghz(setter.carrier)}, level {setter.index - 1} is the last that passes")
    return figures


def run_esd(options, path):
    from .esd import discharge
    from .waves import read_wrdata

    tables = {}
    for side in ("positive", "negative"):
        table = read_wrdata(resolve(getattr(options, side)), ("time", "vcc_die"))
        tables[side] = table
        print(f"reading {table.path.name}, {len(table.time)} time points of the {side} discharge "
              f"to {1e9 * table.time[-1]:.4g} ns")
    figures, notes = discharge(tables, options.pin)
    for note in notes:
        print(note)
    return figures


def run_burst(options, path):
    from .tones import burst_gain
    from .waves import read_wrdata

    table = read_wrdata(path, ("time", "v(src)", "v(out)"))
    print(f"reading {path.name}, {len(table.time)} time points")
    figures, (first, stop) = burst_gain(table, options.freq, options.start, options.stop)
    print(f"fundamental read over {(stop - first) * options.freq:.0f} periods, from {first:g} s to {stop:g} s")
    if options.protection:
        figures["clamp_peak_ua"] = report_clamp(table, options.freq)
    return figures


def run_two_tone(options, path):
    from .tones import two_tone
    from .waves import read_wrdata

    table = read_wrdata(path, ("time", "v(out)"))
    print(f"reading {path.name}, {len(table.time)} time points")
    figures, powers = two_tone(table, options.f1, options.f2, options.start, options.stop)
    for name, power in powers.items():
        print(f"output at {name} {power:.3f} dBm")
    return figures


def run_bias_step(options, path):
    from .steps import bias_step
    from .waves import read_wrdata

    table = read_wrdata(path, ("time", "i1", "i2"))
    print(f"reading {path.name}, {len(table.time)} time points, {len(options.steps)} steps")
    figures, steps = bias_step(
        table, options.steps, options.average, options.high, options.low, options.iref_on, options.range_steps
    )
    for step in steps:
        score = "not scored" if step.overshoot_pct is None else f"overshoot {step.overshoot_pct:.3g} %"
        settle = "" if step.settle is None else f", within 1 % after {1e9 * step.settle:.3g} ns"
        print(f"{step.column} step at {step.time:g} s from {step.initial:.4g} to {step.final:.4g}, {score}{settle}")
    return figures


RUNS = {
    "sp": run_sp,
    "p1db": run_p1db,
    "overdrive": run_overdrive,
    "esd": run_esd,
    "burst": run_burst,
    "two_tone": run_two_tone,
    "bias_step": run_bias_step,
}


def report(compute, what):
    """Print the figures that compute returns, or an error and exit status 1 when it fails."""
    try:
        figures = compute()

        # Refuse a figure that is not a plain number
        for name, value in figures.items():
            if not math.isfinite(value):
                raise PostError(f"{name} comes out as {value}, which is not a finite number")
    except PostError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    except Exception:
        traceback.print_exc()
        print(f"error: {what} crashed, see the trace above", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    options = build_parser().parse_args(argv)

    def compute():
        check_finite(options)
        path = resolve(options.file) if "file" in vars(options) else None
        return RUNS[options.kind](options, path)

    return report(compute, "post-processing")


if __name__ == "__main__":
    sys.exit(main())
