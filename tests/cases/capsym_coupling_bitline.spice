* capsym_coupling_bitline.spice  the bitline pair has the worse coupling
* bl: 11.3 fF, blb: 12 fF, worst wl3 0.2 fF against 1.0 fF
* sense_bl: 5 fF, sense_blb: 4.95 fF, worst sae_b 0.3 fF against 0.2 fF
.subckt column bl blb xsense_sense_bl xsense_sense_blb vss
Cb0 bl vss 10f
Cb1 blb vss 10.4f
Cb2 bl wl3 0.2f
Cb3 blb wl3 1.0f
Cb4 bl wl4 0.9f
Cb5 blb wl4 0.4f
Cl0 xsense_sense_bl vss 4.5f
Cl1 xsense_sense_blb vss 4.55f
Cl2 xsense_sense_bl xsense_sae_b 0.3f
Cl3 xsense_sense_blb xsense_sae_b 0.2f
Cl4 xsense_sense_bl bl 0.2f
Cl5 xsense_sense_blb blb 0.2f
.ends column
