* ------------------------------------------------------------------------------
* write_driver.spice  inverter-pair bitline write driver
* ------------------------------------------------------------------------------
* d = 1 pulls blb low and leaves bl at its precharged level.

.subckt write_driver d wen bl blb vdd vss

* data inverters, N 1.0 and P 1.5: sink the bitline through the pass device
XMP1 db d  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMN1 db d  vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 dt db vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMN2 dt db vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass pair, 1.0/0.15: only the falling side matters, since both lines start precharged
XMGL  bl  wen dt vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGLB blb wen db vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends write_driver
