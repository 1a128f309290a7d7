# Design failures

Each note gives what failed, why, and what was changed. Figures come from schematic simulations at the corner named.

## Whole modulator

### Comparator decision lost at the end of phase 1

In the first whole-circuit run at tt, DOUT changed about 981 ns after CLK rose in 60 of 256 cycles, just after the comparator clock fell, and D held the wrong value through phase 2. The bitstream still had the right 256-cycle mean at -0.5 FS, but x2 swung to -1.37 V and the pattern was irregular. Two things combined. The StrongARM's output precharge and its tail were driven from the same clock, so for a moment at the end of phase 1 the rising low output could turn the latch over while the tail still conducted. The trapezoidal rule, with the steps of up to 100 ns that the run needs, also rang on the latched nodes and flipped the latch a nanosecond after a correct decision.

Fix: the output precharge of irisum_comp now follows the clock through two long-channel inverters (about 1 ns), so the tail is off before the outputs rise. The whole-circuit benches integrate with Gear, which damps the ringing. With both, every D change after READY came 16 to 40 ns after CLK rose in 70 us runs of the whole circuit at tt, ss_cold and ff_hot.

### Kit flip-flops missed clock edges in simulation

With reltol 1e-3 and the default truncation tolerance, the wake-up state machine stayed in BIAS for four cycles instead of two at tt, and READY came two cycles late at ff_hot, in the kit-cell netlist alone. With a truncation tolerance of 20, the dc bench gave a 40% FS error at ss_cold. The solver stepped over the fast internal transitions of the master latches. With trtol=1 under Gear, or reltol 1e-4 with the trapezoidal rule, the edge table is exact at tt, ss_cold and ff_hot, and the ss_cold run converts. The whole-circuit benches now use Gear with reltol 1e-3 and trtol=1.

### READY rose 2 ps before the integrator reset released

READY and INT_RST came from two flip-flops on the same CLK edge, and at ff_hot READY rose 2.3 ps before INT_RST fell, which failed ready_order. READY was first gated by the INT_RST flip-flop, which held the row by one gate delay (59 ps at ff_hot). INT_RST now falls at edge 7, in the last SETTLE cycle, and READY rises at edge 8 without the gate, so ready_order reads one clock period (1.953 us in the wake bench at ff_hot, schematic).

### Whole-circuit run too slow

The dc bench with a 2 ns output step and reltol 1e-4 had not finished 266 cycles after 20 minutes at tt. Most of the time went into device evaluation of about 700 transistors, a third of them in the wake-up logic's kit cells, at five Newton iterations a step. The dc bench now uses a 100 ns output step and reltol 1e-3, which the bitstream allows because it depends only on the state settled at the end of each phase. The truncation tolerance could not be loosened (see the flip-flop note above), so a dc run still takes about half an hour of one core, three times the 10 minutes that Irisum architecture allows (Benches and rows). The block benches that measure small charges (cte, offset) keep reltol 1e-4.

A profile of the first 30 cycles of a dc run at ss_cold and +0.8 FS (ngspice `rusage all`, schematic core) took 142 s of CPU time: 11,449 accepted and 4,195 rejected time points, about four Newton iterations a point, 67% of the time in device evaluation, 18% in matrix factoring. The rejections come from the truncation error, not from Newton failures (raising itl4 from 10 to 40 changed nothing). A running cycle takes about 412 points: about 120 around the two CLK edges, where the kit flip-flops and the clock generator switch, and about 300 in the phase sequences, the comparator's regeneration and the DAC kick. The step is set by the charge tolerance of the small kit-cell nodes.

The faster settings tried on those 30 cycles, with the CPU time of each:

| Setting | CPU time | Result |
|---|---|---|
| today's deck | 142 s | edge table right |
| KLU | 113 s | same first 20 bits as today's deck |
| KLU, bypass=1 | 79 s | 5 of the first 20 bits changed |
| KLU, trtol=7 | 54 s | edge table right at ss_cold, but the flip-flops missed edges at tt before |
| KLU, chgtol 1e-13 | 79 s | READY one cycle early at ff_hot |
| KLU, reltol 3e-3 | 82 s | edge table right at ss_cold only |
| abstol 1e-9, vntol 1e-4, chgtol 1e-12 | 33 s | READY one cycle early |
| chgtol 1e-13 with short steps forced on each CLK rise | 71 s (12.9 min for the whole run) | 46 of 256 bits differ from the reltol 1e-4 run, and READY came one cycle late in the wake bench at ss_cold |
| reltol 1e-4, KLU | 241 s | equal to the reltol 1e-4 run over 20 bits |

The tolerance failures are hold races in the wake-up logic's kit flip-flops, which the solver's step error decides (at ff_hot with chgtol 3e-13, state_0 took the new synchroniser value on the same edge). Options changed by `stop`, `option` and `resume` in the middle of a run had no effect.

No setting passes the acceptance rule of Irisum architecture (CPU budget of CI), which keeps a faster setting only where its 256-bit stream equals a reltol 1e-4 run's. Today's deck itself fails it: at ss_cold and +0.8 FS its stream differs from the reference from the first bit. The first decision after int_rst falls sees less than 0.2 uV at the comparator, so the solver's error decides it, and every later bit follows from it. Only the count of ones agrees (230 of 256 in every run at ss_cold, +0.8 FS). The whole-circuit decks therefore keep their settings and do not take KLU either, because no setting can be shown to pass the rule. The offset bench now releases the integrators at CLK edge 3, 2.1 us after the bias starts (its slowest start-up is 1.42 us), and fits 4 samples instead of 9. It keeps its tolerances, reads 0.24660 mV against 0.24638 mV for the old deck on the same extracted sample at tt, and takes 45 to 62 s a sample instead of 171 s. The dc run stays at 26.5 minutes of one core at ss_cold on the extracted core, and cpu_budget stays in `signoff/pending`. Two routes remain: hold D at a known level until READY, so the first decision no longer depends on numerical noise, and a two-stage run that loosens trtol once the wake-up logic is static after READY.

### Whole-circuit run with the third-order blocks

The third-order blocks and the wider wake-up logic took the top from 800 to 1271 transistors (irisum_wake 478 of them in kit cells, INT3 97, the adder 76, the select 94 and comparator 2 56), and the circuit from 4718 to 7278 equations. A profile of the dc deck's first 14 cycles at tt and -0.3 FS (ngspice `rusage all`) took 78 s on the old top and 205 s on the new one, with 12% more Newton iterations and 2.4 times the matrix load time. KLU cut it to 148 s and KLU with device bypass to 91 s, most of that from the wake-up logic and the parked third-order blocks, which sit still between CLK edges.

