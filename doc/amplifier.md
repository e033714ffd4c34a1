# Amplifier

`cvc_amp` is the amplifier of the CVC. It holds the recycling folded cascode `rfc_ota`, its common-mode feedback `dda_cmfb` and the bias generator `bias_gen`, which sets every current of the other two. The input quad has NMOS halves of 128 um / 1 um, the recycling mirrors copy their diodes at K = 3, and the tail carries IT = 20 uA at tt. Each output sees CL = 2 pF and the feedback network's 50 fF.

## Design

### rfc_ota

The quad splits each input device in halves of IT / 4. M1a and M2a drain into the folding nodes a and b through the NMOS cascodes MCASA and MCASB. M1b and M2b drive the diodes M4b and M3b of the recycling mirrors, which copy them three times into b and a. The PMOS output cascodes M5 and M6 carry the folded currents to outn and outp over the NMOS cascodes M7 and M8 and the sinks. Each output's sink is split into a fixed part (MFIXEDN, MFIXEDP, 0.625 uA) mirrored from ota_tail and a controlled part (M9, M10, about 10 uA) whose gate line cmfb_in is the diode MCMFB. The PMOS start currents MSTARTA and MSTARTB put 1 uA into a and b, more than the fixed sinks, so the all-low state has no DC solution.

The cascodes on M1a and M2a keep the drains of these halves near the tail rather than near vdd. Their gate line vcasin is the tail plus the Vgs of the long diode MSHIFT, which carries 0.5 uA from MSHIFTFEED into the tail, so the halves keep their drain voltage as the input common mode and the temperature move. The cascode biases pcascode (M5, M6, MX, MY) and ncascode (M7, M8) come from the diodes MPCAS and MNCAS, fed from ota_tail and ota_start.

| Device | Type | W / L (um) | Fingers | Current at tt |
| --- | --- | --- | --- | --- |
| M1a, M1b, M2a, M2b | nmos | 128 / 1 | 16 | IT / 4 each |
| M0 | nmos | 64 / 4 | 16 | IT |
| M3b, M4b | pmos | 12 / 5 | 2 | IT / 4 |
| M3a, M4a | pmos | 36 / 5 | 6 | 3 IT / 4 |
| MX, MY | pmos | 8 / 1 | 2 | IT / 4 |
| MCASA, MCASB | nmos | 32 / 0.5 | 8 | IT / 4 |
| M5, M6 | pmos | 16 / 1 | 4 | IT / 2 + 1 uA |
| M7, M8 | nmos | 8 / 1 | 2 | IT / 2 + 1 uA |
| M9, M10 | nmos | 16 / 6 | 8 | about 10 uA |
| MFIXEDN, MFIXEDP | nmos | 2 / 4 | 1 | 0.625 uA |
| MSTARTA, MSTARTB | pmos | 8 / 4 | 4 | 1 uA |
| MSHIFT | nmos | 0.5 / 6 | 1 | 0.5 uA |

The controlled sinks are 6 um long because their flicker noise was 15 % of the amplifier's noise at L = 2 um. M0 and its reference MTAILREF are drawn in fingers of 4 um, because with fingers of 2 um in the reference the narrow-width shift put M0 24 % over its ratio at ff, -40 C.

### dda_cmfb

Two NMOS pairs compare outp and outn with vcm. The devices on outp and outn share the diode MLOADSENSE, and the devices on vcm share the diode MLOADREF. MOUT copies MLOADSENSE into cmfb_out, which `cvc` joins to cmfb_in, so the controlled sinks rise with the output common mode. Each tail carries 1.25 uA from cmfb_tail.

The gates of the controlled sinks make a pole near 1.7 MHz, and the common-mode loop crossed over near 3 MHz with no phase margin left in a study deck that injected current at cmfb_in. Each output is therefore coupled to cmfb_out through a cmim (CFFP, CFFN, bottom plates on the outputs), which carries the loop past that pole. The capacitors were 500 fF when the figures of this document were taken. The bench `cm_loop` on the closed CVC then gave 43.2 degrees of common-mode phase margin at ff_hot_low against the 45 degrees of row cm_loop_pm, and the capacitors are now 750 fF each (document "Loops", section "Common-mode loop"). The study deck is not part of the repository, so its figures are not quoted here.

