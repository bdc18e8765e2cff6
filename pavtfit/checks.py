import math

import numpy as np

from .liberty import SIGMA_GROUPS, SIGMA_TYPES

# BOUNDS
BOUND_PCT = 5.0     # held-out nominal, and capacitance alone
BOUND_PS = 2.0
SIGMA_PCT = 15.0    # held-out sigma
SIGMA_PS = 1.0


class CheckError(Exception):
    pass


def bound_text(pct, ps):
    return f"{pct:g}% or {ps:g} ps, whichever is larger"


def entry_errors(predicted, direct, pct=BOUND_PCT, ps=BOUND_PS):
    """Error of each entry as a share of its bound (1.0 is at the bound), and in ps and %."""
    predicted = np.asarray(predicted, dtype=float)
    direct = np.asarray(direct, dtype=float)
    if predicted.shape != direct.shape:
        raise CheckError(f"shapes differ: {predicted.shape} and {direct.shape}")
    if not (np.isfinite(predicted).all() and np.isfinite(direct).all()):
        raise CheckError("a value is missing or not finite")
    error = np.abs(predicted - direct)
    bound = np.maximum(pct / 100.0 * np.abs(direct), ps * 1e-3)
    return error / bound, error * 1e3, 100.0 * error / np.maximum(np.abs(direct), 1e-12)


def worst(predicted, direct, pct=BOUND_PCT, ps=BOUND_PS):
    ratio, error_ps, error_pct = entry_errors(predicted, direct, pct, ps)
    flat = int(np.argmax(ratio))
    index = np.unravel_index(flat, ratio.shape)
    return {"ratio": float(ratio[index]), "error_ps": float(error_ps[index]),
            "error_pct": float(error_pct[index]), "entry": [int(k) for k in index],
            "predicted": float(np.asarray(predicted)[index]), "direct": float(np.asarray(direct)[index]),
            "passed": bool(ratio[index] <= 1.0)}


def capacitance_worst(predicted, direct, pct=BOUND_PCT):
    """Pin capacitance has a relative bound only."""
    if direct is None or predicted is None or not all(map(math.isfinite, (predicted, direct))):
        raise CheckError("capacitance missing")
    error_pct = 100.0 * abs(predicted - direct) / abs(direct)
    return {"ratio": error_pct / pct, "error_pct": error_pct, "error_ps": 0.0, "entry": [],
            "predicted": predicted, "direct": direct, "passed": error_pct <= pct}


def merge(records):
    """The worst record of several, by share of the bound."""
    records = list(records)
    if not records:
        raise CheckError("nothing to compare")
    return max(records, key=lambda r: r["ratio"])


# HELD-OUT SIGMA
def sigma_worst(written, direct):
    """Worst entry of written against direct sigma, on the entries given."""
    return worst(written, direct, SIGMA_PCT, SIGMA_PS)


def lvf_complete(timing):
    """A timing group of read_lvf with every ocv_sigma group, early and late."""
    missing = [f"{group} {sigma_type}" for group in SIGMA_GROUPS for sigma_type in SIGMA_TYPES
               if sigma_type not in timing["sigma"].get(group, {})]
    if missing:
        arc = timing["related_pin"] + (f" when {timing['when']}" if timing["when"] else "")
        raise CheckError(f"timing of {arc}: no {', '.join(missing)}")


def print_verdict(label, name, entry, prefix, summary):
    """One line per cell with its worst record, and its failures under it; 1 for a miss."""
    worst = summary(merge(entry["tables"].values())) if entry["tables"] else "nothing compared"
    print(f"{label}: {name} {'pass' if entry['passed'] else 'MISS'} {worst}")
    for failure in entry["failed"]:
        print(f"  {prefix}{failure}")
    return 0 if entry["passed"] else 1
