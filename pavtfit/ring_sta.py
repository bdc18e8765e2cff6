import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .rings import RingError, files

SCRIPT = Path(__file__).with_name("sta") / "ring.tcl"
SETTLED_PCT = 0.1        # the last pass may move the period by no more than this
SDF_PCT = 0.01           # the period read back from the SDF, against the period timed
WIRE_REL = 1e-5          # annotated wire capacitance against the SPEF, printed to 7 digits
LINE = re.compile(r"(?P<ring>\S+) (?:wire (?P<net>\S+) (?P<cap>\S+)|pass (?P<k>\d+) (?P<numbers>\S+(?: \S+){5})"
                  r"|sdf (?P<rise>\S+) (?P<fall>\S+))")


def run_sta(library, rings, ring_dir, sdf_dir, iterations, script=SCRIPT):
    """OpenSTA's output for these rings from one library; every SPEF and SDF must be there afterwards."""
    library = Path(library).resolve()
    if not library.is_file():
        raise RingError(f"{library} is missing")
    for ring in rings:
        for path in files(ring, ring_dir):
            if not path.is_file():
                raise RingError(f"{path} is missing")
    sta = shutil.which("sta")
    if sta is None:
        raise RingError("sta is not on PATH")
    sdf_dir = Path(sdf_dir).resolve()
    env = dict(os.environ, LIBERTY=str(library), RING_DIR=str(Path(ring_dir).resolve()),
               RINGS=" ".join(ring.name for ring in rings), SDF_DIR=str(sdf_dir), ITERATIONS=str(iterations))
    proc = subprocess.run([sta, "-exit", "-no_init", "-no_splash", str(script)], env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if proc.returncode != 0:
        tail = " | ".join((proc.stdout + proc.stderr).strip().splitlines()[-3:])
        raise RingError(f"sta exited with {proc.returncode} on {library.name}: {tail}")
    if proc.stderr.strip():
        raise RingError(f"sta wrote to stderr on {library.name}: {proc.stderr.strip().splitlines()[0]}")
    for ring in rings:
        sdf = sdf_dir / f"{ring.name}.sdf"
        if not sdf.is_file() or sdf.stat().st_size == 0:
            raise RingError(f"{sdf} was not written")
    return proc.stdout


def parse(text, rings, iterations):
    """Wire capacitance, passes and the SDF read-back of each ring, from every line that ring.tcl prints."""
    names = [ring.name for ring in rings]
    out = {name: {"wire": {}, "passes": {}, "sdf": None} for name in names}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.fullmatch(line.strip())
        if not match or match["ring"] not in out:
            raise RingError(f"sta output line {number} is not read: '{line}'")
        record = out[match["ring"]]
        try:
            if match["net"]:
                key, target, value = match["net"], record["wire"], _finite(match["cap"])
            elif match["k"]:
                key, target = int(match["k"]), record["passes"]
                value = [_finite(x) for x in match["numbers"].split()]
            else:
                key, target, value = "sdf", record, [_finite(match["rise"]), _finite(match["fall"])]
        except ValueError:
            raise RingError(f"sta output line {number} has no number: '{line}'") from None
        repeated = record["sdf"] is not None if key == "sdf" else key in target
        if repeated:
            raise RingError(f"sta output line {number} repeats {match['ring']} {key}")
        target[key] = value
    for name, record in out.items():
        if sorted(record["passes"]) != list(range(1, iterations + 1)):
            raise RingError(f"sta timed {name} in passes {sorted(record['passes'])}, not 1 to {iterations}")
        if record["sdf"] is None:
            raise RingError(f"sta printed no SDF read-back of {name}")
    return out


def _finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def period(record, caps, name):
    """OpenSTA's period in ns, the sum of the rising and falling traversals of the last pass."""
    if set(record["wire"]) != set(caps):
        raise RingError(f"{name}: OpenSTA gives wires {sorted(record['wire'])}, the SPEF {sorted(caps)}")
    for net, farad in record["wire"].items():
        if abs(farad - caps[net] * 1e-15) > WIRE_REL * caps[net] * 1e-15:
            raise RingError(f"{name}: {net} carries {farad * 1e15:.6g} fF in OpenSTA, {caps[net]:g} fF in the SPEF")
    passes = [record["passes"][k] for k in sorted(record["passes"])]
    periods = [p[2] + p[3] for p in passes]
    if any(x <= 0 for p in passes for x in p[2:]):
        raise RingError(f"{name}: a traversal or slew is not positive")
    last, before = periods[-1], periods[-2]
    if abs(last - before) > SETTLED_PCT / 100.0 * last:
        raise RingError(f"{name}: the period moved from {before:.6f} to {last:.6f} ns in the last pass, "
                        f"more than {SETTLED_PCT:g}%")
    sdf = sum(record["sdf"])
    if abs(sdf - last) > SDF_PCT / 100.0 * last:
        raise RingError(f"{name}: the SDF read back gives {sdf:.6f} ns against {last:.6f} ns")
    rise_in, fall_in, rise, fall, rise_made, fall_made = passes[-1]
    return {"period_ns": last, "rise_ns": rise, "fall_ns": fall,
            "slew_ns": {"rise": rise_in, "fall": fall_in}, "slew_made_ns": {"rise": rise_made, "fall": fall_made},
            "passes": periods, "sdf_period_ns": sdf}
