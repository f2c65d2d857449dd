=====================================================
sutra-bitline: 16 x 16 SRAM macro with a bitline PUF
=====================================================

1 Description
=============

sutra-bitline is a 16-word by 16-bit 6T SRAM macro in SKY130 for 1.62 to
1.98 V and 0 to 85 C at 50 MHz. Besides reading and writing, it works as a
strong physical unclonable function (PUF) by bitline contention, after
"Bitline PUF: Building Native Challenge-Response PUF Capability into Any SRAM"
(Holcomb and Fu, sections 3 and 5). An accumulator flip-flop in each row marks
the rows of a challenge, an evaluation fires all their wordlines at once, and
the mismatch of the cells that fight on each bitline pair decides that
column's response bit.

Every analog block is a hand-written SPICE subcircuit on the kit's
``sky130_fd_pr__nfet_01v8`` and ``pfet_01v8``. Each accumulator is the kit's
``sky130_fd_sc_hd__dfrtp_1`` taken as transistors. The column is drawn in
Magic, and its extracted netlist (C only) stands in every bench that holds it.
A test-mode sequencer in SystemVerilog shifts a challenge in, loads the rows
and shifts the response out, and a real-number model of the column gives the
PUF's bit error rate over supply and temperature.

The address is decoded into 16 row selects. Each row's wl_driver holds the
accumulator, the row gate and the wordline driver. The control block makes
every access a self-timed pulse from the rising edge of clk.

::

        clk re we eval acc_load acc_rstb                    d[15:0]
            |                                                  |
  a[3:0] -> row_decoder -> sel[15:0] -> 16 x wl_driver -> wl[15:0] -> 16 x column -> q[15:0]
                                        (accumulator,             (16 bitcells, precharge,
                                         row gate, driver)         write driver, sense amplifier,
            |                                                      output latch)
         control -> pchb, wlen, wen, sae, rdwr --------------------------^

The following table lists the blocks, one subcircuit a file in ``cells/``.

============  ================================================================
block         contents
============  ================================================================
bitcell       access 0.55/0.15, pull-down 1.1/0.15, pull-up 0.42/0.3 (um)
precharge     two PMOS to vdd and one equalizing PMOS
write_driver  inverter pair on d, passed to BL and BLB while wen
sense_amp     latch with PMOS and NMOS isolation, outputs gated by sae
column        16 cells, precharge, write driver, sense amplifier, NOR output
              latch
row_decoder   two 2-to-4 predecoders, a NAND2 and an inverter a row
wl_driver     accumulator clocked only with acc_load, D gate, row gate,
              wordline driver
control       mode decode, delay chain, pchb, wlen, wen and sae pulses
sram16x16     top level
============  ================================================================

2 Pins
======

The macro has the following pins. Every input is combinational into the
control block or the row path, so each must be steady around the rising edge
of clk as section 5.2 gives.

===========  =========  ===========================================================
pin          direction  function
===========  =========  ===========================================================
clk          input      clock, 50 MHz; every access starts on its rising edge
a[3:0]       input      row address
d[15:0]      input      write data, one bit a column
re           input      read
we           input      write
eval         input      PUF evaluation of every row marked in its accumulator
acc_load     input      sets the addressed row's accumulator on the rising edge;
                        also enables the accumulators' clock
acc_rstb     input      clears every accumulator while low (asynchronous)
q[15:0]      output     read data or response bit, held until the next read or
                        evaluation
vdd, vss     supply     1.62 to 1.98 V
===========  =========  ===========================================================

3 Operating conditions
======================

The macro is specified over the following conditions.

==================  ===================================================
quantity            range
==================  ===================================================
supply vdd          1.62 to 1.98 V
temperature         0 to 85 C
clock               50 MHz (20 ns), inputs changing on the falling edge
q load              one ``sky130_fd_sc_hd__buf_1`` and 5 fF
==================  ===================================================

Every row is judged at the process corners below. The corner sets the
process, the supply and the temperature together.

======  =========================  ======  =====  =====================
corner  process                    supply  temp   chosen for
======  =========================  ======  =====  =====================
tt      typical                    1.8 V   27 C   typical
ss      slow NMOS, slow PMOS       1.62 V  0 C    headroom, access time
ff      fast NMOS, fast PMOS       1.98 V  85 C   leakage, read disturb
sf      fast NMOS, slow PMOS       1.62 V  85 C   read stability
fs      slow NMOS, fast PMOS       1.62 V  0 C    write margin
======  =========================  ======  =====  =====================

