# Loops

## Top cell

`cvc` is a block of four cells. `cvc_rb`, `cvc_cfb` and `in_servo` sit in the first row and `cvc_amp` below it, joined on Metal5 trunks in the channel between the rows. The block straps cmfb_out to cmfb_in of `cvc_amp` and leaves its itest open, so the reference's spare output is unloaded. The layout measures 385.0 um x 394.3 um.

| Port | Direction | Function |
| --- | --- | --- |
| vdd | supply | 1.1 V to 1.4 V |
| vss | ground | substrate, guard rings and every ground |
| inp, inn | input | sensor inputs, virtual grounds at VCM |
| outp, outn | output | differential output, common mode near VCM, up to 40 mV below it at ff_hot_low without mismatch, more than 50 mV below it in some mismatch samples there and at fs, 1.1 V, 125 C with the passives at bcs |

The inputs carry picoamperes, so their trunks lie next to the first row with the vcm trunk between them, and the trunks of the outputs and of vdd are the farthest from them. The inputs and outputs are quiet nets of the block: their drops keep 4 um from the drops and the Metal4 of other nets wherever two drops run side by side for more than 5 um. The trunks of `cvc` run only between their drops, at a pitch of 2 um. The coupling of each input as extracted is listed in the README, section "Inputs of cvc".

After an overload that drives the outputs apart, the output difference decays only through the pseudo-resistors and the differential DC path of `in_servo`. A probe that forced the outputs of the extracted `cvc` 1.4 V apart for 1 ms (`sugrid sim` on a deck kept outside the repository) left them 80 mV apart at tt and 7 mV at sf_cold_low 6 ms later, with the gain at 20 kHz above row cl_gain; on the present cells, other probes on decks kept outside the repository show that an overload which leaves the feedback capacitors charged with the outputs at opposite rails keeps the gain at 20 kHz below row cl_gain for milliseconds at 27 C and at -40 C, and that after a power-up some mismatch samples keep the outputs hundreds of millivolts apart, and the gain below row cl_gain, for milliseconds, longest at -40 C. No bench measures the recovery from an overload or from a power-up.

## Benches

Both loop benches hold the extracted `cvc_amp`, `cvc_cfb`, `cvc_rb` and `in_servo`, wired as `cvc` wires them, in the sensor model (C0 = 2.5 pF from each input to the rotor side, Cpar = 2 pF to ground) with CL = 2 pF on each output. Beside the assembly, each bench holds the extracted `cvc` in its own copy of the sensor model, so that the match rows compare the two circuits in one run.

| Bench | Probe | Figures | Rows |
| --- | --- | --- | --- |
| `cvc_loop` | a Tian probe in each output of `cvc_amp`, the two driven in antiphase | pm_deg, fc_khz, match_db | loop_pm, loop_match |
| `cm_loop` | a Tian probe in the strap from cmfb_out to cmfb_in | pm_deg, fc_khz, match_db | cm_loop_pm, cm_match |
| `cvc_servo` | none: 10 pA into both inputs of the extracted `cvc`, then into inp alone | settled, overshoot_pct, move_mv, dm_settled, dm_overshoot_pct, dm_move_mv | servo_step |

The loop gain is formed from the voltage and the current injection of the probe, and the phase margin is 180 degrees plus its phase where its magnitude first falls through 1 above 20 kHz. A run stops with a reason where the loop gain is not positive at 1 kHz, where it is below 1 at 20 kHz, or where no crossover lies below 1 GHz. `cvc_loop` compares (outp - outn) / vs of the assembly and of `cvc` from 20 kHz to twice the crossover, and `cm_loop` compares the output common mode for equal currents into both outputs of each copy up to twice the common-mode crossover. The operating point of both copies is checked before the AC runs: an input or the output common mode more than 100 mV from VCM, or pbias above vdd, stops the run.

