Design review
=============

This document holds every serious finding of the design review of the CVC plan, every case of the second review of the plan that held, and the findings of the review of the revised architecture. Each row gives the failing case, its severity, the fix, and the test, row or run that covers it. Where the cover is not built yet, the row names the part that will carry it, and that part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Noise at ss, 125 °C, res wcs with the recycling mirrors at L = 2 um: 29 to 35 nV/sqrt(Hz) against 25.
     - serious
     - Budget taken at the worst corner, split 45 % quad, 40 % mirrors, 15 % rest. The recycling mirrors are drawn at L = 5 um (``rfc_mirror``), with degeneration and IT as further knobs.
     - ``tests/test_sizes.py`` holds the mirror length at 5 um. ``sugrid size`` predicts each source's noise at ss_hot_low from one-device runs, 23.22 nV/sqrt(Hz) in all, with the quad at 41.7 % and the mirrors at 39.2 % of the power of 25 nV/sqrt(Hz). Row noise is met on the extracted ``cvc_amp`` at every corner, worst 23.64 nV/sqrt(Hz) at ss_hot_low (``signoff run`` on the headroom repair of ``rfc_ota``, document "Amplifier").
   * - 2
     - Eq. (8) of the reference paper used with a real open-loop gain, so a factor of 2 in A could not be caught at 20 kHz.
     - serious
     - ``ota_ac`` prints the phase at 20 kHz; eq. (8) takes the complex A and CT from the operating point, and is compared again near the loop crossover.
     - ``ota_ac`` prints a0_20k_phase_deg, -61.1 to -70.2 degrees over the corners on the extracted ``cvc_amp`` (the same run), and ``sugrid/sizing.py`` holds eq. (8) in its complex form with tests against a hand calculation. The comparison with ``cvc_ac`` is proof ``sugrid:proof:gain_equation`` (pending).
   * - 3
     - The loop benches held other cells than their rows named, and a gain comparison at 20 kHz cannot see a second pole at the crossover.
     - serious
     - ``cvc_amp`` brings the common-mode loop out on cmfb_out and cmfb_in; both loop benches hold the extracted ``cvc_amp``, ``cvc_cfb``, ``cvc_rb``, the sensor model and CL; row loop_match bounds the top-level wiring.
     - Rows loop_pm, cm_loop_pm and loop_match (pending ``cvc:spec:*``).
   * - 4
     - A mirror ratio of 1 : 1 set in the sizes makes the output branch current zero, and the sizing crashes instead of starving the branch.
     - serious
     - The fault patch draws and netlists M3a and M4a with one unit (four fingers) instead of three and keeps every other size. Each unit of the ratio is four fingers in the sizes file, so the patch changes finger counts only.
     - The ``[[fault]]`` entry mirror_ratio_1to1. Dry-run on a copy, it keeps ota_a0 at 54.3 dB or more at eight corners, because the start currents keep 0.7 uA in each output branch, so it is caught by the project's row ota_cm instead, the outputs 112 mV to 638 mV from vcm at every corner (``signoff run`` on the headroom repair of ``rfc_ota``).
   * - 5
     - VCM at its lowest, res wcs and -40 °C, leaves the tail M0 about 0.18 V with a 3 mV core amplifier offset.
     - serious
     - VCM of 0.6 V nominal, headroom taken at VCM = 0.52 V, core amplifier offset under 1 mV at 3 sigma.
     - Rows at ss_cold_low and ss_cold_low_bcs, one mismatch set at ss_cold_low outside CI. The bias generator is built: ``signoff sim signoff/cvc.toml ref_line`` gives VCM 0.533 V at ss_cold_low (commit 472070c), and its 20 mismatch samples there give the core amplifier an offset of 0.77 mV at 3 sigma (commit d258367, the same cell). The same samples take VCM down to 0.477 V, below the 0.52 V of the budget, a listed miss (``sugrid:miss:vcm_spread``). ``rfc_ota`` is built, and ``ota_ac`` meets ota_a0 and ota_ugf at ss_cold_low and ss_cold_low_bcs on the extracted ``cvc_amp`` (62.76 dB and 8.95 MHz at ss_cold_low, on the headroom repair of ``rfc_ota``).
   * - 6
     - The RFC has an all-low DC state, in which idd would pass on a dead circuit.
     - serious
     - A fixed PMOS start current into A and B, larger than the fixed part of the sinks.
     - Row cvc_start, supply ramps and two operating points from different ``.nodeset`` values (pending ``cvc:spec:cvc_start``).
   * - 7
     - The reference paper's pseudo-resistor gives 0.35 GOhm at ff, 125 °C against 1.59 GOhm, and its 20 um devices lie outside the model's range.
     - serious
     - No device longer than 10 um; a longer request becomes series segments. First choice 0.5 um / 10 um, 8 big devices. ``rb_dc`` measures by AC.
     - ``tests/test_length_range.py`` holds every generated device within 0.13 um to 10 um, and ``tests/test_pseudores.py`` splits a 5 um / 20 um request into two 10 um segments on one gate. ``cvc_rb`` passes drc, lvs and pex. ``make rb_dc`` prints rb_gohm at every corner on the extracted ``cvc_rb``, least 2.3557 GOhm at ff_hot_high, ff_hot_low and ff_hot_high_wcs (``make check`` at commit 0e3b085); ``tests/test_rb_dc.py`` compares the deck with ideal resistors and with the sum of the device conductances. Since the chains share wells on vcm (attempt 5 of the input leakage study), ``signoff run`` measures row rb on the extracted ``cvc_rb`` as the current that reaches the input for a volt at the output end, least 4.227 GOhm at ff_hot_high (commit de5bee4).
   * - 8
     - Gate leakage of the input quad moves the inputs 0.46 V below VCM at ss and tt, -40 °C in a one-stage run, which turns the quad off.
     - serious
     - Row in_cm holds every input within 100 mV of VCM. Of the four remedies studied on the schematic, the input common-mode servo is chosen and built as ``in_servo``.
     - The study "Input common mode under gate leakage" ran each attempt at every corner and under 20 mismatch samples at tt and ss_cold_low with ``sugrid sim``. The chains as drawn leave an input up to 207.5 mV from VCM and cascoded M1a and M2a up to 342.7 mV (commit f2b3fb6). Chains with replica-biased gates meet in_cm but fall to 0.028 GOhm to 0.33 GOhm against row rb, and the servo meets in_cm with at most 25.5 mV (commit 55ab4fe). ``in_servo`` passes drc, lvs and pex, and its extracted netlist holds the inputs within 25.5 mV at every corner (commit 94b4f84). Row in_cm itself waits for ``cvc_supply`` and ``cvc`` (pending ``cvc:spec:in_cm``). The review of the revised architecture then redesigned the servo and the wells (below); the noise of the input network and the wells missing from extraction are listed misses (``sugrid:miss:servo_noise``, ``sugrid:miss:well_leakage``).
   * - 9
     - The RFC was compared with a folded cascode on unity-gain frequency, where the recycled part of Gm is lost.
     - serious
     - Both amplifiers are compared on \|A(20 kHz)\| times 20 kHz, ratio between 1.7 and 2.3.
     - Proof ``sugrid:proof:rfc_vs_fc`` (pending).

