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

def exponential_phases(finals, steps, tau, phase=5e-6, points=2000):
    """VO of phases that each start at finals[k] - steps[k] and decay towards finals[k]."""
    times, values = [], []
    for index, (final, step) in enumerate(zip(finals, steps)):
        start = index * phase
        for point in range(points):
            t = point * phase / points
            times.append(start + t)
            values.append(final - step * math.exp(-t / tau))
    times.append(len(finals) * phase)
    values.append(finals[-1])
    edges = [index * phase for index in range(len(finals) + 1)]
    return times, values, edges


def test_known_exponential_error():
    times, values, edges = exponential_phases([0.2, -0.1], [0.5, -0.3], 100e-9)
    errors = settling.phase_errors(times, values, edges)
    assert errors[0] == pytest.approx(-0.5 * math.exp(-10), rel=1e-3)
    assert errors[1] == pytest.approx(0.3 * math.exp(-10), rel=1e-3)


def test_slower_phase_gives_a_larger_error():
    times, values, edges = exponential_phases([0.2, 0.2], [0.5, 0.5], 200e-9)
    error = settling.phase_errors(times, values, edges)[0]
    assert error == pytest.approx(-0.5 * math.exp(-5), rel=1e-3)
    assert abs(error) > 2 * 0.5 * math.exp(-10)


def test_settled_phases_have_no_error():
    times, values, edges = exponential_phases([0.1, 0.3, -0.2], [0, 0, 0], 100e-9)
    assert settling.phase_errors(times, values, edges) == pytest.approx([0, 0, 0], abs=1e-12)


def test_swapped_edges_fail():
    times, values, edges = exponential_phases([0.1, 0.3, -0.2], [0.1, 0.1, 0.1], 100e-9)
    edges[1], edges[2] = edges[2], edges[1]
    with pytest.raises(settling.SettlingError):
        settling.phase_errors(times, values, edges)


def test_missing_phase_or_short_phase_fails():
    times, values, edges = exponential_phases([0.1, 0.3], [0.1, 0.1], 100e-9)
    with pytest.raises(settling.SettlingError):
        settling.phase_errors(times, values, edges[:1])
    with pytest.raises(settling.SettlingError):
        settling.phase_errors(times, values, [0, 0.5e-6])
    with pytest.raises(settling.SettlingError):
        settling.phase_errors(times, values, edges + [edges[-1] + 5e-6])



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


# HELD SAMPLES

def held_table(release_edges, openings, levels):
    """Clock at 2.5 us, reset switch opening at each time of openings, VO stepping to each level there."""
    clk = square(GRID, [index * 1.25e-6 for index in range(1, 160)])
    rst = square(GRID, [0.1e-6] + [t for opening in openings for t in (opening, opening + 5e-6)])
    vo = []
    for t in GRID:
        level = 0.0
        for opening, value in zip(openings, levels):
            if t >= opening:
                level = value
        vo.append(level)
    en = square(GRID, release_edges)
    return dict(clk=clk, rst=rst, vo=vo, en=en, rstn=[1.8] * len(GRID))


def test_held_sample_is_read_at_the_end_of_p4():
    values = held_table([1e-6], [20.1e-6, 40.1e-6], [0.25, -0.125])
    samples = conversion.held_samples(GRID, values, 0.9)
    assert [round(t * 1e6, 2) for t, _ in samples] == [21.25, 41.25]
    assert [vo for _, vo in samples] == pytest.approx([0.25, -0.125])


def test_short_reset_pulse_is_no_sampling_phase():
    # a 0.2 us closure after the release, then the real reset from 12.6 us
    values = held_table([1e-6], [20.1e-6, 40.1e-6], [0.25, -0.125])
    values["rst"] = square(GRID, [12.2e-6, 12.4e-6, 12.6e-6, 20.1e-6, 25.1e-6, 40.1e-6])
    samples = conversion.held_samples(GRID, values, 0.9)
    assert [round(t * 1e6, 2) for t, _ in samples] == [21.25, 41.25]
    # a closure of 1.2 us is a reset
    values["rst"] = square(GRID, [12.2e-6, 13.4e-6, 13.6e-6, 20.1e-6, 25.1e-6, 40.1e-6])
    samples = conversion.held_samples(GRID, values, 0.9)
    assert [round(t * 1e6, 2) for t, _ in samples] == [13.75, 21.25, 41.25]


def test_first_sample_shift_against_the_fourth():
    openings = [20.1e-6, 40.1e-6, 60.1e-6, 80.1e-6, 140.1e-6]
    levels = [0.2503, 0.2501, 0.2502, 0.2500, 0.2496]
    values = held_table([1e-6, 100e-6, 120e-6], openings, levels)
    shifts = conversion.first_sample_shifts(GRID, values, 0.9)
    assert shifts == pytest.approx([0.0003, -0.0004])


def test_first_sample_shift_needs_four_conversions():
    values = held_table([1e-6], [20.1e-6, 40.1e-6], [0.25, 0.25])
    with pytest.raises(waveform.WaveformError):
        conversion.first_sample_shifts(GRID, values, 0.9)
    values = held_table([1e-6], [], [])
    with pytest.raises(waveform.WaveformError):
        conversion.first_sample_shifts(GRID, values, 0.9)
