=======================================
Note: benches too slow for the CI limit
=======================================

1 Failure
=========

The first full sign-off run in CI did not finish within its two hours. In
``signoff sim signoff/bitline.toml column_puf --corner tt`` (schematic, eight
samples at once on 8 cores) one sample took 12.5 minutes against a budget of
30 s, and in ``signoff sim signoff/bitline.toml array --corner tt`` the run was
unfinished after 13 CPU minutes against 10. A later clean-clone run took
3,160 s on another 8-core machine and failed when the array bench at ff ran
past its 30-minute time-out.

2 Cause
=======

The decks gave ``tran`` a step of 10 ps (``column_puf``, ``column_read``) or
20 ps (``array``). ngspice takes the step as the largest time step too, so the
20 ns cycles were walked in 10 ps steps even when nothing switched. The whole
macro was also solved with ngspice's default sparse solver. The step of
0.25 ns that replaced it was too coarse for the PUF contention, whose
decision falls within a few hundred picoseconds (see the convergence record
in the records of runs outside CI, section 1).

3 Fix
=====

The configuration selects KLU for every simulation. The decks let the step
grow to 2 ns where nothing moves, and a breakpoint source in each deck holds
the step near 12 ps (at most 20 ps) through every contention window, from
0.4 ns to 3.4 ns after the rising clock edge of an evaluation or of a
column_read access. The array bench was split into ``array`` (checkerboard,
power, 64 cycles) and ``array_puf`` (challenge, inactive rows, modes, 31
cycles). ``column_puf`` needs 15 cycles for its four challenges, where it
had 22, and holds a wl_driver only for the 12 rows that fire.

4 Cost against the first cut
============================

The first cut's decks (commit da447c2) and the new ones were run side by
side on one 8-core machine at tt without mismatch, with
``signoff sim ... --samples 0 -j 1``: the two array benches with five runs
at once, and the two column_puf runs later as a pair, with the final step
control. The extracted column was in the new
runs. The table gives the wall time of each run, which equals its CPU time
within a few percent with one thread a run.

.. list-table::
   :header-rows: 1

   * - bench
     - first cut
     - new
     - ratio
     - budget
   * - array
     - 1,336 s (100 cycles, with the PUF case)
     - 815 s (64 cycles)
     - 0.61
     - 0.5
   * - array_puf
     - 1,336 s (the first cut's array)
     - 488 s (33 cycles)
     - 0.37
     - 0.33
   * - column_puf, one run
     - 132 s
     - 71 s
     - 0.54
     - 0.4

The array_puf deck of that run had 33 cycles. It now has 31, since one read
checks both cycles with two modes at once and the idle cycle at its end was
dropped. The shorter deck was not timed side by side.

Three further attempts on one column_puf sample (tt, seed 1, run by hand as
in the sign-off run folder, three runs at once, breakpoints every 80 ps)
moved little:

.. list-table::
   :header-rows: 1

   * - attempt
     - CPU time
   * - first cut deck
     - 99.3 s
   * - new deck, breakpoints every 80 ps
     - 64.8 s
   * - largest step 5 ns in place of 2 ns
     - 64.4 s
   * - contention window 0.4 ns to 3.4 ns in place of 0.2 ns to 3.6 ns
     - 64.9 s

A count of the time points shows why. The new deck takes 117 points a cycle
and the first cut 119. Most of them fall in the first nanosecond after the
inputs change and in the 4 ns after the rising edge, where the solver's own
error control sets the step, and the breakpoints add about a third. The
saving comes from fewer cycles and fewer devices, not from the step. The
option ``bypass=1`` cut 12% from an array_puf run (406 s against 460 s) and
17% from a column_puf sample, but it is not used, because it changes how
every device is solved and its effect on the decisions was not measured.

The budgets of array, array_puf and column_puf are therefore missed, and
stand in the list of open items with these figures.

5 Second side-by-side run
=========================

On 2026-12-23, after the bitcell, the sae lanes and the accumulator clock
were changed and column_puf gained its rewrite cycle, the first cut's
array and column_puf and the present array, array_puf and column_puf were
started together at tt with ``signoff sim ... --samples 0 -j 1`` (the first
cut on its schematic column, the present decks on the extracted column), while
seven column_puf runs of the records outside CI shared the 8 cores.

.. list-table::
   :header-rows: 1

   * - bench
     - first cut, wall
     - present, wall (CPU)
     - ratio
     - budget
   * - array
     - 1,642 s
     - 1,258 s (1,205 s)
     - 0.77
     - 0.5
   * - array_puf
     - 1,642 s (the first cut's array)
     - 770 s (718 s)
     - 0.47
     - 0.33
   * - column_puf, one run
     - 201 s
     - 146 s (138 s)
     - 0.73
     - 0.4

The load was not even: the record's runs ended while the first cut's array
still ran, so its last six minutes had the machine nearly to itself, and
these ratios lean against the present decks. They are given as measured
and do not replace the quieter run of section 4; either way the three
budgets are missed.