Second review
-------------

Each case is now a locked row of the specification. Case 2 is met on the built bias generator. Cases 1 and 3 concern parts that are not built yet, so they were not simulated on the block, and their rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - No.
     - Failing case
     - Rule
     - Covered by
   * - 1
     - At -40 °C a 10 % mismatch of the input gate currents leaves a difference that only the pseudo-resistors can carry, since the amplifier holds inp and inn equal. The mismatch rows run only at tt, 27 °C, where the chains conduct far more, so the outputs can separate past their range unseen.
     - Before the leakage remedy is chosen, ``cvc_supply`` and ``cvc_ac`` run under 20 mismatch samples at every -40 °C corner. Both outputs stay at least 0.25 V above vss and 0.3 V below vdd, and the gain stays at 30 dB or more.
     - Rows cl_gain_cold_mc, out_floor_cold_mc and out_room_cold_mc, pending until benches cvc_ac and cvc_supply and cell cvc are built. The input leakage study's 20 mismatch samples at ss_cold_low leave the open-loop input difference at most 0.55 mV with the chains as drawn and 11.8 mV with the servo, but the kit's mismatch sections do not vary the gate tunnelling current, so the case itself was not simulated.
   * - 2
     - ``ref_start`` counts a start when itest passes 1 uA once, so a reference that pulses and collapses passes; ``cvc_start`` compares the outputs with the instantaneous VCM, which collapses with it.
     - ``ref_start`` also prints held, which needs itest within 10 % of its operating-point value from 200 us after each ramp to the end of a longer run. ``cvc_start`` compares the output common mode with the operating-point VCM.
     - Row ref_hold, met at all ten corners on the extracted ``bias_gen`` by ``signoff run signoff/cvc.toml`` at commit 472070c, with itest within 0.0003 % of its operating-point value after both ramps. The ``cvc_start`` part stays with row cvc_start, pending until cell cvc is built.
   * - 3
     - ``cm_loop`` cuts the loop inside ``cvc_amp`` and so omits the strap that ``cvc`` adds on the sink gate line, while loop_match compares only the differential gain, which does not depend on the common-mode loop.
     - ``cm_loop`` injects equal AC currents into outp and outn of the assembled loop and of the extracted ``cvc``, and prints the largest difference of their output common-mode responses up to twice the common-mode crossover.
     - Row cm_match, pending until bench cm_loop and cell cvc are built.

