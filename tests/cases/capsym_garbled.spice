* capsym_garbled.spice  one capacitor value is not a number
.subckt column bl blb xsense_sense_bl xsense_sense_blb vss
Cw0 bl vss 1e-14
Cw1 blb vss 1O.0f
Cw2 xsense_sense_bl vss 5f
Cw3 xsense_sense_blb vss 5f
.ends column
