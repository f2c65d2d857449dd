=====================================
sutra-bitline: design review findings
=====================================

1 Findings of the plan review
=============================

The design review of the plan found the eight faults below. The table gives
the fix in the design and the test or run that covers each, with its status.
Each figure names the run that made it and says whether it comes from the
schematic or the extracted column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - #
     - fix in the design
     - test or run
     - status
   * - R1
     - The sense amplifier's isolation is a PMOS with an NMOS beside it on
       each side, driven by sae and its complement, into the latch's own
       nodes (``cells/sense_amp.spice``).
     - column_puf prints the latch-node difference and both levels at sae;
       the array bench counts as a PUF fault any output against the sign of
       BL-BLB where it is 100 mV or more (rows puf_eval_tt, puf_eval).
     - Built and run at every corner in the sign-off run, on one challenge
       of a die without mismatch. At ss, on mismatch dies, a few evaluations
       of 40 mV or more resolved against the sign at sae, because the latch
       nodes kept the contention's early split (datasheet, section 7).
   * - R2
     - Every access is a self-timed pulse from the rising edge of clk
       (``cells/control.spice``), and precharge restarts at its end. In
       ``make row_path CORNER=ss`` (schematic) the pulse ends 4.9 ns after the rising
       edge, 5.1 ns before the falling edge.
     - array bench: the inputs change on the falling edge, row 15 is written
       and row 0 read next, and evaluation follows the last write-and-load
       at once (rows checkerboard, puf_eval). The pin timing bench finds the
       setup and hold of every searched input at each corner.
     - Built and run at every corner in the sign-off run. The setup and hold
       at the pins are in the datasheet (section on setup and hold), from
       the pin timing record.
   * - R3
     - The sequencer launches every macro-side output on the falling edge.
     - array bench driven by the sequencer's RTL; flow slack rows.
     - Built. ``rtl/sequencer.sv`` launches a, d, re, we, eval, acc_load and
       acc_rstb from falling-edge flip-flops, and ``flow/sequencer.sdc``
       constrains them against the falling edge. array_puf takes its PUF case
       from the sequencer's RTL through d_cosim and kit buffers at every
       corner, and checks the response shifted out on tdo against q.
   * - R4
     - The model has a linear phase down to the cells' trip point and a
       regenerative phase, clipped to the swing.
     - model bench agreement with the transistor decisions of its own die
       deck; row model_access.
     - Built (``model/column.sv``). The linear phase ends at t_lin, the
       regenerative gain G is measured on the nominal column, dV is clipped to
       VDD/2 and the read split to the nominal read's split at sae. See R15 to
       R17 for the figures.
   * - R5
     - Corner sf (fast NMOS, slow PMOS) runs hot for read stability and fs
       runs cold for write margin.
     - cell_margins and array at all five corners; crossing runs at sf 0 C
       and fs 85 C outside CI.
     - Corner runs in the sign-off run. The crossing runs were made with
       ``signoff sim signoff/bitline.toml cell_margins --corner sf --at
       temp=0`` and ``--corner fs --at temp=85`` (schematic, 200 samples).
       Mean minus four sigma: read SNM 255.5 mV at sf 0 C against 230.4 mV
       at sf 85 C, write trip 383.6 mV at fs 85 C against 378.8 mV at fs
       0 C, so the locked temperatures are the worse ones.
   * - R6
     - Pull-down 1.1/0.15 against access 0.55/0.15, a ratio of 2, with no
       minimum-area device in the read path (``cells/bitcell.spice``).
     - read_snm goals at every corner, 200 samples.
     - Run at every corner in the sign-off run.
   * - R7
     - Per-run budgets; the decks use KLU, and each planted fault aims at a
       row with few runs (access_time, and cap_symmetry of the drawn column).
     - ``.ci/run`` prints the CPU and wall time of every bench.
     - See R9.
   * - R8
     - column_read and column_puf run on the extracted column once it has
       its layout key, and their figures are labelled so. The schematic
       figures stay available from ``signoff sim --schematic``.
     - ``signoff/column.toml`` with its locked limits; the column's layout key
       in ``signoff/bitline.toml``.
     - Built. signoff labels every figure of a bench that still holds
       schematic blocks (control, wl_driver) "on the schematic", while the
       column in it is the extracted one. The datasheet gives both, the
       schematic figures from ``make schematic`` (records, section 8).

