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

The figures of attempts 1 and 2 come from commit f2b3fb6, built with `make build`, with these commands (those of attempts 3 and 4 are listed under "Choice"):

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

## Attempt 3: chains with replica-biased gates

`benches/input_leakage/cvc_rb_replica.spice` holds the candidate cell `cvc_rb_replica`. Each Rb keeps the two anti-parallel chains of attempt 1, an end device of 0.25 um / 0.5 um, eight big devices of 0.5 um / 10 um and a second end device, every one an sg13_lv_pmos with its bulk on its own source. Every gate of both chains of an Rb is on one bias line (biasp for the Rb of inp, biasn for that of inn), the end devices' gates included, because a diode-connected end device carries far less than 1 pA at -40 C, as in attempt 1.

The bias line is the gate and drain of a replica, an sg13_lv_pmos of 120 um / 10 um in 12 fingers whose source and bulk sit on the output end of its Rb (outn or outp), which the common-mode loop holds at VCM. The bias generator sinks 10 nA from each bias line, an NMOS current taken from its distribution. In the testbenches this is an ideal 10 nA sink.

| Quantity | Value |
| --- | --- |
| Replica current | 10 nA for each Rb, sunk by the bias generator |
| Replica | 120 um / 10 um, 12 fingers, source on outn or outp |
| Current density of a big device | 10 nA x 0.5 / 120 = 42 pA at the replica's Vsg |
| Big devices, end devices | as attempt 1, gates on the bias line |

The replica sets Vsg of a big device whose source is at VCM, so each big device can carry about 42 pA at every temperature. This is why the chains conduct at -40 C, where the diode-connected chains of attempt 1 do not. Rb at ff, 125 C does not hold. An Rb whose incremental resistance stays at or above 1.59 GOhm over 0.1 V carries at most 0.1 V / 1.59 GOhm = 63 pA at 0.1 V. The gates deliver 116 pA at ff_hot_high (gate_pa), so no fixed bias meets in_cm and row rb there together, and the replica only sets where the two trade.

`benches/in_cm_replica.sp` is `in_cm_study` with the replica cell, its two sinks, ngspice's gmin and source stepping left on and the default vntol. With Newton alone the first sweep point fails at tt and at the -40 C corners, where the devices next to an input forced 0.55 V below VCM are off. Gmin stepping has returned wrong chain voltages for the diode-connected chains, which conduct femtoamperes at -40 C (see the rb_dc testbench), while the biased chains conduct picoamperes there. At the five corners where Newton alone converges, `in_cm_study` on the same cell (through `tests/cases/input_leakage/cvc_rb_replica_wrapped.spice`) agrees with `in_cm_replica` within 0.0001 mV (54.007 mV at ff_hot_high, 8.3849 mV against 8.3848 mV at ff_hot_low). Row rb is read by `benches/input_leakage/rb_dc_replica.sp`, which is `rb_dc` on the same cell with the sinks and the same options.

| Corner | inp_v (V) | in_cm_shift_mv | in_dm_shift_mv | gate_pa | rb_gohm at the inputs | rb_gohm, rb_dc_replica |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.601 | 0.53 | 0.0078 | 0.832 | 1.885 | 0.091 |
| ss_cold_low | 0.598 | 1.91 | 0.0121 | -0.973 | 1.958 | 0.042 |
| ss_hot_low | 0.598 | 1.76 | 0.0077 | -0.432 | 3.377 | 0.334 |
| ff_hot_high | 0.654 | 54.0 | 0.0040 | 116 | 0.371 | 0.136 |
| ff_cold_high | 0.612 | 12.3 | 0.0121 | 20.0 | 0.592 | 0.028 |
| ff_hot_low | 0.608 | 8.38 | 0.0042 | 9.63 | 1.036 | 0.136 |
| sf_cold_low | 0.597 | 2.65 | 0.0154 | -1.31 | 1.320 | 0.031 |
| fs_hot_high | 0.653 | 53.1 | 0.0048 | 50.5 | 0.848 | 0.292 |
| ss_cold_low_bcs | 0.598 | 1.91 | 0.0121 | -0.973 | 1.958 | 0.042 |
| ff_hot_high_wcs | 0.654 | 54.0 | 0.0040 | 116 | 0.371 | 0.136 |

| Corner | Samples | in_cm_shift_mv, least to largest | in_dm_shift_mv, largest | rb_gohm, least |
| --- | --- | --- | --- | --- |
| tt | 20 | 0.47 to 0.61 | 0.11 | 1.84 |
| ss_cold_low | 20 | 1.88 to 1.99 | 0.10 | 1.90 |

