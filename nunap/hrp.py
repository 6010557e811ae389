"""HRP pulse figures"""

import numpy as np

from .errors import PostError

DURATION = 2.0032e-9
ROLLOFF = 0.5
MAIN_LOBE_LEVEL = 0.8
POINTS_PER_PERIOD = 4
UNIFORM_TOLERANCE = 1e-3
PADDING = 4
FLOOR_DB = -300.0

# Transmit mask as (lowest offset times the pulse duration, largest level in dBr)
MASK = ((0.65, -10.0), (0.8, -18.0))


def reference_pulse(time, duration=DURATION, rolloff=ROLLOFF):
    """Root-raised-cosine reference pulse of unit energy, centred on zero."""
    if not 0 < rolloff <= 1:
        raise PostError(f"roll-off {rolloff:g} is not in (0, 1]")
    if not duration > 0:
        raise PostError(f"pulse duration {duration:g} s is not positive")
    x = np.atleast_1d(np.asarray(time, float)) / duration
    beta = rolloff
    scale = 4 * beta / (np.pi * np.sqrt(duration))

    with np.errstate(divide="ignore", invalid="ignore"):
        bracket = np.cos((1 + beta) * np.pi * x) + np.sin((1 - beta) * np.pi * x) / (4 * beta * x)
        pulse = scale * bracket / (1 - (4 * beta * x) ** 2)

    # Fill the removable points with their limits
    centre = np.abs(x) < 1e-9
    pulse[centre] = (1 - beta + 4 * beta / np.pi) / np.sqrt(duration)
    edge = np.abs(np.abs(4 * beta * x) - 1) < 1e-9
    quarter = np.pi / (4 * beta)
    pulse[edge] = beta / np.sqrt(2 * duration) * (
        (1 + 2 / np.pi) * np.sin(quarter) + (1 - 2 / np.pi) * np.cos(quarter))
    return pulse.reshape(np.shape(time))


def check_values(time, values, what):
    time = np.asarray(time, float)
    values = np.asarray(values)
    if time.ndim != 1 or values.shape != time.shape:
        raise PostError(f"{what} holds {values.size} values on {time.size} times")
    if time.size < 2:
        raise PostError(f"{what} window holds {time.size} points, so it is empty")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise PostError(f"{what} holds a number that is not finite")
    return time, values


def uniform_step(time, what):
    step = (time[-1] - time[0]) / (time.size - 1)
    if not step > 0:
        raise PostError(f"{what} time does not increase")
    straight = time[0] + step * np.arange(time.size)
    worst = np.max(np.abs(time - straight))
    if worst > UNIFORM_TOLERANCE * step:
        raise PostError(f"{what} grid is not uniform: a point lies {worst / step:.3g} steps off a uniform grid "
                        f"of {step:g} s (resample it first)")
    return step


def resample(time, values, step):
    """Values linearly interpolated onto a uniform grid of the given step."""
    time, values = check_values(time, values, "resampled waveform")
    if np.any(np.diff(time) <= 0):
        raise PostError("resampled waveform: time does not increase")
    if not step > 0:
        raise PostError(f"resampling step of {step:g} s is not positive")
    count = int(np.floor((time[-1] - time[0]) / step * (1 + 1e-12))) + 1
    uniform = time[0] + step * np.arange(count)
    return uniform, np.interp(uniform, time, values)


def downconvert(time, voltage, carrier, bandwidth):
    """Complex envelope of a real RF waveform on a uniform grid, low-passed to the given bandwidth."""
    time, voltage = check_values(time, voltage, "RF waveform")
    if np.iscomplexobj(voltage):
        raise PostError("RF waveform is complex, not a real voltage")
    if not carrier > 0:
        raise PostError(f"carrier of {carrier:g} Hz is not positive")
    if not 0 < bandwidth < carrier:
        raise PostError(f"bandwidth of {bandwidth:g} Hz is not between zero and the carrier's {carrier:g} Hz")
    step = uniform_step(time, "RF waveform")
    if step * carrier > 1 / POINTS_PER_PERIOD:
        raise PostError(f"RF waveform holds {1 / (step * carrier):.3g} points a carrier period, "
                        f"fewer than {POINTS_PER_PERIOD}")

    # Shift the carrier to zero
    mixed = 2 * voltage * np.exp(-2j * np.pi * carrier * time)

    # Cut the image at twice the carrier
    spectrum = np.fft.fft(mixed)
    spectrum[np.abs(np.fft.fftfreq(time.size, step)) > bandwidth] = 0
    return np.fft.ifft(spectrum)


def correlation(envelope, time, reference=reference_pulse):
    """Normalised cross-correlation magnitude against the reference, with the lags at the window's times."""
    time, envelope = check_values(time, envelope, "envelope")
    step = uniform_step(time, "envelope")
    energy = np.sum(np.abs(envelope) ** 2)
    if not energy > 0:
        raise PostError("envelope holds no energy in the window")

    # Sample the reference over one window length on either side of its centre
    count = time.size
    template = np.asarray(reference(step * np.arange(-(count - 1), count)), float)
    if not np.all(np.isfinite(template)):
        raise PostError("reference pulse holds a number that is not finite")

    # Correlate through the FFT
    size = 1 << int(np.ceil(np.log2(3 * count - 2)))
    product = np.fft.fft(envelope, size) * np.fft.fft(template[::-1], size)
    full = np.fft.ifft(product)[count - 1:2 * count - 1]

    # Take the magnitude, so that the unknown carrier phase drops out. Divide by the energy of the whole template
    # rather than of its part inside the window, so that a pulse cut by the window's edge does not read high.
    curve = np.abs(full) / np.sqrt(energy * np.sum(template ** 2))
    return time.copy(), curve


