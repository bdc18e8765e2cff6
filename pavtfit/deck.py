from dataclasses import dataclass
from pathlib import Path
from string import Template

from . import kit as kitmod

DECKS = Path(__file__).parent / "decks"
START_NS = 0.1


@dataclass(frozen=True)
class Point:
    vdd: float
    temp: float

    @property
    def tag(self):
        return corner_name(self.vdd, self.temp)


def corner_name(vdd, temp, process="tt"):
    degrees = f"n{-temp:02.0f}" if temp < 0 else f"{temp:03.0f}"
    volts = f"{vdd:.3f}".rstrip("0").replace(".", "v")
    if len(volts.split("v")[1]) < 2:
        volts += "0"
    return f"{process}_{degrees}C_{volts}"


def instance_name(arc, state):
    return f"{arc.pin.lower()}_{state.tag}"


def entry_name(arc, state, i, j):
    return f"{instance_name(arc, state)}_{i}_{j}"


def ramp_ns(slew, header):
    lower = header.fraction("slew_lower_threshold_pct_rise")
    upper = header.fraction("slew_upper_threshold_pct_rise")
    return slew * header.thresholds["slew_derate_from_library"] / (upper - lower)


def input_cross_ns(edge_start, slew, header, rising):
    key = "input_threshold_pct_rise" if rising else "input_threshold_pct_fall"
    share = header.fraction(key)
    ramp = ramp_ns(slew, header)
    return edge_start + ramp * (share if rising else 1.0 - share)


def edge_times(sim):
    half = sim["half_window_ns"]
    return START_NS, START_NS + half, START_NS + 2 * half


def measures_for(name, node, output_rises_first, vdd, slew, header, sim):
    """Delay from the input's threshold crossing, transition, and the settle probe before each edge."""
    first, second, stop = edge_times(sim)
    lines = []
    edges = (("r", "rise"), ("f", "fall"))
    order = edges if output_rises_first else edges[::-1]
    for edge_index, (tag, word) in enumerate(order):
        start = first if edge_index == 0 else second
        input_rises = edge_index == 0
        cross = input_cross_ns(start, slew, header, input_rises)
        mid = header.fraction(f"output_threshold_pct_{word}") * vdd
        low = header.fraction(f"slew_lower_threshold_pct_{word}") * vdd
        high = header.fraction(f"slew_upper_threshold_pct_{word}") * vdd
        begin, end = (low, high) if word == "rise" else (high, low)
        lines.append(f"meas tran {tag}delay_{name} trig at={cross:.6f}n targ {node} val={mid:.6g} {word}=1")
        lines.append(f"meas tran {tag}slew_{name} trig {node} val={begin:.6g} {word}=1 "
                     f"targ {node} val={end:.6g} {word}=1")
        probe = (second if edge_index == 0 else stop) - 1e-3
        lines.append(f"meas tran {tag}end_{name} find {node} at={probe:.6f}n")
    return lines


def input_measures(name, node, vdd, header, sim):
    """The input's own 20% to 80% time on its rising edge."""
    low = header.fraction("slew_lower_threshold_pct_rise") * vdd
    high = header.fraction("slew_upper_threshold_pct_rise") * vdd
    return [f"meas tran islew_{name} trig {node} val={low:.6g} rise=1 targ {node} val={high:.6g} rise=1"]


def pwl_points(slew, vdd, header, sim):
    """Input rises at the first edge and falls at the second."""
    first, second, _ = edge_times(sim)
    ramp = ramp_ns(slew, header)
    return (f"0 0 {first:.6f}n 0 {first + ramp:.6f}n {vdd} "
            f"{second:.6f}n {vdd} {second + ramp:.6f}n 0")


def subckt_ports(netlist_text, cell):
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell.full_name:
            ports = words[2:]
            missing = [port for port in cell.ports() if port not in ports]
            if missing:
                raise ValueError(f".subckt {cell.full_name} has no port {', '.join(missing)}")
            extra = [port for port in ports if port not in cell.ports()]
            if extra:
                raise ValueError(f".subckt {cell.full_name} has port {', '.join(extra)}, "
                                 f"which {cell.full_name} does not have")
            return ports
    raise ValueError(f"has no .subckt {cell.full_name}")


