import argparse
import json
import os
import signal
import sys
from pathlib import Path

from . import (carry, characterize, checks, cluster, configuration, fitting, heldout, inversion, liberty, margin,
               measure, mismatch, path_gate, peer, plan, predict, proof, ring_gate, sigma, sigma_gate, store)
from .cells import UnknownCell
from .flow import FlowError, Project, load_config
from .kit import KitError
from .samples import Sampling


def cmd_validate(project, args):
    report = heldout.validate(project, project.cells(args.cells))
    heldout.write_held_out(project, report)
    inversion.write_report(project, report)
    status = 0
    for name, entry in report["cells"].items():
        status |= checks.print_verdict("held-out", name, entry, "",
                                lambda top: f"worst {top['error_pct']:.2f}% ({top['error_ps']:.2f} ps)")
    return status


def cmd_report(project, args):
    import subprocess
    from . import report
    reports = project.build / "reports"
    held_out = report.read_report(reports / "held_out.json")
    sweep = report.read_report(reports / "inversion_sweep.json")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    header = report.generated(args.command_line, commit)
    if args.only == "inversion":
        path = report.write_inversion_note(args.out, held_out, sweep, header)
        print(f"report: {path}")
        return 0
    if args.only == "proof":
        path = report.write_proof_note(args.out, *(report.read_report(reports / f"{name}.json") for name in
                                                   ("sampling", "order", "pocv", "mismatch_wiring")), header)
        print(f"report: {path}")
        return 0
    if args.signoff is None:
        raise FlowError("report needs --signoff, the report.json of signoff's run on the same build")
    signoff_report = json.loads(open(args.signoff).read())
    wall = [item.split("=", 1) for item in args.wall]
    judged_sigma = report.read_report(reports / "held_out_sigma.json") if Sampling(project).cells() else None
    between = report.read_report(reports / "sigma_between.json", required=False)
    deck_forms = report.read_report(Path(args.out) / "deck_forms.json")
    folder = report.write_results(args.out, held_out, signoff_report, project.runs,
                                  header, wall, project.config["ci"]["cells"],
                                  judged_sigma, between, deck_forms, sweep)
    print(f"report: {folder}")
    return 0


def cmd_cells(project, args):
    print(" ".join(cell.full_name for cell in project.cells()))
    return 0


class Parser(argparse.ArgumentParser):
    # a bad option gives one line like every other bad input, and -h gives the usage
    def error(self, message):
        self.exit(2, f"{self.prog}: {message} (see {self.prog} -h)\n")


