import math
import re
from dataclasses import dataclass
from pathlib import Path

from .cells import cell as find_cell
from .flow import PACKAGE_ROOT, FlowError

RINGS_DIR = PACKAGE_ROOT / "rings"
OPEN_NET = "n0"                    # the net where OpenSTA opens the ring
START = "start"                    # the input port that stands for the load side of the open net
LOAD = "load"                      # a copy of the first stage, so the open net carries its pin
TIES = {1: "tie_high", 0: "tie_low"}
KEYS = {"stages": int, "wire_ff": float, "settle_cycles": int, "cycles": int, "slew_iterations": int}


class RingError(FlowError):
    pass


@dataclass(frozen=True)
class Ring:
    cell: str              # the cell the ring is made of
    pin: str               # the input that each stage is driven on
    ties: tuple = ()       # ((pin, level), ...), held for the whole run
    inverter: str = None   # one stage of this cell closes a ring of a cell that does not invert

    @property
    def name(self):
        return f"ring_{self.cell}"


# The side inputs hold the slowest state, the one that the default arc carries. A ring through
# a21oi_1 B1 with A1 A2 = 00 would run 34% faster than that arc.
RINGS = {ring.cell: ring for ring in (
    Ring("inv_1", "A"),
    Ring("inv_4", "A"),
    Ring("nand2_1", "A", (("B", 1),)),
    Ring("nor2_1", "A", (("B", 0),)),
    Ring("a21oi_1", "A1", (("A2", 1), ("B1", 0))),
    Ring("mux2_1", "A0", (("A1", 1), ("S", 0)), inverter="inv_1"),
)}


@dataclass(frozen=True)
class Stage:
    name: str
    cell: object
    pin: str
    ties: tuple
    input: str
    output: str
    inverting: bool


def ring_of(cell):
    if cell.name not in RINGS:
        raise RingError(f"{cell.full_name} has no ring")
    return RINGS[cell.name]


def settings(config):
    """The [rings] section, checked."""
    section = config.get("rings")
    if not isinstance(section, dict):
        raise RingError("configuration: no [rings] section")
    unknown = sorted(set(section) - set(KEYS))
    if unknown:
        raise RingError(f"configuration: unknown key rings.{unknown[0]}")
    out = {}
    for key, kind in KEYS.items():
        value = section.get(key)
        if value is None:
            raise RingError(f"configuration: no rings.{key}")
        allowed = (int,) if kind is int else (int, float)
        if isinstance(value, bool) or not isinstance(value, allowed):
            raise RingError(f"configuration: rings.{key} is {value!r}, "
                            f"not {'a whole number' if kind is int else 'a number'}")
        out[key] = kind(value)
        if not math.isfinite(out[key]) or out[key] <= 0:
            raise RingError(f"configuration: rings.{key} must be positive")
    if out["stages"] < 11 or out["stages"] % 2 == 0:
        raise RingError(f"configuration: rings.stages is {out['stages']}, not an odd count of at least 11")
    if out["slew_iterations"] < 2:
        raise RingError("configuration: rings.slew_iterations must be at least 2, so that the last pass "
                        "shows the slew settled")
    return out


# STRUCTURE
def stages(ring, count):
    """The ring's stages in order; the output of the last is the open net."""
    cell = find_cell(ring.cell)
    arcs = [arc for arc in cell.arcs if arc.pin == ring.pin and dict(ring.ties) in
            [dict(state.levels) for state in arc.states]]
    if len(arcs) != 1:
        raise RingError(f"{ring.name}: {cell.full_name} has no single arc from {ring.pin} with "
                        f"{', '.join(f'{p} = {v}' for p, v in ring.ties) or 'no side input'}")
    chain = [(cell, ring.pin, ring.ties, arcs[0].sense == "negative_unate")] * count
    if ring.inverter:
        inverter = find_cell(ring.inverter)
        chain.append((inverter, inverter.arcs[0].pin, (), inverter.arcs[0].sense == "negative_unate"))
    if sum(inverting for *_, inverting in chain) % 2 == 0:
        raise RingError(f"{ring.name}: an even count of inverting stages latches and never oscillates")
    total = len(chain)
    return [Stage(f"s{k}", stage, pin, ties, f"n{k}", f"n{(k + 1) % total}", inverting)
            for k, (stage, pin, ties, inverting) in enumerate(chain)]


def nets(chain):
    return [stage.input for stage in chain]


def tie_ports(chain):
    levels = sorted({level for stage in chain for _, level in stage.ties}, reverse=True)
    return [TIES[level] for level in levels]


def describe(ring, count):
    ties = ", ".join(f"{pin} = {level}" for pin, level in ring.ties)
    text = f"{count} stages of {find_cell(ring.cell).full_name} through {ring.pin}"
    text += f" ({ties})" if ties else ""
    return text + (f" and one {find_cell(ring.inverter).full_name}" if ring.inverter else "")


# VERILOG
def instance_line(stage, name, input_net, output_net):
    pins = [f".{stage.pin}({input_net})"]
    pins += [f".{pin}({TIES[level]})" for pin, level in stage.ties]
    pins.append(f".{stage.cell.output}({output_net})")
    return f"  {stage.cell.full_name} {name} ({', '.join(pins)});"


