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
     - read_access row at every corner (macro bench, signoff run), and the half-phase SAE path
       in the routed flow at the slow Liberty corner (flow_setup_slack row, flow bench, signoff
       run). Design notes 9.2.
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
     - Project row write_margin_1v51 at ss_cold and fs_hot, 20 samples each (signoff run). The
       macro at 1.51 V, -40 C at ss and fs is a crossing run (design notes, section 6).
   * - R7
     - serious
     - A_Q and D_Q without reset give 20 unknown outputs in the reset test.
     - Every output flop of the controller resets, A_Q and D_Q included.
     - ctrl_reset row (ctrl bench, signoff run), and the controller's own Icarus check
       (``make ctrl-check``).
   * - R8
     - serious
     - About 165 CPU-minutes of runs before faults, at least 21 minutes on 8 cores.
     - One macro run was timed before the bench lengths were settled. The macro bench saves only the
       measured nodes. saoff bisects with alterparam. The model-moving fault aims at assist.
     - ``.ci/run`` prints its wall time and the CPU time of its children as its last lines, and
       the README records them at each landing (see W1).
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
     - model_read_access row at every corner (model bench, signoff run).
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
     - Project rows function_words (words bench) and rowdec_rows (decoder bench at every corner,
       which the planted decoder fault fails), signoff run. Design notes 2.5.
   * - C2
     - serious
     - On a write, A_Q and WLE change on the same edge. If A_Q[3] arrives last, row 0 opens for a
       moment while the columns drive word 8's data.
     - On writes WLE rises at E0.5 from a falling-edge flop, half a cycle after A_Q settles.
       Reads keep WLE at E0, and their row is open until E1 (design notes 9.2).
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
     - function row at ss_cold and sf_cold (macro bench, signoff run), and this path in the routed
       flow at the slow Liberty corner (flow_setup_slack row, flow bench, signoff run). Design
       notes 9.2.

2 Review of the first cut
=========================