Attempt 3 meets in_cm at every corner and in every sample, with 54.0 mV at ff_hot_high the largest. It misses row rb at every corner, with 0.028 GOhm to 0.33 GOhm against 2.355 GOhm for the present `cvc_rb`, and Rb at the settled inputs is below 1.59 GOhm at ff_hot_high, ff_cold_high, ff_hot_low, sf_cold_low and fs_hot_high. The least incremental resistance of rb_dc_replica lies at +0.1 V. There the source of the devices next to the input rises above the replica's source, so they conduct more, and the more so at -40 C, where the thermal voltage is smallest. At 0.136 GOhm the zero of Rb and CFB lies at 23 kHz, above the 20 kHz carrier, and eq. (10) of the reference paper fails by a factor of 12.

Attempt 3 therefore does not meet its aim, and it is not the choice. `pseudores`, `cvc_rb` and `sugrid/sizing.py` are unchanged.

## Attempt 4: input common-mode servo

`benches/input_leakage/in_servo.spice` holds the candidate cell `in_servo`, of kit devices only. A differential-difference stage compares inp + inn with outn + outp and drives ctl. ctl turns on a PMOS sink on each input, and a small fixed PMOS source feeds each input from vdd.

| Part | Devices |
| --- | --- |
| sense pairs | sg13_lv_nmos 2 um / 2 um, gates on inp and outn, and on inn and outp, drains joined to ctl and to the mirror |
| tails | sg13_lv_nmos 1 um / 4 um, 20 nA each, mirrored from nbias |
| load | sg13_lv_pmos 1 um / 4 um mirror, output ctl |
| sinks | sg13_lv_pmos 0.15 um / 0.13 um on each input, gate on ctl, bulk on its input in a well of its own |
| sink cascodes | sg13_lv_pmos 1 um / 1 um, gate on vss, bulk on its source |
| fixed sources | sg13_lv_pmos 0.15 um / 10 um from vdd, gate on pbias |
| source replica | sg13_lv_pmos 10 um / 2 um, diode on pbias |
| bias | 20 nA into nbias (a PMOS current of the bias generator) and 1 nA sunk from pbias (an NMOS current) |

The servo draws 61 nA. The gates deliver current into the inputs at 1.4 V and at 125 C and draw it at -40 C on 1.1 V, so the servo must both sink and source. The fixed sources give the net 1 pA at ss_cold_low, and the sinks take up to 65 pA net at ff_hot_high. The sinks are PMOS because an LV NMOS of least width at ff, 125 C still conducted nanoamperes with its gate on its source in a one-device run outside the repository, while a PMOS is turned off by ctl near vdd. The cascodes are meant to hold the sink drains near |Vth| and so limit the drain junction current of the sinks at 125 C. Their effect was not measured on its own. The pseudo-resistors are those of attempt 1, so row rb keeps the 2.355 GOhm of `rb_dc` at ff_hot_high.

`benches/in_cm_servo.sp` is `in_cm_study` with the servo on both inputs through sense sources of its own, counted in the current that the cells deliver. It keeps Newton alone and vntol = 100 mV. It differs in three points, each for a failure seen in a run. The difference is swept over 60 mV in all instead of 0.3 V, because Newton alone fails from a difference of 0.15 V at ff_hot_high and from 0.05 V in one mismatch sample at ss_cold_low. Ten passes of each search are made instead of three, because under mismatch the servo ties the common mode to the difference. A move of 5 mV counts as settled instead of 1 mV, because at -40 C the chain nodes resolve to about 10 mV and move the common root by up to 3 mV from pass to pass. servo_p_pa is the current that the servo delivers into inp at the settled inputs, positive when it pushes the input up, as gate_pa. With the 5 mV criterion the search can stop short of the solution when the inputs are strongly coupled. A stand-in whose input currents follow the other input at 0.9 nS reads 10.09 mV for 11.05 mV (the failing case of `tests/test_in_cm_attempts.py`), so the mismatch figures below are good to a few millivolts.

| Corner | inp_v (V) | in_cm_shift_mv | in_dm_shift_mv | gate_pa | servo_p_pa | rb_gohm at the inputs |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.610 | 10.4 | 0.0001 | 0.834 | 0.399 | 733.7 |
| ss_cold_low | 0.612 | 12.4 | 0.0286 | -0.973 | 0.989 | 1.223e5 |
| ss_hot_low | 0.600 | 0.45 | 0.0321 | -0.431 | 0.553 | 22.20 |
| ff_hot_high | 0.616 | 15.9 | 0.0034 | 116 | -65.1 | 2.431 |
| ff_cold_high | 0.615 | 15.1 | 0.0033 | 20.0 | -17.8 | 4183 |
| ff_hot_low | 0.602 | 1.65 | 0.0023 | 9.64 | 4.19 | 2.437 |
| sf_cold_low | 0.606 | 5.98 | 0.0134 | -1.31 | 7.33 | 1.102e4 |
| fs_hot_high | 0.626 | 25.5 | 0.0007 | 50.5 | -41.4 | 14.10 |
| ss_cold_low_bcs | 0.612 | 12.4 | 0.0286 | -0.973 | 0.989 | 1.223e5 |
| ff_hot_high_wcs | 0.616 | 15.9 | 0.0034 | 116 | -65.1 | 2.431 |

