import math
import os
import random
import statistics
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["bench/model_tb.sv", "model/chacyra_model.sv", "rtl/sequencer.sv"]

VCM = 0.9
VREF = 0.5
LSB = 2 * VREF / 1024
LOW = VCM - VREF - 32 * LSB
HIGH = VCM + VREF + 32 * LSB
RESOLUTION = LSB / 64

LEVELS = {-1: "minus", 0: "zero", 1: "plus"}
IDEAL = {
    "vcm": VCM, "vref": VREF, "c1_odd": 1e-12, "c1_even": 1e-12, "c2": 1e-12, "c3": 1e-12, "cp": 0.0,
    "c_bottom": 0.0, "c_sample": 2e-12, "vth_hi": VCM + VREF / 4, "vth_lo": VCM - VREF / 4,
    "noise_sample": 0.0, "noise_residue": 0.0, "gain_vo_1": VCM, "gain_db_1": 180.0,
}
for stage in ("first", "odd", "even"):
    for level in LEVELS.values():
        IDEAL[f"offset_{stage}_{level}"] = 0.0


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model_tb") / "model_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(path)]
                            + [os.path.join(ROOT, name) for name in SOURCES], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return path


def run(binary, folder, arguments, parameters=None, lines=None):
    """vvp's exit status, its output and the lines of the codes file."""
    codes = folder / "codes.txt"
    command = ["vvp", "-n", str(binary), f"+codes={codes}"] + arguments
    if parameters is not None or lines is not None:
        if lines is None:
            lines = [f"{name} {value!r}" for name, value in parameters.items()]
        path = folder / "params.txt"
        path.write_text("\n".join(lines) + "\n")
        command.append(f"+model_params={path}")
    result = subprocess.run(command, capture_output=True, text=True)
    written = codes.read_text().split("\n") if codes.exists() else []
    return result.returncode, result.stdout + result.stderr, [line for line in written if line.strip()]


def search(binary, folder, parameters=None, low=LOW, high=HIGH):
    status, output, lines = run(binary, folder, ["+shape=transitions", f"+low={low:.9f}", f"+high={high:.9f}",
                                                 f"+resolution={RESOLUTION:.6e}"], parameters)
    assert status == 0, output
    assert [int(line.split()[0]) for line in lines] == list(range(1, 1024))
    return {int(line.split()[0]): float(line.split()[1]) for line in lines}, output


def ideal_transition(code):
    return VCM - VREF + (code - 0.25) * LSB