The first landed macro was reviewed by reading its netlists and benches and by running it: a whole
``.ci/run`` in a clean clone, whole-macro runs with solver variants, and a write-margin sample at
two steps. The findings and those met while drawing the column are listed below. "CI run" means
the ``.ci/run`` of this landing, whose figures the README gives.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - serious
     - ``.ci/run`` took 3721 s on 8 cores, about 450 CPU-minutes, against 120 minutes on a machine
       that may have 2 cores.
     - Budget of 200 CPU-minutes with no row, corner, sample or point dropped. The whole-macro
       benches start with uic (no gmin stepping), load DOUT with capacitors, use device bypass
       (28% at ss_cold), and power runs 250 ns instead of 490 ns. The searches take six halvings
       (write margin, 19 mV) and seven (offset, 0.94 mV) and no longer simulate the ends of
       their ranges, at 50 ps and 40 ps steps instead of 20 ps and 10 ps.
     - The CPU-time line of ``.ci/run``. The CI run of 79b21a7 took 242.0 CPU-minutes, that of
       00c7f95 207.3, and that of 14becc6, with the search values set in place, idle fixture lines
       on ideal sources, one halving less in each search and the decoder fault on its own bench,
       162.7 CPU-minutes in 2087 s, within the budget. With both write polarities and the
       routed controller, the run of a070105 took 201.1, and that of c837baa, with 0.3 ns source
       edges in the whole-macro stimulus and a 60 mV offset search, 190.1, and that of 26cab2d,
       with the same benches, 200.0 (design notes 5.1). The budget stands in ``signoff/pending``.
   * - W2
     - serious
     - One write-margin sample gave 735.2 mV at a 20 ps step and 693.0 mV at 200 ps, so no
       bisected figure was known to be converged.
     - Every stepped bench takes ``step_scale``, and its figure at the step used was compared
       with a step four times finer at its worst corner.
     - Design notes, section 5.2, one line a bench with its command.
   * - W3
     - serious
     - A whole-macro run holds 3.2 GB, so eight side by side exceed the 24 GB machine, and one was
       killed at review.
     - ``.ci/run`` sets ``signoff run -j`` to the memory available divided by 3.6 GB, at most one
       job a core. The peak is 3.29 GB a run (resident set of ``macro`` at ss_cold).
     - ``.ci/run`` prints its job count. README, section 7.
   * - W4
     - serious
     - Under full load the macro ran at about 2 s per simulated ns against ``minutes = 40``, and its
       operating point took 14 minutes of gmin stepping at sf_cold.
     - ``minutes`` is 90 for macro and 45 for words, at least three times their run time in the CI
       run (26 and 10 minutes with five whole-macro runs side by side). The whole-macro benches
       start from ``initial_state.inc`` with uic, so no operating point is solved (design notes
       4.6).
     - CI run.
   * - W5
     - minor
     - reltol 3e-3 and trtol 20 each cut 24% but moved the NBL depth by 16 mV, bypass started gmin
       stepping, and KLU was 1.9 times faster.
     - Only bypass is taken, now that no operating point is solved: at ss_cold its figures were
       within 0.3% (read access) and 3 mV (NBL). trtol 14 and reltol 2e-3 were each about 7%
       faster again but moved the NBL by 18 mV and were not taken.
     - Design notes, section 5.3.
   * - W6
     - minor
     - The sense amplifier's kickback pulls the high bitline down while the read word line is still
       open, a disturb that no bench measures.
     - The read_path bench times the read path and measures the kickback and the accessed cell's
       storage nodes. The cell keeps its data at the worst read-disturb case (sf, 1.95 V, 125 C).
       No design change was made, and the kickback is larger with the wider input pair.
     - Design notes, section 7 (runs outside CI).
   * - W7
     - minor
     - The offset sigma of 7.04 mV at ff_hot is 12% under 8 mV before the layout adds its own.
     - The sense amplifier is drawn mirror symmetric, and its inputs are 10/0.4 um.
     - sa_offset_sigma on the extracted column (signoff run). Missed at 8.60 mV (fs_hot) in the
       CI run of 1ac16ee, and met at 5.67 mV (fs_hot) in that of 14becc6 after the latch change of
       finding L3 (design notes 3.12, 3.13 and 4.10).
   * - L1
     - serious
     - The first drawing of the sense amplifier gave +135.7 mV of systematic offset on its
       extraction, because its finger orders loaded int1 and out_n more than int2 and out_p.
     - Mirror-symmetric drawing with mirror-image routing of the matched nets.
     - saoff on the extracted column (signoff run). Design notes 3.10.
   * - L2
     - serious
     - The architecture planned inputs of 1 to 1.6 um2 with 13 to 15 fF on each bitline. Drawn,
       the offset sigma was 9.01 mV at ff_hot.
     - Inputs of 10/0.4 um (4 um2), about twice the planned bitline load. The kick at ss, 1.4 V,
       -40 C became 29 mV shallower and the read path slower, both within their rows. The
       extracted sigma did not fall with it, because the latch pair held most of it (finding L3).
     - read_access, write_margin and assist rows (signoff run). Design notes 3.11 and 3.12.

3 Model, controller bench and flow
==================================

The model, the controller's bench and the routed flow were added after the column was drawn. Their
findings, met by running them, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - minor
     - The model read 4 to 9% early at every corner (8.7% at sf_cold). It leaves out the
       kickback on the high bitline and the worst of 16 DOUT bits, and its block runs loaded SAE
       with too little pin charge.
     - The block runs carry the extracted pin charges (finding B2), which brought every corner
       within 3.4%. The rest is within the specification's 15%.
     - model_read_access row at every corner (model bench, signoff run). Design notes 8.2.
   * - M2
     - minor
     - The sense block's small point at 100 mV lost its decision to kickback on floating bitlines
       at ss_cold, and the bench stopped with no figure.
     - The small point is a quarter of VDD.
     - model bench at ss_cold and sf_cold (signoff run). Design notes 8.1.
   * - C1
     - serious
     - A reset 7 ns into a write clears PRE_N, A_Q and WLE at once while the word line is still
       open: the precharge turns on and the address changes under the open row, two model
       violations at each supply.
     - None in the controller. A reset during an access is outside the protocol: the datasheet
       states it, and the bench keeps the case and requires the model to flag it.
     - ctrl_bench row (ctrl bench, signoff run). Design notes 9.1.
   * - C2
     - serious
     - Routed, the controller missed setup by 1.88 ns at ss_n40C_1v40 with a 5% derate: phase[3]
       was the one set-type flop (dfstp_1, 2.73 ns) and the write request selected 20 mux2_4.
       SAE and WLE passed gates after the falling edge into a budget that ended 1.0 ns before
       the next rising edge.
     - phase[3] held inverted, A_Q and D_Q loaded at every E0, every line but WLE straight from a
       flop, the falling-edge flops fed from copies without reset, the read row held to E1. The
       budgets of SAE and WLE follow from the read access and the BOOST launch, and the falling
       WLE from a falling edge is a false path. The flow gives +0.17 ns.
     - flow_setup_slack row (flow bench, signoff run), and the macro, words, power and model
       benches on the changed controller. Design notes 9.2.
   * - B1
     - minor
     - An offset trial with 2.5 ns between its SAE pulses read a nominal offset of 53 mV at
       ss_cold: the latch had not reset.
     - The 4 ns gap stays, and only the halvings were cut (seven to six).
     - saoff convergence record and ss_cold nominal run. Design notes 5.1 and 5.2.

