# sutra-bitline

sutra-bitline is a 16-word by 16-bit 6T SRAM macro in SKY130 for 1.62 to 1.98 V and 0 to 85 C. Besides
reading and writing, it works as a strong physical unclonable function (PUF) by bitline contention, after
"Bitline PUF: Building Native Challenge-Response PUF Capability into Any SRAM" (Holcomb and Fu, sections 3
and 5). A row accumulator flip-flop in each row marks the rows of a challenge, an evaluation fires all their
wordlines at once, and the mismatch of the cells that fight on each bitline pair decides that column's
response bit. Every analog block is hand-written SPICE on the kit's `sky130_fd_pr__nfet_01v8` and
`pfet_01v8`, and each accumulator is the kit's `sky130_fd_sc_hd__dfrtp_1` taken as transistors.

This is a first cut on transistors. The column is not drawn yet, and the real-number model, the test-mode
sequencer and the datasheet are not built. Every figure below comes from the schematic.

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
| sense_amp | `cells/sense_amp.spice` | latch with PMOS and NMOS isolation, outputs gated by sae |
| column | `cells/column.spice` | 16 cells, periphery, NOR output latch, estimated bitline load |
| row_decoder | `cells/row_decoder.spice` | two 2-to-4 predecoders, NAND2 and inverter per row |
| wl_driver | `cells/wl_driver.spice` | dfrtp_1 accumulator, D gate, row gate, wordline driver |
| control | `cells/control.spice` | mode decode, delay chain, pchb, wlen, wen and sae pulses |
| sram16x16 | `cells/sram16x16.spice` | top level |

## 2 Operation

A cycle is 20 ns at 50 MHz, and the inputs change on the falling edge of clk. In each mode the access
starts on the rising edge. A read (re) or an evaluation (eval) raises the wordlines, fires sae 0.9 to 1.1 ns
later at tt (column_puf in the sign-off run, schematic) and lowers the wordlines with it; a write (we) holds the wordline and the write drivers to the
end of the pulse. The pulse ends 4.9 ns after the rising edge at ss (`make row_path CORNER=ss`, schematic),
and precharge restarts at its end. The sense result is held in the column's output latch until the next read or evaluation.

The accumulators are cleared by acc_rstb and set on a rising edge where their row is selected with
acc_load. A write with acc_load both writes a row and marks it. During eval every marked row's wordline
fires.

The modes re, we and eval are meant to be used one at a time. Where two are high in one cycle the macro
gives eval priority over we and we priority over re: re with we writes, eval with we evaluates and writes
nothing. The array bench shows both cases on an inactive row.

Each row of a challenge takes a value c of 0 to 3. The high bit turns the row's wordline off at evaluation
and the low bit is the row's fill value. In serial form the off bit comes first, then the fill bit, row 0
first (`bitline/challenges.py`).

## 3 Results

The table below gives every row of the specification, its figure and the bench that made it. All figures
are from the schematic (no layout is extracted yet) in one run of `signoff run signoff/bitline.toml` on
2026-12-22, which ended SIGNOFF OPEN with only the rows of unbuilt parts open. access_time and the PUF rows
are set on the extracted column and stand on the schematic column until it is drawn.

| row | limit | worst figure | where | bench |
|---|---|---|---|---|
| function_tt | 0 bits | 0 bits | tt | array |
| puf_eval_tt | 0 faults | 0 faults | tt | array |
| puf_eval | 0 faults | 0 faults | every corner | array |
| checkerboard | 0 bits | 0 bits | every corner | array |
| access_time | at most 5 ns | 1.86 ns | ss, 85 C | column_read |
| read_snm goals (mean - 4 sigma) | at least 50 mV | 230.4 mV | sf | cell_margins, 200 samples a corner |
| write_trip goals (mean - 4 sigma) | at least 200 mV | 378.8 mV | fs | cell_margins, 200 samples a corner |
| puf_differential | at least 0.5125 | 0.975 | ss | column_puf, 20 samples a corner |
| sense_enable_delay | at most 3 ns | 1.76 ns | ss, sample 16 | column_puf, 20 samples a corner |
| read_power | at most 0.4 mW | 0.254 mW | tt | array |
| sense_offset_sigma (stretch) | at most 10 mV | 6.89 mV | ff | sense_offset, 100 samples a corner |
| model_ber, model_access, hamming_between | | not measured | | the model is not built |
| sequencer_bench, sequencer_cycles, sequencer_reset | | not measured | | the sequencer is not built |
| flow_setup_slack, flow_hold_slack, flow_route_violations | | not measured | | the sequencer's flow is not built |

The cell margins of each corner are given below, as mean minus four sigma of 200 mismatch samples at 1.62 V
from the same run.

| corner | read SNM | write trip |
|---|---|---|
| tt, 27 C | 297.3 mV | 486.1 mV |
| ss, 0 C | 321.4 mV | 444.6 mV |
| ff, 85 C | 253.7 mV | 537.4 mV |
| sf, 85 C | 230.4 mV | 597.5 mV |
| fs, 0 C | 342.7 mV | 378.8 mV |

With the sense tap of the control block planted too slow (`tests/faults/slow_sense_tap.patch`), the
faults check of the same sign-off run gives an access time of 6.29 to 6.70 ns at ss (schematic) and reports
the row as failed. In the array bench of that run the read power is 0.198 to 0.348 mW over the other
corners (ff the highest, schematic), where the specification sets no limit.

## 4 Set-up

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy, SciPy and pytest, and the
sign-off command `signoff`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failing item stands in `signoff/pending`.

```
python3 -m pip install numpy scipy pytest
make test && signoff run signoff/bitline.toml
```

The second line is the test command that CI runs (`.ci/run`). `make` simulates the whole macro at tt and
prints its figures, and `make BENCH CORNER=ss` runs one bench at one corner.

## 5 Benches

The benches are plain ngspice decks in `benches/`. The three cycle-driven decks (array, column_read,
column_puf) are written by `benches/make_benches.py`, which takes their challenges from the project's own
generator with the seed written in the deck. The table gives each bench's runs in the sign-off and the
median wall time of one run in that sign-off, where up to eight runs shared the machine's 8 cores.

| bench | deck | runs | one run | budget |
|---|---|---|---|---|
| array | `benches/array.sp` | 5 corners | 11.8 min (13.9 min at the slowest corner) | 10 min |
| column_read | `benches/column_read.sp` | 2, plus 2 for the planted fault | 5 s | 1 min |
| cell_margins | `benches/cell_margins.sp` | 5 corners x 200 samples | 0.5 s | 1 s |
| column_puf | `benches/column_puf.sp` | 5 corners x 20 samples | 57 s (77 s at most) | 30 s |
| sense_offset | `benches/sense_offset.sp` | 5 corners x 100 samples | 1.3 s | 2 s |
| row_path | `benches/row_path.sp` | none in the sign-off (control and row timing, run by hand) | 110 s | |

The array and column_puf benches are over their budgets. The whole sign-off took 23 minutes on 8 cores.

## 6 Open items

`signoff/pending` lists every row that is not met and every part not built yet. The design review's
findings and their tests are in `doc/design_review.rst`, and each design failure met so far has a short note
in `doc/`.
