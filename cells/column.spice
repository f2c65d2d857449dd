* ------------------------------------------------------------------------------
* column.spice  one bit column with periphery and output latch
* ------------------------------------------------------------------------------
* Row 0 sits next to the periphery, row 15 at the far end of the bitlines.

.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen sae d q vdd vss

* ---- Array -------------------------------------------------------------------
Xcell0  bl blb wl0  vdd vss bitcell
Xcell1  bl blb wl1  vdd vss bitcell
Xcell2  bl blb wl2  vdd vss bitcell
Xcell3  bl blb wl3  vdd vss bitcell
Xcell4  bl blb wl4  vdd vss bitcell
Xcell5  bl blb wl5  vdd vss bitcell
Xcell6  bl blb wl6  vdd vss bitcell
Xcell7  bl blb wl7  vdd vss bitcell
Xcell8  bl blb wl8  vdd vss bitcell
Xcell9  bl blb wl9  vdd vss bitcell
Xcell10 bl blb wl10 vdd vss bitcell
Xcell11 bl blb wl11 vdd vss bitcell
Xcell12 bl blb wl12 vdd vss bitcell
Xcell13 bl blb wl13 vdd vss bitcell
Xcell14 bl blb wl14 vdd vss bitcell
Xcell15 bl blb wl15 vdd vss bitcell

* ---- Periphery -----------------------------------------------------------------
Xpre   bl blb pchb vdd precharge
Xwrite d wen bl blb vdd vss write_driver
Xsense bl blb sae saq saqb vdd vss sense_amp

* ---- Output latch ---------------------------------------------------------------
* NOR set-reset pair: the sense outputs are both low outside sae, so the
* word stays held from sae until the next read or evaluation.
* set side, NOR of saq and held; devices 0.42/0.15 NMOS, 0.84/0.15 PMOS in series
XMSP1 setm  saq  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSP2 heldb held setm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSN1 heldb saq  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN2 heldb held vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* reset side, NOR of saqb and heldb
XMRP1 resm  saqb  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRP2 held  heldb resm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRN1 held  saqb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRN2 held  heldb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter, N 0.65 and P 1.0: drives a buf_1 input and 5 fF of route
XMQP q heldb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN q heldb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

.ends column