4 Operation
===========

A cycle is 20 ns, and the inputs change on the falling edge of clk. In each
mode the access starts on the rising edge. A read (re) or an evaluation
(eval) raises the wordlines, fires sae after a delay chain and lowers the
wordlines with it. A write (we) holds the wordline and the write drivers to
the end of the pulse. Precharge restarts at the end of the pulse, and the
sense result is held in the column's output latch until the next read or
evaluation.

The accumulators are cleared by acc_rstb and set on a rising edge where their
row is addressed with acc_load high. Their clock is gated by acc_load, so
they are clocked only in load cycles. A write with acc_load both writes a row
and marks it. During eval every marked row's wordline fires.

The modes re, we and eval are meant to be used one at a time. Where two are
high in one cycle the macro gives eval priority over we and we priority over
re: re with we writes, and eval with we evaluates and writes nothing.

An evaluation leaves every fired cell holding the column's response, so a
row must be written again before it takes part in the next challenge. The
sequencer of section 5.3 does so.

5 Timing
========

5.1 Access
----------

The table below gives the timing of an access. clk to wordline and the end
of the pulse come from the row path bench with estimated loads (record R5,
section 11, schematic blocks). The other figures come from the whole-macro
bench (read of row 15, every q switching) and column_puf (evaluation) of the
CI run (section 12, extracted column). Every q pin is loaded by a kit buf_1
input and 5 fF. The figures at q lie in the stretch where the solver takes
steps of up to 100 ps, and halving them moved them by up to
37 ps (records, section 13).

=====================================  ======  ======  ======  ======  ======
quantity                               tt      ss      ff      sf      fs
=====================================  ======  ======  ======  ======  ======
clk 50% to wordline 50% (ns)           0.419   0.654   0.318   0.500   0.531
wordline 50% to sae 50%, read of       1.123   1.741   0.845   1.503   1.386
row 15, whole macro (ns)
wordline 50% to sae 50%, evaluation,   1.216   1.915   0.910   1.651   1.514
worst of 20 dies (ns)
wordline 50% to saq 50%, read of       1.418   2.205   1.058   1.868   1.748
row 15, worst column (ns)
wordline 50% to q 50%, read of row     1.787   2.800   1.313   2.297   2.216
15, worst column (ns)
clk 50% to q 50%, read of row 15,      2.164   3.360   1.600   2.750   2.676
worst column (ns)
end of the pulse after clk (ns)        3.255   4.887   2.492   4.468   3.892
=====================================  ======  ======  ======  ======  ======

The access time of the specification is taken from wordline 50% to q 50% at
the pin for the far row in column_read: 2.836 ns at ss, 1.62 V and 0 C and
2.779 ns at 85 C (CI run, extracted column) against 5 ns. The sense amplifier's own output saq switches
0.58 ns earlier (2.252 ns), and the output latch and inverter take the rest, a
falling q more than a rising one. The access hardly moves with temperature,
because sae is timed by the control block's delay chain and not by the
bitline. Figure 1 gives it over the whole temperature range at ss (record R2,
taken at saq before the access moved to the pin, on the column without the
shield).

.. figure:: access_temperature.png

   Figure 1. Access time at ss and 1.62 V against temperature, extracted and
   schematic column (record R2).

5.2 Setup and hold at the pins
------------------------------

Every input is combinational into the control block or the row path, so each
must be steady from its setup time before the rising edge of clk until its
hold time after it. The pin_timing bench (record R4) finds each boundary by
bisection to 20 ps on a slice of the macro: the row decoder, the control
block, the wl_drivers of three rows and two extracted columns holding
complementary data, with every input through a kit buffer. A read passes
when both columns return the right word, a write when both cells hold the
new value, a load when the addressed accumulator is set and the others stay
clear, and in every case no other row's wordline may rise above 10% of VDD.
Setup and hold are taken between the 50% points of clk and of the input at
the pins, and a negative setup means the input may arrive that long after
the edge.

