.. ------------------------------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------------------------------------

==========================
antler_buffer design notes
==========================

Each note records a failure met while designing, what caused it, and what fixed it. Figures are
from the schematic unless a note says otherwise, and each names the run that showed it.

1 Bitcell and array
===================

1.1 SNM bench built from two half cells judged nothing
------------------------------------------------------

The first SNM bench broke the loop with two instances of a half cell, so that each transfer curve
came from the cell's own devices. signoff then reported the read_snm row as not measured, because
the bench held no instance of the bitcell that the row is about. The bench now holds one whole
bitcell and forces its storage nodes in turn through a switched resistor. The other node traces
the other half's curve, with its own access device and bitline as in a read. Both methods gave
395.1 mV at tt, 1.8 V.

1.2 Write-margin level limited by the decoder supply
----------------------------------------------------

An early write-margin bench fed the whole row decoder from the swept word-line level. At sf_cold the
decoder logic stopped switching below about 0.79 V, so the figure (252 mV) measured the decoder and
not the cell. The word-line drivers now take the swept level while the decoder logic stays on VDD.

1.3 Process corner names
------------------------

In the kit's model files sf is the fast nfet with the slow pfet, and fs the reverse. The write-weak
process for this cell (slow access device, strong pull-up) is therefore fs, and the read-weak one
sf. Both are run at both temperatures by the rows that use their `at` keys, so no row lost a
corner.

1.4 Lone cell without taps refused by Magic
-------------------------------------------

The first drawing of the bitcell held no tap, so that the array could take its taps from a strip
across the middle. The kit's KLayout deck passed it, but Magic's full rules, which signoff applies
to a cell placed alone, reported nwell.4 (every nwell must hold a metal-connected n-tap) and the
latch-up rules LU.2 and LU.3 (every diffusion within 15 um of a tap of the other kind). Each half
cell now carries a p-tap in its bottom corner on the VSS rail and an n-tap in its top corner on the
VDDA rail. The cell grew from 2.67 to 2.84 um along the word line (7.08 to 7.53 um2, 6% more), and
the array needs no tap strip. ``scripts/tap_distance.py`` gives 1.335 um from n diffusion to a
p-tap and 1.043 um from p diffusion to an n-tap in the drawn array (row array_tap_distance,
``signoff sim signoff/antler_buffer.toml tap_distance``).

1.5 Mirrored tile fault invisible to LVS
----------------------------------------

The first tiling fault left one cell unmirrored in place, so that its BL and BLB contacts changed
sides. LVS of the array matched it (``signoff extract signoff/array.toml array`` on the patched
drawing), because a 6T cell with its bitlines exchanged is the same circuit with q and qb renamed.
A swapped cell only stores its data inverted, which the schematic cannot tell apart. The planted
fault (``tests/faults/array_tile_unmirrored.patch``) is now an unmirrored cell placed at the origin
that its mirrored copy would take, so it lands on the cell of row 4 in column 4 and leaves column 3
without its cell in that row. LVS reports 1020 against 1024 nfets, with BL3, BLB3 and WL4 short of
devices.

1.6 Bitline and word-line loads of the lone cell against the drawn array
------------------------------------------------------------------------

Every bench in ``signoff/antler_buffer.toml`` simulates the extraction of the lone cell, so the
array's loads are 16 lone cells. ``scripts/array_loads.py`` sums every capacitor on each bitline
and word line of the drawn array's extraction and compares it with 16 lone cells and the coupling
that the macro top adds (rows array_bitline_load and array_word_line_load of
``signoff/array.toml``, 10% at most). The totals are below.

=========  ===========  =================  =========================================
Net        Array        16 lone cells      Difference
=========  ===========  =================  =========================================
BL15       7.98 fF      8.24 fF            -0.26 fF, end fringes lost where cells abut
BLB15      9.64 fF      8.24 fF            +1.40 fF, 3.17 fF of coupling to BLB14
WL0        14.42 fF     15.14 fF           -0.72 fF, end fringes lost where cells abut
=========  ===========  =================  =========================================

Mirrored columns put each interior bitline 0.48 um from its neighbour's line of the same name
(BLB0 beside BLB1, BL1 beside BL2), which a lone cell cannot see. The macro top
(``netlists/antler_buffer.sp``) therefore adds 1.4 fF of coupling between each such pair, and the
word lines keep the lone cell's surplus, which is on the slow side. With that coupling every
interior bitline lies within 0.12% of its model, BL0 and BL15 up to 4.1% below it, and the word
lines up to 5.0% below (``signoff run signoff/array.toml``). The single-column
benches (write margin, assist, offset, read disturb) hold no neighbouring column and lack that
1.4 fF, about 3% of a bitline's load with its periphery. Only BL0 and BL15, at the array's edges,
have no such neighbour until the dummy columns are placed.

2 Row decoder and controller
============================

2.1 Glitch on a wrong word line during reads
--------------------------------------------

On a read A_Q, PRE_N and WLE all change at E0. With one predecoder gated, the old predecoded line
had to fall before the new one rose, and with the address 100 ps late at ss_cold an unselected word
line reached 1.48 V. Both predecoders are now gated by PRE_N through two local inverters, and the
decoder tolerates 200 ps of address lag at ss_cold (private rowdec deck, schematic).

2.2 No word-line pulse on writes at tt
--------------------------------------

ABC left one nor4bb_1 driving 20 multiplexer selects. It rose in about 1.5 ns and missed setup in
the synthesised netlist at tt. The synthesis script then ran ABC with buffering and resizing. Since
note 9.3 the benches simulate the routed netlist, whose sizes come from the flow's repair.

2.3 Read WLE late at ss_cold
----------------------------

ABC sized the gates ahead of the output buf_8 cells at their weakest drive, so read WLE arrived
2.09 ns after E0 at ss_cold. The synthesis script then raised each of those gates to drive 2, which
brought read WLE to 1.57 ns and falling clock to SAE to 1.68 ns (synthesised netlist in ngspice).
The routed netlist of note 9.3 has no buf_8 cells, and its read WLE comes 1.47 ns after the clock
edge at the rig's pin at ss_cold (a private copy of the read_path deck that also measures WLE).

2.4 Data register missed setup at ss_cold
-----------------------------------------

The first macro run at ss_cold read 328 bits of 512 right, with DOUT 5 to 9 and 15 stuck high
(``signoff sim signoff/antler_buffer.toml macro --corner ss_cold,sf_cold``). The controller had
been mapped against the tt Liberty. Its write request was a nor4bb_1 decode of the 2-bit phase
counter, followed by two clkbuf_1 ahead of six multiplexer selects, and it reached the D_Q flops
about 0.2 ns after the E0 edge at ss, 1.4 V, -40 C, so those bits kept their first value. The phase
counter is now a one-hot ring, so the request is one gate from a flop, and the controller is
mapped and sized against the ss_n40C_1v40 Liberty.

2.5 Row decoder bench
---------------------

The decoder fault was first planted at the macro top and caught by the words bench, a whole-macro
run of 32 accesses that the fault's rerun repeated at about 9 CPU-minutes. The decoder now has a
bench of its own (``benches/rowdec.sp``): the row decoder alone, each word line loaded with its 32
pass gates and wire (42 fF), and the 16 addresses in turn, one 10 ns slot each, with the address,
PRE_N and WLE moving on one edge as on a read. ``scripts/rowdec_lines.py`` reads the address at the
fall of WLE and counts a slot right when that address's line rises above half the supply and no
other does. Every corner gave 16 rows right, the selected line at least 1.431 V (sf_cold) and the
highest unselected line 1.9 mV (fs_hot), so no glitch of note 2.1 remains (``signoff sim
signoff/antler_buffer.toml rowdec``, about 10 CPU-seconds a corner). Its first run stopped the
transient at 162 ns, past the start of a 17th WLE pulse, which the scorer rejected as a pulse that
does not fall inside its slot; the transient now ends at 160 ns. The planted decoder fault is
now a slip inside the decoder (``tests/faults/rowdec_predecode_slip.patch``, the third high
predecode gate taking A3B for A3), which left 8 rows right at tt. The words bench keeps its row on
the whole macro at tt.

3 Column periphery
==================

3.1 Swapped terminals in the output inverter
--------------------------------------------

The operating point failed and ngspice silently ignored the ``.ic`` lines, so the cells started
metastable and flipped at 125 C. Drain and gate of the sense amplifier's output inverter were
swapped in the netlist. The port order was corrected.

3.2 Shallow kick from a slow plate
----------------------------------

The NBL reached only -0.14 V at sf_cold, because a weak first stage in the plate chain let the plate
fall slowly while the written cell's pull-down bled the floating node. The chain now has four
stages ending in a 4 um plate NMOS, and the plate follows the clamp gate without inversion.
Note that the plan's "plate inverter fed through two inverters" has three inversions, which would
lift the plate on BOOST.

3.3 Boost capacitor too large
-----------------------------

A 2.7 um square capacitor gave -0.419 V at ff, 1.5 V, -40 C, cap high, below the -0.40 V limit,
and a 2.4 um square left the kick too shallow at the low MIM corner (note 3.17). The kick is now
set by a pair of capacitors.

3.4 Offset from the output latch
--------------------------------

A NAND set-reset latch loaded the two latch outputs unequally depending on the held state, which
gave a systematic offset of +22 mV. Buffers were added, and then a push-pull output stage with a
keeper replaced the NAND pair.

3.5 Offset sigma too large
--------------------------

With 1.2 um2 inputs the offset sigma was 10.9 mV, because the cross-coupled pair mismatched about
as much as the input pair. The inputs are now 4/0.4 (1.6 um2) and the pair 6/0.3.

3.6 Leaking output pull-ups
---------------------------

The output buffers' pull-ups, off in standby, were pfet_01v8 and leaked 1.45 uA per column at
ff_hot. They are pfet_01v8_hvt now, 8 nA per column.

3.7 Slow DOUT fall
------------------

DOUT fell in 1.27 ns at ss_cold through one gate too many in the latch path. The output devices
are now driven straight from the latch outputs, with a keeper, for 0.71 ns falling and 0.75 ns
rising.

3.8 Model bin of a long hvt keeper
----------------------------------

An hvt keeper device at W 0.42 um, L 0.5 um hit a fatal model-bin check at ss. It is 0.84/0.15 now.

3.9 Word-line overshoot above VDD
---------------------------------

At 1.95 V the assist bench measured WL minus BL up to 2.034 V against 1.98 V, although the written
bitline sat near -7 mV. The row gates' fast rising output coupled the word-line driver's gate
charge into the word line and lifted it about 80 mV above VDD as it fell. The row NAND pull-ups are
now 0.42/0.30, which slows that edge so the driver's NMOS sinks the charge. The worst point is now
1.966 V at ss, 1.95 V, -40 C (``signoff sim signoff/antler_buffer.toml assist --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0``), at the cost of about 0.3 ns of word-line fall.

3.10 Offset of the first drawn sense amplifier
----------------------------------------------

The first drawing of the column passed DRC and LVS, but the offset bench found no threshold in its
+-60 mV range on the extraction, and a widened search put the systematic offset at +135.7 mV at tt
against -0.4 mV for the schematic. The finger orders (ABBA, A|BB|A) gave the end device of each
pair its outer, unshared diffusions, so int1 carried twice the drain junction of int2 and out_n
40% more than out_p, and the int1 wire crossed BL. The sense amplifier is now drawn mirror
symmetric about the centre line of the column, with the matched nets routed as mirror images. The
extracted pairs have equal junction areas and their couplings differ by 0.08 fF at most, and the
offsets with no mismatch were -2.3, +6.1 and -3.3 mV at tt, ss_cold and ff_hot (``signoff sim
signoff/antler_buffer.toml saoff --corner tt,ss_cold,ff_hot --samples 0``). What remains is mostly
history: with the preset of the first SAE cycle reversed, the ss_cold figure moves to -7.0 mV.

3.11 Offset sigma of the drawn sense amplifier
----------------------------------------------

