import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .checks import CheckError

SCRIPT = Path(__file__).with_name("sta") / "pocv.tcl"
SHIFT_PCT = 1.0
MEAN_NS = 2e-6      # two steps of the six digits printed
SIDES = {"min": "early", "max": "late"}
EDGES = ("rise", "fall")
LINE = re.compile(r"(?P<what>mean|arrival) (?P<kind>min|max) (?P<edge>rise|fall)"
                  r"(?: (?P<quantile>\S+))? (?P<value>\S+)")


def netlist(cell, pin):
    """A top module with one instance of cell, every pin on a port of its own lower-case name."""
    if pin not in cell.inputs:
        raise CheckError(f"{cell.full_name} has no input {pin}")
    inputs = [p.lower() for p in cell.inputs]
    output = cell.output.lower()
    pins = ", ".join(f".{p}({p.lower()})" for p in list(cell.inputs) + [cell.output])
    return (f"module top ({', '.join(inputs + [output])});\n"
            f"  input {', '.join(inputs)};\n"
            f"  output {output};\n"
            f"  {cell.full_name} u1 ({pins});\n"
            "endmodule\n")


def case_levels(cell, pin, levels):
    """CASE for pocv.tcl: each side input held by case analysis as its port and level."""
    words = []
    for side, level in levels:
        if side not in cell.inputs or side == pin:
            raise CheckError(f"{cell.full_name} has no side input {side} for the arc from {pin}")
        if level not in (0, 1):
            raise CheckError(f"{cell.full_name} {side} held at {level}, not 0 or 1")
        words += [side.lower(), str(level)]
    return " ".join(words)


def run_sta(library, cell, pin, slew, load, quantiles, folder, script=SCRIPT, levels=()):
    """Arrivals of the arc from pin at slew (ns) and load (pF), at quantile 0 and each of quantiles.

    levels holds (pin, 0 or 1) pairs that case analysis puts on the side inputs.
    """
    library = Path(library).resolve()
    if not library.is_file():
        raise CheckError(f"{library} is missing")
    sta = shutil.which("sta")
    if sta is None:
        raise CheckError("sta is not on PATH")
    quantiles = [0.0] + [float(q) for q in quantiles if float(q) != 0.0]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(netlist(cell, pin))
    env = dict(os.environ, LIBERTY=str(library), NETLIST=str(folder / "top.v"), FROM=pin.lower(),
               TO=cell.output.lower(), SLEW_NS=repr(float(slew)), LOAD_PF=repr(float(load)),
               QUANTILES=" ".join(repr(q) for q in quantiles), CASE=case_levels(cell, pin, levels))
    proc = subprocess.run([sta, "-exit", "-no_init", "-no_splash", str(script)], env=env,
                          capture_output=True, text=True, cwd=folder)
    (folder / "sta.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        tail = " | ".join((proc.stdout + proc.stderr).strip().splitlines()[-3:])
        raise CheckError(f"sta exited with {proc.returncode} on {library}: {tail}")
    if proc.stderr.strip():
        raise CheckError(f"sta wrote to stderr on {library}: {proc.stderr.strip().splitlines()[0]}")
    return parse(proc.stdout, quantiles)


def parse(text, quantiles):
    """Means and arrivals by (kind, edge), from every line that pocv.tcl prints, and nothing else."""
    means, arrivals = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.fullmatch(line.strip())
        if not match:
            raise CheckError(f"sta output line {number} is not read: '{line}'")
        try:
            value = float(match["value"])
            quantile = None if match["quantile"] is None else float(match["quantile"])
        except ValueError:
            raise CheckError(f"sta output line {number} has no number: '{line}'")
        if not math.isfinite(value) or (match["what"] == "mean") != (quantile is None):
            raise CheckError(f"sta output line {number} is not read: '{line}'")
        key = (match["kind"], match["edge"])
        target, name = (means, key) if quantile is None else (arrivals, key + (quantile,))
        if name in target:
            raise CheckError(f"sta output line {number} repeats {' '.join(map(str, name))}")
        target[name] = value

    out = {}
    for kind in SIDES:
        for edge in EDGES:
            if (kind, edge) not in means:
                raise CheckError(f"sta printed no mean of the {kind} path to a {edge}")
            missing = [q for q in quantiles if (kind, edge, q) not in arrivals]
            if missing:
                raise CheckError(f"sta printed no arrival of the {kind} path to a {edge} at quantile "
                                 f"{', '.join(f'{q:g}' for q in missing)}")
            out[(kind, edge)] = {"mean": means[(kind, edge)],
                                 "arrivals": {q: arrivals[(kind, edge, q)] for q in quantiles}}
    extra = set(arrivals) - {(kind, edge, q) for kind, edge in out for q in quantiles}
    if extra:
        raise CheckError(f"sta printed arrivals at quantiles not asked for: {sorted(extra)}")
    return out


def shifts(found):
    """Arrival at each quantile against the arrival at quantile 0, by side and edge, as a positive margin.

    The arrival at quantile 0 must be the mean that the path property gives.
    """
    out = {}
    for (kind, edge), record in found.items():
        nominal = record["arrivals"][0.0]
        if abs(nominal - record["mean"]) > MEAN_NS:
            raise CheckError(f"the {kind} arrival to a {edge} at quantile 0 is {nominal}, not the mean "
                             f"{record['mean']}")
        sign = 1.0 if kind == "max" else -1.0
        out[(SIDES[kind], edge)] = {q: sign * (value - nominal)
                                    for q, value in record["arrivals"].items() if q != 0.0}
    return out


def shift_check(found, expected, pct=SHIFT_PCT):
    """OpenSTA's shift against the expected K times sigma, both in ns."""
    if not (math.isfinite(found) and math.isfinite(expected)) or expected <= 0:
        raise CheckError(f"a shift of {found} ns against {expected} ns cannot be judged")
    error_pct = 100.0 * abs(found - expected) / expected
    return {"found": found, "expected": expected, "error_pct": error_pct, "passed": error_pct <= pct}