The following table gives the figures at each corner and the values
specified, which are the worst corner plus at least 0.05 ns, rounded up to
0.1 ns. Halving the bench's step limits at tt moved two of the twelve
figures by one bisection step (21 ps), which the 0.05 ns covers.

==========  =======  ======  ======  ======  ======  ======  =========
input       figure   tt      ss      ff      sf      fs      specified
==========  =======  ======  ======  ======  ======  ======  =========
a[3:0]      setup    0.059   0.021   0.058   0.073   0.021   0.2 ns
            hold     1.084   1.763   0.820   1.467   1.375   1.9 ns
d[15:0]     setup    -2.143  -3.242  -1.619  -2.966  -2.673  -1.5 ns
            hold     2.577   3.951   1.941   3.521   3.131   4.1 ns
re          setup    -0.897  -1.452  -0.664  -1.222  -1.155  -0.6 ns
            hold     1.503   2.377   1.139   1.964   1.893   2.5 ns
we          setup    -2.122  -3.282  -1.608  -3.009  -2.561  -1.5 ns
            hold     0.407   0.606   0.323   0.447   0.577   0.7 ns
acc_load    setup    0.073   0.088   0.033   0.090   0.073   0.2 ns
            hold     0.132   0.242   0.092   0.122   0.221   0.3 ns
==========  =======  ======  ======  ======  ======  ======  =========

The address figures are the worse of a0 (first predecoder) and a3 (second
predecoder), each moved alone in a read, where the wordline falls with sae.
a1, a2, eval and acc_rstb were not searched. In a write the addressed
wordline stays up until the end of the pulse (section 5.1), so the address
must be held until then. In runs of the whole macro outside CI (extracted
column, not kept among the records), an address changed 1.9 ns after clk in
a write raised the newly addressed row's wordline under the write drivers,
and that row was written as well, at ss and at fs.

In a load cycle the accumulator samples the decoded address at the rising
edge of clk, so the 0.2 ns address setup does not hold there. In runs of the
row path outside CI (schematic decoder and wl_drivers, not kept among the
records), an address changed 0.2 ns before clk marked the old row instead of
the new one at ss, fs and sf. In a load cycle the address must therefore
change on the falling edge.

acc_load also gates the accumulators' clock, so it must not rise while clk is
high, where it would give the accumulators a rising edge of their own. In
normal use every input changes on the falling edge, which leaves 10 ns of
setup and 10 ns of hold at 50 MHz, well above every figure in the table. The
sequencer launches all its macro outputs there.

5.3 Test-mode sequence
----------------------

The sequencer (``rtl/sequencer.sv``) drives the macro pins for one PUF
evaluation. It shifts the challenge in on tdi, writes and marks the rows,
evaluates once and shifts the response out on tdo. It launches every macro
input on the falling edge of clk, half a cycle before the macro uses it, and
captures q on the falling edge after the evaluation. A run takes 66 cycles
from the rising edge that sees start, against the specification's 72. The
cycles are numbered by the rising edge of clk, with start seen on edge 1.

=========  =========  ==============================================================
edges      state      macro pins at that edge
=========  =========  ==============================================================
1          idle       start seen, no access
2 to 33    shift in   one challenge bit a cycle on tdi; acc_rstb low at edge 2
34 to 49   write      row n = edge - 34 written with its fill bit in every column,
                      its accumulator set unless its off bit is 1
50         evaluate   eval; q captured on the falling edge after it
51         capture    response bit 0 (column 0) on tdo
52 to 66   shift out  response bits 1 to 15 on tdo, done with bit 15
=========  =========  ==============================================================

The self-checking Icarus testbench and the reset test pass with no failure,
and the sequencer goes through the ORFS sky130hd flow at 50 MHz with a setup
slack of 5.403 ns, a hold slack of 0.101 ns and no routing violation (CI run,
slow and fast Liberty).

5.4 Challenge and response bit order
------------------------------------

Each row takes a value c of 0 to 3. The high bit turns the row's wordline off
at evaluation, and the low bit is the row's fill value, written into every
column of the row before it. A challenge is unbiased when its active rows hold
as many 0s as 1s. In serial form on tdi the off bit comes first, then the fill
bit, row 0 first, so bit 2n is row n's off bit and bit 2n + 1 its fill bit.
The response leaves on tdo column 0 first. ``bitline/challenges.py`` draws
and packs challenges in this order.

