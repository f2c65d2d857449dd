pin timing: setup and hold of the macro inputs against the rising clk edge
* ------------------------------------------------------------------------------
* pin_timing.sp  setup and hold of the macro input pins
* ------------------------------------------------------------------------------

* ========================================
* supplies
* ========================================
Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* ========================================
* macro slice
* ========================================
* Column 1 holds the complement of column 0, so a read that fires sae on
* unsplit bitlines cannot return the right word.
Xdecode  a0 a1 a2 a3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 vdd 0 row_decoder
Xcontrol clk re we eval pchb wlen wen sae rdwr vdd 0 control

* Each address search moves one bit, from row 14 (a0) or row 7 (a3) to row 15,
* so only those rows can be selected and only they have a wl_driver.
Xrow7  sel7  clk acc_load acc_rstb eval rdwr wlen wl7  vdd 0 wl_driver
Xrow14 sel14 clk acc_load acc_rstb eval rdwr wlen wl14 vdd 0 wl_driver
Xrow15 sel15 clk acc_load acc_rstb eval rdwr wlen wl15 vdd 0 wl_driver

Xcol0 0 0 0 0 0 0 0 wl7 0 0 0 0 0 0 wl14 wl15
+ pchb wen sae d0 q0 vdd 0 column
Xcol1 0 0 0 0 0 0 0 wl7 0 0 0 0 0 0 wl14 wl15
+ pchb wen sae d1 q1 vdd 0 column

* ========================================
* loads
* ========================================
* outputs, as in column_read
Xload_q0   q0   0 0 vbench vbench q0_out sky130_fd_sc_hd__buf_1
Xload_q1   q1   0 0 vbench vbench q1_out sky130_fd_sc_hd__buf_1
Cload_q0   q0   0 5f
Cload_q1   q1   0 5f

* 14 columns left out, at the per-column figures of make_benches.py
Cother_wl7   wl7   0 46f
Cother_wl14  wl14  0 46f
Cother_wl15  wl15  0 46f
Cother_pchb  pchb  0 77f
Cother_sae   sae   0 302f
Cother_wen   wen   0 69f

* 13 rows left out, 13/15 of the make_benches.py figure
Cother_clk       clk       0 44f
Cother_eval      eval      0 44f
Cother_acc_load  acc_load  0 44f
Cother_acc_rstb  acc_rstb  0 44f
Cother_wlen      wlen      0 44f
Cother_rdwr      rdwr      0 44f

* selects: wire into a driver, gate and wire where the driver is left out
Cother_sel0   sel0   0 10f
Cother_sel1   sel1   0 10f
Cother_sel2   sel2   0 10f
Cother_sel3   sel3   0 10f
Cother_sel4   sel4   0 10f
Cother_sel5   sel5   0 10f
Cother_sel6   sel6   0 10f
Cwire_sel7    sel7   0 5f
Cother_sel8   sel8   0 10f
Cother_sel9   sel9   0 10f
Cother_sel10  sel10  0 10f
Cother_sel11  sel11  0 10f
Cother_sel12  sel12  0 10f
Cother_sel13  sel13  0 10f
Cwire_sel14   sel14  0 5f
Cwire_sel15   sel15  0 5f

* ========================================
* stimulus
* ========================================
* A single rising clk edge at te. Each pin goes from its from_ level to its
* to_ level at te + shift_, as set by the searches. a0 to a3 high select row
* 15, and d = 1 writes 1 into column 0 and 0 into column 1.
.param te = 4n
.param from_a0 = 1        to_a0 = 1        shift_a0 = 0
.param from_a1 = 1        to_a1 = 1        shift_a1 = 0
.param from_a2 = 1        to_a2 = 1        shift_a2 = 0
.param from_a3 = 1        to_a3 = 1        shift_a3 = 0
.param from_re = 1        to_re = 1        shift_re = 0
.param from_we = 0        to_we = 0        shift_we = 0
.param from_d = 0         to_d = 0         shift_d = 0
.param from_acc_load = 0  to_acc_load = 0  shift_acc_load = 0

