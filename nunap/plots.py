"""Datasheet plots"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from .compression import stepped_drive
from .datasheet_run import post_options
from .rf import db
from .touchstone import read_touchstone
from .waves import read_wrdata

SOURCE = "signoff run signoff/nunap.toml, extracted core, tt"


def sparameters(runs, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharex=True)
    for bench, style in (("sp_high", "-"), ("sp_low", "--")):
        network = read_touchstone(runs / bench / "tt" / "sp.s2p")
        ghz = network.f / 1e9
        axes[0].plot(ghz, db(network.s[:, 1, 0]), style, color="C0", label=f"S21 {bench[3:]}")
        axes[1].plot(ghz, db(network.s[:, 0, 0]), style, color="C1", label=f"S11 {bench[3:]}")
        axes[1].plot(ghz, db(network.s[:, 1, 1]), style, color="C2", label=f"S22 {bench[3:]}")
    for axis in axes:
        axis.axvspan(3.1, 10.6, color="0.92")
        axis.set_xlim(0, 20)
        axis.set_xlabel("GHz")
        axis.grid(True, lw=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("dB")
    axes[0].set_ylim(-10, 20)
    axes[1].set_ylim(-30, 0)
    figure.suptitle(f"S-parameters ({SOURCE})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "sparameters.png", dpi=90)


def compression(runs, out):
    folder = runs / "p1db_high" / "tt"
    options = post_options(folder, "p1db")
    table = read_wrdata(folder / options.file)
    figures, levels = stepped_drive(table, options.freq, options.start, options.hold, options.window, options.levels)[:2]
    pin = [level.pin_dbm for level in levels]
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    axis.plot(pin, [level.pout_dbm for level in levels], "o-", label="output power")
    axis.plot(pin, [level.gain_db for level in levels], "s-", label="gain")
    axis.axhline(figures["op1db_dbm"], color="0.5", lw=0.6)
    axis.set_xlabel("available input power at 6.5 GHz, dBm")
    axis.set_ylabel("dBm, dB")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"High-range compression ({SOURCE})", fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "compression.png", dpi=90)


def main(runs="build/signoff/nunap/spec", out="doc/plots"):
    runs, out = Path(runs), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    print(f"plotting from {runs}")
    sparameters(runs, out)
    compression(runs, out)
    print(f"plots written to {out}")


if __name__ == "__main__":
    main(*sys.argv[1:])
