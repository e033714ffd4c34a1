Simulation runner
=================

``sugrid sim`` runs one testbench of ``benches/`` at corners of the locked
specification table and, on request, at mismatch samples. It is the runner for
the project's own studies and sweeps. The sign-off runs its own simulations.

.. code-block:: sh

   sugrid sim rb_dc --corners tt,ss_cold_low --mc 20 --seed 1 --jobs 3
   sugrid sim benches/rb_dc.sp --corners all --out build/sim

Every run is one ngspice process in batch mode on one thread
(``set num_threads=1`` and ``OMP_NUM_THREADS=1``) in a folder of its own,
``OUT/BENCH/CORNER/sNNN``, which holds the assembled deck ``deck.sp``, the
kit's ``.spiceinit`` and the log ``run.log``. Up to ``--jobs`` runs go at once,
and by default as many as ``os.cpu_count()``. The table is printed and written
to ``OUT/BENCH/results.csv``. A run empties its folder first, so two sweeps of
the same testbench at the same time must be given different ``--out`` folders.

Testbench
---------

A testbench is a plain ngspice deck whose first line is its title. It
instantiates cells by name, takes its supply from ``{vdd}`` where it has one,
and prints each figure as ``name = value`` (``echo``, ``print`` or ``meas``).
A comment line ``* figures: name name`` declares figures that every run must
print. The figures named by ``[[spec]]`` rows as ``BENCH.name`` must be
printed as well.

The deck must not set ``vdd``, the random seed or more than one thread. Its own
``.lib`` lines of the six corner files, its ``.temp`` lines and its
``.include`` lines of a cell netlist that the runner supplies are dropped. A
file that the deck includes by a relative path is looked up beside the deck,
and a cell that the deck defines, itself or in such a file, is left to the
deck.

Assembly
--------

The runner writes, after the title line:

==================  ==========================================================
Line                Source
==================  ==========================================================
``.option seed``    a fixed function of ``--seed`` and the sample number
``.lib``            ``cornerMOSlv.lib``, ``cornerMOShv.lib``, ``cornerHBT.lib``,
                    ``cornerRES.lib``, ``cornerCAP.lib`` and ``cornerDIO.lib``
                    of the kit, at the corner's sections
``.temp``           the corner's temperature
``.param vdd``      the corner's supply, also written in place of ``{vdd}``
``.include``        the netlist of every cell that the deck names
==================  ==========================================================

The sections follow the corner row: process ``ss`` selects ``mos_ss`` of both MOS files, and
``res = "wcs"`` selects ``res_wcs``. A corner row without res, cap or hbt takes
``typ``. The diode file, which holds the well junction ``ddnwpsub`` that
``sugrid wells`` adds, takes ``dio_ss`` for process ss, ``dio_ff`` for ff and
``dio_tt`` otherwise, in mismatch runs too. A section that the kit file does not
hold is an error.

A cell's netlist is a file given with ``--netlist``, or else
``build/spice/CELL.spice`` (``--spice`` names another folder). The cells
instantiated inside a netlist are looked up in the same way. Kit devices such
as ``sg13_lv_nmos`` need no netlist.

Corners and mismatch
--------------------

``--corners`` takes names of ``[[corner]]`` rows, separated by commas, or
``all``. An unknown name is an error. ``--limits`` names the table, by default
``signoff/cvc.limits.toml``. A sign-off configuration such as
``signoff/cvc.toml`` can be named instead, and then its own ``[[spec]]`` rows
add to those of its include.

Sample 0 is the nominal run at each corner. With ``--mc N``, samples 1 to N
take the kit's mismatch sections (``mos_tt_mismatch``, ``res_typ_mismatch``
and so on), whose devices draw their deviations with ``agauss`` when the deck
is read. Each sample has its own ngspice seed, derived from ``--seed`` and the
sample number and recorded in the table, so a sample is repeated exactly and
the same sample number draws the same deviations at every corner. Note that
ngspice takes the seed from ``.option seed`` in the deck. A ``set rndseed`` in
``.spiceinit`` did not make two runs agree.

Failures
--------

A run fails, and contributes no value to the table, when:

- a declared figure is missing, or the run prints no figure at all,
- a value is not a finite number (``nan``, text, an empty value, a complex
  pair),
- a figure is printed twice with different values,
- a line of the output contains ``Error``, ``error:``, ``error!`` or
  ``simulation(s) aborted``, or ngspice exits with a non-zero status,
- the run is stopped by the time-out.

ngspice bounds the Newton iterations of each operating point, sweep point and
time point and fails the analysis beyond them. It has no bound on the number of
time points or on the loops of a control script (``itl5`` is accepted and
ignored), so each run is also stopped after ``--time-out`` seconds of wall
clock (1800 s by default), and a stopped run fails.

``sugrid sim`` exits with 1 when a run failed and with 2 when nothing could
run (an unknown corner or kit, a missing deck or netlist).

Results
-------

The printed table has one line for each run and one column for each figure.
Where a ``[[spec]]`` row gives a limit, the worst value over the passing runs
is starred and named below the table with the row it is held to. The worst is
the value with the least margin to the limit (the least under a minimum, the
greatest under a maximum). A figure under a lone maximum is printed as a
magnitude, so a negative value of it misses the limit and ranks worst.

The CSV file has one line for each figure of each passing run and one line for
each failed run, with these columns:

================  ============================================================
Column            Contents
================  ============================================================
bench             name of the deck
corner, sample    corner row and sample number (0 nominal)
ngspice_seed      the seed written into the deck
figure, value     figure name and value as printed, empty for a failed run
min, max          limits from the ``[[spec]]`` rows
worst             ``worst`` on the worst value of the figure
meets             ``yes`` or ``no`` against the limits
status, reason    ``passed``, or ``failed`` with the reasons
folder            the run folder
================  ============================================================

Example
-------

``sugrid sim rb_dc --corners all --mc 20 --seed 1 --jobs 3`` at commit 61ce6c4
made 210 runs (ten corners, each with the nominal run and 20 samples) in 17 s,
and none failed. The nominal values agree in every printed digit with the
schematic column of "Testbench rb_dc", section Results, which
``signoff sim --schematic`` printed. The least ``rb_gohm`` is 2.3234 GOhm, at
ff_hot_high sample 12, against 2.3550 GOhm for the nominal run at that corner.
