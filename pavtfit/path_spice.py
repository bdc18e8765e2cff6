import math
from string import Template

from . import kit as kitmod
from . import pool
from .cells import cell as find_cell
from .deck import DECKS, edge_times, input_cross_ns, ramp_ns, subckt_ports
from .paths import PathError, cell_of, net_edges

SETTLE_SHARE = 0.02      # the output must be this close to its rail before the next input edge
INPUT_EDGES = ("rise", "fall")   # the ramp rises at the first edge and falls at the second


def instance_lines(netlist, netlists):
    lines = []
    for instance in netlist.instances:
        cell = cell_of(instance)
        if cell.name not in netlists:
            raise PathError(f"no netlist of {cell.full_name}")
        try:
            ports = subckt_ports(netlists[cell.name], cell)
        except ValueError as error:
            raise PathError(f"{cell.full_name}: {error}") from None
        pins = []
        for port in ports:
            if port in ("VGND", "VNB"):
                pins.append("0")
            elif port in ("VPWR", "VPB"):
                pins.append("vpwr")
            elif port in instance.pins:
                pins.append(instance.pins[port])
            else:
                raise PathError(f"{instance.name}: port {port} of {cell.full_name} is not connected")
        lines.append(f"x{instance.name} {' '.join(pins)} {cell.full_name}")
    return lines


def pwl(setting, vdd, header, sim):
    first, second, _ = edge_times(sim)
    ramp = ramp_ns(setting["input_transition_ns"], header)
    return f"0 0 {first:.6f}n 0 {first + ramp:.6f}n {vdd} {second:.6f}n {vdd} {second + ramp:.6f}n 0"


def path_nets(stages):
    return [stage.output for stage in stages]


def measure_lines(stages, setting, vdd, header, sim):
    """For each input edge, the time from the input's threshold to each path net's threshold, and the
    output's level just before the next edge."""
    first, second, stop = edge_times(sim)
    lines = []
    for k, (input_edge, start) in enumerate(zip(INPUT_EDGES, (first, second)), 1):
        cross = input_cross_ns(start, setting["input_transition_ns"], header, input_edge == "rise")
        edges = net_edges(stages, input_edge)
        for net in path_nets(stages):
            level = header.fraction(f"output_threshold_pct_{edges[net]}") * vdd
            lines.append(f"meas tran d{k}_{net} trig at={cross:.6f}n targ v({net}) val={level:.6g} {edges[net]}=1")
        probe = (second if k == 1 else stop) - 1e-3
        lines.append(f"meas tran end{k} find v({setting['output']}) at={probe:.6f}n")
    return lines


def deck(netlist, stages, setting, caps, point, netlists, config, header, sample=0, seed=None):
    """The mapped netlist at transistor level, one instance of each cell's extracted netlist a stage."""
    sim = config["simulation"]
    first, second, stop = edge_times(sim)
    missing = sorted(set(path_nets(stages)) - set(caps))
    if missing:
        raise PathError(f"the SPEF gives no wire capacitance for {', '.join(missing)}")
    used = sorted({cell_of(i).name for i in netlist.instances})
    sides = [f"v_{port} {port} 0 {point.vdd if level else 0:g}" for port, level in sorted(setting["vector"].items())]
    template = Template((DECKS / "path.sp").read_text())
    return template.substitute(
        design=netlist.module, description=f"{len(stages)} stages from {setting['input']} to {setting['output']}",
        vdd=f"{point.vdd:.4g}", temp=f"{point.temp:.4g}", sample=sample if seed is None else f"{sample}, seed {seed}",
        mismatch=1 if seed is not None else 0, process=config.get("process", "tt"),
        models=str(kitmod.models_dir(config["kit"])), reltol=sim["reltol"], trtol=sim["trtol"],
        chgtol=sim["chgtol"], seed_option=f"seed={seed}" if seed is not None else "",
        netlists="\n\n".join(netlists[name].strip() for name in used),
        instances="\n".join(instance_lines(netlist, netlists)), sides="\n".join(sides),
        input=setting["input"], pwl=pwl(setting, point.vdd, header, sim),
        wires="\n".join(f"cw_{net} {net} 0 {caps[net]:g}f" for net in sorted(caps)),
        load=f"cl_{setting['output']} {setting['output']} 0 {setting['load_pf']:.9g}p",
        tran=f"tran {sim['print_step_ns']}n {stop:.6f}n 0 {sim['max_step_ns']}n",
        measures="\n".join(measure_lines(stages, setting, point.vdd, header, sim)))


def job(project, netlist, stages, setting, caps, point, sample=0, seed=None, label="path"):
    netlists = {name: project.netlist(find_cell(name)) for name in {cell_of(i).name for i in netlist.instances}}
    text = deck(netlist, stages, setting, caps, point, netlists, project.config, project.header, sample, seed)
    meta = {"path": netlist.module, "vdd": point.vdd, "temp": point.temp, "sample": sample, "seed": seed}
    name = "nominal" if seed is None else f"seed {seed}"
    return pool.Job(f"{netlist.module} {point.tag} {label} {name}", text, meta)


def measured_delays(record, stages, setting, vdd):
    """ngspice's path delay in ns of each output edge, and the time to each path net; a failed run has none."""
    if record is None:
        raise PathError("no ngspice run stored")
    values = record.get("values") or {}
    output = setting["output"]
    if not record.get("ok"):
        why = "; ".join((record.get("missing") or [])[:2] + (record.get("errors") or [])[:2]) or "a failure"
        raise PathError(f"ngspice gave no crossing of every path net ({why}), so no delay")
    out = {}
    for k, input_edge in enumerate(INPUT_EDGES, 1):
        edge = net_edges(stages, input_edge)[output]
        times = {}
        for net in path_nets(stages):
            value = values.get(f"d{k}_{net}")
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise PathError(f"the {input_edge} at {setting['input']} gives no crossing of {net}, so no delay")
            times[net] = value * 1e9
        end = values.get(f"end{k}")
        rail = vdd if edge == "rise" else 0.0
        if not isinstance(end, (int, float)) or abs(end - rail) > SETTLE_SHARE * vdd:
            raise PathError(f"{output} is at {end} V before the next edge, not within "
                            f"{100 * SETTLE_SHARE:g}% of {rail:g} V")
        out[edge] = {"delay_ns": times[output], "input_edge": input_edge, "net_ns": times}
    return out
