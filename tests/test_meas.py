import math

import pytest

from meas import conversion, current, endpoint, settling, waveform


# ENDPOINT FIT

def test_ideal_codes_span():
    codes = endpoint.ideal_codes()
    assert len(codes) == 11
    assert codes[0] == 51 and codes[-1] == 973
    assert codes == sorted(codes)


def test_code_centre():
    assert endpoint.code_centre(0, 0.4, 1.4) == pytest.approx(0.4 + 0.5 / 1024)
    assert endpoint.code_centre(1023, 0.4, 1.4) == pytest.approx(1.4 - 0.5 / 1024)


def test_perfect_converter_has_no_error():
    ideal = endpoint.ideal_codes()
    assert endpoint.endpoint_error(ideal, list(ideal)) == 0


def test_gain_and_offset_are_removed():
    ideal = endpoint.ideal_codes()
    measured = [2 * code + 7 for code in ideal]
    assert endpoint.endpoint_error(ideal, measured) == pytest.approx(0, abs=1e-9)


def test_bow_is_measured_in_lsb():
    ideal = [0, 50, 100]
    assert endpoint.endpoint_error(ideal, [0, 53, 100]) == pytest.approx(3)
    assert endpoint.endpoint_errors(ideal, [0, 47, 100])[1] == pytest.approx(-3)


def test_worst_is_picked_in_either_order():
    ideal = [0, 25, 50, 75, 100]
    assert endpoint.endpoint_error(ideal, [0, 26, 50, 72, 100]) == pytest.approx(3)
    assert endpoint.endpoint_error(ideal, [0, 22, 50, 76, 100]) == pytest.approx(3)


def test_falling_transfer_is_a_large_error():
    ideal = endpoint.ideal_codes()
    reversed_codes = [1023 - code for code in ideal]
    assert endpoint.endpoint_error(ideal, reversed_codes) > 900


def test_missing_or_unequal_inputs_fail():
    with pytest.raises(endpoint.EndpointError):
        endpoint.endpoint_error([0, 50, 100], [0, 50])
    with pytest.raises(endpoint.EndpointError):
        endpoint.endpoint_error([0, 50, 100], [0, None, 100])
    with pytest.raises(endpoint.EndpointError):
        endpoint.endpoint_error([0, 100], [0, 100])


# WAVEFORMS

def write(tmp_path, rows):
    path = tmp_path / "table.txt"
    path.write_text("".join(" ".join(f"{x:.9e}" for x in row) + "\n" for row in rows))
    return path


def test_read_wrdata_pairs_columns(tmp_path):
    path = write(tmp_path, [(0, 1, 0, 5), (1e-6, 2, 1e-6, 6)])
    times, values = waveform.read_wrdata(path, ["a", "b"])
    assert times == [0, 1e-6]
    assert values["a"] == [1, 2] and values["b"] == [5, 6]


