"""Tone, burst and two-tone tests"""

import numpy as np
import pytest
from scipy import integrate
from support import assert_failed, call_post, jittered_time, run_post, write_wrdata

from nunap import PostError
from nunap.tones import centred_moments, tone, two_tone
from nunap.waves import read_wrdata

FREQ = 6.5e9


@pytest.mark.parametrize("theta", [1e-4, 0.3, 1.999, 2.001, 5.0, 40.0])
def test_centred_moments(theta):
    moments = centred_moments(np.array([theta]))[:, 0]
    print(f"piece of {theta} rad against quadrature")

    for power in range(4):
        real = integrate.quad(lambda u: u**power * np.cos(theta * u), -0.5, 0.5, limit=200)[0]
        imaginary = -integrate.quad(lambda u: u**power * np.sin(theta * u), -0.5, 0.5, limit=200)[0]
        assert moments[power] == pytest.approx(real + 1j * imaginary, abs=1e-12)


def test_tone_on_uneven_grid():
    time = jittered_time(20e-9, 1 / FREQ / 60)
    values = 0.3 + 0.7 * np.sin(2 * np.pi * FREQ * time + 0.4)
    start, stop = 4e-9, 4e-9 + 50 / FREQ
    print(f"sine of 0.7 V and 0.3 V of DC on {len(time)} uneven points over 50 periods")

    phasor = tone(time, values, FREQ, start, stop)
    expected = 0.7 * np.exp(1j * (0.4 - np.pi / 2 + 2 * np.pi * FREQ * start))
    assert abs(phasor - expected) < 1e-5
    assert abs(tone(time, values, 2 * FREQ, start, stop)) < 1e-5
    assert abs(tone(time, values, FREQ, start, stop - 0.37 / FREQ)) == pytest.approx(0.7, rel=0.02)


def burst_file(path, ratio):
    start, stop = 3e-9, 3e-9 + 5.3 / FREQ
    settled = stop - 5 / FREQ
    time = jittered_time(stop + 1e-9, 1 / FREQ / 50, seed=3)
    source = 0.2 * np.sin(2 * np.pi * FREQ * time)
    envelope = np.where(time >= settled, 1.0, 0.5)
    output = envelope * ratio * 0.1 * np.sin(2 * np.pi * FREQ * time + 1.1)
    write_wrdata(path, {"time": time, "v(src)": source, "v(out)": output})
    return start, stop


def test_burst_gain(tmp_path):
    path = tmp_path / "burst.txt"
    start, stop = burst_file(path, 10 ** (10 / 20))
    print("burst of 10 dB gain, settled only over the last five whole periods of the window")

    result, figures = run_post("burst", path, "--freq", FREQ, "--from", start, "--to", stop)
    assert result.returncode == 0
    assert figures == {"gain_db": pytest.approx(10.0, abs=0.001)}
    assert "over 5 periods" in result.stdout


def test_burst_window_outside_data(tmp_path):
    path = tmp_path / "burst.txt"
    start, stop = burst_file(path, 2.0)
    assert_failed(*call_post("burst", path, "--from", start, "--to", stop + 5e-9))


def test_burst_short_window(tmp_path):
    path = tmp_path / "burst.txt"
    _, stop = burst_file(path, 2.0)
    assert_failed(*call_post("burst", path, "--from", stop - 0.5 / FREQ, "--to", stop))


# Two tones into a cubic

F1, F2 = 6.45e9, 6.55e9
LINEAR, CUBIC = 4.0, -1.0


def two_tone_file(path, amplitude, stop=21e-9):
    time = jittered_time(stop + 0.5e-9, 1 / F2 / 80, seed=5)
    drive = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 0.3))
    output = LINEAR * drive + CUBIC * drive**3 + 0.9
    write_wrdata(path, {"time": time, "v(src)": 2 * drive, "v(out)": output})


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / 100 / 1e-3)


def test_two_tone_cubic(tmp_path):
    path = tmp_path / "two_tone.txt"
    amplitude = 0.1
    two_tone_file(path, amplitude)
    print("cubic of a1 4 and a3 -1 with 0.9 V of DC at its output, tones of 0.1 V")

    # Closed forms
    fundamental = LINEAR * amplitude + 9 / 4 * CUBIC * amplitude**3
    product = 3 / 4 * abs(CUBIC) * amplitude**3
    pout, pim3 = dbm(fundamental), dbm(product)
    intercept = dbm(LINEAR * np.sqrt(4 / 3 * abs(LINEAR / CUBIC)))

    result, figures = run_post("two_tone", path, "--f1", F1, "--f2", F2, "--from", 1e-9, "--to", 21e-9)
    assert result.returncode == 0
    assert set(figures) == {"pout_tone_dbm", "pim3_dbm", "oip3_dbm"}
    assert figures["pout_tone_dbm"] == pytest.approx(pout, abs=0.001)
    assert figures["pim3_dbm"] == pytest.approx(pim3, abs=0.005)
    assert figures["oip3_dbm"] == pytest.approx(pout + (pout - pim3) / 2, abs=0.005)
    assert figures["oip3_dbm"] == pytest.approx(intercept, abs=0.1)


def test_two_tone_library(tmp_path):
    path = tmp_path / "two_tone.txt"
    two_tone_file(path, 0.05)
    table = read_wrdata(path)
    print("tones of 0.05 V read through the library")

    figures, powers = two_tone(table, F1, F2, 1e-9, 21e-9)
    assert powers["2f1-f2"] == pytest.approx(powers["2f2-f1"], abs=0.01)
    assert figures["oip3_dbm"] == pytest.approx(dbm(LINEAR * np.sqrt(4 / 3 * abs(LINEAR / CUBIC))), abs=0.03)


def test_two_tone_partial_beat(tmp_path):
    path = tmp_path / "two_tone.txt"
    two_tone_file(path, 0.1)
    table = read_wrdata(path)

    with pytest.raises(PostError, match="whole number"):
        two_tone(table, F1, F2, 1e-9, 16e-9)
    assert_failed(*call_post("two_tone", path, "--from", 1e-9, "--to", 16e-9))


def test_bench_vector_names(tmp_path):
    path = tmp_path / "burst.txt"
    start, stop = burst_file(path, 2.0)
    table = read_wrdata(path)
    renamed = {"time": table.time, "vsrc": table.column("v(src)"), "vout": table.column("v(out)")}
    write_wrdata(path, renamed)
    print("burst written with the bench names vsrc and vout")

    result, figures = call_post("burst", path, "--from", start, "--to", stop)
    assert result.returncode == 0
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2.0), abs=0.001)

    write_wrdata(path, {**renamed, "v(out)": renamed["vout"]})
    result, figures = call_post("burst", path, "--from", start, "--to", stop)
    assert_failed(result, figures)
    assert "both stand for v(out)" in result.stderr
