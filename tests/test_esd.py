"""Discharge figure tests"""

import numpy as np
import pytest
from support import assert_failed, call_post, write_wrdata

DEVICES = ("q1a", "q2b_1", "qr1")
TIME = np.linspace(0, 1.5e-6, 301)


def pulse(peak, at):
    # Triangle of the given peak at the given time, zero at both ends of the record
    return peak * np.clip(1 - np.abs(TIME - at) / 50e-9, 0, None)


def columns(peaks=None, junctions=None):
    values = {"time": TIME}
    for name in ("vcc_die", "pad_vcc", "pad_rfin", "pad_rfout", "pad_iref", "pad_range", "iref_die",
                 "range_die", "across_c1", "across_cc", "clamp_gate"):
        values[name] = pulse((peaks or {}).get(name, 0.1), 100e-9)
    for device in DEVICES:
        for prefix in ("vbc", "veb"):
            values[f"{prefix}_{device}"] = pulse((junctions or {}).get(f"{prefix}_{device}", 0.05), 200e-9)
    return values


def discharge(tmp_path, positive, negative, pin="rfin"):
    first = write_wrdata(tmp_path / "esd_positive.txt", positive)
    second = write_wrdata(tmp_path / "esd_negative.txt", negative)
    return call_post("esd", first, second, "--pin", pin)


@pytest.mark.parametrize("order", ["positive", "negative"])
def test_worst_junction_found_in_either_polarity(tmp_path, order):
    worst = columns(junctions={"vbc_q2b_1": 3.7, "veb_q1a": -0.2})
    mild = columns(junctions={"vbc_q2b_1": 1.2, "veb_q1a": 0.95, "veb_qr1": 0.4})
    pair = (worst, mild) if order == "positive" else (mild, worst)
    result, figures = discharge(tmp_path, *pair)
    assert result.returncode == 0
    assert figures["vbc_peak_v"] == pytest.approx(3.7, abs=1e-6)
    assert figures["vbe_reverse_v"] == pytest.approx(0.95, abs=1e-6)
    assert f"on q2b_1 in the {order} discharge" in result.stdout
    assert "3 npn13G2 scanned" in result.stdout


def test_die_side_and_capacitors_read_as_magnitudes(tmp_path):
    positive = columns({"vcc_die": 3.75, "iref_die": 4.36, "across_c1": 11.9, "pad_rfin": 13.4})
    negative = columns({"vcc_die": -0.76, "iref_die": -5.2, "across_c1": -7.2, "pad_rfin": -8.8})
    result, figures = discharge(tmp_path, positive, negative)
    assert result.returncode == 0

    # VCC counts its largest value, the others their largest magnitude
    assert figures["vcc_peak_v"] == pytest.approx(3.75, abs=1e-6)
    assert figures["iref_die_v"] == pytest.approx(5.2, abs=1e-6)
    assert figures["c1_peak_v"] == pytest.approx(11.9, abs=1e-6)
    assert figures["pad_peak_v"] == pytest.approx(13.4, abs=1e-6)


def test_pad_of_the_named_pin(tmp_path):
    positive = columns({"pad_rfin": 13.4, "pad_iref": 9.0})
    result, figures = discharge(tmp_path, positive, columns(), pin="iref")
    assert figures["pad_peak_v"] == pytest.approx(9.0, abs=1e-6)


def test_unknown_pin_fails(tmp_path):
    assert_failed(*discharge(tmp_path, columns(), columns(), pin="nokit"))


def test_missing_column_fails(tmp_path):
    cut = columns()
    del cut["across_cc"]
    assert_failed(*discharge(tmp_path, columns(), cut))


def test_other_devices_in_one_polarity_fail(tmp_path):
    other = columns()
    other["vbc_qk1"] = other.pop("vbc_qr1")
    other["veb_qk1"] = other.pop("veb_qr1")
    assert_failed(*discharge(tmp_path, columns(), other))


def test_no_junction_columns_fail(tmp_path):
    bare = {name: values for name, values in columns().items() if not name.startswith(("vbc_", "veb_"))}
    assert_failed(*discharge(tmp_path, bare, bare))


def test_garbled_number_fails(tmp_path):
    first = write_wrdata(tmp_path / "esd_positive.txt", columns())
    lines = first.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    first.write_text("\n".join(lines) + "\n")
    second = write_wrdata(tmp_path / "esd_negative.txt", columns())
    assert_failed(*call_post("esd", first, second, "--pin", "rfin"))