Vsrc_clk       src_clk       0 pwl(0 0 {te} 0 {te+0.1n} {vdd})
Vsrc_a0        src_a0        0 pwl(0 {from_a0*vdd} {te+shift_a0} {from_a0*vdd} {te+shift_a0+0.1n} {to_a0*vdd})
Vsrc_a1        src_a1        0 pwl(0 {from_a1*vdd} {te+shift_a1} {from_a1*vdd} {te+shift_a1+0.1n} {to_a1*vdd})
Vsrc_a2        src_a2        0 pwl(0 {from_a2*vdd} {te+shift_a2} {from_a2*vdd} {te+shift_a2+0.1n} {to_a2*vdd})
Vsrc_a3        src_a3        0 pwl(0 {from_a3*vdd} {te+shift_a3} {from_a3*vdd} {te+shift_a3+0.1n} {to_a3*vdd})
Vsrc_re        src_re        0 pwl(0 {from_re*vdd} {te+shift_re} {from_re*vdd} {te+shift_re+0.1n} {to_re*vdd})
Vsrc_we        src_we        0 pwl(0 {from_we*vdd} {te+shift_we} {from_we*vdd} {te+shift_we+0.1n} {to_we*vdd})
Vsrc_d0        src_d0        0 pwl(0 {from_d*vdd} {te+shift_d} {from_d*vdd} {te+shift_d+0.1n} {to_d*vdd})
Vsrc_d1        src_d1        0 pwl(0 {(1-from_d)*vdd} {te+shift_d} {(1-from_d)*vdd} {te+shift_d+0.1n} {(1-to_d)*vdd})
Vsrc_acc_load  src_acc_load  0 pwl(0 {from_acc_load*vdd} {te+shift_acc_load} {from_acc_load*vdd}
+ {te+shift_acc_load+0.1n} {to_acc_load*vdd})
Vsrc_acc_rstb  src_acc_rstb  0 pwl(0 0 0.5n 0 0.6n {vdd})
Vsrc_eval      src_eval      0 0

Xin_clk       src_clk       0 0 vbench vbench clk       sky130_fd_sc_hd__buf_2
Xin_a0        src_a0        0 0 vbench vbench a0        sky130_fd_sc_hd__buf_2
Xin_a1        src_a1        0 0 vbench vbench a1        sky130_fd_sc_hd__buf_2
Xin_a2        src_a2        0 0 vbench vbench a2        sky130_fd_sc_hd__buf_2
Xin_a3        src_a3        0 0 vbench vbench a3        sky130_fd_sc_hd__buf_2
Xin_re        src_re        0 0 vbench vbench re        sky130_fd_sc_hd__buf_2
Xin_we        src_we        0 0 vbench vbench we        sky130_fd_sc_hd__buf_2
Xin_d0        src_d0        0 0 vbench vbench d0        sky130_fd_sc_hd__buf_2
Xin_d1        src_d1        0 0 vbench vbench d1        sky130_fd_sc_hd__buf_2
Xin_acc_load  src_acc_load  0 0 vbench vbench acc_load  sky130_fd_sc_hd__buf_2
Xin_acc_rstb  src_acc_rstb  0 0 vbench vbench acc_rstb  sky130_fd_sc_hd__buf_2
Xin_eval      src_eval      0 0 vbench vbench eval      sky130_fd_sc_hd__buf_2

* ========================================
* initial state
* ========================================
* A run is one cycle, so the cells and output latches start from .ic. Row 15
* holds 1 0 (columns 0 and 1) and every other row 0 1. Each latch holds the
* complement of row 15, so a read that never completes leaves the wrong word.
.ic v(xcol0.xcell0.q)=0      v(xcol0.xcell0.qb)={vdd}  v(xcol1.xcell0.q)={vdd}  v(xcol1.xcell0.qb)=0
.ic v(xcol0.xcell1.q)=0      v(xcol0.xcell1.qb)={vdd}  v(xcol1.xcell1.q)={vdd}  v(xcol1.xcell1.qb)=0
.ic v(xcol0.xcell2.q)=0      v(xcol0.xcell2.qb)={vdd}  v(xcol1.xcell2.q)={vdd}  v(xcol1.xcell2.qb)=0
.ic v(xcol0.xcell3.q)=0      v(xcol0.xcell3.qb)={vdd}  v(xcol1.xcell3.q)={vdd}  v(xcol1.xcell3.qb)=0
.ic v(xcol0.xcell4.q)=0      v(xcol0.xcell4.qb)={vdd}  v(xcol1.xcell4.q)={vdd}  v(xcol1.xcell4.qb)=0
.ic v(xcol0.xcell5.q)=0      v(xcol0.xcell5.qb)={vdd}  v(xcol1.xcell5.q)={vdd}  v(xcol1.xcell5.qb)=0
.ic v(xcol0.xcell6.q)=0      v(xcol0.xcell6.qb)={vdd}  v(xcol1.xcell6.q)={vdd}  v(xcol1.xcell6.qb)=0
.ic v(xcol0.xcell7.q)=0      v(xcol0.xcell7.qb)={vdd}  v(xcol1.xcell7.q)={vdd}  v(xcol1.xcell7.qb)=0
.ic v(xcol0.xcell8.q)=0      v(xcol0.xcell8.qb)={vdd}  v(xcol1.xcell8.q)={vdd}  v(xcol1.xcell8.qb)=0
.ic v(xcol0.xcell9.q)=0      v(xcol0.xcell9.qb)={vdd}  v(xcol1.xcell9.q)={vdd}  v(xcol1.xcell9.qb)=0
.ic v(xcol0.xcell10.q)=0     v(xcol0.xcell10.qb)={vdd} v(xcol1.xcell10.q)={vdd} v(xcol1.xcell10.qb)=0
.ic v(xcol0.xcell11.q)=0     v(xcol0.xcell11.qb)={vdd} v(xcol1.xcell11.q)={vdd} v(xcol1.xcell11.qb)=0
.ic v(xcol0.xcell12.q)=0     v(xcol0.xcell12.qb)={vdd} v(xcol1.xcell12.q)={vdd} v(xcol1.xcell12.qb)=0
.ic v(xcol0.xcell13.q)=0     v(xcol0.xcell13.qb)={vdd} v(xcol1.xcell13.q)={vdd} v(xcol1.xcell13.qb)=0
.ic v(xcol0.xcell14.q)=0     v(xcol0.xcell14.qb)={vdd} v(xcol1.xcell14.q)={vdd} v(xcol1.xcell14.qb)=0
.ic v(xcol0.xcell15.q)={vdd} v(xcol0.xcell15.qb)=0     v(xcol1.xcell15.q)=0     v(xcol1.xcell15.qb)={vdd}
.ic v(xcol0.held)=0          v(xcol0.heldb)={vdd}      v(xcol1.held)={vdd}      v(xcol1.heldb)=0

