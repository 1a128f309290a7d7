# Wake-up logic and clock generator failures

## RTL testbench

**READY time check failed by 5 ns.** READY rises on edge 8, which is 8 periods less the time from edge 0 to ENABLE, so 15.605 us in the testbench against a limit written as 15.6 us. The limit is now 8 clock periods (15.625 us), because 15.6 us is the rounded figure.

**An enum state could not be set from the testbench.** Icarus refused the assignment to an enum-typed register without a cast, and a cast to a type declared inside the module is not a constant expression. The state codes are now plain 2-bit localparams.

**A broken design hung the testbench.** With ENABLE no longer clearing the block, the wait for READY never returned. A watchdog now ends the run with a failure, and the READY wait is bounded to two periods.

**Gate-level run failed 1 ns after ENABLE fell.** The kit's unit-delay models take two gate delays to clear the outputs. The immediate checks now sample 5 ns after the input changes.

## Synthesis and netlist

**`check -assert` reported undriven outputs.** Yosys did not know the directions of the kit cells. The Liberty file is now read with `read_liberty -lib` before the design.

**A tie cell appeared in the netlist.** The first synchroniser flop had a constant 1 on D, which `hilomap` mapped to `sky130_fd_sc_hd__conb_1`, a cell built from resistors in the kit netlist. The flop now samples ENABLE, which is high whenever the flop is out of reset.

## SPICE benches

**Control-block syntax.** `<` and `>` in a `let` line are taken as redirection, so `lt` and `gt` are used. Deck parameters such as `vddd` are not visible in the control block, so the supply is measured with `meas ... find`. `tran` and `meas` inside the control block take numbers, not `{expressions}`.

**Measurements caught the supply ramp.** The first INT_RST and RESET rising edges happen while VDDD ramps. Those measurements now start after 20 us or 40 us with `td=`.

**Two runs of one bench collided.** `signoff sim` refuses a second run into the same folder, so parallel corners need `--out`.

## Clock generator

**Phase 2 was high at power-up.** The EN resampling flop has no reset and came up set, so phase 2 stayed high until the first falling CLK edge. In the product RESET holds EN low while the supplies ramp and the first falling edge clears the flop. The bench counts phases from CLK edge 2. The phases can be static high until that first edge, which is open if the clock starts late.

**Non-overlap too long at ss_cold.** The first cut used L = 6 um inverters for the non-overlap delay and L = 4 um for the early-phase delay, giving 55.6 ns non-overlap and 23.6 ns lead at ss_cold. The long-channel delay spreads about 2.3 times from ff_hot to ss_cold, so L is now 4 um and 2.5 um (12.2 ns to 28.0 ns non-overlap, 4.2 ns to 9.5 ns lead).

**CMP rose before P1.** CMP was driven from the node inside the P1 driver and, with its 20 fF load, reached mid-supply 1.6 ns ahead of P1 at ss_cold. CMP is now buffered from P1 and follows it by 0.2 ns to 1.2 ns.

**VDDA current is over budget because of the load.** Eight 150 fF phase loads and the 20 fF comparator clock take 1.12 uA at 1.8 V and 512 kHz by themselves. The block's own share is about 0.22 uA at tt, but the total is 1.34 uA. This is still open.
