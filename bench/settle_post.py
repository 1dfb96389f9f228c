"""Residue settling error of a settle run."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import settling, waveform  # noqa: E402

NAMES = ["clk", "sample", "vo"]


def phase_edges(times, values, frame, threshold):
    """Clock edges that start P4 to P14 of one frame."""
    ends = waveform.crossings(times, values["sample"], threshold, rising=False)
    if len(ends) <= frame:
        raise SystemExit(f"sampling phase {frame + 1} never ends")
    edges = sorted(waveform.crossings(times, values["clk"], threshold, True)
                   + waveform.crossings(times, values["clk"], threshold, False))
    first = max(edge for edge in edges if edge < ends[frame])
    start = edges.index(first)
    phases = edges[start:start + 11]
    if len(phases) < 11:
        raise SystemExit(f"conversion {frame + 1} is cut short")
    return phases


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    lsb = 2 * vref / 1024
    times, values = waveform.read_wrdata(os.path.join(folder, "settle.txt"), NAMES)
    fast_edges = phase_edges(times, values, 0, vdd / 2)
    slow_edges = phase_edges(times, values, 1, vdd / 2)
    half = fast_edges[1] - fast_edges[0]
    slow_half = slow_edges[1] - slow_edges[0]
    fast = [waveform.value_at(times, values["vo"], edge + 0.8 * half) for edge in fast_edges[:10]]
    sampled = [waveform.value_at(times, values["vo"], edge - 2e-9) for edge in fast_edges[1:11]]
    slow = [waveform.value_at(times, values["vo"], edge + 0.96 * slow_half) for edge in slow_edges[:10]]
    errors = [abs(error) / lsb for error in settling.settling_errors(fast, sampled, slow)]
    for index, error in enumerate(errors):
        print(f"error_p{index + 4:02d}_lsb = {error:.4f}")
    print(f"error_lsb = {max(errors):.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
