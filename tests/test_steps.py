"""Bias step tests"""

import numpy as np
import pytest
from support import assert_failed, call_post, jittered_time, run_post, write_wrdata

from nunap import PostError
from nunap.steps import bias_step
from nunap.waves import mean, read_wrdata

NATURAL = 2 * np.pi * 200e6
STEPS = (20e-9, 60e-9)
END = 100e-9


def second_order(time, when, change, damping):
    # Unit step response of a second-order loop, zero before the step
    elapsed = np.maximum(time - when, 0)
    damped = NATURAL * np.sqrt(1 - damping**2)
    decay = np.exp(-damping * NATURAL * elapsed)
    response = 1 - decay * (np.cos(damped * elapsed) + damping / np.sqrt(1 - damping**2) * np.sin(damped * elapsed))
    return change * response


def peak_overshoot(damping):
    return 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping**2))


def bias_file(path, sign=1.0):
    time = jittered_time(END, 0.05e-9, seed=11)

    # Stage one rises 1 mA then falls 1 mA
    first = 1e-3 + second_order(time, STEPS[0], 1e-3, 0.5) + second_order(time, STEPS[1], -1e-3, 0.3)

    # Stage two only moves at the range step, with a small glitch at the first step
    glitch = 5e-6 * np.exp(-(((time - STEPS[0] - 1e-9) / 0.5e-9) ** 2))
    second = 2e-3 + glitch + second_order(time, STEPS[1], -1.5e-3, 0.7)

    write_wrdata(path, {"time": time, "i1": sign * first * 100, "i2": sign * second * 100})
    return path


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_overshoot_and_range(tmp_path, sign):
    path = bias_file(tmp_path / "bias.txt", sign)
    table = read_wrdata(path)
    print(f"stage one overshoots {peak_overshoot(0.5):.2f} % rising and {peak_overshoot(0.3):.2f} % falling, sign {sign:+.0f}")

    figures, steps = bias_step(table, STEPS, 5e-9, (10e-9, 20e-9), (90e-9, 100e-9))
    scored = {(step.column, step.time): step.overshoot_pct for step in steps}
    assert scored[("i1", STEPS[0])] == pytest.approx(peak_overshoot(0.5), abs=0.1)
    assert scored[("i1", STEPS[1])] == pytest.approx(peak_overshoot(0.3), abs=0.1)
    assert scored[("i2", STEPS[0])] is None
    assert scored[("i2", STEPS[1])] == pytest.approx(peak_overshoot(0.7), abs=0.1)
    assert figures["overshoot_pct"] == pytest.approx(peak_overshoot(0.3), abs=0.1)
    assert figures["range_ratio"] == pytest.approx(0.25, rel=1e-4)


def test_overshoot_post(tmp_path):
    path = bias_file(tmp_path / "bias.txt")
    result, figures = run_post(
        "bias_step", path.name, "--steps", "20e-9,60e-9", "--average", 5e-9, "--high", "10e-9,20e-9",
        "--low", "90e-9,100e-9", signoff_dir=tmp_path,
    )

    assert result.returncode == 0
    assert set(figures) == {"overshoot_pct", "range_ratio"}
    assert figures["overshoot_pct"] == pytest.approx(peak_overshoot(0.3), abs=0.1)
    assert figures["range_ratio"] == pytest.approx(0.25, rel=1e-4)


def test_hand_made_steps(tmp_path):
    time = np.array([0, 10, 11, 12, 20, 30, 31, 32, 40]) * 1e-9
    values = np.array([1, 1, 3.2, 3, 3, 3, 0.6, 1, 1])
    path = write_wrdata(tmp_path / "bias.txt", {"time": time, "i1": values, "i2": values})
    print("rise of 2 overshooting by 0.2, fall of 2 undershooting by 0.4")

    figures, steps = bias_step(read_wrdata(path), [10e-9, 30e-9], 5e-9, (20e-9, 30e-9), (35e-9, 40e-9))
    assert [step.overshoot_pct for step in steps] == pytest.approx([10.0, 20.0, 10.0, 20.0])
    assert figures == {"overshoot_pct": pytest.approx(20.0), "range_ratio": pytest.approx(1 / 3)}


def test_time_weighted_mean():
    time = np.array([0.0, 1.0, 4.0])
    values = np.array([0.0, 2.0, 2.0])
    print("ramp then flat, sampled unevenly")

    assert mean(time, values, 0.0, 4.0) == pytest.approx(7 / 4)
    assert mean(time, values, 0.5, 2.0) == pytest.approx((0.5 * 1.5 + 2.0) / 1.5)


def test_no_step_moves(tmp_path):
    time = np.linspace(0, 100e-9, 201)
    path = write_wrdata(tmp_path / "bias.txt", {"time": time, "i1": np.ones(201), "i2": np.ones(201)})

    with pytest.raises(PostError, match="no step moves"):
        bias_step(read_wrdata(path), list(STEPS), 5e-9, (10e-9, 20e-9), (90e-9, 100e-9))


def test_window_outside_data(tmp_path):
    path = bias_file(tmp_path / "bias.txt")
    assert_failed(*call_post(
        "bias_step", path, "--steps", "2e-9,60e-9", "--high", "10e-9,20e-9", "--low", "90e-9,100e-9"
    ))
    assert_failed(*call_post(
        "bias_step", path, "--steps", "20e-9,60e-9", "--high", "10e-9,20e-9", "--low", "90e-9,110e-9"
    ))


def test_missing_column(tmp_path):
    time = np.linspace(0, 100e-9, 201)
    path = write_wrdata(tmp_path / "bias.txt", {"time": time, "i1": np.ones(201)})
    assert_failed(*call_post(
        "bias_step", path, "--steps", "20e-9,60e-9", "--high", "10e-9,20e-9", "--low", "90e-9,100e-9"
    ))
