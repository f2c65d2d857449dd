Model bench run time
====================

The model bench (``benches/model.py``) takes the parameters of the real-number
column model from decks of its own, each holding four dies, and runs them at the
reference (1.8 V, 27 C) and the four supply and temperature corners in one
ngspice session per deck. It is written but not yet listed as a bench in the
sign-off configuration, because its first cuts are far over the budget of four
column_puf samples a run (architecture, section 4). The runs below were made by
hand in scratch folders at tt, sample 1, on the tt sample 1 header of a trial
``signoff sim`` run, and under shared load.

1. Cause
--------

Every change of condition first used ``alterparam vdd`` and ``reset``, and the
offsets were found by eight bisection steps, each again with ``alterparam`` and
``reset``. A reset reloads the whole netlist, and each transient then starts
from an operating point that needs gmin stepping with four extracted columns
and the fixture resistors. The die deck (four extracted columns, control and 16
row drivers) took 1,130 s of wall time. A deck of 960 whole bitcells for the
other fifteen columns of each die held 4.6 GB and took 315 s.

Two further faults were found on the way. ``option temp`` set before a
``reset`` is lost, since the reset restores the deck's own ``.temp``; the first
nominal runs showed the same figures at 0 and 85 C. A DC sweep that writes the
cells by continuation stalled at the write trip, where the solution jumps.

2. Attempts
-----------

1. Conditions and fixtures switched by ``alter`` on sources and on 1 ohm /
   1e15 ohm fixture resistors, with ``option temp`` and no reset. A check on a
   read-current deck gave the same current at 1.62 V, 0 C to seven digits as a
   fresh run with ``.temp 0``. The other columns' offsets, with ``alter`` in
   the bisection and one reset a condition, took 144 s for 60 amplifiers at
   five conditions.
2. The other columns' read currents from the bitcell's own access and
   pull-down devices (taken from ``cells/bitcell.spice``) with both pull-down
   gates at vdd, which gives both currents of every cell in one operating point:
   8 s and 0.77 GB for one die at five conditions.
3. The die deck with staircase offset search (16 sense pulses a transient, a
   coarse and a fine staircase) in place of bisection. Its trial ran 36
   CPU-minutes at tt without finishing and was stopped. Its run time is still
   open, and the rows of the model stay on the pending list.

3. Figures from the scratch runs
--------------------------------

The nominal deck (three extracted columns, no mismatch, with forced current steps of
+-20 nA) gave a regeneration gain of 89 at 1.8 V, 27 C, 15 at 1.62 V, 0 C and
2,400 at 1.98 V, 85 C, with the cells' trip level at 0.69, 0.48 and 0.82 V.
The die deck (extracted column, schematic control and row drivers) at tt, 1.8 V, 27 C gave transistor read access times of 1.27 to 1.29 ns on
the four dies, where the model's t_SE + t_0 is 1.23 ns. The sense noise from
``.noise`` (tracking phase, integrated to 100 GHz) is 0.83 mV, an estimate.