| Corner | Samples | in_cm_shift_mv, least to largest | in_dm_shift_mv, largest | rb_gohm, least |
| --- | --- | --- | --- | --- |
| tt | 20 | 7.3 to 18.5 | 16.1 | 724 |
| ss_cold_low | 20 | 8.0 to 21.6 | 11.8 | 1.134e5 |

Attempt 4 meets in_cm at every corner and in every sample, with 25.5 mV at fs_hot_high the largest. The inputs settle 0.4 mV to 26 mV above VCM, because ctl must fall from near vdd before a sink conducts. Under mismatch the two sinks differ, and the difference of their currents flows through the Rb of each input, which gives in_dm_shift_mv up to 16.1 mV at tt against at most 0.55 mV for attempt 1. In the closed CVC this appears as an output differential offset of about the same size.

### Noise of the servo

A current noise i on an input appears at the amplifier input as i / (2 pi f CT), with CT = 5.6 pF (architecture, section "Gain, noise and the feedback factor"), both in the closed CVC and on a floating input. The sinks and sources work in saturation, so each carries about the full shot noise sqrt(2 q I) of its current. The sources carry about 1 nA x (0.15 / 10) / (10 / 2) = 3 pA each, and a sink carries the servo current plus that of its source. The hand estimate therefore takes |servo_p_pa| + 6 pA on each input, uncorrelated between the inputs, and sqrt(2) times that for the difference. The noise of the sense stage reaches both inputs alike and is left out.

The check is the `.noise` run of `in_cm_servo` at the settled inputs, which prints the differential noise current at 20 kHz of the servo (servo_fa), of the quad gates (gate_fa) and of the chains (chain_fa) into the held inputs. `benches/input_leakage/servo_noise.sp` holds the same cells with the inputs floating on their sensor capacitors and CFB and prints the differential noise at the inputs from all of them (vn_in_nv). Its inputs settle at 0.6167 V at ff_hot_high and 0.6009 V at ss_hot_low, within 0.8 mV of `in_cm_servo`. Its operating point leans on ngspice's gmin and source stepping, and with the diode-connected chains at -40 C that can land far from the solution, so it is run at the hot corners only.

| Corner | Hand estimate, servo | servo_fa | Servo at the input | gate_fa | chain_fa | vn_in_nv, all cells |
| --- | --- | --- | --- | --- | --- | --- |
| ss_hot_low | 2.05 fA, 2.9 nV | 3.34 fA | 4.7 nV | 1.25 fA | 3.39 fA | 7.8 nV |
| ff_hot_high | 6.74 fA, 9.6 nV | 12.98 fA | 18.4 nV | 8.93 fA | 5.70 fA | 28.9 nV |

Currents are per sqrt(Hz) and voltages in nV/sqrt(Hz), differential, at 20 kHz. The hand estimate is low by a factor of 1.6 at ss_hot_low and 1.9 at ff_hot_high. The part that it leaves out was not separated. The fixed sources at 125 C, the junctions of the sinks and sources, and noise above the shot level in the 0.13 um sinks are the candidates.

The noise row (25 nV/sqrt(Hz)) is read by `ota_noise` with the inputs driven from a voltage source, so a current into the inputs never reaches that figure. Against the budget behind it, the servo takes 4.7 nV/sqrt(Hz) at ss_hot_low, the corner where the row is budgeted, within the 15 % share of the rest (9.7 nV/sqrt(Hz)). At ff_hot_high it takes 18.4 nV/sqrt(Hz), more than that share and more than the gate current itself (8.93 fA, 12.7 nV/sqrt(Hz)), which every attempt carries. Whether the whole CVC stays below 25 nV/sqrt(Hz) at ff_hot_high is open until `rfc_ota` and a noise testbench of `cvc` exist.

### Step response of the servo

