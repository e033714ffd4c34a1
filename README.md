# sugrid

sugrid is a Python library of layout primitives for the IHP SG13G2 process and of the analog blocks built from them. Its first block is the capacitance-to-voltage converter (CVC) of a Lorentz-force MEMS magnetometer front end. Every device is a kit device from `$PDK_ROOT/ihp-sg13g2`, every cell is drawn by the project's own generators and netlisted with Hdl21, and every cell is judged by the `signoff` command.

## Set-up

Two commands do all the set-up on a machine that has the tools below:

    make          # builds every cell, then runs the sign-off
    make check    # builds every cell, runs the unit tests, the layout checks and the whole sign-off

`make build` alone builds every netlist and layout from source into `build/`. The first target also makes `.venv` with Python 3.11 and installs the package with its dependencies, Hdl21 and ihp-hdl21 among them. `.ci/run` installs the Debian packages it uses, checks for the tools below and calls `make check`.

| Tool | Use |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's rows and the faults |
| KLayout 0.30 | runs the layout generators, which place the kit's SG13_dev PCells |
| Magic, netgen | extraction and LVS inside `signoff` |
| ngspice | simulation inside `signoff`, and the unit tests of the passive cells and of `rb_dc` |
| Python 3.11 | the package, in `.venv` |

`signoff run signoff/cvc.toml` ends on its verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which holds every row, cell, fault and view not met or not built yet with its reason.

## Cells

