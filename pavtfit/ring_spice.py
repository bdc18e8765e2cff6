import math
from string import Template

from . import kit as kitmod
from . import pool
from .cells import cell as find_cell
from .deck import DECKS, port_nets, subckt_ports
from .rings import OPEN_NET, RingError, nets, settings, stages, describe

# The window holds this many times the cycles that OpenSTA's period needs, so that a ring up to
# twice as slow as predicted still gives a measured error rather than too few crossings.
WINDOW_MARGIN = 2.0


def initial_levels(chain, vdd):
    """Each net at the level its driver would give, from n0 low; only the open net disagrees."""
    levels, level = {}, 0.0
    for stage in chain:
        levels[stage.input] = level
        level = vdd - level if stage.inverting else level
    return levels


def crossing_names(setting):
    first = setting["settle_cycles"] + 1
    return [f"cross_{k}" for k in range(first, first + setting["cycles"] + 1)]


def window_ns(period_ns, setting):
    """Two significant digits, rounded up, so that a small change of the period keeps the deck."""
    need = WINDOW_MARGIN * (setting["settle_cycles"] + setting["cycles"] + 1) * period_ns
    if not math.isfinite(need) or need <= 0:
        raise RingError(f"no window for a period of {period_ns} ns")
    scale = 10.0 ** (math.floor(math.log10(need)) - 1)
    return round(math.ceil(need / scale - 1e-9) * scale, 12)


def stage_lines(ring, chain, netlists):
    lines = []
    for stage in chain:
        if stage.cell.name not in netlists:
            raise RingError(f"{ring.name}: no netlist of {stage.cell.full_name}")
        ports = subckt_ports(netlists[stage.cell.name], stage.cell)
        try:
            pins = port_nets(stage.cell, ports, stage.pin, dict(stage.ties), stage.input, stage.output)
        except ValueError as error:
            raise RingError(f"{ring.name}: {error}")
        lines.append(f"x{stage.name} {' '.join(pins)} {stage.cell.full_name}")
    return lines


def measure_lines(setting, node, level):
    return [f"meas tran {name} when v({node})={level:.6g} rise={name.split('_')[1]}"
            for name in crossing_names(setting)]


def deck(ring, point, netlists, caps, window, config, header):
    """The closed ring at one point, started from an initial condition, with its crossings of n0."""
    setting, sim = settings(config), config["simulation"]
    chain = stages(ring, setting["stages"])
    if set(caps) != set(nets(chain)):
        raise RingError(f"{ring.name}: the SPEF gives nets {sorted(caps)}, the ring has {nets(chain)}")
    levels = initial_levels(chain, point.vdd)
    template = Template((DECKS / "ring.sp").read_text())
    return template.substitute(
        ring=ring.name, description=describe(ring, setting["stages"]), vdd=f"{point.vdd:.4g}",
        temp=f"{point.temp:.4g}", process=config.get("process", "tt"),
        models=str(kitmod.models_dir(config["kit"])), reltol=sim["reltol"], trtol=sim["trtol"],
        chgtol=sim["chgtol"],
        netlists="\n\n".join(netlists[name].strip() for name in sorted({s.cell.name for s in chain})),
        stages="\n".join(stage_lines(ring, chain, netlists)),
        wires="\n".join(f"cw_{net} {net} 0 {caps[net]:g}f" for net in nets(chain)),
        start=" ".join(f"v({net})={levels[net]:.6g}" for net in nets(chain)),
        tran=f"tran {sim['print_step_ns']}n {window:g}n 0 {sim['max_step_ns']}n",
        measures="\n".join(measure_lines(setting, OPEN_NET,
                                         header.fraction("output_threshold_pct_rise") * point.vdd)))


def job(project, ring, point, caps, window):
    chain = stages(ring, settings(project.config)["stages"])
    netlists = {name: project.netlist(find_cell(name)) for name in {s.cell.name for s in chain}}
    text = deck(ring, point, netlists, caps, window, project.config, project.header)
    meta = {"ring": ring.name, "vdd": point.vdd, "temp": point.temp, "window_ns": window}
    return pool.Job(f"{ring.name} {point.tag}", text, meta)


def measured_period(record, setting):
    """Mean period in ns over the counted cycles of a stored ring run; a failed run has none."""
    if record is None:
        raise RingError("no ngspice run stored")
    names = crossing_names(setting)
    values = record.get("values") or {}
    found = [name for name in names if isinstance(values.get(name), (int, float)) and math.isfinite(values[name])]
    if len(found) < len(names):
        raise RingError(f"{len(found)} of the {len(names)} rising crossings of {OPEN_NET} that "
                        f"{setting['settle_cycles']} settling and {setting['cycles']} counted cycles need, "
                        f"so no period")
    if not record["ok"]:
        raise RingError(f"ngspice reported {'; '.join(record.get('errors', [])[:2]) or 'a failure'}, so no period")
    times = [values[name] for name in names]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RingError(f"crossing times of {OPEN_NET} are not increasing, so no period")
    return (times[-1] - times[0]) / setting["cycles"] * 1e9