`benches/input_leakage/servo_step.sp` holds the cells of `servo_noise` with the inputs floating, adds 10 pA into each input at 1 us and follows the input common mode for 10 ms. It prints the step and the overshoot, and fails when the common mode falls first or still moves by more than 1 % of the step between 9 ms and 10 ms. It was run at the corners where its free operating point is found (those of 125 C and tt), and the common mode rose without overshoot at each of them.

| Corner | step_mv | overshoot_pct |
| --- | --- | --- |
| tt | 2.34 | 0 |
| ss_hot_low | 8.23 | 0 |
| ff_hot_high | 0.193 | 0 |
| ff_hot_low | 0.618 | 0 |
| fs_hot_high | 1.66 | 0 |

### Built cell

`in_servo` is built as a cell of the library (`sugrid build`) from the same 16 kit devices as the candidate, with the same sizes, types and nets. The candidate stays in `benches/input_leakage/in_servo.spice` unchanged. The layout places every device in one row inside a substrate ring on vss. The sink, the fixed source and the sense device of each input are placed together, and each sense pair is placed side by side in one orientation, with a tail between it and the nearest well. Each sink and each cascode lies in an NWell of its own, tied to its bulk net, and the loads, the replica and the fixed sources lie in wells on vdd. The Metal2 tracks run only as far as the terminals of their net, and no other track runs in the row beside an input track. The cell passes drc, lvs and pex in the sign-off and every check of `sugrid check`.

| Port | Function |
| --- | --- |
| inp, inn | amplifier inputs, served |
| outn, outp | amplifier outputs, sensed |
| nbias | 20 nA into the NMOS bias diode |
| pbias | 1 nA out of the PMOS replica diode |
| vdd, vss | supply, vss also on the substrate ring |

The testbenches of the study instantiate `in_servo` by name, so without `--netlist` they take the built netlist. `in_cm_servo` was run on the built netlist and on the netlist that the sign-off extracts from the layout.

| Corner | in_cm_shift_mv, built | in_cm_shift_mv, extracted | in_dm_shift_mv, built | in_dm_shift_mv, extracted | servo_p_pa, built | servo_p_pa, extracted |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 10.4 | 10.4 | 0.0021 | 0.0093 | 0.388 | 0.383 |
| ss_cold_low | 12.3 | 11.8 | 0.0626 | 0.0109 | 1.02 | 1.05 |
| ss_hot_low | 0.442 | 0.422 | 0.0159 | 0.0027 | 0.571 | 0.569 |
| ff_hot_high | 15.9 | 15.9 | 0.0037 | 0.0027 | -65.1 | -65.2 |
| ff_cold_high | 15.1 | 15.1 | 0.0026 | 0.0012 | -17.8 | -17.7 |
| ff_hot_low | 1.65 | 1.64 | 0.0013 | 0.0022 | 4.26 | 4.22 |
| sf_cold_low | 5.98 | 5.98 | 0.0126 | 0.0113 | 7.26 | 7.28 |
| fs_hot_high | 25.5 | 25.5 | 0.0019 | 0.0004 | -41.5 | -41.5 |
| ss_cold_low_bcs | 12.3 | 11.8 | 0.0626 | 0.0109 | 1.02 | 1.05 |
| ff_hot_high_wcs | 15.9 | 15.9 | 0.0037 | 0.0027 | -65.1 | -65.2 |

The extracted netlist moves in_cm_shift_mv by at most 0.6 mV (at ss_cold_low) and in_dm_shift_mv by less than 0.06 mV. At first the extracted run failed at ss_cold_low and ss_cold_low_bcs, because the first sweep of the common mode started from a false operating point with pbias at 2.04 V, above vdd, where the fixed sources are off, and Newton alone did not leave it. Of the extraction's changes, the kit model's post-layout switch (pre_layout=0) is the one that tips it, because the same devices with their junction areas but without that switch settled (`tests/test_servo.py`). The testbench now starts pbias at 0.8 V in its `.nodeset` line, near the 0.82 V of the settled servo, and both netlists settle at every corner. With the new start the figures of the built netlist differ from the attempt 4 table by at most 0.1 mV in in_cm_shift_mv and 0.1 pA in servo_p_pa.

The wiring puts at most 3.8 fF from each input to vss, at most 1.4 fF to any other net (vdd on inp, ctl on inn), and less than 0.2 fF from each input to the output that shares its feedback capacitor.

The figures come from commit 94b4f84, built with `make build`, with these commands:

```
signoff extract signoff/cvc.toml in_servo
sugrid sim in_cm_servo --corners all --jobs 3 --netlist build/spice/in_servo.spice --out build/sim/servo_spice
sugrid sim in_cm_servo --corners all --jobs 3 --netlist build/extracted/in_servo.spice --out build/sim/servo_extracted
```

## Choice