* ========================================
* step control
* ========================================
* Breakpoints every tick from 0.6 ns before the edge to te + window hold the
* step near a quarter tick. Vstep drives no circuit.
.param tick = 100p
.param window = 5.6n
Vstep step 0 pulse(0 1 {te-0.6n} {tick} {tick} {tick} {4*tick} {ceil((window+0.6n)/(4*tick))})
.tran 0.25n 11n 0 2n
.option noinit

.save v(vdd) v(clk) v(a0) v(a3) v(re) v(we) v(d0) v(d1) v(acc_load) v(q0) v(q1)
+ v(wl7) v(wl14) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel8) v(sel9)
+ v(sel10) v(sel11) v(sel12) v(sel13) v(xcol0.xcell15.q) v(xcol1.xcell15.q)
+ v(xrow7.q) v(xrow14.q) v(xrow15.q)

.control
* ========================================
* searches
* ========================================
* Each search moves one pin across the edge in a read or a write of row 15,
* or in an idle cycle that loads row 15's accumulator. Its value x is the
* setup (the pin changes at te - x) or the hold (at te + x), in ns, and a
* larger x passes. Every search first runs both ends of its range and goes
* on only when the high end passes and the low end fails.
set names  = ( setup_a0  hold_a0  setup_a3  hold_a3  setup_re  hold_re  setup_we  hold_we  setup_d  hold_d  setup_acc_load  hold_acc_load )
set pins   = ( a0        a0       a3        a3       re        re       we        we       d        d       acc_load        acc_load )
set sides  = ( setup     hold     setup     hold     setup     hold     setup     hold     setup    hold    setup           hold )
set kinds  = ( read      read     read      read     read      read     write     write    write    write   load            load )
set firsts = ( a0        a0       a3        a3       re        re       we        we       d0       d0      acc_load        acc_load )
set lasts  = ( a0        a0       a3        a3       re        re       we        we       d1       d1      acc_load        acc_load )

* range of x in ns, failing end and passing end
compose range_low  values (-1.28)   0        (-1.28)   0        (-2.56)   0.5      (-4)      (-1)     (-4)     1       (-1.28)         (-1.28)
compose range_high values 1.28      2.56     1.28      2.56     0         3.06     (-1.44)   1.56     (-1.44)  6.12    1.28            1.28
let resolution = 0.02

* pin levels of each access, in the order of level_pins
set level_pins = ( a0 a1 a2 a3 re we d acc_load )
compose read_levels  values 1 1 1 1 1 0 0 0
compose write_levels values 1 1 1 1 0 1 0 0
compose load_levels  values 1 1 1 1 0 0 0 1

* fine steps after the edge in each access
let read_window = 3.4e-9
let write_window = 5.6e-9
let load_window = 2e-9

