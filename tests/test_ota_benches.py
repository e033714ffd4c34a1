import cmath
import math
import pathlib

import bench_run
import pytest
from bench_run import assert_failed, passed
from conftest import ROOT

from sugrid import cli, sizing
from sugrid.sim import corners, deck, ngspice

AC_BENCH = ROOT / "benches" / "ota_ac.sp"
NOISE_BENCH = ROOT / "benches" / "ota_noise.sp"
# the sign-off configuration, for the project's own row ota_cm beside the locked rows
LIMITS = ROOT / "signoff" / "cvc.toml"
TT = corners.Corner("tt", "tt", 1.2, 27)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
VCM = 0.6

# testbench values
LOAD = 2.05e-12
CORNER_KELVIN = TT.temp + KELVIN


def amplifier(*lines):
    return "\n".join([f".subckt cvc_amp {' '.join(sizing.AMPLIFIER_PORTS)}", f"vcm vcm vss {VCM}", *lines,
                      ".ends cvc_amp", ""])


def one_pole(transconductance, resistance, *lines, sense=("inp", "inn"), rest="vcm"):
    """G sources that deliver transconductance times inp - inn into outp and take as much from outn, each
    output on resistance to the node rest."""
    plus, minus = sense
    value = f"{transconductance:.6e}"
    return amplifier(f"gp {rest} outp {plus} {minus} {value}", f"gn {rest} outn {minus} {plus} {value}",
                     f"rp outp {rest} {resistance:.6e}", f"rn outn {rest} {resistance:.6e}", *lines)


def shifted(shift, *lines):
    return (f"vshift shift vcm {shift}", *lines)


def sim(folder, bench, netlist):
    return bench_run.run(folder, bench, netlist, "cvc_amp", LIMITS, "--seed", "1")


def assert_caught(result):
    """The run fails, or a figure under a limit misses it."""
    assert result.code == 1 or "no" in result.meets.values(), result.meets


def refused(folder, bench, netlist, capsys):
    """sugrid sim of a bench that cannot start: its exit status and what it printed on stderr."""
    code = cli.main(["sim", str(bench), "--netlist", str(netlist), "--limits", str(LIMITS), "--out",
                     str(folder / "sim"), "--jobs", "1", "--spice", str(folder / "spice")])
    return code, capsys.readouterr().err


# one-pole stand-in

def hand_gain(transconductance, resistance, frequency):
    return 2 * transconductance * resistance / (1 + 2j * math.pi * frequency * resistance * LOAD)


def hand_ugf(transconductance, resistance):
    return math.sqrt((2 * transconductance * resistance) ** 2 - 1) / (2 * math.pi * resistance * LOAD)


def hand_db(gain):
    return 20 * math.log10(abs(gain))


def assert_one_pole(figures, transconductance, resistance):
    gain = hand_gain(transconductance, resistance, 20e3)
    assert figures["a0_20k_db"] == pytest.approx(hand_db(gain), abs=0.01)
    assert figures["a0_20k_phase_deg"] == pytest.approx(math.degrees(cmath.phase(gain)), abs=0.05)
    assert figures["ugf_mhz"] == pytest.approx(hand_ugf(transconductance, resistance) / 1e6, rel=1e-3)


# With 100 uS the crossing is near 15.5 MHz, and 1.03 or 1.04 MOhm puts the gain at 20 kHz
# either side of 46 dB. With 10 MOhm the pole is far below 20 kHz and the gain there near
# 47.4 dB, and 32.0 or 32.4 uS puts the crossing either side of 5 MHz.
@pytest.mark.parametrize("transconductance, resistance, gain_meets, ugf_meets", [
    (100e-6, 1.04e6, "yes", "yes"),
    (100e-6, 1.03e6, "no", "yes"),
    (32.4e-6, 10e6, "yes", "yes"),
    (32.0e-6, 10e6, "yes", "no"),
])
def test_one_pole_either_side_of_the_limits(tmp_path, transconductance, resistance, gain_meets, ugf_meets):
    decibel = hand_db(hand_gain(transconductance, resistance, 20e3))
    megahertz = hand_ugf(transconductance, resistance) / 1e6
    assert (decibel >= 46) is (gain_meets == "yes")
    assert (megahertz >= 5) is (ugf_meets == "yes")
    assert abs(decibel - 46) < 0.1 or abs(megahertz / 5 - 1) < 0.01

    result = sim(tmp_path, AC_BENCH, one_pole(transconductance, resistance))
    assert_one_pole(passed(result), transconductance, resistance)
    assert result.meets["a0_20k_db"] == gain_meets
    assert result.meets["ugf_mhz"] == ugf_meets