On the symmetric drawing the offset sigma at ff_hot was 9.01 mV over 30 samples against 8 mV
(``signoff sim signoff/antler_buffer.toml saoff --corner ff_hot --samples 30``, extracted). The
schematic with the drawn junction areas gave 7.69 mV, and splitting the devices into fingers draws
their mismatch finger by finger. Widening the input pair was the lever: at ff_hot over 30 schematic
samples the sigma was 7.69, 6.02, 5.64 and 5.27 mV for inputs of 4, 8, 10 and 12 um at L 0.4 um,
while a latch pair at L 0.5 um instead of 0.3 um raised it to 8.34 mV. The inputs are now 10/0.4 um
(4 um2). Their gates load each bitline with about twice the planned capacitance, which made the
kick at ss, 1.4 V, -40 C 29 mV shallower (-0.225 V against -0.254 V, assist bench, schematic).

3.12 Offset sigma still over the limit when extracted
-----------------------------------------------------

With the 10/0.4 inputs drawn, the extracted offset sigma at ff_hot was 9.10 mV over the row's 30
samples (``signoff sim signoff/antler_buffer.toml saoff --corner ff_hot --samples 30``), and 8.13 mV
over 60 samples (the same command with ``--samples 60``, whose first 30 samples are those of the
row). The wider pair had not lowered the extracted figure, although it lowered the schematic's. Over
60 samples at ff_hot the schematic gave 5.20 mV with single devices and 5.87 mV with the sense
devices split into the drawn fingers, and the 60 extracted decks rerun with every capacitor of the
column removed gave 7.06 mV. Neither the fingers nor the wiring capacitance therefore accounts for
the whole difference, and its source was not found then (note 3.13). A third attempt, a tail of 3 um instead of 6
um (tried by editing the 60 extracted decks), gave 7.58 mV over 60 samples at the cost of sense
speed, and was not taken. The row stayed in ``signoff/pending`` as missed until the change of
note 3.13.

3.13 Latch pair mismatch in the extracted offset
------------------------------------------------

The extracted sense amplifier matched the schematic device by device. Every pair had the
schematic's total W, L and junction areas, split into the drawn fingers (four per input, latch and
pmos device, the tail in four 1.5 um fingers), and no device was added or missing. The matched
couplings differed by 0.05 fF at most (int1 to out_n 2.07 fF against int2 to out_p 2.02 fF, int1
to out_p 0.44 fF against int2 to out_n 0.49 fF). These give about 2 mV of the systematic offset
and nothing of the sigma.

The offset is close to linear in each device's threshold, so the gap was taken apart with
sensitivities rather than with more samples. A gate source on one device group of a copy of the
row's extracted ff_hot deck, mismatch off, moved the offset found by an 11-step search (0.04 mV
interval). The kit's mismatch formula then gives the expected sigma, and with each sample's drawn
thresholds (read back as ``delvto`` from an operating point) it reproduced the row's 30 samples
within 0.9 mV rms. Three causes add up:

* The nmos latch pair passes its threshold mismatch to the input almost one to one, 0.98 mV per
  mV in the schematic and 1.09 in the extraction, and at 6/0.3 um it had the largest sigma of any
  pair. It contributed three quarters of the offset variance.
* The kit scales each finger's mismatch up on narrow and short devices, so splitting into the drawn
  fingers raises the device sigma by 12% on the inputs and 22% on the latch pair. This is the
  5.20 against 5.87 mV of note 3.12.
* The extracted wiring raises the latch sensitivity from 0.90 to 1.09, half of it from the
  source-drain coupling of the interleaved latch fingers (int1 to out_n) and half from out_n to
  out_p.

The expected sigma at ff_hot is 5.6 mV for the schematic, 6.6 mV for the fingered schematic and
6.8 mV for the extraction (6.55 mV, standard error 0.33, over 200 seeds through the
sensitivities). The 60-sample figures of note 3.12 (5.20, 5.87 and 8.13 mV) lie on either side
because each netlist's device order deals out different draws. In the row's 30
samples on the extraction the threshold difference of the latch pair was 6.3 mV rms, against an
expected 5.4 mV, so the row read 8.38 mV where 6.8 mV was expected.

The nmos latch pair is now 16/0.3 um in four 4 um fingers. With it alone the cold corners failed
in another way: the 0.84 um reset devices left out_p 45 mV low after the 4 ns gap at ss_cold, and
the offset followed the previous decision by +-21 mV. The reset devices are now 1.68/0.15 um and
the pmos latch pair 10/0.3 um. On that extraction the nominal offset at ss_cold was +4.5 mV
after a preset of -100 mV and -5.1 mV after +100 mV (note 3.16 removes that memory), against +3.7 and -5.3 mV on the extraction
before (copies of the row's ss_cold deck with mismatch off, the preset changed, and an 11-step
search). The pairs before and after are given below, with the device sigma from the kit's formula
and the sensitivity on the extraction at ff_hot.

================  ============  ==========  =========  ============  ==========  =========
Pair              Before        Sigma (mV)  S          After         Sigma (mV)  S
================  ============  ==========  =========  ============  ==========  =========
Inputs            4 x 2.5/0.4   2.17        1.00       unchanged     2.17        1.00
nmos latch        4 x 1.5/0.3   3.82        1.09       4 x 4.0/0.3   1.98        1.02
pmos latch        4 x 1.5/0.3   4.36        0.07       4 x 2.5/0.3   3.38        0.09
Reset, out/int    0.84/0.15     16.5        0.05/0.04  1.68/0.15     11.7        0.05/0.07
================  ============  ==========  =========  ============  ==========  =========

The expected sigma at ff_hot on the extraction is now 4.5 mV, and 4.64 mV (standard error 0.23)
over 200 seeds through the sensitivities. The row's 30 samples (``signoff sim
signoff/antler_buffer.toml saoff --samples 30 -j 3``, extracted) give 4.64, 3.97, 5.41, 4.18 and
5.17 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot, against 7.47, 5.77, 8.38, 5.93 and 8.60 mV in
the last sign-off. At half the step the ff_hot figure is 5.48 mV (the same command with
``--corner ff_hot --at step_scale=0.5``). The mean offset is +5.3 mV at ss_cold and +4.1 mV at
sf_cold.

The larger latch and reset devices load SAE and the latch nodes, and each column pin now draws
24.9 fF of SAE charge on a 0 to 1.8 V step at tt, against 21.0 fF before. With the controller of
note 9.2, the read-path study at ss_cold gives SAE at 4.61 ns and the slowest DOUT bit at 6.22 ns
(section 7.1). With the controller before it, the read-path study gave 4.90 and 6.48 ns and the
whole macro at ss_cold 512 bits right with a read access of 6.94 ns, against 6.45 ns on the old
sense amplifier (``signoff sim signoff/antler_buffer.toml macro --corner ss_cold``). The input
pair is unchanged, so the assist bench's bitline depth moved by under 1 mV (-0.190 V at ss, 1.4 V,
-40 C and -0.292 V at ff, 1.5 V, 125 C, ``signoff sim signoff/antler_buffer.toml assist --corner
ss_cold,ff_hot -j 3``, extracted, the same on the previous drawing). ``signoff run
signoff/column.toml`` passed on that drawing, which grew from 26.96 x 28.13 um to 26.96 x 30.13
um (note 3.15 gives the present one).

3.14 NBL node below the bitline
-------------------------------

The assist rows judged the bitline alone, but the kick reaches the bitline through the write
driver's pull-down, so the NBL node inside the driver (``xwd_nbl`` on the extraction, the MIM top
plate, the clamp's drain and both pull-downs' sources) goes lower than the bitline by the
pull-down's drop and carries n+ junctions of its own. The assist bench now prints the node's lowest voltage as
``nbl_min_v``, and the project row assist_nbl_min holds it at or above -0.40 V at every corner and
supply point of the assist rows. From ``signoff sim signoff/antler_buffer.toml assist --corner
ss_cold``, ``ff_hot`` and ``fs_hot`` on the extracted column, the node lies 32 mV below the bitline at
ss, 1.4 V, -40 C (-0.222 against -0.190 V) and 70 mV below it at the deepest point, ff at 1.5 V and
125 C (-0.361 against -0.292 V), 39 mV inside the limit. At 1.95 V the ASSIST pin is low and the
node stays within 3 mV of ground. The row shares the assist bench's runs and adds no simulation.

3.15 Sense pairs not in common centroid
---------------------------------------

The drawing of note 3.10 put each sense-amplifier device on one side of the column's axis and its
twin as the mirror image. The gate centroids of the input pair, the latch nmos pair and the latch
pmos pair lay 6.47, 13.74 and 6.07 um apart, so a linear threshold gradient added offset that no
mismatch sample models (about 2 mV at 0.1 mV/um). The latch nodes changed track under the axis, one
of them through met3 and two via2 while its twin stayed in met2, and each rail was strapped on one
side only.

The amplifier is now a cell of its own (``sense_amp`` in ``layout/column.py``), drawn from the
finger width and count of each pair so that it can be refolded for a narrower tile. The input pair
and the latch pmos pair are single diffusions drawn A A B B B B A A, with an end dummy tied to the
shared source (tail, VDD). The latch nmos pair is four two-finger diffusions, A B to the left of the
input pair and B A to the right, with a dummy diffusion on VSS at each end. A dummy that shared the
latch diffusion would have loaded one latch source only. Every matched net has one met2 track on
each side of the channel and one met3 jumper, with equal contact and via counts on both nets of a
pair, and each rail has a met2 strap on one side and a met3 strap on the other. A first track order
coupled SAE 1.36 fF to int1 and 0.35 fF to int2 and moved the nominal offset to -28.1 mV at tt. The
tracks are now nested about int1 and int2, and each pair's extracted loads lie within 0.8 fF (int1
18.36 fF against int2 18.46 fF, out_n 25.75 fF against out_p 26.53 fF).

``scripts/centroid.py`` reads the GDS back, finds each gate as poly over diffusion, traces its net
to the labels and prints each pair's centroid separation. The rows sense_pair_centroid_input,
_latch_n and _latch_p hold all three at 0 um within the 5 nm grid, and the drawing gives 0.0000 um
for each. The column is 32.32 by 32.31 um (1044 um2 by signoff's LVS, 188 fF of wiring) instead of
26.96 by 30.13 um and 151 fF, and ``signoff run signoff/column.toml`` passes, with the planted BLB
open still caught by LVS. The longer internal wires slow the read: SAE at ss_cold comes 0.21 ns and
the slowest DOUT bit 0.27 ns later (section 7.1).

With no mismatch, the offset found by a search narrowed to +-15 mV in 8 halvings (0.12 mV interval,
copies of the saoff deck of note 3.13) was -0.88, +6.74, +1.23 and +1.00 mV at tt, ss_cold, ff_hot
and fs_hot, against -1.11, +5.45, -1.82 and -2.17 mV on the mirrored drawing. The six dummies and
the new device order deal each seed's draws out to different devices, so the offset of one sample
is not comparable between the two drawings. Over 60 samples at fs_hot (two seeds, the
one-history bench of note 3.13) the sigma was 4.83 mV on the new drawing and 4.80 mV on the old one.

3.16 Offset after either decision
---------------------------------

The offset was searched after one history only. Every trial followed a -100 mV preset, with the
bitlines driven through 2 kohm at VDD - 0.1 V, which restored the input pair's kickback that a
floating bitline keeps. A read sees either previous decision, and after a 1 the mean offset at
ss_cold moved from +6.25 to -5.12 mV, so the sigma of the larger of the two was 8.10 mV against the
8 mV limit.

The saoff bench now searches each sample twice in one deck, after a decision of 0 and after one of
1, with the controller's read slots (PRE_N high from E0 to E3, SAE from E0.5 to E1.5, 15 ns of SAE
low between reads, through the buf_2 and buf_8 of the other column benches). Each trial is a read
with a 300 mV difference of the chosen sign, a full precharge by the column, and the trial read.
The bitlines float on their 16 cells, and a current pulse draws the difference as charge from the
bitline that must end lower, as a cell does. The figure is the difference v(bl) - v(blb) measured
at the SAE edge, averaged over the two simulated ends of the last interval, so it needs no
calibration of the bitline's capacitance (44.7 fF at ss_cold on the extraction) and it holds the
precharge's release imbalance (BL 5.8 mV above BLB at ss_cold, nominal). The bench prints
offset_after_0_mv and offset_after_1_mv, and ``scripts/sa_offset.py`` prints offset_mv as the one
of larger magnitude, which the sa_offset_sigma row takes.