Review of the revised architecture
----------------------------------

The three findings concern the input network and were shown on the cells of attempt 4 of the study "Input common mode under gate leakage" before the redesign of attempt 5 (that report, section "Attempt 5"). The runs are those of that section, on the schematic netlists with ``sugrid sim`` and on the extracted ``cvc_rb`` with ``signoff run``, at commit de5bee4.

.. list-table::
   :header-rows: 1
   :widths: 4 26 30 40

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - R1
     - At ss_cold_low a difference of the currents into the two inputs has no DC path but the pseudo-resistors, and the outputs go to the rails.
     - A differential DC path in ``in_servo``, a PMOS pair on outp and outn whose drains feed the inputs; the common-mode servo senses the input common mode against vcm.
     - ``in_dm_cold`` and ``in_dm_settle`` put the outputs of attempt 4 at 1.05 V and 0.05 V with 0.1 pA more into one input at ss_cold_low. On attempt 5 ``in_dm_settle`` keeps them within 6.8 mV of each other at nine corners, and ``dm_path`` gives 33.4 pS to 718 pS, above 25 pS everywhere and above 0.63 nS at ff_hot_high and ff_hot_high_wcs (``sugrid:miss:dm_path_hot``). Under mismatch at ss_cold_low five of the nine samples that end leave the outputs at the rails (``sugrid:miss:dm_cold_mismatch``), and ``in_dm_cold`` on attempt 5 ends without a figure (``sugrid:miss:in_dm_cold_balance``). Rows cl_gain_cold_mc, out_floor_cold_mc, out_room_cold_mc and out_offset_mc stay pending until ``cvc`` is built.
   * - R2
     - At 125 °C the wells of the chains on their inner nodes and the sink wells on the inputs leak more than Rb and the servo can carry.
     - The devices of each chain share one NWell on vcm; the sink wells are on vcm and every other well of ``in_servo`` on vdd; ``sugrid wells`` adds the drawn wells to the schematic netlists.
     - ``rb_wells`` reads 1.510 GOhm on attempt 4 and 4.225 GOhm on attempt 5 at ff_hot_high; ``in_cm_servo`` with the wells leaves the inputs of attempt 4 501 mV low at ff_hot_low, finds no settling point at the other 125 °C corners, and holds those of attempt 5 within 26.6 mV at all five. Row rb is met at every corner on the extracted ``cvc_rb``, least 4.227 GOhm. The extracted netlists still carry no wells (``sugrid:miss:well_leakage``).
   * - R3
     - After a supply ramp at ss_cold_low the inputs take tenths of a second to reach VCM.
     - The common-mode servo pulls each input up as well as down, 20 nA at most each way.
     - ``in_start`` reads 582.4 mV 200 us after the ramp and 972 ms to settle on attempt 4, and at most 18.1 mV and 0.09 ms on attempt 5 at every corner. Row cvc_start stays pending until ``cvc`` is built.

