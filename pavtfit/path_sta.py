import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .paths import PathError, net_edges

SCRIPT = Path(__file__).with_name("sta") / "path.tcl"
# annotated wire capacitance against the SPEF. OpenSTA 3.1.0 gave a 2 fF wire as 2.000007 fF on
# the 13- and 17-pin select nets and 1.99996 fF on the 48-pin one (2e-5), and a wire dropped or
# counted twice is 100% off
WIRE_REL = 1e-4
KINDS = ("max", "min")
EDGES = ("rise", "fall")
LINE = re.compile(r"(?:wire (?P<net>\S+) (?P<cap>\S+)"
                  r"|point (?P<label>q[01]|sdf) (?P<kind>max|min) (?P<edge>rise|fall) (?P<pin>\S+) "
                  r"(?P<slew>\S+) (?P<delay>\S+) (?P<time>\S+)"
                  r"|arrival (?P<alabel>q[01]|sdf) (?P<akind>max|min) (?P<aedge>rise|fall) (?P<arrival>\S+))")


def case_words(vector):
    return " ".join(f"{port} {level}" for port, level in sorted(vector.items()))


def run_sta(library, netlist_path, top, spef, sdf, setting, wires, pocv=False, script=SCRIPT):
    """OpenSTA's output for the mapped design from one library; the SDF must be there afterwards."""
    library, netlist_path, spef = Path(library).resolve(), Path(netlist_path).resolve(), Path(spef).resolve()
    for path in (library, netlist_path, spef):
        if not path.is_file():
            raise PathError(f"{path} is missing")
    sta = shutil.which("sta")
    if sta is None:
        raise PathError("sta is not on PATH")
    sdf = Path(sdf).resolve()
    sdf.unlink(missing_ok=True)
    env = dict(os.environ, LIBERTY=str(library), NETLIST=str(netlist_path), TOP=top, SPEF=str(spef), SDF=str(sdf),
               INPUT=setting["input"], OUTPUT=setting["output"], TRANSITION_NS=repr(setting["input_transition_ns"]),
               LOAD_PF=repr(setting["load_pf"]), CASE=case_words(setting["vector"]), WIRES=" ".join(wires),
               QUANTILES="0 1" if pocv else "0")
    proc = subprocess.run([sta, "-exit", "-no_init", "-no_splash", str(script)], env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    if proc.returncode != 0:
        tail = " | ".join((proc.stdout + proc.stderr).strip().splitlines()[-3:])
        raise PathError(f"sta exited with {proc.returncode} on {library.name}: {tail}")
    if proc.stderr.strip():
        raise PathError(f"sta wrote to stderr on {library.name}: {proc.stderr.strip().splitlines()[0]}")
    if not sdf.is_file() or sdf.stat().st_size == 0:
        raise PathError(f"{sdf} was not written")
    return proc.stdout


def parse(text, pocv=False):
    """Wires, points and arrivals by (label, kind, edge), from every line path.tcl prints and nothing else.

    A warning of read_spef or read_sdf is a line that is not read, so it fails here.
    """
    found = {"wire": {}, "points": {}, "arrival": {}}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.fullmatch(line.strip())
        if not match:
            raise PathError(f"sta output line {number} is not read: '{line}'")
        try:
            if match["net"]:
                if match["net"] in found["wire"]:
                    raise PathError(f"sta output line {number} repeats wire {match['net']}")
                found["wire"][match["net"]] = _finite(match["cap"])
            elif match["label"]:
                key = (match["label"], match["kind"], match["edge"])
                points = found["points"].setdefault(key, [])
                points.append((match["pin"], *(_finite(match[name]) for name in ("slew", "delay", "time"))))
            else:
                key = (match["alabel"], match["akind"], match["aedge"])
                if key in found["arrival"]:
                    raise PathError(f"sta output line {number} repeats the arrival of {' '.join(key)}")
                found["arrival"][key] = _finite(match["arrival"])
        except ValueError:
            raise PathError(f"sta output line {number} has no number: '{line}'") from None
    labels = ["q0", "q1"] if pocv else ["q0"]
    expected = {(label, kind, edge) for label in labels for kind in KINDS for edge in EDGES}
    expected |= {("sdf", "max", edge) for edge in EDGES}
    missing = sorted(expected - set(found["arrival"]))
    if missing:
        raise PathError(f"sta printed no arrival of {' '.join(missing[0])}")
    extra = sorted(set(found["arrival"]) - expected)
    if extra:
        raise PathError(f"sta printed an arrival of {' '.join(extra[0])}, which was not asked for")
    return found


def _finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def check_wires(found, caps):
    """Every net's annotated wire capacitance must be the SPEF's."""
    if set(found["wire"]) != set(caps):
        raise PathError(f"OpenSTA gives wires {sorted(found['wire'])}, the SPEF {sorted(caps)}")
    for net, farad in found["wire"].items():
        if abs(farad - caps[net] * 1e-15) > WIRE_REL * caps[net] * 1e-15:
            raise PathError(f"{net} carries {farad * 1e15:.6g} fF in OpenSTA, {caps[net]:g} fF in the SPEF")


def stage_delays(found, stages, edge, label="q0", kind="max"):
    """Each stage's delay and output slew in ns for the path that ends in edge at the output."""
    points = found["points"].get((label, kind, edge))
    if not points:
        raise PathError(f"no path points of {label} {kind} {edge}")
    by_pin = {pin: (slew, delay, time) for pin, slew, delay, time in points}
    rows = []
    for stage in stages:
        pin = f"{stage.instance}/{stage.cell.output}"
        if pin not in by_pin:
            raise PathError(f"the {kind} path to a {edge} at the output does not pass {pin}")
        slew, delay, time = by_pin[pin]
        rows.append({"instance": stage.instance, "cell": stage.cell.full_name, "pin": stage.pin,
                     "when": stage.when, "delay_ns": delay, "slew_ns": slew, "arrival_ns": time})
    if len(by_pin) != len(stages) + 2:
        raise PathError(f"the {kind} path to a {edge} at the output has {len(by_pin)} points, not the input, "
                        f"{len(stages)} stages and the output")
    return rows


def input_edge(stages, edge):
    """The input edge that gives edge at the output."""
    return next(e for e in EDGES if net_edges(stages, e)[stages[-1].output] == edge)


def timing(found, stages, setting):
    """OpenSTA's path delay of each output edge, its stages, and the SDF read back."""
    out = {}
    for edge in EDGES:
        arrival = found["arrival"][("q0", "max", edge)]
        if arrival <= 0:
            raise PathError(f"OpenSTA gives a path delay of {arrival} ns to a {edge} at the output")
        out[edge] = {"delay_ns": arrival, "input_edge": input_edge(stages, edge),
                     "stages": stage_delays(found, stages, edge),
                     "sdf_ns": found["arrival"][("sdf", "max", edge)]}
    return out


def pocv_sigma(found, edge, start_pin=None):
    """Late and early sigma in ns of the arrival at the output, or of the part after start_pin.

    OpenSTA's text report gives each point at quantile 1 as mean plus (late) or less (early) one
    sigma, and variances add along the path, so the part after start_pin has the variance at the
    output less the variance at start_pin.
    """
    out = {}
    for kind, side in (("max", "late"), ("min", "early")):
        sign = 1.0 if kind == "max" else -1.0
        total = sign * (found["arrival"][("q1", kind, edge)] - found["arrival"][("q0", kind, edge)])
        before = 0.0
        if start_pin is not None:
            times = {label: {pin: time for pin, _, _, time in found["points"].get((label, kind, edge), [])}
                     for label in ("q0", "q1")}
            if start_pin not in times["q0"] or start_pin not in times["q1"]:
                raise PathError(f"the {kind} path to a {edge} at the output does not pass {start_pin}")
            before = sign * (times["q1"][start_pin] - times["q0"][start_pin])
        if total < 0 or before < 0 or total < before:
            raise PathError(f"OpenSTA gives a {side} sigma of {total:.6f} ns at the output and {before:.6f} ns "
                            f"before the timed part, which cannot be split")
        out[side] = math.sqrt(total * total - before * before)
    return out