Over whole runs the saving was smaller. The first select drove comparator 2's delay chain and two level latches on every CMP edge, also with ORDER low. They added about 85 time points a cycle in the 40 ns after each CLK edge (541 against 438 a cycle on the old top in the same window), and a full 266-cycle run with KLU and bypass took 63 to 69 minutes of CPU time with nine runs sharing the machine. The select now starts the delay chain from CMP and ORD3, so it sits still with ORDER low, and takes ORD3 and DHOLD without latches. They change only while CMP is low, more than 10 ns before P1, and the sleep entry that may cut a pulse disables and precharges both comparators anyway. A 40-cycle run then took 382 s against 596 s with the latches.

The whole-circuit decks ran at reltol 1e-3 and trtol 1 with KLU and bypass. This note first gave them reltol 2e-3 and trtol 3, with 236 s for the same 40 cycles (38% less), and said that the setting passed the acceptance rule of Irisum architecture (CPU budget of CI): the same wake-up edge table at every corner (make ready-edges) and the reltol 1e-4 deck's count of ones within 1 at tt and ss_cold, +0.8 and -0.5 FS (make bitstream-check). Both statements were wrong. No result of `make bitstream-check` was recorded, and the target ran the second-order deck only, so the setting was never shown to pass the rule and never checked with ORDER high. The forced time points after each CLK edge hold every step through the kit flip-flops' switching below 0.1 ns. What `make ready-edges` found is in the note below.

### READY counted one edge early in a fast run

The first sweep of `make ready-edges` with KLU and bypass read READY at edge 7 in two runs at tt (-0.24 and -0.64 FS), 0.7 ns earlier than in the others. READY had risen at edge 8, but one solver step of 0.41 ns held the whole CLK rise and READY's rise, so READY's interpolated crossing came 0.02 ns ahead of CLK's. That step also spanned the flip-flops' switching, the hazard that R27 names. The forced time points, which first sat at 1.5, 2.5, 4 and 6 ns after each edge, now fall every 0.1 ns through the first 2 ns after each rising edge (`benches/force_edges.inc`), and the edge count takes a CLK edge up to 2 ns after READY's crossing as READY's own.

### Reference pins joined in the third-order loop

The first whole-circuit run with ORDER high drew 94 uA from VREFP and 55 uA into VREFN at tt, and its bitstream drifted from the ideal loop's. The select then drove INT2's DAC with D and DB both low in the third-order loop, and with both low the PMOS halves of both reference transmission gates conducted, joining VREFP and VREFN through the DAC node at 1.03 V. No single complementary pair can open both gates. INT2 now makes its own select pairs from D, DB and ORD3 with two NOR gates, and its reference pins carry 0.15 uA with ORDER high.

### Whole-circuit runs with the wake-up logic in Icarus

The dc, order3 and sleep decks run the gate-level wake-up logic in Icarus through d_cosim (benches/wake_cosim.inc). On its own that saves little. The dc deck's first 30 cycles at ss_cold and +0.8 FS took 78,655 Newton iterations and 17,032 accepted time points at trtol 1, against 77,926 and 16,916 with the kit cells in the solver (ngspice `rusage all`, 200 s with three runs sharing the machine). The truncation tolerance is the lever, and `.option trtol=7` alone changed nothing (78,897 iterations): ngspice cuts trtol to 1 in any deck with XSPICE devices, and says "Reducing trtol to 1 for xspice 'A' devices" in the log, unless the control section sets xtrtol.

The settings tried, each at ss_cold and +0.8 FS unless the row says otherwise:

| Setting | Run | Newton iterations | CPU | Result |
|---|---|---|---|---|
| trtol 1, forced points | first 30 cycles | 78,655 | 200 s | READY at edge 8, DOUT in its window |
| trtol 7, forced points | first 30 cycles | 46,904 | 88 s | clean over 30 cycles |
| trtol 7, no forced points | first 30 cycles | 37,538 | 71 s | DOUT glitched: comparator 1's regenerated StrongARM flipped in one 1.2 ns step about 10 ns before phase 1 ended, while x2 moved 2 mV, and the set-reset latch followed |
| the same with the decision lock in the comparators | first 30 cycles | 39,171 | 67 s | clean over 30 cycles |
| trtol 7, no forced points, lock (first acceptance runs) | 4 whole dc runs, tt and ss_cold, +0.8 and -0.5 FS | 404,066 to 425,516 | 1050 to 1118 s | 231, 231, 66 and 65 ones, but DOUT changed 982 to 989 ns after its CLK edge in three runs, and d_cosim reported a time reversal at edge 8 in one, an ngspice error that voids the run |
| trtol 7, forced points, lock (second acceptance runs) | 4 dc and 2 order3 runs | 466,798 to 536,148 | 988 to 1080 s | no time reversal; 65, 230, 65 and 231 ones, 218 and 218 with ORDER high; DOUT changed 978 to 985 ns after its CLK edge in five runs |
| chgtol 1e-15 and 1e-16 | first 13 cycles at tt | 28,628 and 37,953 against 22,289 | | latch flips gone, but 90,775 iterations for the first 30 cycles at ss_cold with the 32-tooth comb, more than trtol 1, so dropped |
| 32 teeth of 0.2 ns after each comparator clock | first 30 cycles | 64,939 | 163 s | |
| 16 teeth of 0.4 ns, 50 or 200 fF on the latch nodes | first 13 cycles at tt | 20,199 and 20,012 | | clean |
| trtol 7, forced points, 16 teeth, 100 fF latch load (third acceptance runs) | 4 dc and 2 order3 runs | 562,891 to 624,339 | 1416 to 1670 s | DOUT in its window and READY at edge 8 in all six; 230, 64, 230 and 65 ones, 218 and 218 with ORDER high, but x3 peaked at 1.62 to 1.78 V, its clip, where the model peaks at 0.57 FS |
| trtol 1, 2, 3 and 4 | first 26 to 50 order3 cycles at tt, +0.7 FS | about 132,000, 115,110, 106,119 and 99,209 for 40 cycles | | the same decisions, the adder's sum within 1 mV across the four |

