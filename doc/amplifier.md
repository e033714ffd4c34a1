# Amplifier

`cvc_amp` is the amplifier of the CVC. It holds the recycling folded cascode `rfc_ota`, its common-mode feedback `dda_cmfb` and the bias generator `bias_gen`, which sets every current of the other two. The input quad has NMOS halves of 128 um / 1 um, the recycling mirrors copy their diodes at K = 3, and the tail carries IT = 20 uA at tt. Each output sees CL = 2 pF and the feedback network's 50 fF.

## Design

### rfc_ota

The quad splits each input device in halves of IT / 4. Each half drains through an NMOS cascode on the gate line vcasin: M1a and M2a through MCASA and MCASB into the folding nodes a and b, and M1b and M2b through MCAS4 and MCAS3 into the diodes M4b and M3b of the recycling mirrors, which copy them three times into b and a. The PMOS output cascodes M5 and M6 carry the folded currents to outn and outp over the NMOS cascodes M7 and M8 and the sinks. Each output's sink is split into a fixed part (MFIXEDN, MFIXEDP, 0.5 uA) mirrored from ota_tail and a controlled part (M9, M10, about 10 uA) whose gate line cmfb_in is the diode MCMFB. The PMOS start currents MSTARTA and MSTARTB put 0.7 uA into a and b, more than the fixed sinks, so the all-low state has no DC solution.

The input cascodes hold the drains of all four halves at one voltage near the tail rather than near vdd, so the halves share the tail evenly wherever the supply leaves room (within 3 % at tt), and the recycling mirrors copy no more than their share of it. vcasin is the tail plus the Vgs of the long diode MSHIFT, which carries 0.5 uA from MSHIFTFEED into the tail, so the halves keep their drain voltage as the input common mode and the temperature move. On 1.1 V at 125 C the diodes and the tail leave less room than the cascodes need: there MCAS3 and MCAS4 fall deep into triode, and M1b and M2b keep what room is left (see Limits). MX and MY run at the current density of M5 and M6, so that M3b and M3a see one drain voltage and the ratio stays K. M5 and M6 are wide enough to stay in saturation between the folding nodes and the outputs at 1.1 V and 125 C. The cascode biases pcascode (M5, M6, MX, MY) and ncascode (M7, M8) come from the diodes MPCAS and MNCAS, fed from ota_tail and ota_start.

| Device | Type | W / L (um) | Fingers | Current at tt |
| --- | --- | --- | --- | --- |
| M1a, M1b, M2a, M2b | nmos | 128 / 1 | 16 | IT / 4 each |
| M0 | nmos | 64 / 4 | 16 | IT |
| MCASA, MCASB, MCAS3, MCAS4 | nmos | 32 / 0.5 | 10 | IT / 4 |
| M3b, M4b | pmos | 20 / 5 | 4 | IT / 4 |
| M3a, M4a | pmos | 60 / 5 | 12 | 3 IT / 4 |
| MX, MY | pmos | 20 / 1 | 4 | IT / 4 |
| M5, M6 | pmos | 48 / 1 | 16 | IT / 2 + 0.7 uA |
| M7, M8 | nmos | 8 / 1 | 2 | IT / 2 + 0.7 uA |
| M9, M10 | nmos | 16 / 6 | 8 | about 10 uA |
| MFIXEDN, MFIXEDP | nmos | 1.6 / 4 | 1 | 0.5 uA |
| MSTARTA, MSTARTB | pmos | 5.6 / 4 | 4 | 0.7 uA |
| MSHIFT | nmos | 0.5 / 6 | 1 | 0.5 uA |

The controlled sinks are 6 um long because their flicker noise was 15 % of the amplifier's noise at L = 2 um. M0 and its reference MTAILREF are drawn in fingers of 4 um, because with fingers of 2 um in the reference the narrow-width shift put M0 24 % over its ratio at ff, -40 C. The mirror units and their cascodes are drawn in four fingers each, so that `rfc_mirror` is no taller than the quad beside it. M5 and M6 have no well tap of their own, so each sits between tapped devices of `rfc_ota_top`, within the latch-up reach of a tap.

### dda_cmfb

