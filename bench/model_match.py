"""Transistor codes of the adc_dc inputs against the model's codes on the same sampled inputs."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model  # noqa: E402
import writeout  # noqa: E402
from meas import conversion, endpoint, waveform  # noqa: E402

DIGITAL = ["sample", "done"] + [f"code{bit}" for bit in range(9, -1, -1)] + ["vin"]
CONVERSION_TIME = 20e-6
STOP = 239.5e-6            # the transient of bench/adc_dc.sp


def transistor_deck(corner, conversions):
    """bench/adc_dc.sp written out, with its transient cut to the first conversions."""
    text = writeout.board_deck(corner, "bench/adc_dc.sp")
    stop = STOP - (len(endpoint.ideal_codes()) - conversions) * CONVERSION_TIME
    text, count = re.subn(r"^tran 50n 239\.5u$", f"tran 50n {stop * 1e6:.1f}u", text, flags=re.M)
    if count != 1:
        raise model.BenchError("bench/adc_dc.sp no longer runs its transient as tran 50n 239.5u")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--conversions", type=int, default=len(endpoint.ideal_codes()),
                        help="convert only the first inputs, for bring-up")
    arguments = parser.parse_args()
    corner = model.Corner()

    # TRANSISTORS
    model.run_ngspice(corner, "model_match_adc", transistor_deck(corner, arguments.conversions))
    times, values = waveform.read_wrdata(os.path.join(corner.folder, "adc_dc_digital.txt"), DIGITAL)
    found = conversion.conversions(times, values, corner.vdd / 2)
    ideal = endpoint.ideal_codes()[:arguments.conversions]
    centres = [endpoint.code_centre(code, corner.vcm - corner.vref, corner.vcm + corner.vref) for code in ideal]
    lsb = 2 * corner.vref / 1024
    inputs, transistor = [None] * len(ideal), [None] * len(ideal)
    for vin, code, _ in found:
        nearest = min(range(len(centres)), key=lambda index: abs(centres[index] - vin))
        if abs(centres[nearest] - vin) > 2 * lsb:
            raise model.BenchError(f"sampled input {vin:.6f} V is no planned code centre")
        if transistor[nearest] is None:
            inputs[nearest], transistor[nearest] = vin, code
    missing = [ideal[index] for index, code in enumerate(transistor) if code is None]
    if missing:
        raise model.BenchError(f"no transistor code for the inputs at codes {missing}")

    # MODEL
    # The transistor run has no device noise, so the model runs without its noise here.
    parameters, _, _ = model.extract(corner)
    params_path = os.path.join(corner.folder, "model_match_params.txt")
    with open(params_path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {0 if name == 'noise_rms' else value:.9g}\n")
    inputs_path = os.path.join(corner.folder, "model_match_inputs.txt")
    with open(inputs_path, "w") as handle:
        handle.writelines(f"{vin:.9f}\n" for vin in inputs)
    binary = model.compile_model(corner)
    codes = model.run_model(corner, binary, params_path, "match", ["+shape=list", f"+inputs={inputs_path}"],
                            len(inputs))

    for index, (ours, theirs) in enumerate(zip(codes, transistor)):
        print(f"transistor_code_{index:02d} = {theirs}")
        print(f"model_code_{index:02d} = {ours}")
    print(f"code_difference_lsb = {max(abs(ours - theirs) for ours, theirs in zip(codes, transistor))}")


if __name__ == "__main__":
    try:
        main()
    except (model.BenchError, waveform.WaveformError, OSError, ValueError) as error:
        print(f"model_match: {error}", file=sys.stderr)
        sys.exit(1)
