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


6 Sign-off on two cores
=======================

6.1 Failure
-----------

A clean clone of commit 9b9bb9a (before the model bench) ran ``.ci/run`` in
81 minutes on two cores of this machine (``taskset -c 0,1``) and in 27.5
minutes on all eight; its decks took 126 CPU-minutes on eight cores and
133.5 on two. The clean-clone CI run of c1d96ef took 264.2 CPU-minutes on
eight cores, the model's 96.4 among them, so on two cores the sign-off would
run past CI's two hours. The aim was decks that take no more CPU time with
the model than 9b9bb9a's without it, with every row, corner, sample, fault
and record kept and every PUF decision and \|BL - BLB\| at sae unchanged when
the step is halved.

6.2 Where the time goes
-----------------------

Runs of the CI run's own run folders, by hand with ``.option acct`` and the
time points written out, at tt on 2026-12-24:

.. list-table::
   :header-rows: 1

   * - deck
     - time points
     - where they fall
   * - column_puf, sample 1
     - 2,167 (4.2 Newton iterations each; device load 73% of the time)
     - 1,316 in the four evaluation cycles (about 330 each, most of them in
       the breakpoint window), 43 to 82 in each of the other twelve cycles
   * - model die deck, sample 1
     - 3,023 and 2,144 for the two conditions
     - 590 in the pinned stretch of each condition, about 325 in each of the
       ten evaluation and read windows, 58 to 86 in each other cycle
   * - model offsets deck, sample 1
     - 3,751 in 40 transients
     - the 40 operating points took 14% of its Newton iterations
   * - array_puf
     - 6,235
     - 2,693 in the 48 cycles that only shift (55 each), 85 in each write
       and read cycle, 335 in the evaluation

Every step is solved for every device, and the wl_drivers are most of the
devices in the one-column decks: 12 of them hold 792 of column_puf's 1,140
transistors (the kit's dfrtp_1 accumulator is 28 of each driver's 66, as
the architecture fixes it), against 143 in the column.

6.3 Attempts
------------

1. Breakpoints every 100 ps in place of 50 ps through the evaluation
   windows (``TICK_EVAL_NS``), trial decks in a clone, column_puf's 20 dies
   at tt and ss (``signoff sim ... column_puf --corner tt,ss``). The time
   points of tt sample 1 fell from 2,167 to 1,679, but 2 of the 160 response
   bits changed against the CI run of c1d96ef (ss sample 3, fourth
   evaluation, +23.0 against +48.2 mV; ss sample 9, second evaluation, -46.6
   against -28.0 mV) and \|BL - BLB\| at sae moved by up to 725 mV (tt sample
   3, fourth evaluation, +100 against +825 mV). The step was not converged,
   and the change was dropped.
2. The model bench's nominal, timing and noise decks have no mismatch, and
   the two samples of a corner gave the same figures from them to the last
   digit in the CI run of c1d96ef. Their header now carries no seed, and the
   first sample of a corner to reach each deck runs it while the other waits
   for its log, keyed by the deck and the text of every file it includes
   (``Run.shared_log`` in ``benches/model.py``). At tt the two samples
   printed every figure of that CI run to the last digit, and their decks
   took 464.9 and 635.0 CPU-s against 533.1 and 632.1, the second sample
   running the shared decks (about 70 CPU-s a corner saved). The store was
   later taken out, because the sign-off's benches share no results and keep
   no cache (section 7).
3. array_puf holds the macro's clock low through the 48 cycles in which the
   sequencer only shifts the challenge in or the response out; the
   sequencer's own clock still runs, through its own kit buffer with 40 fF
   standing for the macro's clock pin. The old and new decks ran side by
   side at tt (with the halved runs below and the model runs of attempt 2 on
   the same 8 cores): 596 CPU-s and 6,235 time points against 504 CPU-s and
   5,709. The quiet cycles still take about 44 points each, most of them
   regrowing the step after the breakpoints of the sequencer's clock. Every
   judged figure held (0 PUF faults, 0 mode errors, response 0xFFFF on q and
   on tdo at tt). The 16 equal columns without mismatch, which no row
   judges, moved from 7.07 to 6.91 mV at tt, and at ss from 0.34 mV with a
   response of 0x0000 to 0.34 mV with 0xFFFF: a balanced column is
   undecided by design (records, section 1.2). The convergence record was
   rerun for this deck (records, section 1.2).

