import json
import math
import os
import re
import sys
import traceback
from argparse import Namespace
from pathlib import Path

# This file runs as a script in a run folder of its own, under whichever Python has CharLib,
# so it imports nothing of pavtfit. Its own folder leaves the path, because pavtfit's
# liberty.py would stand in for the liberty-parser package that CharLib imports.
if sys.path and Path(sys.path[0]).resolve() == Path(__file__).resolve().parent:
    sys.path.pop(0)

STATUS = "status.json"
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class PeerRunError(Exception):
    pass


def measured(stdout, names):
    """The values of the named .meas lines that ngspice printed after a run."""
    lines = stdout.splitlines()
    heads = [i for i, line in enumerate(lines) if line.strip().startswith("Measurements for")]
    if not heads:
        raise PeerRunError(f"ngspice printed no measurements for {', '.join(names)}")
    values = {}
    for line in lines[heads[-1] + 1:]:
        match = MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    out = {}
    for name in names:
        text = values.get(name.lower())
        if text is None:
            raise PeerRunError(f"ngspice printed no value of {name}")
        try:
            value = float(text)
        except ValueError:
            raise PeerRunError(f"ngspice printed {name} = {text}, not a number")
        if not math.isfinite(value):
            raise PeerRunError(f"ngspice printed {name} = {text}, not a finite number")
        out[name] = value
    return out


class Measured:
    """What CharLib reads of a PySpice analysis: the values of its .meas lines by name.

    The waveforms are dropped, because CharLib keeps every result until its cell is done, and
    with them inv_4 passed 1.4 GB a third of the way through its grid. Only CharLib's plots
    read them, and they stay off.
    """

    def __init__(self, values):
        self._values = values

    def __getitem__(self, name):
        if name not in self._values:
            raise PeerRunError(f"the adapter keeps the measures only, not {name}")
        return self._values[name]


def adapt():
    """Give PyPI's PySpice the measurement results that CharLib reads as result['prop_in_out']."""
    from PySpice.Spice.NgSpice.Simulation import NgSpiceSharedCircuitSimulator

    original = NgSpiceSharedCircuitSimulator._run

    def run_with_measures(self, analysis_method, *args, **kwargs):
        names = [measure.parameters[1] for measure in self._measures]
        analysis = original(self, analysis_method, *args, **kwargs)
        if not names:
            return analysis
        values = measured(self._ngspice_shared.stdout, names)

        # PySpice loads a new circuit for every run and never removes one, and each holds the
        # whole model subset, so inv_1's grid reached 2.6 GB
        self._ngspice_shared.remove_circuit()
        return Measured(values)

    NgSpiceSharedCircuitSimulator._run = run_with_measures


def one_thread():
    """The shared ngspice must have read the folder's .spiceinit, or it starts its own threads."""
    from PySpice.Spice.NgSpice.Shared import NgSpiceShared

    shared = NgSpiceShared.new_instance()
    try:
        answer = shared.exec_command("echo $num_threads").strip()
    except Exception:
        answer = "unset"
    if answer != "1":
        raise PeerRunError(f"libngspice has num_threads {answer}, not 1: no .spiceinit in {Path.cwd()}")


def ngspice_errors():
    try:
        from PySpice.Spice.NgSpice.Shared import NgSpiceShared
        return [line.strip() for line in NgSpiceShared.new_instance().stderr.splitlines() if line.strip()]
    except Exception:
        return []


def main(folder):
    folder = Path(folder)
    status = folder / STATUS
    status.unlink(missing_ok=True)
    try:
        os.chdir(folder)
        adapt()
        one_thread()
        from charlib.characterizer.run import run_charlib
        run_charlib(Namespace(library=".", debug=False, multithreaded=False, comparewith=""))
        record = {"ok": True}
    except Exception as error:
        lines = traceback.format_exception_only(type(error), error)
        record = {"ok": False, "message": " ".join(line.strip() for line in lines),
                  "ngspice": ngspice_errors()[-5:]}
    status.write_text(json.dumps(record))
    return 0 if record["ok"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
