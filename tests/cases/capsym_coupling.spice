* capsym_coupling.spice  mirrored couplings with known differences
* bl: 11.1 fF, blb: 11.3 fF, worst xwrite_dt 0.3 fF against xwrite_db 0.5 fF
* sense_bl: 6.7 fF, sense_blb: 6.6 fF, worst sae 0.6 fF against 0.2 fF
.subckt column bl blb xsense_sense_bl xsense_sense_blb sae vss
Cb0 bl vss 9.6f
Cb1 blb vss 9.7f
Cb2 bl xcell0_q 0.7f
Cb3 blb xcell0_qb 0.7f
Cb4 bl xwrite_dt 0.3f
Cb5 blb xwrite_db 0.5f
Cb6 bl wl0 0.5f
Cb7 blb wl0 0.4f
Cl0 xsense_sense_bl vss 4f
Cl1 xsense_sense_blb vss 4f
Cl2 xsense_sense_bl sae 0.6f
Cl3 xsense_sense_blb sae 0.2f
Cl4 xsense_sense_bl xsense_sae_b 0.2f
Cl5 xsense_sense_blb xsense_sae_b 0.5f
Cl6 xsense_sense_bl xsense_sense_blb 1f
Cl7 xsense_sense_bl saqb 0.9f
Cl8 xsense_sense_blb saq 0.9f
.ends column
