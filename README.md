# sutra-bitline

sutra-bitline is a 16-word by 16-bit 6T SRAM macro in SKY130 for 1.62 to 1.98 V and 0 to 85 C. Besides
reading and writing, it works as a strong physical unclonable function (PUF) by bitline contention, after
"Bitline PUF: Building Native Challenge-Response PUF Capability into Any SRAM" (Holcomb and Fu, sections 3
and 5). A row accumulator flip-flop in each row marks the rows of a challenge, an evaluation fires all their
wordlines at once, and the mismatch of the cells that fight on each bitline pair decides that column's
response bit. Every analog block is hand-written SPICE on the kit's `sky130_fd_pr__nfet_01v8` and
`pfet_01v8`, and each accumulator is the kit's `sky130_fd_sc_hd__dfrtp_1` taken as transistors.

The column is drawn in Magic (`layout/column.tcl`), and its extracted netlist replaces the schematic column
in every bench. The test-mode sequencer (`rtl/sequencer.sv`) has a self-checking Icarus testbench and reset
test in `tb/` and goes through the ORFS sky130hd flow by `flow/run.sh`. The real-number column model
(`model/`) takes its figures from block runs of its bench (`benches/model.py`, `benches/model_sense.py`),
which runs in sign-off at every corner on the same dies as the transistor decisions it is compared with.
The datasheet is not written yet and stands in `signoff/pending`.

## 1 Block diagram

The address is decoded into 16 row selects, and each row's wl_driver holds the accumulator and the row
gate. The control block makes every access a self-timed pulse from the rising edge of clk.

```
      clk re we eval acc_load acc_rstb                    d[15:0]
          |                                                  |
a[3:0] -> row_decoder -> sel[15:0] -> 16 x wl_driver -> wl[15:0] -> 16 x column -> q[15:0]
                                      (accumulator,             (16 bitcells, precharge,
                                       row gate, driver)         write driver, sense amplifier,
          |                                                      output latch)
       control -> pchb, wlen, wen, sae, rdwr --------------------------^
```

The blocks are one subcircuit a file in `cells/`.

| block | file | contents |
|---|---|---|
| bitcell | `cells/bitcell.spice` | access 0.55/0.15, pull-down 1.1/0.15, pull-up 0.42/0.3 |
| precharge | `cells/precharge.spice` | two PMOS to vdd and one equalizing PMOS |
| write_driver | `cells/write_driver.spice` | inverter pair on d, passed to BL and BLB while wen |
| sense_amp | `cells/sense_amp.spice` | latch with PMOS and NMOS isolation, outputs gated by sae, output stacks cleared before sae |
| column | `cells/column.spice` | 16 cells, periphery, NOR output latch; drawn in `layout/column.tcl` |
| row_decoder | `cells/row_decoder.spice` | two 2-to-4 predecoders, NAND2 and inverter per row |
| wl_driver | `cells/wl_driver.spice` | dfrtp_1 accumulator clocked only with acc_load, D gate, row gate, wordline driver |
| control | `cells/control.spice` | mode decode, delay chain, pchb, wlen, wen and sae pulses |
| sram16x16 | `cells/sram16x16.spice` | top level |

## 2 Operation

A cycle is 20 ns at 50 MHz, and the inputs change on the falling edge of clk. In each mode the access
starts on the rising edge. A read (re) or an evaluation (eval) raises the wordlines, fires sae 0.93 to 1.11 ns later at tt (column_puf in the clean-clone CI run of section 3, extracted column) and lowers the wordlines with it; a write (we) holds the wordline and the write drivers to the
end of the pulse. The pulse ends 4.9 ns after the rising edge at ss (`make row_path CORNER=ss`, schematic),
and precharge restarts at its end. The sense result is held in the column's output latch until the next read or evaluation.

The accumulators are cleared by acc_rstb and set on a rising edge where their row is selected with
acc_load. Their clock is gated by acc_load, so they are clocked only in load cycles. A write with acc_load both writes a row and marks it. During eval every marked row's wordline
fires.

