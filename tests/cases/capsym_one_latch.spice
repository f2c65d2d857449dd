* capsym_one_latch.spice  sense_blb has no capacitor
.subckt column bl blb xsense_sense_bl vss
Cw0 bl vss 1e-14
Cw1 blb vss 1e-14
Cw2 xsense_sense_bl vss 5f
.ends column
