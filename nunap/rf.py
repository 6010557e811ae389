"""S-parameter figures"""

import numpy as np

from .errors import PostError

BAND = (3.1e9, 10.6e9)
STABILITY_BAND = (0.1e9, 30e9)
TOLERANCE = 1e-6


def ghz(freq):
    return f"{freq / 1e9:.6g} GHz"


def band_edges(band):
    try:
        low, high = sorted(float(edge) for edge in band)
    except (TypeError, ValueError):
        raise PostError(f"band {band!r} is not a pair of frequencies") from None
    if not (np.isfinite(low) and np.isfinite(high)) or low < 0:
        raise PostError(f"band {band!r} is not a pair of frequencies")
    if low == high:
        raise PostError(f"band edges are both {ghz(low)}, a band needs two different edges")
    return low, high


def check_covered(freq, band):
    low, high = band_edges(band)
    freq = np.asarray(freq, float)
    if freq.size == 0:
        raise PostError("no frequencies")
    if freq.min() > low * (1 + TOLERANCE) or freq.max() < high * (1 - TOLERANCE):
        raise PostError(
            f"data from {ghz(freq.min())} to {ghz(freq.max())} do not cover the band "
            f"from {ghz(low)} to {ghz(high)}"
        )


def in_band(freq, band):
    low, high = band_edges(band)
    freq = np.asarray(freq, float)
    return (freq >= low * (1 - TOLERANCE)) & (freq <= high * (1 + TOLERANCE))


def band_points(freq, values, band, name, kind=float):
    """The points of a sweep that lie in a band it covers."""
    freq = np.asarray(freq, float)
    values = np.asarray(values, kind)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise PostError(f"frequencies and {name} differ in shape")
    check_covered(freq, band)
    mask = in_band(freq, band)
    return freq[mask], values[mask]


def worst(freq, values, band, pick=min):
    where, chosen = band_points(freq, values, band, "values")
    if not where.size:
        low, high = band_edges(band)
        raise PostError(f"no data point between {ghz(low)} and {ghz(high)}")
    if np.isnan(chosen).any():
        raise PostError("a value in the band is not a number")

    if pick is min or pick == "min":
        index = int(np.argmin(chosen))
    elif pick is max or pick == "max":
        index = int(np.argmax(chosen))
    else:
        raise ValueError(f"pick must be min or max, not {pick!r}")
    return float(chosen[index]), float(where[index])


def db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def determinant(s):
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollett_k(s):
    delta = np.abs(determinant(s))
    coupling = np.abs(s[:, 0, 1] * s[:, 1, 0])
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + delta**2
    with np.errstate(divide="ignore", invalid="ignore"):
        k = numerator / (2 * coupling)
    return np.where(coupling > 0, k, np.inf)


def group_delay(freq, s21, band=BAND):
    # Take the band in rising frequency
    where, values = band_points(freq, s21, band, "S21", complex)
    order = np.argsort(where)
    f, h = where[order], values[order]
    if f.size < 2:
        raise PostError("fewer than two points in the band, group delay needs two")
    if np.any(np.diff(f) <= 0):
        raise PostError("a frequency appears twice in the band")
    if np.any(h == 0):
        raise PostError("S21 is zero in the band, its phase does not exist")

    # Unwrap the phase, and refuse a sweep too coarse for it to be trusted
    phase = np.unwrap(np.angle(h))
    turns = np.diff(phase)
    coarse = np.flatnonzero(np.abs(turns) > np.pi / 2)
    if coarse.size:
        raise PostError(
            f"S21 phase turns more than 90 degrees from {ghz(f[coarse[0]])} to {ghz(f[coarse[0] + 1])}, "
            "the sweep is too coarse for group delay"
        )

    # Delay of each step and of the whole band
    delays = -turns / (2 * np.pi * np.diff(f))
    middles = (f[1:] + f[:-1]) / 2
    mean = -(phase[-1] - phase[0]) / (2 * np.pi * (f[-1] - f[0]))
    least, most = int(np.argmin(delays)), int(np.argmax(delays))
    return float(mean), (float(delays[least]), float(middles[least])), (float(delays[most]), float(middles[most]))


def sp_figures(freq, s, band=BAND, stability_band=STABILITY_BAND, above_band=None):
    freq = np.asarray(freq, float)
    s = np.asarray(s, complex)
    if s.shape != (len(freq), 2, 2):
        raise PostError("S-parameters are not a two-port set over the frequencies")

    # Band figures
    gain = db(s[:, 1, 0])
    figures = {
        "gain_min_db": worst(freq, gain, band, min),
        "s11_max_db": worst(freq, db(s[:, 0, 0]), band, max),
        "s22_max_db": worst(freq, db(s[:, 1, 1]), band, max),
    }
    highest, _ = worst(freq, gain, band, max)
    figures["flatness_db"] = ((highest - figures["gain_min_db"][0]) / 2, None)

    # Stability figures
    k_min = worst(freq, rollett_k(s), stability_band, min)
    if np.isinf(k_min[0]):
        low, high = band_edges(stability_band)
        raise PostError(
            f"the device is unilateral from {ghz(low)} to {ghz(high)} (S12 S21 is zero), so K is infinite"
        )
    figures["k_min"] = k_min
    figures["delta_max"] = worst(freq, np.abs(determinant(s)), stability_band, max)

    # Stability above the locked band
    if above_band is not None:
        figures["k_above_min"] = worst(freq, rollett_k(s), above_band, min)

    # Group delay of S21 in picoseconds
    mean, least, most = group_delay(freq, s[:, 1, 0], band)
    figures["group_delay_ps"] = (1e12 * mean, None)
    figures["group_delay_spread_ps"] = (1e12 * (most[0] - least[0]), None)
    return figures
