=====================================================
Note: column_puf wrote several rows in one cycle
=====================================================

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
