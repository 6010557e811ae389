"""Model fit tests"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from nunap import model_bench, model_fit
from nunap.errors import PostError

ROOT = Path(__file__).resolve().parents[1]
FREQ = np.linspace(0.1e9, 30e9, 599)

# A driver of known elements, unlike the fit's starting points
KNOWN = {
    "l_bond_in": 0.42e-9, "c_pad_in": 40e-15, "c_block_in": 2e-12, "r_shunt_in": 62.0,
    "l_choke_in": 3.2e-9, "r_choke_in": 11.0, "c_base_in": 0.25e-12,
    "l_bond_out": 0.38e-9, "c_pad_out": 70e-15, "c_couple_out": 3e-12, "l_choke_out": 2.9e-9,
    "r_choke_out": 15.0, "r_term_out": 80.0, "c_term_out": 0.6e-12,
    "l_ground": 60e-12, "r_ground": 0.03,
    "c_col_high": 0.3e-12, "r_col_high": 400.0, "gm_high": -0.3,
    "f_peak_high": 18e9, "q_peak_high": 0.9, "f_zero_high": 25e9, "f_pole_high": 60e9,
    "c_col_low": 0.25e-12, "r_col_low": 600.0, "gm_low": -0.18,
    "f_peak_low": 20e9, "q_peak_low": 0.8, "f_zero_low": 30e9, "f_pole_low": 50e9,
}


def synthetic(params):
    return {name: model_fit.sparameters(params, name, FREQ) for name in model_fit.RANGES}


def band_error_db(fitted, known):
    inside = (FREQ >= 3.1e9) & (FREQ <= 10.6e9)
    return float(np.max(np.abs(20 * np.log10(np.abs(fitted.s21[inside]) / np.abs(known.s21[inside])))))


def verilog_sparameters(params, folder):
    """S-parameters of model/nunap.va in ngspice, for a check that the fit's equations match it."""
    osdi = folder / "nunap.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "nunap.va"), "-o", str(osdi)], check=True, capture_output=True)
    (folder / "cards.inc").write_text("".join(
        model_fit.model_card(params, f"nunap_{name}", int(name == "high")) for name in model_fit.RANGES))
    found = {}
    for name in model_fit.RANGES:
        deck = folder / f"{name}.sp"
        deck.write_text(
            f"* model check\n.include cards.inc\nVsup vcc 0 1.8\nNdut rfin rfout vcc 0 nunap_{name}\n"
            "Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nVport2 rfout 0 dc 0 ac 1 portnum 2 z0 50\n"
            f".sp lin 599 0.1g 30g\n.control\npre_osdi nunap.osdi\nrun\nlet Rbase = 50\nwrs2p {name}.s2p\n.endc\n.end\n")
        subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True)
        found[name] = model_bench.read_sparameters(folder / f"{name}.s2p")
    return found


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    print("simulating model/nunap.va with known elements in ngspice")
    return verilog_sparameters(KNOWN, tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def recovered(simulated):
    print("fitting the simulated driver")
    return model_fit.fit_small_signal(simulated)


def test_equations_match_verilog(simulated):
    for name in model_fit.RANGES:
        python = model_fit.sparameters(KNOWN, name, FREQ)
        for key in ("s11", "s21", "s12", "s22"):
            difference = np.max(np.abs(getattr(python, key) - getattr(simulated[name], key)))
            print(f"{name} range {key}: largest difference {difference:.2e}")
            assert difference < 1e-3


def test_fit_recovers_observable_elements(recovered):
    # A shunt resistor of several hundred ohm beside the collector's termination barely moves the
    # S-parameters, so the check holds to the elements that the ports and the gain depend on.
    for name in ("l_bond_in", "l_bond_out", "l_ground", "r_shunt_in", "gm_high", "gm_low",
                 "f_peak_high", "q_peak_high", "f_zero_low", "f_pole_low"):
        print(f"{name}: {recovered[name]:.4g} for {KNOWN[name]:.4g}")
        assert recovered[name] == pytest.approx(KNOWN[name], rel=0.02), name


def test_fit_reproduces_gain_and_sign(recovered, simulated):
    for name in model_fit.RANGES:
        assert np.sign(recovered[f"gm_{name}"]) == np.sign(KNOWN[f"gm_{name}"])
        error = band_error_db(model_fit.sparameters(recovered, name, FREQ), simulated[name])
        print(f"{name} range: S21 within {error:.4f} dB")
        assert error < 0.05


def test_fit_catches_factor_two(recovered, simulated):
    doubled = dict(recovered, gm_high=2 * recovered["gm_high"])
    assert band_error_db(model_fit.sparameters(doubled, "high", FREQ), simulated["high"]) > 5


def test_fit_follows_swapped_sign(tmp_path):
    print("fitting the same driver with its transconductance sign swapped")
    flipped = dict(KNOWN, gm_high=-KNOWN["gm_high"], gm_low=-KNOWN["gm_low"])
    found = model_fit.fit_small_signal(verilog_sparameters(flipped, tmp_path))
    assert found["gm_high"] > 0 and found["gm_low"] > 0


def test_fit_refuses_garbled_and_short_data():
    data = synthetic(KNOWN)
    garbled = dict(data)
    s21 = data["high"].s21.copy()
    s21[100] = np.nan
    garbled["high"] = model_fit.Sparameters(FREQ, data["high"].s11, s21, data["high"].s12, data["high"].s22)
    with pytest.raises(PostError, match="not a finite trace"):
        model_fit.fit_small_signal(garbled)

    short = {name: model_fit.thin(value, 1) for name, value in data.items()}
    cut = FREQ < 8e9
    short["low"] = model_fit.Sparameters(FREQ[cut], *(getattr(data["low"], key)[cut] for key in ("s11", "s21", "s12", "s22")))
    with pytest.raises(PostError, match="do not cover the band"):
        model_fit.fit_small_signal(short)


# Compression parameter

def tanh_stage(limit, gm, drive):
    return np.array([limit * model_fit.tanh_fundamental(gm * level / limit) for level in drive])


DRIVE = np.concatenate(([0.001], 0.01 * 10 ** (np.arange(26) / 20)))


@pytest.mark.parametrize("limit", [0.012, 0.030])
def test_compression_output_recovers_limit(limit):
    found = model_fit.compression_output(DRIVE, tanh_stage(limit, 0.25, DRIVE))
    expected = limit * model_fit.tanh_compression_point()
    print(f"output {1e3 * found:.3f} at 1 dB for {1e3 * expected:.3f}")
    assert found == pytest.approx(expected, rel=0.01)


def test_compression_output_catches_factor_two():
    found = model_fit.compression_output(DRIVE, tanh_stage(0.02, 0.25, DRIVE))
    expected = 0.02 * model_fit.tanh_compression_point()
    assert found != pytest.approx(2 * expected, rel=0.2)
    assert found != pytest.approx(expected / 2, rel=0.2)


def test_compression_output_refuses_bad_runs():
    output = tanh_stage(0.02, 0.25, DRIVE)
    with pytest.raises(PostError, match="reaches only"):
        model_fit.compression_output(DRIVE[:5], output[:5])
    with pytest.raises(PostError, match="does not rise"):
        model_fit.compression_output(DRIVE[::-1], output[::-1])
    with pytest.raises(PostError, match="not finite"):
        model_fit.compression_output(DRIVE, np.where(DRIVE > 0.1, np.nan, output))
    with pytest.raises(PostError, match="at least three"):
        model_fit.compression_output(DRIVE[:2], output[:2])


def test_compression_current_uses_the_model_path():
    # One ampere into the collector node must give the output voltage that the S-parameters imply
    freq = np.array([6.5e9])
    transimpedance = model_fit.collector_transimpedance(KNOWN, "high", freq)[0]
    assert 1 < abs(transimpedance) < 200
    limit = model_fit.compression_current(KNOWN, "high", 0.5, 6.5e9)
    assert limit * model_fit.tanh_compression_point() * abs(transimpedance) == pytest.approx(0.5)


def test_tanh_compression_point_is_known():
    # Check the quadrature against a plain FFT of tanh at the drive that the search found
    output = model_fit.tanh_compression_point()
    angle = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    for drive in np.linspace(0.5, 2.0, 1501):
        fundamental = 2 * abs(np.fft.rfft(np.tanh(drive * np.sin(angle)))[1]) / angle.size
        if 20 * np.log10(drive / fundamental) >= 1.0:
            break
    assert output == pytest.approx(fundamental, rel=0.005)
    assert model_fit.tanh_fundamental(1e-3) == pytest.approx(1e-3, rel=1e-4)


# Bench helpers

def test_read_bias_needs_both_ranges():
    lines = [f"{name} = {value}" for name, value in zip(model_bench.PRINTED, (0.92, 1.65, 0.9, 1.66, 1.79, 0.01, -0.021))]
    bias = model_bench.read_bias("\n".join(lines * 2))
    assert bias["high"]["vline2"] == pytest.approx(0.89)
    assert bias["high"]["idc"] == pytest.approx(0.021)
    with pytest.raises(PostError, match="not printed in full"):
        model_bench.read_bias("\n".join(lines))
    with pytest.raises(ValueError):
        model_bench.read_bias("\n".join(lines + [lines[0].replace("0.92", "0.9x2")] + lines[1:]))


def test_envelope_steps():
    text, stop = model_bench.envelope([0.1, 0.2], 5e-9, 10e-9)
    points = [float(value) for value in text.split()]
    assert stop == pytest.approx(25e-9)
    assert points[-2:] == pytest.approx([25e-9, 0.2])
    assert model_bench.emf(-28) == pytest.approx(0.0251785, rel=1e-5)
