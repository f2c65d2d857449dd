=====================================================
Note: slips in the drawn column tried as a model fault
=====================================================

1 Aim
=====

The model's planted fault must be a slip that a designer could make in the
drawn column, which the model then sees through the blocks it cuts out of the
extracted column, and which moves a model figure past its locked limit. The
earlier fault, a longer sense inverter in the schematic amplifier, reached
the model only while the model took its amplifier from the schematic (design
review, R12).

A systematic sense offset moves the PUF's response towards one value and
shrinks the margin that the supply and temperature corners erode, so
model_ber is the row to aim at. Every trial below is a patch on
``layout/column.tcl`` in a copy of the working tree of 2026-12-25, built
with ``make layout`` (Magic's DRC count 0 in each).

2 Slips tried
=============

1. The metal3 strap that carries sae down the centre line drawn 0.95 um
   wide to the right in place of 0.15 um, over the right latch node lane.
   drawn_offset (``--samples 4``) moved the PUF-level offset of dies 1 to 4
   at tt from 6.6, -9.8, 12.9 and -2.0 mV to 40.2, 18.4, 37.1 and 30.1 mV
   (about +29 mV); at ss the four dies gave 23 to 54 mV. The model bench at
   ss first stopped in its timing deck (note on the timing deck and the
   drawn amplifier's own offset); with the balance deck it ran and gave a
   worst BER of 0.074 and 0.081 (samples 1 and 2) against 0.024 for the
   unchanged layout, under the limit of 0.10. Not caught.
2. The right vdd shield lane left without its three vias to the vdd strips,
   so that it floats between the centre line and the right latch node lane.
   drawn_offset at ss (four dies): -17.6, -41.0, -40.2 and -38.7 mV at the
   PUF level. Of the size of slip 1, so not run in the model.
3. The right vdd shield lane tied to sae in place of vdd, as the sae lanes
   of the layout before the shield were: one via1 to the sae line, and its
   three vias to the vdd strips left out. DRC clean and LVS matched
   (``signoff run signoff/column.toml --only lvs``). drawn_offset at ss put
   three of four dies beyond its search of +-100 mV and the fourth at
   84 mV. The model's offset searches then covered +-64 mV, and were widened
   to +-128 mV in eight steps: the compared columns' search at ss still
   reached its edge (127.5 mV) in both samples, and the model dies' offsets
   ran from 57 to 123 mV. The searches now cover +-256 mV in nine steps,
   still to a final interval of 1 mV.

With the searches over +-256 mV, the model bench at ss
(``signoff sim signoff/bitline.toml model --corner ss -j 2`` in the copy with
slip 3) ran to the end. The compared columns' offsets at 1.8 V, 27 C were
96.5 to 141.5 mV and the model dies' 56.5 to 122.5 mV, and the worst BER was
0.222 and 0.239 (samples 1 and 2, both at 1.62 V, 0 C) against the limit of
0.10 and 0.024 for the unchanged layout. model_access (2.1 and 7.5%) and
hamming_between stayed met. Slip 3 is the planted fault
``tests/faults/shield_lane_on_sae.patch`` (``build = "make layout"``, fails
model_ber).

3 Cost
======

The wider searches take two more bisection steps in the offsets deck and
the compared columns' offset deck. The unchanged design gave the same
figures with seven, eight and nine steps at tt (model_ber 0.0239 and 0.0216,
agreement 0.977 and 0.778 in all three trial runs). The run times are in the
note on the model bench, section 3.