2 Cases from the second review
==============================

Both cases below hold for the plan and were taken into the design.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - #
     - case
     - handling
   * - 1
     - A cell holding 0 discharges BL through its left access and pull-down
       devices, and a cell holding 1 discharges BLB through the right pair,
       whose mismatch is independent. A model with one read current per cell
       would make the response to a challenge and to its complement exact
       inverses, which the transistors do not.
     - The model must take two read currents per cell and stored value (512
       per die) and select them by the row's data, and its bench must fail
       below a set agreement with the column_puf decisions. ``model/column.sv``
       holds I0 and I1 for each of its 16 cells and selects them by the stored
       bit; the bench is written but not yet run in sign-off, so the model rows
       stand in the list of open items.
   * - 2
     - The order of the two challenge bits of a row was not defined, so a
       tester and the sequencer could read the values 1 and 2 the other way
       round and turn an unbiased challenge into two 0s against twelve 1s.
     - The wordline-off bit (the high bit of c) is shifted in first, then the
       fill bit, row 0 first. ``bitline/challenges.py`` (``to_bits`` and
       ``from_bits``) uses this order and its test checks it bit by bit. The
       sequencer shifts the bits in in this order, its testbench checks every
       row's fill word and the accumulators against the challenge, and a
       planted swap of the two bits (``tests/faults/sequencer_bit_order.patch``)
       fails it. The datasheet gives the order in its section on the
       challenge and response bit order.

3 Findings of the review of the remaining plan
==============================================

The remaining plan and the first cut were reviewed once more, and the first
cut was run on a clean clone. The six findings below were taken into the
design. The records of runs outside CI are in the records document, each
with its run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - #
     - fix in the design
     - test or run
     - status
   * - R9
     - The array bench is split into array (checkerboard, power) and
       array_puf (challenge, inactive rows, modes). The decks take large
       steps where nothing moves, column_puf needs fewer cycles and holds a
       wl_driver only for the rows that fire.
     - ``.ci/run`` prints each bench's CPU and wall time; the note on
       simulation time gives the ratios to the first cut, measured side by
       side.
     - Built. The ratios are array 0.61, array_puf 0.37 and column_puf 0.54,
       against budgets of 0.5, 0.33 and 0.4, so the three budgets stand in
       the list of open items. The whole sign-off of the clean-clone CI run of 2026-12-23 took 243 CPU-minutes, about 0.71 of the first cut against 0.6.
   * - R10
     - Unresolved columns reach the model with their small difference, and the
       model decides them on dV - V_os + v_n like any other.
     - The model bench prints its unresolved share beside the transistors'.
     - Built and run in sign-off. Trial runs at tt and ss (samples 1 and 2):
       of the compared decisions, the transistors left none at the reference
       and 4.2 to 12.5% at 1.62 V, 0 C under 40 mV at sae, the model 0 to 4.2%
       and 4.2 to 37.5% of the same decisions (note on the model bench).
   * - R11
     - The model takes the figures of each die from decks of its own, each
       held through its conditions by ``alter``. The compared columns head the
       die deck and the offsets deck with the same lines, so the kit draws the
       same dies in both, and every run checks that by reading every cell in
       both decks.
     - The model bench, rows model_ber, hamming_between and model_agreement.
     - Built and run in sign-off. The two decks' read currents differ by
       0.036% rms at tt, sample 1 (the bench fails above 0.5%).
   * - R12
     - The second circuit fault aims at a model figure through a block that
       the model bench simulates.
     - [[fault]] ``tests/faults/shield_lane_on_sae.patch`` on the layout
       script, which must fail model_ber (R20 below).
     - Replaced. The first fault, the sae inverter's NMOS drawn at l=1.5 in
       the schematic sense amplifier, failed model_access only because the
       model then took its amplifier from a schematic that the compared drawn
       columns did not share. The model now takes every block from the
       extracted column (R20), so that fault no longer reaches the product
       and was removed.
   * - R13
     - The drawn column holds BL and BLB as one mirrored pair and the latch
       pairs as cross-quads. ``signoff/column.toml`` holds the row
       cap_symmetry on the extracted netlist, and a planted via stack on BLB
       alone (``tests/faults/blb_via_stack.patch``) must fail it.
     - ``signoff run signoff/column.toml``, rows cap_symmetry and
       access_time_drawn; column_puf prints each response.
     - Built. Extracted layout, clean-clone CI run: C(BL) 15.34 fF against
       C(BLB) 15.33 fF, sense_bl 8.908 fF against sense_blb 8.913 fF, the worse
       0.06%. The planted via stack gives 6.90% in the same run and is caught. A second row of the project's own, cap_coupling, holds each latch node's coupling to every net equal to its mirror image (0.54%), after unequal coupling to sae and sae_b had biased the responses. The drawn bitcell coupled its wordline more to q than to qb and carried more capacitance on q, which gave +255 mV at sae in a nominal evaluation; a vdd strip under the wordline and a balance stub on qb made the two nodes equal within 0.001 fF, and nominal evaluations now give 2 to 12 mV (note on the bitcell symmetry).
   * - R14
     - A breakpoint source holds the step near 12 ps (at most 20 ps)
       through every contention window. The floating inner nodes of the sense
       amplifier's output gates, which carried the last decision into the
       next evaluation, are cleared while sae is low.
     - ``make convergence`` (column_puf and array_puf at tt and ss, every
       step limit halved); ``make puf_conditions`` (20 dies at the four
       supply and temperature corners); the note on the PUF history.
     - Built. With every step limit halved, none of 138 judged column_puf
       decisions (20 dies at tt and 20 at ss) and none of 29 judged
       array_puf decisions (one die with mismatch at tt and at ss) changed.
       Against 1.8 V and 27 C the transistors' bit error rate of 20 dies
       was at most 0.037 (3 of 80, 1.98 V, 0 C), with 0.138 of the
       evaluations unresolved at 1.62 V, 0 C. After reads of 0s and of 1s
       the split at sae moved by less than 0.1 mV on the extracted column
       (records outside CI, sections 1, 2 and 4).

