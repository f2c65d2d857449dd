==================================
Note: model bench and its run time
==================================

1 Design
========

The model bench (``benches/model.py`` with its decks in ``model_nominal.py``,
``model_sense.py``, ``model_cells.py`` and ``model_dies.py``, in the order of
architecture section 6) runs at every process corner on the two mismatch
samples of the model rows. It simulates blocks in decks of its own, each held
through its conditions in one ngspice session by ``alter`` on sources,
controlled-source gains and ``option temp``, and then runs the real-number
model (``model/column.sv``), whose equations it holds alone, in Icarus. The
five conditions are the reference (1.8 V, 27 C) and the four supply and
temperature corners.

Every block that the model takes its figures from is cut out of the extracted
column of the run (``bitline/extracted.py``, written to
``drawn_blocks.spice`` in the run folder): ``sense_drawn`` holds the sense
amplifier's devices with the wire capacitance of every net it owns (parallel
capacitors merged), ``stage_drawn`` the output latch and inverter,
``read_path<row>`` a row's cell with its read devices and wiring, and
``cell_drawn`` the trip cell of the nominal deck. The decks below hold these
blocks in place of the schematic ones that they held before (section 5).

The following table lists the decks of one run.

==================  ==================================================  ===========  ==================================================
deck                holds                                               conditions   gives
==================  ==================================================  ===========  ==================================================
nominal             control, five row gates, five extracted columns,    all five     t_WL, t_SE of an evaluation and a read,
                    a capacitance column and a drawn cell, no                        V_trip, t_lin, C_eff, G, the PUF common
                    mismatch                                                         mode, the read split and its common mode,
                                                                                     the row-parity split
timing              16 drawn sense amplifiers, eight of them into the   all five     tau_SA, t_0 at the read common mode,
                    drawn output stage and the q load, no mismatch                   sense output to q for a 1 and a 0
noise               one drawn sense amplifier, bitlines biased          all five     sigma_n and the bitline kT/C (estimate)
                    through 100 kohm
offsets             64 drawn sense amplifiers (four model dies)         all five     offsets at the PUF common mode, pushes
cells0 to cells3    each row's drawn read path, 256 cells a model die   all five     512 read currents a die
dies                six extracted compared columns, control, 16 row     two          their read currents, their decisions and
                    gates                                                            BL - BLB at sae, the far row's read access
compared_offsets    the same six columns at the head of the netlist     two          their offsets and pushes, and a check of the die
==================  ==================================================  ===========  ==================================================

The die deck holds the compared columns, each its own die, with control and a
row gate for every row. It runs the reference and the corner's own
condition; at tt, whose own condition is the reference, it runs 1.62 V and
0 C beside it. The cells' read currents are taken while pins hold the
wordlines, bitlines, pchb and sae from the operating point, then the pins are
released and four disjoint four-row challenges are loaded and evaluated with
the normal cycles, followed by a write and read of the far row in each state
(section 4).

The compared columns' offsets come from a deck of their own, because their
latch nodes need a settled start for every step of the search, and each new
transient of the die deck costs a full operating point of the whole deck. The
kit draws mismatch in netlist order, so the compared columns open both decks
with the same lines under the same seed. Every run checks that both decks
hold the same dies: row 0 of each compared column must read the same current
in both within 3%, or the bench fails.

Both offset decks carry a shunt of 1 Tohm on every node (``.option
rshunt``), which gives the latch's floating head and tail an operating point
of their own for each search step. In a trial with a slipped drawn sense
inverter (note on the model access trial) one step of the compared search
failed at its first time point without it; with it, that search at 1.62 V,
0 C gave the same offsets in 90 s against 442 s, and the compared offset
deck of a whole run took 125 to 156 CPU-s against 207 s. A series pair of
controlled sources on the sense enable input, tried for a pulse before the
push, made a search step at sf fail the same way and was left out.

The model's access time is built from block runs only: t_SE of a read from the
nominal deck, the read split I t_SE / C_eff clipped at the split that the
nominal read reaches at sae, and tau_SA and t_0 from the timing deck. The die
deck's read gives the transistors' access and nothing to the model. Both are
taken from the wordline's 50% to the q pin's 50% (section 4), and the same
figures at the amplifier's output saq are printed beside them.

