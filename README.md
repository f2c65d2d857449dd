# sutra-bitline

sutra-bitline is a 16-word by 16-bit 6T SRAM macro in SKY130 for 1.62 to 1.98 V and 0 to 85 C. Besides
reading and writing, it works as a strong physical unclonable function (PUF) by bitline contention, after
"Bitline PUF: Building Native Challenge-Response PUF Capability into Any SRAM" (Holcomb and Fu, sections 3
and 5). A row accumulator flip-flop in each row marks the rows of a challenge, an evaluation fires all their
wordlines at once, and the mismatch of the cells that fight on each bitline pair decides that column's
response bit. Every analog block is hand-written SPICE on the kit's `sky130_fd_pr__nfet_01v8` and
`pfet_01v8`, and each accumulator is the kit's `sky130_fd_sc_hd__dfrtp_1` taken as transistors.

The datasheet ("sutra-bitline: 16 x 16 SRAM macro with a bitline PUF", in `doc/`) gives the pins, the
timing with setup and hold, the test-mode sequence, every row's figure at every corner on the extracted and
the schematic column, the PUF figures, the column model and the layout.

## 1 Set-up

The project needs ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys and OpenROAD with the ORFS flow
under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3, and the sign-off command `signoff`. On a
fresh clone these two commands do the rest:

```
python3 -m pip install numpy scipy pytest matplotlib && make
make check
```

The first installs the Python packages and runs the main job: it draws the column (`make layout`, refused
on any Magic DRC error), builds the sequencer co-simulation (`make cosim`) and runs the whole macro at
typical (`signoff sim signoff/bitline.toml array --corner tt`). The second is the test command: it runs the
Python tests and `signoff run` on both configurations (`signoff/bitline.toml`, the macro, and
`signoff/column.toml`, the drawn column), prints the CPU and wall time of every bench and ends with the list
of open items, `signoff/pending`. CI (`.ci/run`) checks the tools, installs the Python packages and runs
`make check`.

