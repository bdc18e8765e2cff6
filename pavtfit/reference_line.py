import numpy as np

from . import mapping, path_spice, paths, pool
from .cells import UnknownCell
from .cells import cell as find_cell
from .checks import CheckError
from .deck import capacitance_row
from .errors import FlowError
from .lookup import bilinear
from .measure import MeasureError
from .path_gate import BOUND_PCT

WIRE_FF = 1.0            # on the driven net and on the first output
STEPS = 2001             # values of c tried across the span
SPAN = (0.5, 1.5)        # times the least and the largest charge of the pin's states
FLIP = {"rise": "fall", "fall": "rise"}


class LineError(MeasureError):
    pass


# CONFIGURATION
def both_senses(cell, pin):
    return len({arc.sense for arc in cell.arcs if arc.pin == pin}) > 1


def fanout(config):
    """Instance counts of the reference lines by (cell name, pin), checked against the cells."""
    section = config.get("capacitance")
    if section is None:
        return {}
    out = {}
    for name, counts in section["fanout"].items():
        cell_name, _, pin = name.partition("/")
        try:
            cell = find_cell(cell_name)
        except UnknownCell:
            raise FlowError(f"configuration: capacitance.fanout names {cell_name}, which is not one of our cells") from None
        if not both_senses(cell, pin):
            raise FlowError(f"configuration: capacitance.fanout names {name}, which is not a pin with arcs of both senses")
        out[(cell.name, pin)] = list(counts)
    return out


def driver(config):
    cell = find_cell(config["capacitance"]["driver"])
    if len(cell.arcs) != 1 or cell.arcs[0].sense != "negative_unate" or len(cell.arcs[0].states) != 1:
        raise FlowError(f"configuration: capacitance.driver {cell.name} is not a one-arc inverting cell")
    return cell


def line_pins(config, cell):
    """The pins of a cell written from reference lines; a pin with arcs of both senses must have one."""
    counts = fanout(config)
    for pin in dict.fromkeys(arc.pin for arc in cell.arcs):
        if both_senses(cell, pin) and (cell.name, pin) not in counts:
            raise FlowError(f"configuration: {cell.name} {pin} has arcs of both senses and no capacitance.fanout entry")
    pins = [pin for (name, pin) in counts if name == cell.name]
    if pins and cell.name == driver(config).name:
        raise FlowError(f"configuration: {cell.name} drives its own reference line")
    return pins


# LINE
def netlist(cell, pin, count, driver_cell):
    """The driver into count instances of the cell, the pin of each on one net, other inputs held."""
    sides = [p for p in cell.inputs if p != pin]
    outputs = [f"x{k}" for k in range(count)]
    ports = ["in"] + [p.lower() for p in sides] + outputs
    lines = [f"module line_{cell.name}_{pin}_{count}({', '.join(ports)});"]
    lines += [f"  input {p};" for p in ["in"] + [p.lower() for p in sides]]
    lines += [f"  output {p};" for p in outputs]
    lines.append("  wire line;")
    lines.append(f"  {driver_cell.full_name} driver ( .{driver_cell.inputs[0]}(in), .{driver_cell.output}(line) );")
    for k in range(count):
        pins = [f".{pin}(line)"] + [f".{p}({p.lower()})" for p in sides] + [f".{cell.output}(x{k})"]
        lines.append(f"  {cell.full_name} c{k} ( {', '.join(pins)} );")
    lines.append("endmodule")
    return mapping.parse_netlist("\n".join(lines) + "\n", f"reference line of {cell.name} {pin}")


def setting(cell, state, cell_grid, driver_grid):
    slews, _ = driver_grid
    return {"design": f"line_{cell.name}", "input": "in", "output": "x0",
            "input_transition_ns": slews[capacitance_row(slews)], "load_pf": cell_grid[1][0],
            "wire_ff": WIRE_FF, "vector": {pin.lower(): level for pin, level in state.levels}}


def lines(project, cell):
    """(pin, count, arc, state, netlist, stages, setting, caps) of every reference line of a cell."""
    pins = line_pins(project.config, cell)
    if not pins:
        return []
    counts = fanout(project.config)
    drive = driver(project.config)
    out = []
    for pin in pins:
        for count in counts[(cell.name, pin)]:
            circuit = netlist(cell, pin, count, drive)
            for arc in [a for a in cell.arcs if a.pin == pin]:
                for state in arc.states:
                    line = setting(cell, state, project.grid(cell), project.grid(drive))
                    stages = paths.trace(circuit, line)
                    caps = {stage.output: WIRE_FF for stage in stages}
                    out.append((pin, count, arc, state, circuit, stages, line, caps))
    return out


