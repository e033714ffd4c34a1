import pathlib

import pytest

from sugrid import cli, sizing

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

PAIR_ARGS = ["prim", "pair", "--w", "24u", "--l", "1u", "--fingers", "8", "--centroid", "ABBA", "--dummies", "2"]
MIRROR_ARGS = ["prim", "mirror", "--ratio", "3:1", "--cascode", "--interdigitate"]
HBT_ARGS = ["prim", "hbt-array", "--ratio", "1:8", "--centroid"]
PSEUDORES_ARGS = ["prim", "pseudores", "--big", "5u/20u", "--end", "0.25u/0.25u", "--stages", "4"]
MIM_ARGS = ["prim", "mim", "--c", "50f", "--pair", "--dummies", "1"]
RES_ARGS = ["prim", "res", "--type", "rsil", "--value", "21.5k"]
MOS_CELLS = [cell for cell, make in sizing.CELLS.items() if make()["kind"] == "mos_row"]


def outputs(folder):
    folder = pathlib.Path(folder)
    files = []
    for cell in sizing.CELLS:
        files += [folder / "sizes" / f"{cell}.json", folder / "spice" / f"{cell}.spice", folder / "gds" / f"{cell}.gds"]
    for primitive in ("pair", "mirror", "hbt_array", "pseudores", "mim", "res"):
        files += [folder / "prim" / f"{primitive}.{suffix}" for suffix in ("json", "spice", "gds")]
    return files


def build_all(folder):
    folder = pathlib.Path(folder)
    assert cli.main(["build", "--out", str(folder)]) == 0
    assert cli.main(PAIR_ARGS + ["--out", str(folder / "prim")]) == 0
    assert cli.main(MIRROR_ARGS + ["--out", str(folder / "prim")]) == 0
    assert cli.main(HBT_ARGS + ["--out", str(folder / "prim")]) == 0
    assert cli.main(PSEUDORES_ARGS + ["--out", str(folder / "prim")]) == 0
    assert cli.main(MIM_ARGS + ["--out", str(folder / "prim")]) == 0
    assert cli.main(RES_ARGS + ["--out", str(folder / "prim")]) == 0
    return folder


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The folder of make build, or a fresh build of the same cells when build/ is incomplete."""
    if all(path.is_file() for path in outputs(BUILD)):
        return BUILD
    return build_all(tmp_path_factory.mktemp("build"))
