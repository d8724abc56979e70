# ------------------------------------------------------------------------------------------------
# antler_ctrl.tcl  Yosys synthesis of the controller onto sky130_fd_sc_hd
# ------------------------------------------------------------------------------------------------

set liberty $::env(CTRL_LIBERTY)
set build   $::env(CTRL_BUILD)

# Low-power, probe and delay cells carry extra pins or serve no purpose in this logic
set avoid {}
foreach pattern {*lpflow* *probe* *dlygate* *dlymetal* *clkdly*} {
  lappend avoid -dont_use $pattern
}

# ------------------------------------------------------------------------------------------------
# Elaborate and map
# ------------------------------------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/antler_ctrl.sv
yosys hierarchy -check -top antler_ctrl
yosys synth -top antler_ctrl -flatten
yosys dfflibmap -liberty $liberty {*}$avoid
# Mapping with buffering and sizing, since nothing downstream repairs fanout before the SPICE
# netlist is written. The write-request decode alone drives 17 data and address muxes.
set abc_script "+strash;&get -n;&fraig -x;&put;scorr;dc2;dretime;strash;&get -n;&dch -f;&nf -D 2500;&put;buffer -p -N 6;upsize -D 2500;dnsize -D 2500;stime -p"
yosys abc -liberty $liberty -script $abc_script {*}$avoid
yosys opt_clean -purge

# ------------------------------------------------------------------------------------------------
# Output drive
# ------------------------------------------------------------------------------------------------

# The output cells are placed here, not in the SPICE writer, so that the mapped Verilog and the
# SPICE netlist are one netlist. Each control line's port wire is renamed to an inner net, the
# port is made again and insbuf turns the new connection into a buf_8. Ports are remade in
# declaration order, which leaves the port list in its original order.
yosys cd antler_ctrl
foreach port {PRE_N WLE WDE BOOST SAE} {
  set inner [string tolower $port]_drive
  yosys rename $port $inner
  yosys delete -port w:$inner
  yosys add -output $port 1
  yosys connect -set $port $inner
  yosys insbuf -buf sky130_fd_sc_hd__buf_8 A X w:$port
}

# A_Q and D_Q leave from flops of drive 2
yosys chtype -set sky130_fd_sc_hd__dfrtp_2 w:A_Q w:D_Q %u %ci1 t:sky130_fd_sc_hd__dfrtp_1 %i
yosys cd

# ------------------------------------------------------------------------------------------------
# Clean up and write
# ------------------------------------------------------------------------------------------------

yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys check -assert
yosys tee -o $build/antler_ctrl.stat stat -liberty $liberty

yosys select antler_ctrl
yosys write_verilog -noattr -noexpr -selected $build/antler_ctrl.v
yosys write_json -selected $build/antler_ctrl.json
