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

3 Benches
=========

3.1 Macro transient limited to 10 ps steps
------------------------------------------

The first macro deck asked for a 10 ps print step, which ngspice also takes as its largest time
step. 60 ns of the macro took over three minutes. A 250 ps print step leaves the step to the
truncation-error control, and KLU cuts a further third, so 1290 ns now take 18 CPU-minutes at tt
(``signoff sim signoff/antler_buffer.toml macro --corner tt``).

3.2 Metastable cells at the operating point
-------------------------------------------

The symmetric cells settle at their metastable point in the operating point, which drew about 1 mA
from VDDA and would have left the standby bench measuring half-switched cells. Every cell now
starts holding 0 through ``.ic`` lines written by ``scripts/macro_stimulus.py``.