6 Electrical results
====================

6.1 Rows of the specification
-----------------------------

The table below gives each row of the specification at every corner it is
judged at, with the worst figure's margin to its limit. The figures marked
extracted come from the CI run (section 12), where the extracted column stands
in every bench and control, wl_driver, row_decoder and the cell benches stay
on their schematics. Those marked schematic come from record R1, the same
benches with the schematic column.

======================  ============  =========  ========  ========  ========  ========  ========  ==========
row                     limit         column     tt        ss        ff        sf        fs        margin
======================  ============  =========  ========  ========  ========  ========  ========  ==========
function_tt,            0 bits        extracted  0                                                 met
checkerboard                          schematic  0         0         0         0 (a)     0
puf_eval_tt, puf_eval   0 faults      extracted  0         0         0         0         0         met
(one challenge of a                   schematic  0         0         0         0         0
die without mismatch)
access_time, far row,   at most 5 ns  extracted            2.836                                   2.16 ns
wordline to q at the                                       / 2.779
pin, ss 1.62 V,                       schematic            2.358
0 C / 85 C                                                 / 2.346
puf_differential,       at least      extracted  1.000     0.900     1.000     1.000     1.000     0.388
share of evaluations    0.5125        schematic  1.000     1.000     1.000     1.000     1.000
with 40 mV or more
sense_enable_delay,     at most 3 ns  extracted  1.216     1.915     0.910     1.651     1.514     1.09 ns
worst of 20 dies                      schematic  1.226     1.955     0.917     1.681     1.523
read_power, 50 MHz      at most       extracted  0.3752                                            0.0248 mW
back-to-back reads      0.4 mW        schematic  0.2263
======================  ============  =========  ========  ========  ========  ========  ========  ==========

(a) Before the array decks held their step over every write and read edge,
the deck's own steps gave 32 bit errors here (note on array writes at the
coarse step). With the step windows the schematic column gives none
(records, section 13). The other schematic figures of this table are those
of record R1, made before the row gates and the step windows, and the
schematic access time is from ``make schematic``'s column_read of
2026-12-25, taken at q like the extracted one.

The median |BL - BLB| at sae that puf_differential stands for is 938 mV at
tt, 689 mV at ss, 1175 mV at ff, 894 mV at sf and 739 mV at fs on the
extracted column, and 787 to 1264 mV on the schematic column (record R1). The drawn
wiring adds about 15 fF to each bitline and about 13 fF to sae in every
column, which is why the extracted column's access at q is 0.48 ns longer
at ss, 0 C, and why it draws about 0.15 mW more in back-to-back reads than
the schematic one.

The logic rows are met as follows (CI run): the sequencer's self-checking
testbench with no failure (sequencer_bench), 66 cycles a run against at most
72 (sequencer_cycles), no unknown output after reset (sequencer_reset), and
in the ORFS flow at 50 MHz a setup slack of 5.403 ns, a hold slack of
0.101 ns and no routing violation (flow_setup_slack, flow_hold_slack,
flow_route_violations).

6.2 Cell margins
----------------

The cell margins are taken from the schematic cell alone, as mean minus four
sigma of 200 mismatch samples at 1.62 V at each corner's process and
temperature (CI run).

The following table gives each corner's mean, sigma and mean minus four
sigma. The limits are 50 mV on the read static noise margin and 200 mV on
the write-trip bitline voltage.

======  =============  =============  =============  ==============  ==============  ==============
corner  read SNM mean  read SNM       mean -         write trip      write trip      mean -
                       sigma          4 sigma        mean            sigma           4 sigma
======  =============  =============  =============  ==============  ==============  ==============
tt      350.8 mV       13.37 mV       297.3 mV       621.8 mV        33.91 mV        486.1 mV
ss      375.1 mV       13.43 mV       321.4 mV       580.7 mV        34.02 mV        444.6 mV
ff      307.2 mV       13.37 mV       253.7 mV       670.1 mV        33.18 mV        537.4 mV
sf      282.9 mV       13.12 mV       230.4 mV       726.6 mV        32.28 mV        597.5 mV
fs      399.2 mV       14.12 mV       342.7 mV       516.9 mV        34.52 mV        378.8 mV
======  =============  =============  =============  ==============  ==============  ==============

