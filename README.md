# antler_buffer

antler_buffer is a 16-word by 16-bit single-port 6T SRAM macro on SKY130, made for the header and
descriptor scratchpad of a network-interface chip. Its main figure is a clean write at 1.4 V, slow
corner, -40 C, made possible by a negative-bitline (NBL) write assist that is kicked through a
cap_mim_m3_1 capacitor and divided against a second one. The assist is bounded by the reliability limit on WL minus BL (1.98 V) and
by the forward bias of the bitline junction when hot (BL at least -0.40 V). The macro runs from 1.4
to 1.95 V and from -40 to 125 C, with one access every 20 ns (four phases of a 200 MHz clock).

The circuit is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8 devices, and the controller
is synthesisable SystemVerilog on sky130_fd_sc_hd. The bitcell, the 16 x 16 array tiled from it and
the column periphery are drawn by klayout.db scripts, and every bench simulates the extracted
bitcell and column.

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

## 2 Results

Every row of the specification and every row of the project's own is listed below with its limit and
its worst figure over the corners, samples and points that `signoff run` judges. All figures are from the CI run of commit 083710f (`.ci/run` in a fresh clone with an empty HOME), whose verdict is SIGNOFF PASS on all four configurations, and the run column names the configuration that judged each row. The
source says where a figure comes from: "extracted" is the drawn bitcell and column periphery
extracted by Magic (capacitance) in the hand-written array, row decoder and macro netlists with the
floorplan's wire loads and the routed controller, "schematic" the hand-written netlists alone,
"model" the real-number model, "logic" the RTL in Icarus, "routed" the controller after the
OpenROAD flow, and "drawn" the GDS.

| row | limit | worst (corner) | source | run |
|---|---|---|---|---|
| function_tt | at least 512 bits | 512 (tt) | extracted | 083710f, antler_buffer |
| function | at least 512 bits | 512 at every corner | extracted | 083710f, antler_buffer |
| read_access | at most 8 ns | 7.09 ns (ss_cold); 4.09 ns at tt | extracted | 083710f, antler_buffer |
| write_margin | at least 250 mV | 587.5 mV (fs_hot, 1.4 V, -40 C) | extracted | 083710f, antler_buffer |
| read_snm | at least 120 mV | 270.7 mV (sf_cold, 1.95 V, 125 C) | extracted | 083710f, antler_buffer |
| assist_wl_minus_bl | at most 1.98 V | 1.965 V (ss_cold, 1.95 V, -40 C) | extracted | 083710f, antler_buffer |
| assist_bl_min | at least -0.40 V | -0.309 V (ff_hot, 1.5 V, 125 C) | extracted | 083710f, antler_buffer |
| unselected_kept | at least 15 cells | 15 at all 30 points | extracted | 083710f, antler_buffer |
| sa_offset_sigma | at most 8 mV | 4.64 mV (fs_hot, sigma of 30) | extracted | 083710f, antler_buffer |
| standby_leakage | at most 10 uA | 1.59 uA (ff_hot) | extracted | 083710f, antler_buffer |
| supply_power | at most 0.6 mW | 0.490 mW (tt) | extracted | 083710f, antler_buffer |
| model_read_access | at most 15% | 6.2% (tt) | model | 083710f, antler_buffer |
| ctrl_bench | 0 failures | 0 | logic | 083710f, antler_buffer |
| ctrl_reset | 0 outputs | 0 | logic | 083710f, antler_buffer |
| flow_setup_slack | at least 0 ns | +0.089 ns (slow Liberty corner) | routed | 083710f, antler_buffer |
| flow_hold_slack | at least 0 ns | +0.235 ns (fast Liberty corner) | routed | 083710f, antler_buffer |
| flow_route_violations | 0 | 0 | routed | 083710f, antler_buffer |
| write_margin_no_assist (stretch) | at least 150 mV | 287.5 mV (fs_hot, 1.4 V, -40 C) | extracted | 083710f, antler_buffer |
| standby_leakage_stretch (stretch) | at most 3 uA | 1.59 uA (ff_hot) | extracted | 083710f, antler_buffer |
| function_words (project) | at least 256 bits | 256 (tt) | extracted | 083710f, antler_buffer |
| rowdec_rows (project) | at least 16 rows | 16 at every corner | schematic | 083710f, antler_buffer |
| write_margin_1v51 (project) | at least 100 mV | 362.5 mV (fs_hot, 1.51 V, -40 C) | extracted | 083710f, antler_buffer |
| write_margin_mim_low (project) | at least 250 mV | 521.9 mV (fs_cold_mim_low) | extracted | 083710f, antler_buffer |
| assist_nbl_min (project) | at least -0.40 V | -0.361 V (ff_hot, 1.5 V, 125 C) | extracted | 083710f, antler_buffer |
| read_kept (project) | at least 1 | 1 in all 40 samples (sf and fs, 1.95 V, 125 C) | extracted | 083710f, antler_buffer |
| sense_pair_centroid_input, _latch_n, _latch_p (project) | at most 0.005 um | 0 um each | drawn | 083710f, antler_buffer |
| array_tap_distance (project) | at most 15 um | 1.335 um | drawn | 083710f, antler_buffer |
| model_bitline_error_pct (project) | at most 15% | 13.7% (ff_hot) | model | 083710f, antler_buffer |
| model_ctrl_failures (project) | 0 failures | 0 at every corner | logic, model | 083710f, antler_buffer |
| bitcell read_snm (`bitcell.toml`) | at least 120 mV | 347.8 mV (ff_hot, 1.95 V, 125 C) | extracted cell | 083710f, bitcell |
| array_bitline_split (`array.toml`) | at least 50 mV | 1350.5 mV (ss_cold) | extracted array | 083710f, array |
| array_bitline_load (`array.toml`) | at most 10% | 4.1% (BL0) | extracted array | 083710f, array |
| array_word_line_load (`array.toml`) | at most 10% | 5.0% (WL0, WL15) | extracted array | 083710f, array |
| column_bl_min (`column.toml`) | at least -0.40 V | -0.207 V (ss_cold) | extracted column | 083710f, column |

