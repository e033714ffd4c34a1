import pytest
from cli_run import assert_nothing_written, assert_refused, replace, run
from conftest import PAIR_ARGS as PAIR

from sugrid import build


BAD_INPUTS = {
    "negative width": (replace(PAIR, "--w", "-1u"), r"positive|negative"),
    "zero width": (replace(PAIR, "--w", "0u"), r"--w.*positive"),
    "zero fingers": (replace(PAIR, "--fingers", "0"), r"finger count.*positive"),
    "odd fingers for ABBA": (replace(PAIR, "--fingers", "3"), r"ABBA.*multiple of 2.*3"),
    "unknown option": (PAIR + ["--fingerz", "4"], r"unrecognized arguments: --fingerz"),
    "mirror ratio 0:1": (["prim", "mirror", "--ratio", "0:1"], r"ratio.*positive.*0:1"),
    "mirror ratio 1:0": (["prim", "mirror", "--ratio", "1:0"], r"ratio.*positive.*1:0"),
    "garbled ratio": (["prim", "mirror", "--ratio", "3to1"], r"3to1"),
    "pair kit": (PAIR + ["--kit", "nokit"], r"kit 'nokit'"),
    "mirror kit": (["prim", "mirror", "--ratio", "3:1", "--kit", "nokit"], r"kit 'nokit'"),
    "build kit": (["build", "--kit", "nokit"], r"kit 'nokit'"),
    "unknown cell": (["build", "rfc_nothing"], r"rfc_nothing"),
    "pair length": (replace(PAIR, "--l", "20u"), r"L = 20 um.*model's range of 0\.13 um to 10 um"),
    "mirror length": (["prim", "mirror", "--ratio", "3:1", "--l", "20u"], r"L = 20 um.*range of 0\.13 um to 10 um"),
    "cascode length": (
        ["prim", "mirror", "--ratio", "3:1", "--cascode", "--cascode-l", "20u"],
        r"L = 20 um.*range of 0\.13 um to 10 um",
    ),
    "garbled width": (replace(PAIR, "--w", "abc"), r"--w.*'abc' is not a length"),
    "garbled length": (replace(PAIR, "--l", "1x"), r"--l.*'1x' is not a length"),
}


@pytest.mark.parametrize("argv, message", BAD_INPUTS.values(), ids=BAD_INPUTS.keys())
def test_bad_input_fails_cleanly(argv, message, tmp_path, capsys):
    assert_refused(argv, message, tmp_path, capsys)


def test_negative_width_with_equals_sign(tmp_path, capsys):
    out = tmp_path / "out"
    argv = [word for word in PAIR if word not in ("--w", "24u")] + ["--w=-1u", "--out", str(out)]
    code, error = run(argv, capsys)

    assert code == 2
    assert "a size must be positive, got '-1u'" in error
    assert_nothing_written(out)


def test_missing_kit_root_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "out"
    code, error = run(PAIR + ["--out", str(out)], capsys)

    assert code == 2
    assert "sugrid: error: PDK_ROOT is not set" in error
    assert_nothing_written(out)


def test_failed_build_leaves_no_cell_behind(tmp_path, capsys, monkeypatch):
    # stand in for klayout so the second cell fails without a layout run
    def layout(sizes_path, gds_path):
        if '"cell": "rfc_mirror"' in open(sizes_path).read():
            raise build.BuildError("layout of rfc_mirror failed")
        open(gds_path, "w").close()

    monkeypatch.setattr(build, "layout", layout)
    out = tmp_path / "out"
    code, error = run(["build", "rfc_quad", "rfc_mirror", "--out", str(out)], capsys)

    assert code == 2
    assert "rfc_mirror" in error
    assert_nothing_written(out)