The modes re, we and eval are meant to be used one at a time. Where two are high in one cycle the macro
gives eval priority over we and we priority over re: re with we writes, eval with we evaluates and writes
nothing. The array_puf bench shows both cases on an inactive row.

Each row of a challenge takes a value c of 0 to 3. The high bit turns the row's wordline off at evaluation
and the low bit is the row's fill value. In serial form the off bit comes first, then the fill bit, row 0
first (`bitline/challenges.py`).

## 3 Results

The table below gives every row of the specification with its worst figure, from one run of `.ci/run` on a
clean clone of commit 86c84aa on 2026-12-23 (`signoff run signoff/bitline.toml`; the CI run took 2,920 s and
exited 0), which ended SIGNOFF OPEN, with every failing row in the list of open items. The column in every
bench is the extracted layout, while control, wl_driver, row_decoder and the cell benches stay on their
schematics, so signoff labels the figures of those benches "on the schematic". The cell margins and the
sense offset come from the schematic cells alone.

| row | limit | worst figure | where | bench |
|---|---|---|---|---|
| function_tt | 0 bits | 0 bits | tt | array |
| puf_eval_tt | 0 faults | 0 faults | tt | array_puf |
| puf_eval | 0 faults | 0 faults | every corner | array_puf |
| checkerboard | 0 bits | 0 bits | every corner | array |
| access_time | at most 5 ns | 2.07 ns | ss, 85 C | column_read |
| read_snm goals (mean - 4 sigma) | at least 50 mV | 230.4 mV | sf | cell_margins, 200 samples a corner |
| write_trip goals (mean - 4 sigma) | at least 200 mV | 378.8 mV | fs | cell_margins, 200 samples a corner |
| puf_differential | at least 0.5125 | 0.75 | ss | column_puf, 20 samples a corner |
| sense_enable_delay | at most 3 ns | 1.78 ns | ss, sample 7 | column_puf, 20 samples a corner |
| read_power | at most 0.4 mW | 0.3965 mW | tt | array |
| sense_offset_sigma (stretch) | at most 10 mV | 6.85 mV | ff | sense_offset, 100 samples a corner |
| sequencer_bench, sequencer_cycles, sequencer_reset | 0, at most 72, 0 | 0 failures, 66 cycles, 0 outputs | | sequencer, CI run of 34d18d7 |
| flow_setup_slack, flow_hold_slack, flow_route_violations | at least 0, 0, at most 0 | 5.403 ns, 0.101 ns, 0 | slow, fast Liberty | sequencer_flow, CI run of 34d18d7 |

The model rows came later, and their figures below come from the clean-clone CI run of commit e1e5565 on
2026-12-24 (the model bench on both mismatch samples of every corner, compared columns extracted, sense and
cell blocks on their schematics), which ended SIGNOFF OPEN with model_agreement in the list of open items.

| row | limit | worst figure | where | bench |
|---|---|---|---|---|
| model_ber | at most 0.1 | 0.0289 (0.0148 to 0.0289) | ss, sample 2, worst condition against 1.8 V 27 C | model, 2 samples a corner |
| model_access | at most 15% | 9.40% | tt, sample 2 (2.6 to 11.5% at the other corners, outside the row's corner) | model, 2 samples at tt |
| hamming_between (stretch) | 0.45 to 0.55 | 0.501 to 0.509 | every corner | model |
| model_agreement (own row) | at least 0.8 | 0.729 (0.729 to 0.917) | fs, sample 2 | model, open item |

The same run judged 45 to 48 decisions a run and counted 0 to 3 flips between the reference and the own
condition on the transistors and 0 to 3 on the model. The planted fault on the schematic sae inverter
failed model_access, and a slip of the drawn sae inverter in a copy moved it to 26 to 30% at tt (note on
the model access trial).

read_power is met with a margin of 0.9%. The drawn column's wiring had raised it from 0.254 mW (schematic
column) to 0.426 mW; narrower, wider-spaced sae lanes and an accumulator clock gated by acc_load brought it
back (note on read power, which also gives an attempt that saved nothing). The cell margins of each corner
are given below, as mean minus four sigma of 200 mismatch samples at 1.62 V from the same run (schematic
cell).

