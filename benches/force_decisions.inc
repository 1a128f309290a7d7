* Irisum time step held short through each comparator decision

* A StrongARM whose input is within millivolts of its trip point sits near
* its metastable point for nanoseconds before it regenerates. Gear with a
* step of more than about four regeneration time constants damps that
* unstable mode instead of growing it, so at trtol 7, where the steps grow
* fast once the first discharge is over, comparator 1 stayed undecided for a
* whole phase until the P1E edge tipped it 5 ns before phase 2, and DOUT
* changed 980 ns after its CLK edge. With breakpoints every 0.4 ns at
* trtol 3, comparator 2 took 6 of 260 decisions against sums of 2 to 6 mV at
* its input at tt, and x3 peaked at 2.1 times the model's (doc/failures.md,
* x3's peak in the long decks).
*
* Each rising comparator clock rings a damped LC tank that hangs on no
* circuit node. Its inductor's and capacitor's truncation error holds every
* solver step under 0.11 ns while it rings, under half a regeneration time
* constant at ss_cold (0.24 ns), where Gear's second order still grows the
* unstable mode instead of damping it, and lets the step grow again once
* the ringing falls under the current and charge tolerances, about 9 ns
* after the edge. A breakpoint would do the same at a higher price: ngspice cuts
* the step to a tenth of the gap to the next breakpoint and the integration
* order to 1 at each, and the 80 breakpoints of 0.1 ns teeth cost about 340
* time points a cycle (doc/failures.md, Profile of a whole dc run). The
* tank rings only on the rising edge, because a 50 ps pulse drives it: the
* sense bridge reacts 1 ps after the clock crosses half of VDDA.
*
* Period 1.0 ns: steps of 0.050 ns on average and 0.111 ns at most through
* the 7 ns after the edge, 141 time points (a deck of the tank alone at
* reltol 1e-3 and trtol 3). The first tank, of period 0.7 ns, took 188
* points at 0.037 ns on average and 0.081 at most; the longer period took
* 5% of the Newton iterations out of 40 cycles of the dc deck at ss_cold
* (doc/failures.md, Forced corners after the wake-up).
* Decay 0.7 ns: the ring reaches the tolerances' floor 7 to 9 ns after the
* edge, past comparator 1's slowest 1 mV decision (6.3 ns at ss_cold).
* C = 1 fF, L = P^2 / (4 pi^2 C) = 25.3 uH, R = 2 L / tau = 72.4 kohm.
.subckt irisum_force_decision clock
asense [clock] [edge] irisum_force_sense
alate edge late irisum_force_pulse
agate [edge late] pulse irisum_force_and
adrive [pulse] [drive] irisum_force_drive
rring drive ring1 72.4k
lring ring1 ring2 25.3u
cring ring2 0 1f
.ends irisum_force_decision

.model irisum_force_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model irisum_force_pulse d_inverter rise_delay=50p fall_delay=50p
.model irisum_force_and d_and rise_delay=1p fall_delay=1p
.model irisum_force_drive dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
