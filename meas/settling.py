"""Residue settling read directly from a slowly clocked conversion."""

from meas import waveform


class SettlingError(ValueError):
    pass


def phase_errors(times, vo, edges, delay=1.0e-6, guard=5e-9):
    """Error of each phase: VO at `delay` after its starting edge minus VO `guard` before the next edge.

    `edges` are the clock edges that start each phase, followed by the edge that ends the last
    one, so n phases need n + 1 edges. The clock must be slow enough that every phase settles
    fully before it ends, which makes the end of the phase its own final value.
    """
    if len(edges) < 2:
        raise SettlingError("a phase needs a starting and an ending edge")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise SettlingError("the edges are not in time order")
    if edges[0] < times[0] or edges[-1] > times[-1]:
        raise SettlingError("an edge lies outside the waveform")
    errors = []
    for start, stop in zip(edges, edges[1:]):
        if stop - guard <= start + delay:
            raise SettlingError(f"the phase at {start * 1e6:.3f} us ends before {delay * 1e6:.2f} us")
        errors.append(waveform.value_at(times, vo, start + delay) - waveform.value_at(times, vo, stop - guard))
    return errors
