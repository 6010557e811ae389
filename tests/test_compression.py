"""Stepped-drive compression tests"""

import numpy as np
import pytest
from scipy import integrate, optimize
from support import assert_failed, call_post, jittered_time, run_post, write_wrdata

from nunap import PostError
from nunap.compression import read_levels
from nunap.waves import read_wrdata

FREQ = 6.5e9
START, HOLD, WINDOW = 2e-9, 4e-9, 1.5e-9
GAIN, KNEE = 4.0, 0.5
SHORT_DRIVE = (-10.0, 28)


def level_amplitudes(first_dbm, count, step_db=0.5):
    # Source EMF for each available input power
    pin_dbm = first_dbm + step_db * np.arange(count)
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def limiter_file(path, amplitudes, envelope=None):
    count = len(amplitudes)
    time = jittered_time(START + count * HOLD + 0.5e-9, 1 / FREQ / 40, seed=7)
    level = np.clip(np.floor((time - START) / HOLD), -1, count - 1).astype(int)
    amplitude = np.where(level >= 0, np.asarray(amplitudes)[np.maximum(level, 0)], 0.0)
    source = amplitude * np.sin(2 * np.pi * FREQ * time)

    # Matched input halves the EMF
    output = GAIN * KNEE * np.tanh(source / 2 / KNEE)
    if envelope is not None:
        output = output * envelope(time)

    # Two collector voltages that rise by 10 mV a level
    ripple = 0.3 * np.sin(2 * np.pi * FREQ * time + 0.2)
    columns = {
        "time": time,
        "v(src)": source,
        "v(out)": output,
        "v(xdrv.vce_q1)": 1.0 + 0.01 * level + ripple / 2,
        "v(xdrv.vce_q2)": 1.1 + 0.01 * level + ripple,
        "v(bias)": np.full(time.shape, 5.0),
    }
    write_wrdata(path, columns)
    return path


def describing_gain(amplitude):
    # Fundamental of tanh(a sin) over a, the limiter's large-signal gain
    fundamental = integrate.quad(lambda angle: np.tanh(amplitude * np.sin(angle)) * np.sin(angle), 0, 2 * np.pi)[0]
    return fundamental / np.pi / amplitude


def exact_compression_point():
    knee_ratio = optimize.brentq(lambda a: 20 * np.log10(describing_gain(a)) + 1, 0.1, 3)
    output = GAIN * KNEE * knee_ratio * describing_gain(knee_ratio)
    return knee_ratio, 10 * np.log10(output**2 / 100 / 1e-3)


