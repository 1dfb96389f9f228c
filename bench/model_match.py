import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model  # noqa: E402
import writeout  # noqa: E402
from meas import conversion, waveform  # noqa: E402

DIGITAL = ["sample", "done"] + [f"code{bit}" for bit in range(9, -1, -1)] + ["vin"]

# PLANNED INPUTS
# In LSB above VREFN, in the order of bench/model_match.sp.
INPUTS = [8.25, 191.5, 383.5, 384.0, 512.25, 639.5, 640.0, 832.0, 1015.25]
TRANSITIONS = {384: (2, 3), 640: (5, 6)}   # inputs below and above each d1 transition
TOLERANCE = 0.1                             # sampled against planned input, LSB
NOISE = ("noise_sample", "noise_residue")

NGSPICE_FAILURE = re.compile(r"(^\s*error|timestep too small|simulation\(s\) aborted|singular matrix"
                             r"|no such vector|not available or has zero length|fatal)", re.I | re.M)


def match_inputs(found, planned, tolerance=TOLERANCE):
    """Sampled input and code for each planned input, from (sampled input, code) pairs in LSB.

    A sampled input farther than the tolerance from every planned one, a planned input
    converted twice and a planned input never converted all fail.
    """
    inputs, codes = [None] * len(planned), [None] * len(planned)
    for position, code in found:
        nearest = min(range(len(planned)), key=lambda index: abs(planned[index] - position))
        if not abs(planned[nearest] - position) <= tolerance:
            raise model.BenchError(f"sampled input {position:.4f} LSB is no planned input")
        if codes[nearest] is not None:
            raise model.BenchError(f"the input at {planned[nearest]} LSB was converted twice")
        inputs[nearest], codes[nearest] = position, code
    missing = [planned[index] for index, code in enumerate(codes) if code is None]
    if missing:
        raise model.BenchError(f"no transistor code for the inputs at {missing} LSB")
    return inputs, codes


def worst_difference(first, second):
    """Largest absolute difference between two equally long lists of codes."""
    if not first or len(first) != len(second):
        raise model.BenchError(f"{len(first)} codes against {len(second)}")
    if any(code is None for code in first + second):
        raise model.BenchError("a code is missing")
    return max(abs(a - b) for a, b in zip(first, second))


def noiseless(parameters):
    """The model parameters with both noise terms at zero, since the transistor run has no device noise."""
    missing = [name for name in NOISE if name not in parameters]
    if missing:
        raise model.BenchError(f"the model parameters lack {', '.join(missing)}")
    unknown = [name for name in parameters if name.startswith("noise") and name not in NOISE]
    if unknown:
        raise model.BenchError(f"the model parameters carry a noise term that this bench does not zero: "
                               f"{', '.join(unknown)}")
    return {name: 0.0 if name in NOISE else value for name, value in parameters.items()}


def run_transistors(corner):
    deck = os.path.join(corner.folder, "model_match_transistors.sp")
    log = os.path.join(corner.folder, "model_match_transistors.log")
    with open(deck, "w") as handle:
        handle.write(writeout.board_deck(corner, "bench/model_match.sp"))
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=corner.folder, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise model.BenchError(f"ngspice exited with {result.returncode}, see {log}")
    with open(log) as handle:
        failure = NGSPICE_FAILURE.search(handle.read())
    if failure:
        raise model.BenchError(f"'{failure.group(0).strip()}' in {log}")
    return waveform.read_wrdata(os.path.join(corner.folder, "model_match_digital.txt"), DIGITAL)


def main():
    corner = model.Corner()
    bottom = corner.vcm - corner.vref
    lsb = 2 * corner.vref / 1024

    # TRANSISTORS
    times, values = run_transistors(corner)
    found = [((vin - bottom) / lsb, code) for vin, code, _ in conversion.conversions(times, values, corner.vdd / 2)]
    positions, transistor = match_inputs(found, INPUTS)

    # MODEL
    parameters, _, _ = model.extract(corner)
    params_path = os.path.join(corner.folder, "model_match_params.txt")
    with open(params_path, "w") as handle:
        for name, value in noiseless(parameters).items():
            handle.write(f"{name} {value:.9g}\n")
    inputs_path = os.path.join(corner.folder, "model_match_inputs.txt")
    with open(inputs_path, "w") as handle:
        handle.writelines(f"{bottom + position * lsb:.9f}\n" for position in positions)
    binary = model.compile_model(corner)
    codes = model.run_model(corner, binary, params_path, "match", ["+shape=list", f"+inputs={inputs_path}"],
                            len(positions))

    # FIGURES
    for index, (position, theirs, ours) in enumerate(zip(positions, transistor, codes)):
        print(f"input_lsb_{index:02d} = {position:.4f}")
        print(f"transistor_code_{index:02d} = {theirs}")
        print(f"model_code_{index:02d} = {ours}")
    for edge, (below, above) in TRANSITIONS.items():
        print(f"transistor_step_{edge} = {transistor[above] - transistor[below]}")
        print(f"model_step_{edge} = {codes[above] - codes[below]}")
    print(f"code_difference_lsb = {worst_difference(transistor, codes)}")


if __name__ == "__main__":
    try:
        main()
    except (model.BenchError, waveform.WaveformError, OSError, ValueError) as error:
        print(f"model_match: {error}", file=sys.stderr)
        sys.exit(1)
