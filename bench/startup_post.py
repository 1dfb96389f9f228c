"""Time to the first code and its error against the fourth, for each startup run."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import waveform  # noqa: E402

NAMES = ["en", "rstn", "ready", "done"] + [f"code{bit}" for bit in range(9, -1, -1)]
RUNS = ["after", "before", "ramp"]


def startup(path, threshold):
    """(release to READY in us, first code minus fourth code) of one run."""
    times, values = waveform.read_wrdata(path, NAMES)
    enable = [min(a, b) for a, b in zip(values["en"], values["rstn"])]
    releases = waveform.crossings(times, enable, threshold, rising=True)
    if not releases:
        raise SystemExit(f"{path}: EN and RSTN are never both high")
    release = releases[-1]
    readies = waveform.crossings(times, values["ready"], threshold, rising=True)
    if not readies:
        raise SystemExit(f"{path}: READY never rises")
    # A READY that rises before the release counts, and its negative time fails the row.
    first = readies[0]
    dones = [done for done in waveform.crossings(times, values["done"], threshold, rising=True) if done > first + 1e-6]
    if len(dones) < 3:
        raise SystemExit(f"{path}: fewer than four codes after READY")
    bits = [values[f"code{bit}"] for bit in range(9, -1, -1)]
    first_code = waveform.read_code(times, bits, first + 1e-6, threshold)
    fourth_code = waveform.read_code(times, bits, dones[2] + 1e-6, threshold)
    return (first - release) * 1e6, first_code - fourth_code


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    times, errors = [], []
    for run in RUNS:
        time, error = startup(os.path.join(folder, f"startup_{run}.txt"), vdd / 2)
        print(f"first_code_{run}_us = {time:.3f}")
        print(f"code_error_{run}_lsb = {error}")
        times.append(time)
        errors.append(abs(error))
    worst = min(times) if min(times) < 0 else max(times)
    print(f"first_code_us = {worst:.3f}")
    print(f"code_error_lsb = {max(errors)}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
