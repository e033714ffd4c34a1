# Input common mode under gate leakage

The CVC inputs (inp, inn) have no DC path other than the two pseudo-resistors of `cvc_rb`, which tie them to the outputs at VCM. The gate oxide of the input quad of `rfc_quad` leaks, so at the operating point each input settles where the gate current of its two half devices equals the current through its Rb. Row in_cm of the specification bounds the distance of either input from VCM. The remedies named in the sugrid architecture (section "Gate leakage at the inputs") and in finding 8 of "Design review of the CVC plan" are compared here on the schematic, one attempt at a time, before `rfc_ota` is drawn.

## Testbench

`benches/in_cm_study.sp` holds the built netlists of `rfc_quad` and `cvc_rb`. Every node that the rest of the amplifier would set is held by the testbench.

| Node | Held at | Source of the value |
| --- | --- | --- |
| outn, outp | 0.6 V | VCM |
| rotor | 0 V | VB of the sensor model |
| tail | drain of an NMOS tail at 20 uA | sg13_lv_nmos of 40 um / 2 um in 4 fingers, mirroring an ideal 20 uA from an equal diode (a size of the testbench's own, because the tail of `rfc_ota` is not drawn yet) |
| a, b | vdd - 0.15 V | the share of M3a in the 0.3 V top headroom of M3a and M5 (architecture, section "Headroom at 1.1 V") |
| mirror3, mirror4 | vdd - Vsg(M3b) | an ideal buffer of a diode-connected replica of M3b as `rfc_mirror` draws it (sg13_lv_pmos of 16 um / 5 um, 2 fingers) at IT/4 = 5 uA |

Each input also has C0 = 2.5 pF to the rotor and Cpar = 2 pF to ground. They enter only the transient of the second method.

The inputs are forced by ideal sources, one for the common mode and one for half the difference. Each input feeds the quad gates and the chain through 0 V sources of their own, and the sum of the two source currents is the current that the cells deliver into that input. This current falls through zero where a floating input would settle. The testbench finds the common mode from a DC sweep from 0.05 V to 1.05 V in 5 mV steps with the difference held, then the difference from a sweep of +/- 0.15 V on each input in 2.5 mV steps with the common mode held, three times each. Each zero is read by linear interpolation between the two sweep points around it. The testbench prints no figure and exits with status 1 when a sweep has no falling zero crossing or more than one, or when the last passes still move the common mode or the difference by more than 1 mV. The incremental Rb is then read at the settled inputs as in rb_dc, from the real part of the admittance at 0.1 Hz, and the smaller of the two is printed.

As in rb_dc, Newton alone finds every operating point and vntol is 100 mV (see "Testbench rb_dc", section "Operating point at -40 C"). With the inputs forced, only the inner chain nodes are resolved that coarsely. At -40 C the chains are near 1e5 GOhm, so their current is small beside the gate current of about 1 pA.

| Figure | Meaning | Unit |
| --- | --- | --- |
| in_cm_shift_mv | larger distance of inp or inn from VCM | mV |
| in_dm_shift_mv | magnitude of inp - inn | mV |
| rb_gohm | smaller incremental Rb at the settled inputs | GOhm |
| gate_pa | current that the gates on inp deliver into inp with both inputs at VCM, positive when it pushes the input up | pA |
| inp_v, inn_v | settled inputs | V |
| mirror_v, tail_v | diode node and tail at the settled inputs | V |

The outputs are held, so in_dm_shift_mv is an open-loop difference. In the closed CVC the differential loop drives the outputs apart instead and holds inp - inn near zero.

### Second method

`benches/in_cm_settle.sp` holds the same circuit with the inputs floating on their sensor capacitances. It starts both inputs at VCM, runs a 40 s transient and prints the inputs at 40 s, provided they moved less than 1 mV over the last 10 s. The two methods agree within 0.16 mV.

| Corner | inp_v, in_cm_study | inp_v, in_cm_settle |
| --- | --- | --- |
| tt | 0.627757 | 0.627911 |
| ss_cold_low | 0.399156 | 0.399163 |
| ff_hot_high | 0.725978 | 0.725996 |

### Runs

Every figure in this report comes from commit f2b3fb6, built with `make build`, with these commands:

```
sugrid sim in_cm_study --corners all --jobs 3 --out build/sim/a1
sugrid sim in_cm_study --corners tt,ss_cold_low --mc 20 --seed 1 --jobs 3 --out build/sim/a1mc
sugrid sim in_cm_settle --corners tt,ss_cold_low,ff_hot_high --jobs 3 --out build/sim/settle
python -m sugrid.study_leakage cascoded
sugrid sim in_cm_cascode --corners all --jobs 3 --out build/sim/a2 --netlist build/candidates/cascoded/spice/rfc_quad.spice
sugrid sim in_cm_cascode --corners tt,ss_cold_low --mc 20 --seed 1 --jobs 3 --out build/sim/a2mc --netlist build/candidates/cascoded/spice/rfc_quad.spice
sugrid sim quad_noise --corners ss_hot_low --jobs 1 --out build/sim/noise
```

The corner tables give the nominal run (sample 0). The mismatch tables give the 20 samples from the kit's mismatch sections. The testbenches contain no kit resistor or capacitor, so ss_cold_low_bcs repeats ss_cold_low and ff_hot_high_wcs repeats ff_hot_high.

## Attempt 1: the chains as drawn

`cvc_rb` and `rfc_quad` are taken as built. Each chain is an end device of 0.25 um / 0.5 um, eight big devices of 0.5 um / 10 um and a second end device. These are the chains of the reference paper ("Low Power Capacitance-to-Voltage Converter for Magnetometer Interface IC", Section IV) with the big devices changed as in the architecture (section "Pseudo-resistor") to stay within the 10 um model limit and above 1.59 GOhm at ff, 125 C. Each half input device is 96 um / 1 um.

| Corner | inp_v (V) | in_cm_shift_mv | gate_pa | rb_gohm | mirror_v (V) | tail_v (V) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.628 | 27.8 | 0.832 | 730.1 | 0.668 | 0.415 |
| ss_cold_low | 0.399 | 200.9 | -0.973 | 1.151e5 | 0.510 | 0.125 |
| ss_hot_low | 0.592 | 7.7 | -0.432 | 22.18 | 0.553 | 0.423 |
| ff_hot_high | 0.726 | 126.0 | 116 | 2.314 | 0.956 | 0.625 |
| ff_cold_high | 0.807 | 207.5 | 20.0 | 3097 | 0.907 | 0.565 |
| ff_hot_low | 0.616 | 16.1 | 9.63 | 2.431 | 0.656 | 0.518 |
| sf_cold_low | 0.445 | 155.3 | -1.31 | 9266 | 0.582 | 0.184 |
| fs_hot_high | 0.779 | 179.0 | 50.5 | 13.02 | 0.878 | 0.651 |
| ss_cold_low_bcs | 0.399 | 200.9 | -0.973 | 1.151e5 | 0.510 | 0.125 |
| ff_hot_high_wcs | 0.726 | 126.0 | 116 | 2.314 | 0.956 | 0.625 |

| Corner | Samples | in_cm_shift_mv, least to largest | in_dm_shift_mv, largest | rb_gohm, least |
| --- | --- | --- | --- | --- |
| tt | 20 | 26.0 to 29.7 | 0.51 | 719 |
| ss_cold_low | 20 | 198.5 to 203.7 | 0.55 | 9.92e4 |

Attempt 1 misses in_cm at seven of the ten corners. At the -40 C corners on 1.1 V the gates draw about 1 pA at VCM, which the chains cannot carry, and the inputs fall until the gate current stops at 0.40 V to 0.44 V, leaving the tail 0.125 V to 0.18 V. On 1.4 V the drains of M1a and M2a sit at 1.25 V and the diode nodes at 0.88 V or more, so the gates return current into the inputs (20 pA at ff_cold_high, 116 pA at ff_hot_high), largely through the gate-drain overlaps and the inputs rise by 126 mV to 207 mV.

## Attempt 2: NMOS cascodes on M1a and M2a

M1a and M2a each drain into an sg13_lv_nmos of 48 um / 0.5 um in 8 fingers, whose drain is the held folding node. The cascode gate is held at VCM plus the Vgs of an equal replica at 5 uA, so the drains of M1a and M2a sit between 0.60 V and 0.63 V at every corner. M1b and M2b keep their drains on the diode nodes. The cascodes and their bias are kit devices and ideal sources in `benches/in_cm_cascode.sp`, and the resized quad is a candidate netlist written by `python -m sugrid.study_leakage cascoded`. The chains are those of attempt 1.

### Quad area from the noise budget

The quad has 45 % of the noise power of the noise row, 16.8 nV/sqrt(Hz). Its input-referred noise is 1.25 times the power of one half device (architecture, section "Gain, noise and the feedback factor"), so a half device may have 15.0 nV/sqrt(Hz) at 20 kHz at ss_hot_low. The estimate is made for a half device at 5 uA with its source 0.3 V above its bulk, as in the quad.

The white part in weak inversion is sqrt(2 q I) / gm. With gm = 115.3 uS of the built half device at ss, 125 C from the kit's model (built_gm_us of `quad_noise`), this is 11.0 nV/sqrt(Hz), against 10.8 nV/sqrt(Hz) from the `.noise` run at 20 MHz. The flicker part was first estimated from the number-fluctuation form sqrt(q^2 kT NFA / (Cox^2 W L f)), taken as the weak-inversion limit of the PSP flicker model, with the NFA (7.616e25) and oxide thickness (2.24 nm) of sg13_lv_nmos. This gives 4.9 nV/sqrt(Hz) for 96 um / 1 um, while the `.noise` run gives sqrt(15.27^2 - 10.78^2) = 10.8 nV/sqrt(Hz). That formula was therefore set aside. The estimate used keeps W / L at 96, so that gm and the white part stay as they are, and scales the model's flicker part at 96 um / 1 um with 1 / (W L):

    vn^2 = 116 + 117 (96 um^2 / (W L)) <= 225 (nV/sqrt(Hz))^2,   so   W L >= 103 um^2

The built half device is therefore already below the least area. Alone it has 15.27 nV/sqrt(Hz), which makes 17.1 nV/sqrt(Hz) for the quad, or 47 % of the noise power of the noise row. Attempt 2 uses 100.8 um / 1.05 um (105.8 um^2 in 16 fingers of 6.3 um), so its gate area is 10 % larger than that of attempt 1. The check is one `.noise` run of that half device at ss_hot_low.

| Half device | vn at 20 kHz | vn at 20 MHz | Quad at 20 kHz |
| --- | --- | --- | --- |
| 96 um / 1 um, built | 15.27 | 10.78 | 17.07 |
| 100.8 um / 1.05 um, attempt 2 | 14.95 | | 16.72 |

Values are in nV/sqrt(Hz). The quad column is the half device times sqrt(1.25).

### Results

| Corner | inp_v (V) | in_cm_shift_mv | gate_pa | rb_gohm | fold_v (V) | tail_v (V) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.380 | 220.5 | -3.92 | 569.6 | 0.610 | 0.198 |
| ss_cold_low | 0.257 | 342.7 | -1.51 | 9.42e4 | 0.621 | 0.019 |
| ss_hot_low | 0.564 | 36.5 | -1.86 | 22.09 | 0.604 | 0.394 |
| ff_hot_high | 0.616 | 16.5 | 10.1 | 2.431 | 0.630 | 0.520 |
| ff_cold_high | 0.515 | 84.8 | -4.22 | 3892 | 0.615 | 0.303 |
| ff_hot_low | 0.569 | 30.7 | -15.4 | 2.424 | 0.610 | 0.468 |
| sf_cold_low | 0.272 | 328.4 | -2.23 | 6513 | 0.611 | 0.040 |
| fs_hot_high | 0.588 | 12.0 | -1.79 | 14.13 | 0.627 | 0.477 |
| ss_cold_low_bcs | 0.257 | 342.7 | -1.51 | 9.42e4 | 0.621 | 0.019 |
| ff_hot_high_wcs | 0.616 | 16.5 | 10.1 | 2.431 | 0.630 | 0.520 |

| Corner | Samples | in_cm_shift_mv, least to largest | in_dm_shift_mv, largest | rb_gohm, least |
| --- | --- | --- | --- | --- |
| tt | 20 | 219.0 to 222.7 | 0.55 | 555 |
| ss_cold_low | 20 | 342.4 to 343.6 | 0.69 | 8.91e4 |

The cascodes take away most of the current that the gate-drain overlaps of M1a and M2a return, and gate_pa at ff_hot_high falls from 116 pA to 10 pA. At the 125 C corners the inputs now stay within 37 mV of VCM, at ff_cold_high within 85 mV, and Rb at ff_hot_high is 2.43 GOhm. What remains at VCM is the current that the gates draw into the channel, and at tt and at the -40 C corners on 1.1 V it pulls the inputs down by 220 mV to 343 mV. At ss_cold_low the tail is left with 19 mV.

Attempt 2 misses in_cm at tt, ss_cold_low, sf_cold_low and ss_cold_low_bcs, and in every mismatch sample at tt and ss_cold_low. It is not the choice, and neither `sugrid/sizing.py` nor `rfc_quad` is changed. No other cascode bias was run. Attempt 1 is the same circuit with the drains of M1a and M2a at vdd - 0.15 V, the highest that the headroom allows and the bias at which the gate-drain current pushes the inputs up the most, and it still leaves the inputs 201 mV low at ss_cold_low. A bias between the two is therefore not expected to meet that corner.

## Checks of the measurement

`tests/test_in_cm_study.py` runs the testbenches through the `sugrid sim` deck assembly and reader on ideal stand-ins of `rfc_quad` and `cvc_rb`:

* 1 pA into or out of inp through 1 GOhm to VCM gives inp 1 mV above or below VCM, 1 mV of difference, 1.0 GOhm and a gate_pa of +1 or -1;
* 1 pA on inp and 2 pA on inn, and the reverse, both give 2 mV;
* 99 pA and 101 pA into 1 GOhm read 99 mV and 101 mV;
* 1 GOhm against 3 GOhm, in both orders, gives 1.0 GOhm;
* gate currents that follow the other input settle at the solution of the coupled equations (4/3 mV on each input);
* a current that leaves no zero in the sweep, a current with two settling points, capacitors with no DC path, a negative resistor, coupling too strong to settle in three passes, a missing cell and a broken cell line each give no figure and a failed run;
* a common-mode sweep shifted by 5 mV (the planted bug `tests/faults/in_cm_sweep_shifted.patch`, applied to a copy) fails, because gate_pa would no longer be read at VCM;
* `in_cm_cascode` reads the 1 pA case, `in_cm_settle` settles at 1 mV below VCM in the same way, and `in_cm_settle` fails when 1 pA charges the inputs through 1e15 Ohm, which leaves them still moving at 40 s.

`tests/test_quad_noise.py` compares the white noise floor of the built half device in `quad_noise` at ss, 125 C with sqrt(2 q I) / gm from its operating point (within 10 %).

## Limits of the study

The kit's mismatch sections vary the threshold, mobility, width and length of each device, but not its oxide thickness or tunnelling parameters. The mismatch samples therefore carry gate-current mismatch only through the channel potential, which is the likely reason why in_dm_shift_mv stays below 0.7 mV, and they say nothing about the mismatch of the tunnelling itself.

The folding nodes, diode nodes and tail bias are held by ideal sources and a testbench tail, not by `rfc_ota`. The NWell junctions of `cvc_rb` are in neither of its netlists and are not simulated. At -40 C, rb_gohm is read low for the reasons given for rb_dc.
