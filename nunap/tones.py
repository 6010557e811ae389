"""Single-bin DFT tones"""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from .errors import PostError

LOAD_OHMS = 50.0
SERIES_TERMS = 30
SPLINE_MARGIN = 8


def centred_moments(theta):
    """Integrals over u from -1/2 to 1/2 of u**n exp(-j theta u), for n from 0 to 3."""
    theta = np.asarray(theta, float)
    moments = np.zeros((4, theta.size), complex)
    small = np.abs(theta) < 2

    # Use the series for short pieces, where the closed form cancels.
    x = -1j * theta[small]
    term = np.ones_like(x)
    for k in range(SERIES_TERMS):
        for n in range(4):
            if (n + k) % 2 == 0:
                moments[n, small] += term * 2 * 0.5 ** (n + k + 1) / (n + k + 1)
        term = term * x / (k + 1)

    # Shift the moments over [0, 1] to the centre
    c = -1j * theta[~small]
    growth = np.exp(c)
    plain = [(growth - 1) / c]
    for n in range(1, 4):
        plain.append((growth - n * plain[-1]) / c)
    for n in range(4):
        shifted = sum(math.comb(n, m) * (-0.5) ** (n - m) * plain[m] for m in range(n + 1))
        moments[n, ~small] = np.exp(-c / 2) * shifted
    return moments


def tone(time, values, freq, start, stop):
    """Peak phasor of the tone at freq over [start, stop], from a cubic spline through the samples."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    slack = 1e-9 * (time[-1] - time[0])
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise PostError(f"window from {start:g} s to {stop:g} s does not lie inside the data")
    first = max(int(np.searchsorted(time, start)) - SPLINE_MARGIN, 0)
    last = min(int(np.searchsorted(time, stop, side="right")) + SPLINE_MARGIN, len(time))
    spline = CubicSpline(time[first:last], values[first:last])

    # Taylor terms about the middle of each piece
    edges = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    width = np.diff(edges)
    middle = (edges[:-1] + edges[1:]) / 2
    terms = [spline(middle, n) * width**n / math.factorial(n) for n in range(4)]

    omega = 2 * np.pi * freq
    moments = centred_moments(omega * width)
    pieces = width * sum(term * moment for term, moment in zip(terms, moments))
    integral = np.sum(pieces * np.exp(-1j * omega * (middle - start)))

    # Remove the mean, since a DC level leaks into the bin when the window is not a whole number of periods.
    length = stop - start
    level = np.sum(width * (terms[0] + terms[2] / 12)) / length
    integral -= level * (1 - np.exp(-1j * omega * length)) / (1j * omega)
    return 2 * integral / length


def whole_periods(freq, length, rule):
    count = length * freq
    if rule == "nearest":
        periods = math.floor(count + 0.5)
    else:
        periods = math.floor(count * (1 + 1e-9))
    if periods < 1:
        raise PostError(f"a window of {length:g} s holds no whole period at {freq / 1e9:.6g} GHz")
    return periods / freq


def available_dbm(amplitude):
    return power_dbm(abs(amplitude) ** 2 / (8 * LOAD_OHMS), "source")


def load_dbm(amplitude):
    return power_dbm(abs(amplitude) ** 2 / (2 * LOAD_OHMS), "output")


def power_dbm(watts, what):
    if not watts > 0:
        raise PostError(f"the {what} tone is zero, its power in dBm does not exist")
    return 10 * math.log10(watts / 1e-3)


def burst_gain(table, freq, start, stop):
    table.check_window(start, stop)
    length = whole_periods(freq, stop - start, "within")
    first = stop - length
    source = tone(table.time, table.column("v(src)"), freq, first, stop)
    output = tone(table.time, table.column("v(out)"), freq, first, stop)
    if abs(source) == 0 or abs(output) == 0:
        raise PostError("a tone is zero, the gain does not exist")
    gain = 20 * math.log10(2 * abs(output) / abs(source))
    return {"gain_db": gain}, (first, stop)


def two_tone(table, f1, f2, start, stop):
    if not 0 < f1 < f2:
        raise PostError(f"tones at {f1:g} Hz and {f2:g} Hz, f2 must lie above f1 and both above zero")
    table.check_window(start, stop)
    beats = (stop - start) * (f2 - f1)
    if round(beats) < 1 or abs(beats - round(beats)) > 1e-3:
        raise PostError(f"window holds {beats:.6g} periods of the tone spacing, a whole number is needed")

    output = table.column("v(out)")
    powers = {}
    for name, freq in (("f1", f1), ("f2", f2), ("2f1-f2", 2 * f1 - f2), ("2f2-f1", 2 * f2 - f1)):
        if freq <= 0:
            raise PostError(f"product {name} falls at {freq:g} Hz")
        powers[name] = load_dbm(tone(table.time, output, freq, start, stop))

    # Mean in dBm of the pair
    pout = (powers["f1"] + powers["f2"]) / 2
    pim3 = (powers["2f1-f2"] + powers["2f2-f1"]) / 2
    figures = {"pout_tone_dbm": pout, "pim3_dbm": pim3, "oip3_dbm": pout + (pout - pim3) / 2}
    return figures, powers
