import pytest

from sugrid import cli, coupling

NETLIST = """* extracted
.subckt cell vdd vss inp inn outp outn
X0 inp outn cap_cmim l=4u w=4u
Cw0 inp outn 1e-15
Cw1 outn inp 2.5f
Cw2 inp vss 4.2e-15
Cw3 inn vss 0.5f
Cw4 outp outn 7f
.ends cell
"""


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_pairs_add_up_in_either_order(tmp_path):
    pairs = coupling.read(write(tmp_path, NETLIST))

    assert pairs[("inp", "outn")] == pytest.approx(3.5e-15)
    assert coupling.of_net(pairs, "inp") == [("vss", pytest.approx(4.2e-15)), ("outn", pytest.approx(3.5e-15))]


def test_largest_first_whatever_the_line_order(tmp_path):
    swapped = NETLIST.replace("Cw2 inp vss 4.2e-15", "Cw2 inp vss 3.4e-15")
    found = coupling.of_net(coupling.read(write(tmp_path, swapped)), "inp")

    assert [net for net, _ in found] == ["outn", "vss"]


def test_table_in_femtofarads(tmp_path, capsys):
    assert cli.main(["coupling", str(write(tmp_path, NETLIST)), "--nets", "inp", "--to", "outn"]) == 0
    rows = capsys.readouterr().out.splitlines()

    assert "| inp | outn | 3.50 |" in rows
    assert "| inp | all nets | 7.70 |" in rows
    assert not any("| vss |" in row for row in rows)


@pytest.mark.parametrize("text, reason", [
    (NETLIST.replace("2.5f", "2.5q"), "not a capacitance"),
    (NETLIST.replace("Cw3 inn vss 0.5f", "Cw3 inn vss"), "is not 'Cname net net value'"),
    (NETLIST.replace(".ends cell\n", ""), "without .ends"),
    ("* nothing\n.subckt cell a b\nR0 a b 1k\n.ends cell\n", "no wiring capacitors"),
])
def test_garbled_netlist_fails(tmp_path, capsys, text, reason):
    assert cli.main(["coupling", str(write(tmp_path, text)), "--nets", "inp"]) == 1
    assert reason in capsys.readouterr().err


def test_missing_netlist_and_net_fail(tmp_path, capsys):
    assert cli.main(["coupling", str(tmp_path / "none.spice"), "--nets", "inp"]) == 1
    assert "cannot be read" in capsys.readouterr().err
    assert cli.main(["coupling", str(write(tmp_path, NETLIST)), "--nets", "vcm"]) == 1
    assert "net vcm has no wiring capacitors" in capsys.readouterr().err
