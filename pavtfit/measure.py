import math
import re

import numpy as np

from .deck import capacitance_row, edge_times, entry_name, input_cross_ns

LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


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


def expected_names(deck_text):
    return [line.split()[2] for line in deck_text.splitlines() if line.startswith("meas tran ")]


def check_run(deck_text, log_text):
    """Every measure of the deck must be printed and finite, else the run failed."""
    values = parse_log(log_text)
    missing = [name for name in expected_names(deck_text)
               if name not in values or not math.isfinite(values[name])]
    return values, missing


def entry_tables(values, cell, arc, state, point, grid, header, sim):
    """cell_rise, cell_fall, rise_transition, fall_transition in ns for one arc and state."""
    slews, loads = grid
    first, second, _ = edge_times(sim)
    derate = header.thresholds["slew_derate_from_library"]
    vdd = point.vdd
    limit = sim["settle_pct"] / 100.0 * vdd
    rises_first = arc.sense == "positive_unate"
    out = {name: np.full((len(slews), len(loads)), np.nan) for name in TABLES}
    for i, slew in enumerate(slews):
        for j, _ in enumerate(loads):
            name = entry_name(arc, state, i, j)
            try:
                rmid, rlow, rhigh, rend = (values[f"r{k}_{name}"] for k in ("mid", "low", "high", "end"))
                fmid, flow, fhigh, fend = (values[f"f{k}_{name}"] for k in ("mid", "low", "high", "end"))
            except KeyError as missing:
                raise MeasureError(f"{cell.name} {name}: measure {missing} missing")
            if rises_first:
                rise_edge, fall_edge = first, second
                rise_input, fall_input = True, False
                settled = abs(rend - vdd) <= limit and abs(fend) <= limit
            else:
                rise_edge, fall_edge = second, first
                rise_input, fall_input = False, True
                settled = abs(rend - vdd) <= limit and abs(fend) <= limit
            if not settled:
                raise MeasureError(f"{cell.name} {name}: output not settled before the next edge "
                                   f"({fend:.4g} V, {rend:.4g} V)")
            out["cell_rise"][i, j] = rmid - input_cross_ns(rise_edge, slew, header, rise_input) * 1e-9
            out["cell_fall"][i, j] = fmid - input_cross_ns(fall_edge, slew, header, fall_input) * 1e-9
            out["rise_transition"][i, j] = (rhigh - rlow) / derate
            out["fall_transition"][i, j] = (flow - fhigh) / derate
    for name in TABLES:
        out[name] *= 1e9
        if name.endswith("transition") and (out[name] <= 0).any():
            raise MeasureError(f"{cell.name} {arc.pin}: non-positive {name}")
    return out


def pin_capacitance(values, cell, arc, grid, point):
    """rise and fall capacitance in pF, charge over swing."""
    slews, _ = grid
    name = entry_name(arc, arc.states[0], capacitance_row(slews), 0)
    try:
        q0, q1, q2 = (values[f"{tag}_{name}"] for tag in ("q0", "q1", "q2"))
    except KeyError as missing:
        raise MeasureError(f"{cell.name} {arc.pin}: charge measure {missing} missing")
    # v(q) is the charge drawn from the source in pC, over a 1 pF integrator
    return abs(q1 - q0) / point.vdd, abs(q2 - q1) / point.vdd
