======================================================
Note: drawn bitcell favoured q over qb in every column
======================================================

1 Failure
=========

With the first drawn column, ``signoff sim signoff/bitline.toml column_puf
--corner tt --samples 0`` (extracted column, no mismatch) gave 238 to 269 mV
of BL minus BLB at sae in all four evaluations and a response of 1 in each,
where the schematic column gives 7 to 18 mV. A column without mismatch has
no reason to favour either side, so the drawn cell carried a bias of its own.
With mismatch the share of 1s was 0.56 at ss (80 evaluations), which hid the
bias but did not remove it.

2 Cause
=======

The cell is mirrored about its centre line but for its two cross-coupling
tracks in metal1: qb crosses at y = 0.95 um and q at y = 1.35 um, above it.
The upper track gathers the field of everything above it, so in Magic's
extraction of the column (the netlist that ``signoff`` simulates) q took

.. list-table::
   :header-rows: 1

   * - cell 5 of the column
     - q
     - qb
   * - coupling to its own wordline
     - 0.092 fF
     - 0.050 fF
   * - total capacitance
     - 1.741 fF
     - 1.685 fF

When the wordlines rise, the larger kick and the slower low node of the
cells that hold 0 both weaken their pull on BL, so every evaluation leaned
to BL above BLB.

Changing the extracted netlist alone and running the same deck found which
part mattered: with the wordline couplings moved to ground the bias stayed,
and with 0.066 fF added from each qb to ground it fell from +162 mV to
-23 mV, so both the kick and the unequal totals had to go.

3 Fix
=====

``layout/column.tcl`` now draws two things in the cell:

- a vdd strip in metal1 at y = 2.6 um, between the cross-coupling tracks
  and the wordline, joined to the cell's supply contact; both nodes now see
  the wordline only through their own, mirrored, diffusion strips;
- a balance stub: qb's rise at x = -1.3 um goes on to y = 1.48 um, which
  brings qb's total to q's. The length was found by extracting the cell
  alone at four lengths (1.25, 1.4, 1.5 and 1.6 um; 1.48 um is between the
  two nearest).

In the extracted column of the fixed layout (same command as above):

.. list-table::
   :header-rows: 1

   * - cell 5 of the column
     - q
     - qb
   * - coupling to its own wordline
     - 0.037 fF
     - 0.037 fF
   * - total capacitance
     - 1.801 fF
     - 1.802 fF

and the nominal evaluations gave +3.9, -12.1, +2.0 and +12.1 mV at sae. With
20 mismatch samples at tt (``signoff sim signoff/bitline.toml column_puf
--corner tt``, extracted column) the share of 1s was 0.5625 (45 of 80), no
evaluation of 40 mV or more was decided against its sign, and one was under
40 mV. The cell keeps its outline, 4.82 by 3.45 um, and Magic's DRC is clean.