4 Closing the open rows
=======================

The work that closed the offset and setup rows changed the sense amplifier, the controller and the
benches' loads. Its findings, met by running the benches named, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L3
     - serious
     - The nmos latch pair passed its threshold mismatch to the input almost one to one (1.09 mV
       per mV extracted) and at 6/0.3 um in 1.5 um fingers gave three quarters of the offset
       variance, which the wider input pair could not reach.
     - Latch nmos 16/0.3 um in 4 um fingers. Reset devices 1.68/0.15 um and latch pmos 10/0.3 um,
       because with 0.84 um resets the larger latch kept a 45 mV memory of the last decision at
       ss_cold. SAE to DOUT at ss_cold grew from 1.36 to 1.60 ns.
     - sa_offset_sigma at every corner and read_access at every corner (signoff run). Design
       notes 3.13.
   * - B2
     - serious
     - The one-column benches and the controller's port loads stood for the other columns with pin
       charges taken before the drawing: SAE 12.5 fF against 21.0 fF on the extraction, BOOST
       3.6 against 6.0 fF, WDE 1.5 against 3.1 fF, D 1.5 against 7.1 fF.
     - Every fixture and ``flow/antler_ctrl.sdc`` carry the pin charges of the extracted column.
       The model's read access came within 3.4% of the transistors (8.7% before).
     - saoff, assist, wm, column_nbl, model and flow benches (signoff run). Design notes 4.11.
   * - B3
     - minor
     - The decoder fault's rerun repeated the words bench, a whole-macro run of 32 accesses, at
       about 9 CPU-minutes, and no bench looked at the decoder's word lines at every corner.
     - A decoder bench of its own at every corner, with address, PRE_N and WLE moving on one
       edge. The planted decoder fault is a slip inside the decoder, which the bench catches.
     - rowdec_rows row and the rowdec_predecode_slip fault (signoff run). Design notes 2.5.
   * - C3
     - minor
     - The read row now stays open until E1, 4.46 ns after SAE at ss_cold and 3.09 ns at sf_hot
       (1.74 and 0.53 ns before), so the kickback disturb lasts longer.
     - None: the accessed cell's Q falls to 1.905 V at sf_hot (1.934 V before) and QB stays at
       0.245 V. Closing the row at SAE would need a gate on a half-phase path that the slow
       Liberty corner does not allow.
     - read_path study at ss_cold and sf_hot (outside CI). Design notes 7.2.
   * - C4
     - minor
     - The copies that feed the falling-edge flops have no reset, so a reset that spans no rising
       edge of CLK could leave SAE or the write row unknown at the first falling edge.
     - RST_N must span a rising edge, stated in the datasheet and the README. The reset test's
       resets each span at least two clock edges.
     - ctrl_reset row (ctrl bench, signoff run). Design notes 9.2.

5 Review of the release
=======================

