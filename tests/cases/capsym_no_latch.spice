* capsym_no_latch.spice  no capacitor on the latch nodes
.subckt column bl blb vss
Cw0 bl vss 1e-14
Cw1 blb vss 1e-14
.ends column
