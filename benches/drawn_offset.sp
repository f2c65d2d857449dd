* drawn_offset: sense-path offset of the column with floating bitlines
* ------------------------------------------------------------------------------
* drawn_offset.sp  sense-path offset of the column by bisection
* ------------------------------------------------------------------------------

* ---- Common modes --------------------------------------------------------------
* The PUF level is the bitlines' common mode at sae in the model bench's
* nominal contention on the extracted column (v_cm_v at each corner's own
* supply): 0.7365 V at 1.8 V, 0.6558 V at 1.98 V, and 0.68 V at 1.62 V, the
* mean of ss and fs at 0 C. sf at 1.62 V and 85 C sits 60 mV lower.
.param vcm_puf  = {vdd < 1.7 ? 0.68 : vdd < 1.9 ? 0.7365 : 0.6558}
.param vcm_read = {vdd - 0.1}
.param read     = 0
.param split_mv = 0
.param vcm      = {read > 0.5 ? vcm_read : vcm_puf}

* ---- Supplies -----------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* ---- Column -------------------------------------------------------------------
* Wordlines, wen and d low, precharge off
Xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 sae 0 q vdd 0 column
Xload_q q 0 0 vbench vbench q_out sky130_fd_sc_hd__buf_1
Cload_q q 0 5f

* ---- Sense enable -------------------------------------------------------------
* buf_16 with 70 fF beside the 15 other columns gives sae a 10-90% rise of
* about 0.41 ns at tt, as the control block's sae stage does in column_read.
Vsae_in sae_in 0 pwl(0 0 0.1n 0 0.2n {vdd})
Xsae_pre sae_in 0 0 vdd vdd sae_pre sky130_fd_sc_hd__buf_2
Xsae_drv sae_pre 0 0 vdd vdd sae sky130_fd_sc_hd__buf_16
Cother_sae sae 0 323f
Ctrim_sae  sae 0 70f

* ---- Initial state ------------------------------------------------------------
* Nothing drives the bitlines. They start from these levels, and every cell
* and the output latch start from a defined state, because an operating point
* leaves a free latch at its metastable level.
.ic v(xcol.bl)={vcm + 0.5e-3 * split_mv} v(xcol.blb)={vcm - 0.5e-3 * split_mv}
.ic v(xcol.held)=0 v(xcol.heldb)={vdd}
.ic v(xcol.xcell0.q)=0  v(xcol.xcell0.qb)={vdd}  v(xcol.xcell1.q)={vdd}  v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)=0  v(xcol.xcell2.qb)={vdd}  v(xcol.xcell3.q)={vdd}  v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0  v(xcol.xcell4.qb)={vdd}  v(xcol.xcell5.q)={vdd}  v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)=0  v(xcol.xcell6.qb)={vdd}  v(xcol.xcell7.q)={vdd}  v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0  v(xcol.xcell8.qb)={vdd}  v(xcol.xcell9.q)={vdd}  v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

* ---- Latch spread -------------------------------------------------------------
Bspread spread 0 V = abs(v(xcol.xsense.sense_bl) - v(xcol.xsense.sense_blb))

.save v(xcol.xsense.sense_bl) v(xcol.xsense.sense_blb)

* ---- Offset search ------------------------------------------------------------
* Each step runs until the latch nodes are 0.8 V apart. Near the offset at
* the PUF level and the slow corner the latch regenerates from about 0.6 V
* for several nanoseconds, and saq and saqb both rise before it resolves, so
* neither a fixed window nor the outputs give the decision.
.control
set maxstep = 10p

foreach mode 0 1
  set low = -100
  set high = 100
  repeat 8
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam read = $mode
    alterparam split_mv = $middle
    reset
    delete all
    stop when v(spread) > 0.8
    tran 10p 10n 0 $maxstep
    let last = length(v(xcol.xsense.sense_bl)) - 1
    if v(xcol.xsense.sense_bl)[last] > v(xcol.xsense.sense_blb)[last]
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let offset = ($low + $high) / 2
  * an offset at the edge of the search is no figure, so the run fails
  if abs(offset) > 99
    echo "drawn_offset: offset at the edge of the search in mode $mode"
    quit 1
  end
  if $mode = 0
    echo "offset_puf_mv = $&offset"
  else
    echo "offset_read_mv = $&offset"
  end
end
rusage time
rusage all
.endc

.end
