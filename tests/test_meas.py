import math

import pytest

from meas import endpoint, waveform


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