Three failures of the looser tolerance were found in turn. In the second runs, comparator 1 sat undecided for a whole phase with its outputs at 0.878 and 0.879 V until the P1E edge tipped it 5 ns before phase 2, because Gear with a step of more than about four regeneration time constants damps the unstable mode instead of growing it. benches/force_decisions.inc now forces time points through 6.4 ns after each rising comparator clock. In the same runs the set-reset latch flipped in one 0.8 ns step at the P1E edge with both requests inactive (with device bypass off too), because the kit gates' few femtofarads hold less charge than the truncation check's tolerance. Each latch node now carries about 100 fF, which makes such a flip a charge error that the check rejects. In the third runs comparator 2 decided 0 on a +72 mV sum with the whole evaluation inside one 0.4 ns step, the StrongARM's own nodes being too small for the truncation check, and the third-order loop ran into x3's clip (R28's signature, which order3_x3_peak catches). The decks therefore run at trtol 3, which took the same decisions as trtol 1 on those cycles for 20% fewer iterations, and keep the forced points after each CLK edge, which also hold the steps after each rising edge inside d_cosim's margin. At trtol 3 the 0.4 ns teeth still let comparator 2 decide wrong on inputs of a few millivolts, and the decks now start with 32 teeth of 0.1 ns (x3's peak in the long decks).

### x3's peak in the long decks

In the CI run of commit 5f749d4, at trtol 3 with 16 teeth of 0.4 ns after each comparator clock, order3_x3_peak read 2.05 at tt, 1.79 at ss_cold and 1.14 at ff_hot against its 0.7 to 1.3, while order3_dc and order3_agreement passed. Two changes were run with `signoff sim signoff/irisum.toml order3 --corner tt,ss_cold --at vdiff=0.7`, each on its own copy of the repository, with comparator 2's input, clock and Q saved as well (the deck of the repository saves neither):

| Setting | x3 peak over the model's, tt / ss_cold | Ones, transistors / model, tt / ss_cold | Accepted and rejected time points, tt | Analysis time, tt / ss_cold |
|---|---|---|---|---|
| trtol 3, 16 teeth of 0.4 ns (CI run of commit 5f749d4) | 2.05 / 1.79 | | | CPU 32.4 to 35.1 min a run |
| trtol 3, 16 teeth of 0.4 ns, the sense bridge at 1 ps | 2.10 / 1.40 | 218 / 217, 218 / 218 | 166,948 and 29,011 | 3027 / 3114 s |
| trtol 3, 32 teeth of 0.1 ns then 8 of 0.4 ns, the sense bridge at 1 ps | 1.00 / 1.04 | 217 / 217, 218 / 218 | 220,969 and 29,591 | 3476 / 3526 s |

The analysis times were taken with four to twelve runs sharing the machine, whose virtual cores lost about half their time to the host with eight runs busy, so they compare the two changes with each other and not with CI. A third change, trtol 1 with the coarse teeth, was stopped unfinished once the fine teeth had passed.

The first change's waveforms were read at each rising edge of comparator 2's clock. The integrators followed the model's equations: x3's step over x2 fits 0.4999 at ss_cold and 0.5000 at tt with 0.09 and 0.14 mV rms left over, and x2's over x1 0.4999 and 0.5001 with 0.10 and 0.18 mV. Comparator 2's input was 0.1337 (ss_cold) and 0.1334 (tt) of u + f1 x1 + f2 x2 + f3 x3, the states 100 ns before the decision, with 4 and 6 uV rms left over, so the adder was right too. At tt comparator 2 decided against the sign of its input 6 times in 260, on inputs of -5.1, +6.4, +5.0, -2.2, +4.2 and -2.3 mV, with steps of at most 0.42 ns in the 8 ns after the clock, and x3 ran out to 1.20 V after the second and fourth of them. The same circuit with the fine teeth below decided 14 inputs within 12 mV of zero right, down to 1.9 mV, and the comp bench decides 1 mV inputs right, so these were errors of the solver. At ss_cold it decided by the sign every time, but its trajectory still left the model's and x3 peaked at 0.77 V against the model's 0.55 FS.

The model shows how little it takes. With the tt parameters of that run, the model's x3 peak over the 256 cycles is 0.572 FS at +0.7 FS, and 0.535 to 0.683 FS at inputs of 0.698 to 0.702 FS (model_params.txt of the run, `vvp -n irisum_mod.vvp +u=U +cycles=256 +order=3`). A transcription of the third-order equations of The model (README) in Python, run outside the repository and not committed, gave the same 217 ones and 0.572 FS. From 200 random starting states of 0.05 FS rms it took x3 to its clip within the 256 cycles in 65% of the starts at tt and 66% at ss_cold, and with decisions drawn at random wherever the sum was within 0.02 FS of zero it reached the clip in 2 of 5 seeds. So a working loop at +0.7 FS can run x3 into its clip, and the row holds the circuit to the model's one trajectory, which only a run that takes every decision the model takes can follow.

With 32 teeth of 0.1 ns from the clock's crossing, comparator 2 took no decision against the sign of its input in either run, and x3 peaked at 0.572 V at tt, the model's own peak, and 0.568 V at ss_cold. benches/force_decisions.inc now forces those points after each rising comparator clock in the dc and order3 decks, at about 15% more analysis time than the coarse teeth.

### Profile of a whole dc run with the logic in Icarus

The dc run at ss_cold and +0.8 FS in the CI run of commit 72fe69c (ngspice `rusage all`, 266 cycles, trtol 3, the fine teeth): 5661 equations against 7278 with the kit cells in the solver, 210,123 accepted and 24,421 rejected time points (790 and 92 a cycle), 863,136 Newton iterations (3.7 a point), and 2499 s of analysis time, of which 1620 s (65%) went to loading the devices, 274 s to factoring and 90 s to the truncation check. The dc runs took 38.2 to 41.6 minutes of one core and the order3 runs 50.2 to 53.7, against 61 to 73 minutes with the logic in the solver at trtol 1, and against the target of 30. Each rising comparator clock adds 40 breakpoints. Only one comparator clock runs in each order (the select holds CMP1 low with ORD3 high and CMP2 low with ORD3 low), so the teeth give 40 of the 790 accepted points a cycle. At tt the order3 run took 7% more Newton iterations than the dc run at +0.8 FS (899,311 against 838,900) and 28% more device load time an iteration (2.30 against 1.79 ms), with the third integrator, the adder and comparator 2 working; which devices add that load time was not separated.

With the LC tank in place of the teeth, the same run in the CI run of commit 2ed23c4 (dc at ss_cold and +0.8 FS, `rusage all`): 5511 equations, 169,890 accepted and 49,243 rejected time points (639 and 185 a cycle), 826,526 Newton iterations, and 1751 s of analysis time, of which 1100 s went to loading the devices, 270 s to factoring and 73 s to the truncation check. The iterations fell by 4% and the load time by 32%, so each iteration loaded faster (1.33 against 1.88 ms). The same fall showed in the 40-cycle runs on an idle machine (below: 4% fewer iterations, 27% less load time), so it is not only the lighter machine. Perhaps device bypass skipped fewer devices at the steps that follow a breakpoint; this was not separated. The dc runs took 28.2 to 30.0 minutes of one core and the order3 runs 26.1 to 28.1; at ss_cold the order3 run took 876,244 iterations in 1678 s of analysis.

### The decision teeth's breakpoints and the first integrator's step

Symptom: the dc deck's first 40 cycles at ss_cold and +0.8 FS (`signoff sim ... dc_deck --at cycles=40`, ngspice `rusage all`, two runs on an otherwise idle machine) took 245 s, with 804 accepted time points a conversion cycle, of which 340 fell within the 6.4 ns of the teeth after the rising comparator clock, at steps of 3 to 25 ps that started again after each breakpoint. The order3 deck took 249 s and 841 points a cycle, 382 of them in the same window after comparator 2's clock. Over the first 14 cycles of the order3 deck at ss_cold and +0.7 FS, x1 at each cycle's end ran 0.25 mV a cycle above the same deck at reltol 1e-4 and trtol 1 without KLU and bypass (0.22 mV at the first conversion cycle, 0.95 mV five cycles later), x2 and x3 followed it by their integration (1.6 and 1.4 mV five cycles later), and the order3 deck's first 40 bits parted from those of the tank deck below at cycle 31.

Cause: ngspice cuts the step to a tenth of the gap to the next breakpoint and the integration order to 1 at each breakpoint, and each tooth made two (its 50 ps pulse's edges), so the steps through the window were far shorter than the 0.1 ns that the teeth were for, and each started in backward Euler. The error in x1 came from the window: with the breakpoints the first integrator's held value lost 0.25 mV of its 75 mV step, which points at the backward Euler steps taken while OTA1 was moving; it was not separated further.

Fix: each rising comparator clock now rings a damped LC tank on no circuit node (1 fF, 12.4 uH, 35.5 kohm: period 0.7 ns, decay 0.7 ns) through a 50 ps pulse, whose truncation error holds the step under 0.075 ns with no breakpoint, and lets it grow again about 7 ns after the edge (a bench of the tank alone: steps of 0.04 ns on average, 0.075 ns at most, through 7 ns). The dc deck's 40 cycles then took 184 s (648 points a cycle, 216 in the window) with the same 39 bits as the teeth, and the order3 deck's 199 s. Over the first 14 cycles of the order3 deck, x1, x2 and x3 followed the reltol 1e-4 deck within 0.10, 0.23 and 0.06 mV at each cycle's end, and the reltol 1e-4 decks with the teeth and with the tank agreed within 1 uV. A second tank on the CLK source (period 1.5 ns, decay 0.3 ns) in place of the corners every 0.1 ns after each CLK edge took 198 s against 184 s for the dc deck's 40 cycles (2% fewer Newton iterations, more rejected points), so the corners stay.

### Acceptance rule of the whole-circuit setting

`make bitstream-check` runs the fast dc and order3 decks at tt and ss_cold (+0.8 and -0.5 FS with ORDER low, +0.7 FS with ORDER high), writes each reference deck from its fast deck with the option line replaced by reltol 1e-4 and trtol 1 without KLU and bypass (xtrtol removed, forced points kept), and compares the counts of ones, READY's edge and DOUT's window. The references were started three times, each time on the deck then under test. The last six ran for about 38 minutes of CPU each (116 minutes of wall time, sharing the machine with the fast runs and, at the lowest priority, with a CI run) and had not finished when they were stopped, so the comparison with the references has not been made for any setting. The fast halves' own checks are in the note above: at trtol 7 with the comb and the latch load every run had READY at edge 8 and DOUT in its window, but the third-order loop was wrong, which the counts alone did not show (218 ones in both orders of trtol). At trtol 3, the setting kept, the CI run of commit 5f749d4 gave READY at edge 8, DOUT in its window and the model's count within 1 in every dc and order3 run, but x3's peak failed at tt and ss_cold (x3's peak in the long decks), which the fine teeth after each comparator clock repaired. A fourth start of the references, on the decks of commit 5f749d4 at the lowest priority beside the x3 runs, was stopped after a few seconds of CPU each, because with eight runs busy the machine's virtual cores lost about half their time to the host. A fifth start took its six reference decks (and the fast deck at ss_cold and -0.5 FS, which CI does not run) from the dc and order3 run folders of the CI run of commit 72fe69c, with the option line replaced as the make target does; they ran at the lowest priority beside that CI run and `make ready-edges`, and were stopped while either needed the cores. They were left running after the documents were written and were ended by a restart of the machine at about 22 minutes of CPU each, with none finished, the fast ss_cold -0.5 FS deck among them. `make ready-edges` on the decks of commit 72fe69c (the dc deck's first 14 cycles at 21 inputs from -0.8 to +0.8 FS and three corners, 63 runs of 1.7 to 2.4 minutes each on 8 cores, 127 minutes of CPU in all) read READY at edge 8, 15.577 us after ENABLE, in every run. Until the sixth start the comparison with the references stood in `signoff/pending` (acceptance_rule).

A sixth start ran on the decks of commit 2ed23c4, with the LC tank, after its clean-clone CI run had ended, with no other work on the machine. Five reference decks were written from that run's dc and order3 folders (tt and ss_cold at +0.8 FS, tt at -0.5 FS, tt and ss_cold at +0.7 FS with ORDER high) with the option line replaced and xtrtol removed as the make target does, each with its folder's .spiceinit, and a sixth from a `signoff sim` folder of the dc_deck bench at ss_cold and -0.5 FS, whose fast deck ran beside them; a seventh reference, the order3 deck at ff_hot, which the rule does not name, ran on the eighth core. All six references of the rule finished, after 103 to 157 minutes of CPU each at reltol 1e-4 (against 23.5 to 30.0 for the fast decks), and `scripts/irisum_measure.py compare` passed each: ORDER low at +0.8 FS, 231 ones against 231 at tt (the same 256 bits) and at ss_cold (18 bits apart from bit 115); at -0.5 FS, 65 against 64 at tt (1 count, 105 bits apart from bit 47) and 65 against 65 at ss_cold (58 bits apart from bit 58); ORDER high at +0.7 FS, 217 against 217 at tt and at ss_cold (48 bits apart from bit 43 in each). READY rose at edge 8 in all twelve runs, and DOUT changed 26.6 to 28.6 ns after CLK at tt and 45.2 to 48.7 ns at ss_cold with ORDER low and 33.9 to 36.0 ns and 56.6 to 60.4 ns with ORDER high, fast and reference within 0.6 ns of each other. So the setting of the long decks (Gear, reltol 1e-3, trtol 3, KLU, bypass, the corners after each CLK edge and the LC tank through each decision) passes the acceptance rule in both orders. The bitstreams part after some tens of bits, as a chaotic loop's do on any change of the solver, and the counts stay together. x3's peak in the references was 0.645 V at tt, 0.549 V at ss_cold and 0.660 V at ff_hot (fast decks 0.583, 0.613 and 0.680 V), 1.13, 1.01 and 1.18 times the model's, so the fast decks' 1.22 at ff_hot in order3_x3_peak is the loop's trajectory, not the solver's error. The references ran on the decks of commit 2ed23c4 only; the results hold for the decks as they stand, and no earlier setting has been compared.

### CI past its cut on a slower host

Symptom: the project's CI run of commit 1c1b609, whose decks were those of commit 2ed23c4, did not finish within its 7200 s. Its log shows the spec group of `signoff/irisum.toml` passing 41 of 41 items in 6191 s and ends while the faults group ran; `signoff/irisum_int1.toml` had not started. The clean-clone run of commit 9607d2c here, with the same decks, took 115.8 minutes (spec group 5265 s, faults 879 s, `signoff/irisum_int1.toml` about 10 minutes) with the same iteration counts as the run of 2ed23c4, which took 66.2.

Cause: the whole-circuit runs took 1.7 times as long on that host, and the run's shape made the wall time follow them. From the file times of the run folders: the 4 dc runs, the 3 cte runs and the offset samples started at once; the order3 runs, whose rows are the project's own and come after every locked row, started 30.7 to 35.2 minutes in, when the last locked runs had started, and ended at 84.7 to 87.8 minutes, with five of the eight cores idle for the last 33 minutes. The faults group ran each fault's three corners two at a time (the model_order3 fault's ff_hot run started 8 minutes after the other two), and `signoff/irisum_int1.toml` ran alone after it. The cte bench (500 to 546 s a run at 2 ns steps), the offset samples and the parameter decks that every model and long bench runs first held most of the locked queue's time.

