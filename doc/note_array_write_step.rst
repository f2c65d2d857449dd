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

array and array_puf now hold the step over every edge that ends a write or a
read, placed for the corner that each run is given (``benches/make_benches.py``,
step windows). The first attempt was not enough, and the second is the fix.

1. Narrow windows of 50 ps breakpoints from 0.1 ns before to 0.15 ns after
   each of wen fall, wordline fall, precharge release and precharge restart,
   the rest left to error control. ``signoff sim signoff/bitline.toml array
   --corner tt`` (extracted column) gave no bit error, but the step check of
   the run's own time points (``bitline/steps.py``) failed every edge. After a
   breakpoint ngspice restarts near a fifteenth of the spacing and doubles its
   step, so 50 ps breakpoints give steps of 25.6 ps, not the 20 ps that the
   earlier notes assumed for the evaluation windows. Worse, in the write of
   row 14 the wordline fell 0.5 ns early, at 2.63 ns after clk, inside one
   384 ps step taken before the window opened, while the delay chain's slow
   taps were still switching. Narrow windows alone leave the edges to the
   steps before them.
2. Breakpoints every 35 ps (steps of at most 18 ps) from 0.08 ns before to
   0.12 ns after each edge, and every 250 ps (steps under 100 ps) from the
   precharge release to the last edge, where the delay chain sets the pulse
   end. The same run at tt gave no bit error, every one of its 256 edges taken
   with steps of 17.9 ps or less, and the edges within 36 ps of those of the
   pulse_edges bench at a 5 ps step. The run took 1,072 CPU-s against 566 s
   for the deck without windows beside it on the same machine.

A post script checks every array and array_puf run: it reads the edges that
the deck prints and the time points it writes, and fails the run where any
step within 50 ps of an edge is over 20 ps, so a window that misses its edge
(another corner's timing, a slipped control block) fails the bench rather
than passing it unconverged. The sense windows of every deck, the
model's included, moved from 50 ps to 35 ps breakpoints for the same reason. The record that halves these steps at every corner is in the records
of the design, section 13.

4 Related faults met while fixing it
====================================

- column_read's access moved from saq to the q pin, whose fall comes about
  3.8 ns after clk at ss, past the end of the 3.4 ns sense window. Halving
  the steps moved the access at 85 C by 22 ps. The read window now runs to
  4.2 ns after clk, and halving then moves it by 0.4 ps (2.7944 against
  2.7940 ns, 2026-12-25, ``signoff sim`` of the halved and the chosen deck).
- array_puf at ff: an evaluation's precharge release lies 0.39 ns after clk,
  10 ps before the sense window opens, and the first clean-clone CI run of the
  windowed decks (commit 009cadd) failed its step check there with a 53 ps
  step. The edge window is now kept where it lies before the sense window,
  and the same run gives 18.1 ps (records, section 13).
- The schematic column's lighter wiring brings sae up to 0.12 ns before the
  extracted column's, so the sign-off decks' windows missed 58 edges in a
  schematic run at sf. ``make schematic`` and ``make crossings`` take decks
  whose windows open earlier.
- The vdd shield lanes and sae on metal3 (note on the sense shield) took
  coupling off sae and brought it up 29 to 41 ps earlier in a read, while
  the windows still stood where the pulse_edges record of the column
  without the shield placed them. The clean-clone CI run of 034be05 on
  2026-12-25 failed checkerboard at sf: in 14 of its 32 reads the window
  opened 48 ps before sae, and the 68 ps step before the window reached
  2 ps into the 50 ps that the step check covers. pulse_edges was rerun on
  the shielded column (records, section 12) and the windows moved with it.
  Moving the sae windows moved the array's figures of the two runs
  (034be05 and 1f604d1, same dies): read power at tt from 0.3767 to
  0.3752 mW, wordline to q by 3.4 to 25.0 ps (fs the most) and wordline
  to sae by up to 6.5 ps, within the 37 ps that halving every step moved
  the access at q in the records (section 13); no word read changed. Any
  change to the drawn column or the control block must rerun ``make
  pulse_edges`` before the array decks are trusted.
