# Bias generator

`bias_gen` sets every current of the CVC and its common-mode voltage VCM. It is a Delta-VBE reference: an amplifier forces the voltage on a single npn13G2 diode equal to that on eight such diodes in series with a resistor R, so the core current is I = VT ln 8 / R, 2.50 uA at 27 C with R = 21.5 kOhm of rsil. The temperature coefficient of rsil nearly cancels that of VT. Every output is a copy of I, and VCM is a copy of I through a resistor R_rppd.

## Design

The core sources MP1 and MP2 (16 um / 2 um each) share their gate line pgate. MP1 feeds the single diode QU of `ptat_hbt` on node va, and MP2 feeds R and then the eight diodes QA on node vb. Both branches see the same drain voltage, so their copying error stays out of I.

The amplifier is an NMOS pair MA1 (gate vb) and MA2 (gate va) with a PMOS mirror load MAL1 and MAL2, and a tail MAT of 1.25 uA taken from the NMOS reference nref. The pair is 80 um / 10 um a side in four fingers, in the order ABBA between one dummy at each end, and forms an instance of its own. The loads are 20 um / 10 um. At -40 C and 1.1 V a diode carries about 0.78 V, so the pair's source sits near 0.55 V and its drains near 0.58 V. The loads and the core sources are therefore sized to the same low current density, which keeps amirror and pgate together and leaves the pair in saturation at that corner.

The loop is compensated by MC, 80 um / 10 um of PMOS gate from pgate to vdd in eight fingers. The dominant pole is at pgate and the second at va and vb, where the pair's gates and the diodes' capacitance sit on 10 kOhm to 30 kOhm.

The core has a state with no current. The start-up MS1 (0.3 um / 4 um) pulls pgate down while the node start is high. Four PMOS of 0.15 um / 10 um in series pull start up, and MS2 pulls it down once nref carries current. The gates of the pull-up chain are on vcm, which is at 0 V while the core is off, so the chain is strong at power-up and weak once the core runs.

The outputs copy I through PMOS of 8 um / 2 um for each I / 2, each with a cascode of 0.5 um length on pcas; ota_start is sunk through an NMOS copy of nref with a cascode on ncas. pcas comes from the diode MPB (0.5 um / 10 um) fed by MNB, and ncas from the diode MNCB fed by MPCB. VCM is I through R_rppd = 0.6 V / I = 240 kOhm of rppd, 0.5 um wide.

The divider mirrors give the servo's bias currents. MNDF (0.4 um / 6.6 um on nref) sets the current of the diode pdiv, five fingers of 0.4 um / 10 um. One finger of that size sources servo_nbias, and one more feeds the diode ndiv of ten NMOS fingers of 0.15 um / 10 um, and two NMOS of that size in series on ndiv sink servo_pbias. The narrow fingers carry about 1.3 times their W/L share of the current (19.1 nA against 15.2 nA at tt), so the length of MNDF was chosen by simulation for 20 nA at tt. The divider row ends about 39 um short of the ring, which leaves room for one more finger on pdiv and one on ndiv.

The sizes, the equations I = VT ln 8 / R and VCM = I R_rppd, and the mirror ratios are code in `sugrid/sizing.py`, and `sugrid build bias_gen` writes the views.

## Layout

The cell is a block of six instances in three rows inside one substrate ring of 268 um by 155 um: `bias_gen_core` (every MOS device but the pair and the divider) on top, then `bias_gen_pair`, `bias_gen_res` (R), `bias_gen_hbt` and `bias_gen_vcm` (R_rppd), and `bias_gen_divider` at the bottom. Each instance keeps its own ring. The nets between instances run on Metal5 trunks in the channel under the first row, with a Metal4 drop from each instance's label of the net. `sugrid check` checks each instance against its own sizes, and the block for its labels and its outer ring.

## Ports

| Port | Direction | Function | Target |
| --- | --- | --- | --- |
| vdd, vss | supply | 1.1 V to 1.4 V, and ground, ring and substrate | |
| vcm | output | VCM, a voltage | 0.6 V |
| itest | output, sourced | spare current, cascoded | 2.5 uA |
| ota_tail | output, sourced | into the NMOS reference diode of `rfc_ota` | 1.25 uA |
| cmfb_tail | output, sourced | into the NMOS reference diode of `dda_cmfb` | 1.25 uA |
| ota_start | output, sunk | out of the PMOS reference diode of `rfc_ota` | 1.25 uA |
| servo_nbias | output, sourced | into the nbias diode of `in_servo` | 20 nA |
| servo_pbias | output, sunk | out of the pbias replica of `in_servo` | 1 nA |

