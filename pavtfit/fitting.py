from concurrent.futures import ProcessPoolExecutor

from . import lvf_expected
from .carry import CarryError
from .flow import RunFailed
from .samples import Sampling
from .sigma_model import model_path, store_training


def fit_one(project, cell):
    """The nominal fit, and for a sigma cell its training samples, of one cell."""
    lines = []
    try:
        lines.append(f"fit: {cell.name} -> {project.fit_cell(cell)}")
    except RunFailed as error:
        # the model files stay as they were, and the held-out reports name the models they judged
        return f"fit: {cell.name} not fitted, its model files are left as they were: {error}", 1
    if cell in Sampling(project).cells():
        counts = lvf_expected.sample_store(project, cell)
        if counts["stored"] < counts["decks"]:
            # a build stopped by --limit continues later, and until then the cell is nominal only
            model_path(project, cell).unlink(missing_ok=True)
            lines.append(f"fit: {lvf_expected.incomplete_note(cell, counts)}")
            return "\n".join(lines), 0
        try:
            lines.append(f"fit: {cell.name} sigma samples -> {store_training(project, cell)}")
        except (RunFailed, CarryError) as error:
            model_path(project, cell).unlink(missing_ok=True)
            lines.append(f"fit: {cell.name} has no sigma: {error}")
            return "\n".join(lines), 1
    return "\n".join(lines), 0


def cmd_fit(project, args):
    cells = project.cells(args.cells)
    with ProcessPoolExecutor(max_workers=max(1, min(project.workers(), len(cells)))) as executor:
        results = list(executor.map(fit_one, [project] * len(cells), cells))
    for line, _ in results:
        print(line)
    return max(status for _, status in results)
