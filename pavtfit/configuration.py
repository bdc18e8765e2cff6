import copy

from .deck import Point
from .flow import FlowError

# [ci] key and the section and key of the library configuration it replaces
CI_KEYS = {
    "cells": (None, "cells"),
    "judged": ("points", "judged"),
    "inversion_vdd": ("points", "inversion_vdd"),
    "sigma_cells": ("sigma", "cells"),
    "sigma_training_vdd": ("sigma", "training_vdd"),
    "sigma_held_out": ("sigma", "held_out"),
    "sampling": ("sigma", "sampling"),
}
CI_ONLY = ("corners",)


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