The worst read margin is 230.4 mV at sf and the worst write margin 378.8 mV
at fs, 180.4 mV and 178.8 mV above their limits.

6.3 Sense amplifier
-------------------

The product's sense path is the drawn column's. Its input offset is found by
a bisection on the extracted column with floating bitlines
(``benches/drawn_offset.sp``, 30 dies a corner, own stretch rows
drawn_offset_puf_sigma and drawn_offset_read_sigma) at the PUF common mode,
where a contention leaves the bitlines, and at the read common mode. The
schematic sense block alone, searched at the read common mode with 100
mismatch samples a corner (row sense_offset_sigma), is given beside it. The
table gives the standard deviations in mV (CI run; extracted layout for the
drawn column, schematic for the block), against the stretch goal of 10 mV.

=================================  ======  ======  ======  ======  ======
offset sigma (mV)                  tt      ss      ff      sf      fs
=================================  ======  ======  ======  ======  ======
drawn column, PUF common mode      6.75    7.95    7.36    7.61    7.93
drawn column, read common mode     7.34    7.32    7.20    7.33    7.34
schematic sense block, read        6.68    6.52    6.85    6.64    6.67
=================================  ======  ======  ======  ======  ======

vdd shield lanes run beside both latch-node lanes of the drawn amplifier,
and sae runs on metal3 over sae_b, so that the sae edge no longer kicks the
latch nodes through 2.4 fF of wiring. Before the shield the drawn column
gave 12.24 mV at the PUF common mode and 8.03 mV at the read common mode
at tt (trial run of drawn_offset, note on the sense shield).

6.4 Power
---------

Back-to-back reads at 50 MHz at tt, 1.8 V and 27 C draw 0.3752 mW from the
macro's own supply (CI run, array bench, extracted columns), against the
specification's 0.4 mW. With every step limit halved and reltol at 1e-4 the
run gave 0.3935 mW against 0.3955 mW for its own deck on the column without
the shield (records, section 13). The same reads draw 0.477 mW at ss with 1.98 V and
0 C (record on the crossings in the records of the design, section 5,
2026-12-23).

6.5 Stability and start-up
--------------------------

Stability and start-up analysis do not apply. The macro has no linear
feedback amplifier (the sense amplifier is a latch clocked by sae) and no
bias circuit or reference, so it has no loop to compensate and no second
operating point to start from. Every internal node is driven from vdd or vss
by logic or precharge within the first cycle.

7 PUF figures
=============

A response bit is the sign of the column's contention as the sense amplifier
resolves it. An evaluation counts as resolved where |BL - BLB| at sae is
40 mV or more, and only resolved evaluations are judged for bit errors on
the transistors. In runs of the whole macro outside CI at ss, on mismatch dies
(not kept among the records), a few evaluations with 40 mV or more at sae
resolved against its sign, on the schematic and on the extracted column,
because the latch nodes can keep the split of the first part of the
contention. The 40 mV screen therefore does not mark every bit that the
latch decides otherwise.

7.1 Responses on the transistors
--------------------------------

The following table gives column_puf's evaluations in the CI run: 20 dies a
corner, each with four unbiased four-row challenges, on the extracted column.

======  ===========  ==================  ==============  ============
corner  evaluations  median |BL - BLB|   under 40 mV     share of 1s
======  ===========  ==================  ==============  ============
tt      80           938 mV              0 (0.000)       0.375
ss      80           689 mV              8 (0.100)       0.350
ff      80           1175 mV             0 (0.000)       0.412
sf      80           894 mV              0 (0.000)       0.375
fs      80           739 mV              0 (0.000)       0.375
======  ===========  ==================  ==============  ============

These are other dies than those of Figure 2, which shows the distribution in
the CI run of c1d96ef: column_puf's column now heads its netlist, so each
sample draws another column. At ss the late-firing, slow cells leave the
widest band near zero, and those evaluations are decided by the amplifier's
offset and noise rather than by the cells. The share of 1s, 0.35 to 0.41 over
80 evaluations a corner, lies two standard deviations of a fair share below
0.5 at four corners, and the same 20 dies carry it into every corner.

7.2 Bit error rate over supply and temperature
----------------------------------------------