Fix: `.ci/run` starts every configuration but `signoff/irisum.toml` in the background after the layout is built, beside the tests, and runs `signoff/irisum.toml` with twice as many workers as cores, so that the order3 runs start sooner and the cores stay busy. The cte and offset decks and the first integrator's parameter deck take longer step ceilings (Step ceilings of the block decks), and the long decks lose the corners after each CLK edge once the wake-up is over and take a longer tank period (Forced corners after the wake-up). The clean-clone run of commit 63d4053 here took 82.3 minutes and 550.2 core-minutes, with the order3 runs started 16.0 to 19.1 minutes in and the faults group in 322 s, each fault's three corners at once (README, Long runs). Its memory in use peaked near 19.5 GB of 23 GB.

### Forced corners after the wake-up

Symptom: in a dc run at ss_cold the solver spent about 108 of its 648 accepted time points a cycle within 3 ns of each rising CLK edge, where the forced corners fall every 0.1 ns, about 120 more through the corners after each falling edge, and about 200 in the 20 ns after the comparator clock, where the LC tank rings (40 cycles of the dc deck at ss_cold and +0.8 FS, `signoff sim ... dc_deck --at cycles=40`, time points counted by their place in the cycle over the last 28 cycles).

The corners after each edge were put in for the kit flip-flops racing in the solver (R27) and for d_cosim's margin while the logic's outputs change. In the dc and order3 decks the logic runs in Icarus and changes no output after READY at edge 8, and the only kit flip-flop left in the solver whose output is used, the clock generator's, resamples an ENABLE that no longer changes. Five settings were run on the same 40 cycles, with seven runs sharing the machine (Newton iterations, accepted and rejected time points):

