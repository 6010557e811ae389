"""Bias step response"""

from dataclasses import dataclass

import numpy as np

from .errors import PostError
from .waves import mean, peak, segment

SCORED_SHARE = 0.02
SETTLED_SHARE = 0.01


@dataclass
class Step:
    column: str
    time: float
    initial: float
    final: float
    extreme: float
    end: float
    overshoot_pct: float | None = None
    settle: float | None = None


def step_response(table, name, times, average):
    time = table.time
    values = table.column(name)
    ends = list(times[1:]) + [float(time[-1])]
    steps = []
    for when, end in zip(times, ends):
        table.check_window(when - average, when, f"{name} window before the step at {when:g} s")
        table.check_window(end - average, end, f"{name} window at the end of the step at {when:g} s")
        if end - average < when:
            raise PostError(f"step at {when:g} s is shorter than the {average:g} s average")
        initial = mean(time, values, when - average, when)
        final = mean(time, values, end - average, end)
        extreme = peak(time, values, when, end, max if final > initial else min)
        steps.append(Step(name, when, initial, final, extreme, end))

    # Score the steps that move the column
    largest = max(max(abs(step.initial), abs(step.final)) for step in steps)
    for step in steps:
        change = step.final - step.initial
        if abs(change) >= SCORED_SHARE * largest and change != 0:
            step.overshoot_pct = 100 * max(0.0, (step.extreme - step.final) / change)
    return steps


def settling_time(time, values, when, end, final, average, share=SETTLED_SHARE):
    band = share * abs(final)
    if band == 0:
        raise PostError(f"final value after the step at {when:g} s is zero, a band of {100 * share:g} % does not exist")
    t, v = segment(time, values, when, end)
    away = np.abs(v - final) > band
    if not away.any():
        return 0.0

    # Interpolate the last exit from the band
    last = int(np.flatnonzero(away)[-1])
    if last == len(t) - 1:
        raise PostError(f"step at {when:g} s is still outside {100 * share:g} % of its final value at {end:g} s")
    target = final + np.sign(v[last] - final) * band
    crossing = t[last] + (target - v[last]) / (v[last + 1] - v[last]) * (t[last + 1] - t[last])

    # Refuse a step that only settles inside the window that defines its final value
    if crossing > end - average:
        raise PostError(
            f"step at {when:g} s leaves {100 * share:g} % of its final value at {crossing:g} s, "
            f"inside the last {average:g} s that set that value, so it never settles"
        )
    return float(crossing - when)


def settle_steps(table, steps, chosen, average, what):
    times = {step.time for step in steps}
    worst = 0.0
    for when in chosen:
        if not any(abs(when - time) <= table.tolerance for time in times):
            raise PostError(f"{what} at {when:g} s is not one of the step times")
        for step in steps:
            if abs(step.time - when) <= table.tolerance:
                step.settle = settling_time(table.time, table.column(step.column), step.time, step.end,
                                            step.final, average)
                worst = max(worst, step.settle)
    return worst


def bias_step(table, times, average, high=None, low=None, iref_on=(), range_steps=()):
    times = [float(when) for when in times]
    if not times:
        raise PostError("no step times")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PostError("step times do not increase")
    if not average > 0:
        raise PostError(f"average of {average:g} s is not positive")
    if (high is None) != (low is None):
        raise PostError("the range ratio needs both a high-range and a low-range window")

    steps = step_response(table, "i1", times, average) + step_response(table, "i2", times, average)
    scored = [step.overshoot_pct for step in steps if step.overshoot_pct is not None]
    if not scored:
        raise PostError("no step moves either column, there is no overshoot to score")
    figures = {"overshoot_pct": max(scored)}

    # Range ratio
    if high is not None:
        table.check_window(*high, "high-range window")
        table.check_window(*low, "low-range window")
        i2 = table.column("i2")
        reference = mean(table.time, i2, *high)
        if reference == 0:
            raise PostError("i2 averages to zero in the high range, the range ratio does not exist")
        figures["range_ratio"] = mean(table.time, i2, *low) / reference

    # Settling to 1 % of the final currents
    if iref_on:
        figures["settle_iref_ns"] = 1e9 * settle_steps(table, steps, iref_on, average, "IREF turn-on")
    if range_steps:
        figures["settle_range_ns"] = 1e9 * settle_steps(table, steps, range_steps, average, "RANGE step")
    return figures, steps
