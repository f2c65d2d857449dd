===========================================================
Note: the sense path decides against BL-BLB at the slow corner
===========================================================

1 Failure
=========

In the convergence runs of ``column_puf`` (``make convergence``, extracted
column, 20 mismatch samples at tt and at ss), 8 of the 60 evaluations at ss
whose |BL - BLB| at sae was 100 mV or more gave a response against the sign
of BL - BLB, and 2 of 78 at tt. At ss 58 of the 80 responses were 1. The
array_puf bench counts such an output as a PUF fault, but it runs without
mismatch, where every column stays balanced, so no locked row sees it.

In sample 15 at ss, fourth evaluation (the same run, run again by hand with
more nodes saved), the latch nodes were 0.758 V (sense_bl) and 0.883 V
(sense_blb) when sae crossed half supply, so the latch should have sent
sense_blb high and given 0. The table gives the nodes after that.

.. list-table::
   :header-rows: 1

   * - time after sae
     - wordline
     - BL, BLB
     - sense_bl, sense_blb
     - saq, saqb
   * - 0
     - 1.62 V
     - 0.548 V, 0.725 V
     - 0.758 V, 0.883 V
     - 0.00 V, 0.00 V
   * - 0.2 ns
     - 1.66 V
     - 0.437 V, 0.733 V
     - 0.674 V, 0.627 V
     - 0.00 V, 0.00 V
   * - 1.0 ns
     - 0.00 V
     - 0.276 V, 0.683 V
     - 0.707 V, 0.573 V
     - 0.90 V, 0.52 V
   * - 1.8 ns
     - 0.00 V
     - 0.278 V, 0.681 V
     - 1.087 V, 0.057 V
     - 1.62 V, 0.14 V

2 Cause
=======

Three effects add up, and all are in the sense amplifier's timing and
output stage, not in the cells.

* The isolation opens and the latch's head and tail switches close on the
  same edge (sae), while the wordlines are still high for about 0.3 ns. In
  the first 0.2 ns the latch nodes are pulled down through the tail while
  they are still tied to bitlines that the cells keep moving, and the order
  of the two nodes flipped.
* The latch starts from the PUF common mode of about 0.65 V, where its NMOS
  pair is barely on at ss and 0 C, so it took 1.8 ns to resolve.
* Each output is a NOR of one latch node with sae_b, so both outputs rise
  while both nodes are low, and the output latch sees set and reset at once
  for most of the pulse.

3 Fix proposed, not built
=========================

The latch must be isolated before it fires. The head and tail switches take
a delayed copy of sae, two inverters after the isolation's own, and the
outputs are gated by the same delayed enable and taken from the node that
rises, so that neither output moves while both nodes sit at the common mode.
The drawn column must follow. The fix is on the list of open items, and
column_puf's share of 1s and the count of responses against the sign of
BL - BLB at ss are the figures that must move.
