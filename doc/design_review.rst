.. ------------------------------------------------------------------------------------------------
.. design_review.rst  findings against the plan and how each is covered
.. ------------------------------------------------------------------------------------------------

=============================
antler_buffer design review
=============================

1 Findings
==========

The plan was reviewed before any circuit existed, by working concrete cases through it and
recomputing its budgets. Nothing was simulated in that review. The table below carries every
finding on, with the fix taken in the design and the run that covers it. "signoff run" means the
whole run of ``signoff/antler_buffer.toml`` that CI makes. A covering part that is not built yet is
named, and ``signoff/pending`` lists it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A read with SAE at E1 adds 5 ns, the clock tree, a dfxtp_1 clock-to-Q at ss_n40C_1v40,
       the SAE driver and the sense time, 8.1 to 9.3 ns against 8 ns.
     - SAE rises at E0.5 from a falling-edge flop and leaves through a buf_8. On reads WLE falls at
       the same edge, so the bitlines develop for about 2 ns.
     - read_access row at every corner (macro bench, signoff run). Flow setup slack of the
       half-cycle path comes with the OpenROAD flow, which is pending.
   * - R2
     - serious
     - Clamp release and plate fall on one BOOST edge. A late clamp drains up to half the kick,
       worst with the slow BOOST edge of a loaded line.
     - BOOST is buffered in each column. The plate inverter is fed from the clamp-gate node through
       two inverters, so the clamp is off before the plate moves.
     - assist and wm benches, which drive BOOST through a buf_8 loaded with the other 15 columns
       (signoff run). The macro bench prints the deepest NBL node (nbl_v).
   * - R3
     - serious
     - A word line ramped 0 to VDD writes before the kick, or the floating NBL charge is eaten
       during the ramp. The row then judges the bare cell.
     - The word-line level is set, not ramped. Each point is a full write in the controller's order,
       and the level is bisected with alterparam inside one run.
     - wm and wm_noassist rows (signoff run). The bisection has its own known-answer tests.
   * - R4
     - serious
     - cap_mim_m3_1 spreads about 1.5 to 1 from low to high. A kick sized at ss gives -0.44 to
       -0.49 V at ff, 1.5 V, -40 C, cap high, below -0.40 V.
     - Cboost is sized at ff and fs, 1.5 V, -40 C, cap high, with the sense-amp gates in the
       bitline load. The write margin is held at the shallower depth of ss and sf, cap low.
     - assist_bl_min at all 30 points, write_margin at ss_cold and sf_cold (signoff run).
   * - R5
     - serious
     - A clamp gate taken to NBL injects about -23 mV per um of clamp width on top of the kick.
     - The clamp gate goes to VSS when boosting.
     - assist_bl_min at ff_hot and fs_hot with temp -40 C (signoff run).
   * - R6
     - serious
     - At sf, -40 C, 1.51 V the ASSIST pin is low while VDD rose only 0.11 V, so the write margin
       drops 0.17 to 0.20 V below its assisted value.
     - The cell is sized for at least 100 mV of write margin there. A private cell deck gave 395 mV
       worst of 20 at fs, 1.51 V, -40 C. In this kit fs is the write-weak process (slow nfet, fast
       pfet), so the crossing runs at fs and ss.
     - Project rows function_1v51 and write_margin_1v51, pending until corners are closed.
   * - R7
     - serious
     - A_Q and D_Q without reset give 20 unknown outputs in the reset test.
     - Every output flop of the controller resets, A_Q and D_Q included.
     - The controller's own Icarus check (``make ctrl-check``) checks that no output is unknown
       after reset. The ctrl_reset row comes with the controller's bench, which is pending.
   * - R8
     - serious
     - About 165 CPU-minutes of runs before faults, at least 21 minutes on 8 cores.
     - One macro run was timed before the bench lengths were settled. The macro bench saves only the
       measured nodes. saoff bisects with alterparam. The model-moving fault aims at assist.
     - CI wall time recorded in the README at each landing.
   * - R9
     - serious
     - Minimum-size devices of the kit (nfet_01v8 sigma(Vth) 55 mV at 0.42/0.15) cannot hold the
       SNM, write margin and offset rows worst of the mismatch run.
     - Cell devices above minimum size, sense-amp input devices of about 1 to 1.6 um2 each.
     - read_snm, write_margin, sa_offset_sigma rows (signoff run).
   * - R10
     - minor
     - A precharge released late by a small flop fights the word line for about 1 ns.
     - PRE_N leaves through a buf_8, and the row decoder gates WLE with PRE_N.
     - macro bench, bits_right (signoff run).
   * - R11
     - minor
     - A model read access without the wait for the SAE edge errs by 70 to 85%.
     - The model's read access includes T/2 and the controller's clock-to-SAE.
     - model_read_access row, pending with the model.
   * - R12
     - minor
     - In a checkerboard read in row order, the last read of one pass and the first of the next
       return the same word, so a dead sense amp still scores.
     - The second pass reads from row 1, so every read toggles all 16 DOUT. The read checker
       counts a bit only if DOUT moved where the expected word changed.
     - macro bench, and the read checker's tests (``tests/test_macro_reads.py``).
   * - R13
     - minor
     - Periphery PMOS that are off in standby and bench loads on the macro supply add about
       3 uA at 125 C.
     - Word-line driver pull-ups are pfet_01v8_hvt with a longer L. Bench loads and source cells
       sit on their own supply.
     - standby_leakage row (leak bench prints array_ua and periphery_ua, signoff run).
   * - C1
     - serious
     - A checkerboard holds only two words, chosen by A[0]. A decoder that ignores A[3] writes
       rows 0 to 7 twice with equal words, and every read is right at every corner.
     - A second transistor run at tt writes a different word to each address and reads all 16
       back. The checkerboard rows are kept as they are.
     - Project row function_words (words bench, signoff run).
   * - C2
     - serious
     - On a write, A_Q and WLE change on the same edge. If A_Q[3] arrives last, row 0 opens for a
       moment while the columns drive word 8's data.
     - On writes WLE rises at E0.5 from a falling-edge flop, half a cycle after A_Q settles.
       Reads keep WLE at E0, because the word line falls again at E0.5.
     - The controller's Icarus check of the edge table. The words bench writes consecutive
       addresses whose decodes differ in every bit (7 to 8) on transistors.
   * - D1
     - serious
     - The plan feeds the plate inverter from the clamp-gate node through two inverters. That is
       three inversions, so the plate would rise when BOOST rises and kick the bitline up.
     - The plate chain has four stages, so the plate follows the clamp gate, and the clamp turns off
       before the plate falls.
     - assist and wm benches (signoff run), bl_min_v at every corner.
   * - D2
     - serious
     - At 1.95 V only 30 mV lie between VDD and the 1.98 V limit on WL minus BL. A fast row-gate edge
       lifts the word line about 80 mV above VDD as it falls, giving 2.03 V.
     - The row NAND pull-ups are weak and long (0.42/0.30), so the word-line driver's NMOS sinks
       the coupled charge. Worst point 1.966 V.
     - assist_wl_minus_bl at all 30 points (signoff run).
   * - D3
     - serious
     - The controller mapped against the tt Liberty decodes the write request from a 2-bit phase
       counter through a nor4bb_1 and two clkbuf_1. At ss, 1.4 V, -40 C it reaches the D_Q flops
       after E0, so six data bits never load and the checkerboard reads 328 of 512 bits right.
     - The phase counter is a one-hot ring of flops, and the controller is mapped and sized
       against the ss_n40C_1v40 Liberty.
     - function row at ss_cold and sf_cold (macro bench, signoff run). The flow's setup slack at
       the slow corner comes with the flow, which is pending.
