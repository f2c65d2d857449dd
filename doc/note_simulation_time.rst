=======================================
Note: benches too slow for the CI limit
=======================================

Failure
=======

The first full sign-off run in CI did not finish within its two hours. One
``column_puf`` sample took 12.5 minutes against a budget of 30 s, and one
``array`` run was unfinished after 13 CPU minutes against 10.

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
steps at the edges. On one ``column_puf`` sample at tt the four bitline
differences at sae moved by less than 15 mV between steps of 0.1, 0.25 and
0.5 ns. The configuration selects KLU for every simulation; the same 150 ns
of the array bench then took 61 s.
