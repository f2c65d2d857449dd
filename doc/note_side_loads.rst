=====================================================
Note: loads standing for the other columns and rows
=====================================================

1 Design fault
==============

The benches column_read and column_puf hold one column, the control block and
the wl_drivers of the rows they use. What the other 15 columns put on sae,
pchb, wen and each wordline, and what the other rows' wl_drivers put on clk,
eval, acc_load, acc_rstb, wlen and rdwr, is given by a fixed capacitor on each
line. The model's die decks take the same figures, scaled to the columns and
rows they leave out. Those capacitors were estimates made before the column was
drawn. sae carried 90 fF, while the 15 columns put about 320 fF there, so the
one-column benches fired sae earlier than the macro does and gave an optimistic
access_time and sense_enable_delay (design review, finding R18).

2 Cause
=======

The estimates counted part of the gate width on each line and none of the
wiring. The extracted column carries 13.18 fF of wire on sae alone, more than a
column's sae gates. column_puf also loaded the row inputs as if it held one
wl_driver, while it holds one for each of the 12 rows that fire.

3 Fix
=====

Each load is now the extracted column's wire capacitance on the line plus the
gate capacitance of every device gate on it, times 15. The wire is the sum of
every capacitor on the net in the column netlist extracted by Magic (the
netlist of a ``column_read`` run). The gate capacitance per um of width at
l = 0.15 um is Cox L + cgso + cgdo + 2 cf, read from the tt models in
``$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice``, which the
benches load. The following table gives the device figures.

=================  =========  ============  ===========  ============  ===========
device             toxe       Cox           cgso, cgdo   cf            gate
=================  =========  ============  ===========  ============  ===========
nfet_01v8          4.148 nm   8.32 fF/um2   0.245 fF/um  0.0014 fF/um  1.741 fF/um
pfet_01v8          4.23 nm    8.16 fF/um2   0.052 fF/um  0.012 fF/um   1.353 fF/um
pfet_01v8_hvt      4.23 nm    8.16 fF/um2   0.059 fF/um  0.012 fF/um   1.367 fF/um
=================  =========  ============  ===========  ============  ===========

