"""Successive-approximation search of the calibration logic."""

BITS = 5
MID_CODE = 1 << (BITS - 1)


def search(above_trip):
    """Final code of the search, where above_trip(code) is the comparator's decision.

    Each trial sets the next lower bit and keeps it while the output lies below the
    trip, so the search ends at the highest code whose output is below the trip.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        decision = above_trip(trial)
        if decision not in (True, False):
            raise ValueError(f"decision at code {trial} is {decision!r}, not a boolean")
        if not decision:
            code = trial
    return code


def search_amplitude(amplitude_of_code, trip):
    """Final code for a drain amplitude against code and a trip amplitude."""
    return search(lambda code: bool(amplitude_of_code(code) > trip))
