# ==============================================================================
# column.tcl  drawn bit column: 16 cells and periphery
# ==============================================================================

set out [lindex $argv end]
if {![string match *.gds $out]} { set out ../build/layout/column.gds }

drc off
snap internal

# ---- Units and painting --------------------------------------------------------
# The internal grid is 5 nm, so every coordinate below is a multiple of 0.005 um.
proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
               [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# ---- Contacts and vias ----------------------------------------------------------
proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc line {y {width 0.29}} {
    global half_w
    rect metal1 [expr {-$half_w}] [expr {$y - $width / 2.0}] $half_w [expr {$y + $width / 2.0}]
}

proc stack {x y} {
    mcon $x $y
    via1 $x $y
}

proc ptap {x y} {
    rect psubdiff [expr {$x - 0.205}] [expr {$y - 0.145}] [expr {$x + 0.205}] [expr {$y + 0.145}]
    rect psc      [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali   [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

proc ntap {x y} {
    rect nsubdiff [expr {$x - 0.145}] [expr {$y - 0.205}] [expr {$x + 0.145}] [expr {$y + 0.205}]
    rect nsc      [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali   [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# ---- Devices from the kit's generators ------------------------------------------
# Each size gets one cell. Its gate center is measured after drawing, so that
# an instance can be placed by the center of its channel. Drawing a device
# loads its cell, so every device cell is made before the first layout cell.
array set gate {}

proc device {name kind w l contact} {
    global gate
    if {[info exists gate($name)]} { return }
    set model [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set params [dict merge [sky130::${model}_defaults] [dict create \
        w $w l $l nf 1 m 1 guard 0 \
        topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}] \
        viasrc 0 viadrn 0 viagate 0 full_metal 0]]
    load $name -quiet
    box values 0 0 0 0
    sky130::${model}_draw $params
    box values -4000 -4000 4000 4000
    select clear
    select area [expr {$kind eq "n" ? "nfet" : "pfet"}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set gate($name) [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
}

# Place a device with its channel center at (x, y), orient 0, h, v or 180.
proc place {name x y orient} {
    global gate
    lassign $gate($name) gx gy
    set ox [expr {$orient in {h 180} ? $x + $gx : $x - $gx}]
    set oy [expr {$orient in {v 180} ? $y + $gy : $y - $gy}]
    box values [u $ox] [u $oy] [u $ox] [u $oy]
    getcell $name $orient child 0 0 parent [format %.3fum $ox] [format %.3fum $oy]
}

# ---- Device cells ----------------------------------------------------------------
#       name     type  w     l     gate contact
device bc_acc   n     0.55  0.15  top
device bc_pd    n     1.1   0.15  bottom
device bc_pu    p     0.42  0.3   bottom
device pre_pu   p     1.0   0.15  bottom
device pre_eq   p     0.84  0.15  bottom
device wr_pass  n     1.0   0.15  bottom
device wr_n     n     1.0   0.15  bottom
device wr_p     p     1.5   0.15  top
device iso_p    p     0.42  0.15  bottom
device head     p     1.0   0.15  bottom
device lp_t     p     0.75  0.3   top
device lp_b     p     0.75  0.3   bottom
device ln_t     n     1.5   0.3   top
device ln_b     n     1.5   0.3   bottom
device tail     n     1.0   0.15  top
device iso_n    n     0.42  0.15  bottom
device og_n     n     0.42  0.15  top
device og_r     n     0.42  0.15  top
device og_p     p     0.84  0.15  top
device lat_p    p     0.84  0.15  top
device inv_sp   p     1.68  0.15  top
device out_p    p     1.0   0.15  top
device inv_sn   n     0.84  0.15  bottom
device out_n    n     0.65  0.15  bottom
device lat_n    n     0.42  0.15  top

# ==============================================================================
# Bit cell
# ==============================================================================
# Drawn with its vss rail on y = 0 and mirrored about x = 0, but for the
# cross-coupling tracks. Row k of the array is flipped vertically when k is odd.

set cell_h    3.45
set half_w    2.41

set x_n      -1.905
set x_p      -0.58
set y_pd      1.30
set y_acc     2.60
set y_pu      1.005
set y_gate    0.475
set y_wl      3.15

load bitcell -quiet

foreach side {-1 1} orient {0 h} {
    place bc_acc [expr {$side * $x_n}] $y_acc $orient
    place bc_pd  [expr {$side * $x_n}] $y_pd  $orient
    place bc_pu  [expr {$side * $x_p}] $y_pu  $orient

    # storage node: access source, pull-down drain, pull-up drain
    set x_store [expr {$side * ($x_n + 0.22)}]
    rect locali [expr {$x_store - 0.085}] 0.73 [expr {$x_store + 0.085}] 2.895
    hwire locali 1.0 $x_store [expr {$side * ($x_p - 0.295)}] 0.17
    rect locali [expr {$side * ($x_p - 0.38)}] 0.775 [expr {$side * ($x_p - 0.21)}] 1.52

    # gate pair of the same side
    hwire locali $y_gate [expr {$side * $x_n}] [expr {$side * $x_p}] 0.17

    # bitline contact
    stack [expr {$side * ($x_n - 0.22)}] $y_acc

    # ground contact to the rail
    mcon [expr {$side * ($x_n - 0.22)}] 1.0
    vwire metal1 [expr {$side * ($x_n - 0.22)}] 0.0 1.0
    ptap [expr {$side * 2.05}] 0.0
    mcon [expr {$side * 2.05}] 0.0

    # wordline contact
    mcon [expr {$side * $x_n}] $y_wl

    # ground lane contact
    via1 [expr {$side * 1.325}] 0.0
}

# supply: pull-up sources, well tap and the lane
rect locali -0.37 0.92 0.37 1.965
ntap 0.0 1.8
stack 0.0 1.8

# cross-coupling: qb to the left gates, q to the right gates
mcon -1.3 $y_gate
vwire metal1 -1.3 $y_gate 0.95
hwire metal1 0.95 -1.3 0.875
mcon 0.875 0.95
mcon 1.3 $y_gate
vwire metal1 1.3 $y_gate 1.35
hwire metal1 1.35 1.3 -0.875
mcon -0.875 1.35

# shield: a vdd strip between the cross-coupling tracks and the wordline, so
# that the upper track (q) does not take more of the wordline than qb
hwire metal1 2.6 -1.6 1.6
vwire metal1 0.0 1.8 2.6

# balance stub: qb's track lies below q's and gathers less field, so its rise
# at x = -1.3 goes on to y = 1.48, which brings qb's total to q's (1.80 fF each
# in the extracted cell, within 0.001 fF)
vwire metal1 -1.3 0.95 1.48

# rails, wordline, well and lanes
line 0.0 0.30
line $y_wl 0.23
rect nwell -1.2 -0.2 1.2 [expr {$cell_h + 0.2}]
vwire metal2 -2.125 0.0 $cell_h 0.20
vwire metal2  2.125 0.0 $cell_h 0.20
vwire metal2 -1.325 0.0 $cell_h 0.20
vwire metal2  1.325 0.0 $cell_h 0.20
vwire metal2  0.0   0.0 $cell_h 0.26

# ==============================================================================
# Column
# ==============================================================================
load column -quiet

for {set row 0} {$row < 16} {incr row} {
    if {$row % 2 == 0} {
        set y0 [expr {$row * $cell_h}]
        getcell bitcell child 0 0 parent 0um [format %.3fum $y0]
    } else {
        set y0 [expr {($row + 1) * $cell_h}]
        getcell bitcell v child 0 0 parent 0um [format %.3fum $y0]
    }
}

# ==============================================================================
# Periphery
# ==============================================================================
# Rows of devices below row 0 of the array, drawn mirrored about x = 0 wherever
# a bitline or a latch node runs. Nets run vertically in metal2 lanes at the
# offsets below, one net on each side, and metal1 strips join each terminal to
# its lane.
#
# The latch node lanes must have the same net beside them on both sides, and
# no sense enable may run next to them. vdd takes both lanes inside the latch
# node lanes as a shield, from the write inverters down to the output gates,
# and feeds the head switch and the output stages on the way. sae_b runs on
# the centre line, and sae on metal3 above it. The centre lane carries vdd
# only down to the write inverters.

set lane_bl     2.125   ;# bl and blb, then saqb and saq
set lane_vss    1.725
set lane_ht     1.325   ;# head, then tail, then held and heldb
set lane_sense  0.805   ;# sense_bl and sense_blb, then vdd, then q
set lane_shield 0.43    ;# vdd on both sides, then sae on the left

proc strip {y x1 x2} { hwire metal1 $y $x1 $x2 0.29 }
proc lane {x y1 y2 {width 0.20}} { vwire metal2 $x $y1 $y2 $width }

# Latch pair as a cross-quad, row a and row b of two devices each. Row a's
# gates and row b's inner terminals cross the axis on two tracks each. A hand
# of -1 mirrors the crossing of that row. The two quads take opposite hands
# and each quad gives its two rows opposite hands, so that each latch node
# takes the far gate track in one quad and the outer terminal track in the
# other.
proc quad {y_a y_b gate_a gate_b hand hand_b} {
    global lane_sense lane_ht
    set sense [expr {$hand * $lane_sense}]
    set gate_x [expr {$hand * 1.1}]

    # inner terminals of row a, straight onto their own lanes
    foreach side {-1 1} {
        stack [expr {$side * $lane_sense}] $y_a
    }

    # inner terminals of row b, crossed
    set sign [expr {$y_a > $y_b ? 1 : -1}]
    set y_low  [expr {$y_b - $sign * 0.2}]
    set y_high [expr {$y_b + $sign * 0.28}]
    set cross [expr {$hand_b * $lane_sense}]
    mcon  $cross $y_low
    strip $y_low [expr {-$cross}] $cross
    via1  [expr {-$cross}] $y_low
    mcon  [expr {-$cross}] $y_high
    strip $y_high [expr {-$cross}] $cross
    via1  $cross $y_high

    # gates of row b, onto the lane beside them
    foreach side {-1 1} {
        mcon  [expr {$side * 1.1}] $gate_b
        strip $gate_b [expr {$side * 1.1}] [expr {$side * $lane_sense}]
        via1  [expr {$side * $lane_sense}] $gate_b
    }

    # gates of row a, crossed, one on an extended contact
    mcon  $gate_x $gate_a
    strip $gate_a $gate_x [expr {-$sense}]
    via1  [expr {-$sense}] $gate_a
    set y_far [expr {$gate_a + $sign * 0.46}]
    vwire locali [expr {-$gate_x}] $gate_a $y_far 0.17
    mcon  [expr {-$gate_x}] $y_far
    strip $y_far [expr {-$gate_x}] $sense
    via1  $sense $y_far

    # outer terminals: head or tail
    set y_mid [expr {$y_b + $sign * 0.76}]
    foreach side {-1 1} {
        vwire locali [expr {$side * 1.395}] $y_b $y_a 0.17
        mcon [expr {$side * 1.395}] $y_mid
        via1 [expr {$side * $lane_ht}] $y_mid
    }
}

# ---- Precharge -------------------------------------------------------------------
set y_pre -1.25
place pre_pu -1.2 $y_pre 0
place pre_eq  0.0 $y_pre 0
place pre_pu  1.2 $y_pre 0
foreach side {-1 1} {
    mcon  [expr {$side * 1.42}] [expr {$y_pre - 0.25}]
    mcon  [expr {$side * 0.22}] [expr {$y_pre - 0.25}]
    strip [expr {$y_pre - 0.25}] [expr {$side * $lane_bl}] [expr {$side * 0.22}]
    via1  [expr {$side * $lane_bl}] [expr {$y_pre - 0.25}]
    mcon  [expr {$side * 0.98}] [expr {$y_pre + 0.25}]
}
strip [expr {$y_pre + 0.25}] -0.98 0.98
via1 0.0 [expr {$y_pre + 0.25}]
set y_pchb [expr {$y_pre - 0.82}]
hwire locali $y_pchb -1.2 1.2 0.17
line $y_pchb
foreach x {-0.6 0.6} { mcon $x $y_pchb }
rect nwell [expr {-$half_w}] -2.35 $half_w -0.3
rect nwell -1.2 -0.3 1.2 -0.1

# ---- Write pass gates ------------------------------------------------------------
set y_pass -3.35
place wr_pass -1.2 $y_pass 0
place wr_pass  1.2 $y_pass 0
foreach side {-1 1} {
    mcon  [expr {$side * 1.42}] [expr {$y_pass + 0.4}]
    strip [expr {$y_pass + 0.4}] [expr {$side * $lane_bl}] [expr {$side * 1.42}]
    via1  [expr {$side * $lane_bl}] [expr {$y_pass + 0.4}]
    stack [expr {$side * 0.98}] $y_pass
    ptap  [expr {$side * 2.05}] [expr {$y_pass - 0.2}]
    mcon  [expr {$side * 2.05}] [expr {$y_pass - 0.2}]
    strip [expr {$y_pass - 0.2}] [expr {$side * 2.05}] [expr {$side * $lane_vss}]
    via1  [expr {$side * $lane_vss}] [expr {$y_pass - 0.2}]
}
set y_wen [expr {$y_pass - 0.775}]
hwire locali $y_wen -1.2 1.2 0.17
line $y_wen
mcon 0.0 $y_wen

# ---- Write inverters -------------------------------------------------------------
# dt runs in a lane on the left at x = -0.98, db on the right at x = 0.98

set y_wn [expr {$y_pass - 1.8}]
place wr_n -1.2 $y_wn 0
place wr_n  1.2 $y_wn 0
foreach side {-1 1} {
    stack [expr {$side * 0.98}] [expr {$y_wn - 0.2}]
    mcon  [expr {$side * 1.42}] [expr {$y_wn + 0.3}]
    strip [expr {$y_wn + 0.3}] [expr {$side * 1.42}] [expr {$side * 2.05}]
    ptap  [expr {$side * 2.05}] [expr {$y_wn + 0.3}]
    mcon  [expr {$side * 2.05}] [expr {$y_wn + 0.3}]
    via1  [expr {$side * $lane_vss}] [expr {$y_wn + 0.3}]
}

set y_wp [expr {$y_wn - 2.45}]
place wr_p -1.2 $y_wp 0
place wr_p  1.2 $y_wp 0
foreach side {-1 1} {
    stack [expr {$side * 0.98}] [expr {$y_wp + 0.3}]
    mcon  [expr {$side * 1.42}] [expr {$y_wp - 0.3}]
    # common gate of each inverter
    vwire locali [expr {$side * 1.2}] [expr {$y_wn - 0.775}] [expr {$y_wp + 1.07}] 0.17
}
strip [expr {$y_wp - 0.3}] -1.42 1.42
via1 0.0 [expr {$y_wp - 0.3}]

set y_db [expr {$y_wn - 0.775}]
mcon -1.2 $y_db
strip $y_db -1.2 0.98
via1 0.98 $y_db
set y_d [expr {$y_wn - 1.35}]
mcon 1.2 $y_d
line $y_d
lane -0.98 $y_pass [expr {$y_wp + 0.3}]
lane  0.98 $y_pass [expr {$y_wp + 0.3}]

# ---- Sense amplifier: isolation PMOS ----------------------------------------------
set y_isop [expr {$y_wp - 1.55}]
place iso_p -1.7 $y_isop 0
place iso_p  1.7 $y_isop 0
foreach side {-1 1} {
    mcon  [expr {$side * 1.92}] $y_isop
    strip $y_isop [expr {$side * $lane_bl}] [expr {$side * 1.92}]
    via1  [expr {$side * $lane_bl}] $y_isop
    mcon  [expr {$side * 1.48}] $y_isop
    strip $y_isop [expr {$side * 1.48}] [expr {$side * $lane_sense}]
    via1  [expr {$side * $lane_sense}] $y_isop
    mcon  [expr {$side * 1.7}] [expr {$y_isop - 0.53}]
}
set y_sae [expr {$y_isop - 0.53}]
line $y_sae
via1 0.0 $y_sae
via2 0.0 $y_sae

# ---- Sense amplifier: head switch, two halves -------------------------------------
set y_head [expr {$y_isop - 1.55}]
place head -1.105 $y_head 0
place head  1.105 $y_head 0
foreach side {-1 1} {
    stack [expr {$side * $lane_ht}] [expr {$y_head - 0.25}]
    mcon  [expr {$side * 0.885}] [expr {$y_head + 0.25}]
}
strip [expr {$y_head + 0.25}] -2.05 2.05
foreach side {-1 1} { via1 [expr {$side * $lane_shield}] [expr {$y_head + 0.25}] }
strip [expr {$y_head - 0.25}] [expr {-$lane_ht}] $lane_ht
foreach side {-1 1} {
    ntap [expr {$side * 2.05}] [expr {$y_head + 0.25}]
    mcon [expr {$side * 2.05}] [expr {$y_head + 0.25}]
}
set y_saeb_h [expr {$y_head - 0.82}]
hwire locali $y_saeb_h -1.105 1.105 0.17
stack 0.0 $y_saeb_h

# ---- Sense amplifier: latch PMOS, cross-quad ----------------------------------------
# Row a holds XMPL on the left and XMPR on the right, and row b the reverse.

set y_lpa [expr {$y_head - 3.05}]
set y_lpb [expr {$y_lpa - 1.45}]
place lp_t -1.1 $y_lpa 0
place lp_t  1.1 $y_lpa 0
place lp_b -1.1 $y_lpb 0
place lp_b  1.1 $y_lpb 0
quad $y_lpa $y_lpb [expr {$y_lpa + 0.695}] [expr {$y_lpb - 0.695}] 1 -1
rect nwell [expr {-$half_w}] [expr {$y_lpb - 1.1}] $half_w [expr {$y_wp + 1.45}]

# ---- Sense amplifier: latch NMOS, cross-quad ----------------------------------------
set y_lnb [expr {$y_lpb - 2.3}]
set y_lna [expr {$y_lnb - 2.0}]
place ln_t -1.1 $y_lnb 0
place ln_t  1.1 $y_lnb 0
place ln_b -1.1 $y_lna 0
place ln_b  1.1 $y_lna 0
quad $y_lna $y_lnb [expr {$y_lna - 1.025}] [expr {$y_lnb + 1.025}] -1 1
foreach side {-1 1} {
    foreach y [list $y_lna $y_lnb] {
        ptap  [expr {$side * 2.05}] $y
        mcon  [expr {$side * 2.05}] $y
        strip $y [expr {$side * 2.05}] [expr {$side * $lane_vss}]
        via1  [expr {$side * $lane_vss}] $y
    }
}

# ---- Sense amplifier: tail switch, two halves --------------------------------------
# Drawn as the head switch turned upside down, so that the far gate tracks of
# both quads face a sense enable gate at the same distance.
# The space between each switch and its quad is widened by 0.6 um, because
# that gap sets how much more sae_b and head couple to sense_blb than to
# sense_bl, and sae and tail to sense_bl.
set y_tail [expr {$y_lna - 3.335}]
place tail -1.105 $y_tail 0
place tail  1.105 $y_tail 0
foreach side {-1 1} {
    stack [expr {$side * $lane_ht}] [expr {$y_tail + 0.25}]
    mcon  [expr {$side * 0.885}] [expr {$y_tail - 0.25}]
    via1  [expr {$side * $lane_vss}] [expr {$y_tail - 0.25}]
    ptap  [expr {$side * 2.05}] [expr {$y_tail - 0.25}]
    mcon  [expr {$side * 2.05}] [expr {$y_tail - 0.25}]
}
strip [expr {$y_tail - 0.25}] -2.05 2.05
strip [expr {$y_tail + 0.25}] [expr {-$lane_ht}] $lane_ht
set y_sae_t [expr {$y_tail + 0.775}]
hwire locali $y_sae_t -1.105 1.105 0.17

# ---- Sense amplifier: isolation NMOS ----------------------------------------------
set y_ison [expr {$y_tail - 1.55}]
place iso_n -1.85 $y_ison 0
place iso_n  1.85 $y_ison 0
foreach side {-1 1} {
    mcon  [expr {$side * 2.07}] $y_ison
    via1  [expr {$side * $lane_bl}] $y_ison
    mcon  [expr {$side * 1.63}] $y_ison
    strip $y_ison [expr {$side * 1.63}] [expr {$side * $lane_sense}]
    via1  [expr {$side * $lane_sense}] $y_ison
    mcon  [expr {$side * 1.85}] [expr {$y_ison - 0.485}]
}
set y_saeb_i [expr {$y_ison - 0.485}]
line $y_saeb_i
via1 0.0 $y_saeb_i

# ---- Sense amplifier: output gates --------------------------------------------------
# NOR2 of each latch node with sae_b: series PMOS pair and parallel NMOS pair.
set y_ogn [expr {$y_ison - 1.55}]
place og_n -1.85 $y_ogn 0
place og_n -0.805 $y_ogn 0
place og_n  0.805 $y_ogn 0
place og_n  1.85 $y_ogn 0
foreach side {-1 1} {
    vwire locali [expr {$side * 1.85}] [expr {$y_ogn + 0.485}] $y_saeb_i 0.17
    stack [expr {$side * $lane_sense}] [expr {$y_ogn + 0.485}]
    foreach x {2.07 0.585} { mcon [expr {$side * $x}] $y_ogn }
    strip $y_ogn [expr {$side * 2.07}] [expr {$side * 0.585}]
    via1  [expr {$side * $lane_vss}] $y_ogn
    rect locali [expr {$side * 1.715}] [expr {$y_ogn - 0.23}] [expr {$side * 0.94}] [expr {$y_ogn + 0.23}]
    rect locali [expr {$side * 1.385}] [expr {$y_ogn - 0.6}] [expr {$side * 1.215}] [expr {$y_ogn - 0.23}]
    mcon  [expr {$side * 1.3}] [expr {$y_ogn - 0.5}]
    strip [expr {$y_ogn - 0.5}] [expr {$side * 1.3}] [expr {$side * $lane_bl}]
    via1  [expr {$side * $lane_bl}] [expr {$y_ogn - 0.5}]
}

# reset of the series nodes q_s and qb_s while sae_b is high
set y_ogr [expr {$y_ogn - 1.5}]
place og_r -1.52 $y_ogr 0
place og_r  1.52 $y_ogr 0
foreach side {-1 1} {
    mcon  [expr {$side * 1.74}] $y_ogr
    via1  [expr {$side * $lane_vss}] $y_ogr
    mcon  [expr {$side * 1.52}] [expr {$y_ogr + 0.485}]
}
strip [expr {$y_ogr + 0.485}] -1.52 1.52
via1 0.0 [expr {$y_ogr + 0.485}]

set y_ogp [expr {$y_ogr - 1.7}]
place og_p -1.85 $y_ogp 0
place og_p -0.805 $y_ogp 0
place og_p  0.805 $y_ogp 0
place og_p  1.85 $y_ogp 0
foreach side {-1 1} {
    stack [expr {$side * $lane_sense}] [expr {$y_ogp + 0.74}]
    vwire locali [expr {$side * 1.85}] [expr {$y_ogp + 0.74}] [expr {$y_ogp + 1.2}] 0.17
    mcon  [expr {$side * 1.85}] [expr {$y_ogp + 1.2}]
    rect locali [expr {$side * 1.715}] [expr {$y_ogp - 0.44}] [expr {$side * 0.94}] [expr {$y_ogp + 0.44}]
    rect locali [expr {$side * 1.385}] [expr {$y_ogp + 0.44}] [expr {$side * 1.215}] [expr {$y_ogr - 0.23}]
    mcon  [expr {$side * 2.07}] [expr {$y_ogp + 0.25}]
    mcon  [expr {$side * 0.585}] [expr {$y_ogp - 0.25}]
    strip [expr {$y_ogp - 0.25}] [expr {$side * 0.585}] [expr {$side * $lane_bl}]
    via1  [expr {$side * $lane_bl}] [expr {$y_ogp - 0.25}]
}
strip [expr {$y_ogp + 0.25}] -2.07 2.07
strip [expr {$y_ogp + 1.2}] -1.85 1.85
via1 0.0 [expr {$y_ogp + 1.2}]
# The shield vias sit 0.03 um inward of their lanes to keep metal2 spacing
# from the sense lane vias beside them.
foreach side {-1 1} {
    via1 [expr {$side * $lane_sense}] [expr {$y_ogp + 0.25}]
    via1 [expr {$side * ($lane_shield - 0.03)}] [expr {$y_ogp + 0.25}]
}

# ---- Output latch: PMOS -------------------------------------------------------------
# Reset side (saqb, held) on the left, set side (saq, heldb) on the right.
set y_ltp [expr {$y_ogp - 1.9}]
set y_ltp_g [expr {$y_ltp + 0.74}]
place lat_p -1.85 $y_ltp 0
place lat_p -0.805 $y_ltp 0
place lat_p  0.805 $y_ltp 0
place lat_p  1.85 $y_ltp 0
foreach side {-1 1} {
    rect locali [expr {$side * 1.715}] [expr {$y_ltp - 0.44}] [expr {$side * 0.94}] [expr {$y_ltp + 0.44}]
    mcon  [expr {$side * 2.07}] [expr {$y_ltp + 0.25}]
    mcon  [expr {$side * 0.585}] [expr {$y_ltp - 0.25}]
    strip [expr {$y_ltp - 0.25}] [expr {$side * 0.585}] [expr {$side * $lane_ht}]
    via1  [expr {$side * $lane_ht}] [expr {$y_ltp - 0.25}]
    mcon  [expr {$side * 1.85}] $y_ltp_g
    strip $y_ltp_g [expr {$side * 1.85}] [expr {$side * $lane_bl}]
    via1  [expr {$side * $lane_bl}] $y_ltp_g
}
strip [expr {$y_ltp + 0.25}] -2.07 2.07
foreach side {-1 1} { via1 [expr {$side * $lane_sense}] [expr {$y_ltp + 0.25}] }
mcon  -0.805 $y_ltp_g
strip $y_ltp_g -0.805 $lane_ht
via1  $lane_ht $y_ltp_g
vwire locali 0.805 $y_ltp_g [expr {$y_ltp_g + 0.46}] 0.17
mcon  0.805 [expr {$y_ltp_g + 0.46}]
strip [expr {$y_ltp_g + 0.46}] 0.805 [expr {-$lane_ht}]
via1  [expr {-$lane_ht}] [expr {$y_ltp_g + 0.46}]

# ---- Sense enable inverter and output inverter: PMOS ---------------------------------
set y_inp [expr {$y_ltp - 2.15}]
place inv_sp -1.1 $y_inp 0
place out_p   1.1 $y_inp 0
strip [expr {$y_inp + 0.2}] -2.05 2.05
foreach side {-1 1} { via1 [expr {$side * $lane_sense}] [expr {$y_inp + 0.2}] }
foreach x {-2.05 -1.32 1.32 2.05} { mcon $x [expr {$y_inp + 0.2}] }
ntap -2.05 [expr {$y_inp + 0.2}]
ntap  2.05 [expr {$y_inp + 0.2}]
mcon  -0.88 [expr {$y_inp - 0.75}]
strip [expr {$y_inp - 0.75}] -0.88 0.0
via1  0.0 [expr {$y_inp - 0.75}]
stack 0.88 [expr {$y_inp - 0.3}]
via1  $lane_sense [expr {$y_inp - 0.3}]
set y_sae_in [expr {$y_inp + 1.16}]
mcon  -1.1 $y_sae_in
strip $y_sae_in -1.1 0.0
via1  [expr {-$lane_shield}] $y_sae_in

# The tail gates take sae on local interconnect down the centre line, under
# sae_b, to this input strip. Every metal2 track beside the tail is taken,
# and a via there would put sae next to a latch node lane.
vwire locali 0.0 $y_sae_t $y_sae_in 0.17
mcon  0.0 $y_sae_in
mcon  1.1 [expr {$y_inp + 0.82}]
strip [expr {$y_inp + 0.82}] 1.1 $lane_ht
via1  $lane_ht [expr {$y_inp + 0.82}]
rect nwell [expr {-$half_w}] [expr {$y_inp - 1.04}] $half_w [expr {$y_ogr - 0.55}]

# ---- Sense enable inverter and output inverter: NMOS ---------------------------------
set y_inn [expr {$y_inp - 2.0}]
place inv_sn -1.1 $y_inn 0
place out_n   1.1 $y_inn 0
mcon  -1.32 [expr {$y_inn + 0.25}]
strip [expr {$y_inn + 0.25}] -1.32 -2.05
ptap  -2.05 [expr {$y_inn + 0.25}]
mcon  -2.05 [expr {$y_inn + 0.25}]
via1  [expr {-$lane_vss}] [expr {$y_inn + 0.25}]
mcon  -0.88 [expr {$y_inn - 0.25}]
strip [expr {$y_inn - 0.25}] -0.88 0.0
via1  0.0 [expr {$y_inn - 0.25}]
stack 0.88 [expr {$y_inn + 0.25}]
via1  $lane_sense [expr {$y_inn + 0.25}]
mcon  1.32 [expr {$y_inn - 0.15}]
strip [expr {$y_inn - 0.15}] 1.32 2.05
via1  $lane_vss [expr {$y_inn - 0.15}]
ptap  2.05 [expr {$y_inn - 0.15}]
mcon  2.05 [expr {$y_inn - 0.15}]
mcon  -1.1 [expr {$y_inn - 0.695}]
strip [expr {$y_inn - 0.695}] -1.1 [expr {-$lane_shield}]
via1  [expr {-$lane_shield}] [expr {$y_inn - 0.695}]
mcon  1.1 [expr {$y_inn - 0.6}]
strip [expr {$y_inn - 0.6}] 1.1 $lane_ht
via1  $lane_ht [expr {$y_inn - 0.6}]

# ---- Output latch: NMOS -------------------------------------------------------------
set y_ltn [expr {$y_inn - 2.15}]
set y_ltn_g [expr {$y_ltn + 0.485}]
place lat_n -1.85 $y_ltn 0
place lat_n -0.805 $y_ltn 0
place lat_n  0.805 $y_ltn 0
place lat_n  1.85 $y_ltn 0
foreach side {-1 1} {
    foreach x {2.07 0.585} { mcon [expr {$side * $x}] $y_ltn }
    strip $y_ltn [expr {$side * 2.07}] [expr {$side * 0.585}]
    via1  [expr {$side * $lane_vss}] $y_ltn
    rect locali [expr {$side * 1.715}] [expr {$y_ltn - 0.23}] [expr {$side * 0.94}] [expr {$y_ltn + 0.23}]
    rect locali [expr {$side * 1.41}] [expr {$y_ltn - 0.6}] [expr {$side * 1.24}] [expr {$y_ltn - 0.23}]
    stack [expr {$side * $lane_ht}] [expr {$y_ltn - 0.5}]
    mcon  [expr {$side * 1.85}] $y_ltn_g
    strip $y_ltn_g [expr {$side * 1.85}] [expr {$side * $lane_bl}]
    via1  [expr {$side * $lane_bl}] $y_ltn_g
}
mcon  -0.805 $y_ltn_g
strip $y_ltn_g -0.805 $lane_ht
via1  $lane_ht $y_ltn_g
vwire locali 0.805 $y_ltn_g [expr {$y_ltn_g + 0.46}] 0.17
mcon  0.805 [expr {$y_ltn_g + 0.46}]
strip [expr {$y_ltn_g + 0.46}] 0.805 [expr {-$lane_ht}]
via1  [expr {-$lane_ht}] [expr {$y_ltn_g + 0.46}]

# ---- Lanes ------------------------------------------------------------------------
foreach side {-1 1} {
    lane [expr {$side * $lane_bl}]    0.0 $y_ison
    lane [expr {$side * $lane_bl}]    [expr {$y_ogn - 0.5}] $y_ltn_g
    lane [expr {$side * $lane_vss}]   0.0 $y_ltn
    via1 [expr {$side * $lane_vss}]   0.0
    lane [expr {$side * $lane_sense}] $y_isop [expr {$y_ogp + 0.74}]
    lane [expr {$side * $lane_sense}] [expr {$y_ogp + 0.25}] [expr {$y_inp + 0.2}]
    lane [expr {$side * $lane_ht}]    [expr {$y_head - 0.25}] [expr {$y_lpb + 0.76}]
    lane [expr {$side * $lane_ht}]    [expr {$y_lnb - 0.76}] [expr {$y_tail + 0.25}]
    lane [expr {$side * $lane_ht}]    [expr {$y_ltp_g + 0.46}] [expr {$y_ltn - 0.5}]
}
lane 0.0 0.0 [expr {$y_wp - 0.3}] 0.26
lane 0.0 $y_saeb_h [expr {$y_inn - 0.25}] 0.14

# vdd shields at minimum width, from the write inverters' supply strip to the
# output gates' supply strip, past both ends of the latch node lanes
foreach side {-1 1} {
    via1 [expr {$side * $lane_shield}] [expr {$y_wp - 0.3}]
    lane [expr {$side * $lane_shield}] [expr {$y_wp - 0.3}] [expr {$y_ogp + 0.25}] 0.14
}

# sae on metal3 over sae_b, down to the left lane below the output gates
set y_sae_down [expr {$y_ogp - 0.3}]
rect  metal3 -0.15 [expr {$y_sae_down - 0.2}] 0.15 $y_sae
hwire metal3 $y_sae_down [expr {-$lane_shield + 0.02}] -0.05 0.4
via2  [expr {-$lane_shield + 0.02}] $y_sae_down
lane  [expr {-$lane_shield}] $y_sae_down [expr {$y_inn - 0.695}] 0.14

lane $lane_sense [expr {$y_inp - 0.3}] [expr {$y_inn + 0.25}]

# ---- Ports and probe labels ------------------------------------------------------
proc tag {name layer x y} {
    rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

proc pin {name layer x y} {
    tag $name $layer $x $y
    port make
}

for {set row 0} {$row < 16} {incr row} {
    if {$row % 2 == 0} {
        set y [expr {$row * $cell_h + $y_wl}]
    } else {
        set y [expr {($row + 1) * $cell_h - $y_wl}]
    }
    pin wl$row metal1 -2.2 $y
}
pin pchb metal1 -2.2 $y_pchb
pin wen  metal1 -2.2 $y_wen
pin sae  metal1 -2.2 $y_sae
pin d    metal1  2.3 $y_d
pin q    metal2  $lane_sense [expr {($y_inp + $y_inn) / 2.0}]
pin vdd  metal2  0.0 -0.6
pin vss  metal2 [expr {-$lane_vss}] -0.6

# nets that benches probe
tag bl   metal2 [expr {-$lane_bl}] -0.6
tag blb  metal2 $lane_bl -0.6
tag saq  metal2 $lane_bl [expr {$y_ogn - 1.2}]
tag saqb metal2 [expr {-$lane_bl}] [expr {$y_ogn - 1.2}]

# ---- GDS and Magic's full rules ------------------------------------------------------
select top cell
gds write $out

drc on
drc style drc(full)
select top cell
box values {*}[select bbox]
drc check
drc catchup
puts "DRC COUNT [drc list count total]"
foreach {why boxes} [drc listall why] {
    set shown {}
    foreach one [lrange $boxes 0 5] { lappend shown [lmap v $one {expr {$v / 200.0}}] }
    puts "DRC $why: [llength $boxes] at $shown"
}
quit -noprompt
