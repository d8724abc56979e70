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

# Map with buffering and sizing, because nothing repairs fanout before the SPICE netlist is
# written. The write-request gate drives the 20 address and data multiplexer selects.
set abc_steps {
  strash {&get -n} {&fraig -x} &put scorr dc2 dretime strash {&get -n} {&dch -f}
  {&nf -D 2500} &put {buffer -p -N 6} {upsize -D 2500} {dnsize -D 2500} {stime -p}
}
yosys abc -liberty $liberty -script +[join $abc_steps ";"] {*}$avoid
yosys opt_clean -purge

# ------------------------------------------------------------------------------------------------
# Output drive
# ------------------------------------------------------------------------------------------------

# The output cells are placed here, not in the SPICE writer, so that the mapped Verilog and the
# SPICE netlist are one netlist. Each control line's port wire is renamed to an inner net, the
# port is made again and insbuf turns the new connection into a buf_8. Ports are remade in
# declaration order, which leaves the port list in its original order.

# Cell families of the library by drive strength, for example o21ai: 0 1 2 4
set handle [open $liberty]
set families [dict create]
foreach {match base strength} [regexp -all -inline {cell\s*\(\s*"?(sky130_fd_sc_hd__\w+)_(\d+)"?\s*\)} [read $handle]] {
  dict lappend families $base $strength
}
close $handle

yosys cd antler_ctrl
foreach port {PRE_N WLE WDE BOOST SAE} {
  set inner [string tolower $port]_drive

  # ABC sizes for the clock period and leaves the gate ahead of each buf_8 at drive 0 or 1,
  # which adds about 0.4 ns at ss, 1.4 V, -40 C. Such a gate is taken to drive 2.
  dict for {base strengths} $families {
    if {[lsearch $strengths 2] < 0} continue
    foreach weak {0 1} {
      if {[lsearch $strengths $weak] >= 0} {
        yosys chtype -map ${base}_$weak ${base}_2 w:$port %ci1
      }
    }
  }

  yosys rename $port $inner
  yosys delete -port w:$inner
  yosys add -output $port 1
  yosys connect -set $port $inner
  yosys insbuf -buf sky130_fd_sc_hd__buf_8 A X w:$port
}

# A_Q and D_Q leave from flops of drive 2
yosys chtype -set sky130_fd_sc_hd__dfrtp_2 w:A_Q w:D_Q %u %ci1 t:sky130_fd_sc_hd__dfrtp_1 %i

# output cells in place
yosys select -assert-count 5 w:PRE_N w:WLE w:WDE w:BOOST w:SAE %u %u %u %u %ci1 t:sky130_fd_sc_hd__buf_8 %i
yosys select -assert-count 20 w:A_Q w:D_Q %u %ci1 t:sky130_fd_sc_hd__dfrtp_2 %i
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