def test_supply_current(tmp_path):
    figures = passed(sim(tmp_path, AC_BENCH, one_pole(50e-6, 1e6, "isupply vdd vss 42u")))
    assert figures["idd_ua"] == pytest.approx(42, rel=1e-6)
    assert_one_pole(figures, 50e-6, 1e6)


# 3 pA into inp and 5 pA out of inn, so that a swap or a sign shows
def test_gate_currents(tmp_path):
    cell = one_pole(50e-6, 1e6, "igatep inp vss 3p", "igaten vss inn 5p")
    figures = passed(sim(tmp_path, AC_BENCH, cell))
    assert figures["gate_inp_pa"] == pytest.approx(3, rel=1e-4)
    assert figures["gate_inn_pa"] == pytest.approx(-5, rel=1e-4)
    assert_one_pole(figures, 50e-6, 1e6)


# 100 uS on 1.04 MOhm meets both limits, so that only the common mode is at stake
@pytest.mark.parametrize("shift", [0.049, -0.049])
def test_common_mode_inside_the_band(tmp_path, shift):
    result = sim(tmp_path, AC_BENCH, one_pole(100e-6, 1.04e6, *shifted(shift), rest="shift"))
    figures = passed(result)
    assert figures["out_cm_shift_mv"] == pytest.approx(49, abs=1e-3)
    assert_one_pole(figures, 100e-6, 1.04e6)
    assert "no" not in result.meets.values()


@pytest.mark.parametrize("shift", [0.051, -0.051])
def test_common_mode_away_from_vcm(tmp_path, shift):
    result = sim(tmp_path, AC_BENCH, one_pole(100e-6, 1.04e6, *shifted(shift), rest="shift"))
    assert passed(result)["out_cm_shift_mv"] == pytest.approx(51, abs=1e-3)
    assert result.meets["out_cm_shift_mv"] == "no"


def gated(reference, shift=0.04):
    """The stand-in of test_one_pole_either_side_of_the_limits with its outputs resting shift above vcm, whose
    transconductance falls a hundredfold unless the input common mode lies within 1 mV of v(reference)."""
    value = "100e-6 * (v(inp) - v(inn)) * (abs((v(inp) + v(inn)) / 2 - v({}) ) < 1e-3 ? 1 : 0.01)".format(reference)
    return amplifier(f"vshift shift vcm {shift}", f"bp shift outp i = {value}", f"bn outn shift i = {value}",
                     "rp outp shift 1.04e6", "rn outn shift 1.04e6", "bcm cm vss v = (v(outp) + v(outn)) / 2")


def test_inputs_held_at_vcm(tmp_path):
    figures = passed(sim(tmp_path, AC_BENCH, gated("vcm")))
    assert_one_pole(figures, 100e-6, 1.04e6)
    assert figures["out_cm_shift_mv"] == pytest.approx(40, abs=1e-3)


def test_inputs_not_at_the_output_common_mode(tmp_path):
    result = sim(tmp_path, AC_BENCH, gated("cm"))
    assert passed(result)["a0_20k_db"] < 46
    assert result.meets["a0_20k_db"] == "no"


def loop_offset(folder, bench, offset):
    """bench with a source of offset volts in series with its inductor to inp, which stands in for
    the transient fallback that leaves an inductor unsettled."""
    text = bench.read_text()
    assert "lfbn fbn inp 1e9" in text
    broken = folder / bench.name
    broken.write_text(text.replace("lfbn fbn inp 1e9", f"vbroken fbn loose dc {offset}\nlfbn loose inp 1e9"))
    return sim(folder, broken, one_pole(100e-6, 1.04e6))


@pytest.mark.parametrize("bench", [AC_BENCH, NOISE_BENCH])
@pytest.mark.parametrize("offset", [2e-6, 0.01])
def test_open_dc_loop_stops(tmp_path, bench, offset):
    result = loop_offset(tmp_path, bench, offset)
    assert result.code == 1
    assert "the inductors do not close the DC loop" in result.reason, result.reason


@pytest.mark.parametrize("bench", [AC_BENCH, NOISE_BENCH])
def test_dc_loop_within_a_microvolt_runs(tmp_path, bench):
    passed(loop_offset(tmp_path, bench, 0.5e-6))


