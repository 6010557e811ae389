"""Behavioural model fit"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import quad
from scipy.optimize import brentq, least_squares

from .errors import PostError

Z0 = 50.0
BAND = (3.1e9, 10.6e9)
COMPRESSION_DB = 1.0

# Element names of model/nunap.va, in fit order
INPUT = ("l_bond_in", "c_pad_in", "c_block_in", "r_shunt_in", "l_choke_in", "r_choke_in", "c_base_in")
OUTPUT = ("l_bond_out", "c_pad_out", "c_couple_out", "l_choke_out", "r_choke_out", "r_term_out", "c_term_out")
COLLECTOR = ("c_col", "r_col")
TRANSFER = ("f_peak", "q_peak", "f_zero", "f_pole")
GROUND = ("l_ground", "r_ground")
RANGES = ("high", "low")

# Starting points, the drawn values where the element has a twin in the circuit
INPUT_START = (0.4e-9, 60e-15, 2e-12, 60.0, 4e-9, 18.0, 0.3e-12)

# Hold each network's series capacitor at its drawn value. A Norton transformation of the section
# behind it gives the same S-parameters for any value, so the fit could never settle it.
FIXED = {"c_block_in": 2e-12, "c_couple_out": 3e-12}
OUTPUT_START = (0.4e-9, 60e-15, 3e-12, 3.3e-9, 7.4, 56.0, 1.9e-12)
COLLECTOR_START = (0.2e-12, 2000.0)
GROUND_START = (0.1e-9, 0.05)

# Every fourth point of a 50 MHz grid is enough for the joint fit and keeps it to seconds
JOINT_STEP = 4
JOINT_TOLERANCE = 1e-5
MAX_EVALUATIONS = 3000
SPAN = 1000.0
TRANSFER_STARTS = ((15e9, 0.7, 30e9, 60e9), (12e9, 1.2, 20e9, 100e9), (20e9, 0.5, 50e9, 40e9))
TRANSFER_BOUNDS = ((1e9, 0.1, 1e9, 1e9), (1e12, 20.0, 1e12, 1e12))


@dataclass
class Sparameters:
    freq: np.ndarray
    s11: np.ndarray
    s21: np.ndarray
    s12: np.ndarray
    s22: np.ndarray


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def weights(freq, inside_weight=3.0):
    low, high = BAND
    inside = (freq >= low) & (freq <= high)
    return np.where(inside, inside_weight, np.where(freq <= 20e9, 1.0, 0.3))


def reflection(impedance):
    return (impedance - Z0) / (impedance + Z0)


# Input band-pass

def input_network(values, freq):
    l_bond, c_pad, c_block, r_shunt, l_choke, r_choke, c_base = values
    s = 2j * np.pi * freq
    base = parallel(r_shunt, s * l_choke + r_choke, 1 / (s * c_base))
    towards_base = 1 / (s * c_block) + base
    pad = parallel(1 / (s * c_pad), towards_base)
    impedance = s * l_bond + pad

    # Base voltage for a source of 2 V behind Z0, that is for an incident wave of one
    terminal = 2 * impedance / (impedance + Z0)
    base_voltage = terminal * pad / impedance * base / towards_base
    return reflection(impedance), base_voltage


# Output network

def output_network(values, collector, freq):
    l_bond, c_pad, c_couple, l_choke, r_choke, r_term, c_term = values
    c_col, r_col = collector
    s = 2j * np.pi * freq

    # Reflection seen from the output port
    node = parallel(s * l_choke + r_choke, r_term + 1 / (s * c_term), 1 / (s * c_col), r_col)
    pad = parallel(1 / (s * c_pad), 1 / (s * c_couple) + node)
    s22 = reflection(s * l_bond + pad)

    # Port voltage for one ampere into the collector node, port loaded by Z0
    load = parallel(1 / (s * c_pad), s * l_bond + Z0)
    total = parallel(node, 1 / (s * c_couple) + load)
    pad_voltage = total * load / (1 / (s * c_couple) + load)
    port_voltage = pad_voltage * Z0 / (s * l_bond + Z0)
    return s22, port_voltage


def transfer(gm, shape, freq):
    f_peak, q_peak, f_zero, f_pole = shape
    s = 2j * np.pi * freq
    pair = 1 + s / (2 * np.pi * f_peak * q_peak) + (s / (2 * np.pi * f_peak)) ** 2
    return gm * (1 + s / (2 * np.pi * f_zero)) / pair / (1 + s / (2 * np.pi * f_pole))


# Whole model, node by node

NODES = ("rfin", "in_pad", "in_base", "in_choke", "chip", "out_col", "out_choke", "out_term", "out_pad", "rfout")


def solve_nodes(params, range_name, freq):
    """Node voltages of the whole model, whose chip ground returns to the board through the ground bond,
    for 2 V behind Z0 at each port in turn and for one ampere into the collector node."""
    s = 2j * np.pi * freq[:, None, None]
    index = {name: k for k, name in enumerate(NODES)}
    size = len(NODES)
    admittance = np.zeros((freq.size, size, size), complex)

    def branch(a, b, value):
        value = np.broadcast_to(value, (freq.size, 1, 1))[:, 0, 0]
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x is not None and y is not None:
                admittance[:, index[x], index[y]] += sign * value

    def element(name, a, b, kind):
        value = params[name]
        branch(a, b, {"r": 1 / value, "c": s * value, "l": 1 / (s * value)}[kind])

    # Input band-pass
    element("l_bond_in", "rfin", "in_pad", "l")
    element("c_pad_in", "in_pad", "chip", "c")
    element("c_block_in", "in_pad", "in_base", "c")
    element("r_shunt_in", "in_base", "chip", "r")
    element("c_base_in", "in_base", "chip", "c")
    element("l_choke_in", "in_base", "in_choke", "l")
    element("r_choke_in", "in_choke", "chip", "r")

    # Output network
    branch("out_col", "chip", 1 / params[f"r_col_{range_name}"] + s * params[f"c_col_{range_name}"])
    element("l_choke_out", "out_col", "out_choke", "l")
    element("r_choke_out", "out_choke", "chip", "r")
    element("r_term_out", "out_col", "out_term", "r")
    element("c_term_out", "out_term", "chip", "c")
    element("c_couple_out", "out_col", "out_pad", "c")
    element("c_pad_out", "out_pad", "chip", "c")
    element("l_bond_out", "out_pad", "rfout", "l")

    # Ground bond to the board
    branch("chip", None, 1 / (params["r_ground"] + s * params["l_ground"]))

    # Collector sink of gm H(s) times the base signal
    shape = [params[f"{name}_{range_name}"] for name in TRANSFER]
    gain = transfer(params[f"gm_{range_name}"], shape, freq)
    col, chip, base = index["out_col"], index["chip"], index["in_base"]
    admittance[:, col, base] += gain
    admittance[:, col, chip] -= gain
    admittance[:, chip, base] -= gain
    admittance[:, chip, chip] += gain

    # Terminate both ports in Z0 and drive each in turn with 2 V behind Z0
    one, two = index["rfin"], index["rfout"]
    admittance[:, one, one] += 1 / Z0
    admittance[:, two, two] += 1 / Z0
    drive = np.zeros((freq.size, size, 3), complex)
    drive[:, one, 0] = 2 / Z0
    drive[:, two, 1] = 2 / Z0
    drive[:, col, 2] = 1
    drive[:, chip, 2] = -1
    return np.linalg.solve(admittance, drive), index


def sparameters(params, range_name, freq):
    """S-parameters of the whole model."""
    voltage, index = solve_nodes(params, range_name, freq)
    one, two = index["rfin"], index["rfout"]
    return Sparameters(freq, voltage[:, one, 0] - 1, voltage[:, two, 0], voltage[:, one, 1], voltage[:, two, 1] - 1)


def collector_transimpedance(params, range_name, freq):
    """Output port voltage for one ampere into the model's collector node, both ports in Z0.

    The transconductance is set to zero, because the block run that this is matched to has an ideal
    ground and so no loop through the ground bond."""
    passive = dict(params, **{f"gm_{range_name}": 0.0})
    voltage, index = solve_nodes(passive, range_name, np.atleast_1d(np.asarray(freq, float)))
    return voltage[:, index["rfout"], 2]


# Fits

def check_data(data, name):
    for label in ("s11", "s21", "s12", "s22"):
        values = getattr(data, label)
        if values.shape != data.freq.shape or not np.all(np.isfinite(values)):
            raise PostError(f"{name}: {label} is not a finite trace on the frequency grid")
    low, high = BAND
    if data.freq[0] > low or data.freq[-1] < high:
        raise PostError(f"{name}: the data do not cover the band from 3.1 to 10.6 GHz")


def complex_residual(error, weight):
    return np.concatenate([error.real * weight, error.imag * weight])


def s21_scale(data):
    """S21's size, floored so that the stop band does not dominate a relative error."""
    size = np.abs(data.s21)
    return np.maximum(size, 0.1 * np.max(size))


