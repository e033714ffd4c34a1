from conftest import PAIR_ARGS

from sugrid import cli
from sugrid.check import cell


def test_primitive_prints_its_centroid_and_ring_check(tmp_path, capsys):
    code = cli.main(PAIR_ARGS + ["--out", str(tmp_path)])
    output = capsys.readouterr().out

    assert code == 0
    assert "pass  pair  centroid  MA,MB" in output
    assert "pass  pair  ring.metal  vss" in output
    assert "FAIL" not in output


def test_primitive_fails_when_its_check_fails(tmp_path, capsys, monkeypatch):
    failing = cell.Result("pair", "centroid", "MA,MB", False, "spread 0.0200 um (tolerance 0.01 um)")
    monkeypatch.setattr(cell, "check", lambda gds, sizes: [failing])

    code = cli.main(PAIR_ARGS + ["--out", str(tmp_path)])
    output = capsys.readouterr().out

    assert code == 1
    assert "FAIL  pair  centroid  MA,MB" in output