* ========================================
* state kept across runs
* ========================================
* Every vector the loop updates is made here, in the constants plot, because
* a vector first made after a run is lost with that run's plot.
let count = length(range_low)
let results = vector(count) * 0
let found = vector(count) * 0
let j = 0
let position = 1
let attempt = 0
let steps = 0
let x = 0
let low = 0
let high = 0
let passes = 0
let fails = 0
let best = 0
let levels = read_levels
let window = read_window
let level = 0
let from = 0
let to = 0
let shift = 0
let k = 0
let ok = 0

while j < count
  let position = j + 1
  set index = "$&position"
  set pin = $pins[$index]
  set kind = $kinds[$index]
  set first = $firsts[$index]
  set last = $lasts[$index]
  strcmp is_setup $sides[$index] setup
  strcmp is_read $kind read
  strcmp is_write $kind write
  if $is_read = 0
    let levels = read_levels
    let window = read_window
  else
    if $is_write = 0
      let levels = write_levels
      let window = write_window
    else
      let levels = load_levels
      let window = load_window
    end
  end
  alterparam window = $&window

  let low = range_low[j]
  let high = range_high[j]
  let steps = 2 + ceil(log((high - low) / resolution) / log(2))
  let passes = 0
  let fails = 0
  let attempt = 0
  while attempt < steps

    * ---- value of this run: high end, low end, then halves
    if attempt = 0
      let x = high
    else
      if attempt = 1
        let x = low
      else
        let x = (low + high) / 2
      end
    end

    * ---- pin levels and the moving edge
    let k = 0
    foreach level_pin $level_pins
      let level = levels[k]
      strcmp is_moving $level_pin $pin
      if $is_moving = 0
        if $is_setup = 0
          let from = 1 - level
          let to = level
          let shift = -x * 1e-9
        else
          let from = level
          let to = 1 - level
          let shift = x * 1e-9
        end
      else
        let from = level
        let to = level
        let shift = 0
      end
      alterparam from_$level_pin = $&from
      alterparam to_$level_pin = $&to
      alterparam shift_$level_pin = $&shift
      let k = k + 1
    end
    reset
    run

    * ---- pass criteria
    let vsup = v(vdd)[0]
    let half = vsup / 2
    let final = length(time) - 1
    let wrong_rows = (vecmax(v(wl7)) gt 0.1 * vsup) + (vecmax(v(wl14)) gt 0.1 * vsup)
    foreach row 0 1 2 3 4 5 6 8 9 10 11 12 13
      let wrong_rows = wrong_rows + (vecmax(v(sel$row)) gt 0.1 * vsup)
    end
    if $is_read = 0
      let ok = (v(q0)[final] gt half) & (v(q1)[final] lt half)
    else
      if $is_write = 0
        let ok = (v(xcol0.xcell15.q)[final] lt half) & (v(xcol1.xcell15.q)[final] gt half)
      else
        let ok = (v(xrow15.q)[final] gt half) & (v(xrow14.q)[final] lt half) & (v(xrow7.q)[final] lt half)
      end
    end
    let ok = ok & (wrong_rows eq 0)

    * ---- pin timing: the later pin for setup, the earlier for hold
    meas tran clk_edge when v(clk)=$&half rise=1 > /dev/null
    meas tran first_edge when v($first)=$&half cross=1 > /dev/null
    meas tran last_edge when v($last)=$&half cross=1 > /dev/null
    if $is_setup = 0
      let offset = clk_edge - max(first_edge, last_edge)
    else
      let offset = min(first_edge, last_edge) - clk_edge
    end

    * ---- bisection
    if ok
      let passes = passes + 1
      let high = x
      let best = offset * 1e9
    else
      let fails = fails + 1
      let low = x
    end
    echo "$names[$index] run $&attempt x $&x ok $&ok wrong_rows $&wrong_rows pins $&offset"
    if ((attempt eq 0) & (ok eq 0)) | ((attempt eq 1) & (ok ne 0))
      let attempt = steps
    end
    destroy all
    let attempt = attempt + 1
  end

  * ---- figures
  echo "$names[$index]_pass_steps = $&passes"
  echo "$names[$index]_fail_steps = $&fails"
  if (passes gt 0) & (fails gt 0)
    let results[j] = best
    let found[j] = 1
    echo "$names[$index]_ns = $&best"
  end
  let j = j + 1
end

* ========================================
* address and totals
* ========================================
let unbracketed = count - mean(found) * count
echo "unbracketed_searches = $&unbracketed"
if found[0] & found[2]
  let setup_a = max(results[0], results[2])
  echo "setup_a_ns = $&setup_a"
end
if found[1] & found[3]
  let hold_a = max(results[1], results[3])
  echo "hold_a_ns = $&hold_a"
end
.endc

.end