## Results

The figures below were made at commit 472070c on the extracted cell unless a table says otherwise. The sign-off figures come from `signoff run signoff/cvc.toml`, which passed drc, lvs and pex on `bias_gen` and met rows ref_start and ref_hold at every corner.

### Start, hold and drift

`signoff run signoff/cvc.toml`, rows ref_start, ref_hold and ref_drift. At every corner itest passed 1 uA before the end of both ramps (t_start_us = 0) and then stayed within 0.0003 % of its operating point.

| Corner | started | held | largest hold error (%) | drift_pct |
| --- | --- | --- | --- | --- |
| tt | 1 | 1 | 0.00011 | 4.60 |
| ss_cold_low | 1 | 1 | 0.00015 | 6.05 |
| ss_hot_low | 1 | 1 | 0.00004 | 6.05 |
| ff_hot_high | 1 | 1 | 0.00008 | 4.69 |
| ff_cold_high | 1 | 1 | 0.00006 | 4.69 |
| ff_hot_low | 1 | 1 | 0.00011 | 4.10 |
| sf_cold_low | 1 | 1 | 0.00003 | 5.21 |
| fs_hot_high | 1 | 1 | 0.00005 | 4.55 |
| ss_cold_low_bcs | 1 | 1 | 0.00009 | 5.28 |
| ff_hot_high_wcs | 1 | 1 | 0.00020 | 4.96 |

ref_start was also run at twelve crossings of the specification's ranges that the corner table leaves out, with `sugrid sim ref_start --limits benches/crossings.toml --corners all --netlist build/extracted/bias_gen.spice`: ss at 125 C with the passives at bcs and at -40 C and 1.4 V, ff at -40 C and 1.1 V and with the passives at wcs at both temperatures, sf at -40 C and 1.4 V and at 125 C at both supplies, and fs at -40 C at both supplies and with the passives at bcs, and at 125 C and 1.1 V. All 22 runs, the ten corners included, started and held, with a hold error of at most 0.0003 %.

### Outputs at every corner

`signoff sim signoff/cvc.toml ref_line --corner CORNER`, with itest into 0.6 V, ota_tail and cmfb_tail into 0.45 V, ota_start and servo_pbias from 0.6 V and servo_nbias into 0.35 V.