Two NMOS pairs compare outp and outn with vcm. The devices on outp and outn share the diode MLOADSENSE, and the devices on vcm share the diode MLOADREF. MOUT copies MLOADSENSE into cmfb_out, which `cvc` joins to cmfb_in, so the controlled sinks rise with the output common mode. Each tail carries 1.25 uA from cmfb_tail.

The gates of the controlled sinks make a pole near 1.7 MHz, and the common-mode loop crossed over near 3 MHz with no phase margin left in a study deck that injected current at cmfb_in. Each output is therefore coupled to cmfb_out through a cmim of 750 fF in two units (CFFP, CFFN, bottom plates on the outputs), which carries the loop past that pole (document "Loops", section "Common-mode loop"). The study deck is not part of the repository, so its figures are not quoted here.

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

`sugrid/sizing.py` holds the equations of the reference paper as functions. For the figures of `ota_ac` at tt (63.20 dB and -67.3 degrees at 20 kHz) and with Cin = 1.2 pF and Crb = 0.05 pF, eq. (8) in its complex form gives a closed-loop gain of 33.69 dB, 3.3 % below C0 / CFB. The magnitude form of the paper gives 33.25 dB, so it overstates the loss. At ff_hot_low (60.03 dB, -61.1 degrees) the two forms give 33.47 dB and 32.91 dB. The least Rb of eq. (10) is 1.59 GOhm, and the Gm of the recycling folded cascode is (1 + K) / 2 = 2 times that of a folded cascode of equal current.

The mirror pole is gm_ref / (2 pi (1 + K) c_ref). With gm = 51.9 uS and Cgg = 0.769 pF of M3b at 5 uA at tt (one-device ngspice run), it lies at 2.69 MHz. The bound of the reference paper, a pole above 3 GBW, allows no K above 1 at the measured unity-gain frequency of 9.50 MHz. Referred to the loop crossover instead, a pole ten times above a crossover of (CFB / CT) GBW, the bound allows K up to 12.1, so K = 3 stands. `cvc_loop` measures the crossover itself, 189 kHz to 380 kHz on the extracted cells, and at the operating point of `ota_ac` on the schematic the pole lies 7.8 to 12.8 times above it, less than ten times at eight of the ten corners (see Limits).

`sugrid size` predicts the input-referred noise at 20 kHz of each source at ss_hot_low from one-device ngspice runs at the design currents, and prints it against the budget of 45 % of the noise power of 25 nV/sqrt(Hz) for the quad, 40 % for the mirrors and 15 % for the rest.

| Source | nV/sqrt(Hz) | Share of 25 nV/sqrt(Hz) (%) | Budget (%) |
| --- | --- | --- | --- |
| quad | 16.15 | 41.7 | 45 |
| recycling mirrors | 15.64 | 39.2 | 40 |
| controlled sinks M9, M10 | 5.25 | 4.4 | 15 |
| fixed sinks | 1.39 | 0.3 | 15 |
| start currents | 1.92 | 0.6 | 15 |
| output cascodes M5, M6 | 0.64 | 0.1 | 15 |
| rest, together | 5.79 | 5.4 | 15 |
| total | 23.22 | 86.3 | 100 |

The output cascodes' drain noise is divided by 1 + gm(M5) / gA, 24.63 at ss_hot_low, because most of it circulates through the node a. The report agrees with `ota_noise` on the extracted cell (23.64 nV/sqrt(Hz)) within 4 % in power. Its rows are checked against hand calculations only, and it leaves out the cascodes MX, MY, M7, M8 and the four input cascodes (`sugrid:miss:size_report_rows`).

## Results

The figures below come from `signoff run signoff/cvc.toml` on the extracted `cvc_amp` of the headroom repair of `rfc_ota` (the commit that brings this text), unless a table says otherwise. `rfc_ota`, `dda_cmfb` and `cvc_amp` pass drc, lvs and pex, and every check of `sugrid check`.

### Open loop