On the drawing with the standard-threshold pmos latch the new bench gave a sigma of 8.60 mV at
ss_cold and 7.81 mV at sf_cold, with the offset after 0 and after 1 up to 11.6 mV apart. The reset
was not the cause: with 15 ns between SAE pulses, out_n, out_p, int1, int2 and the tail agree within
0.1 mV after either history when SAE rises. At ss and sf, 1.4 V, -40 C both latch outputs fell
together to about 0.6 V, where Vtn + abs(Vtp) is close to VDD and neither pair conducts much. The
latch then regenerates with a time constant of about 1 ns, and with +1.9 mV at the input out_n was
at 0.38 V and out_p at 0.68 V when SAE fell. The output latch flips only once the amplifier has
resolved, so DOUT kept its previous value. Four changes were tried on the nominal ss_cold offset
(after 0 and after 1, from +4.00 and -7.04 mV, in copies of the extracted deck):

====================================================  ===================  ============
Change                                                After 0 / after 1    Taken
====================================================  ===================  ============
Inverters between out_n, out_p and the DOUT pull-ups  +2.50 / -11.02 mV    no
pmos latch L 0.30 to 0.15 um                          +0.33 / -3.36 mV     no
nmos latch as nfet_01v8_lvt                           +0.33 / -3.36 mV     no
pmos latch as pfet_01v8_lvt, 10/0.35 um               -3.35 / -3.35 mV     yes
====================================================  ===================  ============

The pmos latch pair is now pfet_01v8_lvt, 10/0.35 um (the kit's shortest low-threshold pmos), in
four 2.5 um fingers under its own lvtn, and conducts at that level, so the latch resolves within
the pulse. On the drawing of note 3.15, 30 samples at each corner (``signoff sim
signoff/antler_buffer.toml saoff --corner CORNER --samples 30``, extracted) give the figures below.
The largest difference is the largest over the 30 samples between the two histories of one sample,
and one search interval is 3.5 to 3.75 mV on the bitlines.

==========  ===================  ===================  ==============  ===================
Corner      After 0, mean/sigma  After 1, mean/sigma  Sigma, larger   Largest difference
==========  ===================  ===================  ==============  ===================
tt          -3.99 / 4.08 mV      -3.64 / 3.70 mV      4.09 mV         3.65 mV
ss_cold     -1.19 / 3.67 mV      -2.24 / 3.87 mV      4.13 mV         3.53 mV
ff_hot      -5.74 / 4.57 mV      -6.00 / 4.36 mV      4.58 mV         3.61 mV
sf_cold     -0.85 / 3.83 mV      -3.42 / 3.60 mV      4.64 mV         3.75 mV
fs_hot      -5.21 / 4.06 mV      -5.33 / 4.06 mV      4.06 mV         3.44 mV
==========  ===================  ===================  ==============  ===================

The two histories now differ by one search interval at most, against 15.0 mV at ss_cold before. The
mean of -4 to -6 mV at tt and the hot corners is systematic, and the sigma row does not count it.
The bitlines have swung fully when SAE fires in every read (section 7.1), so it costs no access
time. The bench's 40 ps step was checked against 10 ps on 30 samples at ff_hot, on the extraction
before note 3.15 with the low-threshold pair edited in: 3.56 against 3.55 mV, every offset_mv
within 0.1 mV, and at ss_cold 40, 20 and 10 ps put all 60 searches in the same interval.
On the present drawing at sf_cold, its worst corner, a quarter of the step
(``--corner sf_cold --samples 30 --at step_scale=0.25``) gave a sigma of 4.636 mV against 4.636 mV,
with every sample's two offsets within 0.01 mV. The bench takes about 12.5 CPU-seconds a sample
against 5.7 before, because each sample now runs two searches of 40 ns trials.

3.17 Kick bled at the low MIM corner
------------------------------------

At fs, 1.4 V, -40 C with the MIM low (corner fs_cold_mim_low), the worst cell of 20 wrote at
287.5 mV with the assist and at 287.5 mV without it, against 512.5 mV with the MIM high
(``signoff sim signoff/antler_buffer.toml wm wm_noassist --corner fs_cold_mim_low --samples 20``,
extracted column of the release with the 2.4 um capacitor). On that cell (sample 5) at 325 mV below
VDD the first write stalled with Q at 1.09 V. The kick took BL to only -0.116 V, because the cell's
pull-up fed the floating NBL node through the access device, and within 1 ns the node had charged
above ground (BL +0.091 V at 8 ns against +0.013 V with the clamp on). The assist then weakened the
write for the rest of the pulse. A 2.7 um capacitor alone passed 400 mV below VDD but still failed
at 325 mV, so pass and fail were not monotonic in the word-line level there and a bisection could
miss the failing band. A larger single capacitor also breaks the -0.40 V bound at the cap-high
corner (note 3.3).

The NBL node now carries a divider capacitor to VSS beside the boost capacitor, both cap_mim_m3_1
(3.55 um and 4.3 um square, drawn beside the driver in the same column outline). The kick is
VDD * Cb / (Cb + Cd + Cpar), so it follows the ratio of two MIM devices more than the MIM corner,
and the node holds about twice the charge of the 2.4 um capacitor alone, which the cell bleeds away
more slowly. Cb and Cd were sized to keep the deepest point where it was. On the drawn column
(``signoff sim signoff/antler_buffer.toml assist --corner tt,ss_cold,ff_hot,sf_cold,fs_hot``,
extracted, with ``fs_cold_mim_low`` added) the NBL node reaches -0.368 V and the lower bitline
-0.312 V at ff, 1.5 V, 125 C, against -0.361 and -0.292 V before, and the lower bitline reaches
-0.246 V at fs_cold_mim_low at 1.4 V. WL minus BL stays at 1.9655 V at most (ss_cold, 1.95 V,
-40 C, no kick) and every unselected cell is kept.

The assist now adds margin at the worst cell of every corner. The figures below are the worst
cell with the assist (wm) and the same sample without it (wm_noassist), two writes a trial, at
1.4 V, -40 C, from the CI run of commit a070105 (rows write_margin, write_margin_no_assist and
write_margin_mim_low, extracted column) and, for wm_noassist at fs_cold_mim_low, from
``signoff sim signoff/antler_buffer.toml wm_noassist --corner fs_cold_mim_low --at halvings=6
--samples 20`` on the same commit. Over all 120 samples the assist added 206 to 375 mV.

=================  ===========  ===========  ===========  ================
Corner             With assist  Same cell,   Added        Worst without
                   (mV)         no assist    (mV)         assist (mV)
=================  ===========  ===========  ===========  ================
tt                 737.5        437.5        300          437.5
ss_cold            662.5        437.5        225          437.5
ff_hot             737.5        437.5        300          437.5
sf_cold            812.5        587.5        225          587.5
fs_hot (MIM high)  587.5        362.5        225          287.5
fs_cold_mim_low    540.6        315.6        225          315.6
=================  ===========  ===========  ===========  ================

The last line is searched to an 18.75 mV interval (row write_margin_mim_low), the others to 75 mV.
A sweep of the word-line level in 25 to 50 mV steps on the worst cell at fs_cold_mim_low (sample
13) and at fs_hot (sample 13) passed every level down to its threshold and failed every level below
it, so the search sees a monotonic pass region. On sample 13 at fs_cold_mim_low the write of a 1
(BLB driven) gives way first, 550 mV below VDD, while the write of a 0 holds down to 575 mV.

4 Benches
=========

4.1 Word line rising too slowly in the write-margin bench
---------------------------------------------------------

The assisted write margin first came out below the unassisted one. The bench's word-line driver,
fed from the swept level, took more than 5 ns to rise at ss, -40 C, so BOOST fired before the word
line was up, and the floating NBL rose to +0.25 to +0.44 V. The bench now drives the row through a
sky130_fd_sc_hd__inv_16 on the swept level, whose input swings to -VDD/2, so the word line reaches
its level within 0.5 ns. This is a bench fixture, not part of the macro.

4.2 Sense enable too short in the offset bench
----------------------------------------------

The offset showed a hysteresis of about 10 mV at ss_cold, because 1.5 ns SAE pulses were shorter
than the slow resolution near threshold, where Vtn + abs(Vtp) comes close to 1.4 V. The offset bench
now holds SAE for the controller's 5 ns, and the low-threshold pmos latch of note 3.16 resolves
within it.

4.3 Local SAE buffer raised the offset
--------------------------------------

A local buffer on SAE, added to cut the pin load to 5 fF, raised the offset sigma to about 15 mV,
because its sharp edge on the tail shortened the input integration. The tail is driven from SAE
again.

4.4 Macro transient limited to 10 ps steps
------------------------------------------

The first macro deck asked for a 10 ps print step, which ngspice also takes as its largest time
step. 60 ns of the macro took over three minutes. A 250 ps print step leaves the step to the
truncation-error control, and KLU cuts a further third, so 1290 ns now take 18 CPU-minutes at tt
(``signoff sim signoff/antler_buffer.toml macro --corner tt``).

4.5 Metastable cells at the operating point
-------------------------------------------

The symmetric cells settle at their metastable point in the operating point, which drew about 1 mA
from VDDA and would have left the standby bench measuring half-switched cells. The output latch of
the sense amplifier has no reset and can start the same way (about 190 uA per column at ff_hot in
a column deck). Every cell now starts holding 0 and every DOUT starts low, through ``.ic`` lines
written by ``scripts/macro_stimulus.py``.

4.6 Gmin stepping at the macro's operating point
------------------------------------------------

At sf_cold the whole-macro operating point did not converge by direct Newton iteration, even with
500 iterations allowed, and fell back to dynamic gmin stepping, which took about two CPU-minutes
(seen in ``signoff sim signoff/antler_buffer.toml macro --corner sf_cold``, and over 14 minutes under
full load). Giving both nodes of every cell did not help. The whole-macro benches now start with
``uic`` from ``initial_state.inc``, which gives both nodes of every cell and of every DOUT latch, so
no operating point is solved. With the controller in reset and the precharge on, the first 12 ns at
sf_cold took 39 CPU-seconds against 157, and at 9.9 ns, before the first access, the bitlines, a
cell's nodes, DOUT and PRE_N agreed with the operating-point start within 0.1 mV (variants of that
run's deck with ``tran 250p 12n`` and ``tran 250p 12n uic``).

4.7 Whole flops as DOUT loads
-----------------------------

Each DOUT was loaded by a whole dfxtp_1 with its clock held low, 416 devices that only present a D
pin. They are now 1.7 fF capacitors (the D pin of the tt Liberty) beside the 10 fF of wire, which cut
170 ns of the macro at tt from 185 to 159 CPU-seconds with the NBL depth unchanged.

4.8 Probes into the drawn column
--------------------------------

Once the column was drawn, every bench simulated its extraction, where inner nets are flat names
(``xwd_nbl``, ``xsa_dout_n``). The macro benches probed ``xwd.nbl`` and set ``.ic`` on
``xsa.dout_n``, which ngspice ignored with a warning. The benches and ``initial_state.inc`` now use
the extracted names. The assist bench's NBL probe was first written as ``xcol.xwd.nbl``, which
``signoff run`` renamed in its own runs, but the model bench runs the same deck itself and stopped
on the missing vector. It is ``xcol.xwd_nbl`` now, as in the macro benches.

4.9 A coarse step failed one mismatch sample
--------------------------------------------

The write-margin search was first cut to five halvings at a 100 ps step, after its nominal runs at
ss_cold (1.4 V), fs_hot (1.51 V) and, without the assist, fs_hot (1.4 V) landed in the same
interval at 100 ps and 25 ps. The CI run of commit 3e7da26 then read 381.25 mV for sample 4 of
fs_hot, where the other samples gave 531 to 644 mV. Run again (``signoff sim
signoff/antler_buffer.toml wm --corner fs_hot --samples 4 --at vdd=1.4 --at temp=-40 --at
step_scale=S``), sample 4 gave 381.25 mV at 100 ps and 568.75 mV at 50 ps and at 25 ps, and samples
1 to 3 agreed at all three steps. One trial near the middle of the range failed at the coarse step.
The step is back at 50 ps with five halvings, and a convergence record now includes mismatch
samples as well as the nominal run.

4.10 Offset sigma read high at a 40 ps step
-------------------------------------------

The offset search ran at a 40 ps step, whose nominal run at ff_hot landed in the same interval as
10 ps. Over mismatch samples it did not converge: at ff_hot, ten samples at 80 ps and 20 ps
differed by one interval in four of them, and at 40 ps the samples with large offsets read up to
4 mV larger than at 20 ps. The sigma of the row's 30 samples at ff_hot was 9.23 mV at 40 ps (the CI
run of commit 3e7da26), 8.38 mV at 20 ps and 8.44 mV at 10 ps (``signoff sim
signoff/antler_buffer.toml saoff --corner ff_hot --samples 30 --at step_scale=S`` on the 40 ps
deck, S 0.5 and 0.25). The step is now 20 ps. The row is still missed, by 0.4 mV instead of 1.2 mV,
and the earlier extracted figures (9.10 mV on the drawing of the previous landing) carried the same
error.

