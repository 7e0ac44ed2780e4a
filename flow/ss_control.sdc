current_design ss_control

set period 500.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set control [get_ports {int_rst int_smp int_en dac_up dac_dn dac_zr sar_top sar_trk sar_en
  sar_up[*] sar_dn[*] sar_pk[*]}]
set result [get_ports {code[*] dout14[*] ovr done chop}]
set decisions [get_ports {hi lo sar_q}]
set requests [get_ports {start rst_n}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_input_transition 1.0 [get_ports clk]
set_load 0.1 $control
set_load 0.02 $result

# The comparators latch 20 ns after the falling edge and decide within 5 ns, so their
# outputs arrive 275 ns into the cycle at the latest and hold through the rising edge.
set_input_delay -clock clk -max 280.0 $decisions
set_input_delay -clock clk -min 260.0 $decisions
set_input_delay -clock clk -max [expr {$period / 2}] $requests
set_input_delay -clock clk -min 0.0 $requests

# The control lines must settle at the switch drivers 3 ns before ph2. ph2 rises 5 ns after
# the clock edge at the fast corner and 12.5 ns at the slow one, and the logic slows down with
# it on the same die, so the budget is set for each corner. One SDC serves both corners in the
# flow, which therefore repairs against the slow budget; the final report times each corner
# against its own.
array set budget $::env(CONTROL_BUDGET)
set_output_delay -clock clk -max [expr {$period - $budget(slow)}] $control
set_output_delay -clock clk -min 0.0 $control
set_output_delay -clock clk -max [expr {$period / 2}] $result
set_output_delay -clock clk -min 0.0 $result
