# antler_buffer

antler_buffer is a 16-word by 16-bit single-port 6T SRAM macro on SKY130, made for the header and
descriptor scratchpad of a network-interface chip. Its main figure is a clean write at 1.4 V, slow
corner, -40 C, made possible by a negative-bitline (NBL) write assist that is kicked through a
cap_mim_m3_1 capacitor. The assist is bounded by the reliability limit on WL minus BL (1.98 V) and
by the forward bias of the bitline junction when hot (BL at least -0.40 V). The macro runs from 1.4
to 1.95 V and from -40 to 125 C, with one access every 20 ns (four phases of a 200 MHz clock).

The circuit is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8 devices, and the controller
is synthesisable SystemVerilog on sky130_fd_sc_hd.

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

## 3 Access timing

The controller counts four phases of 5 ns. E0 is the rising clock edge that samples the request,
and E0.5 is the falling edge half a phase later. The events of each access are listed below.

| edge | read | write |
|---|---|---|
| E0 (0 ns) | A_Q registered, PRE_N high, WLE high | A_Q and D_Q registered, PRE_N high, WDE high |
| E0.5 (2.5 ns) | SAE high, WLE low | WLE high |
| E1 (5 ns) | | BOOST high when ASSIST is high |
| E2 (10 ns) | | WLE low |
| E3 (15 ns) | SAE low, PRE_N low | BOOST and WDE low, PRE_N low |

On a write the word line opens half a phase after the address is registered, so the predecoders
have settled before any row opens. The row decoder gates WLE with PRE_N, so no word line rises
while the precharge is on. The chip drives ASSIST high for VDD at or below 1.5 V only.

## 4 Results

Every row of the specification is listed below with its limit and the typical-corner figure. The
full set of corners and mismatch samples is judged by `signoff run` in CI, whose log prints every
figure. "Schematic" means the hand-written netlists with estimated wire loads and junction areas,
simulated in ngspice; nothing is extracted yet and no model exists yet. Each run named in the table
is `signoff sim signoff/antler_buffer.toml BENCH --corner tt` with the bench named, at the row's own
supply, temperature and sample count.

| row | limit | figure at tt | conditions | bench | source |
|---|---|---|---|---|---|
| function_tt | at least 512 bits | 512 bits | 1.8 V, 27 C | macro | schematic |
| function | at least 512 bits, every corner | 512 bits at tt | every corner in CI | macro | schematic |
| read_access | at most 8 ns | 3.54 ns | 1.8 V, 27 C | macro | schematic (column not drawn yet) |
| write_margin | at least 250 mV | 693 mV, worst of 20 | 1.4 V, -40 C | wm | schematic |
| read_snm | at least 120 mV | 336 mV, worst of 20 | 1.95 V, 125 C | snm | schematic |
| assist_wl_minus_bl | at most 1.98 V | 1.963 V, worst of 6 points | 1.4, 1.5, 1.95 V; -40, 125 C | assist | schematic (column not drawn yet) |
| assist_bl_min | at least -0.40 V | -0.322 V, worst of 6 points | 1.4, 1.5, 1.95 V; -40, 125 C | assist | schematic (column not drawn yet) |
| unselected_kept | at least 15 cells | 15 cells at all 6 points | 1.4, 1.5, 1.95 V; -40, 125 C | assist | schematic |
| sa_offset_sigma | at most 8 mV | 5.27 mV, sigma of 30 | 1.8 V, 27 C | saoff | schematic |
| standby_leakage | at most 10 uA | 1.49 uA (array 1.31, periphery 0.18) | ff_hot only, 1.95 V, 125 C | leak | schematic |
| supply_power | at most 0.6 mW | 0.244 mW (periphery 0.240, array 0.005) | 1.8 V, 27 C | power | schematic |
| model_read_access | at most 15% | not built | | model | model |
| ctrl_bench | 0 failures | not built | | ctrl | logic |
| ctrl_reset | 0 outputs | not built (`make ctrl-check` passes, 60 of 60) | | ctrl | logic |
| flow_setup_slack | at least 0 ns | not built | | flow | routed |
| flow_hold_slack | at least 0 ns | not built | | flow | routed |
| flow_route_violations | 0 | not built | | flow | routed |
| write_margin_no_assist (stretch) | at least 150 mV | 440 mV, worst of 20 | 1.4 V, -40 C | wm_noassist | schematic |
| standby_leakage_stretch (stretch) | at most 3 uA | 1.49 uA | ff_hot only | leak | schematic |
| function_words (project) | at least 256 bits | 256 bits | 1.8 V, 27 C | words | schematic |

