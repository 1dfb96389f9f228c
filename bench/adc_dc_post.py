"""Codes, endpoint fit and supply current of an adc_dc run."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import conversion, endpoint, waveform  # noqa: E402

DIGITAL = ["sample", "done"] + [f"code{bit}" for bit in range(9, -1, -1)] + ["vin"]


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm = float(os.environ["SIGNOFF_VCM"])
    vref = float(os.environ["SIGNOFF_VREF"])
    times, values = waveform.read_wrdata(os.path.join(folder, "adc_dc_digital.txt"), DIGITAL)
    ideal = endpoint.ideal_codes()
    centres = [endpoint.code_centre(code, vcm - vref, vcm + vref) for code in ideal]
    lsb = 2 * vref / 1024

    measured = [None] * len(ideal)
    sampled = [None] * len(ideal)
    done_times = []
    for vin, code, done in conversion.conversions(times, values, vdd / 2):
        nearest = min(range(len(centres)), key=lambda index: abs(centres[index] - vin))
        if abs(centres[nearest] - vin) > 2 * lsb:
            raise SystemExit(f"sampled input {vin:.6f} V is no planned code centre")
        if measured[nearest] is None:
            measured[nearest] = code
            sampled[nearest] = vin
        done_times.append(done)
    missing = [ideal[index] for index, code in enumerate(measured) if code is None]
    if missing:
        raise SystemExit(f"no code for the inputs at codes {missing}")

    for index, (vin, code) in enumerate(zip(sampled, measured)):
        print(f"input_{index:02d}_v = {vin:.6f}")
        print(f"code_{index:02d} = {code}")
    print(f"endpoint_error_lsb = {endpoint.endpoint_error(ideal, measured):.4f}")

    supply_times, supply = waveform.read_wrdata(os.path.join(folder, "adc_dc_supply.txt"), ["idd"])
    if len(done_times) < 3:
        raise SystemExit("fewer than three codes, no whole conversions to average over")
    current = waveform.average(supply_times, supply["idd"], done_times[0], done_times[-1])
    print(f"supply_current_ua = {current * 1e6:.3f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
