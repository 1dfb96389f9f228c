"""Analog current of a powerdown run: VDDA and every analog input pin, each averaged over 20 us."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import current, waveform  # noqa: E402

PINS = ["vdda", "vrefp", "vcm", "vrefn", "vin"]
WINDOW = (42.5e-6, 62.5e-6)


def main(folder):
    times, values = waveform.read_wrdata(os.path.join(folder, "powerdown.txt"), PINS)
    averages = {pin: waveform.average(times, values[pin], *WINDOW) for pin in PINS}
    print(f"analog_current_na = {current.entering_current(averages) * 1e9:.4f}")
    print(f"vdda_current_na = {averages['vdda'] * 1e9:.4f}")
    reference = {pin: averages[pin] for pin in ("vrefp", "vcm", "vrefn")}
    print(f"reference_current_na = {current.entering_current(reference) * 1e9:.4f}")
    print(f"input_current_na = {max(averages['vin'], 0.0) * 1e9:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
