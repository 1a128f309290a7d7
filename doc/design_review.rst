Design review findings
======================

Irisum architecture was reviewed before design work by reviewers who had
only the specification, Irisum architecture and the locked rows. Each
finding below was worked as a concrete failing case, Irisum architecture was
corrected, and the fix is covered by the test or run named in the last
column. A second reading of Irisum architecture added the cases C1 and C2,
and a review of the first landing added R12 to R18. A review of the model,
logic and drawn-core landing and of the third-order loop as Irisum
architecture first set it added R19 to R27, and a fourth review, of the
third-order landing, added R28 to R30. The rows name the file or bench that
covers each fix.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The first integrator sampled Cs against a floating hold node, so VIN
       dropped out of x1 and the 256-cycle mean at +0.8 FS was 0.000. A
       second topology with the hold capacitor on a node tied to VCM in
       phase 1 put the integrator's pole at zero.
     - high
     - Ch sits between the summing node S and the OTA input G for good. In
       phase 1 S is at VCM and Ci is between G and OUT. In phase 2 S floats
       and Ci's left plate moves to S (``spice/irisum_int1.spice``).
     - ``tests/test_cds_phase_table.py`` steps the phase table with ideal
       switches and an OTA of gain A and offset Vos, and shows gain Cs/Ci,
       offset near Vos/A and a leak that falls about a hundredfold from
       A = 100 to A = 1000. The cte bench prints the DC gain from VIN to
       x1 (``cte.gain``). Rows dc_mean_typical and dc_mean.
   * - R2
     - Slewing budgeted with the whole tail current. Each output slews with
       half the tail, and the step at G for VIN = -0.8 FS against D = 1 is
       0.55 V. A 4 uA tail gives 0.20% charge-transfer error at ss_cold.
     - high
     - OTA1 tail 6 uA, sized with Itail/2 and the divider at G.
     - Row charge_transfer at every corner. The cte bench applies that step
       after reset with a 55% CLK duty, which makes phase 2 the short phase
       (case C1).
   * - R3
     - With G meeting no driven node, 256 pA of leakage at 105 C walks its
       common mode 79 uV a cycle, which a 65536-cycle record cannot absorb.
     - medium
     - The chosen topology returns Ci's left plate from S to G every cycle,
       which restores G's common mode.
     - ``tests/test_cds_phase_table.py`` (G within 2 mV of VCM after 6000
       cycles with 256 pA). ``make g-drift`` runs irisum_int1 alone for
       6000 cycles at ff_hot and prints G's common mode every 500 cycles.
       On the schematic it stayed between -1.9 and +3.9 mV of VCM over the
       whole run, with no drift from cycle 500 to cycle 6000 (2 h 12 min of
       one core).
   * - R4
     - With phases stopped during BIAS, three SETTLE refreshes leave the
       switched-capacitor CMFB 0.44 V off at READY, and the mean at +0.8 FS
       is off by 2.7% at ss_cold.
     - medium
     - While int_rst is high, OTA1 and OTA2 tie their outputs to VCM and
       their CMFB control node to its operating bias, which presets every
       CMFB capacitor.
     - Row ready_order counts OTA1's output common mode within 20 mV of VCM
       as settled (``scripts/irisum_measure.py``, wake). Row dc_mean.
   * - R5
     - Nothing puts the state machine into SLEEP at power-up with ENABLE
       high and RESET low, so READY can rise before the bias starts.
     - high
     - RESET must be high while the supplies ramp (README pin table).
       Unused state codes go to SLEEP.
     - The wake bench ramps the supplies with ENABLE and RESET high (case b
       of row ready_order). The RTL testbench resets from an unknown state.
   * - R6
     - The wake-up count missed the state register's own edge, so READY came
       at 19.53 us, 0.47 us inside the 20 us row.
     - medium
     - bias_en is ENABLE and not RESET, combinational. BIAS lasts 2 cycles
       and SETTLE 3, so READY rises at edge 8.
     - Row enable_to_ready at every corner. The RTL testbench checks the
       edge table.
   * - R7
     - CI's CPU did not close with faults planted in the whole circuit.
     - medium
     - Seven long runs only. Faults aim at block benches.
     - The README records each long run's CPU time.
   * - R8
     - VDDA and VDDD apart by 0.36 V leave VDDA PMOS gates half on.
     - medium
     - One supply routed as two pins, at most 50 mV apart. Every bench sets
       VDDD from the corner parameter vddd.
     - Row powerdown_current at every corner.
   * - R9
     - DOUT valid 100 ns after CLK rises was too early at ss_cold.
     - low
     - DOUT is captured on the next rising CLK edge.
     - The dc bench prints the CLK-to-DOUT delay (``dc.clk_dout_max_ns``,
       ``dc.clk_dout_min_ns``).
   * - R10
     - Sleep leakage was budgeted from one gate's average at 100 C.
     - low
     - Leakage is budgeted at 105 C in the frozen sleep states. Inverters on
       VDDA use long channels and high-threshold PMOS.
     - Rows powerdown_current and powerdown_current_stretch (the sleep bench
       prints the VDDA current).
   * - R11
     - The ideal loop's 256-cycle mean from reset is off by up to 1.14% FS,
       not 0.5%.
     - low
     - The statement was corrected. At least 0.86% FS of the 2% row is left
       to the circuit.
     - The dc bench prints the ideal loop's error beside the circuit's
       (``dc.ideal_error_pct``).
   * - C1
     - The charge-transfer bench ran at 45% CLK duty, which gives phase 2,
       the integrating phase that follows CLK low, the long half. At 55%
       duty phase 2 is about 195 ns shorter.
     - high
     - Phase 1 follows CLK high and phase 2 follows CLK low. The cte bench
       runs CLK at 55% duty.
     - Row charge_transfer (``benches/cte.sp``).
   * - C2
     - The charge-transfer row is judged on the schematic. A drawn
       integrator with an LVS error or too much wiring capacitance at S, G
       or the outputs would still pass.
     - high
     - A configuration of kind analog for irisum_int1 with its layout and
       the charge_transfer row on the extracted netlist, with a planted
       layout fault, and CI running every configuration in signoff/.
     - ``signoff/irisum_int1.toml``: drc, lvs and the charge_transfer row
       on the extracted netlist at tt, ss_cold and ff_hot, with the G and S
       capacitance printed beside it, and the planted fault
       ``tests/faults/int1_ci_unit_swapped.patch`` caught by lvs. Every
       whole-circuit and block bench of ``signoff/irisum.toml`` that holds
       irisum_int1 or irisum_ota1 simulates their extraction.
   * - R12
     - READY and the integrator reset release came from flip-flops on one
       CLK edge, and READY led the release by 2.3 ps at ff_hot until it was
       gated by the reset flip-flop. ready_order held by one gate delay
       (59 ps at ff_hot), which an extracted or mismatched run can lose.
     - medium
     - int_rst falls at edge 7, in the last SETTLE cycle, and READY rises
       at edge 8, so the margin is one clock period by construction. The
       gate on READY was removed (``rtl/irisum_wake.sv``).
     - Row ready_order at every corner (the wake bench reads 1.953 us at
       ff_hot on the schematic). The RTL testbench checks the edge table
       with INT_RST low and READY low after edge 7
       (``tests/rtl/irisum_wake_tb.sv``), on the RTL and on the synthesised
       netlist. The wake_logic bench measures INT_RST against edge 7.
   * - R13
     - The clock generator's clk_en resampling flop had no reset. With
       ENABLE falling and CLK then stopped, a phase could stay high through
       sleep and the phases restarted from a stale state.
     - low
     - The flop is a kit flip-flop with reset, cleared by clk_en low
       (``spice/irisum_clkgen.spice``), so both phases fall with clk_en and
       stay low whatever CLK does.
     - The sleep bench runs three copies (CLK running from reset; ENABLE
       falling in RUN, then CLK stopped high; then stopped low) and rows
       powerdown_current and parked take the worst. The clkgen bench
       prints the P1 that EN falling holds back (``cut_p1_mv``).
   * - R14
     - A whole-circuit dc run took 34 to 37 minutes of one core, so CI with
       the drawn core, the faults and the model's transistor runs would
       take about 313 core-minutes.
     - high
     - The CPU budget of Irisum architecture (section CPU budget of CI), a
       profile of the dc run and faster settings kept only where the 256-bit
       stream equals a reltol 1e-4 run's. See doc/failures.md (Whole-circuit run too slow).
     - The README's table of measured times and ``make bitstream-check``.
   * - R15
     - The transistors count the 256 decisions after READY, one cycle after
       the integrators are released, while a model counted from reset would
       count one decision earlier and spend one of the two counts of
       model_agreement by definition.
     - medium
     - The model is released one cycle before its window and counts the
       same 256 decisions.
     - Row model_agreement at every corner: the model_dc bench runs the
       model (``model/irisum_mod_tb.sv`` releases it at edge 7 and counts
       from edge 9, as the receiver does after READY) and the transistor dc
       deck at the same corner, and prints the difference in ones
       (``model_dc.delta_counts``). ``scripts/irisum_measure.py`` counts the
       ideal loop over the same window (its tests check -0.5 FS at 0.78%,
       +0.8 FS at 0.47% and the worst 1.225% FS at -0.731 FS). The
       wake-up testbench checks the model's 256 bits after READY against
       the ideal loop's, bit for bit.
   * - R16
     - A decimator with 15-bit words wraps an all-ones stream (+16384) to
       -16384, and a check of the words' spectrum against the bitstream's
       cannot hold because sinc-squared lets aliased noise through.
     - medium
     - 16-bit words, bit-for-bit comparison with a numpy filter, all-ones
       and all-zeros streams.
     - ``make rtl`` runs ``tests/rtl/irisum_sinc2_tb.sv`` on the model's
       bitstream of a -6 dBFS 500 Hz tone, comparing all 512 words bit for
       bit with ``scripts/irisum_sinc2.py``, a DC stream's words against
       their bits' mean, and all-ones and all-zeros streams past the first
       integrator's wrap (+16384 and -16384), with a reset test that fails
       on any unknown output. ``make flow-sinc2`` routes it at the slow and
       fast corners and fails on any violation or negative slack.
   * - R17
     - LVS of the drawn core against schematics with ideal wire-load
       capacitors fails, because signoff's LVS refuses ideal elements.
     - medium
     - OTA1 is its own drawn cell inside irisum_int1, listed with its layout
       in both configurations, and neither schematic carries a wire load.
     - Check lvs of ``signoff/irisum_int1.toml`` for irisum_int1 and
       irisum_ota1. Bench ota1_loop runs on OTA1's extraction.
   * - R18
     - The bench table ran model_sndr for 65536 cycles, where bin 128 is
       1000 Hz, against 131072 cycles in the model section.
     - low
     - 131072 cycles and bin 128 (500 Hz) in both places, band bins 1 to
       512.
     - Row sndr at every corner: ``model/irisum_model.py`` runs 131072
       cycles with the tone on bin 128 and takes the SNDR over bins 4 to
       512 (``scripts/irisum_spectrum.py``, whose tests include a wrong-bin
       case).
   * - R19
     - The kT/C part of q1 was read as the charge on S over Cs, as if phase 2
       moved all of it onto Ci. Two charges freeze when P1E falls, on S and
       on G, and G's share returns at the next phase 1, so the term was about
       98 uV a side where the phase table gives about 148 uV.
     - medium
     - ``model/cds_charge.py`` gives the lasting step in x1 of a voltage on S
       when P1E falls and of one on the input plate when P1 falls, and the
       noise deck ``model/decks/int1_noise.sp`` reads that combination with G
       held by OTA1's loop. The datasheet's noise budget follows it.
     - ``tests/test_cds_phase_table.py`` checks both transfers against the
       charge bookkeeping. Row sndr at every corner (model_sndr).
   * - R20
     - The loop benches and the model's decks fed OTA1 and OTA2 from an ideal
       current at every corner, and built OTA1's network with the budget's
       0.3 pF at G and 0.2 pF at S, so the phase margins, l1, l2 and q1 were
       not the corner's.
     - medium
     - The loop benches and the model's gain and noise decks take IB from
       irisum_bias at the corner. Bench ota1_loop is a command that reads
       G's and S's capacitance from the extracted netlist of the drawn core
       and builds OTA1's network with them.
     - Rows ota1_dm_phase_margin, ota1_cm_phase_margin,
       ota2_dm_phase_margin and ota2_cm_phase_margin at every corner; the
       parameters that model_sndr and dc print in their run logs.
   * - R21
     - The OTA gain was read at 1 mHz, where the benches' DC-closure
       resistors close the loop, so the gains came out 1.6 to 2 times high
       and l1 and l2 low.
     - low
     - The gain is read where the loop is capacitive, between the closure's
       corner and the OTA's dominant pole (README, The model).
     - The parameter table of the README; ``tests/test_irisum_model.py``.
   * - R22
     - In the second-order loop the first decision after the release saw
       x2 = 0 exactly, so the solver's error decided it, and the model and
       the transistors took opposite ties at ff_hot (model_agreement at 2
       counts, its limit).
     - medium
     - With ord3 low, DHOLD holds comparator 1's clock off from sleep through
       the decision at edge 7, so D stays low and the first integration takes
       v = -1 in every run. The model holds v the same way
       (``rtl/irisum_wake.sv``, ``spice/irisum_dsel.spice``,
       ``model/irisum_mod.sv``).
     - Row model_agreement at every corner, from the dc bench. The RTL
       testbench checks DHOLD at every edge in both orders and the model's
       256 bits against the ideal loop with the held decision, bit for bit.
       The dsel bench counts comparator clock pulses while DHOLD is high
       (row dsel_pulses_and_decisions at ss_cold and ff_hot).
   * - R23
     - No row of the third-order loop as first written could fail with the
       third integrator dead: the count at +0.7 FS does not move and the
       SNDR with noise stays above 74 dB.
     - high
     - A noise-free model row with c1, c2 and f1 to f3 from block decks of
       irisum_int2, irisum_int3 and irisum_sum at the corner, and the
       transistors' x3 peak held to the model's.
     - Rows order3_sqnr (model_order3) and order3_x3_peak (order3) at every
       corner. The planted fault ``tests/faults/int3_bias_switch_swapped.patch``
       leaves OTA3 unbiased and is caught by order3_sqnr.
   * - R24
     - The third-order blocks sit in the top, so every whole-circuit run
       grows and CI would pass 100 minutes with seven long runs besides.
     - high
     - The dc bench is the command that runs the transistor deck and the
       model, so model_agreement reads dc.delta_counts and model_dc is gone.
       The whole-circuit decks run with KLU and device bypass
       (doc/failures.md, Whole-circuit run with the third-order blocks).
       No result of the acceptance rule was recorded for that setting
       (R29), and R30 changed the decks again.
     - CI wall time; the README's table of run times; ``make
       bitstream-check``.
   * - R25
     - The third-order whole circuit ran at tt only, while x3's clip,
       comparator 2's delay against the adder and OTA2 driving Cs3 are corner
       effects.
     - medium
     - The order3 command bench runs the whole circuit with ORDER high and
       the model at tt, ss_cold and ff_hot.
     - Rows order3_dc, order3_agreement and order3_x3_peak at every corner;
       rows order3_adder_settled and order3_adder_weights on the sum bench.
   * - R26
     - Holding D low through the decision at edge 7 in the third-order loop
       helps nothing, since that decision sees y = u, and it pushes x3 into
       its clip at +0.5 FS.
     - medium
     - DHOLD is low whenever ord3 is high.
     - The RTL testbench's edge table in both orders; row order3_range.
   * - R27
     - A solver step that spanned the kit flip-flops' transitions at a CLK
       edge let one flop's new output reach another's D on the same edge:
       the wake-up logic held SETTLE two cycles longer, READY rose at edge
       10, and the wake bench would have passed it against 20 us.
     - high
     - The whole-circuit decks force a time point every 0.1 ns through the
       2 ns after each rising CLK edge and more coarsely after each falling
       one (``benches/force_edges.inc``); the dc and order3 decks, whose
       logic runs in Icarus and changes no output after READY, do so through
       the first ten edges and keep only the corners ahead of each edge after
       them (``benches/force_edges_run.inc``; both written by
       ``scripts/force_edges.py``). The posts of dc, order3 and wake fail
       unless READY rises at edge 8.
     - The edge check in every whole-circuit run (``scripts/irisum_measure.py``
       and its tests). ``make ready-edges`` runs the dc deck's first 14
       cycles at 21 inputs and three corners (doc/failures.md).
   * - R28
     - With x3's pair reversed in the top (x3p and x3n swapped at the adder,
       or x2p and x2n at INT3), x3 runs into its clip and the loop converts
       as a second-order loop with a fixed offset, so the count rows pass.
       On the ideal loop clipped near 0.8 FS, x3's peak at +0.7 FS is 1.22
       times the working loop's, inside order3_x3_peak's 0.7 to 1.3. On the
       circuit OTA2 saturates near its rails instead. A transistor run at tt
       and +0.7 FS with x3's pair swapped at the adder gave 218 ones (0.31%
       FS, one count from the model, so order3_dc and order3_agreement pass)
       and an x3 peak of 1.78 V against the model's 0.57 FS, a ratio of 3.1,
       so order3_x3_peak fails.
     - none (covered)
     - None needed, and no row is added.
     - Row order3_x3_peak at every corner (order3 bench). The swapped
       transistor run at tt and +0.7 FS above.
   * - R29
     - The whole-circuit decks ran at reltol 1e-3 and trtol 1 with KLU and
       bypass, while the failure note gave reltol 2e-3 and trtol 3 and said
       that the setting had passed the acceptance rule, whose results were
       recorded nowhere. ``make bitstream-check`` ran the second-order deck
       only, so the setting was never checked with ORDER high, where the
       adder's common node floats from P2E to comparator 2's decision under
       device bypass.
     - medium
     - The failure note gives the settings that the decks ran at. The
       acceptance rule is run in both orders with ``make bitstream-check``:
       the count of ones within 1 of a reltol 1e-4 deck without KLU and
       bypass, and READY at edge 8, at tt and ss_cold, +0.8 and -0.5 FS with
       ORDER low and +0.7 FS with ORDER high.
     - The acceptance rule in both orders on the decks of commit 2ed23c4,
       with the reference decks written as ``make bitstream-check`` writes
       them, from the fast decks of that commit's clean-clone CI run and
       of ``signoff sim`` at ss_cold and -0.5 FS: every count within 1 (1
       at tt and -0.5 FS, 0 elsewhere), READY at edge 8 and DOUT in its
       window in all twelve runs (doc/failures.md, Acceptance rule of the
       whole-circuit setting).
   * - R30
     - The clean-clone CI run of the third-order landing used about 635
       core-minutes and took 136 minutes on 8 cores, against the
       specification's aim of 30 minutes and CI's cut at 120. Each dc run
       took 61 to 68 minutes of one core and each order3 run 65 to 73, and
       the order3 runs started 33 minutes in. On 2 cores CI could not finish.
       A profile of the dc deck's first 30 cycles at ss_cold took 77,926
       Newton iterations, and 45,668 (41% fewer) with the wake-up logic out
       of the solver and trtol 7. The truncation tolerance is the lever, and
       only the logic's flip-flop races (R27) and the comparators' set-reset
       latches held it at 1.
     - high
     - The long decks (dc and order3 through ``benches/whole_dc.inc``, and
       sleep) run the wake-up logic as ngspice's d_cosim in Icarus: the
       gate-level netlist from ``make netlist`` with the kit's functional
       cell models at 0.3 ns a gate, wrapped by ``benches/wake_cosim.v`` and
       compiled by ``make cosim``. Kit buf_1 receivers, bridges at half of
       VDDD and the kit buf_2 output buffers connect it
       (``benches/wake_cosim.inc``), so no ideal source drives an analog
       block. The decks run at reltol 1e-3 and trtol 3 (``xtrtol=3``,
       because ngspice cuts trtol to 1 in a deck with XSPICE devices
       otherwise) with KLU and bypass, and keep the forced time points after
       each CLK edge. Each comparator passes its StrongARM decision to the
       set-reset latch only while its clock is high, locks the first complete
       decision until the clock falls, and loads each latch node with about
       100 fF (``spice/irisum_comp.spice``), and in the long decks each rising
       comparator clock rings a damped LC tank on no circuit node, whose
       truncation error holds the solver's step under 0.11 ns for 7 to 9 ns
       (``benches/force_decisions.inc``), since with breakpoints every 0.4 ns
       comparator 2 decided wrong on inputs of a few millivolts at trtol 3
       and x3 peaked at twice the model's, and breakpoints every 0.1 ns cost
       340 time points a cycle and made x1's step 0.3% short against the
       reltol 1e-4 deck. At trtol 7 a StrongARM froze near
       its trip point, the idle latch flipped in one long step, and
       comparator 2 took a wrong decision inside one step, which ran the
       third-order loop into x3's clip (doc/failures.md, Whole-circuit runs
       with the wake-up logic in Icarus). The wake bench keeps the kit cells
       at transistor level
       at every corner. ``.ci/run`` prints its total CPU time.
     - ``.ci/run``'s printed CPU total and wall time on a clean clone:
       356.7 core-minutes and 66.2 minutes on commit 2ed23c4 (474.3 and
       104.5 on commit 72fe69c, before the LC tank), so the 90 minutes are
       met and the 330 core-minutes are missed and stay in
       ``signoff/pending`` (cpu_budget); each dc and order3 run took 26.1 to
       30.0 minutes of CPU. On commit 9607d2c the same decks, with the same
       iteration counts on a slower host, took 606.4 core-minutes and 115.8
       minutes, missing the 90, and the project's CI of commit 1c1b609 ran
       past its 7200 s. On commit 63d4053, on that slower host, with two
       signoff workers a core, the second configuration beside the tests,
       longer step ceilings in the block decks and the long decks' corners
       through the wake-up only: 550.2 core-minutes and 82.3 minutes, and
       10.5 to 15.5% fewer Newton iterations in each dc and order3 run. The
       README's table of run times. The acceptance rule in both orders (R29)
       on the decks of commit 2ed23c4: passed; on those of commit 63d4053,
       counts within 1 of the same references' counts, which were not
       rerun.
