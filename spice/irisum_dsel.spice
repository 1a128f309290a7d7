* Irisum decision select

.subckt irisum_dsel VDDA VSS CMP ORD3 DHOLD Q1 Q1B Q2 Q2B CMP1 CMP2 D DB

* Comparator 2's clock delayed past the adder's settling. The chain starts
* from CMP and ORD3, so it sits still in the second-order loop.
xc2en VDDA VSS CMP ORD3 cmpgb irisum_dsel_nand2
xdly1 VDDA VSS cmpgb dly1 irisum_dsel_dly
xdly2 VDDA VSS dly1 dly2 irisum_dsel_dly
xdlyinv VDDA VSS dly2 cmpd irisum_dsel_inv

* ORD3 and DHOLD change at CLK edges while CMP is low, more than 10 ns before
* P1 rises. Sleep clears them at any time and may cut a clock pulse, which is
* harmless there, because both comparators are then disabled and precharged
* and the integrators reset.
xord3inv VDDA VSS ORD3 ord3b irisum_dsel_inv
xdholdinv VDDA VSS DHOLD dholdb irisum_dsel_inv

* CMP1 = CMP and not DHOLD and not ORD3. The comparator clocks leave through
* drivers of the clock generator's CMP size, so each comparator sees the edge
* its timing was set with.
xc1nand VDDA VSS CMP dholdb ord3b cmp1b irisum_dsel_nand3
xc1drv VDDA VSS cmp1b CMP1 irisum_dsel_drv

* CMP2 rises with the delayed clock and falls with CMP
xc2nand VDDA VSS CMP cmpd cmp2b irisum_dsel_nand2
xc2drv VDDA VSS cmp2b CMP2 irisum_dsel_drv

* D and DB for the first integrator's DAC and DOUT
xmuxd Q1 Q2 ORD3 VSS VSS VDDA VDDA D sky130_fd_sc_hd__mux2_4
xmuxdb Q1B Q2B ORD3 VSS VSS VDDA VDDA DB sky130_fd_sc_hd__mux2_4

* estimated wire load
cw_cmpgb cmpgb VSS 2f
cw_cmpd cmpd VSS 2f
.ends irisum_dsel


* Delay stage, L = 2.5 um as in the clock generator's early delay
.subckt irisum_dsel_dly VDDA VSS A Y
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends irisum_dsel_dly

* Clock driver, minimum size as the clock generator's CMP driver
.subckt irisum_dsel_drv VDDA VSS A Y
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends irisum_dsel_drv

* Static gates, long channel and high-threshold PMOS for sleep leakage
.subckt irisum_dsel_inv VDDA VSS A Y
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.5 ad=0.48 as=0.48 pd=3.94 ps=3.94
.ends irisum_dsel_inv

.subckt irisum_dsel_nand2 VDDA VSS A B Y
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa Y A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb Y B VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends irisum_dsel_nand2

.subckt irisum_dsel_nand3 VDDA VSS A B C Y
xna Y A m1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnb m1 B m2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnc m2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpa Y A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb Y B VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc Y C VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends irisum_dsel_nand3
