===================================================
Note: bitline differential judged on a nominal run
===================================================

Failure
=======

An early ``column_puf`` run at tt without mismatch gave a bitline difference
of 8 to 11 mV at sae in all four evaluations, and the row puf_differential
was listed as missed.

Cause
=====

Without mismatch the two cells on each bitline are equal, so the contention
stays balanced and the cells do not regenerate. The row is judged over 20
mismatch samples. With mismatch the active cells form one latch, which
resolves within about 0.6 ns of the wordline; in the first sample at tt the
differences at sae were 0.76 to 0.99 V.

Fix
===

The row is judged only from mismatch runs, as the specification sets it, and
nominal runs of ``column_puf`` serve only to check the bench.