2 Figures
=========

The figures of the present bench, with the push of section 1, come from the
clean-clone CI run of e1e5565 and stand in the README's results: worst BER
0.0148 to 0.0289, hd_frac 0.501 to 0.509, access_error_pct 2.6 to 11.5%,
agreement 0.729 to 0.917 on 45 to 48 judged decisions, and 682 to 829 CPU-s
a run. The figures below come from trial runs of the bench before the push,
``signoff sim signoff/bitline.toml model --corner tt,ss`` (samples 1 and 2,
compared columns extracted, sense and cell blocks on their schematics), four
runs at once on one machine.

=====================  ==========  ==========  ==========  ==========
figure                 tt, 1       tt, 2       ss, 1       ss, 2
=====================  ==========  ==========  ==========  ==========
ber, worst condition   0.0083      0.0064      0.0175      0.0155
hd_frac                0.506       0.510       0.507       0.510
access_error_pct       3.66        9.40        4.72        10.86
agreement              0.787       0.809       0.745       0.756
decisions judged       47          47          47          45
flips_transistor       1           0           1           3
flips_model            0           1           1           1
CPU time of the run    575 s       640 s       577 s       632 s
=====================  ==========  ==========  ==========  ==========

The same command at ff, sf and fs (samples 1 and 2) gave a worst BER of
0.0043 to 0.0113, hd_frac 0.506 to 0.510, access_error_pct 2.6 to 11.5%,
agreement 0.729 to 0.833 on 48 judged decisions, and 543 to 664 CPU-s a run.

At tt, sample 1, the nominal deck gave G = 54 from an injected split of
1.12 mV, t_lin = 0.150 ns, C_eff = 40.9 fF against 15.3 fF of drawn wire on
each bitline, and the timing deck tau_SA = 39.9 ps and t_0 = 275 ps with the
drawn wiring on the amplifier (152 ps without it). sigma_n is 0.66 mV, an
estimate from ``.noise`` in the tracking phase, against a bitline kT/C of
0.74 mV. The offsets deck's read currents differed from the die deck's by
0.036% rms.

The model misses about a fifth of the resolved decisions, and the misses
repeat on the same die at both conditions and at both corners. They follow
the compared column rather than the cells: at tt, sample 1, columns 0, 1
and 3 gave 1 for all four challenges and column 4 gave 0 for three, against
current imbalances of up to 24 uA the other way, which the model turns into
splits of 60 mV or more before regeneration. The columns' own amplifier
offsets (28.5, 20.5 and 7.5 mV, and -16.5 mV for column 4) line up with those
runs of equal bits, so the latch, which hangs on the bitlines until sae with
its tail and head switches off, very likely pushes the contention before sae.
The model applies the offset at sae only, where the split is already hundreds
of millivolts, so it cannot show this. Over the twelve trial runs at the five
corners, 110 of the resolved decisions went against the model, and in 87 of
them the transistors' bit followed the sign of the column's offset, where a
positive offset is one that needs BL above BLB for a 1 at sae. The push
before sae thus has the opposite sign to the amplifier's own bias at sae, and
the transistors' bits correlate with the offset by 0.36, the model's by
-0.07. This is the row's first attempt.

A second attempt looked for a coupling that block runs can give. A copy of
the nominal deck at 1.8 V, 27 C held a schematic column without mismatch
whose sense amplifier had a source of known voltage in series with the gate
of its left latch NMOS (run by hand, outside the bench). A shift of +10 mV,
which the sense block's offset search reads as +7.5 mV, moved the column's
split at sae from -46 to -566 mV, and -10 mV moved it to +410 mV. A latch
NMOS mismatch therefore pushes the contention the same way as its bias at
sae, while across the mismatch dies the bits follow the offset the other way,
so other devices of the amplifier, whose mismatch the static offset sums with
the latch pair's, must set the push before sae. One static offset cannot
carry both.