def lobe_edge(curve, start, direction, keep):
    index = start
    while 0 <= index + direction < curve.size and keep(curve[index + direction], curve[index]):
        index += direction
    return index


def crossing(lags, curve, inside, outside, level):
    fraction = (curve[inside] - level) / (curve[inside] - curve[outside])
    return lags[inside] + fraction * (lags[outside] - lags[inside])


def correlation_figures(lags, curve):
    """Peak, main lobe width above 0.8, largest side lobe and peak lag of a correlation curve."""
    lags, curve = check_values(lags, curve, "correlation")
    peak = int(np.argmax(curve))
    last = curve.size - 1
    figures = {"correlation_peak": float(curve[peak]), "peak_lag_s": float(lags[peak])}

    # Measure the main lobe above 0.8
    width = 0.0
    if curve[peak] >= MAIN_LOBE_LEVEL:
        left = lobe_edge(curve, peak, -1, lambda value, _: value >= MAIN_LOBE_LEVEL)
        right = lobe_edge(curve, peak, 1, lambda value, _: value >= MAIN_LOBE_LEVEL)
        if left == 0 or right == last:
            raise PostError("the main lobe stays above 0.8 to the edge of the window")
        width = (crossing(lags, curve, right, right + 1, MAIN_LOBE_LEVEL)
                 - crossing(lags, curve, left, left - 1, MAIN_LOBE_LEVEL))
    figures["main_lobe_width_s"] = float(width)

    # Find the side lobes beyond the first minima
    left = lobe_edge(curve, peak, -1, lambda value, previous: value <= previous)
    right = lobe_edge(curve, peak, 1, lambda value, previous: value <= previous)
    if left == 0 or right == last:
        raise PostError("the main lobe falls to the edge of the window, so a side lobe is not seen")
    figures["side_lobe"] = float(max(curve[:left].max(), curve[right + 1:].max()))
    return figures


def relative_db(ratio):
    """Power ratio in dB, held at the floor where the ratio is zero."""
    return 10 * np.log10(np.maximum(ratio, 10 ** (FLOOR_DB / 10)))


def spectrum_dbr(envelope, time, span=None):
    """Power spectrum of the envelope in dB to its own peak, against the offset from the carrier."""
    time, envelope = check_values(time, envelope, "envelope")
    step = uniform_step(time, "envelope")

    # Pad with zeros, so that the mask's edges fall between closer bins
    size = PADDING * time.size
    power = np.abs(np.fft.fftshift(np.fft.fft(envelope, size))) ** 2
    offsets = np.fft.fftshift(np.fft.fftfreq(size, step))
    if not power.max() > 0:
        raise PostError("envelope holds no energy in the window")
    dbr = relative_db(power / power.max())

    # Keep the span that the low-pass let through
    if span is not None:
        kept = np.abs(offsets) <= span
        offsets, dbr = offsets[kept], dbr[kept]
    return offsets, dbr


def mask_margin(offsets, dbr, duration=DURATION):
    """Worst excess over the transmit mask in dB, positive when over it, and the offset where it lies."""
    offsets, dbr = check_values(offsets, dbr, "spectrum")
    reach = MASK[-1][0] / duration
    if offsets.min() > -reach or offsets.max() < reach:
        raise PostError(f"spectrum from {offsets.min():g} Hz to {offsets.max():g} Hz does not reach "
                        f"{reach:g} Hz on both sides")

    limit = np.full(offsets.size, np.nan)
    for edge, level in MASK:
        limit[np.abs(offsets) >= edge / duration] = level
    masked = np.isfinite(limit)
    excess = dbr[masked] - limit[masked]
    worst = int(np.argmax(excess))
    return float(excess[worst]), float(offsets[masked][worst])


def harmonic_dbr(time, voltage, carrier, order, bandwidth):
    """Peak power spectral density near order times the carrier in dB to the peak near the carrier."""
    time, voltage = check_values(time, voltage, "RF waveform")
    if not (int(order) == order and order >= 2):
        raise PostError(f"harmonic order {order!r} is not a whole number from 2")
    if not 0 < bandwidth < carrier / 2:
        raise PostError(f"bandwidth of {bandwidth:g} Hz is not between zero and half the carrier")
    step = uniform_step(time, "RF waveform")
    highest = order * carrier + bandwidth
    if step * highest >= 0.5:
        raise PostError(f"RF waveform sampled every {step:g} s does not reach {highest:g} Hz")

    # Read both peaks from one padded spectrum
    size = PADDING * time.size
    power = np.abs(np.fft.rfft(voltage, size)) ** 2
    frequencies = np.fft.rfftfreq(size, step)

    def band_peak(centre):
        band = np.abs(frequencies - centre) <= bandwidth
        return power[band].max()

    fundamental = band_peak(carrier)
    if not fundamental > 0:
        raise PostError("RF waveform holds no power near the carrier")
    harmonic = band_peak(order * carrier)
    return float(relative_db(harmonic / fundamental))
