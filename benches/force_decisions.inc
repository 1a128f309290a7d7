* Irisum time points forced through each comparator decision

* A StrongARM whose input is within millivolts of its trip point sits near
* its metastable point for nanoseconds before it regenerates. Gear with a
* step of more than about four regeneration time constants damps that
* unstable mode instead of growing it, so at trtol 7, where the steps grow
* fast once the first discharge is over, comparator 1 stayed undecided for a
* whole phase until the P1E edge tipped it 5 ns before phase 2, and DOUT
* changed 980 ns after its CLK edge. A pulse on each rising comparator clock
* runs down a chain of event-driven teeth, and each tooth's bridge output is
* an analog breakpoint: 32 teeth 0.1 ns apart, then 8 teeth 0.4 ns apart,
* 6.4 ns in all, long enough to resolve 10 pV at ss_cold (0.24 ns a time
* constant). With 16 teeth of 0.4 ns at trtol 3, comparator 2 took 6 of 260
* decisions against sums of 2 to 6 mV at its input at tt, and x3 peaked at
* 2.1 times the model's. With the fine teeth it took none, and x3 followed
* the model's trajectory (doc/failures.md, x3's peak in the long decks). The
* sense bridge reacts 1 ps after the clock crosses half of VDDA, because its
* default delay of 1 ns started the teeth after a fast decision had been
* taken. The teeth drive no circuit node.

* One tooth of 0.1 ns and one of 0.4 ns
.subckt irisum_force_fine in out
adelay in out irisum_force_fine_delay
amark [out] [mark] irisum_force_mark
.ends irisum_force_fine

.subckt irisum_force_tooth in out
adelay in out irisum_force_delay
amark [out] [mark] irisum_force_mark
.ends irisum_force_tooth

.subckt irisum_force_fine8 in out
x1 in t1 irisum_force_fine
x2 t1 t2 irisum_force_fine
x3 t2 t3 irisum_force_fine
x4 t3 t4 irisum_force_fine
x5 t4 t5 irisum_force_fine
x6 t5 t6 irisum_force_fine
x7 t6 t7 irisum_force_fine
x8 t7 out irisum_force_fine
.ends irisum_force_fine8

.subckt irisum_force_teeth8 in out
x1 in t1 irisum_force_tooth
x2 t1 t2 irisum_force_tooth
x3 t2 t3 irisum_force_tooth
x4 t3 t4 irisum_force_tooth
x5 t4 t5 irisum_force_tooth
x6 t5 t6 irisum_force_tooth
x7 t6 t7 irisum_force_tooth
x8 t7 out irisum_force_tooth
.ends irisum_force_teeth8

* A 50 ps pulse on the rising edge of clock, then 32 fine and 8 coarse teeth
.subckt irisum_force_decision clock
asense [clock] [edge] irisum_force_sense
alate edge late irisum_force_pulse
agate [edge late] pulse irisum_force_and
x1 pulse f8 irisum_force_fine8
x2 f8 f16 irisum_force_fine8
x3 f16 f24 irisum_force_fine8
x4 f24 f32 irisum_force_fine8
x5 f32 t8 irisum_force_teeth8
.ends irisum_force_decision

.model irisum_force_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model irisum_force_pulse d_inverter rise_delay=50p fall_delay=50p
.model irisum_force_and d_and rise_delay=1p fall_delay=1p
.model irisum_force_fine_delay d_buffer rise_delay=0.1n fall_delay=0.1n
.model irisum_force_delay d_buffer rise_delay=0.4n fall_delay=0.4n
.model irisum_force_mark dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
