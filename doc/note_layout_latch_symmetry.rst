===============================================
Note: the latch nodes were 7.5% apart in wiring
===============================================

1 Failure
=========

The first complete extraction of the drawn column (``signoff extract
build/layout/column_dev.toml column`` read by ``python3 -m bitline.capsym``,
extracted layout) gave 8.249 fF of wiring on sense_bl and 8.922 fF on
sense_blb, a difference of 7.5% of the larger. The row cap_symmetry of the
column's configuration allows 1%. The bitlines were 14.872 and 14.914 fF
(0.29%).

2 Cause
=======

Each latch pair is a cross-quad, with the halves of one device on a diagonal.
Every crossing of the center line needs two metal1 tracks, one for each node,
and the first drawing wired both quads alike. On the crossed gates, the track
further from the quad went to sense_blb in both, next to the sae_b line of the
head switch in the PMOS quad and to the ground strip of the tail switch in the
NMOS quad. The largest differences were 0.19 fF to the two sense enable lines,
0.18 fF to vss, 0.17 fF to the tail and 0.15 fF to the head.

3 Fix
=====

The fix was made in two steps, each checked with the same extraction.

* The wiring of the NMOS quad is mirrored about the center line, so that its
  far tracks carry sense_bl and the PMOS quad's carry sense_blb. This gave
  8.589 and 8.643 fF (0.63%).
* The tail switch is drawn as the head switch turned upside down, with its
  sae line 0.475 um from the far track of the NMOS quad, as the sae_b line of
  the head switch is from the PMOS quad's. Each via onto the sae or sae_b lane
  beside the latch node lanes got a metal2 pad of the same size on the other
  lane.

The input strip of the write driver, which crossed under the blb lane only,
now runs across the full width and crosses both bitline lanes. The last
extraction, made the same way after the reset devices of the output gates were
added, gives these capacitances (extracted layout).

==========================  ==========  ==========  ============
pair                        first net   second net  difference
==========================  ==========  ==========  ============
bl, blb                     14.976 fF   14.986 fF   0.07%
sense_bl, sense_blb         8.912 fF    8.914 fF    0.02%
==========================  ==========  ==========  ============

The lanes around the latch were later redrawn again, because equal totals
still left the coupling to sae and sae_b unequal (Note: the latch nodes were
balanced in total but not to sense enable). The metal2 pads described above
are no longer drawn.
