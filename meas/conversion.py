"""Codes and start-up times read from the digital outputs of a converter run."""

from meas import waveform


def conversions(times, values, threshold):
    """(input at the end of sampling, code) for each sampling window that got a code."""
    ends = waveform.crossings(times, values["sample"], threshold, rising=False)
    dones = waveform.crossings(times, values["done"], threshold, rising=True)
    bits = [values[f"code{bit}"] for bit in range(9, -1, -1)]
    found = []
    for end in ends:
        later = [done for done in dones if done > end]
        if not later or later[0] + 1e-6 > times[-1]:
            continue
        code = waveform.read_code(times, bits, later[0] + 1e-6, threshold)
        found.append((waveform.value_at(times, values["vin"], end), code, later[0]))
    return found


def starts(times, values, threshold):
    """(release to READY in us, first code minus fourth code) for each release."""
    enable = [min(a, b) for a, b in zip(values["en"], values["rstn"])]
    releases = waveform.crossings(times, enable, threshold, rising=True)
    stops = waveform.crossings(times, enable, threshold, rising=False) + [times[-1]]
    readies = waveform.crossings(times, values["ready"], threshold, rising=True)
    dones = waveform.crossings(times, values["done"], threshold, rising=True)
    bits = [values[f"code{bit}"] for bit in range(9, -1, -1)]
    found = []
    for release in releases:
        stop = min(t for t in stops if t > release)
        previous = max([t for t in stops if t < release], default=times[0])
        # READY rising while the macro is held off counts against this start.
        early = [t for t in readies if previous < t <= release]
        ready = early + [t for t in readies if release < t < stop]
        if not ready:
            raise waveform.WaveformError(f"READY never rises after the release at {release * 1e6:.3f} us")
        first = ready[0]
        later = [t for t in dones if first + 1e-6 < t < stop]
        if len(later) < 3:
            raise waveform.WaveformError(f"fewer than four codes after the release at {release * 1e6:.3f} us")
        first_code = waveform.read_code(times, bits, first + 1e-6, threshold)
        fourth_code = waveform.read_code(times, bits, later[2] + 1e-6, threshold)
        found.append(((first - release) * 1e6, first_code - fourth_code))
    return found
