* sense_offset: sense amplifier input offset by bisection
* ------------------------------------------------------------------------------
* sense_offset.sp  sense amplifier input offset and resolution
* ------------------------------------------------------------------------------

* ---- Parameters ---------------------------------------------------------------
* Read common mode sits 0.1 V under the supply. Set vcm=0.6 for the PUF evaluation level.
.param vcm      = {vdd - 0.1}
.param vdiff_mv = 0
.param rsource  = 10k
.param cbitline = 26f

* ---- Supply -------------------------------------------------------------------
Vdd vdd 0 {vdd}

* ---- Bitlines -----------------------------------------------------------------
* The source resistance stands for the selected cell holding its bitline.
Vbl  bl_source  0 {vcm + 0.5e-3 * vdiff_mv}
Vblb blb_source 0 {vcm - 0.5e-3 * vdiff_mv}
Rbl  bl_source  bl  {rsource}
Rblb blb_source blb {rsource}
Cbl  bl  0 {cbitline}
Cblb blb 0 {cbitline}

* ---- Sense enable -------------------------------------------------------------
Vsae sae_in 0 pwl(0 0 0.5n 0 0.6n {vdd})
Xsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* ---- Device under test --------------------------------------------------------
Xdut bl blb sae q qb vdd 0 sense_amp

* ---- Output latch -------------------------------------------------------------
.subckt nor2 a b y vdd vss
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB y   b mid vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA y   a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMNB y   b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends nor2

Xset   qb data_b data   vdd 0 nor2
Xreset q  data   data_b vdd 0 nor2

* The output latch holds with both inputs low, so it is started cleared.
.ic v(data)=0

.save v(vdd) v(sae) v(q) v(qb)

* ---- Offset search and resolution ---------------------------------------------
.control
set low = -100
set high = 100
repeat 8
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vdiff_mv = $middle
  reset
  tran 10p 5.5n
  let last = length(v(q)) - 1
  if v(q)[last] > v(qb)[last]
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
let offset = ($low + $high) / 2
echo "offset_mv = $&offset"

alterparam vdiff_mv = 50
reset
tran 10p 5.5n
let half = 0.5 * v(vdd)[0]
let split = v(q) - v(qb)
meas tran t_resolve trig v(sae) val=$&half rise=1 targ split val=$&half rise=1
let t_resolve_ps = t_resolve * 1e12
echo "t_resolve_ps = $&t_resolve_ps"
rusage time
rusage all
.endc

.end