Attempt 2 misses in_cm (section "Attempt 2"). Attempt 3 meets in_cm but misses row rb at every corner and eq. (10) at ff, 125 C, so it is not built into `pseudores` or `cvc_rb`. Attempt 4 meets in_cm at every corner and in every sample with `cvc_rb` as it is, at the cost of 61 nA, a cell of its own and the noise above at the hot corners. The loop of the servo was simulated at DC, for noise and for a common-mode step at five corners with the outputs held. Its loop gain and its stability inside the CVC, with the common-mode loop of the outputs moving, were not run.

### Runs of attempts 3 and 4

The figures of attempts 3 and 4 come from commit 55ab4fe, built with `make build`, with these commands:

```
sugrid sim in_cm_replica --corners all --jobs 3 --out build/sim/a3 --netlist benches/input_leakage/cvc_rb_replica.spice
sugrid sim in_cm_replica --corners tt,ss_cold_low --mc 20 --seed 1 --jobs 3 --out build/sim/a3mc --netlist benches/input_leakage/cvc_rb_replica.spice
sugrid sim benches/input_leakage/rb_dc_replica.sp --corners all --jobs 3 --out build/sim/a3rb --netlist benches/input_leakage/cvc_rb_replica.spice
sugrid sim in_cm_servo --corners all --jobs 3 --out build/sim/a4 --netlist benches/input_leakage/in_servo.spice
sugrid sim in_cm_servo --corners tt,ss_cold_low --mc 20 --seed 1 --jobs 3 --out build/sim/a4mc --netlist benches/input_leakage/in_servo.spice
sugrid sim benches/input_leakage/servo_noise.sp --corners ff_hot_high,ss_hot_low --jobs 2 --out build/sim/a4noise --netlist benches/input_leakage/in_servo.spice
sugrid sim rb_dc --corners ff_hot_high --jobs 1 --out build/sim/a4rb
```

The step response comes from commit beacf11:

```
sugrid sim benches/input_leakage/servo_step.sp --corners tt,ss_hot_low,ff_hot_high,ff_hot_low,fs_hot_high --jobs 3 --out build/sim/a4step --netlist benches/input_leakage/in_servo.spice
```

The comparison with `in_cm_study` comes from commit 794b6f8:

```
sugrid sim in_cm_study --corners all --jobs 3 --out build/sim/a3newton --netlist tests/cases/input_leakage/cvc_rb_replica_wrapped.spice --netlist benches/input_leakage/cvc_rb_replica.spice
```

### Checks of the testbenches of attempts 3 and 4

`tests/test_in_cm_attempts.py` runs `in_cm_replica`, `in_cm_servo`, `rb_dc_replica` and `servo_noise` through the `sugrid sim` deck assembly and reader on ideal stand-ins of the cells:

* in `in_cm_replica`, 1 pA into or out of inp through 1 GOhm gives 1 mV, 99 pA and 101 pA read 99 mV and 101 mV, and 1 GOhm against 3 GOhm in both orders gives 1.0 GOhm;
* in `in_cm_servo`, a servo of 9 nS on the input common mode with 10 pA into inp alone settles inp 5.5 mV above and inn 4.5 mV below VCM with 4.5 pA out of each input, the solution of the two node equations;
* servo currents of 1 pA and 2 pA, in both orders, are read on their own inputs, and 99 pA and 101 pA read 99 mV and 101 mV;
* the noise current of 1 GOhm chains and of a 0.5 GOhm servo stand-in at 27 C is read as sqrt(2) sqrt(4 k T / R) within 2 %, and ideal stand-ins read zero;
* in `rb_dc_replica`, 2 GOhm against 3 GOhm in both orders gives 2.0 GOhm, and 1.58 GOhm and 1.60 GOhm are read within 0.2 %;
* in `servo_noise`, 1 GOhm of chain and 1 GOhm of servo on each input against 4.55 pF give the differential noise of the two conductances within 2 %;
* in `servo_step`, 10 pA into 1 GOhm of chain and 1 GOhm of servo on 4.55 pF gives the single time constant's 4.94 mV at 10 ms within 1 % and no overshoot, a ramp that has not settled fails, and a step that pulls the inputs down fails;
* a difference beyond the 60 mV sweep of `in_cm_servo`, inputs coupled too strongly to settle in ten passes, capacitors with no DC path, a capacitor in place of an Rb in `rb_dc_replica`, a missing cell and an operating point that cannot be found each give no figure and a failed run.

## Attempt 5: wells off the inputs, a servo that pulls both ways and a differential DC path

