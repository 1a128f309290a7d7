* Irisum third-order adder

.subckt irisum_sum VDDA VSS VINP VINN X1P X1N X2P X2N X3P X3N VCM YP YN ORD3
+ P1 P1B P2 P2B P2E P2EB

* Gate the sampling phase with ORD3
xordinv VDDA VSS ORD3 ord3b irisum_sum_inv
xp2nand VDDA VSS P2 ORD3 p2gb irisum_sum_nand
xp2inv VDDA VSS p2gb p2g irisum_sum_inv

* YP takes the N inputs and YN the P inputs, so YP - YN grows with y
xside_p VDDA VSS VINN X1N X2N X3N VCM YP ORD3 ord3b
+ P1 P1B p2g p2gb P2E P2EB irisum_sum_side
xside_n VDDA VSS VINP X1P X2P X3P VCM YN ORD3 ord3b
+ P1 P1B p2g p2gb P2E P2EB irisum_sum_side
.ends irisum_sum


* One side. Weights 1 : 3.20 : 2.30 : 0.704 from 50.0 fF cap_mim_m3_1 units
* of 4.85 um and one smaller cell each for the fractions. The kit adds 0.15 um
* (0.055 to 0.245 over its corners) to each side, so every cell is sized with
* it, and the ratios move by at most 0.8% over the corners.
.subckt irisum_sum_side VDDA VSS U X1 X2 X3 VCM Y ORD3 ORD3B
+ P1 P1B P2 P2B P2E P2EB

* u: 50.0 fF
xcu Y pu sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* x1: 3 units and 10.0 fF, 160.0 fF
xc1a Y px1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1b Y px1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1c Y px1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1f Y px1 sky130_fd_pr__cap_mim_m3_1 w=2.085 l=2.085

* x2: 2 units and 15.0 fF, 115.0 fF
xc2a Y px2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2b Y px2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2f Y px2 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59

* x3: 35.2 fF
xc3 Y px3 sky130_fd_pr__cap_mim_m3_1 w=4.045 l=4.045

* Estimated bottom-plate and wire loads
cw_pu pu VSS 4f
cw_px1 px1 VSS 12f
cw_px2 px2 VSS 9f
cw_px3 px3 VSS 3f
cw_y Y VSS 6f

* Sample in phase 2
xsw_u U pu P2 P2B VDDA VSS irisum_sum_tg
xsw_x1 X1 px1 P2 P2B VDDA VSS irisum_sum_tg
xsw_x2 X2 px2 P2 P2B VDDA VSS irisum_sum_tg
xsw_x3 X3 px3 P2 P2B VDDA VSS irisum_sum_tg

* Hold the common node at VCM until P2E falls
xsw_y Y VCM P2E P2EB VDDA VSS irisum_sum_tg

* Plates to VCM in phase 1, one gate per 50 fF so that every plate settles alike
xcm_u pu VCM P1 P1B VDDA VSS irisum_sum_tgw
xcm_x1a px1 VCM P1 P1B VDDA VSS irisum_sum_tgw
xcm_x1b px1 VCM P1 P1B VDDA VSS irisum_sum_tgw
xcm_x1c px1 VCM P1 P1B VDDA VSS irisum_sum_tgw
xcm_x2a px2 VCM P1 P1B VDDA VSS irisum_sum_tgw
xcm_x2b px2 VCM P1 P1B VDDA VSS irisum_sum_tgw
xcm_x3 px3 VCM P1 P1B VDDA VSS irisum_sum_tgw

* Park plates and common node at VCM in the second-order loop
xpk_u pu VCM ORD3B ORD3 VDDA VSS irisum_sum_tg
xpk_x1 px1 VCM ORD3B ORD3 VDDA VSS irisum_sum_tg
xpk_x2 px2 VCM ORD3B ORD3 VDDA VSS irisum_sum_tg
xpk_x3 px3 VCM ORD3B ORD3 VDDA VSS irisum_sum_tg
xpk_y Y VCM ORD3B ORD3 VDDA VSS irisum_sum_tg
.ends irisum_sum_side


* Transmission gate, LVT for 0.9 V at ss_cold, the second integrator's size
.subckt irisum_sum_tg A B ON ONB VDDA VSS
xn A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp A ONB B VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends irisum_sum_tg

* Transmission gate for the fast phase-1 settling, the first integrator's size
.subckt irisum_sum_tgw A B ON ONB VDDA VSS
xn A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp A ONB B VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends irisum_sum_tgw


* Static gates, long channel and high-threshold PMOS for sleep leakage
.subckt irisum_sum_inv VDDA VSS A Y
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.5 ad=0.48 as=0.48 pd=3.94 ps=3.94
.ends irisum_sum_inv

.subckt irisum_sum_nand VDDA VSS A B Y
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.48 as=0.48 pd=3.94 ps=3.94
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.48 as=0.48 pd=3.94 ps=3.94
xpa Y A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.5 ad=0.48 as=0.48 pd=3.94 ps=3.94
xpb Y B VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.5 ad=0.48 as=0.48 pd=3.94 ps=3.94
.ends irisum_sum_nand
