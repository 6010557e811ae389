"""Stepped-drive compression tests"""

import numpy as np
import pytest
from scipy import integrate, optimize
from support import assert_failed, call_post, jittered_time, run_post, write_wrdata

from nunap import PostError
from nunap.compression import am_pm_curve, read_levels
from nunap.waves import read_wrdata, running_mean_peak

FREQ = 6.5e9
START, HOLD, WINDOW = 2e-9, 4e-9, 1.5e-9
GAIN, KNEE = 4.0, 0.5
SHORT_DRIVE = (-10.0, 28)


def level_amplitudes(first_dbm, count, step_db=0.5):
    # Source EMF for each available input power
    pin_dbm = first_dbm + step_db * np.arange(count)
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def stepped(time, amplitudes, ramp=0.0):
    level = np.clip(np.floor((time - START) / HOLD), -1, len(amplitudes) - 1).astype(int)
    padded = np.concatenate(([0.0], amplitudes))
    amplitude = padded[level + 1]
    if ramp > 0:
        rise = np.clip((time - START - level * HOLD) / ramp, 0, 1)
        amplitude = padded[np.maximum(level, 0)] + rise * (amplitude - padded[np.maximum(level, 0)])
    return level, np.where(level >= 0, amplitude, 0.0)


def limiter_file(path, amplitudes, envelope=None, phase=None, delay=0.0, ramp=0.0):
    count = len(amplitudes)
    time = jittered_time(START + count * HOLD + 0.5e-9, 1 / FREQ / 40, seed=7)
    level, amplitude = stepped(time, amplitudes, ramp)
    source = amplitude * np.sin(2 * np.pi * FREQ * time)

    # Matched input halves the EMF
    _, lagged = stepped(time - delay, amplitudes, ramp)
    drive = lagged / 2
    turn = 0.0 if phase is None else phase(drive)
    output = GAIN * KNEE * np.tanh(drive * np.sin(2 * np.pi * FREQ * (time - delay) + turn) / KNEE)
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
    assert set(figures) == {
        "op1db_dbm", "ip1db_dbm", "gain_ss_db", "settle_db", "vce_peak_v", "am_pm_deg", "am_pm_signed_deg"
    }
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


# AM-PM

AM_PM_LAW = 2.75
AM_PM_LEVELS = 9

# Ramp each level in as bench/p1db_drive.sp does, since a bare step right after a read window bends the spline
# there and turns the phase of the weak level 0 by about half a degree.
RAMP = 0.5e-9


def am_pm_drive():
    # Put level 0 30 dB under the 1 dB point and eight levels 0.5 dB apart around it. The point, read against
    # level 0's gain, falls about a quarter of the way from level 5 to level 6, away from both and from the middle.
    knee_ratio, _ = exact_compression_point()
    reference = KNEE * knee_ratio * 10 ** (-30 / 20)
    gain_ss = describing_gain(reference / KNEE)
    point = optimize.brentq(lambda a: 20 * np.log10(describing_gain(a / KNEE) / gain_ss) + 1, reference, 3 * KNEE)
    offsets_db = [-2.125 + 0.5 * index for index in range(AM_PM_LEVELS - 1)]
    drives = [reference, *(point * 10 ** (np.array(offsets_db) / 20))]
    return point, 2 * np.array(drives)


def expected_am_pm(point, amplitudes):
    # Phase law of AM_PM_LAW radians a square volt of limiter input, less its value at level 0
    return float(np.degrees(AM_PM_LAW * (point**2 - (amplitudes[0] / 2) ** 2)))


def run_am_pm(path):
    return call_post(
        "p1db", path, "--freq", FREQ, "--start", START, "--hold", HOLD, "--window", WINDOW, "--levels", AM_PM_LEVELS
    )


@pytest.mark.parametrize("sign", [1, -1])
def test_am_pm_known_law(tmp_path, sign):
    point, amplitudes = am_pm_drive()
    path = limiter_file(tmp_path / "p1db.txt", amplitudes, phase=lambda drive: sign * AM_PM_LAW * drive**2, ramp=RAMP)
    expected = sign * expected_am_pm(point, amplitudes)
    print(f"tanh limiter turning {sign * AM_PM_LAW:g} rad a square volt, {expected:.3f} degrees at the 1 dB point")

    # Expect the bracketing levels about 2.4 degrees apart, so that either edge alone misses by 0.5 degrees or more
    result, figures = run_am_pm(path)
    assert result.returncode == 0
    assert figures["am_pm_signed_deg"] == pytest.approx(expected, abs=0.05)
    assert figures["am_pm_deg"] == pytest.approx(abs(expected), abs=0.05)
    assert figures["op1db_dbm"] == pytest.approx(exact_compression_point()[1], abs=0.1)
    assert "of the way from level 5 (" in result.stdout and ") to level 6 (" in result.stdout


