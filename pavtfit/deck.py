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


def entry_name(arc, state, i, j):
    return f"{arc.pin.lower()}_{state.tag}_{i}_{j}"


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


def measures_for(name, output_rises_first, vdd, slew, header, sim):
    """Delay from the input's threshold crossing, transition, and the settle probe before each edge."""
    first, second, stop = edge_times(sim)
    lines = []
    edges = (("r", "rise"), ("f", "fall"))
    order = edges if output_rises_first else edges[::-1]
    node = f"v(y_{name})"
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


def subckt_ports(netlist_text, cell):
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell.full_name:
            ports = words[2:]
            if sorted(ports) != sorted(cell.ports()):
                raise ValueError(f"{cell.full_name}: netlist ports {ports} differ from {cell.ports()}")
            return ports
    raise ValueError(f"no .subckt {cell.full_name} in the netlist")


def capacitance_row(slew_axis):
    return len(slew_axis) // 2


def render(cell, point, grid, netlist_text, header, config, arc, state, row, sample=0, seed=None):
    """One deck for one arc, side state and slew row of a cell at one point."""
    sim = config["simulation"]
    slew_axis, load_axis = grid
    first, second, stop = edge_times(sim)
    instances, measures = [], []
    rises_first = arc.sense == "positive_unate"
    levels = dict(state.levels)
    i, slew = row, slew_axis[row]
    ramp = ramp_ns(slew, header)
    for j, load in enumerate(load_axis):
        name = entry_name(arc, state, i, j)
        pins = []
        for port in subckt_ports(netlist_text, cell):
            if port == arc.pin:
                pins.append(f"a_{name}")
            elif port in levels:
                pins.append("vpwr" if levels[port] else "0")
            elif port in ("VGND", "VNB"):
                pins.append("0")
            elif port in ("VPWR", "VPB"):
                pins.append("vpwr")
            elif port == cell.output:
                pins.append(f"y_{name}")
            else:
                raise ValueError(f"{cell.name}: port {port} has no level")
        vdd = point.vdd
        instances.append(f"x_{name} {' '.join(pins)} {cell.full_name}")
        instances.append(f"va_{name} a_{name} 0 pwl(0 0 {first:.6f}n 0 {first + ramp:.6f}n {vdd} "
                         f"{second:.6f}n {vdd} {second + ramp:.6f}n 0)")
        instances.append(f"cl_{name} y_{name} 0 {load:.9g}p")
        measures += measures_for(name, rises_first, vdd, slew, header, sim)
        if j == 0 and i == capacitance_row(slew_axis) and state == arc.states[0]:
            # the source's charge is integrated on a node of its own, so that the step control
            # keeps it accurate; integ over the stored points was 5% off at 1.2 V and -40 C
            instances.append(f"fq_{name} 0 q_{name} va_{name} 1")
            instances.append(f"cq_{name} q_{name} 0 1p")
            instances.append(f"rq_{name} q_{name} 0 1e15")
            for tag, at in (("q0", first - 0.05), ("q1", second - 0.05), ("q2", stop - 0.05)):
                measures.append(f"meas tran {tag}_{name} find v(q_{name}) at={at:.6f}n")
    template = Template((DECKS / "arcs.sp").read_text())
    seed_option = f"seed={seed}" if seed is not None else ""
    return template.substitute(
        cell=cell.full_name, arc=f"{arc.pin} {state.tag}", row=row, vdd=f"{point.vdd:.4g}", temp=f"{point.temp:.4g}", sample=sample,
        mismatch=1 if seed is not None else 0, process=config.get("process", "tt"),
        models=str(kitmod.models_dir(config["kit"])), reltol=sim["reltol"], trtol=sim["trtol"],
        chgtol=sim["chgtol"], seed_option=seed_option, netlist=netlist_text.strip(),
        instances="\n".join(instances), measures="\n".join(measures),
        print_step=f"{sim['print_step_ns']}n", stop=f"{stop:.6f}n", max_step=f"{sim['max_step_ns']}n")