def capacitance_row(slew_axis):
    return len(slew_axis) // 2


def port_nets(cell, ports, pin, levels, input_net, output_net):
    """Nets of an instance's ports: the switching pin, side inputs tied by level, supplies and the output."""
    pins = []
    for port in ports:
        if port == pin:
            pins.append(input_net)
        elif port in levels:
            pins.append("vpwr" if levels[port] else "0")
        elif port in ("VGND", "VNB"):
            pins.append("0")
        elif port in ("VPWR", "VPB"):
            pins.append("vpwr")
        elif port == cell.output:
            pins.append(output_net)
        else:
            raise ValueError(f"{cell.name}: port {port} has no level")
    return pins


def instance_lines(cell, ports, arc, state, pwl, load):
    name = instance_name(arc, state)
    pins = port_nets(cell, ports, arc.pin, dict(state.levels), f"a_{name}", f"y_{name}")
    lines = [f"x_{name} {' '.join(pins)} {cell.full_name}",
             f"va_{name} a_{name} 0 pwl({pwl})",
             f"cl_{name} y_{name} 0 {load:.9g}p"]
    # the source's charge is integrated on a node of its own, so that the step control
    # keeps it accurate; integ over the stored points was 5% off at 1.2 V and -40 C
    lines += [f"fq_{name} 0 q_{name} va_{name} 1",
              f"cq_{name} q_{name} 0 1p",
              f"rq_{name} q_{name} 0 1e15"]
    return lines


def render(cell, point, grid, netlist_text, header, config, pairs, sample=0, seed=None):
    """One deck of a cell at one point, one instance per (arc, state) pair and one transient per entry."""
    sim = config["simulation"]
    slew_axis, load_axis = grid
    first, second, stop = edge_times(sim)
    vdd = point.vdd
    ports = subckt_ports(netlist_text, cell)
    names = [instance_name(arc, state) for arc, state in pairs]
    if len(set(names)) != len(names):
        raise ValueError(f"{cell.name}: an (arc, state) pair is given twice")

    # one instance per pair
    instances = []
    for arc, state in pairs:
        instances += instance_lines(cell, ports, arc, state, pwl_points(slew_axis[0], vdd, header, sim),
                                    load_axis[0])

    # one transient per entry
    tran = f"tran {sim['print_step_ns']}n {stop:.6f}n 0 {sim['max_step_ns']}n"
    steps = []
    for i, slew in enumerate(slew_axis):
        pwl = pwl_points(slew, vdd, header, sim)
        for j, load in enumerate(load_axis):
            if j == 0:
                steps += [f"alter @va_{name}[pwl] = [ {pwl} ]" for name in names]
            steps += [f"alter cl_{name} = {load:.9g}p" for name in names]
            steps.append(tran)
            for arc, state in pairs:
                name = entry_name(arc, state, i, j)
                instance = instance_name(arc, state)
                steps += measures_for(name, f"v(y_{instance})",
                                      arc.sense == "positive_unate", vdd, slew, header, sim)
                # an alter that ngspice refused leaves the entry before in the circuit, so each
                # entry reads back the ramp and the load it was simulated with
                steps += input_measures(name, f"v(a_{instance})", vdd, header, sim)
                steps += [f"let cload_{name} = @cl_{instance}[capacitance]", f"print cload_{name}"]
                if j == 0 and i == capacitance_row(slew_axis):
                    for tag, at in (("q0", first - 0.05), ("q1", second - 0.05), ("q2", stop - 0.05)):
                        steps.append(f"meas tran {tag}_{name} find v(q_{instance}) at={at:.6f}n")
            # destroy all keeps memory flat and also drops this entry's plot. Without it, the
            # measures after a transient that ngspice refused read the entry before and pass.
            steps.append("destroy all")

    template = Template((DECKS / "arcs.sp").read_text())
    seed_option = f"seed={seed}" if seed is not None else ""
    return template.substitute(
        cell=cell.full_name, arcs=", ".join(f"{arc.pin} {state.tag}" for arc, state in pairs),
        vdd=f"{vdd:.4g}", temp=f"{point.temp:.4g}", sample=sample,
        mismatch=1 if seed is not None else 0, process=config.get("process", "tt"),
        models=str(kitmod.models_dir(config["kit"])), reltol=sim["reltol"], trtol=sim["trtol"],
        chgtol=sim["chgtol"], seed_option=seed_option, netlist=netlist_text.strip(),
        instances="\n".join(instances), steps="\n".join(steps))