The third attempt measures the push itself, on each die, in a block run that
holds no challenge. With the wordlines low and sense enable low, the
bitlines are held at VDD and then pulled down together by equal sinks that
carry half the nominal contention current each (2 C_eff (VDD - V_trip) /
t_lin in all) until their mean reaches the PUF common mode. Whatever split
the column makes of that is its own. It is referred to the end of the linear
phase through the contention's regeneration,

  V_push = p(t_SE) exp(-(t_SE - t_lin) / tau_c)
           + (1 / tau_c) * integral from t_lin to t_SE of p(t) exp(-(t - t_lin) / tau_c) dt,

and the model adds it to dV0. The compared columns' pushes come from their
offset deck, on the same dies; the model dies' from their sense block deck,
whose amplifiers now carry the drawn column's wiring and bitlines made up to
C_eff. Run by hand on the compared columns of tt, sample 1, the split at
t_lin was +52, +39, +11, +11, -32 and -18 mV, in the order of the columns'
offsets (28.5, 20.5, 7.5, 7.5, -16.5, -10.5 mV); the same with the precharge
devices off and pins holding the bitlines gave the same within 2%, so the
push is the amplifier's and not the precharge's.

Over the four trial runs of the present bench (tt and sf, samples 1 and 2),
the compared columns' V_push was 2.2 times their offset plus 15 mV
(correlation 0.78, standard deviation 41 mV), while the schematic sense
blocks' V_push had a standard deviation of 16 to 20 mV. A first version of the
attempt took the split at t_lin alone (agreement 0.809 and 0.830 at tt);
referring the whole push through the regeneration gave the figures below
(the first attempt's sf runs are among the figures of section 2, not
listed by sample here).

=============  ==========  ==========  ==========  ==========
agreement      tt, 1       tt, 2       sf, 1       sf, 2
=============  ==========  ==========  ==========  ==========
offset at sae  0.787       0.809       -           -
with V_push    0.872       0.787       0.917       0.792
=============  ==========  ==========  ==========  ==========

The push lifts the agreement of the sample 1 dies, whose columns carry large
pushes of both signs, and leaves sample 2 about where it was: there the
misses are on columns with pushes of 5 to 60 mV that the transistors do not
follow in every challenge. The row stays in the list of open items after
these three attempts, with the figures of the CI run in the README. The
larger offsets and pushes of the drawn columns against the schematic blocks
also mean that the model dies, whose amplifiers are schematic, carry less
of both than the drawn macro would; this is not in the BER figures.

3 Run time
==========

The budget of one run is four of the first cut's column_puf samples (commit
da447c2), measured side by side on one machine (architecture, section 4). Each
attempt below was run by hand at tt, sample 1, in a run folder of a trial
``signoff sim`` run.

1. The first written bench used ``alterparam`` and ``reset`` for every
   condition and bisection step. Its die deck (four extracted columns, control
   and 16 wl_drivers) held fixture resistors switched by ``alter`` and found
   offsets with a coarse and a fine staircase. A trial at tt ran 36
   CPU-minutes without finishing and was stopped.
2. The die deck with eight columns, the read currents from a DC sweep of an
   index source and the offsets from two staircases. Every point of the DC
   sweep fell back to gmin and source stepping, which also loses the cells'
   states, and the sweep was stopped after 3 minutes. The parts timed alone
   gave 58 to 78 s for a 6 to 16 ns staircase and more than 4 minutes for the
   evaluations of one condition, most of it spent in the operating point,
   which gmin stepping could not find with every accumulator and output latch
   free.
3. The present bench. The wl_drivers start in reset, the operating point is
   started from node sets, the stimulus is scaled by linear controlled
   sources (a B-source in their place sent every operating point through
   source stepping), the read currents come from pins inside the evaluation
   transient, and the offsets come from a deck of their own. The die deck at
   tt took 387 s for its two conditions.
