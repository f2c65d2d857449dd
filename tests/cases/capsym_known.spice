* capsym_known.spice  known capacitances: C(bl) = 12 fF, C(blb) = 11.9 fF,
* C(sense_bl) = 4.98 fF, C(sense_blb) = 5 fF
.subckt other bl blb vss
Cw0 bl vss 100f
.ends other
.subckt column bl blb xsense_sense_bl xsense_sense_blb vss
Cw0 bl vss 1e-14
Cw1 blb vss 9.9e-15
Cw2 bl blb 2f
Cw3 xsense_sense_bl vss 3.98f
Cw4 xsense_sense_blb vss
+ 4f
Cw5 xsense_sense_bl xsense_sense_blb 1f
Cw6 vss vss 5f
.ends column