The release 60f5693 was reviewed by reading its netlists, benches, layout script, model,
controller bench and flow, and by running it in a clean clone and at crossings outside the
specification's corners. Its findings are closed below, except the column's width against the
bitcell pitch (V2), which waits for the drawn bitcell and array and stays open.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - Each sense-amplifier device was drawn on one side of the column's axis and its twin as the
       mirror image, so the gate centroids of the input pair, the latch nmos pair and the latch
       pmos pair lay 6.47, 13.74 and 6.07 um apart, and a linear threshold gradient added offset
       that no mismatch sample shows. One latch node crossed the axis in met3 through two via2
       while its twin stayed in met2, and each rail was strapped on one side only.
     - The amplifier is its own cell with finger width and count as parameters. The input and
       latch pmos pairs are drawn A A B B B B A A and the latch nmos pair A B, B A around the
       input pair, with end dummies. Every matched net has one met2 track a side and one met3
       jumper, and each rail a met2 strap on one side and a met3 strap on the other.
     - sense_pair_centroid_input, _latch_n and _latch_p (``scripts/centroid.py`` on the GDS), DRC
       and LVS of ``signoff/column.toml``, and every bench on the extraction (signoff run).
       Design notes 3.15.
   * - V6
     - moderate
     - The offset was searched after one history only, a -100 mV preset, with the bitlines driven
       through 2 kohm at VDD - 0.1 V, which restores the kickback that a floating bitline keeps.
       After a 1 the mean moved from +6.25 to -5.12 mV at ss_cold, and the sigma of the larger of
       the two histories was 8.10 mV against the 8 mV limit.
     - The bench searches each sample after a decision of 0 and after one of 1, with the bitlines
       precharged by the column and floating, the difference drawn as charge from one bitline,
       and the controller's read slots. The memory came from a latch that had not resolved when
       SAE fell at ss and sf, 1.4 V, -40 C, so the pmos latch pair is now low-threshold
       (pfet_01v8_lvt, 10/0.35 um) and resolves within the pulse.
     - sa_offset_sigma over offset_mv, the larger of the two histories (signoff run). Design
       notes 3.16.
   * - V3
     - serious
     - The transistor benches simulated the project's own Yosys netlist with a buf_8 on each macro
       line, while the OpenROAD flow synthesised the RTL again, buffered the inputs, resized the
       output gates and added its clock tree, so the slack and the read access, offset and power
       described two netlists.
     - The benches simulate the flow's final netlist: ``make ctrl`` routes the controller once,
       and its ``6_final.v`` becomes the kit-cell SPICE in the RTL's port order. The flow bench
       times that routed database instead of routing again. The column fixtures drive their
       lines through the routed cells' drive strengths (buf_4, buf_16, a dfrtp_2's output).
     - ``tests/test_instance_check.py`` (each instance's name and cell, fails on a missing file),
       the instance check inside the flow bench, and the macro, words, power, offset and model
       rows on the routed netlist (signoff run). Design notes 9.3.
   * - V4
     - serious
     - At fs, 1.4 V, -40 C with the MIM low the worst cell of 20 wrote at 287.5 mV with the assist
       and without it. The -0.2 V kick was bled by the cell's pull-up within about a nanosecond,
       and the floating NBL node then rose above ground for the rest of the pulse.
     - A divider capacitor from the NBL node to VSS beside a larger boost capacitor, both MIM
       (3.55 and 4.3 um square), so the kick follows their ratio and the node holds twice the
       charge. The deepest point stays at -0.368 V (NBL node, ff, 1.5 V, 125 C, cap high), and the
       assist adds 206 to 375 mV on every sample of every write-margin corner, 225 mV at the worst
       cell at fs_cold_mim_low (540.6 against 315.6 mV).
     - write_margin_mim_low, a project row at the project corner fs_cold_mim_low, 20 samples,
       six halvings (18.75 mV interval), and assist_bl_min and assist_nbl_min at the cap-high
       corners (signoff run). The boost-capacitor fault now leaves the divider out and takes BL
       to -0.433 V there. Design notes 3.17.
   * - V5
     - moderate
     - Only writes of 0 were judged. The other half of each cell, the kick on BLB and the
       unselected cells attacked through BLB were never run.
     - Each write-margin trial writes a value and then its inverse and passes only when both take,
       so one search finds the worse write. The assist bench writes a 0 and then a 1 with the
       unselected rows holding both values, takes the lower bitline and names it.
     - write_margin, write_margin_1v51, write_margin_mim_low, the stretch row, and the four assist
       rows (signoff run). Design notes 4.12.
   * - V7
     - moderate
     - The model's comparison could not see its bitline terms, since the bitlines had swung fully
       at SAE, and the controller bench ran the model on typed defaults, so an SAE half a phase
       late passed its DOUT check at E0 + 8 ns.
     - The model bench times the bitline development (word line at 50% to a split of half the
       supply) in the model and in its transistor read, and runs the controller bench on the
       corner's fitted figures with DOUT checked when the model settles a read. The split at 10%
       of the supply is printed beside it and misses 15% at tt and fs_hot, which stays open in the
       bitline block (design notes 8.5).
     - model_bitline_error_pct and model_ctrl_failures at every corner, the fault entry
       ctrl_sae_rising_corners on the latter, and the factor-2 cases of
       ``tests/test_run_model.py``. Design notes 8.5 and 8.6.
   * - V8
     - moderate
     - The corner crossings had run before the present sense amplifier and controller, and their
       table named an older drawing.
     - ``make crossings`` was run again on 2026-12-25 on the benches with both write polarities,
       the divider capacitor and the routed controller, with the write-margin searches at six
       halvings. All 32 runs met their limits, and the table names the drawing's digest
       (89a28e51). The assist now adds 225 mV at ff, 1.4 V, 125 C, MIM low, where it had added
       nothing. The boost-capacitor fault's model run was repeated on the new fault.
     - The crossings table in design notes 6 (outside CI) and the model run of note 8.3.
   * - V9
     - minor
     - The input pair draws its channel charge from the floating bitlines while the read row is
       open, and the accessed cell had been checked only with nominal devices.
     - None needed: with mismatch the accessed cell keeps a stored 1 and a stored 0 at sf and fs,
       1.95 V, 125 C, so the row stays open until E1.
     - read_kept row, 20 samples at each corner (signoff run). Design notes 7.2.
   * - V10
     - minor
     - The NBL node inside the write driver lies below the bitline (-0.222 against -0.190 V at
       ss_cold) and carries n+ junctions of its own, and no row judged it.
     - The assist bench prints the node's lowest voltage, and a project row holds it.
     - assist_nbl_min row at every corner and supply point (signoff run). Design notes 3.14.
   * - V11
     - moderate
     - Found with V3. In the routed controller PRE_N leaves its dfrtp_2 without a buffer, and the
       row decoder gates its predecoders with PRE_N, so on a read at ss_cold the word line rises
       1.42 ns later than with the synthesised netlist. The routed timing accepts it, because
       PRE_N's port budget ends 1.0 ns before the next edge, and the low bitline now crosses half
       the supply 0.67 ns before SAE (1.93 ns before).
     - None yet. The read access still meets 8 ns with about 1 ns to spare at ss_cold. The remedy
       is a PRE_N budget taken from the read word line, which the flow missed at 3.0 and 2.5 ns
       (setup -0.48 and -0.053 ns).
     - read_access at every corner (signoff run) and the read-path study. Design notes 9.3.

6 Review of the physical plan and of the release 2c2901f
========================================================

The physical plan (drawn cells as abutting tiles, the floorplan and its budgets) was reviewed
before any cell was drawn, and the release 2c2901f after it. Their findings are carried on below.
Those that wait for the column tile, the row decoder slice or the assembled macro stay open and are
named as such.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V2
     - serious
     - The drawn column was about nine bitcell pitches wide, and the word-line and control-line
       loads assumed a 3 um pitch that no drawing held.
     - The bitcell is drawn (2.84 by 2.65 um) and the array tiled from it, and the floorplan takes
       its lengths from that pitch. The word-line and bitline loads now come from the extracted
       cells, and the decoder's predecode wires and the control lines from the floorplan. The
       column periphery is still 32.32 um wide (about 11 pitches) until it is redrawn as a tile
       two pitches wide, so this stays open.
     - Every bench on the extracted bitcell, ``signoff/bitcell.toml`` and ``signoff/array.toml``
       (signoff run). Design notes 10.
   * - P1
     - serious
     - At the flow's 25% utilization the controller is about 4,550 um2, against a 1,600 um2 slot
       beside the periphery.
     - The controller is a block below the periphery. Routed at 60% utilization it is 47.71 by
       47.71 um (2,276 um2, 1,660 um2 of cells after repair), with no route violation.
     - ``make floorplan`` (outside CI). Design notes 10.
   * - P2
     - serious
     - The SAE edge, which sets the offset, would change after the offset row was closed if the
       line drivers came with the decoder slice.
     - None yet. The drivers are designed with the column tile, and the column benches drive SAE
       through the controller's buf_16 into the floorplan's 27.3 fF of wire meanwhile.
     - sa_offset_sigma on the present drive (signoff run). Open until the column tile.
   * - P3
     - moderate
     - A column one pitch wide cannot hold the boost capacitor.
     - None yet. The tile is two pitches wide (5.68 um), so the capacitor may be up to 4.2 um wide.
     - Open until the column tile.
   * - P4
     - moderate
     - Dummy rows and columns in the simulated array would add 68 cells and about 12 CPU-minutes
       to the whole-macro benches.
     - The dummies are an edge cell of their own (``build/layout/bitcell_edge.gds``, drawn by
       ``layout/array.py``), with no bitline contact and the access gates tied to VSS, and they
       stay out of every simulated netlist. The macro top carries the wire of the dummy row and
       column that its lines cross (0.5 and 0.95 fF). Its DRC in the kit's KLayout deck is clean,
       and its Magic DRC and LVS come with the assembled macro.
     - ``signoff/pending`` (bitcell_edge) until the assembled macro. Design notes 10.
   * - V12
     - moderate
     - The read access at ss_cold grew from 6.55 to 6.95 ns over three releases before any
       floorplan wire was added.
     - None yet. The floorplan's wires are now in place, and the control-line drivers inside the
       macro come with the column tile.
     - read_access at every corner (signoff run). Open until the column tile.
   * - V13
     - serious
     - CI took 185.9 to 200.0 CPU-minutes on 8 cores and 98 of its 120 minutes on 2 cores.
     - Not met. KLU in the write-margin, assist and read_kept benches took back about 5
       CPU-minutes with the same figures. Clock sources without breakpoints, with one breakpoint an
       edge and with 0.6 ns ramps were measured and none held the read access within 2%. The drawn
       bitcell costs the whole-macro benches nothing, and the two new configurations and their rows
       about 1.7 CPU-minutes. The CI run of 083710f took 208.5 CPU-minutes (design notes 5.1).
     - ``.ci/run``'s CPU-time line, and ci:cpu_budget in ``signoff/pending``.
   * - V14
     - minor
     - The README's results table compared two releases, and the specification's rows stood only
       in the datasheet.
     - The README opens with the IP, its block diagram and its table of results, one row of the
       specification a line, with limit, worst figure, corner, source and run.
     - README section 1.
   * - V15
     - minor
     - The model's bitline block misses the 10% split at ff_hot and sf_cold, because its word line
       lacked the array's wire and its column read a 1.
     - The block's word line now carries the extracted cells' load (28.6 fF). Its column and the
       10% split wait for the column tile.
     - model_bitline_error_pct (signoff run). Open until the column tile.

7 Drawn bitcell and array
=========================

Drawing the bitcell and tiling the array changed the plan in the ways below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - A bitcell without taps fails Magic's full DRC when placed alone (nwell.4, LU.2, LU.3), so
       the lone cell could not be signed off with the tap strip of the plan.
     - Each half cell carries a corner p-tap and n-tap on its rails (2.84 um wide against 2.67 um,
       6% more area), and the array has no tap strip. The worst distance from diffusion to its
       tap in the drawn array is 1.335 um.
     - DRC of ``signoff/bitcell.toml`` and ``signoff/array.toml``, and array_tap_distance (signoff
       run). Design notes 1.4.
   * - D2
     - moderate
     - A cell left unmirrored in the array, with BL and BLB exchanged, passes LVS, because the cell
       is symmetric under that exchange.
     - The planted tiling fault is a cell placed at its mirror's origin, which LVS catches. A cell
       with exchanged bitlines only stores its data inverted.
     - array_tile_unmirrored fault (signoff run). Design notes 1.5.
   * - D3
     - minor
     - The lone cell's extraction cannot see the neighbouring column's bitline 0.48 um away, 1.4 fF
       on each interior bitline in the drawn array.
     - The macro top adds 1.4 fF of coupling between each pair of neighbouring bitlines. The
       single-column benches lack it (about 3% of a bitline's load).
     - array_bitline_load and array_word_line_load (``scripts/array_loads.py`` on the extraction
       of ``signoff/array.toml``, signoff run). Design notes 1.6.
