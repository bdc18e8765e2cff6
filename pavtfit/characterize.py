import sys

from . import cluster, inversion, plan, pool, proof, reference_line
from .flow import FlowError
from .samples import Sampling

NOMINAL_SETS = ("training", "held_out", "fresh", "third", "kit", "inversion")
SIGMA_SETS = ("sigma_training", "sigma_held_out")
SAMPLING_SET = "sigma_sampling"
INTERRUPTED = 130   # the shell's status of a command stopped by SIGINT


def point_set(project, name):
    sampling = Sampling(project)
    sets = {"training": project.training_points, "held_out": project.held_out_points,
            "fresh": project.fresh_points, "third": project.third_points,
            "kit": project.kit_corner_points, "inversion": lambda: inversion.points(project),
            "sigma_training": sampling.training_points,
            "sigma_held_out": sampling.held_out_points}
    if name not in sets:
        raise FlowError(f"unknown point set {name}")
    return sets[name]()


def expand_sets(project, names):
    """Set names: nominal for the sample's nominal sets, sigma for its sigma sets, all for both."""
    sigma_sets = SIGMA_SETS + ((SAMPLING_SET,) if project.config["sigma"].get("sampling", True) else ())
    out = []
    for name in names:
        group = {"all": tuple(project.nominal_sets()) + sigma_sets,
                 "nominal": tuple(project.nominal_sets()),
                 "sigma": sigma_sets}.get(name, (name,))
        out += [n for n in group if n not in out]
    return out


def cheapest_first(cells, estimate):
    """Sigma cells by the estimated CPU of one sample deck, so the first libraries with LVF come soonest."""
    def cost(cell):
        per_sample = estimate.per_sample.get(cell.name)
        return per_sample if per_sample is not None else float("inf")
    return sorted(cells, key=cost)


def job_list(project, args):
    """Nominal jobs of every cell, then the sample decks of each sigma cell in turn; and the counts."""
    nominal, sampled = [], []
    names = expand_sets(project, args.points)
    for name in names:
        if name == SAMPLING_SET:
            continue
        target = sampled if name in SIGMA_SETS else nominal
        target += [p for p in point_set(project, name) if p not in target]
    cells = project.cells(args.cells)
    sampling = Sampling(project)
    sigma_cells = cheapest_first([c for c in sampling.cells() if args.cells is None or c in cells],
                                 plan.Estimate([], plan.budget_figures()))
    jobs = [job for c in cells for p in nominal for job in project.jobs(c, p) + reference_line.jobs(project, c, p)]
    for c in sigma_cells:
        jobs += [job for p in sampled for job in sampling.jobs(c, p)]
        if SAMPLING_SET in names:
            jobs += proof.sampling_jobs(project, c)
        study = sampling.between_point()
        if args.between and study is not None and c.name == sampling.config.get("between_cell"):
            jobs += sampling.between_jobs(c, study)
    counts = (len(cells), len(nominal), len(sigma_cells), sampling.count(), len(sampled))
    return jobs, counts


def cmd_characterize(project, args):
    if args.limit is not None and args.limit < 0:
        raise FlowError(f"--limit {args.limit}: a count of runs is never negative")
    with cluster.executor(args.scheduler) as executor:
        return characterize(project, args, executor)


def characterize(project, args, executor, stream=None):
    stream = stream or sys.stdout
    jobs, (cells, nominal, sigma_cells, samples, sampled) = job_list(project, args)
    unique = list({job.key: job for job in jobs}.values())
    records = {job.key: pool.load_result(project.runs, job) for job in unique}
    todo = [job for job in unique if records[job.key] is None]
    estimate = plan.Estimate([r for r in records.values() if r is not None], plan.budget_figures())
    workers = project.workers()
    plan.print_plan(plan.summary(unique, todo, estimate), workers, stream)
    if args.limit is not None and args.limit < len(todo):
        stream.write(f"plan: --limit {args.limit} runs the first {args.limit} of them\n")
    stream.flush()

    try:
        count = pool.run_jobs(todo, project.runs, project.build / "work", workers=workers,
                              executor=executor, limit=args.limit, quiet=args.quiet, cost=estimate)
    except KeyboardInterrupt:
        stored = sum(pool.result_path(project.runs, job).is_file() for job in todo)
        print(f"characterize: interrupted with {stored} new runs stored, and the next characterize "
              f"continues from the run store", file=sys.stderr)
        return INTERRUPTED
    for job in todo:
        records[job.key] = pool.load_result(project.runs, job)
    left = sum(record is None for record in records.values())
    failed = [(job.label, r["missing_count"], r["errors"][:3]) for job in unique
              if (r := records[job.key]) is not None and not r["ok"]]
    print(f"characterize: {cells} cells at {nominal} points, {sigma_cells} cells by {samples} samples "
          f"at {sampled} sigma points, {count} runs simulated, {left} decks left", file=stream)
    for label, missing, errors in failed:
        print(f"  failed run: {label}, {missing} measures missing {'; '.join(errors)}", file=stream)
    if failed:
        return 1
    return 3 if left else 0
