import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .cells import UnknownCell
from .cells import cell as find_cell
from .flow import PACKAGE_ROOT, FlowError
from .rings import RingError, wire_caps

DESIGNS_DIR = PACKAGE_ROOT / "designs"
DESIGN = "path_chain"      # the case of the path sigma study, and of every sample without [paths]
PATH_KEYS = {"input": str, "output": str, "input_transition_ns": float, "load_pf": float, "wire_ff": float}
NAME = re.compile(r"[A-Za-z_]\w*")
FLIP = {"rise": "fall", "fall": "rise"}


class PathError(FlowError):
    pass


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: object           # the cell of cells.py
    pin: str               # the input on the path
    input: str             # net into pin
    output: str            # net the stage drives
    levels: tuple          # ((pin, level), ...) of the side inputs, from the vector
    state: object          # the side state of the arc that the levels select
    inverting: bool

    @property
    def when(self):
        """The when of the arc that case analysis selects, None where the cell writes no when arc for it."""
        return self.state.when if self.cell.has_when_arcs(self.arc) else None

    @property
    def arc(self):
        return next(a for a in self.cell.arcs if a.pin == self.pin and self.state in a.states)


# FILES
def files(folder=DESIGNS_DIR, name=DESIGN):
    """The netlist and SPEF of a design, and the case file of the same name."""
    folder = Path(folder)
    return {"verilog": folder / f"{name}.v", "vector": folder / f"{name}.toml", "spef": folder / f"{name}.spef"}


def case_files(case, folder=DESIGNS_DIR):
    """A case's settings and files; its [path] design names the netlist and SPEF it times."""
    setting = read_vector(Path(folder) / f"{case}.toml")
    return setting, dict(files(folder, setting["design"]), vector=Path(folder) / f"{case}.toml")


def cases(config):
    """The timed-path cases of a configuration, in its order."""
    names = config.get("paths", {}).get("cases", [DESIGN])
    if len(set(names)) < len(names):
        raise PathError("configuration: paths.cases names a case twice")
    return list(names)


def read_vector(path):
    """The [path] settings and the [vector] levels of the side inputs, checked."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PathError(f"{path}: {error}") from None
    unknown = sorted(set(data) - {"path", "vector"})
    if unknown:
        raise PathError(f"{path}: unknown section [{unknown[0]}]")
    section, levels = data.get("path"), data.get("vector")
    if not isinstance(section, dict) or not isinstance(levels, dict):
        raise PathError(f"{path}: needs a [path] and a [vector] section")
    unknown = sorted(set(section) - set(PATH_KEYS) - {"design"})
    if unknown:
        raise PathError(f"{path}: unknown key path.{unknown[0]}")
    design = section.get("design", path.stem)
    if not isinstance(design, str) or not NAME.fullmatch(design):
        raise PathError(f"{path}: path.design is {design!r}, not a module name")
    setting = {"design": design}
    for key, kind in PATH_KEYS.items():
        value = section.get(key)
        if value is None:
            raise PathError(f"{path}: no path.{key}")
        if kind is str:
            if not isinstance(value, str) or not value:
                raise PathError(f"{path}: path.{key} is {value!r}, not a port name")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PathError(f"{path}: path.{key} is {value!r}, not a positive number")
        setting[key] = kind(value)
    for port, level in levels.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise PathError(f"{path}: vector.{port} is {level!r}, not 0 or 1")
    if setting["input"] in levels or setting["output"] in levels:
        raise PathError(f"{path}: the vector holds the path's own input or output")
    setting["vector"] = dict(levels)
    return setting


# PATH
def cell_of(instance):
    try:
        return find_cell(instance.cell)
    except UnknownCell:
        raise PathError(f"instance {instance.name} is a {instance.cell}, which is not one of our cells") from None


def trace(netlist, setting):
    """The stages from the input port to the output port, each with the side state the vector gives it.

    Exactly one chain of instances may lead from the input to the output, and every side input of
    a stage must be a port held by the vector. A net of the chain may also drive instances off the
    path (the other loads of a select line), whose inputs are nets of the chain or held ports and
    whose outputs load nothing, so that they load the path without feeding it.
    """
    vector = setting["vector"]
    ports = set(netlist.inputs)
    for port in [setting["input"], *vector]:
        if port not in ports:
            raise PathError(f"{netlist.module} has no input {port}")
    free = sorted(ports - set(vector) - {setting["input"]})
    if free:
        raise PathError(f"the vector holds no level for input {', '.join(free)}")
    if setting["output"] not in netlist.outputs:
        raise PathError(f"{netlist.module} has no output {setting['output']}")

    loads, drivers = {}, {}
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if pin != cell_of(instance).output:
                loads.setdefault(net, []).append((instance, pin))
            else:
                drivers.setdefault(net, []).append(instance.name)
    shared = sorted(net for net, names in drivers.items() if len(names) > 1 or net in ports)
    if shared:
        raise PathError(f"net {shared[0]} has more than one driver")
    routes = chains(setting["input"], setting["output"], loads)
    if len(routes) != 1:
        raise PathError(f"{len(routes)} routes lead from {setting['input']} to {setting['output']}, "
                        f"so the path is not one chain")

    stages, net = [], setting["input"]
    for instance, pin in routes[0]:
        cell = cell_of(instance)
        levels = []
        for side in cell.inputs:
            if side == pin:
                continue
            port = instance.pins.get(side)
            if port not in vector:
                raise PathError(f"{instance.name}.{side} is on {port}, not on an input that the vector holds")
            levels.append((side, vector[port]))
        levels = tuple(sorted(levels))
        arcs = [(arc, state) for arc in cell.arcs if arc.pin == pin
                for state in arc.states if state.levels == levels]
        if len(arcs) != 1:
            held = ", ".join(f"{p} = {v}" for p, v in levels)
            raise PathError(f"{instance.name}: {cell.full_name} has no arc from {pin} with {held}, "
                            f"so the vector does not sensitize the path")
        arc, state = arcs[0]
        output = instance.pins.get(cell.output)
        stages.append(Stage(instance.name, cell, pin, net, output, levels, state, arc.sense == "negative_unate"))
        net = output
    check_branches(netlist, stages, vector, loads)
    return stages


def chains(start, end, loads):
    """Every route of (instance, pin) from net start to net end through the instances' outputs."""
    found = []

    def walk(net, route):
        if net == end:
            found.append(list(route))
            return
        for instance, pin in loads.get(net, []):
            if any(instance is passed for passed, _ in route):
                raise PathError(f"the path passes {instance.name} twice")
            route.append((instance, pin))
            walk(instance.pins.get(cell_of(instance).output), route)
            route.pop()

    walk(start, [])
    return found


