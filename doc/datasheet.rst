.. ------------------------------------------------------------------------------------------------
.. datasheet.rst  antler_buffer datasheet
.. ------------------------------------------------------------------------------------------------

=======================
antler_buffer datasheet
=======================

1 Design
========

antler_buffer is a 16-word by 16-bit single-port 6T SRAM macro on SKY130 for the header and
descriptor scratchpad of a network-interface chip. It writes cleanly at 1.4 V, slow corner, -40 C,
with a negative-bitline (NBL) write assist: during a write the driver's low side is kicked below
ground through a cap_mim_m3_1 boost capacitor, which strengthens the access device against the
cell's pull-up. A second MIM capacitor from the driver's low side to ground divides the kick, so its
depth follows the ratio of the two rather than the MIM corner. The kick is bounded twice. WL minus BL must never exceed 1.98 V (10% above the nominal
1.8 V), and the written bitline must stay at or above -0.40 V, below which its n+ junctions begin
to conduct when hot. A capacitive kick grows with VDD, so the chip raises the ASSIST pin only from
1.4 to 1.5 V.

The macro contains a 16 x 16 array of 6T cells on nfet_01v8 and pfet_01v8, a static predecoded row
decoder with word-line drivers, and 16 identical columns, each with a PMOS precharge and equaliser,
the boosted write driver and an untrimmed StrongARM latch sense amplifier with an SR output latch.
A routed controller on sky130_fd_sc_hd sequences every access from a 200 MHz clock, four
phases an access (50 MHz). There is no column multiplexer, so a raised word line reads or writes
the whole word. The macro holds no feedback amplifier and no self-biased block, so no stability or
start-up figure applies.

The blocks are hand-written SPICE and the controller is SystemVerilog. The bitcell
(``layout/bitcell.py``), the array tiled from it (``layout/array.py``) and the column periphery
(``layout/column.py``) are drawn, and every bench simulates the extracted bitcell and column. A real-number
SystemVerilog model (``model/antler_buffer_model.sv``) stands for the macro in logic simulation.

2 Pins
======

The macro's pins are those of the controller plus the data outputs and supplies, as listed below.

===========  =========  ===================================================================
Pin          Direction  Function
===========  =========  ===================================================================
CLK          in         200 MHz clock; every fourth rising edge (E0) starts an access slot
RST_N        in         asynchronous reset, low active; the first rising edge after release
                        is E0
CEN          in         chip enable, low active, sampled at E0
WEN          in         write enable, low active, sampled at E0
A[3:0]       in         word address, sampled at E0
D[15:0]      in         write data, sampled at E0 of a write
ASSIST       in         NBL assist enable; high only for VDD at or below 1.5 V, steady across
                        an access
DOUT[15:0]   out        read data, held from a read until the next read
VDD          supply     periphery and controller
VDDA         supply     array (tied to VDD in this release)
VSS          supply     ground
===========  =========  ===================================================================

3 Operating conditions
======================

The macro is specified over the ranges below. The corners at which every figure is judged follow.

=========================  ==============================================
Quantity                   Range
=========================  ==============================================
Supply VDD, VDDA           1.4 to 1.95 V
Junction temperature       -40 to 125 C
Clock                      200 MHz, one access every four cycles
ASSIST                     high for VDD <= 1.5 V, low above
DOUT load                  one flop D pin and 10 fF of wire a bit
=========================  ==============================================

==========  =======  ======  =======  ===============
Corner      Process  VDD     Temp     MIM and poly
==========  =======  ======  =======  ===============
tt          tt       1.8 V   27 C     typical
ss_cold     ss       1.4 V   -40 C    low
ff_hot      ff       1.95 V  125 C    high
sf_cold     sf       1.4 V   -40 C    low
fs_hot      fs       1.95 V  125 C    high
==========  =======  ======  =======  ===============

4 Timing
========

The controller counts four phases of 5 ns. E0 is the rising clock edge that samples the request,
and E0.5 the falling edge half a phase later. The events of each access are given below.

