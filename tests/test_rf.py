"""S-parameter figure tests"""

import numpy as np
import pytest
from support import CASES, assert_failed, call_post, run_post

from nunap import PostError
from nunap.rf import determinant, group_delay, rollett_k, sp_figures, worst
from nunap.touchstone import read_touchstone

PAD = CASES / "attenuator_pad.s2p"
TRUNCATED = CASES / "attenuator_pad_truncated.s2p"


def constant_network(s11, s21, s12, s22, freq=None):
    freq = np.linspace(0.1e9, 30e9, 300) if freq is None else freq
    s = np.empty((len(freq), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return freq, s


# Worst-point picker

def picker_data():
    freq = np.arange(1, 21) * 1e9
    values = np.full(freq.shape, 5.0)
    values[0] = -30.0
    values[6] = -2.0
    values[19] = 40.0
    values[8] = 9.0
    return freq, values


@pytest.mark.parametrize("band", [(3.1e9, 10.6e9), (10.6e9, 3.1e9)])
@pytest.mark.parametrize("order", ["lowest first", "highest first"])
def test_worst_inside_band(band, order):
    freq, values = picker_data()
    if order == "highest first":
        freq, values = freq[::-1], values[::-1]
    print(f"band {band}, frequencies {order}")

    assert worst(freq, values, band, min) == (-2.0, 7e9)
    assert worst(freq, values, band, max) == (9.0, 9e9)


@pytest.mark.parametrize("band", [(1e9, 20e9), (20e9, 1e9)])
def test_worst_wide_band(band):
    freq, values = picker_data()
    print(f"wide band {band} takes the points at 1 and 20 GHz")

    assert worst(freq, values, band, "min") == (-30.0, 1e9)
    assert worst(freq[::-1], values[::-1], band, "max") == (40.0, 20e9)


def test_worst_band_edges():
    freq = np.array([3.1e9 * (1 - 5e-7), 5e9, 10.6e9 * (1 + 5e-7)])
    values = np.array([-1.0, 0.0, 1.0])
    print("edges within the relative tolerance of 1e-6 count as covered and in band")

    assert worst(freq, values, (3.1e9, 10.6e9), min) == (-1.0, freq[0])
    assert worst(freq, values, (3.1e9, 10.6e9), max) == (1.0, freq[2])
    with pytest.raises(PostError, match="do not cover"):
        worst(freq, values, (3.0e9, 10.6e9), min)
    with pytest.raises(PostError, match="do not cover"):
        worst(freq, values, (3.1e9, 10.7e9), max)
    with pytest.raises(PostError, match="two different edges"):
        worst(freq, values, (5e9, 5e9), max)


def test_worst_empty_band():
    freq = np.array([1e9, 20e9])
    with pytest.raises(PostError, match="no data point"):
        worst(freq, np.zeros(2), (3.1e9, 10.6e9), min)


# Stability on closed forms

def test_matched_pad():
    freq, s = constant_network(0, 0.5, 0.5, 0)
    print("matched 6 dB pad, K is (1 + 1/16) / (1/2) and |delta| is 1/4")

    assert np.allclose(rollett_k(s), 2.125)
    assert np.allclose(np.abs(determinant(s)), 0.25)


def test_unmatched_pad():
    freq, s = constant_network(1 / 21, 8 / 21, 8 / 21, 1 / 21)
    print("tee pad of 25 ohm arms and a 50 ohm shunt, K is 448/128 and |delta| is 1/7")

    figures = sp_figures(freq, s)
    assert figures["k_min"][0] == pytest.approx(3.5, rel=1e-12)
    assert figures["delta_max"][0] == pytest.approx(1 / 7, rel=1e-12)
    assert figures["gain_min_db"][0] == pytest.approx(20 * np.log10(8 / 21), abs=1e-12)
    assert figures["s11_max_db"][0] == pytest.approx(-20 * np.log10(21), abs=1e-12)
    assert figures["flatness_db"][0] == 0


def test_amplifier_k():
    freq, s = constant_network(0.5, 3.0, 0.05, 0.4)
    print("amplifier with delta of 0.2 - 0.15, K is 0.5925 / 0.3")

    assert np.allclose(np.abs(determinant(s)), 0.05)
    assert np.allclose(rollett_k(s), 0.5925 / 0.3)


def test_k_and_delta_worst_in_stability_band():
    freq = np.linspace(0.1e9, 30e9, 300)
    _, s = constant_network(0.5, 3.0, 0.05, 0.4, freq)
    s[freq > 20e9, 0, 1] = 0.0
    s[150, 1, 0] = 4.0
    print("K falls and |delta| rises at one point, the unilateral points above 20 GHz give infinite K")

    figures = sp_figures(freq, s)
    expected_delta = abs(0.2 - 4 * 0.05)
    expected_k = (1 - 0.25 - 0.16 + expected_delta**2) / (2 * 4 * 0.05)
    assert figures["k_min"] == (pytest.approx(expected_k), freq[150])
    assert figures["delta_max"][0] == pytest.approx(0.2)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_k_above_band(order):
    freq = np.linspace(0.1e9, 50e9, 999)
    _, s = constant_network(0.5, 3.0, 0.05, 0.4, freq)
    s[np.argmin(abs(freq - 20e9)), 1, 0] = 4.0
    s[np.argmin(abs(freq - 40e9)), 1, 0] = 5.0
    if order == "falling":
        freq, s = freq[::-1], s[::-1]
    print(f"K dips at 20 and 40 GHz, frequencies {order}, each band takes its own dip")

    figures = sp_figures(freq, s, above_band=(30e9, 50e9))
    k_at = {gain: (1 - 0.25 - 0.16 + abs(0.2 - gain * 0.05) ** 2) / (2 * gain * 0.05) for gain in (4.0, 5.0)}
    assert figures["k_min"] == (pytest.approx(k_at[4.0]), pytest.approx(20e9))
    assert figures["k_above_min"] == (pytest.approx(k_at[5.0]), pytest.approx(40e9))
    assert "k_above_min" not in sp_figures(freq, s)


def test_k_above_band_not_covered():
    freq, s = constant_network(0.5, 3.0, 0.05, 0.4)
    print("a sweep that stops at 30 GHz cannot give K up to 50 GHz")

    with pytest.raises(PostError, match="do not cover"):
        sp_figures(freq, s, above_band=(30e9, 50e9))


def test_unilateral_fails():
    freq, s = constant_network(0.5, 3.0, 0.0, 0.4)
    with pytest.raises(PostError, match="unilateral"):
        sp_figures(freq, s)


def test_gain_flatness():
    freq = np.linspace(0.1e9, 30e9, 300)
    gain = np.where(freq < 6e9, 12.0, 10.0)
    gain[0] = 0.0
    _, s = constant_network(0.1, 10 ** (gain / 20), 0.01, 0.1, freq)
    print("S21 steps from 12 dB to 10 dB in band and falls to 0 dB below it")

    figures = sp_figures(freq, s)
    assert figures["gain_min_db"][0] == pytest.approx(10.0)
    assert figures["flatness_db"][0] == pytest.approx(1.0)


# Group delay

def delay_line(delay, freq=None):
    freq = np.arange(1, 601) * 50e6 if freq is None else freq
    return freq, 0.8 * np.exp(-2j * np.pi * freq * delay)


@pytest.mark.parametrize("order", ["lowest first", "highest first"])
def test_pure_delay(order):
    freq, s21 = delay_line(50e-12)
    if order == "highest first":
        freq, s21 = freq[::-1], s21[::-1]
    print(f"50 ps delay line, frequencies {order}")

    mean, least, most = group_delay(freq, s21)
    assert mean == pytest.approx(50e-12, rel=1e-9)
    assert most[0] - least[0] == pytest.approx(0, abs=1e-20)


@pytest.mark.parametrize("first, second", [(40e-12, 70e-12), (70e-12, 40e-12)])
def test_two_delays(first, second):
    # A delay of first up to 6 GHz and of second above, with the phase continuous at 6 GHz
    freq = np.arange(1, 601) * 50e6
    phase = -2 * np.pi * np.where(freq <= 6e9, freq * first, 6e9 * first + (freq - 6e9) * second)
    print(f"{first * 1e12:g} ps to 6 GHz, {second * 1e12:g} ps above")

    mean, least, most = group_delay(freq, np.exp(1j * phase))
    expected = (first * (6e9 - 3.1e9) + second * (10.6e9 - 6e9)) / (10.6e9 - 3.1e9)
    assert mean == pytest.approx(expected, rel=1e-9)
    assert most[0] - least[0] == pytest.approx(30e-12, rel=1e-9)
    assert (least[1] < 6e9) == (first < second)


def test_delay_sign():
    freq, s21 = delay_line(50e-12)
    print("a leading phase gives a negative delay")

    mean, _, _ = group_delay(freq, np.conj(s21))
    assert mean == pytest.approx(-50e-12, rel=1e-9)


def test_coarse_sweep_fails():
    freq, s21 = delay_line(0.6e-9, np.arange(1, 61) * 500e6)
    print("0.6 ns on a 500 MHz grid turns the phase by 108 degrees a step")

    with pytest.raises(PostError, match="too coarse"):
        group_delay(freq, s21)


def test_delay_post(tmp_path):
    freq, s21 = delay_line(50e-12, np.arange(2, 601) * 50e6)
    path = tmp_path / "line.s2p"
    lines = ["# Hz S RI R 50"]
    for f, h in zip(freq, s21):
        lines.append(f"{f:.6e} 0.1 0 {h.real:.12e} {h.imag:.12e} {h.real:.12e} {h.imag:.12e} 0.1 0")
    path.write_text("\n".join(lines) + "\n")
    result, figures = run_post("sp", path.name, signoff_dir=tmp_path)

    assert result.returncode == 0
    assert figures["group_delay_ps"] == pytest.approx(50, abs=1e-4)
    assert figures["group_delay_spread_ps"] == pytest.approx(0, abs=1e-4)


# Touchstone files

def test_pad_file():
    network = read_touchstone(PAD)
    print(f"{PAD.name} holds {len(network.f)} points")

    figures = sp_figures(network.f, network.s)
    assert len(network.f) == 300
    assert figures["k_min"][0] == pytest.approx(3.5, rel=1e-5)
    assert figures["delta_max"][0] == pytest.approx(1 / 7, rel=1e-5)
    assert figures["gain_min_db"][0] == pytest.approx(20 * np.log10(8 / 21), abs=1e-5)


def test_pad_post():
    result, figures = run_post("sp", PAD.name, signoff_dir=CASES)

    assert result.returncode == 0
    assert "reading attenuator_pad.s2p, 300 points" in result.stdout
    assert set(figures) == {"gain_min_db", "s11_max_db", "s22_max_db", "flatness_db", "k_min", "delta_max",
                            "group_delay_ps", "group_delay_spread_ps"}
    assert figures["group_delay_ps"] == 0
    assert figures["group_delay_spread_ps"] == 0
    assert figures["k_min"] == pytest.approx(3.5, rel=1e-5)
    assert figures["delta_max"] == pytest.approx(1 / 7, rel=1e-5)
    assert figures["s22_max_db"] == pytest.approx(-20 * np.log10(21), abs=1e-4)


def test_pad_post_band_not_covered():
    assert_failed(*call_post("sp", PAD, "--stability-band", "0.05e9,30e9"))


def test_truncated_file():
    with pytest.raises(PostError, match="needs 9"):
        read_touchstone(TRUNCATED)
    assert_failed(*run_post("sp", TRUNCATED.name, signoff_dir=CASES))


def test_missing_file(tmp_path):
    with pytest.raises(PostError, match="no such file"):
        read_touchstone(tmp_path / "absent.s2p")
    assert_failed(*run_post("sp", "absent.s2p", signoff_dir=tmp_path))


def cut_last_line(lines):
    return lines[:-1] + [" ".join(lines[-1].split()[:5])]


def drop_data(lines):
    return [line for line in lines if line.startswith(("!", "#"))]


def drop_option(lines):
    return [line for line in lines if not line.startswith("#")]


def repeat_frequency(lines):
    return lines[:10] + [lines[9]] + lines[10:]


def garble_number(lines):
    return lines[:10] + [lines[10].replace("e-02", "e-0x", 1)] + lines[11:]


@pytest.mark.parametrize("damage", [cut_last_line, drop_data, drop_option, repeat_frequency, garble_number])
def test_damaged_file(tmp_path, damage):
    path = tmp_path / "damaged.s2p"
    path.write_text("\n".join(damage(PAD.read_text().splitlines())) + "\n")
    print(f"pad file damaged by {damage.__name__}")

    with pytest.raises(PostError):
        read_touchstone(path)
