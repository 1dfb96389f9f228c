import math
import random

import pytest

from meas import linearity

HITS = 32


def ramp_codes(transition, bits=10, hits=HITS):
    """Codes of a ramp in steps of 1/hits LSB through a quantizer with the given transitions.

    transition(k) is the input, in LSB, at which code k begins, for k = 1 .. 2^bits - 1.
    The ramp runs from four LSB below zero to four LSB above full scale.
    """
    full = 2 ** bits
    edges = [transition(code) for code in range(1, full)]
    codes = []
    code = 0
    for step in range(-4 * hits, (full + 4) * hits):
        level = step / hits
        while code < full - 1 and level >= edges[code]:
            code += 1
        codes.append(code)
    return codes


# CODE DENSITY

def test_ideal_transfer_is_flat():
    counts = linearity.histogram(ramp_codes(lambda code: code))
    dnl, inl = linearity.dnl_inl(counts)
    assert dnl[0] is None and dnl[-1] is None
    assert linearity.worst(dnl) == pytest.approx(0, abs=1 / HITS)
    assert linearity.worst(inl) == pytest.approx(0, abs=1 / HITS)


def test_missing_code_reads_minus_one():
    # Code 300 never appears: its upper transition coincides with its lower one.
    transition = lambda code: code if code != 301 else 300
    counts = linearity.histogram(ramp_codes(transition))
    assert counts[300] == 0
    dnl, inl = linearity.dnl_inl(counts)
    assert dnl[300] == pytest.approx(-1, abs=0.01)
    assert dnl[301] == pytest.approx(1, abs=0.01)
    assert inl[301] == pytest.approx(-1, abs=0.01)
    assert linearity.worst(dnl) == pytest.approx(1, abs=0.01)


def test_known_bow():
    # A parabolic bow of +0.8 LSB at mid-scale, zero at both ends.
    last = 1023
    bow = lambda code: code + 0.8 * 4 * (code - 1) * (last - code) / (last - 1) ** 2
    dnl, inl = linearity.dnl_inl(linearity.histogram(ramp_codes(bow)))
    assert inl[512] == pytest.approx(0.8, abs=0.05)
    assert linearity.worst(inl) == pytest.approx(0.8, abs=0.05)
    assert inl[512] > 0


def test_bow_the_other_way_is_negative():
    last = 1023
    bow = lambda code: code - 0.8 * 4 * (code - 1) * (last - code) / (last - 1) ** 2
    dnl, inl = linearity.dnl_inl(linearity.histogram(ramp_codes(bow)))
    assert inl[512] == pytest.approx(-0.8, abs=0.05)


def test_gain_and_offset_are_removed():
    dnl, inl = linearity.dnl_inl(linearity.histogram(ramp_codes(lambda code: 1.5 + 0.995 * code)))
    assert linearity.worst(inl) < 0.05
    assert linearity.worst(dnl) < 0.05


def test_worst_is_picked_in_either_order():
    assert linearity.worst([None, 0.3, -0.6, 0.1, None]) == pytest.approx(0.6)
    assert linearity.worst([None, -0.6, 0.3, 0.1, None]) == pytest.approx(0.6)
    assert linearity.worst([None, 0.2, -0.4]) == pytest.approx(0.4)
    assert linearity.worst([None, 0.4, -0.2]) == pytest.approx(0.4)


def test_wide_code_in_either_place():
    for wide in (200, 800):
        transition = lambda code: code + (0.5 if code > wide else 0)
        dnl, inl = linearity.dnl_inl(linearity.histogram(ramp_codes(transition)))
        assert dnl[wide] == pytest.approx(0.5, abs=0.01)
        assert max(range(1, 1023), key=lambda code: dnl[code]) == wide