The specification judges the bit error rate between 1.8 V at 27 C and each
supply and temperature corner on the model. The model's figures come from
the model bench of the CI run (four model dies of 16 columns and 200
unbiased four-row challenges a run, 10 runs: five corners, two samples).
The transistor figures come from record R3, column_puf's 20 dies at tt over
the same conditions, compared with the same dies at 1.8 V and 27 C.

================  ==========================  ==========================================
condition         model, range of 10 runs     transistors, tt (errors / judged)
================  ==========================  ==========================================
1.62 V, 0 C       0.0107 to 0.0241            0.013 (1 / 75)
1.98 V, 0 C       0.0026 to 0.0124            0.025 (2 / 80)
1.62 V, 85 C      0.0085 to 0.0231            0.050 (4 / 80)
1.98 V, 85 C      0.0084 to 0.0162            0.013 (1 / 80)
================  ==========================  ==========================================

Every figure meets the specification's 0.10. The transistor figures rest on
75 to 80 judged responses a condition, so one error moves them by about
0.013, and at 1.62 V and 85 C the transistors' 0.050 (4 of 80) lies above the
model's range. The model dies now carry the drawn column's blocks, and
section 8 gives what the model still leaves out.

7.3 Uniqueness and unresolved share
-----------------------------------

The mean fractional Hamming distance between the responses of different
model dies to the same challenges is 0.485 to 0.502 over the ten runs (model, CI run), against the
stretch band of 0.45 to 0.55. The share of the model dies' evaluations that
stay under 40 mV at each corner's own supply and temperature is from 0.0003
(ff, 1.98 V, 85 C) to 0.234 (ss, 1.62 V, 0 C) (model, CI run). On the transistors the
share under 40 mV is given by corner in section 7.1 and is 0.062 (5 of 80) at
1.62 V and 0 C at tt (record R3).

.. figure:: puf_differential.png

   Figure 2. BL - BLB at sae over every column_puf evaluation (20 dies, four
   challenges each) by corner (CI run of c1d96ef, column without the
   shield).

.. figure:: puf_ber.png

   Figure 3. Response bit error rate against 1.8 V and 27 C for each supply and
   temperature condition, from the model with schematic blocks (CI run of
   c1d96ef) and from the transistors (record R3).

8 Column model
==============

The model (``model/column.sv``, one instance a column in ``model/sram16x16.sv``)
takes a die's figures from block runs at the same corner and condition and
decides each access in Icarus. Every block it takes figures from is cut out of
the extracted column of the run, with its own devices and wire capacitance:
the sense amplifier, the output latch and inverter, each row's cell with its
read devices, and the cell whose trip level the nominal deck measures. Its
figures are a read current for each cell and stored value (I0 pulling BL, I1
pulling BLB, 512 a die), the extracted bitline capacitances, the amplifier's
offset V_os, push V_push and noise sigma_n, the split V_parity that the drawn
column's mirrored even and odd rows give a mismatch-free column, and the
timing of the control block. For an evaluation with the active rows A, it
computes

::

  dI    = sum over rows of A holding 1 of I1 - sum over rows of A holding 0 of I0
  t_lin = 2 C_BL (VDD - V_trip) / sum over A of the active currents
  dV0   = dI t_lin / C_BL + (VDD - V_trip) (C_BL - C_BLB) / C_BL + V_push
          + V_parity (E1 - E0), E1 and E0 the active even rows holding 1 and 0
  dV    = dV0 exp((t_SE - t_lin) / tau_c), clipped to the latch's swing
  q     = 1 where dV - V_os + sigma_n n > 0, n a standard normal draw

and for a read, whose split dV = I t_SE / C_BL is clipped at the split
V_read that a nominal read reaches at sae, the access time from wordline to q

::

  t_acc = t_SE + tau_SA ln((VDD / 2) / min(|dV - V_os|, V_read)) + t_0

with q changing t_WL + t_acc after the rising edge of clk.

