import copy
import math
from argparse import ArgumentTypeError
from collections import namedtuple

from .cells import CELLS, PREFIX
from .deck import Point
from .flow import FlowError, parse_corner

# [ci] key and the section and key of the library configuration it replaces
CI_KEYS = {
    "cells": (None, "cells"),
    "judged": ("points", "judged"),
    "inversion_vdd": ("points", "inversion_vdd"),
    "sigma_cells": ("sigma", "cells"),
    "sigma_training_vdd": ("sigma", "training_vdd"),
    "sigma_held_out": ("sigma", "held_out"),
    "sampling": ("sigma", "sampling"),
    "paths": ("paths", "cases"),
}
CI_ONLY = ("corners",)


# VALUE KINDS
Kind = namedtuple("Kind", "wanted test")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def is_whole(value, least):
    return isinstance(value, int) and not isinstance(value, bool) and value >= least


def is_voltage(value):
    return is_number(value) and value > 0


def is_temperature(value):
    return is_number(value) and value > -273.15


def is_point(value):
    return isinstance(value, list) and len(value) == 2 and is_voltage(value[0]) and is_temperature(value[1])


def is_span(value, test):
    return isinstance(value, list) and len(value) == 2 and all(map(test, value)) and value[0] < value[1]


def is_list(value, test, least=0):
    return isinstance(value, list) and len(value) >= least and all(map(test, value))


def is_cell(value):
    return isinstance(value, str) and value.removeprefix(PREFIX) in CELLS


def is_corner(value):
    try:
        parse_corner(value)
    except (FlowError, TypeError):
        return False
    return True


KNOWN_CELLS = ", ".join(CELLS)
TEXT = Kind("a string", lambda v: isinstance(v, str) and v != "")
FLAG = Kind("true or false", lambda v: isinstance(v, bool))
COUNT = Kind("a whole number of at least 1", lambda v: is_whole(v, 1))
SAMPLES = Kind("a whole number of at least 2", lambda v: is_whole(v, 2))
WORKERS = Kind("a whole number of at least 0 (0 takes every usable core)", lambda v: is_whole(v, 0))
POSITIVE = Kind("a positive number", lambda v: is_number(v) and v > 0)
VOLTAGE_SPAN = Kind("a pair of voltages [low, high] with low below high", lambda v: is_span(v, is_voltage))
TEMPERATURE_SPAN = Kind("a pair of temperatures [low, high] with low below high",
                        lambda v: is_span(v, is_temperature))
VOLTAGES = Kind("a list of voltages (positive numbers)", lambda v: is_list(v, is_voltage, 1))
SOME_VOLTAGES = Kind("a list of voltages (positive numbers)", lambda v: is_list(v, is_voltage))
TEMPERATURES = Kind("a list of temperatures (numbers above -273.15)", lambda v: is_list(v, is_temperature, 1))
POINT = Kind("a point [vdd, temp] of two numbers", is_point)
POINTS = Kind("a list of points [vdd, temp]", lambda v: is_list(v, is_point))
SLEWS = Kind("a list of slews (positive numbers)", lambda v: is_list(v, lambda s: is_number(s) and s > 0))
NAMES = Kind("a list of point set names", lambda v: is_list(v, lambda s: isinstance(s, str)))
CASES = Kind("a list of timed-path case names (files designs/NAME.toml)",
              lambda v: is_list(v, lambda s: isinstance(s, str) and s.isidentifier(), 1))
CORNERS = Kind("a list of corner names such as tt_025C_1v80", lambda v: is_list(v, is_corner))
CELL = Kind(f"a cell name, one of {KNOWN_CELLS}", is_cell)
CELL_LIST = Kind(f"a list of cell names, each one of {KNOWN_CELLS}", lambda v: is_list(v, is_cell, 1))
SOME_CELLS = Kind(f"a list of cell names, each one of {KNOWN_CELLS}", lambda v: is_list(v, is_cell))
FANOUT = Kind('a table of "CELL/PIN" = rising list of instance counts (whole numbers of at least 1)',
              lambda v: isinstance(v, dict) and len(v) > 0 and all(
                  isinstance(k, str) and k.count("/") == 1 and is_list(n, lambda c: is_whole(c, 1), 1)
                  and all(a < b for a, b in zip(n, n[1:])) for k, n in v.items()))