def log_bounds(start):
    """Bounds of a factor of a thousand either side of each starting value, in log space."""
    start = np.asarray(start, float)
    return start - math.log(SPAN), start + math.log(SPAN)


def solve(residual, start, bounds=None, what="fit", tolerance=1e-8, final=True):
    """Least squares in log space. A starting fit (final False) may stop at its evaluation limit."""
    if bounds is None:
        bounds = log_bounds(start)
    result = least_squares(residual, start, bounds=bounds, x_scale="jac", max_nfev=MAX_EVALUATIONS,
                           ftol=tolerance, xtol=tolerance, gtol=tolerance)
    if not np.all(np.isfinite(result.x)) or not np.isfinite(result.cost):
        raise PostError(f"the {what} left a value that is not finite")
    if final and not result.success:
        raise PostError(f"the {what} did not converge: {result.message}")
    return result


def free(names):
    return [name for name in names if name not in FIXED]


def with_fixed(names, values):
    found = dict(zip(free(names), values))
    found.update({name: value for name, value in FIXED.items() if name in names})
    return [found[name] for name in names]


def fit_input(ranges):
    """One input network for both ranges, since the RANGE pin leaves stage one alone."""
    def residual(logs):
        values = with_fixed(INPUT, np.exp(logs))
        parts = []
        for data in ranges.values():
            s11, _ = input_network(values, data.freq)
            parts.append(complex_residual(s11 - data.s11, weights(data.freq)))
        return np.concatenate(parts)

    start = [value for name, value in zip(INPUT, INPUT_START) if name not in FIXED]
    result = solve(residual, np.log(start), what="input network fit", final=False)
    return dict(zip(INPUT, with_fixed(INPUT, np.exp(result.x))))