### cvc_amp

`cvc_amp` is a block of three blocks: the bias generator as `cvc_amp_bias`, whose servo outputs are renamed nbias and pbias and whose instances are named after it (`cvc_amp_bias_core` and so on), `rfc_ota` and `dda_cmfb`. Each block keeps its own substrate ring, and the ports of a block are labelled on Metal5 trunks that span its channel, so that the block above lands its Metal4 drops anywhere along them.

| Port | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.1 V to 1.4 V, and ground, rings and substrate |
| inp, inn | input | gates of the quad |
| outp, outn | output | differential output, common mode at vcm |
| cmfb_out | output | current of dda_cmfb into the sink gate line |
| cmfb_in | input | gate line of the controlled sinks, the diode MCMFB |
| nbias, pbias | output | bias currents of `in_servo`, 20 nA and 1 nA |
| vcm | output | VCM, for the wells of `cvc_rb` and for `in_servo` |
| itest | output | the reference's spare output, 2.5 uA |

vcm and itest are ports beyond those of the architecture's cell table, because the wells of `cvc_rb` and the servo take vcm, and because a block output that no other instance takes must be a port of the block.

| Cell | Ports |
| --- | --- |
| `rfc_ota` | vdd, vss, inp, inn, outp, outn, cmfb_in, ota_tail (1.25 uA into MTAILREF), ota_start (1.25 uA out of MSTARTREF) |
| `dda_cmfb` | vdd, vss, outp, outn, vcm, cmfb_tail (1.25 uA into MDDAREF), cmfb_out |

## Sizing

`sugrid/sizing.py` holds the equations of the reference paper as functions. For the figures of `ota_ac` at tt (62.14 dB and -54.8 degrees at 20 kHz) and with Cin = 1.2 pF and Crb = 0.05 pF, eq. (8) in its complex form gives a closed-loop gain of 33.52 dB, 5.2 % below C0 / CFB. The magnitude form of the paper gives 33.15 dB, so it overstates the loss. At ff_hot_low (55.52 dB, -34.8 degrees) the two forms give 32.65 dB and 32.10 dB. The least Rb of eq. (10) is 1.59 GOhm, and the Gm of the recycling folded cascode is (1 + K) / 2 = 2 times that of a folded cascode of equal current.

The mirror pole is gm_ref / (2 pi (1 + K) c_ref). With gm = 41.6 uS and Cgg = 0.48 pF of M3b at 5 uA at tt (one-device ngspice run), it lies at 3.43 MHz. The bound of the reference paper, a pole above 3 GBW, allows no K above 1 at the measured unity-gain frequency of 10.8 MHz. Referred to the loop crossover instead, a pole ten times above a crossover of (CFB / CT) GBW, the bound allows K up to 13.7, so K = 3 stands. The loop phase margin itself is row loop_pm, measured by the bench `cvc_loop`, which is not built yet.

`sugrid size` predicts the input-referred noise at 20 kHz of each source at ss_hot_low from one-device ngspice runs at the design currents, and prints it against the budget of 45 % of the noise power of 25 nV/sqrt(Hz) for the quad, 40 % for the mirrors and 15 % for the rest.

| Source | nV/sqrt(Hz) | Share of 25 nV/sqrt(Hz) (%) | Budget (%) |
| --- | --- | --- | --- |
| quad | 16.15 | 41.7 | 45 |
| recycling mirrors | 15.29 | 37.4 | 40 |
| controlled sinks M9, M10 | 5.29 | 4.5 | 15 |
| fixed sinks | 1.55 | 0.4 | 15 |
| start currents | 2.28 | 0.8 | 15 |
| output cascodes M5, M6 | 2.31 | 0.9 | 15 |
| rest, together | 6.40 | 6.5 | 15 |
| total | 23.14 | 85.7 | 100 |