4. The nominal, timing and noise decks, which have no mismatch, run once for
   the two samples of a corner, and the other sample takes their log (note on
   simulation time, section 6.3). At tt in a trial ``signoff sim`` run of
   2026-12-24 every figure equalled that of the clean-clone CI run of c1d96ef,
   and the runs took 482.8 and 653.5 CPU-s against 542.9 and 642.9 there
   (about 70 CPU-s saved a corner; the die deck alone varies by more between
   runs). A run still costs several of the first cut's column_puf samples
   against a budget of 4. This was taken out again, because one run took
   another run's results from a store beside the run folders, and the
   sign-off's benches share no results and keep no cache. Every run now
   simulates its own nominal, timing and noise decks.
5. The nominal and die decks drive each wordline from a row gate with the
   accumulator's level through a kit buffer (section 4). Run side by side with
   the bench of 2f9bd4a, ``signoff sim signoff/bitline.toml model --corner tt
   -j 1`` took 417.4 and 488.6 CPU-s a sample against 482.2 and 661.6 s, and
   the die deck 164.0 and 187.0 s against 228.1 and 323.5 s. The whole
   command took 910 CPU-s against 1,149 s.

6. The model on the drawn column (section 5). Its blocks are cut out of the
   extracted column; merging each net pair's parallel wire capacitors cut
   the amplifier's 331 capacitors to 83. A balance deck (33 to 47 CPU-s)
   and offset searches over +-256 mV in nine steps in place of +-64 mV in
   seven (the note on slips tried as a model fault) were added. Trial runs
   of ``signoff sim signoff/bitline.toml model --corner tt`` on the working
   tree of 2026-12-25, both samples at once beside other runs: 527 and
   548 CPU-s a sample with the first cut of the drawn-block model (seven
   steps, no balance deck, four runs on the machine), and 750 and 785 CPU-s
   with the present bench (six to eight runs on the machine, so the
   seconds are high); the offsets deck took 152 to 160 s and then 257 to
   268 s. The clean-clone CI run gives the figures that count (README,
   section 4).

4 Row gates and access at the q pin
===================================

The nominal and die decks hold no accumulator flip-flop. Each wordline is
driven by a row gate (``cells/wl_gate.spice``), whose accumulator input comes
from a kit buf_1 fed by a PWL at the accumulator's level. The level is set at
the rising edge of the row's load cycle and cleared 1 ns into the next
challenge's load cycle, where acc_rstb clears the macro's accumulators, so it
never changes in a cycle that evaluates. clk then reaches no row and carries
the load of all 16 rows (16/15 of the 51 fF that stands for 15 rows), while
eval, wlen and rdwr carry the share of the rows that the deck leaves out.
acc_load and acc_rstb are not driven. The compared columns still head the die
deck's netlist, so they are the same dies as before.

The access time is taken from the wordline's 50% to the 50% of q, the column's
output pin, which carries a kit buf_1 input and 5 fF. The output latch holds
the previous word, so the die deck writes and reads a 0 in the far row before
it writes and reads a 1 (q rises) and then a 0 (q falls). The bench fails
unless each timed read overturns q in every compared column. The model adds
the delay from the sense output to q to its access at saq, one figure for a
rising and one for a falling q. Both come from the timing deck, in which eight
of the sixteen amplifiers drive the column's output latch and inverter (the
devices of ``cells/column.spice`` with the drawn column's wire capacitance on
every inner net and on q) into the pin's load, each latch started from the
word that its read overturns. A falling q passes one more NOR of the latch.

The table below compares the two runs of section 3, item 5, at tt (samples 1
and 2, compared columns extracted, sense and cell blocks on their schematics).

==============================  ===============  ===============
figure                          2f9bd4a          row gates, q
==============================  ===============  ===============
ber, worst condition            0.0184, 0.0226   0.0211, 0.0269
hd_frac                         0.506, 0.503     0.506, 0.503
agreement                       0.872, 0.787     0.886, 0.778
decisions judged                47, 47           44, 45
flips_transistor                1, 0             1, 0
flips_model                     0, 0             0, 0
access_transistor_ns (q)        -                1.828, 1.893
access_model_ns (q)             -                1.730, 1.731
access_error_pct (q)            -                5.34, 9.95
access_transistor_saq_ns        1.441, 1.532     1.449, 1.542
access_model_saq_ns             1.389, 1.389     1.390, 1.390
access_error_pct_saq            3.66, 9.40       4.14, 9.89
t_q_one_ps, t_q_zero_ps         -                203, 341
G at 1.8 V, 27 C                54.0             55.2
==============================  ===============  ===============

