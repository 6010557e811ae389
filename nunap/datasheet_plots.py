"""Datasheet plots"""

import io

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from .errors import PostError
from .rf import db
from .touchstone import read_touchstone

WIDTH_INCHES = 8.0
DPI = 100
MAX_BYTES = 150_000
PLOT_GHZ = 20.0
CARRIERS_GHZ = (3.1, 6.5, 10.6)
COMPRESSION_GHZ = 6.5
AMAM_COMPRESSION_DB = 6.0


def label_axis(axis, title, xlabel):
    axis.set_title(title, fontsize=8)
    axis.set_xlabel(xlabel)
    axis.grid(True, lw=0.3)
    axis.tick_params(labelsize=7)


def sparameters(run, band):
    bench = f"sp_{band}"
    corners = run.plan.bench_corners(bench)
    networks = {}
    for corner in corners:
        run.netlist(bench, corner)
        print(f"reading {bench} at {corner}, sp.s2p")
        networks[corner] = read_touchstone(run.where(bench, corner) / "sp.s2p")

    figure, axes = plt.subplots(1, 3, figsize=(WIDTH_INCHES, 2.9))
    for index, (corner, network) in enumerate(networks.items()):
        shown = network.f <= PLOT_GHZ * 1e9
        ghz = network.f[shown] / 1e9
        for axis, (row, column) in zip(axes, ((1, 0), (0, 0), (1, 1))):
            axis.plot(ghz, db(network.s[shown, row, column]), color=f"C{index}", lw=1, label=corner)
    for axis, name in zip(axes, ("S21", "S11", "S22")):
        axis.axvspan(3.1, 10.6, color="0.92")
        axis.set_xlim(0, PLOT_GHZ)
        label_axis(axis, f"{name}, dB", "GHz")
    axes[0].legend(fontsize=6)
    figure.tight_layout()
    source = " and ".join(dict.fromkeys(run.netlist(bench, corner) for corner in corners))
    caption = (
        f"{band.capitalize()}-range S21, S11 and S22 at {len(corners)} corners, from the {source}, run ``{run.folder}``. "
        "The grey band is 3.1 to 10.6 GHz."
    )
    return figure, caption


def compression(run):
    source = " and ".join(dict.fromkeys(run.netlist(bench, "tt") for bench in ("model", "p1db_low")))
    freq, levels = run.transistor_levels("p1db_low", "tt")
    if abs(freq - COMPRESSION_GHZ * 1e9) > 1e3:
        raise PostError(f"p1db_low at tt: drives at {freq / 1e9:g} GHz, not {COMPRESSION_GHZ:g} GHz")
    points = {
        "high": run.curve("tt", "transistors", "high", COMPRESSION_GHZ),
        "low": levels,
    }

    figure, axes = plt.subplots(1, 2, figsize=(WIDTH_INCHES, 3.0), sharey=True)
    for axis, band in zip(axes, ("high", "low")):
        model = run.curve("tt", "model", band, COMPRESSION_GHZ)
        pin = [point[0] for point in model]
        axis.plot(pin, [point[1] for point in model], "-", color="C0", lw=1, label="output power, model")
        axis.plot(pin, [point[2] for point in model], "-", color="C1", lw=1, label="gain, model")
        measured = points[band]
        axis.plot([point[0] for point in measured], [point[1] for point in measured], "o", color="C0", ms=4, label="output power, transistors")
        axis.plot([point[0] for point in measured], [point[2] for point in measured], "s", color="C1", ms=4, label="gain, transistors")
        label_axis(axis, f"{band.capitalize()} range at {COMPRESSION_GHZ:g} GHz, tt", "available input power, dBm")
    axes[0].set_ylabel("dBm, dB")
    axes[0].legend(fontsize=6)
    figure.tight_layout()
    caption = (
        f"Compression at {COMPRESSION_GHZ:g} GHz and tt. Lines are the Verilog-A model. "
        f"Points are the transistors of the {source}, from the model bench in the high range "
        f"and from ``p1db_low`` in the low range, run ``{run.folder}``."
    )
    return figure, caption