| corner | read SNM | write trip |
|---|---|---|
| tt, 27 C | 297.3 mV | 486.1 mV |
| ss, 0 C | 321.4 mV | 444.6 mV |
| ff, 85 C | 253.7 mV | 537.4 mV |
| sf, 85 C | 230.4 mV | 597.5 mV |
| fs, 0 C | 342.7 mV | 378.8 mV |

In column_puf's evaluations of the same run (80 a corner) the share of 1s is 0.49 at tt, 0.46 at ss, 0.51
at ff, 0.49 at sf and 0.43 at fs. All 80 evaluations at tt and ff, 79 at sf and fs and 60 at ss split the
bitlines by 40 mV or more at sae; of those, two at ss were decided against the sign of BL - BLB, and none
elsewhere. The drawn bitcell is balanced between q and qb (note on the bitcell symmetry): without mismatch
the four evaluations give 2 to 12 mV at sae, where the first drawn cell gave about +255 mV. The planted
slow sense tap (`tests/faults/slow_sense_tap.patch`) gives an access time of 6.38 to 6.62 ns at ss and
fails access_time in the faults check of the same run.

## 4 Drawn column

The column is drawn by `layout/column.tcl` from the kit's device generators: sixteen cells on a mirrored
pitch, then precharge, write driver, sense amplifier and output latch on the same pitch. BL and BLB run as
one mirrored pair on metal2 from the top cell to the sense amplifier's isolation, and both latch pairs are
cross-quads. `make layout` writes `build/layout/column.gds` and refuses it on any Magic DRC error. The
picture below is `doc/column_layout.png`.

![drawn column](doc/column_layout.png)

`signoff run signoff/column.toml` checks DRC with the kit's KLayout deck and Magic's full rules, LVS against
`cells/column.spice`, and the project's own symmetry rows on the extracted netlist. The table gives the
figures of the same CI run (extracted layout).

| row | limit | figure |
|---|---|---|
| access_time_drawn | at most 5 ns | 2.07 ns at ss, 85 C (open, see section 8) |
| cap_symmetry, own row | at most 1% | 0.06% (C(BL) 15.34 fF, C(BLB) 15.33 fF; sense_bl 8.908 fF, sense_blb 8.913 fF) |
| cap_coupling, own row | at most 1% | 0.54% (latch pair, to head) |
| area | | 450.5 um2 (4.82 um wide) |

The row access_time_drawn is judged by signoff only where every block of its bench is drawn, and the read
bench also holds control and wl_driver, which stay on their schematics. The same figure on the extracted
column gates as access_time in `signoff/bitline.toml`, so the row stands open with a reason that starts
with `tool:`.

The planted via stack on BLB (`tests/faults/blb_via_stack.patch`) gives 6.90% on cap_symmetry and fails it in
the same run.

## 5 Set-up

The project needs ngspice, Magic, netgen, KLayout, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy,
SciPy and pytest, and the sign-off command `signoff`. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

```
python3 -m pip install numpy scipy pytest
make layout test && signoff run signoff/bitline.toml && signoff run signoff/column.toml
```

The second line is the test command that CI runs (`.ci/run`), which also prints the CPU and wall time of
every bench and the list of open items. `make BENCH CORNER=ss` runs one bench at one corner.

## 6 Benches

The benches are plain ngspice decks in `benches/`. The four cycle-driven decks (array, array_puf,
column_read, column_puf) are written by `benches/make_benches.py` and print their cycle table at the top.
Every deck lets the solver's step grow to 2 ns where nothing moves, and a breakpoint source holds it near
12 ps (at most 20 ps) from 0.4 ns to 3.4 ns after the rising clock edge of every evaluation and of every
column_read access. Halving every step limit left each PUF decision with \|BL - BLB\| of 40 mV or more at sae
unchanged (section 7). The table gives the runs of each bench in the sign-off and their CPU time in the clean-clone CI run of
commit e1e5565 on 2026-12-24, where up to six runs shared 8 cores.

