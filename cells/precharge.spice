* ------------------------------------------------------------------------------
* precharge.spice  bitline precharge and equalize
* ------------------------------------------------------------------------------

.subckt precharge bl blb pchb vdd

* pull-ups, 1.0/0.15: restore a full-swing 26 fF bitline well inside 5 ns at ss
XMPBL  bl  pchb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPBLB blb pchb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equalizer, 0.84/0.15: removes the residual difference the pull-ups leave
XMPEQ  bl  pchb blb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends precharge
