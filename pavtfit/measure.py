import math
import re

import numpy as np

from .deck import capacitance_row, entry_name
from .liberty import TABLES

LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


class MeasureError(Exception):
    pass


def parse_log(text):
    """Values printed by ngspice's meas, by name."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


PROBLEM = re.compile(r"^\s*(error|warning)\b|\baborted\b|timestep too small", re.I)


def expected_names(deck_text):
    names = []
    for line in deck_text.splitlines():
        if line.startswith("meas tran "):
            names.append(line.split()[2])
        elif line.startswith("print "):
            names.append(line.split()[1])
    return names


def problems(log_text):
    """Lines where ngspice reports an error, a warning or an aborted analysis."""
    return [line.strip() for line in log_text.splitlines() if PROBLEM.search(line)]


def check_run(deck_text, log_text):
    """Every measure of the deck must be printed and finite, else the run failed."""
    values = parse_log(log_text)
    missing = [name for name in expected_names(deck_text)
               if name not in values or not math.isfinite(values[name])]
    return values, missing


def entry_tables(values, cell, arc, state, point, grid, header, sim):
    """The four delay and transition tables in ns for one arc and state."""
    slews, loads = grid
    derate = header.thresholds["slew_derate_from_library"]
    vdd = point.vdd
    limit = sim["settle_pct"] / 100.0 * vdd
    out = {name: np.full((len(slews), len(loads)), np.nan) for name in TABLES}
    for i in range(len(slews)):
        for j in range(len(loads)):
            name = entry_name(arc, state, i, j)
            try:
                rise_delay, rise_slew, rise_end = (values[f"r{k}_{name}"] for k in ("delay", "slew", "end"))
                fall_delay, fall_slew, fall_end = (values[f"f{k}_{name}"] for k in ("delay", "slew", "end"))
                input_slew, load_pf = values[f"islew_{name}"] * 1e9, values[f"cload_{name}"] * 1e12
            except KeyError as missing:
                raise MeasureError(f"{cell.name} {name}: measure {missing} missing")
            if abs(input_slew - slews[i] * derate) > 1e-3 * slews[i] * derate + 1e-6:
                raise MeasureError(f"{cell.name} {name}: input slew {input_slew:.6g} ns where the "
                                   f"grid has {slews[i]:.6g} ns")
            if abs(load_pf - loads[j]) > 1e-5 * loads[j]:
                raise MeasureError(f"{cell.name} {name}: load {load_pf:.6g} pF where the grid has "
                                   f"{loads[j]:.6g} pF")
            if abs(rise_end - vdd) > limit or abs(fall_end) > limit:
                raise MeasureError(f"{cell.name} {name}: output not settled before the next edge "
                                   f"({fall_end:.4g} V, {rise_end:.4g} V)")
            out["cell_rise"][i, j] = rise_delay
            out["cell_fall"][i, j] = fall_delay
            out["rise_transition"][i, j] = rise_slew / derate
            out["fall_transition"][i, j] = fall_slew / derate
    for name in TABLES:
        out[name] *= 1e9
        if name.endswith("transition") and (out[name] <= 0).any():
            raise MeasureError(f"{cell.name} {arc.pin}: non-positive {name}")
    return out


def pin_capacitance(values, cell, arc, state, grid, point):
    """Rise and fall capacitance in pF of the switching pin in the run of one side state, charge over swing."""
    slews, _ = grid
    name = entry_name(arc, state, capacitance_row(slews), 0)
    who = f"{cell.name} {arc.pin} {state.tag}"
    try:
        q0, q1, q2 = (values[f"{tag}_{name}"] for tag in ("q0", "q1", "q2"))
    except KeyError as missing:
        raise MeasureError(f"{who}: charge measure {missing} missing")

    # v(q) is the charge drawn from the source in pC, over a 1 pF integrator
    rise, fall = abs(q1 - q0) / point.vdd, abs(q2 - q1) / point.vdd
    for edge, value in (("rise", rise), ("fall", fall)):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{who}: {edge} capacitance {value:.6g} pF from the charge measures of {name}")
    return rise, fall


def check_side_levels(values, cell, arc, state, grid, point):
    """Every entry of a single-instance deck must have seen its side inputs at their levels."""
    slews, loads = grid
    for i in range(len(slews)):
        for j in range(len(loads)):
            name = entry_name(arc, state, i, j)
            for pin, level in state.levels:
                key = f"side_{pin.lower()}_{name}"
                if key not in values:
                    raise MeasureError(f"{cell.name} {name}: measure {key} missing")
                if abs(values[key] - level * point.vdd) > 1e-3 * point.vdd:
                    raise MeasureError(f"{cell.name} {name}: side input {pin} at {values[key]:.4g} V "
                                       f"where the state has {level}")
