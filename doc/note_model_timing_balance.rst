==========================================================
Note: the timing deck and the drawn amplifier's own offset
==========================================================

Failure
=======

With the model's sense blocks cut out of the extracted column (design review,
R20), the model bench stopped at ss in its timing deck, in both samples of a
trial run (``signoff sim signoff/bitline.toml model --corner ss -j 4`` on the
working tree of 2026-12-25): ``meas tran t_out7 when v(qb7)=0.99 rise=1
failed``. Amplifier 7 is timed at a split of 5 mV towards blb at 1.98 V, 0 C,
and it decided for bl.

Cause
=====

The timing deck fits tau_SA and t_0 to the delays of a mismatch-free
amplifier at splits of 20, 10 and 5 mV of both signs about zero. The drawn
amplifier is not balanced at zero: its layout gives it a systematic offset,
which at ss and 1.98 V exceeds the smallest split, so that split's decision
turns round and its output never rises. The schematic block, which the deck
held before, has no systematic offset.

Fix
===

A balance deck (``model_sense.balance_deck``) finds first, at each
condition, the split at which the mismatch-free amplifier turns from one side
to the other at the read common mode: a bisection over +-128 mV in eight
steps to 1 mV. The timing deck then splits its bitlines about that point.
The run prints the reference condition's point as ``v_balance_mv``.

A first balance deck held a single amplifier on its sae buffer. In a copy of
the column with a systematic offset planted in its layout (the model fault's
slip), it put the balance at ss between 35 and 43 mV, and the timing deck
still failed at 1.98 V, 0 C: at the reference condition the 5 mV cases about
39 mV took 0.699 and 0.798 ns. The timing deck holds sixteen amplifiers on
one buffer, whose slower sae edge kicks the latch differently. The balance
deck now holds the timing deck's sixteen amplifiers, the last eight into the
output stage, all at one split. Run by hand on the same folder it gave 29 to
31 mV, and the timing deck about those points gave equal delays for both
signs within 11 ps at every condition (0.738 and 0.736 ns at the reference).
The deck took 33 CPU-s at ss.