6.4 Result
----------

The two changes of attempts 2 and 3 save about 5.7 and 7.7 CPU-minutes of
the 264.2, about 5%. The rest is set by the devices in every solved step and
by the step that the PUF decisions need.

``.ci/run`` on a clean clone of commit bc25a04, which holds both changes, ran
on two cores of this machine (``taskset -c 0,1``, two sign-off runs at once)
on 2026-12-24 and exited 0 with both configurations SIGNOFF OPEN and the
same worst figure for every row as the CI run of c1d96ef. Its decks took
281.7 CPU-minutes, the model's 109.6, column_puf's 71.9, array's 44.9 and
array_puf's 44.5 among them; the sign-off of the macro took 10,682 s of
wall time and the whole run 10,722 s, about 179 minutes against CI's 120.
Against 9b9bb9a's 133.5 CPU-minutes and 81 minutes on two cores the decks
take 2.1 times the CPU time. That run and this one were on different boots
of the machine, and so was the 8-core run of c1d96ef: column_puf, whose deck
is the same in c1d96ef and bc25a04, took 71.9 CPU-minutes here against 61.6
there, so only the side-by-side figures of section 6.3 measure the changes.
The target is missed after three recorded attempts, and the best figure
stands in the list of open items (``budget_signoff``). The work left would
touch what the design or its checks fix: the wl_driver's dfrtp_1
accumulator is the architecture's, fewer columns compared would drop
decisions, device bypass changes how every device is solved, and coarser
evaluation windows were shown unconverged in attempt 1.

7 Budget on a quiet 8-core machine
==================================

7.1 Failure
-----------

The clean-clone CI run of 2f9bd4a took 4,292 s on eight cores and about 300
CPU-minutes of decks, and on two cores 179 minutes, past CI's 120. The budget
is now absolute: on a quiet 8-core machine of this kind, the decks of the
whole sign-off, planted faults included, at most 180 CPU-minutes, and the
whole ``.ci/run`` at most 45 minutes. The step windows over every write and
read edge that the whole-macro benches now need add to that.

7.2 Changes, side by side
-------------------------

Each changed deck was run at tt beside the deck of 2f9bd4a it replaces, on
2026-12-25 on this machine with other sign-off runs sharing it (load 5 to 9
on 8 cores), so the ratios hold and the seconds are high. The table gives
the CPU time of one run (one die for column_puf, the mean of 20).

==============  ===============  ================  ==================================================
bench           2f9bd4a          this design       change
==============  ===============  ================  ==================================================
array           566 s            1,072 s           step windows over every write and read edge
array_puf       590 s            802 s             the same, and the sense window at 35 ps (a)
column_puf      45.4 s           18.3 s (a)        row gates with the accumulator's level (b)
column_read     2.5 s            3.6 s             two more cycles, so q switches in each timed read
model           1,149 s (c)      910 s (c)         row gates in the nominal and die decks
==============  ===============  ================  ==================================================

(a) With 50 ps sense windows; every deck has 35 ps since.
(b) The comparison deck of 2f9bd4a was run with its column moved to the head of
the netlist, so that both draw the same column dies (section 7.4).
(c) Both samples at once, whole command; the mismatch-free decks were then
still shared by the two samples, which is no longer done (7.3).

7.3 Attempts
------------

1. Narrow step windows of 50 ps breakpoints over the write and read edges
   only (878 CPU-s at tt). Not converged: a wordline fell 0.5 ns early inside
   a 384 ps step before its window, and 50 ps breakpoints take 25.6 ps steps
   (note on array writes at the coarse step).
2. 35 ps windows over the edges and 250 ps breakpoints through the delay
   chain before them (1,072 CPU-s at tt). Converged at the five corners
   (records, section 13). This is the design.
3. The one-column decks and the model's decks without the accumulator
   flip-flops, whose output is a steady level in every access there: column_puf
   2.5 times and the model's die deck about 1.4 times faster.

