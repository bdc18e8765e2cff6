from string import Template

import numpy as np

from . import checks, deck, kit, pool, store
from .errors import FlowError
from .liberty import TABLES

RAMPS = ("liberty", "charlib")
DIRECT_RELTOL = 1e-6
DIRECT_STEP_NS = 0.001
SETTLE_NS = 0.5
CHUNK = 12                  # disputed entries a direct deck, two ramps each


class PeerError(FlowError):
    pass


def direct_slew(slew, ramp, header):
    """The Liberty slew whose ramp is CharLib's for this index slew (its 0 to 100% time is the index)."""
    if ramp == "liberty":
        return slew
    return slew / deck.ramp_ns(1.0, header)


def direct_name(ramp, instance, i, j):
    return f"{ramp[:3]}_{instance}_{i}_{j}"


def direct_deck(project, cell, pin, point, entries, windows):
    """A deck of our own for the disputed entries of one pin: every state of its arcs, both ramps,
    a 1 ps step and a window per entry that must settle."""
    header, netlist = project.header, project.netlist(cell)
    slews, loads = project.grid(cell)
    ports = deck.subckt_ports(netlist, cell)
    states = [(arc, state) for arc in cell.arcs if arc.pin == pin for state in arc.states]
    first_sim = {"half_window_ns": windows[entries[0]]}
    instances = []
    for arc, state in states:
        name = deck.instance_name(arc, state)
        nets = deck.port_nets(cell, ports, arc.pin, dict(state.levels), f"a_{name}", f"y_{name}")
        instances += [f"x_{name} {' '.join(nets)} {cell.full_name}",
                      f"va_{name} a_{name} 0 pwl({deck.pwl_points(slews[0], point.vdd, header, first_sim)})",
                      f"cl_{name} y_{name} 0 {loads[0]:.9g}p"]
    steps = []
    for i, j in entries:
        sim = {"half_window_ns": windows[(i, j)]}
        _, _, stop = deck.edge_times(sim)
        for ramp in RAMPS:
            slew = direct_slew(slews[i], ramp, header)
            for arc, state in states:
                name = deck.instance_name(arc, state)
                steps += [f"alter @va_{name}[pwl] = [ {deck.pwl_points(slew, point.vdd, header, sim)} ]",
                          f"alter cl_{name} = {loads[j]:.9g}p"]
            steps.append(f"tran {DIRECT_STEP_NS}n {stop:.6f}n 0 {DIRECT_STEP_NS}n")
            for arc, state in states:
                instance = deck.instance_name(arc, state)
                name = direct_name(ramp, instance, i, j)
                steps += deck.measures_for(name, f"v(y_{instance})", arc.sense == "positive_unate",
                                           point.vdd, slew, header, sim)
                steps += deck.input_measures(name, f"v(a_{instance})", point.vdd, header, sim)
                steps += [f"let cload_{name} = @cl_{instance}[capacitance]", f"print cload_{name}"]
            steps.append("destroy all")
    return Template((deck.DECKS / "peer_entry.sp").read_text()).substitute(
        cell=cell.full_name, pin=pin, vdd=f"{point.vdd:.4g}", temp=f"{point.temp:.4g}",
        process=project.config.get("process", "tt"), models=str(kit.models_dir(project.config["kit"])),
        reltol=DIRECT_RELTOL, netlist=netlist.strip(), instances="\n".join(instances), steps="\n".join(steps))


def direct_values(values, project, cell, pin, point, entries):
    """Tables of each state and ramp at the entries: {(ramp, instance): {table: {(i, j): ns}}}."""
    header = project.header
    slews, loads = project.grid(cell)
    limit = project.config["simulation"]["settle_pct"] / 100.0 * point.vdd
    out = {}
    for arc in (a for a in cell.arcs if a.pin == pin):
        for state in arc.states:
            instance = deck.instance_name(arc, state)
            for ramp in RAMPS:
                own = out.setdefault((ramp, instance), {name: {} for name in TABLES})
                for i, j in entries:
                    name = direct_name(ramp, instance, i, j)
                    try:
                        got = {key: values[f"{key}_{name}"] for key in
                               ("rdelay", "rslew", "rend", "fdelay", "fslew", "fend", "islew", "cload")}
                    except KeyError as missing:
                        raise PeerError(f"{cell.name} {pin} direct run: measure {missing} missing")
                    slew = direct_slew(slews[i], ramp, header)
                    if abs(got["islew"] * 1e9 - slew) > 1e-3 * slew or abs(got["cload"] * 1e12 - loads[j]) > 1e-5 * loads[j]:
                        raise PeerError(f"{cell.name} {name}: the direct run did not apply its ramp or load")
                    if abs(got["rend"] - point.vdd) > limit or abs(got["fend"]) > limit:
                        raise PeerError(f"{cell.name} {name}: the direct run did not settle in its window")
                    derate = header.thresholds["slew_derate_from_library"]
                    own["cell_rise"][(i, j)] = got["rdelay"] * 1e9
                    own["cell_fall"][(i, j)] = got["fdelay"] * 1e9
                    own["rise_transition"][(i, j)] = got["rslew"] * 1e9 / derate
                    own["fall_transition"][(i, j)] = got["fslew"] * 1e9 / derate
    return out


