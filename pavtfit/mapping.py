import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .flow import FlowError

# Yosys 0.69's default abc script for -liberty (&nf) crashed on every library we write, which hold
# no buffer, so the mapping runs the area mapper instead. The kit's own library maps with either.
ABC_SCRIPT = "+strash;amap;topo"
CELL = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', re.M)
CLASSES = re.compile(r"Library with only (\d+) cell classes cannot be used")


class MappingError(FlowError):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict      # pin -> net


@dataclass
class Netlist:
    module: str
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


def library_cells(path):
    """Names of the cells that a Liberty file holds."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"{path} is missing")
    names = CELL.findall(path.read_text())
    if not names:
        raise MappingError(f"{path} holds no cell")
    return names


# YOSYS
def script(library, design, top, out):
    # Each stage module is kept whole through synth and abc, so that abc maps it alone and cannot
    # fold the inverters of the chain into each other. Instances take the names of the nets they drive.
    return "\n".join([
        f"read_liberty -lib {library}",
        f"read_verilog {design}",
        f"synth -top {top}",
        f"abc -liberty {library} -script {ABC_SCRIPT}",
        "setattr -mod -unset keep_hierarchy",
        "flatten",
        "opt_clean -purge",
        "rename -wire -suffix _gate",
        f"write_verilog -noattr -noexpr {out}",
    ]) + "\n"


def run_yosys(library, design, top, folder):
    """The mapped Verilog that Yosys writes for design with library, in folder."""
    library, design = Path(library).resolve(), Path(design).resolve()
    for path in (library, design):
        if not path.is_file():
            raise MappingError(f"{path} is missing")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{top}.mapped.v"
    out.unlink(missing_ok=True)
    (folder / "map.ys").write_text(script(library, design, top, out))

    # abc hung where TERM was unset or dumb and TMPDIR was long
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    if env["TERM"] == "dumb":
        env["TERM"] = "xterm"
    proc = subprocess.run([yosys, "-q", "-l", str(folder / "yosys.log"), "-s", str(folder / "map.ys")],
                          capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL, cwd=folder)
    log = (folder / "yosys.log").read_text(errors="replace") if (folder / "yosys.log").is_file() else ""
    if proc.returncode != 0 or not out.is_file():
        text = log + proc.stdout + proc.stderr
        if match := CLASSES.search(text):
            raise MappingError(f"abc refuses {library.name}: it maps with no library of fewer than three "
                               f"cell classes, and this one has {match[1]}")
        errors = [line.strip() for line in text.splitlines() if "ERROR" in line or "error" in line]
        raise MappingError(f"yosys exited with {proc.returncode} on {library.name}: "
                           f"{errors[-1] if errors else 'no mapped netlist written'}")
    return out


# MAPPED NETLIST
STATEMENT = re.compile(r"^(?P<cell>\\\S+|[A-Za-z_][\w$]*)\s+(?P<name>\\\S+|[A-Za-z_][\w$]*)\s*\((?P<pins>.*)\)$", re.S)
PIN = re.compile(r"^\.(\w+)\s*\(\s*(?P<net>[^()]*?)\s*\)$")
NAME = re.compile(r"^[A-Za-z_]\w*$")


def parse_netlist(text, source):
    """One flat module as write_verilog -noattr -noexpr gives it."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise MappingError(f"{source}: {len(modules)} modules, not one flat module")
    name, _, body = modules[0]
    netlist = Netlist(name)
    for statement in (s.strip() for s in body.split(";")):
        if not statement:
            continue
        words = statement.split(None, 1)
        if words[0] in ("input", "output", "wire"):
            names = [n.strip() for n in words[1].split(",")]
            if any(not NAME.match(n) for n in names):
                raise MappingError(f"{source}: cannot read '{statement}'")
            target = {"input": netlist.inputs, "output": netlist.outputs, "wire": netlist.wires}[words[0]]
            target += [n for n in names if n not in target]
        elif words[0] == "assign":
            netlist.assigns.append(words[1])
        elif match := STATEMENT.match(statement):
            pins = {}
            for part in (p.strip() for p in match["pins"].split(",")):
                pin = PIN.match(part)
                if not pin or pin[1] in pins:
                    raise MappingError(f"{source}: instance {match['name']} has a pin that cannot be read: '{part}'")
                pins[pin[1]] = pin["net"]
            netlist.instances.append(Instance(match["cell"], match["name"], pins))
        else:
            raise MappingError(f"{source}: cannot read '{statement}'")
    return netlist


def check_mapped(netlist, cells, library_name):
    """Only cells of the library, no generic gate, no assign and no pin tied to a constant or left open."""
    problems = []
    generic = sorted({i.cell.lstrip("\\") for i in netlist.instances if i.cell.startswith(("\\$", "$"))})
    if generic:
        problems.append(f"generic gates {', '.join(generic)}")
    foreign = sorted({i.cell for i in netlist.instances if not i.cell.startswith(("\\$", "$")) and i.cell not in cells})
    if foreign:
        problems.append(f"cells {', '.join(foreign)}, which {library_name} does not hold")
    if netlist.assigns:
        problems.append(f"assign {netlist.assigns[0]}")
    loose = [f"{i.name}.{pin}" for i in netlist.instances for pin, net in i.pins.items()
             if not NAME.match(net or "")]
    if loose:
        problems.append(f"pins tied to a constant or left open ({', '.join(loose[:3])})")
    if not netlist.instances:
        problems.append("no instance")
    if problems:
        raise MappingError(f"mapped with {library_name}: " + "; ".join(problems))
    return netlist


def map_design(library, design, top, folder):
    """Map design with library and check the result; the mapped netlist and its path."""
    out = run_yosys(library, design, top, folder)
    netlist = parse_netlist(out.read_text(), str(out))
    if netlist.module != top:
        raise MappingError(f"{out}: module {netlist.module}, not {top}")
    return check_mapped(netlist, set(library_cells(library)), Path(library).name), out
