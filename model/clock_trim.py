from model.parameters import POSITIONS

HALF = POSITIONS // 2


def position(trim, phase_sel):
    """Place on the circular phase axis, 16 x phase_sel + trim."""
    if not 0 <= trim < HALF or int(trim) != trim:
        raise ValueError(f"trim {trim} is outside 0 to {HALF - 1}")
    if phase_sel not in (0, 1):
        raise ValueError(f"phase_sel {phase_sel} is not 0 or 1")
    return HALF * phase_sel + trim


def codes(place):
    """trim and phase_sel of a place on the axis, taken modulo 32."""
    place = int(place) % POSITIONS
    return place % HALF, place // HALF


def delay_ui(parameters, place):
    """Ring phase to sampling clock at a place on the axis, in UI."""
    return parameters.clock_trim_delay_ui[int(place) % POSITIONS]


class TrainingError(RuntimeError):
    pass


def _longest_run(passing, circular):
    passing = [bool(item) for item in passing]
    count = len(passing)
    if not any(passing):
        raise TrainingError(f"none of the {count} settings passes")
    best_start, best_length = 0, 0
    start, length = 0, 0
    for index in range(2 * count if circular else count):
        if passing[index % count] and length < count:
            if length == 0:
                start = index
            length += 1
            if length > best_length:
                best_start, best_length = start, length
        else:
            length = 0
    return best_start, best_length


def arc_midpoint(passing):
    """Middle of the longest passing arc on the circular axis, the lower of two middles.

    With every place passing the arc has no edge, and place 0 is taken.
    """
    start, length = _longest_run(passing, circular=True)
    if length == len(passing):
        return 0
    return (start + (length - 1) // 2) % len(passing)


def range_midpoint(passing):
    """Middle of the longest passing run on a linear axis such as Vref, the lower of two middles."""
    start, length = _longest_run(passing, circular=False)
    return start + (length - 1) // 2