| bench | runs | CPU time | slowest run | `minutes` |
|---|---|---|---|---|
| array | 5 corners | 45.9 min | 594 s | 60 |
| array_puf | 5 corners | 53.2 min | 676 s | 60 |
| column_read | 2, plus 2 for the planted fault | 0.1 min | 3 s | 30 |
| cell_margins | 5 corners x 200 samples | 6.9 min | 0.8 s | 30 |
| column_puf | 5 corners x 20 samples | 69.6 min | 59 s | 30 |
| sense_offset | 5 corners x 100 samples | 1.1 min | 0.2 s | 30 |
| model | 5 corners x 2 samples | 125.7 min | 829 s | 60 |
| sequencer | 1 | 0.2 min | 10 s | 30 |
| sequencer_flow | 1 | 3.3 min | 196 s | 30 |
| row_path | none in the sign-off (control and row timing, run by hand) | | | |

The sign-off of `signoff/bitline.toml` took 4,252 s of wall time and 306 CPU-minutes, and the whole CI run
4,268 s, with six runs at once because of memory. That run exited 1 only because the run-time reader
found no CPU time in the column configuration's capsym command, which now prints it.

The one-column benches carry for the 15 columns they leave out the drawn column's wire and the gate
capacitance on sae, pchb, wen and every wordline (sums in `benches/make_benches.py`). With them, wordline
to sae at tt is 1.153 ns in the array and 1.048 to 1.230 ns over column_puf's 20 dies (trial runs of the
note on the side loads, extracted column).

The first cut's decks (commit da447c2) and the new ones were run side by side on one machine at tt. The
ratios are array 0.61 against a budget of 0.5, array_puf 0.37 against 0.33 and column_puf 0.54 against
0.4 (an earlier commit; a second, unevenly loaded run on the present design gave 0.77, 0.47 and 0.73), and
the whole sign-off is about 0.71 of the first cut's against 0.6, so these budgets are missed and stand in
the list of open items. The note on simulation time gives
the runs and the attempts.

The model bench is a command bench that writes and runs its own decks (note on the model bench). One run
took 575 to 640 CPU-s at tt and ss in trial runs before the push decks, while two of the first cut's
column_puf samples ran beside them in 67 and 74 s, so a run cost about 8.6 such samples against a budget of
4; with the push decks its runs took 682 to 829 CPU-s in the CI run above. The budget stands in the list of
open items with its three attempts. Its die deck and the two offset decks take most of it.

## 7 Records outside CI

Longer runs are make targets whose results are kept in `doc/records.rst`: `make convergence` (every step
limit halved), `make crossings` (array and array_puf at ss 1.98 V 0 C and ff 1.62 V 85 C) and
`make puf_conditions` (column_puf's 20 dies at tt over the four supply and temperature corners). Their
commands were run on 2026-12-23 on the design of that day (extracted column), and the step-halving record
again on 2026-12-24 with the present side loads and the sequencer-driven array_puf:

- every step limit halved (2026-12-24): none of 147 judged column_puf decisions (20 dies at tt and at ss)
  and no column_puf bit changed; array_puf's 16 equal columns without mismatch are undecided at ss (0 mV
  at sae) and their word changed there with the step, and the hand run of array_puf with mismatch was not
  repeated on the sequencer-driven deck;
- transistor bit error rate of 20 dies against 1.8 V and 27 C: 0.014 at 1.62 V 0 C, 0.037 at 1.98 V 0 C,
  0.026 at 1.62 V 85 C and 0.025 at 1.98 V 85 C, with 0.138 of the evaluations unresolved at 1.62 V 0 C and
  a share of 1s of 0.46 to 0.51;
- crossings: no bit error and no PUF fault at either; read power 0.477 mW at ss 1.98 V 0 C;
- one challenge after reads of 0s and after reads of 1s: the split at sae moved by less than 0.1 mV.

## 8 Open items

`signoff/pending` lists every row that is not met, every missed budget and every part not built yet. The
design review's findings and the runs that cover them are in `doc/design_review.rst`, and each design
failure met so far has a short note in `doc/`.