4 Findings of the review of the model bench
===========================================

The model, its bench and the one-column benches were reviewed once the
sequencer and the drawn column had landed. The four findings below were taken
into the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - #
     - fix in the design
     - test or run
     - status
   * - R15
     - The model's access is built from block runs only: t_SE of a read from
       the nominal deck, the read split I t_SE / C_eff clipped at the nominal
       read's split at sae, tau_SA and t_0 from the schematic sense amplifier
       at the read common mode with the drawn column's wiring on its nets. The
       die deck's read gives the transistors' access alone.
     - Row model_access on both samples at tt; a trial with a slip in the
       drawn sense path (note on the model access trial).
     - Built. Trial runs at tt and ss: access_error_pct 3.7 to 10.9%
       (transistors 1.44 ns at tt, sample 1, model 1.39 ns). Trial with the
       drawn sae inverter NMOS at L = 1.5 um in a copy: 26.2 and 29.8% at tt,
       so the row fails (note on the model access trial).
   * - R16
     - G from a charge injected while the wordline rises and stopped once the
       common mode has fallen 150 mV, on a nominal column whose challenge holds
       one 0 and one 1 in each of two mirrored row pairs; C_eff from a known
       current on a capacitance column; sigma_n from ``.noise`` with the
       bitlines biased through 100 kohm on their capacitance (kT/C included),
       an estimate.
     - The bench prints G, C_eff, sigma_n, kT/C and, on the compared columns,
       the transistors' and the model's dV at sae.
     - Built. At tt, 1.8 V, 27 C: G = 54, C_eff = 40.9 fF against 15.3 fF of
       drawn wire, sigma_n = 0.66 mV against a bitline kT/C of 0.74 mV. The
       cells' own trip mismatch is not in dV0. dV0 carries each amplifier's
       push, measured on its own die in a balanced contention with no
       challenge (note on the model bench, section 1). Over the ten runs of
       the clean-clone CI run of e1e5565 the compared decisions flipped 9
       times on the transistors and 3 times on the model, so the flips do not
       show that the trip mismatch can be left out; it is not settled.
   * - R17
     - The die deck holds six compared columns and four disjoint four-row
       challenges at the reference and the own condition (1.62 V, 0 C beside
       the reference at tt), so a run judges up to 48 decisions. The bench
       fails below 24 judged decisions and below a share of 0.65, and prints
       flips_transistor and flips_model.
     - Row model_agreement (own, 0.8) at every corner.
     - Built. CI run of e1e5565 with the push in dV0: 45 to 48 decisions
       judged a run, agreement 0.729 to 0.917, so the row stands in the list
       of open items after three recorded attempts.
   * - R18
     - The loads of the 15 columns that a one-column bench leaves out are the
       drawn column's wire plus the gate capacitance on each line, with the
       sums in ``benches/make_benches.py``; the row inputs take the charge of
       15 real wl_drivers.
     - column_read, column_puf and the model rerun with them; the array prints
       t_wl_sae_ns.
     - Built. At tt, wordline to sae: array 1.153 ns, column_read 1.110 ns,
       column_puf 1.048 to 1.230 ns (note on the side loads).