The block runs are the model bench's decks (``benches/model.py`` and the deck
files beside it): a nominal deck for t_WL, t_SE, V_trip, t_lin, C_eff, the
contention gain that sets tau_c and the row-parity split, a balance deck for
the mismatch-free amplifier's own balance point at the read common mode, a
timing deck for tau_SA and t_0 about that point, a noise deck for sigma_n (an
estimate from ``.noise``, as the amplifier is clocked), an offsets deck of 64
drawn amplifiers for V_os and V_push, and four cell decks of 256 drawn read
paths each.
The model dies are drawn from those blocks. The bench runs at every corner on
two mismatch samples, and each run also simulates six extracted columns of
its own as transistors, whose decisions and far-row access the model repeats
from their own figures. The timing deck also drives the column's output latch
and q inverter into the q pin's load, which gives the delay from saq to q for
a rising and a falling q, so the model's access is taken at q, as the
transistors' is. The nominal and die decks drive their wordlines from row
gates with the accumulators' levels through kit buffers.

The following table gives the model's rows in the CI run.

===================  ==============  =====================================  =====================
row                  limit           figure                                 status
===================  ==============  =====================================  =====================
model_ber            at most 0.10    0.0241 (ss model sample 1)             met
model_access         at most 15%     5.83% (fs model sample 2, at q)        met
hamming_between      0.45 to 0.55    0.485 to 0.502                         met (stretch)
model_agreement      at least 0.8    0.729 to 0.977                         not met (own row)
===================  ==============  =====================================  =====================

model_agreement is the project's own row. It counts the share of the
transistor decisions (|BL - BLB| of 40 mV or more at sae) that the model
repeats, 43 to 48 a run in the CI run. The model on the drawn column's
blocks is the first of three fresh attempts on it. A hand run of the die
deck (note on the model bench, section 5) shows that the contention is not
decided at the end of the linear phase that dV0 describes: 0.2 to 0.35 ns
after the wordline the bitlines bottom out near 0.45 V, every fired cell's
two nodes meet near 0.65 V, the linear phase's split is erased, and 8 of 24
decisions ended with the other sign than at t_lin. The fired cells' own trip
decides there, and the model does not follow it yet. The die deck also reads
each decision's split 0.1 ns before and after sae, and none of the resolved
decisions changed sign there in the CI run, since sae comes about 0.8 ns
after the decision.

The planted fault ``tests/faults/shield_lane_on_sae.patch`` ties the right
shield lane of the drawn amplifier to sae, a slip that passes DRC and LVS.
The model sees it through the amplifier cut out of the extracted column, and
in the CI run's faults check the eight of its ten reruns that finished gave
model_ber 0.111 to 0.239 at tt, ss and sf, and 0.077 and 0.080 at ff,
against 0.014 to 0.024 without it. The check's 60-minute time-out ended the
last two reruns, so the faults check failed in that run (section 12).
wiring capacitance                                     182.3 fF
cap_symmetry (own row)                at most 1%       0.166% (C(sense_bl) 8.92, C(sense_blb) 8.94 fF;
                                                       C(BL) 15.34 fF, C(BLB) 15.33 fF)
cap_coupling (own row)                at most 1%       0.667%
access_time_drawn                     at most 5 ns     2.839 ns at ss, 0 C (at q)
====================================  ===============  =========================================

cap_symmetry compares C(BL) with C(BLB) and C(sense_bl) with C(sense_blb), and
cap_coupling compares each node's coupling to every net with its mirror
node's coupling to the mirror image of that net. The planted via stack on BLB
(``tests/faults/blb_via_stack.patch``) gives 6.90% on cap_symmetry and
fails it in the same run.

.. figure:: column_layout.png

   Figure 4. The drawn column, turned on its side: sixteen cells on the left,
   periphery on the right.

10 Rows not met
===============

The following rows and budgets are not met. Each stands in the project's
list of open items (``signoff/pending``) with its reason, and no limit was
eased for any of them.

=======================  ==========================================================
item                     reason and best figure
=======================  ==========================================================
model_agreement          own row, at least 0.8: the model repeats 0.729 to 0.977 of
                         the resolved transistor decisions (CI run). This is the
                         first of three fresh attempts on the model of the drawn
                         column; a hand run shows the contention decided by the
                         fired cells' trip after the linear phase (section 8).
access_time_drawn        the sign-off tool judges this row of the drawn column
                         only where every block of its bench is drawn, and the
                         read bench also holds control and wl_gate, which the
                         specification leaves on their schematics. The same
                         figure on the extracted column gates as access_time
                         (2.836 ns at ss, 0 C, section 6.1), so the item is kept
                         open as a fault of the tool.
