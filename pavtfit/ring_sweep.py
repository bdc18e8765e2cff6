import argparse
import contextlib
import csv
import io
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import predict, records
from .deck import Point
from .flow import Project
from .ring_gate import missing_cells
from .ring_sta import parse, period, run_sta
from .rings import RINGS_DIR, checked_files, ring_of, settings

VDD_STEP = 0.05
TEMP_STEP = 5.0
_worker = {}


def sweep_points(config):
    """The domain on a 50 mV by 5 C grid, both ends included."""
    (low_v, high_v), (low_t, high_t) = config["domain"]["vdd"], config["domain"]["temp"]
    voltages = [round(low_v + k * VDD_STEP, 4) for k in range(int(round((high_v - low_v) / VDD_STEP)) + 1)]
    temperatures = [round(low_t + k * TEMP_STEP, 4) for k in range(int(round((high_t - low_t) / TEMP_STEP)) + 1)]
    return [Point(v, t) for t in temperatures for v in voltages]


def _start(config, root):
    _worker["project"] = Project(config, root)


def sweep_point(point):
    """Predicted periods of the sample's rings at one point, from a library that predict writes for it."""
    project = _worker["project"]
    scratch = project.build / "rings" / "sweep"
    scratch.mkdir(parents=True, exist_ok=True)
    # each point's library and SDF are removed once timed, so 544 libraries never sit on disk
    with tempfile.TemporaryDirectory(dir=scratch, prefix=f"{point.tag}_") as name:
        folder = Path(name)
        library = folder / f"{point.tag}.lib"
        # nominal tables only, because the period reads no sigma and carrying samples is most of predict's time
        args = argparse.Namespace(vdd=point.vdd, temp=point.temp, cells=None, out=library, nominal=True)
        with contextlib.redirect_stdout(io.StringIO()):
            predict.cmd_predict(project, args)
        rings = [ring_of(cell) for cell in project.cells()]
        timed = [ring for ring in rings if not missing_cells(library, ring)]
        iterations = settings(project.config)["slew_iterations"]
        found = parse(run_sta(library, timed, RINGS_DIR, folder, iterations), timed, iterations) if timed else {}
    return {ring.name: period(found[ring.name], checked_files(ring, project.config), ring.name)["period_ns"]
            if ring in timed else None for ring in rings}


def cmd_sweep(project, args):
    points = sweep_points(project.config)
    rings = [ring_of(cell) for cell in project.cells()]
    for ring in rings:
        checked_files(ring, project.config)
    with ProcessPoolExecutor(max_workers=project.workers(), initializer=_start,
                             initargs=(project.config, project.root)) as executor:
        periods = list(executor.map(sweep_point, points, chunksize=4))

    folder = records.folder(project.build)
    folder.mkdir(parents=True, exist_ok=True)
    table = write_table(folder / "ring_sweep.csv", points, periods, rings)
    plot = plot_sweep(points, periods, rings, folder / "ring_sweep.png")
    status = 0
    for ring in rings:
        untimed = sum(found[ring.name] is None for found in periods)
        if untimed:
            print(f"rings: {ring.name} not timed at {untimed} of {len(points)} points, where predict left its cell out")
            status = 1
    print(f"rings: {len(points)} points -> {table} and {plot}")
    return status


def write_table(path, points, periods, rings):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vdd", "temp", "ring", "period_ns", "frequency_mhz"])
        for point, found in zip(points, periods):
            for ring in rings:
                value = found[ring.name]
                writer.writerow([f"{point.vdd:g}", f"{point.temp:g}", ring.name] +
                                ([f"{value:.6f}", f"{1e3 / value:.3f}"] if value is not None else ["", ""]))
    return path


def plot_sweep(points, periods, rings, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    temperatures = sorted({point.temp for point in points})
    columns = min(3, len(rings))
    rows = -(-len(rings) // columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(4.5 * columns, 3.6 * rows), squeeze=False,
                                   layout="constrained")
    colours = matplotlib.colormaps["coolwarm"]
    span = (temperatures[0], temperatures[-1]) if len(temperatures) > 1 else (temperatures[0] - 1, temperatures[0] + 1)
    for axis, ring in zip(axes.flat, rings):
        for temp in temperatures:
            line = [(p.vdd, found[ring.name]) for p, found in zip(points, periods)
                    if p.temp == temp and found[ring.name] is not None]
            if line:
                axis.plot(*zip(*line), color=colours((temp - span[0]) / (span[1] - span[0])), linewidth=0.9)
        axis.set_title(ring.name)
        axis.set_xlabel("supply (V)")
        axis.set_ylabel("period (ns)")
        axis.grid(alpha=0.3)
    for axis in list(axes.flat)[len(rings):]:
        axis.set_visible(False)
    scale = pyplot.cm.ScalarMappable(cmap=colours, norm=matplotlib.colors.Normalize(*span))
    figure.colorbar(scale, ax=axes, label="temperature (C)")
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path

