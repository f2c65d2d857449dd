=====================================================
Note: read power over its limit with the drawn column
=====================================================

1 Failure
=========

read_power, the macro's average supply power over eight back-to-back reads
at 50 MHz at tt, is at most 0.4 mW (8.0 pJ a cycle). The schematic column
with estimated wire loads gave 0.254 mW. With the drawn column extracted in
every bench, the clean-clone CI run of 2026-12-23 gave 0.426 mW, and
``signoff sim signoff/bitline.toml array --corner tt`` after the bitcell
was redrawn (note on the bitcell symmetry) gave 0.4250 mW.

2 Cause
=======

A copy of that run's deck with a separate supply for each block (the same
circuit, decoder, control, the 16 wl_drivers and the 16 columns each on
their own 1.8 V source), run directly in ngspice without tool note 2.16's
settings and stopped after the reads of the power window, gave per cycle:

.. list-table::
   :header-rows: 1

   * - block
     - read
     - write
   * - columns, all 16
     - 5.19 pJ
     - 3.89 pJ
   * - control
     - 2.65 pJ
     - 1.21 pJ
   * - wl_drivers, all 16
     - 0.50 pJ
     - 0.51 pJ
   * - row decoder
     - 0.12 pJ
     - 0.09 pJ

The control block spends 1.4 pJ more in a read than in a write, almost all
of it on sae, which it drives into all 16 columns. In the extracted column
sae carried 15.8 fF of wiring, 5.4 fF of it to sae_b, which the column's
own inverter swings the other way at the same time, and sae_b 11.4 fF.
Both nets run the height of the sense amplifier in metal2 lanes: sae on
both sides of the latch node lanes, where it keeps their couplings equal,
and sae_b on the centre line between them.

3 Attempts
==========

1. A read tap. A second, shorter delay chain (an L = 0.5 um inverter pair)
   ended the wordline and fired sae about 0.35 ns after the wordline in a
   read, while an evaluation kept the sense tap. The array run at tt gave
   0.4233 mW against 0.4250 mW: the cell pulls its bitline down by about
   1 V within 0.2 ns of the wordline (per-cycle energies and bitline
   waveforms of the split-supply deck, both controls), so the bitline swing
   is close to full at any sae time that a delay chain can give. The access
   time at ss fell from 2.08 to 0.92 ns (column_read). The chain was taken
   out again, since it saved nothing on the row that it was for.
2. Narrower, wider-spaced sae lanes. The sae lanes are drawn at the
   minimum width, 0.29 um from sae_b (0.2 um before), and the right-hand
   lane ends where the latch node lanes end, since only the left one feeds
   the sae_b inverter below them. In the extraction (``signoff run
   signoff/column.toml``) sae fell from 15.84 to 13.18 fF and its coupling
   to sae_b from 5.36 to 3.96 fF; cap_symmetry and cap_coupling stay at
   0.13% and 0.54%. A column_read deck with the column on its own supply
   put the saving at about 20 fJ a column and read.
3. A gated accumulator clock. Each wl_driver's flip-flop is clocked through
   a NAND2 and inverter with acc_load, so that the 16 accumulators no
   longer toggle their clock buffers in every cycle. acc_load changes on the
   falling edge of clk, so the gated clock cannot glitch while clk is high.

4 Result
========

With attempts 2 and 3 in the design, ``signoff sim signoff/bitline.toml
array --corner tt`` (extracted column) gave 0.3965 mW, under the limit by
0.9%, with no bit error; ``array_puf`` at tt gave no PUF fault and
``row_path`` at tt no row or control error. The margin is thin: the sense
enable distribution is still the largest single item, and the next step
would be a static shield between the sae lanes and sae_b, which the present
lane pitch has no room for.