def test_garbled_or_short_ramps_fail():
    with pytest.raises(linearity.LinearityError):
        linearity.histogram([0, 1, 1024])
    with pytest.raises(linearity.LinearityError):
        linearity.histogram([0, 1, -1])
    with pytest.raises(linearity.LinearityError):
        linearity.histogram([0, 1.5, 2])
    with pytest.raises(linearity.LinearityError):
        linearity.histogram([0, "12", 2])
    codes = ramp_codes(lambda code: code)
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl(linearity.histogram([code for code in codes if code != 1023]))
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl(linearity.histogram(codes[::8]))
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl([])
    with pytest.raises(linearity.LinearityError):
        linearity.worst([None, None])


# CODE TRANSITIONS

def transitions(level=lambda code: code):
    return {code: level(code) for code in range(1, 1024)}


def test_ideal_transitions_are_flat():
    dnl, inl = linearity.transition_dnl_inl(transitions(lambda code: 0.4 + (code - 0.25) / 1024))
    assert dnl[0] is None and dnl[1023] is None and inl[0] is None and inl[1023] is None
    assert all(value is not None for value in dnl[1:1023] + inl[1:1023])
    assert linearity.worst(dnl) == pytest.approx(0, abs=1e-9)
    assert linearity.worst(inl) == pytest.approx(0, abs=1e-9)


def test_missing_code_from_transitions():
    levels = transitions(lambda code: code if code != 301 else 300)
    dnl, inl = linearity.transition_dnl_inl(levels)
    assert dnl[300] == pytest.approx(-1)
    assert dnl[301] == pytest.approx(1)
    assert inl[301] == pytest.approx(-1)
    assert inl[300] == pytest.approx(0)


def test_one_transition_moved_up():
    # T(500) 0.3 LSB high widens code 499 and narrows code 500.
    levels = transitions(lambda code: code + (0.3 if code == 500 else 0))
    dnl, inl = linearity.transition_dnl_inl(levels)
    assert inl[500] == pytest.approx(0.3)
    assert dnl[499] == pytest.approx(0.3)
    assert dnl[500] == pytest.approx(-0.3)
    assert inl[499] == pytest.approx(0) and inl[501] == pytest.approx(0)
    assert dnl[498] == pytest.approx(0) and dnl[501] == pytest.approx(0)


def test_gain_and_offset_leave_no_error():
    for gain in (2.5, 0.997):
        dnl, inl = linearity.transition_dnl_inl(transitions(lambda code: 7 + gain * code))
        assert linearity.worst(inl) == pytest.approx(0, abs=1e-9)
        assert linearity.worst(dnl) == pytest.approx(0, abs=1e-9)


def test_bow_from_transitions():
    last = 1023
    for sign in (1, -1):
        bow = lambda code: code + sign * 0.8 * 4 * (code - 1) * (last - code) / (last - 1) ** 2
        dnl, inl = linearity.transition_dnl_inl(transitions(bow))
        assert inl[512] == pytest.approx(sign * 0.8, abs=1e-3)
        assert linearity.worst(inl) == pytest.approx(0.8, abs=1e-3)
        assert dnl[2] == pytest.approx(bow(3) - bow(2) - 1, rel=1e-6)
        assert dnl[2] * sign > 0 and dnl[1000] * sign < 0


def test_worst_transition_in_either_order():
    for first, second in ((0.3, -0.5), (-0.5, 0.3)):
        moved = {200: first, 800: second}
        dnl, inl = linearity.transition_dnl_inl(transitions(lambda code: code + moved.get(code, 0)))
        assert linearity.worst(inl) == pytest.approx(0.5)
        assert linearity.worst(dnl) == pytest.approx(0.5)