def fit_output(ranges):
    """Shared passives, and a collector capacitance and resistance for each range."""
    count = len(free(OUTPUT))

    def unpack(logs):
        values = np.exp(logs)
        shared = with_fixed(OUTPUT, values[:count])
        collectors = {name: values[count + 2 * k: count + 2 * k + 2] for k, name in enumerate(ranges)}
        return shared, collectors

    def residual(logs):
        shared, collectors = unpack(logs)
        parts = []
        for name, data in ranges.items():
            s22, _ = output_network(shared, collectors[name], data.freq)
            parts.append(complex_residual(s22 - data.s22, weights(data.freq)))
        return np.concatenate(parts)

    start = [value for name, value in zip(OUTPUT, OUTPUT_START) if name not in FIXED]
    start = np.log(start + list(COLLECTOR_START) * len(ranges))
    shared, collectors = unpack(solve(residual, start, what="output network fit", final=False).x)
    params = dict(zip(OUTPUT, shared))
    for name, values in collectors.items():
        params.update({f"{element}_{name}": value for element, value in zip(COLLECTOR, values)})
    return params


def fit_transfer(params, range_name, data):
    """Transconductance and the shape of its response from S21, with both networks already fitted."""
    s11, base_voltage = input_network([params[name] for name in INPUT], data.freq)
    collector = [params[f"{name}_{range_name}"] for name in COLLECTOR]
    _, port_voltage = output_network([params[name] for name in OUTPUT], collector, data.freq)
    path = -base_voltage * port_voltage

    # Relative error, weighted to the band
    weight = weights(data.freq, 10.0) / s21_scale(data)

    # Start gm from the band's median, with the sign of S21 over the path
    inside = (data.freq >= BAND[0]) & (data.freq <= BAND[1])
    ratio = data.s21[inside] / path[inside]
    gm_start = float(np.median(np.abs(ratio)))
    if np.median(ratio.real) < 0:
        gm_start = -gm_start

    def residual(x):
        model = transfer(x[0], np.exp(x[1:]), data.freq) * path
        return complex_residual(model - data.s21, weight)

    lower = [-np.inf] + list(np.log(TRANSFER_BOUNDS[0]))
    upper = [np.inf] + list(np.log(TRANSFER_BOUNDS[1]))
    best = None
    for shape in TRANSFER_STARTS:
        result = solve(residual, [gm_start] + list(np.log(shape)), (lower, upper), "transconductance fit", final=False)
        if best is None or result.cost < best.cost:
            best = result
    found = {f"gm_{range_name}": float(best.x[0])}
    found.update({f"{name}_{range_name}": float(value) for name, value in zip(TRANSFER, np.exp(best.x[1:]))})
    return found


def thin(data, step):
    pick = slice(None, None, step)
    return Sparameters(data.freq[pick], data.s11[pick], data.s21[pick], data.s12[pick], data.s22[pick])


