========================================================
Note: array writes and reads at the solver's coarse step
========================================================

1 Design fault
==============

The array bench holds the step fine only where evaluations are decided, and
lets it grow to 2 ns through the writes and reads of its checkerboard. Run
with the schematic column (``make schematic``, records, section 8), the
bench gave 32 bit errors at sf: the read of row 1 in the first pattern and of
row 2 in the inverse pattern returned 0xAAAA where 0x5555 was written, in all
16 columns alike (the bench has no mismatch). The extracted column passes
the same bench in the sign-off.

2 Cause
=======

The run folder's deck was run by hand with the sign-off's ngspice settings
(tool note 2.16) and more nodes saved. The write of row 1 takes the cell to
1.61 V on q, and the cell falls back to 0 V in the one solver step of about
0.46 ns that spans the end of the self-timed pulse, where the coarse solution
also has the wordline low before wen, against wen first and the wordline
0.3 ns later with a 10 ps step. With the step limits halved (1 ns) the write
fails the same way. With a 10 ps limit over the first 40 ns the cell holds
1.62 V after the pulse. The figure therefore follows the step and not the
circuit.

The whole sf deck was then run by hand with every step limited to 20 ps, once
with the extracted column of the sign-off's run folder and once with the
schematic column of the record. Both gave no bit error, read power 0.3152 mW
(extracted, 0.3153 mW in the sign-off) and 0.1697 mW (schematic), and
wordline to sae of 1.545 ns and 1.443 ns. The sign-off's pass at sf holds at
the fine step. The other corners were not run at the fine step.

3 Fix
=====

Not fixed yet. The array deck needs a fine-step window over the end of every
write and read pulse, as its evaluations have, and that adds run time to a
bench whose budget is already missed, so it is taken up with the work on run
time. Until then the item stands in the list of open items, and the
datasheet gives the schematic sf figure as the fine-step one.
