import re

import pytest
from conftest import ROOT
from ngspice_run import run

from sugrid.sim import corners, deck, ngspice

SS_HOT_LOW = corners.Corner("ss_hot_low", "ss", 1.1, 125, "wcs", "wcs", "wcs")
CHARGE = 1.602176634e-19


def transconductance(folder):
    """gm of the built half device in the bias of the bench, at ss, 125 C."""
    text = """gm of the built half device
.lib cornerMOSlv.lib mos_ss
.temp 125
vdd vdd 0 1.1
vsource source 0 0.3
idrain vdd drain 5u
lhold drain hold 1e9
vshift hold gate dc 0.14
xbuilt drain gate source 0 sg13_lv_nmos w=96u l=1u ng=16 m=1
.control
op
let gm = @n.xbuilt.nsg13_lv_nmos[gm]
echo "gm = $&gm"
.endc
.end
"""
    return float(re.search(r"^gm = (\S+)$", run(folder, text), re.MULTILINE).group(1))


# Above the flicker corner a device in weak inversion has the shot noise
# 2 q I at its drain, so its input-referred floor is sqrt(2 q I) / gm.
def test_thermal_floor_against_hand(tmp_path):
    bench = deck.read_bench(ROOT / "benches" / "quad_noise.sp")
    outcome = ngspice.run(tmp_path / "bench", deck.assemble(bench, SS_HOT_LOW).text, bench.expected, 300)
    assert outcome.passed, outcome.failures
    hand = (2 * CHARGE * 5e-6) ** 0.5 / transconductance(tmp_path / "gm") * 1e9
    assert outcome.figures["built_20m_nv"] == pytest.approx(hand, rel=0.1)
    assert outcome.figures["built_20k_nv"] > outcome.figures["built_20m_nv"]


# The quad has 45 % of the noise power of the noise row, and its input-referred
# noise is 1.25 times the power of one half device.
QUAD_SHARE_NV = (0.45 * 25**2) ** 0.5


@pytest.mark.xfail(strict=True, reason="sugrid:miss:quad_noise_share the built 96 um / 1 um half device gives "
                                       "17.07 nV/sqrt(Hz) for the quad at ss, 125 C, over its 16.77")
def test_built_quad_within_its_noise_share(tmp_path):
    bench = deck.read_bench(ROOT / "benches" / "quad_noise.sp")
    outcome = ngspice.run(tmp_path / "bench", deck.assemble(bench, SS_HOT_LOW).text, bench.expected, 300)
    assert outcome.passed, outcome.failures
    assert outcome.figures["built_20k_nv"] * 1.25**0.5 <= QUAD_SHARE_NV


def test_cascoded_quad_within_its_noise_share(tmp_path):
    bench = deck.read_bench(ROOT / "benches" / "quad_noise.sp")
    outcome = ngspice.run(tmp_path / "bench", deck.assemble(bench, SS_HOT_LOW).text, bench.expected, 300)
    assert outcome.passed, outcome.failures
    assert outcome.figures["cascoded_20k_nv"] * 1.25**0.5 <= QUAD_SHARE_NV