| Corner | itest (uA) | vcm (V) | ota_tail (uA) | ota_start (uA) | servo_nbias (nA) | servo_pbias (nA) | idd (uA) | offset (mV) | itest line (%/V) | vcm line (mV/V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.488 | 0.597 | 1.300 | 1.237 | 19.1 | 1.00 | 16.3 | -0.09 | 4.1 | 24.8 |
| ss_cold_low | 2.037 | 0.533 | 1.068 | 0.955 | 11.5 | 0.58 | 13.6 | -0.08 | 3.0 | 17.0 |
| ss_hot_low | 2.274 | 0.611 | 1.180 | 1.153 | 15.1 | 0.83 | 14.7 | -0.16 | 2.3 | 13.8 |
| ff_hot_high | 3.020 | 0.665 | 1.573 | 1.609 | 28.7 | 3.21 | 19.9 | -0.50 | 2.6 | 16.9 |
| ff_cold_high | 2.758 | 0.591 | 1.453 | 1.376 | 27.5 | 1.44 | 18.5 | -0.07 | 6.7 | 40.4 |
| ff_hot_low | 3.044 | 0.670 | 1.585 | 1.614 | 27.6 | 3.16 | 19.9 | -0.50 | 2.6 | 16.9 |
| sf_cold_low | 2.067 | 0.540 | 1.090 | 0.987 | 13.6 | 0.70 | 13.8 | -0.05 | 4.7 | 25.9 |
| fs_hot_high | 3.010 | 0.663 | 1.561 | 1.579 | 26.1 | 2.13 | 19.7 | -0.35 | 2.6 | 17.1 |
| ss_cold_low_bcs | 2.723 | 0.583 | 1.424 | 1.297 | 15.2 | 0.77 | 18.0 | -0.08 | 4.4 | 26.1 |
| ff_hot_high_wcs | 2.291 | 0.615 | 1.195 | 1.223 | 22.8 | 2.94 | 15.2 | -0.64 | 2.5 | 15.6 |

cmfb_tail equals ota_tail at every corner. The offset is va - vb, the amplifier's input error. At tt, itest is 2.488 uA against VT ln 8 / R = 2.502 uA from the sizing code, and VCM is 0.597 V against I R_rppd = 0.6 V (`tests/test_ref_benches.py` makes the same comparison on the schematic within 5 %). VCM spans 0.533 V to 0.670 V, a little beyond the 0.52 V to 0.65 V that the amplifier's headroom was budgeted for at the hot corners. servo_nbias spans 11.5 nA to 28.7 nA and servo_pbias 0.58 nA to 3.2 nA against their targets of 20 nA and 1 nA.

### Mismatch

`signoff sim signoff/cvc.toml ref_line --corner CORNER --samples 20` at commit d258367, whose cell equals that of 472070c.

| Figure | tt, range | tt, sigma | ss_cold_low, range | ss_cold_low, sigma |
| --- | --- | --- | --- | --- |
| offset (mV) | -0.46 to 0.50 | 0.255 | -0.43 to 0.53 | 0.256 |
| itest (uA) | 2.274 to 2.845 | 0.146 | 1.853 to 2.367 | 0.133 |
| vcm (V) | 0.538 to 0.687 | 0.037 | 0.477 to 0.623 | 0.037 |
| servo_nbias (nA) | 16.4 to 22.1 | 1.43 | 9.3 to 13.7 | 1.13 |
| servo_pbias (nA) | 0.87 to 1.21 | 0.107 | 0.48 to 0.76 | 0.092 |
| idd (uA) | 14.8 to 18.5 | 0.93 | 12.2 to 15.5 | 0.82 |

The amplifier's offset is 0.77 mV at 3 sigma at both corners, and every sample lies within 0.53 mV of zero. itest and VCM spread by about 6 % at one sigma. The kit's npn13G2 subcircuit varies the emitter area with a relative spread of 0.1 through agauss, and the PMOS copies add their own mismatch. The two parts were not separated.

### Loop and start-up current

`sugrid sim ref_loop --corners all --netlist build/spice/bias_gen.spice`, on the schematic, because the loop is cut at the gates of the pair, between instances that the extracted cell no longer separates. The figure is Middlebrook's voltage-injection estimate with both gates driven in antiphase. startup_na is the current of the pull-up chain once the core runs.

| Corner | loop gain at 1 Hz (dB) | crossover (kHz) | phase margin (deg) | start-up current (nA) |
| --- | --- | --- | --- | --- |
| tt | 84.8 | 408 | 53.8 | 14.3 |
| ss_cold_low | 45.0 | 419 | 55.0 | 5.0 |
| ss_hot_low | 63.1 | 328 | 52.4 | 3.4 |
| ff_hot_high | 44.7 | 386 | 52.7 | 39.7 |
| ff_cold_high | 67.0 | 495 | 54.5 | 75.2 |
| ff_hot_low | 46.4 | 377 | 52.8 | 8.1 |
| sf_cold_low | 75.6 | 424 | 54.4 | 15.2 |
| fs_hot_high | 50.5 | 383 | 52.7 | 24.2 |
| ss_cold_low_bcs | 44.1 | 458 | 56.5 | 2.2 |
| ff_hot_high_wcs | 42.0 | 351 | 51.4 | 47.2 |

### Fault

The fault `hbt_ratio_1to1` sizes `ptat_hbt`, and so the HBT instance, at 1 : 1. In `signoff run` the patched core prints started = 0 at ff_hot_high, ff_hot_low and ff_hot_high_wcs, which fails row ref_start. At the other seven corners the start-up alone holds itest above 1 uA, so started stays 1 there, and held is 0 at every corner but ff_cold_high.

## Not run

Mismatch was run at tt and ss_cold_low only. ref_loop was run on the schematic only, and no phase margin comes from the extracted cell. The noise of the outputs, the supply rejection at frequency, and the start at ramps other than 10 us and 1 ms were not simulated. No bench looks for a second operating point of the built sizes.