4.11 Column pin loads of the fixtures
-------------------------------------

The benches that hold one column stand the other 15 columns on each control line with a
capacitor, and the controller's constraints load its ports the same way. Those capacitors came from
pin charges taken before the column was drawn (SAE 12.5 fF, PRE_N 4.1 fF, WDE 1.5 fF, BOOST
3.6 fF, D 1.5 fF). On the extracted column the charge each pin draws on a 0 to 1.8 V step at tt
was 21.0 fF on SAE before the latch of note 3.13 and 24.9 fF after it, 6.0 fF on PRE_N, 3.1 fF on
WDE, 6.0 fF on BOOST and 7.1 fF on D (an edited copy of the offset bench's tt deck with one pin
stepped and the others held, mismatch off). The fixtures (``benches/saoff.sp``,
``benches/column_nbl.sp``, ``benches/inc/write_column.sp``, ``model/blocks/*.sp``) and
``flow/antler_ctrl.sdc`` now carry these figures, which slows the SAE, BOOST and WDE edges of the
column benches and the model's block runs toward those of the whole macro. The whole-macro benches
were not affected, because they hold all 16 columns.

4.12 Writes of one polarity
---------------------------

The write benches held D at 0 with Q high, so only BL was driven low and kicked, the other half
of each cell (its access device against the other pull-up) never had to give way, and the
unselected cells were attacked through BL alone, although the drawn column is not symmetric there
(BL shares a met2 track with the plate net). Each trial of the wm and wm_noassist benches now writes
row 0 twice, 20 ns apart as the controller does: the value of the deck parameter ``data`` and then
its inverse, from a start on the opposite value. A trial passes only when the first write has taken
by the end of its slot and the second by the end of the run (``bisect_also_node`` in
``benches/inc/bisect.sp``), so the one search finds the worse of the two writes. The other rows
start on the same value as row 0.

The assist bench writes a 0 and then a 1 over the same two slots, so the kick reaches BL and then
BLB, and the unselected rows hold Q high on the odd rows and Q low on the even ones, so that each
kick attacks seven or eight of them through its own bitline. bl_min_v and WL minus BL take the lower
of the two bitlines at each time point, the bench names the bitline that set each figure, and an
unselected cell is kept when it ends on the side that it started on. On the drawn column of note
3.17 BLB, kicked in the second write, set the lowest bitline at all 24 points with the assist on.

On the release's column the worst cell at fs_cold_mim_low read 287.5 mV with one write or two,
but after the mend of note 3.17 the worst cell there fails first on its write of a 1. A trial now
takes 39 ns instead of 19 ns, which makes a write-margin sample about 65% and an assist point about
90% dearer (section 5.1).

5 Run cost and convergence
==========================

5.1 Cost
--------

A whole-macro run holds 3.29 GB (resident set of ``macro`` at ss_cold), because every instance of
the kit's transistors carries its own model and a body-resistance network (24,548 equations). The
job count of ``signoff run`` is therefore set by ``.ci/run`` from the memory available, at 3.6 GB a
job and at most one a core.

The CI run of commit 083710f (``.ci/run`` in a fresh clone with an empty HOME, 8 cores,
``signoff run -j 6``) took 2863 s of wall time and 208.5 CPU-minutes of children, over the ceiling
of 200 and the target of 170 that keep a 2-core run well inside its 120 minutes. Its runs divide as
below (sums of each run's wall time, which ran single-threaded beside five others).

==========================================  ==============  ==================================
Bench                                       Runs            CPU-minutes
==========================================  ==============  ==================================
macro                                       5 corners       106 (about 21 a corner)
saoff                                       150 samples     31 (about 12.6 s a sample)
wm, wm_noassist                             260 samples     20 (about 4.5 s a sample)
words                                       tt              10
model                                       5 corners       8, and 12 in its controller fault
boost_cap_slip fault (assist, layout)       30 points       6
read_kept                                   40 samples      5
power, leak                                 tt, ff_hot      4 and 2
assist, snm, rowdec, rowdec fault           142 runs        7 together
bitcell, array and column configurations    9 runs          about 1.5 with their extractions
==========================================  ==============  ==================================

The same benches cost more on this machine than in the recorded runs of earlier releases. Three
offset samples at tt took 38.3 CPU-seconds on the release 2c2901f and 37.9 on this commit
(``signoff sim`` with the column's extraction), 12.7 s a sample against the 9 s of the CI run of
commit c837baa, whose benches are those of 2c2901f. That run took 190.1 CPU-minutes and a second
run of the same benches (26cab2d) 200.0, and two earlier pairs 206.2 and 235.8 (commits 1ac16ee
and 97d7eb6) and 201.1 and 211.0 (a070105 and 39d4a07). The whole macro is not slowed much by its
neighbours (six copies of 400 ns of it at tt took 349 to 355 CPU-seconds each against 334 alone).

The whole macro spends its time in device evaluation. Over its first 200 ns at tt (0.1 ns source
edges), ngspice took 12,708 Newton iterations on 2,309 time points, 337 of them rejected, and 162 of
its 216 seconds of analysis loading the matrix. Most points sit on the edges of the 200 MHz clock,
about ten to an edge, and the 250 ps step bounds the rest. The routed controller (note 9.3) costs
about 30% more to simulate than the synthesised one.

The levers taken are listed below, each measured on one bench at one corner with the other figures
held.

======================================  ===========================================================
Lever                                   Effect
======================================  ===========================================================
uic start of the whole-macro benches    no gmin stepping, 2 CPU-minutes less at sf_cold (note 4.6)
DOUT loads as capacitors                14% less on the macro at tt (note 4.7)
device bypass on the whole macro        28% less at ss_cold, figures within tolerance (5.3)
power over 8 accesses, 250 ns           240 ns of the macro at tt less, from 20 accesses over 490 ns
source edges of 0.3 ns                  8 to 13% fewer time points in the whole-macro runs (below)
model read from a preloaded array       30 ns of the whole macro against 90 ns with its writes
decoder fault on its own bench          the whole-macro rerun of the words bench (9 CPU-minutes)
                                        replaced by five 10 s runs (note 2.5)
search ends not simulated               2 transients less in every search
search value set in place               no reload of the circuit between trials, 5 to 9% a sample
idle fixture lines on ideal sources     26 to 34% a sample (DOUT flop as its D pin, SAE, D, WDE and
                                        BOOST held where they do not move)
write margin: 4 halvings at 100 ps      one trial less than 5, a 75 mV interval (below)
first write failed, trial ends          the second slot is not simulated, figures identical on
                                        60 samples
offset: 4 halvings over 60 mV           two trials less than 6 over 120 mV, the same 3.75 mV
                                        interval (below)
leak without bypass                     none, its figure no longer depends on the step (5.2)
KLU in wm, assist and read_kept         a write-margin sample 4.4 against 6.3 CPU-seconds, the
                                        same figures (below)
======================================  ===========================================================

Each search value is set with ``alter`` on a DC source (the bitline difference through a gated
behavioural source, the word-line level through a voltage-controlled source), and the idle fixture
lines are ideal sources where their drivers were buf_2 and buf_8 cells. On ``signoff sim
signoff/antler_buffer.toml saoff --corner ff_hot,fs_hot --samples 30`` and ``wm wm_noassist
--corner ss_cold,fs_hot --samples 20`` all 60 offset and 120 write-margin figures were unchanged by
either. The write-margin rows clear their limits by more than 150 mV, so a 75 mV interval serves
them, and the offset limit is 8 mV against sigmas of 4 to 4.5 mV, so a 3.75 mV interval serves it.
The write-margin step of 100 ps is recorded in 5.2.

Every stimulus line of the whole-macro benches drives a kit buffer in the rig (clkbuf_4 for CLK,
buf_2 for the others), which sets the edge that the macro sees, and at each PWL corner ngspice cuts
its step to a tenth of the way to the next corner. With ramps of 0.3 ns instead of 0.1 ns the macro
accepted 8 to 13% fewer time points at its five corners (11,581 against 13,039 at tt) and read 512
bits right at each. The read access moved by at most 0.7% (table below), and the NBL depth that the
macro bench prints moved from -0.234 to -0.248 V at ss_cold and by at most 3 mV elsewhere. The
words, power, leak and model benches take the same stimulus, and the model's control block the same
clock and reset edges. Every other figure of the CI run of c837baa lies within 1% of the run of
a070105 with 0.1 ns ramps, except those of the model bench (datasheet, section 7).

=========  ====================  ====================
Corner     0.1 ns (a070105)      0.3 ns (c837baa)
=========  ====================  ====================
tt         4.0437 ns             4.0737 ns
ss_cold    6.9544 ns             6.9472 ns
ff_hot     3.7805 ns             3.7572 ns
sf_cold    6.5651 ns             6.5702 ns
fs_hot     3.8311 ns             3.8355 ns
=========  ====================  ====================

The offset search covers 60 mV of drawn charge, from -41.25 to +18.75 mV, in four halvings. The 300
searches of the CI run of a070105, over 120 mV in five halvings, ended between -22.5 and 0 mV, below
zero because the precharge releases BL about 6 mV above BLB. The interval stays 3.75 mV on the same
grid, so a sample takes 8 transients instead of 10, and all 60 offsets of ten samples at ff_hot,
sf_cold and ss_cold were the same with either range.

The rows and benches added since the release 60f5693 (152.5 CPU-minutes) cost as below, each from
``signoff sim`` runs of its bench (user and system time of the command, extraction included).

==========================================  ======================================================
Row or change                               CPU cost
==========================================  ======================================================
sa_offset_sigma over both histories         two searches a sample (note 3.16), about 9 s a sample
                                            at four halvings
read_kept                                   4.2 CPU-minutes for 40 samples (5.9 s a sample)
assist_nbl_min                              none, it reads the assist runs (30 runs, as before)
sense_pair_centroid_input, _latch_n, _p     1.2 CPU-seconds, one run of ``scripts/centroid.py``
two writes a trial (wm, wm_noassist)        39 ns trials against 19 ns, 3.9 s a sample at 100 ps
                                            (note 4.12)
write_margin_mim_low                        20 samples of six halvings, about 2 CPU-minutes
assist bench, two writes at 20 ps           6.8 s a point against 11.6 s at 10 ps and 5.8 s for
                                            one write before, 30 points and 30 in the boost fault
model_bitline_error_pct,                    a few CPU-seconds a corner on the existing read, and
model_ctrl_failures                         the fault ctrl_sae_rising_corners (the model bench at
                                            5 corners)
routed controller                           about 30% more on every bench that holds it (macro,
                                            words, power, leak, the model's read), note 9.3
drawn bitcell in every bench                none on the whole macro (3.5% less over 400 ns at tt)
signoff/bitcell.toml                        about 10 CPU-seconds (DRC, LVS, three SNM runs, fault)
signoff/array.toml                          about 80 CPU-seconds (DRC, LVS, extraction, three
                                            split runs, the load comparison, fault)
array_tap_distance                          11 CPU-seconds, one run of ``scripts/tap_distance.py``
floorplan wire loads                        no measurable change
==========================================  ======================================================

The levers below were measured and not taken, each on an edited copy of a deck that ``signoff sim``
wrote, run by ngspice with signoff's start-up file.

* A 500 ps step on the macro at ss_cold took 17.4 CPU-minutes against 18.7 at 250 ps, with the NBL
  node at -0.207 V against -0.215 V at 250 ps and -0.221 V at 62.5 ps, outside the 10 mV of 5.2.
* On the read-path bench at ss_cold (90 ns), abstol 1e-10 saved 5% and vntol 1e-5 nothing.
* A relative tolerance of 3e-3 saved 10% of the macro at ss_cold and moved the read access by 0.7%
  and the NBL node by 10 mV. Gear integration took 34% longer.
* A charge tolerance of 3e-14 (against ngspice's 1e-14) made the read_launch_q flop (dfxtp_1) of
  the controller follow its D input in the middle of a phase at tt, so SAE rose a phase early and
  the first read returned zeros (496 bits right). At 1e-13 the macro read 512 bits with a third
  fewer time points at tt, but the read access moved by -2.9% at tt and +1.2% at ss_cold.
* A clock without breakpoints (the hyperbolic tangent of a sine, into the same clkbuf_4) took a
  third less time, but the buffered clock edges were then resolved only to about 0.1 ns, and the
  reads could not be timed against them.
* A one-level clock tree (``CTS_ARGS`` with one sink cluster) left five clock buffers and failed
  setup by 0.9 ps, and a flow without input port buffers failed hold by 1.11 ns. Mapping the
  controller for area (mux2_1 for its 18 mux2_4), leaving out the tree's three load cells, or
  putting buf_1 for the 24 input delay cells each changed the first 200 ns of the macro at tt by
  less than 3%, within the run-to-run spread.
* An offset trial with its second SAE pulse 2.5 ns after the first read a nominal offset of 53.4 mV
  at ss_cold and 57.2 mV at sf_cold, against 2.8 and 2.3 mV with a 4 ns gap, because the latch had
  not reset. The bench keeps the controller's own 15 ns between the pulses (note 3.16).
* An offset step of 80 ps moved 6 of 20 searches at ff_hot by one interval.
* The clock's breakpoints were measured on the first 400 ns of the macro at tt (copies of its deck
  run by ngspice with signoff's start-up file), against 349 CPU-seconds and a first read of
  3.955 ns as used and 516 CPU-seconds and 3.867 ns at a quarter of the step. Every PWL corner cuts
  the next step to a tenth, and the clock's two corners an edge make about a third of the time
  points. Stimulus as behavioural sources without breakpoints took 32% less over 200 ns, but the
  clock edge at 330 ns was crossed in a single 250 ps step, so its crossing fell before the
  nominal edge and the read could not be timed. Over the whole run at ss_cold it took 16% less and
  read 7.209 ns against 6.947 ns (3.8% slow). One breakpoint an edge, at its start (the clock as a
  behavioural source beside a PWL source that marks each edge), took 19% less and read 3.617 ns,
  6.5% fast against the finer step, where the bench as used reads 2.3% slow. Clock ramps of
  0.6 ns took 2% more. None is taken.
* KLU in the single-column benches was checked against the CI run of commit 9421bfd, with the same
  seeds. A write-margin sample at fs_hot took 4.4 against 6.3 CPU-seconds, and all 60 write-margin
  figures at fs_hot and fs_cold_mim_low were identical. The 30 assist points were identical within
  10 uV, and the 40 read_kept samples kept every cell, with the kick and the lowest high node
  within 3.4 mV. The write-margin, assist and read_kept benches now use KLU. The offset bench does
  not: with KLU each trial's operating point needed gmin stepping, the bitline difference for the
  same drawn charge moved by up to 1.2 mV, and one of 60 searches (sf_cold, sample 4, after a 1)
  ended one interval lower.
* The extracted bitcell in place of the schematic one changed the same 400 ns by -3.5% (3511
  against 3579 time points) and the first read from 3.955 to 3.936 ns, so drawing the cell cost
  the whole-macro benches nothing. That run held 3.37 GB at most (resident set), within the 3.6 GB
  a job from which ``.ci/run`` sets its job count, so the count is unchanged.

5.2 Convergence of the stepped benches
--------------------------------------

Every stepped bench scales its time step (or sweep step) by the parameter ``step_scale``, so each
was run at its worst corner as used and with a step four times finer, by the command given. The
write-margin and offset searches must land in the same interval, and the other figures must agree
within the tolerance given. The runs were made on the drawn column of this landing unless the line
says otherwise.

===========  ==============================  =====================  =====================  ===========
Bench        Corner and point                As used                Step / 4               Tolerance
===========  ==============================  =====================  =====================  ===========
snm          sf_cold at 1.95 V, 125 C        319.7 mV               319.7 mV               2 mV
wm           ss_cold at 1.4 V, -40 C         587.5 mV               587.5 mV               one interval
wm           fs_hot at 1.51 V, -40 C         437.5 mV               437.5 mV               one interval
wm_noassist  fs_hot at 1.4 V, -40 C          362.5 mV               362.5 mV               one interval
wm           fs_hot, samples 1 to 4          587.5 mV each          587.5 mV each          one interval
             at 1.4 V, -40 C                                        (step / 2)
wm           fs_hot and fs_cold_mim_low,     120 searches at        114 the same, 6 one     one interval
             20 samples, two writes          100 ps                 interval higher at
                                                                    50 ps
saoff        ff_hot                          -1.875 mV              -1.875 mV              one interval
saoff        ff_hot, sigma of 30 samples     5.51 mV                5.51 mV (step / 2)     0.2 mV
assist       ff_hot at 1.5 V, -40 C          -0.2806 V (BL)         -0.2826 V (BL)         10 mV
assist       ss_cold at 1.95 V, -40 C        1.9655 V (WL - BL)     1.9656 V (WL - BL)     5 mV
assist       ff_hot at 1.5 V, 125 C, two     -0.3126 V (BL),        -0.3118 V, -0.3678 V   10 mV
             writes, 20 ps against 10 ps     -0.3649 V (NBL)        (step / 2)
column_nbl   ss_cold                         -0.1458 V              -0.1458 V              10 mV
===========  ==============================  =====================  =====================  ===========

The two lines marked two writes are the benches of note 4.12 on the drawing of note 3.17. The wm
line compares ``--samples 20`` at S 1 and 0.5 of the 100 ps step; every lower search came at
100 ps, and every worst of 20 was the same at both steps. The assist line compares S 1 and 0.5 of
the 20 ps step at 12 points (ff_hot, ss_cold and fs_cold_mim_low at 1.5 and 1.95 V, -40 and
125 C), all within 3 mV. At 25 ps against 50 ps, one of 20 searches at fs_cold_mim_low landed one
interval higher at 25 ps. Otherwise each line is ``signoff sim signoff/antler_buffer.toml BENCH
--corner CORNER --samples 0 --at vdd=V --at temp=T --at step_scale=S`` with S 1 and 0.25 (``signoff/column.toml`` for column_nbl,
which takes no ``--at`` of supply or temperature). The write-margin and offset lines were run again
with the searches of this release (four halvings at 50 ps, five at 20 ps, the value set in place)
on the sense amplifier of note 3.13; the others stand from the earlier landing. Before, at five
and six halvings, the wm lines read 606.25, 456.25 and 381.25 mV at both steps, and the sample
line 568.75, 606.25, 568.75 and 568.75 mV; the offset's sigma line read 8.38 and 8.44 mV on the
earlier sense amplifier. The offset's sigma line compares the row's own statistic at 20 ps and 10 ps
(``--samples 30 --at step_scale=S``, S 1 and 0.5), and the wm sample line samples 1 to 4 at 50 and
25 ps (``--samples 4``), a half step because a quarter would have cost four times the bench. On ten mismatch samples at ff_hot and 40 ps the
six-halving offsets lay within 0.47 mV of the seven-halving ones (sigma 11.09 mV against 10.97 mV
over those ten).

The whole-macro benches were checked as below. The macro lines are ``signoff sim
signoff/antler_buffer.toml macro --corner ss_cold --samples 0 --at step_scale=S`` on the drawing of
this release, with device bypass as used. The 250 ps step reads the access 2.8% slow, which is on
the pessimistic side, and the tolerance for read access is 5%. (On an earlier drawing, without
bypass, the same pair gave 6.636 and 6.437 ns.) The leak bench with bypass gave
1.5425 uA at its step and 1.392 uA at a quarter of it, and without bypass 1.5317 uA and 1.5333 uA,
so with bypass its figure depended on the step. Bypass has left the leak bench, which costs
1.4 CPU-minutes with or without it. The words bench
has the macro's deck and step and was not run at a finer step. The power and leak lines are
``signoff sim`` as above (leak from a copy of the project with bypass removed), and the macro line
two edited copies of the deck that ``signoff sim signoff/antler_buffer.toml macro --corner ss_cold``
wrote, run by ngspice with signoff's start-up file.

===========  ==============================  =====================  =====================  ===========
Bench        Corner and point                As used                Step / 4               Tolerance
===========  ==============================  =====================  =====================  ===========
macro        ss_cold                         6.4485 ns, 512 bits    6.2725 ns, 512 bits    5%, equal
macro        ss_cold                         -0.2150 V (NBL)        -0.2214 V (NBL)        10 mV
power        tt                              0.4213 mW              0.4066 mW              5%
leak         ff_hot (no bypass, as used)     1.5317 uA              1.5333 uA              2%
===========  ==============================  =====================  =====================  ===========

5.3 Solver options
------------------

Options were tried on the whole macro at ss_cold, each as an edited copy of one deck, and taken
only where bits right were equal, the read access within 2% and the NBL depth within 10 mV of the
run without them. The runs were made side by side on an earlier drawing of the column, so their CPU
times compare with each other only.

========================  ==========  ===========  =========  ==========  =====
Options                   CPU (s)     Read access  NBL (V)    Bits right  Taken
========================  ==========  ===========  =========  ==========  =====
KLU (reference)           1520        6.6356 ns    -0.2312    512         yes
KLU, bypass               1097        6.6202 ns    -0.2291    512         yes
KLU, bypass, trtol 14     1020        6.6434 ns    -0.2128    512         no
KLU, bypass, reltol 2e-3  1027        6.6380 ns    -0.2132    512         no
========================  ==========  ===========  =========  ==========  =====

At tt the same pair gave 3.8624 and 3.8619 ns, -7.34 and -7.30 mV, 512 bits each, 1372 and
1158 CPU-seconds. Bypass had started gmin stepping at review, which no longer matters because the
whole-macro benches solve no operating point.

6 Corner crossings
==================

The specification's corners pair the low supply with cold and the high supply with hot, with the
MIM capacitor low at the cold corners and high at the hot ones. The crossings take the other
pairings that the ranges allow, with the MIM at the extreme opposite to the devices (res and cap
high with ss and sf, low with ff and fs). They are corners of
``studies/antler_buffer_studies.toml``, which includes ``signoff/antler_buffer.toml`` and is not run
by CI. Every run below was made on 2026-12-25 by ``make -j3 crossings`` on the benches of notes
4.12 and 3.17 and the routed controller of note 9.3: ``signoff sim
studies/antler_buffer_studies.toml BENCH --corner CORNER --samples 0 --at vdd=V --at temp=T``, each
at the corner's own supply and temperature, and with ``--at halvings=6`` for the write-margin
benches. ``studies/crossings_table.py`` gathers them into ``build/crossings/table.rst`` and names
the extracted column of each run by a digest, 89a28e51 for every run with a column (the drawing of
note 3.17). All 32 runs printed their figures, and none missed a limit. The bitcell and column
benches are given below.

================  ========  ========  ========  =========  ==========  ========  ========
Corner            Read SNM  WM        WM, no    WL - BL    BL lowest   Cells     SA
                  (mV)      (mV)      assist    (V)        (V)         kept      offset
                                      (mV)                                       (mV)
================  ========  ========  ========  =========  ==========  ========  ========
Limit             >= 120    >= 250    >= 150    <= 1.98    >= -0.40    >= 15
ss 1.4 V 125 C    323.4     746.9     428.1     1.687      -0.287      15        -3.63
ff 1.4 V 125 C    300.3     690.6     465.6     1.657      -0.257      15        -4.06
ff 1.95 V -40 C   430.1     840.6     840.6     1.961      -0.003      15        -5.29
sf 1.4 V -40 C    286.9     934.4     615.6     1.670      -0.271      15        -2.75
fs 1.95 V 125 C   417.3     615.6     615.6     1.961      -0.003      15        -6.05
================  ========  ========  ========  =========  ==========  ========  ========

The read SNM row is specified at 1.95 V, 125 C and the write margins at 1.4 V, -40 C, so their
limits are applied here as bounds only. At ff, 1.4 V, 125 C, MIM low, the assist now adds 225 mV,
where the single 2.4 um capacitor had added nothing (465.6 mV either way in the crossings of the
release): the divider capacitor of note 3.17 holds the kick that the hot junctions and the
unselected pass gates bled before. At 1.95 V the ASSIST pin is low, so both write-margin benches
read alike. The offset row judges a sigma of samples, so a nominal run has no limit.

The read path (section 7) and the macro at 1.51 V, -40 C with the ASSIST pin low (R6) are given
below. The macro runs are the checkerboard bench at the corners ss_cold_1v51 (res and cap high)
and fs_cold_1v51 (low).

================  =======  =======  =======  =======  ==========  =========  =========
Corner            WL       BLB0     SAE      DOUT     Kickback    Q lowest   QB highest
                  (ns)     (ns)     (ns)     (ns)     (mV)        (V)        (V)
================  =======  =======  =======  =======  ==========  =========  =========
ss 1.4 V 125 C    2.83     3.31     4.18     5.26     480         1.393      0.141
ff 1.4 V 125 C    1.90     2.22     3.62     4.44     512         1.393      0.153
ff 1.95 V -40 C   1.04     1.18     3.20     3.52     764         1.939      0.186
sf 1.4 V -40 C    3.68     3.98     5.01     6.20     490         1.389      0.120
fs 1.95 V 125 C   1.21     1.48     3.23     3.66     754         1.940      0.216
================  =======  =======  =======  =======  ==========  =========  =========

The word line is 0.4 to 1.5 ns later than in the crossings of the release, because the routed
controller's PRE_N leaves its flop without a buffer (note 9.3). At sf, 1.4 V, -40 C the low
bitline crosses half the supply 1.03 ns before SAE.

================  ==========  ===========  ===========
Macro at 1.51 V   Bits right  Read access  Deepest NBL
-40 C, no assist              (ns)         node (V)
================  ==========  ===========  ===========
Limit             >= 512      <= 8
ss                512         5.54         -0.003
fs                512         4.86         -0.018
================  ==========  ===========  ===========

7 Read path
===========

The read path was timed on the whole macro through the synthesised controller by the read_path
bench (``benches/read_path.sp``), which writes 0xAAAA to row 5 and 0x5555 to row 10 and reads both
back, so that every DOUT bit toggles on the second read, the one measured. Times run from the
access edge E0 at the clock pin of the rig to 50% of the node named. Bit 0 of row 10 holds 1, so
BLB0 falls and BL0 stays high. The bench is in ``studies/antler_buffer_studies.toml`` and is not run
by CI. The bitcell, array and row decoder are the schematic, and the column is extracted from the
drawing of this landing.

7.1 Budget at ss_cold
---------------------

The budget at ss, 1.4 V, -40 C is given below, from ``signoff sim studies/antler_buffer_studies.toml
read_path --corner ss_cold --samples 0`` with the routed controller of note 9.3 (extracted column).

==============  ===========  ================  =========  ============
Step            From         To                Step (ns)  From E0 (ns)
==============  ===========  ================  =========  ============
Word line       E0 at CLK    WL10              4.10       4.10
Bitline         WL10         BLB0 at 50%       0.42       4.52
Sense enable    E0.5 at CLK  SAE               2.68       5.18
Output          SAE          slowest DOUT bit  1.35       6.54
==============  ===========  ================  =========  ============

SAE is launched from the falling edge E0.5, 2.5 ns after E0, so the low bitline has crossed half
the supply 0.67 ns before the sense amplifier fires (1.04 ns at sf_cold, the same study with
``--corner sf_cold``). With the synthesised controller of section 9.2 the word line rose at
2.47 ns, SAE came at 4.82 ns and the slowest bit at 6.52 ns, and the margin was 1.93 ns. Note 9.3
gives the cause. With the controller and sense amplifier
before notes 9.2 and 3.13, SAE came at 4.70 ns and the slowest bit at 6.04 ns. The controller
alone brought them to 4.41 and 5.77 ns, because SAE no longer passes a gate, the larger latch of
note 3.13 added 0.20 and 0.45 ns, and the common-centroid drawing of note 3.15, whose internal
nodes carry twice the wiring, with the low-threshold latch of note 3.16, another 0.21 and 0.30 ns.
The macro's read access at ss_cold is 6.87 ns in the CI run of commit 0dd9493.

7.2 Kickback and the accessed cell
----------------------------------

The read word line falls after SAE rises, because WLE falls at E1, so the sense amplifier fires
while the accessed cell is still on its bitlines. As the input pair's drains (int1, int2) fall,
they couple into the floating bitlines through the input gates, and the high bitline drops while
the word line is open. The worst read-disturb case is the sf process (fast nfet, slow pfet) at
1.95 V and 125 C, a corner ``sf_hot`` of the studies file. The drop and the accessed cell's storage
nodes over the read (``xm.xarr.xcol0.xrow10``, Q high) are given below, from the command of 7.1
with ``--corner ss_cold,sf_hot``.

=======================================  =========  ==========
Figure                                   ss_cold    sf_hot
=======================================  =========  ==========
Word line open after SAE (ns)            4.25       3.05
Drop of BL0 below VDD, word line open    442 mV     789 mV
Q, lowest                                1.393 V    1.912 V
QB, highest                              0.107 V    0.245 V
=======================================  =========  ==========

The cell keeps its data with wide margin in both. Its pull-up holds Q within 50 mV of VDD while
the access device pulls Q toward the dropped bitline, and QB stays far below the trip point. The
controller before note 9.2 closed the read row at E0.5 and left it open 1.74 and 0.53 ns after SAE,
with drops of 435 and 799 mV and Q at 1.393 and 1.934 V. The longer open row costs 29 mV on Q at
sf_hot and nothing at ss_cold, where the bitline has already swung fully. The kickback grew with
the wider input pair (note 3.11): on the 4 um pair the sf_hot drop was 555 mV.

These figures are for nominal devices. With mismatch, the read_kept bench
(``benches/read_kept.sp``) reads row 0 of two extracted columns, each with its 16 schematic cells,
through the schematic row decoder, with PRE_N, WLE and SAE in the controller's read slot (the row
stays open 3.05 ns after SAE at sf, 1.95 V, 125 C, as in the macro). Row 0 holds 1 in one column and
0 in the other, so the kickback lands on BL in one and on BLB in the other, and every other row
holds the opposite value, whose leakage pulls the same bitline down. A cell counts as kept when its
stored difference is above VDD/2 after the next precharge. The project row read_kept runs it over 20
samples at sf and fs, 1.95 V, 125 C. In the CI run of commit 0dd9493 (extracted column) every cell
was kept. The high bitline dropped 0.781 to 0.812 V at sf and 0.762 to 0.772 V at fs, and the
lowest high node was 1.880 V and 1.939 V. The access device's source sits on
the dropped bitline (about 1.15 V) with its body at ground, so its raised threshold lets the
pull-up hold Q. In a copy of the extracted deck with the input pair 2.5 times wider the drop
reached 0.978 V and Q 1.713 V (on the drawing before note 3.15), and both cells were still kept.
The row therefore stays open until E1. The bench's 20 ps step gave a drop of 0.80271 V and Q of
1.9049 V at sf, 1.95 V, 125 C against 0.802685 and 1.90494 V at 5 ps, on the drawing before note
3.15. A sample takes 5.9 CPU-seconds, and the row's 40 samples about 4 CPU-minutes.

8 Real-number model
===================

``model/antler_buffer_model.sv`` stands for the macro behind the controller. It takes the
controller's lines and VDD as a real, and its read access is composed of block figures at the
corner, each taken by ``model/run_model.py`` (the model bench) from its own transistor run with the
extracted column:

==========  =================================  ================================================
Parameter   Block run                          Taken as
==========  =================================  ================================================
T_WL        ``model/blocks/control.sp``        E0 at the clock pin to row 10 at 50%, through the
                                               synthesised controller and the row decoder
T_SAE       ``model/blocks/control.sp``        E0.5 at the clock pin to SAE at 50%, into the
                                               16 columns' pin load
T_BL,       ``model/blocks/bitline.sp``        dv = VDD (1 - exp(-(t - T_BL) / TAU_BL)) after the
TAU_BL                                         word line, fitted at 10% and 50% of VDD
T_SA0,      ``model/blocks/sense.sp``          SAE to DOUT within 10% of its rail, the slower
TAU_SA                                         edge, at 0.9 and 0.25 of VDD on floating bitlines
V_NBL       ``benches/assist.sp``              lowest written bitline, ASSIST as pinned
WM_MV       ``benches/wm.sp``                  write margin at the corner's supply, no mismatch
==========  =================================  ================================================

The model's read access is T/2 + T_SAE + T_SA0 + TAU_SA ln(DV_REF / dv), with dv the bitline
differential when SAE reaches the columns, or when the word line closed if that came first. A word
is written where WM_MV is positive, and a read with less than 48 mV (six sigmas of the offset limit)
returns X. The model counts the controller's protocol slips (word line with the precharge on,
address change with the word line open, SAE on a write, BOOST without WDE or above 1.5 V) and the
assist bounds (bitline below -0.40 V, WL - BL above 1.98 V).

The model is compared with a whole-path transistor read at the same corner
(``model/blocks/read.sp``): the controller and macro as in the macro bench, reading row 10
(0x5555) from a preloaded array with the DOUT latches at 0xAAAA
(``benches/inc/initial_model_read.inc``), so that every bit moves, 30 ns in all. Its read access is scored by ``scripts/macro_reads.py`` exactly as the macro bench scores its
reads, and the model is given none of it. The same read saves row 10's word line and the 16 bitline
pairs, against which the model's bitline development is compared (note 8.5). The model bench also
runs the controller's bench against the model on the corner's fitted figures (note 8.6).

8.1 Sense point lost on floating bitlines
-----------------------------------------

The sense block first took its small point at 100 mV. At ss_cold the latch, released onto
floating bitlines, lost that decision to its own kickback and DOUT never moved (``signoff sim``
of the model bench at ss_cold). The small point is now a quarter of VDD, which every corner's read
exceeds by a wide margin (the bitlines have swung fully by the time SAE arrives).

8.2 Agreement
-------------

The model bench in the CI run of commit 0dd9493 gave the figures below, and the runs of notes 8.5
and 8.6 gave the same read access figures. The model reads early at
every corner, by 1.3 to 4.5%. It leaves out the kickback that takes the high bitline down by
442 mV at ss_cold (section 7.2) and the worst of 16 DOUT bits. In the
CI run of commit 1ac16ee, before its block runs loaded SAE with the extracted pin charge (note
4.11), it read early at every corner, by 4.4 to 8.7%.

=========  ==============  ===================  ======
Corner     Model (ns)      Transistors (ns)     Error
=========  ==============  ===================  ======
tt         3.778           3.891                2.9%
ss_cold    6.671           6.833                2.4%
ff_hot     3.568           3.736                4.5%
sf_cold    6.388           6.470                1.3%
fs_hot     3.601           3.692                2.5%
=========  ==============  ===================  ======

8.3 Boost-capacitor slip seen by the model
------------------------------------------

The planted boost-capacitor fault (``tests/faults/boost_cap_slip.patch``) leaves the divider
capacitor of note 3.17 out of the schematic and the drawing alike, so LVS still matches. It was
applied to a copy of the project, the column drawn again, and the model bench run at ss_cold
(``signoff sim signoff/antler_buffer.toml model --corner ss_cold`` on the copy, extracted column,
routed controller, against the CI run of commit a070105). The model's assist depth went from -0.240 V to -0.319 V and its write
margin from 737.5 mV to 812.5 mV, while its read access stayed at 6.856 ns. The depth is still
above -0.40 V at 1.4 V, so the model raises no assist violation there. On the same copy the
assist bench took BL to -0.433 V at ff, 1.5 V, 125 C, which row assist_bl_min catches.

8.4 Address check racing the read word line
-------------------------------------------

With the controller of note 9.2 the model bench counted two violations of "address changed with
the word line open" at tt, at the E0 of each read (``signoff sim signoff/antler_buffer.toml model
--corner tt``). A_Q and WLE move on the same clock edge, and the model's address check saw WLE
already high in that time step; the model also took the open row from A_Q at the rise of WLE, the
same race. The row is now taken when the model's word line rises, T_WL later, and the address check
looks at WLE 1 ps late, so an address change at the edge that raises WLE is not counted. The
controller's bench still requires the model to flag the reset inside a write.

8.5 Bitline development
-----------------------

Every corner's bitlines have swung fully when SAE reaches the columns, so a bitline block off by a
factor of two moved the model's read access by less than 1%, and row model_read_access could not
see T_BL and TAU_BL. The model bench therefore also times the bitline development. In the model the
interval runs from its word line at 50% to a bitline split of half the supply, T_BL + TAU_BL ln 2,
found by bisection of the model's own swing (``model/model_tb.sv``). In the transistor read,
``model/run_model.py`` takes it from the first rise of row 10's word line through VDD/2 after the
access edge to the slowest of the 16 columns, each split in the direction of its stored bit. Row
model_bitline_error_pct holds the absolute error to 15% at every corner.

The interval to a split of 10% of the supply, the fit's lower point, is printed beside it
(``bitline_low_error_pct``) and is not judged, because the model misses it by more than 15% at
ff_hot and sf_cold, a shortfall of the bitline block that this release leaves open (below). A split
of 100 mV, tried first, ends about 30 ps after the word line at ff_hot, on the word line's own edge,
where the read's time points lie about 50 ps apart. It read 27.2 ps at the read's 250 ps step and
31.2 ps at a 62.5 ps step, against 33.4 ps in the model, so it was dropped.

The figures below come from the model bench of the CI run of commit 083710f, the model against the
transistor read (extracted bitcell and column, schematic row decoder, the floorplan's wire loads).
The model develops its bitlines early at every corner at the 50% point, and at the 10% point it
misses by more than 15% at tt and fs_hot (early). The drawn cell's word line is about twice as
heavy as the schematic cell's (1.84 against 0.90 fF a cell), which both the block and the read
now carry, and the 50% error grew from 0.7 to 7.7% to 7.2 to 13.7%. The 10% point lies on the
word line's own edge, and between the runs of commits ce3d8b8 and c837baa, which differ in the
stimulus edges of the read, its transistor figure at sf_cold moved from 110.0 to 92.1 ps.

=========  ===============  ===============  ===============  ===============  ==========
Corner     Model, 10%       Read, 10%        Model, 50%       Read, 50%        Error, 50%
=========  ===============  ===============  ===============  ===============  ==========
tt         59.8 ps          74.0 ps          237.0 ps         273.5 ps         13.3%
ss_cold    162.3 ps         180.0 ps         463.1 ps         512.7 ps         9.7%
ff_hot     51.3 ps          60.2 ps          214.2 ps         248.4 ps         13.7%
sf_cold    120.2 ps         106.9 ps         328.6 ps         354.2 ps         7.2%
fs_hot     66.2 ps          83.9 ps          283.2 ps         325.2 ps         12.9%
=========  ===============  ===============  ===============  ===============  ==========

The read of commit ce3d8b8 was run again by hand with a 62.5 ps step at ss_cold and ff_hot (about 65
CPU-seconds each against about 40). The 50% interval moved from 439.4 to 437.2 ps and from 211.1 to
208.2 ps, the 10% interval from 149.5 to 152.4 ps and from 54.8 to 54.5 ps, and the read access from
6.8326 to 6.7360 ns and from 3.7359 to 3.6504 ns. Both intervals are therefore known to about 2%,
and the errors of the 10% point belong to the model. Two causes were found in the bitline block.
Its word line lacked the array's word-line wire, and with that wire the block's 10% interval at tt
grew from 54.0 to 57.6 ps. The block's word line now carries 15 extracted cells and the dummy
column (28.6 fF). Its column still reads a 1, while the read's slowest columns read a 0 (69.6 ps
against 66.1 ps for the columns that read a 1, at tt, on the schematic cell), which waits for the
column tile.

With the fitted figures of ss_cold and ff_hot, a bitline block scaled by 2 or by 0.5, and TAU_BL
alone scaled either way, move the judged interval by more than 15% (``tests/test_run_model.py``).
T_BL alone is 20 to 95 ps. Doubled, it moves the interval by 23 to 25% at ss_cold and sf_cold but
by 10 to 12% at tt, ff_hot and fs_hot, so the row catches it at the cold corners only. The tests
keep that case as a listed miss.

8.6 Controller bench at the corners
-----------------------------------

The controller's bench (section 9) runs the model on its typed defaults. These are round figures,
not any corner's block runs, and their read settles 3.8 ns after E0 at 1.4 V and 1.8 V alike,
against 6.67 ns in the model at ss_cold. The bench checked DOUT at E0 + 8 ns, so an SAE half a
phase late passed that check wherever the model read in under 5.5 ns.

The model bench now compiles the same bench with ``MODEL_CORNER`` and the corner's fitted
parameters, and runs it at the corner's supply alone (ASSIST at random at 1.4 V, low at 1.8 and
1.95 V), printing its failures as ``model.ctrl_failures`` (row model_ctrl_failures, none allowed).
In both builds DOUT is now checked when the model settles a read whose SAE rises at E0.5, plus
0.1 ns, and never later than E0 + 8 ns. The runs of note 8.5 gave the checks and counts below.

=========  ========  ====================  ========
Corner     Supply    DOUT checked at       Failures
=========  ========  ====================  ========
tt         1.80 V    E0 + 3.878 ns         0
ss_cold    1.40 V    E0 + 6.771 ns         0
ff_hot     1.95 V    E0 + 3.667 ns         0
sf_cold    1.40 V    E0 + 6.488 ns         0
fs_hot     1.95 V    E0 + 3.701 ns         0
=========  ========  ====================  ========

On the typed defaults the check falls at E0 + 3.900 ns, and ``bash benches/ctrl/run_ctrl.sh``
printed ``failures = 0``. With ``tests/faults/ctrl_sae_rising.patch`` applied to a copy it printed
``failures = 1682``: the 1144 SAE samples that failed with the check at E0 + 8 ns and 538 DOUT
checks.
The same patch was applied to a copy of the project, whose built controller netlist it leaves as
built, as signoff does for the fault entries ``ctrl_sae_rising`` and ``ctrl_sae_rising_corners``.
``signoff sim signoff/antler_buffer.toml model --corner ss_cold`` and ``--corner sf_cold`` on that
copy printed ``ctrl_failures = 1168`` at both corners: 598 SAE samples, 285 DOUT checks and 285 DOUT changes
before the next read's SAE. Row model_read_access failed there too (34.2% and 37.4%),
because the model read late behind the patched controller and the transistor read did not.

8.7 Cost of the model bench
---------------------------

The additions run in Icarus and in the existing transistor read, which saves 33 more nodes. The
CPU time (user and system) of ``signoff sim signoff/antler_buffer.toml model --corner CORNER``,
extraction included, was measured before (commit e401a43) and after (commit ce3d8b8) on a shared
machine, whose load moves such figures by several seconds.

=========  ==========  ==========
Corner     Before      After
=========  ==========  ==========
tt         75.9 s      78.6 s
ss_cold    76.4 s      89.2 s
ff_hot     66.8 s      70.2 s
sf_cold    62.5 s      78.9 s
fs_hot     71.6 s      80.5 s
Total      353.2 s     397.4 s
=========  ==========  ==========

The parts were also timed on their own. The controller's bench at a corner takes 0.19 CPU-seconds
in Icarus. The transistor read at tt, run with and without the 33 saved nodes side by side, took
35.3 against 32.2 s and, in a second pair, 47.1 against 49.6 s, so its extra cost is lost in the
machine's spread. The added work is therefore a few CPU-seconds a corner, and most of the 44 s
between the totals above is load. The fault entry ``ctrl_sae_rising_corners`` reruns the model
bench at its five corners, about 6.6 CPU-minutes (81.9 s at ss_cold and 85.0 s at sf_cold on the
patched copy).

8.8 Preset read lost in the sense block at ss_cold
--------------------------------------------------

With the floorplan's wire on SAE (401 fF on the line), the sense block of the model bench failed at
ss_cold in the CI run of commit 9421bfd: DOUT never fell in its falling case. The block fires SAE
twice, the first pulse of 2.5 ns setting DOUT to the opposite value. It drove SAE through a buf_8,
whose edge into 401 fF at 1.4 V, -40 C reached half the supply 1.8 ns after the source, so the
latch had not resolved when the first pulse ended and DOUT stayed low. The routed controller drives
SAE through a buf_16, as the offset bench does, and the block now does too. SAE then reaches half
the supply 1.2 ns after the source, and all four cases resolve, with 1.27 to 1.51 ns from SAE to
DOUT at ss_cold (a copy of the block's deck from that run).

9 Controller bench and routed flow
==================================

The controller's bench (``benches/ctrl/ctrl_model_tb.sv``) runs the RTL controller against the
model at 1.4 V with ASSIST at random and at 1.8 V with ASSIST low, through 16 fill writes,
same-address pairs, 600 random slots and a read of every word. It checks each control line at every
half phase against the access timing, A_Q and D_Q at every sample, DOUT at E0 + 8 ns and its hold
until the next SAE, and the model's protocol count. The reset test
(``benches/ctrl/ctrl_reset_tb.sv``) drives the inputs at X and then at random through reset and
counts output bits that are X or Z from the end of reset on. ``bash benches/ctrl/run_ctrl.sh``
printed ``failures = 0`` and ``reset_unknowns = 0``, and with ``tests/faults/ctrl_sae_rising.patch``
applied to a copy, ``failures = 1144``.

9.1 Reset during an access
--------------------------

The first bench asserted RST_N 7 ns into a write and counted two model violations at each supply
(word line open as the precharge turns on, address changing with the word line open). The reset
clears PRE_N, A_Q and WLE at once, while the row decoder holds the word line up for its own delay.
A reset therefore aborts an access: the accessed word is lost, and the decoder sees its address
change under an open word line. The controller is not changed in this release. The datasheet
states that RST_N may be asserted only between accesses if the contents are to be kept, and the
bench keeps the aborted write as a case in which the model must flag the slip and the word counts as
unknown until written again.

9.2 Setup slack at the slow corner
----------------------------------

``make ctrl`` takes the controller through the stock OpenROAD flow (``flow/route.sh``, sky130hd,
slow ss_n40C_1v40 and fast ff_100C_1v95 Liberty, 5% derate, 200 MHz), and ``bash
flow/run_flow.sh`` reports the routed slack of both corners with the extracted parasitics. The first controller met hold (+0.0017 ns) and routing
(0 violations) and missed setup by 1.88 ns at the slow corner. Its worst path ran from the phase[3]
flop through the write request to the 20 D_Q load multiplexers. phase[3] reset to 1, so it was the
one set-type flop (dfstp_1, 2.73 ns clock to output against 1.6 ns for dfrtp_1), and each mux2_4
added 1.34 ns. SAE and WLE, launched from the falling edge through gates, missed by 1.72 and 1.57 ns
against a budget that ended 1.0 ns before the next rising edge. Three attempts on the flow alone
did not close it:

=============================================================  ============
Attempt on the flow                                            Setup slack
=============================================================  ============
Port budgets from the CLK port                                 -2.83 ns
Synthesis mapped on the slow Liberty                           -2.86 ns
Port budgets from the tree's mean clock arrival (kept)         -1.88 ns
phase[3] as dfstp_2, as dfstp_4                                -1.96, -2.11 ns
=============================================================  ============

The controller was then changed, one step at a time, each step taken through the flow. At ss_n40C_1v40 a reset flop takes 1.30 ns from clock to output (dfrtp_1 into
5 fF) and a falling-edge reset flop needs 1.04 ns of setup (dfrtn_1, from OpenSTA on the Liberty
alone), so a flop-to-flop transfer across half a phase fits only barely, and any gate on it does
not.

==========================================================================  ===========  ========
Step                                                                        Slack        Worst
==========================================================================  ===========  ========
phase[3] held inverted, A_Q and D_Q loaded at every E0, PRE_N, WDE, BOOST   -1.72 ns     WLE
and SAE straight from their flops, SAE from E0.5 to E1.5
Port budgets of SAE and WLE from the macro (below)                          -0.52 ns     WLE
Read row held to E1, WLE = read_q OR write row from a falling-edge flop     -0.57 ns     WLE
Falling-edge flops fed from copies without reset (dfxtp_1, 0.96 ns), the    -0.30 ns     WLE
write row as write_line_q AND write_open_q
Falling WLE from a falling edge declared false                              -0.0013 ns   WLE
Port buffers on the inputs only                                             +0.0062 ns   WLE
WLE gate set to drive 4 before the repair (kept)                            +0.171 ns    WLE
==========================================================================  ===========  ========

Two variants were tried and dropped: a setup margin of 0.25 ns for the repair (-0.0048 ns) and the
write row held by an inverted falling-edge flop (-0.0345 ns, and two bench failures after a reset
inside a write).

The budgets of the two half-phase lines follow from what the macro does next. WLE must reach the
row decoder by E1, when BOOST is launched, so that a written row is open before the kick. SAE must
reach the columns by the latest moment the 8 ns read access allows, given 1.60 ns from SAE to the
slowest DOUT at ss_cold (section 7.1), which is 6.40 ns after E0, or 1.40 ns after E1. The 1.60 ns
of the columns stand where the other lines keep 1.0 ns ahead of the next rising edge for the row
decoder and column gates. WLE falls only on rising
edges (E1 after a read, E2 after a write), and the falling-edge flop that opens a write row drops
at E2.5 under a row already shut, so the path from a falling edge to a falling WLE is declared
false in ``flow/antler_ctrl.sdc``. The platform lets the repair swap only cells of one outline, and
the repair stops at the first positive slack, so ``flow/post_cts.tcl`` sets the WLE gate to drive 4
before it runs.

The changes moved the access table (README, section 3). A read row now stays open until E1, after
SAE, which lowered Q of the accessed cell by 32 mV more at sf_hot (section 7.2), and SAE falls at
E1.5 instead of E3, with DOUT held by the output latch. A_Q and D_Q follow the inputs at every E0,
also in idle slots and reads, which the row decoder and the write drivers ignore without WLE and
WDE. The two copies clear only on a rising edge, so RST_N must span one. On the transistors the
change held every figure that was run again (``signoff sim signoff/antler_buffer.toml macro
--corner ss_cold,sf_cold``, ``words power model --corner tt``, ``model --corner ss_cold``): 512 bits
right at ss_cold and sf_cold, read access 6.12 and 5.82 ns (6.45 ns at ss_cold before, because SAE
no longer passes a gate), 256 bits of the words bench, power 0.392 mW at tt (0.421 mW before) and
a model error of 5.4% at tt and 7.6% at ss_cold. The routed controller had +0.171 ns of setup
slack at the slow corner and +0.245 ns of hold, with no routing violation (routed flow). With the port loads of note 4.11 and the SAE budget of the sense amplifier of
note 3.13, the CI runs of commits 14becc6 and 0dd9493 gave +0.133 ns of setup (WLE, slow corner),
+0.219 ns of hold (RST_N removal, fast corner) and no routing violation.

9.3 Benches on a netlist other than the routed one
--------------------------------------------------

The transistor benches simulated the project's own Yosys netlist, mapped on the ss_n40C_1v40
Liberty with a buf_8 on each of PRE_N, WLE, WDE, BOOST and SAE. The flow synthesised the RTL again,
buffered only the inputs, resized the output gates, set the WLE gate to drive 4 and added its
clock tree, so the setup slack and the read access, offset and power described two netlists.

The benches now simulate the flow's final netlist. ``make ctrl`` routes the controller once
(``flow/route.sh``), reads ``6_final.v`` into Yosys with the Liberty supplying only the pin
directions (``synth/routed_netlist.tcl``), and writes the kit-cell SPICE in the RTL's port order
(``scripts/spice_netlist.py --port-order``). The separate synthesis script was removed. Placing
that script's netlist without repair or port buffers was not chosen, because the benches would
still have lacked the clock tree, and the output gates would have kept sizes that no routed
timing had judged. The flow bench no longer routes. ``flow/run_flow.sh`` times the build's
``6_final.odb`` with its SPEF at both Liberty corners, reads the violations from the build's
routing log, and fails when a result is missing or when the simulated netlist differs from the
routed one in the name or cell of any instance (``scripts/instance_check.py``). The unit test
``tests/test_instance_check.py`` runs that check on the build's files and fails when they are
missing.

The routed netlist holds 110 cells against 75 (1835 transistors against 1458). The hold repair
left 24 clkdlybuf4s18_1 and one dlygate4sd3_1 on the inputs, the clock tree adds five clkbuf_4 and
three load cells, A_Q and D_Q leave from dfrtp_1, PRE_N leaves straight from a dfrtp_2, WDE and
BOOST through buf_4, WLE from an a21o_4, and SAE through a buf_16. The offset bench's SAE fixture
is now a buf_16 as well. The figures that moved are listed below. The synthesised column is from
the CI run of commit 0dd9493, except the read path (section 7.1, which a rerun on the synthesised
netlist repeated) and the offset (note 3.16). Every routed figure is from ``signoff sim
signoff/antler_buffer.toml BENCH --corner CORNER`` on the routed netlist (schematic bitcell, array
and row decoder, extracted column), and the read path from ``signoff sim
studies/antler_buffer_studies.toml read_path --corner ss_cold``.

=====================================  ==================  ==============  ==========================
Figure                                 Synthesised         Routed          Run of the routed figure
=====================================  ==================  ==============  ==========================
Setup slack, slow corner               +0.133 ns           +0.133 ns       ``flow``
Hold slack, fast corner                +0.219 ns           +0.219 ns       ``flow``
Read access, tt                        3.91 ns             4.04 ns         ``macro --corner tt``
Read access, ss_cold                   6.87 ns             6.95 ns         ``macro --corner ss_cold``
WL10 from E0, ss_cold                  2.47 ns             4.10 ns         ``read_path``
SAE from E0, ss_cold                   4.82 ns             5.18 ns         ``read_path``
Slowest DOUT from E0, ss_cold          6.52 ns             6.54 ns         ``read_path``
Supply power, tt                       0.496 mW            0.486 mW        ``power --corner tt``
Model error, ss_cold                   2.4%                0.9%            ``model --corner ss_cold``
Offset sigma, ss_cold, 30 samples      4.13 mV             4.30 mV         ``saoff --samples 30``
=====================================  ==================  ==============  ==========================

The slack is unchanged because the routing is the same. Only the netlist that the benches read
changed. The routed netlist read 512 bits right at tt and at ss_cold. The model reads 6.856 ns
against 6.917 ns on the transistors at ss_cold. The offset means after a 0 and after a 1 are -2.23
and -3.29 mV (sigmas 3.86 and 3.98 mV), against -1.19 and -2.24 mV with the buf_8. The offset bench
holds no controller and changed only in its SAE cell, so the buf_16 accounts for the rise, in the
direction of note 4.3.

The read path times count from the clock edge at the rig's pin, which now drives one clkbuf_4 of
the tree instead of 33 flops and arrives 0.21 ns earlier. The word line rises 1.42 ns later than
before in absolute time, because the row decoder gates its predecoders with PRE_N (note 2.1) and
PRE_N now leaves from its flop without a buffer. It reaches half the supply 2.54 ns after the edge
against 1.35 ns before (private copy of the read_path deck that also measures PRE_N, WLE and A_Q).
The routed timing accepts this, because the port budget of PRE_N ends 1.0 ns before the next
rising edge, while on a read the word line waits for PRE_N. At the slow Liberty corner the dfrtp_2
drives PRE_N with a 1.85 ns slew and meets that budget with 1.21 ns to spare (an OpenSTA report
on the build's routed database and SPEF). The read access still meets 8 ns with 1.05 ns to
spare, but the low bitline now crosses half the supply only 0.67 ns before SAE at ss_cold (1.04 ns
at sf_cold), against 1.93 ns before. A PRE_N budget taken from the read word line is the remedy
not yet applied.

The flow runs once in ``make ctrl``, which took 64 CPU-seconds (50 s of wall time, ``NUM_CORES=2``)
including the Yosys read and the SPICE writer. The flow bench takes 2.7 CPU-seconds for its timing
report and the instance check, against 75 CPU-seconds when it routed the design itself. The larger
netlist costs simulation time in every bench that holds the controller. Run side by side on the
two netlists, ``macro --corner tt`` took 1241 CPU-seconds against 958 (30% more, with 13% more time
points) and ``power --corner tt`` 288 against 214 (35% more, with 12% more time points). Which
of the added cells cost the most was measured afterwards on the first 200 ns of the macro at tt
(copies of its deck run by ngspice with signoff's start-up file): 200 CPU-seconds as routed, 194
with the 24 input delay cells replaced by wires and 168 with the clock tree's clkbuf_4 cells (and
the rig's own clock buffer) replaced by wires.

10 Floorplan
============

The floorplan follows the drawn pitch: Wc = 2.84 um along the word line and Hc = 2.65 um along the
bitline. The sizes below are drawn where a layout exists, from the flow where the block is routed,
and budgets elsewhere.

==================================  ==========================  =====================================
Block                               Size                        Source
==================================  ==========================  =====================================
Bitcell                             2.84 x 2.65 um, 7.53 um2    drawn, ``layout/bitcell.py``
Array, 16 x 16                      45.44 x 42.40 um            drawn, ``layout/array.py`` (50.58 um
                                                                wide with its rail straps)
Array with dummy rows and columns   51.12 x 47.70 um            18 x 18 pitches, edge cell drawn
Word-line drivers                   16 x 47.70 um               one slice a row pitch, budget
Column periphery, two tiers         45.44 x 100 um              8 tiles of 5.68 x 50 um a tier,
                                                                budget (drawn column 32.32 um wide)
Predecoders and line drivers        16 x 100 um                 budget
Controller                          47.71 x 47.71 um            flow at 60% (``make floorplan``)
Macro without the controller        67.12 x 147.70 um, 9,914    sum, 38.7 um2 a bit (budget 11,000)
                                    um2
Macro with the controller           67.12 x 195.41 um, 13,116   sum, 51.2 um2 a bit (budget 13,500)
                                    um2
==================================  ==========================  =====================================

The controller was routed by ``make floorplan`` with the benches' flow settings and a core
utilization of 60%. It came out 2,276 um2 with 1,677 um2 of cells after the repair's buffers (85%
of the core), and routed with no violation. The routed controller of the benches keeps the flow's
25%, so its timing is the one that CI judges.

The lengths below follow from the floorplan, at 0.15 fF/um, and set the wire loads of the parts
that are not drawn yet. Tier 2 (odd columns) stands from 0 to 50 um above the controller and tier
1 (even columns) from 50 to 100 um, beside the driver block.

=================  =========================================  ===========  ==========================
Line               Route                                      Load         Where
=================  =========================================  ===========  ==========================
WL                 45.44 um in the cells, 2.84 um across      cells, and   ``antler_buffer.sp``
                   the dummy column                           0.95 fF
BL, BLB            42.40 um in the cells, 2.65 um across      cells, and   ``antler_buffer.sp``
                   the dummy row                              0.5 fF
Predecode P, Q     47.7 um along the decoder                  7.2 fF       ``rowdec.sp``
WDE, BOOST, SAE    75 um up the driver block, 53.4 um         27.3 fF      ``antler_buffer.sp``
                   across each tier, 182 um
PRE_N              as above and 25 um on to the decoder,      31 fF        ``antler_buffer.sp``
                   207 um
WLE, A_Q           100 um up to the predecoders, 8 um in,     16.2 fF      ``antler_buffer.sp``
                   108 um
D_Q                to the middle of its tier and 10 um        12.8 fF      ``antler_buffer.sp``
                   across, 85 um (even) and 35 um (odd)       5.3 fF
=================  =========================================  ===========  ==========================

The controller's port loads in ``flow/antler_ctrl.sdc`` and the single-column fixtures carry the
same wires (SAE 426 fF, PRE_N 132 fF, BOOST 124 fF, WDE 77 fF, WLE 58 fF, A_Q 42 fF, D_Q 20 fF
at the controller). The routed controller met them with a setup slack of +0.089 ns at the slow
corner (+0.133 ns before) and a hold slack of +0.235 ns at the fast one, with no route violation
(``signoff sim signoff/antler_buffer.toml flow``). A word line of the extracted cell takes 1.84 fF
a cell by the charge into WL on a 0 to 1.8 V step at tt, against 0.90 fF for the schematic cell,
and the fixtures' word lines carry 15 such cells and the dummy column's wire (28.6 fF).