`cvc_servo` starts from the state 400 ms after power-up, because Newton does not find the operating point at the -40 °C corners and the inputs drift for up to 162 ms from the power-up fallback. The input common mode is judged from just before the step, and the figures use a floor of 5 uV on the inputs and 1 mV on the output difference below which the 10 % and 1 % limits fall under what the run resolves. The step into inp alone is made by releasing the step into inn in the same run, because a second transient from the operating point stopped in the bias generator's HBTs at three -40 °C corners.

## Differential loop

The figures below come from `signoff run signoff/cvc.toml` on the extracted cells, with the layout of the headroom repair of `rfc_ota` (feedforward capacitors of 750 fF).

| Row | Limit | Worst | Corner | Range over ten corners |
| --- | --- | --- | --- | --- |
| loop_pm | >= 50 deg | 84.7 deg | ff_cold_high | 84.7 to 90.6 deg |
| loop_match | <= 0.2 dB | 0.128 dB | ss_cold_low_bcs | 0.120 to 0.128 dB |

The loop crosses over between 189 kHz (ff_hot_low) and 380 kHz (ff_cold_high), 7.8 to 12.8 times below the recycling mirror pole (document "Amplifier", section "Limits"). Before the trunks of `cvc` were shortened and the outputs made quiet, the wiring of `cvc` added about 100 fF to each output and 35 fF between them, and loop_match read 0.42 dB at tt.

## Common-mode loop

With feedforward capacitors of 500 fF in `dda_cmfb`, `cm_loop` on the extracted cells (`sugrid sim cm_loop --corners all`, on the working tree of this issue before the change) gave the common-mode phase margin below 45 degrees at three hot corners: 43.2 degrees at ff_hot_low, 44.3 degrees at fs_hot_high and 44.4 degrees at ff_hot_high, with crossovers from 1.77 MHz to 2.40 MHz. On the schematic netlists at ff_hot_low, ff_hot_high, fs_hot_high and tt, 750 fF raised the worst margin from 44.2 to 61.0 degrees and 1000 fF to 71.9 degrees. Each capacitor also loads its output for the differential signal, so 750 fF was chosen.

The same signoff run gave:

| Row | Limit | Worst | Corner | Range over ten corners |
| --- | --- | --- | --- | --- |
| cm_loop_pm | >= 45 deg | 58.5 deg | ff_hot_low | 58.5 to 76.0 deg |
| cm_match | <= 0.2 dB | 0.108 dB | ss_cold_low | 0.046 to 0.108 dB |

The operating point of both copies is the state of a 2 ms transient, because Newton, gmin and source stepping all land on wrong points at -40 °C, and at the -40 °C corners the output difference of the two copies can still differ by tens of millivolts at that time.

## Servo

Row servo_step is not met. The same signoff run gave:

| Corner | settled | Overshoot | Move of the input common mode |
| --- | --- | --- | --- |
| tt | 1 | 0.18 % | 42.98 mV |
| ss_cold_low | no figure | | |
| ss_hot_low | 0 | 83.4 % | 0.086 mV |
| ff_hot_high | 1 | 8.3 % | 0.680 mV |
| ff_cold_high | 0 | 285 % | 0.016 mV |
| ff_hot_low | 1 | 0.01 % | 6.92 mV |
| sf_cold_low | 0 | 290 % | 0.033 mV |
| fs_hot_high | 0 | 72.4 % | 0.070 mV |
| ss_cold_low_bcs | no figure | | |
| ff_hot_high_wcs | 0 | 121 % | 0.038 mV |

Where the inputs settle between the pull-up and the sink edges of the servo (tt, ff_hot_low), 10 pA slews them across the dead band and they settle without overshoot. Where they sit at an edge, the servo's loop is linear with a transconductance near 1 uS, and on the extracted netlist it rings. On the schematic netlists of the previous amplifier sizing the step settled at every corner that ran, so the extracted capacitance of the servo's high-impedance nodes is the likely cause; the schematic was not run on the present sizing. At ss_cold_low and ss_cold_low_bcs the transient stops with too small a time step in the bias generator's HBTs. No redesign of `in_servo` was tried.
