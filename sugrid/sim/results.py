import csv
import dataclasses
import io


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    sample: int
    seed: int
    folder: str
    figures: dict
    failures: list

    @property
    def passed(self):
        return not self.failures


def margin(value, limit):
    """Distance of a value inside its limit, negative outside; the least margin is the worst."""
    sides = []
    if limit.low is not None:
        sides.append(value - limit.low)
    if limit.high is not None:
        sides.append(limit.high - value)
    return min(sides)


def worst(runs, figure, limit):
    """The passing run whose value of figure has the least margin against the limit, or None."""
    if limit is None or (limit.low is None and limit.high is None):
        return None
    candidates = [run for run in runs if run.passed and figure in run.figures]
    if not candidates:
        return None
    return min(candidates, key=lambda run: margin(run.figures[figure], limit))


def figure_names(runs, limits):
    names = list(limits)
    for run in runs:
        names += [name for name in run.figures if name not in names]
    return names


def rows(runs, limits):
    """One row of the table for each figure of each run; a failed run has no values, only its reasons."""
    names = figure_names(runs, limits)
    marked = {name: worst(runs, name, limits.get(name)) for name in names}
    table = []
    for run in runs:
        base = {"bench": run.bench, "corner": run.corner, "sample": run.sample, "ngspice_seed": run.seed}
        if not run.passed:
            table.append(base | {"figure": "", "value": "", "min": "", "max": "", "worst": "", "meets": "",
                                 "status": "failed", "reason": "; ".join(run.failures), "folder": run.folder})
            continue
        for name in names:
            if name not in run.figures:
                continue
            limit = limits.get(name)
            value = run.figures[name]
            meets = "" if limit is None else ("yes" if margin(value, limit) >= 0 else "no")
            table.append(base | {
                "figure": name, "value": repr(value),
                "min": "" if limit is None or limit.low is None else limit.low,
                "max": "" if limit is None or limit.high is None else limit.high,
                "worst": "worst" if marked[name] is run else "", "meets": meets,
                "status": "passed", "reason": "", "folder": run.folder,
            })
    return table


COLUMNS = ["bench", "corner", "sample", "ngspice_seed", "figure", "value", "min", "max", "worst", "meets",
           "status", "reason", "folder"]


def write_csv(path, table):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(table)


def text(runs, limits):
    """The table as text: a line for each run, a column for each figure, the worst value starred."""
    names = figure_names(runs, limits)
    marked = {name: worst(runs, name, limits.get(name)) for name in names}
    header = ["bench", "corner", "sample"] + names
    lines = [header]
    for run in runs:
        line = [run.bench, run.corner, str(run.sample)]
        if run.passed:
            line += [f"{run.figures[name]:.5g}" + ("*" if marked[name] is run else "") if name in run.figures else "-"
                     for name in names]
        else:
            line += ["FAILED"] + [""] * (len(names) - 1) if names else ["FAILED"]
        lines.append(line)

    limit_line = ["limit", "", ""]
    for name in names:
        limit = limits.get(name)
        if limit is None:
            limit_line.append("")
        else:
            limit_line.append(" ".join(part for part in (
                "" if limit.low is None else f">={limit.low:g}", "" if limit.high is None else f"<={limit.high:g}")
                if part))
    lines.append(limit_line)

    widths = [max(len(line[index]) if index < len(line) else 0 for line in lines) for index in range(len(header))]
    stream = io.StringIO()
    for line in lines:
        stream.write("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() + "\n")
    for run in runs:
        if not run.passed:
            stream.write(f"FAILED {run.bench} {run.corner} sample {run.sample} ({run.folder}): "
                         f"{'; '.join(run.failures)}\n")
    for name in names:
        run = marked[name]
        if run is not None:
            verdict = "meets" if margin(run.figures[name], limits[name]) >= 0 else "misses"
            stream.write(f"worst {name} = {run.figures[name]:.6g} at {run.corner} sample {run.sample}, "
                         f"{verdict} the limit of row {', '.join(limits[name].rows)}\n")
    return stream.getvalue()
