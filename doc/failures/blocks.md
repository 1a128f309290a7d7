# Failure notes: bias generator and comparator

## Bias stuck at a few nA on a slow supply ramp at ff_hot

On a 1 ms supply ramp with EN high, irisum_bias stayed at 10 to 70 pA at ff_hot. The start-up node (kick) had leaked up to within 0.4 V of VDDA, and the injector no longer fed vn. A second stuck state also exists: vp low but the cascode bias vpc near VDDA, so the cascodes pass almost nothing, while an uncascoded mirror copy (the first restorer) already saw vp low and ended the kick.

Fix: the restorer is now a cascoded, long (l=16) mirror copy, so it ends the kick only when current flows through the cascodes. A wide off-state NMOS keeper (w=10) holds kick low against PMOS leakage at hot, and the restorer outweighs it by about 100 times once the bias runs. The sleep clamps and the enable inverter use l=0.5, because at l=0.15 each leaked about 8 nA into vp or kick at ff_hot. The 1 ms ramp now starts at tt, ss_cold and ff_hot. The bench itself ramps in 10 us.

## Trapezoidal drift in the start-up bench

With the default trapezoidal rule, the IB1 current read through a 0 V source drifted by 5 to 10% over tens of microseconds while every node voltage stayed constant, and it stepped when another part of the deck changed its time step. The operating point gave 0.4835 uA. The start-up bench uses `.option method=gear`, which agrees with the operating point.

## Comparator 1 mV decisions wrong at ff_hot

At ff_hot the StrongARM settles a 1 mV input within about 100 ps of the CLK edge, while the kickback moves each input by 2 to 5 mV through the bench's 4 kohm and 50 fF. With a 2 ns maximum time step, three of ten 1 mV decisions came out wrong, and they changed when the step changed. With a 0.02 ns or a 0.1 ns step under Gear every decision was right. The comp bench holds the step to 0.1 ns, which costs about 100 s of CPU time.

A floating tail also holds the larger input of the last cycle less a threshold (1.08 V after a 1.2 V input against 0.66 V after a 1 mV input). The tail is now precharged to VDDA with the other internal nodes, so every evaluation starts from the same state.

## Comparator latch nodes loaded by state-dependent gates

The set-reset NAND gates were first driven directly from the latch nodes. Each NAND input capacitance depends on the held state, so at tt every 1 mV decision repeated the held state. A kit buf_1 on each latch node now isolates the latch, and all ten decisions are right at every corner. That run used the 2 ns step, so part of that failure may have been numerical as well.

## res_high_po sheet resistance

res_high_po measures about 345 ohm per square at w=0.35 (69 kohm for l=70), not 2 kohm per square. The 280 kohm degeneration of the bias is 279 um of 0.35 um poly in six segments.
