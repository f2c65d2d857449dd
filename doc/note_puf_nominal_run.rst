==================================================
Note: bitline differential judged on a nominal run
==================================================

Failure
=======

An early ``column_puf`` run at tt without mismatch (``signoff sim
signoff/bitline.toml column_puf --corner tt --samples 0``, schematic) gave a
bitline difference of 8 to 11 mV at sae in all four evaluations, and the row
puf_differential was listed as missed.

Cause
=====

Without mismatch the two cells on each bitline are equal, so the contention
stays balanced and the cells do not regenerate. The row is judged over 20
mismatch samples. With mismatch the active cells form one latch, which
resolves within about 0.6 ns of the wordline. In the sign-off run of
2026-12-22 (schematic) the first sample at tt gave differences of 0.99 to
1.02 V at sae, and the row reads 0.975 to 1.0 over the five corners.

Fix
===

The row is judged only from mismatch runs, as the specification sets it, and
nominal runs of ``column_puf`` serve only to check the bench.