The review of the revised architecture found three faults in the cells of attempt 4 that the study's testbenches could not see (the sugrid architecture, section "Gate leakage at the inputs"). Attempt 5 shows each fault on the cells as built and redesigns `cvc_rb` and `in_servo` together.

### The three faults on the cells of attempt 4

The cells of attempt 4 are kept behind the ports of the redesigned cells in `benches/input_leakage/attempt4_cvc_rb.spice` and `attempt4_in_servo.spice` (vcm unused), and with their wells in `attempt4_cvc_rb_wells.spice` and `attempt4_in_servo_wells.spice`, written by `sugrid wells` from the layout of commit 8dfe86b. `sugrid wells` merges the NWell shapes of a cell, takes each well's net from the bulk of the PMOS devices in it, and adds one kit `ddnwpsub` for each well at its drawn area and perimeter to the schematic netlist. One `ddnwpsub` of 1.5 um x 1.5 um gives 23.76 pA at 125 C and 0.6 V with gmin 1e-20 S and 2.40 pA with gmin 1e-12 S (`tests/test_wells.py`), and the wells' testbenches set gmin to 1e-20 S.

| Case | Testbench | Corner | Attempt 4 | Limit |
| --- | --- | --- | --- | --- |
| 0.1 pA more into one input, closed loop | `in_dm_cold` (forced inputs) | ss_cold_low | outputs at 1.05 V and 0.05 V in both signs | 0.25 V above vss, 0.3 V below vdd |
| the same from power-up | `in_dm_settle` (transient) | ss_cold_low | outputs at 1.05 V and 0.05 V | as above |
| wells added | `rb_wells` | ff_hot_high, ff_hot_low | rb_gohm 1.510, rin_gohm 1.460 | 1.59 GOhm |
| wells added | `in_cm_servo` | ff_hot_low | inputs 501.1 mV below VCM | 100 mV |
| wells added | `in_cm_servo` | ss_hot_low, ff_hot_high, fs_hot_high, ff_hot_high_wcs | no settling point: the net current into the inputs is negative over the whole sweep, or Newton stops in the first sweep | 100 mV |
| supply ramp from 0 V | `in_start` | ss_cold_low | inputs 582.4 mV from VCM 200 us after the ramp, within 100 mV only after 972 ms | 100 mV at 200 us |

At tt `in_dm_cold` leaves the outputs 61.0 mV apart, and at ff_hot_high 0.24 mV, where the chains conduct.

### Redesign

`cvc_rb` keeps its chains (end devices now 0.15 um / 0.5 um, eight big devices of 0.5 um / 10 um) and puts all devices of each chain in one NWell on a new port vcm, with an ntap under every device and the taps joined on a Metal1 bus. In probes on candidate cells that were not kept, a well on the output end of each chain put the junctions of the input diffusions straight across Rb, and `rb_dc` read 0.352 GOhm at ff_hot_high, while a well on vdd kept Rb at 2.6 GOhm but leaked 0.37 nA into each input there. With the well on vcm the input diffusions sit at zero bias, the junctions of the inner nodes take current to the well before it reaches the input, and Rb, read as the current that reaches the input held at VCM for a volt at the output end, is 4.2 GOhm at ff_hot_high. The price is a junction conductance from each input to vcm, 0.9 GOhm at ff_hot_high, which loads the input at DC and not the feedback, and whose noise counts below.

`in_servo` holds the input common mode at vcm with two NMOS sense amplifiers, each a pair of 1 um / 2 um devices on inp and inn against two on vcm, on 20 nA from nbias. A mirror ratio of 1 : 2 in their loads makes one trip nVT ln 2 above VCM and the other nVT ln 2 below. The first turns on a PMOS sink of 0.3 um / 10 um on each input through a PMOS inverter, the second an NMOS pull-up of 1 um / 1 um through another, so that at balance only one side carries the current of the inputs and the gates of the idle side sit at the far rail. The inverters are needed because the sense amplifiers' tails sit near VCM at ff, 125 C, where a gate there leaves an NMOS pull-up or a sink on inp conducting nanoamperes. Each pull is limited to 20 nA by a mirror from nbias. The sinks lie in wells on vcm with a tie device each, and every other well of the cell is on vdd, so no well is on an input. The differential DC path is a PMOS pair of 0.15 um / 8 um with gates on outp and outn and drains on inp and inn, fed by a tail of 0.15 um / 10 um mirrored from the replica on pbias. An excess current into inp drives outp up and outn down, and the pair then moves its tail current from inp to inn. The common part of the pair's current is taken by the common-mode servo.

### Figures at every corner

The figures come from `sugrid sim` at commit de5bee4 with the commands listed under "Runs of attempt 5". The extracted `cvc_rb` was measured by `signoff run signoff/cvc.toml`.

