current_design dll_ctrl
source /opt/signoff/sdc.tcl

# times in ps, loads in fF

# uclk is WCK/8, with WCK at 3.2 GHz
set wck_period 312.5

# uclk leaves div8 46 to 82 ps after the WCK edge that starts an update (div8 bench, uclk_delay_ps at ff and
# ss). Budgets that count from WCK are moved by the least of these, and the spread is setup uncertainty.
# Hold checks compare edges of the same div8 output, so they get none.
set div8_early 46
set div8_late 82
create_clock -name uclk -period 2500 [get_ports uclk]
set uclk_period [get_property [get_clocks uclk] period]
set_clock_uncertainty -setup [expr {$div8_late - $div8_early}] [get_clocks uclk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks uclk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports uclk]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 4 [all_outputs]

# detector decision
# The retiming flop changes up 42 ps after the WCK fall that sel picks (probed acquisition run at ss).
# Tracking picks the fall of cycle 6, which leaves the least time, and acquisition the fall of cycle 2,
# which is the earliest change.
set up_late [expr {6.5 * $wck_period + 42 - $div8_early}]
set up_early [expr {2.5 * $wck_period - $div8_late}]
set_input_delay -clock uclk -max $up_late [get_ports up]
set_input_delay -clock uclk -min $up_early [get_ports up]

# line codes and status
# code_reg takes the slave code at the strobe fall four WCK cycles after uclk, less its 15 ps setup, and
# div8 takes acq and gates_off in cycle 4. The other outputs get the same budget. The same delay serves
# as the hold bound, because the last sample of the old codes came that long before the edge.
set code_outputs [get_ports {m_turn[*] m_en[*] m_w[*] band[*] s_d[*] acq gates_off locked cal_fail \
  m_code[*] s_code[*]}]
set code_budget [expr {4 * $wck_period - 15 - $div8_early}]
set_output_delay -clock uclk [expr {$uclk_period - $code_budget}] $code_outputs

# register port
# The PHY writes from its own uclk flops and takes rdata at the next edge, with 40 % of the period on its
# side. Its tree is taken to match this one, so these budgets count from the mean clock arrival.
set phy_clock [at_mean_arrival uclk]
set phy_budget [expr {0.4 * $uclk_period}]
set register_inputs [get_ports {we addr[*] wdata[*]}]
set_input_delay {*}$phy_clock -max $phy_budget $register_inputs
set_input_delay {*}$phy_clock -min 0 $register_inputs
set_output_delay {*}$phy_clock -max $phy_budget [get_ports {rdata[*]}]
set_output_delay {*}$phy_clock -min 0 [get_ports {rdata[*]}]

# reset
# The PHY releases rst_n at a WCK fall, and div8 starts uclk at the next WCK rise. uclk is held low from
# assertion to release, so the release is the only edge of rst_n that a uclk edge can see.
set_input_delay -clock uclk [expr {$uclk_period - $wck_period / 2 - $div8_early}] [get_ports rst_n]

# standby pin
# stby is asynchronous and reaches only the first synchroniser flop. It keeps a bound on that wire and
# no hold check.
set_input_delay -clock uclk 0 [get_ports stby]
set_max_delay -ignore_clock_latency 500 -from [get_ports stby]
set_false_path -hold -from [get_ports stby]
