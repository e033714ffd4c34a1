import contextlib
import csv
import dataclasses
import pathlib

from conftest import ROOT

from sugrid import cli


@dataclasses.dataclass
class Result:
    code: int
    figures: dict
    meets: dict
    reason: str


def run(folder, bench, netlist, cell, limits, *options):
    """sugrid sim of a bench at tt on one netlist of cell, text or a path, read back from its results.csv."""
    if not isinstance(netlist, pathlib.Path):
        path = folder / f"{cell}.spice"
        path.write_text(netlist)
        netlist = path
    out = folder / "sim"

    # a limits table includes the locked one by a path from the project root
    with contextlib.chdir(ROOT):
        code = cli.main(["sim", str(bench), "--netlist", str(netlist), "--limits", str(limits), "--out", str(out),
                         "--jobs", "1", "--spice", str(folder / "spice"), *options])

    with open(out / pathlib.Path(bench).stem / "results.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    passing = [row for row in rows if row["status"] == "passed"]
    return Result(code, {row["figure"]: float(row["value"]) for row in passing},
                  {row["figure"]: row["meets"] for row in passing},
                  "; ".join(row["reason"] for row in rows if row["status"] == "failed"))


def passed(result):
    assert result.code == 0, result.reason
    assert not result.reason
    return result.figures


def assert_failed(result, reason):
    assert result.code == 1
    assert not result.figures
    assert reason in result.reason, result.reason


def built_netlist(tmp_path_factory, cell):
    """build/spice/CELL.spice of make build, or a fresh build of that cell alone when it is missing."""
    built = ROOT / "build" / "spice" / f"{cell}.spice"
    if built.is_file():
        return built
    folder = tmp_path_factory.mktemp("build")
    assert cli.main(["build", cell, "--out", str(folder)]) == 0
    return folder / "spice" / f"{cell}.spice"