def verilog(ring, count):
    """The ring opened at n0: the last stage drives n0 into a copy of the first stage."""
    chain = stages(ring, count)
    ties = tie_ports(chain)
    lines = ["// Written by pavtfit rings --netlists.",
             f"// {describe(ring, count)}, opened at {OPEN_NET} ({LOAD} stands for the pin of {chain[0].name}).",
             f"module {ring.name} ({', '.join([START, OPEN_NET] + ties)});",
             f"  input {START};", f"  output {OPEN_NET};"]
    lines += [f"  input {port};" for port in ties]
    lines.append(f"  wire {', '.join(net for net in nets(chain) if net != OPEN_NET)};")
    for stage in chain:
        lines.append(instance_line(stage, stage.name, START if stage is chain[0] else stage.input, stage.output))
    lines.append(instance_line(chain[0], LOAD, OPEN_NET, ""))
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# SPEF
def spef(ring, count, wire_ff):
    """Every ring net with the same lumped wire capacitance at its driver."""
    chain = stages(ring, count)
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{ring.name}"', '*DATE ""', '*VENDOR "pavtfit"',
             '*PROGRAM "pavtfit rings"', '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*PORTS",
             f"{START} I", f"{OPEN_NET} O"]
    lines += [f"{port} I" for port in tie_ports(chain)]
    lines.append("")
    for stage in chain:
        net = stage.output
        driver = f"{stage.name}:{stage.cell.output}"
        loads = [f"{LOAD if s is chain[0] else s.name}:{s.pin}" for s in chain if s.input == net]
        ports = [OPEN_NET] if net == OPEN_NET else []
        lines += [f"*D_NET {net} {wire_ff:g}", "*CONN"]
        lines += [f"*P {port} O" for port in ports]
        lines.append(f"*I {driver} O")
        lines += [f"*I {pin} I" for pin in loads]
        # OpenSTA 3.1.0 read a net of *CAP alone with no warning but left its wire capacitance
        # out, so zero-ohm resistors tie every load to the driver
        lines += ["*CAP", f"1 {driver} {wire_ff:g}", "*RES"]
        lines += [f"{k} {driver} {pin} 0" for k, pin in enumerate(loads + ports, 1)]
        lines += ["*END", ""]
    return "\n".join(lines)


D_NET = re.compile(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$")
CAP = re.compile(r"^(\d+)\s+(\S+)\s+(\S+)\s*$")


def wire_caps(text, source):
    """Wire capacitance in fF by net, from a SPEF in the form that spef() writes."""
    if not text.startswith('*SPEF "IEEE 1481-1998"'):
        raise RingError(f"{source}: not a SPEF file")
    if not re.search(r"^\*C_UNIT 1 FF$", text, re.M):
        raise RingError(f"{source}: capacitance is not in 1 FF")
    caps, net, section, total, summed = {}, None, None, None, 0.0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if match := D_NET.match(line):
            if net is not None:
                raise RingError(f"{source}:{number}: *D_NET {match[1]} inside *D_NET {net}")
            net, section, summed = match[1], None, 0.0
            total = _number(match[2], source, number)
        elif net is None:
            continue
        elif line in ("*CONN", "*CAP", "*RES"):
            section = line
        elif line == "*END":
            if net in caps or abs(summed - total) > 1e-9 * max(1.0, total):
                raise RingError(f"{source}:{number}: net {net} is given twice or its *CAP does not sum "
                                f"to {total:g}")
            caps[net], net = total, None
        elif section == "*CAP":
            match = CAP.match(line)
            if not match:
                raise RingError(f"{source}:{number}: cannot read '{line}'")
            summed += _number(match[3], source, number)
        elif section not in ("*CONN", "*RES") or not line:
            raise RingError(f"{source}:{number}: cannot read '{line}'")
    if net is not None:
        raise RingError(f"{source}: *D_NET {net} has no *END")
    if not caps:
        raise RingError(f"{source}: no *D_NET")
    return caps


def _number(text, source, number):
    try:
        value = float(text)
    except ValueError:
        raise RingError(f"{source}:{number}: '{text}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise RingError(f"{source}:{number}: '{text}' is not a capacitance")
    return value


# FILES
def files(ring, folder=RINGS_DIR):
    folder = Path(folder)
    return folder / f"{ring.name}.v", folder / f"{ring.name}.spef"


def expected(ring, config):
    setting = settings(config)
    return verilog(ring, setting["stages"]), spef(ring, setting["stages"], setting["wire_ff"])


def write_files(rings, config, folder=RINGS_DIR):
    Path(folder).mkdir(parents=True, exist_ok=True)
    written = []
    for ring in rings:
        for path, text in zip(files(ring, folder), expected(ring, config)):
            path.write_text(text)
            written.append(path)
    return written


def checked_files(ring, config, folder=RINGS_DIR):
    """The ring's Verilog and SPEF, which must be what the ring table and [rings] give; the SPEF's
    wire capacitance by net."""
    for path, text in zip(files(ring, folder), expected(ring, config)):
        if not path.is_file():
            raise RingError(f"{path} is missing: run pavtfit rings --netlists")
        if path.read_text() != text:
            raise RingError(f"{path} differs from the ring table and [rings]: run pavtfit rings --netlists")
    path = files(ring, folder)[1]
    return wire_caps(path.read_text(), str(path))
