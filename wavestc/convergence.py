"""Time-step halving: how far table times and model-minus-transistor times move."""

import math
from dataclasses import dataclass

import numpy as np

# One percent of the 2 ps floor of the bound
LIMIT = 0.02e-12
SHARES = (0.2, 0.5, 0.8)


class ConvergenceError(ValueError):
    pass


@dataclass(frozen=True)
class Change:
    name: str
    change: float

    @property
    def passes(self):
        return self.change <= LIMIT


def _finite(run, name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ConvergenceError(f"{run}: {name} is not a number ({value!r})") from None
    if not math.isfinite(number):
        raise ConvergenceError(f"{run}: {name} is not finite ({number})")
    return number


def largest_change(first, second):
    """The figure that moved most between two runs of the same figures, and by how much."""
    if not first or not second:
        raise ConvergenceError("a run has no figures")
    missing = sorted(set(first) ^ set(second))
    if missing:
        raise ConvergenceError(f"the two runs do not hold the same figures: {', '.join(missing[:5])}")
    worst = None
    for name in sorted(first):
        change = abs(_finite("second run", name, second[name]) - _finite("first run", name, first[name]))
        if worst is None or change > worst.change:
            worst = Change(name, change)
    return worst


def crossing_times(time, voltage):
    """Times at 20, 50 and 80 percent of a waveform's own swing, first crossings."""
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    start, end = float(voltage[0]), float(voltage[-1])
    if end == start:
        raise ConvergenceError("the waveform does not switch")
    times = []
    for share in SHARES:
        level = start + share * (end - start)
        above = (voltage - level) * np.sign(end - start) >= 0
        index = int(np.argmax(above))
        if index == 0:
            raise ConvergenceError(f"the waveform starts past {share:.0%} of its swing")
        t0, t1, v0, v1 = time[index - 1], time[index], voltage[index - 1], voltage[index]
        times.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return times


def table_times(prefix, time, waveforms):
    """Crossing times of every fixture waveform of a V-t table, by name."""
    figures = {}
    for fixture, voltage in waveforms.items():
        for share, value in zip(SHARES, crossing_times(time, voltage)):
            figures[f"{prefix} {fixture} {round(share * 100)}%"] = value
    return figures


def replay_differences(records, method="two_pair"):
    """Model minus transistor delay and slew of one method at every scored replay point, by name."""
    figures = {}
    for record in records:
        if record["method"] != method or record.get("delay_model") is None or record.get("slew_model") is None:
            continue
        name = f"{record['cell']} {record['arc']} {record['edge']} {record['load']} {record['corner']}"
        figures[f"{name} delay"] = record["delay_model"] - record["delay_transistor"]
        figures[f"{name} slew"] = record["slew_model"] - record["slew_transistor"]
    return figures