def test_tanh_limiter(tmp_path):
    amplitudes = level_amplitudes(-26.2, 64)
    path = limiter_file(tmp_path / "p1db.txt", amplitudes)
    knee_ratio, exact_op1db = exact_compression_point()
    print(f"tanh limiter compresses 1 dB at {knee_ratio:.4f} of its knee, output {exact_op1db:.3f} dBm")

    # Cubic term alone
    cubic_ratio = np.sqrt(4 * (1 - 10 ** (-1 / 20)))
    cubic_op1db = 10 * np.log10((GAIN * KNEE * cubic_ratio * 10 ** (-1 / 20)) ** 2 / 100 / 1e-3)
    assert cubic_ratio == pytest.approx(np.sqrt(0.145 * 3), abs=1e-3)

    # First level past 1 dB
    compression = [-20 * np.log10(describing_gain(a / 2 / KNEE)) for a in amplitudes]
    crossing = next(index for index, value in enumerate(compression) if value >= 1)
    assert min(abs(value - 1) for value in compression) > 0.03

    result, figures = run_post(
        "p1db", path, "--freq", FREQ, "--start", START, "--hold", HOLD, "--window", WINDOW, "--levels", len(amplitudes)
    )
    assert result.returncode == 0
    assert set(figures) == {"op1db_dbm", "ip1db_dbm", "gain_ss_db", "settle_db", "vce_peak_v"}
    assert figures["gain_ss_db"] == pytest.approx(20 * np.log10(GAIN) - compression[0], abs=0.001)
    assert figures["gain_ss_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.005)
    assert figures["op1db_dbm"] == pytest.approx(exact_op1db, abs=0.1)
    assert figures["ip1db_dbm"] == pytest.approx(exact_op1db - 20 * np.log10(GAIN) + 1, abs=0.1)

    # Expect the true point about 0.67 dB above the cubic estimate, since the terms of tanh past the
    # cube, led by +2x^5/15, hold the gain up.
    assert 0.4 < figures["op1db_dbm"] - cubic_op1db < 0.9
    assert figures["settle_db"] < 0.01
    assert figures["vce_peak_v"] == pytest.approx(1.4 + 0.01 * crossing, abs=0.003)
    assert f"vce peak {figures['vce_peak_v']:.4f} V at q2\n" in result.stdout


def test_settling_drift(tmp_path):
    amplitudes = level_amplitudes(-16.0, 6)
    periods = round(WINDOW * FREQ)
    step = START + 3 * HOLD - periods / FREQ

    # Raise the output of level 2 by 5 % in its last window
    def envelope(time):
        return np.where((time >= step) & (time < START + 3 * HOLD), 1.05, 1.0)

    path = limiter_file(tmp_path / "p1db.txt", amplitudes, envelope)
    levels, length = read_levels(read_wrdata(path), FREQ, START, HOLD, WINDOW, len(amplitudes))
    print(f"level 2 output grows 5 % over the last {periods} periods")

    assert length == pytest.approx(periods / FREQ)
    assert levels[2].settle_db == pytest.approx(20 * np.log10(1.05), abs=0.005)
    assert all(level.settle_db < 0.005 for level in levels if level.index != 2)


def run_p1db(path, count, *extra):
    return call_post("p1db", path, "--start", START, "--hold", HOLD, "--window", WINDOW, "--levels", count, *extra)


def test_no_compression(tmp_path):
    amplitudes = level_amplitudes(-30.0, 10)
    path = limiter_file(tmp_path / "p1db.txt", amplitudes)
    print("drive stops well short of 1 dB compression")

    result, figures = run_p1db(path, len(amplitudes))
    assert_failed(result, figures)
    assert "no level reaches" in result.stderr


def test_level_zero_compressed(tmp_path):
    amplitudes = level_amplitudes(0.0, 10)
    path = limiter_file(tmp_path / "p1db.txt", amplitudes)
    print("drive starts near the compression point")

    result, figures = run_p1db(path, len(amplitudes))
    assert_failed(result, figures)
    assert "level 0 is already compressed" in result.stderr


def test_first_level_past_compression(tmp_path):
    # Put level 1 2 dB past the compression point and level 0 17 dB under it, far enough to pass as the reference
    knee_ratio, _ = exact_compression_point()
    top = 2 * KNEE * knee_ratio * 10 ** (2 / 20)
    path = limiter_file(tmp_path / "p1db.txt", [top * 10 ** (-17 / 20), top])
    print("level 1 compresses more than 1 dB")

    result, figures = run_p1db(path, 2)
    assert_failed(result, figures)
    assert "level 1 already compresses" in result.stderr
    assert "add a level below it" in result.stderr


def test_levels_beyond_data(tmp_path):
    amplitudes = level_amplitudes(*SHORT_DRIVE)
    path = limiter_file(tmp_path / "p1db.txt", amplitudes)
    assert_failed(*run_p1db(path, len(amplitudes) + 1))


def test_window_longer_than_hold(tmp_path):
    amplitudes = level_amplitudes(*SHORT_DRIVE)
    path = limiter_file(tmp_path / "p1db.txt", amplitudes)
    assert_failed(*run_p1db(path, len(amplitudes), "--window", 2.5e-9))


def test_no_vce_column(tmp_path):
    amplitudes = level_amplitudes(*SHORT_DRIVE)
    path = limiter_file(tmp_path / "p1db.txt", amplitudes)
    table = read_wrdata(path)
    keep = [index for index, name in enumerate(table.names) if "vce" not in name]
    write_wrdata(path, {table.names[index]: table.data[:, index] for index in keep})
    print("collector voltages dropped from the file")

    result, figures = run_p1db(path, len(amplitudes))
    assert_failed(result, figures)
    assert "vce" in result.stderr


def test_garbled_file(tmp_path):
    amplitudes = level_amplitudes(*SHORT_DRIVE)
    path = limiter_file(tmp_path / "p1db.txt", amplitudes)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")

    with pytest.raises(PostError, match="numbers for 6 columns"):
        read_wrdata(path)
    assert_failed(*run_p1db(path, len(amplitudes)))
