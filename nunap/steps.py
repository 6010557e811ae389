"""Bias step response"""

from dataclasses import dataclass

from .errors import PostError
from .waves import mean, peak

SCORED_SHARE = 0.02


@dataclass
class Step:
    column: str
    time: float
    initial: float
    final: float
    extreme: float
    overshoot_pct: float | None = None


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
        steps.append(Step(name, when, initial, final, extreme))

    # Score the steps that move the column
    largest = max(max(abs(step.initial), abs(step.final)) for step in steps)
    for step in steps:
        change = step.final - step.initial
        if abs(change) >= SCORED_SHARE * largest and change != 0:
            step.overshoot_pct = 100 * max(0.0, (step.extreme - step.final) / change)
    return steps


def bias_step(table, times, average, high, low):
    times = [float(when) for when in times]
    if not times:
        raise PostError("no step times")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PostError("step times do not increase")
    if not average > 0:
        raise PostError(f"average of {average:g} s is not positive")

    steps = step_response(table, "i1", times, average) + step_response(table, "i2", times, average)
    scored = [step.overshoot_pct for step in steps if step.overshoot_pct is not None]
    if not scored:
        raise PostError("no step moves either column, there is no overshoot to score")

    # Range ratio
    table.check_window(*high, "high-range window")
    table.check_window(*low, "low-range window")
    i2 = table.column("i2")
    reference = mean(table.time, i2, *high)
    if reference == 0:
        raise PostError("i2 averages to zero in the high range, the range ratio does not exist")
    figures = {"overshoot_pct": max(scored), "range_ratio": mean(table.time, i2, *low) / reference}
    return figures, steps
