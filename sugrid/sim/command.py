import pathlib
import sys

from .. import prims
from . import ngspice, results
from .corners import LIMITS, SimError
from .deck import SPICE
from .sweep import sweep


def add_parser(commands):
    sim = commands.add_parser("sim", help="a bench at corners and mismatch samples, a table of every figure")
    sim.add_argument("bench", help="a deck such as benches/rb_dc.sp, or its name in benches/")
    sim.add_argument("--corners", default="tt", help="corners of the locked table, comma-separated, or all")
    sim.add_argument("--mc", type=int, default=0, help="mismatch samples at each corner beside the nominal run")
    sim.add_argument("--seed", type=int, default=1, help="seed of the mismatch samples (default 1)")
    sim.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the core count)")
    sim.add_argument("--out", default="build/sim", help="run root, one folder for each run")
    sim.add_argument("--netlist", action="append", default=[], help="a cell netlist to use (repeatable)")
    sim.add_argument("--spice", default=str(SPICE), help="folder of CELL.spice for the other cells")
    sim.add_argument("--limits", default=str(LIMITS), help="the locked table of corners and [[spec]] rows")
    sim.add_argument("--time-out", type=float, default=ngspice.TIME_OUT,
                     help="seconds of wall clock after which a run is stopped and fails")
    sim.add_argument("--kit", default=prims.KIT)
    return sim


def bench_path(text):
    path = pathlib.Path(text)
    if path.suffix or path.parent != pathlib.Path("."):
        return path
    return pathlib.Path("benches") / f"{text}.sp"


def run(args):
    """Prints the table and writes it as CSV; returns 1 when a run failed, 2 when nothing could run."""
    bench = bench_path(args.bench)
    try:
        runs, limits = sweep(bench, args.corners, args.mc, args.seed, args.jobs, args.out, args.netlist,
                             args.spice, args.limits, args.time_out, args.kit)
    except SimError as error:
        print(f"sugrid: error: {error}", file=sys.stderr)
        return 2
    table = results.rows(runs, limits)
    path = pathlib.Path(args.out) / bench.stem / "results.csv"
    results.write_csv(path, table)
    print(results.text(runs, limits), end="")
    failed = sum(not run.passed for run in runs)
    print(f"{len(runs)} runs, {failed} failed; table in {path}")
    return 1 if failed else 0