# SCHEMA
# every key of a section as (kind, required); a section of None is optional
TOP = {
    "kit": (TEXT, True),
    "library": (TEXT, False),
    "header_corner": (TEXT, True),
    "process": (TEXT, False),
    "workers": (WORKERS, False),
    "cells": (CELL_LIST, True),
}
SECTIONS = {
    "domain": (True, {
        "vdd": (VOLTAGE_SPAN, True),
        "temp": (TEMPERATURE_SPAN, True),
    }),
    "points": (True, {
        "training_vdd": (VOLTAGES, True),
        "training_temp": (TEMPERATURES, True),
        "held_out": (POINTS, True),
        "fresh": (POINTS, False),
        "third": (POINTS, False),
        "kit_corners": (CORNERS, True),
        "judged": (NAMES, False),
        "inversion_vdd": (SOME_VOLTAGES, False),
    }),
    "sigma": (True, {
        "training_vdd": (VOLTAGES, True),
        "training_temp": (TEMPERATURES, True),
        "held_out": (POINTS, True),
        "between_cell": (CELL, False),
        "between_point": (POINT, False),
        "cells": (SOME_CELLS, True),
        "samples": (SAMPLES, True),
        "seed_base": (COUNT, True),
        "sampling": (FLAG, False),
        "sampling_point": (POINT, False),
        "sampling_samples": (SAMPLES, False),
        "sampling_seed_base": (COUNT, False),
        "wiring_cell": (CELL, False),
        "wiring_point": (POINT, False),
    }),
    "ci": (False, {
        "cells": (CELL_LIST, False),
        "corners": (POINTS, False),
        "judged": (NAMES, False),
        "inversion_vdd": (SOME_VOLTAGES, False),
        "sigma_cells": (SOME_CELLS, False),
        "sigma_training_vdd": (VOLTAGES, False),
        "sigma_held_out": (POINTS, False),
        "sampling": (FLAG, False),
        "paths": (CASES, False),
    }),
    "grid": (False, {
        "geometric_midpoints": (FLAG, False),
        "extra_slews": (SLEWS, False),
    }),
    "rings": (False, {
        "stages": (COUNT, True),
        "wire_ff": (POSITIVE, True),
        "settle_cycles": (COUNT, True),
        "cycles": (COUNT, True),
        "slew_iterations": (COUNT, True),
    }),
    "paths": (False, {
        "cases": (CASES, True),
    }),
    "capacitance": (False, {
        "driver": (CELL, True),
        "fanout": (FANOUT, True),
    }),
    "simulation": (True, {
        "half_window_ns": (POSITIVE, True),
        "settle_pct": (POSITIVE, True),
        "reltol": (POSITIVE, True),
        "trtol": (POSITIVE, True),
        "chgtol": (POSITIVE, True),
        "max_step_ns": (POSITIVE, True),
        "print_step_ns": (POSITIVE, True),
    }),
}


def check(config, path):
    """Stop at the first key of a read pavtfit.toml that is unknown, missing or of the wrong kind."""
    unknown = sorted(set(config) - set(TOP) - set(SECTIONS))
    if unknown:
        raise FlowError(f"{path}: unknown key {unknown[0]}")
    check_keys(config, TOP, "", path)
    for name, (required, keys) in SECTIONS.items():
        if name not in config:
            if required:
                raise FlowError(f"{path}: no [{name}] section")
            continue
        section = config[name]
        if not isinstance(section, dict):
            raise FlowError(f"{path}: {name} is {section!r}, not a [{name}] section")
        unknown = sorted(set(section) - set(keys))
        if unknown:
            raise FlowError(f"{path}: unknown key {name}.{unknown[0]}")
        check_keys(section, keys, f"{name}.", path)


def check_keys(section, keys, prefix, path):
    for key, (kind, required) in keys.items():
        if key not in section:
            if required:
                raise FlowError(f"{path}: no {prefix}{key}")
            continue
        value = section[key]
        if not kind.test(value):
            raise FlowError(f"{path}: {prefix}{key} is {value!r}, not {kind.wanted}")


def for_sample(config, sample):
    """The configuration of the whole library, or a copy with the CI sample's cells, sigma grid and points."""
    if sample != "ci":
        return checked(config)
    ci = config.get("ci")
    if ci is None:
        raise FlowError("configuration: no [ci] section")
    unknown = sorted(set(ci) - set(CI_KEYS) - set(CI_ONLY))
    if unknown:
        raise FlowError(f"configuration: unknown key ci.{unknown[0]}")
    missing = [key for key in list(CI_KEYS) + list(CI_ONLY) if key not in ci]
    if missing:
        raise FlowError(f"configuration: no ci.{missing[0]}")

    out = copy.deepcopy(config)
    for key, (section, name) in CI_KEYS.items():
        target = out if section is None else out.setdefault(section, {})
        target[name] = copy.deepcopy(ci[key])
    return checked(out)


def checked(config):
    # a string such as "false" would count as true where the flag is read
    sampling = config.get("sigma", {}).get("sampling", True)
    if not isinstance(sampling, bool):
        raise FlowError(f"configuration: sampling is {sampling!r}, not true or false")
    return config


def cmd_corners(project, args):
    """Corners the sample's libraries are written at, as vdd:temp."""
    if args.sample == "ci":
        points = [Point(v, t) for v, t in project.config["ci"]["corners"]]
    else:
        points = []
        for point in project.held_out_points() + project.kit_corner_points():
            if point not in points:
                points.append(point)
    print(" ".join(f"{p.vdd:g}:{p.temp:g}" for p in points))
    return 0


def finite(text):
    """A command-line number; nan and inf are refused."""
    try:
        value = float(text)
    except ValueError:
        raise ArgumentTypeError(f"{text!r} is not a number")
    if not math.isfinite(value):
        raise ArgumentTypeError(f"{text!r} is not a finite number")
    return value
