"""Writes designs/select_line12, 16 and 47 (.v and .spef): an inv_1 that drives the S pins of N mux2_1.

Run from the repository root with the project's venv: python designs/select_lines.py
The SPEF is pavtfit.paths.spef of the netlist that Yosys reads back with lib/library's
tt_025C_1v80 library, with the 2 fF of wire that every select-line case sets.
"""
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pavtfit import mapping, paths  # noqa: E402

COUNTS = {12: "twelve", 16: "sixteen", 47: "forty-seven"}
LIBRARY = ROOT / "lib" / "library" / "pavtfit_sky130hd__tt_025C_1v80.lib"
WIRE_FF = 2.0


def verilog(count):
    outputs = ", ".join(f"x{k}" for k in range(count))
    lines = [f"// An inverter drives the select pins of {COUNTS[count]} mux2_1, and the path runs to the "
             "first mux's output.",
             f"// Written by designs/select_lines.py.", "",
             f"module select_line{count} (in, a0, a1, {outputs});",
             "  input in, a0, a1;", f"  output {outputs};", "  wire sel;", "",
             "  // CELLS",
             "  // Placed by name, because abc maps a 2:1 mux to nand2_1 and inv_1 and never to mux2_1, and",
             "  // could map the driver to inv_4.",
             "  sky130_fd_sc_hd__inv_1 sel_driver (.A(in), .Y(sel));"]
    lines += [f"  sky130_fd_sc_hd__mux2_1 m{k} (.A0(a0), .A1(a1), .S(sel), .X(x{k}));" for k in range(count)]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main():
    for count in COUNTS:
        name = f"select_line{count}"
        design = paths.files(name=name)
        design["verilog"].write_text(verilog(count))
        with tempfile.TemporaryDirectory() as work:
            netlist, _ = mapping.map_design(LIBRARY, design["verilog"], name, Path(work))
        design["spef"].write_text(paths.spef(netlist, WIRE_FF))
        print(f"wrote {design['verilog']} and {design['spef']}")


if __name__ == "__main__":
    main()
