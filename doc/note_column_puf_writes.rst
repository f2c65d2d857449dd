================================================
Note: column_puf wrote several rows in one cycle
================================================

1 Failure
=========

The first ``column_puf`` deck drove the row selects directly and wrote every
row of one fill value in a single cycle, up to eleven rows at once. In a
one-column deck of the same circuit run directly in ngspice (schematic,
nominal, tt), the write of 1s to nine rows left BL at 0.107 V and BLB at
0.70 V, and row 2 read back 0 afterwards. The active rows of a challenge
could therefore hold the wrong value, and the first cut's column_puf figures
come from cells whose contents were not checked.

2 Cause
=======

The write driver is sized for one cell a column (architecture, section 3).
Nine cells fighting one driver pull the low bitline well above the cells'
trip point. The macro itself never selects more than one row for a write,
because the row decoder is one-hot, so this is a fault of the bench and not
of the design.

3 Fix
=====

``column_puf`` now writes one row a cycle, and only the active rows of a
challenge where they do not hold their fill value yet. Every cell starts
from the first challenge's fill value by ``.ic``, and the accumulators are
loaded in one cycle with acc_load alone, which the macro allows. The
inactive rows keep what they hold, because their wordlines stay off and they
bear on the contention by leakage alone. A row that fires in none of the
four challenges has its wordline tied low and no wl_driver. The deck prints
its cycle table at its top.

4 Second failure: rows left as the last evaluation wrote them
=============================================================

The fix above took a row to hold its fill value until written again. An
evaluation writes its outcome into every row that fired, because the
contention drives one bitline to ground while the wordlines are on. A row
that fired in one challenge and again, with the same fill value, in a later
one was therefore not written and entered the later challenge holding the
earlier outcome. In the deck of that fix, row 14 fired in the second and
third challenges with fill 1; in ``signoff sim signoff/bitline.toml
column_puf --corner tt --samples 0`` on the extracted column the third
evaluation gave -1,040 mV at sae, where the schematic gives +14 mV, because
row 14 held 0: the same deck run with row 14's nodes saved gave q = 1.8 V at
100 ns, before the second evaluation, and q = 0 V at 189 ns, before the
third.

The deck now marks every fired row as unknown after its evaluation, so it is
written again whenever it is active. The third challenge gains one write
cycle (16 cycles in all). With this deck the same nominal run gave +3.9,
-12.1, +2.0 and +12.1 mV. The sequencer of the specification writes every
active row before each evaluation, so the macro's own use has no such case.