def level_pwl(level, vdd, sim):
    """A side input held at one level, with as many points as a ramp so that alter can swap them."""
    first, second, _ = edge_times(sim)
    value = vdd if level else 0
    times = (first, first + 1e-3, second, second + 1e-3)
    return f"0 {value} " + " ".join(f"{t:.6f}n {value}" for t in times)


def render_single(cell, point, grid, netlist_text, header, config, pairs, sample=0, seed=None):
    """One deck of a cell at one point with a single instance, every pair stepped by alter.

    The switching input and the side inputs each have a source of their own, and every entry of
    every (arc, state) pair is a transient of its own on the same devices, as in a placed cell.
    """
    sim = config["simulation"]
    slew_axis, load_axis = grid
    vdd = point.vdd
    ports = subckt_ports(netlist_text, cell)
    names = [instance_name(arc, state) for arc, state in pairs]
    if len(set(names)) != len(names):
        raise ValueError(f"{cell.name}: an (arc, state) pair is given twice")
    for arc, state in pairs:
        if sorted([arc.pin] + [pin for pin, _ in state.levels]) != sorted(cell.inputs):
            raise ValueError(f"{cell.name} {arc.pin} {state.tag}: the state does not set every side input")

    # the one instance
    pins = []
    for port in ports:
        if port in cell.inputs:
            pins.append(f"in_{port.lower()}")
        elif port in ("VGND", "VNB"):
            pins.append("0")
        elif port in ("VPWR", "VPB"):
            pins.append("vpwr")
        elif port == cell.output:
            pins.append("y")
        else:
            raise ValueError(f"{cell.name}: port {port} has no level")
    instances = [f"x_cell {' '.join(pins)} {cell.full_name}"]
    instances += [f"v_{pin.lower()} in_{pin.lower()} 0 pwl({level_pwl(0, vdd, sim)})" for pin in cell.inputs]
    instances.append(f"cl y 0 {load_axis[0]:.9g}p")

    # one transient per pair and entry
    first, second, stop = edge_times(sim)
    tran = f"tran {sim['print_step_ns']}n {stop:.6f}n 0 {sim['max_step_ns']}n"
    steps = []
    for arc, state in pairs:
        levels = dict(state.levels)
        for i, slew in enumerate(slew_axis):
            for pin in cell.inputs:
                pwl = pwl_points(slew, vdd, header, sim) if pin == arc.pin else level_pwl(levels[pin], vdd, sim)
                steps.append(f"alter @v_{pin.lower()}[pwl] = [ {pwl} ]")
            for j, load in enumerate(load_axis):
                steps.append(f"alter cl = {load:.9g}p")
                steps.append(tran)
                name = entry_name(arc, state, i, j)
                steps += measures_for(name, "v(y)", arc.sense == "positive_unate", vdd, slew, header, sim)
                steps += input_measures(name, f"v(in_{arc.pin.lower()})", vdd, header, sim)
                steps += [f"let cload_{name} = @cl[capacitance]", f"print cload_{name}"]
                # a side source whose alter was refused would keep the pair before, so each
                # entry reads its side levels back at the second edge
                steps += [f"meas tran side_{pin.lower()}_{name} find v(in_{pin.lower()}) at={second:.6f}n"
                          for pin in sorted(levels)]
                steps.append("destroy all")

    template = Template((DECKS / "arcs.sp").read_text())
    seed_option = f"seed={seed}" if seed is not None else ""
    return template.substitute(
        cell=cell.full_name, arcs=", ".join(f"{arc.pin} {state.tag}" for arc, state in pairs),
        vdd=f"{vdd:.4g}", temp=f"{point.temp:.4g}", sample=sample,
        mismatch=1 if seed is not None else 0, process=config.get("process", "tt"),
        models=str(kitmod.models_dir(config["kit"])), reltol=sim["reltol"], trtol=sim["trtol"],
        chgtol=sim["chgtol"], seed_option=seed_option, netlist=netlist_text.strip(),
        instances="\n".join(instances), steps="\n".join(steps))