def main(argv=None):
    parser = Parser(prog="pavtfit")
    parser.add_argument("--config", help="configuration file (default: the embedded pavtfit.toml)")
    parser.add_argument("--sample", choices=("library", "ci"), default="library",
                        help="the cells of the whole library or of the CI sample")
    parser.add_argument("--scheduler", metavar="ADDRESS",
                        help=f"run the decks on the Dask scheduler at ADDRESS (tcp://host:8786), "
                             f"by default ${cluster.VARIABLE} or else on this machine")
    sub = parser.add_subparsers(dest="command", required=True)
    p = sub.add_parser("characterize", help="run the ngspice decks of a point set")
    p.add_argument("--points", nargs="+", default=["all"],
                   help="training, held_out, fresh, third, kit, inversion, sigma_training, nominal, "
                        "sigma_held_out, sigma_sampling, sigma or all")
    p.add_argument("--cells", nargs="+")
    p.add_argument("--limit", type=int, help="stop after this many new runs")
    p.add_argument("--between", action="store_true",
                   help="also the sample decks between the table entries, for the study at sigma.between_point")
    p.add_argument("--quiet", action="store_true")
    p = sub.add_parser("fit", help="fit every table entry over the training points")
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("predict", help="write a Liberty file at one point")
    p.add_argument("--vdd", type=configuration.finite, required=True)
    p.add_argument("--temp", type=configuration.finite, required=True)
    p.add_argument("--cells", nargs="+")
    p.add_argument("--out", type=Path)
    p.add_argument("--nominal", action="store_true", help="nominal tables only for every cell, whatever the sigma state")
    p = sub.add_parser("validate", help="held-out nominal check against direct runs")
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("sigma", help="held-out sigma gate of the LVF tables against direct statistical runs")
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("inversion", help="temperature inversion flags of every cell on a 50 mV grid over the domain")
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("sampling", help="written sigma against a run of more samples on other seeds")
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("order", help="order of written early and late sigma against the same-seed direct runs")
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("pocv", help="OpenSTA's POCV shift on a one-arc path against K times the written sigma")
    p.add_argument("--vdd", type=configuration.finite, required=True)
    p.add_argument("--temp", type=configuration.finite, required=True)
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("margin", help="early and late delay of every written arc at K sigma, at one slew and load")
    p.add_argument("--vdd", type=configuration.finite, required=True)
    p.add_argument("--temp", type=configuration.finite, required=True)
    p.add_argument("--k", type=configuration.finite, default=margin.DEFAULT_K)
    p.add_argument("--slew", type=configuration.finite, required=True, help="input transition in ns")
    p.add_argument("--load", type=configuration.finite, required=True, help="output load in pF")
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("mismatch", help="each device's delvto read back from the sample decks against the kit's spread")
    p.add_argument("--cell", help="cell to check (default sigma.wiring_cell)")
    p.add_argument("--vdd", type=configuration.finite, help="with --temp, a point other than sigma.wiring_point")
    p.add_argument("--temp", type=configuration.finite)
    p.add_argument("--quiet", action="store_true")
    p = sub.add_parser("rings", help="ring periods: the gate at the sample's corners, one point, or the sweep")
    p.add_argument("--vdd", type=configuration.finite,
                   help="with --temp, print OpenSTA's period of every ring at this point")
    p.add_argument("--temp", type=configuration.finite)
    p.add_argument("--sweep", action="store_true", help="predicted periods over the domain as CSV and PNG")
    p.add_argument("--netlists", action="store_true", help="write rings/ from the ring table and [rings]")
    p = sub.add_parser("paths", help="the design mapped with each library, OpenSTA against ngspice at the sample's corners")
    p.add_argument("--vdd", type=configuration.finite, help="with --temp, judge the path at this point alone")
    p.add_argument("--temp", type=configuration.finite)
    p.add_argument("--sigma", action="store_true", help="the path sigma study, POCV against mismatch samples")
    p = sub.add_parser("peer", help="CharLib on the same netlists, models, thresholds and grid, compared entry by entry")
    p.add_argument("--cells", nargs="+")
    p.add_argument("--points", nargs="+", help="corner names (tt_025C_1v80) or vdd:temp, by default tt_025C_1v80 and 1.72:85")
    p.add_argument("--out", default="doc/results", help="folder of peer.md")
    sub.add_parser("between", help="study of sigma between the entries of the written tables at one point")
    sub.add_parser("cells", help="print the full names of the sample's cells")
    sub.add_parser("corners", help="print the sample's library corners as vdd:temp")
    p = sub.add_parser("report", help="short result notes for doc/results")
    p.add_argument("--signoff", help="signoff's report.json of the same build (every note but inversion)")
    p.add_argument("--only", choices=("inversion", "proof"), help="write this note alone")
    p.add_argument("--command-line", required=True, help="the command that made the build")
    p.add_argument("--wall", nargs="*", default=[], help="label=value pairs of measured times")
    p.add_argument("--out", default="doc/results")
    args = parser.parse_args(argv)
    args.scheduler = cluster.scheduler_address(args.scheduler)
    commands = {"characterize": characterize.cmd_characterize, "fit": fitting.cmd_fit, "predict": predict.cmd_predict,
                "validate": cmd_validate, "report": cmd_report, "sigma": sigma_gate.cmd_sigma, "between": sigma_gate.cmd_between,
                "cells": cmd_cells, "corners": configuration.cmd_corners, "inversion": inversion.cmd_inversion,
                "sampling": proof.cmd_sampling, "order": proof.cmd_order, "margin": margin.cmd_margin, "pocv": proof.cmd_pocv,
                "mismatch": mismatch.cmd_mismatch, "rings": ring_gate.cmd_rings,
                "paths": path_gate.cmd_paths, "peer": peer.cmd_peer}
    try:
        config = configuration.for_sample(load_config(args.config), args.sample)
        project = Project(config)

        # cell names of the command line, a cell named twice taken once
        if getattr(args, "cells", None):
            args.cells = [cell.name for cell in dict.fromkeys(project.cells(args.cells))]
        if getattr(args, "cell", None):
            project.cells([args.cell])

        status = commands[args.command](project, args)
    except (FlowError, KitError, UnknownCell, checks.CheckError, store.StoreError, plan.PlanError,
            liberty.LibertyError, measure.MeasureError, sigma.SigmaError, carry.CarryError) as error:
        print(f"pavtfit: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("pavtfit: interrupted", file=sys.stderr)
        status = characterize.INTERRUPTED
    if status == characterize.INTERRUPTED and argv is None:
        end_by_sigint()
    return status


def end_by_sigint():
    # As a program, pavtfit ends by SIGINT itself after Ctrl-C. bash goes on to the next line of a
    # script after a child that exits 130, and would start the next step of ./run library.
    sys.stdout.flush()
    sys.stderr.flush()
    signal.signal(signal.SIGINT, signal.SIG_DFL)
    os.kill(os.getpid(), signal.SIGINT)


if __name__ == "__main__":
    sys.exit(main())
