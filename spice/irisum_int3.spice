* Irisum third integrator

.subckt irisum_int3 VDDA VSS VINP VINN VCM OUTP OUTN ORD3
+ P1 P1B P1E P1EB P2 P2B P2E P2EB RST EN IB

* OTA, biased through the IB switch
xota VDDA VSS gn gp OUTP OUTN VCM ibo en3 rst3 P1 P1B P2 P2B irisum_ota2

* Gate the enable, reset and input phase with ORD3
xrstinv VDDA VSS RST rstb irisum_int3_inv
xordinv VDDA VSS ORD3 ord3b irisum_int3_inv
xennand VDDA VSS EN ORD3 en3b irisum_int3_nand
xeninv VDDA VSS en3b en3 irisum_int3_inv
xrstnand VDDA VSS rstb ORD3 rst3 irisum_int3_nand
xrst3inv VDDA VSS rst3 rst3b irisum_int3_inv
xp1nand VDDA VSS P1 ORD3 p1gb irisum_int3_nand
xp1inv VDDA VSS p1gb p1g irisum_int3_inv

* Bias switch, open unless EN3, so irisum_bias's IB3 branch starves in the
* second-order loop. The OTA pulls ibo to VSS while en3 is low.
xib_n IB en3 ibo VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib_p IB en3b ibo VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* P side
xside_p VDDA VSS VINP VCM gp OUTP ORD3 ord3b
+ p1g p1gb P1E P1EB P2 P2B P2E P2EB rst3 rst3b irisum_int3_side

* N side
xside_n VDDA VSS VINN VCM gn OUTN ORD3 ord3b
+ p1g p1gb P1E P1EB P2 P2B P2E P2EB rst3 rst3b irisum_int3_side
.ends irisum_int3


.subckt irisum_int3_side VDDA VSS VIN VCM G OUT ORD3 ORD3B
+ P1 P1B P1E P1EB P2 P2B P2E P2EB RST RSTB

* Cs3 250 fF, one unit, bottom plate on the input side
xcs s3 a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Ci3 500 fF, two units, bottom plate on the output
xci1 G OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2 G OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Estimated bottom-plate and wire loads
cw_a a VSS 10f
cw_s s3 VSS 8f
cw_g G VSS 15f
cw_out OUT VSS 30f

* Sampling capacitor: x2 then VCM on the left, VCM then G on the right
xsw_in VIN a P1 P1B VDDA VSS irisum_int3_tg
xsw_acm a VCM P2 P2B VDDA VSS irisum_int3_tg
xsw_scm s3 VCM P1E P1EB VDDA VSS irisum_int3_tg
xsw_sg s3 G P2E P2EB VDDA VSS irisum_int3_tg

* Park the input plate at VCM in the second-order loop
xpark_a a VCM ORD3B ORD3 VDDA VSS irisum_int3_tg

* Reset and park, G at VCM (the OTA ties OUT to VCM)
xrst_g G VCM RST RSTB VDDA VSS irisum_int3_tg
.ends irisum_int3_side


* Transmission gate, LVT for 0.9 V at ss_cold, the second integrator's size
.subckt irisum_int3_tg A B ON ONB VDDA VSS
xn A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp A ONB B VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends irisum_int3_tg


* Static gates, long channel and high-threshold PMOS for sleep leakage
.subckt irisum_int3_inv VDDA VSS A Y
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends irisum_int3_inv

.subckt irisum_int3_nand VDDA VSS A B Y
* series NMOS doubled to match the inverter's pull-down
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa Y A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb Y B VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends irisum_int3_nand