def jobs(project, cell, point):
    return [path_spice.job(project, circuit, stages, line, caps, point, label=f"line {pin} {count} {state.tag}")
            for pin, count, arc, state, circuit, stages, line, caps in lines(project, cell)]


# RULE
def predicted(c, count, line, edge, arc, state, tables, cell_grid, driver_tables, driver_grid):
    """The line's delay in ns from the tables, with the pin at c pF, for the pin's edge."""
    wire = line["wire_ff"] * 1e-3
    slews, loads = driver_grid
    load = count * c + wire
    delay = bilinear_of(driver_tables, f"cell_{edge}", slews, loads, line["input_transition_ns"], load)
    slew = bilinear_of(driver_tables, f"{edge}_transition", slews, loads, line["input_transition_ns"], load)
    output_edge = edge if arc.sense == "positive_unate" else FLIP[edge]
    slews, loads = cell_grid
    key = f"{arc.pin}/{state.tag}"
    return delay + bilinear_of(tables[key], f"cell_{output_edge}", slews, loads, slew, line["load_pf"] + wire)


def bilinear_of(tables, name, slews, loads, slew, load):
    return bilinear(slews, loads, tables[name], slew, load, extrapolate=True)


def balance(errors, least, largest, steps=STEPS, bound_pct=BOUND_PCT):
    """The c of the least largest |error| over the states, on steps values across the span.

    An optimum at an end of the span, or one whose largest error is past the timed-path bound,
    fails, because no one written value then holds every state's line.
    """
    values = np.linspace(SPAN[0] * least, SPAN[1] * largest, steps)
    worst = []
    for c in values:
        found = np.asarray(errors(c), float)
        if found.size == 0 or not np.isfinite(found).all():
            raise LineError(f"an error of the lines at {c:.6g} pF is missing or not finite ({found.tolist()})")
        worst.append(float(np.abs(found).max()))
    k = int(np.argmin(worst))
    if k in (0, steps - 1):
        raise LineError(f"the least largest error ({100 * worst[k]:.2f}%) lies at the end of the span "
                        f"{values[0]:.6g} to {values[-1]:.6g} pF")
    if 100 * worst[k] > bound_pct:
        raise LineError(f"the least largest error over the states is {100 * worst[k]:.2f}% at "
                        f"{values[k]:.6g} pF, past the bound of {bound_pct:g}%")
    return float(values[k]), worst[k]


def direct(project, cell, point):
    """ngspice's delay in ns of every line by (pin, count, pin edge, state tag), with its arc."""
    out = {}
    for pin, count, arc, state, circuit, stages, line, caps in lines(project, cell):
        job = path_spice.job(project, circuit, stages, line, caps, point, label=f"line {pin} {count} {state.tag}")
        who = f"{cell.name} {pin} {state.tag} reference line of {count}"
        try:
            delays = path_spice.measured_delays(pool.load_result(project.runs, job), stages, line, point.vdd)
        except paths.PathError as error:
            raise LineError(f"{who}: {error}") from None
        for entry in delays.values():
            # the driver inverts, so the pin rises on the falling input
            out[(pin, count, FLIP[entry["input_edge"]], state.tag)] = (arc, state, line, entry["delay_ns"])
    return out


def balanced(project, cell, point, tables, charges):
    """Rise and fall capacitance in pF of each reference-line pin of the cell at the point."""
    pins = line_pins(project.config, cell)
    if not pins:
        return {}
    drive = driver(project.config)
    driver_tables, _ = project.measured(drive, point)
    (driver_key,) = driver_tables
    runs = direct(project, cell, point)
    out = {}
    for pin in pins:
        written = []
        for column, edge in enumerate(("rise", "fall")):
            found = [(count,) + value for (p, count, e, _), value in runs.items() if p == pin and e == edge]
            values = [pair[column] for pair in charges[pin]]

            def errors(c):
                return [predicted(c, count, line, edge, arc, state, tables, project.grid(cell),
                                  driver_tables[driver_key], project.grid(drive)) / ns - 1
                        for count, arc, state, line, ns in found]
            try:
                value, _ = balance(errors, min(values), max(values))
            except (CheckError, LineError) as error:
                raise LineError(f"{cell.name} {pin} {edge}: {error}") from None
            written.append(value)
        out[pin] = tuple(written)
    return out
