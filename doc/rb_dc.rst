Testbench rb_dc
===============

The testbench ``benches/rb_dc.sp`` measures the incremental resistance of both
pseudo-resistors in ``cvc_rb``. The chains of each Rb lie in NWells on vcm, so
each Rb is a network of three terminals (input, output and well) and not a
two-terminal resistor. The input (inp and inn) and the well net vcm are held at
VCM = 0.6 V, as the input servo holds the inputs, and the output end (outn and
outp) is set to VCM plus an offset. At each of the nine offsets from -0.1 V to
+0.1 V in steps of 25 mV, a 1 V AC source in series with each output drives one
AC point at 0.1 Hz, and Rb is the inverse of the real part of the current that
reaches the input. This is the current that the feedback sees. The junctions
from the input diffusions to the well load the input and not the feedback, and
the testbench ``rb_wells`` reports that load apart. The testbench prints the
smallest value over all points and both resistors.

=========  ===================================================  ======
Figure     Meaning                                              Unit
=========  ===================================================  ======
rb_gohm    least incremental resistance over +/- 0.1 V          GOhm
=========  ===================================================  ======

A derivative of a DC sweep is not used, because at femtoampere currents it is
dominated by numerical noise. An ``op`` closes each pass, because an ``alter``
that followed an AC analysis straight away left the next AC analysis on a
wrong operating point (a nonlinear stand-in read 1.5 nS high).

The testbench prints a message instead of the figure and exits with status 1
when an operating point or an AC point fails, when a transfer is zero, or when
it is below -0.1 pS. At -40 C the transfer is near 1e-15 S, where its sign is
not resolved, so its magnitude is taken. Gmin stepping, source stepping and the
transient operating point of ngspice are switched off (``optran 1 0 0 0 0 0``),
so every operating point is found by Newton from the start. At -40 C both gmin
stepping and the transient operating point returned wrong node voltages as a
solution (see below).

Results
-------

The figures below were printed by ``sugrid sim rb_dc --corners all`` on the
schematic of ``cvc_rb`` with end devices of 0.15 um / 0.5 um, at the tree of
commit de5bee4, and by ``signoff run signoff/cvc.toml`` on the extracted cell.

==================  ===========  ===========
Corner              Schematic    Extracted
==================  ===========  ===========
tt                  392.97       395.32
ss_cold_low         5.7047e+05   3.284e+05
ss_hot_low          8803.6       8813.8
ff_hot_high         4.2251       4.2268
ff_cold_high        2143.4       2322.8
ff_hot_low          4.2251       4.2268
sf_cold_low         6269.1       7220.3
fs_hot_high         701.5        702.15
ss_cold_low_bcs     5.7047e+05   3.284e+05
ff_hot_high_wcs     4.2251       4.2268
==================  ===========  ===========

The least figure is 4.225 GOhm on the schematic and 4.227 GOhm extracted, at
ff, 125 C, above the 1.59 GOhm of row rb. In a probe on a candidate cell that
was not kept, a well on the output end put the junctions of the input
diffusions straight across Rb, and the same testbench gave 0.352 GOhm at ff,
125 C. The figures of the cell of attempt 4 (every device in a well on its own
source, end devices of 0.25 um / 0.5 um, measured across the two terminals)
were 2.3557 GOhm at ff, 125 C on the extracted cell (commit 766005b).

Checks of the measurement
-------------------------

``tests/test_rb_dc.py`` runs the deck with ngspice on stand-ins of ``cvc_rb``
written into the test's own folder:

* ideal 2 GOhm resistors give 2.0 GOhm within 2 %;
* 2 G and 3 G, and 3 G and 2 G, both give 2.0 GOhm;
* 1.58 G and 1.60 G are read within 0.2 %;
* a resistor whose conductance rises linearly with voltage, from 0.5 to 1.5
  times its zero-bias value over the sweep, gives 1.333 GOhm in both
  orientations;
* a capacitor in place of one resistor, a negative resistor, a 0 V source
  that leaves no operating point, a missing cell and a cell with a broken line
  each give no figure and a non-zero exit status.

The same file compares the deck on the schematic of ``cvc_rb`` at ff, 125 C
with the series sum of the zero-bias conductances of its devices, each taken
from a DC sweep of 0.2 mV across one diode-connected device with its bulk on
its source. The junctions from the chain nodes to the well take part of the
current before it reaches the input, so the deck must read between 0.9 and 2.5
times the sum. At ss, -40 C the test asks only that the deck prints at least
half the sum.

