import re
from pathlib import Path

import numpy as np

from .deck import corner_name, ramp_ns
from .files import replace_text

DIGITS = 7

# TABLE NAMES
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")   # in the order written
DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")
SIGMA_TYPES = ("early", "late")


def sigma_group(table):
    return f"ocv_sigma_{table}"


SIGMA_GROUPS = tuple(sigma_group(table) for table in TABLES)


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.{DIGITS}g}" if value != 0 else "0"


def index_line(name, values):
    return f'{name}("{", ".join(number(v) for v in values)}");'


def table_block(kind, template, slews, loads, values, indent):
    pad = " " * indent
    rows = [", ".join(number(v) for v in row) for row in values]
    body = (", \\\n" + pad + "    ").join(f'"{row}"' for row in rows)
    return [f"{pad}{kind} (\"{template}\") {{",
            f"{pad}  {index_line('index_1', slews)}",
            f"{pad}  {index_line('index_2', loads)}",
            f"{pad}  values({body});",
            f"{pad}}}"]


WAVEFORM_VOLTAGES = (0.0, 0.2, 0.5, 0.8, 1.0)
WAVEFORM_NOTE = ("Driver waveform: the linear ramp that the decks apply, 0 to 100% of the swing in "
                 "slew * slew_derate_from_library / (slew_upper_threshold - slew_lower_threshold).")


def driver_waveform(header, slews):
    """The decks' input ramp as a normalized_driver_waveform on our slew axis."""
    rows = [[v * ramp_ns(slew, header) for v in WAVEFORM_VOLTAGES] for slew in slews]
    body = ", \\\n      ".join(f'"{", ".join(number(t) for t in row)}"' for row in rows)
    return ['  lu_table_template ("driver_waveform_template") {',
            '    variable_1 : "input_net_transition";',
            '    variable_2 : "normalized_voltage";',
            f"    {index_line('index_1', slews)}",
            f"    {index_line('index_2', WAVEFORM_VOLTAGES)}", "  }",
            '  normalized_driver_waveform ("driver_waveform_template") {',
            '    driver_waveform_name : "ramp";',
            f"    {index_line('index_1', slews)}",
            f"    {index_line('index_2', WAVEFORM_VOLTAGES)}",
            f"    values({body});", "  }"]


def template_name(cell):
    return f"pavtfit_{cell.name}_delay"


def write_library(path, point, header, cells, comments, waveform_slews):
    """cells: list of dicts with cell, area, grid, capacitance and arcs (see predict)."""
    name = f"pavtfit_sky130hd__{corner_name(point.vdd, point.temp)}"
    corner = corner_name(point.vdd, point.temp)
    t = header.thresholds
    out = [f'library ("{name}") {{']
    out.append("  /*")
    for line in list(comments) + [WAVEFORM_NOTE]:
        out.append(f"   * {line}")
    out.append("   */")
    out += ['  technology ("cmos");', '  delay_model : "table_lookup";']
    for key, value in header.units.items():
        out.append(f'  {key} : "{value}";')
    scale, unit = header.capacitive_load_unit
    out.append(f'  capacitive_load_unit ({number(scale)}, "{unit}");')
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library"):
        out.append(f"  {key} : {number(t[key])};")
    out += ["  nom_process : 1;", f"  nom_voltage : {number(point.vdd)};",
            f"  nom_temperature : {number(point.temp)};",
            f'  operating_conditions ("{corner}") {{',
            "    process : 1;", f"    voltage : {number(point.vdd)};",
            f"    temperature : {number(point.temp)};", '    tree_type : "balanced_tree";', "  }",
            f'  default_operating_conditions : "{corner}";']
    for supply, kit_value in header.voltage_names:
        if supply in ("VPWR", "VGND", "VPB", "VNB"):
            value = 0.0 if kit_value == 0 else point.vdd
            out.append(f'  voltage_map ("{supply}", {number(value)});')
    out += driver_waveform(header, waveform_slews)
    for entry in cells:
        cell = entry["cell"]
        slews, loads = entry["grid"]
        out += [f'  lu_table_template ("{template_name(cell)}") {{',
                '    variable_1 : "input_net_transition";',
                '    variable_2 : "total_output_net_capacitance";',
                f"    {index_line('index_1', slews)}",
                f"    {index_line('index_2', loads)}", "  }"]
    for entry in cells:
        out += cell_group(entry)
    out.append("}")
    text = "\n".join(out) + "\n"
    # a failed write must leave an earlier library at path as it was
    replace_text(path, text)
    return text