| Setting | dc at ss_cold, +0.8 FS | order3 at ss_cold, +0.7 FS | Bits after READY against the deck as it stood |
|---|---|---|---|
| the deck as it stood (corners at every edge, tank period 0.7 ns) | 111,820; 23,381; 6354 | 120,210; 25,148; 7235 | |
| only the corners ahead of each edge, at every edge | 105,527; 18,669; 7313 | | the same 31 |
| those, and 0.3, 1 and 2 ns after each rising edge, 0.5 and 1.5 ns after each falling one | 106,670; 19,249; 7247 | | the same 31 |
| tank period 1.0 ns | 105,715; 21,878; 5717 | | |
| tank period 1.4 ns | 100,276; 20,752; 5078 | 110,116; 22,392; 5907 | |

Without the corners the accepted points fell by a fifth but the rejected ones rose, so the iterations fell by 6%. The tank's period sets its steps (a deck of the tank alone: 188 points at 0.037 ns on average through 7 ns at 0.7 ns, 141 at 0.050 ns at 1.0 ns). The 1.4 ns tank's steps of up to 0.15 ns come near 1.5 regeneration time constants at tt, where Gear's second order stops following the unstable mode, so the period taken is 1.0 ns, whose steps stay under half the time constant at ss_cold (0.24 ns).

Change: `scripts/force_edges.py` writes `benches/force_edges_run.inc`, which forces the corners of `benches/force_edges.inc` through the first ten CLK edges and after them only the corners 20, 5 and 1 ns ahead of each edge; the dc and order3 decks include it, and the wake and sleep decks keep the corners at every edge. The tank's period is 1.0 ns (25.3 uH, 72.4 kohm, the same 1 fF and 0.7 ns decay).

Acceptance rule: the fast decks with both changes ran whole (266 cycles) at tt and ss_cold, +0.8 and -0.5 FS with ORDER low and +0.7 FS with ORDER high, and at ff_hot at +0.8 and +0.7 FS, eight runs sharing the machine. Their counts against the references of the decks of commit 2ed23c4 (Acceptance rule of the whole-circuit setting): ORDER low at +0.8 FS, 231 against 231 at tt and 230 against 231 at ss_cold; at -0.5 FS, 65 against 64 at tt and 65 against 65 at ss_cold; ORDER high at +0.7 FS, 218 against 217 at tt and 217 against 217 at ss_cold. READY rose at edge 8 in all eight runs, and DOUT changed 26.4 to 28.4 ns after CLK at tt, 45.2 to 48.4 ns at ss_cold and 19.5 to 20.6 ns at ff_hot with ORDER low, and 33.7 to 35.5, 56.6 to 59.7 and 25.0 to 26.1 ns with ORDER high. The references were not rerun with the new corners and tank: they ran at reltol 1e-4 and trtol 1 with the old forced points, which the teeth-against-tank references showed moved the states by under 1 uV over 14 cycles. x3's peak was 0.613 V at tt, 0.684 V at ss_cold and 0.573 V at ff_hot, 1.07, 1.25 and 1.02 times the model's peaks of the CI run of commit 9607d2c (0.572, 0.546 and 0.560 V), against 1.02, 1.12 and 1.22 with the old decks and 1.13, 1.01 and 1.18 in the references; the ss_cold run sits 0.05 inside order3_x3_peak's 1.3. Against the CI run of commit 9607d2c on its slower host, each run took 10.5 to 15.5% fewer Newton iterations (dc at ss_cold and +0.8 FS: 739,518 against 826,303; order3 at ss_cold: 775,488 against 876,020) and 128,295 accepted and 50,315 rejected time points against 169,890 and 49,243.

### Step ceilings of the block decks

The cte and offset decks ran `tran 2n`, and the first integrator's parameter deck `tran 5n`; ngspice takes the print step as the step ceiling, so between the phase edges, where x1 sits still, every deck stepped at its ceiling. Each deck was rerun from the run folders of the clean-clone run of commit 9607d2c (extracted core, the same netlists) with only the `tran` line changed, with eight to ten runs sharing the machine:

