from .corners import Corner, Limit, SimError, pick, read_corners, read_limits, sections
from .deck import Bench, assemble, find_netlists, read_bench, run_seed
from .ngspice import read_figures
from .results import Run, worst
from .sweep import sweep
