"""HRP pulse figure tests"""

import numpy as np
import pytest
from support import jittered_time

from nunap import PostError
from nunap.hrp import (
    DURATION,
    correlation,
    correlation_figures,
    downconvert,
    harmonic_dbr,
    mask_margin,
    reference_pulse,
    resample,
    spectrum_dbr,
)

CHANNELS = {5: 6.4896e9, 9: 7.9872e9}
BANDWIDTH = 2e9


def grid(carrier, length=40e-9, points=16):
    # Uniform grid centred on zero, so that a pulse at zero peaks at lag zero
    step = 1 / (points * carrier)
    count = int(length / step)
    return (np.arange(count) - count // 2) * step


def raised_cosine(x, rolloff=0.5):
    # Autocorrelation of the root-raised-cosine pulse, with x the lag over the pulse duration
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.sinc(x) * np.cos(np.pi * rolloff * x) / (1 - (2 * rolloff * x) ** 2)


def raised_cosine_spectrum(frequency, rolloff=0.5):
    # Power spectrum of the root-raised-cosine pulse relative to its peak
    x = np.abs(frequency) * DURATION
    low, high = (1 - rolloff) / 2, (1 + rolloff) / 2
    slope = 0.5 * (1 + np.cos(np.pi / rolloff * (x - low)))
    return np.where(x <= low, 1.0, np.where(x < high, slope, 0.0))


def test_reference_pulse_at_removable_points():
    edge = DURATION / 2
    print("reference pulse at zero and at a quarter of the duration over the roll-off, against close neighbours")

    for point in (0.0, edge, -edge):
        values = reference_pulse(np.array([point - 1e-6 * edge, point, point + 1e-6 * edge]))
        assert np.all(np.isfinite(values))
        assert values[1] == pytest.approx((values[0] + values[2]) / 2, rel=1e-6)

    step = DURATION / 200
    time = step * np.arange(-20000, 20001)
    energy = np.sum(reference_pulse(time) ** 2) * step
    print(f"energy over 40 durations {energy:.6f}")
    assert energy == pytest.approx(1.0, abs=1e-4)


def test_reference_correlated_with_itself():
    time = grid(CHANNELS[5])
    pulse = reference_pulse(time)
    figures = correlation_figures(*correlation(pulse, time))
    print(f"figures {figures}")

    # Bisect the raised cosine for the lag where it falls to 0.8
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if raised_cosine(middle) >= 0.8 else (low, middle)
    width = 2 * low * DURATION
    print(f"main lobe of the raised cosine above 0.8 by bisection {1e9 * width:.4f} ns")

    assert figures["correlation_peak"] == pytest.approx(1.0, abs=1e-4)
    assert figures["peak_lag_s"] == 0.0
    assert figures["main_lobe_width_s"] == pytest.approx(width, abs=time[1] - time[0])
    assert figures["side_lobe"] < 0.3


@pytest.mark.parametrize("channel", sorted(CHANNELS))
@pytest.mark.parametrize("delay", [0.0, 0.3e-9])
def test_downconverted_pulse(channel, delay):
    carrier = CHANNELS[channel]
    time = grid(carrier)
    voltage = reference_pulse(time - delay) * np.cos(2 * np.pi * carrier * time + 0.9)
    print(f"reference pulse on channel {channel} delayed {1e9 * delay:g} ns")

    envelope = downconvert(time, voltage, carrier, BANDWIDTH)
    figures = correlation_figures(*correlation(envelope, time))
    print(f"figures {figures}")
    assert figures["correlation_peak"] == pytest.approx(1.0, abs=0.02)
    assert abs(figures["peak_lag_s"] - delay) <= time[1] - time[0]


def test_resampled_uneven_grid():
    carrier = CHANNELS[9]
    time = jittered_time(40e-9, 1 / carrier / 60, seed=7)
    voltage = reference_pulse(time - 20e-9) * np.sin(2 * np.pi * carrier * time)
    print(f"reference pulse on {time.size} uneven points, resampled linearly every 1/32 carrier period")

    uniform, values = resample(time, voltage, 1 / carrier / 32)
    figures = correlation_figures(*correlation(downconvert(uniform, values, carrier, BANDWIDTH), uniform))
    print(f"figures {figures}")
    assert figures["correlation_peak"] == pytest.approx(1.0, abs=0.02)
    assert abs(figures["peak_lag_s"] - 20e-9) <= uniform[1] - uniform[0]


def test_reference_spectrum_meets_mask():
    time = grid(CHANNELS[5])
    voltage = reference_pulse(time) * np.cos(2 * np.pi * CHANNELS[5] * time)
    offsets, dbr = spectrum_dbr(downconvert(time, voltage, CHANNELS[5], BANDWIDTH), time, BANDWIDTH)
    margin, offset = mask_margin(offsets, dbr)
    expected = 10 * np.log10(raised_cosine_spectrum(offset)) + 10
    print(f"worst margin {margin:.3f} dB at {1e-6 * offset:.1f} MHz, the raised cosine gives {expected:.3f} dB")

    assert margin < 0
    assert margin == pytest.approx(expected, abs=0.05)
    assert abs(abs(offset) - 0.65 / DURATION) <= offsets[1] - offsets[0]


def test_tone_over_mask():
    time = grid(CHANNELS[5])
    count, step = time.size, time[1] - time[0]
    pulse = reference_pulse(time)

    # Put the tone on a bin just above 0.75/Tp, where the reference pulse has no power
    spacing = 1 / (count * step)
    tone = np.ceil(0.75 / DURATION / spacing) * spacing
    assert tone < 0.8 / DURATION - spacing / 2
    level = -6.0
    amplitude = 10 ** (level / 20) * abs(np.sum(pulse)) / count
    print(f"tone at {1e-6 * tone:.1f} MHz and {level:g} dBr beside the reference pulse")

    envelope = pulse + amplitude * np.exp(2j * np.pi * tone * time)
    margin, offset = mask_margin(*spectrum_dbr(envelope, time))
    print(f"worst margin {margin:.3f} dB at {1e-6 * offset:.1f} MHz")

    # Allow 0.3 dB, since the reference pulse cut at the window's ends leaves about -37 dBr at the tone's bin
    assert margin == pytest.approx(level + 10, abs=0.3)
    assert offset == pytest.approx(tone, abs=spacing / 4)


def test_rectangular_chip_fails_mask():
    carrier = CHANNELS[5]
    time = grid(carrier)
    voltage = np.where(np.abs(time) < 1e-9, 1.0, 0.0) * np.cos(2 * np.pi * carrier * time)
    offsets, dbr = spectrum_dbr(downconvert(time, voltage, carrier, BANDWIDTH), time, BANDWIDTH)
    margin, offset = mask_margin(offsets, dbr)

    # Read the 2 ns sinc at the worst offset against its limit
    limit = -18.0 if abs(offset) >= 0.8 / DURATION else -10.0
    expected = 10 * np.log10(np.sinc(offset * 2e-9) ** 2) - limit
    print(f"worst margin {margin:.3f} dB at {1e-6 * offset:.1f} MHz, the sinc gives {expected:.3f} dB")
    assert margin > 0

    # Allow 1 dB for the image's side lobes that fall inside the low-pass and for the sampled edges
    assert margin == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("channel", sorted(CHANNELS))
@pytest.mark.parametrize("order, level", [(2, -25.0), (3, -32.0)])
def test_harmonic(channel, order, level):
    carrier = CHANNELS[channel]
    time = grid(carrier)
    pulse = reference_pulse(time)
    voltage = pulse * np.cos(2 * np.pi * carrier * time)
    voltage += 10 ** (level / 20) * pulse * np.cos(2 * np.pi * order * carrier * time + 0.7)
    print(f"copy of the pulse at {order} times channel {channel}'s carrier, {level:g} dBr")

    reading = harmonic_dbr(time, voltage, carrier, order, 1e9)
    print(f"read {reading:.3f} dBr")
    assert reading == pytest.approx(level, abs=0.1)


# Bad input

def pulse_on_carrier(time):
    return reference_pulse(time) * np.cos(2 * np.pi * CHANNELS[5] * time)


def nan_voltage():
    time = grid(CHANNELS[5])
    voltage = pulse_on_carrier(time)
    voltage[100] = np.nan
    return time, voltage


def uneven():
    time = jittered_time(20e-9, 1 / CHANNELS[5] / 40) - 10e-9
    return time, pulse_on_carrier(time)


def coarse():
    time = grid(CHANNELS[5], points=3)
    return time, pulse_on_carrier(time)


BAD = {
    "uneven grid": (lambda: downconvert(*uneven(), CHANNELS[5], BANDWIDTH), "not uniform"),
    "three points a period": (lambda: downconvert(*coarse(), CHANNELS[5], BANDWIDTH), "fewer than 4"),
    "empty window": (lambda: downconvert(np.array([]), np.array([]), CHANNELS[5], BANDWIDTH), "empty"),
    "empty correlation window": (lambda: correlation(np.array([]), np.array([])), "empty"),
    "nan": (lambda: downconvert(*nan_voltage(), CHANNELS[5], BANDWIDTH), "not finite"),
    "nan envelope": (lambda: spectrum_dbr(nan_voltage()[1], nan_voltage()[0]), "not finite"),
    "silent envelope": (lambda: correlation(np.zeros(500), grid(CHANNELS[5])[:500]), "no energy"),
    "wide bandwidth": (lambda: downconvert(*coarse(), CHANNELS[5], CHANNELS[5]), "bandwidth"),
    "harmonic beyond the sampling": (lambda: harmonic_dbr(*coarse(), CHANNELS[5], 2, 1e9), "does not reach"),
    "main lobe to the edge": (lambda: correlation_figures(np.arange(5.0), np.array([0.9, 0.95, 1, 0.95, 0.85])),
                              "edge"),
    "side lobes out of the window": (lambda: correlation_figures(np.arange(5.0), np.array([0.1, 0.5, 1, 0.5, 0.1])),
                                     "not seen"),
    "narrow spectrum": (lambda: mask_margin(np.linspace(-3e8, 3e8, 101), np.zeros(101)), "does not reach"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_fails(case):
    call, message = BAD[case]
    print(f"{case} fails with {message!r}")
    with pytest.raises(PostError, match=message):
        call()
