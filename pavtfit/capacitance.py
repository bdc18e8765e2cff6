from .flow import arc_key
from .measure import MeasureError, pin_capacitance


def written(values, cell, grid, point):
    """Rise and fall capacitance in pF of every input pin, the middle of its least and largest
    charge over swing per edge, over every arc and side state of the pin.

    values holds the measures of each run by arc key. A net that fans out to the pin then sees
    every sensitising state within half the spread of the pin's states (mux2_1 S draws 22% more
    with A0 A1 = 01 than with 10), which splits a select line's error between its two data states.
    """
    found = {}
    for arc in cell.arcs:
        for state in arc.states:
            key = arc_key(arc, state)
            if key not in values:
                raise MeasureError(f"{cell.name} {arc.pin} {state.tag}: no measures of run {key}")
            found.setdefault(arc.pin, []).append(pin_capacitance(values[key], cell, arc, state, grid, point))

    unmeasured = [pin for pin in cell.inputs if pin not in found]
    if unmeasured:
        raise MeasureError(f"{cell.name} {', '.join(unmeasured)}: no arc switches the pin")

    caps = {}
    for pin in cell.inputs:
        rises, falls = zip(*found[pin])
        caps[pin] = ((min(rises) + max(rises)) / 2, (min(falls) + max(falls)) / 2)
    return caps
