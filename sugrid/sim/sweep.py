import concurrent.futures
import os
import pathlib

from .. import prims
from . import ngspice
from .corners import LIMITS, SimError, pick, read_corners, read_limits
from .deck import SPICE, assemble, find_netlists, read_bench
from .results import Run


def workers(jobs=None):
    cores = os.cpu_count() or 1
    if jobs is None:
        return cores
    if jobs < 1:
        raise SimError(f"--jobs must be at least 1, got {jobs}")
    return min(jobs, cores)


def plan(bench, corners, samples=0, seed=1, netlists=(), spice=SPICE, kit=prims.KIT):
    """Every run of a sweep as (corner, sample, deck): the nominal run, then samples 1 to N at each corner."""
    files = find_netlists(bench, netlists, spice, kit)
    return [(corner, sample, assemble(bench, corner, sample, seed, files, kit))
            for corner in corners for sample in range(samples + 1)]


def sweep(bench_path, corner_names, samples=0, seed=1, jobs=None, out="build/sim", netlists=(), spice=SPICE,
          limits_path=LIMITS, time_out=ngspice.TIME_OUT, kit=prims.KIT):
    """Runs a bench at every named corner and sample, one ngspice process in its own folder for each run."""
    if samples < 0:
        raise SimError(f"--mc must not be negative, got {samples}")
    bench = read_bench(bench_path)
    corners = pick(read_corners(limits_path), corner_names)
    limits = read_limits(bench.name, limits_path)
    expected = tuple(dict.fromkeys(bench.expected + tuple(limits)))
    runs = plan(bench, corners, samples, seed, netlists, spice, kit)
    ngspice.spiceinit(kit)

    root = pathlib.Path(out) / bench.name

    def one(corner, sample, deck):
        folder = root / corner.name / f"s{sample:03d}"
        try:
            outcome = ngspice.run(folder, deck.text, deck.netlists, expected, time_out, kit)
            figures, failures = outcome.figures, outcome.failures
        except (SimError, OSError) as error:
            figures, failures = {}, [f"run could not start: {error}"]
        return Run(bench.name, corner.name, sample, deck.seed, str(folder), figures, failures)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers(jobs)) as pool:
        futures = [pool.submit(one, corner, sample, deck) for corner, sample, deck in runs]
        done = [future.result() for future in futures]
    return done, limits
