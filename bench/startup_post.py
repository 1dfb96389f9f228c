"""Time to the first code of each start of a startup run, and its error against the settled code."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import conversion, waveform  # noqa: E402

NAMES = ["en", "rstn", "ready", "done"] + [f"code{bit}" for bit in range(9, -1, -1)] + ["clk", "rst", "vo"]
STARTS = ["before", "after", "ramp"]


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    lsb = 2 * vref / 1024
    times, values = waveform.read_wrdata(os.path.join(folder, "startup.txt"), NAMES)
    found = conversion.starts(times, values, vdd / 2)
    shifts = conversion.first_sample_shifts(times, values, vdd / 2)
    if len(found) != len(STARTS) or len(shifts) != len(STARTS):
        raise SystemExit(f"expected {len(STARTS)} releases, found {len(found)}")
    for name, (time, error), shift in zip(STARTS, found, shifts):
        print(f"first_code_{name}_us = {time:.3f}")
        print(f"code_error_{name}_lsb = {error}")
        print(f"sample_shift_{name}_lsb = {shift / lsb:.4f}")
    # A negative time means READY rose before its release, so it is kept as the worst.
    times_us = [time for time, _ in found]
    worst = min(times_us) if min(times_us) < 0 else max(times_us)
    print(f"first_code_us = {worst:.3f}")
    print(f"code_error_lsb = {max(abs(error) for _, error in found)}")
    print(f"sample_shift_lsb = {max(abs(shift) for shift in shifts) / lsb:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
