# tm_ctrl is combinational: a 10 ns virtual clock times every port (Design review of the plan, DR6).
# Input and output delays are 20 % of the period each; the 5 % derate is applied in logic/sta.tcl.
current_design tm_ctrl
set period 10.0
create_clock -name vclk -period $period
set_input_delay [expr {0.2 * $period}] -clock vclk [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock vclk [all_outputs]
# The outputs drive the level shifters' input gates (about 10 fF with wiring); the pins are driven
# through the pads as a strong buffer would.
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
