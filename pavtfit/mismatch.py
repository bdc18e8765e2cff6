import ast
import functools
import math
import re
from itertools import combinations
from pathlib import Path

import numpy as np
from scipy import stats

from . import cluster, kit as kitmod, pool, records
from .cells import cell as find_cell
from .deck import Point
from .flow import FlowError, extrapolated
from .samples import Sampling

# BANDS
# With k = 3.5 and N = 50 samples, each band fails a correct wiring in under 0.1% of seed sets:
# the spread lies in sigma (1 +- k / sqrt(2 (N - 1))), 0.646 to 1.354 (chi-square, 4.5e-4 in all),
# the mean shift in 0 +- k sigma / sqrt(N) (4.7e-4) and the correlation in 0 +- k / sqrt(N), 0.495
# (Student t, 2.6e-4). At N = 50 a spread sqrt(2) too large is caught 64% of the time and one
# sqrt(2) too small 21%, while a factor of 2 either way is caught every time. The expected spread
# comes from the kit's own tt_mm section and device delvto expressions, never from the deck.
K = 3.5
NOMINAL_TOL_V = 1e-6     # mismatch-free delvto against the kit's expression with every draw at 0
REPORT = "mismatch_wiring"


class MismatchError(FlowError):
    pass


# SPICE TEXT
ASSIGN = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)")