================  =============================================  ==============================================
Edge              Read                                           Write
================  =============================================  ==============================================
E0 (0 ns)         A_Q and D_Q registered, PRE_N high, WLE high   A_Q and D_Q registered, PRE_N high, WDE high
E0.5 (2.5 ns)     SAE high                                       WLE high
E1 (5 ns)         WLE low                                        BOOST high when ASSIST is high
E1.5 (7.5 ns)     SAE low
E2 (10 ns)                                                       WLE low
E3 (15 ns)        PRE_N low                                      BOOST and WDE low, PRE_N low
================  =============================================  ==============================================

A_Q and D_Q are loaded at every E0, idle slots too, and the write drivers use D_Q only while WDE is
high. A read row stays open until E1, after SAE, and the output latch of each column holds DOUT
once SAE falls at E1.5. RST_N must span a rising edge of CLK, because the two flops that feed the
falling-edge flops have no reset and clear on that edge.

Read access runs from E0 at the clock pin to the moment the last DOUT bit is within 10% of its final
rail, and is at most 8 ns at every corner (section 5). DOUT then holds until the next read's SAE.
The request inputs must be stable from half a slot before E0 in the benches (10 ns), and the
controller samples them at E0 only.

RST_N may be asserted only between accesses if the memory's contents are to be kept. A reset during
an access clears PRE_N, the address and WLE at once while the decoder still holds the word line up,
so the access is aborted and the accessed word is lost (design notes 9.1).

5 Results
=========

Every row of the specification is listed below with its limit and its worst figure over the corners,
samples and points that ``signoff run signoff/antler_buffer.toml`` judges, followed by the project's
own rows. All figures are from the CI run of commit 083710f (``.ci/run`` in a fresh clone with an
empty HOME), whose verdict is SIGNOFF PASS. The source column says where each figure comes from:
"extracted" is the drawn bitcell and column periphery extracted by Magic (capacitance) in the
hand-written array, row decoder and macro netlists with the floorplan's wire loads, "schematic" the
hand-written netlists alone, "model" the real-number model, "logic" the RTL in Icarus, "routed" the
controller after the OpenROAD flow, and "drawn" the GDS. signoff's own table calls every row of
this configuration "met on the schematic", while its run folders hold the extracted bitcell and
column in each deck.

=================================  ===========  =========  ==================================  ===============
Row                                Limit        tt         Worst (where)                       Source
=================================  ===========  =========  ==================================  ===============
function_tt                        >= 512 bits  512        512 at tt                           extracted
function                           >= 512 bits  512        512 at every corner                 extracted
read_access                        <= 8 ns      4.09 ns    7.09 ns (ss_cold)                   extracted
write_margin                       >= 250 mV    662 mV     588 mV (fs_hot, 1.4 V, -40 C)       extracted
read_snm                           >= 120 mV    320 mV     271 mV (sf_cold, 1.95 V, 125 C)     extracted cell
assist_wl_minus_bl                 <= 1.98 V    1.962 V    1.965 V (ss_cold, 1.95 V, -40 C)    extracted
assist_bl_min                      >= -0.40 V   -0.289 V   -0.309 V (ff_hot, 1.5 V, 125 C)     extracted
unselected_kept                    >= 15 cells  15         15 at all 30 points                 extracted
sa_offset_sigma                    <= 8 mV      4.07 mV    4.64 mV (fs_hot)                    extracted
standby_leakage                    <= 10 uA                1.59 uA (ff_hot only)               extracted
supply_power                       <= 0.6 mW    0.490 mW   (tt only)                           extracted
model_read_access                  <= 15%       6.2%       6.2% (tt)                           model
ctrl_bench                         0 failures   0          (no corner)                         logic
ctrl_reset                         0 outputs    0          (no corner)                         logic
flow_setup_slack                   >= 0 ns      0.089 ns   slow Liberty corner                 routed
flow_hold_slack                    >= 0 ns      0.235 ns   fast Liberty corner                 routed
flow_route_violations              0            0                                              routed
write_margin_no_assist (stretch)   >= 150 mV    438 mV     288 mV (fs_hot, 1.4 V, -40 C)       extracted
standby_leakage_stretch (stretch)  <= 3 uA                 1.59 uA (ff_hot only)               extracted
function_words (project)           >= 256 bits  256        (tt only)                           extracted
rowdec_rows (project)              >= 16 rows   16         16 at every corner                  schematic
write_margin_1v51 (project)        >= 100 mV               362 mV (fs_hot, 1.51 V, -40 C)      extracted
assist_nbl_min (project)           >= -0.40 V   -0.344 V   -0.361 V (ff_hot, 1.5 V, 125 C)     extracted
read_kept (project)                >= 1         (not run)  1 in all 40 samples (sf, fs)        extracted
sense_pair_centroid (project)      <= 0.005 um  0 um       0 um for each of the three pairs    drawn
array_tap_distance (project)       <= 15 um     1.335 um   (tt only)                           drawn
write_margin_mim_low (project)     >= 250 mV               522 mV (fs_cold_mim_low)            extracted
model_bitline_error_pct (project)  <= 15%       13.3%      13.7% (ff_hot)                      model
model_ctrl_failures (project)      0 failures   0          0 at every corner                   logic
=================================  ===========  =========  ==================================  ===============

