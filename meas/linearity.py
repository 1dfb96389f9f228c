"""Static linearity from a code-density ramp or from code transitions, and SNDR from a coherent sine record."""

import math


class LinearityError(ValueError):
    pass


# CODE DENSITY

def histogram(codes, bits=10):
    """Hits of every code in a record of integer output codes."""
    full = 2 ** bits
    counts = [0] * full
    for index, code in enumerate(codes):
        if isinstance(code, bool) or not isinstance(code, int):
            raise LinearityError(f"sample {index} is not an integer code: {code!r}")
        if code < 0 or code >= full:
            raise LinearityError(f"sample {index}: code {code} lies outside 0..{full - 1}")
        counts[code] += 1
    return counts


def dnl_inl(counts, least_hits=8):
    """DNL and INL of every inner code from a linear ramp's histogram, in LSB.

    The end codes collect the overrange and are dropped. Code widths are scaled by the
    mean hits of the inner codes, so the line runs through the first and last inner
    transitions (endpoint fit). INL[k] is the lower transition of code k against that
    line, positive when the transition lies at a higher input. Both lists are indexed
    by code, with None at the two end codes.
    """
    if len(counts) < 4:
        raise LinearityError("fewer than four codes")
    if counts[0] == 0 or counts[-1] == 0:
        raise LinearityError("the ramp does not reach both end codes")
    inner = counts[1:-1]
    mean = sum(inner) / len(inner)
    if mean < least_hits:
        raise LinearityError(f"{mean:.1f} hits per code, fewer than {least_hits}")

    dnl = [None] * len(counts)
    inl = [None] * len(counts)
    level = 0.0
    for code in range(1, len(counts) - 1):
        inl[code] = level
        width = counts[code] / mean
        dnl[code] = width - 1
        level += width - 1
    return dnl, inl


def worst(values):
    """Largest magnitude, ignoring the None of dropped codes."""
    present = [abs(value) for value in values if value is not None]
    if not present:
        raise LinearityError("no values")
    return max(present)


# CODE TRANSITIONS

def parse_transitions(lines):
    """A dict {k: T(k)} from lines of "k T(k)", T in volts. Blank lines are skipped."""
    found = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            code, level = int(fields[0]), float(fields[1])
        except ValueError:
            raise LinearityError(f"line {number} is not 'k T(k)': {line.strip()!r}") from None
        if code in found:
            raise LinearityError(f"transition {code} is given twice")
        found[code] = level
    return found


def transition_dnl_inl(transitions, bits=10):
    """DNL and INL of every inner code from its transitions, in LSB.

    transitions is a dict {k: T(k)} for k = 1 .. 2^bits - 1, where T(k) is the lowest input
    at which the code is k or more. The line runs through T(1) and the last transition
    (endpoint fit), and its step is the mean code width. DNL[k] is the width of code k,
    T(k+1) - T(k), against that step, less one. INL[k] is T(k) against the line, positive
    when the transition lies at a higher input. Both lists are indexed by code, with None
    at the two end codes, as in dnl_inl.
    """
    full = 2 ** bits
    if not isinstance(transitions, dict):
        raise LinearityError(f"transitions must be a dict of code to input, not {type(transitions).__name__}")
    expected = set(range(1, full))
    if set(transitions) != expected:
        missing = sorted(expected - set(transitions))
        extra = sorted(set(transitions) - expected, key=repr)
        raise LinearityError(f"{len(transitions)} transitions for {full - 1} codes, "
                             f"missing {missing[:5]}, not codes {extra[:5]}")
    levels = [None] * full
    for code in range(1, full):
        level = transitions[code]
        if isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level):
            raise LinearityError(f"transition {code} is not a finite number: {level!r}")
        levels[code] = float(level)
        if code > 1 and level < levels[code - 1]:
            raise LinearityError(f"transition {code} at {level!r} lies below transition {code - 1}")
    step = (levels[full - 1] - levels[1]) / (full - 2)
    if step <= 0:
        raise LinearityError("the first and last transitions coincide")

    dnl = [None] * full
    inl = [None] * full
    for code in range(1, full - 1):
        dnl[code] = (levels[code + 1] - levels[code]) / step - 1
        inl[code] = (levels[code] - levels[1]) / step - (code - 1)
    return dnl, inl


# COHERENT SINE

def sndr_db(samples, cycles):
    """SNDR of a coherent sine record, in dB.

    The record holds exactly `cycles` periods, coprime with its length, so the signal
    falls in that one bin and no window is used. DC is excluded, and every other bin up
    to half the rate counts as noise and distortion. The noise and distortion power is
    the record's variance less the signal bin's power (Parseval).
    """
    count = len(samples)
    if count < 16:
        raise LinearityError("fewer than 16 samples")
    if not 0 < cycles < count / 2:
        raise LinearityError(f"{cycles} cycles do not fit below half the rate of {count} samples")
    if math.gcd(cycles, count) != 1:
        raise LinearityError(f"{cycles} cycles and {count} samples are not coprime")
    values = []
    for index, sample in enumerate(samples):
        value = float(sample)
        if not math.isfinite(value):
            raise LinearityError(f"sample {index} is not finite")
        values.append(value)

    if max(values) == min(values):
        raise LinearityError("the record is constant")
    mean = sum(values) / count
    values = [value - mean for value in values]
    variance = sum(value * value for value in values) / count
    real = imaginary = 0.0
    for index, value in enumerate(values):
        angle = 2 * math.pi * cycles * index / count
        real += value * math.cos(angle)
        imaginary += value * math.sin(angle)
    signal = 2 * (real * real + imaginary * imaginary) / count ** 2
    noise = variance - signal
    if signal <= 0:
        raise LinearityError("no signal in the sine's bin")
    if noise <= signal * 1e-15:
        raise LinearityError("no noise or distortion left, the record is not a sampled sine")
    return 10 * math.log10(signal / noise)