| Corner | rb_gohm, schematic | rb_gohm, extracted | in_cm_shift_mv | in_cm_200us_mv | g_dc_ps | g_2k_ns | out_dm_mv |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 393 | 395.3 | 20.3 | 14.1 | 56.2 | 0.0562 | 1.74 |
| ss_cold_low | 5.705e+05 | 3.284e+05 | 17.9 | 3.85 | 33.4 | 0.0334 | 6.82 |
| ss_hot_low | 8804 | 8814 | 25.8 | 18.1 | 179 | 0.179 | 0.566 |
| ff_hot_high | 4.225 | 4.227 | 26.6 | 6.11 | 718 | 0.718 | 0.117 |
| ff_cold_high | 2143 | 2323 | - | 1.85 | 362 | 0.362 | 0.278 |
| ff_hot_low | 4.225 | 4.227 | - | 15.6 | 577 | 0.577 | 0.14 |
| sf_cold_low | 6269 | 7220 | - | 14.9 | 171 | 0.171 | 0.58 |
| fs_hot_high | 701.5 | 702.1 | 26.6 | 3.84 | 322 | 0.322 | - |
| ss_cold_low_bcs | 5.705e+05 | 3.284e+05 | 17.9 | 3.85 | 33.4 | 0.0334 | 6.82 |
| ff_hot_high_wcs | 4.225 | 4.227 | 26.6 | 6.11 | 718 | 0.718 | 0.117 |

rb_gohm is row rb (`rb_dc`), in_cm_shift_mv the larger distance of an input from VCM at the operating point with the outputs held (`in_cm_servo`), in_cm_200us_mv the same 200 us after a supply ramp from 0 V (`in_start`), g_dc_ps and g_2k_ns the differential DC path at DC and its largest value from 2 kHz to 20 MHz (`dm_path`), and out_dm_mv the larger output difference with 0.1 pA more into one input, either sign, in the closed loop from power-up (`in_dm_settle`). A dash is a run that ended without a figure.

Row rb is met at every corner on the schematic and on the extracted cell, least 4.227 GOhm at ff_hot_high. With the wells added (`rb_wells`) the least is 4.225 GOhm at ff_hot_high, with 0.898 GOhm of load on each input and 4.07 nA from vcm into the substrate. `in_cm_servo` with the wells added holds the inputs within 26.6 mV of VCM at all five 125 C corners. The servo drives between 26.0 nA and 45.3 nA into an input 50 mV below VCM and takes between 25.3 nA and 37.2 nA from one 50 mV above, and at balance it carries from -68.2 pA to +26.6 pA into each input. The inputs settle within 0.09 ms of the end of the ramp at every corner. The output difference stays within 6.8 mV (ss_cold_low), where the cells of attempt 4 put the outputs on the rails.

The differential DC path misses its upper limit at ff_hot_high and ff_hot_high_wcs (0.718 nS against 0.63 nS). There the junctions of the pair and of its tail, in wells on vdd, leak about 28 pA into the tail, as much as the tail itself carries, and that part of the current does not follow pbias. The pair's conductance is flat from DC to 20 MHz, because it has no pole, and its drains couple each output to an input by 0.07 fF to 0.09 fF. At tt the pair carries 1.671 pA, and pair_pa / (1.25 VT) = 51.7 pS against the 56.2 pS read (`tests/test_dm_path.py`).

### Mismatch

| Corner | Testbench | Samples with a figure | Figure, least to largest |
| --- | --- | --- | --- |
| ss_cold_low | `dm_path` | 21 of 21 | g_dc_ps 28.4 to 39.5 |
| ss_cold_low | `dm_path` | 21 of 21 | g_2k_ns 0.0284 to 0.0402 |
| tt | `dm_path` | 21 of 21 | g_dc_ps 49.7 to 63.2 |
| tt | `dm_path` | 21 of 21 | g_2k_ns 0.0497 to 0.0638 |
| ss_cold_low | `in_dm_settle` | 9 of 21 | out_dm_mv 6.82 to 1000 |
| tt | `in_dm_settle` | 15 of 21 | out_dm_mv 1.74 to 12.2 |
| ss_cold_low | `in_start` | 15 of 21 | in_cm_200us_mv 3.85 to 29.2 |
| tt | `in_start` | 15 of 21 | in_cm_200us_mv 1.54 to 22.4 |

The runs of `in_start` and `in_dm_settle` that end without a figure stop with too small a time step where the servo turns on. `in_cm_servo` under mismatch ended without a figure in 35 of 42 runs, most of them with no crossing or two in a sweep; the 7 that ended gave at most 21.2 mV.