def test_read_wrdata_rejects_garbled_files(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(write(tmp_path, [(0, 1, 0), (1, 2, 1)]), ["a", "b"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1e-6 nan\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(bad, ["a"])
    bad.write_text("0 1\n1e-6 x\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(bad, ["a"])
    bad.write_text("0 1\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(bad, ["a"])
    with pytest.raises(FileNotFoundError):
        waveform.read_wrdata(tmp_path / "none.txt", ["a"])


def test_average_of_a_known_waveform():
    times = [0, 1, 2, 3, 4]
    values = [0, 2, 2, 0, 0]
    assert waveform.average(times, values, 0, 4) == pytest.approx(1)
    assert waveform.average(times, values, 1, 2) == pytest.approx(2)
    assert waveform.average(times, values, 0.5, 1.5) == pytest.approx(1.75)
    assert waveform.average(times, values, 0, 2) == pytest.approx(1.5)


def test_average_window_must_lie_inside():
    with pytest.raises(waveform.WaveformError):
        waveform.average([0, 1], [1, 1], 0, 2)
    with pytest.raises(waveform.WaveformError):
        waveform.average([0, 1], [1, 1], 0.5, 0.5)


def test_crossings_find_each_edge_once():
    times = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert waveform.crossings(times, values, 0.5) == pytest.approx([0.5, 2.5])
    assert waveform.crossings(times, values, 0.5, rising=False) == pytest.approx([1.5, 3.5])


def test_read_code_is_msb_first():
    times = [0, 1]
    high, low = [1.8, 1.8], [0, 0]
    assert waveform.read_code(times, [high, low, low], 0.5, 0.9) == 4
    assert waveform.read_code(times, [low, low, high], 0.5, 0.9) == 1
    with pytest.raises(waveform.WaveformError):
        waveform.read_code(times, [high], 2, 0.9)


def test_value_at_interpolates():
    assert waveform.value_at([0, 2], [0, 4], 0.5) == pytest.approx(1)
    assert math.isclose(waveform.value_at([0, 1, 1, 2], [0, 0, 1, 1], 1.5), 1)


# SETTLING

def test_settled_conversion_has_no_error():
    slow = [0.1, 0.2, -0.1, 0.3]
    assert settling.settling_errors(slow, slow, slow) == [0, 0, 0, 0]


def test_unsettled_sample_moves_later_finals_once():
    # Phase 1 ends 1 mV short. Phase 2 then settles fully 1 mV below the slow value,
    # its own sample carries that on, and phase 3 settles fully 2 mV below.
    slow = [0.1, 0.2, 0.3, 0.4]
    sampled = [0.1, 0.199, 0.299, 0.398]
    fast = [0.1, 0.199, 0.299, 0.398]
    errors = settling.settling_errors(fast, sampled, slow)
    assert errors == pytest.approx([0, -0.001, 0, 0], abs=1e-12)


def test_error_is_signed_and_not_doubled():
    slow = [0.1, 0.2, 0.3]
    fast = [0.1, 0.2, 0.3 - 0.0005]
    assert settling.settling_errors(fast, slow, slow)[2] == pytest.approx(-0.0005)
    assert settling.settling_errors([0.1, 0.2 + 0.0003, 0.3], slow, slow)[1] == pytest.approx(0.0003)


def test_p4_sample_is_not_transferred():
    slow = [0.1, 0.2, 0.3]
    sampled = [0.09, 0.2, 0.3]
    assert settling.settling_errors(slow, sampled, slow) == pytest.approx([0, 0, 0])
    assert settling.settling_errors(slow, sampled, slow, first_transferred=0)[1] == pytest.approx(0.01)


def test_settling_lists_must_match():
    with pytest.raises(ValueError):
        settling.settling_errors([0.1, 0.2], [0.1], [0.1, 0.2])


# CONVERSIONS AND STARTS

def square(times, edges, high=1.8):
    """A logic waveform that toggles at each time in edges, starting low."""
    values = []
    for t in times:
        level = sum(1 for edge in edges if edge <= t) % 2
        values.append(high * level)
    return values


def code_bits(times, changes):
    """CODE bit waveforms, most significant first, from (time, code) changes."""
    bits = []
    for bit in range(9, -1, -1):
        values = []
        for t in times:
            code = 0
            for when, value in changes:
                if when <= t:
                    code = value
            values.append(1.8 if code >> bit & 1 else 0.0)
        bits.append(values)
    return bits


def table(times, **signals):
    values = dict(signals)
    for index, bit in enumerate(values.pop("bits")):
        values[f"code{9 - index}"] = bit
    return values


GRID = [index * 0.1e-6 for index in range(2001)]


def test_each_conversion_pairs_its_input_and_code():
    sample = square(GRID, [0, 5e-6, 50e-6, 55e-6])
    done = square(GRID, [40e-6, 42.5e-6, 90e-6, 92.5e-6])
    vin = [0.5 if t < 30e-6 else 1.2 for t in GRID]
    bits = code_bits(GRID, [(40e-6, 103), (90e-6, 817)])
    found = conversion.conversions(GRID, table(GRID, sample=sample, done=done, vin=vin, bits=bits), 0.9)
    assert [(round(v, 3), code) for v, code, _ in found] == [(0.5, 103), (1.2, 817)]


def test_code_before_the_sample_ends_is_not_taken():
    sample = square(GRID, [10e-6, 15e-6])
    done = square(GRID, [5e-6, 7.5e-6, 60e-6, 62.5e-6])
    bits = code_bits(GRID, [(5e-6, 1), (60e-6, 2)])
    found = conversion.conversions(GRID, table(GRID, sample=sample, done=done, vin=[1.0] * len(GRID), bits=bits), 0.9)
    assert [code for _, code, _ in found] == [2]


def start_table(release, ready, codes):
    en = square(GRID, [release])
    rstn = [1.8] * len(GRID)
    readiness = square(GRID, [ready])
    dones = []
    for index in range(len(codes)):
        dones += [ready + 20e-6 * index, ready + 20e-6 * index + 2.5e-6]
    done = square(GRID, dones)
    bits = code_bits(GRID, [(ready + 20e-6 * index, code) for index, code in enumerate(codes)])
    return table(GRID, en=en, rstn=rstn, ready=readiness, done=done, bits=bits)


def test_start_time_and_first_code_error():
    found = conversion.starts(GRID, start_table(10e-6, 45e-6, [500, 503, 501, 502]), 0.9)
    assert found[0][0] == pytest.approx(35, abs=0.2)
    assert found[0][1] == 500 - 502


def test_ready_before_release_gives_a_negative_time():
    values = start_table(50e-6, 60e-6, [500, 500, 500, 500])
    values["ready"] = square(GRID, [20e-6])
    values["done"] = square(GRID, [20e-6, 22e-6, 80e-6, 82e-6, 100e-6, 102e-6, 120e-6, 122e-6])
    found = conversion.starts(GRID, values, 0.9)
    assert found[0][0] < 0


def test_later_starts_are_held_to_the_first_start_settled_code():
    values = start_table(10e-6, 45e-6, [500, 503, 501, 502])
    values["en"] = square(GRID, [10e-6, 110e-6, 130e-6])
    values["ready"] = square(GRID, [45e-6, 110e-6, 160e-6])
    values["done"] = square(GRID, [45e-6, 47e-6, 65e-6, 67e-6, 85e-6, 87e-6, 105e-6, 107e-6, 160e-6, 162e-6])
    bits = code_bits(GRID, [(45e-6, 500), (65e-6, 503), (85e-6, 501), (105e-6, 502), (160e-6, 497)])
    for index, bit in enumerate(bits):
        values[f"code{9 - index}"] = bit
    found = conversion.starts(GRID, values, 0.9)
    assert [round(delay) for delay, _ in found] == [35, 30]
    assert [error for _, error in found] == [-2, -5]


def test_start_without_four_codes_fails():
    with pytest.raises(waveform.WaveformError):
        conversion.starts(GRID, start_table(10e-6, 45e-6, [500, 503]), 0.9)
    values = start_table(10e-6, 45e-6, [500, 503, 501, 502])
    values["ready"] = [0.0] * len(GRID)
    with pytest.raises(waveform.WaveformError):
        conversion.starts(GRID, values, 0.9)


# PIN CURRENTS

def test_returned_current_does_not_cancel_a_draw():
    # 5 uA drawn at VREFP leaves at VREFN, beside 300 nA from VDDA.
    pins = {"vdda": 300e-9, "vrefp": 5e-6, "vrefn": -5e-6, "vcm": 0.0}
    assert current.entering_current(pins) == pytest.approx(5.3e-6)


def test_entering_current_in_either_order_and_sign():
    assert current.entering_current({"a": 2e-9, "b": -7e-9}) == pytest.approx(2e-9)
    assert current.entering_current({"a": -7e-9, "b": 2e-9}) == pytest.approx(2e-9)
    assert current.entering_current({"a": 1e-9, "b": 1e-9}) == pytest.approx(2e-9)


def test_no_pins_fails():
    with pytest.raises(ValueError):
        current.entering_current({})
