import math

from conftest import case
from pavtfit import deck, kit
from pavtfit.deck import Point

POINT = Point(1.80, 25.0)
FREQUENCY = 1e6


def test_pin_capacitance_against_ac(bench, simulate):
    slews, loads = bench.kit_grid
    grid = [slews[deck.capacitance_row(slews)]], [loads[0]]
    result = simulate(bench.deck(POINT, *grid))
    assert result["ok"], result["missing"]
    rise, fall = bench.capacitance(result["values"], POINT, *grid)

    text = case("pin_ac.sp", cell=bench.cell.full_name, vdd=POINT.vdd, temp=POINT.temp,
                models=kit.models_dir(bench.project.config["kit"]),
                netlist=bench.project.netlist(bench.cell).strip(), load=loads[0], frequency=FREQUENCY)
    values = simulate(text, "pin ac")["values"]
    assert "clow" in values and "chigh" in values, "the ac deck printed no capacitance"
    ac = (values["clow"] + values["chigh"]) / 2 * 1e12

    # At 1.80 V and 25 C we measured 2.24 fF with the input at 0 and 1.91 fF at VDD (2.08 fF
    # mean), against 2.42 fF rise and fall from the deck. The deck is higher because its
    # charge also carries the Miller share of the output swing.
    for measured in (rise, fall):
        assert math.isfinite(measured)
        assert abs(measured - ac) <= 0.25 * ac, f"deck {measured * 1e3:.3f} fF, ac {ac * 1e3:.3f} fF"