The write margins, read SNM and offset are the worst of 20 (30 for the offset's sigma) mismatch
samples at each corner, and read_kept holds for each of 20 samples at sf and at fs, 1.95 V, 125 C.
Each write-margin trial writes a value and then its inverse, so the figure is
the worse of the two writes, and the assist rows take the lower of the two bitlines (design notes
4.12). The write margins are the middles of 75 mV intervals (18.75 mV for write_margin_mim_low, at
the project corner fs, 1.4 V, -40 C, MIM low) and the offsets of 3.75 mV intervals (design notes
5.1). The assist adds 150 to 300 mV on every sample of every write-margin corner (design notes
3.17). The offset of each sample is searched after a decision of 0 and after one of 1, and the row
takes the one of larger magnitude. Its sigma over 30 samples is 4.07 mV at tt, 4.22 mV at ss_cold,
4.57 mV at ff_hot, 4.31 mV at sf_cold and 4.64 mV at fs_hot. The NBL node inside the write driver
lies up to 52 mV below the written bitline (design notes 3.14). The controller in every
whole-macro bench is the routed netlist of the OpenROAD flow (design notes 9.3).

6 Curves
========

The plots below come from ``make plots`` (``studies/plots.toml``), each from one ``signoff sim`` run
at tt with nominal devices, and name their bench and conditions. The bitcell and the column are
extracted in every one that contains them.

.. figure:: read.png

   Read of row 10 through the whole macro and controller at tt, 1.8 V, 27 C (``plot_read``). SAE
   fires at E0.5, DOUT0 crosses half the supply 3.84 ns after E0, and SAE falls at E1.5. The
   controller is the routed netlist, whose PRE_N leaves its flop unbuffered, so the word line rises
   about 1.4 ns after E0. The high bitline drops by the sense amplifier's kickback while the word
   line is open until E1 (design notes 7.2).

.. figure:: nbl.png

   Write of 0 into row 0 at tt, 1.4 V, -40 C with ASSIST high (``plot_nbl``), the first of the
   bench's two writes. The cell flips before BOOST fires, and the kick through the boost and
   divider capacitors takes the written bitline to -257 mV.

.. figure:: write_margin.png

   Write-margin search at tt, 1.4 V, -40 C (``plot_write_margin``): QB of the written cell for
   each trial word-line level of the four halvings, a 0 written in the first slot and a 1 in the
   second, passes and failures apart.

.. figure:: butterfly.png

   Read butterfly of the accessed cell at tt, 1.95 V, 125 C (``plot_butterfly``), with the largest
   square of each lobe (372 mV).

.. figure:: column_layout.png

   Column periphery as drawn by ``layout/column.py``, 32.32 x 32.31 um, with the sense amplifier's
   pairs in common centroid.

7 Model
=======

The model takes the controller's lines and VDD, and composes its read access from block figures
that the model bench simulates at the same corner:

   t_access = T/2 + T_SAE + T_SA0 + TAU_SA ln(DV_REF / dv),
   dv = VDD (1 - exp(-(t_SAE - t_WL - T_BL) / TAU_BL)),

with T/2 the half phase to E0.5, T_SAE the controller's SAE delay into the column pins, T_BL and
TAU_BL the bitline swing of one cell, and T_SA0 and TAU_SA the sense amplifier and output latch
from SAE to DOUT at 0.9 and 0.25 of VDD. A write stores its word where the block run's write margin
is positive, and a read below 48 mV of differential returns X. The model also carries the NBL depth
of the assist block run and flags the assist bounds and the controller's protocol slips. Its read
access against a whole-path transistor read at each corner, and its bitline development (word
line at 50% to a bitline split of half the supply) against the same interval in that read, are
given below (``model`` bench, CI run of commit 083710f).

==========  ==========  ===========  ======  ==========  ===========  ======
Corner      Model       Transistors  Error   Model BL    Transistors  Error
                                             (ps)        BL (ps)
==========  ==========  ===========  ======  ==========  ===========  ======
tt          3.827 ns    4.081 ns     6.2%    237.0       273.5        13.3%
ss_cold     6.612 ns    7.047 ns     6.2%    463.1       512.7        9.7%
ff_hot      3.626 ns    3.762 ns     3.6%    214.2       248.4        13.7%
sf_cold     6.283 ns    6.679 ns     5.9%    328.6       354.2        7.2%
fs_hot      3.677 ns    3.849 ns     4.5%    283.2       325.2        12.9%
==========  ==========  ===========  ======  ==========  ===========  ======

The model reads early by 3.6 to 6.2% at every corner and develops its bitlines early by 7.2 to
13.7%, closest to the 15% limit at ff_hot. It leaves out the kickback on the high bitline and the
worst of 16 DOUT bits. At a split of 10% of the supply it misses the transistors by more than 15% at
tt and fs_hot, a shortfall of the bitline block that stays open (design notes 8.5). The controller's bench
also runs on each corner's fitted figures, with no failure at any corner (design notes 8.6).

The boost-capacitor slip of ``tests/faults/boost_cap_slip.patch`` (the divider capacitor left out)
moves the model's assist depth at ss_cold from -0.240 V to -0.319 V (design notes 8.3).

8 Controller
============

The controller is ``rtl/antler_ctrl.sv``. Its self-checking testbench against the model and its
reset test in Icarus form the ``ctrl`` bench, and ``flow/run_flow.sh`` takes it through the kit's
stock OpenROAD flow (sky130hd) with a slow (ss_n40C_1v40) and a fast (ff_100C_1v95) Liberty corner
and a 5% derate. The figures are given below (CI run of commit 083710f).

==================================  ===========  ==========
Figure                              Limit        Result
==================================  ===========  ==========
Testbench failures                  0            0
Outputs unknown after reset         0            0
Setup slack, worst corner           >= 0 ns      0.089 ns
Hold slack, worst corner            >= 0 ns      0.235 ns
Routing violations                  0            0
==================================  ===========  ==========

The worst setup path is the write row's half-phase edge of WLE at the slow corner. SAE and WLE are
constrained by what the macro does with them, SAE by the 8 ns read access less the columns' own
1.60 ns and WLE by the launch of BOOST at E1 (design notes 9.2).

9 Physical design
=================

The bitcell is drawn under the kit's logic rules, with no SRAM rule area and no waiver, with its
diffusion along the word line. It is 2.84 um along the word line and 2.65 um along the bitline
(7.53 um2), against 1.20 by 1.58 um (1.90 um2) for the kit's OpenRAM cell under SRAM rules. The
word line is poly inside the cell and met1 along the row, BL and BLB run in met2 with the same
neighbours, and the rails are met1 along the row. Each half cell carries a corner p-tap on VSS and
n-tap on VDDA, because Magic's rules refuse a lone cell without them, so the array needs no tap
strip and no diffusion lies farther than 1.335 um from its tap. The array is the cell tiled 16 by
16, mirrored about both axes. The figure shows the cell and the array.

.. figure:: bitcell_layout.png

   Bitcell as drawn by ``layout/bitcell.py``, 2.84 x 2.65 um.

.. figure:: array_layout.png

   Array of 16 x 16 cells as tiled by ``layout/array.py``, 45.44 x 42.40 um of cells, with the
   rail straps beyond column 15.

The macro is planned as abutting tiles at this pitch, as listed below. Drawn sizes are from the
scripts, the controller's from the OpenROAD flow at 60% utilization (``make floorplan``), and the
rest are budgets, the column periphery among them until it is redrawn as a tile two pitches wide.

==================================  ==========================  ===========
Block                               Size                        Source
==================================  ==========================  ===========
Bitcell                             2.84 x 2.65 um              drawn
Array, 16 x 16                      45.44 x 42.40 um            drawn
Array with dummy rows and columns   51.12 x 47.70 um            18 x 18 pitches
Word-line drivers                   16 x 47.70 um               budget
Column periphery, two tiers         45.44 x 100 um              budget
Predecoders and line drivers        16 x 100 um                 budget
Controller                          47.71 x 47.71 um            routed
Macro without the controller        67.12 x 147.70 um           9,914 um2, 38.7 um2 a bit
Macro with the controller           67.12 x 195.41 um           13,116 um2, 51.2 um2 a bit
==================================  ==========================  ===========

The lines that are not drawn yet take their wire loads from the lengths below, at 0.15 fF/um
(design notes 10). The word lines and bitlines are drawn in the cells, and the macro adds the
dummy column or row that each crosses and 1.4 fF of coupling between neighbouring columns'
bitlines.

=================  ==========  ===========
Line               Length      Load
=================  ==========  ===========
Predecode P, Q     47.7 um     7.2 fF
WDE, BOOST, SAE    182 um      27.3 fF
PRE_N              207 um      31 fF
WLE, A_Q           108 um      16.2 fF
D_Q                85, 35 um   12.8, 5.3 fF
=================  ==========  ===========

10 Carry to SKY130
==================

The design carries a 6T macro with an NBL assist onto SKY130 with the following consequences.

- Supply. The kit's 1.8 V devices allow 1.4 to 1.95 V. At 1.4 V and -40 C the assist is worth
  most, and at 1.95 V a kick of the same capacitor would break the 1.98 V bound on WL minus BL. The
  chip therefore drives ASSIST high only up to 1.5 V, and the project row write_margin_1v51 holds
  the margin just above that point with the assist off (362 mV worst, at fs_hot).
- No high-threshold nfet. The kit's models hold pfet_01v8_hvt but no high-threshold nfet, so the
  cell's pull-downs and access devices are nfet_01v8. The array's standby current at ff, 1.95 V,
  125 C is set by their leakage. The off PMOS of the word-line drivers use pfet_01v8_hvt.
- Cells under logic rules. The bitcell is drawn from logic-rule devices (W at least 0.42 um, L at
  least 0.15 um; the cell's devices are 0.18 um long) with its own taps, not a foundry SRAM cell,
  and at 7.53 um2 it is four times the kit's OpenRAM cell. The drawn column periphery is about 11
  such pitches wide and is to be redrawn as a tile two pitches wide in two tiers.
- Junction limit when hot. The written bitline's n+ junctions (write driver and access devices)
  forward-bias below about -0.40 V at 125 C, which bounds the kick at the hot corners. The deepest
  written bitline over every corner and supply with ASSIST as pinned is -0.309 V, and of the NBL
  node inside the write driver -0.361 V, both at ff_hot, 1.5 V, 125 C.

11 Open items
=============

``signoff/pending``, which CI prints, holds two rows. The CI run of commit 083710f took 208.5
CPU-minutes, over the project's ceiling of 200 and its target of 170 (design notes 5.1). The dummy
edge cell is drawn and clean in the kit's KLayout deck, and its Magic DRC and LVS come with the
assembled macro. The column periphery is still about 11 bitcell pitches wide and is to be redrawn as
a tile two pitches wide with the control-line drivers (V2, P2, P3 and V12 of the review), and the
routed PRE_N delays the read word line (V11).
