# ------------------------------------------------------------------------------------------------
# antler_ctrl.sdc  controller constraints for the routed flow
# ------------------------------------------------------------------------------------------------

current_design antler_ctrl

# ------------------------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------------------------

create_clock -name CLK -period 5.0 [get_ports CLK]

# On-chip variation on cells and nets, clock and data alike
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------------------------

set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports CLK]

# Loads are the charge each pin of the extracted column draws on a 0 to 1.8 V step at tt (SAE
# 24.9 fF, PRE_N 6.0 fF, BOOST 6.0 fF, WDE 3.1 fF, D 7.1 fF) for 16 columns, plus the wire
# estimates of netlists/antler_buffer.sp. PRE_N also reaches the row decoder, WLE four 7 um
# decoder gates, each A_Q an inverter and two decoder gates (up to 17 um), at about 1.5 fF per um.
set_load 0.426 [get_ports SAE]
set_load 0.132 [get_ports PRE_N]
set_load 0.124 [get_ports BOOST]
set_load 0.077 [get_ports WDE]
set_load 0.058 [get_ports WLE]
set_load 0.042 [get_ports {A_Q[*]}]
set_load 0.020 [get_ports {D_Q[*]}]

# ------------------------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------------------------

# Budgets count from the mean clock arrival at the registers, which is the CLK port before the
# tree is built and the tree's own latency after it (re-read by flow/post_cts.tcl).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# The chip's own flops on CLK drive every input, so a fifth of the period is left to their
# clock-to-output and wiring, and the early arrival is one fast clock-to-output.
set_input_delay {*}$outside -max 1.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs

# Lines launched on a rising edge must settle 1.0 ns ahead of the next edge, which leaves the
# macro's row decoder and column gates a fifth of the period. No flop captures them inside the
# macro, so the early bound is the edge itself.
set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# SAE and WLE also move at E0.5, half a phase before the next rising edge, so their budgets come
# from what the macro does with them instead. WLE must reach the row decoder by E1, so that a
# written row is open before BOOST is launched. The columns take 1.60 ns from SAE to the slowest
# DOUT at ss, 1.4 V, -40 C, the part that the 1.0 ns stands for on the other lines, so SAE must
# arrive 6.40 ns after E0 at the latest to meet the 8 ns read access, which is 1.40 ns after E1.
set_output_delay {*}$outside -max  0.0  [get_ports WLE]
set_output_delay {*}$outside -max -1.40 [get_ports SAE]

# WLE falls only on rising edges (E1 after a read, E2 after a write). The falling-edge flop that
# opens a write row drops at E2.5, after the row is already shut, so no path from a falling edge
# to a falling WLE exists.
set_false_path -fall_from [get_clocks CLK] -fall_to [get_ports WLE]
