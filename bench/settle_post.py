"""Residue settling error of a settle run."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import settling, waveform  # noqa: E402

NAMES = ["clk", "rst", "vo"]
PHASES = 10  # P4 to P13


def conversion_edges(times, values, threshold):
    """Clock edges from the start of P4 to the end of P13, for each conversion.

    P4 starts at the clock edge that ends the sampling reset, which is the last clock edge
    before the reset switch opens.
    """
    starts = waveform.crossings(times, values["rst"], threshold, rising=True)
    ends = [end for end in waveform.crossings(times, values["rst"], threshold, rising=False)
            if starts and end > starts[0]]
    edges = sorted(waveform.crossings(times, values["clk"], threshold, True)
                   + waveform.crossings(times, values["clk"], threshold, False))
    found = []
    for end in ends:
        before = [edge for edge in edges if edge < end]
        if not before:
            raise SystemExit(f"no clock edge before the reset opens at {end * 1e6:.3f} us")
        start = edges.index(before[-1])
        phases = edges[start:start + PHASES + 1]
        if len(phases) < PHASES + 1:
            raise SystemExit(f"the conversion from {before[-1] * 1e6:.3f} us is cut short")
        found.append(phases)
    return found


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    lsb = 2 * vref / 1024
    times, values = waveform.read_wrdata(os.path.join(folder, "settle.txt"), NAMES)
    conversions = conversion_edges(times, values, vdd / 2)
    if len(conversions) != 2:
        raise SystemExit(f"expected two conversions, found {len(conversions)}")
    worst = 0.0
    for number, edges in enumerate(conversions, 1):
        errors = settling.phase_errors(times, values["vo"], edges)
        for phase, error in enumerate(errors, 4):
            print(f"error_c{number}_p{phase:02d}_lsb = {error / lsb:.4f}")
        worst = max(worst, max(abs(error) for error in errors) / lsb)
    print(f"error_lsb = {worst:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
