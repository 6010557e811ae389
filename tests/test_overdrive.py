"""Overdrive scan tests"""

import math
from pathlib import Path

import numpy as np
import pytest
from support import assert_failed, call_post, jittered_time, run_post, write_wrdata

from nunap import PostError
from nunap.overdrive import overdrive
from nunap.waves import read_wrdata

START = 2e-9
HOLD = 6e-9
WINDOW = 2e-9
LEVELS = 8
FIRST_DBM = -6.0
CARRIERS = (6.5e9, 3.1e9, 10.6e9)
DEVICES = ("q1a", "q2b_1", "qr1")


def level_dbm(index):
    return FIRST_DBM + index


def electromotive_force(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def ramped(time, per_level, before):
    # Ramp each level in over 0.5 ns, as the bench does, so that no read window sees a jump
    values = np.full(time.shape, before)
    previous = before
    for index in range(LEVELS):
        begin = START + index * HOLD
        share = np.clip((time - begin) / 0.5e-9, 0, 1)
        inside = time >= begin
        values[inside] = previous + share[inside] * (per_level(index) - previous)
        previous = per_level(index)
    return values


def peaks_crossing(crossing):
    # Peaks rise 0.1 V a level and pass 1.6 V at the crossing level, or stay under 1.2 V
    if crossing is None:
        return lambda index: 1.0 + 0.02 * index
    return lambda index: 1.65 - 0.1 * (crossing - index)


def overdrive_files(folder, crossings, source_scale=1.0, drop=None, stop_levels=LEVELS):
    time = jittered_time(START + stop_levels * HOLD, 4e-12, seed=5)
    amplitude = ramped(time, lambda index: electromotive_force(level_dbm(index)), 0.0)
    Path(folder).mkdir(parents=True, exist_ok=True)
    paths = []
    for freq in CARRIERS:
        phase = 2 * np.pi * freq * time
        columns = {"time": time, "vsrc": source_scale * amplitude * np.sin(phase)}

        # Give one device the crossing and keep the others lower
        chosen = crossings.get(freq, (None, None))
        for number, device in enumerate(DEVICES):
            peak = peaks_crossing(chosen[0] if device == chosen[1] else None)
            swing = ramped(time, lambda index: peak(index) - 0.9, 0.2)
            columns[f"vce_{device}"] = 0.9 + swing * (1 + np.cos(phase + number)) / 2
        name = f"overdrive_{freq / 1e9:g}g.txt"
        if drop and drop[0] == freq:
            del columns[drop[1]]
        paths.append(write_wrdata(Path(folder) / name, columns))
    return dict(zip(CARRIERS, paths))


def scan(paths, carriers=CARRIERS):
    tables = [read_wrdata(paths[freq]) for freq in carriers]
    return overdrive(tables, carriers, START, HOLD, WINDOW, LEVELS)


def post_arguments(paths, carriers=CARRIERS):
    return ["overdrive", *(paths[freq] for freq in carriers), "--carriers", ",".join(f"{freq:g}" for freq in carriers),
            "--start", START, "--hold", HOLD, "--window", WINDOW, "--levels", LEVELS]


@pytest.mark.parametrize("carriers", [CARRIERS, CARRIERS[::-1]])
@pytest.mark.parametrize("first, second", [((10.6e9, 4, "q2b_1"), (3.1e9, 6, "q1a")),
                                            ((3.1e9, 4, "q1a"), (10.6e9, 6, "q2b_1"))])
def test_known_crossings(tmp_path, carriers, first, second):
    paths = overdrive_files(tmp_path, {first[0]: first[1:], second[0]: second[1:]})
    print(f"{first[2]} crosses at level {first[1]} at {first[0] / 1e9:g} GHz, "
          f"{second[2]} at level {second[1]} at {second[0] / 1e9:g} GHz")

    figures, scans, first_over, setter = scan(paths, carriers)
    assert figures["max_input_dbm"] == pytest.approx(level_dbm(3), abs=0.01)
    assert (setter.carrier, setter.index, setter.device) == first
    assert first_over[second[0]].index == 6
    assert 6.5e9 not in first_over
    readings = scans[6.5e9]
    assert [reading.pin_dbm for reading in readings] == pytest.approx([level_dbm(i) for i in range(LEVELS)], abs=0.01)
    assert readings[5].vce_v == pytest.approx(1.1, abs=0.005)
    assert scans[first[0]][4].vce_v == pytest.approx(1.65, abs=0.005)


def test_factor_two_in_drive(tmp_path):
    crossings = {10.6e9: (4, "q2b_1")}
    plain = overdrive_files(tmp_path / "plain", crossings)
    doubled = overdrive_files(tmp_path / "doubled", crossings, source_scale=2.0)
    print("twice the source voltage reads 6.02 dB more available power")

    assert scan(plain)[0]["max_input_dbm"] == pytest.approx(-3.0, abs=0.01)
    assert scan(doubled)[0]["max_input_dbm"] == pytest.approx(-3.0 + 20 * math.log10(2), abs=0.01)


def test_post(tmp_path):
    paths = overdrive_files(tmp_path, {6.5e9: (5, "qr1")})
    names = {freq: path.name for freq, path in paths.items()}
    result, figures = run_post(*post_arguments(names), signoff_dir=tmp_path)

    assert result.returncode == 0
    assert figures == {"max_input_dbm": pytest.approx(level_dbm(4), abs=0.01)}
    assert "limit set by qr1 at 6.5 GHz" in result.stdout


@pytest.mark.parametrize("freq, level", [(3.1e9, 4), (6.5e9, 6), (10.6e9, 7)])
def test_post_one_carrier(tmp_path, freq, level):
    paths = overdrive_files(tmp_path, {3.1e9: (4, "q1a"), 6.5e9: (6, "q2b_1"), 10.6e9: (7, "qr1")})
    print(f"the bench at {freq / 1e9:g} GHz reads its own file alone")
    result, figures = run_post(*post_arguments({freq: paths[freq].name}, (freq,)), signoff_dir=tmp_path)

    assert result.returncode == 0
    assert figures == {"max_input_dbm": pytest.approx(level_dbm(level - 1), abs=0.01)}


def test_files_follow_carriers(tmp_path):
    paths = overdrive_files(tmp_path, {6.5e9: (5, "qr1")})
    swapped = dict(paths)
    swapped[6.5e9], swapped[3.1e9] = paths[3.1e9], paths[6.5e9]
    print("the 3.1 GHz file named for 6.5 GHz reads a source tone of zero")

    assert_failed(*call_post(*post_arguments(swapped)))
    assert_failed(*call_post(*post_arguments(paths)[:-8], "--carriers", "6.5e9,3.1e9", "--start", START,
                             "--hold", HOLD, "--levels", LEVELS))


def test_first_level_over(tmp_path):
    paths = overdrive_files(tmp_path, {3.1e9: (0, "q1a"), 6.5e9: (3, "q2b_1")})
    with pytest.raises(PostError, match="level 0 already"):
        scan(paths)


def test_last_level_never_over(tmp_path):
    paths = overdrive_files(tmp_path, {})
    with pytest.raises(PostError, match="raise the levels"):
        scan(paths)


@pytest.mark.parametrize("drop", [(10.6e9, "vce_q1a"), (3.1e9, "vsrc")])
def test_missing_column(tmp_path, drop):
    paths = overdrive_files(tmp_path, {10.6e9: (4, "q2b_1")}, drop=drop)
    print(f"without {drop[1]} at {drop[0] / 1e9:g} GHz")
    assert_failed(*call_post(*post_arguments(paths)))


def test_truncated_file(tmp_path):
    short = overdrive_files(tmp_path / "short", {10.6e9: (4, "q2b_1")}, stop_levels=LEVELS - 1)
    with pytest.raises(PostError, match="outside the data"):
        scan(short)

    paths = overdrive_files(tmp_path / "cut", {10.6e9: (4, "q2b_1")})
    lines = paths[3.1e9].read_text().splitlines()
    paths[3.1e9].write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:4])]) + "\n")
    assert_failed(*call_post(*post_arguments(paths)))