def within(a, b):
    return abs(a - b) <= max(checks.BOUND_PCT / 100.0 * abs(b), checks.BOUND_PS * 1e-3)


def verdict(charlib, ours, states_liberty, states_charlib, trained):
    """Which tool the direct run finds off, and the cause, for one disputed entry.

    states_liberty and states_charlib hold the direct value of every side state with our ramp
    and with CharLib's; the arc without when carries the slowest state at each entry.
    """
    reference = max(states_liberty)
    slowest = int(np.argmax(states_liberty))
    ramped = states_charlib[slowest]
    charlib_off, ours_off = not within(charlib, reference), not within(ours, reference)
    tool = {(True, False): "CharLib", (False, True): "pavtfit", (True, True): "both",
            (False, False): "neither"}[(charlib_off, ours_off)]
    causes = []
    if charlib_off:
        ramp = [k for k, value in enumerate(states_charlib) if within(charlib, value)]
        plain = [k for k, value in enumerate(states_liberty) if within(charlib, value)]
        if ramp:
            causes.append("ramp shape" if slowest in ramp or len(states_liberty) == 1 else "ramp shape and side state")
        elif plain:
            causes.append("side state")
        else:
            causes.append("unexplained")
    if ours_off:
        causes.append("pavtfit fit" if trained else "pavtfit prediction")
    if not causes:
        causes.append("split")
    return {"reference": reference, "ramped": ramped, "tool": tool, "cause": " and ".join(causes)}


def disputed_entries(compared):
    """Entries of each pin where some table differs beyond 5% or 2 ps."""
    out = {}
    for pin, tables in compared.items():
        shares = [checks.entry_errors(t["charlib"], t["pavtfit"])[0] for t in tables.values()]
        mask = np.logical_or.reduce([share > 1.0 for share in shares])
        entries = [tuple(int(k) for k in index) for index in np.argwhere(mask)]
        if entries:
            out[pin] = entries
    return out


def windows_for(project, cell, tables, entries):
    """Half window of each entry: the ramp and five times the slowest transition of either tool."""
    slews, _ = project.grid(cell)
    out = {}
    for i, j in entries:
        transition = max(float(t[side][i, j]) for name, t in tables.items() if name.endswith("transition")
                         for side in ("charlib", "pavtfit"))
        out[(i, j)] = deck.ramp_ns(slews[i], project.header) + 5.0 * transition + SETTLE_NS
    return out


def chunks(entries, size=CHUNK):
    """The disputed entries of one pin in decks of at most size entries, so that the pool spreads them over cores."""
    return [entries[k:k + size] for k in range(0, len(entries), size)]


def judge(project, cell, point, compared, trained):
    """Direct runs of every disputed entry; gives the verdicts by pin, table and entry."""
    disputes = disputed_entries(compared)
    jobs = {}
    for pin, entries in disputes.items():
        windows = windows_for(project, cell, compared[pin], entries)
        for k, part in enumerate(chunks(entries)):
            text = direct_deck(project, cell, pin, point, part, windows)
            jobs[(pin, k)] = (part, pool.Job(f"peer {cell.name} {pin} {point.tag} {k}", text,
                                             {"cell": cell.name, "pin": pin}))
    if not jobs:
        return {}, 0
    runs = project.build / "peer" / "runs"
    pool.run_jobs([job for _, job in jobs.values()], runs, project.build / "peer" / "work",
                  workers=project.workers(), quiet=True)
    direct = {}
    for (pin, _), (part, job) in jobs.items():
        result = store.load(runs, job)
        if result is None or not result["ok"]:
            detail = "no result" if result is None else ", ".join(result["missing"][:3] + result["errors"][:2])
            raise PeerError(f"{cell.name} {pin} at {point.tag}: the direct run failed ({detail})")
        values = direct_values(result["values"], project, cell, pin, point, part)
        for key, tables in values.items():
            mine = direct.setdefault(pin, {}).setdefault(key, {name: {} for name in TABLES})
            for name, entries in tables.items():
                mine[name].update(entries)
    verdicts = {}
    for pin in disputes:
        instances = sorted({instance for _, instance in direct[pin]})
        for name, table in compared[pin].items():
            share = checks.entry_errors(table["charlib"], table["pavtfit"])[0]
            for i, j in disputes[pin]:
                if share[i, j] <= 1.0:
                    continue
                plain = [direct[pin][("liberty", k)][name][(i, j)] for k in instances]
                ramped = [direct[pin][("charlib", k)][name][(i, j)] for k in instances]
                record = verdict(float(table["charlib"][i, j]), float(table["pavtfit"][i, j]), plain, ramped, trained)
                record.update(entry=[i, j], charlib=float(table["charlib"][i, j]), pavtfit=float(table["pavtfit"][i, j]))
                verdicts.setdefault(pin, {}).setdefault(name, []).append(record)
    return verdicts, len(jobs)
