import os
import shutil
import subprocess

import numpy as np
import pytest

from pavtfit import flow
from pavtfit.deck import Point

from conftest import CASES, REPO

LIBRARY = REPO / "build" / "lib" / "pavtfit_sky130hd__tt_025C_1v80.lib"
SCRIPT = REPO / "pavtfit" / "sta" / "side_states.tcl"


def arrivals(slew, load):
    sta = shutil.which("sta")
    assert sta, "sta is not on PATH"
    assert LIBRARY.is_file(), f"{LIBRARY} is missing: the build must run first"
    env = dict(os.environ, LIBERTY=str(LIBRARY), NETLIST=str(CASES / "a21oi_b1_path.v"),
               SLEW_NS=repr(slew), LOAD_PF=repr(load))
    proc = subprocess.run([sta, "-exit", "-no_init", str(SCRIPT)], env=env, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    found = {}
    for line in proc.stdout.splitlines():
        if line.startswith("arrival "):
            _, kind, edge, value = line.split()
            found[(kind, edge)] = float(value)
    assert len(found) == 4, proc.stdout
    return found


@pytest.mark.build
def test_min_delay_takes_fastest_side_state(config):
    # b1 falling raises y: the state A1 = A2 = 0 is the fastest, A1 = 1 the slowest
    project = flow.Project(config, root=REPO)
    cell = project.cells(["a21oi_1"])[0]
    slews, loads = project.grid(cell)
    i, j = 6, 6
    tables, _ = project.predicted(cell, Point(1.80, 25.0))
    arcs = [a for a in flow.arc_tables(cell, tables) if a["pin"] == "B1"]
    by_state = {a["when"]: a["tables"] for a in arcs}
    found = arrivals(slews[i], loads[j])

    for table, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
        states = [t[table][i, j] for when, t in by_state.items() if when]
        assert max(states) > min(states)
        assert found[("min", edge)] == pytest.approx(min(states), abs=2e-6)
        assert found[("max", edge)] == pytest.approx(by_state[None][table][i, j], abs=2e-6)
    assert found[("min", "rise")] < 0.9 * found[("max", "rise")]
