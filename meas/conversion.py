"""Codes and start-up times read from the digital outputs of a converter run."""

from meas import waveform


def conversions(times, values, threshold):
    """(input just before the end of sampling, code, time of DONE) for each sampling window that got a code.

    The input is read 0.5 us before the sampling switches open, because the pin still
    carries their switching transient at the instant itself.
    """
    ends = waveform.crossings(times, values["sample"], threshold, rising=False)
    dones = waveform.crossings(times, values["done"], threshold, rising=True)
    bits = [values[f"code{bit}"] for bit in range(9, -1, -1)]
    found = []
    for end in ends:
        later = [done for done in dones if done > end]
        if not later or later[0] + 1e-6 > times[-1]:
            continue
        code = waveform.read_code(times, bits, later[0] + 1e-6, threshold)
        found.append((waveform.value_at(times, values["vin"], end - 0.5e-6), code, later[0]))
    return found


def starts(times, values, threshold):
    """(release to READY in us, first code minus settled code) for each release.

    The settled code is the fourth code after the first release, so that start must run
    for four codes and the later ones, on the same input, only to their first.
    """
    enable = [min(a, b) for a, b in zip(values["en"], values["rstn"])]
    releases = waveform.crossings(times, enable, threshold, rising=True)
    stops = waveform.crossings(times, enable, threshold, rising=False) + [times[-1]]
    readies = waveform.crossings(times, values["ready"], threshold, rising=True)
    dones = waveform.crossings(times, values["done"], threshold, rising=True)
    bits = [values[f"code{bit}"] for bit in range(9, -1, -1)]
    firsts = []
    settled = None
    for release in releases:
        stop = min(t for t in stops if t > release)
        previous = max([t for t in stops if t < release], default=times[0])
        # READY rising while the macro is held off counts against this start.
        early = [t for t in readies if previous < t <= release]
        ready = early + [t for t in readies if release < t < stop]
        if not ready or ready[0] + 1e-6 > times[-1]:
            raise waveform.WaveformError(f"READY never rises after the release at {release * 1e6:.3f} us")
        first = ready[0]
        firsts.append((first - release, waveform.read_code(times, bits, first + 1e-6, threshold)))
        if settled is None:
            later = [t for t in dones if first + 1e-6 < t < stop]
            if len(later) < 3 or later[2] + 1e-6 > times[-1]:
                raise waveform.WaveformError(f"fewer than four codes after the release at {release * 1e6:.3f} us")
            settled = waveform.read_code(times, bits, later[2] + 1e-6, threshold)
    return [(delay * 1e6, code - settled) for delay, code in firsts]


def held_samples(times, values, threshold, guard=5e-9, least_reset=1e-6):
    """(time, VO) of the input held in P4 of every conversion, read just before P4 ends.

    P4 starts at the last clock edge before the reset switch opens and ends at the next one.
    A reset shorter than least_reset is no sampling phase (the reset lasts four phases), so
    the pulse that the phase lines can leave on it while they settle after a release is skipped.
    """
    edges = sorted(waveform.crossings(times, values["clk"], threshold, True)
                   + waveform.crossings(times, values["clk"], threshold, False))
    closings = waveform.crossings(times, values["rst"], threshold, rising=True)
    found = []
    for opening in waveform.crossings(times, values["rst"], threshold, rising=False):
        closed = [closing for closing in closings if closing < opening]
        if closed and opening - closed[-1] < least_reset:
            continue
        before = [edge for edge in edges if edge < opening]
        after = [edge for edge in edges if edge > opening]
        if not before or not after:
            continue
        end = after[0]
        found.append((end, waveform.value_at(times, values["vo"], end - guard)))
    return found


def first_sample_shifts(times, values, threshold):
    """First held input after each release minus the settled one, in volts.

    The settled sample is the fourth after the first release, as for the codes in starts().
    """
    enable = [min(a, b) for a, b in zip(values["en"], values["rstn"])]
    releases = waveform.crossings(times, enable, threshold, rising=True)
    stops = waveform.crossings(times, enable, threshold, rising=False) + [times[-1]]
    samples = held_samples(times, values, threshold)
    shifts = []
    settled = None
    for release in releases:
        stop = min(t for t in stops if t > release)
        inside = [vo for t, vo in samples if release < t < stop]
        if not inside:
            raise waveform.WaveformError(f"no conversion after the release at {release * 1e6:.3f} us")
        if settled is None:
            if len(inside) < 4:
                raise waveform.WaveformError(f"fewer than four conversions after the release at {release * 1e6:.3f} us")
            settled = inside[3]
        shifts.append(inside[0] - settled)
    if not shifts:
        raise waveform.WaveformError("no release")
    return shifts