The planted faults failed their checks in the same run: the decoder slip
(`tests/faults/rowdec_predecode_slip.patch`) in rowdec_rows, the boost-capacitor slip
(`tests/faults/boost_cap_slip.patch`, the divider capacitor left out) in assist_bl_min (-0.428 V),
the controller's sense-enable slip (`tests/faults/ctrl_sae_rising.patch`) in ctrl_bench and, at
every corner, in model_ctrl_failures, and the layout faults in LVS: the column's BLB open
(`tests/faults/column_layout_blb_open.patch`), the bitcell's open q band
(`tests/faults/bitcell_layout_q_open.patch`) and the array's misplaced cell
(`tests/faults/array_tile_unmirrored.patch`).

## 3 Blocks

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

The bitcell is drawn by `layout/bitcell.py` under the kit's logic rules, with no SRAM rule area, in
2.84 by 2.65 um (7.53 um2), against 1.20 by 1.58 um for the kit's OpenRAM cell under SRAM rules.
Its diffusion runs along the word line, the word line is poly in the cell and met1 along the row,
BL and BLB are met2 with the same neighbours, and each half cell carries a corner p-tap and n-tap
on its rails, because Magic's rules refuse a lone cell without taps. `layout/array.py` tiles it 16
by 16, mirrored about both axes so that neighbours share bitline contacts and rails (45.44 by
42.40 um of cells, 50.58 um wide with the rail straps), and draws the dummy edge cell of the rows
and columns that the assembled macro will place around it. `signoff/bitcell.toml` and
`signoff/array.toml` judge each alone: DRC in the kit's KLayout deck and in Magic, LVS, extraction,
one row on the extracted block at three corners and a planted layout fault. The array's
capacitance against 16 lone cells and the floorplan are in design notes 1.6 and 10.

![bitcell layout](doc/bitcell_layout.png) ![array layout](doc/array_layout.png)

The column periphery (precharge, write driver with its cap_mim_m3_1 boost and divider capacitors,
and sense amplifier) is drawn by `layout/column.py` into `build/layout/column.gds` (`make layout`). The sense
amplifier is a cell of its own with each matched pair (input, latch nmos, latch pmos) in common
centroid with end dummies, its matched nets on the same layers with equal via counts, and both
rails strapped on both sides. `scripts/centroid.py` reads the gate centroids back from the GDS for
the sense_pair_centroid rows. The cell is 32.32 by 32.31 um (1044 um2 by signoff's LVS), about 11
drawn bitcell pitches wide, so it is to be redrawn as a tile two pitches wide in two tiers. `signoff/column.toml` judges it alone: DRC in the kit's KLayout deck and in Magic, LVS,
capacitance extraction (188 fF of wiring) and one row on the column. The picture is
`doc/column_layout.png` (`make layout-png`).

![column layout](doc/column_layout.png)

## 4 Access timing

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

## 5 Sign-off

The project needs the `signoff` command of this machine, which is its sign-off. `signoff run` on
each configuration in `signoff/` judges every row of the specification at its corners:
`antler_buffer.toml` the macro's rows on the extracted leaf cells, and `bitcell.toml`,
`array.toml` and `column.toml` each drawn block alone. Its last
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
| `make run` | routes the controller, draws the layouts and runs the macro bench at tt |
| `make test` | what CI runs: build, unit tests, the controller check, `signoff run` on every configuration, and the pending list |
| `make crossings` | the block benches at the corner crossings and the macro at 1.51 V, outside CI (`build/crossings/table.rst`) |
| `make ctrl-bench` | the controller's bench against the model and its reset test (`build/ctrl_bench`) |
| `make flow` | the routed slack and violations of the built controller (`build/flow/report`) |
| `make layout` | draws the bitcell (and a mirrored 4 x 4 tile for DRC across its edges), the array, the dummy edge cell and the column under `build/layout` |
| `make layout-png` | the layout pictures under `doc/` |
| `make floorplan` | routes the controller at 60% utilization for the floorplan's block size, outside CI (`build/floorplan`) |
| `make plots` | the datasheet's plots from bench runs at tt, outside CI (installs matplotlib into `build/venv` from PyPI) |

`make stimulus` writes the PWL sources and the array's initial state under `benches/inc/` from
`scripts/macro_stimulus.py`; those files are generated and committed with their generator, and
`make test` checks that they are up to date. One bench at one corner runs with
`signoff sim signoff/antler_buffer.toml BENCH --corner tt --samples 0`, and with
`--at step_scale=0.25` at a quarter of its time step.

## 7 Run time

The CI run of commit 083710f took 2863 s of wall time on 8 cores (`signoff run -j 6`, set by
`.ci/run` from the memory available at 3.6 GB a job) and 208.5 CPU-minutes of its children, over
the ceiling of 200 and the target of 170. The whole-macro runs take about 110
CPU-minutes at their five corners, the offset samples about 31 and the write-margin samples about
20, and the planted faults about 20. The same benches cost more on this machine than in the
recorded runs of earlier releases (an offset sample 12.7 CPU-seconds against 9, the same deck
before and after this change). The drawn bitcell costs the whole-macro benches nothing, the two
new configurations and the tap-distance row add about 1.7 CPU-minutes, and KLU in the
single-column benches took back about a third of a write-margin sample. The budget therefore stands in
`signoff/pending`, and the levers measured and not taken are listed in design notes 5.1. `.ci/run`
prints its wall time and CPU time as its last lines.
