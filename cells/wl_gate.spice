* ------------------------------------------------------------------------------
* wl_gate.spice  row gate and wordline driver stage
* ------------------------------------------------------------------------------
* acc is the row accumulator's output. One-column benches drive it from a kit
* buffer at the accumulator's steady level, and wl_driver from its flip-flop.

.subckt wl_gate sel acc eval rdwr wlen wl vdd vss

* ========================================
* row select
* ========================================
* eval picks Q, otherwise sel and rdwr
XMNEV      evalb       eval        vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPEV      evalb       eval        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNTQA     takeq       eval        takeq_s0    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMNTQB     takeq_s0    acc         vss         vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMPTQA     takeq       eval        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMPTQB     takeq       acc         vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMNTSA     takesel     evalb       takesel_s0  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNTSB     takesel_s0  sel         takesel_s1  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNTSC     takesel_s1  rdwr        vss         vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPTSA     takesel     evalb       vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMPTSB     takesel     sel         vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMPTSC     takesel     rdwr        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMNROWA    row         takeq       row_s0      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNROWB    row_s0      takesel     vss         vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPROWA    row         takeq       vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPROWB    row         takesel     vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ========================================
* wordline driver
* ========================================
* NAND2 1.2/1.2 into a 2.2/4.4 inverter: fanout near 4 each into 40 fF of wl
XMNWLBA    wlb         wlen        wlb_s0      vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMNWLBB    wlb_s0      row         vss         vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMPWLBA    wlb         wlen        vdd         vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMPWLBB    wlb         row         vdd         vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMNWL      wl          wlb         vss         vss  sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
XMPWL      wl          wlb         vdd         vdd  sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.28 as=1.28 pd=9.38 ps=9.38

.ends wl_gate
