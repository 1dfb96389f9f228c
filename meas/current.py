"""Supply and pin currents of a macro."""


def entering_current(pin_currents):
    """Sum of the currents that enter the macro, pin by pin.

    Each value is a pin's average current, positive into the macro. A pin whose current
    leaves the macro adds nothing, so current returned at one pin never cancels a draw
    at another.
    """
    if not pin_currents:
        raise ValueError("no pin currents")
    return sum(max(current, 0.0) for current in pin_currents.values())