The compared columns' offsets and pushes are unchanged within one step of
the search, but several of their transistor decisions are not. The row gates
draw other mismatch than the wl_drivers did, and the split at sae of a
four-row contention depends on the gates' own devices. A copy of the new die
deck of sample 1 with the 16 rows of the periphery in reverse order, which
changes only the gates' draws, moved the split at sae by up to 850 mV (at
1.8 V, 27 C, challenge 1 went from 62 to 911 mV in column 0, and challenge 3
from 142 to -708 mV in column 4). The nominal deck's gain G and injected split
move by a few percent with the clk edge alone (10 fF more on clk in the deck
of 2f9bd4a moved the injected split at 1.98 V, 0 C from 0.69 to 1.05 mV), and
halving the step limits of the new nominal deck moved G by up to 7%. The
changes of the BER and of the agreement are of the size that these two effects
give.

5 The model of the drawn column
===============================

The model's blocks were schematic while the compared transistors were the
drawn column (design review, R20). Every block is now cut out of the run's
own extracted column by ``bitline/extracted.py``: the devices of the block
with every wire capacitor of the nets it owns, the nets it shares with the
rest of the column made ports, and parallel capacitors merged. The sense
amplifier (``sense_drawn``, ports bl, blb, sae, saq, saqb) and the output
stage (``stage_drawn``) replace the schematic amplifier and the copied
output latch in the timing, noise and offsets decks, each row's cell with
its read devices and wiring (``read_path<row>``) replaces the schematic cell
in the cell decks, and the nominal deck's trip cell is the drawn one. The
amplifier no longer carries the lumped wire and bitline capacitances that
the schematic one was given. The output load of the amplifier in the
offsets and timing decks is still the schematic column's latch input
devices.

The row parity of the drawn column enters dV0 as V_parity (E1 - E0). The
nominal deck holds two more mismatch-free extracted columns on the gain
challenge's rows (4, 5, 10 and 11): one with both 1s on the even rows and
one with both on the odd rows, beside the column with one of each. The
model bench prints the three splits at sae (``parity_split_even_mv``,
``parity_split_mixed_mv``, ``parity_split_odd_mv``) and V_parity, the
difference of the two outer ones referred to t_lin by the gain. In the trial
runs at tt the three splits were 2.183, 2.289 and 2.183 mV, so V_parity is
0 to the printed digits: on these rows, with every cell at the mid-level
trip point at sae, the mirrored rows split the column alike. The classes
with one, three or four active even rows are not measured (list of open
items).

The timing deck splits its bitlines about the mismatch-free drawn
amplifier's own balance point, found first by a balance deck (note on the
timing deck and the drawn amplifier's own offset); at tt the point is
1 mV (``v_balance_mv``).

The die deck also reads each compared decision's split 0.1 ns before and
after sae on the same waveform, and the bench prints the share of resolved
decisions whose split changes sign there (``sae_shift_share_*``). In the
trial runs at tt it was 0 of 24 resolved decisions at 1.8 V, 27 C and 0 of
19 and 21 at 1.62 V, 0 C. This is not a rerun with sae moved (design
review, R23, in the list of open items).

Trial runs on the working tree of 2026-12-25 (``signoff sim
signoff/bitline.toml model --corner C``, both samples) gave the figures
below. The ss, ff and sf runs still searched offsets over +-64 mV in seven
steps, and the ff and sf runs also had the timing deck without the balance
point; at tt, seven, eight and nine steps gave the same figures.

=====================  ==============  ==============  ==============  ==============
figure                 tt              ss              ff              sf
=====================  ==============  ==============  ==============  ==============
ber, worst condition   0.0239, 0.0216  0.0241, 0.0236  0.0145, 0.0144  0.0228, 0.0202
access_error_pct (q)   3.91, 4.65      4.37, 5.14      3.45, 3.83      4.35, 5.01
hamming_between        0.486, 0.502    0.487, 0.502    0.486, 0.501    0.485, 0.500
agreement              0.977, 0.778    0.886, 0.800    0.854, 0.750    0.872, 0.771
=====================  ==============  ==============  ==============  ==============