The output cascodes' drain noise is divided by 1 + gm(M5) / gA, 8.56 at ss_hot_low, because most of it circulates through the node a. The report agrees with `ota_noise` on the extracted cell (23.70 nV/sqrt(Hz)) within 5 % in power. Its rows are checked against hand calculations only, and the output-branch rows come out about 30 % below the per-device split of the whole amplifier, because the report takes the full Gm while M1b and M2b are below saturation at ss_hot_low (see Limits).

## Results

The figures below come from `signoff run signoff/cvc.toml` at commit c9df988 (the clean-clone run of `.ci/run`), on the extracted `cvc_amp`, unless a table says otherwise. `rfc_ota`, `dda_cmfb` and `cvc_amp` pass drc, lvs and pex, and every check of `sugrid check`.

### Open loop

`ota_ac` closes the DC loop through 1 GH inductors from each output to the opposite input and drives the inputs through 1 F. The figures below were taken with the inputs at the output common mode, before the bench held them at vcm as `in_servo` holds them in `cvc`. `ota_noise` runs `.noise` on outp - outn in the same circuit. gate_inp_pa is the current into the gates of inp at the operating point, and out_cm_shift_mv the distance of the output common mode from vcm (row ota_cm, the project's own).

| Corner | a0_20k_db | a0_20k_phase_deg | ugf_mhz | vn_20k_nv | out_cm_shift_mv | gate_inp_pa | idd_ua |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 62.14 | -54.8 | 10.80 | 17.34 | 10.6 | 3.79 | 70.1 |
| ss_cold_low | 61.47 | -52.2 | 9.90 | 15.55 | 22.2 | 1.20 | 55.2 |
| ss_hot_low | 58.07 | -62.1 | 8.37 | 23.70 | 22.9 | 1.46 | 58.6 |
| ff_hot_high | 62.46 | -58.5 | 11.08 | 20.05 | 0.2 | 4.76 | 89.2 |
| ff_cold_high | 63.75 | -40.0 | 13.76 | 12.86 | 32.2 | 7.05 | 86.4 |
| ff_hot_low | 55.52 | -34.8 | 11.32 | 20.99 | 46.2 | 16.02 | 77.7 |
| sf_cold_low | 61.12 | -47.3 | 9.81 | 15.10 | 23.7 | 1.83 | 58.1 |
| fs_hot_high | 62.36 | -60.9 | 11.05 | 20.47 | 4.9 | 6.05 | 85.9 |
| ss_cold_low_bcs | 63.28 | -46.4 | 12.98 | 14.24 | 13.7 | 1.70 | 71.9 |
| ff_hot_high_wcs | 60.45 | -60.2 | 8.79 | 21.82 | 10.5 | -4.66 | 70.7 |

| Row | Limit | Worst | Corner |
| --- | --- | --- | --- |
| ota_a0 | >= 46 dB | 55.52 dB | ff_hot_low |
| ota_ugf | >= 5 MHz | 8.37 MHz | ss_hot_low |
| noise | <= 25 nV/sqrt(Hz) | 23.70 nV/sqrt(Hz) | ss_hot_low |
| ota_a0_mc | >= 46 dB, 20 samples | 61.55 dB | tt, sample 6 |
| ota_cm | <= 50 mV | 46.2 mV | ff_hot_low |

idd_ua is the supply current of `cvc_amp` with itest into 0.6 V, which draws 2.5 uA to 3 uA of it. Under mismatch at tt the gain lies between 61.55 dB and 62.90 dB and out_cm_shift_mv at or below 18.0 mV.

`tests/test_ota_benches.py` compares a0_20k_db and ugf_mhz at tt on the schematic with a hand calculation from the operating point: the gm of the four halves, the output resistance stacked from the gds of the cascodes, sinks and mirror outputs (3.98 MOhm, equal to a second small AC run), the current splits at the folding and diode nodes, and the mirror pole (3.78 MHz). On `build/spice/cvc_amp.spice` it predicts 62.41 dB against 62.57 dB from the bench, and 12.60 MHz against 11.62 MHz.

### Cascodes on M1a and M2a

The cascodes were kept for the noise of the whole CVC. Without them the gate-drain overlaps of M1a and M2a, at vdd less about 0.2 V, return tens of picoamperes into each input at 125 C and 1.4 V, and the servo must sink that current with its shot noise. The candidate without them is written by `python -m sugrid.study_leakage uncascoded`, and both were run with `sugrid sim ota_ac` and `sugrid sim ota_noise` at all ten corners on the schematic (`--netlist build/spice/cvc_amp.spice` and `--netlist build/candidates/uncascoded/spice/cvc_amp.spice`, at commit c9df988).

| Corner | gate_inp_pa with | without | vn_20k_nv with | without | a0_20k_db with | without | idd_ua with | without |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4.04 | -0.63 | 17.34 | 16.42 | 62.57 | 63.21 | 70.1 | 60.5 |
| ss_hot_low | 1.54 | 0.67 | 23.70 | 22.57 | 58.59 | 58.67 | 58.6 | 54.8 |
| ff_hot_high | 1.78 | -51.98 | 20.05 | 19.23 | 62.95 | 62.89 | 89.2 | 81.6 |
| ff_cold_high | 7.16 | -21.67 | 12.86 | 12.09 | 64.01 | 66.92 | 86.4 | 70.4 |
| ff_hot_low | 16.25 | 11.71 | 20.99 | 20.34 | 55.75 | 51.95 | 77.7 | 76.5 |
| fs_hot_high | 5.53 | -19.76 | 20.47 | 19.55 | 62.87 | 62.64 | 85.9 | 78.1 |
| ff_hot_high_wcs | -10.05 | -94.00 | 21.82 | 20.99 | 60.94 | 61.23 | 70.7 | 63.2 |

The cascodes cut the largest gate current from 94 pA to 16 pA. The shot noise of 94 pA is 5.5 fA/sqrt(Hz), which is 7.5 nV/sqrt(Hz) at the input through CT = 5.8 pF (Cin taken as 1.2 pF) at 20 kHz before the servo's own noise, against 3.1 nV/sqrt(Hz) for 16 pA. They cost 1.1 nV/sqrt(Hz) of amplifier noise at ss_hot_low and up to 16 uA of supply current at ff_cold_high, because the halves on the cascodes sit at a lower drain voltage than M1b and M2b on the diode nodes, and the recycling mirrors copy the larger current of the b halves three times.

### Faults

| Fault | Patch | Caught by | Where |
| --- | --- | --- | --- |
| input_pair_quarter_w | the half input devices at a quarter of their width | spec:noise | at tt and at the five 125 C corners |
| mirror_ratio_1to1 | M3a and M4a with one unit instead of three | spec:ota_cm | at every corner |

A dry run of each patch on the schematic (`sugrid sim` at all ten corners on a netlist written from the patched sizes) gave 32.66 nV/sqrt(Hz) at ss_hot_low and 25.04 nV/sqrt(Hz) at tt for input_pair_quarter_w, which meets the noise row only at the four -40 C corners (at most 22.43 nV/sqrt(Hz)). mirror_ratio_1to1 is not caught by spec:ota_a0, as the architecture expects: the gain at 20 kHz stays at 53.1 dB or more, because the start currents keep 1 uA in each output branch and a starved branch gains in output resistance what the Gm loses. The common-mode loop cannot lower the controlled sinks far enough, and the outputs sit 59 mV to 232 mV from vcm, which fails row ota_cm at every corner.

## Limits

* M1b and M2b sit below saturation at the hot corners on 1.1 V (96 mV of Vds against 142 mV of Vdsat at ss_hot_low, 68 mV against 144 mV at ff_hot_low, from the operating point of `ota_ac`), because their drains are on the diode nodes at vdd less the Vsg of M3b while the tail follows the input common mode, and part of the recycled current is lost there.
* M3a and M4a sit at the edge of saturation at tt (0.210 V of Vsd against 0.224 V of Vdsat) and below it at ss_cold_low (0.151 V against 0.177 V).
* The common-mode phase margin, the differential loop's phase margin and the CVC's own figures were not measured; they are rows cm_loop_pm, loop_pm and those of `cvc`.
* The supply current reaches 89.2 uA at ff_hot_high with itest, close to the 90 uA of row idd, which `cvc_supply` will measure.
* Noise was not simulated under mismatch, and no row asks it.