`ota_ac` closes the DC loop through 1 GH inductors from each output to the opposite input and drives the inputs through 1 F. Each inductor ends on vcm, copied through a unity buffer, plus half the output difference, so the inputs sit at vcm as `in_servo` holds them in `cvc`. A run whose inductors do not close the DC loop stops with a reason. `ota_noise` runs `.noise` on outp - outn in the same circuit. gate_inp_pa is the current into the gates of inp at the operating point, and out_cm_shift_mv the distance of the output common mode from vcm (row ota_cm, the project's own).

| Corner | a0_20k_db | a0_20k_phase_deg | ugf_mhz | vn_20k_nv | out_cm_shift_mv | gate_inp_pa | idd_ua |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 63.20 | -67.3 | 9.50 | 17.87 | 0.9 | 3.99 | 67.3 |
| ss_cold_low | 62.76 | -69.1 | 8.95 | 16.24 | 7.5 | 1.31 | 51.4 |
| ss_hot_low | 58.95 | -69.2 | 7.15 | 23.64 | 14.6 | 1.44 | 60.0 |
| ff_hot_high | 63.16 | -66.8 | 9.55 | 20.49 | 9.2 | 8.31 | 86.5 |
| ff_cold_high | 66.33 | -65.7 | 12.79 | 13.74 | 2.2 | 9.96 | 75.5 |
| ff_hot_low | 60.03 | -61.1 | 9.81 | 20.70 | 35.3 | 16.64 | 80.3 |
| sf_cold_low | 63.08 | -68.3 | 9.15 | 15.82 | 6.5 | 2.04 | 53.5 |
| fs_hot_high | 62.93 | -67.2 | 9.45 | 20.82 | 8.9 | 6.63 | 84.6 |
| ss_cold_low_bcs | 65.24 | -62.6 | 11.68 | 14.67 | 6.3 | 1.77 | 69.2 |
| ff_hot_high_wcs | 60.82 | -70.2 | 7.57 | 22.59 | 8.1 | 4.44 | 66.5 |

| Row | Limit | Worst | Corner |
| --- | --- | --- | --- |
| ota_a0 | >= 46 dB | 58.95 dB | ss_hot_low |
| ota_ugf | >= 5 MHz | 7.15 MHz | ss_hot_low |
| noise | <= 25 nV/sqrt(Hz) | 23.64 nV/sqrt(Hz) | ss_hot_low |
| ota_a0_mc | >= 46 dB, 20 samples | 62.49 dB | tt, sample 5 |
| ota_a0_mc_hot | >= 46 dB, 20 samples | 56.50 dB | ff_hot_low, sample 4 |
| ota_cm | <= 50 mV | 35.3 mV | ff_hot_low |

idd_ua is the supply current of `cvc_amp` with itest into 0.6 V, which draws 2.5 uA to 3 uA of it. Under mismatch at tt the gain lies between 62.49 dB and 63.82 dB and out_cm_shift_mv at or below 8.4 mV. At ff_hot_low the gain lies between 56.50 dB and 61.10 dB, and out_cm_shift_mv reaches 70.4 mV in sample 4 and 59.2 mV in sample 16 (`sugrid:miss:ota_cm_mismatch_hot`); row ota_cm judges the nominal corners only.

`tests/test_ota_benches.py` compares a0_20k_db and ugf_mhz at tt on the schematic with a hand calculation from the operating point: the gm of the four halves, the output resistance stacked from the gds of the cascodes, sinks and mirror outputs, the current splits at the folding node, at the source of MCASB and at the diode node behind MCAS4, and the mirror pole. On `build/spice/cvc_amp.spice` it gives an output resistance of 5.95 MOhm, equal to a second small AC run, and a mirror pole of 2.58 MHz, and predicts 63.85 dB against 63.87 dB from the bench, and 11.16 MHz against 10.29 MHz (`sugrid:miss:ota_hand_ugf`).

### Input cascodes

The cascodes were kept for the noise of the whole CVC. Without them the gate-drain overlaps of M1a and M2a, at vdd less about 0.2 V, return tens of picoamperes into each input at 125 C and 1.4 V, and the servo must sink that current with its shot noise. The candidate without them is written by `python -m sugrid.study_leakage uncascoded`; it drops MCASA, MCASB, MCAS3, MCAS4 and MSHIFT. Both were run with `sugrid sim ota_ac` and `sugrid sim ota_noise` at all ten corners on the schematic (`--netlist build/spice/cvc_amp.spice` and `--netlist build/candidates/uncascoded/spice/cvc_amp.spice`, on the sizes of this text).

| Corner | gate_inp_pa with | without | vn_20k_nv with | without | a0_20k_db with | without | idd_ua with | without |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4.28 | -0.77 | 17.87 | 16.38 | 63.87 | 63.26 | 67.3 | 61.1 |
| ss_cold_low | 1.38 | 0.42 | 16.24 | 14.63 | 63.42 | 62.97 | 51.4 | 45.5 |
| ss_hot_low | 1.52 | 0.77 | 23.64 | 22.46 | 59.62 | 59.37 | 60.0 | 55.6 |
| ff_hot_high | 6.63 | -60.28 | 20.49 | 19.05 | 63.84 | 63.18 | 86.5 | 82.5 |
| ff_cold_high | 10.77 | -24.77 | 13.74 | 12.09 | 66.99 | 66.86 | 75.5 | 70.8 |
| ff_hot_low | 17.03 | 12.77 | 20.70 | 19.95 | 60.64 | 59.71 | 80.3 | 78.8 |
| sf_cold_low | 2.17 | 0.43 | 15.82 | 14.27 | 63.74 | 63.40 | 53.5 | 48.5 |
| fs_hot_high | 6.27 | -22.16 | 20.82 | 19.35 | 63.61 | 62.86 | 84.6 | 78.8 |
| ss_cold_low_bcs | 1.85 | 0.97 | 14.67 | 13.19 | 65.87 | 65.39 | 69.2 | 60.4 |
| ff_hot_high_wcs | 2.70 | -104.27 | 22.59 | 20.91 | 61.50 | 61.12 | 66.5 | 63.8 |

The cascodes cut the largest gate current from 104 pA to 17 pA. The shot noise of 104 pA is 5.8 fA/sqrt(Hz), which is 7.9 nV/sqrt(Hz) at the input through CT = 5.8 pF (Cin taken as 1.2 pF) at 20 kHz before the servo's own noise, against 3.2 nV/sqrt(Hz) for 17 pA. They cost 1.2 nV/sqrt(Hz) of amplifier noise at ss_hot_low and up to 8.8 uA of supply current (ss_cold_low_bcs).

### Faults

| Fault | Patch | Caught by | Where |
| --- | --- | --- | --- |
| input_pair_quarter_w | the half input devices at a quarter of their width | spec:noise | at tt and at the five 125 C corners |
| mirror_ratio_1to1 | M3a and M4a with one unit instead of three | spec:ota_cm | at every corner |

In `signoff run` the patched and rebuilt cells give 33.11 nV/sqrt(Hz) at ss_hot_low and 26.03 nV/sqrt(Hz) at tt for input_pair_quarter_w, which meets the noise row only at the four -40 C corners (at most 23.73 nV/sqrt(Hz)), and put the outputs 112 mV to 638 mV from vcm at every corner for mirror_ratio_1to1. A dry run of mirror_ratio_1to1 on the schematic (`sugrid sim ota_ac` at all ten corners on a netlist written from the patched sizes) keeps the gain at 20 kHz at 54.3 dB or more at eight corners, because the start currents keep 0.7 uA in each output branch and a starved branch gains in output resistance what the Gm loses; at ff_hot_low and ss_hot_low, where the outputs sit 638 mV and 564 mV from vcm, it falls to 21.1 dB and 33.9 dB.

## Limits

* On 1.1 V at 125 C the diodes and the tail leave the input halves and their cascodes too little room. At ff_hot_low M1b and M2b keep 83 mV of Vds against 144 mV of Vdsat, MCASA and MCASB 71 mV against 149 mV and MCAS3 and MCAS4 5 mV against 181 mV; at ss_hot_low M1b and M2b keep 123 mV against 142 mV (operating point of `ota_ac` on the schematic). The gain there stays above 56 dB, also under mismatch (`sugrid:miss:b_halves_triode`).
* M3a and M4a sit at the edge of saturation at ss_cold_low (143.6 mV of Vsd against 143.7 mV of Vdsat) and sf_cold_low (145.1 mV against 144.6 mV).
* The recycling mirror pole lies less than ten times above the loop crossover at every corner but ss_hot_low and ff_hot_low, least 7.8 times at sf_cold_low; loop_pm is at least 84.7 degrees (`sugrid:miss:mirror_pole_crossover`).
* The supply current of `cvc_amp` reaches 86.5 uA at ff_hot_high with itest, under the 90 uA of row idd, which `cvc_supply` will measure on `cvc`.
* Noise was not simulated under mismatch, and no row asks it.
