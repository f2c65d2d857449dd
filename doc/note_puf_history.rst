======================================================
Note: a balanced PUF evaluation repeated the last read
======================================================

1 Failure
=========

In the array bench at nominal (no mismatch, schematic) one unbiased four-row
challenge gave the responses 0xAAAA at tt, 0xFFFF at ss, 0x0000 at sf and
0x5555 at fs. The checkerboard was written and read just before the
challenge, and its last read word is 0xAAAA. Without mismatch the two
cells that hold 0 and the two that hold 1 stay balanced, so the sense
amplifier decides on whatever asymmetry the column carries.

A one-column history deck was run directly in ngspice to separate the two
cases. It holds the circuit of ``column_puf`` (control, a wl_driver per row,
one column, a kit buffer on every input) and evaluates the first challenge of
``column_puf`` (2230321303133333) after two reads of an inactive row that
holds 0 and again after two reads of one that holds 1. The rows are filled
one a cycle, d is held through the reads and the evaluation, and a
breakpoint source holds the solver's step at 20 ps from each rising clock
edge to 4.5 ns after it. The table below gives the figures at sae, from the
schematic at nominal.

.. list-table::
   :header-rows: 1

   * - corner, d
     - history
     - BL - BLB
     - latch nodes (sense_bl, sense_blb)
     - response
   * - tt, 0
     - reads of 0
     - -245.8 mV
     - 0.603 V, 0.761 V
     - 0
   * - tt, 0
     - reads of 1
     - +246.3 mV
     - 0.761 V, 0.603 V
     - 1
   * - tt, 1
     - reads of 0
     - -245.1 mV
     - 0.604 V, 0.761 V
     - 0
   * - tt, 1
     - reads of 1
     - +247.0 mV
     - 0.761 V, 0.603 V
     - 1
   * - ss, 0
     - reads of 0
     - -2.90 mV
     - 0.6469 V, 0.6483 V
     - 1
   * - ss, 0
     - reads of 1
     - +2.94 mV
     - 0.6483 V, 0.6469 V
     - 1

At tt the response follows the last read. At ss the bitline difference still
follows it, but the response is 1 after both.

2 Cause
=======

The output gates of the sense amplifier are NOR gates of each latch node with
sae_b. Each has a series PMOS on sae_b from vdd to an inner node (q_s,
qb_s) and a PMOS on the latch node from there to the output. While sae is
low both PMOS chains are off at one end, so the inner nodes float, and they
keep the last decision. When sae falls, the inner node of the output that
went high is discharged into that output through its PMOS, whose latch node
is still low, and the other inner node stays near vdd. Before the wordlines rise at tt, q_s and qb_s were 1.92 V and 0.86 V
after reads of 0 and 0.86 V and 1.92 V after reads of 1, while BL - BLB was
0.03 mV, and head, tail, dt and db were the same in both cases.

During the evaluation the latch nodes follow the bitlines down to about
0.6 V through the open isolation. The output PMOS whose inner node is near
vdd turns on and adds its channel to that latch node and its bitline, so
that side falls more slowly. The balanced cells of the active rows and the
latch, whose head node floats above vdd before sae, then amplify this
difference to about 250 mV by sae. The bitline that was low in the last
read is the unloaded one and ends low again, so a balanced evaluation
repeats the last read. The data input d moves
BL - BLB by less than 1 mV (table above), so the write driver is not the
cause.

At ss the latch's own trip point is near the bitline level at sae (0.65 V),
so the latch is close to metastable when sae rises. Both latch nodes then
hold both NOR outputs on, both sense outputs rise together to about 1.4 V,
and the output latch sees set and reset at once. The response, 1 after both
histories, is then set by the output path and not by the cells. The constant
responses at ss and sf are this bias of the sense path, which is met only
where BL - BLB at sae is a few millivolts.

The history is a design fault, because the inner nodes are left floating.

3 Fix
=====

Two NMOS of 0.42/0.15 clear q_s and qb_s to vss while sae is low (gate
sae_b), so both inner nodes start every read and evaluation at 0 V and the
output PMOS stay off whatever the latch nodes do. At sae both inner nodes
charge from 0 V together, which adds about 15 ps at tt and 22 ps at ss to
the read path. The two devices are placed last in ``sense_amp`` so that the
mismatch draws of every device before them stay the same. The output latch
race at ss is not changed.

4 Runs
======

The table below gives the same deck with the fix, at nominal, from the
schematic.

.. list-table::
   :header-rows: 1

   * - corner, d
     - history
     - q_s, qb_s before the wordline
     - BL - BLB at sae
     - response
   * - tt, 0
     - reads of 0
     - 0.0 V, 0.0 V
     - +0.73 mV
     - 1
   * - tt, 0
     - reads of 1
     - 0.0 V, 0.0 V
     - +0.72 mV
     - 1
   * - ss, 0
     - reads of 0
     - 0.0 V, 0.0 V
     - +0.019 mV
     - 1
   * - ss, 0
     - reads of 1
     - 0.0 V, 0.0 V
     - +0.019 mV
     - 1

The read access time (wordline 50% to sense output 50%) of the same reads
is given below, from the schematic at nominal.

.. list-table::
   :header-rows: 1

   * - corner
     - first cut
     - with the fix
   * - tt, 1.8 V, 27 C
     - 1.123 to 1.124 ns
     - 1.138 to 1.139 ns
   * - ss, 1.62 V, 0 C
     - 1.775 ns
     - 1.797 ns

With the step halved to 10 ps the first cut gave -245.5 mV and +246.9 mV at
tt with the same responses, so the figures are converged in step.
The fix does not reduce the signal of a die with mismatch. With mismatch
sample 1 (seed 1) of the same deck at tt, d = 0, BL - BLB at sae was
-994.7 mV and -994.8 mV in the first cut and -995.2 mV and -995.1 mV with
the fix, with response 0 in all four, and the read access time moved from
1.102 to 1.104 ns to 1.117 to 1.119 ns (schematic). The fix was not rerun
with the step halved.

The history runs were not repeated at sf, ff and fs or on the extracted
column. The fix is part of the design, and the clean-clone CI run of
2026-12-23 (extracted column) ran every bench with it.
