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

# Loads are the macro's gate width on each line at about 1.5 fF per um, plus the wire estimates
# of netlists/antler_buffer.sp. SAE reaches 16 sense amplifier tails (6 um) and four 0.84 um
# reset devices in each column, PRE_N 16 precharge trios (3.84 um) and the row decoder, BOOST 16
# clamp inverters (3 um), WDE 16 inverters (1.26 um), WLE four 7 um decoder gates, each A_Q an
# inverter and two decoder gates (up to 17 um), each D_Q an inverter and a NOR input (3.2 um).
set_load 0.233 [get_ports SAE]
set_load 0.105 [get_ports PRE_N]
set_load 0.080 [get_ports BOOST]
set_load 0.038 [get_ports WDE]
set_load 0.044 [get_ports WLE]
set_load 0.028 [get_ports {A_Q[*]}]
set_load 0.007 [get_ports {D_Q[*]}]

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

# SAE and WLE also move at E0.5, half a phase before the next rising edge, and their budgets come
# from what the macro does next. WLE must reach the row decoder by E1, so that a written row is
# open before BOOST is launched. SAE must reach the columns 1.0 ns ahead of the latest moment that
# the 8 ns read access allows, given 1.36 ns from SAE to the slowest DOUT at ss, 1.4 V, -40 C:
# 8.0 - 1.36 - 1.0 = 5.64 ns after E0, which is 0.64 ns after E1.
set_output_delay {*}$outside -max  0.0  [get_ports WLE]
set_output_delay {*}$outside -max -0.64 [get_ports SAE]

# WLE falls only on rising edges (E1 after a read, E2 after a write). The falling-edge flop that
# opens a write row drops at E2.5, after the row is already shut, so no path from a falling edge
# to a falling WLE exists.
set_false_path -fall_from [get_clocks CLK] -fall_to [get_ports WLE]
