# antler_buffer

antler_buffer is a 16-word by 16-bit single-port 6T SRAM macro on SKY130, made for the header and
descriptor scratchpad of a network-interface chip. Its main figure is a clean write at 1.4 V, slow
corner, -40 C, made possible by a negative-bitline (NBL) write assist that is kicked through a
cap_mim_m3_1 capacitor and divided against a second one. The assist is bounded by the reliability limit on WL minus BL (1.98 V) and
by the forward bias of the bitline junction when hot (BL at least -0.40 V). The macro runs from 1.4
to 1.95 V and from -40 to 125 C, with one access every 20 ns (four phases of a 200 MHz clock).

The circuit is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8 devices, and the controller
is synthesisable SystemVerilog on sky130_fd_sc_hd. The column periphery is drawn by a klayout.db
script, and every bench simulates its extraction.

## 1 Block diagram

The controller sequences every access, and the macro holds no timing of its own beyond gate delays.

```
 CLK, RST_N, CEN, WEN, A[3:0], D[15:0], ASSIST
        |
 +------v------------+  A_Q[3:0]  +-------------+  WL[15:0]  +---------------------------+
 | antler_ctrl       |----------->| rowdec      |----------->| array, 16 x 16 bitcells   |
 | (sky130_fd_sc_hd) |  WLE       | predecoders |            | (VDDA, VSS)               |
 | phase ring        |----------->| WL drivers  |            +-------------+-------------+
 +--+-----+-----+----+  PRE_N --->| PRE_N gate  |                  BL, BLB x16
    |PRE_N|WDE  |BOOST, SAE, D_Q  +-------------+    +--------------v--------------+
    +-----+-----+---------------------------------->| column x16                  |
                                                     | precharge and equalizer     |
                                                     | write driver, Cboost, NBL   |
                                                     | latch sense amp, SR latch   |--> DOUT[15:0]
                                                     +-----------------------------+
```

The macro has no column multiplexer, so every cell on a raised word line is written or read. During
a write the only disturbed cells are the 15 unselected cells of each column, whose pass gates see
the negative bitline.

## 2 Blocks

Each block is one file under `netlists/`. The table gives the files and their ports.

| block | file | ports |
|---|---|---|
| bitcell | bitcell.sp | BL BLB WL VDDA VSS |
| array | array.sp | BL0..BL15 BLB0..BLB15 WL0..WL15 VDDA VSS |
| row decoder | rowdec.sp | A0..A3 WLE PRE_N WL0..WL15 VDD VSS |
| precharge | precharge.sp | BL BLB PRE_N VDD |
| write driver | write_driver.sp | BL BLB D WDE BOOST VDD VSS |
| sense amplifier | sense_amp.sp | BL BLB SAE DOUT VDD VSS |
| column | column.sp | BL BLB PRE_N WDE BOOST SAE D DOUT VDD VSS |
| macro | antler_buffer.sp | A_Q0..3 D_Q0..15 PRE_N WLE WDE BOOST SAE DOUT0..15 VDD VDDA VSS |
| controller | rtl/antler_ctrl.sv | CLK RST_N CEN WEN A[3:0] D[15:0] ASSIST, and the macro's inputs |
| model | model/antler_buffer_model.sv | the macro's inputs, VDD as a real, DOUT[15:0] |