The model bench no longer shares its mismatch-free decks between the two
samples of a corner, since the sign-off's benches share no results and keep
no cache. That costs about 70 CPU-s a model run.

7.4 Same decisions
------------------

Every figure of column_read at saq stayed within 2.4 ps (2.2698 against
2.2674 ns at ss, 0 C). column_puf's 20 dies at tt were compared decision by
decision on the same column dies. 7 of 79 decisions with 40 mV or more at sae
changed sign against the deck of 2f9bd4a, and wordline to sae moved by 6.9 ps
at most. The deck of 2f9bd4a with nothing changed but the order in which its
row drivers are listed, which gives each row driver other mismatch draws,
changed 4 of 80. With the row path, control and the kit buffers made free of
mismatch in both decks (a subcircuit around each with MC_MM_SWITCH at 0,
for this comparison only), none of 79 decisions changed and wordline to sae
moved by 3.4 ps at most. The flip-flop's removal changes no decision; the
decisions that moved follow the row drivers' own mismatch, whose draws change
with the netlist. This is the sensitivity to the wordline edges that design
review finding R23 describes, and column_puf's dies are new dies.

7.5 Budget
----------

The table gives each bench's line of the budget, its runs with the planted
faults that rerun it, and its CPU time in the clean-clone CI run named below.

The lines add up to the budget of 180 CPU-minutes. drawn_offset, new with
the drawn sense path, takes 5 of the 57 minutes that the model's line had,
so the model keeps 52, what the other benches' lines leave. Each figure is
the ngspice analysis time of the bench's runs, the elapsed time of the
decks that search by bisection (sense_offset and drawn_offset, which print
it; ngspice's analysis time there covers one transient of the search, 0.17
of 1.9 s in a sense_offset run, so the tables before this one gave
sense_offset 0.7 minutes), or the CPU time that a
command bench prints, in the clean-clone CI run of 1f604d1 on 2026-12-25
(8 cores, up to six sign-off runs at once; the planted faults rerun at two
at once).

==============  =====================================  ======  ==========  ========
bench           runs                                   line    CI run      status
==============  =====================================  ======  ==========  ========
array           5 corners                              45      82.2        missed
array_puf       5 corners                              30      59.6        missed
column_puf      5 corners x 20 dies                    35      32.2        met
column_read     2, and 2 for the slow sense tap        0.5     0.4     met
cell_margins    5 corners x 200 samples                7       6.8         met
sense_offset    5 corners x 100 samples                1       14.9        missed
drawn_offset    5 corners x 30 dies                    5       20.3        missed
sequencer       1, and 1 for the swapped bits          0.5     0.2    met
sequencer_flow  1                                      4       2.7         met
model           10, and 10 for the shield lane on sae  52      at least 244.5    missed
all                                                    180     at least 464     missed
==============  =====================================  ======  ==========  ========

The whole ``.ci/run`` took 122 minutes against 45. array and array_puf
cost about twice their runs before the step windows, which the convergence
of every write and read edge needs. The model bench on the drawn column
costs 629 to 876 CPU-s a run (its balance deck, the offset searches over
+-256 mV and the compared columns' own offset deck), about four times the
171 s a run that its line gives, and its planted fault reruns all ten runs
two at a time. The two offset benches count their bisections' elapsed time.
Every bench's slowest run stayed under a third of its time-out (array
1,063 s and array_puf 793 s against 90 minutes, model 876 s against 60).
The budget stands in the list of open items with these figures.

The planted model fault's reruns, two at a time, ran past the faults check's
60-minute time-out in that run, which failed the macro's sign-off. After
that run the model bench runs its decks in three chains side by side once
the nominal deck is done (the sense decks; the cell decks and the die deck;
the compared columns' offsets), each ngspice run on one thread: a trial at
tt on 2026-12-25 gave the same figures to the last digit in 408 and 454 s of
wall time a run, against 629 to 723 s in the CI run, at about the same CPU
time, so that the planted fault's ten reruns, two at a time, fit inside the
faults check's 60 minutes. That change has not been through a CI run.