Operating point at -40 C
------------------------

The kit's PSP model places a gate resistor RG = rint / (W L) on every device,
with rint = 1e-12 Ohm m^2 for sg13_lv_pmos. For a 0.5 um / 10 um device this is
0.2 Ohm. A chain node at 0.6 V therefore carries currents of the order of
0.6 V x 5 S, and its KCL is resolved only to the last bit of those, about
4e-16 A. A DC sweep of a voltage source on the inner node of a two-device chain
at ss, -40 C shows its current in steps of exactly 4.44e-16 A, while the
current at the source terminal, which has no gate on it, is smooth. The device
there conducts 3.07e-14 S at zero bias, so Newton cannot place a chain node
better than about 10 mV, and its steps never fall below the default vntol of
1 uV. The deck therefore sets ``vntol=100m``. The node error is set by the
rounding and not by vntol, as the table of vntol below shows.

The attempts below were run with ngspice on a copy of the ``cvc_rb`` schematic
outside the repository (before the cell was merged) at ss, -40 C, and then on
the decks that ``signoff sim`` wrote for the extracted cell.

=====================================================  ==========================================================
Attempt                                                Result
=====================================================  ==========================================================
default options                                        Newton, gmin stepping and source stepping fail; the
                                                       transient operating point leaves inner nodes near 0 V
                                                       and gives 7.8e4 to 9.5e4 GOhm, which is not a solution
``.nodeset all=0.6`` (exact at zero offset)            same failure
gmin 1e-20                                             same failure
pivtol 1e-25, with and without pivrel 1e-6             same failure
itl1 500, 1000 and 10000                               same failure
KLU solver                                             same failure
reltol 1e-2                                            same failure
rshunt 1e20                                            same failure
abstol 1e-16 to 1e-24 (two-device chain)               Newton and gmin stepping fail; the transient operating
                                                       point returns 0.5975 V to 0.5995 V for a node whose
                                                       solution is 0.6000 V, or stops with "timestep too small"
transient settling of a two-device chain,              with abstol 1e-12 the inner node is at 0.6048 V after
``.ic`` 0.55 V, 1 s steps to 1e5 s                     10 s and stays at 0.6045 V (solution 0.6000 V);
                                                       with abstol 1e-20 the run aborts after 78 points
vntol 2, 5, 10 and 20 mV (schematic)                   fails at ss, -40 C; converges at ff, -40 C from 2 mV; at
                                                       sf, -40 C, 2 mV ends in gmin stepping with half the
                                                       figure and an asymmetric sweep, and Newton converges
                                                       from 5 mV
vntol 40 mV (schematic, commit cf7b323)                prints a figure at every corner
gminsteps 10 and 100, srcsteps 10 and 100, and both    same failure as with default options
at 100 with gmin 1e-18 (extracted, ss_cold_low)
vntol 40 mV (extracted, ss_cold_low)                   fails
vntol 50, 80, 100 and 200 mV (extracted, ss_cold_low)  converges
=====================================================  ==========================================================

The table below gives rb_gohm for several vntol on the extracted cell. Each row
is the deck that ``signoff sim signoff/cvc.toml rb_dc --corner NAME`` wrote at
commit f95edcb, rerun with ngspice with only vntol changed.

================  =========  ========  ========  ========
Corner            1 uV       50 mV     100 mV    200 mV
================  =========  ========  ========  ========
ff_hot_high       2.35571    2.35571   2.35571   2.35571
tt                700.656    700.43    700.43    700.43
ff_cold_high      fails      4452.97   4452.97   4452.97
sf_cold_low       fails      11945.8   11945.8   11945.8
ss_cold_low       fails      152671    153895    126586
================  =========  ========  ========  ========

Where the figure matters, at the hot corners, it does not move with vntol. At
ss, -40 C the points of one run scatter from 1.27e5 to 2.03e5 GOhm with no trend
over the offset, and the least of them moves by up to 20 % with vntol. Figures at
that corner are good to about 25 %.

At -40 C the chain also has a time constant of seconds, so 0.1 Hz is not yet
DC. On the extracted cell at ss_cold_low and zero offset, the real part of the
admittance gives 1.91e5 GOhm at 0.1 mHz and 1.60e5 GOhm at 0.1 Hz, against
1.96e5 GOhm from the series sum of the extracted devices. The reading at
0.1 Hz is therefore low at the cold corners, which errs on the safe side. At
ff, 125 C the reading is 2.4377 GOhm at every frequency from 0.1 mHz to 10 Hz.