The column periphery (precharge, write driver with its cap_mim_m3_1 boost and divider capacitors,
and sense amplifier) is drawn by `layout/column.py` into `build/layout/column.gds` (`make layout`). The sense
amplifier is a cell of its own with each matched pair (input, latch nmos, latch pmos) in common
centroid with end dummies, its matched nets on the same layers with equal via counts, and both
rails strapped on both sides. `scripts/centroid.py` reads the gate centroids back from the GDS for
the sense_pair_centroid rows. The cell is 32.32 by 32.31 um (1044 um2 by signoff's LVS), about 11
bitcell pitches of the 3.0 um estimate wide, so the array is spread or the periphery folded at
assembly. `signoff/column.toml` judges it alone: DRC in the kit's KLayout deck and in Magic, LVS,
capacitance extraction (188 fF of wiring) and one row on the column. The picture is
`doc/column_layout.png` (`make layout-png`).

![column layout](doc/column_layout.png)

## 3 Access timing

The controller counts four phases of 5 ns. E0 is the rising clock edge that samples the request,
and E0.5 is the falling edge half a phase later. The events of each access are listed below.

| edge | read | write |
|---|---|---|
| E0 (0 ns) | A_Q and D_Q registered, PRE_N high, WLE high | A_Q and D_Q registered, PRE_N high, WDE high |
| E0.5 (2.5 ns) | SAE high | WLE high |
| E1 (5 ns) | WLE low | BOOST high when ASSIST is high |
| E1.5 (7.5 ns) | SAE low | |
| E2 (10 ns) | | WLE low |
| E3 (15 ns) | PRE_N low | BOOST and WDE low, PRE_N low |

A_Q and D_Q are loaded at every E0, idle slots too, and the write drivers use D_Q only while WDE
is high. On a write the word line opens half a phase after the address is registered, so the
predecoders have settled before any row opens. A read row stays open until E1, after SAE, and the
output latch of each column holds DOUT once SAE falls. The row decoder gates WLE with PRE_N, so no
word line rises while the precharge is on. The chip drives ASSIST high for VDD at or below 1.5 V
only. RST_N must span a rising edge of CLK, and it may be asserted only between accesses if the
contents are to be kept, because a reset aborts an access with its word line still open.

The real-number model composes its read access from block runs at the corner (controller to SAE
including the half phase, word line, bitline swing, sense and output), carries the assist depth and
write margin of the column's own runs, and counts the controller's protocol slips. Its bench
(`model/run_model.py`) compares its read access and its bitline development with a 30 ns
whole-path transistor read at every corner, and runs the controller's bench against the model on
that corner's fitted figures. The controller is also checked against the model's typed defaults by
`benches/ctrl/` in Icarus and routed by the kit's stock OpenROAD flow (`flow/route.sh`), whose final
netlist is the controller that the transistor benches simulate.

## 4 Results

Every row of the specification, with its limit, its figure at tt and its worst figure over the
corners, samples and points that `signoff run` judges, is tabulated in the datasheet
(`doc/datasheet.rst`, section 5), with the source of each figure. All are from the CI run of commit
c837baa (`.ci/run` in a fresh clone with an empty HOME). "Extracted" means the hand-written
netlists of the bitcell, array and row decoder with the column periphery extracted by Magic from its
drawing, in ngspice, and the controller as the routed netlist of the OpenROAD flow. The verdict of
that run is SIGNOFF PASS for `signoff/antler_buffer.toml` (28 of 28 spec items, 4 of 4 faults) and
for `signoff/column.toml`. `signoff/pending` holds one row, the CI time budget (section 7).

The planted faults failed their rows in the same run: the decoder slip
(`tests/faults/rowdec_predecode_slip.patch`) in rowdec_rows, the boost-capacitor slip
(`tests/faults/boost_cap_slip.patch`, the divider capacitor left out) in assist_bl_min, the
controller's sense-enable slip (`tests/faults/ctrl_sae_rising.patch`) in ctrl_bench and, at every
corner, in model_ctrl_failures, and the layout fault (`tests/faults/column_layout_blb_open.patch`)
in the column's LVS.

The table below sets the figures of this release beside those of the CI run of commit 0dd9493,
whose write benches wrote a 0 alone, whose assist had one boost capacitor, and whose benches
simulated the project's own synthesised controller.

| row | one write, one capacitor (0dd9493) | two writes, divider, routed controller (c837baa) |
|---|---|---|
| read_access, worst | 6.87 ns (ss_cold) | 6.95 ns (ss_cold) |
| write_margin, worst | 512 mV (ss_cold) | 588 mV (fs_hot) |
| write_margin_mim_low | not judged (288 mV in a later run) | 541 mV (fs, 1.4 V, -40 C, MIM low) |
| assist_bl_min, worst | -0.291 V (ff_hot, 1.5 V, 125 C) | -0.313 V (ff_hot, 1.5 V, 125 C, BLB) |
| assist_nbl_min, worst | -0.361 V (ff_hot, 1.5 V, 125 C) | -0.365 V (ff_hot, 1.5 V, 125 C) |
| supply_power | 0.496 mW | 0.483 mW |
| sa_offset_sigma, worst | 4.64 mV (sf_cold) | 4.45 mV (sf_cold) |
| model_bitline_error_pct, worst | not judged | 7.7% (ff_hot) |

The assist now adds 206 to 375 mV at every sample of every write-margin corner, where the single
capacitor's kick was bled away at the low MIM corner (design notes 3.17). The write of a 1 and the
kick on BLB are judged as well (design notes 4.12). The routed controller leaves PRE_N straight from
a flop, so the read word line is later and the read access slightly longer (design notes 9.3).

Corner crossings, the macro at 1.51 V with the assist off, the read-path budget, the convergence of
every stepped bench, the model and the controller's flow are in `doc/design_notes.rst`, sections 5
to 9.

## 5 Sign-off

The project needs the `signoff` command of this machine, which is its sign-off. `signoff run` on
each configuration in `signoff/` judges every row of the specification at its corners. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in `signoff/pending` with its reason, and nothing in this release is signed off while
that list holds a row. `signoff/antler_buffer.limits.toml` is a copy of the locked limits and is
never edited here.

## 6 Use

The commands below need ngspice, Yosys, Icarus Verilog, Magic, Netgen, KLayout with its Python
module, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, the sky130A kit under PDK_ROOT and
`signoff` on the path, as on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make ctrl` | routes the controller through the stock OpenROAD flow (`build/flow`) and writes its final netlist as kit-cell SPICE for the benches (`build/ctrl`) |
| `make run` | routes the controller, draws the column and runs the macro bench at tt |
| `make test` | what CI runs: build, unit tests, the controller check, `signoff run` on every configuration, and the pending list |
| `make crossings` | the block benches at the corner crossings and the macro at 1.51 V, outside CI (`build/crossings/table.rst`) |
| `make ctrl-bench` | the controller's bench against the model and its reset test (`build/ctrl_bench`) |
| `make flow` | the routed slack and violations of the built controller (`build/flow/report`) |
| `make plots` | the datasheet's plots from bench runs at tt, outside CI (installs matplotlib into `build/venv` from PyPI) |

`make stimulus` writes the PWL sources and the array's initial state under `benches/inc/` from
`scripts/macro_stimulus.py`; those files are generated and committed with their generator, and
`make test` checks that they are up to date. One bench at one corner runs with
`signoff sim signoff/antler_buffer.toml BENCH --corner tt --samples 0`, and with
`--at step_scale=0.25` at a quarter of its time step.

## 7 Run time

The CI runs of commits c837baa and 26cab2d, whose benches are the same, took 2706 s and 2827 s of
wall time on 8 cores (`signoff run -j 6`, set by `.ci/run` from the 22 GB available at 3.6 GB a job)
and 190.1 and 200.0 CPU-minutes of their children. That is within the budget of 200 but not near the
170 that keep a 2-core run well inside its 120 minutes, and the figure moves by up to 15% from run
to run on this machine, so the budget stands in `signoff/pending`. The whole-macro runs take about
120 CPU-minutes, because the routed controller costs about 30% more to simulate than the synthesised
one. The levers taken and those measured and not taken are listed in design notes 5.1. `.ci/run`
prints its wall time and CPU time as its last lines.