5 Findings of the review of the model in sign-off
=================================================

Once the model, the datasheet and the two-core work had landed, the model,
its bench, the datasheet and the drawn sense path were reviewed again, and a
second measurement took the drawn amplifier apart against the schematic one.
The table gives each finding's fix in the design and the run that covers it.
R23 is built in part.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - #
     - fix in the design
     - test or run
     - status
   * - R19
     - sae kept off the latch-node lanes or shielded by a supply line in the
       drawn column; an own stretch row on the extracted column's sense-path
       offset at every corner.
     - The offset search on the extracted column with floating bitlines at
       the PUF and the read common mode (``benches/drawn_offset.sp``), rows
       drawn_offset_puf_sigma and drawn_offset_read_sigma, 30 dies at every
       corner; cap_symmetry, LVS and DRC in ``signoff run
       signoff/column.toml``.
     - Built. vdd shield lanes run beside both latch-node lanes, sae runs on
       metal3 over sae_b on the centre line, and the isolation devices keep
       their size (note on the sense shield). sae to each latch node fell
       from 2.38 and 2.33 fF to 0.44 and 0.43 fF. In the clean-clone CI
       run that the datasheet names (section 12), drawn_offset on 30 dies
       gave PUF-level and read-level sigmas of 6.75 and 7.34 mV at tt,
       7.95 and 7.32 at ss, 7.36 and 7.20 at ff, 7.61 and 7.33 at sf and
       7.93 and 7.34 at fs (extracted layout), against 12.24 and 8.03 mV at
       tt before the shield (trial run, note on the sense shield). The
       shield also brought sae 29 to 41 ps earlier in a read, and the
       array decks' step windows were moved with it (note on array writes
       at the coarse step, section 4).
   * - R20
     - The model's cells and amplifiers taken from the extracted column, each
       die's own, with the row parity of the drawn column as a term of dV0;
       a planted fault in the drawn product that reaches a model figure.
     - model_ber, model_access, hamming_between and model_agreement on the
       drawn blocks; the planted fault ``tests/faults/shield_lane_on_sae.patch``
       must fail model_ber.
     - Built, except the parity classes named in the list of open items.
       In the CI run that the datasheet names, the model on the drawn
       blocks gave a worst BER of 0.0144 to 0.0241, model_access 3.45 to
       5.83%, hamming_between 0.485 to 0.502 and an agreement of 0.729 to
       0.977 over its ten runs (datasheet, section 8). The planted fault,
       the right shield lane tied to sae, gave model_ber 0.111 to 0.239
       at tt, ss and sf in the eight of its ten reruns that finished; the
       faults check's 60-minute time-out ended the last two, so that check
       failed in the run (note on slips tried as a model fault).
   * - R21
     - array and array_puf hold the step over every edge that ends a write or
       a read (wen fall, wordline fall, sae, precharge release and restart):
       breakpoints every 35 ps from 0.08 ns before to 0.12 ns after each edge
       and every 250 ps through the delay chain before them, placed for the
       corner that each run is given (note on array writes at the coarse
       step). A post script fails any run with a step over 20 ps within
       50 ps of an edge, from the run's own time points.
     - Rows function_tt and checkerboard on the windowed decks at every
       corner; ``make array_convergence`` reruns array and array_puf at all
       five corners with every step limit halved and reltol at 1e-4, and
       compares every word read, decision and step taken (records, section
       13); ``make schematic`` for the schematic column at sf.
     - Built. See the records, section 13, for the halved record and the
       schematic column at sf.
   * - R22
     - column_read and the array measure access from wordline 50% to q 50%
       at the pin, with q loaded by a buf_1 input and 5 fF, and print the
       figure at saq beside it (t_access_saq_ns). The array prints clk 50% to
       q 50% (t_clk_q_ns) at every corner. The model's access is taken to q
       too: the output latch and inverter's delay from the sense block deck,
       the transistors' from the die deck's q.
     - Row access_time at q; the array's t_access_ns and t_clk_q_ns at five
       corners in the datasheet's timing table; row model_access at q.
     - Built and run in the CI run that the datasheet names.
   * - R23
     - The compared decisions also run with sae moved by plus and minus
       0.1 ns, and the share that changes sign printed.
     - Figure on the die deck beside flips_transistor and flips_model.
     - Partly built. The die deck reads every compared decision's split
       0.1 ns before and after sae on the same waveform, and the model bench
       prints the share of resolved decisions whose split changes sign there
       (``sae_shift_share_*``). That is not a run with sae moved, and the
       model does not follow each fired cell's trip; both stay in the list
       of open items. In the CI run that the datasheet names none of the
       21 to 24 resolved decisions of any condition changed sign there. A hand run of the die deck at tt shows
       why: the contention is decided 0.2 to 0.35 ns after the wordline,
       when every fired cell's nodes meet near 0.65 V and the linear phase's
       split is erased, about 0.8 ns before sae; 8 of 24 decisions ended
       with the other sign than at t_lin (note on the model bench, section
       5). So the fired cells' trip is not small, and the model does not
       follow it yet. A measurement made for R24 shows the
       sensitivity to the row drivers' own draws (below).
   * - R24
     - column_read, column_puf and the model's decks drive each wordline
       from the new cell ``wl_gate`` (row gate and driver stage, the last part
       of ``wl_driver``) with the accumulator's level through a kit buf_1,
       so no flip-flop is simulated where its output is a steady level. The
       accumulator stays in the array benches and the sequencer's benches.
       The sign-off is budgeted in CPU-minutes on a quiet 8-core machine
       (note on simulation time, section 7).
     - ``.ci/run`` prints each bench's CPU time; side-by-side runs of each
       changed deck against commit 2f9bd4a at tt.
     - Built. column_puf at tt, 20 dies, side by side: 18.3 CPU-s a die
       against 45.4 s. With the column heading both netlists, so that both
       draw the same column dies, 7 of 79 resolved decisions changed; the old
       deck with its row drivers merely listed in reverse order changed 4 of
       80, and with the row path, control and kit buffers free of mismatch in
       both decks none of 79 changed and wordline to sae moved by 3.4 ps at
       most. The decisions follow the row drivers' own mismatch, not the
       flip-flop (note on simulation time, section 7). The two-core run was
       not repeated.
   * - R28
     - Narrow windows around each pulse end, placed from each run's corner,
       one windowed array run timed at tt before the budget was fixed, and
       the budget kept as a table of CPU-minutes for each bench with its
       fault reruns.
     - ``.ci/run``'s per-bench CPU table beside the budget table in the note
       on simulation time.
     - Built. The first windowed array run at tt took 878 CPU-s and the
       converged one 1,072 s against 566 s beside it for the deck without
       windows (note on array writes at the coarse step). The budget is
       missed and stands in the list of open items.

6 Findings of the review of the XOR mode and the attack report
==============================================================

The XOR mode, the modelling-attack report and the fixes above were reviewed
before they were built. R25 to R27 and R29 belong to the XOR mode and the
attack report, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - #
     - fix in the design
     - status
   * - R25
     - Each row written and loaded as soon as its two bits have arrived
       (k = 1 about 51 cycles), only k = 1 and k = 2 (about 69), and the
       sequencer bench prints the worst count over every k.
     - Not built yet.
   * - R26
     - No k = 4; an own row on the model's XOR bit error rate at every
       corner.
     - Not built yet.
   * - R27
     - The second evaluation shifts the challenge by one row, checked by a
       pytest that enumerates the four-row and eight-row spaces.
     - Not built yet.
   * - R29
     - The attack's transistor check runs in the model bench's die deck.
     - Not built yet.