run-time budgets         the whole sign-off takes at least 464 CPU-minutes of decks
                         against 180 and CI 122 minutes against 45 on this
                         8-core machine; array, array_puf and the model bench
                         miss their lines. The budget table and the attempts
                         are in the note on simulation time, section 7.
sae shift, parity        parts of the model not built yet: the compared decisions
classes                  are not rerun with sae moved by 0.1 ns (the split is read
                         0.1 ns before and after sae instead), and the row-parity
                         split is measured for three of the classes of four-row
                         challenge only.
=======================  ==========================================================

11 Records outside CI
=====================

The following runs outside CI give figures of this datasheet. Each is a make
target, and its results and commands are kept in the records of the design
(sections named below). R1 to R5 were run on 2026-12-24 on commit 6bd9007,
before the vdd shields of the drawn sense path (note on the sense shield)
and the model on the drawn column, so their extracted figures describe the
column without the shield; the schematic column and the blocks on their
schematics are those of the CI run. They were not rerun on the shielded
column.

====  ==========================  ==================================================  =====================
run   make target                 what it holds                                       records, section
====  ==========================  ==================================================  =====================
R1    ``make schematic``          array, array_puf and column_puf at every corner     8
                                  and column_read at ss, 0 and 85 C, with the
                                  schematic column
R2    ``make access_temperature`` column_read at ss and 1.62 V from 0 to 85 C in      9
                                  steps of 15 C (85 C last), extracted and
                                  schematic
R3    ``make puf_conditions``     column_puf's 20 dies at tt at 1.8 V and 27 C and    4
                                  at 1.62 and 1.98 V, 0 and 85 C
R4    ``make pin_timing``         setup and hold searches at tt, ss and ff            10
R5    ``make row_path``           control and row timing at every corner              11
====  ==========================  ==================================================  =====================

The convergence record (every step limit halved, section 1) and the
crossings of the whole macro (ss at 1.98 V and 0 C, ff at 1.62 V and 85 C,
section 5) stand as recorded there.

12 Sources of the figures
========================

The figures of sections 5.1, 5.3, 6.1 to 6.4, 7.1, 7.2 (model), 7.3, 8, 9
and 10 that are not marked as a record come from one run of ``.ci/run`` on
a clean clone of commit 1f604d1 on 2026-12-25 on this machine (8 cores, up
to six sign-off runs at once, 7,334 s, exit 1). The drawn column ended SIGNOFF OPEN with the ``tool:`` item alone, and its planted via stack failed cap_symmetry. The macro ended SIGNOFF FAIL: its spec check was OPEN with model_agreement the only failing row, but its faults check failed, because the planted model fault's ten model reruns, run two at a time, had not finished when the check's 60-minute time-out ended them; the eight that finished raised model_ber to 0.111 to 0.239 at tt, ss and sf (0.077 and 0.080 at ff), and the other two planted faults failed their rows.
After that run the model bench runs its decks in three chains side by side
once the nominal deck is done (the sense decks; the cell decks and the die
deck; the compared columns' offsets), each ngspice run on one thread: a
trial at tt on 2026-12-25 gave the same figures to the last digit in 408 and
454 s of wall time a run, against 629 to 723 s in the CI run, at about the
same CPU time, so that the planted fault's ten reruns, two at a time, fit
inside the faults check's 60 minutes. That change has not been through a CI
run.
In that
run the extracted column stands in every bench that holds it, while
control, wl_driver, wl_gate, row_decoder and the cell and sense block
benches stay on their schematics. The sign-off tool labels every figure of
a bench that still holds schematic blocks "on the schematic", also where its
column is the extracted one.

The plots and the records R1 to R5 are older. Figure 2 is column_puf's
distribution in the clean-clone CI run of c1d96ef on 2026-12-24, whose
column_puf dies are other dies than today's (column_puf's column now heads
its netlist) and whose column had no shield, so Figure 2, Figure 3's
transistor points and record R3 describe those earlier dies. Figure 3's
model points are from the CI run of c1d96ef too, on the model with
schematic blocks. Figure 1 is record R2 (column without the shield, access
at saq). Figure 4 is drawn by ``make layout`` on the present script.