At tt, sample 1, the timing deck on the drawn amplifier gave tau_SA =
39.2 ps and t_0 = 349 ps (39.9 and 275 ps on the schematic amplifier with
the drawn wiring), the noise deck sigma_n = 0.63 mV (estimate from
``.noise``), and the compared columns' pushes had a standard deviation of
15.4 mV.

The first of the three fresh attempts on model_agreement is this rebuilt
model: at tt it repeats 0.977 and 0.778 of the resolved decisions against
0.886 and 0.778 for the schematic blocks on the same compared dies. The
misses of sample 2 are on column 4, which the transistors decide for 1 in
all four challenges with +879 to +949 mV at sae, while its offset is
-1.5 mV and its push -6.2 mV, and the model gives -900 mV in two of them. A
hand run of that die deck (the run folder's ``dies.sp`` with every wordline
saved, ``.spiceinit`` as in tool note 2.16) found the active rows' wordlines
reaching 50% within 4.1 ps of each other in every challenge, about 3 mV of
split at t_lin, so the row gates' timing does not explain those misses. The
second and third fresh attempts are not made yet.

A second hand run of the same die deck (tt, sample 2, run folder of
``signoff sim signoff/bitline.toml model --corner tt`` on 292249c,
2026-12-25; 1.8 V, 27 C only, every fired cell's two nodes saved) shows
where the decisions are made. The linear phase ends as the model has it:
about 0.16 ns after the wordline the bitlines cross V_trip with splits of
-65 to +107 mV, and the model's dV0 has the same sign as that split in 18
of the 24 decisions. The bitlines then fall on to 0.45 to 0.50 V, and
between 0.2 and 0.35 ns after the wordline every fired cell's high node
falls from 1.8 V to 0.6 to 0.8 V while its low node rises to meet it: the
four cells and the bitline pair become one latch near its balance point,
and the linear phase's split is erased. In 15 of the 24 decisions the split
passes within 5 mV of zero after t_lin, and 8 of the 24 end with the other
sign. Column 4 of that die is an example: in challenges 1 and 3 its split
was -63.6 and -42.3 mV at t_lin, -2.9 and -3.1 mV 0.16 ns later, and +871
and +924 mV at sae, and at sae all four fired cells held 1. The decision
therefore follows the mismatch of the fired cells' own inverters at that
balance point, which dV0 leaves out (design review, R16 and R23), and not
the read currents and amplifier push of the linear phase. Sums of each
fired cell's differential current with the bitlines held at 0.65, 0.55 and
0.45 V through 1 kohm (the die deck's pins, its own cells in their fill
states) repeated 16, 18 and 17 of the 24 transistor decisions, no better
than the model's 18. A third hand run held both bitlines of every
compared column stiffly (1 S pins in place of 1 mS) at 0.65, 0.55, 0.50 and
0.45 V, once from the cells' fill states and once from their inverses, with
each wordline high for 0.25 ns: 90, 87, 81 and 55 of the 90 cells read ended
on the side they started from, so down to the level that the bitlines reach
the cells are still latches, and a trip current per cell is not defined
there. Summed over each challenge's fired cells, the held cells' current
into the pair and the difference of their two nodes (from their fill
states, rows 0 to 14) repeated 13 to 16 of the 24 transistor decisions,
about what a coin gives. A fourth hand run fired each cell alone while both
bitlines' mean was forced along the contention's mean trajectory (from the
second run) and their difference floated: a lone cell split its pair by
620 to 900 mV, so the cells' contributions are far from small and do not
add, and the sums of the lone splits over each challenge's cells, less the
pair's own split without a cell, repeated 11 of the 24. A model that follows the fired cells' trip through that phase needs
their dynamics, not a figure held at one level; it is the next attempt on
model_agreement and is not built yet.
The same run explains why the sae shift figure is 0: sae comes about
0.8 ns after the decision, so moving it by 0.1 ns reads the same side.
