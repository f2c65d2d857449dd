* capsym_latch_worse.spice  C(bl) = 11.9 fF, C(blb) = 12 fF,
* C(sense_bl) = 5.2 fF, C(sense_blb) = 5 fF
.subckt column bl blb xsense_sense_bl xsense_sense_blb vss
Cw0 bl vss 9.9f
Cw1 blb vss 10f
Cw2 bl blb 2f
Cw3 xsense_sense_bl vss 5.2f
Cw4 xsense_sense_blb vss 5f
.ends column
