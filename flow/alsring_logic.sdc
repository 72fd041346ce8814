# alsring calibration logic: refclk and the fb clock of the band search
source /opt/signoff/sdc.tcl

# The periods stay literal because the flow reads the first -period of this file with sed.
create_clock -name refclk -period 40.0 [get_ports refclk]
create_clock -name fb -period 10.0 [get_ports fb]
set fb_period 10.0
set port_budget 16.0
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ports
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set async_inputs [get_ports {rst_n inphase cmp}]
set analog_outputs [get_ports {band[*] nsel[*] icp[*] duty[*] preset pump_en resetb locked cal_fail ready}]
set register_outputs [get_ports {reg_rdata[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# register port
set outside [at_mean_arrival refclk]
set_input_delay {*}$outside -max $port_budget $register_inputs
set_input_delay {*}$outside -min 0.0 $register_inputs
set_output_delay {*}$outside -max $port_budget $register_outputs
set_output_delay {*}$outside -min 0.0 $register_outputs

# The reset and the two comparator flags arrive at any time and each meets a two-flop
# synchroniser, so only their wire delay is bounded. OpenSTA starts no path at a port without
# an input delay, so they get one of zero on refclk for the bound to act on.
set_input_delay -clock refclk 0.0 $async_inputs
set_max_delay -ignore_clock_latency $fb_period -from $async_inputs
set_false_path -hold -from $async_inputs

# Band, pump, trim and status levels settle into the analog blocks long before they are used.
# The preset, pump enable, lock flag and ready also follow the fb watchdog combinationally, so the
# bound is the fb period. The output delay of zero only gives the bound an endpoint.
set_output_delay -clock refclk 0.0 $analog_outputs
set_max_delay -ignore_clock_latency $fb_period -to $analog_outputs
set_false_path -hold -to $analog_outputs

# The edge count and the watchdog's reference code cross in Gray code, and every other
# crossing is a level through two flops. Each keeps a one-fb-period bound on its skew.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks refclk] -to [get_clocks fb]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks refclk]

# The lost and locked status bits read lost_fb straight from the fb side, since refclk may be
# stopped while it is set. OpenSTA takes the port's output budget off a path delay to a port,
# so this bound is the fb period on top of that budget.
set_max_delay -ignore_clock_latency [expr {$fb_period + $port_budget}] -from [get_clocks fb] -to $register_outputs

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
