# ------------------------------------------------------------------------------------------
# pll_ctrl.sdc -- the logic's clocks, crossings and port budgets
# ------------------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# the crystal, squared by xbuf; the oscillator divided by 32
create_clock -name CLK_XTAL -period 20 [get_ports CLK_XTAL]
create_clock -name CKDIV -period 10 [get_ports CKDIV]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the analog blocks that drive and load the ports
set bus [get_ports {ADDR[*] WDATA[*] WE}]
set async [get_ports {RSTN INDZ PHOK MISS}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the register bus is written on CLK_XTAL; RSTN, INDZ, PHOK and MISS are asynchronous and
# reach sync2 or rst_sync in the domain that reads them (RSTN and MISS in both)
set xtal [at_mean_arrival CLK_XTAL]
set ckdiv [at_mean_arrival CKDIV]
set_input_delay {*}$xtal -max 2.0 $bus
set_input_delay {*}$xtal -min 0.1 $bus
set_input_delay {*}$ckdiv -max 2.0 [get_ports {INDZ PHOK}]
set_input_delay {*}$ckdiv -min 0.1 [get_ports {INDZ PHOK}]
set_input_delay {*}$xtal -max 2.0 [get_ports {RSTN MISS}]
set_input_delay {*}$xtal -min 0.1 [get_ports {RSTN MISS}]
set_input_delay {*}$ckdiv -max 2.0 -add_delay [get_ports {RSTN MISS}]
set_input_delay {*}$ckdiv -min 0.1 -add_delay [get_ports {RSTN MISS}]
set_output_delay {*}$xtal -max 2.0 [all_outputs]
set_output_delay {*}$xtal -min 0.0 [all_outputs]

# asynchronous inputs: a synchroniser's first flop samples them at any phase, so no hold check
set_false_path -hold -from $async

# crossings: gray-coded counts and flop-driven levels, each through sync2. Bounded to one
# CKDIV period, in which a count moves by one step; no hold check between the domains.
set_max_delay 10 -ignore_clock_latency -from [get_clocks CLK_XTAL] -to [get_clocks CKDIV]
set_max_delay 10 -ignore_clock_latency -from [get_clocks CKDIV] -to [get_clocks CLK_XTAL]
set_false_path -hold -from [get_clocks CLK_XTAL] -to [get_clocks CKDIV]
set_false_path -hold -from [get_clocks CKDIV] -to [get_clocks CLK_XTAL]