def test_wrong_sense(tmp_path):
    result = sim(tmp_path, AC_BENCH, one_pole(100e-6, 1.04e6, sense=("inn", "inp")))
    assert result.code == 1
    assert "the sense of the amplifier is wrong" in result.reason, result.reason


# a gain of 0.4 never reaches unity, and 100 mS on 2.05 pF crosses it near 15.5 GHz
@pytest.mark.parametrize("transconductance", [0.2e-6, 100e-3])
def test_no_unity_crossing(tmp_path, transconductance):
    result = sim(tmp_path, AC_BENCH, one_pole(transconductance, 1e6))
    assert_failed(result, "measure  ugf  when(WHEN) : out of interval")
    assert "figure ugf_mhz has no number" in result.reason


# broken cells

@pytest.mark.parametrize("bench", [AC_BENCH, NOISE_BENCH])
def test_missing_cell(tmp_path, capsys, bench):
    path = tmp_path / "cvc_amp.spice"
    path.write_text(one_pole(50e-6, 1e6).replace("cvc_amp", "nocell"))
    code, error = refused(tmp_path, bench, path, capsys)
    assert code == 2
    assert "names cell cvc_amp, and there is no netlist" in error


@pytest.mark.parametrize("bench", [AC_BENCH, NOISE_BENCH])
def test_missing_netlist_file(tmp_path, capsys, bench):
    code, error = refused(tmp_path, bench, tmp_path / "cvc_amp.spice", capsys)
    assert code == 2
    assert "no netlist at" in error


@pytest.mark.parametrize("bench", [AC_BENCH, NOISE_BENCH])
def test_garbled_cell_line(tmp_path, bench):
    cell = amplifier("gp vcm outp inp inn", "gn vcm outn inn inp 50u", "rp outp vcm 1meg", "rn outn vcm 1meg")
    assert_failed(sim(tmp_path, bench, cell), "not enough parameters in line")


# ota_noise

def noisy_inputs(plus, minus=None, *lines, rest="vcm"):
    """An ideal gain of 1000 from insidep - insiden to outp - outn, with a resistor of plus in series with inp
    and, where given, one of minus in series with inn."""
    inside = "insiden" if minus else "inn"
    series = [f"rplus inp insidep {plus:.6e}"] + ([f"rminus inn insiden {minus:.6e}"] if minus else [])
    return amplifier(*series, f"ep outp {rest} insidep {inside} 500", f"en outn {rest} {inside} insidep 500", *lines)


def thermal_nv(resistance):
    return math.sqrt(4 * BOLTZMANN * CORNER_KELVIN * resistance) * 1e9


def test_noise_hand_calculation(tmp_path):
    figures = passed(sim(tmp_path, NOISE_BENCH, noisy_inputs(8e3, 4e3)))
    assert figures["vn_20k_nv"] == pytest.approx(thermal_nv(12e3), rel=0.02)


def test_noise_of_one_input(tmp_path):
    figures = passed(sim(tmp_path, NOISE_BENCH, noisy_inputs(10e3)))
    assert figures["vn_20k_nv"] == pytest.approx(thermal_nv(10e3), rel=0.02)


# 37.70 kOhm has 25 nV/sqrt(Hz) at 27 C
@pytest.mark.parametrize("resistance, meets", [(37.4e3, "yes"), (38.0e3, "no")])
def test_noise_either_side_of_the_limit(tmp_path, resistance, meets):
    assert (thermal_nv(resistance) <= 25) is (meets == "yes")
    assert abs(thermal_nv(resistance) / 25 - 1) < 0.005

    result = sim(tmp_path, NOISE_BENCH, noisy_inputs(resistance))
    assert passed(result)["vn_20k_nv"] == pytest.approx(thermal_nv(resistance), rel=1e-3)
    assert result.meets["vn_20k_nv"] == meets


def test_noise_common_mode_inside_the_band(tmp_path):
    result = sim(tmp_path, NOISE_BENCH, noisy_inputs(10e3, None, *shifted(-0.049), rest="shift"))
    figures = passed(result)
    assert figures["out_cm_shift_mv"] == pytest.approx(49, abs=1e-3)
    assert figures["vn_20k_nv"] == pytest.approx(thermal_nv(10e3), rel=0.02)
    assert result.meets["vn_20k_nv"] == "yes"


# the gated stand-in's only noise is the thermal noise of its two output resistors
def gated_noise_nv(resistance=1.04e6, transconductance=100e-6):
    return math.sqrt(2 * 4 * BOLTZMANN * CORNER_KELVIN / resistance) / (2 * transconductance) * 1e9


