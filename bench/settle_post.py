"""Residue settling error of a settle run."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import waveform  # noqa: E402

NAMES = ["clk", "sample", "vo"]


def residues(path, threshold, delay_fraction):
    """VO a given fraction of a phase after each edge from P4 to P13."""
    times, values = waveform.read_wrdata(path, NAMES)
    ends = waveform.crossings(times, values["sample"], threshold, rising=False)
    if not ends:
        raise SystemExit(f"{path}: the sampling phase never ends")
    edges = sorted(waveform.crossings(times, values["clk"], threshold, True)
                   + waveform.crossings(times, values["clk"], threshold, False))
    first = max(edge for edge in edges if edge < ends[0])
    start = edges.index(first)
    phases = edges[start:start + 11]
    if len(phases) < 11:
        raise SystemExit(f"{path}: the conversion is cut short")
    half = phases[1] - phases[0]
    return [waveform.value_at(times, values["vo"], edge + delay_fraction * half) for edge in phases[:10]]


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    lsb = 2 * vref / 1024
    # 1.0 us of the 1.25 us phase, and the last 4 % of the slow phase for the final value
    fast = residues(os.path.join(folder, "settle_fast.txt"), vdd / 2, 0.8)
    slow = residues(os.path.join(folder, "settle_slow.txt"), vdd / 2, 0.96)
    errors = [abs(a - b) / lsb for a, b in zip(fast, slow)]
    for index, error in enumerate(errors):
        print(f"error_p{index + 4:02d}_lsb = {error:.4f}")
    print(f"error_lsb = {max(errors):.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