def cell_group(entry):
    cell = entry["cell"]
    slews, loads = entry["grid"]
    out = [f'  cell ("{cell.full_name}") {{', f"    area : {number(entry['area'])};",
           '    driver_waveform_rise : "ramp";', '    driver_waveform_fall : "ramp";']
    for supply, kind in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"),
                         ("VPWR", "primary_power")):
        out.append(f'    pg_pin ("{supply}") {{')
        out.append(f'      pg_type : "{kind}";')
        out.append(f'      voltage_name : "{supply}";')
        if kind in ("pwell", "nwell"):
            out.append('      physical_connection : "device_layer";')
        else:
            out.append(f'      related_bias_pin : "{"VNB" if supply == "VGND" else "VPB"}";')
        out.append("    }")
    for pin in cell.inputs:
        rise, fall = entry["capacitance"][pin]
        out += [f'    pin ("{pin}") {{', '      direction : "input";',
                f"      capacitance : {number((rise + fall) / 2)};",
                f"      rise_capacitance : {number(rise)};",
                f"      fall_capacitance : {number(fall)};",
                '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";', "    }"]
    out += [f'    pin ("{cell.output}") {{', '      direction : "output";',
            f'      function : "{cell.function}";',
            '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
    for timing in entry["arcs"]:
        out.append("      timing () {")
        out.append(f'        related_pin : "{timing["pin"]}";')
        out.append(f'        timing_sense : "{timing["sense"]}";')
        if timing.get("when"):
            out.append(f'        when : "{timing["when"]}";')
            # the same condition in SDF's terms (the kit's Verilog specify blocks use this form), so
            # that OpenSTA's write_sdf puts it in COND and read_sdf gives each when arc its own delay
            out.append(f'        sdf_cond : "{timing["when"]}";')
        for kind in TABLES:
            out += table_block(kind, template_name(cell), slews, loads, timing["tables"][kind], 8)
        if timing.get("sigma"):
            out += sigma_blocks(cell, timing, slews, loads)
        out.append("      }")
    out += ["    }", "  }"]
    return out


def sigma_blocks(cell, timing, slews, loads):
    """ocv_sigma groups of one timing group, early then late, on the delay template."""
    out = []
    unknown = set(timing["sigma"]) - set(TABLES)
    unknown |= {f"{kind} {name}" for kind, pair in timing["sigma"].items() for name in pair
                if name not in SIGMA_TYPES}
    if unknown:
        raise LibertyError(f"{cell.name} {timing['key']}: no sigma table is written for "
                           f"{', '.join(sorted(unknown))}")
    for kind in TABLES:
        if kind not in timing["sigma"]:
            continue
        for sigma_type in SIGMA_TYPES:
            values = timing["sigma"][kind].get(sigma_type)
            where = f"{cell.name} {timing['key']} {kind} {sigma_type}"
            if values is None:
                raise LibertyError(f"{where}: no sigma given")
            values = np.asarray(values, dtype=float)
            if values.shape != (len(slews), len(loads)):
                raise LibertyError(f"{where}: sigma of shape {values.shape} on a grid of "
                                   f"{len(slews)} by {len(loads)}")
            if not np.isfinite(values).all() or (values < 0).any():
                raise LibertyError(f"{where}: a sigma is not finite or is negative")
            block = table_block(sigma_group(kind), template_name(cell), slews, loads, values, 8)
            block.insert(1, f'{" " * 10}sigma_type : "{sigma_type}";')
            out += block
    return out


# READER
TOKEN = re.compile(r'(?P<space>[ \t\r\n]+|\\\n|/\*.*?\*/)'
                   r'|(?P<string>"[^"\n]*")'
                   r'|(?P<number>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?![\w.]))'
                   r'|(?P<word>[A-Za-z_][\w]*)'
                   r'|(?P<mark>[(){}:;,])', re.S)


class Group:
    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.attributes = []    # (name, values, line)
        self.groups = []


def tokens(text, source):
    out, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 30].split("\n")[0]
            raise LibertyError(f"{source}:{line}: cannot read '{snippet}'")
        if match.lastgroup != "space":
            value = match.group()
            out.append((match.lastgroup, value[1:-1] if match.lastgroup == "string" else value, line))
        line += match.group().count("\n")
        position = match.end()
    return out


def parse(text, source):
    """The group tree of a Liberty file in the subset that write_library writes."""
    stream = tokens(text, source)
    position = 0

    def peek():
        return stream[position][:2] if position < len(stream) else (None, None)

    def take(kinds=(), marks=()):
        nonlocal position
        if position >= len(stream):
            raise LibertyError(f"{source}: the file ends inside a group (truncated)")
        kind, value, line = stream[position]
        if not (kind in kinds or (kind == "mark" and value in marks)):
            raise LibertyError(f"{source}:{line}: unexpected '{value}'")
        position += 1
        return value, line

    def arguments():
        values = []
        if peek() == ("mark", ")"):
            take(marks=")")
            return values
        while True:
            values.append(take(kinds=("string", "number", "word"))[0])
            if take(marks=(",", ")"))[0] == ")":
                return values

    def statement(parent):
        name, line = take(kinds=("word",))
        if take(marks=("(", ":"))[0] == ":":
            parent.attributes.append((name, [take(kinds=("string", "number", "word"))[0]], line))
            take(marks=";")
            return
        args = arguments()
        if take(marks=("{", ";"))[0] == ";":
            parent.attributes.append((name, args, line))
            return
        group = Group(name, args, line)
        parent.groups.append(group)
        while peek() != ("mark", "}"):
            statement(group)
        take(marks="}")

    if not stream:
        raise LibertyError(f"{source}: empty file")
    top = Group("file", [], 0)
    statement(top)
    if position != len(stream):
        raise LibertyError(f"{source}:{stream[position][2]}: text after the library group")
    if not top.groups or top.groups[0].kind != "library":
        raise LibertyError(f"{source}: no library group")
    return top.groups[0]


