"""Residue settling of the cyclic stage against a slowly clocked copy of the same conversion."""


def settling_errors(fast, sampled, slow, first_transferred=1):
    """Error of each phase against the final value that the fast conversion itself would reach.

    fast[k] is VO 1.0 us into phase k, sampled[k] VO as the next phase starts, and slow[k]
    the settled VO of the same phase in the slow conversion. The fast and slow conversions
    part by whatever each sampling capacitor took away unsettled, and charge conservation
    at X adds that difference to every later final value: C1 keeps its charge, and the
    transferring capacitor, equal to C1, adds its sample. The sample taken in P4 is never
    transferred, because P5 transfers the input held on C2.
    """
    if not len(fast) == len(sampled) == len(slow):
        raise ValueError("the phase lists differ in length")
    errors = []
    offset = 0.0
    for phase in range(len(fast)):
        errors.append(fast[phase] - (slow[phase] + offset))
        if phase >= first_transferred:
            offset += sampled[phase] - slow[phase]
    return errors
