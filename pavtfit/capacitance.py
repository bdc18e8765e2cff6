from .flow import arc_key
from .measure import MeasureError, pin_capacitance


def charges(values, cell, grid, point):
    """Rise and fall charge over swing in pF of every input pin, one pair per arc and side state.

    values holds the measures of each run by arc key.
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
    return found


def written(values, cell, grid, point):
    """Rise and fall capacitance in pF of every input pin, the middle of its least and largest
    charge over swing per edge, over every arc and side state of the pin.

    A pin with arcs of both senses is then written from its reference lines (reference_line.py).
    """
    caps = {}
    for pin, pairs in charges(values, cell, grid, point).items():
        rises, falls = zip(*pairs)
        caps[pin] = ((min(rises) + max(rises)) / 2, (min(falls) + max(falls)) / 2)
    return {pin: caps[pin] for pin in cell.inputs}