Only a sign-off run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`. `make BENCH CORNER=ss` runs one bench at one corner.

## 2 Repository

The project is laid out in the following folders.

| folder | contents |
|---|---|
| `cells` | one SPICE subcircuit a block, and the top level `sram16x16` |
| `benches` | ngspice decks; `make_benches.py` writes the cycle-driven decks; the model bench |
| `model` | real-number SystemVerilog model of the column and the macro |
| `rtl`, `tb` | test-mode sequencer, its self-checking testbench and reset test |
| `flow` | ORFS sky130hd run of the sequencer |
| `layout` | Magic script of the column and its picture |
| `bitline` | Python measurements: challenges, Hamming distance, margins, bit flips, run times, steps taken over pulse edges, plots |
| `tests` | pytest, hand-written cases in `tests/cases`, planted faults in `tests/faults` |
| `doc` | datasheet, records of runs outside CI, design review, one note for each design failure |
| `signoff` | sign-off configurations, the locked limits and the open items |

## 3 Results

The table gives every row of the specification with its worst figure over the corners it is judged at,
from the clean-clone CI run of section 4 (extracted column). Access figures are taken at the q pin. The
datasheet gives every corner, the schematic column beside the extracted one, and the records behind the
PUF and timing figures.

| row | limit | worst figure | where |
|---|---|---|---|
| function_tt, checkerboard | 0 bits | 0 bits | every corner |
| puf_eval_tt, puf_eval | 0 faults | 0 faults | every corner, one challenge of a die without mismatch |
| access_time (wordline to q at the pin) | at most 5 ns | 2.836 ns (2.252 ns at saq) | ss, 1.62 V, 0 C |
| read_snm (mean - 4 sigma, 200 samples) | at least 50 mV | 230.4 mV | sf, schematic cell |
| write_trip (mean - 4 sigma, 200 samples) | at least 200 mV | 378.8 mV | fs, schematic cell |
| puf_differential (share at 40 mV or more) | at least 0.5125 | 0.900 | ss, 20 dies |
| sense_enable_delay | at most 3 ns | 1.915 ns | ss, worst of 20 dies |
| read_power | at most 0.4 mW | 0.3752 mW | tt |
| model_ber | at most 0.10 | 0.0241 | ss model sample 1 |
| model_access (at q) | at most 15% | 5.83% | fs model sample 2 |
| sequencer_bench, sequencer_cycles, sequencer_reset | 0, at most 72, 0 | 0, 66 cycles, 0 | |
| flow_setup_slack, flow_hold_slack, flow_route_violations | at least 0, 0, at most 0 | 5.403 ns, 0.101 ns, 0 | slow and fast Liberty |
| sense_offset_sigma (stretch) | at most 10 mV | 6.85 mV | ff, schematic sense block |
| hamming_between (stretch) | 0.45 to 0.55 | 0.485 to 0.502 | model |
| drawn_offset_puf_sigma, drawn_offset_read_sigma (own stretch rows) | at most 10 mV | 7.95 mV, 7.34 mV | ss and tt, 30 dies of the extracted column |
| model_agreement (own row) | at least 0.8 | 0.729 to 0.977 | fs sample 2 (open item) |
| cap_symmetry, cap_coupling (own rows, drawn column) | at most 1% | 0.166%, 0.667% | extracted column |

The planted slow sense tap, swapped challenge bits and the column's via stack each failed their row in the same run. The shield lane tied to sae raised model_ber to 0.111 to 0.239 at tt, ss and sf in the eight of its ten reruns that finished, but the faults check's 60-minute time-out ended the other two, so that check failed and the macro's sign-off ended SIGNOFF FAIL (section 4).
After that run the model bench runs its decks in three chains side by side once the nominal deck is done (the sense decks; the cell decks and the die deck; the compared columns' offsets), each ngspice run on one thread: a trial at tt on 2026-12-25 gave the same figures to the last digit in 408 and 454 s of wall time a run, against 629 to 723 s in the CI run, at about the same CPU time, so that the planted fault's ten reruns, two at a time, fit inside the faults check's 60 minutes. That change has not been through a CI run. clk 50% to q 50% in the whole-macro
bench is 2.164 ns at tt and 3.360 ns at ss (datasheet, section 5.1).

## 4 Benches and run time

The benches are plain ngspice decks in `benches/`. The four cycle-driven decks (array, array_puf,
column_read, column_puf) and pulse_edges are written by `benches/make_benches.py` and print their cycle
table at the top.
Every deck lets the solver's step grow to 2 ns where nothing moves, and breakpoint sources hold it at 18 ps
or less where a figure is decided: from 0.4 ns to 3.4 ns after the rising clock edge of every evaluation
and column_read access, and in array and array_puf over every edge that ends a write or a read (wen fall,
wordline fall, sae, precharge release and restart), with 100 ps or less through the delay chain before
them. Those edges move with the corner, so each array deck carries the windows of all five corners and
keeps the ones of the corner it runs at. A post script (`bitline/steps.py`) reads each array and array_puf
run's own time points and fails the run where any step within 50 ps of an edge is over 20 ps. The records
(sections 1 and 13) rerun the decks with every step limit halved and reltol tightened.

The one-column decks (column_read, column_puf and the model's) drive each wordline from `wl_gate`, the
row gate and driver stage of `wl_driver`, with the row accumulator's steady level through a kit buf_1,
because the flip-flop's output does not move through any access of those decks. The accumulator is
simulated where it acts, in array, array_puf and the sequencer's benches. array_puf holds the macro's
clock low through the 48 cycles in which the sequencer only shifts the challenge in or the response out,
while the sequencer's own clock runs; the macro is not accessed there and nothing is judged.

Access time is taken from wordline 50% to q 50% at the column's output pin, loaded by a kit buf_1 input
and 5 fF, in column_read (row access_time), in the array bench and in the model (row model_access). Each
also prints the figure at the sense amplifier's output saq (`t_access_saq_ns`), and the array prints clk
50% to q 50% (`t_clk_q_ns`) at every corner.

The table gives the runs of each bench in the sign-off with its CPU time, slowest run and wall time in
the clean-clone CI run of commit 1f604d1 on 2026-12-25 on 8 cores with nothing else running (up to six
runs at once), its line of the budget of 180 CPU-minutes (note on simulation time, section 7.5), and one
run at tt of the deck of commit 2f9bd4a and of the present deck, side by side on one machine. CPU time is
the ngspice analysis time of each run, or its elapsed time for the decks that search by bisection
(sense_offset, drawn_offset), or the CPU time that a command bench prints (model, sequencer,
sequencer_flow); the planted
faults' reruns are counted apart.

| bench | runs | CPU time | slowest run | wall | line | tt, 2f9bd4a / now | `minutes` |
|---|---|---|---|---|---|---|---|
| array | 5 corners | 82.2 min | 1,063 s | 1,773 s | 45 min | 566 / 1,072 s | 90 |
| array_puf | 5 corners | 59.6 min | 793 s | 806 s | 30 min | 590 / 802 s (a) | 90 |
| column_read | 2, plus 2 for the planted fault | 0.2 min, fault 0.2 min | 4.8 s | 11 s | 0.5 min | 2.5 / 3.6 s | 30 |
| cell_margins | 5 corners x 200 samples | 6.8 min | 0.7 s | 579 s | 7 min | unchanged | 30 |
| column_puf | 5 corners x 20 samples | 32.2 min | 29 s | 567 s | 35 min | 45.4 / 18.3 s a die (a) | 30 |
| sense_offset | 5 corners x 100 samples | 14.9 min | 2.8 s | 466 s | 1 min | unchanged (b) | 30 |
| drawn_offset | 5 corners x 30 dies | 20.3 min | 16 s | 392 s | 5 min | new | 30 |
| model | 5 corners x 2 samples, plus 10 for the planted fault | 135.7 min, fault at least 108.8 min | 876 s | 1,628 s | 52 min | 1,149 / 910 s (c) | 60 |
| sequencer | 1, plus 1 for the planted fault | 0.1 min | 6.9 s | 7 s | 0.5 min | unchanged | 30 |
| sequencer_flow | 1 | 2.7 min | 163 s | 119 s | 4 min | unchanged | 30 |
| row_path, pin_timing, pulse_edges | none in the sign-off (records) | | | | | | |

(a) With 50 ps sense windows; every deck has 35 ps since. (b) Earlier tables gave sense_offset 0.7 min, its
analysis time alone; its bisection's elapsed time is counted since. (c) Both samples of tt at once, whole
command, on the model with schematic blocks; a run of the model on the drawn column took 629 to 876 CPU-s in
the CI run.

The decks of the sign-off took at least 464 CPU-minutes, faults included, against the budget of 180, and
the whole CI run 122 minutes against 45; it exited 1 with the drawn column SIGNOFF OPEN and the macro SIGNOFF FAIL (its planted model fault's reruns ran past the faults check's 60-minute time-out).
The step windows that every write and read edge of the whole-macro benches needs doubled array's run,
the rows without flip-flops made column_puf 2.5 times faster, and the model bench on the drawn column
with its planted fault is about five times its line, so the budget stands in the list of open items.
The clean-clone CI run of 2f9bd4a took about 300 CPU-minutes and 4,292 s on this machine. Its two-core
run was not repeated.

The one-column benches carry for the 15 columns they leave out the drawn column's wire and the gate
capacitance on sae, pchb, wen and every wordline (sums in `benches/make_benches.py`, note on the side loads).

## 5 Records and plots

Longer runs outside CI are make targets whose results are kept in the records of the design (`doc/`):
`make convergence` (column_puf with every step limit halved), `make array_convergence` (array and
array_puf at the five corners with every step limit halved and reltol tightened, and the steps taken over
every edge compared), `make pulse_edges` (the write and read edges from which the array decks' step
windows are placed), `make crossings` (the whole macro at ss 1.98 V 0 C and ff
1.62 V 85 C), `make puf_conditions` (column_puf's 20 dies at tt over the four supply and temperature
corners), `make schematic` (the benches that hold the column, with the schematic column), `make
access_temperature` (access time at ss over 0 to 85 C) and `make pin_timing CORNER=ss` (setup and hold at
the pins). `make plots SPEC=... LABEL=...` writes the datasheet's PNG plots from a sign-off run's spec folder
and those records.

## 6 Open items

`signoff/pending` lists every row that is not met and every missed budget, each with its reason and its
three recorded attempts. The design review's findings and the runs that cover them are in the design
review (`doc/`), and each design failure met so far has a short note in `doc/`.
