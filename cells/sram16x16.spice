* ------------------------------------------------------------------------------
* sram16x16.spice  top level of the 16x16 macro
* ------------------------------------------------------------------------------

.subckt sram16x16 clk a0 a1 a2 a3 re we eval acc_load acc_rstb
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vss

* ---- Row path ------------------------------------------------------------------
Xdecode a0 a1 a2 a3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss row_decoder
Xcontrol clk re we eval pchb wlen wen sae rdwr vdd vss control

Xrow0  sel0  clk acc_load acc_rstb eval rdwr wlen wl0  vdd vss wl_driver
Xrow1  sel1  clk acc_load acc_rstb eval rdwr wlen wl1  vdd vss wl_driver
Xrow2  sel2  clk acc_load acc_rstb eval rdwr wlen wl2  vdd vss wl_driver
Xrow3  sel3  clk acc_load acc_rstb eval rdwr wlen wl3  vdd vss wl_driver
Xrow4  sel4  clk acc_load acc_rstb eval rdwr wlen wl4  vdd vss wl_driver
Xrow5  sel5  clk acc_load acc_rstb eval rdwr wlen wl5  vdd vss wl_driver
Xrow6  sel6  clk acc_load acc_rstb eval rdwr wlen wl6  vdd vss wl_driver
Xrow7  sel7  clk acc_load acc_rstb eval rdwr wlen wl7  vdd vss wl_driver
Xrow8  sel8  clk acc_load acc_rstb eval rdwr wlen wl8  vdd vss wl_driver
Xrow9  sel9  clk acc_load acc_rstb eval rdwr wlen wl9  vdd vss wl_driver
Xrow10 sel10 clk acc_load acc_rstb eval rdwr wlen wl10 vdd vss wl_driver
Xrow11 sel11 clk acc_load acc_rstb eval rdwr wlen wl11 vdd vss wl_driver
Xrow12 sel12 clk acc_load acc_rstb eval rdwr wlen wl12 vdd vss wl_driver
Xrow13 sel13 clk acc_load acc_rstb eval rdwr wlen wl13 vdd vss wl_driver
Xrow14 sel14 clk acc_load acc_rstb eval rdwr wlen wl14 vdd vss wl_driver
Xrow15 sel15 clk acc_load acc_rstb eval rdwr wlen wl15 vdd vss wl_driver

* ---- Columns -------------------------------------------------------------------
Xcol0  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen sae d0  q0  vdd vss column
Xcol1  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen sae d1  q1  vdd vss column
Xcol2  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen sae d2  q2  vdd vss column
Xcol3  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen sae d3  q3  vdd vss column
Xcol4  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen sae d4  q4  vdd vss column
Xcol5  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen sae d5  q5  vdd vss column
Xcol6  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen sae d6  q6  vdd vss column
Xcol7  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen sae d7  q7  vdd vss column
Xcol8  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen sae d8  q8  vdd vss column
Xcol9  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen sae d9  q9  vdd vss column
Xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen sae d10 q10 vdd vss column
Xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen sae d11 q11 vdd vss column
Xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen sae d12 q12 vdd vss column
Xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen sae d13 q13 vdd vss column
Xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen sae d14 q14 vdd vss column
Xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen sae d15 q15 vdd vss column

.ends sram16x16