| Cell | Contents | Sizes |
| --- | --- | --- |
| `rfc_quad` | input quad of the recycling folded cascode, M1a and M1b on inp, M2a and M2b on inn, common-centroid order ABCDDCBA | four halves, W = 128 um, L = 1 um, 16 fingers each |
| `rfc_mirror` | recycling mirrors M3a : M3b and M4a : M4b at 3 : 1, each diode closed through its cascode MX or MY, one interdigitated array | unit W = 20 um, L = 5 um in four fingers; cascodes W = 20 um, L = 1 um in four fingers |
| `ptat_hbt` | npn13G2 diodes of the PTAT core at 1 : 8, a 3 x 3 array with the single unit QU in the centre, collector on base, emitters on vss | nine npn13G2, emitter 0.07 um x 0.9 um |
| `ptat_res` | R of the PTAT core, rsil segments in series | 21.5 kOhm, w = 1 um, 40 segments of 77.01 um |
| `cvc_rb` | both pseudo-resistors, inp to outn and inn to outp, each two anti-parallel chains of diode-connected sg13_lv_pmos, the devices of each chain in one NWell on vcm with a tap under every device | ends 0.15 um / 0.5 um, 8 big devices of 0.5 um / 10 um in each chain |
| `cvc_cfb` | CFBp (inp to outn) and CFBn (inn to outp), cmim units in the order ABBA between one dummy unit at each end, bottom plates on the outputs | 50 fF each, two units of 4.03 um square |
| `in_servo` | input servo: two NMOS sense amplifiers on the input common mode against vcm, one tripping nVT ln 2 above VCM and driving a PMOS sink on each input through an inverter, the other tripping nVT ln 2 below and driving an NMOS pull-up on each input through an inverter, each pull limited to 20 nA; and the differential DC path, a PMOS pair on outp and outn whose drains feed inp and inn from a tail mirrored from the replica on pbias | sense 1 um / 2 um; tails, limits, loads and inverters 1 um / 4 um; sinks 0.3 um / 10 um in wells on vcm; pull-ups 1 um / 1 um; pair 0.15 um / 8 um; tail 0.15 um / 10 um; replica 10 um / 2 um |
| `bias_gen` | the bias generator, a block of six instances in one substrate ring: `bias_gen_core` (the core PMOS sources, the amplifier loads, tail and compensation, the start-up, the cascode biases and the cascoded outputs), `bias_gen_pair` (the core amplifier pair MA1 and MA2, ABBA with one dummy at each end), `bias_gen_divider` (the long-L divider mirrors), `bias_gen_hbt` (the npn13G2 diodes at 1 : 8), `bias_gen_res` (R in rsil) and `bias_gen_vcm` (R_rppd); the instances are joined on Metal5 trunks and Metal4 drops | R 21.5 kOhm; R_rppd 240 kOhm, w = 0.5 um; amplifier pair 80 um / 10 um in four fingers each, loads 20 um / 10 um; core and output unit 8 um / 2 um at I / 2; compensation 80 um / 10 um of PMOS gate; divider fingers 0.4 um / 10 um and 0.15 um / 10 um |
| `rfc_ota` | the recycling folded cascode, a block of five instances: `rfc_ota_top` (start currents, output cascodes M5 and M6, the NMOS cascodes MCASA, MCASB, MCAS4 and MCAS3 on M1a, M2a, M1b and M2b, the cascode biases), `rfc_ota_mirror` and `rfc_ota_quad` (the two cells above on the block's nets), `rfc_ota_sinks` (the fixed and controlled sinks, the cascodes M7 and M8, the tail reference) and `rfc_ota_tail` (M0 and the shift diode of the input cascodes) | IT = 20 uA at tt; M0 64 um / 4 um; sinks M9, M10 16 um / 6 um; M5, M6 48 um / 1 um; input cascodes 32 um / 0.5 um; start currents 0.7 uA |
| `dda_cmfb` | the common-mode feedback: two NMOS pairs on outp and outn against vcm into one PMOS load, whose copy of the outputs' side is cmfb_out, and a cmim from each output to cmfb_out | pairs 4 um / 2 um on tails of 1.25 uA; loads 10 um / 4 um; capacitors 750 fF each, in two units |
| `cvc_amp` | the amplifier, a block of three blocks: `cvc_amp_bias` (`bias_gen` with its servo outputs named nbias and pbias), `rfc_ota` and `dda_cmfb` | as its blocks |
| `cvc` | the CVC, a block of `cvc_rb`, `cvc_cfb` and `in_servo` in its first row and `cvc_amp` below, with cmfb_out strapped to cmfb_in and itest left open | as its cells; 385.0 um x 394.3 um |

Every size comes from `sugrid/sizing.py`, which writes `build/sizes/CELL.json`. The netlist generator and the layout generator both read that file. Every cell sits inside a guard ring of substrate taps on vss, except `rfc_mirror`, whose ring of well taps carries vdd. `rfc_quad` and `rfc_mirror` are single rows of fingers between dummies, with source and drain nets on Metal2 tracks below the row and gate nets on tracks above. `in_servo` is the remedy that the input leakage study chose, and it takes its two bias currents from the bias generator. `bias_gen`, `rfc_ota`, `dda_cmfb`, `cvc_amp` and `cvc` are blocks: a block's sizes file holds the sizes of each instance, renamed to the block's nets, and the rows of its floor plan, and an instance may itself be a block. The nets between the instances of a block run on Metal5 trunks in the channel under its first row, with a Metal4 drop from each instance's label of the net, and a port's trunk spans the channel and carries the port's label, so that a block above can land its own drops on it. An instance may wire a port to a net of another name, as `cvc` straps cmfb_out and cmfb_in of `cvc_amp` to one net, or leave a port open, as `cvc` leaves itest. A block may also set the order of its trunks and name quiet nets, whose drops keep 4 um from the drops and the Metal4 of other nets. Where a Metal1 label's column is already taken by the drop of another net, the drop starts from a short Metal2 jog beside the column.

### Ports

| Cell | Port | Net |
| --- | --- | --- |
| `rfc_quad` | inp, inn | gates of the quad |
| | a, b | folding nodes, drains of M1a and M2a |
| | mirror3, mirror4 | drains of M2b and M1b, the diode nodes of the recycling mirrors |
| | tail | common source |
| | vss | guard ring and substrate |
| `rfc_mirror` | a, b | drains of M3a and M4a |
| | mirror3, mirror4 | gates of each mirror and drains of MX and MY |
| | vcas | cascode gates of MX and MY |
| | vdd | sources, guard ring and well |
| `ptat_hbt` | unit | collector and base of QU |
| | array | collector and base of the eight QA units |
| | vss | emitters, guard ring and substrate |
| `ptat_res` | plus, minus | ends of the resistor, on Metal2 |
| | vss | resistor bulk, guard ring and substrate |
| `cvc_rb` | inp, outn | ends of the first pseudo-resistor |
| | inn, outp | ends of the second pseudo-resistor |
| | vcm | the wells of every chain |
| | vss | guard ring and substrate |
| `cvc_cfb` | inp, inn | top plates, on TopMetal1 |
| | outn, outp | bottom plates, on Metal5 |
| | vss | dummies, guard ring and substrate |
| `in_servo` | inp, inn | amplifier inputs, fed and drained by the servo |
| | outn, outp | amplifier outputs, sensed by the differential DC path |
| | vcm | reference of the common-mode servo and the wells of the sinks |
| | nbias | 20 nA into the NMOS bias diode |
| | pbias | 1 nA out of the PMOS replica diode |
| | vdd | loads, pull-up limits, pair, replica and their wells |
| | vss | guard ring and substrate |
| `rfc_ota` | inp, inn | gates of the quad |
| | outp, outn | outputs |
| | cmfb_in | gate line of the controlled sinks, the diode MCMFB |
| | ota_tail | 1.25 uA into the tail reference |
| | ota_start | 1.25 uA out of the start-current reference |
| | vdd, vss | supply, and rings and substrate |
| `dda_cmfb` | outp, outn | the outputs it senses, and the bottom plates of the feedforward capacitors |
| | vcm | the reference of both pairs |
| | cmfb_tail | 1.25 uA into the tail reference |
| | cmfb_out | the copy of the sensing side, and the top plates of the feedforward capacitors |
| | vdd, vss | supply, and rings and substrate |
| `cvc_amp` | inp, inn, outp, outn | amplifier inputs and outputs |
| | cmfb_out, cmfb_in | the common-mode loop, which `cvc` joins |
| | nbias, pbias | the bias currents of `in_servo` |
| | vcm | VCM, for the wells of `cvc_rb` and for `in_servo` |
| | itest | the reference's spare output |
| | vdd, vss | supply, and rings and substrate |
| `cvc` | inp, inn | sensor inputs, virtual grounds at VCM |
| | outp, outn | differential output, common mode at VCM |
| | vdd, vss | supply, and rings and substrate |

The outputs of `bias_gen` are currents, set by the mirror ratios in `sugrid/sizing.py` from the core current I = VT ln 8 / R = 2.50 uA at 27 C. The divider fingers of 0.4 um and 0.15 um width carry about 1.3 times their W/L share of the current in simulation, so their lengths were chosen for the targets below rather than from the ratio alone. The document "Bias generator" gives the simulated values at every corner.

| Port | Direction | Function | Target |
| --- | --- | --- | --- |
| vdd, vss | supply | 1.1 V to 1.4 V, and ground, ring and substrate | |
| vcm | output | VCM = I R_rppd, a voltage | 0.6 V |
| itest | output, sourced | spare current, cascoded | 2.5 uA |
| ota_tail | output, sourced | into the NMOS reference diode of `rfc_ota`, cascoded | 1.25 uA |
| cmfb_tail | output, sourced | into the NMOS reference diode of `dda_cmfb`, cascoded | 1.25 uA |
| ota_start | output, sunk | out of the PMOS reference diode of `rfc_ota`, cascoded | 1.25 uA |
| servo_nbias | output, sourced | into the nbias diode of `in_servo`, a copy of one pdiv finger | 20 nA |
| servo_pbias | output, sunk | out of the pbias replica of `in_servo`, two copies of one ndiv finger in series | 1 nA |

The divider row ends about 39 um short of the ring, room for one more finger on pdiv and one on ndiv, which the next version of the input servo may need. pdiv and ndiv can drive them without change.

### Inputs of `cvc`

The inputs of `cvc` are high-impedance nodes that carry picoamperes. Their trunks lie next to the first row with the vcm trunk between them, the trunks of the outputs and of vdd lie farthest from them, and their drops keep 4 um from the drops and the Metal4 of other nets wherever two drops run side by side for more than 5 um. The table below is the output of `sugrid coupling build/extracted/cvc.spice --nets inp,inn --to inn,inp,outp,outn,vdd,vss,vcm,nbias,pbias,cmfb` on the netlist that `signoff extract` wrote from the layout of this issue's commit. Of each input's total, about 100 fF lies inside the four cells, and the rest is the wiring of `cvc` itself. The coupling to outn of inp, and to outp of inn, adds to CFB.

| Net | To | fF |
| --- | --- | --- |
| inp | vss | 67.09 |
| inp | inn | 32.79 |
| inp | vcm | 8.10 |
| inp | vdd | 3.41 |
| inp | outn | 2.69 |
| inp | outp | 0.99 |
| inp | nbias | 0.76 |
| inp | pbias | 0.06 |
| inp | all nets | 135.47 |
| inn | vss | 72.67 |
| inn | inp | 32.79 |
| inn | vcm | 7.93 |
| inn | nbias | 4.32 |
| inn | outp | 2.54 |
| inn | vdd | 2.08 |
| inn | outn | 1.01 |
| inn | pbias | 0.93 |
| inn | cmfb | 0.00 |
| inn | all nets | 142.06 |

## Commands

| Command | Result |
| --- | --- |
| `sugrid build [CELL ...]` | sizes, SPICE and GDS of the cells in `build/sizes`, `build/spice` and `build/gds` |
| `sugrid prim pair --w 24u --l 1u --fingers 8 --centroid ABBA --dummies 2` | a matched pair in `build/prim`; `--centroid ABCDDCBA` gives four devices |
| `sugrid prim mirror --ratio 3:1 --cascode --interdigitate` | a cascoded mirror in `build/prim`; `--w` is the width of one unit of the ratio |
| `sugrid prim hbt-array --ratio 1:8 --centroid` | diode-connected npn13G2 units on the most nearly square grid, unit and array on one centroid; a ratio with an even total and two odd counts is refused |
| `sugrid prim pseudores --big 5u/20u --end 0.25u/0.25u --stages 4` | one pseudo-resistor between a and b, its chains in NWells on b; a device longer than 10 um becomes series segments, at most 10, and a chain holds at most 64 big devices; a size the kit or the layout cannot place is refused with the device's name and size |
| `sugrid prim mim --c 50f --pair --dummies 1` | two matched cmim capacitors in the order ABBA; `--units` sets the units of each, and without `--pair` there is one capacitor |
| `sugrid prim res --type rsil --value 21.5k` | an rsil or rppd resistor of straight segments in series; `--w` (default 1u) and `--segments` |
| `sugrid check build/gds/CELL.gds [--sizes FILE]` | the layout checks of one cell, one line for each check and item, exit status 1 on any failure |
| `sugrid wells CELL` | the cell's schematic netlist with one kit `ddnwpsub` for each drawn NWell, on the bulk net of the devices in it, at its drawn area and perimeter, in `build/wells/CELL.spice`, and a table of the wells |
| `sugrid size` (`make size`) | the predicted input-referred noise at 20 kHz of each noise source of the amplifier at ss_hot_low, from one-device ngspice runs at the design currents, against the budget of 45 % of the noise power for the quad, 40 % for the mirrors and 15 % for the rest; the command fails when the total exceeds the noise row |
| `sugrid check --all build` | the layout checks of every built cell (`make layout-check`); a block is checked instance by instance against each instance's sizes, and then whole for its labels and its ring |
| `make cell-CELL` | one cell built by the package of this tree rather than the installed one, as the faults that change sizes need |
| `sugrid coupling NETLIST --nets inp,inn [--to NETS]` | the capacitance of each named net to every other net (or to the nets of `--to`) and in all, in fF, from the wiring capacitors of an extracted netlist, largest first |
| `sugrid sim BENCH --corners tt,ss_cold_low --mc 20 --seed 1` | a testbench of `benches/` at corners of the locked table, nominal and with mismatch samples, one ngspice process and one thread a run; the table of figures is printed and written to `build/sim/BENCH/results.csv` with the worst value of each figure against its row |

Each `sugrid prim` command prints the layout checks of the cell it wrote and exits with status 1 when one fails. Widths and lengths are given in um, with an optional `u` or `n`. Capacitance and resistance are SPICE numbers (50f, 21.5k, 1.2meg), in which m is milli. A bad value is refused with a message before anything is written. Lengths must lie within the kit model's range of 0.13 um to 10 um.

## Layout checks

`sugrid check` reads each GDS alone and compares it with the cell's sizes file. Nets are traced through the drawn layers and named by the port labels.

| Check | Passes when | Tolerance |
| --- | --- | --- |
| ring.diffusion | a ring of substrate or well taps encloses every device | none |
| ring.contact | contacts run all round the ring | largest gap between neighbouring contacts 0.5 um |
| ring.metal | a Metal1 ring on the taps encloses every device | none |
| ring.tie | the ring's metal reaches the label of the sizes file's ring net and no other label | none |
| label | every label lies on its metal, no net carries two labels | none |
| map | every finger or unit belongs to exactly one device of the sizes file, by its nets and, where the nets leave a choice, by its size; each device has the number of units that the sizes file asks | none |
| order | the rows, top first and left to right, equal the sizes file's order | none |
| dummies | each row ends in the sizes file's dummies, every terminal on the dummy net | 1 nm in size |
| size, type | width and length of each finger or unit, and the MOS type | 1 nm |
| centroid | the centroids of each matched group coincide | 0.01 um |
| bulk | each MOS device's body lies on its bulk net of the sizes file, for a PMOS the net of the taps of every NWell its fingers lie in and for an NMOS the net of the substrate taps, with the taps of each well and of the substrate on one net; and the devices of each chain of a pseudo-resistor in one NWell on the chain's well net | none |

`make check` runs these checks on every built cell between the unit tests and the sign-off.

## Benches

| Bench | Cells | Figures |
| --- | --- | --- |
| `benches/rb_dc.sp` | `cvc_rb` | `rb_gohm`, the smallest incremental resistance of either pseudo-resistor over bias points from -0.1 V to +0.1 V at the output end, read as the current that reaches the input held at VCM, from an AC run at 0.1 Hz |
| `benches/rb_wells.sp` | `cvc_rb` with its wells | `rb_gohm` as `rb_dc` with gmin 1e-20 S, `rin_gohm`, the load on each input, and `well_pa`, the well current into vss |
| `benches/dm_path.sp` | `in_servo` | `g_dc_ps`, `g_2k_ns`, `g_20k_ns`: the conductance from outp - outn to the inputs at DC, its largest value from 2 kHz to 10 MHz and at 20 kHz; `cross_ff`, the capacitive coupling; `dm_100mv_pa`, the current difference at 100 mV; `pair_pa`, the current of one pair device |
| `benches/in_dm_cold.sp` | `rfc_quad`, `cvc_rb`, `in_servo`, amplifier stand-in | `out_floor_v`, `out_room_v`, `out_dm_mv` and both outputs with 0.1 pA more into one input and then the other, the closed loop at its operating point |
| `benches/in_dm_settle.sp` | `rfc_quad`, `cvc_rb`, `in_servo`, amplifier stand-in | the same figures from a transient of 1 s after a supply ramp from every node at 0 V, with `settled` |
| `benches/in_start.sp` | `rfc_quad`, `cvc_rb`, `in_servo`, amplifier stand-in | `in_cm_200us_mv`, `t_settle_ms`, `settled`: the inputs after a supply ramp of 10 us from every node at 0 V, over 2 s |
| `benches/ref_start.sp` | `bias_gen` | `started`, `held`, `t_start_us`, `hold_error_pct`: supply ramps of 10 us and 1 ms from every node at 0 V, with itest into 0.6 V against 1 uA within 200 us of the end of each ramp and against 10 % of its operating-point value from then to the end of a run 1.1 ms longer; the operating point is where itest settles at the end of a 3 ms ramp held for 2 ms, because ngspice's own operating point stops on the npn13G2 model of a core without a stable state, and one below 1 uA holds nothing |
| `benches/ref_temp.sp` | `bias_gen` | `drift_pct`, the largest change of itest into 0.6 V from -40 C to 125 C against 27 C, as a magnitude |
| `benches/ref_line.sp` | `bias_gen` | every output at the corner's supply (`itest_ua`, `vcm_v`, `ota_tail_ua`, `cmfb_tail_ua`, `ota_start_ua`, `servo_nbias_na`, `servo_pbias_na`, `idd_ua`), and `itest_line_pct_per_v`, `vcm_line_mv_per_v` over a supply of 1.1 V to 1.4 V |
| `benches/ref_loop.sp` | instances of `bias_gen` | `dc_gain_db`, `crossover_khz`, `pm_deg`: the loop gain of the core cut at the gates of the amplifier pair, a voltage-injection estimate on the schematic under `sugrid sim --netlist build/spice/bias_gen.spice`, and `startup_na`, the start-up's current once the core runs |
| `benches/in_cm_study.sp` | `rfc_quad`, `cvc_rb` | `in_cm_shift_mv`, `in_dm_shift_mv`, `rb_gohm`, `gate_pa`: where the inputs settle under the gate leakage of the quad, with the folding, diode and output nodes held |
| `benches/in_cm_settle.sp` | `rfc_quad`, `cvc_rb` | the same inputs from a floating transient, the second method |
| `benches/in_cm_cascode.sp` | cascoded quad, `cvc_rb` | attempt 2 of the study |
| `benches/in_cm_replica.sp` | `rfc_quad`, replica-biased chains | attempt 3 of the study |
| `benches/in_cm_servo.sp` | `rfc_quad`, `cvc_rb`, `in_servo` | attempts 4 and 5 of the study, with the servo's current into each input at balance and 50 mV either side of VCM, and `balance_pa`, the net current into a settled input |
| `benches/quad_noise.sp` | one half input device | noise at 20 kHz and gm at ss_hot_low |
| `benches/ota_ac.sp` | `cvc_amp` | `a0_20k_db`, `a0_20k_phase_deg`, `ugf_mhz`: the open-loop gain with cmfb_out on cmfb_in, the DC loop closed by 1 GH inductors from each output to the opposite input with the input common mode held at vcm, and 2 pF + 50 fF on each output; `out_cm_shift_mv`, `gate_inp_pa`, `gate_inn_pa` and `idd_ua` at the operating point; a run with the sense reversed stops |
| `benches/ota_noise.sp` | `cvc_amp` | `vn_20k_nv`, the input-referred noise at 20 kHz in the circuit of `ota_ac`, and `out_cm_shift_mv` |
| `benches/cvc_loop.sp` | `cvc_amp`, `cvc_cfb`, `cvc_rb`, `in_servo`, and `cvc` | `pm_deg`, `fc_khz`: the differential loop gain of the assembled CVC in the sensor model with 2 pF on each output, from a Tian probe in each amplifier output driven in antiphase; `match_db`, the largest difference of the closed-loop gain of the assembly and of `cvc` from 20 kHz to twice the crossover |
| `benches/cm_loop.sp` | `cvc_amp`, `cvc_cfb`, `cvc_rb`, `in_servo`, and `cvc` | `pm_deg`, `fc_khz`: the common-mode loop gain from a Tian probe between cmfb_out and cmfb_in; `match_db`, the largest difference of the output common mode of the assembly and of `cvc` for equal currents into both outputs, up to twice the common-mode crossover |
| `benches/cvc_servo.sp` | `cvc` | `settled`, `overshoot_pct`, `move_mv`: the input common mode after 10 pA into both inputs; `dm_settled`, `dm_overshoot_pct`, `dm_move_mv`: the output difference after 10 pA into inp alone; `in_cm_mv`, `out_cm_mv` before the steps |

`signoff run` measures rows rb, ref_start, ref_hold, ref_drift, ota_a0, ota_ugf, noise, ota_a0_mc, loop_pm, loop_match, cm_loop_pm, cm_match and servo_step, and the project's own row ota_cm, on the extracted cells at every corner, and `signoff sim signoff/cvc.toml ref_line --corner CORNER` prints the outputs of `bias_gen`. The file `benches/crossings.toml` adds the crossings of the specification's ranges that the corner table leaves out, for `sugrid sim --limits benches/crossings.toml`. The row carries a reason in the specification because `cvc_rb` has no supply, so the deck takes no `{vdd}`. The study testbenches run under `sugrid sim`, and `benches/input_leakage/` holds the candidate cells and the further testbenches of attempts 3 and 4, and the cells of attempt 4 as built, behind the ports of the redesigned cells, with and without their wells. The file `benches/input_network.toml` holds the limits of the input network's own testbenches, for `sugrid sim --limits benches/input_network.toml`.

## Documents

The folder `doc` holds these documents.

| Title | Contents |
| --- | --- |
| Design review | every serious finding of the design review and each case of the second review, with its fix and the test or row that covers it |
| Testbench rb_dc | the rb_dc testbench, its figures at every corner, the checks of the measurement and the operating point at -40 C |
| Input common mode under gate leakage | the study of where the inputs settle under the gate leakage of the quad, four attempts at every corner and under mismatch, and the choice |
| Simulation runner | the command `sugrid sim` |
| Bias generator | the design of `bias_gen`, its ports, and its figures at every corner and at the crossings of the specification's ranges |
| Amplifier | the design of `rfc_ota`, `dda_cmfb` and `cvc_amp`, their sizing and noise budget, their figures at every corner, the choice of the input cascodes, and the faults |
| Loops | the top cell `cvc`, the loop benches, and the differential, common-mode and servo loops at every corner |
