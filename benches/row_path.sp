row path: decoder, wordline drivers and control timing
* ------------------------------------------------------------------------------
* row_path.sp  row path and control timing bench
* ------------------------------------------------------------------------------

.param vdd=1.8
Vdd vdd 0 {vdd}

* ========================================
* stimulus
* ========================================
* Rising edges at 10 + 20k ns, inputs change on the falling edges.
* Cycles: reset, read row 5, write row 5 with acc_load, idle, eval, reset, eval.
Vclk       clk_in       0 PWL(0n 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0
+ 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0
+ 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0)
Va0        a0_in        0 PWL(0n 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
Va1        a1_in        0 PWL(0n 0 60n 0 60.1n {vdd})
Va2        a2_in        0 PWL(0n 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
Va3        a3_in        0 PWL(0n 0 60n 0 60.1n {vdd})
Vre        re_in        0 PWL(0n 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
Vwe        we_in        0 PWL(0n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
Veval      eval_in      0 PWL(0n 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd})
Vacc_load  acc_load_in  0 PWL(0n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
Vacc_rstb  acc_rstb_in  0 PWL(0n 0 20n 0 20.1n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd})

* input buffers
XBclk      clk_in      0 0 vdd vdd clk      sky130_fd_sc_hd__buf_2
XBa0       a0_in       0 0 vdd vdd a0       sky130_fd_sc_hd__buf_2
XBa1       a1_in       0 0 vdd vdd a1       sky130_fd_sc_hd__buf_2
XBa2       a2_in       0 0 vdd vdd a2       sky130_fd_sc_hd__buf_2
XBa3       a3_in       0 0 vdd vdd a3       sky130_fd_sc_hd__buf_2
XBre       re_in       0 0 vdd vdd re       sky130_fd_sc_hd__buf_2
XBwe       we_in       0 0 vdd vdd we       sky130_fd_sc_hd__buf_2
XBeval     eval_in     0 0 vdd vdd eval     sky130_fd_sc_hd__buf_2
XBacc_load acc_load_in 0 0 vdd vdd acc_load sky130_fd_sc_hd__buf_2
XBacc_rstb acc_rstb_in 0 0 vdd vdd acc_rstb sky130_fd_sc_hd__buf_2

* ========================================
* row path
* ========================================
XDEC a0 a1 a2 a3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 vdd 0 row_decoder
XCTL clk re we eval pchb wlen wen sae rdwr vdd 0 control

XWL4  sel4  clk acc_load acc_rstb eval rdwr wlen wl4  vdd 0 wl_driver
XWL5  sel5  clk acc_load acc_rstb eval rdwr wlen wl5  vdd 0 wl_driver
XWL10 sel10 clk acc_load acc_rstb eval rdwr wlen wl10 vdd 0 wl_driver

* ========================================
* loads
* ========================================
* Array wordline: 16 columns of two 0.55/0.15 access gates and 0.5 fF of wire.
Cwl4       wl4      0 40f
Cwl5       wl5      0 40f
Cwl10      wl10     0 40f

* Wire on the three driven selects, gate and wire on the thirteen others.
Csel4      sel4     0 5f
Csel5      sel5     0 5f
Csel10     sel10    0 5f
Csel0      sel0     0 10f
Csel1      sel1     0 10f
Csel2      sel2     0 10f
Csel3      sel3     0 10f
Csel6      sel6     0 10f
Csel7      sel7     0 10f
Csel8      sel8     0 10f
Csel9      sel9     0 10f
Csel11     sel11    0 10f
Csel12     sel12    0 10f
Csel13     sel13    0 10f
Csel14     sel14    0 10f
Csel15     sel15    0 10f

* Control outputs into 16 columns.
Cpchb      pchb     0 80f
Csae       sae      0 100f
Cwen       wen      0 40f

* Inputs of the thirteen wl_drivers not instanced, with wire.
Cwlen      wlen     0 50f
Crdwr      rdwr     0 35f
Ceval      eval     0 45f
Cclk       clk      0 30f
Cacc_load  acc_load 0 25f
Cacc_rstb  acc_rstb 0 30f

.save v(vdd) v(clk) v(wl4) v(wl5) v(wl10) v(pchb) v(wlen) v(wen) v(sae)
.tran 10p 140n

.control
run

meas tran vsup find v(vdd) at=1n
let half = 0.5 * vsup
let low = 0.1 * vsup
let high = 0.9 * vsup

* read, cycle 1
meas tran t_wl_sae trig v(wl5) val=$&half rise=1 td=25n targ v(sae) val=$&half rise=1 td=25n
meas tran wl_rise trig v(wl5) val=$&low rise=1 td=25n targ v(wl5) val=$&high rise=1 td=25n
meas tran wl_fall trig v(wl5) val=$&high fall=1 td=25n targ v(wl5) val=$&low fall=1 td=25n
meas tran ck_wl trig v(clk) val=$&half rise=1 td=25n targ v(wl5) val=$&half rise=1 td=25n
meas tran pchb_rise trig v(pchb) val=$&low rise=1 td=25n targ v(pchb) val=$&high rise=1 td=25n
meas tran pchb_fall trig v(pchb) val=$&high fall=1 td=25n targ v(pchb) val=$&low fall=1 td=25n
meas tran sae_rise trig v(sae) val=$&low rise=1 td=25n targ v(sae) val=$&high rise=1 td=25n
meas tran sae_fall trig v(sae) val=$&high fall=1 td=25n targ v(sae) val=$&low fall=1 td=25n
meas tran wlen_rise trig v(wlen) val=$&low rise=1 td=25n targ v(wlen) val=$&high rise=1 td=25n

* write, cycle 2
meas tran pulse_end trig v(clk) val=$&half rise=1 td=45n targ v(pchb) val=$&half fall=1 td=45n
meas tran wen_up when v(wen)=$&half rise=1 td=45n
meas tran wen_down when v(wen)=$&half fall=1 td=45n
meas tran wl_up when v(wl5)=$&half rise=1 td=45n
meas tran wl_down when v(wl5)=$&half fall=1 td=45n
meas tran wl_pchb trig v(wl5) val=$&half fall=1 td=45n targ v(pchb) val=$&half fall=1 td=45n
meas tran wen_rise trig v(wen) val=$&low rise=1 td=45n targ v(wen) val=$&high rise=1 td=45n
let last_rise = wen_up * (wen_up ge wl_up) + wl_up * (wen_up lt wl_up)
let first_fall = wen_down * (wen_down le wl_down) + wl_down * (wen_down gt wl_down)
let t_w = first_fall - last_rise

* evaluation, cycle 4
meas tran t_wl_sae_eval trig v(wl5) val=$&half rise=1 td=85n targ v(sae) val=$&half rise=1 td=85n

* wordline states
compose expect5 values 0 1 1 0 1 0 0
let row_errors = 0
let k = 0
while k < 7
  let start = 20e-9 * k + 9e-9
  let stop = start + 11e-9
  meas tran peak4 max v(wl4) from=$&start to=$&stop
  meas tran peak5 max v(wl5) from=$&start to=$&stop
  meas tran peak10 max v(wl10) from=$&start to=$&stop
  let row_errors = row_errors + (peak4 gt half) + (peak10 gt half)
  let row_errors = row_errors + ((peak5 gt half) ne (expect5[k] gt 0.5))
  let k = k + 1
end

* control outputs silent where they must be
compose expect_pchb values 0 1 1 0 1 0 1
compose expect_sae values 0 1 0 0 1 0 1
compose expect_wen values 0 0 1 0 0 0 0
let ctl_errors = 0
let k = 0
while k < 7
  let start = 20e-9 * k + 9e-9
  let stop = start + 11e-9
  meas tran peak_pchb max v(pchb) from=$&start to=$&stop
  meas tran peak_sae max v(sae) from=$&start to=$&stop
  meas tran peak_wen max v(wen) from=$&start to=$&stop
  let ctl_errors = ctl_errors + ((peak_pchb gt half) ne (expect_pchb[k] gt 0.5))
  let ctl_errors = ctl_errors + ((peak_sae gt half) ne (expect_sae[k] gt 0.5))
  let ctl_errors = ctl_errors + ((peak_wen gt half) ne (expect_wen[k] gt 0.5))
  let k = k + 1
end

let t_wl_sae_ns = t_wl_sae * 1e9
let t_wl_sae_eval_ns = t_wl_sae_eval * 1e9
let t_clk_wl_ns = ck_wl * 1e9
let t_pulse_end_ns = pulse_end * 1e9
let t_wl_pchb_ns = wl_pchb * 1e9
let t_w_ns = t_w * 1e9
let t_wl_rise_ns = wl_rise * 1e9
let t_wl_fall_ns = wl_fall * 1e9
let t_pchb_rise_ns = pchb_rise * 1e9
let t_pchb_fall_ns = pchb_fall * 1e9
let t_sae_rise_ns = sae_rise * 1e9
let t_sae_fall_ns = sae_fall * 1e9
let t_wlen_rise_ns = wlen_rise * 1e9
let t_wen_rise_ns = wen_rise * 1e9

echo "t_wl_sae_ns = $&t_wl_sae_ns"
echo "t_wl_sae_eval_ns = $&t_wl_sae_eval_ns"
echo "t_clk_wl_ns = $&t_clk_wl_ns"
echo "t_pulse_end_ns = $&t_pulse_end_ns"
echo "t_wl_pchb_ns = $&t_wl_pchb_ns"
echo "t_w_ns = $&t_w_ns"
echo "t_wl_rise_ns = $&t_wl_rise_ns"
echo "t_wl_fall_ns = $&t_wl_fall_ns"
echo "t_pchb_rise_ns = $&t_pchb_rise_ns"
echo "t_pchb_fall_ns = $&t_pchb_fall_ns"
echo "t_sae_rise_ns = $&t_sae_rise_ns"
echo "t_sae_fall_ns = $&t_sae_fall_ns"
echo "t_wlen_rise_ns = $&t_wlen_rise_ns"
echo "t_wen_rise_ns = $&t_wen_rise_ns"
echo "row_errors = $&row_errors"
echo "ctl_errors = $&ctl_errors"
rusage time
.endc

.end
