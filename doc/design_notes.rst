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
the synthesised netlist at tt. The synthesis script now runs ABC with buffering and resizing.

2.3 Read WLE late at ss_cold
----------------------------

ABC sized the gates ahead of the output buf_8 cells at their weakest drive, so read WLE arrived
2.09 ns after E0 at ss_cold. The synthesis script raises each of those gates to drive 2, which
brings read WLE to 1.57 ns and falling clock to SAE to 1.68 ns (synthesised netlist in ngspice).

2.4 Data register missed setup at ss_cold
-----------------------------------------

The first macro run at ss_cold read 328 bits of 512 right, with DOUT 5 to 9 and 15 stuck high
(``signoff sim signoff/antler_buffer.toml macro --corner ss_cold,sf_cold``). The controller had
been mapped against the tt Liberty. Its write request was a nor4bb_1 decode of the 2-bit phase
counter, followed by two clkbuf_1 ahead of six multiplexer selects, and it reached the D_Q flops
about 0.2 ns after the E0 edge at ss, 1.4 V, -40 C, so those bits kept their first value. The phase
counter is now a one-hot ring, so the request is one gate from a flop, and the controller is
mapped and sized against the ss_n40C_1v40 Liberty.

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

A 2.7 um square capacitor gave -0.419 V at ff, 1.5 V, -40 C, cap high, below the -0.40 V limit.
A 2.4 um square gives -0.362 V there and -0.245 V at ss, 1.4 V, -40 C, cap low (assist bench).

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
now holds SAE for at least 3 ns.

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