def fit_joint(params, ranges, step=JOINT_STEP):
    """Refine the small-signal parameters on all four S-parameters, the ground bond included."""
    ranges = {name: thin(data, step) for name, data in ranges.items()}
    names = free(INPUT) + free(OUTPUT) + list(GROUND)
    for name in ranges:
        names += [f"{element}_{name}" for element in COLLECTOR + TRANSFER]
    signed = [f"gm_{name}" for name in ranges]
    start = [math.log(params[name]) for name in names] + [params[name] for name in signed]

    def unpack(x):
        found = dict(FIXED)
        found.update(zip(names, np.exp(x[:len(names)])))
        found.update(zip(signed, x[len(names):]))
        return found

    # Weigh reflections by band, and transmissions relative to S21
    weighting = {}
    for name, data in ranges.items():
        scale = s21_scale(data)
        weighting[name] = (weights(data.freq), weights(data.freq, 10.0) / scale, weights(data.freq) / scale)

    def residual(x):
        trial = unpack(x)
        parts = []
        for name, data in ranges.items():
            model = sparameters(trial, name, data.freq)
            reflected, forward, reverse = weighting[name]
            parts.append(complex_residual(model.s11 - data.s11, reflected))
            parts.append(complex_residual(model.s22 - data.s22, reflected))
            parts.append(complex_residual(model.s21 - data.s21, forward))
            parts.append(complex_residual(model.s12 - data.s12, reverse))
        return np.concatenate(parts)

    low, high = log_bounds(start[:len(names)])
    low = list(low) + [-np.inf] * len(signed)
    high = list(high) + [np.inf] * len(signed)
    for k, name in enumerate(names):
        if name.startswith("q_peak"):
            low[k], high[k] = math.log(TRANSFER_BOUNDS[0][1]), math.log(TRANSFER_BOUNDS[1][1])
    start = np.clip(start, np.array(low) + 1e-9, np.array(high) - 1e-9)
    return unpack(solve(residual, start, (low, high), "joint fit", JOINT_TOLERANCE).x)


def fit_small_signal(ranges):
    """Every small-signal parameter of the model from the S-parameters of both ranges."""
    for name, data in ranges.items():
        if name not in RANGES:
            raise PostError(f"unknown range {name!r}")
        check_data(data, f"{name} range")

    # Start from networks fitted one port at a time with an ideal ground
    params = fit_input(ranges)
    params.update(fit_output(ranges))
    for name, data in ranges.items():
        params.update(fit_transfer(params, name, data))
    params.update(dict(zip(GROUND, GROUND_START)))
    return fit_joint(params, ranges)


# Compression

def tanh_fundamental(x):
    """Fundamental peak of tanh(x sin t), the limiter's output for a drive of peak x."""
    value, _ = quad(lambda t: math.tanh(x * math.sin(t)) * math.sin(t), 0, 2 * math.pi, limit=200)
    return value / math.pi


def tanh_compression_point(compression_db=COMPRESSION_DB):
    """Output fundamental of tanh at its compression point, as a share of its limit."""
    target = 10 ** (-compression_db / 20)
    drive = brentq(lambda x: tanh_fundamental(x) / x - target, 1e-3, 20)
    return tanh_fundamental(drive)


def compression_output(drive, output):
    """Output fundamental at the 1 dB compression point of a stepped block run.

    drive and output are the peak fundamentals of the drive and of the output at rising levels, the
    first of them far below compression."""
    drive = np.asarray(drive, float)
    output = np.abs(np.asarray(output, complex))
    if drive.size < 3 or drive.shape != output.shape:
        raise PostError("the block run needs at least three levels of drive and output")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(output))):
        raise PostError("the block run holds a value that is not finite")
    if np.any(np.diff(drive) <= 0) or drive[0] <= 0:
        raise PostError("the block run's drive does not rise from a positive level")

    # Compression against the first level's gain
    gain = output / drive
    compression = 20 * np.log10(gain[0] / gain)
    crossing = np.flatnonzero(compression >= COMPRESSION_DB)
    if crossing.size == 0:
        raise PostError(f"the block run reaches only {compression.max():.3g} dB of compression")
    k = crossing[0]
    if k == 0 or compression[1] > 0.5:
        raise PostError("the block run starts too close to compression")

    # Interpolate the output in dB between the levels around 1 dB
    share = (COMPRESSION_DB - compression[k - 1]) / (compression[k] - compression[k - 1])
    return float(np.exp((1 - share) * np.log(output[k - 1]) + share * np.log(output[k])))


def compression_current(params, range_name, load_voltage, freq):
    """Limit current of the tanh that puts the model's 1 dB point at the block's output voltage."""
    transimpedance = abs(collector_transimpedance(params, range_name, freq)[0])
    if not transimpedance > 0:
        raise PostError("the model passes no collector current to its output")
    return load_voltage / transimpedance / tanh_compression_point()


# Model card

def model_card(params, name="nunap_model", range_value=1):
    lines = [f".model {name} nunap range={range_value}"]
    for key in sorted(params):
        lines.append(f"+ {key}={params[key]:.6e}")
    return "\n".join(lines) + "\n"