def reference_code(vin, parameters):
    """Exact signed-digit conversion with each stage's offset chosen by parity and DAC level."""
    offsets = {stage: {digit: parameters[f"offset_{stage}_{name}"] for digit, name in LEVELS.items()}
               for stage in ("first", "odd", "even")}
    residue = vin - VCM
    total = 0
    for index in range(1, 11):
        if residue > parameters["vth_hi"] - VCM:
            digit = 1
        elif residue > parameters["vth_lo"] - VCM:
            digit = 0
        else:
            digit = -1
        total += digit * 2 ** (10 - index)
        stage = "first" if index == 1 else ("even" if index % 2 == 0 else "odd")
        residue = 2 * residue - digit * VREF + offsets[stage][digit]
    return min(max((total + 1024) // 2, 0), 1023)


# TRANSITION SEARCH

def test_ideal_model_gives_ideal_transitions(binary, tmp_path):
    found, output = search(binary, tmp_path)
    worst = max(abs(found[code] - ideal_transition(code)) for code in found)
    assert worst <= RESOLUTION / 2 + 1e-9
    conversions = int(output.split(" in ")[1].split()[0])
    assert conversions < 3 * 1023


def test_uniform_offsets_shift_every_transition(binary, tmp_path):
    # An offset on residue j is the input less offset / 2^(j-1): P5 is residue 2, the even
    # phases residues 3, 5, 7, 9 and the odd phases 4, 6, 8, 10.
    parameters = dict(IDEAL)
    first, odd, even = 1 * LSB, 4 * LSB, 2 * LSB
    for level in LEVELS.values():
        parameters[f"offset_first_{level}"] = first
        parameters[f"offset_odd_{level}"] = odd
        parameters[f"offset_even_{level}"] = even
    shift = first / 2 + even * (1 / 4 + 1 / 16 + 1 / 64 + 1 / 256) + odd * (1 / 8 + 1 / 32 + 1 / 128 + 1 / 512)
    found, _ = search(binary, tmp_path, parameters)
    for code in range(16, 1008):
        assert found[code] == pytest.approx(ideal_transition(code) - shift, abs=RESOLUTION / 2 + 1e-9)


def test_step_back_at_the_first_decision_keeps_the_first_crossing(binary, tmp_path):
    # Above VCM + VREF/4 (0.25 LSB above T(640)) the P5 offset of -0.6 LSB moves the input
    # 0.3 LSB down, so the code returns from 640 to 639 there: T(640) stays and T(641) on moves up.
    parameters = dict(IDEAL, offset_first_plus=-0.6 * LSB)
    found, output = search(binary, tmp_path, parameters)
    tolerance = RESOLUTION / 2 + 1e-9
    assert found[639] == pytest.approx(ideal_transition(639), abs=tolerance)
    assert found[640] == pytest.approx(ideal_transition(640), abs=tolerance)
    for code in (641, 700, 1000):
        assert found[code] == pytest.approx(ideal_transition(code) + 0.3 * LSB, abs=tolerance)
    assert all(found[code + 1] >= found[code] for code in range(1, 1023))


def test_search_follows_the_reference_with_offsets_by_level(binary, tmp_path):
    parameters = dict(IDEAL)
    values = {"first": (-1.5, 0.5, 2.5), "odd": (1.0, -2.0, 3.0), "even": (2.0, 1.5, -1.0)}
    for stage, millivolts in values.items():
        for level, value in zip(("minus", "zero", "plus"), millivolts):
            parameters[f"offset_{stage}_{level}"] = value * 1e-3
    found, _ = search(binary, tmp_path, parameters)
    for code in (5, 200, 384, 385, 500, 639, 640, 641, 900, 1020):
        level = found[code]
        assert reference_code(level - RESOLUTION, parameters) < code <= reference_code(level + RESOLUTION, parameters)


def test_search_stops_outside_its_bounds(binary, tmp_path):
    status, output, _ = run(binary, tmp_path, ["+shape=transitions", f"+low={ideal_transition(3):.9f}",
                                               f"+high={HIGH:.9f}", f"+resolution={RESOLUTION:.6e}"])
    assert status != 0 and "T(1) lies below" in output
    status, output, _ = run(binary, tmp_path, ["+shape=transitions", f"+low={LOW:.9f}",
                                               f"+high={ideal_transition(1020):.9f}", f"+resolution={RESOLUTION:.6e}"])
    assert status != 0 and "code 1020 not reached" in output
    status, output, _ = run(binary, tmp_path, ["+shape=transitions", f"+low={LOW:.9f}", f"+high={HIGH:.9f}"])
    assert status != 0 and "needs +low, +high and +resolution" in output


@pytest.mark.parametrize("name", ["noise_sample", "noise_residue"])
def test_search_refuses_noise(binary, tmp_path, name):
    status, output, _ = run(binary, tmp_path, ["+shape=transitions", f"+low={LOW:.9f}", f"+high={HIGH:.9f}",
                                               f"+resolution={RESOLUTION:.6e}"], dict(IDEAL, **{name: 1e-6}))
    assert status != 0 and "without noise" in output


# PARAMETERS

def convert_list(binary, folder, parameters, inputs):
    path = folder / "inputs.txt"
    path.write_text("".join(f"{vin:.9f}\n" for vin in inputs))
    status, output, lines = run(binary, folder, ["+shape=list", f"+inputs={path}"], parameters)
    assert status == 0, output
    return [int(line) for line in lines]


def clear_inputs(parameters, count, seed=5):
    """Inputs at least 0.05 LSB from any change of the reference code."""
    generator = random.Random(seed)
    inputs = []
    while len(inputs) < count:
        vin = generator.uniform(VCM - VREF + 2 * LSB, VCM + VREF - 2 * LSB)
        if reference_code(vin - 0.05 * LSB, parameters) == reference_code(vin + 0.05 * LSB, parameters):
            inputs.append(vin)
    return inputs


# c1_odd sets P4, P5 and the odd transfers, c1_even the even ones: scaling each phase's C1 with
# the capacitor that it transfers leaves every charge balance ideal, and any phase that took
# the other C1 would double or halve its gain.
@pytest.mark.parametrize("scaled", [
    {},
    {"c1_odd": 2e-12, "c2": 2e-12, "c_sample": 4e-12},
    {"c1_even": 2e-12, "c3": 2e-12},
])
def test_codes_follow_the_reference(binary, tmp_path, scaled):
    parameters = dict(IDEAL, **scaled)
    values = {"first": (-3.0, 1.0, 4.0), "odd": (2.0, -2.5, 5.0), "even": (3.5, 2.0, -4.0)}
    for stage, millivolts in values.items():
        for level, value in zip(("minus", "zero", "plus"), millivolts):
            parameters[f"offset_{stage}_{level}"] = value * 1e-3
    inputs = clear_inputs(parameters, 64)
    codes = convert_list(binary, tmp_path, parameters, inputs)
    assert codes == [reference_code(vin, parameters) for vin in inputs]


# Residue noise reaches the input at 1/2, 1/4 ... 1/512 of its rms, sqrt(1/3) of it in all.
@pytest.mark.parametrize("name, referred", [("noise_sample", 1.0), ("noise_residue", math.sqrt(1 / 3))])
def test_noise_reaches_the_codes(binary, tmp_path, name, referred):
    conversions = 1500
    centre = ideal_transition(512) + 0.5 * LSB
    parameters = dict(IDEAL, **{name: 2 * LSB})
    status, output, lines = run(binary, tmp_path, ["+shape=ramp", f"+conversions={conversions}",
                                                   f"+low={centre:.9f}", f"+high={centre:.9f}"], parameters)
    assert status == 0, output
    spread = statistics.pstdev(int(line) for line in lines)
    assert spread == pytest.approx(math.sqrt((2 * referred) ** 2 + 1 / 12), rel=0.08)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("offset_even_plus")], "lacks offset_even_plus"),
    (lambda lines: [line for line in lines if not line.startswith("gain_")], "lacks gain_vo_1"),
    (lambda lines: lines + ["c1 1e-12"], "unknown parameter 'c1'"),
    (lambda lines: lines + ["noise_rms 1e-4"], "unknown parameter 'noise_rms'"),
    (lambda lines: lines + ["offset_first_zero 1e-3"], "offset_first_zero is given twice"),
    (lambda lines: lines + ["gain_vo_2 1.2"], "gain point 2"),
    (lambda lines: lines + ["gain_vo_3 1.2", "gain_db_3 70"], "gain point 3"),
    (lambda lines: lines + ["c2 farads"], "unreadable line"),
    (lambda lines: [line.replace("noise_sample 0.0", "noise_sample -1e-06") for line in lines], "negative noise"),
])
def test_bad_parameter_files_stop(binary, tmp_path, change, message):
    lines = change([f"{name} {value!r}" for name, value in IDEAL.items()])
    inputs = tmp_path / "inputs.txt"
    inputs.write_text(f"{VCM}\n")
    status, output, _ = run(binary, tmp_path, ["+shape=list", f"+inputs={inputs}"], lines=lines)
    assert status != 0 and "FATAL" in output and message in output
