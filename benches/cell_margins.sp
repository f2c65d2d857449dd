* bitcell read static noise margin and write trip
* ------------------------------------------------------------------------------
* cell_margins.sp  read SNM and write trip of one bitcell
* ------------------------------------------------------------------------------

* ---- Supply ------------------------------------------------------------------
Vdd  vdd  0  {vdd}
Vss  vss  0  0

* ---- Wordline ----------------------------------------------------------------
Vwlin  wl_in  0  PWL(0 {vdd})
Xwlbuf wl_in vss vss vdd vdd wl sky130_fd_sc_hd__buf_2

* ---- Bitlines ----------------------------------------------------------------
* Rbl clamps bl to its source for the read SNM and is raised to a write
* driver's on resistance (500 ohm) before the ramp.
Vbl    bl_drive  0  PWL(0 {vdd} 2n {vdd} 52n 0)
Rbl    bl_drive  bl  1m
Cbl    bl        0   30f
Vblb   blb       0   {vdd}

* ---- Cell under test ---------------------------------------------------------
Xcell bl blb wl vdd vss bitcell

* ---- Storage node forcing ----------------------------------------------------
* The sources reach q and qb by their hierarchical names, so one instance (one
* mismatch draw) gives both halves of the butterfly. Each resistor is switched
* between 1 mohm to force its node and 1 Tohm to release it.
Vforceq   force_q   0  0
Rforceq   force_q   xcell.q   1e12
Vforceqb  force_qb  0  0
Rforceqb  force_qb  xcell.qb  1e12

.ic v(xcell.q)={vdd} v(xcell.qb)=0
.save v(bl) v(xcell.q) v(xcell.qb)

.control
set wr_vecnames
set wr_singlescale
let supply = @vdd[dc]
let step = supply / 500

alter rforceq = 1m
dc vforceq 0 $&supply $&step
wrdata snm_q.txt v(xcell.q) v(xcell.qb)
alter rforceq = 1e12

alter rforceqb = 1m
dc vforceqb 0 $&supply $&step
wrdata snm_qb.txt v(xcell.q) v(xcell.qb)
alter rforceqb = 1e12

alter rbl = 500
tran 20p 54n
wrdata wtrip.txt v(bl) v(xcell.q) v(xcell.qb)
rusage time
.endc

.end
