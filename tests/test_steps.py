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


# Settling to 1 % of the final value

SETTLE_STEPS = (5e-9, 105e-9, 205e-9)
SETTLE_END = 305e-9


def exponential(time, when, initial, final, tau):
    return np.where(time < when, initial, final + (initial - final) * np.exp(-(time - when) / tau))


def settling_file(path, taus, ripple=0.0):
    time = jittered_time(SETTLE_END, 0.05e-9, seed=7)
    on, down, up = SETTLE_STEPS

    # Both stages turn on, then stage two halves and comes back
    first = exponential(time, on, 0.0, 1.0, taus["i1"][0])
    second = exponential(time, on, 0.0, 2.0, taus["i2"][0])
    second = np.where(time < down, second, exponential(time, down, 2.0, 1.0, taus["i2"][1]))
    second = np.where(time < up, second, exponential(time, up, 1.0, 2.0, taus["i2"][2]))
    second = second + ripple * np.sin(2 * np.pi * 1e9 * time) * (time > up)
    return write_wrdata(path, {"time": time, "i1": first, "i2": second})


def settle_figures(path):
    return bias_step(read_wrdata(path), SETTLE_STEPS, 5e-9, (95e-9, 105e-9), (195e-9, 205e-9),
                     iref_on=SETTLE_STEPS[:1], range_steps=SETTLE_STEPS[1:])


@pytest.mark.parametrize("taus", [
    {"i1": (6e-9, None, None), "i2": (3e-9, 4e-9, 2e-9)},
    {"i1": (3e-9, None, None), "i2": (6e-9, 2e-9, 5e-9)},
])
def test_exponential_settling(tmp_path, taus):
    path = settling_file(tmp_path / "bias.txt", taus)
    slowest = max(taus["i1"][0], taus["i2"][0])
    print(f"turn-on time constants {taus['i1'][0]:g} s and {taus['i2'][0]:g} s, "
          f"range steps {taus['i2'][1]:g} s down and {taus['i2'][2]:g} s up")

    # A step to a final value F from F + D settles after tau ln(|D| / 0.01 F)
    figures, steps = settle_figures(path)
    down = taus["i2"][1] * np.log(1 / 0.01)
    up = taus["i2"][2] * np.log(1 / 0.02)
    assert figures["settle_iref_ns"] == pytest.approx(1e9 * slowest * np.log(100), rel=2e-3)
    assert figures["settle_range_ns"] == pytest.approx(1e9 * max(down, up), rel=2e-3)
    settled = {(step.column, step.time): step.settle for step in steps}
    assert settled[("i1", SETTLE_STEPS[1])] == 0.0
    assert settled[("i2", SETTLE_STEPS[2])] == pytest.approx(up, rel=2e-3)


def test_settling_post(tmp_path):
    path = settling_file(tmp_path / "bias.txt", {"i1": (6e-9, None, None), "i2": (3e-9, 4e-9, 2e-9)})
    result, figures = run_post(
        "bias_step", path.name, "--steps", "5e-9,105e-9,205e-9", "--high", "95e-9,105e-9", "--low", "195e-9,205e-9",
        "--iref-on", 5e-9, "--range-steps", "105e-9,205e-9", signoff_dir=tmp_path,
    )

    assert result.returncode == 0
    assert figures["settle_iref_ns"] == pytest.approx(6 * np.log(100), rel=2e-3)
    assert figures["settle_range_ns"] == pytest.approx(4 * np.log(100), rel=2e-3)


def test_never_settles(tmp_path):
    path = settling_file(tmp_path / "bias.txt", {"i1": (6e-9, None, None), "i2": (3e-9, 4e-9, 2e-9)}, ripple=0.05)
    print("stage two rings by 2.5 % of its final value to the end")

    with pytest.raises(PostError, match="never settles|still outside"):
        settle_figures(path)


def test_settle_time_not_a_step(tmp_path):
    path = settling_file(tmp_path / "bias.txt", {"i1": (6e-9, None, None), "i2": (3e-9, 4e-9, 2e-9)})
    assert_failed(*call_post(
        "bias_step", path, "--steps", "5e-9,105e-9,205e-9", "--high", "95e-9,105e-9", "--low", "195e-9,205e-9",
        "--range-steps", "105e-9,150e-9",
    ))


# Turn-on after a power-down, with no range step

RESTART_STEPS = (5e-9, 105e-9, 205e-9)


def restart_file(path, taus):
    time = jittered_time(SETTLE_END, 0.05e-9, seed=5)
    on, off, again = RESTART_STEPS

    # Both stages turn on, off and on again, each stage with its own time constants
    columns = {}
    for name, (rise, fall, second_rise) in taus.items():
        wave = exponential(time, on, 0.0, 1.0, rise)
        wave = np.where(time < off, wave, exponential(time, off, 1.0, 0.0, fall))
        columns[name] = np.where(time < again, wave, exponential(time, again, 0.0, 1.0, second_rise))
    return write_wrdata(path, {"time": time, **columns})


@pytest.mark.parametrize("taus", [
    {"i1": (2e-9, 1e-9, 7e-9), "i2": (3e-9, 1e-9, 4e-9)},
    {"i1": (7e-9, 1e-9, 2e-9), "i2": (4e-9, 1e-9, 3e-9)},
])
def test_restart_settling(tmp_path, taus):
    path = restart_file(tmp_path / "restart.txt", taus)
    slowest = max(max(taus["i1"][0], taus["i1"][2]), max(taus["i2"][0], taus["i2"][2]))
    print(f"turn-on time constants {taus}, slowest {slowest:g} s")

    figures, steps = bias_step(read_wrdata(path), RESTART_STEPS, 5e-9, iref_on=[RESTART_STEPS[0], RESTART_STEPS[2]])
    assert set(figures) == {"overshoot_pct", "settle_iref_ns"}
    assert figures["settle_iref_ns"] == pytest.approx(1e9 * slowest * np.log(100), rel=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.01)


def test_restart_post(tmp_path):
    path = restart_file(tmp_path / "restart.txt", {"i1": (2e-9, 1e-9, 7e-9), "i2": (3e-9, 1e-9, 4e-9)})
    result, figures = run_post(
        "bias_step", path.name, "--steps", "5e-9,105e-9,205e-9", "--iref-on", "5e-9,205e-9", signoff_dir=tmp_path,
    )

    assert result.returncode == 0
    assert set(figures) == {"overshoot_pct", "settle_iref_ns"}
    assert figures["settle_iref_ns"] == pytest.approx(7 * np.log(100), rel=2e-3)


def test_range_ratio_needs_both_windows(tmp_path):
    path = restart_file(tmp_path / "restart.txt", {"i1": (2e-9, 1e-9, 7e-9), "i2": (3e-9, 1e-9, 4e-9)})
    assert_failed(*call_post("bias_step", path, "--steps", "5e-9,105e-9,205e-9", "--high", "95e-9,105e-9"))
    assert_failed(*call_post("bias_step", path, "--steps", "5e-9,105e-9,205e-9", "--low", "195e-9,205e-9"))