def read_table(group, source, sigma):
    """index_1, index_2 and values of one table group, with its shape checked."""
    allowed = {"index_1", "index_2", "values"} | ({"sigma_type"} if sigma else set())
    found = {}
    for name, values, line in group.attributes:
        if name not in allowed or name in found:
            raise LibertyError(f"{source}:{line}: {name} is not read in {group.kind}")
        found[name] = (values, line)
    if group.groups:
        raise LibertyError(f"{source}:{group.groups[0].line}: group {group.groups[0].kind} in {group.kind}")
    missing = allowed - set(found)
    if missing:
        raise LibertyError(f"{source}:{group.line}: {group.kind} has no {', '.join(sorted(missing))}")

    def numbers(text, line):
        try:
            row = np.array([float(x) for x in text.split(",")])
        except ValueError:
            raise LibertyError(f"{source}:{line}: '{text}' is not a list of numbers")
        if not np.isfinite(row).all():
            raise LibertyError(f"{source}:{line}: a value is not finite")
        return row

    table = {}
    for axis in ("index_1", "index_2"):
        values, line = found[axis]
        if len(values) != 1:
            raise LibertyError(f"{source}:{line}: {axis} must be one quoted list")
        table[axis] = numbers(values[0], line)
    values, line = found["values"]
    rows = [numbers(row, line) for row in values]
    shape = (len(table["index_1"]), len(table["index_2"]))
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise LibertyError(f"{source}:{line}: values of {group.kind} are not {shape[0]} by {shape[1]}")
    table["values"] = np.array(rows)
    if len(group.args) != 1:
        raise LibertyError(f"{source}:{group.line}: {group.kind} must name one template")
    table["template"] = group.args[0]
    if sigma:
        values, line = found["sigma_type"]
        if len(values) != 1:
            raise LibertyError(f"{source}:{line}: sigma_type must have one value")
        table["sigma_type"] = values[0]
    return table


def read_timing(group, source, templates):
    timing = {"related_pin": None, "timing_sense": None, "when": None, "sdf_cond": None,
              "tables": {}, "sigma": {}, "line": group.line}
    for name, values, line in group.attributes:
        if name not in ("related_pin", "timing_sense", "when", "sdf_cond") or timing[name] is not None:
            raise LibertyError(f"{source}:{line}: {name} is not read in a timing group")
        if len(values) != 1:
            raise LibertyError(f"{source}:{line}: {name} must have one value")
        timing[name] = values[0]
    for name in ("related_pin", "timing_sense"):
        if timing[name] is None:
            raise LibertyError(f"{source}:{group.line}: timing group without {name}")
    if timing["sdf_cond"] != timing["when"]:
        raise LibertyError(f"{source}:{group.line}: sdf_cond {timing['sdf_cond']} is not the "
                           f"when condition {timing['when']}")
    for child in group.groups:
        sigma = child.kind in SIGMA_GROUPS
        if child.kind not in TABLES and not sigma:
            raise LibertyError(f"{source}:{child.line}: group {child.kind} is not read in a timing group")
        table = read_table(child, source, sigma)
        if table["template"] not in templates:
            raise LibertyError(f"{source}:{child.line}: no lu_table_template {table['template']}")
        if not sigma:
            if child.kind in timing["tables"]:
                raise LibertyError(f"{source}:{child.line}: a second {child.kind}")
            timing["tables"][child.kind] = table
            continue
        sigma_type = table.pop("sigma_type")
        if sigma_type not in SIGMA_TYPES:
            raise LibertyError(f"{source}:{child.line}: sigma_type {sigma_type} is neither early nor late")
        pair = timing["sigma"].setdefault(child.kind, {})
        if sigma_type in pair:
            raise LibertyError(f"{source}:{child.line}: a second {child.kind} {sigma_type}")
        pair[sigma_type] = table
    missing = [kind for kind in TABLES if kind not in timing["tables"]]
    if missing:
        raise LibertyError(f"{source}:{group.line}: timing group without {', '.join(missing)}")
    return timing


def read_lvf(path):
    """Timing groups of every cell by cell name, with their nominal and ocv_sigma tables."""
    source = str(path)
    library = parse(Path(path).read_text(), source)
    templates = {g.args[0] for g in library.groups if g.kind == "lu_table_template" and g.args}
    cells = {}
    for cell in (g for g in library.groups if g.kind == "cell"):
        name = cell.args[0] if cell.args else None
        if not name or name in cells:
            raise LibertyError(f"{source}:{cell.line}: cell without a name or read twice")
        cells[name] = [read_timing(timing, source, templates)
                       for pin in cell.groups if pin.kind == "pin"
                       for timing in pin.groups if timing.kind == "timing"]
    if not cells:
        raise LibertyError(f"{source}: no cell")
    return cells