| Deck | Ceiling | Time points | CPU | Figure |
|---|---|---|---|---|
| cte, tt / ss_cold / ff_hot | 2 ns | 24,321 / 24,130 / 24,372 | 539 / 546 / 500 s | error_pct 2.045293e-3 / 5.491185e-3 / 8.003635e-4 % |
| cte, tt / ss_cold / ff_hot | 10 ns | 8480 / 8497 / 8438 | 296 / 299 / 287 s | 2.045294e-3 / 5.491184e-3 / 8.003635e-4 % |
| offset, two mismatch samples at tt | 2 ns | 13,591 / 13,605 | 114 / 112 s | vos_mv 0.13322 / 0.01084 |
| offset, the same samples | 10 ns | 5290 / 5322 | 57 / 60 s | 0.13294 / 0.01114 |
| int1_gain, tt / ss_cold / ff_hot | 5 ns | 6305 / 6341 / 6215 | 228 / 232 / 218 s | gain 0.24989649 / 0.24990431 / 0.24988581, transfer error -1.9564e-5 / -6.4470e-5 / -6.4474e-6, decision at zero 1 / 0 / 0 |
| int1_gain | 20 ns | 4136 at tt | 184 s at tt | 0.24989643 / 0.24990424 / 0.24988580, -1.9564e-5 / -6.4469e-5 / -6.2251e-6, 1 / 0 / 0 |
| int1_gain | 50 ns | 3709 / 3910 / 3695 | 162 / 168 / 168 s | 0.24989641 / 0.24990423 / 0.24988578, -1.8897e-5 / -6.7360e-5 / -5.7804e-6, 0 / 0 / 1 |

