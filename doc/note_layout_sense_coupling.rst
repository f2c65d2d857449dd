====================================================================
Note: the latch nodes were balanced in total but not to sense enable
====================================================================

1 Failure
=========

The latch nodes of the drawn column had equal totals (8.912 fF on sense_bl
and 8.914 fF on sense_blb) but very unequal coupling to the nets that switch
when the latch fires. The table gives the wiring capacitance between each
latch node and those nets (``signoff extract signoff/column.toml column``,
read with ``python3 -m bitline.capsym build/extracted/column.spice --table 8``,
extracted layout).

==========================  ===========  ============
net                         sense_bl     sense_blb
==========================  ===========  ============
sae                         2.400 fF     0.347 fF
sae_b                       0.551 fF     2.605 fF
head                        0.561 fF     0.713 fF
tail                        0.890 fF     0.721 fF
==========================  ===========  ============

When sae rises and sae_b falls, sense_bl is pushed up and sense_blb down, so
a balanced evaluation resolves to 1. The convergence runs of column_puf at the
slow corner on the extracted column (Note: the sense path decided against
BL-BLB at the slow corner, section 1) gave 58 ones in 80 responses. The row
cap_symmetry compares totals only and passed.

2 Cause
=======

The sae lane ran beside the sense_bl lane and the sae_b lane beside the
sense_blb lane for the whole height of the sense amplifier, about 18 um of
metal2 at 0.205 um spacing. The cross-quads added a smaller share. In the PMOS
quad, sense_blb held both tracks that face outward (the far gate track beside
the head switch's sae_b gate, and the row b track beside the head contacts),
and in the NMOS quad sense_bl held both, beside the tail switch.

3 Fix
=====

The layout was changed so that every lane beside a latch node lane carries
the same net on both sides.

* sae runs in both lanes next to the latch node lanes, with a via onto each
  at the isolation PMOS gates and at the tail switch gates.
* sae_b runs in the centre lane from the head switch down to the sense enable
  inverter. vdd leaves the centre lane at the head switch, runs on metal3
  over sae_b and returns to metal2 in the two lanes below the latch node
  lanes, beside the output gates.
* The head and tail halves are joined by a metal1 strip beside each switch
  instead of between the rows of its quad. The head and tail gates keep only
  their local interconnect and the vias onto their lanes.
* In each quad, the row b crossing takes the opposite hand to the row a
  crossing, so each latch node holds one outward track in each quad.
* The space between each switch and its quad was widened by 0.6 um. This
  gap sets the remaining difference to sae, sae_b, head and tail.

Device sizes and the netlist did not change. ``signoff run
signoff/column.toml`` passes DRC in both decks, LVS, extraction,
cap_symmetry, cap_coupling and the planted fault, and leaves
access_time_drawn open as before. The table gives the same capacitances for
the changed layout, from the extraction of that run (extracted layout).

==========================  ===========  ============  ============
net                         sense_bl     sense_blb     difference
==========================  ===========  ============  ============
sae                         2.415 fF     2.383 fF      +0.032 fF
sae_b                       0.516 fF     0.539 fF      -0.024 fF
head                        0.525 fF     0.573 fF      -0.048 fF
tail                        0.740 fF     0.699 fF      +0.042 fF
sense_bl to sense_blb       1.888 fF
total                       8.944 fF     8.955 fF      0.13%
==========================  ===========  ============  ============

The sense lanes now see sae on both sides, so the coupling to sae is about as
large as before but common to both nodes.

4 Check
=======

The new row cap_coupling takes, for BL and BLB and for sense_bl and
sense_blb, the largest difference between the coupling of one node to any
net and the coupling of the other node to that net's mirror image, as a
share of the larger total. The mirror image swaps bl and blb, sense_bl and
sense_blb, saq and saqb, q_s and qb_s, held and heldb, setm and resm, dt and
db, and each cell's q and qb. The bound is 1%. Through 1% of a node's wiring
capacitance, a net that swings 1.8 V moves that node by at most 18 mV, less
than half of the 40 mV of BL - BLB that the row puf_differential counts, and
the device capacitance of the node lowers this further. The changed layout gives 0.54% on the latch pair (head)
and 0.017% on the bitlines. The layout before the change gives 23.0%, and the
planted via stack on blb gives 4.9% on the bitlines besides failing
cap_symmetry (extracted layout, same commands).

With the changed layout, ``signoff sim signoff/bitline.toml column_puf
--corner ss`` (20 samples, extracted column) gave 45 ones in 80 responses,
and 1 of the 65 evaluations with \|BL - BLB\| of 100 mV or more at sae was
decided against its sign.