def amam(run):
    figure, axes = plt.subplots(1, 2, figsize=(WIDTH_INCHES, 3.0), sharey=True)
    for axis, band in zip(axes, ("high", "low")):
        for index, carrier in enumerate(CARRIERS_GHZ):
            model = run.curve("tt", "model", band, carrier)
            reached = model[0][2] - min(point[2] for point in model)
            if reached < AMAM_COMPRESSION_DB:
                raise PostError(
                    f"model at tt: the {band}-range curve at {carrier:g} GHz reaches {reached:.2f} dB of compression, "
                    f"not {AMAM_COMPRESSION_DB:g} dB"
                )
            axis.plot([point[0] for point in model], [point[2] for point in model], color=f"C{index}", lw=1, label=f"{carrier:g} GHz")
        label_axis(axis, f"{band.capitalize()} range, Verilog-A model, tt", "available input power, dBm")
    axes[0].set_ylabel("gain, dB")
    axes[0].legend(fontsize=6)
    figure.tight_layout()
    caption = (
        f"AM-AM compression of the Verilog-A model at 3.1, 6.5 and 10.6 GHz and tt, out to {AMAM_COMPRESSION_DB:g} dB of compression or more. "
        f"These curves come from the model alone, run ``{run.folder}``."
    )
    return figure, caption


def am_pm(high, low, folder, source, freq_ghz=COMPRESSION_GHZ, corner="tt"):
    """AM-PM of both ranges against available input power, from two curves of compression.am_pm_curve."""
    curves = {"high": high, "low": low}
    for band, curve in curves.items():
        if len(curve) < 2:
            raise PostError(f"the {band}-range AM-PM curve holds {len(curve)} levels, at least two are needed")

    figure, axes = plt.subplots(1, 2, figsize=(WIDTH_INCHES, 3.0), sharey=True)
    for axis, (band, curve) in zip(axes, curves.items()):
        axis.plot([point[0] for point in curve], [point[2] for point in curve], "o-", color="C0", ms=4, lw=1)
        axis.axhline(0, color="0.5", lw=0.6)
        label_axis(axis, f"{band.capitalize()} range at {freq_ghz:g} GHz, {corner}", "available input power, dBm")
    axes[0].set_ylabel("phase change, degrees")
    figure.tight_layout()
    caption = (
        f"AM-PM at {freq_ghz:g} GHz and {corner}, the phase of the output against the source at each drive level "
        f"less that at the lowest level ({high[0][0]:.1f} dBm in the high range, "
        f"{low[0][0]:.1f} dBm in the low range). "
        f"Points are the transistors of the {source}, from the stepped drive of the P1dB benches of both ranges, "
        f"run ``{folder}``."
    )
    return figure, caption


def am_pm_run(run):
    curves = {}
    for band in ("high", "low"):
        freq, curves[band] = run.am_pm_levels(f"p1db_{band}", "tt")
        if abs(freq - COMPRESSION_GHZ * 1e9) > 1e3:
            raise PostError(f"p1db_{band} at tt: drives at {freq / 1e9:g} GHz, not {COMPRESSION_GHZ:g} GHz")
    source = " and ".join(dict.fromkeys(run.netlist(f"p1db_{band}", "tt") for band in ("high", "low")))
    return am_pm(curves["high"], curves["low"], run.folder, source)


PLOTS = {
    "sparameters_high": lambda run: sparameters(run, "high"),
    "sparameters_low": lambda run: sparameters(run, "low"),
    "compression": compression,
    "amam": amam,
    "am_pm": am_pm_run,
}


def render(figure, metadata):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata=metadata)
    plt.close(figure)
    data = buffer.getvalue()
    if len(data) > MAX_BYTES:
        raise PostError(f"plot {metadata['Title']} takes {len(data)} bytes, more than {MAX_BYTES}")
    return data