The cte and offset decks now run `tran 10n` and the parameter deck `tran 20n`. At 50 ns the parameter deck's comparator decided the other way at zero input at tt and ff_hot: that decision sees equal inputs and is settled by the solver's error, so the ceiling stops at 20 ns, where it did not move. The reruns did not reproduce every figure of the CI run itself: the offset samples read 0.0611 and -0.0342 mV there and cte at ff_hot 7.781e-4 %, for a reason not found (the folders hold no ngspice initialisation file, and the run's HOME was not kept). Both ceilings of each rerun drew the same figures, so the comparison stands within the reruns. In the clean-clone run of commit 63d4053, at the new ceilings, the offset row's 30 samples gave 3 sigma of 0.36556 mV against 0.36553 mV in the run of commit 9607d2c, and charge_transfer 0.0020453, 0.0055134 and 0.00075590 % at tt, ss_cold and ff_hot against 0.0020453, 0.0054912 and 0.00077813 %; the model's a1, e1 and vos1 moved by at most 6.5e-8, 2.2e-7 and 0.22 uV, and its SNDR at tt by -0.52 dB (79.39 against 79.92 dB) with the same seeded noise; which of those changes moved the SNDR was not separated.

## OTA1 and OTA2

### Transmission gates near VCM at ss_cold

A standard-threshold transmission gate of 1/0.15 um passing 0.9 V measures about 400 kohm at ss_cold (1.62 V, -20 C), because both devices are barely above threshold there. In series with Ci it put a pole below the crossover and dropped OTA1's differential phase margin to 30 degrees in the loop bench. Every switch that passes VCM or an output is a low-threshold device (nfet_01v8_lvt and pfet_01v8_lvt, L 0.35 um or more), about 18 kohm at 1/0.35 um. The integrators' switches at S and at VCM need the same treatment.

### Floating summing node in the loop bench

S has no DC path in the integrating phase, so the operating point left it near 0.07 V. The step then forward-biased the switch junctions at S and lost 2.7% of the transferred charge at ff_hot. A 100 Gohm resistor from S to VCM now sets its DC level. The loop bench must give every capacitive node a DC level near its real one.

### Common-mode DC closure lost to leakage

The bench first held the CMFB control node through 1 Gohm, and at ff_hot the leakage of the open switches at that node won, leaving the output common mode 22 mV high. The closure is now 20 Mohm for OTA1 and 40 Mohm for OTA2, close to the refresh capacitors' average conductance at 512 kHz.

### Systematic common-mode offset from the bias mirrors

The first bias used a plain NMOS diode at about 0.55 V and a plain PMOS diode at about 1 V, while the sinks and top sources work at about 0.18 V. The current errors moved the CMFB operating point away from vbn by up to 9 mV, so the output common mode sat up to 12 mV off and the supply current rose to 13.3 uA. IB now flows through RN and a cascode into MB0, and the PMOS branch is cascoded the same way, so every mirror input works at the drain voltage of the devices it sets. The offset is within 3 mV at all three corners.

### Switch kicks on vbn

The refresh capacitors are charged to vbn, and the phase edges kicked vbn by up to 12 mV, which moved the tail current and the output common mode. A MIM capacitor on vbn (0.5 pF in OTA1, 0.25 pF in OTA2) holds the kicks to a few millivolts.

### Bias resistor length

res_high_po measures about 325 ohm per square (about 1 kohm per um at w = 0.35 um), not 2 kohm per square. The cascode bias resistors are therefore 340 to 600 um long. If the area matters, the cascode bias can move to long-channel diodes, at the cost of worse tracking across corners.

## Bias generator and comparator

### Bias stuck at a few nA on a slow supply ramp at ff_hot

On a 1 ms supply ramp with EN high, irisum_bias stayed at 10 to 70 pA at ff_hot. The start-up node (kick) had leaked up to within 0.4 V of VDDA, and the injector no longer fed vn. A second stuck state also exists: vp low but the cascode bias vpc near VDDA, so the cascodes pass almost nothing, while an uncascoded mirror copy (the first restorer) already saw vp low and ended the kick.

Fix: the restorer is now a cascoded, long (l=16) mirror copy, so it ends the kick only when current flows through the cascodes. A wide off-state NMOS keeper (w=10) holds kick low against PMOS leakage at hot, and the restorer outweighs it by about 100 times once the bias runs. The sleep clamps and the enable inverter use l=0.5, because at l=0.15 each leaked about 8 nA into vp or kick at ff_hot. The 1 ms ramp now starts at tt, ss_cold and ff_hot. The bench itself ramps in 10 us.

### Trapezoidal drift in the start-up bench

With the default trapezoidal rule, the IB1 current read through a 0 V source drifted by 5 to 10% over tens of microseconds while every node voltage stayed constant, and it stepped when another part of the deck changed its time step. The operating point gave 0.4835 uA. The start-up bench uses `.option method=gear`, which agrees with the operating point.

### Comparator 1 mV decisions wrong at ff_hot

At ff_hot the StrongARM settles a 1 mV input within about 100 ps of the CLK edge, while the kickback moves each input by 2 to 5 mV through the bench's 4 kohm and 50 fF. With a 2 ns maximum time step, three of ten 1 mV decisions came out wrong, and they changed when the step changed. With a 0.02 ns or a 0.1 ns step under Gear every decision was right. The comp bench holds the step to 0.1 ns, which costs about 100 s of CPU time.

A floating tail also holds the larger input of the last cycle less a threshold (1.08 V after a 1.2 V input against 0.66 V after a 1 mV input). The tail is now precharged to VDDA with the other internal nodes, so every evaluation starts from the same state.

### Comparator latch nodes loaded by state-dependent gates

The set-reset NAND gates were first driven directly from the latch nodes. Each NAND input capacitance depends on the held state, so at tt every 1 mV decision repeated the held state. A kit buf_1 on each latch node now isolates the latch, and all ten decisions are right at every corner. That run used the 2 ns step, so part of that failure may have been numerical as well.

### res_high_po sheet resistance

res_high_po measures about 345 ohm per square at w=0.35 (69 kohm for l=70), not 2 kohm per square. The 280 kohm degeneration of the bias is 279 um of 0.35 um poly in six segments.

## Wake-up logic and clock generator

### RTL testbench

**READY time check failed by 5 ns.** READY rises on edge 8, which is 8 periods less the time from edge 0 to ENABLE, so 15.605 us in the testbench against a limit written as 15.6 us. The limit is now 8 clock periods (15.625 us), because 15.6 us is the rounded figure.

**An enum state could not be set from the testbench.** Icarus refused the assignment to an enum-typed register without a cast, and a cast to a type declared inside the module is not a constant expression. The state codes are now plain 2-bit localparams.

**A broken design hung the testbench.** With ENABLE no longer clearing the block, the wait for READY never returned. A watchdog now ends the run with a failure, and the READY wait is bounded to two periods.

**Gate-level run failed 1 ns after ENABLE fell.** The kit's unit-delay models take two gate delays to clear the outputs. The immediate checks now sample 5 ns after the input changes.

**The model decided before DHOLD fell.** With DHOLD wired to the model, the second-order conversions failed their bit-for-bit check against the ideal loop (50 of 256 bits at +0.8 FS). The model sampled DHOLD at the CLK rise, before the registered DHOLD fell, and so held the decision at edge 8 too. In the circuit, comparator 1's clock follows P1 by the non-overlap time, long after DHOLD falls. The model now decides 3 ns after the rise.

**A check window raced the kit flops.** The gate-level check that no output changes between clock edges opened 1 ns after the edge, exactly when a unit-delay flop output changes, and DHOLD falling at edge 8 was counted or not by event order. The window now opens 10 ns after the edge.

**ORDER sampled as the clear releases.** Loading ORDER straight into the cleared ord3 flop at edge 1 would have put ORDER on its input as the clear releases, against the recovery rule in the constraints. A flop with no clear samples ORDER until the first synchroniser stage rises, and ord3 loads it at edge 3, as SLEEP hands over to BIAS.

### Synthesis and netlist

**`check -assert` reported undriven outputs.** Yosys did not know the directions of the kit cells. The Liberty file is now read with `read_liberty -lib` before the design.

**A tie cell appeared in the netlist.** The first synchroniser flop had a constant 1 on D, which `hilomap` mapped to `sky130_fd_sc_hd__conb_1`, a cell built from resistors in the kit netlist. The flop now samples ENABLE, which is high whenever the flop is out of reset.

### SPICE benches

**Control-block syntax.** `<` and `>` in a `let` line are taken as redirection, so `lt` and `gt` are used. Deck parameters such as `vddd` are not visible in the control block, so the supply is measured with `meas ... find`. `tran` and `meas` inside the control block take numbers, not `{expressions}`.

**Measurements caught the supply ramp.** The first INT_RST and RESET rising edges happen while VDDD ramps. Those measurements now start after 20 us or 40 us with `td=`.

**Two runs of one bench collided.** `signoff sim` refuses a second run into the same folder, so parallel corners need `--out`.

### Clock generator

**Phase 2 was high at power-up.** The EN resampling flop had no reset and came up set, so phase 2 stayed high until the first falling CLK edge. The flop is now a kit flip-flop with reset (dfrbp_1) cleared by EN, so with RESET high during the ramp both phases are low from power-up.

**A phase could stay high with CLK stopped.** With ENABLE falling in RUN and CLK then stopped, the unreset flop kept its state, and a phase could stay high through sleep. The clear above also fixes this: both phases fall as soon as clk_en falls. The sleep bench runs that case with CLK stopped high and stopped low, and reads phases below 1 uV in sleep at tt.

**The clock generator bench lost its last P1.** The bench drops EN just after CLK edge 9. Before the clear, that P1 ran to its end because the flop resampled EN on the falling edge. The cleared flop now holds it back, so the bench reads the last whole P1 at pulse 6 and prints the largest P1 after EN falls (cut_p1_mv, 0.05 to 0.21 mV over the crossed corners).

**Non-overlap too long at ss_cold.** The first cut used L = 6 um inverters for the non-overlap delay and L = 4 um for the early-phase delay, giving 55.6 ns non-overlap and 23.6 ns lead at ss_cold. The long-channel delay spreads about 2.3 times from ff_hot to ss_cold, so L is now 4 um and 2.5 um (12.2 ns to 28.0 ns non-overlap, 4.2 ns to 9.5 ns lead).

**CMP rose before P1.** CMP was driven from the node inside the P1 driver and, with its 20 fF load, reached mid-supply 1.6 ns ahead of P1 at ss_cold. CMP is now buffered from P1 and follows it by 0.2 ns to 1.2 ns.

**VDDA current is over budget because of the load.** Eight 150 fF phase loads and the 20 fF comparator clock take 1.12 uA at 1.8 V and 512 kHz by themselves. The block's own share is about 0.22 uA at tt, but the total is 1.34 uA. This is still open.

## Drawn first integrator

### res_high_po of 0.5 um drawn too narrow

The kit generator draws res_high_po with a body 0.16 um shorter than the length that Magic extracts, so at l=0.5 the body of XRG in OTA1 came out 0.34 um wide, and Magic's rule P+poly.1a (0.35 um) failed. At l=0.505 Magic snapped the body to 0.35 um but extracted l=0.51, which LVS refused. XRG is now 0.51 um in the schematic and the layout (1454 instead of 1444 ohm at tt), which leaves its pole above 200 MHz.

### OTA1 layout rule slips

Two via pads of one track 0.395 um apart left 0.135 um of metal1 between them (met1.2), so pads closer than 0.6 um on a track are joined. The guard ring's side taps started 0.085 um off the ends of the tap strips and left thin notches (licon.1), so the contact edges are aligned. The metal3 pad of a MIM top-plate via sat 1.2 um from capm against 1.34 um (capm.11) and moved to 1.7 um. MIMs centred on their tracks rose above the port stubs, so the stubs no longer reached the top edge, and the top channel was reordered.

### Output coupling in OTA1

OUTP and OUTN on neighbouring tracks coupled 24 fF. The tracks are reordered with a quiet net between them, which leaves 5 fF.

### Devices drawn 200 times too small

The first integrator's script switched Magic to microns before calling the device generators, which then drew every device 200 times too small. The generators now run first.

### MIM spacing and via rules

Bottom plates need 1.2 um to any other metal3 (capm.2b, capm.2b_a, capm.11), so the unit pitch is 14.1 um and tracks keep 1.3 um from the plates. Stacked-via pads of 0.4 um were under metal3's minimum area (m3.6) and are 0.5 um. Vias at a wire's end were half outside the metal (m4.3, via2.5), so the wires run past them.

### Generated cells missing on reload

`save` wrote only the top cell and not the generated device cells, so a reload failed. The script writes every generated cell.

### S coupled to the Cs input plate

The S and a tracks ran side by side for 130 um and coupled 19 fF a side. The a tracks now have their own channels, which took S's wiring from 63 to about 50 fF.

### MIM overlap counted as wiring

Magic's sky130 extraction counts metal4 over metal3 through each MIM unit as extra capacitance between its plates, 11.4 fF a unit with the top plate's via over the whole plate, and 1.1 fF from the top plate to the substrate. With that, G carried 136 fF before any wiring. The units are generated with the top-plate contact over a fifth of the plate (ccov 20), which leaves 3.6 fF and 0.4 fF a unit. The charge-transfer bench passed with both (0.0017% and 0.0014% at tt).

### G over its wiring budget

The first drawn core carried about 60 fF of wiring on each G against the 40 fF that Irisum architecture allows in its section Drawn first integrator (83.3 and 84.7 fF in all, of which 23.7 fF is the Ch units' own plate parasitics). OTA1's INP and INN stubs sat at its left end, so each G ran back about 80 um under the array, and about 21 fF came from OTA1's own input wiring beside vbn, tail and foldp.

OTA1's inputs now leave at the right end of its top edge, where G comes down from the array, and each G trunk runs straight down to its stub. The extraction reads 62.4 fF on gp and 62.8 fF on gn in all, so 38.7 and 39.1 fF of wiring (extracted by the layout scripts of this landing, `signoff/irisum_int1.toml`).

### Offset from clock lines that the two sides saw differently

With G shortened, the offset row on the extracted core read 0.20 to 0.78 mV (3 sigma about the mean of 30 samples at tt), where the schematic reads -0.27 to +0.29 mV. The first drawn core had read -0.04 to +0.48 mV. The extraction showed S, G and L of side P coupled to the phase lines by up to 100 aF more or less than side N (S to P2E 116 against 211 aF, G to P1E 216 against 116 aF), and 100 aF of a 1.8 V edge is about 0.2 mV input-referred on Cs. The switch cells of both sides were drawn in one orientation, although side P lies below the reset inverter and side N above it, so the bars at S, G and L of one side faced the neighbouring cell's gate lines and those of the other side faced away. Side N is now drawn as the mirror image of side P about the inverter, and each coupling of S, G and L to a phase line matches within 14 aF. The row then read -0.23 to +0.34 mV (`signoff sim` of the offset bench, extracted core).

## Third-order blocks

### Parked INT3 read 6 mV from VCM

The parked copy of the int3 bench shared the bench's VCM source with the active copies, which bounced it at each clock edge. It now has its own 100 ohm feed. What remains is a kick of 2.5 to 3.3 mV at the P1 edge that settles within nanoseconds, and between edges the parked outputs sit within about 10 uV of VCM.

### Adder bench runs voided

The 1% band of the adder's zero read is never entered, and one `find` fell after the end of the run, so ngspice voided every run. The band and decision measures now run only on the excited reads, and the run ends after the last decision.

### Adder and select benches slow

The sum bench took 60 s and the dsel bench 77 s a corner. A 5 ns maximum step gives the same figures to 1e-5, and the sum bench runs one cycle fewer, which brings both to 36 to 42 s.

## Model and its parameter decks

### Second-integrator gains wrong at ss_cold

The first int2_gain deck fed both copies of the second integrator from one bias block's IB2 output, so each OTA2 ran on half its current. At tt and ff_hot the gains read 0.4997 and 0.2495, but at ss_cold the common mode fell from 0.9 to 0.6 V within three cycles of the release, and the deck read c2 = -0.30 and b2 = -0.15. The model then decided +1 on every cycle and the SNDR had no noise to measure. Each copy now has its own bias block, and the deck reads 0.4998 and 0.2513 at ss_cold. The deck also read x2 exactly at the CLK fall, where a 50% duty clock puts the end of phase 1, and now reads it in the middle of phase 1.

### Integrated noise read as a power

ngspice's onoise_total after .noise is the integrated noise in volts rms, not in volts squared. The first noise decks took its square root, which gave 7.9 mV where the sampling network holds about 94 uV, and a model SNDR of 64 dB at tt. The decks now print onoise_total as it is.

### OTA noise referred by the wrong gain

The OTA's noise at the end of the integrating phase was first referred to the input by dividing the output noise by a1, which made it 1.1 mV a sample. The noise that matters is OTA1's input noise at G, sampled at the end of both phases. It is the output noise times the feedback factor (0.61), and the CDS phase-table model (``model/cds_charge.py``) gives the lasting step that one sample leaves in x1, 1.74 times the sample in each phase. With this, q1 reads 436 uV a sample at tt, of which OTA1 gives 416 uV, and the model gives 78.2 dB (model_sndr, tt).

### Parameter file misread by Icarus

A `case` on a SystemVerilog string in Icarus matched every parameter name with its first item, so every parameter landed in a1 and the model ran with a1 = 0.024. The model now compares the name as a vector, and an unknown name or an unreadable line stops the run.

### ngspice read a comparison as a redirection

`let zero_decision = qzero > v(vdda)[0]/2` in the int1_gain deck was taken as output redirection, so nothing after it was printed and the deck gave no gain. The deck uses `gt`.

### First decision after the release decided by the solver

model_agreement read 2 counts at ff_hot (the model 229 ones, the transistors 231). A 13-cycle copy of the dc deck at ff_hot shows why: at edge 7 the second integrator is still at VCM, so the comparator sees exactly zero, D holds 1 through phase 1 and falls to 0 when P1 falls, and the first integration takes D = 0 (x1 = +0.451 and x2 = +0.248 at edge 8, which is a1 (0.8 + 1) and b2). The comparator on the int1_gain deck's held second integrator, read in the same phase 2, stays at 1 at ff_hot, so the model ties to +1 and its trajectory starts one DAC step away. With the tie at -1 the model gives 230 ones at ff_hot. The decision on an exactly balanced comparator is set by the solver's error in either simulation, and no block deck can predict it. The row holds at 2 counts. Holding D at a known level until the first decision sees a real input would remove this, as the note on the whole-circuit run time suggests.