### Noise

`benches/input_leakage/servo_noise.sp` holds the quad, `cvc_rb` and `in_servo` with the inputs floating on their sensor capacitors and CFB and prints the differential noise at the inputs at 20 kHz from all of them. The budget behind row cvc_noise leaves 15 % of the power of 25 nV/sqrt(Hz), 9.7 nV/sqrt(Hz), to everything but the quad and the mirrors.

| Corner | vn_in_nv, attempt 5 | vn_in_nv, attempt 4 | servo_fa | gate_fa | chain_fa |
| --- | --- | --- | --- | --- | --- |
| ss_hot_low | 10.86 | 7.8 | 4.20 | 1.23 | 5.88 |
| ff_hot_high | 32.76 | 28.9 | 13.32 | 8.72 | 13.24 |

Voltages are in nV/sqrt(Hz) and currents in fA/sqrt(Hz), differential, at 20 kHz; the currents are those into the held inputs from `in_cm_servo`. At ss_hot_low, the corner where the noise row is budgeted, the network is 1.2 nV/sqrt(Hz) over its share, mostly the junctions from the inputs to the wells of the chains on vcm; a run with end devices of 0.25 um width, before they were narrowed and not kept, gave 13.8 nV/sqrt(Hz). At ff_hot_high most of it is the shot noise of the 116 pA of gate current that the sinks carry, which the NMOS cascodes of attempt 2 would cut to about 10 pA.

### Limits of attempt 5

The review asked for the study's figures at vntol near 1 uV and abstol near 1e-16 A, so that the currents at the settled inputs balance. With Newton alone no corner converged at abstol 1e-16 or 1e-15, and at -40 C the chain nodes do not settle below vntol 10 mV to 70 mV, so `in_cm_servo` runs at vntol 70 mV and abstol 1e-14 A and fails a run whose currents do not balance within 1 % of the largest current into that input or 10 fA. It ends a run without a figure at ff_cold_high, ff_hot_low and sf_cold_low, where the servo moves nanoamperes for a millivolt and no forced input balances, and `in_dm_cold`, which forces the inputs too, ends without a figure at nine of ten corners. The transient testbenches `in_start` and `in_dm_settle` run at vntol 1 mV and settle the inputs at every corner but fs_hot_high for `in_dm_settle`, where the step falls too small; they are the figures of record for the redesign. Under mismatch at ss_cold_low five of the nine samples of `in_dm_settle` that ended leave the outputs at or near the rails, and the current that holds them there was not found. `benches/input_leakage/servo_step.sp` starts from an operating point with the inputs near 0.07 V at the -40 C corners, so it reads the start-up there and not a step, and the step of the servo in the closed CVC is left to row servo_step.

### Runs of attempt 5

```
sugrid build cvc_rb in_servo
sugrid wells cvc_rb; sugrid wells in_servo
sugrid sim rb_dc --corners all --out build/sim/a5/rb_dc2
sugrid sim rb_wells --corners ss_hot_low,ff_hot_high,ff_hot_low,fs_hot_high,ff_hot_high_wcs --netlist build/wells/cvc_rb.spice --limits benches/input_network.toml
sugrid sim in_cm_servo --corners all --limits benches/input_network.toml
sugrid sim in_cm_servo --corners ss_hot_low,ff_hot_high,ff_hot_low,fs_hot_high,ff_hot_high_wcs --netlist build/wells/cvc_rb.spice --netlist build/wells/in_servo.spice --limits benches/input_network.toml
sugrid sim in_cm_servo --corners tt,ss_cold_low --mc 20 --seed 1 --limits benches/input_network.toml
sugrid sim dm_path --corners all --limits benches/input_network.toml
sugrid sim dm_path --corners tt,ss_cold_low --mc 20 --seed 1 --limits benches/input_network.toml
sugrid sim in_start --corners all --limits benches/input_network.toml
sugrid sim in_start --corners tt,ss_cold_low --mc 20 --seed 1 --limits benches/input_network.toml
sugrid sim in_dm_settle --corners all --limits benches/input_network.toml
sugrid sim in_dm_settle --corners tt,ss_cold_low --mc 20 --seed 1 --limits benches/input_network.toml
sugrid sim in_dm_cold --corners all --limits benches/input_network.toml
sugrid sim benches/input_leakage/servo_noise.sp --corners ss_hot_low,ff_hot_high
signoff run signoff/cvc.toml
```

The cases on the cells of attempt 4 add `--netlist benches/input_leakage/attempt4_in_servo.spice --netlist benches/input_leakage/attempt4_cvc_rb.spice`, or the two `_wells` files, to the same commands.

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