def statements(text):
    """Statements of a SPICE file: comment lines dropped, + lines joined, ; and $ comments cut."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"(?:^|\s)\$", line.split(";")[0])[0].strip()
        if line.startswith("+"):
            if out:
                out[-1] += " " + line[1:].strip()
            continue
        if line:
            out.append(line)
    return out


def assignments(text):
    """name = value pairs of a statement, split only outside braces, brackets and quotes; names lowered."""
    depth, quoted, found, i = 0, False, [], 0
    while i < len(text):
        ch = text[i]
        if ch == "'":
            quoted = not quoted
        elif not quoted and ch in "{(":
            depth += 1
        elif not quoted and ch in "})":
            depth -= 1
        elif depth == 0 and not quoted and (i == 0 or text[i - 1].isspace()):
            match = ASSIGN.match(text, i)
            if match:
                found.append(match)
                i = match.end()
                continue
        i += 1
    return {a.group(1).lower(): text[a.end():(b.start() if b else len(text))].strip()
            for a, b in zip(found, found[1:] + [None])}


# KIT MODEL FILES
class Evaluator:
    """Values of kit parameters in one device's scope, every random call site at a draw of its own.

    draws maps a call site (parameter, column) to its standard normal value, 0 where not given.
    agauss(nom, avar, sig) is nom + avar / sig * z and gauss(nom, rvar, sig) is nom (1 + rvar / sig * z),
    as ngspice defines them.
    """
    FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "abs": abs, "log": math.log, "ln": math.log,
                 "min": min, "max": max, "pow": math.pow}

    def __init__(self, local, glob, draws=None):
        self.local, self.glob, self.draws = local, glob, draws or {}
        self.memo, self.active, self.sites = {}, set(), []

    def value(self, name):
        name = name.lower()
        if name in self.memo:
            return self.memo[name]
        if name in self.active:
            raise MismatchError(f"kit parameter {name} refers to itself")
        text = self.local.get(name, self.glob.get(name))
        if text is None:
            raise MismatchError(f"kit parameter {name} is defined in no file of the section")
        self.active.add(name)
        self.memo[name] = self.expression(text, name)
        self.active.discard(name)
        return self.memo[name]

    def expression(self, text, where):
        source = text.strip().replace("{", "(").replace("}", ")").replace("'", " ").replace("^", "**").lower()
        try:
            tree = ast.parse(source, mode="eval")
        except SyntaxError:
            raise MismatchError(f"kit expression of {where} not understood: {text}")
        return self.node(tree.body, where)

    def node(self, node, where):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.value(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self.node(node.operand, where)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp):
            a, b = self.node(node.left, where), self.node(node.right, where)
            operations = {ast.Add: lambda: a + b, ast.Sub: lambda: a - b, ast.Mult: lambda: a * b,
                          ast.Div: lambda: a / b, ast.Pow: lambda: a ** b}
            if type(node.op) in operations:
                return operations[type(node.op)]()
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            name = node.func.id
            args = [self.node(arg, where) for arg in node.args]
            if name in ("agauss", "gauss"):
                site = (where, node.col_offset)
                self.sites.append(site)
                z = self.draws.get(site, 0.0)
                nominal, variation, sigmas = args
                return nominal + variation / sigmas * z if name == "agauss" else nominal * (1 + variation / sigmas * z)
            if name in self.FUNCTIONS:
                return float(self.FUNCTIONS[name](*args))
        raise MismatchError(f"kit expression of {where}: {ast.unparse(node)} is not evaluated here")


class KitModels:
    """The statistical section of the kit: its parameters and the device subcircuits it includes."""

    def __init__(self, kit, process="tt"):
        self.root = kitmod.models_dir(kit) / "continuous"
        self.section = f"{process}_mm"
        self.globals, self.subckts, self.files = {}, {}, []
        params, includes = self._section(self.root / "sky130.lib.spice")
        self.globals.update(params)
        for path in includes:
            self._read(path)

    def _section(self, lib):
        params, includes, inside = {}, [], False
        for statement in statements(lib.read_text(errors="replace")):
            words = statement.split()
            head = words[0].lower()
            if head == ".lib" and len(words) == 2 and words[1] == self.section:
                inside = True
            elif head == ".endl" and inside:
                return params, includes
            elif inside and head == ".param":
                params.update(assignments(statement[len(words[0]):]))
            elif inside and head == ".include":
                includes.append(self.root / words[1].strip("'\""))
        raise MismatchError(f"{lib}: no section {self.section}")

    def _read(self, path):
        self.files.append(str(path))
        current = None
        for statement in statements(Path(path).read_text(errors="replace")):
            words = statement.split()
            head = words[0].lower()
            if head == ".subckt":
                current = {"name": words[1].lower(), "header": assignments(" ".join(words[2:])),
                           "params": {}, "cards": []}
            elif head == ".ends" and current is not None:
                self.subckts[current["name"]] = current
                current = None
            elif head == ".param":
                (current["params"] if current else self.globals).update(assignments(statement[len(words[0]):]))
            elif current is not None:
                current["cards"].append(statement)

    def device_card(self, model):
        sub = self.subckts.get(model.lower())
        if sub is None:
            raise MismatchError(f"no subcircuit {model} in the files of section {self.section}")
        cards = [c for c in sub["cards"] if c[0] in "mM"]
        if len(cards) != 1:
            raise MismatchError(f"{model}: {len(cards)} MOSFET cards where one is expected")
        return sub, cards[0]

    def mismatch(self, model, instance):
        """delvto of one device with every draw at 0, and the spread of its draws, in V.

        Scope as ngspice builds it for an instance: the subcircuit's header and .param defaults,
        the instance's own values (w, l, ...) over them, the section's globals under both.
        delvto is linear in each draw; the spread is the root sum of squares of the change of
        delvto for a unit draw at each call site (sw_mm_vth0 * mismatch_factor * MC_MM_SWITCH /
        sqrt(l w mult), times the geometry factors where the kit multiplies the draw by them).
        """
        sub, card = self.device_card(model)
        local = dict(sub["header"])
        local.update(sub["params"])
        local.update({name.lower(): str(value) for name, value in instance.items()})
        delvto = assignments(card).get("delvto")
        if delvto is None:
            raise MismatchError(f"{model}: no delvto on its MOSFET card")

        def at(draws):
            evaluator = Evaluator(local, self.globals, draws)
            return evaluator.expression(delvto, "delvto"), evaluator.sites

        nominal, sites = at({})
        terms = {}
        for site in sites:
            up = at({site: 1.0})[0] - nominal
            down = nominal - at({site: -1.0})[0]
            if abs(up - down) > 1e-9 * max(abs(up), abs(down)) + 1e-15:
                raise MismatchError(f"{model}: delvto is not linear in the draw at {site}")
            terms[f"{site[0]}@{site[1]}"] = up
        return {"nominal_v": nominal, "sigma_v": math.sqrt(sum(t * t for t in terms.values())),
                "terms_v": terms, "card": card.split()[0]}


@functools.lru_cache(maxsize=4)
def kit_models(kit, process="tt", root=None):
    """Parsed once per kit, process and PDK root."""
    return KitModels(kit, process)


# DECKS
def cell_devices(netlist_text, cell, deck_text, models):
    """Every device of every cell instance of a deck: its ngspice path, readout vector and geometry."""
    body, inside = [], False
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell.full_name
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "xX":
            body.append(words)
    instances = []
    for line in deck_text.split("\n.control\n")[0].splitlines():
        words = [w for w in line.split() if "=" not in w]
        if words and words[0].lower().startswith("x") and words[-1] == cell.full_name:
            instances.append(words[0].lower())
    if not instances:
        raise MismatchError(f"{cell.name}: no instance of {cell.full_name} in the sample deck")
    devices = []
    for instance in instances:
        for words in body:
            plain = [w for w in words if "=" not in w]
            model = plain[-1]
            if not model.startswith("sky130_fd_pr__"):
                continue
            params = assignments(" ".join(words[1:]))
            card = models.device_card(model)[1].split()[0].lower()
            name = f"{instance}.{words[0]}"
            devices.append({"name": name, "model": model, "instance": instance, "device": words[0],
                            "params": {key: params[key] for key in params},
                            "path": f"m.{instance}.{words[0].lower()}.{card}",
                            "vector": re.sub(r"\W", "_", f"dvt_{instance}_{words[0]}".lower())})
    if not devices:
        raise MismatchError(f"{cell.name}: no sky130_fd_pr device in the netlist")
    return devices


def readout_deck(sample_deck, devices):
    """The sample deck with its .control block replaced by an operating point and the delvto readout."""
    if sample_deck.count("\n.control\n") != 1 or sample_deck.count("\n.endc\n") != 1:
        raise MismatchError("the sample deck does not hold exactly one .control block")
    start = sample_deck.index("\n.control\n")
    end = sample_deck.index("\n.endc\n")
    steps = ["op"]
    for device in devices:
        steps += [f"let {device['vector']} = @{device['path']}[delvto]", f"print {device['vector']}"]
    return sample_deck[:start] + "\n.control\n" + "\n".join(steps) + sample_deck[end:]


def wiring_jobs(project, cell, point, models):
    """The mismatch-free deck and one deck per seed of [sigma], each a readout of a sample deck."""
    samples = Sampling(project).jobs(cell, point)
    devices = cell_devices(project.netlist(cell), cell, samples[0].deck, models)
    jobs = []
    for job in samples:
        seed = job.meta["seed"]
        meta = dict(job.meta, grid="mismatch wiring")
        name = "mismatch-free" if seed is None else f"seed {seed}"
        jobs.append(pool.Job(f"{cell.name} {point.tag} mismatch wiring {name}",
                             readout_deck(job.deck, devices), meta))
    return jobs, devices


# JUDGEMENT
def false_fail(n, k=K):
    """Chance that a correct wiring falls outside each band with n samples."""
    rel = k / math.sqrt(2 * (n - 1))
    spread = (stats.chi2.cdf((n - 1) * max(0.0, 1 - rel) ** 2, n - 1)
              + stats.chi2.sf((n - 1) * (1 + rel) ** 2, n - 1))
    band = k / math.sqrt(n)
    corr = 1.0 if band >= 1 else 2 * stats.t.sf(band * math.sqrt((n - 2) / (1 - band ** 2)), n - 2)
    return {"spread": float(spread), "mean": float(2 * stats.norm.sf(k)), "correlation": float(corr)}


def judge(expected, shifts, k=K):
    """Spread, mean and pairwise correlation of the shifts (V, by device) against the expected sigma (V).

    Gives (per device, correlations, failed reasons).
    """
    failed, devices, correlations = [], {}, []
    n = len(next(iter(shifts.values())))
    if n < 3:
        return devices, correlations, [f"{n} samples: too few to judge"]
    rel = k / math.sqrt(2 * (n - 1))
    for name, values in shifts.items():
        values = np.asarray(values, dtype=float)
        sigma = expected[name]
        measured = float(np.std(values, ddof=1))
        mean = float(np.mean(values))
        low, high = sigma * max(0.0, 1 - rel), sigma * (1 + rel)
        mean_band = k * sigma / math.sqrt(n)
        spread_ok = low <= measured <= high if sigma > 0 else measured < 1e-9
        mean_ok = abs(mean) <= mean_band if sigma > 0 else abs(mean) < 1e-9
        devices[name] = {"expected_mv": sigma * 1e3, "measured_mv": measured * 1e3,
                         "band_mv": [low * 1e3, high * 1e3], "ratio": measured / sigma if sigma else None,
                         "mean_mv": mean * 1e3, "mean_band_mv": mean_band * 1e3,
                         "passed": bool(spread_ok and mean_ok)}
        if not spread_ok:
            failed.append(f"{name}: spread {measured * 1e3:.2f} mV outside {low * 1e3:.2f} to "
                          f"{high * 1e3:.2f} mV (kit {sigma * 1e3:.2f} mV)")
        if not mean_ok:
            failed.append(f"{name}: mean shift {mean * 1e3:+.2f} mV outside +-{mean_band * 1e3:.2f} mV")
    band = k / math.sqrt(n)
    for a, b in combinations(shifts, 2):
        x, y = np.asarray(shifts[a], dtype=float), np.asarray(shifts[b], dtype=float)
        r = float(np.corrcoef(x, y)[0, 1]) if x.std() > 0 and y.std() > 0 else float("nan")
        ok = math.isfinite(r) and abs(r) <= band
        correlations.append({"pair": [a, b], "value": r, "band": band, "passed": ok})
        if not ok:
            failed.append(f"{a} and {b}: correlation {r:+.3f} outside +-{band:.3f}")
    return devices, correlations, failed


def read_delvto(results, devices, seeds):
    """delvto in V by device of the mismatch-free run and of each seed's run, and failed reasons.

    results holds the mismatch-free run's stored result, then one per seed (None where missing).
    A run missing, failed, or without a finite delvto for every device is a failure.
    """
    failed, nominal, samples = [], None, []
    for seed, result in zip([None] + list(seeds), results):
        who = "mismatch-free deck" if seed is None else f"seed {seed}"
        if result is None:
            failed.append(f"{who}: no run stored")
            continue
        if not result.get("ok"):
            failed.append(f"{who}: run failed ({'; '.join(list(result.get('missing', []))[:3] + list(result.get('errors', []))[:2])})")
            continue
        values = result.get("values") or {}
        row = {}
        for device in devices:
            value = values.get(device["vector"])
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                failed.append(f"{who}: delvto of {device['name']} not read ({value!r})")
            else:
                row[device["name"]] = float(value)
        if len(row) != len(devices):
            continue
        if seed is None:
            nominal = row
        else:
            samples.append(row)
    if len(results) != len(seeds) + 1:
        failed.append(f"{len(results)} runs for {len(seeds) + 1} decks")
    return nominal, samples, failed


def assess(cell, point, devices, models, results, seeds, k=K):
    """The report of one check from its stored results."""
    report = {"cell": cell.full_name, "point": [point.vdd, point.temp], "section": models.section,
              "kit_files": [str(models.root / "sky130.lib.spice")] + models.files,
              "seeds": list(seeds), "samples": len(seeds), "k": k, "devices": {},
              "correlation": {"band": k / math.sqrt(len(seeds)) if seeds else None, "pairs": [], "passed": False},
              "false_fail": false_fail(len(seeds), k) if len(seeds) > 2 else {},
              "cpu_s": round(sum(r.get("cpu_s", 0.0) for r in results if r), 3),
              "runs": sum(r is not None for r in results), "passed": False, "failed": []}
    kit = {}
    for device in devices:
        figures = models.mismatch(device["model"], device["params"])
        kit[device["name"]] = figures
        report["devices"][device["name"]] = {
            "model": device["model"], "w": device["params"].get("w"), "l": device["params"].get("l"),
            "path": device["path"], "kit_nominal_mv": figures["nominal_v"] * 1e3,
            "kit_terms_mv": {site: v * 1e3 for site, v in figures["terms_v"].items()},
            "expected_mv": figures["sigma_v"] * 1e3, "passed": False}
    nominal, samples, failed = read_delvto(results, devices, seeds)
    report["failed"] += failed
    if nominal is not None:
        for name, value in nominal.items():
            entry = report["devices"][name]
            entry["mismatch_free_mv"] = value * 1e3
            if abs(value - kit[name]["nominal_v"]) > NOMINAL_TOL_V:
                report["failed"].append(f"{name}: mismatch-free delvto {value * 1e3:.4f} mV where the kit "
                                        f"gives {kit[name]['nominal_v'] * 1e3:.4f} mV at this geometry")
    if failed or nominal is None:
        # no statistic is taken from fewer samples than were asked for
        report["failed"].append("no statistics: a run is missing or unread")
        return report
    shifts = {name: [row[name] - nominal[name] for row in samples] for name in nominal}
    judged, correlations, failed = judge({name: kit[name]["sigma_v"] for name in kit}, shifts, k)
    for name, entry in judged.items():
        report["devices"][name].update(entry)
        report["devices"][name]["passed"] = (entry["passed"] and abs(nominal[name] - kit[name]["nominal_v"])
                                             <= NOMINAL_TOL_V)
    report["correlation"].update(pairs=correlations, passed=all(c["passed"] for c in correlations))
    report["failed"] += failed
    report["passed"] = not report["failed"]
    return report


# RUN
def check(project, cell, point, executor=None, quiet=True):
    """Run the readout decks of cell at point through the pool into build/runs and judge them."""
    notes = extrapolated(project, point)
    if notes:
        raise MismatchError(f"mismatch wiring point: {'; '.join(notes)}")
    config = project.config
    models = kit_models(config["kit"], config.get("process", "tt"), str(kitmod.pdk_root()))
    jobs, devices = wiring_jobs(project, cell, point, models)
    runs = project.runs
    pool.run_jobs(jobs, runs, project.build / "work", workers=project.workers(), executor=executor,
                  quiet=quiet)
    results = [pool.load_result(runs, job) for job in jobs]
    return assess(cell, point, devices, models, results, Sampling(project).seeds())


def configured(project):
    """The cell and point of [sigma] wiring_cell and wiring_point."""
    sigma = project.config.get("sigma", {})
    if "wiring_point" not in sigma:
        raise MismatchError("sigma.wiring_point is not set")
    return find_cell(sigma.get("wiring_cell", "inv_1")), Point(*sigma["wiring_point"])


def lines(report):
    out = []
    for name, entry in report["devices"].items():
        head = f"mismatch: {name} {entry['model']} w {entry['w']} l {entry['l']}: kit {entry['expected_mv']:.2f} mV"
        if "measured_mv" in entry:
            low, high = entry["band_mv"]
            head += (f", measured {entry['measured_mv']:.2f} mV (band {low:.2f} to {high:.2f}), "
                     f"mean {entry['mean_mv']:+.2f} mV (band +-{entry['mean_band_mv']:.2f}), "
                     f"{'pass' if entry['passed'] else 'FAIL'}")
        else:
            head += ", not measured, FAIL"
        out.append(head)
    for pair in report["correlation"]["pairs"]:
        out.append(f"mismatch: correlation {pair['pair'][0]} and {pair['pair'][1]} {pair['value']:+.3f} "
                   f"(band +-{pair['band']:.3f}), {'pass' if pair['passed'] else 'FAIL'}")
    seeds = report["seeds"]
    out.append(f"mismatch: {report['cell']} at {report['point'][0]:g} V, {report['point'][1]:g} C, "
               f"seeds {seeds[0]} to {seeds[-1]}: {'pass' if report['passed'] else 'FAIL'} "
               f"({report['runs']} runs, {report['cpu_s']:.1f} s CPU)")
    out += [f"  {reason}" for reason in report["failed"]]
    return out


def write_report(folder, report):
    folder = Path(folder)
    records.write(folder / f"{REPORT}.json", report)
    seeds = report["seeds"]
    ff = report["false_fail"]
    text = ["# Mismatch wiring", "",
            f"{report['cell']} at {report['point'][0]:g} V and {report['point'][1]:g} C: delvto of every device "
            f"read back (op) from the product's sample decks, the mismatch-free deck and seeds {seeds[0]} to "
            f"{seeds[-1]}; the shift is each sample's delvto less the mismatch-free one. Expected spread from "
            f"the kit's {report['section']} section and the devices' delvto expressions. Bands: k = {report['k']} "
            f"standard errors, spread sigma (1 +- k / sqrt(2 (N - 1))), mean +- k sigma / sqrt(N), correlation "
            f"+- k / sqrt(N)." + (f" A correct wiring leaves a band with probability {ff['spread']:.1e} (spread), "
                                 f"{ff['mean']:.1e} (mean), {ff['correlation']:.1e} (correlation)." if ff else ""),
            "", "| device | model | w | l | kit mV | measured mV | band mV | mean mV | mean band mV | "
            "mismatch-free mV | result |", "| --- " * 11 + "|"]
    for name, e in report["devices"].items():
        measured = f"{e['measured_mv']:.2f}" if "measured_mv" in e else ""
        band = f"{e['band_mv'][0]:.2f} to {e['band_mv'][1]:.2f}" if "band_mv" in e else ""
        mean = f"{e['mean_mv']:+.2f}" if "mean_mv" in e else ""
        mean_band = f"+-{e['mean_band_mv']:.2f}" if "mean_band_mv" in e else ""
        free = f"{e['mismatch_free_mv']:.4f}" if "mismatch_free_mv" in e else ""
        text.append(f"| {name} | {e['model']} | {e['w']} | {e['l']} | {e['expected_mv']:.2f} | {measured} | "
                    f"{band} | {mean} | {mean_band} | {free} | {'pass' if e['passed'] else 'FAIL'} |")
    for pair in report["correlation"]["pairs"]:
        text.append(f"\nCorrelation of {pair['pair'][0]} and {pair['pair'][1]}: {pair['value']:+.3f}, band "
                    f"+-{pair['band']:.3f}, {'pass' if pair['passed'] else 'FAIL'}.")
    text += ["", f"Result: {'pass' if report['passed'] else 'FAIL'}; {report['runs']} runs, "
             f"{report['cpu_s']:.1f} s CPU."]
    text += [f"- {reason}" for reason in report["failed"]]
    (folder / f"{REPORT}.md").write_text("\n".join(text) + "\n")


def cmd_mismatch(project, args):
    """pavtfit mismatch [--cell NAME] [--vdd V --temp C] [--quiet]: 1 when the wiring check fails."""
    cell, point = configured(project)
    if getattr(args, "cell", None):
        cell = find_cell(args.cell)
    vdd, temp = getattr(args, "vdd", None), getattr(args, "temp", None)
    if (vdd is None) != (temp is None):
        raise MismatchError("give both --vdd and --temp, or neither")
    if vdd is not None:
        point = Point(vdd, temp)
    with cluster.executor(getattr(args, "scheduler", None)) as executor:
        report = check(project, cell, point, executor, quiet=getattr(args, "quiet", False))
    for line in lines(report):
        print(line)
    write_report(records.folder(project.build), report)
    return 0 if report["passed"] else 1