The column's lines then carry the loads below. The gate widths are those of
``cells/*.spice`` and agree with the extracted devices.

=======  =================  ==========  ==========  ==========  ==========
line     gate width, n + p  wire        gate        a column    15 columns
=======  =================  ==========  ==========  ==========  ==========
sae      2.84 + 2.52 um     13.180 fF   8.356 fF    21.536 fF   323 fF
pchb     0 + 2.84 um        1.640 fF    3.844 fF    5.484 fF    82 fF
wen      2.00 + 0 um        1.477 fF    3.483 fF    4.960 fF    74 fF
wl       1.10 + 0 um        1.367 fF    1.915 fF    3.282 fF    49 fF
=======  =================  ==========  ==========  ==========  ==========

The row inputs are counted the same way, with the kit's dfrtp_1 RESET_B gates
on acc_rstb. The wl_driver is not drawn, so its wire is estimated as 1.116 fF a
row, which is the 3.45 um row pitch at 0.323 fF/um. That is the drawn column's
own figure for pchb and wen across its 4.82 um width. The table gives the loads
of 15 rows.

==========  =================  ==========  ==========  ==========  ==========
line        gate width, n + p  gate        wire        a row       15 rows
==========  =================  ==========  ==========  ==========  ==========
clk         0.42 + 0.42 um     1.300 fF    1.116 fF    2.415 fF    36 fF
eval        1.06 + 1.06 um     3.280 fF    1.116 fF    4.396 fF    66 fF
acc_load    1.06 + 0.84 um     2.983 fF    1.116 fF    4.098 fF    62 fF
acc_rstb    0.84 + 0.84 um     2.611 fF    1.116 fF    3.727 fF    56 fF
wlen        1.20 + 1.20 um     3.714 fF    1.116 fF    4.829 fF    72 fF
rdwr        0.84 + 0.64 um     2.329 fF    1.116 fF    3.444 fF    52 fF
==========  =================  ==========  ==========  ==========  ==========

One figure is shared by the six lines, set by wlen because wlen sets the
wordline edge. Gate area overstates the unselected wl_drivers, whose input
stacks form no channel (section 5), so wlen takes the charge that 15 real
drivers draw, 34.1 fF, plus the estimated wire, 15 x 1.116 fF, which gives
51 fF. In ``column_read`` at tt and 27 C, the six figures of
the table, each on its own line, gave the same wordline to sae delay and access
time within 1 ps as 72 fF on every line. A bench with more than one wl_driver
takes the share of the rows it leaves out, so column_puf, with 12 wl_drivers,
puts 13.6 fF on each row input.

4 Results
=========

Every run below is ``signoff sim signoff/bitline.toml BENCH --corner CORNER``
with the extracted column, while control and wl_driver stay on their
schematics. The figures before the fix come from the same command on a copy of
the configuration that points at the decks of commit 9b9bb9a, with the same
samples. The figures after it were taken with 51 fF on the row inputs, except
array's, which has no side load. column_read runs without mismatch at 0 and
85 C, column_puf over 20 mismatch samples at 27 C and array without mismatch
at 27 C. The wordline to sae delay of column_read is sae_one minus wl_one of
the read of 1.

==============================================  =================  =================
figure                                          before             after
==============================================  =================  =================
column_read tt, t_access_ns (0 C, 85 C)         1.294, 1.355 ns    1.427, 1.479 ns
column_read tt, wordline to sae (0 C, 85 C)     1.034, 1.099 ns    1.110, 1.170 ns
column_read ss, t_access_ns (0 C, 85 C)         2.057, 2.065 ns    2.267, 2.249 ns
column_read ss, wordline to sae (0 C, 85 C)     1.661, 1.694 ns    1.766, 1.789 ns
column_puf tt, t_wl_sae_ns, worst (sample 7)    1.106 ns           1.230 ns
column_puf tt, t_wl_sae_ns, least (sample 17)   0.925 ns           1.048 ns
column_puf tt, dv_ok_frac, mean of 20           1.0                1.0
array tt, t_wl_sae_ns (read of row 15)                             1.153 ns
array tt, bit_errors                                               0
array tt, p_read_mw                                                0.3965 mW
==============================================  =================  =================

access_time at ss stays met (2.27 ns against at most 5 ns), as do
sense_enable_delay (1.23 ns against at most 3 ns) and puf_differential
(1.0 against at least 0.5125) at tt. The array bench holds the whole macro
and no side load, so the fix leaves its bit_errors and p_read_mw unchanged, and
p_read_mw equals the 0.3965 mW of the clean-clone CI run. Its new figure
t_wl_sae_ns only measures the read of row 15 in cycle 31. column_read's
wordline to sae delay at tt (1.110 ns) now lies within 43 ps of the array's,
where it was 119 ps short.

With 72 fF on the row inputs, a trial before the measured figure was taken,
two evaluations of column_puf ended below 40 mV at sae (sample 3,
evaluation 3, 9.6 mV, and sample 13, evaluation 1, 3.8 mV, where they had been
51.4 and 67.6 mV), and sample 13's response changed with it. Two responses changed
with a large split in both runs. In sample 18, evaluation 2, BL - BLB at sae
went from -307.7 to +226.5 mV and in sample 19, evaluation 2, from -244.4 to
+346.3 mV. The split at sae still changes sign while the wordline and sae edges
move by about 0.1 ns, so these two decisions depend on the timing of the row
and sense path as well as on the cells.

5 Check against whole columns and rows
======================================

Copies of the ``column_read`` deck at tt and 27 C, without mismatch, held the
other 15 extracted columns or the other 15 wl_drivers (select input low) in
place of the capacitors. The table gives the read of 1.

=========================================================  ===============  ===========
deck                                                       wordline to sae  t_access_ns
=========================================================  ===============  ===========
capacitors of commit 9b9bb9a                               1.055 ns         1.314 ns
capacitors of section 3                                    1.103 ns         1.416 ns
15 columns in place, row capacitors of section 3           1.097 ns         1.431 ns
15 wl_drivers in place, column capacitors of section 3     1.145 ns         1.459 ns
15 columns and 15 wl_drivers in place, no capacitor        1.137 ns         1.472 ns
=========================================================  ===============  ===========

The column capacitors reproduce the 15 columns within 6 ps on the wordline to
sae delay and 15 ps on the access time. The row capacitors do not. An
unselected wl_driver forms no channel under the NMOS of its input stacks, so
its inputs draw less charge than their gate area suggests. Integrated over the
rising edge, the 15 wl_drivers drew 34.1 fF on wlen and 10.8 fF on clk, against
55.7 and 19.5 fF of gate by area. With the 72 fF of gate area on wlen the wordline came late,
and column_read's wordline to sae delay and access time were about 40 ps short
of the deck with the wl_drivers in place, which is why 51 fF is taken. The same integration over the 15
columns gave 352.8 fF on sae (Miller charge through sae_b included), 70.7 fF
on pchb and 36.9 fF on each wordline.
