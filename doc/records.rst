=================================
sutra-bitline: records outside CI
=================================

These runs are too long for CI or are made once. Each is a make target, and
every figure below names the run that made it. The column is the extracted
layout in every run unless a row says otherwise.

1 Time-step convergence
=======================

1.1 Step control
----------------

A PUF evaluation is decided within a few hundred picoseconds after the
wordlines rise, while the rest of a cycle is slow. The decks therefore let
the solver's step grow to 2 ns, and a breakpoint source (``Vstep``, which
drives no circuit) holds the step near 12 ps, at most 20 ps, from 0.4 ns to
3.4 ns after the rising clock edge of every evaluation and column_read
access. ngspice restarts at a tenth of the spacing after every breakpoint,
so breakpoints every 50 ps give steps of 5, 10, 20 and 15 ps.

The spacing was chosen on two dies of ``column_puf``, run by hand from a
sign-off run folder with every other line unchanged. The first table is
sample 9 at tt of the first cut's deck (schematic column, before the sense
amplifier's reset devices), whose fourth evaluation the first cut's 0.25 ns
step decided the other way.

.. list-table::
   :header-rows: 1

   * - step control
     - BL - BLB at sae, four evaluations (mV)
     - CPU time
   * - step at most 0.25 ns (first cut)
     - -969, +973, +1003, -99
     - 132 s
   * - step at most 20 ps everywhere
     - -957, +978, +964, +939
     - 620 s
   * - step at most 10 ps everywhere
     - -957, +977, +964, +938
     - 1,149 s
   * - breakpoints every 160 ps, 2 ns elsewhere
     - -949, +971, +938, +885
     - 106 s
   * - breakpoints every 80 ps, 2 ns elsewhere
     - -958, +981, +968, +935
     - 113 s
   * - breakpoints every 40 ps, 2 ns elsewhere
     - -957, +977, +964, +936
     - 149 s
   * - breakpoints every 20 ps, 1 ns elsewhere
     - -957, +977, +964, +935
     - 176 s

The CPU times of this table were taken with other runs sharing the machine
and compare only roughly. A spacing of 100 ps was taken first. In the first
convergence run of the drawn column (before the layout change of the note on
the latch coupling) it changed one decision of 153 when halved: sample 19 at
tt, third evaluation. Run by hand, that evaluation gave the table below.

.. list-table::
   :header-rows: 1

   * - breakpoint spacing, largest step elsewhere
     - BL - BLB at sae, second and third evaluation (mV)
   * - 100 ps, 2 ns
     - -55, -1077
   * - 50 ps, 1 ns
     - +304, +941
   * - 25 ps, 0.5 ns
     - +235, +940
   * - 12.5 ps, 0.25 ns
     - +252, +940

The spacing is therefore 50 ps, and the record below halves it to 25 ps.

1.2 Record with every limit halved
----------------------------------

``make convergence CHOSEN=build/signoff/bitline/spec`` writes the decks with
every step limit halved (breakpoints every 25 ps, largest step 1 ns), runs
column_puf and array_puf at tt and ss on the same dies and compares each
decision with the sign-off run, judged where |BL - BLB| at sae is 40 mV or
more in both. The run of 2026-12-23 was stopped before it finished, because
it shared the machine with the clean-clone CI run and the machine ran out of
memory. The halved runs that finished are 17 of the 20 dies at tt (samples 1
to 7 and 11 to 20) and 2 of the 20 at ss (samples 1 and 2) of column_puf,
compared with the CI run of the same commit (extracted column). The halved
array_puf runs did not finish.

.. list-table::
   :header-rows: 1

   * - runs compared
     - decisions
     - judged (40 mV or more in both)
     - changed
     - largest shift of BL - BLB
   * - column_puf, 17 dies at tt and 2 at ss
     - 76
     - 74
     - 0
     - 86 mV (sample 12 at tt, -90 mV against -4 mV, not judged)