The standby rows are run at ff_hot alone, as the specification names that corner, so their figure
is from `--corner ff_hot`. A few figures beyond tt were taken the same way while designing. The
write margin is 609 mV worst of 20 at fs_hot (the write-weak process, `--corner fs_hot` at 1.4 V,
-40 C). Over all 30 assist points the worst WL minus BL is 1.966 V (ss_cold, 1.95 V, -40 C) and the
deepest written bitline -0.362 V (ff_hot, 1.5 V, -40 C), from `--corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0`. The read SNM is 286 mV worst of 20 at its weakest
corner, sf_cold (run at 1.95 V, 125 C). The macro bench at the two slow corners, `--corner ss_cold,sf_cold`, read all 512 bits right with a
read access of 5.45 ns (ss_cold) and 5.15 ns (sf_cold), and the deepest NBL node was -0.241 V.

The whole `signoff run` of commit 1b55dcf, run by `.ci/run` in a fresh clone with an empty HOME,
ended SIGNOFF OPEN, with every failing item on the pending list. Its worst figures over all corners
and samples (schematic) are listed below.

| row | worst figure | limit |
|---|---|---|
| function | 512 bits at every corner | at least 512 |
| read_access | 5.45 ns (ss_cold) | at most 8 ns |
| write_margin | 585 mV (ss_cold, worst of 20) | at least 250 mV |
| read_snm | 286 mV (sf_cold, worst of 20) | at least 120 mV |
| assist_wl_minus_bl | 1.966 V (ss_cold, 1.95 V, -40 C) | at most 1.98 V |
| assist_bl_min | -0.362 V (ff_hot, 1.5 V, -40 C) | at least -0.40 V |
| unselected_kept | 15 cells | at least 15 |
| sa_offset_sigma | 7.04 mV (ff_hot, 30 samples) | at most 8 mV |
| write_margin_no_assist (stretch) | 323 mV (fs_hot, worst of 20) | at least 150 mV |

The planted decoder fault (`tests/faults/rowdec_a3_tied_low.patch`) failed function_words in that
run, as it must.

The rows still open are listed, with their reasons, in `signoff/pending`, which CI prints.

## 5 Sign-off

The project needs the `signoff` command of this machine, which is its sign-off. `signoff run` on
each configuration in `signoff/` judges every row of the specification at its corners. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in `signoff/pending` with its reason, and nothing in this release is signed off while
that list holds a row. `signoff/antler_buffer.limits.toml` is a copy of the locked limits and is
never edited here.

## 6 Use

Two commands do all the set-up on a fresh machine of this kind (ngspice, Yosys, Icarus Verilog,
the sky130A kit under PDK_ROOT and `signoff` on the path):

| command | what it does |
|---|---|
| `make run` | synthesises the controller and runs the macro bench at tt, printing its figures |
| `make test` | what CI runs: build, unit tests, the controller check, `signoff run` on every configuration, and the pending list |

`make stimulus` writes the PWL sources and the array's initial state under `benches/inc/` from
`scripts/macro_stimulus.py`; those files are generated and committed with their generator, and
`make test` checks that they are up to date. One bench at one corner runs with
`signoff sim signoff/antler_buffer.toml BENCH --corner tt --samples 0`.

## 7 Run time

The macro bench is the longest run: 1290 ns of the whole macro, controller included, took 20 CPU-minutes
at tt (`signoff sim signoff/antler_buffer.toml macro --corner tt`) and 28 minutes at ss_cold with three
runs side by side. CI runs about 460 simulations in all, most of them the mismatch samples of the
write-margin and offset benches, and the planted fault reruns the words bench. The CI run of commit
1b55dcf took 3721 s of wall time on 8 cores, over the 30-minute target: the spec check took 51
minutes and the fault 11 minutes after it. CI prints its own wall time as its last line.
