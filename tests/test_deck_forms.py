import numpy as np
import pytest

from pavtfit import deck, kit
from pavtfit.deck import Point
from pavtfit.measure import TABLES

from conftest import case

POINT = Point(1.80, 25.0)


def row_deck(bench, point, slew, loads):
    """One slew row with an instance, source and load for each load, in a single transient."""
    sim = bench.project.config["simulation"]
    _, _, stop = deck.edge_times(sim)
    pwl = deck.pwl_points(slew, point.vdd, bench.project.header, sim)
    instances, measures = [], []
    for j, load in enumerate(loads):
        name = deck.entry_name(bench.arc, bench.state, 0, j)
        instances += [f"x_{name} a_{name} 0 0 vpwr vpwr y_{name} {bench.cell.full_name}",
                      f"va_{name} a_{name} 0 pwl({pwl})",
                      f"cl_{name} y_{name} 0 {load:.9g}p"]
        measures += deck.measures_for(name, f"v(y_{name})", False, point.vdd, slew,
                                      bench.project.header, sim)
        measures += deck.input_measures(name, f"v(a_{name})", point.vdd, bench.project.header, sim)
        measures += [f"let cload_{name} = @cl_{name}[capacitance]", f"print cload_{name}"]
    return case("row_deck.sp", vdd=point.vdd, temp=point.temp,
                models=kit.models_dir(bench.project.config["kit"]), reltol=sim["reltol"],
                trtol=sim["trtol"], chgtol=sim["chgtol"], netlist=bench.project.netlist(bench.cell).strip(),
                instances="\n".join(instances), measures="\n".join(measures),
                print_step=f"{sim['print_step_ns']}n", stop=f"{stop:.6f}n",
                max_step=f"{sim['max_step_ns']}n")


def test_inverter_ports_as_the_row_deck_wires_them(bench):
    ports = deck.subckt_ports(bench.project.netlist(bench.cell), bench.cell)
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


# STEPPED DECK AGAINST ROW RUNS
@pytest.mark.parametrize("slew_index", [0, -1])
def test_stepped_deck_matches_row_runs(bench, simulate, slew_index):
    slews, loads = bench.project.grid(bench.cell)
    row = [slews[slew_index]], loads
    stepped = simulate(bench.deck(POINT, *row))
    rows = simulate(row_deck(bench, POINT, row[0][0], loads))
    assert stepped["ok"] and rows["ok"], stepped["errors"] + rows["errors"] + rows["missing"][:5]

    stepped_tables = bench.tables(stepped["values"], POINT, *row)
    row_tables = bench.tables(rows["values"], POINT, *row)
    for table in TABLES:
        error = np.abs(stepped_tables[table] - row_tables[table])
        bound = np.maximum(5e-3 * np.abs(row_tables[table]), 0.5e-3)
        assert (error <= bound).all(), f"{table}: {error.max() * 1e3:.3f} ps off the row run"
