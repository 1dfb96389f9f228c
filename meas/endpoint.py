"""Endpoint-fit linearity of a converter measured at a few DC inputs."""


class EndpointError(ValueError):
    pass


def ideal_codes(count=11, first=0.05, last=0.95, bits=10):
    """Codes whose centres sit at evenly spaced fractions of the input range."""
    if count < 3:
        raise EndpointError("an endpoint fit needs at least three inputs")
    full = 2 ** bits
    step = (last - first) / (count - 1)
    return [round((first + index * step) * full) for index in range(count)]


def code_centre(code, low, high, bits=10):
    """Input voltage at the centre of an ideal code."""
    return low + (code + 0.5) * (high - low) / 2 ** bits


def endpoint_errors(ideal, measured):
    """Each measured code against the line through the first and last points, in LSB."""
    if len(ideal) != len(measured):
        raise EndpointError("ideal and measured codes differ in number")
    if len(ideal) < 3:
        raise EndpointError("an endpoint fit needs at least three inputs")
    if ideal[-1] == ideal[0]:
        raise EndpointError("the end inputs are equal")
    if any(code is None for code in measured):
        raise EndpointError("a measured code is missing")
    slope = (measured[-1] - measured[0]) / (ideal[-1] - ideal[0])
    if slope <= 0:
        # A transfer that falls or stays flat has no endpoint line worth fitting,
        # so its errors are taken against the ideal codes instead.
        return [m - x for x, m in zip(ideal, measured)]
    return [m - (measured[0] + slope * (x - ideal[0])) for x, m in zip(ideal, measured)]


def endpoint_error(ideal, measured):
    """Worst absolute endpoint-fit error, in LSB."""
    return max(abs(error) for error in endpoint_errors(ideal, measured))