Every judged decision was unchanged, and 73 of the 76 differences moved by
less than 20 mV. The rest of the record (3 dies at tt, 18 at ss, and
array_puf at tt and ss) is still to be run.

2 History of a balanced evaluation
==================================

One challenge was evaluated after reads of a row of 0s and after reads of a
row of 1s, with d held at 0 and at 1, in a one-column deck run directly in
ngspice at tt and ss without mismatch (schematic column, step at most 20 ps
through every access). In the first cut the response followed the last
read at tt (|BL - BLB| of 246 mV at sae, with the sign of the last read).
The cause was the floating inner nodes of the sense amplifier's output
gates. With the two reset devices that now clear them while sae is low, the
same runs gave +0.7 mV after either history at tt and +0.02 mV at ss, with
the same response after both. The note on the PUF history gives the runs.

3 Read margin at the low supply
===============================

``signoff sim signoff/bitline.toml column_read --corner tt,ss,ff,sf,fs --at
vdd=1.62 --at temp=0,85`` read a 1 and a 0 from the far row of the extracted
column. The table gives the access time and BL - BLB at sae.

.. list-table::
   :header-rows: 1

   * - corner
     - access time, 0 C / 85 C
     - BL - BLB at sae reading 1, 0 C / 85 C
     - reading 0, 0 C / 85 C
   * - tt
     - 1.72 / 1.69 ns
     - +1320 / +1303 mV
     - -1321 / -1305 mV
   * - ss
     - 2.07 / 2.08 ns
     - +1372 / +1312 mV
     - -1343 / -1315 mV
   * - ff
     - 1.46 / 1.44 ns
     - +1349 / +1338 mV
     - -1307 / -1297 mV
   * - sf
     - 1.86 / 1.77 ns
     - +1348 / +1344 mV
     - -1318 / -1301 mV
   * - fs
     - 1.63 / 1.65 ns
     - +1369 / +1346 mV
     - -1327 / -1302 mV

Every read returned the right value. The bitline splits by more than 1.3 V
before sae at every corner, far above the 150 mV that the sense amplifier
needs, because the sense tap is set by the slow corner.

4 PUF responses over supply and temperature
===========================================

``make puf_conditions REFERENCE=build/signoff/bitline/spec`` runs column_puf's
20 dies at tt at 1.62 V and 1.98 V, 0 C and 85 C, and counts a response as an
error where it differs from the same die at 1.8 V and 27 C in the sign-off
run, judged only where |BL - BLB| at sae is 40 mV or more at both conditions
(``bitline/bitflips.py``). The run of 2026-12-23 was stopped for the same
reason as the convergence record. The table gives what finished (extracted
column, four evaluations a die).

.. list-table::
   :header-rows: 1

   * - condition
     - dies
     - judged
     - errors
     - bit error rate
     - unresolved (under 40 mV)
     - share of 1s
   * - 1.8 V, 27 C (reference)
     - 20
     -
     -
     -
     - 0.000
     - 0.562
   * - 1.62 V, 0 C
     - 19
     - 73
     - 0
     - 0.000
     - 0.039
     - 0.592
   * - 1.98 V, 0 C
     - 10
     - 40
     - 0
     - 0.000
     - 0.000
     - 0.650

The conditions at 85 C and the remaining dies at 0 C are still to be run.

5 Crossings of the whole macro
==============================

``make crossings`` runs array and array_puf at ss with 1.98 V and 0 C and at
ff with 1.62 V and 85 C. It was started on 2026-12-23 and stopped before any
run finished, for the same reason. An earlier run at ss, 1.98 V, 0 C with
the first drawn column (before the latch lanes were redrawn) drew 0.470 mW
in reads, where the specification sets no limit; its other figures were not
kept. Both crossings are still to be run on the
present column.

6 Run time
==========

The cost of each bench against the first cut, measured side by side, and
the attempts to lower it are in the note on simulation time.
