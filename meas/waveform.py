"""Reading ngspice wrdata tables and taking figures from sampled waveforms."""

import math


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Read a wrdata file of len(names) vectors against time.

    ngspice writes each vector as a time and a value column, so a file of
    n vectors has 2n columns. Returns the time list and a dict of value lists.
    """
    times = []
    values = {name: [] for name in names}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise WaveformError(f"{path}:{number}: expected {2 * len(names)} columns, got {len(fields)}")
            try:
                numbers = [float(field) for field in fields]
            except ValueError as error:
                raise WaveformError(f"{path}:{number}: {error}") from None
            if any(not math.isfinite(x) for x in numbers):
                raise WaveformError(f"{path}:{number}: value is not finite")
            if times and numbers[0] < times[-1]:
                raise WaveformError(f"{path}:{number}: time runs backwards")
            times.append(numbers[0])
            for index, name in enumerate(names):
                values[name].append(numbers[2 * index + 1])
    if len(times) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    return times, values


def average(times, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if stop <= start:
        raise WaveformError("the averaging window is empty")
    if start < times[0] or stop > times[-1]:
        raise WaveformError("the averaging window lies outside the waveform")
    area = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= start or t0 >= stop or t1 == t0:
            continue
        v0, v1 = values[index - 1], values[index]
        a, b = max(t0, start), min(t1, stop)
        slope = (v1 - v0) / (t1 - t0)
        va, vb = v0 + slope * (a - t0), v0 + slope * (b - t0)
        area += 0.5 * (va + vb) * (b - a)
    return area / (stop - start)


def value_at(times, values, when):
    """Linear interpolation of a waveform at one time."""
    if when < times[0] or when > times[-1]:
        raise WaveformError(f"time {when} lies outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    t0, t1 = times[low], times[high]
    if t1 == t0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (when - t0) / (t1 - t0)


def crossings(times, values, level, rising=True):
    """Times at which a waveform crosses a level in one direction."""
    found = []
    for index in range(1, len(times)):
        v0, v1 = values[index - 1], values[index]
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            t0, t1 = times[index - 1], times[index]
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def read_code(times, bits, when, threshold):
    """Straight-binary code from bit waveforms, most significant bit first."""
    code = 0
    for bit in bits:
        level = value_at(times, bit, when)
        code = 2 * code + (1 if level > threshold else 0)
    return code