def test_am_pm_curve(tmp_path):
    point, amplitudes = am_pm_drive()
    path = limiter_file(tmp_path / "p1db.txt", amplitudes, phase=lambda drive: AM_PM_LAW * drive**2, ramp=RAMP)
    levels, _ = read_levels(read_wrdata(path), FREQ, START, HOLD, WINDOW, AM_PM_LEVELS)
    curve = am_pm_curve(levels)
    print(f"curve of {len(curve)} levels against the phase law")

    assert len(curve) == AM_PM_LEVELS
    assert curve[0][2] == 0
    for (pin, pout, phase), amplitude, level in zip(curve, amplitudes, levels):
        assert pin == pytest.approx(10 * np.log10(amplitude**2 / 400 / 1e-3), abs=1e-4)
        assert pout == level.pout_dbm
        law = np.degrees(AM_PM_LAW * ((amplitude / 2) ** 2 - (amplitudes[0] / 2) ** 2))
        assert phase == pytest.approx(law, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_am_pm_across_180_degrees(tmp_path, sign):
    point, amplitudes = am_pm_drive()

    # Offset the phase so that it passes 180 degrees midway between levels 5 and 6
    middle = ((amplitudes[5] / 2) ** 2 + (amplitudes[6] / 2) ** 2) / 2
    offset = np.pi - AM_PM_LAW * middle
    path = limiter_file(
        tmp_path / "p1db.txt", amplitudes, phase=lambda drive: sign * (offset + AM_PM_LAW * drive**2), ramp=RAMP
    )
    levels, _ = read_levels(read_wrdata(path), FREQ, START, HOLD, WINDOW, AM_PM_LEVELS)
    print(f"output phase {levels[5].phase_deg:.3f} degrees at level 5 and {levels[6].phase_deg:.3f} at level 6")
    assert 170 < sign * levels[5].phase_deg < 180
    assert -180 < sign * levels[6].phase_deg < -170

    result, figures = run_am_pm(path)
    assert result.returncode == 0
    assert figures["am_pm_signed_deg"] == pytest.approx(sign * expected_am_pm(point, amplitudes), abs=0.05)
    curve = am_pm_curve(levels)
    assert 0 < sign * (curve[6][2] - curve[5][2]) < 5


def test_am_pm_constant_delay(tmp_path):
    _, amplitudes = am_pm_drive()
    delay = 1.37 / FREQ
    path = limiter_file(tmp_path / "p1db.txt", amplitudes, delay=delay, ramp=RAMP)
    print(f"tanh limiter with no phase law behind a delay of {1e12 * delay:.1f} ps")

    levels, _ = read_levels(read_wrdata(path), FREQ, START, HOLD, WINDOW, AM_PM_LEVELS)
    assert all(level.phase_deg == pytest.approx(-360 * 0.37, abs=0.01) for level in levels)

    result, figures = run_am_pm(path)
    assert result.returncode == 0
    assert abs(figures["am_pm_signed_deg"]) < 0.01
    assert figures["op1db_dbm"] == pytest.approx(exact_compression_point()[1], abs=0.1)


def test_am_pm_jump_between_bracketing_levels_fails(tmp_path):
    _, amplitudes = am_pm_drive()
    middle = (amplitudes[5] + amplitudes[6]) / 4
    path = limiter_file(
        tmp_path / "p1db.txt", amplitudes, phase=lambda drive: np.where(drive > middle, 2.1, 0.0), ramp=RAMP
    )
    print("output phase jumps 120 degrees from level 5 to level 6")

    result, figures = run_am_pm(path)
    assert_failed(result, figures)
    assert "from level 5 to level 6" in result.stderr
    assert "direction between them is not known" in result.stderr


def test_am_pm_truncated_file(tmp_path):
    _, amplitudes = am_pm_drive()
    path = limiter_file(tmp_path / "p1db.txt", amplitudes, phase=lambda drive: AM_PM_LAW * drive**2, ramp=RAMP)
    table = read_wrdata(path)
    kept = table.time < START + 6.5 * HOLD
    write_wrdata(path, {name: table.data[kept, index] for index, name in enumerate(table.names)})
    print("file cut off halfway through level 6")

    result, figures = run_am_pm(path)
    assert_failed(result, figures)
    assert "lies outside the data" in result.stderr


def test_am_pm_garbled_output(tmp_path):
    _, amplitudes = am_pm_drive()
    path = limiter_file(tmp_path / "p1db.txt", amplitudes, phase=lambda drive: AM_PM_LAW * drive**2, ramp=RAMP)
    lines = path.read_text().splitlines()
    table = read_wrdata(path)

    # Garble one output sample in the window read at level 6
    row = int(np.searchsorted(table.time, START + 7 * HOLD - WINDOW / 2))
    words = lines[row + 1].split()
    words[table.names.index("v(out)")] = "1.2.3e-01"
    lines[row + 1] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    print(f"output sample on line {row + 2} garbled")

    result, figures = run_am_pm(path)
    assert_failed(result, figures)
    assert f"line {row + 2}: '1.2.3e-01' is not a number" in result.stderr


# Pad diode and clamp currents

def with_currents(path, dc_by_level, clamp_pulse=(0.0, 0.0, 0.0)):
    # Give each diode a mean current a level from the table under a charging current ten times larger,
    # and the clamp a charging current of 1 mA with a pulse of known height, start and length
    table = read_wrdata(path)
    columns = {name: table.data[:, index] for index, name in enumerate(table.names)}
    level = np.clip(np.floor((table.time - START) / HOLD), 0, None).astype(int)
    carrier = np.cos(2 * np.pi * FREQ * table.time)
    for name, means in dc_by_level.items():
        dc = np.asarray(means)[np.minimum(level, len(means) - 1)]
        columns[name] = dc + 10 * np.max(np.abs(means)) * carrier
    height, begin, length = clamp_pulse
    inside = (table.time >= begin) & (table.time < begin + length)
    columns["iclamp"] = 1e-3 * carrier + np.where(inside, height, 0.0)
    write_wrdata(path, columns)
    return path


def crossing_level(stdout):
    return next(int(line.split("level ")[1].split(",")[0]) for line in stdout.splitlines()
                if line.startswith("vce peak read over level"))


@pytest.mark.parametrize("larger", ["idiode_rfout_gnd", "idiode_rfin_vcc"])
def test_diode_current_at_the_compression_level(tmp_path, larger):
    amplitudes = level_amplitudes(*SHORT_DRIVE)
    path = limiter_file(tmp_path / "p1db.txt", amplitudes)
    result, _ = run_p1db(path, len(amplitudes))
    crossing = crossing_level(result.stdout)

    # Give every level its own mean, so that reading the wrong level shows
    count = len(amplitudes)
    smaller = "idiode_rfin_vcc" if larger == "idiode_rfout_gnd" else "idiode_rfout_gnd"
    means = {larger: -1e-6 * (10 + np.arange(count)), smaller: 1e-6 * (5 + 0.5 * np.arange(count))}
    with_currents(path, means, (20e-6, START + 3 * HOLD, 3e-9))

    result, figures = run_p1db(path, count, "--protection")
    assert result.returncode == 0
    print(f"compression level {crossing}, expected {10 + crossing} uA in {larger}")
    assert figures["diode_mean_ua"] == pytest.approx(10 + crossing, rel=1e-3)
    assert f"in {larger.split('idiode_')[1]}" in result.stdout


@pytest.mark.parametrize("height", [37e-6, -37e-6])
def test_clamp_current_leaves_out_the_charging_current(tmp_path, height):
    amplitudes = level_amplitudes(*SHORT_DRIVE)
    path = limiter_file(tmp_path / "p1db.txt", amplitudes)
    with_currents(path, {"idiode_rfout_gnd": [1e-6] * len(amplitudes)}, (height, START + 2 * HOLD, 3e-9))

    # Ten periods at 6.5 GHz fit inside the 3 ns pulse, so the largest mean is its height
    result, figures = run_p1db(path, len(amplitudes), "--protection")
    assert result.returncode == 0
    assert figures["clamp_peak_ua"] == pytest.approx(37, abs=0.5)


@pytest.mark.parametrize("column", ["idiode_", "iclamp"])
def test_missing_protection_column_fails(tmp_path, column):
    amplitudes = level_amplitudes(*SHORT_DRIVE)
    path = limiter_file(tmp_path / "p1db.txt", amplitudes)
    with_currents(path, {"idiode_rfout_gnd": [1e-6] * len(amplitudes)})
    table = read_wrdata(path)
    write_wrdata(path, {name: table.data[:, index] for index, name in enumerate(table.names) if column not in name})

    result, figures = run_p1db(path, len(amplitudes), "--protection")
    assert_failed(result, figures)
    assert column in result.stderr


def test_running_mean_of_a_short_record_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(PostError, match="shorter than"):
        running_mean_peak(time, np.zeros_like(time), 2e-9)