def check_branches(netlist, stages, vector, loads):
    """Instances off the path may only load it: inputs on path nets or held ports, outputs loading nothing."""
    on_path = {stage.instance for stage in stages}
    path_nets = {stages[0].input} | {stage.output for stage in stages}
    for instance in netlist.instances:
        if instance.name in on_path:
            continue
        cell = cell_of(instance)
        for pin in cell.inputs:
            net = instance.pins.get(pin)
            if net not in path_nets and net not in vector:
                raise PathError(f"{instance.name} is off the path and its {pin} is on {net}, which is neither "
                                f"a net of the path nor an input that the vector holds")
        output = instance.pins.get(cell.output)
        if loads.get(output):
            raise PathError(f"{instance.name} is off the path and drives {output}, which loads "
                            f"{len(loads[output])} pins")


def output_edge(stages, input_edge):
    edge = input_edge
    for stage in stages:
        edge = FLIP[edge] if stage.inverting else edge
    return edge


def net_edges(stages, input_edge):
    """The edge of every net of the path when the input makes input_edge."""
    edges, edge = {stages[0].input: input_edge}, input_edge
    for stage in stages:
        edge = FLIP[edge] if stage.inverting else edge
        edges[stage.output] = edge
    return edges


def describe(stages):
    parts = []
    for stage in stages:
        held = "".join(str(level) for _, level in stage.levels)
        parts.append(f"{stage.cell.name} {stage.pin}" + (f" ({held})" if stage.when else ""))
    return ", ".join(parts)


# SPEF
def driven_nets(netlist):
    """Net -> (driver 'instance:pin', loads, is an output port), for every net that a cell drives."""
    nets = {}
    for instance in netlist.instances:
        cell = cell_of(instance)
        net = instance.pins.get(cell.output)
        if net in nets:
            raise PathError(f"net {net} has two drivers")
        nets[net] = (f"{instance.name}:{cell.output}", [], net in netlist.outputs)
    for instance in netlist.instances:
        cell = cell_of(instance)
        for pin, net in instance.pins.items():
            if pin != cell.output and net in nets:
                nets[net][1].append(f"{instance.name}:{pin}")
    return nets


def spef(netlist, wire_ff):
    """Every net that a cell drives with the same lumped wire capacitance at its driver."""
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{netlist.module}"', '*DATE ""', '*VENDOR "pavtfit"',
             '*PROGRAM "pavtfit paths"', '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*PORTS"]
    lines += [f"{port} I" for port in netlist.inputs] + [f"{port} O" for port in netlist.outputs]
    lines.append("")
    for net, (driver, loads, is_port) in driven_nets(netlist).items():
        ports = [net] if is_port else []
        lines += [f"*D_NET {net} {wire_ff:g}", "*CONN"]
        lines += [f"*P {port} O" for port in ports]
        lines.append(f"*I {driver} O")
        lines += [f"*I {pin} I" for pin in loads]
        # zero-ohm resistors tie every load to the driver, as in the ring SPEF, because OpenSTA
        # 3.1.0 left out the wire capacitance of a net given by *CAP alone
        lines += ["*CAP", f"1 {driver} {wire_ff:g}", "*RES"]
        lines += [f"{k} {driver} {pin} 0" for k, pin in enumerate(loads + ports, 1)]
        lines += ["*END", ""]
    return "\n".join(lines)


def checked_spef(netlist, setting, path):
    """Wire capacitance in fF by net, from the design's SPEF, which must be the one for this netlist."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} is missing")
    text = path.read_text()
    if text != spef(netlist, setting["wire_ff"]):
        raise PathError(f"{path} is not the SPEF of the netlist mapped here (its nets, pins or "
                        f"wire_ff differ), so the mapping differs from the one the design was written for")
    try:
        return wire_caps(text, str(path))
    except RingError as error:
        raise PathError(str(error)) from None


def load_design(netlist, folder=DESIGNS_DIR, case=DESIGN):
    """Settings, stages and wire capacitance of a case on the mapped netlist of its design."""
    setting, paths = case_files(case, folder)
    stages = trace(netlist, setting)
    caps = checked_spef(netlist, setting, paths["spef"])
    return setting, stages, caps


def cells_on(netlist):
    """Every cell of the mapped netlist, the branches off the path too, because their pins load it."""
    return sorted({cell_of(instance).full_name for instance in netlist.instances})
