# ------------------------------------------------------------------------------
# sequencer.sdc  timing constraints of the test-mode sequencer
# ------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ---- Budgets (ns, pF) --------------------------------------------------------
set period        20.0
set half_period   [expr {$period / 2}]
set macro_setup   1.0
set macro_hold    0.5
set macro_q_max   3.0
set macro_q_min   2.0
set tester_in_max 4.0
set tester_in_min 0.5
set tester_setup  4.0
set tester_hold   0.0
set reset_max     10.0
set port_load     0.010

# ---- Clock -------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- Drivers, loads and derates ----------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load $port_load [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set outside [at_mean_arrival clk]

# ---- Macro side --------------------------------------------------------------
set macro_outputs [get_ports {a[*] d[*] re we eval acc_load acc_rstb}]

# These leave on the falling edge and the macro takes them on the next rising
# edge, half a period later. Against the falling edge, the macro's setup is
# half a period plus its setup time, and its hold is half a period less its
# hold time.
set_output_delay {*}$outside -clock_fall -max [expr {$half_period + $macro_setup}] $macro_outputs
set_output_delay {*}$outside -clock_fall -min [expr {$half_period - $macro_hold}]  $macro_outputs

# The macro drives q after the rising edge and it is taken on the falling edge
set_input_delay {*}$outside -max $macro_q_max [get_ports {q[*]}]
set_input_delay {*}$outside -min $macro_q_min [get_ports {q[*]}]

# ---- Tester side -------------------------------------------------------------
set tester_inputs  [get_ports {tm_en start tdi}]
set tester_outputs [get_ports {tdo busy done}]

set_input_delay  {*}$outside -max $tester_in_max $tester_inputs
set_input_delay  {*}$outside -min $tester_in_min $tester_inputs
set_output_delay {*}$outside -max $tester_setup $tester_outputs
set_output_delay {*}$outside -min [expr {-$tester_hold}] $tester_outputs

# ---- Reset -------------------------------------------------------------------
# rst_n is asynchronous. Its tree keeps a bound of half a period, and its
# release is not checked against the clock.
set_max_delay $reset_max -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