def test_transitions_read_from_lines():
    lines = [f"{code} {0.4 + code * 1e-3:.9f}\n" for code in range(1, 1024)] + ["\n"]
    levels = linearity.parse_transitions(lines)
    assert levels[1] == pytest.approx(0.401) and levels[1023] == pytest.approx(1.423)
    dnl, inl = linearity.transition_dnl_inl(levels)
    assert linearity.worst(dnl) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("garble", [
    lambda levels: levels.pop(512),
    lambda levels: levels.pop(1023),
    lambda levels: levels.update({1024: 1024.0}),
    lambda levels: levels.update({0: 0.0}),
    lambda levels: levels.update({512: float("nan")}),
    lambda levels: levels.update({1023: float("inf")}),
    lambda levels: levels.update({512: None}),
    lambda levels: levels.update({512: "512"}),
    lambda levels: levels.update({512: True}),
    lambda levels: levels.update({512: 510.0}),
    lambda levels: levels.update({2: 0.5}),
])
def test_garbled_transitions_fail(garble):
    levels = transitions()
    garble(levels)
    with pytest.raises(linearity.LinearityError):
        linearity.transition_dnl_inl(levels)


def test_wrong_container_or_flat_transfer_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.transition_dnl_inl([float(code) for code in range(1, 1024)])
    with pytest.raises(linearity.LinearityError):
        linearity.transition_dnl_inl(transitions(lambda code: 0.9))
    with pytest.raises(linearity.LinearityError):
        linearity.transition_dnl_inl({})


@pytest.mark.parametrize("lines", [
    ["1 0.401", "2"],
    ["1 0.401", "2 0.402 0.403"],
    ["1 0.401", "two 0.402"],
    ["1 0.401", "2 volts"],
    ["1 0.401", "1.5 0.402"],
    ["1 0.401", "1 0.402"],
])
def test_garbled_transition_lines_fail(lines):
    with pytest.raises(linearity.LinearityError):
        linearity.parse_transitions(lines)


# COHERENT SINE

def sine(count, cycles, amplitude, noise=0.0, harmonic=0.0, seed=1):
    generator = random.Random(seed)
    return [
        amplitude * math.sin(2 * math.pi * cycles * index / count + 0.3)
        + harmonic * math.sin(2 * 2 * math.pi * cycles * index / count)
        + 0.4 + generator.gauss(0, noise)
        for index in range(count)
    ]


def test_known_snr():
    # A 0.5 V sine over 1 mV rms of noise: 10 log10(0.125 / 1e-6) = 50.97 dB.
    record = sine(4096, 127, 0.5, noise=1e-3)
    assert linearity.sndr_db(record, 127) == pytest.approx(50.97, abs=0.3)


def test_twice_the_noise_reads_six_db_less():
    record = sine(4096, 127, 0.5, noise=2e-3)
    assert linearity.sndr_db(record, 127) == pytest.approx(44.95, abs=0.3)


def test_distortion_counts():
    # A second harmonic 40 dB below the signal and no noise.
    record = sine(4096, 127, 0.5, harmonic=0.005)
    assert linearity.sndr_db(record, 127) == pytest.approx(40.0, abs=0.01)


def test_ideal_ten_bit_quantizer():
    # Full-scale sine through an ideal 10-bit quantizer: 6.02 N + 1.76 = 61.96 dB.
    record = [min(1023, max(0, math.floor(511.999 * math.sin(2 * math.pi * 1021 * index / 8192) + 512)))
              for index in range(8192)]
    assert linearity.sndr_db(record, 1021) == pytest.approx(61.96, abs=0.3)


def test_wrong_bin_or_garbled_record_fails():
    record = sine(4096, 127, 0.5, noise=1e-3)
    assert linearity.sndr_db(record, 129) < 0
    with pytest.raises(linearity.LinearityError):
        linearity.sndr_db(record, 128)
    with pytest.raises(linearity.LinearityError):
        linearity.sndr_db(record, 2048)
    with pytest.raises(linearity.LinearityError):
        linearity.sndr_db(record[:8], 3)
    with pytest.raises(linearity.LinearityError):
        linearity.sndr_db(record[:-1] + [float("nan")], 127)
    with pytest.raises(ValueError):
        linearity.sndr_db(record[:-1] + ["garbled"], 127)
    with pytest.raises(linearity.LinearityError):
        linearity.sndr_db([0.4] * 4096, 127)
