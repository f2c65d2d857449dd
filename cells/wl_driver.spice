* ------------------------------------------------------------------------------
* wl_driver.spice  row accumulator, row gate and wordline driver
* ------------------------------------------------------------------------------

.subckt wl_driver sel clk acc_load acc_rstb eval rdwr wlen wl vdd vss

* ---- Accumulator ----------------------------------------------------------------
* D = Q or (sel and acc_load); the kit flop keeps its own sizes
Xacc clk acc_d acc_rstb vss vss vdd vdd acc sky130_fd_sc_hd__dfrtp_1
* D gate, minimum logic devices
XMNACCB  accb    acc     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPACCB  accb    acc     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLOADA loadb   sel     loadb_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLOADB loadb_s acc_load vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPLOADA loadb   sel     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPLOADB loadb   acc_load vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNACCDA acc_d   accb    acc_d_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNACCDB acc_d_s loadb   vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPACCDA acc_d   accb    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPACCDB acc_d   loadb   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- Row gate -------------------------------------------------------------------
* wl = wlen and (acc when eval, else sel and rdwr)
XMNEVB   evalb   eval    vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPEVB   evalb   eval    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNPUFA  pufb    eval    pufb_s  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNPUFB  pufb_s  acc     vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPPUFA  pufb    eval    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPPUFB  pufb    acc     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNACSA  accessb evalb   accessb_s1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNACSB  accessb_s1 sel     accessb_s2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNACSC  accessb_s2 rdwr    vss     vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPACSA  accessb evalb   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPACSB  accessb sel     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPACSC  accessb rdwr    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNROWA  rowon   pufb    rowon_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNROWB  rowon_s accessb vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPROWA  rowon   pufb    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPROWB  rowon   accessb vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* wlen gate, 1.0 N and 1.0 P: drives the 2/4 output stage
XMNWLBA  wlb     rowon   wlb_s   vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNWLBB  wlb_s   wlen    vss     vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPWLBA  wlb     rowon   vdd     vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPWLBB  wlb     wlen    vdd     vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Driver ---------------------------------------------------------------------
* output, 2.0 N and 4.0 P: about 40 fF of wordline in well under 0.3 ns
XMNWL    wl      wlb     vss     vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPWL    wl      wlb     vdd     vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends wl_driver
