==============================================================
Note: the sense path decided against BL-BLB at the slow corner
==============================================================

1 Failure
=========

In a first convergence run of ``column_puf`` (extracted column, 20 mismatch
samples at tt and at ss, ``make convergence`` with the drawn column as first
laid out), 8 of the 60 evaluations at ss whose \|BL - BLB\| at sae was 100 mV
or more gave a response against the sign of BL - BLB, and 2 of 78 at tt. At
ss 58 of the 80 responses were 1. The array_puf bench counts such an output
as a PUF fault, but it runs without mismatch, so no locked row saw it.

In sample 15 at ss, fourth evaluation, run again by hand with more nodes
saved, the latch nodes were 0.758 V (sense_bl) and 0.883 V (sense_blb) when
sae crossed half supply. 0.2 ns later they were 0.674 V and 0.627 V, and
the latch resolved to 1 about 1.8 ns after sae.

2 Cause
=======

Three runs of ``column_puf`` at ss with 20 samples separate the causes. The
table gives the evaluations with \|BL - BLB\| of 100 mV or more at sae, those
decided against its sign, and the share of 1s.

.. list-table::
   :header-rows: 1

   * - run
     - 100 mV or more
     - against the sign
     - share of 1s
   * - extracted column as first laid out
     - 60
     - 8
     - 0.73
   * - schematic column (``--schematic``)
     - 72
     - 0
     - 0.39
   * - extracted column, sae delayed by an L=0.5 inverter pair in control
     - 64
     - 5
     - 0.70

The schematic decides with the sign in every case, and delaying sae until
the wordlines had fallen did not help, so the fault is in the drawn column.
Its latch nodes had equal totals but sense_bl coupled 2.40 fF to sae and
0.55 fF to sae_b, and sense_blb 0.35 fF and 2.60 fF. When the latch fires,
sae rises and sae_b falls, which kicks sense_bl up and sense_blb down by a
few hundred millivolts. The note on the latch coupling gives the layout
detail.

3 Fix
=====

The lanes beside the latch nodes were redrawn so that each node couples
equally to sae, sae_b, head and tail (within 0.05 fF), and a row of the
column's own configuration, cap_coupling, now holds every mirrored coupling
of the bitline and latch pairs within 1% of the node's total. The control
block was left as it was. With the redrawn column,
``signoff sim signoff/bitline.toml column_puf --corner ss`` (20 samples,
extracted column) gave 65 evaluations of 100 mV or more, 1 decided against
the sign, and a share of 1s of 0.56. The remaining bias toward 1 comes from
the drawn bitcell, whose wordline couples more to q than to qb. It stands in
the list of open items.
