=======================================
Note: benches too slow for the CI limit
=======================================

Failure
=======

The first full sign-off run in CI did not finish within its two hours. In
``signoff sim signoff/bitline.toml column_puf --corner tt`` (schematic, eight
samples at once on 8 cores) one sample took 12.5 minutes against a budget of
30 s, and in ``signoff sim signoff/bitline.toml array --corner tt`` the run was
unfinished after 13 CPU minutes against 10.

Cause
=====

The decks gave ``tran`` a step of 10 ps (``column_puf``, ``column_read``) or
20 ps (``array``). ngspice takes the step as the largest time step too, so the
20 ns cycles were walked in 10 ps steps even when nothing switched. The whole
macro was also solved with ngspice's default sparse solver, and a 150 ns
stretch of the array bench had not finished after eight CPU minutes.

Fix
===

The decks now give a step of 0.1 ns (``column_read``) or 0.25 ns
(``column_puf``, ``array``), and the error control of the solver sets the
steps at the edges. With the deck of the first ``column_puf`` sample at tt
run directly in ngspice (schematic), the four bitline differences at sae moved
by less than 15 mV between steps of 0.1, 0.25 and 0.5 ns. The configuration
selects KLU for every simulation. The first 150 ns of the array deck at tt,
run directly in ngspice, took 61 s with KLU, where the default solver had not
finished after eight CPU minutes.

In the sign-off run of 2026-12-22 an ``array`` run still takes 12 to 14
minutes and a ``column_puf`` sample 57 s, over their budgets of 10 minutes and
30 s, and the whole sign-off takes 23 minutes on 8 cores. The array bench's
time-out is set to 30 minutes.
