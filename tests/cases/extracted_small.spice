* a small column as Magic writes it: one cell, one amplifier, one output stage
.subckt column wl0 sae q vdd vss
X0 xcell0_q wl0 bl vss sky130_fd_pr__nfet_01v8 ad=0.1595 pd=1.68 as=0.1595 ps=1.68 w=0.55 l=0.15
X1 xcell0_q xcell0_qb vss vss sky130_fd_pr__nfet_01v8 ad=0.319 pd=2.78 as=0.319 ps=2.78 w=1.1 l=0.15
X2 vss xcell0_q xcell0_qb vss sky130_fd_pr__nfet_01v8 ad=0.319 pd=2.78 as=0.319 ps=2.78 w=1.1 l=0.15
X3 blb wl0 xcell0_qb vss sky130_fd_pr__nfet_01v8 ad=0.1595 pd=1.68 as=0.1595 ps=1.68 w=0.55 l=0.15
X4 vdd xcell0_qb xcell0_q vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.3
X5 xcell0_qb xcell0_q vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.3
X6 bl sae xsense_sense_bl vdd sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X7 blb sae xsense_sense_blb vdd sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X8 saq xsense_sense_blb vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X9 saqb xsense_sense_bl vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X10 held saq vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X11 heldb saqb vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X12 q heldb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1
+ l=0.15
C0 xsense_sense_bl sae 2.4e-15
C1 xsense_sense_bl wl0 1.0e-16
C2 bl blb 1.0e-16
C3 bl xcell0_q 5.0e-17
C4 saq held 3.0e-17
C5 held q 2.0e-17
C6 xcell0_q xcell0_qb 4.0e-17
C7 xsense_sense_blb 0 2.2e-15
C8 xsense_sense_bl xcell0_q 2.0e-17
C9 bl blb 0.5f
.ends column