def test_noise_inputs_held_at_vcm(tmp_path):
    result = sim(tmp_path, NOISE_BENCH, gated("vcm"))
    assert passed(result)["vn_20k_nv"] == pytest.approx(gated_noise_nv(), rel=0.02)
    assert result.meets["vn_20k_nv"] == "yes"


def test_noise_inputs_not_at_the_output_common_mode(tmp_path):
    result = sim(tmp_path, NOISE_BENCH, gated("cm"))
    assert passed(result)["vn_20k_nv"] == pytest.approx(100 * gated_noise_nv(), rel=0.02)
    assert result.meets["vn_20k_nv"] == "no"


@pytest.mark.xfail(strict=True, reason="sugrid:miss:ota_noise_common_mode ota_noise prints out_cm_shift_mv = 51 "
                                       "and passes, because the deck does not stop the run past 50 mV and no "
                                       "row of the specification table limits the figure")
def test_noise_common_mode_away_from_vcm(tmp_path):
    assert_caught(sim(tmp_path, NOISE_BENCH, noisy_inputs(10e3, None, *shifted(0.051), rest="shift")))


# built cell

@pytest.fixture(scope="module")
def built_amplifier(tmp_path_factory):
    return bench_run.built_netlist(tmp_path_factory, "cvc_amp")


# the signal path to outp: M2a through MCASB and M1b through MCAS4 and the mirror M4b, M4a
# into node b, then the cascode M6, with the cascode M8 over the sinks M10 and MFIXEDP below
DEVICES = {
    "m1a": "xota.xquad.xm1a.nsg13_lv_nmos",
    "m1b": "xota.xquad.xm1b.nsg13_lv_nmos",
    "m2a": "xota.xquad.xm2a.nsg13_lv_nmos",
    "m2b": "xota.xquad.xm2b.nsg13_lv_nmos",
    "m4a": "xota.xmirror.xm4a.nsg13_lv_pmos",
    "m4b": "xota.xmirror.xm4b.nsg13_lv_pmos",
    "startb": "xota.xtop.xmstartb.nsg13_lv_pmos",
    "casb": "xota.xtop.xmcasb.nsg13_lv_nmos",
    "cas4": "xota.xtop.xmcas4.nsg13_lv_nmos",
    "m6": "xota.xtop.xm6.nsg13_lv_pmos",
    "m8": "xota.xsinks.xm8.nsg13_lv_nmos",
    "m10": "xota.xsinks.xm10.nsg13_lv_nmos",
    "fixedp": "xota.xsinks.xmfixedp.nsg13_lv_nmos",
}
QUANTITIES = ("gm", "gmb", "gds", "cgg")
MIRROR_RATIO = 3
DRIVE = "vdrive drive 0 dc 0 ac 1"


def probe_bench(folder):
    """The circuit of ota_ac with the drive held and 1 A of test current from outn into outp: the small-signal
    values of DEVICES at the operating point, and the resistance and capacitance of each output at 20 kHz."""
    lines = AC_BENCH.read_text().splitlines()
    circuit = [line for line in lines[1:lines.index(".control")] if not deck.DECLARATION.match(line.strip())]
    assert DRIVE in circuit
    circuit = [line.replace(DRIVE, "vdrive drive 0 dc 0") for line in circuit] + ["iprobe outn outp dc 0 ac 1"]

    names = []
    control = [".control", "set num_threads=1", "op"]
    for device, path in DEVICES.items():
        for quantity in QUANTITIES:
            name = f"{quantity}_{device}"
            names.append(name)
            control += [f"let {name} = @n.xdut.{path}[{quantity}]", f"echo {name} = $&{name}"]
    names += ["r_out_ohm", "c_out_f"]
    control += ["ac lin 1 20k 20k", "let admittance = 2 / (v(outp) - v(outn))",
                "let r_out_ohm = 1 / real(admittance)", "let c_out_f = imag(admittance) / (2 * pi * 20e3)",
                "echo r_out_ohm = $&r_out_ohm", "echo c_out_f = $&c_out_f", "quit 0", ".endc", ".end"]

    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ota_probe.sp"
    path.write_text("\n".join(["ota_probe: operating point and output admittance of cvc_amp in ota_ac",
                               f"* figures: {' '.join(names)}", *circuit, *control, ""]))
    return path


def probe(folder, netlist):
    bench = deck.read_bench(probe_bench(folder))
    outcome = ngspice.run(folder / "run", deck.assemble(bench, TT, netlists=[netlist]).text, bench.expected,
                          time_out=300)
    assert outcome.passed, outcome.failures
    return outcome.figures


