import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = {"sky130A": "sky130_fd_sc_hd"}

HEADER_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
UNIT_KEYS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
             "pulling_resistance_unit")


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root)


def kit_dir(kit):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}' (known: {', '.join(KITS)})")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit '{kit}' not found under {pdk_root()}")
    return path


def liberty_path(kit, corner):
    library = KITS[kit] if kit in KITS else None
    path = kit_dir(kit) / "libs.ref" / library / "lib" / f"{library}__{corner}.lib"
    if not path.is_file():
        raise KitError(f"no Liberty for corner {corner} in kit {kit}: {path}")
    return path


def lef_path(kit):
    library = KITS[kit]
    return kit_dir(kit) / "libs.ref" / library / "lef" / f"{library}.lef"


def models_dir(kit):
    return kit_dir(kit) / "libs.tech" / "combined"


@dataclass
class Header:
    thresholds: dict          # HEADER_KEYS to float
    units: dict               # time_unit etc. to the string as written
    capacitive_load_unit: tuple  # (1.0, "pf")
    voltage_names: list       # voltage_map names with their kit value
    text_source: str

    def fraction(self, key):
        return self.thresholds[key] / 100.0


def _header_text(text):
    cut = text.find("\n    cell (")
    if cut < 0:
        cut = text.find("cell (")
    return text if cut < 0 else text[:cut]


def _group(text, head):
    start = text.find(head)
    if start < 0:
        return None
    depth = 0
    for k in range(text.index("{", start), len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return text[start:k + 1]
    raise KitError(f"unbalanced braces in group {head}")


def parse_header(text, source="<text>"):
    if not re.search(r"^\s*library\s*\(", text, re.M):
        raise KitError(f"{source}: not a Liberty library (no library group)")
    header = _header_text(text)
    # only the library group may stay open where the first cell starts
    if header.count("{") - header.count("}") not in (0, 1):
        raise KitError(f"{source}: garbled header (unbalanced braces)")

    thresholds = {}
    for key in HEADER_KEYS:
        found = re.findall(rf"^\s*{key}\s*:\s*([^;]*);", header, re.M)
        if not found:
            raise KitError(f"{source}: header lacks {key}")
        try:
            thresholds[key] = float(found[0])
        except ValueError:
            raise KitError(f"{source}: {key} is not a number: {found[0]!r}")
    for key in HEADER_KEYS[:-1]:
        if not 0 < thresholds[key] < 100:
            raise KitError(f"{source}: {key} = {thresholds[key]} is not a percentage")
    if thresholds["slew_derate_from_library"] <= 0:
        raise KitError(f"{source}: slew_derate_from_library must be positive")

    units = {}
    for key in UNIT_KEYS:
        found = re.findall(rf"^\s*{key}\s*:\s*\"([^\"]*)\"\s*;", header, re.M)
        if not found:
            raise KitError(f"{source}: header lacks {key}")
        units[key] = found[0]
    if units["time_unit"] != "1ns":
        raise KitError(f"{source}: time_unit {units['time_unit']} is not 1ns")
    cap = re.findall(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)", header)
    if not cap:
        raise KitError(f"{source}: header lacks capacitive_load_unit")
    cap_unit = (float(cap[0][0]), cap[0][1].lower())
    if cap_unit != (1.0, "pf"):
        raise KitError(f"{source}: capacitive_load_unit {cap_unit} is not 1 pf")

    voltages = re.findall(r"voltage_map\s*\(\s*\"?(\w+)\"?\s*,\s*([0-9.eE+-]+)\s*\)", header)
    return Header(thresholds, units, cap_unit,
                  [(name, float(value)) for name, value in voltages], source)


def read_header(kit, corner):
    path = liberty_path(kit, corner)
    return parse_header(path.read_text(), str(path))


def cell_axes(kit, corner, full_name):
    """Slew and load axes of the kit's cell_rise table, and the input pin list."""
    text = liberty_path(kit, corner).read_text()
    group = _group(text, f'cell ("{full_name}")')
    if group is None:
        raise KitError(f"kit {kit} has no cell {full_name}")
    table = re.search(r"cell_rise\s*\(\s*\"?\w+\"?\s*\)\s*\{\s*index_1\(\"([^\"]*)\"\);\s*index_2\(\"([^\"]*)\"\);", group)
    if not table:
        raise KitError(f"{full_name}: no cell_rise table to take the axes from")
    slews = [float(x) for x in table.group(1).split(",")]
    loads = [float(x) for x in table.group(2).split(",")]
    return slews, loads


def cell_area(kit, full_name):
    text = lef_path(kit).read_text()
    macro = re.search(rf"^MACRO {full_name}\s*$(.*?)^END {full_name}", text, re.M | re.S)
    if not macro:
        raise KitError(f"LEF has no macro {full_name}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", macro.group(1))
    return round(float(size.group(1)) * float(size.group(2)), 6)