Minor findings of the same review:

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Finding
     - Covered by
   * - The study's servo currents do not balance at the settled inputs at vntol 100 mV.
     - ``in_cm_servo`` fails a run whose currents do not balance within 1 % of the largest current into an input or 10 fA, and sweeps the common mode to 1 uV at the end. abstol 1e-16 and 1e-15 converged at no corner and vntol below 10 mV to 70 mV not at -40 °C, so it runs at vntol 70 mV and abstol 1e-14 A. On attempt 4 the balanced search moved the servo current at ff_hot_high from the study's -65.1 pA to -99.1 pA, in a run of this round before the last 1 uV passes were added, which was not kept. On attempt 5 three corners do not balance (``sugrid:miss:in_cm_servo_cold``).
   * - ``servo_step`` at ss_hot_low implies a time constant its own 1 % test should have failed, and it was never run at -40 °C.
     - ``benches/input_leakage/servo_step.sp`` was run at every corner on attempt 5; at -40 °C its operating point puts the inputs near 0.07 V, so it reads the start-up there. Row servo_step, in the closed CVC, stays pending until ``cvc`` is built.
   * - Two sets of gate-current figures were quoted.
     - The study's attempt 1 is the one source, and the architecture cites it alone.
   * - ``cvc_noise`` on the extracted ``cvc`` has no cut at the amplifier input.
     - Row cvc_noise names ``cvc_amp`` and runs on the assembled loop, pending until ``cvc_amp`` is built. ``servo_noise`` on attempt 5 gives 10.86 nV/sqrt(Hz) at the inputs at ss_hot_low and 32.76 nV/sqrt(Hz) at ff_hot_high (``sugrid:miss:servo_noise``).
   * - The default gmin shows 2.4 pA for every well.
     - Every testbench with wells sets gmin 1e-20 S; ``tests/test_wells.py`` reads 23.76 pA at 1e-20 S and 2.40 pA at 1e-12 S for one 1.5 um x 1.5 um well at 125 °C.
   * - The false operating point of pbias above vdd was guarded in one study bench only.
     - ``in_cm_servo``, ``servo_step`` and ``dm_path`` set pbias to 0.8 V in their ``.nodeset``; ``cvc_supply`` and ``cvc_start`` wait for ``cvc``.

Findings on the built cells
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Finding
     - Covered by
   * - At ff_hot_low under mismatch, the amplifier's gain fell below 46 dB: M1b, M2b, their cascodes, M5 and M6 lacked headroom.
     - Row ota_a0_mc_hot, inputs held at vcm; cascodes on all four halves and wider M5, M6 and mirrors (document "Amplifier").

Layout of the cells
-------------------

The guard rings, dummies and common-centroid orders of every built cell, ``rfc_quad`` and ``rfc_mirror`` included, are read from the GDS by ``sugrid check`` in ``make check``. ``tests/test_check.py`` holds its cases: a ring cut in diffusion, in contact or in metal, a ring not tied to its label, a centroid offset past the tolerance, and orders written in the wrong sequence. The fault ``cfb_shorted`` (a metal strap across one MIM of ``cvc_cfb`` in the layout only) is caught by lvs in ``signoff run``. The fault ``hbt_ratio_1to1`` (``ptat_hbt`` and the HBT instance of ``bias_gen`` at 1 : 1) is caught by row ref_start in ``signoff run``, where ``ref_start`` prints started = 0 at ff_hot_high, ff_hot_low and ff_hot_high_wcs (commit 472070c); at the other corners the start-up alone holds itest above 1 uA.