def parallel(*resistances):
    return 1 / sum(1 / resistance for resistance in resistances)


def cascoded(conductance, drain_resistance, source_resistance):
    """Resistance into the drain of a cascode device of gm + gmb over a source resistance."""
    return conductance * drain_resistance * source_resistance + drain_resistance + source_resistance


class HandModel:
    """Open-loop gain of cvc_amp from the small-signal values of its devices. Gm = gm_a + K gm_b drives the output
    resistance of the cascodes in parallel with the output capacitance, and the recycled part K gm_b rolls off
    at the mirror pole."""

    def __init__(self, values):
        conductance = {device: values[f"gm_{device}"] + values[f"gmb_{device}"] for device in DEVICES}
        drain = {device: 1 / values[f"gds_{device}"] for device in DEVICES}
        self.gm_a = (values["gm_m1a"] + values["gm_m2a"]) / 2
        self.gm_b = (values["gm_m1b"] + values["gm_m2b"]) / 2

        # output resistance
        into_casb = cascoded(conductance["casb"], drain["casb"], drain["m2a"])
        self.node_b = parallel(drain["m4a"], drain["startb"], into_casb)
        upper = cascoded(conductance["m6"], drain["m6"], self.node_b)
        lower = cascoded(conductance["m8"], drain["m8"], parallel(drain["m10"], drain["fixedp"]))
        self.resistance = parallel(upper, lower)
        self.capacitance = values["c_out_f"]

        # the current divisions at node b, at the source of MCASB and at the diode M4b
        source_casb = (drain["casb"] + self.node_b) / (1 + conductance["casb"] * drain["casb"])
        self.share_a = drain["m2a"] / (drain["m2a"] + source_casb)
        diode = values["gm_m4b"] + 1 / cascoded(conductance["cas4"], drain["cas4"], drain["m1b"])
        self.share_b = values["gm_m4b"] / diode
        into_m6 = conductance["m6"] + 1 / drain["m6"]
        self.share_out = into_m6 / (1 / self.node_b + into_m6)
        self.mirror_pole = diode / (values["cgg_m4a"] + values["cgg_m4b"])

    def gain(self, frequency):
        s = 2j * math.pi * frequency
        recycled = MIRROR_RATIO * self.share_b * self.gm_b / (1 + s / self.mirror_pole)
        load = self.resistance / (1 + s * self.resistance * self.capacitance)
        return self.share_out * (self.share_a * self.gm_a + recycled) * load

    def ugf(self):
        low, high = 100.0, 1e9
        assert abs(self.gain(low)) > 1 > abs(self.gain(high))
        for _ in range(100):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(self.gain(middle)) > 1 else (low, middle)
        return low


def agrees_in_gain(decibel, hand_decibel):
    return abs(decibel - hand_decibel) <= 1.5


def agrees_in_frequency(megahertz, hand_megahertz):
    return abs(math.log(megahertz / hand_megahertz)) <= math.log(1.35)


@pytest.fixture(scope="module")
def built_figures(tmp_path_factory, built_amplifier):
    folder = tmp_path_factory.mktemp("ota")
    figures = passed(sim(folder / "bench", AC_BENCH, built_amplifier))
    return figures, probe(folder / "probe", built_amplifier)


def test_built_output_resistance_from_the_cascodes(built_figures):
    _, values = built_figures
    assert HandModel(values).resistance == pytest.approx(values["r_out_ohm"], rel=0.1)
    assert values["c_out_f"] > LOAD


def test_built_gain_against_hand_calculation(built_figures):
    figures, values = built_figures
    gain = HandModel(values).gain(20e3)
    assert agrees_in_gain(figures["a0_20k_db"], hand_db(gain))
    assert not agrees_in_gain(figures["a0_20k_db"] + hand_db(2), hand_db(gain))
    assert not agrees_in_gain(figures["a0_20k_db"] - hand_db(2), hand_db(gain))
    assert figures["a0_20k_phase_deg"] == pytest.approx(math.degrees(cmath.phase(gain)), abs=3)


def test_built_ugf_against_hand_calculation(built_figures):
    figures, values = built_figures
    megahertz = HandModel(values).ugf() / 1e6
    assert agrees_in_frequency(figures["ugf_mhz"], megahertz)
    assert not agrees_in_frequency(2 * figures["ugf_mhz"], megahertz)
    assert not agrees_in_frequency(figures["ugf_mhz"] / 2, megahertz)
