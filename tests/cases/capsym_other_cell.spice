* capsym_other_cell.spice  capacitors, but none in the column
.subckt sense_amp bl blb vss
Cw0 bl vss 1e-14
Cw1 blb vss 1e-14
.ends sense_amp
